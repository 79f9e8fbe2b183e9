#!/usr/bin/env python3
# Comparator trim testbench

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from limpid.ngspice_pipe import Pipe  # noqa: E402
from limpid.trim import LARGEST_MAGNITUDE, TrimError, compose, find_threshold, pins, read_decision, search  # noqa: E402

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
SEARCH_VCM = 0.6
RESOLUTION_MV = 0.1
HALF_WIDTH_MV = 1.6
LIMIT_MV = 60.0
MAX_UNDECIDED = 2
HELD_TOLERANCE_MV = 0.01

# Step out from a missed prediction of the offset after trim in small strides,
# which costs fewer decisions than the stride of the first search.
CHECK_STRIDE_MV = 4 * RESOLUTION_MV

# Instants on the 250 ns cycle. The input is held from TRACK_END, share rises
# half a cycle later, and the comparator evaluates in the low half of the next cycle.
TRACK_END = 5e-9
SHARE_RISE = 130e-9
CLOCK_RISE = 380e-9
CLOCK_FALL = 505e-9
DECISION_READ = 499e-9
HOLD_READ = 625e-9

DECK = """\
* comparator trim {title}
.include "{header}"
{overrides}
.include "{netlist}"
.include "{stdcells}"

* supplies and reference
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vref vref_source 0 {{vref}}
Rref vref_source vref 50

Xwire_vref vref 0 cparasitic c=100f

* Tighten the current tolerance from 1e-12, because a part at fast_hot with its
* whole trim bank on stopped with a timestep failure in the latch's regeneration.
* A tighter chgtol also cured it but doubled the timepoints.
.option abstol=1e-13

* differential input through 1 kOhm
Vinp inp_source 0 {{vcm}}
Vinn inn_source 0 {{vcm}}
Rinp inp_source inp 1k
Rinn inn_source inn 1k

* timing from buffers
Vtrack track_source 0 PWL(0 {{vdd}} {track_end} {{vdd}} {track_edge} 0)
Vshare share_source 0 PWL(0 0 {share_rise} 0 {share_edge} {{vdd}})
Vclock clock_source 0 PWL(0 0 {clock_rise} 0 {clock_edge} {{vdd}} {clock_fall} {{vdd}} {clock_fall_edge} 0)
Rtrack track_source track_in 50
Rshare share_source share_in 50
Rclock clock_source clock_in 50
Xtrack track track_in vddd 0 sg13g2_buf_1
Xtrackb trackb track vddd 0 sg13g2_inv_1
Xshare share share_in vddd 0 sg13g2_buf_1
Xclock cmp_clk clock_in vddd 0 sg13g2_buf_1

* bank samplers, without mismatch of their own
XSPn inp track xp 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0
XSPp inp trackb xp vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0
XSNn inn track xn 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0
XSNp inn trackb xn vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0

* shared array as the comparator sees it after share, about 5.8 pF a side with
* the trim bank and input pair: 256 units of 20 fF, the gain-compensation
* capacitors (6 % of the units) and the routes of the 16 bank top plates
XCp xp 0 cap_cmim w=58.4u l=58.4u mm_ok=0
XCn xn 0 cap_cmim w=58.4u l=58.4u mm_ok=0
XCcompp xp 0 cap_cmim w=14.25u l=14.25u mm_ok=0
XCcompn xn 0 cap_cmim w=14.25u l=14.25u mm_ok=0
XWp xp 0 cparasitic c=192f
XWn xn 0 cparasitic c=192f

* trim pins
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

XDUT xp xn cmp_clk share trim4 trim3 trim2 trim1 trim0 outp outn vdda vref 0 comparator

* next stage
Xloadp qp outp vddd 0 sg13g2_buf_1
Xloadn qn outn vddd 0 sg13g2_buf_1

* start the latch in one state, so that the operating point need not pick one
.ic v(outp)=0 v(outn)={{vdd}}
.end
"""

ERROR = re.compile(r"error|fatal|timestep too small|aborted|failed|no such|not found|can't|cannot|singular", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    pass


def say(text):
    print(f"comparator_trim: {text}", flush=True)


class Session(Pipe):
    """One ngspice process on one comparator deck."""

    def __init__(self, name, deck, folder, temperature, vdd, vcm):
        self.temperature, self.vdd, self.vcm = temperature, vdd, vcm
        self.undecided = 0
        self.checked = False
        super().__init__(name, deck, folder, "v(outp) v(outn) v(xp) v(xn) v(vdda)", ERROR, SimulationError)

    def run(self, differential_mv, code, stop, measures):
        """Apply the input and trim code, run one transient and return the measured values."""
        levels = pins(code)
        lines = [f"alter vinp dc={self.vcm + differential_mv * 0.5e-3:.9g}", f"alter vinn dc={self.vcm - differential_mv * 0.5e-3:.9g}"]
        lines += [f"alter vtrim{4 - index} dc={level * self.vdd:g}" for index, level in enumerate(levels)]
        lines.append(f"tran 1n {stop:g} 0 50n")
        measures = measures | {"supply": ("v(vdda)", stop - 1e-9), "xp_held": ("v(xp)", SHARE_RISE - 5e-9), "xn_held": ("v(xn)", SHARE_RISE - 5e-9)}
        lines += [f"meas tran {name} find {what} at={time:g}" for name, (what, time) in measures.items()]
        lines.append("destroy all")
        output = self.command("\n".join(lines))

        # check the conditions that ngspice ran at
        temperatures = {float(value) for value in TEMPERATURE.findall(output)}
        if temperatures != {self.temperature}:
            raise SimulationError(f"{self.name}: ngspice ran at {sorted(temperatures)} C, not {self.temperature:g} C")
        values = self.values(output, measures)
        if abs(values["supply"] - self.vdd) > 1e-3:
            raise SimulationError(f"{self.name}: vdda is {values['supply']:.4f} V, not {self.vdd:g} V")
        held = (values["xp_held"] - values["xn_held"]) * 1e3
        if abs(held - differential_mv) > HELD_TOLERANCE_MV + 1e-3 * abs(differential_mv):
            raise SimulationError(f"{self.name}: the array holds {held:+.4f} mV for an input of {differential_mv:+.4f} mV")
        if not self.checked:
            say(f"{self.name}: ngspice runs at {temperatures.pop():g} C with vdda at {values['supply']:.3f} V")
            self.checked = True
        return values

    def decide(self, differential_mv, code):
        """True when the comparator decides xp > xn for this held input and trim code."""
        values = self.run(differential_mv, code, CLOCK_FALL - 4e-9, {
            "outp_level": ("v(outp)", DECISION_READ), "outn_level": ("v(outn)", DECISION_READ)})
        try:
            return read_decision(values["outp_level"], values["outn_level"], self.vdd)
        except TrimError:
            # Without mismatch the circuit is exactly symmetric, and at zero input it stays metastable.
            self.undecided += 1
            if self.undecided > MAX_UNDECIDED:
                raise
            say(f"{self.name}: no decision at {differential_mv:+.3f} mV with code {code}, taken as xp < xn")
            return False


def write_deck(folder, title, overrides):
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = DECK.format(
        title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], stdcells=stdcells, overrides=overrides,
        track_end=f"{TRACK_END:g}", track_edge=f"{TRACK_END + 1e-9:g}", share_rise=f"{SHARE_RISE:g}", share_edge=f"{SHARE_RISE + 1e-9:g}",
        clock_rise=f"{CLOCK_RISE:g}", clock_edge=f"{CLOCK_RISE + 1e-9:g}", clock_fall=f"{CLOCK_FALL:g}", clock_fall_edge=f"{CLOCK_FALL + 1e-9:g}")
    path = folder / f"{title}.sp"
    path.write_text(text)
    return path


def trim_search(folder):
    """Find the part's code at 27 C and 1.2 V, as production does."""
    overrides = f".temp {SEARCH_TEMP:g}\n.param vdd={SEARCH_VDD:g} vcm={SEARCH_VCM:g}"
    session = Session("search", write_deck(folder, "search", overrides), folder, SEARCH_TEMP, SEARCH_VDD, SEARCH_VCM)
    try:
        def decide(code):
            answer = session.decide(0.0, code)
            say(f"search: code {code:2d} decides {'xp > xn' if answer else 'xp < xn'}")
            return answer

        return search(decide)
    finally:
        session.close()


def corner_measurements(folder, code):
    """Trim step, latch hold, and offset without and with the code, at the corner."""
    temperature, vdd, vcm = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"])
    session = Session("corner", write_deck(folder, "corner", ""), folder, temperature, vdd, vcm)
    try:
        # measure the step with every xp unit on, and the latch hold
        full = compose(True, LARGEST_MAGNITUDE)
        values = session.run(0.0, full, HOLD_READ + 5e-9, {
            "xp_after": ("v(xp)", CLOCK_RISE - 5e-9), "xn_after": ("v(xn)", CLOCK_RISE - 5e-9),
            "outp_level": ("v(outp)", DECISION_READ), "outn_level": ("v(outn)", DECISION_READ),
            "outp_held": ("v(outp)", HOLD_READ), "outn_held": ("v(outn)", HOLD_READ)})
        jump = (values["xp_after"] - values["xn_after"]) - (values["xp_held"] - values["xn_held"])
        if jump <= 0:
            raise SimulationError(f"code {full} moved xp - xn by {jump * 1e3:.3f} mV, the wrong way")
        step = jump * 1e3 / LARGEST_MAGNITUDE
        say(f"corner: code {full} moves xp - xn by {jump * 1e3:+.3f} mV")
        decided = read_decision(values["outp_level"], values["outn_level"], vdd)
        if read_decision(values["outp_held"], values["outn_held"], vdd) != decided:
            raise SimulationError("the latch lost its decision while the comparator reset")
        say("corner: the latch holds its decision through the reset half cycle")

        def offset(trim_code, center, half_width, stride=2 * HALF_WIDTH_MV):
            count = 0

            def decide(differential):
                nonlocal count
                count += 1
                return session.decide(differential, trim_code)

            found = find_threshold(decide, center, half_width, RESOLUTION_MV, LIMIT_MV, stride=stride)
            say(f"corner: offset with code {trim_code} is {found:+.3f} mV, from {count} decisions")
            return found

        # center the first search where the code found at 27 C puts the offset
        magnitude = code & LARGEST_MAGNITUDE
        sign = 1.0 if pins(code)[0] else -1.0
        before = offset(0, sign * (magnitude + 0.5) * step, HALF_WIDTH_MV)
        if magnitude == 0:
            say(f"corner: code {code} switches no capacitor, so the offset after trim is the offset before")
            return before, before, step

        # check the offset that the measured step predicts, and search on only if it misses
        predicted = before - sign * magnitude * step
        return before, offset(code, predicted, 0.5 * RESOLUTION_MV, CHECK_STRIDE_MV), step
    finally:
        session.close()


def main():
    say(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        code = trim_search(folder)
        say(f"search found code {code} ({'xp' if code & 16 else 'xn'} side, magnitude {code & LARGEST_MAGNITUDE})")
        before, after, step = corner_measurements(folder, code)
    except KeyError as missing:
        say(f"FAILED: the environment lacks {missing}")
        return 1
    except (SimulationError, TrimError, OSError, ValueError) as problem:
        say(f"FAILED: {problem}")
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"ngspice used {used.ru_utime + used.ru_stime:.1f} s of CPU")
    print(f"offset_before_mv = {before:.3f}")
    print(f"offset_after_mv = {after:.3f}")
    print(f"trim_step_mv = {step:.4f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
