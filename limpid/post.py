"""Figures of the converter benches"""

import os
import sys

import numpy as np

from limpid.measure import (
    MeasurementError,
    average_power_uw,
    check_transfer,
    decode_codes,
    linefit_error,
    read_wrdata,
    tone_rejection_db,
    tone_spectrum,
    transfer,
)

PERIOD = 250e-9
CODE_BITS = [f"code{bit}" for bit in range(8, -1, -1)]

# The last tap opens ten cycles before valid rises in every mode, and the
# input of the next conversion changes two cycles after that, so the input
# is read half a cycle after the last tap opened.
INPUT_LEAD = 10.5 * PERIOD

# The core bench reads its top plates 50 ns before share opens, and resolves
# about 1 uV there.
CORE_READ_LEAD = 50e-9
CORE_FLOOR_V = 1e-6

# Charge probes of the core bench: 19.9 fC into each node in turn, the
# 32 top plates and then sixteen reference units
PROBED_NODES = ([f"xdut.t{bank}p" for bank in range(16)] + [f"xdut.t{bank}n" for bank in range(16)]
                + ["reference"])
PROBE_START = 150e-9
PROBE_SPACING = 25e-9
PROBE_SETTLED = 22.5e-9
PROBE_CHARGE = 1e-6 * 19.9e-9


def column(table, name):
    """One saved vector, under any of the names that wrdata gives it."""
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasurementError(f"the run saved no vector {name}")


def current(table, source):
    """Current into a voltage source's positive terminal."""
    for key in (f"i({source})", f"{source}#branch"):
        if key in table:
            return table[key]
    raise MeasurementError(f"the run saved no current of {source}")


def threshold():
    try:
        return 0.5 * float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasurementError("SIGNOFF_VDD is missing or not a number") from error


def converted(table, count):
    """Codes with the differential input that each conversion held."""
    time = column(table, "time")
    results = decode_codes(time, column(table, "valid"),
                           [column(table, name) for name in CODE_BITS], threshold())
    if len(results) != count:
        raise MeasurementError(f"expected {count} conversions, found {len(results)}")
    inputs = [float(np.interp(edge - INPUT_LEAD, time, column(table, "diff"))) for edge, _ in results]
    codes = [code for _, code in results]
    return inputs, codes, [edge for edge, _ in results]


def convert(table, folder):
    inputs, codes, _ = converted(table, 8)
    for level, code in zip(inputs, codes):
        print(f"input {level:+.4f} V gives code {code}")
    gain_error, zero_code = check_transfer(inputs, codes)
    return {"linefit_lsb": linefit_error(inputs, codes),
            "gain_error_pct": gain_error,
            "zero_code": zero_code}


def fir_notch(table, folder):
    inputs, codes, edges = converted(table, 6)
    for level, code in zip(inputs, codes):
        print(f"input {level:+.4f} V at the last tap gives code {code}")

    # tone amplitude from the source itself, after the DC points
    time = column(table, "time")
    tone = np.abs(column(table, "diff")[time > edges[1]])
    if len(tone) == 0:
        raise MeasurementError("the run ends before the tone")
    amplitude = float(np.max(tone))
    print(f"tone amplitude {amplitude:.4f} V, phase codes {codes[2:]}")
    gain_error, zero_code = transfer(inputs[:2], codes[:2])
    return {"rejection_db": tone_rejection_db(inputs[:2], codes[:2], amplitude, codes[2:]),
            "gain_error_pct": gain_error,
            "zero_code": zero_code}


def power(table, folder):
    time = column(table, "time")
    track = column(table, "track0") > threshold()
    starts = time[np.flatnonzero(~track[:-1] & track[1:]) + 1]
    if len(starts) < 6:
        raise MeasurementError(f"expected six conversion starts, found {len(starts)}")

    # four whole conversions after the first
    supplies = {
        "vdda": (column(table, "vdda"), -current(table, "vdda")),
        "vref": (column(table, "vref_source"), -current(table, "vref_source")),
    }
    print(f"window {starts[1] * 1e6:.3f} to {starts[5] * 1e6:.3f} us")
    return {"analog_uw": average_power_uw(time, supplies, starts[1], starts[5])}


def core_notch(table, folder):
    time = column(table, "time")
    share = column(table, "share") > threshold()
    falls = time[np.flatnonzero(share[:-1] & ~share[1:]) + 1]
    if len(falls) != 6:
        raise MeasurementError(f"expected six share pulses, found {len(falls)}")

    # differential top plates just before share opens
    reads = falls - CORE_READ_LEAD
    held = [float(np.interp(instant, time, column(table, "xp") - column(table, "xn"))) for instant in reads]
    diff = column(table, "diff")
    dc_inputs = [float(np.interp(instant, time, diff)) for instant in reads[:2]]
    amplitude = float(np.max(np.abs(diff[time > falls[1]])))
    for index, value in enumerate(held):
        print(f"frame {index}: xp - xn = {value * 1e3:+.3f} mV")

    # capacitance of each top plate beyond its sixteen units, against sixteen
    # reference units; it counts the coupling to the bank's own bottom plates
    # too, which switches with the DAC
    steps = []
    for index, node in enumerate(PROBED_NODES):
        start = PROBE_START + index * PROBE_SPACING
        wave = column(table, node)
        steps.append(float(np.interp(start + PROBE_SETTLED, time, wave) - np.interp(start - 1e-9, time, wave)))
    steps = np.array(steps)
    if np.any(steps <= 0):
        raise MeasurementError("a probed top plate did not rise with its charge")
    caps = PROBE_CHARGE / steps
    banks, reference = caps[:32], caps[32]
    excess = 100.0 * (banks / reference - 1.0)
    for index, (capacitance, share_pct) in enumerate(zip(banks, excess)):
        print(f"bank {index % 16}{'pn'[index // 16]}: {capacitance * 1e15:.2f} fF, {share_pct:.2f} % over its units")
    spread = max(100.0 * np.ptp(side) / np.mean(side) for side in (banks[:16], banks[16:]))
    return {"rejection_db": tone_rejection_db(dc_inputs, held[:2], amplitude, held[2:],
                                              floor_lsb=CORE_FLOOR_V),
            "top_plate_excess_max_pct": float(np.max(excess)),
            "bank_weight_spread_pct": float(spread)}


def record_setup(folder):
    """Record length and tone cycles that the tone deck wrote."""
    path = os.path.join(folder, "tone_record.txt")
    try:
        with open(path) as handle:
            records, cycles = (int(float(word)) for word in handle.read().split())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the record setup from {path}: {error}") from error
    return records, cycles


def tone(table, folder):
    records, cycles = record_setup(folder)
    _, codes, _ = converted(table, records)
    print(f"codes {codes}")
    sndr, hd3 = tone_spectrum(codes, cycles)
    return {"sndr_db": sndr, "hd3_dbc": hd3}


BENCHES = {"core_notch": core_notch, "convert": convert, "fir_notch": fir_notch, "power": power, "tone": tone}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m limpid.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_wrdata(os.path.join(folder, f"{bench}.txt"))
        figures = BENCHES[bench](table, folder)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
