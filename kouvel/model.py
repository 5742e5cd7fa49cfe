"""Runs the real-number model on a -3 dBFS sine and measures its output spectrum.

    python3 -m kouvel.model PARAMS [--slow] [--plot PNG] [--out DIR]

PARAMS is a parameter file of the model (model/kouvel_model.sv). The sine is coherent, 65
cycles in 65536 samples, so its harmonics up to the fifth fall in either mode's band.
"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy

from kouvel import spectrum
from kouvel.records import LEVELS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/model_tb.sv", "model/kouvel_model.sv", "rtl/kouvel_logic.sv"]
CKL_HZ = 30e6
SAMPLES = 65536
CYCLES = 65
BANDS_HZ = {False: 25e3, True: 6.25e3}


def sample_rate(slow):
    return CKL_HZ / (24 if slow else 6)


@dataclass
class Record:
    codes: numpy.ndarray
    x1: numpy.ndarray
    inputs: numpy.ndarray
    times: numpy.ndarray     # ns, of the PH1 falls
    valid: numpy.ndarray


def run_record(params, slow, folder, samples=SAMPLES, cycles=CYCLES, stop_on_invalid=True,
               amplitude=None, reset_ns=None, cks_cycle=None, sine_start_ns=None):
    """One run from the first valid frame on. With stop_on_invalid a frame with VALID low fails
    the run; without it, such frames are recorded with whatever CODE holds.

    amplitude is in FS. reset_ns and cks_cycle set when RSTN rises and on which CKL fall of a
    frame CKS rises, and sine_start_ns when the sine leaves zero; the testbench's own timing
    stands where they are None.
    """
    os.makedirs(folder, exist_ok=True)
    codes_path = os.path.join(folder, "codes.txt")
    program = os.path.join(folder, "model.vvp")
    compile_command = [
        "iverilog", "-g2012", "-o", program,
        f'-Pmodel_tb.PARAMS="{os.path.abspath(params)}"',
        f'-Pmodel_tb.CODES="{os.path.abspath(codes_path)}"',
        f"-Pmodel_tb.SLOW_MODE={int(slow)}",
        f"-Pmodel_tb.SAMPLES={samples}",
        f"-Pmodel_tb.CYCLES={cycles}",
        f"-Pmodel_tb.STOP_ON_INVALID={int(stop_on_invalid)}",
    ]
    if amplitude is not None:
        compile_command.append(f"-Pmodel_tb.AMPLITUDE={amplitude!r}")
    if reset_ns is not None:
        compile_command.append(f"-Pmodel_tb.RESET_NS={float(reset_ns)!r}")
    if cks_cycle is not None:
        compile_command.append(f"-Pmodel_tb.CKS_CYCLE={int(cks_cycle)}")
    if sine_start_ns is not None:
        compile_command.append(f"-Pmodel_tb.SINE_START_NS={float(sine_start_ns)!r}")
    compile_command += [os.path.join(ROOT, source) for source in SOURCES]
    subprocess.run(compile_command, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", program, "-none"], capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RuntimeError(f"the model run failed:\n{run.stdout}{run.stderr}")
    table = numpy.loadtxt(codes_path, ndmin=2)
    if table.shape != (samples, 5):
        raise RuntimeError(f"{codes_path} holds {table.shape[0]} codes, expected {samples}")
    return Record(table[:, 0].astype(int), table[:, 1], table[:, 2], table[:, 3], table[:, 4] > 0.5)


def run_model(params, slow, folder, samples=SAMPLES, cycles=CYCLES, amplitude=None,
              reset_ns=None, cks_cycle=None, sine_start_ns=None):
    """Codes, x1, inputs and times (ns) of the PH1 falls of one run, from the first valid frame on."""
    record = run_record(params, slow, folder, samples, cycles, True, amplitude, reset_ns,
                        cks_cycle, sine_start_ns)
    return record.codes, record.x1, record.inputs, record.times


def levels_of(codes):
    if codes.min() < 0 or codes.max() > LEVELS - 1:
        raise RuntimeError("a code lies outside 0..17")
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1)


def plot_spectrum(levels, rate, band, measurement, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    power = spectrum.power_spectrum(levels)
    frequency = numpy.arange(len(power)) * rate / len(levels)
    relative = 10 * numpy.log10(numpy.maximum(power, 1e-30) / measurement.signal_power)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], relative[1:], linewidth=0.6)
    axes.axvline(band, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB relative to the signal")
    axes.set_ylim(-180, 10)
    axes.set_title(f"model, -3 dBFS: SNDR {measurement.sndr_db:.1f} dB, SFDR {measurement.sfdr_db:.1f} dB "
                   f"in {band / 1e3:g} kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kouvel.model")
    parser.add_argument("params")
    parser.add_argument("--slow", action="store_true")
    parser.add_argument("--plot")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model"))
    arguments = parser.parse_args(argv[1:])

    rate, band = sample_rate(arguments.slow), BANDS_HZ[arguments.slow]
    try:
        codes, x1, _, _ = run_model(arguments.params, arguments.slow,
                              os.path.join(arguments.out, "slow" if arguments.slow else "fast"))
        levels = levels_of(codes)
        measurement = spectrum.measure(levels, rate, CYCLES * rate / SAMPLES, band, length=SAMPLES)
    except (RuntimeError, subprocess.CalledProcessError, spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    mode = "slow" if arguments.slow else "fast"
    print(f"sndr_{mode}_db = {measurement.sndr_db:.2f}")
    print(f"sfdr_{mode}_db = {measurement.sfdr_db:.2f}")
    print(f"x1_peak_steps = {numpy.max(numpy.abs(x1)) / (2 / (LEVELS - 1)):.4f}")
    if arguments.plot:
        plot_spectrum(levels, rate, band, measurement, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
