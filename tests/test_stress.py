import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stress  # noqa: E402

CELLS = """\
.subckt sampler vdd vss vin g vs
XMs vs g vin vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCb g vs cap_cmim w=18e-6 l=18e-6 m=1
.ends
.subckt cdac vtop vb vss
XCu[1] vtop vb cap_cmim w=2e-6 l=2e-6 m=1
XCu[0] vtop vb cap_cmim w=2e-6 l=2e-6 m=1
.ends
.subckt dacdrv vdd vss vref vb drive
XMP vb drive
+ vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR vref vss vss rppd w=1e-6 l=5e-6 m=1 b=0
.ends
.subckt comparator vdd vss inp
XMin inp inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""

DECK = """\
* stress test deck
xsampler vdd 0 vin gate vs sampler
xcdac vtop vs 0 cdac
xdacdrv vdd 0 vref vs drive dacdrv
xcomparator vdd 0 vtop comparator
.end
"""


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % points, "Variables:"]
    lines += ["\t%d\t%s\t%s" % (index, name, "time" if name == "time" else "voltage")
              for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines + ["Binary:"]) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            rows = []
            for row, values in enumerate(table):
                rows.append("%d\t%.17g" % (row, values[0]))
                rows += ["\t%.17g" % value for value in values[1:]]
            handle.write(("\n".join(lines + ["Values:"] + rows) + "\n").encode())


def waves(gate=2.0, source=0.5, drain=0.3, vref=0.8, drive=1.2, vtop=0.4, points=200):
    """Each argument a level, or a list of levels that share the run equally."""
    def wave(levels):
        return np.repeat(np.atleast_1d(np.asarray(levels, dtype=float)), points // np.size(levels))
    return {"time": np.linspace(0, 1e-6, points), "v(vdd)": wave(1.2), "v(vin)": wave(source),
            "v(gate)": wave(gate), "v(vs)": wave(drain), "v(vtop)": wave(vtop),
            "v(vref)": wave(vref), "v(drive)": wave(drive)}


def figures_of(tmp_path, runs, cells=CELLS, deck=DECK):
    found = stress.devices(cells, deck)
    loaded = {}
    for run, vectors in runs.items():
        path = tmp_path / ("stress_%s.raw" % run)
        write_raw(path, vectors)
        loaded[run] = stress.read_raw(str(path))
    return stress.stress_figures(found, loaded)


def test_known_answer(tmp_path):
    figures, places = figures_of(tmp_path, {"full": waves()})
    # ms: g 2.0, s 0.5 (vin), d 0.3 (vs)
    assert figures["vgs_v"] == pytest.approx(1.5)
    assert figures["vgd_v"] == pytest.approx(1.7)
    assert figures["vds_v"] == pytest.approx(0.5)
    # cb across gate and vs, the array across vtop and vs
    assert figures["cap_v"] == pytest.approx(1.7)
    assert places["cap_v"][0] == "xsampler.xcb"
    assert figures["max_v"] == pytest.approx(1.7)
    # ms conducts, so its 2 V to the grounded bulk is not across the oxide; the pmos is off
    # with its gate at its bulk
    assert figures["gate_bulk_v"] == 0


def test_max_names_device_run_and_pair(tmp_path):
    figures, places = figures_of(tmp_path, {"full": waves(), "ramp": waves(gate=2.3)})
    assert figures["max_v"] == pytest.approx(2.0)
    assert places["max_v"] == ("xsampler.xms", "ramp", "gate-drain")


def test_gate_bulk_of_nmos_only_without_channel(tmp_path):
    # on at 2.3 V (1.8 V over its source), then off at 0.75 V (0.45 V over its source)
    figures, places = figures_of(tmp_path, {"full": waves(gate=[2.3, 0.75])})
    assert figures["gate_bulk_v"] == pytest.approx(0.75)
    assert places["gate_bulk_v"] == ("xsampler.xms", "full", "gate-bulk, no channel")


def test_gate_bulk_of_pmos_only_without_channel(tmp_path):
    # on at 0 V (0.8 V below its source), then off at 0.5 V (0.3 V below its source), bulk at 1.2 V
    figures, places = figures_of(tmp_path, {"full": waves(gate=0.6, drive=[0.0, 0.5])})
    assert figures["gate_bulk_v"] == pytest.approx(0.7)
    assert places["gate_bulk_v"][0] == "xdacdrv.xmp"


def test_gate_bulk_worst_in_both_orders(tmp_path):
    low = waves(gate=0.75)
    high = waves(gate=0.9, source=0.45, drain=0.45)
    for runs in ({"full": low, "ramp": high}, {"full": high, "ramp": low}):
        figures, places = figures_of(tmp_path, runs)
        assert figures["gate_bulk_v"] == pytest.approx(0.9)
        assert places["gate_bulk_v"][1] == [run for run, vectors in runs.items() if vectors is high][0]


def test_gate_bulk_without_bulk_wave_fails(tmp_path):
    vectors = waves()
    del vectors["v(vdd)"]
    with pytest.raises(stress.FigureError, match="vdd"):
        figures_of(tmp_path, {"full": vectors})


def test_devices_map_ports_and_inner_nets():
    found = {name: (kind, nets) for name, kind, nets in stress.devices(CELLS, DECK)}
    assert found["xsampler.xms"] == ("nmos", ["vs", "gate", "vin", "0"])
    assert found["xdacdrv.xmp"] == ("pmos", ["vs", "drive", "vref", "vdd"])
    assert found["xcdac.xcu[0]"] == ("cap", ["vtop", "vs"])
    assert "xcomparator.xmin" not in found
    assert "xdacdrv.xr" not in found


def test_worst_in_both_orders(tmp_path):
    low = waves(gate=1.4)
    high = waves(gate=2.3)
    for runs in ({"full": low, "ramp": high}, {"full": high, "ramp": low}):
        figures, places = figures_of(tmp_path, runs)
        assert figures["vgd_v"] == pytest.approx(2.0)
        assert places["vgd_v"][1] == [run for run, vectors in runs.items() if vectors is high][0]


def test_worst_device_in_both_orders(tmp_path):
    # the pmos driver sees vref - vs, the switch vin - vs; both orders of size
    for source, vref, worst in ((0.5, 1.5, "xdacdrv.xmp"), (1.5, 0.5, "xsampler.xms")):
        figures, places = figures_of(tmp_path, {"full": waves(gate=1.0, source=source, vref=vref, drive=1.0)})
        assert figures["vds_v"] == pytest.approx(1.2)
        assert places["vds_v"][0] == worst


def test_peak_in_time_counts(tmp_path):
    vectors = waves()
    vectors["v(gate)"] = vectors["v(gate)"].copy()
    vectors["v(gate)"][57] = 2.2
    figures, _ = figures_of(tmp_path, {"full": vectors})
    assert figures["vgd_v"] == pytest.approx(1.9)


def test_ascii_raw_reads_as_binary(tmp_path):
    vectors = waves()
    write_raw(tmp_path / "binary.raw", vectors)
    write_raw(tmp_path / "ascii.raw", vectors, binary=False)
    binary = stress.read_raw(str(tmp_path / "binary.raw"))
    ascii_ = stress.read_raw(str(tmp_path / "ascii.raw"))
    for name in vectors:
        assert np.allclose(binary[name], ascii_[name])


def test_missing_net_fails(tmp_path):
    vectors = waves()
    del vectors["v(vtop)"]
    with pytest.raises(stress.FigureError, match="vtop"):
        figures_of(tmp_path, {"full": vectors})


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "stress_full.raw"
    write_raw(path, waves())
    data = path.read_bytes()
    path.write_bytes(data[:-800])
    with pytest.raises(stress.FigureError, match="values"):
        stress.read_raw(str(path))


def test_garbled_ascii_fails(tmp_path):
    path = tmp_path / "stress_full.raw"
    write_raw(path, waves(), binary=False)
    head, values = path.read_text().split("Values:\n")
    path.write_text(head + "Values:\n" + values.replace("\t1.2\n", "\tone\n", 1))
    with pytest.raises(stress.FigureError):
        stress.read_raw(str(path))


def test_unknown_device_fails():
    cells = CELLS.replace("XMin inp inp vss vss sg13_lv_nmos", "XMin inp inp vss vss sg13_lv_nmos").replace(
        "XMs vs g vin vss sg13_lv_nmos", "XMs vs g vin vss sg13_hv_nmos")
    with pytest.raises(stress.FigureError, match="sg13_hv_nmos"):
        stress.devices(cells, DECK)


def test_missing_cell_fails():
    cells = CELLS.split(".subckt cdac")[0]
    with pytest.raises(stress.FigureError, match="cdac"):
        stress.devices(cells, DECK)


def test_script_fails_without_a_run(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    for run in ("full", "over"):
        write_raw(tmp_path / ("stress_%s.raw" % run), waves())
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "stress.py")
    result = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "stress_ramp.raw" in result.stderr
    assert "max_v" not in result.stdout

    write_raw(tmp_path / "stress_ramp.raw", waves(gate=2.3))
    result = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "max_v = 2" in result.stdout
