"""Bench post-processing tests"""

import math

import numpy as np
import pytest

from limpid import post
from limpid.measure import MeasurementError

STEP = 1e-9
FRAME = 2e-6
FIRST = 1e-6
HELD = [0.42, -0.42, 0.006, 0.004, -0.006, -0.004]


# core bench


def core_table(excess_pct=5.0, bank_steps=None):
    """A run with six share pulses and a charge step on every probed node."""
    time = np.arange(0.0, FIRST + 6 * FRAME, STEP)
    share = np.zeros_like(time)
    xp = np.zeros_like(time)
    for frame, value in enumerate(HELD):
        start = FIRST + frame * FRAME + 1.125e-6
        stop = FIRST + frame * FRAME + 1.5e-6
        share[(time >= start) & (time < stop)] = 1.2
        xp[(time >= start) & (time < stop + 0.2e-6)] = value
    diff = np.where(time < FIRST + FRAME, 0.45, np.where(time < FIRST + 2 * FRAME, -0.45, 0.0))
    diff[time > FIRST + 2 * FRAME] = 0.9 * np.sin(2 * math.pi * 1e6 * time[time > FIRST + 2 * FRAME])
    table = {"time": time, "share": share, "xp": xp, "xn": np.zeros_like(time), "diff": diff}
    reference_step = post.PROBE_CHARGE / 320e-15
    steps = bank_steps or [reference_step / (1 + excess_pct / 100)] * 32
    for index, node in enumerate(post.PROBED_NODES):
        start = post.PROBE_START + index * post.PROBE_SPACING
        step = reference_step if node == "reference" else steps[index]
        table[node] = np.where(time >= start + 5e-9, step, 0.0)
    return table


def test_core_notch_known_rejection_and_excess(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    figures = post.core_notch(core_table(), tmp_path)
    gain = (HELD[0] - HELD[1]) / 0.9
    response = 0.5 * math.hypot(HELD[2] - HELD[4], HELD[3] - HELD[5])
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(gain * 0.9 / response), abs=0.01)
    assert figures["top_plate_excess_max_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["bank_weight_spread_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("heavy", [0, 31])
def test_core_notch_worst_bank_in_either_place(tmp_path, monkeypatch, heavy):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    reference_step = post.PROBE_CHARGE / 320e-15
    steps = [reference_step / 1.05] * 32
    steps[heavy] = reference_step / 1.08
    figures = post.core_notch(core_table(bank_steps=steps), tmp_path)
    assert figures["top_plate_excess_max_pct"] == pytest.approx(8.0, abs=0.01)
    assert figures["bank_weight_spread_pct"] == pytest.approx(100 * 0.03 / 1.05 * 16 / (15 + 1.08 / 1.05), rel=0.02)


def test_core_notch_refuses_missing_or_dead_probes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    table = core_table()
    del table["reference"]
    with pytest.raises(MeasurementError):
        post.core_notch(table, tmp_path)
    table = core_table()
    table["xdut.t3n"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        post.core_notch(table, tmp_path)


def test_core_notch_refuses_a_short_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    table = core_table()
    keep = table["time"] < FIRST + 5 * FRAME
    with pytest.raises(MeasurementError):
        post.core_notch({name: wave[keep] for name, wave in table.items()}, tmp_path)


# tone record setup

def test_record_setup_reads_length_and_cycles(tmp_path):
    (tmp_path / "tone_record.txt").write_text("64 31\n")
    assert post.record_setup(tmp_path) == (64, 31)
    (tmp_path / "tone_record.txt").write_text("32 15\n")
    assert post.record_setup(tmp_path) == (32, 15)


@pytest.mark.parametrize("body", ["", "64\n", "64 x\n", "64 31 7\n"])
def test_record_setup_refuses_garbled(tmp_path, body):
    (tmp_path / "tone_record.txt").write_text(body)
    with pytest.raises(MeasurementError):
        post.record_setup(tmp_path)


def test_record_setup_refuses_missing(tmp_path):
    with pytest.raises(MeasurementError):
        post.record_setup(tmp_path)
