# ============================================================================
# model.py    converter transfer, trim search and jitter on block figures
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from bucvtc import measure

REFERENCE   = measure.IDEAL_LEVELS[15]      # V, VREF of the trim search: the 15-to-16 transition
SEARCH_TAP  = 16                            # flop whose level the search reads
TAP_COUNT   = 32
TRIM_BITS   = 6
SWEEP_STEP  = 0.1e-3                        # V, rail step of the model's own transfer sweep

# Noise bands. Above 1/(2 pi^2 t) the output noise of a stage held at its
# switching point, over the slope there, equals the charge noise that its
# own current integrates during a transition of length t. Slower noise of the
# stage's devices moves its current for a whole transition and is left out.
# Slower noise of the divider taps enters through the delay's own
# sensitivity to its tap, from TAP_NOISE_FLOOR up to the band edge.
NOISE_TOP        = 20e9     # Hz
TAP_NOISE_FLOOR  = 10e3     # Hz


# ============================================================================
# Block figures
# ============================================================================

def _table(values, label, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty row of numbers")
    if size is not None and array.size != size:
        raise ValueError(f"{label} has {array.size} values, expected {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not finite")
    return array


def _number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{label} is not finite ({number})")
    return number


@dataclass
class Divider:
    """Tap voltages from the divider step bench.

    sense_rails are the rails of the sense-mode reads, sense_vns and
    sense_vps the taps there. cal_vns and cal_vps are the taps with CAL
    selecting a reference of cal_reference volts.
    """
    sense_rails:   np.ndarray
    sense_vns:     np.ndarray
    sense_vps:     np.ndarray
    cal_reference: float
    cal_vns:       float
    cal_vps:       float

    def __post_init__(self):
        self.sense_rails = _table(self.sense_rails, "divider sense rails")
        self.sense_vns = _table(self.sense_vns, "divider VNS reads", self.sense_rails.size)
        self.sense_vps = _table(self.sense_vps, "divider VPS reads", self.sense_rails.size)
        if self.sense_rails.size < 2 or np.ptp(self.sense_rails) == 0:
            raise ValueError("the divider needs sense reads at two rails")
        self.cal_reference = _number(self.cal_reference, "divider reference")
        self.cal_vns = _number(self.cal_vns, "divider VNS with CAL")
        self.cal_vps = _number(self.cal_vps, "divider VPS with CAL")
        for tap in ("vns", "vps"):
            slope, _ = self._line(tap)
            if slope <= 0:
                raise ValueError(f"{tap.upper()} does not rise with the rail ({slope:g} V/V)")

    def _line(self, tap):
        return np.polyfit(self.sense_rails, getattr(self, f"sense_{tap}"), 1)

    def ratio(self, tap):
        """Tap volts per volt of rail in sense mode (slope of the reads)."""
        return float(self._line(tap)[0])

    def cal_ratio(self, tap):
        return getattr(self, f"cal_{tap}") / self.cal_reference

    def sense_rail(self, tap, reference):
        """The sense-mode rail that puts the tap where CAL and this reference put it."""
        slope, intercept = self._line(tap)
        return float((self.cal_ratio(tap) * reference - intercept) / slope)


@dataclass
class Edges:
    """VTC edges from the vtc bench, each after the rise of CKV, at its own trim word.

    fall is tf at V1. rise is the rise of V2, which comes delta + tr after
    CKV. sample_lag runs from V2 to V2D, the TDC's sample input, and
    launch_lag from V1 to PWM, the launch input. launch_lag is known only
    at rails where V1 falls first, listed in launch_rails.
    """
    rails:        np.ndarray
    fall:         np.ndarray
    rise:         np.ndarray
    sample_lag:   np.ndarray
    launch_rails: np.ndarray
    launch_lag:   np.ndarray
    word:         int

    def __post_init__(self):
        self.rails = _table(self.rails, "vtc rails")
        size = self.rails.size
        if size < 2 or np.any(np.diff(self.rails) <= 0):
            raise ValueError("vtc rails must rise, at least two of them")
        self.fall = _table(self.fall, "tf", size)
        self.rise = _table(self.rise, "V2 rise", size)
        self.sample_lag = _table(self.sample_lag, "V2 to V2D lag", size)
        self.launch_rails = _table(self.launch_rails, "launch rails")
        self.launch_lag = _table(self.launch_lag, "V1 to PWM lag", self.launch_rails.size)
        if np.any((self.fall <= 0) | (self.rise <= 0)):
            raise ValueError("an edge comes before the rise of CKV")
        self.word = _word(self.word, "vtc deck trim word")

    def at(self, values, rails):
        rails = np.asarray(rails, dtype=float)
        if np.any(rails < self.rails[0] - 1e-9) or np.any(rails > self.rails[-1] + 1e-9):
            raise ValueError(f"rail outside the vtc bench's points "
                             f"({self.rails[0]:g} to {self.rails[-1]:g} V)")
        return np.interp(rails, self.rails, values)

    def launch(self, rails):
        return self.at(self.fall, rails) + np.interp(rails, self.launch_rails, self.launch_lag)

    def sample(self, rails):
        return self.at(self.rise, rails) + self.at(self.sample_lag, rails)


def _word(value, label):
    word = _number(value, label)
    if word != round(word) or not 0 <= word < 1 << TRIM_BITS:
        raise ValueError(f"{label} must be a whole word 0..{(1 << TRIM_BITS) - 1}, got {value!r}")
    return int(word)


@dataclass
class Trim:
    """Pulse width at the TDC inputs against the trim word, one rail."""
    words:  np.ndarray
    widths: np.ndarray

    def __post_init__(self):
        self.words = _table(self.words, "trim words")
        self.widths = _table(self.widths, "trim widths", self.words.size)
        for word in self.words:
            _word(word, "trim word")
        if np.unique(self.words).size < 2:
            raise ValueError("the trim step needs at least two different words")

    @property
    def step(self):
        """Seconds of pulse width a word, least squares over the words run."""
        return float(np.polyfit(self.words, self.widths, 1)[0])


@dataclass
class Tdc:
    """thresholds[k - 1] is the pulse width at the TDC inputs above which flop k reads 1."""
    thresholds: np.ndarray
    unsampled:  int

    def __post_init__(self):
        self.thresholds = _table(self.thresholds, "TDC thresholds", TAP_COUNT)
        self.unsampled = int(_number(self.unsampled, "unsampled stages"))
        if self.unsampled < 0:
            raise ValueError("unsampled stages must not be negative")

    @property
    def lsb(self):
        """Mean code width (s)."""
        ordered = np.sort(self.thresholds)
        width = (ordered[-1] - ordered[0]) / (TAP_COUNT - 1)
        if width <= 0:
            raise ValueError("TDC thresholds do not spread: no code width")
        return float(width)

    def count(self, widths):
        """Ones in the thermometer for each pulse width."""
        widths = np.asarray(widths, dtype=float)
        return np.sum(widths[..., None] > self.thresholds, axis=-1)

    def reads(self, tap, widths):
        return np.asarray(widths, dtype=float) > self.thresholds[tap - 1]


# ============================================================================
# Transfer
# ============================================================================

@dataclass
class Converter:
    divider: Divider
    edges:   Edges
    trim:    Trim
    tdc:     Tdc

    def __post_init__(self):
        low, high = self.edges.rails[0], self.edges.rails[-1]
        if self.sense_pulse(high, self.edges.word) <= self.sense_pulse(low, self.edges.word):
            raise ValueError(f"the pulse does not widen from {low:g} to {high:g} V: "
                             "tf and tr move the wrong way")

    def pulse(self, rail_vns, rail_vps, word):
        """PW at the TDC inputs: delta + tr - tf, with the pulse former's lags.

        tf follows VNS and tr follows VPS, so each is read at the sense-mode
        rail that puts its own tap where it stands. Delta moves by the trim
        step for each word away from the vtc bench's own.
        """
        delta_shift = self.trim.step * (_word(word, "trim word") - self.edges.word)
        return self.edges.sample(rail_vps) + delta_shift - self.edges.launch(rail_vns)

    def sense_pulse(self, rails, word):
        return self.pulse(rails, rails, word)

    def cal_pulse(self, word, reference=REFERENCE):
        return self.pulse(self.divider.sense_rail("vns", reference),
                          self.divider.sense_rail("vps", reference), word)

    def codes(self, rails, word):
        """CODE and OVER: the ones count clamped to 31, OVER from flop 32."""
        widths = self.sense_pulse(rails, word)
        codes = np.minimum(self.tdc.count(widths), measure.CODE_MAX)
        return codes.astype(int), self.tdc.reads(TAP_COUNT, widths)

    def search(self, reference=REFERENCE):
        """Successive approximation, MSB first: a bit stays when tap 16 reads 0."""
        word = 0
        for bit in reversed(range(TRIM_BITS)):
            trial = word | 1 << bit
            if not self.tdc.reads(SEARCH_TAP, self.cal_pulse(trial, reference)):
                word = trial
        return word

    def sweep(self, word):
        """Rails and codes of a fine sweep over the vtc bench's rail points."""
        count = int(round((self.edges.rails[-1] - self.edges.rails[0]) / SWEEP_STEP)) + 1
        rails = np.linspace(self.edges.rails[0], self.edges.rails[-1], count)
        return rails, self.codes(rails, word)[0]


# ============================================================================
# Figures
# ============================================================================

def offset_lsb(rails, codes):
    """Signed 15-to-16 transition error against 1.75 V in LSB, from a rising sweep,
    and whether it is only a bound because the transition lies outside the sweep."""
    level = measure.transition_levels(rails, codes)[SEARCH_TAP - 1]
    if np.isfinite(level):
        return (level - REFERENCE) / measure.LSB, False
    edge = rails[0] if codes[0] >= SEARCH_TAP else rails[-1]
    return (edge - REFERENCE) / measure.LSB, True


def gain(levels):
    """Ideal span of T1 to T31 over the model's span: above 1 the converter is too steep."""
    span = levels[-1] - levels[0]
    if not np.isfinite(span) or span <= 0:
        raise ValueError("T1 or T31 lies outside the swept rails")
    return (measure.LEVEL_COUNT - 1) * measure.LSB / span


def transfer_figures(converter, reset_word):
    """Figures of the modelled converter and notes on what could not be given."""
    notes = []
    searched = converter.search()
    before, before_bound = offset_lsb(*converter.sweep(reset_word))
    rails, codes = converter.sweep(searched)
    levels = measure.transition_levels(rails, codes)
    after, after_bound = offset_lsb(rails, codes)
    for label, value, bound in (("before", before, before_bound), ("after", after, after_bound)):
        if bound:
            notes.append(f"the 15-to-16 transition {label} trim lies outside {rails[0]:g} to "
                         f"{rails[-1]:g} V, so the offset is at least {abs(value):.3g} LSB")

    values = {
        "searched_word":            searched,
        "offset_before_lsb":        abs(before),
        "offset_after_lsb":         abs(after),
        "offset_before_signed_lsb": before,
        "offset_after_signed_lsb":  after,
        "trim_step_lsb":            converter.trim.step / converter.tdc.lsb,
        "lsb_ps":                   converter.tdc.lsb * 1e12,
    }
    if np.isfinite(levels).all():
        values["gain"] = gain(levels)
        values["inl_lsb"] = measure.inl_lsb(levels)
        values["dnl_lsb"] = float(np.max(np.abs(measure.dnl_profile(levels))))
    else:
        notes.append("a transition at the searched word lies outside the swept rails, "
                     "so gain, INL and DNL are not given")
    return values, notes


# ============================================================================
# Jitter
# ============================================================================

@dataclass
class Stage:
    """Noise of one starved stage held at its switching point.

    fast_volts: rms output noise over its band; slope: output slope at the
    switching point in a transient (V/s); tap_volts: rms noise of its bias
    tap below the band; sensitivity: delay per volt of that tap (s/V).
    """
    fast_volts:  float
    slope:       float
    tap_volts:   float
    sensitivity: float

    def __post_init__(self):
        for name in ("fast_volts", "slope", "tap_volts", "sensitivity"):
            setattr(self, name, _number(getattr(self, name), f"stage {name}"))
        if self.slope == 0:
            raise ValueError("a stage with zero slope at its switching point")
        if self.fast_volts < 0 or self.tap_volts < 0:
            raise ValueError("an rms noise must not be negative")

    @property
    def fast(self):
        return self.fast_volts / abs(self.slope)

    @property
    def slow(self):
        """Delay moved by the tap noise, signed by the delay's sensitivity."""
        return self.sensitivity * self.tap_volts


def jitter(fall, rise, delta, stage_n, stage_p, stages):
    """rms timing noise (s) of a code whose edge crosses the given number of TDC stages.

    The code moves with PW = delta + tr - tf less the line delay to its tap.
    Each stage's fast noise is its own, so variances add. The slow tap noise
    is common to every stage on one tap: VNB moves the two starved delta
    stages and every stage_n of the line together, and the line's share
    subtracts from the pulse's.

    Left out: the plain middle stage of the delta line, the clock buffer
    (common to tf and delta), the launch latch and the sample tree, the
    supply, correlation between VNS and VPS on the sense string, and device
    noise below each stage's band.
    """
    count_n = (stages + 1) // 2         # the line starts with a stage_n
    count_p = stages // 2
    delta_fast = math.sqrt(2) * delta.fast
    delta_slow = 2 * delta.slow
    line_fast = math.sqrt(count_n * stage_n.fast ** 2 + count_p * stage_p.fast ** 2)
    line_slow_n = count_n * stage_n.slow
    line_slow_p = count_p * stage_p.slow
    parts = {
        "tf":    math.hypot(fall.fast, fall.slow),
        "tr":    math.hypot(rise.fast, rise.slow),
        "delta": math.hypot(delta_fast, delta_slow),
        "line":  math.sqrt(line_fast ** 2 + line_slow_n ** 2 + line_slow_p ** 2),
    }
    total = math.sqrt(fall.fast ** 2 + fall.slow ** 2 + rise.fast ** 2 + rise.slow ** 2
                      + delta_fast ** 2 + line_fast ** 2
                      + (delta_slow - line_slow_n) ** 2 + line_slow_p ** 2)
    return total, parts


def jitter_figures(stages, width, unsampled):
    """Jitter of the top code, whose edge crosses the most stages, and its parts.

    width is the code width that the figures are given in (s), and unsampled
    the count of line stages ahead of tap 1.
    """
    width = _number(width, "code width")
    if width <= 0:
        raise ValueError(f"code width {width:g} s is not positive")
    total, parts = jitter(stages["fall"], stages["rise"], stages["delta"], stages["stage_n"],
                          stages["stage_p"], int(unsampled) + measure.CODE_MAX)
    values = {"jitter_lsb": total / width, "jitter_ps": total * 1e12, "jitter_width_ps": width * 1e12}
    values.update({f"jitter_{name}_lsb": value / width for name, value in parts.items()})
    return values


def band_noise(frequencies, density, low, high):
    """rms of a noise density (V/sqrt(Hz)) from low to high, trapezoids in log frequency."""
    frequencies = _table(frequencies, "noise frequencies")
    density = _table(density, "noise density", frequencies.size)
    low, high = _number(low, "band low edge"), _number(high, "band high edge")
    if not 0 < low < high:
        raise ValueError(f"noise band {low:g} to {high:g} Hz is empty")
    if low < frequencies[0] * (1 - 1e-6) or high > frequencies[-1] * (1 + 1e-6):
        raise ValueError(f"noise band {low:g} to {high:g} Hz reaches past the sweep "
                         f"({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    if np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise ValueError("noise sweep must rise in frequency with densities not below zero")
    logs = np.log(frequencies)
    power = density ** 2 * frequencies               # per unit of ln f
    inside = (frequencies > low) & (frequencies < high)
    points = np.concatenate(([math.log(low)], logs[inside], [math.log(high)]))
    values = np.interp(points, logs, power)
    return math.sqrt(float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)))


def band_edge(delay):
    """Low edge of a stage's own noise band for a transition of the given length."""
    delay = _number(delay, "stage delay")
    if delay <= 0:
        raise ValueError(f"stage delay {delay:g} s is not positive")
    return 1 / (2 * math.pi ** 2 * delay)
