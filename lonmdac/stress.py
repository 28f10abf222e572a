"""Largest voltage between any two terminals of every device of a cell, over a transient."""

import math
import os
import sys

import numpy

TERMINALS = {
    "sg13_lv_nmos": ("drain", "gate", "source", "bulk"),
    "sg13_lv_pmos": ("drain", "gate", "source", "bulk"),
    "cap_cmim": ("top", "bottom"),
}
NMOS = ("sg13_lv_nmos",)
GROUND = ("0", "gnd")


class StressError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation without a line: " + raw)
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(words):
    """Name, model and nets of an instance line; the model is the last word before the parameters."""
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise StressError("unreadable instance: " + " ".join(words))
    return plain[0], plain[-1], plain[1:-1]


def subcircuit(text, cell):
    """Ports and devices of one subcircuit; a device of unknown kind fails."""
    ports = None
    devices = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        name, model, nets = element(words)
        if model not in TERMINALS:
            raise StressError(f"{cell}: device {name} of unknown kind {model}")
        if len(nets) != len(TERMINALS[model]):
            raise StressError(f"{cell}: device {name} has {len(nets)} nets, {model} has {len(TERMINALS[model])}")
        devices.append((name, model, nets))
    if ports is None:
        raise StressError(f"no subcircuit {cell}")
    if not devices:
        raise StressError(f"subcircuit {cell} has no devices")
    return ports, devices


def instances(text, cell):
    """Top-level instances of a cell with their nets."""
    found = []
    depth = 0
    control = False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif not control and depth == 0 and words[0].startswith("x"):
            name, model, nets = element(words)
            if model == cell:
                found.append((name, nets))
    if not found:
        raise StressError(f"no instance of {cell} in the deck")
    return found


def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real), keyed by lower-case net name."""
    with open(path, "rb") as handle:
        data = handle.read()
    names = []
    points = None
    offset = 0
    count = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise StressError(f"{path}: no data")
        line = data[offset:end].decode("ascii", "replace")
        offset = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise StressError("complex raw file")
        if key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            for _ in range(count):
                end = data.index(b"\n", offset)
                names.append(data[offset:end].decode("ascii").split()[1].lower())
                offset = end + 1
        elif key == "binary":
            values = numpy.frombuffer(data, dtype="<f8", count=points * count, offset=offset)
            break
        elif key == "values":
            numbers = data[offset:].decode("ascii").split()
            values = numpy.array([float(word) for i, word in enumerate(numbers) if i % (count + 1) != 0])
            break
    if points is None or count is None or len(names) != count:
        raise StressError(f"{path}: header incomplete")
    if values.size != points * count:
        raise StressError(f"{path}: {values.size} values, expected {points * count}")
    table = values.reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, index]
    return vectors


def outer_net(instance, ports, nets, net):
    return nets[ports.index(net)] if net in ports else f"{instance}.{net}"


def resolve(vectors, instance, ports, nets, net):
    """Waveform of a net of the cell seen from one instance."""
    outer = outer_net(instance, ports, nets, net)
    if outer in GROUND:
        return numpy.zeros_like(vectors["time"])
    if outer not in vectors:
        raise StressError(f"net {outer} was not saved")
    return vectors[outer]


def stresses(vectors, ports, devices, instance, nets, substrate_nets):
    """(volts, device, pair, substrate, inner) for every terminal pair of every device of one
    instance; substrate marks an nmos bulk on ground paired with one of substrate_nets, inner a
    pair with at least one net inside the cell."""
    rows = []
    for name, model, device_nets in devices:
        waves = [resolve(vectors, instance, ports, nets, net) for net in device_nets]
        labels = TERMINALS[model]
        on_substrate = model in NMOS and outer_net(instance, ports, nets, device_nets[3]) in GROUND
        for first in range(len(labels)):
            for second in range(first + 1, len(labels)):
                volts = float(numpy.max(numpy.abs(waves[first] - waves[second])))
                if not math.isfinite(volts):
                    raise StressError(f"{instance}.{name}: non-finite voltage")
                pair = (labels[first], labels[second])
                other = first if labels[second] == "bulk" else second
                substrate = (on_substrate and "bulk" in pair and device_nets[other] in substrate_nets)
                inner = device_nets[first] not in ports or device_nets[second] not in ports
                rows.append((volts, f"{instance}.{name}", "-".join(pair), substrate, inner))
    return rows


def pin_span(vectors, ports, instance, nets):
    """Largest voltage between any two pins of one instance at one time."""
    waves = numpy.array([resolve(vectors, instance, ports, nets, net) for net in ports])
    return float(numpy.max(waves.max(axis=0) - waves.min(axis=0)))


def report(deck_text, cells_text, raw_path, cell, substrate_nets, vdd):
    ports, devices = subcircuit(cells_text, cell)
    vectors = read_raw(raw_path)
    if "time" not in vectors:
        raise StressError("raw file holds no transient")
    rows = []
    span = vdd
    for instance, nets in instances(deck_text, cell):
        rows.extend(stresses(vectors, ports, devices, instance, nets, substrate_nets))
        span = max(span, pin_span(vectors, ports, instance, nets))
    judged = [row for row in rows if not row[3]]
    lines = []
    for instance in sorted({row[1].split(".")[0] for row in judged}):
        own = max(row for row in judged if row[1].split(".")[0] == instance)
        lines.append("worst of %s: %.4f V, %s %s" % (instance, own[0], own[1], own[2]))
    for row in sorted(judged, reverse=True):
        if row[0] > span:
            lines.append("over the pins: %.4f V, %s %s" % (row[0], row[1], row[2]))
    top = max(judged)
    inner = max(row for row in judged if row[4])
    lines.append("worst with an inner net: %.4f V, %s %s" % (inner[0], inner[1], inner[2]))
    lines.append("inner_v = %.4f" % inner[0])
    lines.append("stress_ratio = %.4f" % (top[0] / span))
    lines.append("stress_v = %.4f" % top[0])
    lines.append("pin_span_v = %.4f" % span)
    lines.append("supply_ratio = %.4f" % (top[0] / vdd))
    substrate = [row for row in rows if row[3]]
    if substrate:
        high = max(substrate)
        lines.append("boosted net to substrate: %.4f V, %s %s" % (high[0], high[1], high[2]))
        lines.append("substrate_v = %.4f" % high[0])
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: stress CELL RAW [SUBSTRATE_NET ...]", file=sys.stderr)
        return 2
    cell, raw = argv[1], argv[2]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.path.join(folder, "run.sp")) as handle:
            deck_text = handle.read()
        with open(os.path.join(folder, "cells.spice")) as handle:
            cells_text = handle.read()
        lines = report(deck_text, cells_text, os.path.join(folder, raw), cell, set(argv[3:]), vdd)
    except (OSError, KeyError, ValueError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
