import math
import os
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model  # noqa: E402

LSB = 0.8 / 1032


def transition_text(levels):
    return "\n".join("model_transition %d %.9f" % (k, levels[k]) for k in range(1, 1024)) + "\nmodel_done\n"


def ideal_levels():
    levels = numpy.full(1024, numpy.nan)
    levels[1:] = (numpy.arange(1, 1024) + 8) * LSB
    return levels


def test_bowed_transitions_give_their_bow_as_inl():
    levels = ideal_levels()
    bow = 0.7 * numpy.sin(math.pi * numpy.arange(1023) / 1022)
    levels[1:] += bow * LSB
    dnl, inl = model.linearity(model.transitions(transition_text(levels)))
    assert numpy.nanmax(inl) == pytest.approx(0.7, abs=1e-4)
    assert numpy.argmax(numpy.nan_to_num(inl, nan=-1)) == 512
    assert numpy.nanmax(numpy.abs(dnl)) < 0.01


def test_a_wide_and_a_narrow_code_give_their_dnl_with_sign():
    levels = ideal_levels()
    levels[301:] += 0.6 * LSB
    levels[302:] -= 0.6 * LSB
    dnl, inl = model.linearity(model.transitions(transition_text(levels)))
    assert dnl[300] == pytest.approx(0.6, abs=1e-4)
    assert dnl[301] == pytest.approx(-0.6, abs=1e-4)
    assert inl[301] == pytest.approx(0.6, abs=1e-4)
    assert numpy.isnan(dnl[0]) and numpy.isnan(dnl[1023]) and numpy.isnan(inl[0])


def test_missing_garbled_or_unordered_transitions_fail():
    text = transition_text(ideal_levels())
    lines = text.splitlines()
    with pytest.raises(model.ModelError):
        model.transitions("\n".join(lines[:500] + lines[501:]))
    with pytest.raises(model.ModelError):
        model.transitions(text.replace("model_transition 7 ", "model_transition 7 x"))
    with pytest.raises(model.ModelError):
        model.transitions(text + "model_transition 5 0.1\n")
    levels = ideal_levels()
    levels[600] = levels[598]
    with pytest.raises(model.ModelError):
        model.transitions(transition_text(levels))


def test_agreement_takes_the_worst_difference_in_either_order():
    transistor = {40000: [43, 43], 280000: [352, 353]}
    model_codes = {40000: [43, 44], 280000: [355, 353]}
    assert model.agreement(model_codes, transistor) == 3
    assert model.agreement(transistor, model_codes) == 3
    with pytest.raises(model.ModelError):
        model.agreement({40000: [43, 43]}, transistor)
    with pytest.raises(model.ModelError):
        model.agreement({40000: [43], 280000: [352, 353]}, transistor)


def test_dc_codes_refuse_a_garbled_or_empty_log():
    assert model.dc_codes("model_point vin_uv 40000 code 43\n") == {40000: [43]}
    with pytest.raises(Exception):
        model.dc_codes("model_point vin_uv 40000 code x\n")
    with pytest.raises(model.ModelError):
        model.dc_codes("model_done\n")
    with pytest.raises(model.ModelError):
        model.dc_codes("model_point vin_uv 40000 code 1024\n")


def quantized_sine(amplitude, cycles, count=4096):
    phase = 2 * math.pi * cycles * numpy.arange(count) / count
    return numpy.clip(numpy.floor(512 + amplitude * 512 * numpy.sin(phase) + 0.5), 0, 1023)


def test_sndr_of_an_ideal_ten_bit_quantizer():
    full = model.sndr_db(quantized_sine(0.999, 2039), 2039)
    half = model.sndr_db(quantized_sine(0.4995, 2039), 2039)
    assert full == pytest.approx(61.96, abs=0.6)
    assert full - half == pytest.approx(6.02, abs=0.8)
    assert model.sndr_db(quantized_sine(0.999, 2039), 2037) < 0
    with pytest.raises(model.ModelError):
        model.sndr_db(quantized_sine(0.999, 3, count=32), 3)


def test_histograms_need_every_code_and_a_ramp_count():
    rows = ["selftest_count %d off %d on %d" % (code, code % 3, code % 5) for code in range(1024)]
    ramps, off, on = model.histograms("selftest_ramps 11\n" + "\n".join(rows))
    assert ramps == 11 and off[4] == 1 and on[4] == 4
    with pytest.raises(model.ModelError):
        model.histograms("\n".join(rows))
    with pytest.raises(model.ModelError):
        model.histograms("selftest_ramps 11\n" + "\n".join(rows[:-1]))


def test_a_missing_model_image_fails(tmp_path):
    params = tmp_path / "none.params"
    params.write_text("vref 0.8\n")
    with pytest.raises(model.ModelError):
        model.run(str(params), "dc", str(tmp_path), root=str(tmp_path))


# the model's Verilator image against Icarus on the same sources: short runs of each mode
# with the model's noise on, outputs line for line (Verilator's closing '- ...' note aside)
SOURCES = ["rtl/sar_ctrl.sv", "model/chramp_model.sv", "model/model_bench.sv"]
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_the_verilator_image_prints_what_icarus_prints(tmp_path):
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [os.path.join(ROOT, s) for s in SOURCES],
                   check=True)
    params = tmp_path / "model.params"
    params.write_text("vref 0.8\nnoise 2e-4\nsample_noise 5e-5\noffset 1e-4\n")
    (tmp_path / "inputs.txt").write_text("0.02\n0.28\n0.52\n0.76\n")
    runs = [("dc", ["+inputs=%s" % (tmp_path / "inputs.txt"), "+seed=11"]),
            ("sine", ["+samples=200", "+sine_hz=498535.15625", "+amplitude=0.384", "+mid=0.4", "+seed=7"]),
            ("selftest", ["+ramps=11", "+p=3", "+drift=1e-4", "+seed=3", "+samples"])]
    for mode, extra in runs:
        icarus = subprocess.run(["vvp", "-n", str(image), "+mode=%s" % mode, "+params=%s" % params] + extra,
                                cwd=tmp_path, capture_output=True, text=True, check=True).stdout.splitlines()
        verilator = model.run(str(params), mode, str(tmp_path), extra, root=ROOT).splitlines()
        verilator = [line for line in verilator if not line.startswith("- ")]
        assert any(line.startswith("model_done") for line in icarus)
        assert len(icarus) > 8
        assert verilator == icarus, mode
