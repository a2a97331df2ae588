import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

VREF_UV = 800000
INPUTS_UV = [40000, 280000, 520000, 760000]


def decision_log(offset_uv=500.0, below=-30.0, above=50.0):
    """80 decisions spread over +-2 mV, the two nearest the offset at below and above it."""
    spread = [offset_uv - 2000 + 4000 * k / 77 for k in range(78)]
    spread = [dv for dv in spread if abs(dv - offset_uv) > 60] + [offset_uv + below, offset_uv + above]
    spread += [offset_uv + 1000 + k for k in range(80 - len(spread))]
    return "\n".join("convert_decision dv_uv %.6g cmp %d" % (dv, dv > offset_uv) for dv in spread)


def convert_log(codes, decisions=None):
    lines = ["convert_reference vref_uv %d" % VREF_UV]
    for vin, pair in zip(INPUTS_UV, codes):
        for code in pair:
            lines.append("convert_point vin_uv %d code %d" % (vin, code))
    lines.append(decision_log() if decisions is None else decisions)
    return "\n".join(lines)


def designed(vin):
    return (1032 * vin) // VREF_UV - 8


def shift_log(shifts, ruler=0.006):
    return "\n".join("shift_point vin %.2f d_shift %.6g d_offset %.6g" % (mv / 1000, ruler * s / 8, ruler)
                     for mv, s in zip(figures.SHIFT_INPUTS_MV, shifts))


def test_designed_transfer_in_integers():
    assert [designed(v) for v in INPUTS_UV] == [43, 353, 662, 972]
    assert figures.designed_code(0, VREF_UV) == 0
    assert figures.designed_code(VREF_UV, VREF_UV) == 1023
    assert figures.designed_code(400000, VREF_UV, shift_en=1) == 498


def test_convert_known_answer():
    codes = [(designed(v), designed(v)) for v in INPUTS_UV]
    result = figures.convert_figures(convert_log(codes), VREF_UV)
    assert result["abs_err_lsb"] == 0
    assert result["inner_err_lsb"] == pytest.approx(0.3, abs=0.05)


def test_convert_worst_in_both_orders():
    base = [designed(v) for v in INPUTS_UV]
    high_first = [(base[0], base[0]), (base[1] + 3, base[1] - 1), (base[2], base[2]), (base[3], base[3])]
    high_last = [(base[0], base[0]), (base[1] - 1, base[1] + 3), (base[2], base[2]), (base[3], base[3])]
    for codes in (high_first, high_last):
        assert figures.convert_figures(convert_log(codes), VREF_UV)["abs_err_lsb"] == 3


def test_convert_sign_and_line():
    base = [designed(v) for v in INPUTS_UV]
    low = [(base[0], base[0]), (base[1] - 2, base[1] - 2), (base[2], base[2]), (base[3], base[3])]
    result = figures.convert_figures(convert_log(low), VREF_UV)
    assert result["abs_err_lsb"] == 2
    assert result["inner_err_lsb"] == pytest.approx(1.667, abs=0.01)


def test_convert_gain_error_stays_off_the_line():
    codes = [(2 * designed(v) // 2 + v // 100000, designed(v) + v // 100000) for v in INPUTS_UV]
    result = figures.convert_figures(convert_log(codes), VREF_UV)
    assert result["abs_err_lsb"] == 7
    assert result["inner_err_lsb"] < 1


@pytest.mark.parametrize("text", [
    "",
    convert_log([(43, 43), (353, 353), (662, 662)]),
    convert_log([(43,), (353, 353), (662, 662), (972, 972)]),
    "convert_point vin_uv 40000 code x",
    "convert_point vin_uv 40000 cod 43",
    convert_log([(43, 43), (353, 353), (662, 662), (972, 2000)]),
])
def test_convert_refuses_missing_or_garbled(text):
    with pytest.raises(figures.FigureError):
        figures.convert_figures(text, VREF_UV)


GOOD_CODES = [(43, 43), (353, 353), (662, 662), (972, 972)]


@pytest.mark.parametrize("offset_uv", [1500.0, -1500.0, 0.0])
def test_comparator_offset_known_answer_and_sign(offset_uv):
    result = figures.convert_figures(convert_log(GOOD_CODES, decision_log(offset_uv)), VREF_UV)
    assert result["offset_mv"] == pytest.approx(offset_uv / 1000 + 0.01, abs=1e-6)
    assert result["offset_width_uv"] == pytest.approx(80, abs=1e-6)


def test_comparator_offset_bracket_in_both_orders():
    for below, above in ((-10.0, 70.0), (-70.0, 10.0)):
        result = figures.convert_figures(convert_log(GOOD_CODES, decision_log(0.0, below, above)), VREF_UV)
        assert result["offset_mv"] == pytest.approx((below + above) / 2000, abs=1e-6)


def test_comparator_offset_overlap_is_negative_width():
    lines = decision_log(0.0).replace("dv_uv 50 cmp 1", "dv_uv -40 cmp 1")
    assert figures.convert_figures(convert_log(GOOD_CODES, lines), VREF_UV)["offset_width_uv"] == pytest.approx(-10)


@pytest.mark.parametrize("decisions", [
    "",
    "\n".join(decision_log().splitlines()[:79]),
    decision_log() + "\nconvert_decision dv_uv 3 cmp 1",
    decision_log().replace("cmp 1", "cmp 2", 1),
    decision_log().replace("cmp 1", "cmp 0"),
    decision_log().replace("dv_uv", "dv_mv", 1),
    decision_log().replace("cmp 0", "cmp nan", 1),
])
def test_comparator_offset_refuses_missing_or_garbled(decisions):
    with pytest.raises(figures.FigureError):
        figures.convert_figures(convert_log(GOOD_CODES, decisions), VREF_UV)


def test_convert_refuses_a_failed_measure():
    with pytest.raises(figures.FigureError):
        figures.convert_figures(convert_log(GOOD_CODES) + "\nconvert_failed frame 4 valid", VREF_UV)


def model_log(codes, done=True):
    lines = ["build/model/chramp_model +verilator+quiet +mode=dc"]
    for vin, pair in zip(INPUTS_UV, codes):
        for code in pair:
            lines.append("model_point vin_uv %d code %d" % (vin, code))
    if done:
        lines.append("model_done decisions 80")
    return "\n".join(lines)


def test_convert_table():
    table = figures.convert_table(convert_log([(44, 43), (353, 353), (662, 662), (972, 971)]),
                                  model_log([(43, 42), (353, 354), (662, 662), (970, 972)]))
    rows = [line.split() for line in table.splitlines()]
    assert rows[0] == ["vin", "(uV)", "transistor", "model", "designed"]
    assert rows[1] == ["40000", "44", "43", "43", "42", "43"]
    assert rows[4] == ["760000", "972", "971", "970", "972", "972"]


@pytest.mark.parametrize("transistor, model", [
    ("convert_reference vref_uv 800000", model_log(GOOD_CODES)),
    ("convert_point vin_uv 40000 code 43", model_log(GOOD_CODES)),
    (convert_log(GOOD_CODES), ""),
    (convert_log(GOOD_CODES), model_log([])),
    (convert_log(GOOD_CODES), model_log(GOOD_CODES, done=False)),
    (convert_log(GOOD_CODES), model_log(GOOD_CODES[:3])),
    (convert_log(GOOD_CODES), model_log([(43, 43), (353,), (662, 662), (972, 972)])),
    (convert_log(GOOD_CODES), model_log(GOOD_CODES).replace("code 353", "code x", 1)),
    (convert_log(GOOD_CODES), model_log(GOOD_CODES).replace("code 972", "code 1024", 1)),
    (convert_log(GOOD_CODES), model_log(GOOD_CODES).replace("vin_uv 280000", "vin_uv 280001")),
    (convert_log(GOOD_CODES), model_log(GOOD_CODES).replace("model_point vin_uv 40000 code", "model_point vin_uv 40000", 1)),
])
def test_convert_table_refuses_missing_or_garbled(transistor, model):
    with pytest.raises(figures.FigureError):
        figures.convert_table(transistor, model)


def test_table_command(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "figures.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    (tmp_path / "run.log").write_text(convert_log(GOOD_CODES))
    run = subprocess.run([sys.executable, script, "table"], env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "model_dc.log" in run.stderr
    (tmp_path / "model_dc.log").write_text(model_log(GOOD_CODES))
    run = subprocess.run([sys.executable, script, "table"], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "760000  972 972      972 972      972" in run.stdout
    assert "abs_err_lsb = 0" in run.stdout


def test_shift_known_answer():
    result = figures.shift_figures(shift_log([10.0] * 9))
    assert result["mean_lsb"] == pytest.approx(10.0, abs=1e-3)
    assert result["spread_lsb"] == pytest.approx(0.0, abs=1e-3)
    half = figures.shift_figures(shift_log([5.0] * 9))
    assert half["mean_lsb"] == pytest.approx(5.0, abs=1e-3)


def test_shift_spread_in_both_orders():
    rising = [9.9, 10, 10, 10, 10, 10, 10, 10, 10.2]
    for shifts in (rising, rising[::-1]):
        result = figures.shift_figures(shift_log(shifts))
        assert result["spread_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_shift_sign():
    result = figures.shift_figures(shift_log([-10.0] * 9))
    assert result["mean_lsb"] == pytest.approx(-10.0, abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "\n".join(shift_log([10.0] * 9).splitlines()[:8]),
    shift_log([10.0] * 9).replace("d_offset 0.006", "d_offset nan_x", 1),
    shift_log([10.0] * 9, ruler=0.0),
])
def test_shift_refuses_missing_or_garbled(text):
    with pytest.raises(figures.FigureError):
        figures.shift_figures(text)


def test_command_fails_without_log(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "figures.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREF="0.8")
    run = subprocess.run([sys.executable, script, "shift"], env=env, capture_output=True, text=True)
    assert run.returncode == 1
    (tmp_path / "run.log").write_text(shift_log([10.0] * 9))
    run = subprocess.run([sys.executable, script, "shift"], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "mean_lsb = 10" in run.stdout


RAMP_SLOPE = 0.048
RAMP_RELEASE = {"a": 3.32, "b": 3.82, "a_vin0": 3.32}
RAMP_VIN = {"a": 0.8, "b": 0.8, "a_vin0": 0.0}
RAMP_LSB = 0.8 / 1032


def ramp_log(shift=None, curve=0.0, starts=None, tops=None, vin=None, release=None, leak_uv=None, frames=24,
             clamp_ua=6.2e-05, loss=0.0, loss_step=0.0):
    shift = shift or {}
    starts = starts or {}
    tops = tops or {}
    vin = dict(RAMP_VIN, **(vin or {}))
    release = dict(RAMP_RELEASE, **(release or {}))
    leak_uv = leak_uv or {}
    lines = ["ramp_clamp rest_v 1.127 clamp_ua %.6g" % clamp_ua]
    for name in ("a", "b", "a_vin0"):
        start = starts.get(name, 0.0001)
        lines.append("ramp_run %s vin %g release_us %g v_50ns %.6g v_150ns %.6g top %.6g"
                     % (name, vin[name], release[name], start + RAMP_SLOPE * 0.05, start + RAMP_SLOPE * 0.15,
                        tops.get(name, 0.97)))
        lost = 0.0
        tracks = 0
        for frame in range(1, frames + 1):
            t_us = frame + 0.21875 - release[name]
            if frame > release[name]:
                lost += loss + loss_step * tracks
                tracks += 1
            v = RAMP_SLOPE * t_us + curve * t_us ** 2 - lost + shift.get((name, frame), 0.0)
            v = v if t_us > 0 else 0.0001
            lines.append("ramp_point %s frame %d t_us %.6g v %.6g" % (name, frame, t_us, v))
            lines.append("ramp_track %s frame %d start_us %.6g" % (name, frame, frame - release[name]))
            if name == "a_vin0":
                lines.append("ramp_leak a_vin0 frame %d t_us %.6g leak_uv %.6g" % (frame, t_us, leak_uv.get(frame, 0.0)))
    return "\n".join(lines)


def test_ramp_straight_line():
    result = figures.ramp_figures(ramp_log(), 0.8)
    assert result["phase_diff_lsb"] < 0.005
    assert result["floor_mv"] == pytest.approx(0.1, abs=1e-3)
    assert result["top_v"] == pytest.approx(0.97, abs=1e-6)
    assert result["vin_leak_lsb"] == 0


def test_ramp_phase_known_answer():
    raised = {("a", frame): 0.0002 for frame in range(1, 25)}
    result = figures.ramp_figures(ramp_log(shift=raised), 0.8)
    assert result["phase_diff_lsb"] == pytest.approx(0.0002 / RAMP_LSB, abs=0.003)
    lowered = {("b", frame): -0.0002 for frame in range(1, 25)}
    assert figures.ramp_figures(ramp_log(shift=lowered), 0.8)["phase_diff_lsb"] == pytest.approx(0.258, abs=0.003)


def test_ramp_phase_curvature_against_chord():
    result = figures.ramp_figures(ramp_log(curve=-0.0005), 0.8)
    assert result["phase_diff_lsb"] == pytest.approx(0.25 * 0.0005 / RAMP_LSB, abs=0.003)


def test_ramp_phase_worst_in_both_orders():
    early_high = {("a", 6): 0.0005, ("b", 15): -0.0002}
    late_high = {("a", 6): -0.0002, ("b", 15): 0.0005}
    for shift in (early_high, late_high):
        assert figures.ramp_figures(ramp_log(shift=shift), 0.8)["phase_diff_lsb"] == pytest.approx(0.645, abs=0.003)


def test_ramp_phase_ignores_samples_above_full_scale():
    result = figures.ramp_figures(ramp_log(shift={("a", 23): 0.01, ("b", 23): -0.01}), 0.8)
    assert result["phase_diff_lsb"] < 0.005


def test_ramp_floor_and_top_worst_in_both_orders():
    for low, high in (("a", "b"), ("b", "a")):
        result = figures.ramp_figures(ramp_log(starts={low: 0.0001, high: 0.0003}, tops={low: 0.9, high: 0.95}), 0.8)
        assert result["floor_mv"] == pytest.approx(0.3, abs=1e-3)
        assert result["top_v"] == pytest.approx(0.9, abs=1e-6)


def test_ramp_floor_below_ground_keeps_its_sign():
    result = figures.ramp_figures(ramp_log(starts={"a": -0.0004, "b": -0.0004, "a_vin0": -0.0004}), 0.8)
    assert result["floor_mv"] == pytest.approx(-0.4, abs=1e-3)


def test_ramp_clamp_known_answer():
    result = figures.ramp_figures(ramp_log(clamp_ua=0.0011), 0.8)
    assert result["rest_v"] == pytest.approx(1.127)
    assert result["clamp_ua"] == pytest.approx(0.0011)


def test_ramp_clamp_current_into_the_ramp_counts_as_its_size():
    assert figures.ramp_figures(ramp_log(clamp_ua=-0.0011), 0.8)["clamp_ua"] == pytest.approx(0.0011)


def test_ramp_vin_leak_on_the_ramp_only():
    result = figures.ramp_figures(ramp_log(leak_uv={2: 500.0, 9: -77.5194, 12: 10.0}), 0.8)
    assert result["vin_leak_lsb"] == pytest.approx(0.1, abs=1e-4)


def test_ramp_phase_split_known_answer():
    result = figures.ramp_figures(ramp_log(loss=0.0006, curve=-0.0005), 0.8)
    assert result["phase_stair_lsb"] == pytest.approx(0.0003 / RAMP_LSB, abs=0.003)
    assert result["phase_rest_lsb"] == pytest.approx(0.25 * 0.0005 / RAMP_LSB, abs=0.003)
    assert result["phase_diff_lsb"] == pytest.approx(0.548, abs=0.003)
    gain = figures.ramp_figures(ramp_log(loss=-0.0006), 0.8)
    assert gain["phase_stair_lsb"] == pytest.approx(-0.387, abs=0.003)
    assert gain["phase_rest_lsb"] < 0.005


def test_ramp_phase_split_in_both_orders():
    for first, second in (("a", "b"), ("b", "a")):
        release = {first: 3.32, second: 3.82, "a_vin0": RAMP_RELEASE["a"] if first == "a" else 3.82}
        result = figures.ramp_figures(ramp_log(loss=0.0006, curve=-0.0005, release=release), 0.8)
        assert result["phase_stair_lsb"] == pytest.approx(0.387, abs=0.003)
        assert result["phase_rest_lsb"] == pytest.approx(0.161, abs=0.003)


def test_ramp_phase_split_loss_along_the_ramp():
    # 0.7 mV at the first track, 0.4 mV at the sixteenth; the first chord holds half the second track's
    result = figures.ramp_figures(ramp_log(loss=0.0007, loss_step=-0.00002), 0.8)
    assert result["phase_stair_lsb"] == pytest.approx(0.5 * 0.00068 / RAMP_LSB, abs=0.01)
    assert result["phase_rest_lsb"] < 0.01


def test_ramp_phase_rest_worst_in_both_orders():
    for shift in ({("a", 10): 0.0003, ("b", 15): -0.0001}, {("a", 10): -0.0001, ("b", 15): 0.0003}):
        result = figures.ramp_figures(ramp_log(loss=0.0006, shift=shift), 0.8)
        assert result["phase_rest_lsb"] == pytest.approx(0.0003 / RAMP_LSB, abs=0.05)
        assert result["phase_stair_lsb"] == pytest.approx(0.387, abs=0.06)


@pytest.mark.parametrize("text", [
    "",
    "\n".join(line for line in ramp_log().splitlines() if not line.startswith("ramp_run b")),
    "\n".join(line for line in ramp_log().splitlines() if not line.startswith("ramp_track b")),
    "\n".join(line for line in ramp_log().splitlines() if not line.startswith("ramp_track a frame 7 ")),
    ramp_log().replace("ramp_track a frame 9 start_us", "ramp_track a frame 9 start_us x", 1),
    ramp_log().replace("ramp_track b frame 9 start_us 5.18", "ramp_track b frame 9 start_us 6", 1),
    ramp_log().replace("ramp_track b frame 9 start_us 5.18", "ramp_track b frame 9 start_us nan", 1),
    ramp_log().replace("ramp_track b frame 9 start_us", "ramp_track b frame 9 start", 1),
    "\n".join(line for line in ramp_log().splitlines() if not line.startswith("ramp_point b")),
    "\n".join(line for line in ramp_log().splitlines() if not line.startswith("ramp_leak")),
    ramp_log() + "\nramp_failed run 2 frame 7",
    ramp_log().replace("v 0.0001\n", "v x\n", 1),
    ramp_log().replace("top 0.97", "top nan", 1),
    ramp_log().replace("frame 5 t_us", "frame 6 t_us", 1),
    ramp_log().replace("ramp_point a frame 3 t_us", "ramp_point a frame 3 tus", 1),
    ramp_log(frames=10),
    ramp_log(release={"b": 3.57}),
    ramp_log(release={"b": 3.32}),
    ramp_log(vin={"b": 0.4}),
    ramp_log(vin={"a_vin0": 0.8}),
    "\n".join(line for line in ramp_log().splitlines() if not line.startswith("ramp_clamp")),
    ramp_log() + "\nramp_clamp rest_v 1.1 clamp_ua 0.0001",
    ramp_log().replace("clamp_ua 6.2e-05", "clamp_ua nan"),
    ramp_log().replace("rest_v 1.127 clamp_ua", "rest_v 1.127 clamp", 1),
    ramp_log() + "\nramp_failed clamp operating point",
])
def test_ramp_refuses_missing_or_garbled(text):
    with pytest.raises(figures.FigureError):
        figures.ramp_figures(text, 0.8)


def test_ramp_command(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "figures.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VREF="0.8")
    (tmp_path / "run.log").write_text(ramp_log() + "\nramp_failed run 1 release or top\n")
    run = subprocess.run([sys.executable, script, "ramp"], env=env, capture_output=True, text=True)
    assert run.returncode == 1
    (tmp_path / "run.log").write_text(ramp_log(shift={("a", 8): 0.0002}))
    run = subprocess.run([sys.executable, script, "ramp"], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert "phase_diff_lsb = 0.258" in run.stdout
    (tmp_path / "run.log").write_text(ramp_log(loss=0.0006))
    run = subprocess.run([sys.executable, script, "ramp"], env=env, capture_output=True, text=True)
    assert "phase_stair_lsb = 0.38" in run.stdout
    assert "phase_rest_lsb = 0.00" in run.stdout
