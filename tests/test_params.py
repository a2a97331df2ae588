import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import params  # noqa: E402

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
UNIT = 7e-15
UNITS = dict(zip(params.GROUPS, (512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1, 8, 10)))
FIXED_FF = dict(zip(params.GROUPS, (250, 120, 64, 35, 30, 24, 16, 9, 8.5, 8.5, 8.5, 40, 55)))
KT_27 = 1.380649e-23 * 300.15


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


# array

def test_array_known_capacitances():
    values = params.array_values(case("params_array.log"), 27)
    for group in params.GROUPS:
        assert values["weight"][group] == pytest.approx(UNITS[group] * UNIT, rel=1e-6)
        assert values["fixed"][group] == pytest.approx(FIXED_FF[group] * 1e-15, rel=1e-5)
    assert values["top_fixed"] == pytest.approx(400e-15, rel=1e-4)
    assert values["ref_plate"] == pytest.approx(2.2e-12)
    assert values["figures"]["fixed_spread_ff"] == pytest.approx(0.5, rel=1e-3)
    top = 1042 * UNIT + 400e-15
    assert values["sample_noise"] == pytest.approx(math.sqrt(KT_27 / top + KT_27 / 2.2e-12), rel=1e-6)


def test_array_refuses_a_negative_weight():
    text = case("params_array.log").replace("array_weight b3 level 0.4 farad 5.600000E-14",
                                            "array_weight b3 level 0.4 farad -5.600000E-14")
    with pytest.raises(params.ParamError, match="weight b3"):
        params.array_values(text, 27)


def test_array_refuses_a_load_below_its_weight():
    text = case("params_array.log").replace("array_load b0 level 0.4 farad 1.550000E-14",
                                            "array_load b0 level 0.4 farad 5.000000E-15")
    with pytest.raises(params.ParamError, match="fixed b0"):
        params.array_values(text, 27)


def test_array_refuses_missing_and_garbled_lines():
    with pytest.raises(params.ParamError):
        params.array_values(without(case("params_array.log"), "array_ref"), 27)
    with pytest.raises(params.ParamError):
        params.array_values(without(case("params_array.log"), "array_weight b5 level 0.4"), 27)
    with pytest.raises(params.ParamError, match="garbled"):
        params.array_values(case("params_array.log").replace("farad 7.000000E-15", "farad", 1), 27)
    with pytest.raises(params.ParamError):
        params.array_values("", 27)


# comparator

def decisions(threshold_uv, start_uv=-6300):
    return [(start_uv + 200 * k, 1 if start_uv + 200 * k > threshold_uv else 0) for k in range(64)]


def test_offset_known_answer_both_signs():
    log = case("params_offset.log")
    rows = params.points(log, "offset_decision", ("dv_uv", "cmp"))
    assert params.offset_from_decisions(rows) == pytest.approx(1.2e-3)
    assert params.offset_from_decisions(decisions(-2200)) == pytest.approx(-2.2e-3)


def test_offset_beyond_the_sweep_fails():
    with pytest.raises(params.ParamError, match="beyond"):
        params.offset_from_decisions(decisions(7000))
    with pytest.raises(params.ParamError, match="beyond"):
        params.offset_from_decisions(decisions(-7000))


def test_offset_refuses_short_mixed_and_garbled_sweeps():
    with pytest.raises(params.ParamError):
        params.offset_from_decisions(decisions(0)[:-1])
    mixed = decisions(0)
    mixed[10] = (mixed[10][0], 1)
    with pytest.raises(params.ParamError, match="mix"):
        params.offset_from_decisions(mixed)
    with pytest.raises(params.ParamError):
        params.offset_from_decisions([(dv, 0.5) for dv, _ in decisions(0)])


def test_noise_known_answer():
    values = params.noise_values(case("params_noise.log"), 27)
    assert values["noise"] == pytest.approx(125e-6, rel=1e-6)
    assert values["figures"]["rppd_noise_ratio"] == pytest.approx(1, abs=1e-4)


def test_noise_refuses_a_silent_resistor_and_missing_lines():
    silent = case("params_noise.log").replace("noise_check ohm 43300", "noise_check ohm 173200")
    with pytest.raises(params.ParamError, match="rppd"):
        params.noise_values(silent, 27)
    with pytest.raises(params.ParamError):
        params.noise_values(without(case("params_noise.log"), "noise_gain"), 27)
    with pytest.raises(params.ParamError):
        params.noise_values(case("params_noise.log").replace("volt 0.001", "volt nan"), 27)


# ramp

def test_ramp_known_answer():
    values = params.ramp_values(case("params_ramp.log"), 1.2)
    assert values["ramp_cap"] == pytest.approx(20.04e-12)
    assert len(values["ramp_current"]) == 20
    assert values["ramp_current"][0] == pytest.approx((0, 1.4e-6))
    assert values["ramp_current"][-1] == pytest.approx((1.1, 1.29e-6))
    assert values["ramp_floor"] == pytest.approx(-0.25e-3)
    assert values["reset_tau"] == pytest.approx(2e-9)
    assert values["figures"]["reset_ohm"] == pytest.approx(100)


def test_ramp_refuses_bad_sweeps():
    log = case("params_ramp.log")
    with pytest.raises(params.ParamError, match="points"):
        params.ramp_values(without(log, "ramp_point v 0.578947"), 1.2)
    with pytest.raises(params.ParamError, match="0 to"):
        params.ramp_values(log, 1.32)
    with pytest.raises(params.ParamError):
        params.ramp_values(without(log, "ramp_reset"), 1.2)
    with pytest.raises(params.ParamError):
        params.ramp_values(without(log, "ramp_cap vs"), 1.2)


# track loss

def test_array_exchange_known_answer():
    weight = dict.fromkeys(params.GROUPS, 0.0)
    fixed = dict.fromkeys(params.GROUPS, 0.0)
    # half of vtop's capacitance is bit 9's, so half of its swing returns through vtop
    weight["b9"], fixed["b9"] = 1e-12, 0.1e-12
    assert params.array_exchange(0.5, 512, weight, fixed, 1e-12, 0.8) == pytest.approx(-0.18e-12)
    assert params.array_exchange(0.5, 511, weight, fixed, 1e-12, 0.8) == pytest.approx(0.30e-12)
    # no other capacitance on vtop: the groups' charge cancels and only the fixed loads draw
    assert params.array_exchange(0.5, 511, weight, fixed, 0.0, 0.8) == pytest.approx(0.05e-12)
    weight["b9"], fixed["b9"] = 0.0, 0.0
    fixed["offset"], fixed["term"] = 8e-15, 1e-15
    assert params.array_exchange(0.3, 0, weight, fixed, 1e-12, 0.8) == pytest.approx(8e-15 * -0.5 + 1e-15 * 0.3)


def test_track_loss_known_answer():
    array = params.array_values(case("params_array.log"), 27)
    losses = params.track_loss_values(case("params_track.log"), array["weight"], array["fixed"],
                                      array["top_fixed"], 0.8)
    assert [vs for vs, _ in losses] == pytest.approx([0.05, 0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.8])
    for vs, charge in losses:
        assert charge == pytest.approx(10e-15 + 20e-15 * vs, abs=0.01e-15)


def test_track_loss_refuses_missing_levels_and_bad_codes():
    array = params.array_values(case("params_array.log"), 27)
    with pytest.raises(params.ParamError, match="expected"):
        params.track_loss_values(without(case("params_track.log"), "track_point vs 0.45"),
                                 array["weight"], array["fixed"], array["top_fixed"], 0.8)
    with pytest.raises(params.ParamError, match="10-bit"):
        params.track_loss_values(case("params_track.log").replace("code 1023", "code 1024"),
                                 array["weight"], array["fixed"], array["top_fixed"], 0.8)


def test_worst_loss_either_sign_either_order():
    assert params.worst_loss([(0.1, 2e-15), (0.5, -3e-15)]) == (0.5, -3e-15)
    assert params.worst_loss([(0.1, -3e-15), (0.5, 2e-15)]) == (0.1, -3e-15)
    assert params.worst_loss([(0.1, 3e-15), (0.5, -2e-15)]) == (0.1, 3e-15)


# vcm

def test_vcm_known_answer():
    values = params.vcm_values(case("params_vcm.log"))
    assert values["vcm_res"]["normal"] == pytest.approx(5800, rel=1e-5)
    assert values["vcm_res"]["selftest"] == pytest.approx(925, rel=1e-5)
    assert values["vcm_cap"] == pytest.approx(50.1e-12)


def test_vcm_refuses_missing_mode_and_frequency():
    with pytest.raises(params.ParamError):
        params.vcm_values(without(case("params_vcm.log"), "vcm_point 1"))
    with pytest.raises(params.ParamError):
        params.vcm_values(without(case("params_vcm.log"), "vcm_point 0 hz 1e5"))


# core

def test_core_without_ramp():
    with open(os.path.join(ROOT, params.CORE)) as handle:
        text = params.core_without_ramp(handle.read())
    assert ".subckt params_core" in text and ".ends params_core" in text
    assert not any(line.split()[:1] == ["xramp"] for line in text.splitlines())
    header = text.split(".subckt params_core", 1)[1].splitlines()[0].split()
    assert header[-2:] == ["vramp", "nbias"]
    assert "xsampler" in text and "xtrim9" in text


def test_core_without_ramp_refuses_other_netlists():
    with pytest.raises(params.ParamError):
        params.core_without_ramp(".subckt chramp_core a b\nxsampler a b sampler\n.ends chramp_core\n")
    with pytest.raises(params.ParamError):
        params.core_without_ramp("xramp a b ramp\n")


# parameter file

def full_values():
    return {"vref": 0.8, "vdd": 1.2, "corner": "tt", "seed": None,
            "weight": {group: UNITS[group] * UNIT for group in params.GROUPS},
            "fixed": {group: FIXED_FF[group] * 1e-15 for group in params.GROUPS},
            "top_fixed": 387e-15, "ref_plate": 2.23e-12, "offset": -1.25e-3, "noise": 135e-6,
            "sample_noise": 49e-6, "ramp_cap": 20.1e-12,
            "ramp_current": [(0.0, 1.418e-6), (0.55, 1.40e-6), (1.1, 1.29e-6)],
            "ramp_floor": -0.243e-3, "reset_tau": 1.6e-9,
            "track_loss": [(0.05, 14.6e-15), (0.45, -3e-15), (0.8, 33.8e-15)],
            "vcm_res": {"normal": 5785.4, "selftest": 925.2}, "vcm_cap": 50.56e-12}


def test_file_round_trip(tmp_path):
    path = str(tmp_path / "model.params")
    params.write_params(path, full_values())
    values = params.read_params(path)
    expected = full_values()
    for key, value in expected.items():
        if isinstance(value, float):
            assert values[key] == pytest.approx(value, rel=1e-8)
        elif isinstance(value, dict):
            assert values[key] == pytest.approx(value, rel=1e-8)
        elif isinstance(value, list):
            assert [x for point in values[key] for x in point] == pytest.approx(
                [x for point in value for x in point], rel=1e-8)
        else:
            assert values[key] == value
    assert values["offset"] < 0 and values["track_loss"][1][1] < 0


def test_file_reads_the_case_and_its_comments():
    values = params.parse_params(case("params_tt.params"))
    assert values["seed"] == 3
    assert values["weight"]["b9"] == pytest.approx(3.52724e-12)
    assert values["track_loss"][0] == pytest.approx((0.05, 1.4627735e-14))


def test_file_refuses_missing_duplicate_nonfinite_and_garbled():
    text = case("params_tt.params")
    bad = {
        "missing": without(text, "noise "),
        "missing group": without(text, "fixed b4 "),
        "missing mode": without(text, "vcm_res selftest"),
        "duplicate": text + "offset 1e-3\n",
        "duplicate group": text + "weight b9 3.5e-12\n",
        "nan": text.replace("ramp_floor -0.000243039", "ramp_floor nan"),
        "inf": text.replace("reset_tau 1.60862e-09", "reset_tau inf"),
        "garbled number": text.replace("top_fixed 3.8722867e-13", "top_fixed 3.87e-13x"),
        "extra word": text.replace("top_fixed 3.8722867e-13", "top_fixed 3.8722867e-13 F"),
        "unknown key": text + "top_plate 1e-12\n",
        "unknown group": text + "weight b10 1e-12\n",
        "descending": text.replace("track_loss 0.8 ", "track_loss 0.1 "),
        "negative capacitance": text.replace("ramp_cap 2.01180922e-11", "ramp_cap -2.01180922e-11"),
        "garbled seed": text.replace("seed 3", "seed three"),
    }
    assert params.parse_params(text)
    for name, garbled in bad.items():
        with pytest.raises(params.ParamError):
            params.parse_params(garbled)
            pytest.fail(name)


def test_file_missing_raises(tmp_path):
    with pytest.raises(OSError):
        params.read_params(str(tmp_path / "none.params"))


DRIVE_NETS = ("b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt", "bo", "bs")
DRIVE_GROUPS = ("b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "term", "offset", "shift")


def drive_log(target=None):
    """Swings of every net under every level; by default each level moves its own net by 0.8 V."""
    target = target or {net: net for net in DRIVE_NETS}
    return "".join("drive_swing %s net %s volt %.6f\n" % (level, net, 0.8 if target[level] == net else 0.0)
                   for level in DRIVE_NETS for net in DRIVE_NETS)


def test_driven_weights_known_answer_and_crossed_drivers():
    weight = {group: 1e-15 * (index + 1) for index, group in enumerate(DRIVE_GROUPS)}
    driven = params.driven_weights(drive_log(), weight, 0.8)
    assert driven == pytest.approx(weight)
    half = drive_log().replace("drive_swing b9 net b9 volt 0.800000", "drive_swing b9 net b9 volt 0.400000")
    assert params.driven_weights(half, weight, 0.8)["b9"] == pytest.approx(0.5e-15)
    crossed = dict((net, net) for net in DRIVE_NETS)
    crossed["b5"], crossed["b6"] = "b6", "b5"
    swapped = params.driven_weights(drive_log(crossed), weight, 0.8)
    assert swapped["b5"] == pytest.approx(weight["b6"])
    assert swapped["b6"] == pytest.approx(weight["b5"])


def test_driven_weights_refuse_missing_dead_or_garbled_swings():
    weight = {group: 1e-15 for group in DRIVE_GROUPS}
    text = drive_log()
    with pytest.raises(params.ParamError):
        params.driven_weights(without(text, "drive_swing b3 net b2"), weight, 0.8)
    with pytest.raises(params.ParamError):
        params.driven_weights(text.replace("drive_swing b3 net b3 volt 0.800000", "drive_swing b3 net b3 volt 0.000000"),
                              weight, 0.8)
    with pytest.raises(params.ParamError):
        params.driven_weights(text.replace("drive_swing b3 net b3 volt 0.800000", "drive_swing b3 net b3 volt x"),
                              weight, 0.8)
    with pytest.raises(params.ParamError):
        params.driven_weights(text + "drive_swing b3 net b3 volt 0.8\n", weight, 0.8)
