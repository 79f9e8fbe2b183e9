"""Comparator offset trim tests"""

import importlib.util
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from limpid.trim import (
    TrimError,
    compose,
    find_threshold,
    from_pins,
    pins,
    read_decision,
    search,
)


def comparator(offset_mv, step_mv=1.5):
    """Stand-in part: decides xp > xn when the trimmed input exceeds its offset."""
    calls = []

    def decide(code):
        calls.append(code)
        levels = pins(code)
        magnitude = from_pins((0,) + levels[1:])
        shift = magnitude * step_mv if levels[0] else -magnitude * step_mv
        return 0.0 + shift > offset_mv

    decide.calls = calls
    return decide


# pin levels

def test_pins_of_known_codes():
    assert pins(0) == (0, 0, 0, 0, 0)
    assert pins(19) == (1, 0, 0, 1, 1)
    assert pins(np.int64(15)) == (0, 1, 1, 1, 1)


def test_pins_round_trip():
    for code in range(32):
        assert from_pins(pins(code)) == code


@pytest.mark.parametrize("code", [-1, 32, 3.0, "5", None, True])
def test_pins_reject_garbled_code(code):
    with pytest.raises(TrimError):
        pins(code)


@pytest.mark.parametrize("levels", [(1, 0, 0, 1), (1, 0, 0, 1, 1, 0), (1, 0, 2, 1, 1), (1, 0, 0.5, 1, 1), (1, 0, None, 1, 1)])
def test_from_pins_rejects_garbled_levels(levels):
    with pytest.raises(TrimError):
        from_pins(levels)


def test_compose_sides():
    assert compose(True, 3) == 19
    assert compose(False, 3) == 3
    with pytest.raises(TrimError):
        compose(True, 16)
    with pytest.raises(TrimError):
        compose(1, 3)


# search

def test_search_positive_offset():
    part = comparator(5.0)
    assert search(part) == 19
    assert len(part.calls) == 5


def test_search_negative_offset():
    assert search(comparator(-7.9)) == 5


def test_search_catches_step_of_twice_the_size():
    assert search(comparator(5.0, step_mv=3.0)) == 17


@pytest.mark.parametrize("offset, code", [(40.0, 31), (22.6, 31), (-40.0, 15), (-22.6, 15)])
def test_search_saturates_beyond_range(offset, code):
    assert search(comparator(offset)) == code


def test_search_residual_under_one_step():
    for offset in np.linspace(-22.43, 22.37, 449):
        code = search(comparator(offset))
        levels = pins(code)
        magnitude = from_pins((0,) + levels[1:])
        residual = offset - (magnitude * 1.5 if levels[0] else -magnitude * 1.5)
        assert abs(residual) < 1.5
        assert residual * offset >= 0


@pytest.mark.parametrize("answer", [1, 0, None, "yes", 0.7])
def test_search_rejects_non_bool_decision(answer):
    with pytest.raises(TrimError):
        search(lambda code: answer)


def test_search_rejects_non_callable():
    with pytest.raises(TrimError):
        search(3)


def test_search_accepts_numpy_bool():
    assert search(lambda code: np.bool_(code & 16 == 0 and code < 2)) in range(32)


# threshold search

def threshold_part(threshold):
    calls = []

    def decide(x):
        calls.append(x)
        return x > threshold

    decide.calls = calls
    return decide


@pytest.mark.parametrize("threshold", [1.234, -2.71, 0.0])
def test_threshold_inside_bracket(threshold):
    part = threshold_part(threshold)
    found = find_threshold(part, 0.0, 3.2, 0.1, 60.0)
    assert abs(found - threshold) <= 0.05 + 1e-9
    assert len(part.calls) <= 8


@pytest.mark.parametrize("threshold", [9.87, -14.3])
def test_threshold_outside_bracket(threshold):
    found = find_threshold(threshold_part(threshold), 0.0, 3.2, 0.1, 60.0)
    assert abs(found - threshold) <= 0.05 + 1e-9


@pytest.mark.parametrize("threshold, most", [(0.52, 2), (0.71, 8), (-2.5, 8), (-2.9, 9)])
def test_threshold_check_of_a_prediction(threshold, most):
    part = threshold_part(threshold)
    found = find_threshold(part, 0.5, 0.05, 0.1, 60.0, stride=3.2)
    assert abs(found - threshold) <= 0.05 + 1e-9
    assert len(part.calls) <= most


@pytest.mark.parametrize("threshold", [40.47, -39.23])
def test_threshold_far_from_prediction_takes_few_decisions(threshold):
    part = threshold_part(threshold)
    found = find_threshold(part, 0.5, 0.05, 0.1, 60.0, stride=3.2)
    assert abs(found - threshold) <= 0.05 + 1e-9
    assert len(part.calls) <= 15


@pytest.mark.parametrize("threshold", [58.93, -59.41])
def test_threshold_just_inside_limit(threshold):
    found = find_threshold(threshold_part(threshold), 0.0, 1.6, 0.1, 60.0, stride=3.2)
    assert abs(found - threshold) <= 0.05 + 1e-9


def test_threshold_beyond_limit_raises():
    with pytest.raises(TrimError):
        find_threshold(threshold_part(80.0), 0.0, 3.2, 0.1, 60.0)
    with pytest.raises(TrimError):
        find_threshold(lambda x: True, 0.0, 3.2, 0.1, 60.0)


def test_threshold_rejects_garbled_input():
    with pytest.raises(TrimError):
        find_threshold(lambda x: 1, 0.0, 3.2, 0.1, 60.0)
    with pytest.raises(TrimError):
        find_threshold(threshold_part(0.0), float("nan"), 3.2, 0.1, 60.0)
    with pytest.raises(TrimError):
        find_threshold(threshold_part(0.0), 0.0, 3.2, 0.0, 60.0)
    with pytest.raises(TrimError):
        find_threshold(threshold_part(0.0), 0.0, 0.05, 0.1, 60.0, stride=0.01)


# decision levels

def test_read_decision_both_ways():
    assert read_decision(1.2, 0.0, 1.2) is True
    assert read_decision(0.0, 1.2, 1.2) is False


@pytest.mark.parametrize("outp, outn", [(0.7, 0.5), (float("nan"), 0.0), (None, 1.2)])
def test_read_decision_rejects_undecided(outp, outn):
    with pytest.raises(TrimError):
        read_decision(outp, outn, 1.2)


# a transient that stops at the clock edge

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/trim_timestep_stop.toml"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def bench_module():
    spec = importlib.util.spec_from_file_location("comparator_trim_bench", ROOT / "benches/comparator_trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decide_case(tmp_path, monkeypatch, deck_edit):
    """Decision of the case's part on the bench's corner deck, edited by deck_edit."""
    kit = os.environ.get("PDK_ROOT")
    assert kit and shutil.which("ngspice") and shutil.which("patch"), "PDK_ROOT, ngspice and patch are needed"
    case = tomllib.loads(CASE.read_text())
    models = Path(kit, "ihp-sg13g2/libs.tech/ngspice")

    # write the faulty comparator and the corner of the sample
    netlist = tmp_path / "comparator.spice"
    shutil.copy(ROOT / "spice/comparator.spice", netlist)
    subprocess.run(["patch", "-s", str(netlist), str(ROOT / case["fault"])], check=True)
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {models}/models/{library}\n" for library in case["libraries"])
                      + f".include {models}/models/sg13g2_bondpad.lib\n"
                      + f".option seed={case['seed']} method=gear reltol=1e-4\n.temp {case['temp']:g}\n"
                      + f".param vdd={case['vdd']:g}\n.param vref={case['vref']:g}\n.param vcm={case['vcm']:g}\n")
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                         + "".join(f"osdi {models}/osdi/{name}.osdi\n" for name in OSDI))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    # run the decision that stopped
    bench = bench_module()
    deck = bench.write_deck(tmp_path, "corner", "")
    deck.write_text(deck_edit(deck.read_text()))
    session = bench.Session("corner", deck, tmp_path, case["temp"], case["vdd"], case["vcm"])
    try:
        print(f"deciding at {case['input_mv']:+.4f} mV with code {case['code']}")
        return bench, case, session.decide(case["input_mv"], case["code"])
    finally:
        session.close()


def test_timestep_case_decides_on_the_bench_deck(tmp_path, monkeypatch):
    print("running the stopped decision on the bench's deck")
    _, case, answer = decide_case(tmp_path, monkeypatch, lambda text: text)
    assert answer is case["decides_xp_above_xn"]


def test_timestep_case_stops_without_the_tolerance(tmp_path, monkeypatch):
    print("running the stopped decision without the bench's tolerance")
    with pytest.raises(RuntimeError, match="(?i)timestep too small"):
        decide_case(tmp_path, monkeypatch, lambda text: text.replace(".option abstol=1e-13", "", 1))
