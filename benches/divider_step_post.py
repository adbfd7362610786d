# ============================================================================
# divider_step_post.py    conversions for the taps to settle after CAL
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bucvtc import measure  # noqa: E402

# Tap ratios of the sense string (VNS 45/50, VPS 18/50): 0.1 LSB of the rail
# at each tap.
TAPS      = {"vns": 45 / 50, "vps": 18 / 50}
TOLERANCE = 0.1 * measure.LSB
# segment: (label, voltage at the top of the string once CAL has changed)
SEGMENTS  = {1: ("cal_up_150", 1.75), 2: ("cal_down_150", 1.50),
             3: ("cal_up_200", 1.75), 4: ("cal_down_200", 2.00)}
LEVEL_TOLERANCE = 0.03      # of the expected tap voltage
READS     = 30


def settle_count(samples, tolerance):
    """Conversions after the change until every later read lies within
    tolerance of the last read; READS means it never settled."""
    if len(samples) < 2:
        raise ValueError("a segment needs at least two reads")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    final = samples[-1]
    count = len(samples)
    for index in range(len(samples) - 1, -1, -1):
        if abs(samples[index] - final) > tolerance:
            break
        count = index + 1
    if count >= len(samples):
        raise ValueError("the tap is still moving at the last read")
    return count


def figures(text):
    names = [f"{tap}_{segment}_{n}" for segment in SEGMENTS for tap in TAPS
             for n in range(1, READS + 1)]
    found = measure.read_figures(text, names)
    values = {}
    for segment, (label, top) in SEGMENTS.items():
        worst = 0
        for tap, ratio in TAPS.items():
            samples = [found[f"{tap}_{segment}_{n}"] for n in range(1, READS + 1)]
            expected = ratio * top
            if abs(samples[-1] - expected) > LEVEL_TOLERANCE * expected:
                raise ValueError(f"{tap} ends at {samples[-1]:.4f} V after {label}, "
                                 f"expected about {expected:.4f} V")
            worst = max(worst, settle_count(samples, TOLERANCE * ratio))
        values[f"settle_{label}"] = worst
    values["settle_conversions"] = max(values.values())
    return values


def main():
    text = measure.run_log("divider_step_post")
    try:
        values = figures(text)
    except ValueError as error:
        sys.exit(f"divider_step_post: {error}")
    measure.print_figures(values)


if __name__ == "__main__":
    main()
