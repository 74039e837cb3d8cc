"""Read timing, sense margin and bit-error probability of Canter against the delay code, at one corner.

A read starts at the CLK rise. The wordline opens the cell's read stack, which discharges the
precharged RBL if the cell holds 0, and the delay line fires SAE at a time set by CODE. The
StrongARM compares RBL with VREF a short aperture after SAE, and its SR latch drives Q. A read of 0
is right when the RBL has fallen below VREF by then, a read of 1 when leakage, the latch's kick and
the neighbours have not pulled it down to VREF. Calibration picks the first code at which the
replica reads rows 0 and 1 right, plus one code of guard.

Every parameter is measured by the model bench at the corner (model/model_bench.py). Times are in
s, voltages in V, currents in A and capacitances in F.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import curve_fit
from scipy.stats import chi2, norm

CODES = 8
ROWS = 16
BITS = 256

# A replica read counts as right once it is more likely right than wrong. On a die whose replica
# latch has no offset this is a positive margin, which is what the checker's nominal macro sees.
READS_RIGHT = 0.5


@dataclass(frozen=True)
class Timing:
    clock_to_wlen: float
    wordline: float
    wordline_rise: float
    clock_to_delay: float
    delay: tuple


@dataclass(frozen=True)
class Bitline:
    volts: tuple
    data_read: tuple
    replica_read: tuple
    wordline_volts: tuple
    wordline_share: tuple
    data_leak: float
    replica_leak: float
    cap_volts: tuple
    data_cap: tuple
    replica_cap: tuple
    neighbour_cap: float
    data_boost: float
    replica_boost: float
    current_sigma: float
    current_samples: int
    data_unselected: int
    replica_unselected: int


@dataclass(frozen=True)
class Latch:
    aperture_data: float
    aperture_replica: float
    threshold: float
    replica_threshold: float
    kick_charge: float
    read0_fit: tuple
    read1_fit: tuple
    q_fall: float
    q_rise: float
    offset_sigma: float
    offset_samples: int
    replica_offset_sigma: float
    replica_offset_samples: int
    noise_sigma: float
    reference_noise: float


@dataclass(frozen=True)
class Inputs:
    corner: str
    vdd: float
    vref: float
    timing: Timing
    bitline: Bitline
    latch: Latch


@dataclass(frozen=True)
class Side:
    """One column's reads at every code: margins at the comparison, log10 error probabilities, and the
    swing of a read of 0 from VDD, which a read stack's current mismatch scales."""
    read0_margin: np.ndarray
    read1_margin: np.ndarray
    log10_error0: np.ndarray
    log10_error1: np.ndarray
    swing: np.ndarray = None

    @property
    def log10_error(self):
        return worst_log10(self.log10_error0, self.log10_error1)


@dataclass(frozen=True)
class Prediction:
    sae: np.ndarray
    data: Side
    replica: Side
    access: np.ndarray
    first_pass: int
    code: int
    cal_fail: bool


# inputs

def _number(record, key, where, positive=True):
    try:
        value = float(record[key])
    except KeyError:
        raise ValueError(f"{where}: no {key}") from None
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {key} '{record[key]}' is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{where}: {key} = {value} out of range")
    return value


def _count(record, key, where, least=2):
    value = _number(record, key, where)
    if value != int(value) or value < least:
        raise ValueError(f"{where}: {key} = {value} is not a count of {least} or more")
    return int(value)


def _series(record, key, where, length=None, positive=False):
    try:
        raw = record[key]
    except KeyError:
        raise ValueError(f"{where}: no {key}") from None
    if not isinstance(raw, (list, tuple)):
        raise ValueError(f"{where}: {key} is not a list")
    values = tuple(_number({key: item}, key, where, positive) for item in raw)
    if length is not None and len(values) != length:
        raise ValueError(f"{where}: {key} holds {len(values)} values, {length} expected")
    if len(values) < 2:
        raise ValueError(f"{where}: {key} holds fewer than two values")
    return values


def _ascending(values, key, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{where}: {key} does not rise")
    return values


def read_inputs(record):
    """Inputs from the bench's record (a dict as in model_inputs.json); anything missing or garbled raises."""
    for part in ("timing", "bitline", "latch"):
        if not isinstance(record.get(part), dict):
            raise ValueError(f"no {part} section")
    timing, bitline, latch = record["timing"], record["bitline"], record["latch"]
    vdd = _number(record, "vdd", "inputs")
    vref = _number(record, "vref", "inputs")
    if not 0.5 * vdd < vref < vdd:
        raise ValueError(f"inputs: VREF {vref} V is not between VDD/2 and VDD")

    volts = _ascending(_series(bitline, "volts", "bitline"), "volts", "bitline")
    grid = len(volts)
    cap_volts = _ascending(_series(bitline, "cap_volts", "bitline"), "cap_volts", "bitline")
    caps = len(cap_volts)
    wordline_volts = _ascending(_series(bitline, "wordline_volts", "bitline"), "wordline_volts", "bitline")
    parsed = Inputs(
        corner=str(record.get("corner", "")),
        vdd=vdd,
        vref=vref,
        timing=Timing(
            clock_to_wlen=_number(timing, "clock_to_wlen", "timing"),
            wordline=_number(timing, "wordline", "timing"),
            wordline_rise=_number(timing, "wordline_rise", "timing"),
            clock_to_delay=_number(timing, "clock_to_delay", "timing"),
            delay=_series(timing, "delay", "timing", CODES, positive=True)),
        bitline=Bitline(
            volts=volts,
            data_read=_series(bitline, "data_read", "bitline", grid),
            replica_read=_series(bitline, "replica_read", "bitline", grid),
            wordline_volts=wordline_volts,
            wordline_share=_series(bitline, "wordline_share", "bitline", len(wordline_volts)),
            data_leak=_number(bitline, "data_leak", "bitline", positive=False),
            replica_leak=_number(bitline, "replica_leak", "bitline", positive=False),
            cap_volts=cap_volts,
            data_cap=_series(bitline, "data_cap", "bitline", caps, positive=True),
            replica_cap=_series(bitline, "replica_cap", "bitline", caps, positive=True),
            neighbour_cap=_number(bitline, "neighbour_cap", "bitline", positive=False),
            data_boost=_number(bitline, "data_boost", "bitline", positive=False),
            replica_boost=_number(bitline, "replica_boost", "bitline", positive=False),
            current_sigma=_number(bitline, "current_sigma", "bitline"),
            current_samples=_count(bitline, "current_samples", "bitline"),
            data_unselected=int(_number(bitline, "data_unselected", "bitline")),
            replica_unselected=int(_number(bitline, "replica_unselected", "bitline"))),
        latch=Latch(
            aperture_data=_number(latch, "aperture_data", "latch", positive=False),
            aperture_replica=_number(latch, "aperture_replica", "latch", positive=False),
            threshold=_number(latch, "threshold", "latch", positive=False),
            replica_threshold=_number(latch, "replica_threshold", "latch", positive=False),
            kick_charge=_number(latch, "kick_charge", "latch", positive=False),
            read0_fit=decision_fit(*_points(latch, "read0")),
            read1_fit=decision_fit(*_points(latch, "read1")),
            q_fall=_number(latch, "q_fall", "latch"),
            q_rise=_number(latch, "q_rise", "latch"),
            offset_sigma=_number(latch, "offset_sigma", "latch"),
            offset_samples=_count(latch, "offset_samples", "latch"),
            replica_offset_sigma=_number(latch, "replica_offset_sigma", "latch"),
            replica_offset_samples=_count(latch, "replica_offset_samples", "latch"),
            noise_sigma=_number(latch, "noise_sigma", "latch"),
            reference_noise=_number(latch, "reference_noise", "latch", positive=False)))
    if volts[-1] < vdd * 0.999 or volts[0] > vref:
        raise ValueError(f"bitline: the current is given from {volts[0]} to {volts[-1]} V, not VREF to VDD")
    if parsed.bitline.neighbour_cap < 0:
        raise ValueError("bitline: negative neighbour capacitance")
    return parsed


def _points(latch, key):
    record = latch.get(key)
    if not isinstance(record, dict):
        raise ValueError(f"latch: no {key} section")
    margins = _series(record, "margin", f"latch {key}", positive=True)
    times = _series(record, "time", f"latch {key}", len(margins), positive=True)
    return margins, times


# timing

def sae_time(timing, code):
    """SAE after the CLK rise: t_sae = t(CLK to DLY_IN) + t_delay(CODE).

    The delay line starts from its own gate on the dummy flop's output, beside the decode copy, so
    SAE does not wait for WLEN."""
    return timing.clock_to_delay + timing.delay[code]


def wordline_time(timing):
    """RWL at half the supply after the CLK rise: t_rwl = t(CLK to WLEN_R) + t(WLEN_R to RWL)."""
    return timing.clock_to_wlen + timing.wordline


def decision_fit(margins, times):
    """Latch decision time against the margin m at the comparison: t = t_sat + tau * ln(1 + m_c / m).

    Small margins regenerate from m with time constant tau; large ones leave the fixed time t_sat
    of the SAE edge, the losing output's recovery and the SR latch; m_c is where the two meet.
    Fitted by least squares; returns (t_sat, tau, m_c). A fit that does not describe a latch
    (a decision time that grows with the margin) raises."""
    margins, times = np.asarray(margins, float), np.asarray(times, float)
    if margins.size < 3 or margins.size != times.size or np.any(margins <= 0) or np.any(times <= 0):
        raise ValueError("decision fit needs three or more positive margins, each with a positive time")
    order = np.argsort(margins)
    margins, times = margins[order], times[order]
    if np.any(np.diff(times) > 0.02 * times.max()):
        raise ValueError("decision time grows with the margin")
    spread = max(times[0] - times[-1], 1e-15)
    guess = (times[-1], spread / math.log(margins[-1] / margins[0]), float(np.median(margins)))

    # fitted in ns, so that the solver's tolerances suit the numbers
    def curve(margin, t_sat, tau, corner):
        return t_sat + tau * np.log1p(corner / margin)
    # Bounded to what a latch can be (tau up to 2 ns, m_c from 1 mV to 2 V): margins that all lie
    # far from the flip leave tau and m_c free to trade against each other.
    start = (guess[0] * 1e9, min(guess[1] * 1e9, 2.0), min(max(guess[2], 1e-3), 2.0))
    fitted, _ = curve_fit(curve, margins, times * 1e9, p0=start, bounds=([0, 0, 1e-3], [np.inf, 2.0, 2.0]),
                          maxfev=20000)
    t_sat, tau, corner = float(fitted[0]) * 1e-9, float(fitted[1]) * 1e-9, float(fitted[2])
    if not (tau > 0 and corner > 0):
        raise ValueError("the decision fit found no regeneration")
    return t_sat, tau, corner


def decision_time(fit, margin):
    """SAE to the SR latch's Q for a margin m > 0: t_sat + tau * ln(1 + m_c / m); infinite for m <= 0."""
    t_sat, tau, corner = fit
    if margin <= 0:
        return math.inf
    return t_sat + tau * math.log1p(corner / margin)


# bitline

def wordline_level(timing, vdd, time):
    """RWL after the CLK rise, a straight ramp through half the supply at t_rwl whose 20 to 80 % time is
    the measured one: RWL = VDD * clip(0.5 + 0.6 * (t - t_rwl) / t_20-80, 0, 1)."""
    return vdd * min(max(0.5 + 0.6 * (time - wordline_time(timing)) / timing.wordline_rise, 0.0), 1.0)


def wordline_start(timing):
    """The time at which the wordline ramp leaves 0 V."""
    return wordline_time(timing) - timing.wordline_rise / 1.2


def discharge(inputs, column, until):
    """RBL level against time after the CLK rise in a read of 0, from C(V) dV/dt = -g(RWL(t)) * I(V).

    I(V) is the read stack's current (with the column's own leakage) at RBL level V with RWL at VDD,
    g the share of it that a lower RWL lets through, and C(V) the RBL's capacitance. The RBL starts
    at VDD plus the boost that PREB and RWL couple onto it. Returns a function of time."""
    bitline, timing, vdd = inputs.bitline, inputs.timing, inputs.vdd
    if column == "data":
        current, caps, boost = bitline.data_read, bitline.data_cap, bitline.data_boost
    else:
        current, caps, boost = bitline.replica_read, bitline.replica_cap, bitline.replica_boost
    volts, current = np.asarray(bitline.volts), np.asarray(current)
    cap_volts, caps = np.asarray(bitline.cap_volts), np.asarray(caps)
    wordline_volts, share = np.asarray(bitline.wordline_volts), np.asarray(bitline.wordline_share)
    if not current[-1] > 0:
        raise ValueError(f"{column}: the read current at VDD is not positive")

    def slope(time, level):
        gate = np.interp(wordline_level(timing, vdd, time), wordline_volts, share)
        return [-gate * max(np.interp(level[0], volts, current), 0.0) / np.interp(level[0], cap_volts, caps)]

    start = wordline_start(timing)
    if until <= start:
        return lambda time: vdd + boost
    solution = solve_ivp(slope, (start, until), [vdd + boost], method="RK45", dense_output=True,
                         max_step=2e-12, rtol=1e-7, atol=1e-7)
    if not solution.success:
        raise ValueError(f"{column}: the RBL discharge did not integrate ({solution.message})")

    def level(time):
        if time <= start:
            return vdd + boost
        return float(solution.sol(min(time, until))[0])
    return level


def droop(bitline, column, elapsed, kick_charge, neighbour_fall, vdd):
    """Fall of a floating RBL in a read of 1, the sum of three terms:

    leakage n * i_leak * t / C of the column's unselected cells holding 0 (n = 15 in a data
    column, 8 in the replica), the latch's kick Q_kick / C, and the neighbours' fall through their
    coupling, C_nb / C * dV_nb (data columns only; the replica's RBL has no RBL beside it).
    C is taken at VDD, since the droop stays small."""
    if column == "data":
        count, leak, caps = bitline.data_unselected, bitline.data_leak, bitline.data_cap
        share = bitline.neighbour_cap / float(np.interp(vdd, bitline.cap_volts, caps))
    else:
        count, leak, caps = bitline.replica_unselected, bitline.replica_leak, bitline.replica_cap
        share = 0.0
    cap = float(np.interp(vdd, bitline.cap_volts, caps))
    return count * max(leak, 0.0) * max(elapsed, 0.0) / cap + kick_charge / cap + share * neighbour_fall


# probability

def sense_sigma(latch, swing, current_sigma):
    """Spread of a margin: sqrt(offset^2 + latch noise^2 + VREF noise^2 + (sigma_I / I * swing)^2).

    The last term is the cell's read-current mismatch, which scales the swing of a read of 0."""
    return math.sqrt(latch.offset_sigma ** 2 + latch.noise_sigma ** 2 + latch.reference_noise ** 2
                     + (current_sigma * swing) ** 2)


def log10_error(margin, sigma):
    """log10 of the probability that a Gaussian spread sigma takes the margin away: log10 Q(m / sigma)."""
    if sigma <= 0:
        raise ValueError("a spread must be positive")
    return float(norm.logsf(margin / sigma) / math.log(10.0))


def worst_log10(first, second):
    """The larger of two log10 error probabilities, element by element."""
    return np.maximum(np.asarray(first, float), np.asarray(second, float))


# the read

def column_reads(inputs, column):
    """Margins and error probabilities of a read of 0 and of 1 at every code, data column or replica.

    The latch compares at t_sae + aperture against VREF + V_th, V_th being that column's latch's own
    threshold (the drawn data latch, or the replica's latch): a read of 0 has the margin
    VREF + V_th - V_RBL, a read of 1 VDD + boost - droop - VREF - V_th."""
    timing, bitline, latch, vdd = inputs.timing, inputs.bitline, inputs.latch, inputs.vdd
    aperture = latch.aperture_data if column == "data" else latch.aperture_replica
    boost = bitline.data_boost if column == "data" else bitline.replica_boost
    threshold = inputs.vref + (latch.threshold if column == "data" else latch.replica_threshold)
    last = sae_time(timing, CODES - 1) + max(aperture, 0.0)
    own = discharge(inputs, column, last)
    neighbour = discharge(inputs, "data", last)
    margins0, margins1, errors0, errors1, swings = [], [], [], [], []
    for code in range(CODES):
        compare = sae_time(timing, code) + aperture
        level = own(compare)
        fall = vdd + bitline.data_boost - neighbour(compare)
        elapsed = compare - wordline_time(timing)
        margin0 = threshold - level
        margin1 = vdd + boost - droop(bitline, column, elapsed, latch.kick_charge, fall, vdd) - threshold
        margins0.append(margin0)
        margins1.append(margin1)
        swings.append(max(vdd - level, 0.0))
        errors0.append(log10_error(margin0, sense_sigma(latch, max(vdd - level, 0.0), bitline.current_sigma)))
        errors1.append(log10_error(margin1, sense_sigma(latch, 0.0, 0.0)))
    return Side(np.array(margins0), np.array(margins1), np.array(errors0), np.array(errors1), np.array(swings))


def calibration(replica, threshold=READS_RIGHT):
    """The controller's rule: the first code c at which replica rows 0 and 1 both read right gives
    CODE = c + 1. Returns (c, CODE, CAL_FAIL); c is None when no code passes, and CODE is then 7."""
    limit = math.log10(threshold)
    for code in range(CODES):
        if replica.log10_error0[code] < limit and replica.log10_error1[code] < limit:
            return code, min(code + 1, CODES - 1), code == CODES - 1
    return None, CODES - 1, True


def access_time(inputs, data, code):
    """CLK rise to Q at the pin, the slower of a read of 0 and a read of 1:
    t_access = t_sae + t_decision(m) + t_Q, with the Q driver's fall or rise."""
    timing, latch = inputs.timing, inputs.latch
    read0 = sae_time(timing, code) + decision_time(latch.read0_fit, data.read0_margin[code]) + latch.q_fall
    read1 = sae_time(timing, code) + decision_time(latch.read1_fit, data.read1_margin[code]) + latch.q_rise
    return max(read0, read1)


def predict(inputs):
    """Everything the model says at this corner."""
    data = column_reads(inputs, "data")
    replica = column_reads(inputs, "replica")
    first_pass, code, cal_fail = calibration(replica)
    sae = np.array([sae_time(inputs.timing, c) for c in range(CODES)])
    access = np.array([access_time(inputs, data, c) for c in range(CODES)])
    return Prediction(sae, data, replica, access, first_pass, code, cal_fail)


# a die

@dataclass(frozen=True)
class Sigmas:
    """The mismatch spreads of a die: a read stack's relative current sigma (data and replica cells
    share the stack), the data latch's offset sigma and the replica latch's."""
    current: float
    offset: float
    replica_offset: float


@dataclass(frozen=True)
class Die:
    """The share of dies with a bit that reads wrong, its band from the sample counts, and what
    makes it up at the point sigmas."""
    fail: float
    fail_low: float
    fail_high: float
    code_chances: np.ndarray
    cal_fail: float
    fail_at_code: np.ndarray
    confidence: float
    bands: dict


def sigmas_of(inputs):
    return Sigmas(inputs.bitline.current_sigma, inputs.latch.offset_sigma, inputs.latch.replica_offset_sigma)


def sigma_band(sigma, samples, confidence):
    """Two-sided chi-square band on a sigma estimated from n samples:
    sigma * sqrt((n - 1) / chi2(1 - a/2, n - 1)) to sigma * sqrt((n - 1) / chi2(a/2, n - 1)), a = 1 - confidence."""
    if not (sigma > 0 and samples >= 2 and 0 < confidence < 1):
        raise ValueError(f"no band for sigma {sigma} from {samples} samples at {confidence}")
    tail = (1 - confidence) / 2
    free = samples - 1
    return sigma * math.sqrt(free / chi2.ppf(1 - tail, free)), sigma * math.sqrt(free / chi2.ppf(tail, free))


def code_chances(replica, current_sigma, offset_sigma, steps=4001):
    """Probability of each CODE that calibration leaves on a die, and of CAL_FAIL, from the replica's own
    fixed mismatch: its row-0 read stack's current off by a share d and its latch's threshold off by o.

    A replica read of 0 at code c then has the margin m0 + d * swing + o and a read of 1 the margin m1 - o.
    With the mismatch fixed, a read is more likely right than wrong exactly when its margin is positive, so
    the first passing code is a function of (d, o). For each o the reads of 0 that pass by code c are
    those with d above the lowest of their bounds, which gives P(first pass <= c | o) in closed form; o is
    integrated on a grid. Returns (P(CODE = 0..7), P(CAL_FAIL))."""
    if not (current_sigma > 0 and offset_sigma > 0):
        raise ValueError("replica spreads must be positive")
    margin0, margin1 = np.asarray(replica.read0_margin, float), np.asarray(replica.read1_margin, float)
    swing = np.asarray(replica.swing, float)
    if not (margin0.size == margin1.size == swing.size == CODES) or not np.all(np.isfinite(margin0 + margin1 + swing)):
        raise ValueError("the replica's margins or swings are missing")
    offsets = np.linspace(-9.0, 9.0, steps) * offset_sigma
    weights = norm.pdf(offsets / offset_sigma)
    weights /= weights.sum()

    bound = np.full((steps, CODES), np.inf)
    for code in range(CODES):
        reads_one = margin1[code] - offsets > 0
        level = margin0[code] + offsets
        if swing[code] > 0:
            need = -level / swing[code]
        else:
            need = np.where(level > 0, -np.inf, np.inf)
        bound[:, code] = np.where(reads_one, need, np.inf)
    lowest = np.minimum.accumulate(bound, axis=1)
    passed = norm.sf(lowest / current_sigma)
    first = np.diff(np.concatenate([np.zeros((steps, 1)), passed], axis=1), axis=1)
    first_pass = weights @ first

    # the controller's rule: CODE = first pass + 1; a first pass at 7, or none, is CAL_FAIL
    chances = np.zeros(CODES)
    chances[1:] = first_pass[:CODES - 1]
    cal_fail = float(first_pass[CODES - 1] + weights @ (1.0 - passed[:, -1]))
    return chances, max(cal_fail, 0.0)


def bit_failure(margin0, swing, margin1, offset_sigma, noise_sigma, current_sigma):
    """Probability that a data bit reads wrong at one code: its read of 0 or its read of 1. Both depend on
    the same latch offset with opposite signs, so the two events hardly overlap and the sum is their union
    within the overlap."""
    spread0 = math.sqrt(offset_sigma ** 2 + noise_sigma ** 2 + (current_sigma * swing) ** 2)
    spread1 = math.sqrt(offset_sigma ** 2 + noise_sigma ** 2)
    return min(float(norm.sf(margin0 / spread0) + norm.sf(margin1 / spread1)), 1.0)


def any_bit(probability, bits=BITS):
    """Probability that one or more of n independent bits fails: 1 - (1 - p)^n, without rounding off small p."""
    if not 0 <= probability <= 1:
        raise ValueError(f"{probability} is not a probability")
    if probability == 1:
        return 1.0
    return float(-math.expm1(bits * math.log1p(-probability)))


def die_failure(inputs, data, replica, sigmas, bits=BITS):
    """Share of dies with a bit that reads wrong, for given mismatch sigmas: sum over the calibrated code c
    of P(CODE = c) * P(one of the bits fails at c), plus P(CAL_FAIL).

    A mismatch error is fixed on a die, so a die either has such a bit or not. Bits are taken as
    independent given the code; the 16 bits of a column share its latch, which makes failures cluster,
    so the independent figure is the higher one. Returns (share, P(CODE), P(CAL_FAIL), share at each code)."""
    latch = inputs.latch
    noise = math.sqrt(latch.noise_sigma ** 2 + latch.reference_noise ** 2)
    chances, cal_fail = code_chances(replica, sigmas.current, sigmas.replica_offset)
    at_code = np.array([any_bit(bit_failure(data.read0_margin[code], data.swing[code], data.read1_margin[code],
                                            sigmas.offset, noise, sigmas.current), bits) for code in range(CODES)])
    return min(float(chances @ at_code + cal_fail), 1.0), chances, cal_fail, at_code


def die(inputs, data, replica, confidence=0.9, bits=BITS):
    """The die figure at the point sigmas, and its band: every sigma at the ends of its chi-square band and
    the die figure's lowest and highest over those ends. The three sigmas come from independent samples,
    so each band is taken at confidence^(1/3) and all three hold together with the confidence asked."""
    point = sigmas_of(inputs)
    each = confidence ** (1.0 / 3.0)
    bands = {"current": sigma_band(point.current, inputs.bitline.current_samples, each),
             "offset": sigma_band(point.offset, inputs.latch.offset_samples, each),
             "replica_offset": sigma_band(point.replica_offset, inputs.latch.replica_offset_samples, each)}
    fail, chances, cal_fail, at_code = die_failure(inputs, data, replica, point, bits)
    ends = [die_failure(inputs, data, replica, Sigmas(current, offset, replica_offset), bits)[0]
            for current in bands["current"] for offset in bands["offset"] for replica_offset in bands["replica_offset"]]
    return Die(fail, min(ends + [fail]), max(ends + [fail]), chances, cal_fail, at_code, confidence, bands)
