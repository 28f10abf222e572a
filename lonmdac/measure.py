"""Figures of the stage from the sample lines that the testbenches print."""

import math
import os
import sys

VDD_DEFAULT = 1.2


class MeasureError(Exception):
    pass


def parse_records(text, tag, fields):
    """Rows of floats from lines 'tag f1 f2 ...'; any bad row fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != len(fields) + 1:
            raise MeasureError(f"line {number}: {len(words) - 1} values for {tag}, expected {len(fields)}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"line {number}: unreadable {tag} record: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number}: non-finite value in {tag} record")
        rows.append(dict(zip(fields, values)))
    if not rows:
        raise MeasureError(f"no {tag} records")
    return rows


def decision_code(levels, vdd):
    """Thermometer levels of d[5:0] to D = ones - 3."""
    return sum(1 for level in levels if level > vdd / 2) - 3


def conversion_error(vin, code, residue, vref):
    """Input-referred error of code and clipped residue against the sampled input."""
    clipped = max(-vref, min(vref, residue))
    return abs(code * vref / 4 + clipped / 4 - vin)


CONV_FIELDS = ["period", "vin", "vref", "residue", "output", "difference", "d0", "d1", "d2", "d3", "d4", "d5"]


def conversions(text, vdd):
    results = []
    for row in parse_records(text, "sample", CONV_FIELDS):
        code = decision_code([row[f"d{i}"] for i in range(6)], vdd)
        error = conversion_error(row["vin"], code, row["residue"], row["vref"])
        results.append(dict(row, code=code, error=error))
    return results


def worst(values, key):
    """The entry with the largest key; ties keep the first."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    best = values[0]
    for value in values[1:]:
        if key(value) > key(best):
            best = value
    return best


def report_conv(text, vdd):
    results = conversions(text, vdd)
    lines = []
    for result in results:
        lines.append("point %d vin %.3f mV code %+d residue %.3f mV vref %.3f mV error %.4f mV" % (
            result["period"], result["vin"] * 1e3, result["code"], result["residue"] * 1e3,
            result["vref"] * 1e3, result["error"] * 1e3))
    bad = worst(results, key=lambda result: result["error"])
    apart = worst(results, key=lambda result: abs(result["difference"]))
    lines.append("vref_mv = %.4f" % (results[-1]["vref"] * 1e3))
    lines.append("error_mv = %.5f" % (bad["error"] * 1e3))
    lines.append("reading_uv = %.3f" % (abs(apart["difference"]) * 1e6))
    return lines


def settle_pairs(rows):
    """Residue of each conversion at the nominal amplify phase and at the long one."""
    phases = sorted({row["amplify"] for row in rows})
    if len(phases) != 2:
        raise MeasureError(f"expected two amplify phases, found {len(phases)}")
    nominal = {int(row["conversion"]): row["residue"] for row in rows if row["amplify"] == phases[0]}
    settled = {int(row["conversion"]): row["residue"] for row in rows if row["amplify"] == phases[1]}
    if set(nominal) != set(settled):
        raise MeasureError("conversions of the two runs differ")
    return nominal, settled


def report_settle(text, vdd):
    """Residue at the nominal amplify phase against the same conversion with a long one."""
    nominal, settled = settle_pairs(parse_records(text, "residue", ["amplify", "conversion", "residue"]))
    errors = []
    lines = []
    for conversion in sorted(nominal):
        error = abs(nominal[conversion] - settled[conversion]) / 4
        errors.append(error)
        lines.append("conversion %d residue %.3f mV settled %.3f mV error %.4f mV" % (
            conversion, nominal[conversion] * 1e3, settled[conversion] * 1e3, error * 1e3))
    lines.append("error_mv = %.5f" % (max(errors) * 1e3))
    return lines


WAKE_LIMIT = 0.49e-3
PH2_FALL_BEFORE_HOLD = 3.5e-9


def report_wake(text, vdd):
    """Worst residue error after each release against its steady value, and the wake-up time."""
    releases = {row["window"]: row["time"] for row in parse_records(text, "release", ["window", "time"])}
    rows = parse_records(text, "residue", ["window", "time", "residue", "common"])
    lines = []
    errors = []
    times = []
    for window in sorted(releases):
        residues = sorted((row for row in rows if row["window"] == window), key=lambda row: row["time"])
        if len(residues) < 2:
            raise MeasureError(f"window {window:g} has {len(residues)} residues")
        steady = residues[-1]["residue"]
        valid_from = None
        for row in residues:
            error = abs(row["residue"] - steady) / 4
            errors.append(error)
            lines.append("window %d residue at %.1f ns %.3f mV common %.1f mV error %.4f mV" % (
                window, row["time"] * 1e9, row["residue"] * 1e3, row["common"] * 1e3, error * 1e3))
            if error > WAKE_LIMIT:
                valid_from = None
            elif valid_from is None:
                valid_from = row
        times.append(valid_from["time"] - PH2_FALL_BEFORE_HOLD - releases[window])
    lines.append("error_mv = %.5f" % (max(errors) * 1e3))
    lines.append("time_ns = %.2f" % (max(times) * 1e9))
    return lines


def hold_windows(text):
    """Output common mode against vcm and output differential where the next stage samples, in each
    window asleep before the release and from the release until init."""
    releases = {row["window"]: row["time"] for row in parse_records(text, "release", ["window", "time"])}
    inits = {}
    for row in parse_records(text, "init", ["window", "time"]):
        if row["window"] in inits:
            raise MeasureError(f"window {row['window']:g} has two init records")
        inits[row["window"]] = row["time"]
    if set(inits) != set(releases):
        raise MeasureError("init records of windows %s, releases of %s" % (sorted(inits), sorted(releases)))
    rows = parse_records(text, "hold", ["window", "time", "common", "differential"])
    unknown = {row["window"] for row in rows} - set(releases)
    if unknown:
        raise MeasureError("hold records of windows without a release: %s" % sorted(unknown))
    parts = []
    for window in sorted(releases):
        release, init = releases[window], inits[window]
        if init <= release:
            raise MeasureError(f"window {window:g} init at {init:g} s, not after its release at {release:g} s")
        own = [row for row in rows if row["window"] == window]
        if any(row["time"] >= init for row in own):
            raise MeasureError(f"window {window:g} has a hold record after init")
        for part, instants in (("asleep", [row for row in own if row["time"] <= release]),
                               ("released", [row for row in own if row["time"] > release])):
            if not instants:
                raise MeasureError(f"window {window:g} has no hold record {part}")
            parts.append(dict(window=window, part=part, instants=len(instants),
                              common=worst(instants, key=lambda row: abs(row["common"]))["common"],
                              differential=worst(instants, key=lambda row: abs(row["differential"]))["differential"]))
    return parts


def report_hold(text, vdd):
    """Worst output common mode against vcm and worst output differential before each init."""
    parts = hold_windows(text)
    lines = []
    for part in parts:
        lines.append("window %d %s, %d samples: common %+.3f mV differential %+.3f mV" % (
            part["window"], part["part"], part["instants"], part["common"] * 1e3, part["differential"] * 1e3))
    lines.append("hold_common_mv = %.6f" % (abs(worst(parts, key=lambda part: abs(part["common"]))["common"]) * 1e3))
    lines.append("hold_differential_mv = %.6f" % (
        abs(worst(parts, key=lambda part: abs(part["differential"]))["differential"]) * 1e3))
    return lines


def report_wake_hold(text, vdd):
    """Residues and wake-up time, then the held outputs before each init."""
    return report_wake(text, vdd) + report_hold(text, vdd)


THRESHOLD_FRACTIONS = [-0.625, -0.375, -0.125, 0.125, 0.375, 0.625]
THRESHOLD_FIELDS = ["period", "comparator", "vin", "vref", "d0", "d1", "d2", "d3", "d4", "d5"]


def threshold_brackets(text, vdd):
    """Bracket of each comparator's shift from c Vref, from every test point and its decision.

    A high decision puts the threshold below the test point and a low one above it, so each
    comparator's shift lies between the highest low point and the lowest high point."""
    rows = parse_records(text, "bisection", THRESHOLD_FIELDS)
    brackets = []
    for index, fraction in enumerate(THRESHOLD_FRACTIONS):
        own = [row for row in rows if row["comparator"] == index + 1]
        if not own:
            raise MeasureError(f"comparator {index + 1} was never tested")
        below = []
        above = []
        for row in rows:
            shift = row["vin"] - fraction * row["vref"]
            (above if row[f"d{index}"] > vdd / 2 else below).append(shift)
        if not below or not above:
            side = "high" if not below else "low"
            raise MeasureError(f"comparator {index + 1} decided {side} at every test point; "
                               "its threshold is outside the bisection range")
        vref = sum(row["vref"] for row in own) / len(own)
        brackets.append(dict(comparator=index + 1, ideal=fraction * vref,
                             low=max(below), high=min(above), tests=len(own)))
    return brackets


def report_thresholds(text, vdd):
    lines = []
    worst_shift = 0.0
    for bracket in threshold_brackets(text, vdd):
        low, high = bracket["low"], bracket["high"]
        # a low point above a high one means the decision moved between tests: keep both ends
        note = "" if low <= high else " (decisions overlap)"
        middle = (low + high) / 2
        bound = max(abs(low), abs(high))
        worst_shift = max(worst_shift, bound)
        lines.append("comparator %d ideal %.2f mV threshold %.2f mV shift %+.2f mV between %+.2f and %+.2f mV, %d tests%s" % (
            bracket["comparator"], bracket["ideal"] * 1e3, (bracket["ideal"] + middle) * 1e3, middle * 1e3,
            low * 1e3, high * 1e3, bracket["tests"], note))
        lines.append("threshold%d_mv = %.3f" % (bracket["comparator"], (bracket["ideal"] + middle) * 1e3))
    lines.append("threshold_shift_mv = %.3f" % (worst_shift * 1e3))
    return lines


def read_log(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")


def main(argv):
    if len(argv) != 2 or argv[1] not in REPORTS:
        print("usage: python3 -m lonmdac.measure {%s}" % ",".join(REPORTS), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", VDD_DEFAULT))
    try:
        lines = REPORTS[argv[1]](read_log(folder), vdd)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


REPORTS = {"conv": report_conv, "settle": report_settle, "wake": report_wake, "wake_hold": report_wake_hold,
           "thresholds": report_thresholds}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
