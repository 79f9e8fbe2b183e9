#!/usr/bin/env python3
# Sequencer reset test runner

import sys

from sequencer_bench import ROOT, BenchError, compile_bench, report, simulate, work_folder

SOURCES = (ROOT / "rtl" / "sar_sequencer.sv", ROOT / "benches" / "sequencer_reset.sv")


def run(sources, work):
    """Compile and run the reset test, and return the count of unknown output bits."""
    print("compiling the sequencer and the reset test")
    image = compile_bench(sources, work / "sequencer_reset.vvp")

    print("running the reset test")
    log = work / "sequencer_reset.log"
    text = simulate(image, [], log)
    return report(text, log, "unknown_outputs")


def main():
    try:
        unknown = run(SOURCES, work_folder())
    except BenchError as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
