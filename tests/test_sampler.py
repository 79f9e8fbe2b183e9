"""Sampler measurement tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from limpid import sampler
from limpid.measure import MeasurementError
from limpid.sampler import (
    droop,
    flat_devices,
    injection_fit,
    mos_voltage_max,
    rail_excursion,
    read_on_resistance,
    tap_delays,
)

VCM = 0.6
END = 4e-6


def steady(value):
    return np.array([value, value, value])


def table_with(values):
    table = {"time": np.array([0.0, 2e-6, END])}
    for name, value in values.items():
        table[f"v({name})"] = value if isinstance(value, np.ndarray) else steady(value)
    return table


def held(bank, difference):
    return {f"t{bank}p": VCM + difference / 2, f"t{bank}n": VCM - difference / 2}


# tap delays

@pytest.mark.parametrize("delays", [[8.0, 6.0, 4.0, 2.0], [2.0, 4.0, 6.0, 8.0]])
def test_tap_delays_known(delays):
    print(f"tap delays {delays} ns")
    slope = 4 * sampler.RAMP / 250e-9
    values = {}
    for tap, delay in enumerate(delays):
        sign = 1 if tap % 2 == 0 else -1
        for bank in range(4 * tap, 4 * tap + 4):
            values.update(held(bank, -sign * slope * delay * 1e-9))
    assert tap_delays(table_with(values)) == pytest.approx(delays, abs=1e-6)


def test_tap_delays_missing_bank():
    values = {}
    for bank in range(15):
        values.update(held(bank, 0.0))
    with pytest.raises(MeasurementError):
        tap_delays(table_with(values))


# injection

def test_injection_fit_known():
    inputs = np.array([-0.9, -0.45, 0.0, 0.45, 0.9])
    pedestals = 0.015 * inputs + 0.001 + 0.002 * inputs**3
    slope, residual = injection_fit(inputs, pedestals)
    cubic = 0.002 * inputs**3
    fitted = np.polyfit(inputs, cubic, 1)
    expected = np.ptp(cubic - np.polyval(fitted, inputs))
    print(f"slope {slope:.5f}, residual {residual * 1e3:.4f} mV")
    assert slope == pytest.approx(0.015 + fitted[0], rel=1e-9)
    assert residual == pytest.approx(expected, rel=1e-9)


def test_injection_fit_straight_line_leaves_nothing():
    inputs = [-0.9, -0.45, 0.0, 0.45, 0.9]
    slope, residual = injection_fit(inputs, [-0.02 * value for value in inputs])
    assert slope == pytest.approx(-0.02)
    assert residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("inputs, pedestals", [
    ([-0.9, 0.0, 0.9], [0.0, 0.0, 0.0]),
    ([-0.9, -0.45, 0.45, 0.9], [0.0, float("nan"), 0.0, 0.0]),
    ([0.3, 0.3, 0.3, 0.3], [0.0, 0.1, 0.2, 0.3]),
])
def test_injection_fit_refuses(inputs, pedestals):
    with pytest.raises(MeasurementError):
        injection_fit(inputs, pedestals)


# droop

def droop_table(first_bank_loss, other_loss, shared_loss, shared=0.85):
    start, stop = (sampler.T0 + instant for instant in sampler.DROOP_WINDOW)
    shared_start, shared_stop = (sampler.T0 + instant for instant in sampler.SHARED_WINDOW)
    time = np.array([0.0, start, stop, shared_start, shared_stop, END])
    table = {"time": time}
    for bank in range(16):
        loss = first_bank_loss if bank == 3 else other_loss
        difference = np.array([0.9, 0.9, 0.9 - loss, 0.9 - loss, 0.9 - loss, 0.9 - loss])
        table[f"v(t{bank}p)"] = VCM + difference / 2
        table[f"v(t{bank}n)"] = VCM - difference / 2
    after = np.array([0.0, 0.0, 0.0, shared, shared - shared_loss, shared - shared_loss])
    table["v(xp)"] = VCM + after / 2
    table["v(xn)"] = VCM - after / 2
    return table


@pytest.mark.parametrize("first, other", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_droop_takes_worst_bank_and_scales(first, other):
    before, after = droop(droop_table(first, other, 1e-4))
    window = sampler.DROOP_WINDOW[1] - sampler.DROOP_WINDOW[0]
    print(f"before share {before * 1e3:.4f} mV, after {after * 1e3:.4f} mV")
    assert before == pytest.approx(2e-4 * sampler.HOLD_BEFORE_SHARE / window)
    held_mean = 0.9 - (first + 15 * other) / 16
    expected_after = 1e-4 * held_mean / 0.85 * sampler.HOLD_AFTER_SHARE / window
    assert after == pytest.approx(expected_after)


def test_droop_refuses_xp_that_did_not_share():
    with pytest.raises(MeasurementError):
        droop(droop_table(1e-4, 1e-4, 1e-4, shared=0.0))


# on-resistance

def test_read_on_resistance_merges_sides(tmp_path):
    path = tmp_path / "sampler_on.txt"
    path.write_text(" v-sweep resistance_p resistance_n\n"
                    " 0 2000 2100\n 0.1 3000 1500\n 0.2 4000 1000\n")
    resistance = read_on_resistance(path)
    assert resistance == {-0.2: 1000.0, -0.1: 1500.0, 0.0: 2100.0, 0.1: 3000.0, 0.2: 4000.0}


@pytest.mark.parametrize("text", [
    " v-sweep resistance_p resistance_n\n 0 2000 2100\n 0.1 -3000 1500\n 0.2 4000 1000\n",
    " v-sweep resistance_p\n 0 2000\n 0.1 3000\n 0.2 4000\n",
    " v-sweep resistance_p resistance_n\n 0 2000 2100\n",
    " v-sweep resistance_p resistance_n\n 0 2000 x\n",
])
def test_read_on_resistance_refuses(tmp_path, text):
    path = tmp_path / "sampler_on.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_on_resistance(path)


def test_read_on_resistance_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_on_resistance(tmp_path / "absent.txt")


# device stress

CELLS = """\
.subckt bank_sampler vinp tkp track vdda vss
XMfirst mid track vinp vss sg13_lv_nmos w=1u l=0.2u
XMsecond tkp track
+ mid vdda sg13_lv_pmos w=1u l=0.2u $ continued
XRdelay track late vss rhigh w=0.5u l=7u
.ends bank_sampler
"""

DECK = """\
* bench
Xsampler0 in t0p track0 vdda 0 bank_sampler
Xbuffer track0 drive vddd 0 sg13g2_buf_1
"""


def test_flat_devices_maps_ports_and_inner_nets():
    devices = flat_devices(CELLS, DECK, ("bank_sampler",))
    assert devices == [
        ("xsampler0.XMfirst", ["xsampler0.mid", "track0", "in", "0"]),
        ("xsampler0.XMsecond", ["t0p", "track0", "xsampler0.mid", "vdda"]),
    ]


def test_flat_devices_reads_a_subcircuit_written_into_the_deck():
    devices = flat_devices("", CELLS + "\n" + DECK, ("bank_sampler",))
    assert [name for name, _ in devices] == ["xsampler0.XMfirst", "xsampler0.XMsecond"]


def test_flat_devices_refuses_missing_cell():
    with pytest.raises(MeasurementError):
        flat_devices(CELLS, DECK, ("bank_sampler", "cdac_array"))


@pytest.mark.parametrize("high_on_first", [True, False])
def test_mos_voltage_max_finds_worst_device(high_on_first):
    devices = [("one", ["a", "b", "0", "0"]), ("two", ["c", "d", "0", "vdda"])]
    high = np.array([0.0, 1.30, 0.2])
    low = np.array([0.0, 1.10, 0.2])
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(vdda)": steady(1.2),
             "v(a)": high if high_on_first else low, "v(b)": steady(0.0),
             "v(c)": steady(0.6), "v(d)": low if high_on_first else high}
    voltage, device, instant = mos_voltage_max(table, devices)
    assert voltage == pytest.approx(1.30)
    assert device == ("one" if high_on_first else "two")
    assert instant == pytest.approx(1e-9)


def test_mos_voltage_max_refuses_unsaved_net():
    table = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([0.0, 1.0])}
    with pytest.raises(MeasurementError):
        mos_voltage_max(table, [("one", ["a", "b", "0", "0"])])


@pytest.mark.parametrize("above, below, expected", [(0.05, -0.02, 0.05), (0.01, -0.08, 0.08)])
def test_rail_excursion_both_rails(above, below, expected):
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(vdda)": steady(1.2),
             "v(a)": np.array([0.6, 1.2 + above, 0.6]), "v(b)": np.array([0.6, below, 0.6])}
    excursion, node = rail_excursion(table)
    assert excursion == pytest.approx(expected)
    assert node == ("v(a)" if expected == above else "v(b)")


def test_rail_excursion_needs_supply():
    with pytest.raises(MeasurementError):
        rail_excursion({"time": np.array([0.0]), "v(a)": np.array([0.5])})


# whole bench

def pwl_edges(deck, source):
    """Instants after t0, in seconds, of the points of a source's pwl written as {t0 + N n}."""
    line = re.search(rf"^{source} .*$", deck, re.M).group(0)
    return [float(value) * 1e-9 for value in re.findall(r"\{t0 \+ ([0-9.]+)n\}", line)]


def test_schedule_matches_bench():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "sampler.sp").read_text()
    assert ".param t0 = 100n" in deck and ".param ramp = 0.1" in deck and ".param full = 0.45" in deck
    assert "{t0 + 250n * (1 + floor(bank / 4))}" in deck
    assert "{t0 + 2900n + 150n * min(bank, 4)}" in deck
    assert deck.count("{t0 + 1350.5n} 0") == 16 and sampler.ALL_BANKS_OPEN == pytest.approx(1350e-9)
    eq_open, _, eq_close = pwl_edges(deck, "Veq")[1:4]
    share_close, _, share_open = pwl_edges(deck, "Vshare")[1:4]
    assert sampler.ALL_BANKS_OPEN < sampler.DROOP_WINDOW[0] < sampler.DROOP_WINDOW[1] < eq_open < share_close
    assert share_close < sampler.SHARED_WINDOW[0] < sampler.SHARED_WINDOW[1] < sampler.HOLD_STOP < share_open < eq_close
    assert eq_close < sampler.LEVEL_OPENS[0] and sampler.LEVEL_OPENS[-1] + sampler.HELD_DELAY < sampler.STOP
    assert sampler.TAP_EDGES[-1] < sampler.TAP_READ < 1100e-9
    assert deck.count(f"tran 25n {(sampler.T0 + sampler.STOP) * 1e9:g}n") == 1


def test_main_fails_without_results(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler.main() == 1
