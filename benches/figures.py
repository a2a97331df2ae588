#!/usr/bin/env python3
"""Figures of the convert, shift and ramp benches, read from an ngspice run log."""

import math
import os
import re
import signal
import sys
import time

import numpy

FULL_SCALE_SHARE = (5, 35, 65, 95)
SHIFT_INPUTS_MV = (80, 160, 240, 320, 400, 480, 560, 640, 720)
OFFSET_UNITS = 8
UNITS = 1032
OFFSET_CODES = 8
SHIFT_CODES = 10
RAMP_RUNS = ("a", "b", "a_vin0")
RAMP_MIN_POINTS = 8
RAMP_START_NS = (50, 150)
DECISIONS = 80
MODEL_LOG = "model_dc.log"

# first file that each stage of the convert bench writes in its folder
RUN_STAGES = (
    ("run.sp", "transistor conversion at four inputs, two conversions each (benches/convert.sp)"),
    ("params_core.spice", "model's parameter runs at the corner (benches/param_*.sp)"),
    ("model_inputs.txt", "model at the same inputs (build/model/chramp_model)"),
)


class FigureError(Exception):
    pass


def designed_code(vin_uv, vref_uv, shift_en=0):
    code = (UNITS * vin_uv) // vref_uv - OFFSET_CODES - SHIFT_CODES * shift_en
    return max(0, min(1023, code))


def _points(text, tag, fields, keyed=False):
    """Rows of numbers from lines 'tag [key] field value ...'; keyed rows come back by key."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        key, words = (words[1], words[2:]) if keyed and len(words) > 1 else (None, words[1:])
        if len(words) != 2 * len(fields) or words[0::2] != list(fields):
            raise FigureError("garbled line: %r" % line)
        try:
            numbers = [float(word) for word in words[1::2]]
        except ValueError:
            raise FigureError("garbled number in: %r" % line) from None
        if not all(math.isfinite(number) for number in numbers):
            raise FigureError("no number in: %r" % line)
        rows.setdefault(key, []).append(numbers)
    return rows if keyed else rows.get(None, [])


def _refuse_failed(text, tag):
    failed = [line.strip() for line in text.splitlines() if line.startswith(tag)]
    if failed:
        raise FigureError("measure failed: %s" % failed[0])


def _codes(text, tag):
    by_input = {}
    for vin_uv, code in _points(text, tag, ("vin_uv", "code")):
        if code != int(code) or not 0 <= code <= 1023:
            raise FigureError("code %g is not a 10-bit code" % code)
        by_input.setdefault(int(vin_uv), []).append(int(code))
    return by_input


def _codes_by_input(text):
    """The 10-bit codes of each input in uV, from the convert_point lines."""
    return _codes(text, "convert_point")


def model_codes(text):
    """The model's codes of each input in uV, from the model_point lines of its finished dc run."""
    if not any(line.startswith("model_done") for line in text.splitlines()):
        raise FigureError("the model's run did not finish")
    by_input = _codes(text, "model_point")
    if not by_input:
        raise FigureError("no model_point line in the model's log")
    return by_input


def shift_figures(text):
    rows = _points(text, "shift_point", ("vin", "d_shift", "d_offset"))
    found = sorted(round(vin * 1000) for vin, _, _ in rows)
    if found != sorted(SHIFT_INPUTS_MV):
        raise FigureError("shift points at %s mV, expected %s" % (found, list(SHIFT_INPUTS_MV)))
    shifts = []
    for vin, d_shift, d_offset in rows:
        if d_offset <= 0:
            raise FigureError("offset step of %g V at %g V: no ruler" % (d_offset, vin))
        shifts.append(OFFSET_UNITS * d_shift / d_offset)
    return {"spread_lsb": max(shifts) - min(shifts),
            "mean_lsb": sum(shifts) / len(shifts)}


def comparator_offset(rows):
    """Input-referred offset that the comparator's own decisions bracket, in uV, and the bracket's width.

    It decides high exactly when the top plate is above the reference plate by more than
    its offset, so the offset lies between the largest difference decided low and the
    smallest decided high. A negative width means that the decisions overlap.
    """
    if len(rows) != DECISIONS:
        raise FigureError("%d comparator decisions, expected %d" % (len(rows), DECISIONS))
    if any(high not in (0, 1) for _, high in rows):
        raise FigureError("a decision is neither 0 nor 1")
    low = [dv_uv for dv_uv, high in rows if not high]
    high = [dv_uv for dv_uv, high in rows if high]
    if not low or not high:
        raise FigureError("the comparator decided one way only")
    return (max(low) + min(high)) / 2, min(high) - max(low)


def convert_figures(text, vref_uv):
    _refuse_failed(text, "convert_failed")
    offset_uv, width_uv = comparator_offset(_points(text, "convert_decision", ("dv_uv", "cmp")))
    by_input = _codes_by_input(text)
    if len(by_input) != len(FULL_SCALE_SHARE) or any(len(codes) < 2 for codes in by_input.values()):
        raise FigureError("expected two conversions at each of 4 inputs, got %s" % by_input)
    inputs = sorted(by_input)
    expected = [vref_uv * share // 100 for share in FULL_SCALE_SHARE]
    if inputs != expected:
        raise FigureError("inputs %s uV, expected %s" % (inputs, expected))

    abs_err = max(abs(code - designed_code(vin, vref_uv))
                  for vin in inputs for code in by_input[vin])

    low, high = inputs[0], inputs[-1]
    code_low = sum(by_input[low]) / len(by_input[low])
    code_high = sum(by_input[high]) / len(by_input[high])
    slope = (code_high - code_low) / (high - low)
    inner_err = max(abs(code - (code_low + slope * (vin - low)))
                    for vin in inputs[1:-1] for code in by_input[vin])
    return {"abs_err_lsb": abs_err, "inner_err_lsb": inner_err,
            "offset_mv": offset_uv / 1000, "offset_width_uv": width_uv}


def ramp_figures(text, vref):
    _refuse_failed(text, "ramp_failed")
    clamp = _points(text, "ramp_clamp", ("rest_v", "clamp_ua"))
    if len(clamp) != 1:
        raise FigureError("expected one ramp_clamp line, got %d" % len(clamp))
    rest_v, clamp_ua = clamp[0]
    runs = _points(text, "ramp_run", ("vin", "release_us", "v_50ns", "v_150ns", "top"), keyed=True)
    points = _points(text, "ramp_point", ("frame", "t_us", "v"), keyed=True)
    if sorted(runs) != sorted(RAMP_RUNS) or any(len(rows) != 1 for rows in runs.values()):
        raise FigureError("expected one ramp_run line for each of %s, got %s" % (list(RAMP_RUNS), sorted(runs)))
    if sorted(points) != sorted(RAMP_RUNS):
        raise FigureError("expected points of runs %s, got %s" % (list(RAMP_RUNS), sorted(points)))
    vin = {name: rows[0][0] for name, rows in runs.items()}
    if vin["a"] != vin["b"] or vin["a"] == vin["a_vin0"]:
        raise FigureError("phases a and b need one input and a_vin0 another, got %s" % vin)
    lsb = vref / UNITS

    # ramp level at the release, on the line through its levels 50 and 150 ns later
    early, late = RAMP_START_NS
    starts = [v_early - (v_late - v_early) * early / (late - early) for _, _, v_early, v_late, _ in
              (rows[0] for rows in runs.values())]
    tops = [rows[0][4] for rows in runs.values()]

    tracks = _points(text, "ramp_track", ("frame", "start_us"), keyed=True)
    ramps = {}
    for name, rows in points.items():
        frames = [int(frame) for frame, _, _ in rows]
        if frames != list(range(1, len(frames) + 1)):
            raise FigureError("run %s: frames %s are not 1, 2, 3 ..." % (name, frames))
        ramps[name] = [(t_us, v, count) for (_, t_us, v), count in zip(rows, _tracks_since_release(name, rows, tracks))
                       if t_us > 0 and v <= vref]
        if len(ramps[name]) < RAMP_MIN_POINTS:
            raise FigureError("run %s: %d samples on the ramp, expected at least %d"
                              % (name, len(ramps[name]), RAMP_MIN_POINTS))

    merged = sorted([sample + ("a",) for sample in ramps["a"]] + [sample + ("b",) for sample in ramps["b"]])
    if any(left[3] == right[3] for left, right in zip(merged, merged[1:])):
        raise FigureError("the samples of phases a and b do not alternate")
    offsets = [(b[0] - a[0]) % 1.0 for a, b in zip(ramps["a"], ramps["b"])]
    if not all(0.45 <= offset <= 0.55 for offset in offsets):
        raise FigureError("phase b is not half a frame from phase a: %s us" % offsets)

    # each sample against the chord of the other phase's neighbours, at equal time since release
    times = []
    differences = []
    extra = []
    for left, middle, right in zip(merged, merged[1:], merged[2:]):
        share = (middle[0] - left[0]) / (right[0] - left[0])
        times.append(middle[0])
        differences.append(middle[1] - (left[1] + (right[1] - left[1]) * share))
        extra.append(middle[2] - (left[2] + (right[2] - left[2]) * share))
    loss = _track_loss(times, differences, extra)
    stairs = [-level * beyond for level, beyond in zip(loss, extra)]
    stair = max((level * abs(beyond) for level, beyond in zip(loss, extra)), key=abs)

    leak_rows = _points(text, "ramp_leak", ("frame", "t_us", "leak_uv"), keyed=True).get("a_vin0", [])
    on_ramp = {round(t_us, 4) for t_us, _, _ in ramps["a"]}
    leaks = [abs(leak_uv) * 1e-6 for _, t_us, leak_uv in leak_rows if round(t_us, 4) in on_ramp]
    if len(leaks) != len(on_ramp):
        raise FigureError("run a_vin0 differs from run a at %d of its %d samples on the ramp, expected all"
                          % (len(leaks), len(on_ramp)))

    # the clamp's device can also give the ramp current (leakage from its well), which disturbs it as much
    return {"floor_mv": 1000 * max(starts),
            "top_v": min(tops),
            "phase_diff_lsb": max(abs(difference) for difference in differences) / lsb,
            "phase_stair_lsb": stair / lsb,
            "phase_rest_lsb": max(abs(difference - part) for difference, part in zip(differences, stairs)) / lsb,
            "vin_leak_lsb": max(leaks) / lsb,
            "rest_v": rest_v,
            "clamp_ua": abs(clamp_ua)}


def _tracks_since_release(name, rows, tracks):
    """Tracks that started after the release, up to and including each sample's own."""
    starts = tracks.get(name, [])
    if [int(frame) for frame, _ in starts] != [int(frame) for frame, _, _ in rows]:
        raise FigureError("run %s: track starts of frames %s, expected one for each sample"
                          % (name, [int(frame) for frame, _ in starts]))
    counts = []
    started = 0
    for (frame, t_us, _), (_, start_us) in zip(rows, starts):
        if start_us >= t_us:
            raise FigureError("run %s frame %d: track starts at %g us, not before its sample" % (name, frame, start_us))
        started += start_us > 0
        counts.append(started)
    return counts


def _track_loss(times, differences, extra):
    """Ramp level that one track takes near each sample, fitted to the differences from the chords.

    A difference holds that loss times the tracks that its sample has beyond its chord, plus the
    chord's error on the ramp's curvature, taken as constant. The loss may change linearly along
    the ramp, as the estimator's staircase does.
    """
    times = numpy.array(times)
    extra = numpy.array(extra)
    basis = numpy.column_stack([numpy.ones(len(times)), -extra, -extra * times])
    solution, _, rank, _ = numpy.linalg.lstsq(basis, numpy.array(differences), rcond=None)
    if rank < basis.shape[1]:
        raise FigureError("phases a and b have the same tracks since release: no staircase to fit")
    return [float(solution[1] + solution[2] * time) for time in times]


def _reference_uv(text):
    reference = _points(text, "convert_reference", ("vref_uv",))
    if len(reference) != 1:
        raise FigureError("expected one convert_reference line, got %d" % len(reference))
    return round(reference[0][0])


def convert_table(text, model_text):
    """The transistor and model codes of each input beside the designed code, as a small text table."""
    vref_uv = _reference_uv(text)
    transistor = _codes_by_input(text)
    if not transistor:
        raise FigureError("no convert_point line in the transistor run's log")
    model = model_codes(model_text)
    if sorted(model) != sorted(transistor):
        raise FigureError("the model converted %s uV, the transistors %s uV" % (sorted(model), sorted(transistor)))
    lines = ["%10s  %-12s %-12s %s" % ("vin (uV)", "transistor", "model", "designed")]
    for vin_uv in sorted(transistor):
        if len(model[vin_uv]) != len(transistor[vin_uv]):
            raise FigureError("%d model codes and %d transistor codes at %d uV"
                              % (len(model[vin_uv]), len(transistor[vin_uv]), vin_uv))
        lines.append("%10d  %-12s %-12s %d" % (vin_uv, " ".join(map(str, transistor[vin_uv])),
                                               " ".join(map(str, model[vin_uv])), designed_code(vin_uv, vref_uv)))
    return "\n".join(lines)


def watch_stages(folder, poll_s=0.2):
    """Prints a line as each stage of the convert bench leaves its first file in folder, until stopped."""
    start = time.monotonic()
    waiting = list(RUN_STAGES)

    def report():
        for stage in [stage for stage in waiting if os.path.exists(os.path.join(folder, stage[0]))]:
            print("run: %s (after %.0f s)" % (stage[1], time.monotonic() - start), flush=True)
            waiting.remove(stage)

    # the model's stage takes seconds, so a stop can come before its line: look once more
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(0))
    try:
        while waiting:
            report()
            time.sleep(poll_s)
    finally:
        report()


def _read(path):
    with open(path) as handle:
        return handle.read()


def main(argv):
    if len(argv) == 3 and argv[1] == "stages":
        watch_stages(argv[2])
        return 0
    if len(argv) != 2 or argv[1] not in ("convert", "shift", "ramp", "table"):
        print("usage: figures.py convert|shift|ramp|table  (reads $SIGNOFF_DIR/run.log)\n"
              "       figures.py stages FOLDER", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = _read(os.path.join(folder, "run.log"))
        if argv[1] == "table":
            print(convert_table(text, _read(os.path.join(folder, MODEL_LOG))))
            figures = convert_figures(text, _reference_uv(text))
        elif argv[1] == "shift":
            figures = shift_figures(text)
        elif argv[1] == "ramp":
            figures = ramp_figures(text, float(os.environ["SIGNOFF_VREF"]))
        else:
            figures = convert_figures(text, round(float(os.environ["SIGNOFF_VREF"]) * 1e6))
    except (OSError, KeyError, FigureError) as error:
        print("figures: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
