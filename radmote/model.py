"""Cycle-by-cycle model of the Radmote channel, with its noise, count and figures."""

import dataclasses
import math
import numbers
from typing import NamedTuple

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

BLOCK_CYCLES = 2048
RUN_IN_CYCLES = 1000

# Printed figures and the fields they scale into
FIGURES = {
    "period_us": ("period", 1e-6),
    "cint_pf": ("cint", 1e-12),
    "q_plus_fc": ("q_plus", 1e-15),
    "q_minus_fc": ("q_minus", 1e-15),
    "q2_plus_fc": ("q2_plus", 1e-15),
    "q2_minus_fc": ("q2_minus", 1e-15),
    "c_top_ff": ("c_top", 1e-15),
    "vth_hi_mv": ("vth_hi", 1e-3),
    "vth_lo_mv": ("vth_lo", 1e-3),
    "residue_hi_mv": ("residue_hi", 1e-3),
    "residue_lo_mv": ("residue_lo", 1e-3),
    "noise_hi_uv": ("noise_hi", 1e-6),
    "noise_lo_uv": ("noise_lo", 1e-6),
    "noise_ota_uv": ("noise_ota", 1e-6),
    "leakage_fa": ("leakage", 1e-15),
    "delay_ns": ("delay", 1e-9),
}
OPTIONAL_FIGURES = ("residue_hi_mv", "residue_lo_mv", "noise_hi_uv", "noise_lo_uv", "noise_ota_uv", "leakage_fa",
                    "delay_ns")


class ModelError(ValueError):
    """A model parameter or argument that is missing, garbled or impossible."""


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True, kw_only=True)
class ChannelParameters:
    """Block figures of one corner, in SI units, with voltages relative to Vref.

    delay is the settling time constant of the comparators' preamps. On a ramp a
    preamp's output trails its input by that time, so the comparators decide on the
    output as it was that long before the edge. The tail of a packet's own step, which
    lands a few time constants before the next edge, is left out.
    """

    period: float
    cint: float
    q_plus: float
    q_minus: float
    q2_plus: float
    q2_minus: float
    c_top: float
    vth_hi: float
    vth_lo: float
    residue_hi: float = 0.0
    residue_lo: float = 0.0
    noise_hi: float = 0.0
    noise_lo: float = 0.0
    noise_ota: float = 0.0
    leakage: float = 0.0
    delay: float = 0.0
    temperature: float
    noiseless: bool = False

    POSITIVE = ("period", "cint", "q_plus", "q_minus", "q2_plus", "q2_minus", "c_top",
                "vth_hi", "vth_lo", "temperature")
    NON_NEGATIVE = ("noise_hi", "noise_lo", "noise_ota", "delay")

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if field.name != "noiseless":
                object.__setattr__(self, field.name, _real(field.name, getattr(self, field.name)))
        if not isinstance(self.noiseless, bool):
            raise ModelError(f"noiseless must be True or False, got {self.noiseless!r}")

        for name in self.POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name):.4g}")
        for name in self.NON_NEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name):.4g}")
        for double, single in (("q2_plus", "q_plus"), ("q2_minus", "q_minus")):
            if getattr(self, double) <= getattr(self, single):
                raise ModelError(f"{double} must exceed {single}")

        # A window narrower than one packet step is a poor design, not an impossible one:
        # the loop then answers a packet with one of the other sign, and the model runs it.
        if self.upper <= self.lower:
            raise ModelError(f"vth_hi, vth_lo: the trips cross, with a window of "
                             f"{1e3 * (self.upper - self.lower):.3g} mV")

    @classmethod
    def from_figures(cls, figures):
        """Parameters from printed figures in the benches' units (temperature_c in Celsius)."""
        values = {}
        for key, (name, scale) in FIGURES.items():
            # The model bench marks its .noise figures as estimates
            if key not in figures and f"{key}_est" in figures:
                key = f"{key}_est"
            if key in figures:
                values[name] = _real(key, figures[key]) * scale
            elif key not in OPTIONAL_FIGURES:
                raise ModelError(f"missing figure {key}")
        if "temperature_c" not in figures:
            raise ModelError("missing figure temperature_c")
        values["temperature"] = _real("temperature_c", figures["temperature_c"]) + zero_Celsius
        return cls(**values)

    def without_noise(self):
        return dataclasses.replace(self, noise_hi=0.0, noise_lo=0.0, noise_ota=0.0, noiseless=True)

    @property
    def upper(self):
        return self.vth_hi + self.residue_hi

    @property
    def lower(self):
        return -(self.vth_lo + self.residue_lo)

    @property
    def ktc_charge(self):
        """Rms charge of one transfer, whose top plate is sampled twice (pre opening, then the T-switch)."""
        return math.sqrt(2 * Boltzmann * self.temperature * self.c_top)

    @property
    def shot_charge(self):
        """Rms shot-noise charge of the leakage in one cycle."""
        return math.sqrt(elementary_charge * abs(self.leakage) * self.period)


@dataclasses.dataclass(frozen=True)
class Run:
    """Count, output level at the next rising edge, last request and transfers, per record."""

    count: np.ndarray
    v_end: np.ndarray
    last: np.ndarray
    packets: np.ndarray


class Start(NamedTuple):
    v: np.ndarray
    last: np.ndarray


def _per_record(name, value, records):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} must be a number or an array of numbers") from error
    if array.ndim == 0:
        array = np.full(records, float(array))
    if array.shape != (records,) or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be a finite number or one for each of {records} records")
    return array


def _count(name, value, least=0):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ModelError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def simulate(params, current, cycles, v_start, rng=None, noise=True, last=None):
    """Run the loop for a number of cycles from the output levels v_start at its first rising edge.

    current flows into inm (positive drives the output down), as one value or one per record.
    last holds the previous cycle's packet request per record (+1 removing, -1 adding, 0 none).
    """
    cycles = _count("cycles", cycles)
    v = np.array(v_start, dtype=float, ndmin=1)
    if v.ndim != 1 or not np.all(np.isfinite(v)):
        raise ModelError("v_start must be a finite level or one per record")
    records = v.size
    current = _per_record("current", current, records)
    last = np.zeros(records, np.int8) if last is None else np.array(last, dtype=np.int8, ndmin=1).copy()
    if last.shape != (records,) or np.any(np.abs(last) > 1):
        raise ModelError("last must hold -1, 0 or +1 for each record")

    # Noise at the comparators and on the integrated charge, in volts at out
    noisy = noise and not params.noiseless
    sigma_ota = params.noise_ota if noisy else 0.0
    sigma_hi = params.noise_hi if noisy else 0.0
    sigma_lo = params.noise_lo if noisy else 0.0
    sigma_ktc = params.ktc_charge / params.cint if noisy else 0.0
    sigma_shot = params.shot_charge / params.cint if noisy else 0.0
    if rng is None and any((sigma_ota, sigma_hi, sigma_lo, sigma_ktc, sigma_shot)):
        raise ModelError("a run with noise needs a random generator")
    comparator_noise = any((sigma_ota, sigma_hi, sigma_lo))

    ramp = -(current + params.leakage) * params.period / params.cint
    lag = ramp * params.delay / params.period
    jump = np.array([-params.q2_plus, -params.q_plus, 0.0, params.q_minus, params.q2_minus]) / params.cint
    count = np.zeros(records, np.int64)
    packets = np.zeros(records, np.int64)

    for first in range(0, cycles, BLOCK_CYCLES):
        size = min(BLOCK_CYCLES, cycles - first)
        shape = (size, records)

        drift = np.broadcast_to(ramp, shape)
        if sigma_shot:
            drift = drift + sigma_shot * rng.standard_normal(shape)

        # Thresholds as the comparators see them, moved by the OTA's noise and their own
        upper = np.full(shape, params.upper)
        lower = np.full(shape, params.lower)
        if comparator_noise:
            ota = sigma_ota * rng.standard_normal(shape)
            upper -= ota + sigma_hi * rng.standard_normal(shape)
            lower -= ota + sigma_lo * rng.standard_normal(shape)

        if sigma_ktc:
            ktc = sigma_ktc * rng.standard_normal(shape)

        for k in range(size):
            # Comparators latch v[k] on the rising edge, as their preamps pass it on
            seen = v - lag
            hi = seen > upper[k]
            lo = seen < lower[k]

            # Logic registers the request on the falling edge
            want = lo.view(np.int8) - hi.view(np.int8)
            step = want + want * (want == last)
            count += step
            transfer = lo != hi
            packets += transfer
            last = want

            # Packet lands before the next rising edge
            v += jump[step + 2]
            if sigma_ktc:
                np.add(v, ktc[k], out=v, where=transfer)
            v += drift[k]

    return Run(count=count, v_end=v, last=last, packets=packets)


def settled_start(params, current, records, rng):
    """The loop's own settled state at its input, per record, for a counted window to start from."""
    records = _count("records", records, 1)
    current = _per_record("current", current, records)
    if rng is None:
        raise ModelError("a settled start needs a random generator")
    total = current + params.leakage
    drop = total * params.period / params.cint
    band = rng.uniform(0.0, 1.0, records)

    # A positive input ramps the output down to the low threshold, a negative one up to the high one
    v = np.where(total > 0,
                 params.lower - drop + band * params.q_minus / params.cint,
                 params.upper - drop - band * params.q_plus / params.cint)
    idle = total == 0
    v[idle] = params.lower + band[idle] * (params.upper - params.lower)

    # The start is drawn over the one-packet band beyond the threshold the loop works at. A
    # noiseless loop of single packets rotates that band by its ramp step each cycle, so a
    # uniform draw is already settled however small the input. The run-in only lets the noise
    # and the double-packet memory settle, which takes a few packets from about 1 nA upwards.
    run = simulate(params, current, RUN_IN_CYCLES, v, rng)
    return Start(run.v_end, run.last)


def predict_count(params, current, v_start, cycles, last=0):
    """Noiseless count from the output level at the first counted rising edge."""
    v = np.array(v_start, dtype=float, ndmin=1)
    history = np.broadcast_to(np.array(last, dtype=np.int8), v.shape)
    count = simulate(params.without_noise(), current, cycles, v, noise=False, last=history).count
    return int(count[0]) if np.ndim(v_start) == 0 else count


def _cycles(params, acquisition):
    acquisition = _real("acquisition", acquisition)
    cycles = round(acquisition / params.period)
    if cycles < 1:
        raise ModelError(f"an acquisition of {acquisition:.3g} s is shorter than a clock period")
    return cycles, cycles * params.period


def _estimates(params, current, cycles, records, rng):
    start = settled_start(params, current, records, rng)
    count = simulate(params, current, cycles, start.v, rng, last=start.last).count
    charge = np.where(count > 0, params.q_minus, params.q_plus)
    return count * charge / (cycles * params.period)


def acquire(params, current, acquisition, records, seed):
    """Estimated input currents (A) of independent records, each count times the Q of its sign over the acquisition."""
    cycles, _ = _cycles(params, acquisition)
    return _estimates(params, current, cycles, _count("records", records, 1), np.random.default_rng(seed))


def noise(params, current, acquisition, records, seed):
    """Rms noise of the estimate at a fixed input and its mean error (offset and gain), in A."""
    current = _real("current", current)
    estimates = acquire(params, current, acquisition, _count("records", records, 2), seed)
    return float(np.std(estimates, ddof=1)), float(np.mean(estimates) - current)


def worst_noise(params, current, acquisition, records, seed, phases=10):
    """Largest noise (A) over inputs stepped by a tenth of a count above current, its mean error and input.

    At one fixed input the quantization term is Q sqrt(f (1 - f)) / T, where f is the fraction
    of a count that the input carries over the acquisition, so a single input can land on the
    quietest f by chance. Every input here lies within one count of current.
    """
    current = _real("current", current)
    _, seconds = _cycles(params, acquisition)
    charge = params.q_minus if current >= 0 else params.q_plus
    seeds = np.random.SeedSequence(seed).spawn(_count("phases", phases, 1))
    results = []
    for phase, child in enumerate(seeds):
        level = current + phase * charge / (phases * seconds)
        rms, mean_error = noise(params, level, acquisition, records, child)
        results.append((rms, mean_error, level))
    return max(results)


def floor(params, acquisition, records, seed):
    """Rms error (A) of records whose inputs are spread over one count around zero."""
    cycles, seconds = _cycles(params, acquisition)
    records = _count("records", records, 2)
    rng = np.random.default_rng(seed)

    # A channel without leakage never counts at zero, so the input is spread over one count
    share = rng.uniform(-1.0, 1.0, records)
    inputs = share * np.where(share > 0, params.q_minus, params.q_plus) / seconds

    estimates = _estimates(params, inputs, cycles, records, rng)
    return float(np.sqrt(np.mean((estimates - inputs) ** 2)))


def dynamic_range_db(full_scale, floor):
    full_scale, floor = _real("full_scale", full_scale), _real("floor", floor)
    if full_scale <= 0 or floor <= 0:
        raise ModelError(f"no dynamic range from a full scale of {full_scale:.3g} A and a floor of {floor:.3g} A")
    return 20 * math.log10(full_scale / floor)


def noise_against_time(params, current, acquisitions, records, seed):
    """Noise and mean error (A) at each acquisition time, each from its own child seed."""
    acquisitions = list(acquisitions)
    if not acquisitions:
        raise ModelError("no acquisition times")
    seeds = np.random.SeedSequence(seed).spawn(len(acquisitions))
    results = [noise(params, current, acquisition, records, child)
               for acquisition, child in zip(acquisitions, seeds)]
    noise_rms, mean_error = zip(*results)
    return np.array(noise_rms), np.array(mean_error)


# Packet-size trim, as the logic runs it
LADDER_UNITS = 160
TRIM_CYCLES = 400
TRIM_SETTLE_CYCLES = 16
TRIM_COUNT_LIMIT = 511
CODE_MAX = 63
TRIM_REFERENCE = 4e-9


def _code(name, value):
    code = _count(name, value)
    if code > CODE_MAX:
        raise ModelError(f"{name} must lie in 0..{CODE_MAX}, got {code}")
    return code


@dataclasses.dataclass(frozen=True)
class Ladder:
    """Packet charges (C) of each sign against its ladder code, from the packet deck at a few codes.

    The ladder's taps are linear in the code, lo(c) = c Vref / K, so a sign's charge between
    two measured codes is the straight line through them. The measured codes must span 0
    to 63, and the charge of each sign must fall as its code rises. The charge that does not
    scale with the code (switch injection, the top plate's offset term) is carried in the
    measured points.
    """

    codes: tuple
    q_plus: tuple
    q_minus: tuple

    def __post_init__(self):
        try:
            codes = tuple(_code("ladder code", code) for code in self.codes)
        except TypeError as error:
            raise ModelError("ladder codes must be a sequence of codes") from error
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != CODE_MAX or any(b <= a for a, b in zip(codes, codes[1:])):
            raise ModelError(f"ladder codes must rise from 0 to {CODE_MAX}, got {codes}")
        object.__setattr__(self, "codes", codes)

        for name in ("q_plus", "q_minus"):
            try:
                charges = tuple(_real(name, charge) for charge in getattr(self, name))
            except TypeError as error:
                raise ModelError(f"{name} must be a sequence of charges") from error
            if len(charges) != len(codes):
                raise ModelError(f"{name} holds {len(charges)} charges for {len(codes)} codes")
            if charges[-1] <= 0 or any(b >= a for a, b in zip(charges, charges[1:])):
                raise ModelError(f"{name} must be positive and fall as the code rises, got {charges}")
            object.__setattr__(self, name, charges)

    def charges(self, code_p, code_n):
        """Q+ at code_p and Q- at code_n."""
        code_p, code_n = _code("code_p", code_p), _code("code_n", code_n)
        return (float(np.interp(code_p, self.codes, self.q_plus)),
                float(np.interp(code_n, self.codes, self.q_minus)))


def at_codes(params, ladder, codes):
    """Channel parameters with the packet charges of the codes (code_p, code_n).

    The packet decks of the trim measure no double packet, and a 4 nA reference never asks
    for one once Q(0) is above 10.5 fC. In case one does, a double packet is taken as both
    capacitors' charge with the injection once: 2 Q less the injection for +Q and 2 Q plus
    it for -Q. The trim counts its doubles, so that a bench can show whether this was used.
    """
    q_plus, q_minus = ladder.charges(*codes)
    injection = (q_plus - q_minus) / 2
    return dataclasses.replace(params, q_plus=q_plus, q_minus=q_minus,
                               q2_plus=2 * q_plus - injection, q2_minus=2 * q_minus + injection)


@dataclasses.dataclass(frozen=True)
class PacketTrim:
    """Outcome of one packet-size trim.

    sign is +1 when the count set the Q- code (code_n), -1 when it set code_p and 0 when
    there was no count. n1 is None without a second count, and codes are (code_p, code_n)
    in use after the trim.
    """

    n0: int
    n1: int | None
    sign: int
    code: int | None
    codes: tuple
    in_range: bool
    saturated: bool
    clamped: bool
    ok: bool
    cycles: int
    doubles: int


def _cycles_at(params, current, loop, rng, cycles):
    """Packet steps of each cycle, run one cycle at a time, and the loop's state after them."""
    steps = []
    for _ in range(cycles):
        run = simulate(params, current, 1, loop.v, rng, last=loop.last)
        steps.append(int(run.count[0]))
        loop = Start(run.v_end, run.last)
    return steps, loop


def _doubles(steps):
    return sum(abs(step) == 2 for step in steps)


def _trim_count(steps):
    """Signed sum of the steps in the trim's counter, which holds at +-511, and whether a step went past it."""
    total, saturated = 0, False
    for step in steps:
        total += step
        if abs(total) > TRIM_COUNT_LIMIT:
            saturated = True
            total = TRIM_COUNT_LIMIT if total > 0 else -TRIM_COUNT_LIMIT
    return total, saturated


def packet_trim(params, ladder, current, codes, rng):
    """One packet-size trim at a reference current (A, into inm), from the codes in use (code_p, code_n).

    The loop starts settled at its reference and the codes in use. Each count runs at the
    codes set on the clock edge that starts its phase (the request, then the decision),
    after that edge's cycle and the settling cycles. cycles holds the cycles from the
    request to the fall of ptrim_busy.
    """
    current = _real("current", current)
    try:
        saved = tuple(_code(name, code) for name, code in zip(("code_p", "code_n"), codes, strict=True))
    except (TypeError, ValueError) as error:
        raise ModelError(f"codes must be (code_p, code_n), got {codes!r}") from error
    if not isinstance(ladder, Ladder):
        raise ModelError("the trim needs a Ladder of packet charges")
    if rng is None:
        raise ModelError("the trim needs a random generator")
    start = settled_start(at_codes(params, ladder, saved), current, 1, rng)

    # Start: both codes to 0, then SETTLE and COUNT0
    channel = at_codes(params, ladder, (0, 0))
    settling, start = _cycles_at(channel, current, start, rng, 1 + TRIM_SETTLE_CYCLES)
    counted, start = _cycles_at(channel, current, start, rng, TRIM_CYCLES)
    n0, saturated = _trim_count(counted)
    doubles = _doubles(settling + counted)
    cycles = 1 + TRIM_SETTLE_CYCLES + TRIM_CYCLES

    # Decide: no count restores both codes
    if n0 == 0:
        return PacketTrim(n0=0, n1=None, sign=0, code=None, codes=saved, in_range=False, saturated=saturated,
                          clamped=False, ok=False, cycles=cycles, doubles=doubles)
    sign = 1 if n0 > 0 else -1
    in_range = LADDER_UNITS - CODE_MAX <= abs(n0) <= LADDER_UNITS
    code = min(max(LADDER_UNITS - abs(n0), 0), CODE_MAX)

    # A removing count (positive reference) sets the Q- code
    chosen = (saved[0], code) if sign > 0 else (code, saved[1])

    # SETTLE and COUNT1 at the chosen code
    channel = at_codes(params, ladder, chosen)
    settling, start = _cycles_at(channel, current, start, rng, 1 + TRIM_SETTLE_CYCLES)
    counted, start = _cycles_at(channel, current, start, rng, TRIM_CYCLES)
    n1, saturated_again = _trim_count(counted)
    doubles += _doubles(settling + counted)
    saturated |= saturated_again
    cycles += 1 + TRIM_SETTLE_CYCLES + TRIM_CYCLES

    # One code down if Q was too small, one up if too large
    n1_signed = sign * n1
    moved = code
    if n1_signed > LADDER_UNITS + 1:
        moved = code - 1
    elif n1_signed < LADDER_UNITS - 1:
        moved = code + 1
    clamped = not 0 <= moved <= CODE_MAX
    code = min(max(moved, 0), CODE_MAX)
    final = (saved[0], code) if sign > 0 else (code, saved[1])

    ok = in_range and abs(n1_signed - LADDER_UNITS) <= 4 and not saturated and not clamped
    return PacketTrim(n0=n0, n1=n1, sign=sign, code=code, codes=final, in_range=in_range, saturated=saturated,
                      clamped=clamped, ok=ok, cycles=cycles, doubles=doubles)


def trim_both_signs(params, ladder, codes, seed, reference=TRIM_REFERENCE):
    """Both signs trimmed as a tester does: +reference first, then -reference from the codes the first left.

    Returns the trims of the positive and the negative reference.
    """
    rng = np.random.default_rng(seed)
    positive = packet_trim(params, ladder, reference, codes, rng)
    negative = packet_trim(params, ladder, -reference, positive.codes, rng)
    return positive, negative
