"""Production trim of the interstage gain."""

import math
import os
import subprocess
import sys
import tempfile

from lonmdac.measure import MeasureError, parse_records

IDEAL_GAIN = 4.0
CODES = 32
CENTRE = 16
PERIOD_NS = 200.0
# the first conversion after the release is valid (wake_residues)
WARM_PERIODS = 1
WALK = 4

# forced decision (number of ones on force[5:0]) and the two dc inputs, as fractions of vref; with
# the decision fixed the dac term cancels in the step, so one decision gives the gain
STEPS = [(3, -0.1, 0.1)]
DRIFT_CONDITIONS = [(1.14, -40), (1.14, 125), (1.26, -40), (1.26, 125)]

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


OPTIONS = ".options method=gear rshunt=1e12 cshunt=1e-16 gmin=1e-11"
# a gain is a residue step of 0.4 V, so the looser charge tolerance's 15 uV moves it by 40 ppm, and the
# run takes 38% less time (doc/run_time.rst)
TRIM_OPTIONS = OPTIONS + " trtol=14 chgtol=1e-13"
MAX_STEP = "5n"


def tighter_reltol(text):
    """The deck again with reltol of 1e-4, for a run that stopped with a time step too small, or None.

    ngspice retries a rejected step from the failed newton iterate, so one diverged attempt ends the run
    (doc/failures.rst); a tighter reltol takes other newton steps there."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith(OPTIONS)]
    if len(found) != 1 or "reltol" in lines[found[0]]:
        return None
    lines[found[0]] += " reltol=1e-4"
    return "\n".join(lines)


class TrimError(Exception):
    pass


def gain_from_records(records, steps=STEPS, field="residue"):
    """Mean residue step over input step, per forced decision."""
    by_point = {}
    for record in records:
        by_point[(int(record["decision"]), int(record["side"]))] = record
    gains = []
    for ones, _, _ in steps:
        low, high = by_point.get((ones, 0)), by_point.get((ones, 1))
        if low is None or high is None:
            raise TrimError(f"no residue pair for decision {ones - 3:+d}")
        step_in = high["vin"] - low["vin"]
        if step_in <= 0:
            raise TrimError(f"input step for decision {ones - 3:+d} is not positive")
        gains.append((high[field] - low[field]) / step_in)
    return sum(gains) / len(gains)


def gains_from_log(log, codes, steps=STEPS, name="trim", field="residue"):
    """Gain of each code from the residue records that the trim testbench prints; field "output" gives
    the gain of the stage's own output as ph2 falls."""
    try:
        records = parse_records(log, "step", ["code", "decision", "side", "vin", "residue", "output"])
    except MeasureError as error:
        raise TrimError(f"{name}: {error}")
    return {code: gain_from_records([record for record in records if int(record["code"]) == code], steps, field)
            for code in codes}


def gain_error_pct(gain):
    return (gain / IDEAL_GAIN - 1) * 100


def choose_code(measure):
    """Pick the trim code from gains at codes 0, 16 and 31; measure(codes) returns the gain of each."""
    first = measure([0, CENTRE, CODES - 1])
    g0, g16, g31 = first[0], first[CENTRE], first[CODES - 1]
    step = (g31 - g0) / (CODES - 1)
    if step == 0:
        raise TrimError("trim code does not move the gain")

    # a binary-weighted code puts code 16 half way; a reversed bit order puts it next to code 1
    predicted = g0 + step * CENTRE
    if abs(g16 - predicted) > abs(step) * 2:
        raise TrimError("gain at code 16 is %.3f steps off the line through codes 0 and 31: trim bits out of order"
                        % ((g16 - predicted) / step))

    # the two codes either side of the line's crossing share one run; it brackets the ideal gain
    # where the line holds, and a unit's mismatch or an uneven bit weight sends the walk on
    crossing = CENTRE + (IDEAL_GAIN - g16) / step
    low = max(0, min(CODES - 2, math.floor(crossing)))
    gains = {each: first[each] for each in (low, low + 1) if each in first}
    missing = [each for each in (low, low + 1) if each not in gains]
    if missing:
        gains.update(measure(missing))
    code = start = min(gains, key=lambda each: abs(gains[each] - IDEAL_GAIN))

    # walk from the better of the two towards the ideal gain until two measured neighbours bracket it;
    # a unit's mismatch can move a code off the line by more than a step
    for _ in range(WALK):
        toward = 1 if (IDEAL_GAIN - gains[code]) / step > 0 else -1
        neighbour = code + toward
        if not 0 <= neighbour < CODES:
            break
        if neighbour not in gains:
            gains.update(measure([neighbour]))
        if (gains[neighbour] - IDEAL_GAIN) * (gains[code] - IDEAL_GAIN) <= 0:
            break
        code = neighbour
    else:
        raise TrimError("no code within %d of code %d brackets the ideal gain" % (WALK, start))
    code = min(gains, key=lambda each: abs(gains[each] - IDEAL_GAIN))
    gain = gains[code]
    return dict(code=code, gain=gain, step_pct=step / IDEAL_GAIN * 100, span_pct=(g31 - g0) / IDEAL_GAIN * 100)


def stimulus(codes, steps, vdd):
    """Testbench lines for gain measurements: per code, forced decisions and two dc inputs each."""
    points = [(code, ones, side, value) for code in codes
              for ones, low, high in steps for side, value in ((0, low), (1, high))]
    periods = WARM_PERIODS + len(points)
    fraction = []
    forces = {bit: [] for bit in range(6)}
    trims = {bit: [] for bit in range(5)}
    previous = points[0]
    for index, (code, ones, side, value) in enumerate(points):
        period = WARM_PERIODS + index
        change = (period - 1) * PERIOD_NS + 110
        fraction.append("%gn %g %gn %g" % (change, previous[3], change + 2, value))
        switch = period * PERIOD_NS + 10
        for bit in range(6):
            forces[bit].append("%gn %g %gn %g" % (switch, vdd if bit < previous[1] else 0, switch + 2, vdd if bit < ones else 0))
        for bit in range(5):
            trims[bit].append("%gn %g %gn %g" % (switch, vdd if (previous[0] >> bit) & 1 else 0,
                                                 switch + 2, vdd if (code >> bit) & 1 else 0))
        previous = (code, ones, side, value)
    first_code, first_ones = points[0][0], points[0][1]
    lines = ["vfraction fraction 0 pwl(0 %g %s)" % (points[0][3], " ".join(fraction))]
    lines.append("voffset offset 0 0")
    lines.append("vtestpin test 0 %g" % vdd)
    for bit in range(6):
        lines.append("vforce%d force%d 0 pwl(0 %g %s)" % (bit, bit, vdd if bit < first_ones else 0, " ".join(forces[bit])))
    for bit in range(5):
        lines.append("vtrim%d trim%d 0 pwl(0 %g %s)" % (bit, bit, vdd if (first_code >> bit) & 1 else 0,
                                                       " ".join(trims[bit])))
    return lines, points, periods


def deck(header, netlist, root, codes, steps, vdd, temp):
    lines, points, periods = stimulus(codes, steps, vdd)
    text = ["trim gain measurement",
            ".include %s" % header,
            ".include %s" % netlist,
            ".include %s" % os.path.join(root, "stage", "lonmdac.spice"),
            ".include %s" % os.path.join(root, "benches", "testbed.spice"),
            ".include %s" % STDCELLS,
            ".temp %g" % temp,
            ".param vdd=%g" % vdd,
            TRIM_OPTIONS,
            "vsupply vdd 0 {vdd}",
            "vclock1 clock1 0 pulse(0 {vdd} 0 0.2n 0.2n 94.8n 200n)",
            "vclock2 clock2 0 pulse(0 {vdd} 97.5n 0.2n 0.2n 94.8n 200n)",
            "vpd pd 0 pwl(0 {vdd} 90n {vdd} 90.2n 0)",
            "xtb vdd 0 sigp sign clock1 clock2 pd trim0 trim1 trim2 trim3 trim4 test force0 force1 force2 force3 force4 force5 testbed",
            "bsigp sigp 0 v = 0.6 + 0.5 * (v(fraction) * v(xtb.vrefsense) + v(offset))",
            "bsign sign 0 v = 0.6 - 0.5 * (v(fraction) * v(xtb.vrefsense) + v(offset))"]
    text += lines
    text += [".control",
             "save v(xtb.inp) v(xtb.inn) v(xtb.loadp) v(xtb.loadn) v(xtb.topp) v(xtb.topn) v(xtb.outp) v(xtb.outn)",
             "+ v(xtb.nexttop) v(xtb.ph2)",
             "tran %s %gn" % (MAX_STEP, periods * PERIOD_NS),
             "let vin = v(xtb.inp) - v(xtb.inn)",
             "let residue = v(xtb.loadp) - v(xtb.topp) - v(xtb.loadn) + v(xtb.topn)",
             "let output = v(xtb.outp) - v(xtb.outn)"]
    for index, (code, ones, side, _) in enumerate(points):
        period = WARM_PERIODS + index
        text.append("meas tran trim_vin find vin at=%gn" % (period * PERIOD_NS + 94))
        # the residue as the next stage holds it, once its top plates have opened; the stage's own
        # output as ph2 falls beside it
        late = period * PERIOD_NS + 150
        text.append("meas tran trim_residue find residue when v(xtb.nexttop)=0.5 fall=1 from=%gn" % late)
        text.append("meas tran trim_output find output when v(xtb.ph2)=0.5 fall=1 from=%gn" % late)
        text.append("echo step %d %d %d $&trim_vin $&trim_residue $&trim_output" % (code, ones, side))
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    return result.returncode, log


def simulate(folder, name, text):
    code, log = run_deck(folder, name, text)
    retry = tighter_reltol(text)
    if code != 0 and "timestep too small" in log.lower() and retry:
        print(f"trim: time step too small on {name}, run again with reltol = 1e-4")
        code, log = run_deck(folder, name + "_retry", retry)
        name += "_retry"
    if code != 0:
        raise TrimError(f"ngspice failed on {name} (exit {code})")
    for line in log.splitlines():
        if line.lower().startswith("error") or "failed" in line.lower() and "meas" in line.lower():
            raise TrimError(f"ngspice reported an error on {name}: {line.strip()}")
    return log


def measure_with_ngspice(folder, header, netlist, root, vdd, temp, steps=STEPS):
    def measure(codes):
        name = "gain_%s_%gV_%gC" % ("_".join("%02d" % code for code in codes), vdd, temp)
        log = simulate(folder, name, deck(header, netlist, root, codes, steps, vdd, temp))
        gains = gains_from_log(log, codes, steps, name)
        outputs = gains_from_log(log, codes, steps, name, field="output")
        for code in codes:
            print("gain at code %d, %g V, %g C: %.5f (stage output %.5f)" % (code, vdd, temp, gains[code], outputs[code]))
        return gains
    return measure


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"trim: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="trim")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        found = choose_code(measure_with_ngspice(folder, header, netlist, root, vdd, temp))
        drift = []
        for corner_vdd, corner_temp in DRIFT_CONDITIONS:
            measure = measure_with_ngspice(folder, header, netlist, root, corner_vdd, corner_temp)
            drift.append(abs(gain_error_pct(measure([found["code"]])[found["code"]])))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("code = %d" % found["code"])
    print("step_pct = %.4f" % found["step_pct"])
    print("span_pct = %.4f" % found["span_pct"])
    print("gain_error_pct = %.4f" % abs(gain_error_pct(found["gain"])))
    print("drift_error_pct = %.4f" % max(drift))
    return 0


if __name__ == "__main__":
    sys.exit(main())
