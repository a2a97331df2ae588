import math
import os
import re
import shutil
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "settling.sp")
VSUP = 1.08
PERIOD = 62.5e-9
C5 = 100e-9
EDGE = 0.1e-9
CASES = [("zero", 5), ("zero", 6), ("zero", 9), ("zero", 10), ("zero", 11),
         ("full", 9), ("full", 10)]
WEIGHTS = {9: 512, 8: 256, 7: 128, 6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1, 10: 1, 11: 8}
# uneven weights tell a dropped bit from a kept one in every case
UNEVEN = {9: 512, 8: 300, 7: 100, 6: 70, 5: 40, 4: 12, 3: 9, 2: 5, 1: 3, 0: 1, 10: 2, 11: 8}


def stand_in(weights, unit_v, tau, node="vtop"):
    """The top plate as the weighted sum of the level pins through one RC."""
    terms = " + ".join("%d*v(lvl%d)" % (w, k) for k, w in weights.items())
    return "\n".join([
        "bsum sum 0 v = 0.4 + %g*(%s)/%g" % (unit_v, terms, VSUP),
        "rtop sum %s 1k" % node,
        "ctop %s 0 %g" % (node, tau / 1e3),
    ])


def run_deck(tmp_path, circuit):
    """The bench's control section on a stand-in circuit in place of the blocks."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bench's measurements"
    kept = []
    dropping = False
    for line in open(DECK).read().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "+":
            if not dropping:
                kept.append(line)
            continue
        dropping = word.startswith(("x", "ibias", "ctrim", ".include"))
        if not dropping:
            kept.append(line)
    body = "\n".join(kept)
    body = body.replace(".control", ".param vdd=%g vref=0.8\n%s\n.control" % (VSUP, circuit), 1)
    deck = tmp_path / "settling.sp"
    deck.write_text(body + "\n")
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def code_after(path, step):
    """Levels of bits 9 to 0, termination and offset after a step, as sar_ctrl sets them."""
    if step < 5:
        level = 1 if path == "full" else 0
        return {k: level for k in WEIGHTS}
    code = 512
    for cycle in range(6, step + 1):
        decided, trial = 15 - cycle, 14 - cycle
        if path == "zero":
            code &= ~(1 << decided)
        code |= 1 << trial
    levels = {k: (code >> k) & 1 for k in range(10)}
    levels.update({10: 0, 11: 1})
    return levels


def expected_errors(weights, tau):
    """Units left unsettled 31 ns after each case's last step, every earlier step included."""
    errors = {}
    ramp = tau / EDGE * math.expm1(EDGE / tau)
    for path, last in CASES:
        steps = [5] + list(range(6, last + 1))
        residue = 0.0
        for before, step in zip([4] + steps, steps):
            t_step = C5 if step == 5 else C5 + (step - 5) * PERIOD + PERIOD / 2
            old, new = code_after(path, before), code_after(path, step)
            change = sum(weights[k] * (new[k] - old[k]) for k in weights)
            t_last = C5 if last == 5 else C5 + (last - 5) * PERIOD + PERIOD / 2
            residue += change * ramp * math.exp(-(t_last + 31e-9 - t_step) / tau)
        errors["%s_c%d_lsb" % (path, last)] = abs(residue)
    return errors


def test_known_errors_on_one_rc(tmp_path):
    tau = 8e-9
    code, figures = run_deck(tmp_path, stand_in(UNEVEN, 0.75e-3, tau))
    assert code == 0
    expected = expected_errors(UNEVEN, tau)
    assert expected["zero_c5_lsb"] == pytest.approx(520 * math.exp(-31 / 8), rel=0.01)
    assert expected["zero_c10_lsb"] == pytest.approx(28 * math.exp(-31 / 8), rel=0.01)
    assert expected["full_c10_lsb"] == pytest.approx(12 * math.exp(-31 / 8), rel=0.01)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.03), name
    assert figures["error_lsb"] == pytest.approx(figures["zero_c5_lsb"], rel=1e-4)


def test_worst_is_taken_when_it_comes_last(tmp_path):
    tau = 8e-9
    weights = dict(WEIGHTS)
    weights[4] = 4096
    code, figures = run_deck(tmp_path, stand_in(weights, 0.75e-3, tau))
    assert code == 0
    expected = expected_errors(weights, tau)
    assert max(expected, key=expected.get) == "full_c10_lsb"
    assert figures["full_c10_lsb"] == pytest.approx(expected["full_c10_lsb"], rel=0.03)
    assert figures["error_lsb"] == pytest.approx(figures["full_c10_lsb"], rel=1e-4)
    assert figures["error_lsb"] > 1.5 * figures["zero_c5_lsb"]


def test_a_top_plate_that_has_not_settled_fails(tmp_path):
    code, figures = run_deck(tmp_path, stand_in(WEIGHTS, 0.75e-3, 40e-9))
    assert code != 0
    assert "error_lsb" not in figures


def test_a_missing_top_plate_fails(tmp_path):
    code, figures = run_deck(tmp_path, stand_in(WEIGHTS, 0.75e-3, 8e-9, node="vplate"))
    assert code != 0
    assert "error_lsb" not in figures


def test_a_top_plate_step_out_of_range_fails(tmp_path):
    code, figures = run_deck(tmp_path, stand_in(WEIGHTS, 0.2e-3, 8e-9))
    assert code != 0
    assert "error_lsb" not in figures
