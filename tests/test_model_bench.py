"""Measurements of the model bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cycle  # noqa: E402
import model as bench  # noqa: E402
from limpid.cdac_netlist import BANKS, bottom_plate_nets  # noqa: E402
from limpid.measure import read_wrdata  # noqa: E402

# A network with a known matrix: a and b couple through 2 fF, a has 5 fF to
# ground, b has 3 fF, c couples 1 fF to b, and 1 nS leaks from b to ground.
NETWORK = """\
* pair drive
V_a a 0 dc 0 ac 0
V_b b 0 dc 0 ac 0
V_c c 0 dc 0 ac 0
C1 a b 2f
C2 a 0 5f
C3 b 0 3f
C4 b c 1f
R1 b 0 1g
.control
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""


# capacitance matrix from pairs


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_pair_rows_read_a_known_network(tmp_path, first, second):
    nodes = ["a", "b", "c"]
    deck = tmp_path / "pair.sp"
    deck.write_text(NETWORK.format(steps="\n".join(bench.pair_steps(first, second, nodes))))
    print(f"driving {first} in phase and {second} in quadrature")
    bench.run_ngspice(deck, tmp_path)
    path = tmp_path / f"capacitance_{first}_{second}.txt"
    rows = bench.pair_rows(read_wrdata(path), first, second, nodes, path)
    assert rows["a"]["a"] == pytest.approx(7.0, rel=1e-6)
    assert rows["b"]["b"] == pytest.approx(6.0, rel=1e-6)
    assert rows["b"]["c"] == pytest.approx(1.0, rel=1e-6)
    assert rows["a"]["c"] == pytest.approx(0.0, abs=1e-9)

    # the 1 nS on b reaches only the entry between the two driven nodes
    leak = 1e-9 / (2 * 3.141592653589793 * bench.PROBE_HZ) * 1e15
    assert rows[first][second] == pytest.approx(2.0 - (leak if second == "b" else 0.0), rel=1e-4)


def test_pair_rows_refuse_a_missing_current(tmp_path):
    table = {"frequency": [1e6], "imag(v_a#branch)": [1e-9]}
    with pytest.raises(bench.BenchError, match="real"):
        bench.pair_rows(table, "a", "b", ["a"], tmp_path / "pair.txt")


# sampled capacitance


def matrix_with(extra_p=0.0):
    """A core of 330 fF banks, 2 fF to each other bank of the side and 5 fF to x."""
    matrix = {}
    for side in "pn":
        for bank in range(BANKS):
            row = {f"t{other}{side}": 2.0 for other in range(BANKS) if other != bank}
            row[f"x{side}"] = 5.0
            row.update({net: 20.0 for net in bottom_plate_nets(side)})
            row[f"t{bank}{side}"] = 330.0 + (extra_p if side == "p" else 0.0)
            matrix[f"t{bank}{side}"] = row
        matrix[f"x{side}"] = {net: 1.0 for net in bottom_plate_nets(side)}
    return matrix


def test_sampled_capacitance_leaves_out_what_share_shorts():
    matrix = matrix_with(extra_p=1.0)
    assert bench.bank_sampled(matrix, "n", 3) == pytest.approx(330.0 - 15 * 2.0 - 5.0)
    assert bench.sampled_capacitance(matrix, "p") == pytest.approx(16 * (331.0 - 35.0))
    assert bench.sampled_capacitance(matrix, "n") == pytest.approx(16 * 295.0)


def test_core_parameters_give_the_node_its_remainder():
    matrix = matrix_with()
    plates = len(bottom_plate_nets("p"))
    lines = bench.core_parameters(matrix, {"p": 6000.0, "n": 5000.0})
    nodes = {line.split()[1]: float(line.split()[2]) for line in lines if line.startswith("node_ff")}
    assert nodes["p"] == pytest.approx(6000.0 - 16 * 295.0 - plates * 1.0)
    assert nodes["n"] == pytest.approx(5000.0 - 16 * 295.0 - plates * 1.0)


# hold droop against the held level


def leakage_table(levels, current_p, current_n, banks=BANKS):
    """A leakage sweep as wrdata gives it: the swept level first, then each top plate's current."""
    table = {"v-sweep": np.asarray(levels, dtype=float)}
    for bank in range(banks):
        table[f"v_t{bank}p#branch"] = np.array([current_p(level) for level in levels])
        table[f"v_t{bank}n#branch"] = np.array([current_n(level) for level in levels])
    return table


LEVELS = np.linspace(-0.95, 0.95, 39)


def test_hold_droop_divides_each_side_by_its_bank():
    # 1 nA/V leaks out of the p side and 3 nA/V into the n side, on banks of
    # 296 fF (p, with 1 fF more) and 295 fF (n)
    matrix = matrix_with(extra_p=1.0)
    table = leakage_table(LEVELS, lambda level: -1e-9 * level, lambda level: 3e-9 * level)
    rows = [line.split() for line in bench.hold_droop(matrix, table)]
    assert all(row[0] == "droop_before_share_v_per_s" for row in rows)
    levels, rates = (np.array([float(row[index]) for row in rows]) for index in (1, 2))
    assert levels == pytest.approx(LEVELS, abs=1e-4)
    expected = LEVELS * (1e-9 / 296e-15 + 3e-9 / 295e-15)
    assert rates == pytest.approx(expected, rel=1e-5)
    assert rates[-1] > 0 > rates[0]


def test_hold_droop_takes_the_sign_of_an_expanding_leak():
    # current into the high p plate and out of the low n plate widens the difference
    table = leakage_table(LEVELS, lambda level: 2e-9 * level, lambda level: -2e-9 * level)
    rates = [float(line.split()[2]) for line in bench.hold_droop(matrix_with(), table)]
    assert rates[-1] == pytest.approx(-0.95 * 4e-9 / 295e-15, rel=1e-5)


def test_hold_droop_refuses_a_missing_bank():
    table = leakage_table(LEVELS, lambda level: 0.0, lambda level: 0.0)
    del table["v_t7n#branch"]
    with pytest.raises(bench.BenchError, match="v_t7n"):
        bench.hold_droop(matrix_with(), table)


def test_hold_droop_refuses_a_sweep_short_of_full_scale():
    table = leakage_table(np.linspace(-0.5, 0.5, 21), lambda level: 0.0, lambda level: 0.0)
    with pytest.raises(bench.BenchError, match="span"):
        bench.hold_droop(matrix_with(), table)


# cycle decks


def test_cycle_decks_hold_the_pads_still(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = cycle.converter_text("header.spice", "netlist.spice", ".param mode=1", None)
    assert "Vclk clk_source 0 0\n" in text and "Vrst rst_source 0 {vdd}\n" in text
    assert "Xsequencer" not in text and "pulse(0 {vdd} 125n" not in text

    with_sequencer = cycle.converter_text("header.spice", "netlist.spice", ".param mode=1", "* sequencer")
    assert "pulse(0 {vdd} 125n" in with_sequencer and "Xsequencer" in with_sequencer


def test_cycle_decks_refuse_a_harness_without_its_clock(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    original = cycle.project_text

    def harness_without_clock(name):
        text = original(name)
        return "\n".join(line for line in text.splitlines() if not line.startswith("Vclk")) if "harness" in name else text

    monkeypatch.setattr(cycle, "project_text", harness_without_clock)
    with pytest.raises(cycle.CycleError, match="Vclk"):
        cycle.converter_text("header.spice", "netlist.spice", ".param mode=1", None)
