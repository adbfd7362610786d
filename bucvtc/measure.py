# ============================================================================
# measure.py    converter measurements on simulated codes
# ============================================================================

import math
import os
import re

import numpy as np

# ---- converter constants ---------------------------------------------------

RAIL_LOW    = 1.55      # V, code 0 starts here
RAIL_HIGH   = 1.95      # V, code 31 ends here
LSB         = 0.0125    # V
CODE_COUNT  = 32
CODE_MAX    = CODE_COUNT - 1
LEVEL_COUNT = CODE_COUNT - 1
OUTSIDE_LSB = 6.0       # endpoint error of a transition outside the ramp

IDEAL_LEVELS = RAIL_LOW + LSB * np.arange(1, LEVEL_COUNT + 1)

# A rail exactly on a transition reads the upper code. The small guard keeps
# float rounding of (V - 1.55) / LSB from dropping it to the lower one.
_FLOOR_GUARD = 1e-9

_SPACING_TOLERANCE = 0.01   # of the ramp step
_STEP_ROUNDING     = 1e-9   # float rounding of a ramp built in exact half-LSB steps


# ---- input checks ----------------------------------------------------------

def _array(values, label, allow_nan=False, minimum=1):
    if values is None:
        raise ValueError(f"{label} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label} holds a value that is not a number ({error})") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{label} is empty")
    if array.size < minimum:
        raise ValueError(f"{label} needs at least {minimum} values, got {array.size}")
    bad = np.isinf(array) if allow_nan else ~np.isfinite(array)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"{label}[{index}] is not finite ({array[index]})")
    return array


def _scalar(value, label):
    array = _array(value, label)
    if array.size != 1:
        raise ValueError(f"{label} must be a single number, got {array.size} values")
    return float(array[0])


def _codes(values, label):
    codes = _array(values, label)
    fractional = codes != np.round(codes)
    if fractional.any():
        index = int(np.flatnonzero(fractional)[0])
        raise ValueError(f"{label}[{index}] = {codes[index]} is not a whole code")
    outside = (codes < 0) | (codes > CODE_MAX)
    if outside.any():
        index = int(np.flatnonzero(outside)[0])
        raise ValueError(f"{label}[{index}] = {codes[index]:g} is outside 0..{CODE_MAX}")
    return codes.astype(int)


def _same_length(first, second, first_label, second_label):
    if first.size != second.size:
        raise ValueError(f"{first_label} has {first.size} values but "
                         f"{second_label} has {second.size}")


def _rising(volts, label):
    steps = np.diff(volts)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{label} is not a rising ramp at sample {index + 1} "
                         f"({volts[index]:g} V then {volts[index + 1]:g} V)")
    return steps


def _levels(values, allow_nan):
    levels = _array(values, "levels", allow_nan=allow_nan)
    if levels.size != LEVEL_COUNT:
        raise ValueError(f"levels must hold T1..T{LEVEL_COUNT} ({LEVEL_COUNT} values), "
                         f"got {levels.size}")
    return levels


def _line_fit(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


# ---- transfer from a rail ramp ---------------------------------------------

def ideal_code(volts):
    volts = _array(volts, "volts")
    codes = np.floor((volts - RAIL_LOW) / LSB + _FLOOR_GUARD)
    return np.clip(codes, 0, CODE_MAX).astype(int)


def transition_levels(volts, codes):
    volts = _array(volts, "volts", minimum=2)
    codes = _codes(codes, "codes")
    _same_length(volts, codes, "volts", "codes")

    steps = _rising(volts, "volts")
    step = (volts[-1] - volts[0]) / (volts.size - 1)
    uneven = np.abs(steps - step) > _SPACING_TOLERANCE * step
    if uneven.any():
        index = int(np.flatnonzero(uneven)[0])
        raise ValueError(f"volts are not equally spaced: step {steps[index]:g} V at sample "
                         f"{index + 1} against a mean step of {step:g} V")

    # Histogram method: T_k = V_first + step * (count of codes below k) - step / 2,
    # the middle of the step in which code k begins, so an ideal converter's
    # levels land within half a step (1/8 LSB on a 1/4 LSB ramp).
    below = np.array([np.count_nonzero(codes < k) for k in range(1, LEVEL_COUNT + 1)])
    levels = volts[0] + step * below - step / 2
    outside = (below == 0) | (below == volts.size)
    levels[outside] = np.nan
    return levels


def endpoint_lsb(levels):
    levels = _levels(levels, allow_nan=True)
    errors = []
    for measured, ideal in ((levels[0], IDEAL_LEVELS[0]), (levels[-1], IDEAL_LEVELS[-1])):
        errors.append(OUTSIDE_LSB if math.isnan(measured) else abs(measured - ideal) / LSB)
    return max(errors)


def inl_profile(levels):
    levels = _levels(levels, allow_nan=True)
    if np.isnan(levels).any():
        missing = ", ".join(f"T{k}" for k in np.flatnonzero(np.isnan(levels)) + 1)
        raise ValueError(f"INL is undefined: {missing} outside the ramp")

    index = np.arange(1, LEVEL_COUNT + 1)
    slope, intercept = _line_fit(index, levels)
    if slope <= 0:
        raise ValueError(f"transition levels do not rise (fitted LSB {slope:g} V)")
    return (levels - (intercept + slope * index)) / slope


def inl_lsb(levels):
    return float(np.max(np.abs(inl_profile(levels))))


def dnl_profile(levels):
    """Widths of codes 1 to 30 in LSB of the fitted slope, less one."""
    inl = inl_profile(levels)
    return np.diff(inl)


def model_inl_agreement_lsb(inl_a, inl_b):
    first = _array(inl_a, "inl_a")
    second = _array(inl_b, "inl_b")
    _same_length(first, second, "inl_a", "inl_b")
    return float(np.max(np.abs(first - second)))


def _nearest_sample(volts, rail):
    index = int(np.argmin(np.abs(volts - rail)))
    if abs(volts[index] - rail) > LSB / 2:
        raise ValueError(f"ramp does not reach {rail:g} V (nearest sample {volts[index]:g} V)")
    return index


def missing_codes(volts, codes):
    volts = _array(volts, "volts", minimum=2)
    codes = _codes(codes, "codes")
    _same_length(volts, codes, "volts", "codes")
    steps = _rising(volts, "volts")

    low = _nearest_sample(volts, RAIL_LOW)
    high = _nearest_sample(volts, RAIL_HIGH)

    # A ramp coarser than half an LSB skips codes of a perfect converter.
    if steps[low:high].max() > LSB / 2 * (1 + _STEP_ROUNDING):
        raise ValueError(f"ramp step {steps[low:high].max():g} V is coarser than half an LSB, "
                         f"so missing codes cannot be told from skipped ones")

    span = codes[low:high + 1]
    first, last = sorted((codes[low], codes[high]))
    present = set(span.tolist())
    return sum(1 for code in range(first, last + 1) if code not in present)


def code_reversals(codes):
    codes = _codes(codes, "codes")
    if codes.size < 2:
        raise ValueError("codes need at least two conversions to show a reversal")
    return int(np.count_nonzero(np.diff(codes) < 0))


def max_error_lsb(volts, codes):
    volts = _array(volts, "volts")
    codes = _codes(codes, "codes")
    _same_length(volts, codes, "volts", "codes")

    inside = (volts >= RAIL_LOW - _FLOOR_GUARD) & (volts <= RAIL_HIGH + _FLOOR_GUARD)
    if not inside.any():
        raise ValueError(f"no sample lies between {RAIL_LOW} V and {RAIL_HIGH} V")
    return int(np.max(np.abs(codes[inside] - ideal_code(volts[inside]))))


# ---- pulse-width transfer --------------------------------------------------

def _width_fit(volts, widths, widths_label):
    volts = _array(volts, "volts", minimum=2)
    widths = _array(widths, widths_label, minimum=2)
    _same_length(volts, widths, "volts", widths_label)
    if np.ptp(volts) == 0:
        raise ValueError("volts hold a single rail value, so no line can be fitted")
    slope, intercept = _line_fit(volts, widths)
    return volts, widths, slope, intercept


def rest_margin_ns(v1_restore, v2_restore, next_edge, conversion_start):
    """Time from the later restore of V1 (rise) and V2 (fall) to the next clock edge, in ns.

    These two restores are the edges of the second XNOR pulse, each measured
    on its own, so a second pulse too narrow to reach PWM is still judged. A
    restore before the conversion starts, or at or after a bound that does
    not follow it, is a wrong or swapped edge and fails.
    """
    v1 = _scalar(v1_restore, "V1 restore time")
    v2 = _scalar(v2_restore, "V2 restore time")
    edge_time = _scalar(next_edge, "next clock edge")
    start = _scalar(conversion_start, "conversion start")
    if edge_time <= start:
        raise ValueError(f"next clock edge {edge_time:g} s does not follow the conversion start {start:g} s")
    for label, value in (("V1 restore", v1), ("V2 restore", v2)):
        if value <= start:
            raise ValueError(f"{label} at {value:g} s is not after the conversion start {start:g} s")
    return (edge_time - max(v1, v2)) * 1e9


def linearity_pct(volts, widths):
    volts, widths, slope, intercept = _width_fit(volts, widths, "widths")
    if volts.size < 3:
        raise ValueError("linearity needs at least three rail points")
    span = abs(slope) * np.ptp(volts)
    if span <= 1e-9 * np.max(np.abs(widths)):
        raise ValueError("pulse width does not change with the rail (zero fitted span)")
    deviation = np.max(np.abs(widths - (intercept + slope * volts)))
    return float(100.0 * deviation / span)


def linearity_ratio(single_pct, vtc_pct):
    single = _scalar(single_pct, "single_pct")
    vtc = _scalar(vtc_pct, "vtc_pct")
    if single < 0 or vtc < 0:
        raise ValueError(f"linearity errors must not be negative ({single:g}, {vtc:g})")
    if vtc == 0:
        raise ValueError("vtc_pct is zero, so the ratio is undefined")
    return single / vtc


def sensitivity_ps_mv(volts, widths_s):
    _, _, slope, _ = _width_fit(volts, widths_s, "widths_s")
    return float(slope * 1e9)     # s/V to ps/mV


# ---- aperture and dynamic codes --------------------------------------------

def aperture_ns(phases_ns, codes, code_before, code_after):
    phases = _array(phases_ns, "phases_ns", minimum=2)
    codes = _codes(codes, "codes").astype(float)
    _same_length(phases, codes, "phases_ns", "codes")
    before = _codes(code_before, "code_before")
    after = _codes(code_after, "code_after")
    if before.size != 1 or after.size != 1:
        raise ValueError("code_before and code_after must be single codes")
    if before[0] == after[0]:
        raise ValueError(f"code_before equals code_after ({before[0]}), so no crossing exists")

    order = np.argsort(phases, kind="stable")
    phases = phases[order]
    codes = codes[order]
    if (np.diff(phases) == 0).any():
        raise ValueError("phases_ns holds the same phase twice")

    middle = (before[0] + after[0]) / 2
    sides = np.sign(codes - middle)
    off_middle = np.flatnonzero(sides != 0)
    if off_middle.size == 0:
        raise ValueError(f"every code sits on the midpoint {middle:g}")
    changes = np.flatnonzero(np.diff(sides[off_middle]) != 0)
    if changes.size == 0:
        raise ValueError(f"codes never cross the midpoint {middle:g} of "
                         f"{before[0]} and {after[0]}")
    if changes.size > 1:
        raise ValueError(f"codes cross the midpoint {middle:g} {changes.size} times, "
                         f"so the aperture is ambiguous")

    first = off_middle[changes[0]]
    last = off_middle[changes[0] + 1]
    if last - first > 1:
        return float(np.mean(phases[first + 1:last]))
    fraction = (middle - codes[first]) / (codes[last] - codes[first])
    return float(phases[first] + fraction * (phases[last] - phases[first]))


def _worst_code_error(codes, dc_codes, codes_label, dc_label):
    codes = _codes(codes, codes_label)
    dc_codes = _codes(dc_codes, dc_label)
    _same_length(codes, dc_codes, codes_label, dc_label)
    return int(np.max(np.abs(codes - dc_codes)))


def step_error_lsb(first_code, dc_code):
    return _worst_code_error(first_code, dc_code, "first_code", "dc_code")


def sine_error_lsb(codes, dc_codes):
    return _worst_code_error(codes, dc_codes, "codes", "dc_codes")


# ---- logic levels and sampling ---------------------------------------------

LOGIC_LOW  = 0.2        # of the supply, highest level read as 0
LOGIC_HIGH = 0.8        # of the supply, lowest level read as 1
TRIM_MAX   = 63


def logic_level(volts, vdd, label="level"):
    """0 or 1. A level between the two bands is an unknown from the logic."""
    volts = _scalar(volts, label)
    supply = _scalar(vdd, "vdd")
    if supply <= 0:
        raise ValueError(f"vdd must be positive, got {supply:g}")
    if volts <= LOGIC_LOW * supply:
        return 0
    if volts >= LOGIC_HIGH * supply:
        return 1
    raise ValueError(f"{label} is {volts:.3g} V, neither 0 nor 1 (unknown from the logic)")


def sample_counts(times, volts, threshold, windows):
    """Rising crossings of the threshold in each window [windows[k], windows[k + 1])."""
    times = _array(times, "times", minimum=2)
    volts = _array(volts, "volts", minimum=2)
    _same_length(times, volts, "times", "volts")
    _rising(times, "times")
    level = _scalar(threshold, "threshold")
    windows = _array(windows, "windows", minimum=2)
    _rising(windows, "windows")
    if windows[0] < times[0] or windows[-1] > times[-1]:
        raise ValueError(f"windows {windows[0]:g} to {windows[-1]:g} s reach beyond the "
                         f"waveform ({times[0]:g} to {times[-1]:g} s)")

    crossing = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level)) + 1
    index = np.searchsorted(windows, times[crossing], side="right") - 1
    index = index[(index >= 0) & (index < windows.size - 1)]
    return np.bincount(index, minlength=windows.size - 1).astype(int)


def one_sample_each(counts):
    """Raises unless every conversion sampled exactly once; returns the conversion count."""
    counts = _array(counts, "sample counts")
    wrong = np.flatnonzero(counts != 1)
    if wrong.size:
        listed = ", ".join(f"conversion {index} sampled {int(counts[index])} times" for index in wrong[:5])
        raise ValueError(f"{wrong.size} of {counts.size} conversions did not sample exactly once: {listed}")
    return int(counts.size)


# ---- trim words ------------------------------------------------------------

def _words(values, label):
    words = _array(values, label)
    if (words != np.round(words)).any() or (words < 0).any() or (words > TRIM_MAX).any():
        raise ValueError(f"{label} must hold whole trim words 0..{TRIM_MAX}, got {words.tolist()}")
    return words.astype(int)


def word_steps(first, second):
    """Trim steps between two searched words."""
    words = _words([_scalar(first, "first word"), _scalar(second, "second word")], "words")
    return int(abs(words[0] - words[1]))


def words_at_end(words):
    """How many of the searched words sit at 0 or 63, where the trim range ran out."""
    words = _words(words, "words")
    return int(np.count_nonzero((words == 0) | (words == TRIM_MAX)))


def clipped_codes(codes):
    """How many codes sit at 0 or 31."""
    codes = _codes(codes, "codes")
    return int(np.count_nonzero((codes == 0) | (codes == CODE_MAX)))


# ---- simulator output ------------------------------------------------------

def read_figures(text, names):
    if text is None:
        raise ValueError("log text is missing")
    if not isinstance(text, str):
        raise ValueError(f"log text must be a string, got {type(text).__name__}")
    if isinstance(names, str):
        names = [names]
    if not names:
        raise ValueError("no figure names were requested")

    figures = {}
    missing = []
    garbled = []
    for name in names:
        # ngspice prints names in lower case
        pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S*)",
                             re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            missing.append(name)
            continue
        try:
            value = float(found[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            garbled.append(f"{name} = {found[-1] or '(nothing)'}")
            continue
        figures[name] = value

    problems = []
    if missing:
        problems.append("missing " + ", ".join(missing))
    if garbled:
        problems.append("not a number: " + ", ".join(garbled))
    if problems:
        raise ValueError("figures " + "; ".join(problems))
    return figures


def read_table(path, columns, scale="time", single_scale=False):
    if path is None:
        raise ValueError("table path is missing")
    if isinstance(columns, str):
        columns = [columns]
    columns = list(columns or [])
    if not columns:
        raise ValueError("no table columns were requested")
    if scale in columns or len(set(columns)) != len(columns):
        raise ValueError(f"column names must be distinct and differ from {scale!r}")
    if not os.path.isfile(path):
        raise ValueError(f"table {path} does not exist")

    # wrdata writes a scale column ahead of every vector unless
    # wr_singlescale is set, and a name row only with wr_vecnames.
    width = len(columns) + 1 if single_scale else 2 * len(columns)
    rows = []
    with open(path, encoding="ascii", errors="replace") as table:
        for number, line in enumerate(table, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path} line {number} has {len(fields)} fields, "
                                 f"expected {width} for {len(columns)} vectors")
            if not rows and number == 1 and _is_header(fields):
                _check_header(path, fields, columns, single_scale)
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path} line {number} holds a value that is not a "
                                 f"number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path} line {number} holds a non-finite value: "
                                 f"{line.strip()!r}")
            rows.append(row)
    if not rows:
        raise ValueError(f"table {path} holds no data")

    data = np.array(rows)
    result = {scale: data[:, 0]}
    for index, name in enumerate(columns):
        if single_scale:
            result[name] = data[:, index + 1]
            continue
        if not np.array_equal(data[:, 2 * index], data[:, 0]):
            raise ValueError(f"{path}: scale column of {name!r} differs from the first, "
                             f"so the vector count or order is wrong")
        result[name] = data[:, 2 * index + 1]
    return result


def _is_header(fields):
    for field in fields:
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


def _check_header(path, fields, columns, single_scale):
    names = fields[1:] if single_scale else fields[1::2]
    if [name.lower() for name in names] != [name.lower() for name in columns]:
        raise ValueError(f"{path} names its vectors {', '.join(names)}, "
                         f"expected {', '.join(columns)}")


def run_log(tool):
    """Text of the bench's run.log in the folder signoff names; exits on a missing one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit(f"{tool}: SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise SystemExit(f"{tool}: no run log at {log}")
    with open(log, errors="replace") as handle:
        return handle.read()


def print_figures(values, notes=()):
    for note in notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
