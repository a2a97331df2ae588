import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import params  # noqa: E402
import track_charge  # noqa: E402

FF = 1e-15
VREF = 0.8
RATIO = 1.6 * FF
UNITS = params.CHARGE_UNITS


def frames_text(loads, base=-500 * FF, repeat=0.0):
    """A param_charge log whose frames give the loads in farads."""
    charges = {"base": base, "again": base + repeat, "zero": base - VREF * loads["offset"],
               "term": base + VREF * loads["term"]}
    for bit in range(10):
        charges["b%d" % bit] = base + VREF * loads["b%d" % bit]
    lines = ["charge_vref volt %g" % VREF]
    lines += ["charge_frame %s coulomb %.9e level 0.4" % (name, value) for name, value in charges.items()]
    return "\n".join(lines) + "\n"


def proportional(departures=None):
    loads = {net: RATIO * units for net, units in UNITS.items()}
    for net, value in (departures or {}).items():
        loads[net] += value
    return loads


def test_loads_known_answer():
    loads = proportional({"b3": 0.7 * FF, "offset": -0.4 * FF})
    charges, vref = params.frame_charges(frames_text(loads))
    found = params.net_loads(charges, vref)
    assert vref == VREF
    assert found["b3"] == pytest.approx(8 * RATIO + 0.7 * FF, rel=1e-6)
    assert found["offset"] == pytest.approx(8 * RATIO - 0.4 * FF, rel=1e-6)
    assert found["b9"] == pytest.approx(512 * RATIO, rel=1e-6)


def test_pattern_known_answer_and_factor_of_two():
    loads = proportional({"b0": 0.8 * FF, "b9": -0.8 * FF})
    ratio, worst, departures = track_charge.pattern(loads)
    assert worst == pytest.approx(0.8 * FF, rel=0.01)
    assert ratio == pytest.approx(RATIO, rel=0.01)
    assert departures["b0"] > 0.7 * FF
    doubled = proportional({"b0": 1.6 * FF, "b9": -1.6 * FF})
    assert track_charge.pattern(doubled)[1] == pytest.approx(1.6 * FF, rel=0.01)


def test_pattern_worst_in_both_orders():
    one = track_charge.pattern(proportional({"b2": 0.9 * FF, "b5": -0.3 * FF}))
    other = track_charge.pattern(proportional({"b2": -0.3 * FF, "b5": 0.9 * FF}))
    assert one[1] == pytest.approx(other[1], rel=0.05)
    assert one[1] > 0.5 * FF
    assert one[2]["b2"] > 0 > other[2]["b2"]


def test_pattern_of_a_proportional_array_is_nil():
    ratio, worst, _ = track_charge.pattern(proportional())
    assert worst < 1e-20
    assert ratio == pytest.approx(RATIO)


def test_pattern_refuses_a_missing_net():
    loads = proportional()
    del loads["term"]
    with pytest.raises(track_charge.ChargeError):
        track_charge.pattern(loads)


def test_missing_frame_fails():
    text = "\n".join(line for line in frames_text(proportional()).splitlines() if " b4 " not in line)
    with pytest.raises(params.ParamError):
        params.frame_charges(text)


def test_garbled_frame_fails():
    text = frames_text(proportional()).replace("charge_frame b7 coulomb", "charge_frame b7 coulomb x")
    with pytest.raises(params.ParamError):
        params.frame_charges(text)


def test_missing_vref_fails():
    text = "\n".join(line for line in frames_text(proportional()).splitlines() if "charge_vref" not in line)
    with pytest.raises(params.ParamError):
        params.frame_charges(text)
