#!/usr/bin/env python3
"""Largest terminal voltages of the stress bench, read from its raw files and the netlist it ran."""

import os
import sys

import numpy as np

RUNS = ("full", "over", "ramp")
CHECKED = ("sampler", "cdac", "dacdrv", "ramp")
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
CAP_MODELS = ("cap_cmim",)
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
GROUND = ("0", "gnd")
MIN_POINTS = 100

# a device has no channel while its gate is less than this above both its source and its drain
# (below both, for a PMOS), and only then does its gate-to-bulk voltage stand across the oxide.
# These are the kit's thresholds at L = 0.13 um, its highest, so a longer or hotter device
# counts as off for longer than it is.
THRESHOLD_V = {"nmos": 0.50, "pmos": 0.47}


class FigureError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real), keyed by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    points = variables = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise FigureError("%s: no data section" % path)
        line = data[position:end].decode("ascii", "replace").strip()
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise FigureError("%s: complex data" % path)
        elif key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if variables is None:
                raise FigureError("%s: variables listed before their count" % path)
            for _ in range(variables):
                end = data.find(b"\n", position)
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise FigureError("%s: garbled variable line %r" % (path, words))
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None or points < 1:
        raise FigureError("%s: header without variables or points" % path)

    if key == "binary":
        values = np.frombuffer(data[position:], dtype="<f8")
        if values.size < points * len(names):
            raise FigureError("%s: %d of %d values" % (path, values.size, points * len(names)))
        table = values[:points * len(names)].reshape(points, len(names))
    else:
        words = data[position:].split()
        table = np.empty((points, len(names)))
        try:
            index = 0
            for row in range(points):
                if int(words[index]) != row:
                    raise FigureError("%s: point %d out of order" % (path, row))
                index += 1
                for column in range(len(names)):
                    table[row, column] = float(words[index])
                    index += 1
        except (IndexError, ValueError):
            raise FigureError("%s: ascii values end early or are garbled" % path) from None
    if not np.all(np.isfinite(table)):
        raise FigureError("%s: values that are not numbers" % path)
    return {name: table[:, column] for column, name in enumerate(names)}


def _cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise FigureError("continuation without a card: %r" % line)
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def _nodes_and_model(words):
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise FigureError("instance without nodes: %r" % " ".join(words))
    return [node.lower() for node in positional[:-1]], positional[-1].lower()


def devices(cells_text, deck_text):
    """(name, kind, terminal nets) of every MOS (kind nmos or pmos) and cap_cmim in the checked cells."""
    subckts = {}
    current = None
    for card in _cards(cells_text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            subckts[current][1].append(words)

    found = []
    for card in _cards(deck_text):
        words = card.split()
        if words[0][0].lower() != "x":
            continue
        nodes, cell = _nodes_and_model(words)
        if cell not in CHECKED:
            continue
        if cell not in subckts:
            raise FigureError("cell %s is not in the netlist" % cell)
        ports, body = subckts[cell]
        if len(nodes) != len(ports):
            raise FigureError("%s connects %d nodes to the %d ports of %s" % (words[0], len(nodes), len(ports), cell))
        outside = dict(zip(ports, nodes))
        instance = words[0].lower()

        def net(node):
            if node in GROUND:
                return "0"
            if node in outside:
                return "0" if outside[node] in GROUND else outside[node]
            return "%s.%s" % (instance, node)

        for device in body:
            terminals, model = _nodes_and_model(device)
            name = "%s.%s" % (instance, device[0].lower())
            if model in MOS_MODELS:
                if len(terminals) != 4:
                    raise FigureError("%s: a MOS needs 4 terminals" % name)
                found.append((name, MOS_MODELS[model], [net(node) for node in terminals]))
            elif model in CAP_MODELS:
                if len(terminals) != 2:
                    raise FigureError("%s: a capacitor needs 2 terminals" % name)
                found.append((name, "cap", [net(node) for node in terminals]))
            elif model not in RESISTOR_MODELS:
                raise FigureError("%s: device model %s is not checked" % (name, model))
    if not any(kind in THRESHOLD_V for _, kind, _ in found) or not any(kind == "cap" for _, kind, _ in found):
        raise FigureError("no MOS or no capacitor found in %s" % ", ".join(CHECKED))
    return found


def _wave(vectors, net, points):
    if net == "0":
        return np.zeros(points)
    for key in ("v(%s)" % net, net):
        if key in vectors:
            return vectors[key]
    raise FigureError("net %s is not in the raw file" % net)


def _gate_bulk_off(kind, drain, gate, source, bulk):
    """Largest |gate - bulk| over the points where the device has no channel, 0 if it never lacks one."""
    if kind == "nmos":
        overdrive = np.maximum(gate - source, gate - drain)
    else:
        overdrive = np.maximum(source - gate, drain - gate)
    off = overdrive < THRESHOLD_V[kind]
    if not np.any(off):
        return 0.0
    return float(np.max(np.abs(gate - bulk)[off]))


def stress_figures(found, runs):
    """Largest oxide, drain-to-source and capacitor voltage over every run.

    Every MOS is held at |Vgs|, |Vgd| and |Vds| at every point, and at |Vgb| where it has no
    channel. Returns the figures and, for each, the device, the run and the terminal pair.
    """
    pairs = {"vgs_v": (1, 2, "gate-source"), "vgd_v": (1, 0, "gate-drain"), "vds_v": (0, 2, "drain-source")}
    worst = {name: (0.0, None) for name in ("vgs_v", "vgd_v", "vds_v", "gate_bulk_v", "cap_v")}

    def keep(figure, value, where):
        if value > worst[figure][0] or worst[figure][1] is None:
            worst[figure] = (value, where)

    for run, vectors in runs.items():
        points = len(vectors.get("time", ()))
        if points < MIN_POINTS:
            raise FigureError("run %s has fewer than %d points" % (run, MIN_POINTS))
        for name, kind, nets in found:
            waves = [_wave(vectors, net, points) for net in nets]
            if kind == "cap":
                keep("cap_v", float(np.max(np.abs(waves[0] - waves[1]))), (name, run, "top-bottom"))
                continue
            for figure, (first, second, pair) in pairs.items():
                keep(figure, float(np.max(np.abs(waves[first] - waves[second]))), (name, run, pair))
            keep("gate_bulk_v", _gate_bulk_off(kind, *waves), (name, run, "gate-bulk, no channel"))

    figures = {name: value for name, (value, _) in worst.items()}
    places = {name: where for name, (_, where) in worst.items()}
    highest = max(figures, key=figures.get)
    figures["max_v"] = figures[highest]
    places["max_v"] = places[highest]
    return figures, places


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            cells_text = handle.read()
        with open(os.path.join(folder, "run.sp")) as handle:
            deck_text = handle.read()
        found = devices(cells_text, deck_text)
        runs = {run: read_raw(os.path.join(folder, "stress_%s.raw" % run)) for run in RUNS}
        figures, places = stress_figures(found, runs)
    except (OSError, ValueError, FigureError) as error:
        print("stress: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    for name, place in places.items():
        if place is not None:
            device, run, pair = place
            print("stress: %s %.3f V at %s (%s) in run %s" % (name, figures[name], device, pair, run), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
