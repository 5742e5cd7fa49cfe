"""The model's command testbench: block decks at signoff's corner and seed, then the model.

signoff runs `sh benches/model.sh` once for each corner and sample, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_SEED and SIGNOFF_CORNER set. Each block deck is written
into SIGNOFF_DIR with the header and the cells' netlist ahead of its body and run there by
ngspice. The parameters of the model come from those runs (doc/design_notes.md, 'Model
parameters from the block decks'), one file for each mode, and the model then runs on a -3 dBFS
sine in both modes. Figures are printed as 'name = value' lines.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from kouvel import model, records, spectrum

ROOT = Path(__file__).resolve().parents[1]
STEP_V = records.STEP_V
STEP_FS = 2 / (records.LEVELS - 1)
UNITS = 17
THRESHOLDS = 17

CKL_PERIOD_S = 1 / 30e6
CLOCK_START_S = 0.6e-6
LEVELS_START_S = 2.8e-6
EDGE_S = 0.3e-9
RESET_RELEASE_S = 10e-9

# Integrator testbench: segments of open-loop frames on a sine that spans about one period over
# them, then the frames that drive both integrators into their limits. IRST clears both
# integrators in the phase 2 that ends a segment, so the steps of a segment end at its last
# frame. The first step after IRST is left out of the fits, since it came out 2 to 3% short at
# ss_hot in fast mode and the loop meets such a step only at start-up. The levels start 2.2 us after the
# clocks: a segment from 0.6 us on, while VCMI still settles, left 0.01 step rms in the fit.
SEGMENTS = 3
SEGMENT_FRAMES = 8
AMPLITUDE_FS = 0.7

# Swing frames push x1 up by about 2.5 steps a frame. One push of 17 steps slews OTA1 for more
# than a frame, so it would show the slew rate and not the limit.
SWING_FRAMES = 5
SWING_PUSH = 2.5

# ngspice output that voids a run
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*ERROR\b|error:|"
                    r"Unable to open|Undefined parameter|no such vector|is not a valid", re.M)


class BenchError(RuntimeError):
    """A block deck that did not run, or a record that gives no parameter."""


# Timing of the logic's frame

@dataclass
class Timing:
    slow: bool
    levels_start: float = LEVELS_START_S

    @property
    def step(self):
        return CKL_PERIOD_S * (4 if self.slow else 1)

    @property
    def frame(self):
        return 6 * self.step

    @property
    def phase1(self):
        return 4 * self.step

    def rise(self, index):
        return CLOCK_START_S + index * self.frame

    def fall(self, index):
        return self.rise(index) + self.phase1

    @property
    def first_level(self):
        return math.ceil((self.levels_start - CLOCK_START_S) / self.frame - 1e-9)


# Codes and DAC bits of the integrator testbench

def ideal_codes(inputs, previous=0.0):
    """Codes of the ideal loop from cleared integrators, y(n) = u(n-1) + 2 x1(n) + x2(n)."""
    codes, x1, x2 = [], 0.0, 0.0
    for value in inputs:
        y = previous + 2 * x1 + x2
        code = sum(1 for j in range(1, THRESHOLDS + 1) if y > (2 * j - 18) / 17)
        x1, x2 = x1 + value - (2 * code - 17) / 17, x2 + x1
        previous = value
        codes.append(code)
    return codes


def dwa_bits(codes, pointer=0):
    """DAC bit patterns as the logic rotates them: code units from the pointer on, wrapping."""
    patterns = []
    for code in codes:
        bits = [0] * UNITS
        for offset in range(code):
            bits[(pointer + offset) % UNITS] = 1
        pointer = (pointer + code) % UNITS
        patterns.append(bits)
    return patterns


@dataclass
class Plan:
    timing: Timing
    frequency: float
    codes: dict = field(default_factory=dict)       # frame index: code
    bits: dict = field(default_factory=dict)        # frame index: 17 bits
    segments: list = field(default_factory=list)    # frame indices of each fitted segment
    swing: list = field(default_factory=list)       # frame indices of the swing frames

    def input_at(self, instant):
        start = self.timing.rise(self.timing.first_level)
        if instant < start:
            return 0.0
        return AMPLITUDE_FS * math.sin(2 * math.pi * self.frequency * (instant - start))


def integrator_plan(slow, segments=SEGMENTS, swing_frames=SWING_FRAMES, levels_start=LEVELS_START_S):
    timing = Timing(slow, levels_start)
    first = timing.first_level
    level_frames = segments * SEGMENT_FRAMES
    plan = Plan(timing, 1 / (level_frames * timing.frame))
    index = first
    for _ in range(segments):
        frames = list(range(index, index + SEGMENT_FRAMES))
        inputs = [plan.input_at(timing.fall(frame)) for frame in frames]
        previous = plan.input_at(timing.fall(index - 1))
        plan.codes.update(zip(frames, ideal_codes(inputs, previous)))
        plan.segments.append(frames)
        index += SEGMENT_FRAMES
    plan.swing = list(range(index, index + swing_frames))
    for frame in plan.swing:
        level = plan.input_at(timing.fall(frame)) - SWING_PUSH * STEP_FS
        plan.codes[frame] = min(max(round((17 * level + 17) / 2), 0), 17)
    ordered = sorted(plan.codes)
    plan.bits = dict(zip(ordered, dwa_bits([plan.codes[frame] for frame in ordered])))
    return plan


def pwl(points):
    text = " ".join(f"{instant:.6e} {value:.6g}" for instant, value in points)
    return f"pwl({text})"


def integrator_stimulus(plan, vddd):
    """stimulus.inc of benches/model_integrators.sp."""
    timing = plan.timing
    last = max(plan.codes) + 1
    lines = [f"* written by kouvel.model_bench, {'slow' if timing.slow else 'fast'} mode",
             f".param slow={int(timing.slow)}",
             f".param tend={timing.rise(last) + timing.step + 5e-9:.6e}"]
    width = timing.phase1 - EDGE_S
    lines.append(f"vph1 ph1_s 0 pulse(0 {vddd} {CLOCK_START_S:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
                 f"{width:.6e} {timing.frame:.6e})")
    lines.append(f"vtrk trk_s 0 pulse(0 {vddd} {CLOCK_START_S:.6e} {EDGE_S:.3e} {EDGE_S:.3e} "
                 f"{timing.step - EDGE_S:.6e} {timing.frame:.6e})")

    start = timing.rise(timing.first_level)
    lines.append(f"vinp sinp 0 sin(0.6 {AMPLITUDE_FS * 0.4:.6g} {plan.frequency:.6e} {start:.6e})")
    lines.append(f"vinn sinn 0 sin(0.6 {-AMPLITUDE_FS * 0.4:.6g} {plan.frequency:.6e} {start:.6e})")

    # IRST high from the start and over the phase 2 that ends each segment
    points = [(0, vddd), (start + RESET_RELEASE_S, vddd), (start + RESET_RELEASE_S + EDGE_S, 0)]
    for frames in plan.segments:
        after = frames[-1] + 1
        rise = timing.fall(frames[-1]) - 5e-9
        release = timing.rise(after) + RESET_RELEASE_S
        points += [(rise, 0), (rise + EDGE_S, vddd), (release, vddd), (release + EDGE_S, 0)]
    lines.append(f"virst irst_s 0 {pwl(points)}")

    # DAC bits change as PH1 falls, as the logic's do
    for unit in range(UNITS):
        level, points = 0, [(0, 0)]
        for frame in sorted(plan.bits):
            bit = plan.bits[frame][unit]
            if bit != level:
                instant = timing.fall(frame)
                points += [(instant, level * vddd), (instant + EDGE_S, bit * vddd)]
                level = bit
        lines.append(f"vd{unit} d{unit}s 0 {pwl(points)}")
        lines.append(f"rd{unit} d{unit}s d{unit} 1k")
    return "\n".join(lines) + "\n"


# Decks and runs

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    seed: int


def setting_from_environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set: run this bench through signoff") from None
    seed = os.environ.get("SIGNOFF_SEED", "")
    return Setting(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", ""),
                   int(seed) if seed.strip() else 0)


def compose(body_path, setting, parameters=None):
    """The deck: the body's title line, the header and cells, then the body.

    $ROOT becomes the project's folder, and the body's own includes of netlisted cells are left
    out because the cells' netlist holds them. A parameter given here replaces the body's own
    .param line of that name, or is added.
    """
    lines = body_path.read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = [line for line in lines[1:]
            if not re.match(r"(?i)\s*\.include\s+\S*/build/cells/", line)
            and line.strip().lower() != ".end"]
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"(?i)^\s*\.param\s+{name}\s*=\s*\S+\s*$")
        found = [index for index, line in enumerate(body) if pattern.match(line)]
        if found:
            for index in found:
                body[index] = f".param {name}={value}"
        else:
            body.insert(0, f".param {name}={value}")
    return "\n".join([lines[0], f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                      *body, ".end", ""])


def run_deck(name, text, setting):
    """Runs one deck in the run folder; returns the log's text and ngspice's CPU seconds."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(text)
    before = os.times()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    after = os.times()
    seconds = after.children_user - before.children_user + after.children_system - before.children_system
    text = log.read_text(errors="replace")
    failed = FAILED.search(text)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return text, seconds


# Reading the integrator testbench

def printed_values(text, pattern):
    """Values of printed lines 'NAME = number' whose NAME matches pattern, in order."""
    found = []
    for line in text.split("\n"):
        match = re.match(rf"\s*({pattern})\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError as error:
                raise BenchError(f"'{line.strip()}' holds no number") from error
    return found


def read_capacitors(text):
    """Unit weights (mean 1) and the two Ci1 values from the printed capacitances."""
    values = dict(printed_values(text, r"@c\.xint1\.\w+(?:\.xcu)?\.c1\[capacitance\]"))

    def named(path):
        key = f"@c.xint1.{path}.c1[capacitance]"
        if key not in values or not values[key] > 0:
            raise BenchError(f"the integrator log prints no capacitance {key}")
        return values[key]

    positive, negative = named("xcip"), named("xcin")
    weights = [(named(f"xup{unit}.xcu") / positive + named(f"xun{unit}.xcu") / negative) / 2
               for unit in range(UNITS)]
    mean = sum(weights) / UNITS
    return [weight / mean for weight in weights], positive, negative


@dataclass
class Frame:
    x1: float          # steps, at TRK's fall
    x2: float
    vin: float         # FS, at PH1's fall
    slope: float       # FS a ns, at PH1's fall


def read_integrator_frames(path, plan):
    """x1 and x2 at every TRK fall and the input at every PH1 fall, by frame index."""
    columns = records.read_table(path, ["time", "ph1", "trk", "vin", "x1", "x2"])
    moments = columns["time"]
    high = max(columns["ph1"])
    if high < 0.5:
        raise BenchError(f"{path}: PH1 never goes high")
    timing = plan.timing

    def index_of(instant, offset):
        position = (instant - offset - CLOCK_START_S) / timing.frame
        index = round(position)
        return index if abs(position - index) < 0.05 else None

    tracked, sampled = {}, {}
    for instant in records.falling_edges(moments, columns["trk"], high / 2):
        index = index_of(instant, timing.step)
        if index is not None:
            tracked[index] = (records.value_at(moments, columns["x1"], instant) / STEP_V,
                              records.value_at(moments, columns["x2"], instant) / STEP_V)
    for instant in records.falling_edges(moments, columns["ph1"], high / 2):
        index = index_of(instant, timing.phase1)
        if index is None or instant + 2e-9 > moments[-1]:
            continue
        vin = records.value_at(moments, columns["vin"], instant) / records.FULL_SCALE_V
        later = records.value_at(moments, columns["vin"], instant + 1e-9)
        earlier = records.value_at(moments, columns["vin"], instant - 1e-9)
        sampled[index] = (vin, (later - earlier) / 2 / records.FULL_SCALE_V)
    frames = {}
    for index in sorted(plan.codes):
        if index not in tracked or index not in sampled:
            raise BenchError(f"{path}: frame {index} has no TRK or PH1 fall")
        frames[index] = Frame(*tracked[index], *sampled[index])
    last = max(plan.codes) + 1
    if last not in tracked:
        raise BenchError(f"{path}: the record ends before the last frame's x1")
    frames[last] = Frame(*tracked[last], 0.0, 0.0)
    return frames


@dataclass
class FirstFit:
    gain: float
    leak: float
    delay_ns: float
    toggle: float          # steps a unit that toggles
    toggle_error: float    # its standard error
    constant: float        # steps a frame
    residual: float        # steps rms


@dataclass
class SecondFit:
    gain: float
    leak: float
    constant: float
    residual: float


def least_squares(rows, target):
    """Coefficients, their standard errors and the rms residual."""
    matrix, target = numpy.array(rows, dtype=float), numpy.array(target, dtype=float)
    count, unknowns = matrix.shape
    if count < 2 * unknowns:
        raise BenchError("too few integrator steps to fit")
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < unknowns:
        raise BenchError("the integrator steps do not determine every coefficient")
    residual = target - matrix @ coefficients
    variance = float(residual @ residual) / (count - unknowns)
    errors = numpy.sqrt(numpy.diag(numpy.linalg.inv(matrix.T @ matrix)) * variance)
    return list(coefficients), list(errors), float(numpy.sqrt(numpy.mean(residual ** 2)))


def feedback_steps(bits, weights, vin):
    """The model's x1 step before its gain, in steps: (sum of units) u - (sum of +-units), over 17."""
    total = sum(weights)
    levels = sum(weight if bit else -weight for bit, weight in zip(bits, weights))
    return (total * vin - levels) / UNITS / STEP_FS


def fit_first(frames, plan, weights):
    """x1(n+1) - x1(n) = a r(n) - a tau s(n) - leak x1(n) + c toggles(n) + k, in steps.

    r is the model's step with the measured unit weights, s the input's slope at PH1's fall,
    and toggles the number of DAC bits that changed from the frame before.
    """
    ordered = sorted(plan.bits)
    before = {frame: plan.bits[earlier] for earlier, frame in zip(ordered, ordered[1:])}
    rows, steps = [], []
    for segment in plan.segments:
        for index in segment[1:-1]:
            frame, following = frames[index], frames[index + 1]
            bits = plan.bits[index]
            toggles = sum(a != b for a, b in zip(bits, before.get(index, [0] * UNITS)))
            slope = sum(weights) / UNITS * frame.slope / STEP_FS
            rows.append([feedback_steps(bits, weights, frame.vin), slope, frame.x1, toggles, 1.0])
            steps.append(following.x1 - frame.x1)
    coefficients, errors, residual = least_squares(rows, steps)
    gain, slope_term, leak_term, toggle, constant = coefficients
    return FirstFit(gain=gain, leak=-leak_term, delay_ns=-slope_term / gain, toggle=toggle,
                    toggle_error=errors[3], constant=constant, residual=residual)


def fit_second(frames, plan):
    """x2(n+1) - x2(n) = g x1(n) - leak x2(n) + k, in steps."""
    rows, steps = [], []
    for segment in plan.segments:
        for index in segment[1:-1]:
            frame, following = frames[index], frames[index + 1]
            rows.append([frame.x1, frame.x2, 1.0])
            steps.append(following.x2 - frame.x2)
    coefficients, _, residual = least_squares(rows, steps)
    gain, leak_term, constant = coefficients
    return SecondFit(gain=gain, leak=-leak_term, constant=constant, residual=residual)


def swing_of(frames, plan):
    """The lower of the two integrators' highest outputs while the swing frames push them up.

    Only the positive end is driven, since both integrators are differential and symmetric.
    """
    x1 = [frames[index + 1].x1 for index in plan.swing]
    x2 = [frames[index + 1].x2 for index in plan.swing]
    return min(max(x1), max(x2))


# Reading the comparator testbenches

MEASURED_THRESHOLDS = (1, 10, 11, 12, 17)


def read_offsets(text):
    """Offsets of T(1) to T(17) in steps from the five that the offset testbench closes.

    The thresholds between two measured ones are set on the straight line between them, by j.
    """
    values = dict(printed_values(text, r"t\d+_lsb|abs_lsb"))
    if "abs_lsb" not in values:
        raise BenchError("the offset deck closed no figure: a threshold was left open, or a stop came late")
    measured = {}
    for j in MEASURED_THRESHOLDS:
        if f"t{j}_lsb" not in values:
            raise BenchError(f"the offset deck printed no t{j}_lsb")
        measured[j] = values[f"t{j}_lsb"]
    known = sorted(measured)
    return [float(numpy.interp(j, known, [measured[k] for k in known])) for j in range(1, THRESHOLDS + 1)]


def read_memory(text):
    """The model's memory: the part of the previous comparison's input left at LCK.

    q_memory.sp prints half the flip's shift, in percent of a step, when the threshold rises by
    two steps just before the comparison. A preamplifier that keeps part of the lower threshold's
    input flips early, which is a negative shift, and the model's memory is then positive.
    """
    values = dict(printed_values(text, r"memory_pct|memory_decision_ok"))
    if "memory_pct" not in values or "memory_decision_ok" not in values:
        raise BenchError("the memory deck printed no memory_pct or memory_decision_ok")
    return -values["memory_pct"] / 100, values["memory_decision_ok"]


# Parameters and the model

def parameter_text(values, comment):
    lines = [f"# {line}" for line in comment]
    lines += [f"{name} {value}" if isinstance(value, int) else f"{name} {value:.8g}"
              for name, value in values.items()]
    return "\n".join(lines) + "\n"


def measure_model(params, slow, folder):
    """SNDR and SFDR of the model's codes, and the number of frames with VALID low.

    A loop that overloads drops VALID for some frames. Those codes stay in the record, so the
    figure is that of the code stream as delivered.
    """
    record = model.run_record(params, slow, folder, stop_on_invalid=False)
    rate, band = model.sample_rate(slow), model.BANDS_HZ[slow]
    measurement = spectrum.measure(model.levels_of(record.codes), rate,
                                   model.CYCLES * rate / model.SAMPLES, band, length=model.SAMPLES)
    return measurement, int(numpy.count_nonzero(~record.valid))


def read_header_value(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", header.read_text())
    if not match:
        raise BenchError(f"{header} sets no {name}")
    return float(match.group(1))


def integrators(setting, slow, vddd):
    """Unit weights, both fits and the swing of one mode's integrator run, and its CPU seconds."""
    mode = "slow" if slow else "fast"
    plan = integrator_plan(slow)
    (setting.folder / "stimulus.inc").write_text(integrator_stimulus(plan, vddd))
    name = f"integrators_{mode}"
    text, seconds = run_deck(name, compose(ROOT / "benches/model_integrators.sp", setting), setting)
    record = setting.folder / f"{name}.dat"
    (setting.folder / "integrators.dat").replace(record)
    (setting.folder / "stimulus.inc").replace(setting.folder / f"stimulus_{mode}.inc")
    weights, _, _ = read_capacitors(text)
    frames = read_integrator_frames(record, plan)
    return weights, fit_first(frames, plan, weights), fit_second(frames, plan), swing_of(frames, plan), seconds


def main():
    setting = setting_from_environment()
    vddd = read_header_value(setting.header, "vddd")
    spice_seconds = 0.0

    # Offsets and memory are measured in fast mode and serve both modes.
    text, seconds = run_deck("offset", compose(ROOT / "benches/offset.sp", setting, {"slow": 0}), setting)
    spice_seconds += seconds
    offsets = read_offsets(text)
    text, seconds = run_deck("memory", compose(ROOT / "benches/review/q_memory.sp", setting, {"slow": 0}), setting)
    spice_seconds += seconds
    memory, followed = read_memory(text)
    print(f"memory = {memory:.6g}")
    print(f"memory_decision_ok = {followed:g}")
    for j, offset in enumerate(offsets, start=1):
        print(f"offset_t{j}_steps = {offset:.4f}")

    # The in-band noise is an estimate from .noise (benches/noise.sp), both modes in one run
    text, seconds = run_deck("noise", compose(ROOT / "benches/noise.sp", setting), setting)
    spice_seconds += seconds
    noise = dict(printed_values(text, r"noise_rms_fs_(?:fast|slow)"))
    if set(noise) != {"noise_rms_fs_fast", "noise_rms_fs_slow"}:
        raise BenchError("noise: the deck printed no noise_rms_fs for both modes")
    for name, value in noise.items():
        print(f"{name} = {value:.4g}")

    model_seconds = 0.0
    for slow in (False, True):
        mode = "slow" if slow else "fast"
        weights, first, second, swing, seconds = integrators(setting, slow, vddd)
        spice_seconds += seconds
        values = {"integ1_gain": first.gain, "integ1_leak": first.leak,
                  "integ2_gain": second.gain, "integ2_leak": second.leak, "swing": swing,
                  "input_delay": first.delay_ns, "toggle_error": 0.0, "memory": memory,
                  "noise_rms": noise[f"noise_rms_fs_{mode}"], "seed": setting.seed}
        values |= {f"offset{j}": offset for j, offset in enumerate(offsets, start=1)}
        values |= {f"unit{unit}": weight for unit, weight in enumerate(weights)}
        params = setting.folder / f"{mode}.params"
        params.write_text(parameter_text(values, [
            f"Kouvel model parameters at {setting.corner or 'this corner'}, seed {setting.seed}, {mode} mode,",
            "from the block decks of this run (python3 -m kouvel.model_bench).",
            "The toggle error is fitted and printed but not used. noise_rms is an estimate from .noise."]))

        for name, value in [("integ1_gain", first.gain), ("integ1_leak", first.leak),
                            ("input_delay_ns", first.delay_ns), ("integ1_toggle_steps", first.toggle),
                            ("integ1_toggle_sigma_steps", first.toggle_error),
                            ("integ1_constant_steps", first.constant),
                            ("integ1_residual_steps", first.residual), ("integ2_gain", second.gain),
                            ("integ2_leak", second.leak), ("integ2_residual_steps", second.residual),
                            ("swing_steps", swing),
                            ("unit_sigma_pct", 100 * float(numpy.std(weights)))]:
            print(f"{name}_{mode} = {value:.6g}")

        before = os.times()
        measurement, invalid = measure_model(params, slow, setting.folder / f"model_{mode}")
        after = os.times()
        model_seconds += after.children_user - before.children_user
        print(f"sndr_{mode}_db = {measurement.sndr_db:.2f}")
        print(f"sfdr_{mode}_db = {measurement.sfdr_db:.2f}")
        print(f"invalid_frames_{mode} = {invalid}")

    print(f"ngspice_cpu_s = {spice_seconds:.1f}")
    print(f"model_cpu_s = {model_seconds:.1f}")
    print("note: noise_rms is an estimate from .noise (benches/noise.sp), not a transient noise run")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, records.RecordError, spectrum.SpectrumError, RuntimeError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
