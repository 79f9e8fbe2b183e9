"""Figures of the sampler bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from limpid.measure import MeasurementError, read_wrdata

LSB = 1.8 / 512

# schedule of benches/sampler.sp, in seconds after t0
T0 = 100e-9
RAMP = 0.1
FULL = 0.45
TAP_EDGES = (250e-9, 500e-9, 750e-9, 1000e-9)
BANKS_PER_TAP = 4
TAP_READ = 1050e-9
LEVELS = (-FULL, -FULL / 2, 0.0, FULL / 2, FULL)
LEVEL_OPENS = tuple(2900e-9 + 150e-9 * index for index in range(len(LEVELS)))
ALL_BANKS_OPEN = 1350e-9
INPUT_LEAD = 0.5e-9
HELD_DELAY = 45e-9
DROOP_WINDOW = (1400e-9, 1900e-9)
SHARED_WINDOW = (2000e-9, 2500e-9)

# end of the deck's transient, and of the hold before the levels start
STOP = 3560e-9
HOLD_STOP = 2520e-9
BANKS = 16

# longest 12-tap holds, tap 0 of filter A or B
HOLD_BEFORE_SHARE = 2.875e-6
HOLD_AFTER_SHARE = 2.25e-6

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def trace(table, net):
    """Voltage of a net over the run, with 0 as ground."""
    if net == "0":
        return np.zeros_like(table["time"])
    key = f"v({net.lower()})"
    if key not in table:
        raise MeasurementError(f"the run saved no vector {key}")
    return table[key]


def value_at(table, net, instant):
    time = table["time"]
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant * 1e9:.1f} ns lies outside the run")
    return float(np.interp(instant, time, trace(table, net)))


def differential(table, plus, minus, instant):
    return value_at(table, plus, instant) - value_at(table, minus, instant)


def tap_delays(table):
    """Delay of each 4-tap sampling instant behind its clock edge, in ns.

    The input is a triangle that crosses zero at every edge with slope
    4*RAMP/250 ns (differential), rising at taps 0 and 2 and falling at 1 and 3,
    so a tap that lags by d holds -slope*d.
    """
    slope = 4 * RAMP / 250e-9
    delays = []
    for tap in range(len(TAP_EDGES)):
        banks = range(tap * BANKS_PER_TAP, (tap + 1) * BANKS_PER_TAP)
        held = np.mean([differential(table, f"t{bank}p", f"t{bank}n", T0 + TAP_READ) for bank in banks])
        sign = 1 if tap % 2 == 0 else -1
        delays.append(-held / (sign * slope) * 1e9)
    return delays


def pedestal(table, bank, opening):
    """Held differential minus the input just before the bank opened."""
    before = differential(table, "vinp", "vinn", T0 + opening - INPUT_LEAD)
    held = differential(table, f"t{bank}p", f"t{bank}n", T0 + opening + HELD_DELAY)
    return before, held - before


def injection_fit(inputs, pedestals):
    """Least-squares gain of the pedestal and the spread of what remains.

    Returns the slope (pedestal per volt of input) and the peak-to-peak
    residual in volts. A gain is taken up by the converter's gain budget,
    while the residual adds to distortion and INL.
    """
    inputs = np.asarray(inputs, dtype=float)
    pedestals = np.asarray(pedestals, dtype=float)
    if len(inputs) < 4 or len(inputs) != len(pedestals):
        raise MeasurementError("the injection fit needs four or more levels")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(pedestals)):
        raise MeasurementError("an injection level is not finite")
    if np.ptp(inputs) <= 0:
        raise MeasurementError("the injection levels do not span the input range")
    slope, offset = np.polyfit(inputs, pedestals, 1)
    residual = pedestals - (slope * inputs + offset)
    return float(slope), float(np.ptp(residual))


def droop(table):
    """Input-referred differential droop of the worst bank, in volts.

    The hold before share is scaled from DROOP_WINDOW, and the hold after share
    from SHARED_WINDOW on xp and xn, whose swing is smaller than the banks'
    by the capacitance that share adds.
    """
    start, stop = (T0 + instant for instant in DROOP_WINDOW)
    changes = []
    held = []
    for bank in range(BANKS):
        first = differential(table, f"t{bank}p", f"t{bank}n", start)
        last = differential(table, f"t{bank}p", f"t{bank}n", stop)
        changes.append(abs(last - first))
        held.append(last)
    before = max(changes) * HOLD_BEFORE_SHARE / (stop - start)

    start, stop = (T0 + instant for instant in SHARED_WINDOW)
    first = differential(table, "xp", "xn", start)
    last = differential(table, "xp", "xn", stop)
    if abs(first) < 0.5 * abs(np.mean(held)) or abs(first) > abs(np.mean(held)):
        raise MeasurementError(f"xp - xn after share ({first:.3f} V) does not follow the banks")
    after = abs(last - first) * abs(np.mean(held) / first) * HOLD_AFTER_SHARE / (stop - start)
    return before, after


def read_on_resistance(path):
    """On-resistance in ohms against the level from vcm, both sides merged."""
    table = read_wrdata(path)
    names = list(table)
    if names[1:] != ["resistance_p", "resistance_n"]:
        raise MeasurementError(f"{path} is not an on-resistance table")
    levels, plus, minus = (table[name] for name in names)
    if np.any(plus <= 0) or np.any(minus <= 0):
        raise MeasurementError(f"{path} holds a resistance that is not positive")
    resistance = {}
    # the n side sits at vcm - level
    for level, one, other in zip(levels, plus, minus):
        for key, value in ((round(float(level), 4), one), (round(-float(level), 4), other)):
            resistance[key] = max(float(value), resistance.get(key, 0.0))
    if len(resistance) < 5:
        raise MeasurementError(f"{path} holds fewer than five levels")
    return resistance


def level_name(level):
    millivolts = round(level * 1000)
    return f"{'m' if millivolts < 0 else 'p'}{abs(millivolts)}"


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and MOS devices (name, drain, gate, source, bulk) of each subcircuit."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "mos": []}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            found[current]["mos"].append((words[0], [word.lower() for word in words[1:5]]))
    return found


def instances(text, names):
    """Top-level instances of the named subcircuits, with their nets."""
    found = []
    depth = 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] in names:
                found.append((keyword, nodes[-1], nodes[:-1]))
    return found


def flat_devices(cells_text, deck_text, names):
    """Every MOS of the named subcircuits in the deck, with top-level net names.

    A subcircuit may stand in the cells that signoff supplies or in the deck,
    where signoff writes out the deck's own includes.
    """
    cells = subcircuits(cells_text + "\n" + deck_text)
    missing = [name for name in names if name not in cells]
    if missing:
        raise MeasurementError(f"no subcircuit {', '.join(missing)} in the netlist")
    devices = []
    for instance, cell, nets in instances(deck_text, names):
        ports = cells[cell]["ports"]
        if len(nets) != len(ports):
            raise MeasurementError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
        mapping = dict(zip(ports, nets))
        for device, terminals in cells[cell]["mos"]:
            devices.append((f"{instance}.{device}", [mapping.get(net, f"{instance}.{net}") for net in terminals]))
    if not devices:
        raise MeasurementError("the deck instantiates no MOS of the sampler or array")
    return devices


def mos_voltage_max(table, devices):
    """Largest voltage between any two terminals of any device, and where."""
    worst = (-math.inf, None, None)
    for device, terminals in devices:
        waves = np.array([trace(table, net) for net in terminals])
        across = waves.max(axis=0) - waves.min(axis=0)
        index = int(np.argmax(across))
        if across[index] > worst[0]:
            worst = (float(across[index]), device, float(table["time"][index]))
    return worst


def rail_excursion(table, supply="vdda"):
    """Largest distance of any saved node beyond vss or the supply, and where."""
    rail = trace(table, supply)
    worst = (-math.inf, None)
    for key, wave in table.items():
        if not key.startswith("v("):
            continue
        beyond = float(max(np.max(wave - rail), np.max(-wave)))
        if beyond > worst[0]:
            worst = (beyond, key)
    return worst


def figures(folder):
    folder = Path(folder)
    table = read_wrdata(folder / "sampler.txt")
    results = {}

    # on-resistance at each level
    resistance = read_on_resistance(folder / "sampler_on.txt")
    for level in sorted(resistance):
        results[f"r_on_kohm_{level_name(level)}"] = resistance[level] / 1e3
    results["r_on_max_kohm"] = max(resistance.values()) / 1e3

    # tap delays in 4-tap mode
    delays = tap_delays(table)
    for tap, delay in enumerate(delays):
        results[f"tap{tap}_delay_ns"] = delay
    results["tap_delay_spread_ns"] = max(delays) - min(delays)

    # injection of one bank against level
    levels = [pedestal(table, bank, opening) for bank, opening in enumerate(LEVEL_OPENS)]
    inputs, pedestals = zip(*levels)
    for value, step in zip(inputs, pedestals):
        print(f"one bank opens at {value:+.4f} V: pedestal {step * 1e3:+.3f} mV")
    slope, residual = injection_fit(inputs, pedestals)
    results["injection_lsb"] = residual / LSB
    results["injection_gain_pct"] = slope * 100
    results["injection_span_lsb"] = (max(pedestals) - min(pedestals)) / LSB

    # injection with all banks opening at one edge
    # By the symmetry of the two sides, -full gives the negative of +full.
    steps = [pedestal(table, bank, ALL_BANKS_OPEN) for bank in range(BANKS)]
    value = steps[0][0]
    if value < FULL:
        raise MeasurementError(f"all banks opened at {value:+.4f} V, not near +full scale")
    worst = max((step for _, step in steps), key=abs)
    print(f"all banks open at {value:+.4f} V: pedestal {worst * 1e3:+.3f} mV at the worst bank")
    results["injection_all_banks_lsb"] = abs(worst) / LSB
    results["injection_all_banks_gain_pct"] = np.mean([step for _, step in steps]) / value * 100

    # droop over the longest 12-tap hold
    before, after = droop(table)
    results["droop_before_share_lsb"] = before / LSB
    results["droop_after_share_lsb"] = after / LSB
    results["droop_lsb"] = (before + after) / LSB

    # device stress and rails
    devices = flat_devices((folder / "cells.spice").read_text(), (folder / "run.sp").read_text(),
                           ("bank_sampler", "cdac_array"))
    voltage, device, instant = mos_voltage_max(table, devices)
    print(f"{len(devices)} devices checked, the most stressed is {device} at {instant * 1e6:.3f} us")
    results["mos_voltage_max_v"] = voltage
    excursion, node = rail_excursion(table)
    print(f"the node farthest beyond a rail is {node}")
    results["rail_excursion_v"] = excursion
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(folder)
    except (MeasurementError, OSError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
