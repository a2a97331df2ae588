import os
import re
import shutil
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "decision.sp")
VSUP = 1.08


def clock_edge(cycle):
    """Half-supply crossing of the bench clock's rising edge of a cycle (1 to 7)."""
    return 10e-9 + 50e-12 + (cycle - 1) * 62.5e-9


def stand_in(delays):
    """out as a source with its decisions at given delays after the clock: cycle -> (level, ns)."""
    points = [(0.0, 0.0)]
    level = 0.0
    for cycle in sorted(delays):
        new, delay = delays[cycle]
        if new == level:
            continue
        cross = clock_edge(cycle) + delay * 1e-9
        points += [(cross - 10e-12, level * VSUP), (cross + 10e-12, new * VSUP)]
        level = new
    return "vout out 0 pwl(%s)" % " ".join("%.6g %.6g" % point for point in points)


def run_deck(tmp_path, circuit):
    """The bench's control section on a stand-in for the comparator and its load."""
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
        dropping = word.startswith(("x", "ibias"))
        if not dropping:
            kept.append(line)
    body = "\n".join(kept)
    body = body.replace(".control", ".param vdd=%g vref=0.8\n%s\n.control" % (VSUP, circuit), 1)
    deck = tmp_path / "decision.sp"
    deck.write_text(body + "\n")
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def decisions(rise=2.5, fall=2.7, memory_fall=3.3, memory_rise=3.1):
    return {1: (0, 1.0), 2: (1, rise), 3: (0, fall), 4: (1, 1.0), 5: (0, memory_fall),
            6: (0, 1.0), 7: (1, memory_rise)}


def test_known_times(tmp_path):
    code, figures = run_deck(tmp_path, stand_in(decisions()))
    assert code == 0
    assert figures["time_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["memory_ns"] == pytest.approx(3.3, abs=0.01)


@pytest.mark.parametrize("memory_fall, memory_rise", [(3.3, 1.6), (1.6, 3.3)])
def test_memory_worst_in_both_orders(tmp_path, memory_fall, memory_rise):
    code, figures = run_deck(tmp_path, stand_in(decisions(memory_fall=memory_fall, memory_rise=memory_rise)))
    assert code == 0
    assert figures["memory_ns"] == pytest.approx(3.3, abs=0.01)
    assert figures["time_ns"] == pytest.approx(2.7, abs=0.01)


def test_memory_apart_from_decision_time(tmp_path):
    code, figures = run_deck(tmp_path, stand_in(decisions(rise=1.2, fall=1.4, memory_fall=4.4, memory_rise=0.8)))
    assert code == 0
    assert figures["time_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["memory_ns"] == pytest.approx(4.4, abs=0.01)


@pytest.mark.parametrize("broken", [{5: (1, 1.0)}, {7: (0, 1.0)}, {4: (0, 1.0), 5: (0, 1.0)}])
def test_a_decision_the_wrong_way_or_missing_fails(tmp_path, broken):
    cycles = decisions()
    cycles.update(broken)
    code, figures = run_deck(tmp_path, stand_in(cycles))
    assert code != 0
    assert "memory_ns" not in figures
