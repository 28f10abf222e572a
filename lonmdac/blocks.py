"""Block simulations that give the error model its parameters at the bench's corner."""

import math
import os
import re
import resource
import subprocess

from lonmdac.measure import MeasureError, parse_records
from lonmdac.trim import STDCELLS, tighter_reltol

BENCHES = os.path.join("benches", "model")

# cap_cmim at the typical corner as the kit's model computes it from w and l in um: area plus sidewall
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18

SIDES = {"p": "sump", "n": "sumn"}
FEEDBACK_UNITS = 2
DAC_UNITS = 6

# ideal thresholds of comparators 1 to 6 in eighths of vref
EIGHTHS = [-5, -3, -1, 1, 3, 5]
UNDECIDED_LIMIT = 2

# the bisection deck's steps run from 32 mV to 0.25 mV, so nine clocks end on a bracket of 0.25 mV; the
# limit on the bracket is the resolution of the ramp that the bisection replaced
BISECTION_CLOCKS = 9
BRACKET_LIMIT_V = 1e-3

NOISE_TOP = 10
FROZEN_TOLERANCE_V = 1e-3

# the small step must move the residue by at least this much, start from rest and be settled within
# RESPONSE_SETTLED of itself over the last 10 ns of its record
RESPONSE_MINIMUM_V = 5e-3
RESPONSE_SETTLED = 1e-3
RESPONSE_QUIET_S = 10e-9
STEP_PATHS = ["dac", "load"]
RESPONSE_FILE = "response.data"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class BlockError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# decks

def deck_text(template, header, netlist, root, vdd=None, temp=None, inserts=None):
    """A deck of the project's with the bench's models, cells and kit cells on top and its includes made absolute."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BlockError(f"{template} is empty")
    text = [lines[0], ".include %s" % header, ".include %s" % netlist, ".include %s" % STDCELLS]
    if temp is not None:
        text.append(".temp %g" % temp)
    if vdd is not None:
        text.append(".param vdd=%g" % vdd)
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = ".include %s" % os.path.join(root, words[1])
        text.append(line)
        if inserts and line.strip() in inserts:
            text += inserts[line.strip()]
    if inserts:
        missing = [marker for marker in inserts if marker not in (line.strip() for line in lines)]
        if missing:
            raise BlockError(f"{template} has no line {missing[0]!r}")
    return "\n".join(text) + "\n"


def log_errors(log):
    """Lines of an ngspice log that make its results worthless."""
    bad = []
    for line in log.splitlines():
        lower = line.strip().lower()
        if (lower.startswith("error") or "timestep too small" in lower or "simulation(s) aborted" in lower
                or "no such command" in lower or lower.startswith("fatal") or "unable to open" in lower
                or ("meas" in lower and "failed" in lower) or lower.startswith("undefined parameter")):
            bad.append(line.strip())
    return bad


def simulate(folder, name, text):
    """Run one deck in the folder and keep its deck and log; any failure raises, but a deck that stops
    with a time step too small is run once more with a tighter reltol (trim.tighter_reltol)."""
    retry = tighter_reltol(text)
    try:
        return run_once(folder, name, text)
    except BlockError as error:
        if "timestep too small" not in str(error).lower() or not retry:
            raise
    print(f"{name}: time step too small, run again with reltol = 1e-4")
    return run_once(folder, name + "_retry", retry)


def run_once(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("%s: ngspice took %.1f s of cpu" % (name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    bad = log_errors(log)
    collapse = [line for line in bad if "timestep too small" in line.lower()]
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {name} (exit {result.returncode})" + (": " + collapse[0] if collapse else ""))
    if bad:
        raise BlockError(f"ngspice reported an error on {name}: {(collapse or bad)[0]}")
    return log


def records(log, tag, fields, name):
    try:
        return parse_records(log, tag, fields)
    except MeasureError as error:
        raise BlockError(f"{name}: {error}")


def single(log, tag, fields, name):
    rows = records(log, tag, fields, name)
    if len(rows) != 1:
        raise BlockError(f"{name}: {len(rows)} {tag} records, expected one")
    return rows[0]


# amplifier

UNITS_MARKER = "* drawn unit capacitors of the stage (lines added by lonmdac/blocks.py)"
DEVICES_MARKER = "* device capacitance on the summing nodes (lines added by lonmdac/blocks.py)"
SETTLING_MARKER = "* settling alone, without noise (a line added by lonmdac/blocks.py)"
# operating-point capacitance of a mos terminal to all others, by its position on the card
TERMINAL_CAPACITANCE = ["cdd", "cgg", "css"]
SLEW_FIELDS = ["edge", "moved", "time_low", "time_high", "step", "slope"]


def noise_totals(log):
    """Integrated output noise in V2 and each device's share in V2, from 'print all' of the noise2 plot.

    ngspice prints every integrated figure in V rms; a device's own line is wrong for the OSDI
    devices, so its share is the sum of its generators' (name_thermal, name_flicker and so on)."""
    total = None
    powers = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"unreadable noise value: {line.strip()}")
        if not math.isfinite(number):
            raise BlockError(f"non-finite noise value: {line.strip()}")
        if name == "onoise_total":
            total = number ** 2
        else:
            name = name[len("onoise_total_"):]
            powers[name] = powers.get(name, 0.0) + number ** 2
    if total is None:
        raise BlockError("no integrated output noise (onoise_total) in the log")
    if total <= 0:
        raise BlockError("integrated output noise is zero: the noise output is not a node of the circuit")
    devices = {}
    generators = {}
    for name, power in powers.items():
        cuts = [index for index, letter in enumerate(name) if letter in "_ "]
        device = next((name[:index] for index in cuts if name[:index] in powers), None)
        if device is None:
            devices[name] = power
        else:
            generators[device] = generators.get(device, 0.0) + power
    devices.update(generators)
    return total, devices


def response_table(text, name="amplifier"):
    """Rows of time and the residue's change on each path, from the wrdata file of the step responses."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["moment"] + STEP_PATHS:
        raise BlockError(f"{name}: the step response file does not start with its column names")
    rows = []
    for words in lines[1:]:
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"{name}: unreadable step response row: {' '.join(words)}")
        if len(values) != len(STEP_PATHS) + 1 or not all(math.isfinite(value) for value in values):
            raise BlockError(f"{name}: step response row is not {len(STEP_PATHS) + 1} finite numbers: {' '.join(words)}")
        rows.append(dict(zip(["time"] + STEP_PATHS, values)))
    return rows


def step_response(log, table, name="amplifier"):
    """Normalised errors e(t) = (final - v(t)) / (final - v(0)) of the frozen loop's small steps on a dac
    unit's plate (dac) and on the next stage's load (load).

    The deck writes the residue's change from its operating point at even times from the steps to a
    table, and prints the change at a later time as the final value."""
    rows = response_table(table, name)
    finals = single(log, "response_final", STEP_PATHS, name)
    if len(rows) < 3:
        raise BlockError(f"{name}: {len(rows)} step response records")
    interval = rows[1]["time"]
    if interval <= 0 or any(abs(row["time"] - index * interval) > 1e-3 * interval for index, row in enumerate(rows)):
        raise BlockError(f"{name}: step response records are not evenly spaced from zero")
    result = dict(step_interval_s=interval)
    for path in STEP_PATHS:
        final = finals[path]
        if abs(final) < RESPONSE_MINIMUM_V:
            raise BlockError("%s: the %s step moved the residue by %.3g mV" % (name, path, final * 1e3))
        errors = [(final - row[path]) / final for row in rows]
        if abs(errors[0] - 1) > RESPONSE_SETTLED:
            raise BlockError(f"{name}: the {path} step response does not start from the operating point")
        quiet = errors[-int(round(RESPONSE_QUIET_S / interval)) - 1:]
        if len(quiet) >= len(errors) or max(abs(error) for error in quiet) > RESPONSE_SETTLED:
            raise BlockError("%s: the %s step response has not settled by the end of its record (%.3g at %.1f ns)" % (
                name, path, errors[-1], rows[-1]["time"] * 1e9))
        result["step_error_" + path] = errors
        result["step_%s_v" % path] = final
    return result


def amplifier_results(log, table, name="amplifier", noise=True):
    """Parameters of the amplifier from its deck's log and step response table, and lines that say how they
    were found; without noise, a deck run for settling alone."""
    slew = single(log, "slew", SLEW_FIELDS, name)
    reference = single(log, "reference", ["vref", "residue"], name)
    frozen = single(log, "frozen", ["residue"], name)
    loop = single(log, "loop", ["gain", "crossover", "margin"], name)
    total, devices = noise_totals(log) if noise else (None, {})
    if noise and not any(device.endswith(".nr1") and power > 0 for device, power in devices.items()):
        raise BlockError("no poly resistor makes noise in the .noise run")
    if slew["step"] <= 0 or slew["slope"] <= 0:
        raise BlockError("full-scale residue step is not positive (%g V)" % slew["step"])
    if not slew["edge"] < slew["moved"] < slew["time_low"] < slew["time_high"]:
        raise BlockError("full-scale step out of order: edge %g, 5%% %g, 30%% %g, 50%% %g s" % (
            slew["edge"], slew["moved"], slew["time_low"], slew["time_high"]))
    if abs(frozen["residue"] - reference["residue"]) > FROZEN_TOLERANCE_V:
        raise BlockError("frozen state residue %.4f V is off the transient's %.4f V" % (
            frozen["residue"], reference["residue"]))
    if loop["gain"] <= 1 or loop["crossover"] <= 0:
        raise BlockError("loop gain %g at 100 Hz, crossover %g Hz" % (loop["gain"], loop["crossover"]))
    response = step_response(log, table, name)
    result = dict(vref_v=reference["vref"], loop_gain=loop["gain"], crossover_hz=loop["crossover"],
                  phase_margin_deg=loop["margin"], slew_v_per_s=slew["slope"],
                  start_delay_s=slew["moved"] - slew["edge"], step_interval_s=response["step_interval_s"],
                  **{"step_error_" + path: response["step_error_" + path] for path in STEP_PATHS})
    if noise:
        result["output_noise_v2"] = total

    intercept = slew["time_low"] - 0.3 * slew["step"] / slew["slope"]
    interval = response["step_interval_s"] * 1e9
    every = max(1, int(round(10 / interval)))
    lines = ["full-scale step %.4f V after the ph2 pin edge at %.3f ns: 5%% at %.3f ns, slope %.4g V/us between "
             "the last crossings of 30%% (%.3f ns) and 50%% (%.3f ns), whose line leaves the start at %.3f ns" % (
                 slew["step"], slew["edge"] * 1e9, slew["moved"] * 1e9, slew["slope"] * 1e-6,
                 slew["time_low"] * 1e9, slew["time_high"] * 1e9, intercept * 1e9),
             "residue %.4f V at the end of ph2 of the small conversion, %.4f V in the frozen state" % (
                 reference["residue"], frozen["residue"]),
             "small steps of %s at the output" % ", ".join(
                 "%.2f mV (%s)" % (response["step_%s_v" % path] * 1e3, path) for path in STEP_PATHS)]
    for index in range(0, len(response["step_error_dac"]), every):
        lines.append("step error at %.0f ns: %s" % (index * interval, ", ".join(
            "%s %.3g" % (path, response["step_error_" + path][index]) for path in STEP_PATHS)))
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[:NOISE_TOP]:
        lines.append("noise contributor %s %.4g V2" % (device, power))
    return result, lines


def unit_lines(units):
    """Control lines printing the drawn value of each unit of the stage's core, in order."""
    lines = []
    for index, unit in enumerate(units):
        lines.append("let drawn = @c.xtb.xdut.xcore.%s.c1[capacitance]" % unit.lower())
        lines.append("echo unit %d $&drawn" % index)
    return lines


def device_lines(devices):
    """Control lines printing, in the frozen state, the capacitance of each device terminal on a summing node."""
    lines = []
    for index, (instance, model, terminal, _) in enumerate(devices):
        lines.append("let capacitance = @n.xdv.xcore.%s.n%s[%s]" % (instance, model, TERMINAL_CAPACITANCE[terminal]))
        lines.append("echo summing %d $&capacitance" % index)
    return lines


def amplifier(folder, header, netlist, root, vdd, temp, units=None, devices=None, noise=True):
    """Slew, start delay, pin vref, loop gain, crossover, phase margin, output noise and step response at this
    corner; without noise, all but the output noise.

    With units (instance names of cap_cmim in the core) it also returns their drawn values in the stage, and
    with devices (from summing_devices) the capacitance that those devices add to each summing node."""
    inserts = {UNITS_MARKER: unit_lines(units or []), DEVICES_MARKER: device_lines(devices or []),
               SETTLING_MARKER: [] if noise else ["set settling"]}
    text = deck_text(os.path.join(root, BENCHES, "amplifier.sp"), header, netlist, root, vdd, temp, inserts)
    path = os.path.join(folder, RESPONSE_FILE)
    if os.path.exists(path):
        os.remove(path)
    log = simulate(folder, "amplifier", text)
    try:
        with open(path) as handle:
            table = handle.read()
    except OSError as error:
        raise BlockError(f"amplifier: no step response table: {error}")
    result, lines = amplifier_results(log, table, noise=noise)
    print("\n".join(lines))
    if units:
        drawn = records(log, "unit", ["index", "value"], "amplifier")
        if [int(row["index"]) for row in drawn] != list(range(len(units))):
            raise BlockError("amplifier: drawn unit values do not match the units asked for")
        result["drawn"] = {unit: row["value"] for unit, row in zip(units, drawn)}
    if devices:
        found = records(log, "summing", ["index", "value"], "amplifier")
        if [int(row["index"]) for row in found] != list(range(len(devices))):
            raise BlockError("amplifier: summing-node device capacitances do not match the devices asked for")
        if any(row["value"] <= 0 for row in found):
            raise BlockError("amplifier: a summing-node device has no capacitance")
        for side, node in SIDES.items():
            result["summing_devices_%s_f" % side] = sum(
                row["value"] for row, device in zip(found, devices) if device[3] == node)
    return result


# capacitors

def core_cards(text):
    """Cards of the core subcircuit, continuation lines joined, in lower case."""
    cards = []
    inside = False
    found = False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and cards:
                cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "core":
            inside = found = True
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if inside:
            cards.append(line)
    if not found:
        raise BlockError("no core subcircuit in the netlist")
    return cards


def cmim_value(width_um, length_um):
    return CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def core_capacitors(text):
    """cap_cmim units (name, nodes, value from w and l) and extracted C elements of the core."""
    units = []
    parasitics = []
    for card in core_cards(text):
        words = card.split()
        if words[0].startswith("c") and len(words) >= 4:
            parasitics.append((words[0], frozenset(words[1:3]), spice_number(words[3])))
            continue
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1] != "cap_cmim":
            continue
        if len(positional) != 3:
            raise BlockError(f"cap_cmim with {len(positional) - 1} nodes: {card}")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
        except KeyError:
            raise BlockError(f"cap_cmim without w or l: {card}")
        count = spice_number(parameters.get("m", "1"))
        # w and l may be written in metres or in um
        if width < 1e-3:
            width, length = width * 1e6, length * 1e6
        units.append((words[0], frozenset(positional[:2]), count * cmim_value(width, length)))
    if not parasitics:
        raise BlockError("the core has no parasitic C elements: this netlist is not the one extracted from the layout")
    return units, parasitics


def summing_devices(text):
    """MOS terminals on either summing node: instance, model, terminal (0 drain, 1 gate, 2 source) and node."""
    devices = []
    for card in core_cards(text):
        words = card.split()
        positional = [word for word in words[1:] if "=" not in word]
        if not words[0].startswith("x") or len(positional) != 5 or "mos" not in positional[-1]:
            continue
        for terminal, node in enumerate(positional[:3]):
            if node in SIDES.values():
                devices.append((words[0], positional[-1], terminal, node))
    for node in SIDES.values():
        if not any(device[3] == node and device[2] == 1 for device in devices):
            raise BlockError(f"no amplifier input on {node} in the core")
    return devices


def unit_names(text):
    """Instance names of the sampling units of both sides, feedback first, then DAC units 1 to 6."""
    units, _ = core_capacitors(text)
    names = []
    for side, node in SIDES.items():
        for plate in ["bcf" + side] + ["b%s%d" % (side, k) for k in range(1, DAC_UNITS + 1)]:
            names += [name for name, nodes, _ in units if nodes == {node, plate}]
    return names


def capacitors(netlist, drawn=None):
    """Feedback, DAC and sampling capacitance of both sides and the summing nodes' parasitic capacitance.

    Each unit is the kit's typical cap_cmim (or its drawn value from drawn, keyed by instance name) plus any
    extracted capacitance directly between its two nets; DAC unit k is driven by comparator k."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {netlist}: {error}")
    return capacitors_from_text(text, drawn)


def capacitors_from_text(text, drawn=None):
    units, parasitics = core_capacitors(text)
    result = {}
    for side, node in SIDES.items():
        plates = ["bcf" + side] + ["b%s%d" % (side, k) for k in range(1, DAC_UNITS + 1)]
        values = []
        for index, plate in enumerate(plates):
            pair = frozenset((node, plate))
            own = [(name, value) for name, nodes, value in units if nodes == pair]
            expected = FEEDBACK_UNITS if index == 0 else 1
            if len(own) != expected:
                raise BlockError("%d cap_cmim units between %s and %s, expected %d" % (len(own), node, plate, expected))
            if drawn is not None:
                missing = [name for name, _ in own if name not in drawn]
                if missing:
                    raise BlockError(f"no drawn value for {missing[0]} ({node} to {plate})")
                own = [(name, drawn[name]) for name, _ in own]
            wiring = sum(value for _, nodes, value in parasitics if nodes == pair)
            values.append(sum(value for _, value in own) + wiring)
        others = [value for name, nodes, value in units if node in nodes and not (nodes - {node}) & set(plates)]
        stray = sum(value for _, nodes, value in parasitics if node in nodes and not (nodes - {node}) & set(plates))
        result["cf_%s_f" % side] = values[0]
        result["dac_%s_f" % side] = values[1:]
        result["sampling_%s_f" % side] = sum(values)
        result["sum_parasitic_%s_f" % side] = stray
        result["trim_%s_f" % side] = sum(others)
    for name in ["cf", "sampling", "sum_parasitic", "trim"]:
        result[name + "_f"] = (result["%s_p_f" % name] + result["%s_n_f" % name]) / 2
    result["dac_f"] = [(p + n) / 2 for p, n in zip(result["dac_p_f"], result["dac_n_f"])]
    return result


# comparators

def comparator_results(log, vdd, name="comparators"):
    """Effective thresholds and their offsets from k/8 vref, from every decision of each comparator's bisection."""
    rows = records(log, "decision", ["comparator", "clock", "vin", "vref", "level"], name)
    thresholds = []
    offsets = []
    for index, eighths in enumerate(EIGHTHS, 1):
        own = sorted((row for row in rows if int(row["comparator"]) == index), key=lambda row: row["clock"])
        if not own:
            raise BlockError(f"{name}: no decisions of comparator {index}")
        if [row["clock"] for row in own] != list(range(len(own))) or len(own) < BISECTION_CLOCKS:
            raise BlockError(f"{name}: comparator {index} has decisions at clocks "
                             f"{[int(row['clock']) for row in own]}, expected 0 to {BISECTION_CLOCKS - 1} or more")
        undecided = [row for row in own if abs(row["level"]) < vdd / 2]
        if len(undecided) > UNDECIDED_LIMIT:
            raise BlockError(f"{name}: comparator {index} left {len(undecided)} decisions unresolved")

        # an undecided decision moves the input by part of its step only, so it is not checked
        for row, following in zip(own, own[1:]):
            if abs(row["level"]) >= vdd / 2 and (following["vin"] - row["vin"]) * row["level"] >= 0:
                raise BlockError(f"{name}: the input of comparator {index} does not move against its decision "
                                 f"at clock {int(row['clock'])}")

        decided = [row for row in own if abs(row["level"]) >= vdd / 2]
        lows = [row["vin"] for row in decided if row["level"] < 0]
        highs = [row["vin"] for row in decided if row["level"] > 0]
        if not lows or not highs:
            side = "high" if not lows else "low"
            raise BlockError(f"{name}: comparator {index} decided {side} throughout; its threshold is outside "
                             "the bisection's reach")
        below, above = max(lows), min(highs)
        if below >= above:
            raise BlockError(f"{name}: comparator {index} decided low at {below * 1e3:.3f} mV and high at "
                             f"{above * 1e3:.3f} mV")
        if above - below > BRACKET_LIMIT_V:
            raise BlockError(f"{name}: comparator {index} ends with a bracket of {(above - below) * 1e3:.3f} mV, "
                             f"wider than {BRACKET_LIMIT_V * 1e3:g} mV")
        threshold = (below + above) / 2
        vref = sum(row["vref"] for row in own) / len(own)
        thresholds.append(threshold)
        offsets.append(threshold - eighths / 8 * vref)
    return dict(thresholds_v=thresholds, comparator_offsets_v=offsets)


def comparators(folder, header, netlist, root, vdd, temp):
    """Offsets of the six comparators with the ladder, as k/8 vref thresholds at the pins."""
    text = deck_text(os.path.join(root, BENCHES, "comparators.sp"), header, netlist, root, vdd, temp)
    log = simulate(folder, "comparators", text)
    return comparator_results(log, vdd)


# settling on transistors

def settle_run(folder, header, netlist, root, phases=()):
    """Residue records (amplify, conversion, residue) of the project's settle testbench.

    Further amplify phases (in s) go on the end of the deck's own list of phases."""
    text = deck_text(os.path.join(root, "benches", "settle.sp"), header, netlist, root)
    if phases:
        lines = text.splitlines()
        loops = [index for index, line in enumerate(lines) if line.split()[:2] == ["foreach", "amplify"]]
        if len(loops) != 1:
            raise BlockError("settle.sp has %d lines 'foreach amplify', expected one" % len(loops))
        lines[loops[0]] += "".join(" %g" % phase for phase in phases)
        text = "\n".join(lines) + "\n"
    log = simulate(folder, "settle", text)
    return records(log, "residue", ["amplify", "conversion", "residue"], "settle")


# all parameters

# characterise's keyword of the same name hides the function inside it
comparator_bench = comparators


def characterise(folder, header, netlist, root, vdd, temp, comparators=True, noise=True):
    """Every block parameter of the model at this corner and seed; without comparators and noise, those
    that its settling takes.

    The sampling units are taken as drawn in the amplifier deck's stage, so they carry the corner and
    the mismatch sample; the wiring, summing-node and trim capacitance are the netlist's. The whole
    summing node adds to the sampling units the extracted wiring, the trim units and the capacitance of
    the devices on it in the frozen amplify state."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {netlist}: {error}")
    units = unit_names(text)
    parameters = amplifier(folder, header, netlist, root, vdd, temp, units=units, devices=summing_devices(text),
                           noise=noise)
    drawn = parameters.pop("drawn")
    parameters.update(capacitors_from_text(text, drawn))
    parameters["summing_devices_f"] = (parameters["summing_devices_p_f"] + parameters["summing_devices_n_f"]) / 2
    parameters["summing_f"] = (parameters["sampling_f"] + parameters["sum_parasitic_f"] + parameters["trim_f"]
                               + parameters["summing_devices_f"])
    if comparators:
        parameters.update(comparator_bench(folder, header, netlist, root, vdd, temp))
    return parameters
