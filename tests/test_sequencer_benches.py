"""Sequencer testbench and reset test runners"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequencer_bench  # noqa: E402
import sequencer_reset  # noqa: E402
from sequencer_bench import BenchError  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "sequencer_taps.txt"
WEIGHTS = {
    "NO_FILTER": [16],
    "FOUR": [4, 4, 4, 4],
    "FILTER_A": [1, 1, 1, 2, 1, 2, 2, 1, 2, 1, 1, 1],
    "FILTER_B": [4, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 4],
}


def fake_tool(folder, name, script):
    """Write a stand-in for a tool, first on PATH."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


def run_reset_runner(tmp_path, tools):
    """Run the reset runner with stand-ins for some tools, and return its result."""
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                       PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "benches/sequencer_reset.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# figure lines

def test_figure_read():
    text = "tap table read\nFAIL at 10.0 ns: share is 'h1\nfailures = 17\n"
    assert sequencer_bench.read_figure(text, "failures") == 17
    assert sequencer_bench.read_figure("unknown_outputs = 0", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures: 3",
    "failures=3",
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 2.5",
    "failures = 3 more",
    "failures = 1\nfailures = 0",
])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(BenchError):
        sequencer_bench.read_figure(text, "failures")


def test_progress_drops_figure_lines():
    text = "running\nfailures = 0\nheld_v = 0.1\nFAIL at 1.0 ns: eq is 'h0, expected 'h1"
    assert sequencer_bench.progress_lines(text) == ["running", "FAIL at 1.0 ns: eq is 'h0, expected 'h1"]


# tap tables

def test_tables_known_rows():
    tables = sequencer_bench.read_tables(TABLES)
    assert tables[0] == [0] * 16
    assert tables[1] == [0, 0, 1, 0, 1, 1, 1, 2, 3, 3, 3, 0, 2, 2, 3, 2]
    assert tables[3][4] == 11 and tables[3][15] == 8


def test_tables_hold_the_filter_weights():
    tables = sequencer_bench.read_tables(TABLES)
    for taps, (mode, weights) in zip(tables, WEIGHTS.items()):
        counts = [taps.count(tap) for tap in range(len(weights))]
        assert counts == weights, mode


def test_taps_file_order(tmp_path):
    tables = [[0] * 16, list(range(16)), [15 - bank for bank in range(16)], [3] * 16]
    path = tmp_path / "taps.hex"
    sequencer_bench.write_taps(tables, path)
    lines = path.read_text().split()
    assert len(lines) == 64
    assert lines[16:18] == ["0", "1"] and lines[31] == "f" and lines[32] == "f" and lines[63] == "3"


@pytest.mark.parametrize("old, new", [
    ("TAPS_FILTER_A", "TAPS_FILTER_C"),
    ("4'd3, 4'd2};", "4'd3};"),
    ("4'd9, 4'd1,", "4'd9, 4'd16,"),
    ("4'd9, 4'd1,", "4'd9, 4'h1,"),
    ("4'd0, 4'd0, 4'd0, 4'd0};", "4'd0, 4'd0, 4'd0, 4'd0, 4'd0};"),
])
def test_garbled_tables_fail(tmp_path, old, new):
    text = TABLES.read_text()
    assert old in text
    path = tmp_path / "taps.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError):
        sequencer_bench.read_tables(path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(BenchError):
        sequencer_bench.read_tables(tmp_path / "none.txt")


def test_tables_match_the_layout_script(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    python = os.environ.get("PYTHON_EXE")
    assert kit and python, "PDK_ROOT and PYTHON_EXE must be set"
    environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout",
                       PYTHONPYCACHEPREFIX=str(tmp_path / "pycache"))
    result = subprocess.run([python, "layout/cdac_core.py", "--tables", "--out", str(tmp_path / "core.gds")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = [line for line in result.stdout.splitlines() if "localparam" in line or "4'd" in line]
    copied = [line for line in TABLES.read_text().splitlines() if not line.startswith("#")]
    assert printed == copied


# compile and run

def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        sequencer_bench.compile_bench([tmp_path / "none.sv"], tmp_path / "bench.vvp")


def test_missing_compiler_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot start"):
        sequencer_bench.compile_bench(sequencer_reset.SOURCES, tmp_path / "bench.vvp",
                                      compiler=("nokit-iverilog",))


def test_compiler_without_output_fails(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        sequencer_bench.compile_bench(sequencer_reset.SOURCES, tmp_path / "bench.vvp", compiler=("true",))


def test_stopped_simulation_fails(tmp_path):
    with pytest.raises(BenchError, match="stopped"):
        sequencer_bench.simulate(tmp_path / "bench.vvp", [], tmp_path / "bench.log", simulator=("false",))


def test_runner_fails_without_compiler_output(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "iverilog", "exit 0\n")
    result = run_reset_runner(tmp_path, tools)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_runner_fails_on_garbled_figure(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_tool(tools, "vvp", "echo 'in reset: 0 of 59 output bits unknown'\necho 'unknown_outputs = none'\n")
    result = run_reset_runner(tmp_path, tools)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout


# the benches on the sequencer

def test_reset_on_the_sequencer(tmp_path):
    assert sequencer_reset.run(sequencer_reset.SOURCES, tmp_path) == 0


def test_reset_finds_an_unreset_output(tmp_path):
    source = (ROOT / "rtl" / "sar_sequencer.sv").read_text()
    line = "      valid     <= 1'b0;\n    end else begin\n"
    assert source.count(line) == 1
    sequencer = tmp_path / "sar_sequencer.sv"
    sequencer.write_text(source.replace(line, "    end else begin\n"))
    assert sequencer_reset.run([sequencer, sequencer_reset.SOURCES[1]], tmp_path) == 1


def test_bench_on_the_sequencer(tmp_path):
    assert sequencer_bench.run(sequencer_bench.SOURCES, TABLES, tmp_path) == 0
