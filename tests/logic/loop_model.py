"""Behavioural loop model that qualifies the logic's overload rule."""

import math
import sys

CLIP = 8.0           # integrator swing, steps
OVERLOAD_FRAMES = 6  # IRST frames after the rule fires
RESET_FRAMES = 6


def search(y, last):
    """Three decisions over the window [low, low + 7]; y and T(j) = j - 9 in steps."""
    low = min(max(last - 3, 0), 10)
    b1 = int(y > low + 4 - 9)
    b2 = int(y > low + 2 + 4 * b1 - 9)
    b3 = int(y > low + 1 + 4 * b1 + 2 * b2 - 9)
    return low + 4 * b1 + 2 * b2 + b3, low


def clip(x):
    return max(-CLIP, min(CLIP, x))


def run(u, rule=True, last=8):
    """Run from reset. Returns codes, per-sample IRST, rule firings and window-edge codes."""
    x1 = x2 = u_prev = 0.0
    hold = RESET_FRAMES
    previous_side = 0
    codes, shorted, fired = [], [], []
    edges = 0
    for n, u_n in enumerate(u):
        irst = hold > 0
        hold = max(hold - 1, 0)
        code, low = search(u_prev + 2 * x1 + x2, last)
        side = -1 if (code == low and low != 0) else 1 if (code == low + 7 and low != 10) else 0
        edges += side != 0
        fire = rule and not irst and side != 0 and side == previous_side
        if fire:
            fired.append(n)
            hold = OVERLOAD_FRAMES
        previous_side = 0 if (irst or fire) else side
        if irst or fire:
            x1 = x2 = 0.0
        else:
            x1, x2 = clip(x1 + u_n - (code - 8.5)), clip(x2 + x1)
        u_prev, last = u_n, code
        codes.append(code)
        shorted.append(irst or fire)
    return codes, shorted, fired, edges


def settled(codes, span=200):
    tail = codes[-span:]
    return max(tail) - min(tail) <= 2


def main():
    failures = []

    def expect(ok, text):
        print(("ok    " if ok else "FAIL  ") + text)
        if not ok:
            failures.append(text)

    # Normal operation: the rule must never fire

    amplitude = 10 ** (-3 / 20) * 8.5
    for tone, rate in ((25e3, 5e6), (6.25e3, 1.25e6)):
        u = [amplitude * math.sin(2 * math.pi * tone / rate * n) for n in range(65536)]
        _, _, fired, edges = run(u)
        expect(not fired, f"-3 dBFS sine {tone / 1e3:g} kHz at {rate / 1e6:g} MHz, 65536 samples:"
                          f" {len(fired)} firings, {edges} window-edge codes")
    for level in (-0.75, 0.0, 0.75):
        _, _, fired, _ = run([level * 8.5] * 20000)
        expect(not fired, f"DC {level:+.2f} FS, 20000 samples: {len(fired)} firings")

    # Failing case: rest at u = v = -6.5 steps (code 2), then u = 0

    u = [-6.5] * 200 + [0.0] * 2000
    codes = run(u, rule=False)[0]
    expect(not settled(codes), "without the rule the loop cycles: codes "
           + " ".join(str(c) for c in codes[230:260]))
    codes, shorted, fired, _ = run(u)
    recovered = max(n for n in range(len(u)) if shorted[n]) + 1
    expect(len(fired) == 1 and settled(codes),
           f"with the rule: fires on sample {fired[0] - 200 if fired else -1} after the step"
           f" (0 is the first at u = 0), valid codes from sample {recovered - 200}, codes "
           + " ".join(str(c) for c in codes[198:215]))

    # Steps between DC levels of -8 to +8 steps

    cycles_without, unsettled_with, worst, firing, smallest = 0, 0, 0, 0, 99.0
    for a in range(-16, 17):
        for b in range(-16, 17):
            u = [a / 2] * 100 + [b / 2] * 400
            cycles_without += not settled(run(u, rule=False)[0])
            codes, shorted, fired, _ = run(u)
            unsettled_with += not settled(codes)
            late = [n for n in range(100, len(u)) if shorted[n]]
            worst = max(worst, late[-1] + 1 - 100 if late else 0)
            if fired:
                firing += 1
                smallest = min(smallest, abs(b - a) / 2)
    expect(unsettled_with == 0, f"1089 DC steps: {cycles_without} cycle without the rule,"
           f" {unsettled_with} with it; valid codes at most {worst} samples after the step")
    print(f"      the rule fires on {firing} of the steps, the smallest of them {smallest} steps")

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
