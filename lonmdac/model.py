"""Error-and-noise model of the stage with an ideal 8-bit back end."""

import json
import math
import os
import sys

import numpy

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

RATE = 5e6
AMPLIFY_S = 95e-9
# the agree bench's shortened amplify phase
SHORT_AMPLIFY_S = 50e-9
# agreement allowed there: 0.1 mV or 10% of the transistors' error, whichever is larger
SHORT_ALLOWANCE_V = 0.1e-3
SHORT_ALLOWANCE_FRACTION = 0.1
CENTRE = 16
TRIM_BITS = 5
# one trim code moves the gain by 0.045% (trim bench, every corner)
TRIM_STEP = 0.00045
BACK_END_BITS = 8
THRESHOLDS = [-5, -3, -1, 1, 3, 5]

# coherent test: 4096 points, bin 2039 (2.489 MHz at 5 MS/s), -1 dBFS
POINTS = 4096
SIGNAL_BIN = 2039
LEVEL_DBFS = -1.0
SEED = 1

# the settle testbench's inputs, as fractions of vref, one per conversion
SETTLE_FRACTIONS = [0.98, -0.98, 0.98, -0.36, 0.36]

REQUIRED = ["vref_v", "cf_f", "dac_f", "sampling_f", "summing_f", "loop_gain", "crossover_hz", "phase_margin_deg",
            "slew_v_per_s", "start_delay_s", "step_interval_s", "step_error_dac", "step_error_load",
            "output_noise_v2", "temp_c", "comparator_offsets_v"]
STEP_PATHS = ["dac", "load"]


class ModelError(Exception):
    pass


def ideal_parameters():
    """A stage of exact units, 80 dB of loop gain, a two-pole loop and no noise, offset or parasitic."""
    interval = 0.25e-9
    return dict(vref_v=0.5, cf_f=250e-15, dac_f=[125e-15] * 6, sampling_f=1.0e-12, summing_f=1.0e-12, loop_gain=1e4,
                crossover_hz=100e6, phase_margin_deg=70.0, slew_v_per_s=200e6, start_delay_s=3e-9,
                step_interval_s=interval, step_error_dac=two_pole_step(100e6, 70.0, interval, 601),
                step_error_load=[0.0] * 601,
                output_noise_v2=0.0, temp_c=27.0, comparator_offsets_v=[0.0] * 6, noisy=False)


def check(parameters):
    # a noiseless conversion takes no output noise, and the settling comparison simulates none
    required = [name for name in REQUIRED if name != "output_noise_v2" or parameters.get("noisy", True)]
    missing = [name for name in required if name not in parameters]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    for name in required:
        values = parameters[name] if isinstance(parameters[name], list) else [parameters[name]]
        if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"parameter {name} is not a finite number: {parameters[name]!r}")
    if len(parameters["dac_f"]) != 6 or len(parameters["comparator_offsets_v"]) != 6:
        raise ModelError("six dac units and six comparator offsets are needed")
    for name in ["vref_v", "cf_f", "sampling_f", "loop_gain", "crossover_hz", "slew_v_per_s", "step_interval_s"]:
        if parameters[name] <= 0:
            raise ModelError(f"parameter {name} must be positive: {parameters[name]}")
    if parameters["summing_f"] < parameters["sampling_f"]:
        raise ModelError("summing node capacitance %g F is less than its sampling units' %g F" % (
            parameters["summing_f"], parameters["sampling_f"]))
    tables = [parameters["step_error_" + path] for path in STEP_PATHS]
    if not all(isinstance(table, list) and len(table) >= 2 for table in tables):
        raise ModelError("a step response is not a table")
    if abs(tables[0][0] - 1) > 0.01:
        raise ModelError("the dac step response does not start at 1")
    if len({len(table) for table in tables}) != 1:
        raise ModelError("the step responses differ in length")


def trim_capacitance(cf, code, bit_weights=(1, 2, 4, 8, 16)):
    """Feedback capacitance with the trim array at a code; each bit adds its weight in steps."""
    weighted = sum(weight for bit, weight in enumerate(bit_weights) if (code >> bit) & 1)
    return cf * (1 + TRIM_STEP * (weighted - CENTRE))


def decisions(vin, parameters):
    """Comparator outputs d0..d5 (thermometer, d0 the lowest threshold) for each input."""
    vref = parameters["vref_v"]
    levels = numpy.array([k / 8 * vref + offset for k, offset in zip(THRESHOLDS, parameters["comparator_offsets_v"])])
    return (numpy.asarray(vin)[..., None] > levels).astype(int)


def static_residue(vin, thermometer, parameters, code=CENTRE, bit_weights=(1, 2, 4, 8, 16)):
    """Charge balance of the flip-around mdac, then the closed loop's finite gain.

    Every unit samples vin; in ph2 each dac unit moves to +vref or -vref by its own decision and Cf
    closes the loop, so R = (Ctotal vin - vref sum(Ci si)) / Cf / (1 + 1/T0)."""
    cf = trim_capacitance(parameters["cf_f"], code, bit_weights)
    units = numpy.array(parameters["dac_f"])
    signs = 2 * numpy.asarray(thermometer) - 1
    total = parameters["cf_f"] + units.sum()
    ideal = (total * numpy.asarray(vin) - parameters["vref_v"] * (signs * units).sum(axis=-1)) / cf
    return ideal / (1 + 1 / parameters["loop_gain"])


def closed_loop(parameters):
    """Natural frequency and damping of a two-pole loop from its crossover and phase margin.

    With T(s) = wu p2 / (s (s + p2)), PM = 90 deg - atan(wc / p2) and |T(jwc)| = 1; the closed loop is
    wu p2 / (s^2 + p2 s + wu p2)."""
    if not 0 < parameters["phase_margin_deg"] < 90:
        raise ModelError("phase margin outside the two-pole loop: %g deg" % parameters["phase_margin_deg"])
    crossover = 2 * math.pi * parameters["crossover_hz"]
    second_pole = crossover * math.tan(math.radians(parameters["phase_margin_deg"]))
    unity = crossover * math.sqrt(1 + (crossover / second_pole) ** 2)
    natural = math.sqrt(unity * second_pole)
    return natural, second_pole / (2 * natural), unity


def linear_error(error, slope, time, natural, damping):
    """Error of a second-order loop after time, from an error and its rate of change."""
    if damping < 1:
        ringing = natural * math.sqrt(1 - damping ** 2)
        return math.exp(-damping * natural * time) * (
            error * math.cos(ringing * time) + (slope + damping * natural * error) / ringing * math.sin(ringing * time))
    if damping == 1:
        return (error + (slope + natural * error) * time) * math.exp(-natural * time)
    spread = natural * math.sqrt(damping ** 2 - 1)
    fast, slow = -damping * natural - spread, -damping * natural + spread
    weight = (slope - slow * error) / (fast - slow)
    return weight * math.exp(fast * time) + (error - weight) * math.exp(slow * time)


def two_pole_step(crossover_hz, phase_margin_deg, interval, points):
    """Normalised step error of a two-pole loop, tabulated like the amplifier testbench's step."""
    natural, damping, _ = closed_loop(dict(crossover_hz=crossover_hz, phase_margin_deg=phase_margin_deg))
    return [linear_error(1.0, 0.0, index * interval, natural, damping) for index in range(points)]


def settling_error(target, parameters, amplify=AMPLIFY_S, previous=0.0):
    """Residue's distance from its settled value at the end of the amplify phase, as the next stage holds it.

    Alone, a residue V would settle as the frozen loop's small step, leaving V eD(t). The output starts
    from the ph1 reset (zero) and slews at SR until it meets that response at t0, the last time at
    which it moves faster than SR (V |eD'(t0)| = SR), then follows it: after slewing for
    ts = V (1 - eD(t0)) / SR, the distance at time t is V eD(t0 + t - ts). The next stage's load starts
    from the previous residue Vp and lets go of it as eL(t), which leaves a further - Vp eL(t)."""
    interval = parameters["step_interval_s"]
    table = numpy.asarray(parameters["step_error_dac"], dtype=float)
    times = interval * numpy.arange(len(table))
    window = amplify - parameters["start_delay_s"]
    if not 0 <= window <= times[-1]:
        raise ModelError("%.2f ns lies outside the step responses' %.2f ns" % (window * 1e9, times[-1] * 1e9))
    held = previous * float(numpy.interp(window, times, parameters["step_error_load"]))

    size = abs(target)
    sign = math.copysign(1.0, target)
    slew = parameters["slew_v_per_s"]
    faster = numpy.flatnonzero(size * numpy.abs(numpy.gradient(table, interval)) >= slew)
    if faster.size:
        meeting = faster[-1]
        slewing = size * (1 - table[meeting]) / slew
        if slewing >= window:
            return sign * (size - slew * window) - held
        window += meeting * interval - slewing
        if window > times[-1]:
            raise ModelError("%.2f ns lies outside the step responses' %.2f ns" % (window * 1e9, times[-1] * 1e9))
    return sign * size * float(numpy.interp(window, times, table)) - held


def sampling_noise_v2(parameters):
    """kT/C of both sides, input-referred and differential.

    The top-plate switch opens on the whole summing node, so each side keeps a charge of variance
    kT Csum, which the sampling units Cs turn into an input of variance kT Csum / Cs^2."""
    return 2 * BOLTZMANN * (parameters["temp_c"] + KELVIN) * parameters["summing_f"] / parameters["sampling_f"] ** 2


def stage_gain(parameters):
    return (parameters["cf_f"] + sum(parameters["dac_f"])) / parameters["cf_f"]


def input_noise_v2(parameters):
    """Sampling noise plus the amplify phase's output noise (from .noise) over the stage gain squared."""
    return sampling_noise_v2(parameters) + parameters["output_noise_v2"] / stage_gain(parameters) ** 2


def back_end(residue, vref):
    """Ideal 8-bit quantiser over R = +-Vref."""
    levels = 2 ** BACK_END_BITS
    return numpy.clip(numpy.floor((numpy.asarray(residue) + vref) / (2 * vref) * levels), 0, levels - 1).astype(int)


def digital_output(code, word):
    """Digital correction: dout = 128 (D + 3) + B."""
    return 2 ** (BACK_END_BITS - 1) * (numpy.asarray(code) + 3) + numpy.asarray(word)


def convert_samples(vin, parameters, rng, code=None, amplify=AMPLIFY_S):
    """One conversion per input: noise, decisions, settled residue, back end and correction."""
    check(parameters)
    trim = parameters.get("trim_code", CENTRE) if code is None else code
    vin = numpy.asarray(vin, dtype=float)
    noise = math.sqrt(input_noise_v2(parameters)) if parameters.get("noisy", True) else 0.0
    sampled = vin + noise * rng.standard_normal(vin.shape)
    thermometer = decisions(sampled, parameters)
    stage_code = thermometer.sum(axis=-1) - 3
    settled = static_residue(sampled, thermometer, parameters, trim)
    # the conversions follow one another, the first after a wake-up with the next stage at zero
    targets = settled.ravel()
    previous = numpy.concatenate(([0.0], targets[:-1]))
    errors = [settling_error(target, parameters, amplify, held) for target, held in zip(targets, previous)]
    residue = settled - numpy.array(errors).reshape(settled.shape)
    word = back_end(residue, parameters["vref_v"])
    return dict(thermometer=thermometer, code=stage_code, settled=settled, residue=residue, back_end=word,
                dout=digital_output(stage_code, word))


def trim_measure(parameters, bit_weights=(1, 2, 4, 8, 16)):
    """Gain measurement of the production trim on the model: forced decision, two dc inputs."""
    from lonmdac.trim import STEPS, gain_from_records

    def measure(codes):
        gains = {}
        for code in codes:
            records = trim_records(parameters, code, bit_weights)
            gains[code] = gain_from_records(records, STEPS)
        return gains
    return measure


def trim_records(parameters, code, bit_weights=(1, 2, 4, 8, 16)):
    """Residue records of the trim procedure, as its testbench prints them, for one code."""
    from lonmdac.trim import STEPS

    records = []
    vref = parameters["vref_v"]
    for ones, low, high in STEPS:
        forced = numpy.array([1] * ones + [0] * (6 - ones))
        for side, fraction in ((0, low), (1, high)):
            vin = fraction * vref
            residue = float(static_residue(vin, forced, parameters, code, bit_weights))
            records.append(dict(code=code, decision=ones, side=side, vin=vin, residue=residue))
    return records


def trimmed(parameters):
    """Parameters with the trim code that the production procedure picks on this model."""
    from lonmdac.trim import TrimError, choose_code

    try:
        found = choose_code(trim_measure(parameters))
    except TrimError as error:
        raise ModelError(f"trim: {error}")
    return dict(parameters, trim_code=found["code"])


def sine(parameters, points=POINTS, signal_bin=SIGNAL_BIN, level_dbfs=LEVEL_DBFS):
    """Coherent sine of the given level against a full scale of +-Vref."""
    amplitude = parameters["vref_v"] * 10 ** (level_dbfs / 20)
    return amplitude * numpy.sin(2 * math.pi * signal_bin * numpy.arange(points) / points + 0.1)


def spectrum_figures(samples, signal_bin):
    """SNDR and SFDR of a coherent record: no window, dc left out, the signal in one bin."""
    samples = numpy.asarray(samples, dtype=float)
    points = len(samples)
    if points < 16 or not 0 < signal_bin < points // 2:
        raise ModelError(f"signal bin {signal_bin} is not inside a record of {points} points")
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    power[1:-1] *= 2
    signal = power[signal_bin]
    if signal <= 0 or signal < power[1:].max():
        raise ModelError(f"bin {signal_bin} does not hold the largest tone")
    rest = numpy.delete(power[1:], signal_bin - 1)
    noise = rest.sum()
    spur = rest.max()
    if noise <= 0:
        raise ModelError("record has no noise or distortion at all")
    sndr = 10 * math.log10(signal / noise)
    return dict(sndr_db=sndr, sfdr_db=10 * math.log10(signal / spur), enob=(sndr - 1.76) / 6.02)


def sndr_run(parameters, seed=SEED, points=POINTS, signal_bin=SIGNAL_BIN):
    result = convert_samples(sine(parameters, points, signal_bin), parameters, numpy.random.default_rng(seed))
    return spectrum_figures(result["dout"], signal_bin), result


def settle_errors(parameters, fractions=SETTLE_FRACTIONS, amplify=AMPLIFY_S):
    """Input-referred settling error of the settle testbench's conversions (no noise)."""
    quiet = dict(parameters, noisy=False)
    vin = numpy.array(fractions) * parameters["vref_v"]
    result = convert_samples(vin, quiet, numpy.random.default_rng(SEED), amplify=amplify)
    return (result["settled"] - result["residue"]) / 4


def print_parameters(parameters):
    for name in sorted(parameters):
        value = parameters[name]
        if isinstance(value, list):
            value = " ".join("%.6g" % each for each in value)
        elif isinstance(value, float):
            value = "%.6g" % value
        print("parameter %s %s" % (name, value))


def environment():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ModelError("SIGNOFF_DIR is not set")
    return dict(folder=folder, header=header, netlist=netlist, root=os.getcwd(),
                vdd=float(os.environ.get("SIGNOFF_VDD", "1.2")), temp=float(os.environ.get("SIGNOFF_TEMP", "27")))


def model_bench():
    from lonmdac import blocks

    place = environment()
    parameters = blocks.characterise(place["folder"], place["header"], place["netlist"], place["root"],
                                     place["vdd"], place["temp"])
    parameters["temp_c"] = place["temp"]
    parameters = trimmed(parameters)
    print_parameters(parameters)
    with open(os.path.join(place["folder"], "parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)
    figures, result = sndr_run(parameters)
    worst = numpy.abs(result["settled"] - result["residue"]).max() / 4
    print("noise_uv = %.2f" % (math.sqrt(input_noise_v2(parameters)) * 1e6))
    print("settle_worst_mv = %.5f" % (worst * 1e3))
    print("enob = %.3f" % figures["enob"])
    print("sndr_db = %.3f" % figures["sndr_db"])
    print("sfdr_db = %.3f" % figures["sfdr_db"])


def compare(model, nominal, settled, label=""):
    """Model and transistors, input-referred, conversion by conversion; prints each and returns both."""
    conversions = sorted(nominal)
    if conversions != list(range(1, len(SETTLE_FRACTIONS) + 1)):
        raise ModelError("settle run conversions are %s, expected 1 to %d" % (conversions, len(SETTLE_FRACTIONS)))
    transistors = numpy.array([(settled[conversion] - nominal[conversion]) / 4 for conversion in conversions])
    for conversion, own, theirs in zip(conversions, model, transistors):
        print("%sconversion %d model %.4f mV transistors %.4f mV difference %+.4f mV" % (
            label, conversion, own * 1e3, theirs * 1e3, (own - theirs) * 1e3))
    return numpy.asarray(model), transistors


def agree_bench():
    from lonmdac import blocks
    from lonmdac.measure import settle_pairs

    place = environment()
    parameters = blocks.characterise(place["folder"], place["header"], place["netlist"], place["root"],
                                     place["vdd"], place["temp"], comparators=False, noise=False)
    parameters.setdefault("comparator_offsets_v", [0.0] * 6)
    parameters["temp_c"] = place["temp"]
    print_parameters(parameters)
    centred = dict(parameters, trim_code=CENTRE)

    # the short run shares the long one's reference: the same conversions with a longer period
    rows = blocks.settle_run(place["folder"], place["header"], place["netlist"], place["root"], [SHORT_AMPLIFY_S])
    phases = sorted({row["amplify"] for row in rows})
    if len(phases) != 3 or not math.isclose(phases[0], SHORT_AMPLIFY_S, rel_tol=1e-6):
        raise ModelError("settle run amplify phases are %s, expected %g s and two longer" % (phases, SHORT_AMPLIFY_S))
    nominal, settled = settle_pairs([row for row in rows if row["amplify"] != phases[0]])
    short, _ = settle_pairs([row for row in rows if row["amplify"] != phases[1]])

    model, transistors = compare(settle_errors(centred, amplify=phases[1]), nominal, settled)
    print("model_settle_mv = %.5f" % (numpy.abs(model).max() * 1e3))
    print("transistor_settle_mv = %.5f" % (numpy.abs(transistors).max() * 1e3))
    print("settle_delta_mv = %.5f" % (numpy.abs(model - transistors).max() * 1e3))

    model, transistors = compare(settle_errors(centred, amplify=phases[0]), short, settled,
                                 "amplify %.0f ns " % (phases[0] * 1e9))
    worst = numpy.abs(transistors).max()
    delta = numpy.abs(model - transistors).max()
    allowance = max(SHORT_ALLOWANCE_V, SHORT_ALLOWANCE_FRACTION * worst)
    print("short_amplify_ns = %.1f" % (phases[0] * 1e9))
    print("short_model_mv = %.5f" % (numpy.abs(model).max() * 1e3))
    print("short_transistor_mv = %.5f" % (worst * 1e3))
    print("short_delta_mv = %.5f" % (delta * 1e3))
    print("short_allowance_mv = %.5f" % (allowance * 1e3))
    print("short_agreement = %.4f" % (delta / allowance))


BENCHES = {"model": model_bench, "agree": agree_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m lonmdac.model {%s}" % ",".join(BENCHES), file=sys.stderr)
        return 2
    from lonmdac.blocks import BlockError
    from lonmdac.measure import MeasureError
    try:
        BENCHES[argv[1]]()
    except (ModelError, BlockError, MeasureError) as error:
        print(f"model {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
