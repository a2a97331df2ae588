import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_logs():
    bench = case("logic_bench.log")
    assert logic.read_figure(bench, "failures") == 13
    assert logic.read_figure(bench, "logic_coded") == 213
    reset = case("logic_reset.log")
    assert logic.read_figure(reset, "reset_unknowns") == 2
    assert logic.read_figure(reset, "reset_checks") == 284


def test_failure_lines_are_not_the_count():
    text = "failure at 1.000 ns: x\nfailures = 0\n$finish called at 1\n"
    assert logic.read_figure(text, "failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures = 3\n",
    "failures = \n$finish called at 1\n",
    "failures = -1\n$finish called at 1\n",
    "failures = 2.5\n$finish called at 1\n",
    "failures = x\n$finish called at 1\n",
    "failures = 1\nfailures = 0\n$finish called at 1\n",
    "reset_unknowns = 0\n$finish called at 1\n",
])
def test_garbled_or_unfinished_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_figure(text, "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("missing", "logic_bench", [str(tmp_path / "absent.sv")], tmp_path)
