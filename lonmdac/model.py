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
SETTLE_FRACTIONS = [0.98, -0.98, 0.98, -0.98, 0.36, -0.36, 0.6]

REQUIRED = ["vref_v", "cf_f", "dac_f", "sampling_f", "loop_gain", "crossover_hz", "phase_margin_deg",
            "slew_v_per_s", "start_delay_s", "output_noise_v2", "temp_c", "comparator_offsets_v"]


class ModelError(Exception):
    pass


def ideal_parameters():
    """A stage of exact units, 80 dB of loop gain and no noise or offset."""
    return dict(vref_v=0.5, cf_f=250e-15, dac_f=[125e-15] * 6, sampling_f=1.0e-12, loop_gain=1e4,
                crossover_hz=100e6, phase_margin_deg=70.0, slew_v_per_s=200e6, start_delay_s=3e-9,
                output_noise_v2=0.0, temp_c=27.0, comparator_offsets_v=[0.0] * 6, noisy=False)


def check(parameters):
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    for name in REQUIRED:
        values = parameters[name] if isinstance(parameters[name], list) else [parameters[name]]
        if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"parameter {name} is not a finite number: {parameters[name]!r}")
    if len(parameters["dac_f"]) != 6 or len(parameters["comparator_offsets_v"]) != 6:
        raise ModelError("six dac units and six comparator offsets are needed")
    for name in ["vref_v", "cf_f", "sampling_f", "loop_gain", "crossover_hz", "slew_v_per_s"]:
        if parameters[name] <= 0:
            raise ModelError(f"parameter {name} must be positive: {parameters[name]}")
    if not 0 < parameters["phase_margin_deg"] < 90:
        raise ModelError("phase margin outside the two-pole model: %g deg" % parameters["phase_margin_deg"])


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
    """Natural frequency and damping of the amplify loop from its crossover and phase margin.

    With T(s) = wu p2 / (s (s + p2)), PM = 90 deg - atan(wc / p2) and |T(jwc)| = 1; the closed loop is
    wu p2 / (s^2 + p2 s + wu p2)."""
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


def settling_error(target, parameters, amplify=AMPLIFY_S):
    """Residue's distance from its settled value at the end of the amplify phase.

    The output starts from the ph1 reset (zero) and slews at SR while the distance left exceeds
    SR / wu, then follows the linear loop from that distance and slope."""
    natural, damping, unity = closed_loop(parameters)
    slew = parameters["slew_v_per_s"]
    window = amplify - parameters["start_delay_s"]
    size = abs(target)
    linear_from = slew / unity
    if size > linear_from:
        slewing = (size - linear_from) / slew
        if slewing >= window:
            return math.copysign(size - slew * window, target)
        remaining = linear_error(linear_from, -slew, window - slewing, natural, damping)
    else:
        remaining = linear_error(size, 0.0, window, natural, damping)
    return math.copysign(remaining, target)


def sampling_noise_v2(parameters):
    """kT/C of both sides' sampling capacitors, input-referred and differential."""
    return 2 * BOLTZMANN * (parameters["temp_c"] + KELVIN) / parameters["sampling_f"]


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


def convert_samples(vin, parameters, rng, code=None):
    """One conversion per input: noise, decisions, settled residue, back end and correction."""
    check(parameters)
    trim = parameters.get("trim_code", CENTRE) if code is None else code
    vin = numpy.asarray(vin, dtype=float)
    noise = math.sqrt(input_noise_v2(parameters)) if parameters.get("noisy", True) else 0.0
    sampled = vin + noise * rng.standard_normal(vin.shape)
    thermometer = decisions(sampled, parameters)
    stage_code = thermometer.sum(axis=-1) - 3
    settled = static_residue(sampled, thermometer, parameters, trim)
    residue = settled - numpy.array([settling_error(target, parameters) for target in settled.ravel()]).reshape(settled.shape)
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


def settle_errors(parameters, fractions=SETTLE_FRACTIONS):
    """Input-referred settling error of the settle testbench's conversions (no noise)."""
    quiet = dict(parameters, noisy=False)
    vin = numpy.array(fractions) * parameters["vref_v"]
    result = convert_samples(vin, quiet, numpy.random.default_rng(SEED))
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


def agree_bench():
    from lonmdac import blocks
    from lonmdac.measure import settle_pairs

    place = environment()
    parameters = blocks.characterise(place["folder"], place["header"], place["netlist"], place["root"],
                                     place["vdd"], place["temp"], comparators=False)
    parameters.setdefault("comparator_offsets_v", [0.0] * 6)
    parameters["temp_c"] = place["temp"]
    print_parameters(parameters)
    model = settle_errors(dict(parameters, trim_code=CENTRE))
    nominal, settled = settle_pairs(blocks.settle_run(place["folder"], place["header"], place["netlist"], place["root"]))
    conversions = sorted(nominal)
    if conversions != list(range(1, len(SETTLE_FRACTIONS) + 1)):
        raise ModelError("settle run conversions are %s, expected 1 to %d" % (conversions, len(SETTLE_FRACTIONS)))
    deltas = []
    for conversion in conversions:
        transistors = (settled[conversion] - nominal[conversion]) / 4
        delta = model[conversion - 1] - transistors
        deltas.append(abs(delta))
        print("conversion %d model %.4f mV transistors %.4f mV difference %+.4f mV" % (
            conversion, model[conversion - 1] * 1e3, transistors * 1e3, delta * 1e3))
    transistor_worst = max(abs(settled[c] - nominal[c]) / 4 for c in conversions)
    print("model_settle_mv = %.5f" % (numpy.abs(model).max() * 1e3))
    print("transistor_settle_mv = %.5f" % (transistor_worst * 1e3))
    print("settle_delta_mv = %.5f" % (max(deltas) * 1e3))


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
