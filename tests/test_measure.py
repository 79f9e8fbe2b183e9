"""Converter measurement tests"""

import math

import numpy as np
import pytest

from limpid.measure import (
    MeasurementError,
    average_power_uw,
    check_transfer,
    tone_spectrum,
    transfer,
    decode_codes,
    linefit_error,
    read_wrdata,
    tone_rejection_db,
)


# wrdata reader

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(valid) v(code8)\n 0.0 0.0 1.2\n 1e-9 1.2 0.0\n")
    table = read_wrdata(path)
    assert list(table) == ["time", "v(valid)", "v(code8)"]
    assert table["v(valid)"][1] == pytest.approx(1.2)
    assert table["v(code8)"][0] == pytest.approx(1.2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("body", [
    " time v(a)\n 0.0 nan\n",
    " time v(a)\n 0.0 x\n",
    " time v(a)\n 0.0\n",
    " time v(a)\n",
    "",
])
def test_read_wrdata_garbled(tmp_path, body):
    path = tmp_path / "run.txt"
    path.write_text(body)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


# code readout

def pulses(codes, period=100e-9, high=1.2):
    """Waveforms of a valid pulse per code, bits most significant first."""
    time = []
    valid = []
    bits = [[] for _ in range(9)]
    for index, code in enumerate(codes):
        start = index * period
        for offset, strobe in ((0.0, 0.0), (0.2, 0.0), (0.21, high), (0.7, high), (0.71, 0.0)):
            time.append(start + offset * period)
            valid.append(strobe)
            for position in range(9):
                level = high if (code >> (8 - position)) & 1 else 0.0
                # bits change just before valid rises
                if offset < 0.2:
                    previous = codes[index - 1] if index else 0
                    level = high if (previous >> (8 - position)) & 1 else 0.0
                bits[position].append(level)
    return np.array(time), np.array(valid), [np.array(bit) for bit in bits]


def test_decode_codes_order():
    time, valid, bits = pulses([0b100000011, 0b000001111, 511, 0])
    codes = [code for _, code in decode_codes(time, valid, bits, 0.6)]
    assert codes == [0b100000011, 0b000001111, 511, 0]


def test_decode_codes_reversed_bits_differ():
    time, valid, bits = pulses([0b100000011])
    codes = [code for _, code in decode_codes(time, valid, bits[::-1], 0.6)]
    assert codes == [0b110000001]


def test_decode_codes_unequal_lengths():
    time, valid, bits = pulses([5])
    with pytest.raises(MeasurementError):
        decode_codes(time, valid[:-1], bits, 0.6)
    with pytest.raises(MeasurementError):
        decode_codes(time, valid, [], 0.6)


# line fit

def test_linefit_known_deviation():
    inputs = [0.0, 1.0, 2.0, 3.0]
    # this pattern is orthogonal to a line, so the fit is the line itself
    codes = [10 + 20 * x + d for x, d in zip(inputs, [0.75, -0.75, -0.75, 0.75])]
    assert linefit_error(inputs, codes) == pytest.approx(0.75)


def test_linefit_worst_in_either_order():
    inputs = [-0.8, -0.4, 0.0, 0.4, 0.8]
    line = [100 + 250 * x for x in inputs]
    first = list(line)
    first[0] += 1.2
    last = list(line)
    last[-1] += 1.2
    assert linefit_error(inputs, first) == pytest.approx(linefit_error(inputs, last))
    # the end point's leverage is 0.6, so 40% of the step remains
    assert linefit_error(inputs, first) == pytest.approx(0.48)
    assert linefit_error(inputs[::-1], first[::-1]) == pytest.approx(linefit_error(inputs, first))


def test_linefit_refuses_bad_input():
    with pytest.raises(MeasurementError):
        linefit_error([0, 1, 2], [3, 2, 1])
    with pytest.raises(MeasurementError):
        linefit_error([0, 1], [0, 1])
    with pytest.raises(MeasurementError):
        linefit_error([0, 1, 2], [0, 1])
    with pytest.raises(MeasurementError):
        linefit_error([1, 1, 1], [0, 1, 2])


# tone rejection

def test_rejection_known_answer():
    # gain 256 codes/V, tone 0.9 V, response 4 codes
    codes = [256, 260, 256, 252]
    figure = tone_rejection_db([0.5, -0.5], [384, 128], 0.9, codes)
    assert figure == pytest.approx(20 * math.log10(256 * 0.9 / 4))


def test_rejection_pairs_opposite_phases():
    codes = [259, 260, 253, 252]
    figure = tone_rejection_db([0.5, -0.5], [384, 128], 0.9, codes)
    assert figure == pytest.approx(20 * math.log10(256 * 0.9 / 5))


def test_rejection_dc_points_in_either_order():
    codes = [256, 260, 256, 252]
    assert tone_rejection_db([-0.5, 0.5], [128, 384], 0.9, codes) == pytest.approx(
        tone_rejection_db([0.5, -0.5], [384, 128], 0.9, codes))


def test_rejection_quantization_floor():
    figure = tone_rejection_db([0.5, -0.5], [384, 128], 0.9, [256, 256, 256, 256])
    assert figure == pytest.approx(20 * math.log10(256 * 0.9 / 0.5))


def test_rejection_refuses_bad_input():
    with pytest.raises(MeasurementError):
        tone_rejection_db([0.5, -0.5], [128, 384], 0.9, [256] * 4)
    with pytest.raises(MeasurementError):
        tone_rejection_db([0.5, 0.5], [384, 128], 0.9, [256] * 4)
    with pytest.raises(MeasurementError):
        tone_rejection_db([0.5, -0.5], [384, 128], 0.9, [256] * 3)
    with pytest.raises(MeasurementError):
        tone_rejection_db([0.5, -0.5], [384, 128], 0.0, [256] * 4)


# supply power

def test_power_constant_and_pulsed():
    time = np.array([0.0, 1e-6, 1e-6, 1.1e-6, 1.1e-6, 2e-6])
    pulse = np.array([0.0, 0.0, 10e-6, 10e-6, 0.0, 0.0])
    steady = np.full(time.shape, 1e-6)
    supplies = {"vdda": (1.2, steady), "vref": (0.9, pulse)}
    # 1.2 uW steady plus 0.9 V x 10 uA for 5% of the window
    assert average_power_uw(time, supplies, 0.0, 2e-6) == pytest.approx(1.2 + 0.45)
    reordered = {"vref": (0.9, pulse), "vdda": (1.2, steady)}
    assert average_power_uw(time, reordered, 0.0, 2e-6) == pytest.approx(1.2 + 0.45)


def test_power_window_sets_average():
    time = np.array([0.0, 1e-6, 1e-6, 2e-6])
    current = np.array([2e-6, 2e-6, 0.0, 0.0])
    assert average_power_uw(time, {"vdda": (1.0, current)}, 0.0, 1e-6) == pytest.approx(2.0)
    assert average_power_uw(time, {"vdda": (1.0, current)}, 0.0, 2e-6) == pytest.approx(1.0)


def test_power_refuses_bad_input():
    time = np.array([0.0, 1e-6])
    with pytest.raises(MeasurementError):
        average_power_uw(time, {}, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        average_power_uw(time, {"vdda": (1.2, np.ones(2))}, 0.0, 2e-6)
    with pytest.raises(MeasurementError):
        average_power_uw(time, {"vdda": (1.2, np.ones(3))}, 0.0, 1e-6)


# tone spectrum

def test_spectrum_known_harmonic():
    index = np.arange(64)
    phase = 2 * np.pi * 31 * index / 64 + 0.3
    codes = 256 + 200 * np.sin(phase) + 2 * np.sin(3 * phase)
    sndr, hd3 = tone_spectrum(codes, 31)
    assert sndr == pytest.approx(40.0, abs=1e-6)
    assert hd3 == pytest.approx(-40.0, abs=1e-6)


def test_spectrum_ideal_quantizer():
    # a -1 dBFS tone through an ideal 9-bit quantizer gives about 55 dB
    index = np.arange(4096)
    codes = np.floor(256 + 256 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 2003 * index / 4096 + 0.1))
    sndr, _ = tone_spectrum(codes, 2003)
    assert sndr == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.5)


def test_spectrum_refuses_bad_input():
    codes = 256 + 100 * np.sin(2 * np.pi * 31 * np.arange(64) / 64)
    with pytest.raises(MeasurementError):
        tone_spectrum(codes, 32)
    with pytest.raises(MeasurementError):
        tone_spectrum(codes, 40)
    with pytest.raises(MeasurementError):
        tone_spectrum(codes[:4], 1)
    with pytest.raises(MeasurementError):
        tone_spectrum(np.full(64, 256.0), 31)


# converter transfer

LSB = 1.8 / 512
LEVELS = [-0.79, -0.55, -0.31, -0.08, 0.13, 0.37, 0.60, 0.81]


def ideal_codes(levels, gain=1.0, shift=0.0):
    return [int(np.clip(np.floor(gain * level / LSB + 256 + shift), 0, 511)) for level in levels]


def test_transfer_ideal_converter():
    gain_error, zero_code = check_transfer(LEVELS, ideal_codes(LEVELS))
    assert abs(gain_error) < 0.3
    assert zero_code == pytest.approx(255.5, abs=0.5)


def test_transfer_known_gain_and_offset():
    gain_error, zero_code = transfer([-0.5, 0.5], [255.5 - 0.5 * 1.015 / LSB + 2, 255.5 + 0.5 * 1.015 / LSB + 2])
    assert gain_error == pytest.approx(1.5, abs=1e-6)
    assert zero_code == pytest.approx(257.5, abs=1e-6)


def test_transfer_inputs_in_either_order():
    codes = ideal_codes(LEVELS, gain=1.01)
    forward = check_transfer(LEVELS, codes)
    backward = check_transfer(LEVELS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("codes", [
    [255] * 8,
    ideal_codes(LEVELS)[::-1],
    ideal_codes(LEVELS, gain=0.75),
    ideal_codes(LEVELS, gain=1.03),
    ideal_codes(LEVELS, shift=4),
    ideal_codes(LEVELS, shift=-4),
])
def test_transfer_refuses_a_converter_that_does_not_convert(codes):
    with pytest.raises(MeasurementError):
        check_transfer(LEVELS, codes)


def test_transfer_refuses_bad_input():
    with pytest.raises(MeasurementError):
        check_transfer(LEVELS, ideal_codes(LEVELS)[:7])
    with pytest.raises(MeasurementError):
        transfer([0.1, 0.1], [200, 300])
    with pytest.raises(MeasurementError):
        transfer([0.1], [200])
