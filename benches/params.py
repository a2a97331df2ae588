#!/usr/bin/env python3
"""Parameters of the real-number model from small block runs at one corner, and the file that carries them."""

import itertools
import math
import os
import re
import subprocess
import sys
import threading

import decks
import figures

BENCHES = os.path.dirname(os.path.abspath(__file__))
CORE = os.path.join("spice", "chramp_core.spice")
GROUPS = ("b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "term", "offset", "shift")
SAMPLED = GROUPS[:-1]
NETS = dict(zip(GROUPS, ("b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt", "bo", "bs")))
MODES = ("normal", "selftest")
BOLTZMANN = 1.380649e-23

# two ngspice runs at most side by side, one thread each
SIMULATORS = threading.Semaphore(2)


class ParamError(Exception):
    pass


class Corner:
    """Where and how one corner's runs are made: the command bench's environment."""

    def __init__(self, workdir, header, netlist, root, name, vdd, vref, temp, seed):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist
        self.root = root
        self.name = name
        self.vdd = vdd
        self.vref = vref
        self.temp = temp
        self.seed = seed
        self.cpu = {}
        self._lock = threading.Lock()

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            seed = environ.get("SIGNOFF_SEED", "")
            return cls(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                       os.getcwd(), environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                       float(environ["SIGNOFF_VREF"]), float(environ["SIGNOFF_TEMP"]),
                       int(seed) if seed else None)
        except KeyError as error:
            raise ParamError("no %s in the environment" % error) from None
        except ValueError as error:
            raise ParamError("bad corner setting: %s" % error) from None

    def charge_cpu(self, group, seconds):
        with self._lock:
            self.cpu[group] = self.cpu.get(group, 0.0) + seconds


def core_without_ramp(text):
    """The analog core with its ramp generator left out, and the ramp and bias nets brought out as ports.

    Every deck here starts with this core, so that a mismatch sample draws the same values for its
    devices in each of them.
    """
    lines = text.splitlines()
    start = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt chramp_core")]
    if len(start) != 1:
        raise ParamError("expected one .subckt chramp_core in the core netlist")
    end = start[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = " ".join([lines[start[0]]] + [line[1:] for line in lines[start[0] + 1:end]]).split()
    ramps = [n for n, line in enumerate(lines) if line.split()[:1] == ["xramp"]]
    if len(ramps) != 1 or lines[ramps[0]].split()[-1] != "ramp":
        raise ParamError("expected one xramp instance of ramp in the core netlist")
    body = [line for n, line in enumerate(lines[end:], end) if n != ramps[0]]
    ports = header[2:] + ["vramp", "nbias"]
    if ports.count("vramp") != 1 or ports.count("nbias") != 1:
        raise ParamError("the core already has a vramp or nbias port")
    joined = ".subckt params_core " + " ".join(ports)
    body = [line.replace(".ends chramp_core", ".ends params_core") for line in body]
    if ".ends params_core" not in body:
        raise ParamError("no .ends chramp_core in the core netlist")
    return "\n".join(lines[:start[0]] + [joined] + body) + "\n"


def write_core(corner):
    with open(os.path.join(corner.root, CORE)) as handle:
        text = core_without_ramp(handle.read())
    path = os.path.join(corner.workdir, "params_core.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(corner, group, deck, name, replace=()):
    """Runs one deck through the corner's header, netlist and core; returns its log."""
    core = os.path.join(corner.workdir, "params_core.spice")
    try:
        text = decks.splice(os.path.join(BENCHES, deck), corner.header, corner.netlist, corner.root,
                            includes=[core], replace=replace)
    except decks.DeckError as error:
        raise ParamError(str(error)) from None
    path = os.path.join(corner.workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(corner.workdir, name + ".log")
    messages = os.path.join(corner.workdir, name + ".err")
    # notes on stderr would otherwise break the lines of the log apart
    with SIMULATORS, open(log, "w") as handle, open(messages, "w") as other:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=corner.workdir, stdout=handle, stderr=other)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    corner.charge_cpu(group, usage.ru_utime + usage.ru_stime)
    with open(log) as handle:
        text = handle.read()
    with open(messages) as handle:
        errors = handle.read()
    if process.returncode != 0:
        raise ParamError("ngspice exited %d on %s" % (process.returncode, path))
    failed = [line.strip() for line in (text + "\n" + errors).splitlines()
              if line.startswith("params failed") or line.startswith("Error")]
    if failed:
        raise ParamError("%s: %s" % (name, failed[0]))
    return text


def points(text, tag, fields, keyed=False):
    try:
        return figures._points(text, tag, fields, keyed)
    except figures.FigureError as error:
        raise ParamError(str(error)) from None


def _by_level(rows, level, what):
    found = [row for row in rows if abs(row[0] - level) < 1e-9]
    if len(found) != 1:
        raise ParamError("%s at %g V: %d lines, expected one" % (what, level, len(found)))
    return found[0][1]


def _positive(name, value):
    if not value > 0:
        raise ParamError("%s is %g, not a positive capacitance" % (name, value))
    return value


# array

ARRAY_LEVELS = (0.1, 0.4, 0.7)
ARRAY_LEVEL = 0.4


def array_values(text, temp):
    """Group weights (to vtop) and loads to fixed nodes in farads, from the ac probes of param_array.

    A sampled net's fixed capacitance is its load with every sampled net and vs excited together,
    as at a track, less its weight, so capacitance between two sampled nets counts in neither.
    """
    weights = points(text, "array_weight", ("level", "farad"), keyed=True)
    loads = points(text, "array_load", ("level", "farad"), keyed=True)
    tops = points(text, "array_top", ("level", "total"))
    refs = points(text, "array_ref", ("level", "total"))
    couplings = points(text, "array_top_to_ref", ("level", "farad"))
    nets = set(NETS.values())
    if set(weights) != nets or set(loads) != nets | {"vs"}:
        raise ParamError("array: weights of %s and loads of %s" % (sorted(weights), sorted(loads)))

    fixed_by_level = {}
    for level in ARRAY_LEVELS:
        fixed_by_level[level] = {group: _by_level(loads[NETS[group]], level, "load of " + group)
                                 - _by_level(weights[NETS[group]], level, "weight of " + group)
                                 for group in GROUPS}
    weight = {group: _positive("weight " + group, _by_level(weights[NETS[group]], ARRAY_LEVEL, group))
              for group in GROUPS}
    fixed = {group: _positive("fixed " + group, value) for group, value in fixed_by_level[ARRAY_LEVEL].items()}
    top_total = _by_level(tops, ARRAY_LEVEL, "top plate")
    ref_plate = _positive("ref_plate", _by_level(refs, ARRAY_LEVEL, "reference plate"))
    top_fixed = _positive("top_fixed", top_total - sum(weight.values()))

    # kT/C of both plates as they open, each with every other net held
    kelvin = temp + 273.15
    sample_noise = math.sqrt(BOLTZMANN * kelvin * (1 / top_total + 1 / ref_plate))
    spread = max(abs(fixed_by_level[ARRAY_LEVELS[0]][group] - fixed_by_level[ARRAY_LEVELS[-1]][group])
                 for group in SAMPLED)
    return {"weight": weight, "fixed": fixed, "top_fixed": top_fixed, "ref_plate": ref_plate,
            "sample_noise": sample_noise,
            "figures": {"sampled_ff": 1e15 * sum(weight[group] for group in SAMPLED),
                        "top_fixed_ff": 1e15 * top_fixed,
                        "top_to_ref_ff": 1e15 * _by_level(couplings, ARRAY_LEVEL, "top to reference"),
                        "fixed_sampled_ff": 1e15 * sum(fixed[group] for group in SAMPLED),
                        "fixed_spread_ff": 1e15 * spread,
                        "vs_load_ff": 1e15 * _by_level(loads["vs"], ARRAY_LEVEL, "load of vs"),
                        "sample_noise_uv": 1e6 * sample_noise}}


def driven_weights(text, weight, vref):
    """The weight that each level bit moves: every net's capacitance to vtop times its swing.

    A driver that misses its level, or drives another group's net, shows here and not in
    the ac probes, which hold every net themselves.
    """
    nets = list(NETS.values())
    swings = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "drive_swing":
            continue
        if len(words) != 6 or words[2] != "net" or words[4] != "volt" or words[1] not in nets \
                or words[3] not in nets:
            raise ParamError("drive: garbled line: %r" % line)
        key = (words[1], words[3])
        if key in swings:
            raise ParamError("drive: swing of %s under level %s given twice" % (key[1], key[0]))
        swings[key] = _finite(words[5], line)
    if len(swings) != len(nets) ** 2:
        raise ParamError("drive: %d swings, expected %d" % (len(swings), len(nets) ** 2))
    driven = {}
    for group in GROUPS:
        level = NETS[group]
        charge = sum(weight[other] * swings[(level, NETS[other])] for other in GROUPS)
        driven[group] = _positive("driven weight " + group, charge / vref)
    return driven


def array(corner):
    values = array_values(simulate(corner, "array", "param_array.sp", "param_array"), corner.temp)
    driven = driven_weights(simulate(corner, "array", "param_drive.sp", "param_drive"), values["weight"],
                            corner.vref)
    values["figures"]["driven_over_probed_b9"] = driven["b9"] / values["weight"]["b9"]
    values["weight"] = driven
    return values


# comparator

OFFSET_DECISIONS = 64
OFFSET_BAND_UV = 1000


def offset_from_decisions(rows):
    """Threshold vtop - vrp in volts from decisions (dv_uv, cmp) of a sweep from low to high."""
    if len(rows) != OFFSET_DECISIONS:
        raise ParamError("%d comparator decisions, expected %d" % (len(rows), OFFSET_DECISIONS))
    if any(high not in (0, 1) for _, high in rows):
        raise ParamError("a decision is neither 0 nor 1")
    if rows[0][1] != 0 or rows[-1][1] != 1:
        raise ParamError("the sweep does not run from a low decision to a high one, so the offset lies beyond it")
    low = [dv_uv for dv_uv, high in rows if not high]
    high = [dv_uv for dv_uv, high in rows if high]
    if max(low) - min(high) > OFFSET_BAND_UV:
        raise ParamError("decisions mix over %.0f uV" % (max(low) - min(high)))
    return 1e-6 * (max(low) + min(high)) / 2


def noise_values(text, temp):
    """Input-referred comparator noise: preamp output noise over its low-frequency gain (an estimate)."""
    gain = points(text, "noise_gain", ("at_hz", "gain"))
    output = points(text, "noise_output", ("from_hz", "to_hz", "volt"))
    check = points(text, "noise_check", ("ohm",))
    density = points(text, "noise_check_density", ("at_hz", "volt"))
    if len(gain) != 1 or len(output) != 1 or len(check) != 1 or len(density) != 1:
        raise ParamError("noise: expected one line each of gain, output and resistor check")
    gain, output = gain[0][1], output[0][2]
    if not gain > 1 or not output > 0:
        raise ParamError("noise: preamp gain %g and output noise %g V" % (gain, output))
    # the divider's two equal resistors give kT times their sum
    expected = math.sqrt(BOLTZMANN * (temp + 273.15) * check[0][0])
    ratio = density[0][1] / expected
    if not 0.9 < ratio < 1.1:
        raise ParamError("rppd noise is %.3g of its thermal noise: the resistor model makes no proper noise" % ratio)
    return {"noise": output / gain,
            "figures": {"noise_uv": 1e6 * output / gain, "preamp_gain": gain, "rppd_noise_ratio": ratio}}


def comparator(corner):
    offset_log = simulate(corner, "comparator", "param_offset.sp", "param_offset")
    offset = offset_from_decisions(points(offset_log, "offset_decision", ("dv_uv", "cmp")))
    plates = points(offset_log, "offset_plates", ("dv_uv",))
    if len(plates) != 1:
        raise ParamError("offset: expected one offset_plates line")
    noise = noise_values(simulate(corner, "comparator", "param_noise.sp", "param_noise"), corner.temp)
    noise["offset"] = offset
    noise["figures"].update(offset_mv=1e3 * offset, plates_mv=1e-3 * plates[0][0])
    return noise


def noise(corner):
    """The comparator's noise alone, for benches that take no offset from the parameter runs."""
    return noise_values(simulate(corner, "noise", "param_noise.sp", "param_noise"), corner.temp)


# ramp

RAMP_POINTS = 20


def ramp_values(text, vdd):
    """Mirror current against level, ramp capacitance with vs, rest level at release and reset time constant.

    vs keeps the last sample through the hold and joins the ramp at every track, so its capacitance
    moves with the samples as the ramp capacitor's does and is counted in ramp_cap.
    """
    rows = points(text, "ramp_point", ("v", "amp"))
    if len(rows) != RAMP_POINTS:
        raise ParamError("ramp: %d points of I(V), expected %d" % (len(rows), RAMP_POINTS))
    levels = [level for level, _ in rows]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ParamError("ramp: levels do not ascend")
    if abs(levels[0]) > 1e-3 or abs(levels[-1] - (vdd - 0.1)) > 5e-3:
        raise ParamError("ramp: levels run from %g to %g V, expected 0 to %g V" % (levels[0], levels[-1], vdd - 0.1))
    caps = points(text, "ramp_cap", ("farad",), keyed=True)
    if sorted(caps) != ["ramp", "vs"] or any(len(value) != 1 for value in caps.values()):
        raise ParamError("ramp: expected one capacitance of the ramp node and one of vs")
    node = _positive("ramp node", caps["ramp"][0][0])
    vs = _positive("vs", caps["vs"][0][0])
    reset = points(text, "ramp_reset", ("start", "settled", "tau", "floor"))
    if len(reset) != 1:
        raise ParamError("ramp: expected one ramp_reset line")
    _, settled, tau, floor = reset[0]
    if not tau > 0:
        raise ParamError("ramp: reset time constant %g s" % tau)
    return {"ramp_cap": node + vs, "ramp_current": [tuple(row) for row in rows], "ramp_floor": floor,
            "reset_tau": tau,
            "figures": {"ramp_node_pf": 1e12 * node, "vs_cap_ff": 1e15 * vs, "ramp_floor_mv": 1e3 * floor,
                        "reset_tau_ns": 1e9 * tau, "reset_level_mv": 1e3 * settled,
                        "reset_ohm": tau / node,
                        "ramp_ua_low": 1e6 * rows[0][1], "ramp_ua_top": 1e6 * rows[-1][1]}}


def ramp(corner):
    return ramp_values(simulate(corner, "ramp", "param_ramp.sp", "param_ramp"), corner.vdd)


# track charge against single-bit restored codes

CHARGE_FRAMES = ("base",) + tuple("b%d" % bit for bit in range(10)) + ("term", "zero", "again")
CHARGE_UNITS = dict([("b%d" % bit, 1 << bit) for bit in range(10)] + [("term", 1), ("offset", 8)])


def frame_charges(text):
    """Charge that the ramp gains in each frame of param_charge, in coulombs, and VREF."""
    charges = {}
    vrefs = points(text, "charge_vref", ("volt",))
    if len(vrefs) != 1 or not vrefs[0][0] > 0:
        raise ParamError("charge: expected one positive charge_vref line")
    for name, rows in points(text, "charge_frame", ("coulomb", "level"), keyed=True).items():
        if name not in CHARGE_FRAMES or len(rows) != 1:
            raise ParamError("charge: frame %s given %d times or unknown" % (name, len(rows)))
        charges[name] = rows[0][0]
    missing = [name for name in CHARGE_FRAMES if name not in charges]
    if missing:
        raise ParamError("charge: no frames %s" % ", ".join(missing))
    return charges, vrefs[0][0]


def net_loads(charges, vref):
    """Each net's share of the charge a track gives the ramp, per volt of its restored level, in farads."""
    loads = {"b%d" % bit: (charges["b%d" % bit] - charges["base"]) / vref for bit in range(10)}
    loads["term"] = (charges["term"] - charges["base"]) / vref
    loads["offset"] = (charges["base"] - charges["zero"]) / vref
    return loads


def top_share(weight, top_fixed):
    """Part of a net's weight that reaches the ramp: the top plate floats in the hold, so its own
    capacitance to fixed nodes and the shift units, at ground at every track, take it."""
    return (top_fixed + weight["shift"]) / (top_fixed + sum(weight.values()))


def model_loads(array_result):
    """The model's own figure of each net's load, from the array's ac probes."""
    share = top_share(array_result["weight"], array_result["top_fixed"])
    return {group: array_result["fixed"][group] + share * array_result["weight"][group] for group in CHARGE_UNITS}


def pattern(loads, units=None):
    """The ratio r to the unit count that keeps the largest |load - r * units| least, that departure,
    and each net's departure.

    The departure is convex and piecewise linear in r, so its least lies where two nets' departures
    meet with opposite signs, or where one is zero.
    """
    units = CHARGE_UNITS if units is None else units
    if sorted(loads) != sorted(units):
        raise ParamError("loads of %s, expected %s" % (sorted(loads), sorted(units)))
    nets = sorted(loads)
    candidates = [loads[net] / units[net] for net in nets]
    for one, other in itertools.combinations(nets, 2):
        candidates.append((loads[one] + loads[other]) / (units[one] + units[other]))
        if units[one] != units[other]:
            candidates.append((loads[one] - loads[other]) / (units[one] - units[other]))

    def worst(ratio):
        return max(abs(loads[net] - ratio * units[net]) for net in nets)

    ratio = min(candidates, key=worst)
    return ratio, worst(ratio), {net: loads[net] - ratio * units[net] for net in nets}


# track loss

TRACK_LEVELS_MV = (50, 150, 250, 350, 450, 550, 650, 800)
TRACK_LINE = "set levels = ( 50 150 250 350 450 550 650 800 )"


def restored_levels(code, vref):
    """Bottom-plate level of each sampled group in the restored array: code bits, termination low, offset high."""
    levels = {"b%d" % bit: vref * (code >> bit & 1) for bit in range(10)}
    levels.update(term=0.0, offset=vref)
    return levels


def array_exchange(vs, code, weight, fixed, top_fixed, vref):
    """Charge in coulombs that the sampled nets take from vs at a track after a sample at the same vs.

    The top plate sampled vcm with the sampled nets at vs and floated since, so the restored code
    leaves it away from vcm by the code's residue. The track returns it to vcm as the nets reach
    vs, and the groups' own charge is only the part of that residue that vtop's other
    capacitance holds. The fixed loads swing from the restored levels to vs in full.
    """
    levels = restored_levels(code, vref)
    swing = {group: vs - levels[group] for group in SAMPLED}
    total = sum(weight.values()) + top_fixed
    top_step = sum(weight[group] * swing[group] for group in SAMPLED) / total
    return sum(weight[group] * (swing[group] - top_step) + fixed[group] * swing[group] for group in SAMPLED)


def track_loss_values(text, weight, fixed, top_fixed, vref, levels_mv=TRACK_LEVELS_MV):
    """Charge per track taken from the ramp against vs, less the array's own exchange.

    The charge measured over one frame at a steady vs holds the array's exchange from the
    restored code to vs (array_exchange, which the model's charge equations give from the
    weights, fixed loads and top_fixed), and the sampler's own loss: the boosted gates' charge
    drawn through the bootstrap plates and their channels, and the refill of vs after the
    falling gates pulled charge from it. Only the sampler's loss is returned. The step of vs from
    one sample to the next charges vs's own capacitance, which ramp_cap carries.
    """
    rows = points(text, "track_point", ("vs", "code", "charge_fc"))
    found = sorted(round(1000 * vs) for vs, _, _ in rows)
    if found != sorted(levels_mv):
        raise ParamError("track: points at %s mV, expected %s" % (found, list(levels_mv)))
    losses = []
    for vs, code, charge_fc in sorted(rows):
        if code != int(code) or not 0 <= code <= 1023:
            raise ParamError("track: code %g is not a 10-bit code" % code)
        exchange = array_exchange(vs, int(code), weight, fixed, top_fixed, vref)
        losses.append((vs, 1e-15 * charge_fc - exchange))
    return losses


def worst_loss(losses):
    """The point of largest |charge|, either sign."""
    return max(losses, key=lambda point: abs(point[1]))


def track(corner, array_result=None):
    if array_result is None:
        array_result = array(corner)
    half = len(TRACK_LEVELS_MV) // 2
    parts = (TRACK_LEVELS_MV[:half], TRACK_LEVELS_MV[half:])
    logs = [None, None]

    def run(index):
        line = "set levels = ( %s )" % " ".join(str(level) for level in parts[index])
        logs[index] = simulate(corner, "track", "param_track.sp", "param_track_%d" % index,
                               replace=[(TRACK_LINE, line)])

    _side_by_side([lambda: run(0), lambda: run(1)])
    losses = track_loss_values(logs[0] + logs[1], array_result["weight"], array_result["fixed"],
                               array_result["top_fixed"], corner.vref)
    worst = worst_loss(losses)
    return {"track_loss": losses,
            "figures": {"track_loss_worst_fc": 1e15 * worst[1], "track_loss_worst_v": worst[0]}}


# vcm

VCM_HZ = (1e4, 1e5, 1e6)


def vcm_values(text):
    """Thevenin resistance of vcm in each mode and its capacitance, from its admittance at 100 kHz."""
    rows = points(text, "vcm_point", ("hz", "siemens", "farad"), keyed=True)
    if sorted(rows) != ["0", "1"]:
        raise ParamError("vcm: modes %s, expected 0 and 1" % sorted(rows))
    result = {"vcm_res": {}, "figures": {}}
    caps = {}
    for key, mode in (("0", "normal"), ("1", "selftest")):
        by_hz = {hz: (siemens, farad) for hz, siemens, farad in rows[key]}
        if sorted(by_hz) != list(VCM_HZ) or len(rows[key]) != len(VCM_HZ):
            raise ParamError("vcm %s: frequencies %s, expected %s" % (mode, sorted(by_hz), list(VCM_HZ)))
        siemens, farad = by_hz[1e5]
        if not siemens > 0:
            raise ParamError("vcm %s: conductance %g S" % (mode, siemens))
        caps[mode] = _positive("vcm_cap " + mode, farad)
        result["vcm_res"][mode] = 1 / siemens
        spread = max(max(abs(s / siemens - 1), abs(f / farad - 1)) for s, f in by_hz.values())
        result["figures"].update({"vcm_%s_ohm" % mode: 1 / siemens, "vcm_%s_pf" % mode: 1e12 * farad,
                                  "vcm_%s_spread" % mode: spread})
    # the self-test legs add only switch junctions: the self-test value is written
    result["vcm_cap"] = caps["selftest"]
    levels = points(text, "vcm_level", ("volt",), keyed=True)
    for key, mode in (("0", "normal"), ("1", "selftest")):
        if len(levels.get(key, [])) != 1:
            raise ParamError("vcm %s: no level" % mode)
        result["figures"]["vcm_%s_v" % mode] = levels[key][0][0]
    return result


def vcm(corner):
    return vcm_values(simulate(corner, "vcm", "param_vcm.sp", "param_vcm"))


def _side_by_side(jobs):
    """Runs callables in threads; the semaphore in simulate keeps two ngspice runs at most."""
    errors = []

    def guard(job):
        try:
            job()
        except Exception as error:  # handed to the caller below
            errors.append(error)

    threads = [threading.Thread(target=guard, args=(job,)) for job in jobs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]


# parameter file

SCALARS = ("vref", "vdd", "top_fixed", "ref_plate", "offset", "noise", "sample_noise", "ramp_cap",
           "ramp_floor", "reset_tau", "vcm_cap", "shift_drift")
POSITIVE = ("vref", "vdd", "top_fixed", "ref_plate", "noise", "sample_noise", "ramp_cap", "reset_tau", "vcm_cap")
BY_GROUP = ("weight", "fixed")
CURVES = ("ramp_current", "track_loss")
KEYS = ("vref", "vdd", "corner", "seed") + BY_GROUP + ("top_fixed", "ref_plate", "offset", "noise",
                                                     "sample_noise", "ramp_cap", "ramp_current",
                                                     "ramp_floor", "reset_tau", "track_loss", "vcm_res",
                                                     "vcm_cap")
# written when present and never required: the knob of a model case
OPTIONAL = ("shift_drift",)
COMMENTS = {
    "weight": "capacitance of each group's bottom-plate net to vtop, F",
    "fixed": "capacitance of each net to fixed nodes, F (sampled nets: with every sampled net moving together)",
    "ramp_cap": "ramp node and vs, F",
    "ramp_current": "mirror current into the ramp capacitor against its level, V A",
    "track_loss": "charge per track taken from the ramp beyond the array's exchange, V C",
    "vcm_res": "vcm Thevenin resistance, Ohm",
    "noise": "comparator input-referred rms noise, an estimate from .noise with the latch in reset",
    "sample_noise": "kT/C of the measured top-plate and reference-plate capacitances",
    "shift_drift": "model case: a shift that varies with the input, in LSB over the range",
}


def _number(value):
    return "%.9g" % value


def write_params(path, values):
    """Writes the items present in values, one a line, in SI units."""
    lines = []
    for key in KEYS + OPTIONAL:
        if key not in values:
            continue
        if key in COMMENTS:
            lines.append("# " + COMMENTS[key])
        value = values[key]
        if key == "corner":
            if not re.fullmatch(r"[A-Za-z0-9_]+", str(value)):
                raise ParamError("corner name %r" % value)
            lines.append("corner %s" % value)
        elif key == "seed":
            lines.append("seed %s" % ("none" if value is None else int(value)))
        elif key in BY_GROUP:
            lines.extend("%s %s %s" % (key, group, _number(value[group])) for group in GROUPS)
        elif key == "vcm_res":
            lines.extend("vcm_res %s %s" % (mode, _number(value[mode])) for mode in MODES)
        elif key in CURVES:
            lines.extend("%s %s %s" % (key, _number(x), _number(y)) for x, y in sorted(value))
        else:
            lines.append("%s %s" % (key, _number(value)))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _finite(word, line):
    try:
        value = float(word)
    except ValueError:
        raise ParamError("garbled number in: %r" % line) from None
    if not math.isfinite(value):
        raise ParamError("no finite number in: %r" % line)
    return value


def parse_params(text, required=KEYS):
    """Items of a parameter file; refuses a missing key, a duplicate, a non-finite number or a garbled line."""
    values = {}
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key, rest = words[0], words[1:]
        if key in SCALARS or key in ("corner", "seed"):
            if len(rest) != 1:
                raise ParamError("garbled line: %r" % raw)
            if key in values:
                raise ParamError("%s given twice" % key)
            if key == "corner":
                values[key] = rest[0]
            elif key == "seed":
                if rest[0] == "none":
                    values[key] = None
                elif re.fullmatch(r"[0-9]+", rest[0]):
                    values[key] = int(rest[0])
                else:
                    raise ParamError("garbled seed in: %r" % raw)
            else:
                values[key] = _finite(rest[0], raw)
        elif key in BY_GROUP or key == "vcm_res":
            names = GROUPS if key in BY_GROUP else MODES
            if len(rest) != 2 or rest[0] not in names:
                raise ParamError("garbled line: %r" % raw)
            table = values.setdefault(key, {})
            if rest[0] in table:
                raise ParamError("%s %s given twice" % (key, rest[0]))
            table[rest[0]] = _finite(rest[1], raw)
        elif key in CURVES:
            if len(rest) != 2:
                raise ParamError("garbled line: %r" % raw)
            values.setdefault(key, []).append((_finite(rest[0], raw), _finite(rest[1], raw)))
        else:
            raise ParamError("garbled line: %r" % raw)

    missing = [key for key in required if key not in values]
    if missing:
        raise ParamError("missing %s" % ", ".join(missing))
    for key in BY_GROUP:
        if key in values and len(values[key]) != len(GROUPS):
            raise ParamError("%s lacks %s" % (key, ", ".join(g for g in GROUPS if g not in values[key])))
    if "vcm_res" in values and len(values["vcm_res"]) != len(MODES):
        raise ParamError("vcm_res lacks a mode")
    for key in CURVES:
        if key in values:
            xs = [x for x, _ in values[key]]
            if len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
                raise ParamError("%s needs two or more points in ascending order" % key)
    for key in POSITIVE:
        if key in values and not values[key] > 0:
            raise ParamError("%s is %g, not positive" % (key, values[key]))
    for key in BY_GROUP + ("vcm_res",):
        for name, value in values.get(key, {}).items():
            if not value > 0:
                raise ParamError("%s %s is %g, not positive" % (key, name, value))
    return values


def read_params(path, required=KEYS):
    with open(path) as handle:
        return parse_params(handle.read(), required)


# driver

RUNS = {"array": array, "comparator": comparator, "noise": noise, "ramp": ramp, "vcm": vcm}
ORDER = ("array", "comparator", "noise", "ramp", "track", "vcm")


def run_groups(corner, names):
    """Runs the named groups at one corner: the array first when the track loss needs it, then the rest side by side."""
    write_core(corner)
    results = {}
    wanted = [name for name in ORDER if name in names]
    if "track" in wanted and "array" not in wanted:
        wanted.insert(0, "array")
    if "array" in wanted:
        results["array"] = array(corner)

    def job(name):
        def go():
            if name == "track":
                results[name] = track(corner, results["array"])
            else:
                results[name] = RUNS[name](corner)
        return go

    _side_by_side([job(name) for name in wanted if name != "array"])
    values = {"vref": corner.vref, "vdd": corner.vdd, "corner": corner.name, "seed": corner.seed}
    shown = {}
    for name in ORDER:
        if name in results and name in names:
            result = dict(results[name])
            shown.update(result.pop("figures"))
            values.update(result)
    return values, shown


def main(argv):
    names, out = [], None
    arguments = iter(argv[1:])
    for word in arguments:
        if word == "--out":
            out = next(arguments, None)
        else:
            names.append(word)
    if names == ["all"]:
        names = list(ORDER)
    if not names or out is None or any(name not in ORDER for name in names):
        print("usage: params.py all|GROUP... --out FILE  (GROUP: %s)" % " ".join(ORDER), file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        values, shown = run_groups(corner, names)
        write_params(out, values)
        parse_params(open(out).read(), required=[key for key in KEYS if key in values])
    except (OSError, ParamError) as error:
        print("params: %s" % error, file=sys.stderr)
        return 1
    for name, value in shown.items():
        print("%s = %.6g" % (name, value))
    for group, seconds in sorted(corner.cpu.items()):
        print("cpu_%s_s = %.3g" % (group, seconds))
    print("cpu_s = %.3g" % sum(corner.cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
