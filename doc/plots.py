"""Generates the datasheet's PNG plots in doc/ from a signoff run (its run folders and spec/values.csv) and from
the error model (lonmdac/model.py) with the parameters that the run's model bench wrote at tt."""

import argparse
import json
import math
import os
import re
import sys

import numpy
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

import results
from lonmdac import model
from lonmdac.trim import TrimError, gain_error_pct

SIZE = (6, 3.5)
DPI = 100
LIMIT_MV = 0.49
TYPICAL = "tt"
COLOURS = pyplot.get_cmap("tab10").colors
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

# settle testbench timing within each 200 ns period: ph2 rises and falls on the pin, and the next
# stage's residue is read once its top plates have opened, before its input switches open
SETTLE_PERIOD_NS = 200.0
PH2_RISE_NS = 97.5
PH2_FALL_NS = 192.5
HOLD_NS = 192.9


class PlotError(Exception):
    pass


class Run:
    """A signoff output folder: its values.csv, its run folders and the commit it is named with."""

    def __init__(self, folder):
        self.folder = folder
        config = results.load_config(results.CONFIG)
        self.corners = config["corners"]
        self.rows = {row.name: row for row in config["rows"]}
        self.values = results.read_values(os.path.join(folder, "spec", "values.csv"), config["rows"], self.corners)
        self.label = f"{folder}, {results.commit()}"

    def entries(self, row, corner=None):
        """The row's entries that are not mismatch samples, at one corner or all."""
        return [value for value in self.values if value.row == row and value.where.sample is None
                and not value.where.statistic and (corner is None or value.where.corner == corner)]

    def needed(self, row, corner=None):
        """One entry for each run of the row, the first printed; a row with none fails."""
        found = {}
        for entry in self.entries(row, corner):
            found.setdefault(entry.text, entry)
        if not found:
            raise PlotError(f"{self.folder}/spec/values.csv has no {row} figure" + f" at {corner}" * bool(corner))
        return list(found.values())

    def path(self, bench, entry, *names):
        """The first of names that exists in the entry's run folder of a bench."""
        folder = os.path.join(self.folder, "spec", bench, results.folder_name(entry.text))
        for name in names:
            path = os.path.join(folder, name)
            if os.path.isfile(path):
                return path
        raise PlotError(f"missing {' or '.join(os.path.join(folder, name) for name in names)}")

    def source(self, bench, entry):
        return results.run_source(self.folder, bench, entry)


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def read_columns(path, columns):
    """A wrdata file: pairs of (scale, value) columns, the scale repeated before each value."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 * columns or len(data) < 2:
        raise PlotError(f"{path}: {data.shape[1]} columns and {len(data)} lines, expected {2 * columns} columns")
    if not numpy.array_equal(data[:, 0], data[:, 2]):
        raise PlotError(f"{path}: the scale columns differ")
    if not numpy.isfinite(data).all():
        raise PlotError(f"{path}: a value is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def records(text, pattern, path, least=1):
    """Float groups of every line that matches; a line that starts like one and does not match fails."""
    found = []
    head = pattern.split(" ")[0]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(head + " "):
            continue
        match = re.fullmatch(pattern, line.strip())
        if not match:
            raise PlotError(f"{path} line {number}: unreadable line: {line.strip()}")
        found.append([float(group) for group in match.groups()])
    if len(found) < least:
        raise PlotError(f"{path}: no '{head}' lines")
    return found


def model_parameters(run):
    """The tt parameters that the model bench wrote, or the ideal ones when the run has no model figures."""
    model_rows = [name for name, row in run.rows.items() if row.bench == "model"]
    entries = [entry for name in model_rows for entry in run.entries(name, TYPICAL)]
    if not entries:
        print(f"plots: {run.folder} has no model figures at {TYPICAL}; the model plots use ideal parameters",
              file=sys.stderr)
        return model.ideal_parameters(), "model with ideal parameters (no model run)"
    path = run.path("model", entries[0], "parameters.json")
    try:
        parameters = json.loads(read_text(path))
        model.check(parameters)
    except (ValueError, model.ModelError) as error:
        raise PlotError(f"{path}: {error}")
    return parameters, f"model at {TYPICAL}"


def save(figure, path, run):
    try:
        figure.savefig(path, dpi=DPI, metadata={"Description": f"generated by doc/plots.py from {run.folder}"})
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error.strerror}")
    pyplot.close(figure)
    print(f"wrote {os.path.relpath(path)}")


def title(axes, first, run):
    axes.set_title(f"{first}\nrun {run.label}", fontsize=8)


def residue_transfer(run, parameters, label):
    entry = run.needed("function_tt" if "function_tt" in run.rows else "function", TYPICAL)[0]
    path = run.path("conv", entry, "post.log")
    points = records(read_text(path), r"point (\d+) vin " + NUMBER + r" mV code ([-+]?\d+) residue " + NUMBER
                     + r" mV vref " + NUMBER + r" mV error " + NUMBER + " mV", path)
    vref = parameters["vref_v"]
    quiet = dict(parameters, noisy=False)
    vin = numpy.linspace(-vref, vref, 2801)
    result = model.convert_samples(vin, quiet, numpy.random.default_rng(model.SEED))
    figure, axes = pyplot.subplots(figsize=SIZE)
    for code in range(-3, 4):
        chosen = result["code"] == code
        colour = COLOURS[code + 3]
        axes.plot(vin[chosen] * 1e3, result["residue"][chosen] * 1e3, color=colour, linewidth=1.5, label=f"{code:+d}")
        # the line of each code beyond its own range, where a forced decision puts the residue
        span = numpy.linspace(-1.3 * vref, 1.3 * vref, 1301)
        line = model.static_residue(span, numpy.array([1] * (code + 3) + [0] * (3 - code)), quiet,
                                    quiet.get("trim_code", model.CENTRE))
        axes.plot(span * 1e3, line * 1e3, color=colour, linewidth=0.6, linestyle=":")
    for _, vin_mv, code, residue_mv, _, _ in points:
        axes.plot(vin_mv, residue_mv, "o", color=COLOURS[int(code) + 3], markeredgecolor="black", markersize=5)
    axes.plot([], [], "o", color="white", markeredgecolor="black", label="transistors")
    axes.set_xlim(-vref * 1e3 * 1.05, vref * 1e3 * 1.05)
    axes.set_ylim(-vref * 1e3 * 1.15, vref * 1e3 * 1.15)
    axes.set_xlabel("input (mV, differential)")
    axes.set_ylabel("residue (mV)")
    axes.grid(alpha=0.3)
    axes.legend(title="code", fontsize=7, title_fontsize=7, loc="center left", bbox_to_anchor=(1, 0.5))
    title(axes, f"Residue, {label}; conv at {entry.where.corner}, {run.source('conv', entry)}", run)
    figure.tight_layout()
    return "residue_transfer.png", figure


def settling(run):
    run.needed("settle_error")
    entry = max(run.entries("settle_error"), key=lambda each: each.value)
    path = run.path("settle", entry, "post.log")
    conversions = records(read_text(path), r"conversion (\d+) residue " + NUMBER + r" mV settled " + NUMBER
                          + r" mV error " + NUMBER + " mV", path)
    largest = max(abs(residue) for _, residue, _, _ in conversions)
    full = [each for each in conversions if abs(each[1]) >= 0.9 * largest]
    conversion = int(max(full, key=lambda each: each[3])[0])
    time, (output, residue) = read_columns(run.path("settle", entry, "settle_waveform", "settle_waveform.data"), 2)
    start = conversion * SETTLE_PERIOD_NS
    time_ns = time * 1e9 - start
    if time_ns[0] > PH2_RISE_NS - 5 or time_ns[-1] < HOLD_NS + 3:
        raise PlotError(f"the settle waveform of {entry.text} does not cover conversion {conversion}")
    final = numpy.interp(PH2_FALL_NS, time_ns, residue)
    held = numpy.interp(HOLD_NS, time_ns, residue) * 1e3
    measured = next(each[1] for each in conversions if int(each[0]) == conversion)
    if abs(held - measured) > 0.01:
        raise PlotError(f"the settle waveform holds {held:.3f} mV for conversion {conversion}, post.log {measured:.3f} mV: "
                        "the testbench timing has moved from the one plotted")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
    shown = (time_ns >= PH2_RISE_NS - 5) & (time_ns <= HOLD_NS + 3)
    left.plot(time_ns[shown], output[shown] * 1e3, label="amplifier output", linewidth=1)
    left.plot(time_ns[shown], residue[shown] * 1e3, label="next stage's sample", linewidth=1)
    for edge in (PH2_RISE_NS, PH2_FALL_NS):
        left.axvline(edge, color="grey", linewidth=0.6, linestyle="--")
    left.set_xlabel("time in the period (ns)")
    left.set_ylabel("residue (mV)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    amplify = (time_ns >= PH2_RISE_NS) & (time_ns < PH2_FALL_NS)
    distance = numpy.abs(residue[amplify] - final) / 4 * 1e3
    right.semilogy(time_ns[amplify], numpy.maximum(distance, 1e-4), linewidth=1)
    right.axhline(LIMIT_MV, color="red", linewidth=0.8, label="0.49 mV")
    right.set_ylim(1e-4, 1e3)
    right.set_xlabel("time in the period (ns)")
    right.set_ylabel("from the end of ph2, input-ref. (mV)")
    right.legend(fontsize=7)
    right.grid(alpha=0.3, which="both")
    figure.suptitle(f"Settling of conversion {conversion} at {entry.text} (worst corner, {entry.value:g} mV), "
                    f"{run.source('settle', entry)}\nrun {run.label}", fontsize=8)
    figure.tight_layout()
    return "settling.png", figure


def loop_gain(run):
    entries = run.needed("ota_pm")
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    sources = []
    for index, entry in enumerate(entries):
        log_path = run.path("loop", entry, "run.log")
        match = re.search(r"(?m)^code 16 differential loop.*\n(?:.*\n)*?pm_deg = " + NUMBER, read_text(log_path))
        if not match:
            raise PlotError(f"{log_path}: no phase margin at code 16")
        margin = float(match.group(1))
        if not any(math.isclose(margin, value.value, rel_tol=1e-9) for value in run.entries("ota_pm", entry.where.corner)):
            raise PlotError(f"{log_path}: the phase margin at code 16 ({margin:g}) is not among the values of ota_pm")
        frequency, (magnitude, phase) = read_columns(run.path("loop", entry, "loop_gain_16", "loop_gain_16.data"), 2)
        colour = COLOURS[index % len(COLOURS)]
        upper.semilogx(frequency, 20 * numpy.log10(magnitude), color=colour, linewidth=1,
                       label=f"{entry.text}, {margin:.1f} deg")
        lower.semilogx(frequency, phase, color=colour, linewidth=1)
        sources.append(run.source("loop", entry))
    upper.axhline(0, color="grey", linewidth=0.6)
    lower.axhline(-180, color="grey", linewidth=0.6)
    lower.set_ylim(-360, 30)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=6, title="phase margin", title_fontsize=6)
    upper.grid(alpha=0.3, which="both")
    lower.grid(alpha=0.3, which="both")
    least = min(run.entries("ota_pm"), key=lambda each: each.value)
    figure.suptitle(f"Differential loop gain, trim code 16, {' and '.join(dict.fromkeys(sources))}; least margin "
                    f"over codes 0, 16, 31: {least.value:.1f} deg at {least.text}\nrun {run.label}", fontsize=8)
    figure.tight_layout()
    return "loop_gain.png", figure


def spectrum(run, parameters, label):
    figures, result = model.sndr_run(parameters)
    for entry in run.entries("sndr", TYPICAL):
        if abs(entry.value - figures["sndr_db"]) > 0.01:
            raise PlotError(f"the model gives {figures['sndr_db']:.3f} dB from parameters.json, the run "
                            f"{entry.value:.3f} dB at {entry.text}")
    codes = numpy.asarray(result["dout"], dtype=float)
    points = len(codes)
    amplitude = numpy.abs(numpy.fft.rfft(codes - codes.mean())) * 2 / points
    full_scale = 2 ** (model.BACK_END_BITS + 2) / 2
    level = 20 * numpy.log10(numpy.maximum(amplitude, 1e-12) / full_scale)
    frequency = numpy.arange(len(level)) * model.RATE / points / 1e6
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, model.RATE / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.grid(alpha=0.3)
    tone = model.SIGNAL_BIN * model.RATE / points / 1e6
    axes.set_title(f"Output spectrum, {label}: SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.2f} dB\n"
                   f"{points} points, {model.LEVEL_DBFS:g} dBFS at {tone:.3f} MHz, run {run.label}", fontsize=8)
    figure.tight_layout()
    return "spectrum.png", figure


def trim_gain(run, parameters, label):
    entry = run.needed("gain_error", TYPICAL)[0]
    path = run.path("trim", entry, "command.log")
    gains = records(read_text(path), r"gain at code (\d+), " + NUMBER + " V, " + NUMBER + " C: " + NUMBER
                    + r" \(stage output " + NUMBER + r"\)", path)
    model_gains = model.trim_measure(parameters)(range(2 ** model.TRIM_BITS))
    codes = sorted(model_gains)
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(codes, [gain_error_pct(model_gains[code]) for code in codes], linewidth=1, label=label)
    at = run.rows["gain_error"].at
    nominal = [(code, gain) for code, vdd, temp, gain, _ in gains if (vdd, temp) == (at["vdd"], at["temp"])]
    others = [(code, vdd, temp, gain) for code, vdd, temp, gain, _ in gains if (vdd, temp) != (at["vdd"], at["temp"])]
    axes.plot([code for code, _ in nominal], [gain_error_pct(gain) for _, gain in nominal], "o", markersize=5,
              label=f"transistors, {at['vdd']:g} V, {at['temp']:g} C")
    if others:
        supplies = " and ".join("%g" % vdd for vdd in sorted({each[1] for each in others}))
        temperatures = " and ".join("%g" % temp for temp in sorted({each[2] for each in others}))
        axes.plot([each[0] for each in others], [gain_error_pct(each[3]) for each in others], "x", markersize=5,
                  label=f"transistors, {supplies} V, {temperatures} C")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("gain error (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    title(axes, f"Interstage gain against trim code at {entry.where.corner}, {run.source('trim', entry)}", run)
    figure.tight_layout()
    return "trim_gain.png", figure


def wake(run):
    entries = run.needed("wake_residues")
    figure, axes = pyplot.subplots(figsize=SIZE)
    sources = []
    for index, entry in enumerate(entries):
        post = run.path("wake", entry, "post.log")
        log = run.path("wake", entry, "run.log")
        releases = {int(window): time * 1e9 for window, time in records(read_text(log), r"release (\d+) " + NUMBER, log)}
        # the post log also holds the held outputs before init, on lines of their own
        residue_lines = "\n".join(line for line in read_text(post).splitlines() if " residue at " in line)
        residues = records(residue_lines, r"window (\d+) residue at " + NUMBER + r" ns " + NUMBER + r" mV common "
                           + NUMBER + r" mV error " + NUMBER + " mV", post)
        colour = COLOURS[index % len(COLOURS)]
        for window in sorted(releases):
            own = [(time - releases[window], error) for number, time, _, _, error in residues if int(number) == window]
            if not own:
                raise PlotError(f"{post}: no residues after release {window}")
            # the last residue of a window is the steady value that the others are measured from
            axes.semilogy([time for time, _ in own[:-1]], [max(error, 1e-4) for _, error in own[:-1]], "o-",
                          color=colour, markersize=3, linewidth=0.8, label=entry.text if window == min(releases) else None)
        sources.append(run.source("wake", entry))
    axes.axhline(LIMIT_MV, color="red", linewidth=0.8, label="0.49 mV")
    axes.set_ylim(5e-5, 2)
    axes.set_xlabel("time from the release (ns)")
    axes.set_ylabel("from the steady residue, input-ref. (mV)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    title(axes, f"Residues after each release at each corner run, {' and '.join(dict.fromkeys(sources))}", run)
    figure.tight_layout()
    return "wake.png", figure


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=results.RUN, help="signoff output folder (default %(default)s)")
    parser.add_argument("--out", default=HERE, help="folder for the PNG files (default doc/)")
    args = parser.parse_args(argv[1:])
    try:
        os.makedirs(args.out, exist_ok=True)
        run = Run(args.run)
        parameters, label = model_parameters(run)
        # every plot is drawn before any is written, so a missing input leaves the old set whole
        figures = [residue_transfer(run, parameters, label), settling(run), loop_gain(run),
                   spectrum(run, parameters, label), trim_gain(run, parameters, label), wake(run)]
        for name, figure in figures:
            save(figure, os.path.join(args.out, name), run)
    except OSError as error:
        print(f"plots: cannot make {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    except (PlotError, results.ResultsError, model.ModelError, TrimError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
