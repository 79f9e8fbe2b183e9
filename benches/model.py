#!/usr/bin/env python3
# Model testbench

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import comparator_trim  # noqa: E402
from cycle import STDCELLS, Cycle, CycleError, converter_text  # noqa: E402
from limpid import sampler  # noqa: E402
from limpid.cdac_netlist import BANKS, SIDES, bank_units, bottom_plate_nets, compensation_sizes  # noqa: E402
from limpid.measure import MeasurementError, read_wrdata  # noqa: E402
from limpid.ngspice_pipe import run_batch  # noqa: E402

PROBE_HZ = 1e6
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
WHITE_BAND_HZ = (1e7, 1e9)

# The integration window is about half the decision time that comparator_speed
# measures at typical, which errs towards more noise.
INTEGRATION_WINDOW_S = 1e-9
FULL_SCALE_V = 0.9
BANKS_TRACKING = (16, 12, 8, 4)

CAPACITANCE_DECK = """\
* core capacitances at hold
.include "{header}"
.include "{netlist}"

* supplies, inputs and controls of the hold state
Vdda vdda 0 {{vdd}}
Vref vref 0 {{vref}}
Vvcm vcm 0 {{vcm}}
Vinp vinp 0 {{vcm}}
Vinn vinn 0 {{vcm}}
Vtrack track 0 0
Vshare share 0 0
Vequalize equalize 0 0
Vclock cmp_clk 0 0
Vtrim trim 0 0

* held levels of the leakage sweep, half the difference a side
Vheld held 0 0
Ehold_p hold_p vcm held 0 0.5
Ehold_n hold_n vcm held 0 -0.5

* probed nodes
{probes}

Xcore vinp vinn {tracks} xp xn {plates} share equalize vcm vdda 0 {tops} cdac_core
Xcomparator xp xn cmp_clk share trim trim trim trim trim outp outn vdda vref 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

NOISE_DECK = """\
* comparator noise at a balanced bias
.include "{header}"
.include "{netlist}"

Vdda vdda 0 {{vdd}}
Vref vref 0 {{vref}}
Vclock cmp_clk 0 {{vdd / 2}}
Vshare share 0 0
Vtrim trim 0 0
Vinp xp 0 dc {{vcm}} ac 1
Vinn xn 0 {{vcm}}
Xcomparator xp xn cmp_clk share trim trim trim trim trim outp outn vdda vref 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xcomparator.dip, xcomparator.din) vinp dec 10 {start:g} {stop:g}
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
"""


INJECTION_LEVELS_V = (-0.9, 0.0, 0.9)

# Held differences of the leakage sweep, a little past full scale, because
# the leakage rises steeply towards the ends of the range
HOLD_LEVEL_MAX_V = 0.95
HOLD_LEVEL_STEP_V = 0.025


class BenchError(RuntimeError):
    pass


def children_cpu():
    """CPU seconds of the finished child processes so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def say(text):
    print(f"model: {text}", flush=True)


def run_ngspice(deck, folder):
    """Run one deck in batch mode and refuse a run that reports an error."""
    return run_batch(deck, folder, BenchError)


def core_ports(netlist_text):
    """Port list of the cdac_core subcircuit, and the span of its header lines."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "cdac_core":
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                words += lines[end][1:].split()
                end += 1
            return words[2:], index, end
    raise BenchError("the netlist holds no cdac_core subcircuit")


def probed_netlist(netlist_text, tops):
    """The netlist with the bank top plates added to the core's ports, so that sources can drive them."""
    ports, start, end = core_ports(netlist_text)
    missing = [name for name in tops if not re.search(rf"\s{re.escape(name)}(\s|$)", netlist_text)]
    if missing:
        raise BenchError(f"the core has no net {missing[0]}")
    lines = netlist_text.splitlines()
    header = ".subckt cdac_core " + " ".join(ports + [name for name in tops if name not in ports])
    return "\n".join(lines[:start] + [header] + lines[end:]) + "\n", ports


def pair_steps(first, second, nodes):
    """Control lines of one AC run that drives first in phase and second in quadrature.

    The currents of the second drive then come out in the real part. Only
    off switches conduct between the two sides of the core, so with a p-side
    and an n-side node the error is their conductance over omega, on entries
    between the sides alone.
    """
    currents = " ".join(f"imag(v_{node}#branch) real(v_{node}#branch)" for node in nodes)
    return [f"* drive {first} and {second}", f"alter v_{first} acmag = 1", f"alter v_{second} acmag = 1",
            f"alter v_{second} acphase = 90", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
            f"wrdata capacitance_{first}_{second}.txt {currents}", f"alter v_{first} acmag = 0",
            f"alter v_{second} acmag = 0", f"alter v_{second} acphase = 0", "destroy all"]


def pair_rows(table, first, second, nodes, path):
    """Rows of the capacitance matrix, in fF, for the two nodes that one AC run drove."""
    rows = {}
    for driven, part, sign in ((first, "imag", 1.0), (second, "real", -1.0)):
        row = {}
        for node in nodes:
            column = f"{part}(v_{node}#branch)"
            if column not in table or len(table[column]) != 1:
                raise BenchError(f"{path} holds no single current {column}")
            value = sign * float(table[column][0]) / (2 * math.pi * PROBE_HZ) * 1e15
            row[node] = -value if node == driven else value
        rows[driven] = row
    return rows


def core_capacitances(folder, header, netlist):
    """Capacitance from each top plate and from xp and xn to every probed node, in fF.

    The same deck then sweeps every bank's held difference with all banks
    holding, and returns the current that flows into each top plate at each
    level, from the off samplers and share switches, as a table.
    """
    tops = [f"t{bank}{side}" for side in SIDES for bank in range(BANKS)]
    plates = bottom_plate_nets("p") + bottom_plate_nets("n")
    text, ports = probed_netlist(Path(netlist).read_text(), tops)
    probed = folder / "core_probed.spice"
    probed.write_text(text)

    expected = (["vinp", "vinn"] + [f"track{bank}" for bank in range(BANKS)] + ["xp", "xn"] + plates
                + ["share", "eq", "vcm", "vdda", "vss"])
    if ports != expected:
        raise BenchError(f"the core's ports are not those of its schematic: {' '.join(ports)}")

    nodes = tops + ["xp", "xn"] + plates
    levels = {net: ("{vref}" if net[3] == "a" else "0") for net in plates}
    probes = [f"V_{node} {node} hold_{node[-1]} dc 0 ac 0" if node in tops
              else f"V_{node} {node} 0 dc {levels.get(node, '{vcm}')} ac 0" for node in nodes]

    pairs = [(f"t{bank}p", f"t{bank}n") for bank in range(BANKS)] + [("xp", "xn")]
    steps = []
    for first, second in pairs:
        steps += pair_steps(first, second, nodes)
    steps += ["* leakage against the held level",
              f"dc vheld {-HOLD_LEVEL_MAX_V:g} {HOLD_LEVEL_MAX_V:g} {HOLD_LEVEL_STEP_V:g}",
              "wrdata leakage.txt " + " ".join(f"v_{top}#branch" for top in tops)]
    deck = folder / "capacitance.sp"
    deck.write_text(CAPACITANCE_DECK.format(
        header=header, netlist=probed, probes="\n".join(probes), tracks=" ".join(["track"] * BANKS),
        plates=" ".join(plates), tops=" ".join(tops), steps="\n".join(steps)))
    run_ngspice(deck, folder)

    matrix = {}
    for first, second in pairs:
        path = folder / f"capacitance_{first}_{second}.txt"
        matrix.update(pair_rows(read_wrdata(path), first, second, nodes, path))

    return matrix, read_wrdata(folder / "leakage.txt")


def hold_droop(matrix, leakage):
    """Droop rate of the held difference against its level, in V/s, as model parameter lines.

    Each bank's leakage currents charge its own sampled capacitance, and the
    rate is the mean over the banks, positive where the difference shrinks.
    """
    # the sweep's own scale comes first
    levels = leakage[next(iter(leakage))]
    if len(levels) < 5 or levels.min() > -0.9 or levels.max() < 0.9:
        raise BenchError("the leakage sweep does not span the input range")
    rates = np.zeros_like(levels)
    for bank in range(BANKS):
        slopes = []
        for side in SIDES:
            column = f"v_t{bank}{side}#branch"
            if column not in leakage:
                raise BenchError(f"the leakage sweep holds no current {column}")
            slopes.append(leakage[column] / (bank_sampled(matrix, side, bank) * 1e-15))
        rates -= (slopes[0] - slopes[1]) / BANKS
    return [f"droop_before_share_v_per_s {level:+.4f} {rate:.6g}" for level, rate in zip(levels, rates)]


def bank_sampled(matrix, side, bank):
    """Capacitance of one bank that holds its sampled charge, in fF.

    Share shorts the bank to the side's other banks and to its comparator
    node, so its coupling to those holds no charge of its own.
    """
    row = matrix[f"t{bank}{side}"]
    shorted = sum(row[f"t{other}{side}"] for other in range(BANKS) if other != bank) + row[f"x{side}"]
    return row[f"t{bank}{side}"] - shorted


def sampled_capacitance(matrix, side):
    """Capacitance of a side's banks that holds the sampled charge, in fF."""
    return sum(bank_sampled(matrix, side, bank) for bank in range(BANKS))


def core_parameters(matrix, totals):
    """Units, sampled parasitic, node capacitance and compensation from the capacitance matrix.

    The node capacitance is what is left of each side's total, as the DAC's
    largest step measured it, after the banks and the compensation capacitors.
    """
    lines = []
    for side in SIDES:
        plates = bottom_plate_nets(side)
        sampled = 0.0
        for bank in range(BANKS):
            top = f"t{bank}{side}"
            row = matrix[top]
            slots = bank_units(bank)
            for net in plates:
                if row[net] < -0.5:
                    raise BenchError(f"{top} to {net} reads {row[net]:.2f} fF")
            units = {slot: row[f"bp{slot}{side}"] / slots.count(slot) for slot in slots if slot != "dummy"}

            # A dummy unit sits on vss like the parasitic, so it is taken as the
            # mean of its bank's other units and the rest left as parasitic.
            dummy = sum(units[slot] for slot in slots if slot != "dummy") / (len(slots) - 1) if "dummy" in slots else 0.0
            for slot in slots:
                lines.append(f"unit_ff {side} {bank} {slot} {units.get(slot, dummy):.4f}")
            held = bank_sampled(matrix, side, bank)
            sampled += held
            parasitic = held - sum(row[net] for net in plates) - dummy
            lines.append(f"parasitic_ff {side} {bank} {parasitic:.4f}")
        row = matrix[f"x{side}"]
        compensation = {net: row[net] for net in plates}
        node = totals[side] - sampled - sum(compensation.values())
        lines.append(f"node_ff {side} {node:.4f}")
        for net in compensation_sizes():
            if net.endswith(side):
                lines.append(f"compensation_ff {side} {net[2:-1]} {compensation[net]:.4f}")
    return lines


def comparator_noise(folder, header, netlist):
    """Input-referred rms noise in mV, a .noise estimate.

    The density is read where it is white, with the clock held at half the
    supply so that the pair runs between its precharge loads, and it is taken
    over the noise bandwidth 1/(2 T) of an integration window T.
    """
    deck = folder / "noise.sp"
    deck.write_text(NOISE_DECK.format(header=header, netlist=netlist, start=NOISE_START_HZ, stop=NOISE_STOP_HZ))
    run_ngspice(deck, folder)
    table = read_wrdata(folder / "noise_density.txt")
    frequency, density = (table[name] for name in list(table)[:2])
    white = density[(frequency >= WHITE_BAND_HZ[0]) & (frequency <= WHITE_BAND_HZ[1])]
    if len(white) < 3 or np.any(white <= 0):
        raise BenchError("the noise run holds no white band")
    return float(np.median(white)) * math.sqrt(1 / (2 * INTEGRATION_WINDOW_S)) * 1e3


def converter_pedestals(cycle, matrix, vref):
    """Capacitance of xp and of xn with share closed, in fF, and the differential pedestal at each input level, in mV.

    The banks open tap by tap as in 4-tap mode, through the converter's own
    drivers and routes, so the pedestal holds the layout's coupling and the
    input's loading as well as the switches' charge. It is read from xp - xn
    after share and referred to the input through the capacitance ratio of
    each side.

    Each side's total is what bit 7a switches over the fraction of vref that
    reaches its node when it leaves vref after share at zero input. A
    small-signal matrix at vcm cannot give this total: the closed share
    switches' channels and the other junctions on the node change with its
    level, by about 0.4 % of the total over the step at slow_cold.
    """
    runs = {}
    for level in INJECTION_LEVELS_V:
        if level == 0.0:
            held, shared, steps = cycle.shared_and_step(level)
            runs[level] = held, shared
        else:
            runs[level] = cycle.shared(level)
    totals = {}
    for side, step in zip(SIDES, steps):
        net = f"bp7a{side}"
        switched = sum(matrix[f"t{bank}{side}"][net] for bank in range(BANKS)) + matrix[f"x{side}"][net]
        if not 0.1 * vref < step < vref:
            raise BenchError(f"bit 7a of side {side} moves x{side} by {step * 1e3:.3f} mV")
        totals[side] = vref * switched / step
    say("converter: bit 7a steps xp by {:.3f} mV and xn by {:.3f} mV, totals {:.1f} and {:.1f} fF".format(
        steps[0] * 1e3, steps[1] * 1e3, totals["p"], totals["n"]))

    ratio = [sampled_capacitance(matrix, side) / totals[side] for side in SIDES]
    mean_ratio = sum(ratio) / 2
    say(f"core: xp and xn take {ratio[0]:.4f} and {ratio[1]:.4f} of the sampled charge")
    pedestals = []
    for level in INJECTION_LEVELS_V:
        held, shared = runs[level]
        pedestals.append((held, (shared / mean_ratio - held) * 1e3))
    say("converter: pedestals " + ", ".join(f"{step:+.3f} mV at {level:+.3f} V" for level, step in pedestals))
    return totals, pedestals


def inline_includes(text):
    """Paste the project's .include files into a deck, so that the stress check sees every device."""
    def paste(match):
        path = Path(match.group(1).replace("$ROOT", str(ROOT)))
        return path.read_text()
    return re.sub(r"^\.include\s+(\$ROOT/\S+)\s*$", paste, text, flags=re.M)


def sampler_parameters(folder, header):
    """On-resistance, tap delays and droop from the sampler bench.

    The model takes its injection from the converter, so the run stops after
    the hold, before the bench's levels.
    """
    folder.mkdir(exist_ok=True)
    deck = (ROOT / "benches" / "sampler.sp").read_text()
    whole, held = (f"tran 25n {(sampler.T0 + stop) * 1e9:g}n" for stop in (sampler.STOP, sampler.HOLD_STOP))
    if deck.count(whole) != 1:
        raise BenchError(f"benches/sampler.sp holds no single '{whole}'")
    deck = deck.replace(whole, held)
    title, body = deck.split("\n", 1)
    stdcells = Path(os.environ["PDK_ROOT"], STDCELLS)
    text = f"{title}\n.include \"{header}\"\n.include \"{stdcells}\"\n{inline_includes(body)}"
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text("")
    run_ngspice(folder / "run.sp", folder)

    table = read_wrdata(folder / "sampler.txt")
    resistance = sampler.read_on_resistance(folder / "sampler_on.txt")
    delays = sampler.tap_delays(table)
    before, after = sampler.droop(table)
    say(f"sampler: droop of a bank held at full scale {before / sampler.LSB:.3f} LSB before share, "
        f"{after / sampler.LSB:.3f} LSB after")
    devices = sampler.flat_devices("", text, ("bank_sampler", "cdac_array"))
    stress, device, _ = sampler.mos_voltage_max(table, devices)
    say(f"sampler: largest MOS voltage {stress:.3f} V at {device}")

    lines = [f"r_on_kohm {level:+.4f} {value / 1e3:.4f}" for level, value in sorted(resistance.items())]
    lines += [f"tap_delay_ns {count} {delay:.4f}" for count, delay in zip(BANKS_TRACKING, delays)]
    lines.append(f"droop_after_share_v_per_s {after / sampler.HOLD_AFTER_SHARE:.6g}")
    return lines


def model_figures(parameters, folder):
    """Run the model on the parameter file and return its printed figures."""
    command = [sys.executable, "-m", "limpid.model", "figures", str(parameters), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed: {(result.stderr or result.stdout).strip().splitlines()[-1:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            print(line, flush=True)
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        seed = os.environ.get("SIGNOFF_SEED") or "0"
        vref, vcm = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VCM"])
    except (KeyError, ValueError) as problem:
        say(f"FAILED: the environment lacks {problem}")
        return 1
    say(f"corner {corner}, mismatch seed {seed}")

    try:
        # measure the core's capacitances
        lines = [f"# model parameters, corner {corner}, seed {seed}", f"vref_v {vref:g}", f"vcm_v {vcm:g}"]
        spent = {}
        mark = children_cpu()
        matrix, leakage = core_capacitances(folder, header, netlist)
        say("core: capacitances read from the extracted core at hold")
        spent["core"], mark = children_cpu() - mark, children_cpu()
        vdd = float(os.environ["SIGNOFF_VDD"])
        cycle = Cycle("pedestal", folder, converter_text(header, netlist, ".param mode=1", None), vdd, vcm, four_tap=True)
        try:
            totals, pedestals = converter_pedestals(cycle, matrix, vref)
        finally:
            cycle.close()
        lines += core_parameters(matrix, totals)
        lines += hold_droop(matrix, leakage)
        spent["converter"], mark = children_cpu() - mark, children_cpu()
        lines += [f"injection_mv {level:+.4f} {step:+.4f}" for level, step in pedestals]

        # trim the comparator and measure its offset at the corner
        trim = folder / "trim"
        trim.mkdir(exist_ok=True)
        code = comparator_trim.trim_search(trim)
        before, after, step = comparator_trim.corner_measurements(trim, code)
        say(f"comparator: code {code}, offset {before:+.3f} mV before and {after:+.3f} mV after trim")
        spent["trim"], mark = children_cpu() - mark, children_cpu()
        noise = comparator_noise(folder, header, netlist)
        say(f"comparator: {noise:.3f} mV rms input-referred noise, a .noise estimate")
        spent["noise"], mark = children_cpu() - mark, children_cpu()
        lines += [f"offset_mv {after:.4f}", f"noise_mv {noise:.4f}", f"noise_seed {int(seed) + 1}"]

        # measure the sampler
        lines += sampler_parameters(folder / "sampler", header)
        spent["sampler"], mark = children_cpu() - mark, children_cpu()
        parameters = folder / "model_parameters.txt"
        parameters.write_text("\n".join(lines) + "\n")
        say(f"parameters written to {parameters}")

        # run the model
        figures = model_figures(parameters, folder / "model")
        spent["model"] = children_cpu() - mark
    except (BenchError, CycleError, MeasurementError, comparator_trim.SimulationError, comparator_trim.TrimError, OSError, ValueError) as problem:
        say(f"FAILED: {problem}")
        return 1

    say(f"simulators used {children_cpu():.1f} s of CPU: " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in spent.items()))
    print(f"comparator_noise_mv = {noise:.4f}")
    print(f"comparator_offset_after_mv = {after:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
