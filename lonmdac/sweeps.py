"""Long model runs that CI leaves out: linearity over every code, long spectra, SNDR against frequency."""

import json
import math
import sys

import numpy

from lonmdac import model

CODES = 1024
RAMP_PER_CODE = 64
LONG_POINTS = 65536
LONG_BIN = 32603
FREQUENCY_BINS = [67, 509, 1021, 1531, 2039]


def load(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        raise model.ModelError(f"cannot read parameters from {path}: {error}")
    model.check(parameters)
    return parameters


def linearity(parameters):
    """DNL and INL in LSB from a noiseless ramp over the whole input range, 64 points a code."""
    quiet = dict(parameters, noisy=False)
    vref = parameters["vref_v"]
    points = CODES * RAMP_PER_CODE
    ramp = (numpy.arange(points) + 0.5) / points * 2 * vref - vref
    dout = model.convert_samples(ramp, quiet, numpy.random.default_rng(model.SEED))["dout"]
    counts = numpy.bincount(dout, minlength=CODES)[1:CODES - 1]
    dnl = counts / RAMP_PER_CODE - 1
    inl = numpy.cumsum(dnl)
    inl -= numpy.linspace(inl[0], inl[-1], len(inl))
    missing = int((counts == 0).sum())
    return dict(dnl=dnl, inl=inl, missing=missing)


def frequency_sweep(parameters, seed=model.SEED):
    rows = []
    for signal_bin in FREQUENCY_BINS:
        figures, _ = model.sndr_run(parameters, seed, model.POINTS, signal_bin)
        rows.append((signal_bin * model.RATE / model.POINTS, figures))
    return rows


def long_spectrum(parameters, seed=model.SEED):
    figures, result = model.sndr_run(parameters, seed, LONG_POINTS, LONG_BIN)
    return figures, result["dout"]


def main(argv):
    if len(argv) != 3 or argv[1] not in ("linearity", "frequency", "spectrum"):
        print("usage: python3 -m lonmdac.sweeps {linearity,frequency,spectrum} PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = load(argv[2])
        if argv[1] == "linearity":
            result = linearity(parameters)
            print("dnl_lsb = %.4f" % numpy.abs(result["dnl"]).max())
            print("inl_lsb = %.4f" % numpy.abs(result["inl"]).max())
            print("missing_codes = %d" % result["missing"])
        elif argv[1] == "frequency":
            for frequency, figures in frequency_sweep(parameters):
                print("frequency %.4f MHz sndr %.2f dB sfdr %.2f dB" % (frequency / 1e6, figures["sndr_db"], figures["sfdr_db"]))
        else:
            figures, _ = long_spectrum(parameters)
            print("points = %d" % LONG_POINTS)
            print("frequency_mhz = %.5f" % (LONG_BIN * model.RATE / LONG_POINTS / 1e6))
            print("sndr_db = %.3f" % figures["sndr_db"])
            print("sfdr_db = %.3f" % figures["sfdr_db"])
    except model.ModelError as error:
        print(f"sweeps {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
