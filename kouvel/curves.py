"""The datasheet's curves.

    python3 -m kouvel.curves sndr PARAMS PNG      SNDR against amplitude from the model, both modes
    python3 -m kouvel.curves offset RUN PNG       comparator offset histogram of a signoff run's folder
    python3 -m kouvel.curves bode RECORD PNG      OTA1's loop gain from benches/ota1_ac.sp's table
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy

from kouvel import model, spectrum

# Amplitude sweep: 16384 samples with 17 sine cycles keep each run to a few seconds, and put
# the fourth harmonic in either mode's band.
AMPLITUDES_DBFS = [-100, -80, -60, -40, -20, -10, -6, -3, -2, -1, 0]
SWEEP_SAMPLES = 16384
SWEEP_CYCLES = 17
SNDR_TARGET_DB = 80

OFFSET_ROW = "comparator_offset"
OFFSET_BENCH = "offset"
OFFSET_FIGURE = "abs_lsb"
OFFSET_LIMIT_STEPS = 0.25
OFFSET_SAMPLES = 30
OFFSET_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


class CurveError(ValueError):
    """Input that cannot give its curve."""


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def commit(folder):
    """Short commit of the checkout holding folder, marked when the checkout has changes."""
    def git(*arguments):
        return subprocess.run(["git", "-C", folder] + list(arguments), capture_output=True,
                              text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise CurveError(f"{folder} is not in a git checkout, so its commit is unknown")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/*.png")
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


# SNDR against amplitude

def parameter_names(path):
    names = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                names.append(line.split()[0])
    return names


def sndr_sweep(params, slow, folder):
    rate, band = model.sample_rate(slow), model.BANDS_HZ[slow]
    results = []
    for amplitude_dbfs in AMPLITUDES_DBFS:
        codes, *_ = model.run_model(params, slow, folder, samples=SWEEP_SAMPLES,
                                    cycles=SWEEP_CYCLES, amplitude=10 ** (amplitude_dbfs / 20))
        measurement = spectrum.measure(model.levels_of(codes), rate,
                                       SWEEP_CYCLES * rate / SWEEP_SAMPLES, band,
                                       length=SWEEP_SAMPLES)
        results.append(measurement.sndr_db)
    return results


def plot_sndr(params, picture, folder):
    label = os.path.relpath(os.path.abspath(params), model.ROOT)
    curves = {}
    for slow in (False, True):
        mode = "slow" if slow else "fast"
        curves[mode] = sndr_sweep(params, slow, os.path.join(folder, mode))
        for amplitude_dbfs, sndr_db in zip(AMPLITUDES_DBFS, curves[mode]):
            print(f"sndr_{mode}_db at {amplitude_dbfs:g} dBFS = {sndr_db:.2f}")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axis.plot(AMPLITUDES_DBFS, curves["fast"], "o-", markersize=3, label="fast, 25 kHz band")
    axis.plot(AMPLITUDES_DBFS, curves["slow"], "s--", markersize=3, label="slow, 6.25 kHz band")
    axis.axhline(SNDR_TARGET_DB, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    set_names = ", ".join(parameter_names(params)) or "none"
    axis.set_title(f"Model, {label}, {SWEEP_SAMPLES} samples a point\nmake sndr-curve at "
                   f"{commit(model.ROOT)}", fontsize=8)
    figure.text(0.01, 0.01, f"Set from the file: {set_names}.\nEvery other parameter is "
                "nominal; noise_rms, where set, is an estimate from .noise.", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(picture)
    plt.close(figure)


# Comparator offset histogram
#
# signoff leaves a row's values in spec/values.csv only when every run gave one. Otherwise the
# seeds are read from the offset testbench's own line in each run's log, and a run that gave no
# value is named in the figure.

@dataclass
class OffsetSeeds:
    values: dict
    missing: list
    netlist: str
    source: str


def offsets_from_table(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == OFFSET_ROW]
    values = {corner: {} for corner in OFFSET_CORNERS}
    netlists = set()
    for row in rows:
        match = re.match(r"(\S+) .*\bsample (\d+)\b", row["where"])
        if not match or match.group(1) not in values:
            raise CurveError(f"{path}: cannot place '{row['where']}'")
        corner, sample = match.group(1), int(match.group(2))
        if sample in values[corner]:
            raise CurveError(f"{path}: {corner} sample {sample} appears twice")
        values[corner][sample] = finite(row["value"], f"{path}: {corner} sample {sample}")
        netlists.add(row.get("netlist", ""))
    return values, ", ".join(sorted(netlists))


def offsets_from_logs(run):
    values = {corner: {} for corner in OFFSET_CORNERS}
    missing = []
    for corner in OFFSET_CORNERS:
        for sample in range(1, OFFSET_SAMPLES + 1):
            log = os.path.join(run, "spec", OFFSET_BENCH, f"{corner}_slow_0_sample_{sample}", "run.log")
            try:
                with open(log) as handle:
                    text = handle.read()
            except OSError as error:
                raise CurveError(f"cannot read {log}: {error}") from error
            found = re.findall(rf"^{OFFSET_FIGURE} = (\S+)$", text, re.M)
            if len(found) > 1:
                raise CurveError(f"{log} prints {OFFSET_FIGURE} {len(found)} times")
            if found:
                values[corner][sample] = finite(found[0], log)
            else:
                stopped = "Timestep too small" in text
                missing.append(f"{corner} sample {sample}"
                               + (" stopped with a time step too small" if stopped else " gave no value"))
    return values, missing


def finite(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise CurveError(f"{where}: {error}") from error
    if not math.isfinite(value):
        raise CurveError(f"{where}: {text} is not finite")
    return value


def offset_values(run, netlist=None):
    """Per-seed offsets of a run's comparator_offset row, by corner."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        values, table_netlist = offsets_from_table(path)
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    missing, source = [], "values.csv"
    if not any(values.values()):
        if not netlist:
            raise CurveError(f"{path} holds no {OFFSET_ROW} values; to read the runs' logs "
                             "instead, name their netlist (--netlist)")
        values, missing = offsets_from_logs(run)
        source = "the runs' logs"
    else:
        netlist = table_netlist
        for corner, samples in values.items():
            if len(samples) != OFFSET_SAMPLES:
                raise CurveError(f"{path}: {corner} has {len(samples)} samples, expected {OFFSET_SAMPLES}")
    ordered = {corner: [samples[key] for key in sorted(samples)] for corner, samples in values.items()}
    if not all(ordered.values()):
        raise CurveError(f"{run}: a corner has no offset value at all")
    return OffsetSeeds(ordered, missing, netlist, source)


def plot_offset(run, picture, run_name=None, netlist=None):
    seeds = offset_values(run, netlist)
    name = run_name or f"signoff run at {commit(run)}"
    for corner in OFFSET_CORNERS:
        values = seeds.values[corner]
        print(f"{corner}: {len(values)} seeds, mean {numpy.mean(values):.4f}, "
              f"largest {max(values):.4f} steps")
    for text in seeds.missing:
        print(f"no value: {text}", file=sys.stderr)

    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), dpi=100, sharex=True, sharey=True)
    edges = numpy.linspace(0, 0.3, 25)
    for axis, corner in zip(axes.flat, OFFSET_CORNERS):
        values = seeds.values[corner]
        axis.hist(values, bins=edges, color="tab:blue", edgecolor="white", linewidth=0.5)
        axis.axvline(OFFSET_LIMIT_STEPS, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}: {len(values)} seeds, largest {max(values):.3f}", fontsize=8)
        axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("|offset| (quantizer steps)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("seeds", fontsize=8)
    figure.suptitle(f"Comparator offset referred to the input, {OFFSET_SAMPLES} seeds a corner, "
                    f"fast mode, {seeds.netlist}\n{name}, from {seeds.source}", fontsize=8)
    bottom = 0
    if seeds.missing:
        figure.text(0.01, 0.01, "No value: " + "; ".join(seeds.missing) + ".", fontsize=7)
        bottom = 0.04
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(picture)
    plt.close(figure)


# OTA1 Bode plot

def read_bode(path):
    try:
        table = numpy.loadtxt(path, skiprows=1, ndmin=2)
        with open(path) as handle:
            names = handle.readline().split()
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from error
    wanted = ["frequency", "t1db", "t1ph", "t2db", "t2ph", "a1db"]
    missing = [name for name in wanted if name not in names]
    if missing or table.shape[1] != len(names) or len(table) < 10:
        raise CurveError(f"{path} is not the ota1_ac Bode table")
    if not numpy.all(numpy.isfinite(table)):
        raise CurveError(f"{path} holds a value that is not finite")
    return {name: table[:, names.index(name)] for name in wanted}


def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency, on the last fall through 0 dB, and the phase there."""
    for index in range(len(frequency) - 1, 0, -1):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            log_f = numpy.log10(frequency[index - 1]) + fraction * numpy.log10(
                frequency[index] / frequency[index - 1])
            phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
            return 10 ** log_f, phase
    raise CurveError("the loop gain never falls through 0 dB")


def plot_bode(record, picture, run_name=None):
    data = read_bode(record)
    name = run_name or f"make ota1-bode at {commit(model.ROOT)}"
    frequency = data["frequency"]

    plt = pyplot()
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    gain_axis.semilogx(frequency, data["a1db"], color="0.6", linestyle=":", linewidth=1,
                       label="OTA gain")
    for phase, style in (("1", "-"), ("2", "--")):
        gain_db, phase_deg = data[f"t{phase}db"], data[f"t{phase}ph"]
        unity_hz, margin_deg = crossover(frequency, gain_db, phase_deg)
        print(f"phase {phase}: crossover {unity_hz / 1e6:.2f} MHz, phase margin {margin_deg:.1f} degrees")
        label = f"loop gain, phase {phase}: {unity_hz / 1e6:.1f} MHz, {margin_deg:.0f} deg"
        gain_axis.semilogx(frequency, gain_db, linestyle=style, linewidth=1.2, label=label)
        phase_axis.semilogx(frequency, phase_deg, linestyle=style, linewidth=1.2,
                            label=f"phase {phase}")
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=7, loc="lower left")
    phase_axis.set_ylabel("180 + phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-90, 270)
    phase_axis.set_yticks(range(-90, 271, 90))
    phase_axis.legend(fontsize=7, loc="lower left")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.set_title(f"OTA1 with its integrator load, schematic, tt, fast mode\n{name}",
                        fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kouvel.curves")
    parser.add_argument("curve", choices=["sndr", "offset", "bode"])
    parser.add_argument("source")
    parser.add_argument("picture")
    parser.add_argument("--run-name", help="the run named in the title, when not the checkout's commit")
    parser.add_argument("--netlist", help="the offset runs' netlist, when read from their logs")
    parser.add_argument("--out", default=os.path.join(model.ROOT, "build", "sndr_curve"))
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.curve == "sndr":
            plot_sndr(arguments.source, arguments.picture, arguments.out)
        elif arguments.curve == "offset":
            plot_offset(arguments.source, arguments.picture, arguments.run_name, arguments.netlist)
        else:
            plot_bode(arguments.source, arguments.picture, arguments.run_name)
    except (CurveError, RuntimeError, subprocess.CalledProcessError, spectrum.SpectrumError,
            OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
