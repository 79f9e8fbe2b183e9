"""Converter measurements"""

import math

import numpy as np


class MeasurementError(ValueError):
    """A measurement that cannot be made from its input."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has rows of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(header)}


def decode_codes(time, valid, bits, threshold):
    """Codes registered at each rising edge of valid.

    bits lists the code's bit waveforms, most significant first. Each code is
    read in the middle of its valid pulse, where every bit has settled.
    """
    time = np.asarray(time, dtype=float)
    valid = np.asarray(valid, dtype=float) > threshold
    if len(bits) == 0:
        raise MeasurementError("no code bits given")
    levels = [np.asarray(bit, dtype=float) for bit in bits]
    if any(len(level) != len(time) for level in levels) or len(valid) != len(time):
        raise MeasurementError("waveforms of unequal length")

    rises = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    falls = np.flatnonzero(valid[:-1] & ~valid[1:]) + 1
    results = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        middle = 0.5 * (time[rise] + time[later[0]])
        code = 0
        for level in levels:
            code = 2 * code + int(np.interp(middle, time, level) > threshold)
        results.append((float(time[rise]), code))
    return results


def linefit_error(inputs, codes):
    """Largest distance, in LSB, of a code from the least-squares line through all points."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise MeasurementError("inputs and codes must be equal-length lists")
    if len(inputs) < 3:
        raise MeasurementError("a line fit needs three points or more")
    if np.ptp(inputs) == 0:
        raise MeasurementError("every input is the same")
    slope, intercept = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise MeasurementError("codes do not rise with the input")
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


# Transfer of the 9-bit converter: 512 codes over 1.8 V differential
LSB_V = 1.8 / 512
MID_SCALE = 255.5

# Limits past which a run is refused as not converting at all
GAIN_REFUSED_PCT = 2.0
ZERO_REFUSED_CODES = 3.0


def transfer(inputs, codes):
    """Gain error in percent and the code at zero input, from a line through DC points.

    The ideal converter gives one code per LSB_V, and its fitted line passes
    MID_SCALE at zero input.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1 or len(inputs) < 2:
        raise MeasurementError("inputs and codes must be equal-length lists of two or more")
    if np.ptp(inputs) == 0:
        raise MeasurementError("every input is the same")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return 100.0 * (slope * LSB_V - 1.0), float(intercept)


def check_transfer(inputs, codes):
    """Refuse codes that do not rise, or a gain or mid-scale far from the ideal.

    Returns (gain_error_pct, zero_code) where the converter passes.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape:
        raise MeasurementError("inputs and codes must be equal-length lists")
    ordered = codes[np.argsort(inputs, kind="stable")]
    if np.any(np.diff(ordered) <= 0):
        raise MeasurementError(f"codes do not rise with the input: {ordered.astype(int).tolist()}")
    gain_error, zero_code = transfer(inputs, codes)
    if abs(gain_error) > GAIN_REFUSED_PCT:
        raise MeasurementError(f"gain is {gain_error:+.2f} % off one code per {LSB_V * 1e3:.3f} mV")
    if abs(zero_code - MID_SCALE) > ZERO_REFUSED_CODES:
        raise MeasurementError(f"code at zero input is {zero_code:.2f}, not near {MID_SCALE}")
    return gain_error, zero_code


def tone_rejection_db(dc_inputs, dc_codes, amplitude, phase_codes, floor_lsb=0.5):
    """Rejection of a tone against the passband gain.

    dc_inputs and dc_codes are two DC points, which give the gain in codes
    per volt. phase_codes are the codes of one tone of the given amplitude
    (volts) converted at phases 0, 90, 180 and 270 degrees. The tone's
    amplitude in codes is half the root of the summed squares of the two
    opposite-phase differences. When it lies under floor_lsb, the floor is
    used, so the figure is then a lower bound set by quantization.
    """
    if len(dc_inputs) != 2 or len(dc_codes) != 2:
        raise MeasurementError("the gain needs exactly two DC points")
    if len(phase_codes) != 4:
        raise MeasurementError("the tone needs exactly four phases")
    if amplitude <= 0:
        raise MeasurementError("the tone amplitude must be positive")
    span = dc_inputs[0] - dc_inputs[1]
    if span == 0:
        raise MeasurementError("the two DC inputs are equal")
    gain = (dc_codes[0] - dc_codes[1]) / span
    if gain <= 0:
        raise MeasurementError("codes do not rise with the input")

    first, second, third, fourth = (float(code) for code in phase_codes)
    response = 0.5 * math.hypot(first - third, second - fourth)
    response = max(response, floor_lsb)
    return 20.0 * math.log10(gain * amplitude / response)


def tone_spectrum(codes, cycles):
    """SNDR and third-harmonic level of a coherently sampled tone.

    codes holds the conversions of a sine that completes exactly cycles
    periods over them, with cycles and the number of codes coprime. Returns
    (sndr_db, hd3_dbc); DC is left out of the noise.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8:
        raise MeasurementError("a spectrum needs eight codes or more")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasurementError("the tone must fall on a bin coprime with the record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal == 0:
        raise MeasurementError("the record holds no tone")
    third = (3 * cycles) % count
    third = min(third, count - third)
    sndr = 10.0 * math.log10(signal / rest) if rest > 0 else math.inf
    hd3 = 10.0 * math.log10(power[third] / signal) if power[third] > 0 else -math.inf
    return sndr, hd3


def average_power_uw(time, supplies, start, stop):
    """Mean power in uW drawn from the supplies between start and stop.

    supplies maps a name to (voltage, current), where current is the
    current delivered by the supply in amperes (positive when the supply
    sources it) and voltage is the supply's own voltage in volts, each
    a scalar or a waveform on time.
    """
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise MeasurementError("no supply given")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the window lies outside the waveform")

    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")

    total = 0.0
    for name, (voltage, current) in supplies.items():
        current = np.asarray(current, dtype=float)
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
        if current.shape != time.shape:
            raise MeasurementError(f"current of {name} does not match the time axis")
        power = voltage * current
        energy = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(time))))
        total += (np.interp(stop, time, energy) - np.interp(start, time, energy)) / (stop - start)
    return total * 1e6
