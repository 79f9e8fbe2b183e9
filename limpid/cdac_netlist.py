"""CDAC array netlist generator."""

import argparse
import math
import sys

BANKS = 16
UNITS_PER_BANK = 16
SIDES = ("p", "n")
UNIT_SIZE = "3.6u"
UNIT_FF = 20.0

# cap_cmim in fF per um2 and per um of edge
MIM_AREA = 1.5
MIM_FRINGE = 0.04 * 4

# Switches take 0.2 um, where the product of on-resistance and off-leakage is lowest.
SWITCH_LENGTH = 0.2

# Share switches leak from the held banks into xp and xn at vcm until share
# closes, most at ff, 85 C and 1.08 V with a bank near a rail.
SHARE_LENGTHS = (0.15, 0.3)
SHARE_REASONS = ("half the hold leakage of 0.2 um, 53 kOhm at slow_cold with the PMOS",
                 "less hold leakage and less resistance than 0.2 um")

# Sampled top-plate parasitic of a bank as a share of its units. Each large
# bit gets that share of its own capacitance on xp and xn, driven with it, so
# that the DAC's steps grow as much as the sampled charge does. Smaller bits
# are left out, which leaves under 0.1 % of gain error.
COMPENSATION = 0.045
SMALLEST_COMPENSATION_FF = 3.0

# Bits 7 to 1 are split into halves a and b; bit 0 and the dummy are single units.
BITS = (7, 6, 5, 4, 3, 2, 1)
LARGE_BITS_PER_BANK = {7: 4, 6: 2, 5: 1}

# Every four banks in index order hold the same set of small units, except
# for the half of bit 2 and the one odd unit that closes the four. The drawn
# core places the banks, so the tap groups are not these fours.
ODD_UNITS = ("1a", "1b", "0", "dummy")


def small_units(bank):
    """Return the two small units of a bank (bits 4 to 0 and the dummy)."""
    group, position = divmod(bank, 4)
    if position in (0, 1):
        return ["4a", "4b"]
    if position == 2:
        return ["3a", "3b"]
    return ["2a" if group % 2 == 0 else "2b", ODD_UNITS[group]]


def bank_units(bank):
    """Return the bottom-plate slot of every unit in a bank, bit 7 first."""
    slots = []
    for bit, count in LARGE_BITS_PER_BANK.items():
        slots += [f"{bit}a"] * count + [f"{bit}b"] * count
    slots += small_units(bank)
    if len(slots) != UNITS_PER_BANK:
        raise ValueError(f"bank {bank} holds {len(slots)} units")
    return slots


def bottom_plate_net(slot, side):
    """Return the net under a unit: bp7ap, bp0n, or vss for the dummy."""
    if slot == "dummy":
        return "vss"
    return f"bp{slot}{side}"


def bottom_plate_nets(side):
    """Return the bottom-plate ports of one side in port order."""
    nets = [f"bp{bit}{half}{side}" for bit in BITS for half in "ab"]
    return nets + [f"bp0{side}"]


def ports():
    """Return the subcircuit ports in the order of the block table."""
    names = [f"t{bank}p" for bank in range(BANKS)]
    names += [f"t{bank}n" for bank in range(BANKS)]
    names += ["xp", "xn"]
    names += bottom_plate_nets("p") + bottom_plate_nets("n")
    return names + ["share", "eq", "vcm", "vdda", "vss"]


def diffusion(width_um):
    """Return ad, as, pd and ps for a single-finger device."""
    area = 0.34 * width_um
    perimeter = 2 * (width_um + 0.34)
    return f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u"


def mos(name, drain, gate, source, bulk, kind, width_um, length_um, reason):
    """Return one MOS line with its junctions and its reason."""
    return (f"XM{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
            f"w={width_um:g}u l={length_um:g}u {diffusion(width_um)} $ {reason}")


def wrap(words, prefix):
    """Return a SPICE line broken into continuation lines."""
    lines, line = [], prefix
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def inverter(name, output, input_, nmos_um, pmos_um, reason):
    """Return the two devices of one inverter on vdda."""
    return [
        mos(f"{name}_n", output, input_, "vss", "vss", "nmos", nmos_um, 0.13, reason),
        mos(f"{name}_p", output, input_, "vdda", "vdda", "pmos", pmos_um, 0.13, reason),
    ]


def gate_drivers(signal, nmos_um, pmos_um, reason):
    """Return the inverters that make the inverted and restored gate levels."""
    return ([f"* {signal} gate drivers"]
            + inverter(f"{signal}_inv", f"{signal}_n", signal, nmos_um, pmos_um, reason)
            + inverter(f"{signal}_buf", f"{signal}_d", f"{signal}_n", nmos_um, pmos_um, reason))


def transmission_gate(name, first, second, on, off, width_um, reason, lengths_um=(SWITCH_LENGTH, SWITCH_LENGTH)):
    """Return an NMOS and a PMOS in parallel, on while on is high."""
    nmos_reason, pmos_reason = reason if isinstance(reason, tuple) else (reason, reason)
    return [
        mos(f"{name}_n", first, on, second, "vss", "nmos", width_um, lengths_um[0], nmos_reason),
        mos(f"{name}_p", first, off, second, "vdda", "pmos", width_um, lengths_um[1], pmos_reason),
    ]


def eq_and_clamps():
    """Return the eq gate between xp and xn and the clamps of both to vcm."""
    lines = gate_drivers("eq", 0.3, 0.6, "three gates of 0.5 um")
    lines.append("* eq switch and clamps")
    lines += transmission_gate("eq", "xp", "xn", "eq_d", "eq_n", 0.5,
                               "joins xp and xn between conversions")
    for side in SIDES:
        lines += transmission_gate(f"clamp_{side}", f"x{side}", "vcm", "eq_d", "eq_n", 0.5,
                                   f"x{side} to vcm within a cycle, opens half a cycle before share")
    return lines


def share_switches():
    """Return the 32 share gates, one per bank and side."""
    lines = gate_drivers("share", 1.0, 2.0, "32 gates of 1 um and 20 fF of route in 2 ns")
    lines.append("* share switches")
    for side in SIDES:
        for bank in range(BANKS):
            lines += transmission_gate(f"share_{side}{bank}", f"t{bank}{side}", f"x{side}",
                                       "share_d", "share_n", 1.0, SHARE_REASONS, SHARE_LENGTHS)
    return lines


def mim_side_um(capacitance_ff):
    """Return the side of a square cap_cmim of the given capacitance.

    Sides are rounded to 10 nm, so that the drawn capacitor's centre stays on
    the 5 nm grid.
    """
    side = (-MIM_FRINGE + math.sqrt(MIM_FRINGE ** 2 + 4 * MIM_AREA * capacitance_ff)) / (2 * MIM_AREA)
    return round(side / 0.01) * 0.01


def unit_count(net):
    """Return how many units sit on a bottom-plate net."""
    side = net[-1]
    return sum(bottom_plate_net(slot, side) == net
               for bank in range(BANKS) for slot in bank_units(bank))


def compensation_sizes():
    """Return the side in um of the square compensation capacitor of each bottom-plate net."""
    sizes = {}
    for side in SIDES:
        for net in bottom_plate_nets(side):
            target = COMPENSATION * unit_count(net) * UNIT_FF
            if target >= SMALLEST_COMPENSATION_FF:
                sizes[net] = mim_side_um(target)
    return sizes


def compensation():
    """Return the capacitors that give each large bit the sampled parasitic's share."""
    lines = ["* gain compensation"]
    for net, side_um in compensation_sizes().items():
        target = COMPENSATION * unit_count(net) * UNIT_FF
        lines.append(f"XCcomp_{net} x{net[-1]} {net} cap_cmim w={side_um:.3f}u l={side_um:.3f}u "
                     f"$ {target:.1f} fF, {COMPENSATION:.1%} of the units on {net}")
    return lines


def units():
    """Return the 512 unit capacitors, bank by bank."""
    lines = []
    for side in SIDES:
        for bank in range(BANKS):
            lines.append(f"* bank {bank} {side}")
            for index, slot in enumerate(bank_units(bank)):
                net = bottom_plate_net(slot, side)
                lines.append(f"XCunit_{side}{bank}_{index} t{bank}{side} {net} cap_cmim "
                             f"w={UNIT_SIZE} l={UNIT_SIZE} $ 20 fF unit, bit {slot}")
    return lines


def netlist(command):
    """Return the whole cdac_array subcircuit as text."""
    lines = [
        "* CDAC array with share and eq switches",
        f"* Generated by {command}; change the generator, not this file.",
    ]
    lines += wrap(ports(), ".subckt cdac_array")
    sections = [
        eq_and_clamps(),
        share_switches(),
        compensation(),
        units(),
    ]
    for section in sections:
        lines.append("")
        lines += section
    lines += ["", ".ends cdac_array", ""]
    return "\n".join(lines)


def main(argv=None):
    """Write the netlist to the given file, or to stdout."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", help="netlist file, stdout if omitted")
    args = parser.parse_args(argv)
    command = "python3 -m limpid.cdac_netlist spice/cdac_array.spice"
    text = netlist(command)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text)
        print(f"wrote {args.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
