import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import weights  # noqa: E402

HERE = os.path.dirname(__file__)
IDEAL = {"vb9": 512, "vb8": 256, "vb7": 128, "vb6": 64, "vb5": 32, "vb4": 16, "vb3": 8, "vb2": 4,
         "vb1": 2, "vb0": 1, "vbt": 1, "vbo": 8, "vbs": 10}


def units(**changed):
    return {group: float(value) for group, value in dict(IDEAL, **changed).items()}


def step_log(weights_in_units, volts=0.8 / 1080, fall_scale=1.0):
    return "\n".join("group_step %s rise %.9g fall %.9g" % (group, value * volts, value * volts * fall_scale)
                     for group, value in weights_in_units.items())


def worst(values):
    code = max(range(len(values)), key=lambda n: abs(values[n]))
    return code + 1, values[code]


def test_ideal_array_has_the_designed_transfer():
    starts = weights.transitions(units())
    assert starts[0] * 1032 == pytest.approx(9)
    assert starts[-1] * 1032 == pytest.approx(1031)
    dnl, inl = weights.linearity(units())
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


def test_offset_and_termination_act_as_designed():
    without_offset = weights.transitions(units(vbo=0))
    assert without_offset[0] * 1024 == pytest.approx(1)
    heavy_termination = weights.transitions(units(vbt=9))
    assert heavy_termination[0] * 1040 == pytest.approx(9)
    assert weights.linearity(units(vbt=9, vbo=0))[0] == pytest.approx(weights.linearity(units())[0], abs=1e-9)


def test_msb_out_of_order_both_ways():
    code, dnl = worst(weights.linearity(units(vb9=512.5))[0])
    assert (code, dnl) == (511, pytest.approx(0.4993, abs=1e-3))
    code, dnl = worst(weights.linearity(units(vb9=511.5))[0])
    assert (code, dnl) == (511, pytest.approx(-0.4998, abs=1e-3))
    code, inl = worst(weights.linearity(units(vb9=512.5))[1])
    assert (code, inl) == (512, pytest.approx(0.2499, abs=1e-3))


def test_light_msb_leaves_a_code_out():
    dnl, _ = weights.linearity(units(vb9=510.5))
    assert dnl[510] == pytest.approx(-1)
    assert dnl[509] == pytest.approx(-0.5, abs=1e-3)


def test_middle_bit_known_answer():
    result = weights.figures(step_log(units(vb3=8.3)))
    assert result["dnl_lsb"] == pytest.approx(0.300, abs=2e-3)
    assert result["inl_lsb"] == pytest.approx(0.298, abs=2e-3)


def test_only_ratios_count():
    double = weights.figures(step_log(units(vb3=8.3), volts=2 * 0.8 / 1080))
    assert double == pytest.approx(weights.figures(step_log(units(vb3=8.3))), abs=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "\n".join(step_log(units()).splitlines()[:-1]),
    step_log(units()) + "\ngroup_step vb9 rise 0.38 fall 0.38",
    step_log(units()).replace("rise 0.37", "rise x0.37", 1),
    step_log(units()).replace("fall", "drop", 1),
    step_log(units(vb5=0)),
    step_log(units(vb5=-32)),
    step_log(units(), fall_scale=1.02),
    step_log(units()).replace("group_step vbs", "group_step vbx", 1),
])
def test_missing_or_garbled_steps_fail(text):
    with pytest.raises(weights.WeightError):
        weights.figures(text)


def test_command_reads_the_run_log(tmp_path):
    script = os.path.join(HERE, "..", "benches", "weights.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert run.returncode == 1
    with open(os.path.join(HERE, "cases", "weights_msb_heavy.log")) as handle:
        (tmp_path / "run.log").write_text(handle.read())
    run = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "dnl_lsb = 0.499" in run.stdout and "inl_lsb = 0.24" in run.stdout
