"""Real-number model tests"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from limpid import model
from limpid.measure import LSB_V

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def image():
    print(f"running the compiled model {model.IMAGE}")
    return model.model_image()


def parameters(folder, name, changes=(), extra=()):
    """The ideal parameter file with whole lines replaced by their first words."""
    lines = model.ideal_parameters().splitlines()
    for old, new in changes:
        matches = [index for index, line in enumerate(lines) if line.startswith(old + " ") or line == old]
        assert matches, f"no line starts with {old}"
        for index in matches:
            lines[index] = new
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def run(image, path, conversions):
    print(f"running {len(conversions)} conversions on {path.name}")
    return model.run_model(image, path, conversions, path.parent, path.stem)


def ideal_code(level):
    return min(511, max(0, math.floor(level / LSB_V) + 256))


# known answers


def test_ideal_dc_codes_match_the_quantizer(image, tmp_path):
    path = parameters(tmp_path, "ideal")
    levels = [(code + fraction) * LSB_V for code in (-258, -256, -200, -37, -2, -1, 0, 1, 5, 128, 254, 255, 257)
              for fraction in (0.13, 0.71)]
    conversions = [(index % 4, level, 0.0, 0.0, 0.0) for index, level in enumerate(levels)]
    codes, held = run(image, path, conversions)
    assert codes.tolist() == [ideal_code(level) for level in levels]
    assert held == pytest.approx(levels, abs=1e-9)


def test_tap_delay_spread_limits_the_4tap_notch(image, tmp_path):
    spread = parameters(tmp_path, "spread", [("tap_delay_ns 16", "tap_delay_ns 16 6"),
                                            ("tap_delay_ns 12", "tap_delay_ns 12 4"),
                                            ("tap_delay_ns 8", "tap_delay_ns 8 2")])
    equal = parameters(tmp_path, "equal", [("tap_delay_ns", "")],
                       [f"tap_delay_ns {banks} 3" for banks in (16, 12, 8, 4)])
    codes, _ = run(image, spread, model.rejection_conversions(1, 1e6))
    spread_db = model.rejection_db(codes)
    codes, _ = run(image, equal, model.rejection_conversions(1, 1e6))
    equal_db = model.rejection_db(codes)
    print(f"4-tap rejection at 1 MHz: {spread_db:.1f} dB with 6, 4, 2, 0 ns, {equal_db:.1f} dB with equal delays")
    assert 39.5 < spread_db < 43.5
    assert equal_db > 50


def test_a_lagging_tap_holds_the_earlier_input(image, tmp_path):
    path = parameters(tmp_path, "lag", [("tap_delay_ns 16", "tap_delay_ns 16 20")])
    _, held = run(image, path, [(0, 0.0, 0.9, 100e3, 0.0)])
    expected = 0.9 * math.sin(-2 * math.pi * 100e3 * 20e-9)
    assert held[0] == pytest.approx(expected, abs=2e-5)


def test_injection_adds_and_droop_pulls_towards_zero(image, tmp_path):
    injection = parameters(tmp_path, "injection", [("injection_mv", "")],
                           [f"injection_mv {level} {5 + level}" for level in (-0.9, -0.45, 0, 0.45, 0.9)])
    _, held = run(image, injection, [(0, 0.45, 0.0, 0.0, 0.0), (1, -0.3, 0.0, 0.0, 0.0)])
    assert held == pytest.approx([0.45 + 5.45e-3, -0.3 + 4.7e-3], abs=1e-7)

    # a held 0.45 V over the 125 ns from tap 0 to share in no-filter mode
    droop = parameters(tmp_path, "droop", [("droop_before_share_v_per_s", "")],
                       [f"droop_before_share_v_per_s {level} {1e5 * level}" for level in (-0.9, -0.45, 0, 0.45, 0.9)])
    _, held = run(image, droop, [(0, 0.45, 0.0, 0.0, 0.0), (0, -0.45, 0.0, 0.0, 0.0)])
    assert held == pytest.approx([0.45 * (1 - 1e5 * 125e-9), -0.45 * (1 - 1e5 * 125e-9)], abs=1e-7)


def test_droop_before_share_follows_the_held_level(image, tmp_path):
    # A bank that leaks only near the ends of the range: nothing up to 0.6 V,
    # 2e5 V/s at 0.8 V and 6e5 V/s at 0.9 V, odd in the level.
    rates = {0.0: 0.0, 0.6: 0.0, 0.8: 2e5, 0.9: 6e5}
    rows = [f"droop_before_share_v_per_s {sign * level} {sign * rate}"
            for level, rate in rates.items() for sign in ((1,) if level == 0 else (1, -1))]
    path = parameters(tmp_path, "bend", [("droop_before_share_v_per_s", "")], rows)
    levels = [0.3, 0.85, -0.85, 0.9]
    _, held = run(image, path, [(2, level, 0.0, 0.0, 0.0) for level in levels])

    # filter A: tap 0 is one bank of 16 held for 11.5 cycles, tap 1 one bank
    # for 10.5 and so on, so the mean hold of the 16 banks is sum(w_k (11.5 - k)) / 16
    weights = model.MODES[2][1]
    mean_hold = sum(weight * (11.5 - tap) for tap, weight in enumerate(weights)) / 16 * model.TAU
    expected = [level - math.copysign(np.interp(abs(level), list(rates), list(rates.values())), level) * mean_hold
                for level in levels]
    print(f"held {held} against {expected}")
    assert held == pytest.approx(expected, abs=1e-7)
    assert held[0] == pytest.approx(0.3, abs=1e-9)


def test_offset_and_droop_after_share_move_the_code_down(image, tmp_path):
    offset = parameters(tmp_path, "offset", [("offset_mv", f"offset_mv {LSB_V * 1e3}")])
    levels = [0.5 * LSB_V, 1.5 * LSB_V, -0.5 * LSB_V]
    codes, _ = run(image, offset, [(1, level, 0.0, 0.0, 0.0) for level in levels])
    assert codes.tolist() == [255, 256, 254]

    # Step the search by hand: decisions fall 250 ns apart from 250 ns after
    # share, and each loses the droop of what is left of xp - xn since the
    # last, which the bits switched in between do not give back.
    def drooped_code(level, decay):
        steps = [128, 64, 32, 16, 8, 4, 2, 1]
        dac, code, drooped = 0, 0, 0.0
        for decision in range(9):
            left = level - dac * LSB_V - drooped
            drooped += decay * left * 250e-9
            bit = left - decay * left * 250e-9 > 0
            code = 2 * code + bit
            if decision < 8:
                dac += steps[decision] if bit else -steps[decision]
        return code

    high = drooped_code(0.45 + 0.5 * LSB_V, 8e4 / 0.9)
    low = drooped_code(0.5 * LSB_V, 8e4 / 0.9)
    print(f"droop after share takes 0.45 V from code 384 to {high}, and half an LSB from 256 to {low}")

    droop = parameters(tmp_path, "droop_after", [("droop_after_share_v_per_s", "droop_after_share_v_per_s 8e4")])
    codes, _ = run(image, droop, [(0, 0.45 + 0.5 * LSB_V, 0.0, 0.0, 0.0), (0, 0.5 * LSB_V, 0.0, 0.0, 0.0)])
    assert codes.tolist() == [high, low]
    assert high < 384 and low > 256


def test_larger_bit7_unit_widens_the_code_above_mid_scale(image, tmp_path):
    lines = model.ideal_parameters().splitlines()
    lines[lines.index("unit_ff p 0 7a 20")] = "unit_ff p 0 7a 22"
    path = tmp_path / "bit7.txt"
    path.write_text("\n".join(lines) + "\n")

    # By hand: 256.1 units on xp. Code 255 spans from -vref/256.1 to zero, and
    # code 256 from zero to 0.1 vref/256.1 + vref/256, because the first step
    # of xp carries the extra 0.1 unit and the bit-0 step has no partner.
    steps = 100
    levels = (np.arange(-3 * steps, 3 * steps) + 0.5) * LSB_V / steps
    codes, _ = run(image, path, [(0, float(level), 0.0, 0.0, 0.0) for level in levels])
    width = {code: np.count_nonzero(codes == code) / steps for code in (254, 255, 256, 257)}
    print(f"code widths in LSB: {width}")
    assert width[256] - 1 == pytest.approx(0.1 * 256 / 256.1, abs=0.015)
    assert width[255] - 1 == pytest.approx(256 / 256.1 - 1, abs=0.015)
    assert width[257] == pytest.approx(1.0, abs=0.015)


def test_noise_changes_codes_only_with_its_seed(image, tmp_path):
    levels = [(code + 0.5) * LSB_V for code in range(-12, 12)]
    conversions = [(0, level, 0.0, 0.0, 0.0) for level in levels]
    records = {}
    for noise, seed in ((2, 1), (2, 2), (0, 1), (0, 2)):
        path = parameters(tmp_path, f"noise{noise}_{seed}", [("noise_mv", f"noise_mv {noise}"),
                                                             ("noise_seed", f"noise_seed {seed}")])
        records[noise, seed] = run(image, path, conversions)[0].tolist()
        assert run(image, path, conversions)[0].tolist() == records[noise, seed]
    assert records[2, 1] != records[2, 2]
    assert records[0, 1] == records[0, 2] == [ideal_code(level) for level in levels]


def test_ideal_sndr_is_the_quantization_limit(image, tmp_path):
    path = parameters(tmp_path, "sndr")
    cycles = model.coherent_cycles(model.SNDR_RECORD)
    codes, _ = run(image, path, model.tone_conversions(0, model.SNDR_RECORD, cycles))
    sndr, _ = model.tone_spectrum(codes, cycles)
    print(f"ideal SNDR {sndr:.2f} dB")
    assert sndr == pytest.approx(6.02 * 9 + 1.76 - 1, abs=1.0)


# simulators


def test_icarus_gives_the_codes_of_the_compiled_model(image, tmp_path):
    icarus = tmp_path / "model.vvp"
    print(f"compiling the model with Icarus into {icarus}")
    subprocess.run(["iverilog", "-g2012", "-s", model.TOP, "-o", str(icarus)] + [str(source) for source in model.SOURCES],
                   check=True)
    path = parameters(tmp_path, "noisy", [("noise_mv", "noise_mv 0.8"), ("offset_mv", "offset_mv 0.6"),
                                          ("tap_delay_ns 16", "tap_delay_ns 16 5")])
    conversions = model.rejection_conversions(2, 400e3) + model.tone_conversions(0, 64, 31) + model.ramp_conversions(3, 1)[::7]
    compiled, compiled_held = run(image, path, conversions)
    codes, held = model.run_model(icarus, path, conversions, tmp_path, "icarus")
    assert codes.tolist() == compiled.tolist()
    assert held == pytest.approx(compiled_held, abs=1e-9)


def test_a_stale_or_missing_image_is_refused(tmp_path):
    source = tmp_path / "source.sv"
    source.write_text("module stale; endmodule\n")
    image, digest = tmp_path / "image", tmp_path / "sources.sha256"
    with pytest.raises(model.ModelError, match="missing"):
        model.model_image(image, digest, [source])
    image.write_text("")
    with pytest.raises(model.ModelError, match="digest"):
        model.model_image(image, digest, [source])
    digest.write_text(model.source_digest([source]) + "\n")
    assert model.model_image(image, digest, [source]) == image
    source.write_text("module changed; endmodule\n")
    with pytest.raises(model.ModelError, match="other sources"):
        model.model_image(image, digest, [source])


@pytest.mark.parametrize("line", ["1 0.1 0 0 0 7", "1 0.1 0 0", "5 0.1 0 0 0", "1 0.1 x 0 0"])
def test_garbled_stimulus_fails(image, tmp_path, line):
    path = parameters(tmp_path, "ideal")
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text(f"0 0.2 0 0 0\n{line}\n")
    result = subprocess.run([str(image), f"+parameters={path}", f"+stimulus={stimulus}", f"+codes={tmp_path / 'codes.txt'}"],
                            capture_output=True, text=True)
    print((result.stdout + result.stderr).strip().splitlines()[0])
    assert result.returncode != 0 and "garbled" in result.stdout + result.stderr


# failures


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(model.ModelError):
        run(image, tmp_path / "absent.txt", [(0, 0.0, 0.0, 0.0, 0.0)])
    assert model.main(["figures", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("changes, extra", [
    ((), ["gain_error_pct 1.0"]),
    ((("unit_ff n 3", "unit_ff n 3 4a"),), []),
    ((("noise_seed", ""),), []),
    ((("vref_v", "vref_v 0.9x"),), []),
    ((("unit_ff p 5", "unit_ff p 5 7b 20"),), []),
])
def test_bad_parameter_file_fails(image, tmp_path, changes, extra):
    path = parameters(tmp_path, "bad", changes, extra)
    with pytest.raises(model.ModelError) as error:
        run(image, path, [(0, 0.0, 0.0, 0.0, 0.0)])
    print(str(error.value).splitlines()[1])


@pytest.mark.parametrize("name", ["model_truncated_codes.txt", "model_garbled_codes.txt"])
def test_short_or_garbled_record_fails(name):
    with pytest.raises(model.ModelError):
        model.read_record(CASES / name, 4)


def test_good_record_reads():
    path = CASES / "model_truncated_codes.txt"
    codes, held = model.read_record(path, 3)
    assert codes.tolist() == [255, 256, 257]
    assert held[2] == pytest.approx(0.0061)


# figures from codes


@pytest.mark.parametrize("wide, narrow", [(100, 300), (300, 100)])
def test_histogram_linearity_known_answer(wide, narrow):
    counts = np.full(512, 8)
    counts[wide] += 4
    counts[narrow] -= 4
    codes = np.repeat(np.arange(512), counts)
    dnl, inl = model.histogram_linearity(codes)
    assert dnl[wide - 1] == pytest.approx(0.5)
    assert dnl[narrow - 1] == pytest.approx(-0.5)
    assert model.worst(dnl)[1] in (0.5, -0.5)
    index, value = model.worst(inl)
    assert abs(value) == pytest.approx(0.5)
    assert index + 1 in range(min(wide, narrow) + 1, max(wide, narrow) + 1)
    assert np.sign(value) == (1 if wide < narrow else -1)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_picks_the_largest_magnitude(first, second):
    assert model.worst(np.array([0.1, first, second]))[1] == -0.5


def test_ramp_that_misses_codes_reads_them_as_missing():
    codes = np.concatenate((np.repeat(np.arange(3, 511), 8), [3] * 8))
    dnl, inl = model.histogram_linearity(codes)
    assert dnl[0] == pytest.approx(-1.0) and dnl[1] == pytest.approx(-1.0)
    assert max(abs(dnl)) >= 1.0
    assert max(abs(inl)) > 1.0


def test_filter_zeros():
    assert model.checked_zero_hz(3) == pytest.approx(258.9e3, abs=50)
    assert model.checked_zero_hz(2) == pytest.approx(400.0e3, abs=50)
    assert model.first_zero_hz(1) == pytest.approx(1e6, rel=1e-6)
    assert model.fir_gain(1, 1e6) < 1e-9
    assert model.fir_gain(3, 258.9e3) < 1e-3


def test_coherent_tone_and_harmonics():
    record = 1024
    cycles = model.coherent_cycles(record)
    assert cycles % 2 == 1 and cycles < record / 2
    index = np.arange(record)
    codes = 200 * np.sin(2 * np.pi * cycles * index / record) + 2 * np.sin(2 * np.pi * 2 * cycles * index / record)
    levels, spur = model.harmonic_levels(codes + 256, cycles)
    assert levels[2] == pytest.approx(-40.0, abs=0.01)
    assert spur == pytest.approx(-40.0, abs=0.01)
    assert levels[3] < -100


def test_static_parameters_drop_only_the_noise(tmp_path):
    source = tmp_path / "noisy.txt"
    source.write_text("vref_v 0.9\nnoise_mv 0.7\nnoise_seed 3\n")
    static = model.static_parameters(source, tmp_path)
    assert static.read_text() == "vref_v 0.9\nnoise_mv 0\nnoise_seed 3\n"


@pytest.mark.parametrize("text", ["vref_v 0.9\n", "noise_mv 0.7\nnoise_mv 0.5\n"])
def test_static_parameters_refuse_a_file_without_one_noise_line(tmp_path, text):
    source = tmp_path / "bad.txt"
    source.write_text(text)
    with pytest.raises(model.ModelError):
        model.static_parameters(source, tmp_path)
