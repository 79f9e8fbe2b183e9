"""The pipe that drives an interactive ngspice"""

import re

import pytest

from limpid.ngspice_pipe import Pipe, error_lines, run_batch

ERROR = re.compile(r"error|fatal|aborted|no such|not found|can't|cannot|singular", re.I)


class Failure(RuntimeError):
    pass


@pytest.fixture
def divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 dc 1.2\nR1 a b 1k\nR2 b 0 3k\n.end\n")
    pipe = Pipe("divider", deck, tmp_path, "v(b)", ERROR, Failure)
    yield pipe
    pipe.close()


def test_values_come_back_by_name(divider):
    output = divider.command("op\nprint v(b)\nlet half = v(b) / 2\nprint half")
    values = divider.values(output, ["half"])
    assert values["half"] == pytest.approx(0.45, rel=1e-6)


def test_a_missing_value_fails(divider):
    with pytest.raises(Failure, match="no value for missing"):
        divider.values(divider.command("op"), ["missing"])


def test_an_error_line_fails(divider):
    with pytest.raises(Failure, match="divider"):
        divider.command("alter nosuchsource dc=1")


def test_a_stopped_process_fails(divider):
    with pytest.raises(Failure, match="ngspice stopped"):
        divider.command("quit")


# batch runs


def test_a_batch_run_returns_its_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 dc 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    text = run_batch(deck, tmp_path, Failure)
    assert re.search(r"v\(b\) = 9\.0+e-01", text)
    assert (tmp_path / "divider.log").read_text() == text


def test_a_batch_run_with_an_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nV1 a 0 dc 1.2\nR1 a 0 1k\n.control\nalter nosuchsource dc=1\nop\n.endc\n.end\n")
    with pytest.raises(Failure, match="broken.sp"):
        run_batch(deck, tmp_path, Failure)


# operating-point fallbacks


def test_a_singular_matrix_inside_a_stepping_method_is_a_fallback():
    log = ["Note: Starting true gmin stepping",
           "Warning: singular matrix:  check nodes a and b",
           "Warning: True gmin stepping failed",
           "Note: Starting source stepping",
           "Note: Source stepping completed"]
    assert error_lines(log) == []


def test_a_singular_matrix_outside_stepping_fails():
    log = ["Note: Starting source stepping",
           "Note: Source stepping completed",
           "Warning: singular matrix:  check nodes a and b"]
    assert error_lines(log) == ["Warning: singular matrix:  check nodes a and b"]
