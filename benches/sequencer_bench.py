#!/usr/bin/env python3
# Sequencer testbench runner

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMPILER = ("iverilog", "-g2012")
SIMULATOR = ("vvp", "-n")
TABLES = ROOT / "tests" / "cases" / "sequencer_taps.txt"
MODES = ("NO_FILTER", "FOUR", "FILTER_A", "FILTER_B")
BANKS = 16
SHOWN_FAILURES = 50


class BenchError(Exception):
    pass


def work_folder():
    """Return the run folder, made if needed."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_work")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(sources, image, compiler=COMPILER):
    """Compile the sources into one simulation image."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"source {source} is missing")
    image = Path(image)
    if image.exists():
        image.unlink()
    command = [*compiler, "-o", str(image), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot start {compiler[0]}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{compiler[0]} failed:\n{result.stdout}{result.stderr}")
    if not image.is_file():
        raise BenchError(f"{compiler[0]} wrote no {image}")
    return image


def simulate(image, plusargs, log, simulator=SIMULATOR):
    """Run a compiled image, keep its output in log, and return it."""
    command = [*simulator, str(image), *plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot start {simulator[0]}: {error}") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{simulator[0]} stopped with code {result.returncode}, see {log}:\n"
                         + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))
    return result.stdout


def read_figure(text, name):
    """Return the one non-negative integer that text gives as `name = N`."""
    values = []
    for line in text.splitlines():
        if line.split(" = ")[0].strip() != name:
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", line)
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return values[0]


def progress_lines(text):
    """Return the simulation's lines that signoff would not read as figures."""
    return [line for line in text.splitlines() if " = " not in line]


def read_tables(path):
    """Return the tap of every bank in each mode, from the layout script's tables."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the tap tables: {error}") from error
    tables = []
    for mode in MODES:
        found = re.findall(rf"localparam logic \[63:0\] TAPS_{mode} = \{{([^}}]*)\}};", text)
        if len(found) != 1:
            raise BenchError(f"{path}: expected one table TAPS_{mode}, found {len(found)}")
        words = [word.strip() for word in found[0].split(",")]
        taps = []
        for word in words:
            match = re.fullmatch(r"4'd(\d+)", word)
            if not match or int(match.group(1)) > 15:
                raise BenchError(f"{path}: TAPS_{mode} holds {word!r}, not a 4-bit tap")
            taps.append(int(match.group(1)))
        if len(taps) != BANKS:
            raise BenchError(f"{path}: TAPS_{mode} has {len(taps)} banks, not {BANKS}")
        tables.append(taps)
    return tables


def write_taps(tables, path):
    """Write the tables for $readmemh, mode 0 bank 0 first."""
    Path(path).write_text("".join(f"{tap:x}\n" for taps in tables for tap in taps))


def ideal_parameters(path):
    """Write the parameter file of an ideal converter."""
    command = [sys.executable, "-m", "limpid.model", "ideal-parameters", str(path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not Path(path).is_file():
        raise BenchError(f"ideal parameters failed:\n{result.stdout}{result.stderr}")


def report(text, log, name):
    """Repeat the simulation's progress and the first failures, then return the figure."""
    figure = read_figure(text, name)
    lines = progress_lines(text)
    failures = [line for line in lines if line.startswith("FAIL")]
    for line in lines:
        if not line.startswith("FAIL"):
            print(line)
    for line in failures[:SHOWN_FAILURES]:
        print(line)
    if len(failures) > SHOWN_FAILURES:
        print(f"{len(failures) - SHOWN_FAILURES} more failed checks are in {log}")
    return figure


SOURCES = (ROOT / "rtl" / "sar_sequencer.sv", ROOT / "model" / "sar_adc_model.sv",
           ROOT / "benches" / "sequencer_bench.sv")


def run(sources, tables, work):
    """Compile and run the testbench, and return its count of failed checks."""
    print(f"reading the tap tables from {tables}")
    taps = work / "sequencer_taps.hex"
    write_taps(read_tables(tables), taps)

    print("writing the parameters of an ideal converter")
    parameters = work / "sequencer_ideal_parameters.txt"
    ideal_parameters(parameters)

    print("compiling the sequencer, the model and the testbench")
    image = compile_bench(sources, work / "sequencer_bench.vvp")

    print("running the testbench")
    log = work / "sequencer_bench.log"
    text = simulate(image, [f"+taps={taps}", f"+parameters={parameters}"], log)
    return report(text, log, "failures")


def main():
    try:
        failures = run(SOURCES, TABLES, work_folder())
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
