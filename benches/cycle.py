# Converter cycles without the sequencer

import os
import re
from pathlib import Path

from limpid.ngspice_pipe import ERROR, Pipe
from limpid.trim import pins, read_decision

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# One sampling cycle driven from sources in place of the sequencer, on the
# sequencer's edges in no-filter mode: every bank opens with eq, share closes
# half a cycle later, and the comparator decides in the low half of the next cycle.
OPEN = 100e-9
SHARE = 225e-9
CLOCK_RISE = 350e-9
CLOCK_FALL = 475e-9
DECISION_READ = 470e-9
SHARED_READ = 285e-9

# The largest bit of each side may fall after share is read, while the
# comparator rests, and its step on xp and xn is read before the comparator's
# clock rises.
STEP_AT = 290e-9
STEP_AFTER = 345e-9
STEP_PLATES = ("dac_pa7", "dac_na7")

# Tap of each bank in 4-tap mode, bank 0 first, as the drawn core's placement
# gives it (layout/cdac_core.py --tables)
FOUR_TAP = (0, 0, 1, 0, 1, 1, 1, 2, 3, 3, 3, 0, 2, 2, 3, 2)
PERIOD = 250e-9

# KLU solves a cycle in about a tenth less CPU time than Sparse, with the same
# held values to a microvolt. The operating point of the tracking state comes
# only through gmin stepping, and noopiter starts there at once, in 78 in place
# of 179 iterations.
SOLVER = ".option klu noopiter"

# Every value is read where the nodes are still, and between edges the step
# grows to this limit.
LARGEST_STEP = 50e-9

CONTROLS = """\
* sequencer outputs of one sampling cycle
{track_sources}
{tracks}
Veq eq 0 pwl(0 {{vdd}} {open:g} {{vdd}} {open_edge:g} 0)
Vshare share 0 pwl(0 0 {share:g} 0 {share_edge:g} {{vdd}})
Vcmp_clk cmp_clk 0 pwl(0 0 {rise:g} 0 {rise_edge:g} {{vdd}} {fall:g} {{vdd}} {fall_edge:g} 0)
{plates}

* differential input
Vsp sp 0 dc {{vcm}}
Vsn sn 0 dc {{vcm}}
"""

HIGH_PLATES = [f"dac_{side}a{bit}" for side in "pn" for bit in range(7, 0, -1)]
LOW_PLATES = [f"dac_{side}b{bit}" for side in "pn" for bit in range(7, 0, -1)] + ["dac_p0", "dac_n0"]

# Without the sequencer the clock and reset pads drive nothing, and their edges
# only cost timepoints, so the cycle decks hold them still.
STILL_PADS = {r"^Vclk clk_source 0 .*$": "Vclk clk_source 0 0", r"^Vrst rst_source 0 .*$": "Vrst rst_source 0 {vdd}"}


class CycleError(RuntimeError):
    pass


def project_text(name):
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def link_sequencer(folder):
    """Link the compiled sequencer under a lower-case name, because ngspice lowers the case of sim_args."""
    compiled = ROOT / "build" / "rtl" / "sar_sequencer.vvp"
    if not compiled.exists():
        raise CycleError(f"{compiled} is missing; run make rtl")
    link = folder / "sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)
    text = project_text("spice/sar_sequencer_cosim.spice")
    return re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./sequencer.vvp"]', text)


def converter_text(header, netlist, overrides, sequencer):
    """The converter as the converter benches build it, with the sequencer or without it."""
    stdcells = Path(os.environ["PDK_ROOT"], STDCELLS)
    harness = project_text("benches/converter_harness.spice")
    if sequencer is None:
        # The sequencer holds no device with mismatch, so the parts keep the
        # same draws in every deck of a run.
        harness = re.sub(r"^\* sequencer and converter\nXsequencer .*?\n(?=Xadc)", "", harness, flags=re.S | re.M)
        if "Xsequencer" in harness:
            raise CycleError("the harness's sequencer could not be removed")
        for pattern, still in STILL_PADS.items():
            harness, count = re.subn(pattern, still, harness, flags=re.M)
            if count != 1:
                raise CycleError(f"the harness has {count} lines like {still.split()[0]}, not one")
    parts = [f'.include "{header}"', overrides, f'.include "{netlist}"', f'.include "{stdcells}"',
             project_text("spice/sar_adc.spice"), sequencer or "", harness]
    return "\n".join(parts)


class Cycle(Pipe):
    """One ngspice process running single sampling cycles of the whole converter."""

    def __init__(self, name, folder, text, vdd, vcm, four_tap=False):
        self.vdd, self.vcm = vdd, vcm
        # Open every bank at one edge, or the four taps of 4-tap mode a clock period apart
        taps = FOUR_TAP if four_tap else (0,) * 16
        edges = [OPEN + tap * PERIOD for tap in range(max(taps) + 1)]
        self.delay = edges[-1] - OPEN
        track_sources = "\n".join(f"Vtrack{tap} track_tap{tap} 0 pwl(0 {{vdd}} {edge:g} {{vdd}} {edge + 1e-9:g} 0)"
                                   for tap, edge in enumerate(edges))
        tracks = "\n".join(f"Rtrack{bank} track_tap{tap} track{bank} 1" for bank, tap in enumerate(taps))
        # The stepped plates are pulses that stay high until shared_and_step alters them.
        plates = "\n".join([f"V{net} {net} 0 pulse({{vdd}} {{vdd}} 0 1n 1n 1 2)" if net in STEP_PLATES else f"V{net} {net} 0 {{vdd}}"
                            for net in HIGH_PLATES] + [f"V{net} {net} 0 0" for net in LOW_PLATES])
        delay = self.delay
        controls = CONTROLS.format(open=OPEN + delay, open_edge=OPEN + delay + 1e-9, share=SHARE + delay, share_edge=SHARE + delay + 1e-9,
                                   rise=CLOCK_RISE + delay, rise_edge=CLOCK_RISE + delay + 1e-9, fall=CLOCK_FALL + delay,
                                   fall_edge=CLOCK_FALL + delay + 1e-9, track_sources=track_sources, tracks=tracks, plates=plates)
        deck = folder / f"{name}.sp"
        deck.write_text(f"* converter trim cycle {name}\n{text}\n{SOLVER}\n{controls}\n.end\n")
        super().__init__(name, deck, folder, "v(cmp) v(xadc.outp) v(xadc.outn) v(vdda) v(xadc.xp) v(xadc.xn) v(vinp) v(vinn)",
                         ERROR, CycleError)

    def decide(self, differential_mv, code):
        """True when the converter's comparator decides xp > xn on its first decision."""
        lines = [f"alter vsp dc={self.vcm + differential_mv * 0.5e-3:.9g}", f"alter vsn dc={self.vcm - differential_mv * 0.5e-3:.9g}"]
        lines += [f"alter vtrim{4 - index} dc={level * self.vdd:g}" for index, level in enumerate(pins(code))]
        lines.append(f"tran 1n {CLOCK_FALL + self.delay - 2e-9:g} 0 {LARGEST_STEP:g}")
        measures = {"outp_level": "v(xadc.outp)", "outn_level": "v(xadc.outn)", "supply": "v(vdda)"}
        lines += [f"meas tran {name} find {what} at={DECISION_READ + self.delay:g}" for name, what in measures.items()]
        lines.append("destroy all")
        values = self.values(self.command("\n".join(lines)), measures)
        if abs(values["supply"] - self.vdd) > 1e-3:
            raise CycleError(f"{self.name}: vdda is {values['supply']:.4f} V, not {self.vdd:g} V")
        return read_decision(values["outp_level"], values["outn_level"], self.vdd)

    def shared(self, differential_v, code=0):
        """Input held and xp - xn after share, in volts, before the first decision."""
        held, shared, _ = self.run_shared(differential_v, code, False)
        return held, shared

    def shared_and_step(self, differential_v):
        """As shared, with code 0, and then the fall of xp and of xn, in volts, when bit 7a of each side leaves vref."""
        return self.run_shared(differential_v, 0, True)

    def run_shared(self, differential_v, code, step):
        lines = [f"alter vsp dc={self.vcm + differential_v / 2:.9g}", f"alter vsn dc={self.vcm - differential_v / 2:.9g}"]
        lines += [f"alter vtrim{4 - index} dc={level * self.vdd:g}" for index, level in enumerate(pins(code))]
        measures = {"input_p": ("v(vinp)", OPEN - 5e-9), "input_n": ("v(vinn)", OPEN - 5e-9),
                    "plate_p": ("v(xadc.xp)", SHARED_READ + self.delay), "plate_n": ("v(xadc.xn)", SHARED_READ + self.delay)}
        stop = SHARED_READ
        if step:
            lines += [f"alter @v{net}[pulse] = [ {self.vdd:g} 0 {STEP_AT + self.delay:g} 1e-09 1e-09 1 2 ]" for net in STEP_PLATES]
            measures.update({"stepped_p": ("v(xadc.xp)", STEP_AFTER + self.delay), "stepped_n": ("v(xadc.xn)", STEP_AFTER + self.delay)})
            stop = STEP_AFTER
        lines.append(f"tran 1n {stop + self.delay + 2e-9:g} 0 {LARGEST_STEP:g}")
        lines += [f"meas tran {name} find {what} at={time:g}" for name, (what, time) in measures.items()]
        lines.append("destroy all")
        if step:
            lines += [f"alter @v{net}[pulse] = [ {self.vdd:g} {self.vdd:g} 0 1e-09 1e-09 1 2 ]" for net in STEP_PLATES]
        values = self.values(self.command("\n".join(lines)), measures)
        steps = (values["plate_p"] - values["stepped_p"], values["plate_n"] - values["stepped_n"]) if step else None
        return values["input_p"] - values["input_n"], values["plate_p"] - values["plate_n"], steps


