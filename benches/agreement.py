#!/usr/bin/env python3
# Model agreement testbench

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from cycle import Cycle, CycleError, converter_text, link_sequencer, project_text  # noqa: E402
from limpid import model  # noqa: E402
from limpid.measure import MeasurementError, read_wrdata  # noqa: E402
from limpid.post import converted  # noqa: E402
from limpid.trim import TrimError, find_threshold, search  # noqa: E402

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.2
SEARCH_VCM = 0.6
RESOLUTION_MV = 0.25
HALF_WIDTH_MV = 1.6
LIMIT_MV = 60.0
TRIM_DEFAULT = ".param trim_code = 0"


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"agreement: {text}", flush=True)


def production_trim(folder, header, netlist):
    """Find the code of the converter's own comparator at 27 C and 1.2 V."""
    overrides = f".temp {SEARCH_TEMP:g}\n.param vdd={SEARCH_VDD:g} vcm={SEARCH_VCM:g} mode=0"
    cycle = Cycle("search", folder, converter_text(header, netlist, overrides, None), SEARCH_VDD, SEARCH_VCM)
    try:
        def decide(code):
            answer = cycle.decide(0.0, code)
            say(f"search: code {code:2d} decides {'xp > xn' if answer else 'xp < xn'}")
            return answer
        return search(decide)
    finally:
        cycle.close()


def corner_offset(folder, header, netlist, code):
    """Offset of the converter's comparator with its code at the corner, on xp - xn, in mV."""
    vdd, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VCM"))
    cycle = Cycle("corner", folder, converter_text(header, netlist, ".param mode=0", None), vdd, vcm)
    try:
        count = 0

        def decide(differential):
            nonlocal count
            count += 1
            return cycle.decide(differential, code)

        threshold = find_threshold(decide, 0.0, HALF_WIDTH_MV, RESOLUTION_MV, LIMIT_MV, stride=2 * HALF_WIDTH_MV)

        # Refer the threshold to xp - xn, where the model's comparator decides,
        # because the input-referred figure also holds the sampler's pedestal.
        # The model has no trim capacitors, so xp - xn is read without the kick
        # of the code, and the offset holds it.
        _, shared = cycle.shared(threshold * 1e-3)
        offset = shared * 1e3
        say(f"corner: with code {code} the decision flips at {threshold:+.3f} mV of input, {offset:+.3f} mV on xp - xn, "
            f"from {count} decisions")
        return offset
    finally:
        cycle.close()


def corner_pedestals(folder, header, netlist, matrix, vref):
    """The converter's own node totals and pedestals at the corner, with the banks opening tap by tap."""
    vdd, vcm = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VCM"))
    cycle = Cycle("pedestal", folder, converter_text(header, netlist, ".param mode=1", None), vdd, vcm, four_tap=True)
    try:
        return model_bench.converter_pedestals(cycle, matrix, vref)
    finally:
        cycle.close()


def transistor_codes(folder, header, netlist, code):
    """Eight DC conversions in 4-tap mode on the transistor converter with the trim code on its pins."""
    deck = project_text("benches/convert.sp")
    title, body = deck.split("\n", 1)
    body = re.sub(r"^\.include \S+\n", "", body, flags=re.M)
    text = f"{title}\n{converter_text(header, netlist, '.param mode=1', link_sequencer(folder))}\n{body}"
    if text.count(TRIM_DEFAULT) != 1:
        raise BenchError("the harness does not set the trim code once")
    text = text.replace(TRIM_DEFAULT, f".param trim_code = {code}")
    path = folder / "convert.sp"
    path.write_text(text)
    model_bench.run_ngspice(path, folder)
    inputs, codes, _ = converted(read_wrdata(folder / "convert.txt"), 8)
    return inputs, codes


def model_codes(parameters, inputs, folder):
    """Codes of the model for the same DC inputs in 4-tap mode."""
    folder.mkdir(parents=True, exist_ok=True)
    image = model.model_image()
    codes, _ = model.run_model(image, parameters, [(1, value, 0.0, 0.0, 0.0) for value in inputs], folder, "agreement")
    return [int(code) for code in codes]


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
        # trim the converter's own comparator, then read its offset at the corner
        spent = {}
        mark = model_bench.children_cpu()
        code = production_trim(folder, header, netlist)
        say(f"search found code {code}")
        spent["search"], mark = model_bench.children_cpu() - mark, model_bench.children_cpu()
        offset = corner_offset(folder, header, netlist, code)
        spent["offset"], mark = model_bench.children_cpu() - mark, model_bench.children_cpu()
        matrix, leakage = model_bench.core_capacitances(folder, header, netlist)
        spent["core"], mark = model_bench.children_cpu() - mark, model_bench.children_cpu()
        totals, pedestals = corner_pedestals(folder, header, netlist, matrix, vref)
        spent["pedestal"], mark = model_bench.children_cpu() - mark, model_bench.children_cpu()

        # convert on transistors with that code
        inputs, transistor = transistor_codes(folder, header, netlist, code)
        say("transistors: " + " ".join(f"{value:+.4f} V -> {result}" for value, result in zip(inputs, transistor)))
        spent["conversions"], mark = model_bench.children_cpu() - mark, model_bench.children_cpu()

        # give the model this run's blocks and the converter's own offset
        lines = [f"# model parameters, corner {corner}, seed {seed}", f"vref_v {vref:g}", f"vcm_v {vcm:g}"]
        lines += model_bench.core_parameters(matrix, totals)
        lines += model_bench.hold_droop(matrix, leakage)
        lines += [f"injection_mv {level:+.4f} {step:+.4f}" for level, step in pedestals]
        noise = model_bench.comparator_noise(folder, header, netlist)
        lines += [f"offset_mv {offset:.4f}", f"noise_mv {noise:.4f}", f"noise_seed {int(seed) + 1}"]
        lines += model_bench.sampler_parameters(folder / "sampler", header)
        spent["noise and sampler"], mark = model_bench.children_cpu() - mark, model_bench.children_cpu()
        parameters = folder / "model_parameters.txt"
        parameters.write_text("\n".join(lines) + "\n")
        predicted = model_codes(parameters, inputs, folder / "model")
        say("model: " + " ".join(str(result) for result in predicted))
        spent["model"] = model_bench.children_cpu() - mark
    except (BenchError, CycleError, model_bench.BenchError, MeasurementError, TrimError, OSError, ValueError) as problem:
        say(f"FAILED: {problem}")
        return 1

    say(f"simulators used {model_bench.children_cpu():.1f} s of CPU: "
        + ", ".join(f"{part} {seconds:.1f}" for part, seconds in spent.items()))
    differences = [abs(first - second) for first, second in zip(transistor, predicted)]
    print(f"trim_code = {code}")
    print(f"converter_offset_mv = {offset:.4f}")
    print(f"code_diff_lsb = {max(differences)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
