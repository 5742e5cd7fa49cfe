"""The first integrator's gain on its transistors at typical, in a run of about a minute.

The model's first-integrator gain c1 = Cs/Ci1 is 1 by design: Cs is the 17 DAC units a side and
Ci1 is drawn to match (spice/integ1.sp). This check runs the model testbench's own integrator deck
(benches/model_integrators.sp) at the typical corner with nominal devices, two segments of eight
open-loop frames after a short start, and fits the steps of x1 as the model testbench does, but
with the gain, the input's delay and a constant alone: the leak and toggle terms of the full fit
(kouvel.model_bench) are far below the 2% it asks. It is the short bench that the planted circuit
fault integ1_ci_small (tests/faults/integ1_ci_small.patch) is aimed at; the model testbench reads
the same gain at each corner and seed.

It runs ngspice itself, with the kit's typical models and a start-up file of its own in
build/integ1_check, so it needs PDK_ROOT and the netlisted cells (make cells).
"""

import os
import sys
from pathlib import Path

from kouvel import model_bench
from kouvel.model_bench import BenchError, ROOT, Setting

FOLDER = ROOT / "build" / "integ1_check"
CELLS = ["bias", "clkgen", "bootsw", "dac_unit", "ota1", "ota2"]
TOLERANCE = 0.02
# Two segments of eight frames, from 1.2 us: VCMI still settles then, which moves x1's common
# mode and leaves the differential steps within a few 1e-3 of their settled gain
LEVELS_START_S = 1.2e-6
VDD = 1.2


def header_text(pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        "* typical corner, nominal devices, for kouvel.integ1_check",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option reltol=1e-4 method=gear",
        ".temp 27",
        f".param vdd={VDD}",
        f".param vddd={VDD}",
        ""])


def start_up_text(pdk_root):
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no compiled models under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *[f"osdi {path}" for path in osdi], ""])


def fit_gain(frames, plan, weights):
    """x1(n+1) - x1(n) = a r(n) - a tau s(n) + k, in steps, over each segment but its first and
    last frame; s is the input's slope at PH1's fall, whose delay tau the sampler adds."""
    rows, steps = [], []
    for segment in plan.segments:
        for index in segment[1:-1]:
            frame, following = frames[index], frames[index + 1]
            slope = sum(weights) / model_bench.UNITS * frame.slope / model_bench.STEP_FS
            rows.append([model_bench.feedback_steps(plan.bits[index], weights, frame.vin), slope, 1.0])
            steps.append(following.x1 - frame.x1)
    coefficients, _, residual = model_bench.least_squares(rows, steps)
    return coefficients[0], residual


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    missing = [cell for cell in CELLS if not (ROOT / "build/cells" / f"{cell}.spice").exists()]
    if missing:
        raise BenchError(f"build/cells lacks {', '.join(missing)}: run make cells")
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = FOLDER / "header.spice"
    header.write_text(header_text(pdk_root))
    netlist = FOLDER / "cells.spice"
    netlist.write_text("".join(f'.include "{ROOT}/build/cells/{cell}.spice"\n' for cell in CELLS))
    (FOLDER / ".spiceinit").write_text(start_up_text(pdk_root))
    os.environ["SPICE_USERINIT_DIR"] = str(FOLDER)

    setting = Setting(FOLDER, header, netlist, "tt", 0)
    plan = model_bench.integrator_plan(False, segments=2, swing_frames=0, levels_start=LEVELS_START_S)
    (FOLDER / "stimulus.inc").write_text(model_bench.integrator_stimulus(plan, VDD))
    text, seconds = model_bench.run_deck(
        "integrators", model_bench.compose(ROOT / "benches/model_integrators.sp", setting), setting)
    weights, _, _ = model_bench.read_capacitors(text)
    frames = model_bench.read_integrator_frames(FOLDER / "integrators.dat", plan)
    gain, residual = fit_gain(frames, plan, weights)
    print(f"integ1_gain = {gain:.5f}")
    print(f"integ1_residual_steps = {residual:.5f}")
    print(f"ngspice_cpu_s = {seconds:.1f}")
    if abs(gain - 1) > TOLERANCE:
        print(f"first integrator gain {gain:.4f}, not within {100 * TOLERANCE:g}% of Cs/Ci1 = 1",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_bench.records.RecordError, OSError) as error:
        print(f"integ1 check: {error}", file=sys.stderr)
        sys.exit(2)
