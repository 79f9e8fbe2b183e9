"""Real-number model runs and figures"""

import argparse
import hashlib
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from limpid.cdac_netlist import BANKS, SIDES, bank_units
from limpid.measure import LSB_V, MeasurementError, tone_rejection_db, tone_spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "model_testbench.sv", ROOT / "model" / "sar_adc_model.sv",
           ROOT / "rtl" / "sar_sequencer.sv"]
TOP = "model_testbench"
WORK = ROOT / "build" / "model_work"

# The testbench, the model and the sequencer are compiled by Verilator at
# make build (make model-image), together with a digest of their sources.
IMAGE = ROOT / "build" / "model" / TOP
DIGEST = ROOT / "build" / "model" / "sources.sha256"

CLOCK_HZ = 4e6
TAU = 1.0 / CLOCK_HZ
CODES = 512
FULL_SCALE_V = 0.9

# Banks per tap of each mode, as the sequencer groups them
MODES = {
    0: ("no filter", [16]),
    1: ("4-tap", [4, 4, 4, 4]),
    2: ("filter A", [1, 1, 1, 2, 1, 2, 2, 1, 2, 1, 1, 1]),
    3: ("filter B", [4, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 4]),
}

# Zeros that the filters are designed for, checked against their taps
DESIGN_ZEROS_HZ = {1: 1e6, 2: 400.0e3, 3: 258.9e3}
ZERO_TOLERANCE_HZ = 0.1e3

# fir_notch rule: two DC points, then a tone at four phases of tap 0
DC_POINTS_V = (0.45, -0.45)
TONE_V = 0.9
PHASES_DEG = (0.0, 90.0, 180.0, 270.0)

# Ramps run past both ends of the range, so that codes 0 and 511 collect
# the overrange and every inner code sees the whole of its width.
#
# DNL and INL are static figures: each code transition lies where the codes
# above and below it are equally likely, so the comparator's noise moves no
# transition and the ramps run without it. With the noise, 24 hits a code left
# about 0.1 LSB of random error in each code's width, and the worst of 2,040
# widths read up to 0.3 LSB above the transitions' own figure (design notes,
# DNL from a noisy ramp). The noise is judged by the SNDR rows.
RAMP_SPAN_V = 1.02 * 2 * FULL_SCALE_V
FIGURE_HITS = 24
RECORD_HITS = 64

SNDR_RECORD = 256
SPECTRUM_RECORD = 2048
DBFS = -1.0

# An empty bin of an ideal record is reported at this level
FLOOR_DBC = -200.0

SPEC_DNL_LSB = 0.7
SPEC_INL_LSB = 1.0


class ModelError(MeasurementError):
    """A model run that failed or left an unusable record."""


# Icarus prints FATAL and ERROR, Verilator %Fatal and %Error
FAILURE = re.compile(r"fatal|error", re.I)


# parameters


def ideal_parameters():
    """Parameter file of an ideal converter with 20 fF units."""
    lines = ["# ideal converter", "vref_v 0.9", "vcm_v 0.6"]
    for side in SIDES:
        for bank in range(BANKS):
            lines += [f"unit_ff {side} {bank} {slot} 20" for slot in bank_units(bank)]
    for side in SIDES:
        lines += [f"parasitic_ff {side} {bank} 0" for bank in range(BANKS)]
        lines.append(f"node_ff {side} 0")
        lines += [f"compensation_ff {side} {bit}{half} 0" for bit in (7, 6, 5, 4, 3) for half in "ab"]
    lines += ["offset_mv 0", "noise_mv 0", "noise_seed 1"]
    lines += [f"r_on_kohm {level:g} 1" for level in (-0.45, -0.225, 0.0, 0.225, 0.45)]
    lines += [f"tap_delay_ns {banks} 0" for banks in (16, 12, 8, 4)]
    lines += [f"injection_mv {level:g} 0" for level in (-0.9, -0.45, 0.0, 0.45, 0.9)]
    lines += [f"droop_before_share_v_per_s {level:g} 0" for level in (-0.9, -0.45, 0.0, 0.45, 0.9)]
    lines.append("droop_after_share_v_per_s 0")
    return "\n".join(lines) + "\n"


# filters


def sample_rate_hz(mode):
    return CLOCK_HZ / (len(MODES[mode][1]) + 12)


def fir_gain(mode, frequency_hz):
    """Magnitude of the ideal FIR of a mode's taps, one tap per clock period."""
    weights = np.asarray(MODES[mode][1], dtype=float)
    delays = np.arange(len(weights)) * TAU
    return float(abs(np.sum(weights * np.exp(-2j * math.pi * frequency_hz * delays))) / weights.sum())


def first_zero_hz(mode, stop_hz=2e6):
    """First transfer-function zero of a mode's taps.

    The filters are symmetric, so the response is a real amplitude times a
    linear phase, and its zeros are sign changes of that amplitude.
    """
    weights = np.asarray(MODES[mode][1], dtype=float)
    centre = (len(weights) - 1) / 2

    def amplitude(frequency):
        offsets = (np.arange(len(weights)) - centre) * TAU
        return float(np.sum(weights * np.cos(2 * math.pi * frequency * offsets)))

    if not np.allclose(weights, weights[::-1]):
        raise ModelError(f"mode {mode} has taps that are not symmetric")
    grid = np.linspace(1e3, stop_hz, 4000)
    values = [amplitude(frequency) for frequency in grid]
    for low, high, first, second in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if first * second <= 0:
            for _ in range(60):
                middle = 0.5 * (low + high)
                if amplitude(low) * amplitude(middle) <= 0:
                    high = middle
                else:
                    low = middle
            return 0.5 * (low + high)
    raise ModelError(f"mode {mode} has no zero below {stop_hz / 1e3:.0f} kHz")


def checked_zero_hz(mode):
    zero = first_zero_hz(mode)
    if abs(zero - DESIGN_ZEROS_HZ[mode]) > ZERO_TOLERANCE_HZ:
        raise ModelError(f"{MODES[mode][0]} has its first zero at {zero / 1e3:.2f} kHz, "
                         f"not {DESIGN_ZEROS_HZ[mode] / 1e3:.1f} kHz")
    return zero


# runs


def source_digest(sources=SOURCES):
    """SHA-256 of the model's sources, in order."""
    digest = hashlib.sha256()
    for source in sources:
        digest.update(Path(source).read_bytes())
    return digest.hexdigest()


def model_image(image=IMAGE, digest=DIGEST, sources=SOURCES):
    """The compiled model, refused when it is missing or was built from other sources."""
    if not Path(image).is_file():
        raise ModelError(f"the compiled model {image} is missing; run make model-image")
    try:
        built = Path(digest).read_text().strip()
    except OSError as error:
        raise ModelError(f"cannot read the digest of the compiled model: {error}") from error
    if built != source_digest(sources):
        raise ModelError(f"the compiled model {image} was built from other sources; run make model-image")
    return Path(image)


def write_stimulus(path, conversions):
    """One line per conversion: mode, dc_v, amplitude_v, frequency_hz, phase_deg."""
    with open(path, "w") as handle:
        for mode, dc, amplitude, frequency, phase in conversions:
            handle.write(f"{int(mode)} {dc:.12g} {amplitude:.12g} {frequency:.12g} {phase % 360.0:.12g}\n")


def read_record(path, count):
    """Codes and held values of a run, refusing a short or garbled record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the code record {path}: {error}") from error
    if len(lines) != count:
        raise ModelError(f"{path} holds {len(lines)} conversions, not {count}")
    codes = np.empty(count, dtype=int)
    held = np.empty(count)
    for index, line in enumerate(lines):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            codes[index] = int(words[0])
            held[index] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{index + 1} is garbled: {line!r}") from None
        if not 0 <= codes[index] < CODES or not math.isfinite(held[index]):
            raise ModelError(f"{path}:{index + 1} is out of range: {line!r}")
    return codes, held


def static_parameters(parameters, folder):
    """A copy of a parameter file without the comparator's noise, for the ramps."""
    lines = Path(parameters).read_text().splitlines()
    noise = [index for index, line in enumerate(lines) if line.split()[:1] == ["noise_mv"]]
    if len(noise) != 1:
        raise ModelError(f"{parameters} holds {len(noise)} noise_mv lines, not one")
    lines[noise[0]] = "noise_mv 0"
    path = Path(folder) / "static_parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(image, parameters, conversions, folder, name):
    """Run the compiled model on a list of conversions; return codes and held values."""
    folder = Path(folder)
    stimulus = folder / f"{name}_stimulus.txt"
    record = folder / f"{name}_codes.txt"
    if not Path(parameters).is_file():
        raise ModelError(f"no parameter file {parameters}")
    write_stimulus(stimulus, conversions)
    record.unlink(missing_ok=True)
    image = Path(image)
    simulator = ["vvp", "-n"] if image.suffix == ".vvp" else []
    command = simulator + [str(image), f"+parameters={parameters}", f"+stimulus={stimulus}", f"+codes={record}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error}") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(output):
        raise ModelError(f"the model run {name} failed:\n{output.strip()}")
    if f"{len(conversions)} conversions" not in output:
        raise ModelError(f"the model run {name} did not finish:\n{output.strip()}")
    return read_record(record, len(conversions))


# stimuli


def rejection_conversions(mode, frequency_hz):
    dc = [(mode, level, 0.0, 0.0, 0.0) for level in DC_POINTS_V]
    tone = [(mode, 0.0, TONE_V, frequency_hz, phase) for phase in PHASES_DEG]
    return dc + tone


def rejection_db(codes):
    return tone_rejection_db(DC_POINTS_V, codes[:2], TONE_V, codes[2:6])


def coherent_cycles(record, below=0.5):
    """Largest odd cycle count under below * record, which is coprime with a power of two."""
    cycles = int(below * record)
    if cycles % 2 == 0:
        cycles -= 1
    while math.gcd(cycles, record) != 1:
        cycles -= 2
    return cycles


def tone_conversions(mode, record, cycles, dbfs=DBFS):
    """A coherent tone whose phase at tap 0 advances by cycles/record each conversion."""
    frequency = cycles / record * sample_rate_hz(mode)
    amplitude = FULL_SCALE_V * 10 ** (dbfs / 20)
    return [(mode, 0.0, amplitude, frequency, 360.0 * ((cycles * index) % record) / record)
            for index in range(record)]


def ramp_conversions(mode, hits):
    """DC points evenly spread over RAMP_SPAN_V, hits per LSB on average.

    The points are offset by an odd fraction of their spacing, so that none
    falls exactly on a code transition of the ideal converter.
    """
    count = int(math.ceil(hits * RAMP_SPAN_V / LSB_V))
    step = RAMP_SPAN_V / count
    levels = -RAMP_SPAN_V / 2 + (np.arange(count) + 0.5 + 0.0917) * step
    return [(mode, float(level), 0.0, 0.0, 0.0) for level in levels]


# figures from codes


def histogram_linearity(codes):
    """DNL of codes 1 to 510 and INL of their lower transitions, in LSB, from a ramp's hits.

    The end codes hold the overrange and are left out, so the INL is referred
    to the line through the first and last inner transitions.
    """
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    if len(counts) != CODES:
        raise ModelError("a code lies outside 0 to 511")
    # A converter whose ramp misses an end code has missing codes near it,
    # which count with DNL -1, so the figure fails rather than vanishing.
    if counts[0] == 0 or counts[-1] == 0:
        report("the ramp does not reach both end codes; the codes it misses count as missing codes")
    inner = counts[1:-1].astype(float)
    if inner.mean() < 1:
        raise ModelError("the ramp has fewer hits than codes")
    dnl = inner / inner.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return dnl, inl


def worst(values):
    """Index and value of the largest magnitude."""
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def harmonic_levels(codes, cycles, orders=(2, 3)):
    """Level in dBc of each harmonic and of the largest spur of a coherent tone."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    if signal == 0:
        raise ModelError("the record holds no tone")
    levels = {}
    for order in orders:
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        levels[order] = max(10 * math.log10(max(power[folded], 1e-30) / signal), FLOOR_DBC)
    spurs = np.delete(power[1:], cycles - 1)
    return levels, max(10 * math.log10(max(spurs.max(), 1e-30) / signal), FLOOR_DBC)


# commands


def report(line):
    print(line, flush=True)


def figures(parameters, folder):
    """Every model row from one run of the model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = model_image()

    # every record in one stimulus, in order
    parts = []
    parts.append(("rejection_4tap_db", rejection_conversions(1, 1e6)))
    parts.append(("rejection_b_db", rejection_conversions(3, checked_zero_hz(3))))
    parts.append(("rejection_a_db", rejection_conversions(2, checked_zero_hz(2))))
    cycles = coherent_cycles(SNDR_RECORD)
    parts.append(("sndr_db", tone_conversions(0, SNDR_RECORD, cycles)))
    conversions = [conversion for _, part in parts for conversion in part]
    report(f"running {len(conversions)} conversions on {parameters}")
    codes, _ = run_model(image, parameters, conversions, folder, "figures")

    # the ramps without the comparator's noise
    ramps = [(f"ramp{mode}", ramp_conversions(mode, FIGURE_HITS)) for mode in MODES]
    static = static_parameters(parameters, folder)
    conversions = [conversion for _, part in ramps for conversion in part]
    report(f"running {len(conversions)} ramp conversions on {static}")
    ramp_codes, _ = run_model(image, static, conversions, folder, "ramps")
    parts += ramps
    codes = np.concatenate((np.asarray(codes), np.asarray(ramp_codes)))

    results = {}
    start = 0
    worst_dnl = worst_inl = 0.0
    for name, part in parts:
        piece = codes[start:start + len(part)]
        start += len(part)
        if name.startswith("rejection"):
            mode = part[0][0]
            report(f"{MODES[mode][0]} at {part[-1][3] / 1e3:.1f} kHz: DC codes {piece[:2].tolist()}, "
                   f"phase codes {piece[2:].tolist()}")
            results[name] = rejection_db(piece)
        elif name == "sndr_db":
            sndr, hd3 = tone_spectrum(piece, cycles)
            report(f"no-filter tone of {cycles} cycles in {len(piece)} conversions: third harmonic {hd3:.1f} dBc")
            results[name] = sndr
        else:
            mode = part[0][0]
            dnl, inl = histogram_linearity(piece)
            dnl_code, dnl_value = worst(dnl)
            inl_code, inl_value = worst(inl)
            report(f"{MODES[mode][0]} ramp of {len(piece)} conversions: worst DNL {dnl_value:+.3f} LSB "
                   f"at code {dnl_code + 1}, worst INL {inl_value:+.3f} LSB at code {inl_code + 1}")
            worst_dnl = max(worst_dnl, abs(dnl_value))
            worst_inl = max(worst_inl, abs(inl_value))
    results["dnl_lsb"] = worst_dnl
    results["inl_lsb"] = worst_inl
    return results


def header(handle, command, parameters):
    handle.write(f"# python3 -m limpid.model {command} {parameters} {handle.name}\n")
    handle.write(f"# parameters: {parameters}\n")


def linearity(parameters, output, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = model_image()
    static = static_parameters(parameters, folder)
    table = {}
    for mode, (label, _) in MODES.items():
        conversions = ramp_conversions(mode, RECORD_HITS)
        report(f"{label}: ramp of {len(conversions)} conversions")
        codes, _ = run_model(image, static, conversions, folder, f"linearity{mode}")
        table[mode] = histogram_linearity(codes)

    with open(output, "w") as handle:
        header(handle, "linearity", parameters)
        handle.write(f"# histogram of a DC ramp, {RECORD_HITS} hits per code on average, "
                     f"over +/-{RAMP_SPAN_V / 2:.3f} V, without the comparator's noise\n")
        handle.write(f"# limits of the specification: |DNL| <= {SPEC_DNL_LSB} LSB, |INL| <= {SPEC_INL_LSB} LSB\n")
        for mode, (dnl, inl) in table.items():
            dnl_code, dnl_value = worst(dnl)
            inl_code, inl_value = worst(inl)
            verdict = "meets" if abs(dnl_value) <= SPEC_DNL_LSB and abs(inl_value) <= SPEC_INL_LSB else "misses"
            line = (f"# {MODES[mode][0]}: worst DNL {dnl_value:+.3f} LSB at code {dnl_code + 1}, "
                    f"worst INL {inl_value:+.3f} LSB at code {inl_code + 1}, {verdict} the limits")
            handle.write(line + "\n")
            report(line[2:])
        handle.write("code " + " ".join(f"dnl{mode} inl{mode}" for mode in MODES) + "\n")
        for index in range(CODES - 2):
            values = " ".join(f"{table[mode][0][index]:+.4f} {table[mode][1][index]:+.4f}" for mode in MODES)
            handle.write(f"{index + 1} {values}\n")


def spectra(parameters, output, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = model_image()
    rows = []
    for mode, (label, _) in MODES.items():
        # near F_S/2 without a filter, and where the filters pass otherwise
        cycles = coherent_cycles(SPECTRUM_RECORD, 0.5 if mode == 0 else 0.125)
        frequency = cycles / SPECTRUM_RECORD * sample_rate_hz(mode)
        report(f"{label}: {SPECTRUM_RECORD} conversions of a {frequency / 1e3:.2f} kHz tone")
        codes, _ = run_model(image, parameters, tone_conversions(mode, SPECTRUM_RECORD, cycles),
                             folder, f"spectrum{mode}")
        sndr, hd3 = tone_spectrum(codes, cycles)
        levels, spur = harmonic_levels(codes, cycles)
        gain = fir_gain(mode, frequency)
        enob = (sndr - 1.76 - DBFS - 20 * math.log10(gain)) / 6.02
        rows.append((label, frequency, gain, sndr, -spur, levels[2], hd3, enob))

    with open(output, "w") as handle:
        header(handle, "spectra", parameters)
        handle.write(f"# coherent tones of {DBFS:g} dBFS at the input, {SPECTRUM_RECORD} conversions a mode\n")
        handle.write("# SNDR is that of the tone at the output, after the filter's gain; ENOB refers it to full scale\n")
        handle.write("mode frequency_khz filter_gain sndr_db sfdr_db hd2_dbc hd3_dbc enob_bits\n")
        for label, frequency, gain, sndr, sfdr, hd2, hd3, enob in rows:
            line = (f"{label.replace(' ', '_')} {frequency / 1e3:.3f} {gain:.4f} {sndr:.2f} {sfdr:.2f} "
                    f"{hd2:.2f} {hd3:.2f} {enob:.2f}")
            handle.write(line + "\n")
            report(line)


def spectrum(parameters, output, folder):
    """Bins of one no-filter record of a -1 dBFS tone near F_S/2, in dBFS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = model_image()
    cycles = coherent_cycles(SPECTRUM_RECORD)
    rate = sample_rate_hz(0)
    frequency = cycles / SPECTRUM_RECORD * rate
    report(f"no filter: {SPECTRUM_RECORD} conversions of a {frequency / 1e3:.2f} kHz tone")
    codes, _ = run_model(image, parameters, tone_conversions(0, SPECTRUM_RECORD, cycles), folder, "spectrum")
    sndr, hd3 = tone_spectrum(codes, cycles)

    # refer each bin to a full-scale sine of CODES / 2 codes
    amplitude = np.abs(np.fft.rfft(codes - (CODES - 1) / 2)) / SPECTRUM_RECORD
    amplitude[1:-1] *= 2
    levels = 20 * np.log10(np.maximum(amplitude / (CODES / 2), 1e-10))

    with open(output, "w") as handle:
        header(handle, "spectrum", parameters)
        handle.write(f"# no filter at {rate / 1e3:.3f} kS/s: {DBFS:g} dBFS tone of {cycles} cycles in "
                     f"{SPECTRUM_RECORD} conversions ({frequency / 1e3:.3f} kHz), SNDR {sndr:.2f} dB, "
                     f"third harmonic {hd3:.2f} dBc\n")
        handle.write("# each bin against a full-scale sine, rectangular window, bins below -200 dBFS at -200\n")
        handle.write("frequency_khz dbfs\n")
        for index, level in enumerate(levels):
            handle.write(f"{index * rate / SPECTRUM_RECORD / 1e3:.4f} {level:.2f}\n")
    report(f"SNDR {sndr:.2f} dB, third harmonic {hd3:.2f} dBc, {len(levels)} bins")


def sweep_frequencies(mode, count=40, start=10e3, stop=2e6):
    """A log grid with a finer grid around each zero of the mode's filter."""
    frequencies = set(np.geomspace(start, stop, count).round(1))
    if mode != 0:
        weights = np.asarray(MODES[mode][1], dtype=float)
        grid = np.linspace(start, stop, 20000)
        response = np.array([fir_gain(mode, frequency) for frequency in grid])
        minima = [grid[index] for index in range(1, len(grid) - 1)
                  if response[index] < response[index - 1] and response[index] <= response[index + 1]
                  and response[index] < 1e-2 * weights.max()]
        for zero in minima:
            frequencies.update(np.round(zero * np.linspace(0.97, 1.03, 7), 1))
    return sorted(frequencies)


def notch_sweep(parameters, output, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = model_image()
    lines = []
    for mode, (label, _) in MODES.items():
        frequencies = sweep_frequencies(mode)
        conversions = [(mode, level, 0.0, 0.0, 0.0) for level in DC_POINTS_V]
        for frequency in frequencies:
            conversions += [(mode, 0.0, TONE_V, frequency, phase) for phase in PHASES_DEG]
        report(f"{label}: {len(frequencies)} frequencies")
        codes, _ = run_model(image, parameters, conversions, folder, f"sweep{mode}")
        for index, frequency in enumerate(frequencies):
            phase_codes = codes[2 + 4 * index:6 + 4 * index]
            response = -tone_rejection_db(DC_POINTS_V, codes[:2], TONE_V, phase_codes)
            floor = -tone_rejection_db(DC_POINTS_V, codes[:2], TONE_V, [0, 0, 0, 0])
            ideal = 20 * math.log10(max(fir_gain(mode, frequency), 1e-12))
            flag = "floor" if response <= floor + 1e-9 else "-"
            lines.append(f"{label.replace(' ', '_')} {frequency / 1e3:.3f} {response:.2f} {ideal:.2f} {flag}")

    with open(output, "w") as handle:
        header(handle, "notch-sweep", parameters)
        handle.write("# response against the passband gain from two DC points and a 0.9 V tone at four\n")
        handle.write("# phases of tap 0; 'floor' marks a response under half an LSB, where the figure is a bound\n")
        handle.write("mode frequency_khz model_db ideal_fir_db floor\n")
        for line in lines:
            handle.write(line + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m limpid.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("figures", help="the specification's model rows")
    command.add_argument("parameters")
    command.add_argument("--out", required=True, help="folder for the build and the records")
    command = commands.add_parser("ideal-parameters", help="write the parameters of an ideal converter")
    command.add_argument("path")
    commands.add_parser("digest", help="print the digest of the model's sources")
    for name in ("linearity", "spectra", "spectrum", "notch-sweep"):
        command = commands.add_parser(name, help=f"long {name} record")
        command.add_argument("parameters")
        command.add_argument("output")
        command.add_argument("--work", default=str(WORK / name), help="folder for the build and the records")
    args = parser.parse_args(argv)

    try:
        if args.command == "digest":
            print(source_digest())
            return 0
        if args.command == "ideal-parameters":
            Path(args.path).write_text(ideal_parameters())
            report(f"wrote {args.path}")
        elif args.command == "figures":
            for name, value in figures(args.parameters, args.out).items():
                print(f"{name} = {value:.4g}")
        elif args.command == "linearity":
            linearity(args.parameters, args.output, args.work)
        elif args.command == "spectra":
            spectra(args.parameters, args.output, args.work)
        elif args.command == "spectrum":
            spectrum(args.parameters, args.output, args.work)
        else:
            notch_sweep(args.parameters, args.output, args.work)
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    report(f"done in {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} CPU-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
