"""Sampled loop model."""

import dataclasses
import math

import numpy as np

N = 8
T_REF = 12.5e-9
F_REF = 1.0 / T_REF
BANDS = 16
FINE_MAX = 1023
TRIM_MIN, TRIM_MAX = -16, 15

# ladder edges and the preset's level at 1.8 V, which all follow the supply
NOMINAL_SUPPLY = 1.8
LADDER_LOW = 0.86
LADDER_HIGH = 0.94
REFERENCE_LEVEL = 0.9

# earliest-restart gate and the ring's wait for a reference after run rises
GATE = 70e-12
EXIT_WAIT = 20e-9

# pump multipliers and code boundaries, in 64ths of the unit current
MULTIPLIERS = (35, 42, 50, 59, 71, 84, 100, 119)
BOUNDARIES = (38, 46, 54, 65, 77, 92, 109)
TARGET_GAIN = 0.19
GAIN_WINDOW = 4096
GAIN_SETTLE = 16
PRODUCT_RESET = 6500
PRODUCT_MAX = 2 ** 15 - 1
FAIL_CODE = 3

# logic's sequences, in reference cycles
SEARCH_WINDOW = 256
SEARCH_FINE = 256
SAMPLER_CYCLES = 16
TRIM_CYCLES = 16
INTEGRAL_INTERVAL = 64
LOCK_COUNT = 32
RELOCK_COUNT = 8
MISSED_WINDOWS = 2
RESEARCH_WINDOW = 64
SYNCHRONISER = 2
STANDBY_DELAY = 2
PRESET_CYCLES = 2

# error of a window held in lock
LOCK_TOLERANCE = 10e-12
HELD_WINDOWS = 8


class ModelError(ValueError):
    """A parameter, a code or a result that the model cannot use."""


def _finite(name, value):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Measured loop at one corner.

    k_t is dT_ring/dvc of one ring period (negative), unit_current the pump's current at a
    multiplier of 64/64, and tau the control path's time constant (0 for none). bands holds each
    band's frequency at fine 0 and at the top fine code with vc at the preset's level; without it
    the ring runs at T_REF / N at that level whatever its codes. pump_zero is the detector error
    at which the pump's net charge is zero at trim 0, trim_step its change a trim code, and
    sampler_zero the error at which the sampler flips."""

    k_t: float
    unit_current: float
    capacitance: float
    beta: float
    tau: float = 0.0
    supply: float = NOMINAL_SUPPLY
    gate: float = GATE
    pump_zero: float = 0.0
    trim_step: float = -2e-12
    sampler_zero: float = 0.0
    currents: tuple = None
    bands: tuple = None
    empty_pulse: float = None
    exit_wait: float = EXIT_WAIT

    def __post_init__(self):
        for field in ("k_t", "unit_current", "capacitance", "beta", "tau", "supply", "gate",
                      "pump_zero", "trim_step", "sampler_zero", "exit_wait"):
            object.__setattr__(self, field, _finite(field, getattr(self, field)))
        if self.k_t >= 0:
            raise ModelError(f"k_t must be negative (the ring speeds up with vc), got {self.k_t:.3g} s/V")
        for field in ("unit_current", "capacitance", "supply", "gate", "exit_wait"):
            if getattr(self, field) <= 0:
                raise ModelError(f"{field} must be positive, got {getattr(self, field):.3g}")
        if not 0 < self.beta < 2:
            raise ModelError(f"beta must lie between 0 and 2, got {self.beta}")
        if self.tau < 0:
            raise ModelError(f"tau must not be negative, got {self.tau:.3g} s")
        if self.trim_step == 0:
            raise ModelError("trim_step must not be zero")
        if self.empty_pulse is not None:
            object.__setattr__(self, "empty_pulse", _finite("empty_pulse", self.empty_pulse))
            if self.empty_pulse < 0:
                raise ModelError(f"empty_pulse must not be negative, got {self.empty_pulse:.3g} s")
        if self.currents is not None:
            currents = tuple(_finite(f"currents[{code}]", value) for code, value in enumerate(self.currents))
            if len(currents) != len(MULTIPLIERS):
                raise ModelError(f"currents needs {len(MULTIPLIERS)} values, one a gain code, got {len(currents)}")
            if min(currents) <= 0 or any(b <= a for a, b in zip(currents, currents[1:])):
                raise ModelError("currents must be positive and rise with the gain code")
            object.__setattr__(self, "currents", currents)
        if self.bands is not None:
            bands = []
            for band, pair in enumerate(self.bands):
                if len(pair) != 2:
                    raise ModelError(f"band {band} needs two frequencies, got {pair!r}")
                low, high = (_finite(f"bands[{band}]", value) for value in pair)
                if not 0 < low < high:
                    raise ModelError(f"band {band} does not rise with its fine code ({low:.4g} to {high:.4g} Hz)")
                bands.append((low, high))
            if len(bands) != BANDS:
                raise ModelError(f"bands needs {BANDS} bands, got {len(bands)}")
            object.__setattr__(self, "bands", tuple(bands))

    @classmethod
    def from_mapping(cls, values):
        """Parameters from a dictionary of measured values, naming any key missing or unknown."""
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        required = [field.name for field in dataclasses.fields(cls) if field.default is dataclasses.MISSING]
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        return cls(**values)

    def scaled(self, volts):
        """A ladder or reference level given at 1.8 V, at this supply."""
        return volts * self.supply / NOMINAL_SUPPLY

    def pump_current(self, code):
        check_code("gain", code, 0, len(MULTIPLIERS) - 1)
        if self.currents is not None:
            return self.currents[code]
        return self.unit_current * MULTIPLIERS[code] / 64

    def gain(self, code):
        """g = N |K_T| Icp / C at a gain code."""
        return N * abs(self.k_t) * self.pump_current(code) / self.capacitance

    def pump_error_zero(self, trim):
        check_code("trim", trim, TRIM_MIN, TRIM_MAX)
        return self.pump_zero + trim * self.trim_step

    def free_period(self, band, fine):
        """Ring period at the preset's level, before drift."""
        if self.bands is None:
            return T_REF / N
        check_code("band", band, 0, BANDS - 1)
        check_code("fine", fine, 0, FINE_MAX)
        low, high = self.bands[band]
        return 1.0 / (low + (high - low) * fine / FINE_MAX)


def check_code(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be an integer code, got {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{name} code {value} lies outside {low} to {high}")


def bands_from_edges(lows, highs, k_t, supply=NOMINAL_SUPPLY):
    """Band map at the preset's level from the ring bench's points: each band's frequency at
    fine 0 with vc at the ladder's low edge and at the top fine code with vc at its high edge."""
    if len(lows) != BANDS or len(highs) != BANDS:
        raise ModelError(f"the band map needs {BANDS} low and high points, got {len(lows)} and {len(highs)}")
    scale = supply / NOMINAL_SUPPLY
    result = []
    for low, high in zip(lows, highs):
        low, high = _finite("low", low), _finite("high", high)
        if low <= 0 or high <= 0:
            raise ModelError("band frequencies must be positive")
        slow = 1 / low + k_t * (REFERENCE_LEVEL - LADDER_LOW) * scale
        fast = 1 / high - k_t * (LADDER_HIGH - REFERENCE_LEVEL) * scale
        result.append((1 / slow, 1 / fast))
    return tuple(result)


def parameters_from_slopes(error_per_volt, charge_per_error, beta, gain_code, capacitance, **rest):
    """Parameters from the lock bench's two slopes: N periods' error a volt of vc and the pump's
    step of vc a second of error, at the gain code of the run."""
    error_per_volt = _finite("error_per_volt", error_per_volt)
    charge_per_error = _finite("charge_per_error", charge_per_error)
    capacitance = _finite("capacitance", capacitance)
    check_code("gain", gain_code, 0, len(MULTIPLIERS) - 1)
    unit = charge_per_error * capacitance * 64 / MULTIPLIERS[gain_code]
    return Parameters(k_t=error_per_volt / N, unit_current=unit, capacitance=capacitance, beta=beta, **rest)


# loop gain calibration

def gain_code(difference, product=PRODUCT_RESET):
    """Pump gain code and cal_fail from dn = n_high - n_low: the number of boundaries B_k with
    dn * B_k < P. A count that did not rise keeps the default code and fails."""
    if isinstance(difference, bool) or not isinstance(difference, (int, np.integer)):
        raise ModelError(f"dn must be an integer count, got {difference!r}")
    check_code("P", product, 0, PRODUCT_MAX)
    if difference <= 0:
        return FAIL_CODE, True
    return sum(1 for boundary in BOUNDARIES if difference * boundary < product), False


def target_product(unit_current, capacitance, supply=NOMINAL_SUPPLY, target=TARGET_GAIN):
    """P = 64 g W_g dV C / (T_ref I_0), with dV the ladder's span at the supply."""
    span = (LADDER_HIGH - LADDER_LOW) * supply / NOMINAL_SUPPLY
    return 64 * target * GAIN_WINDOW * span * capacitance / (T_REF * unit_current)


def calibrated_gain(parameters, difference, code):
    """g that a count difference dn implies at a gain code, from the pump's current at that code."""
    span = parameters.scaled(LADDER_HIGH - LADDER_LOW)
    return difference * T_REF * parameters.pump_current(code) / (GAIN_WINDOW * span * parameters.capacitance)


# small-signal response

def transfer(frequency, gain, beta, tau=0.0):
    """Reference-to-output transfer of the sampled loop at the given frequencies (Hz)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / F_REF)
    pole = _pole(z, tau)
    return gain * pole * z / (gain * pole * z + (z - 1) * (z - 1 + beta))


def _pole(z, tau):
    """The control path's pole as the ring sees it, averaged over each reference cycle."""
    if tau == 0:
        return 1.0
    decay = math.exp(-T_REF / tau)
    mean = tau / T_REF * (1 - decay)
    return ((1 - mean) * z + (mean - decay)) / (z - decay)


def bandwidth(gain, beta, tau=0.0):
    """-3 dB frequency (Hz) of the reference-to-output transfer, the first crossing from DC."""
    for name, value in (("gain", gain), ("beta", beta), ("tau", tau)):
        _finite(name, value)
    if not 0 < gain < 2 or not 0 < beta < 2 or tau < 0:
        raise ModelError(f"no bandwidth for gain {gain}, beta {beta}, tau {tau}")
    poles = closed_loop_poles(gain, beta, tau)
    if max(abs(poles)) >= 1:
        raise ModelError(f"the loop is unstable at gain {gain}, beta {beta} (pole at {max(abs(poles)):.3f})")
    level = 1 / math.sqrt(2)
    grid = np.linspace(0, F_REF / 2, 4001)
    below = np.nonzero(np.abs(transfer(grid, gain, beta, tau)) < level)[0]
    if len(below) == 0:
        raise ModelError("the transfer stays above -3 dB up to half the reference rate")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        if abs(transfer(middle, gain, beta, tau)) < level:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def closed_loop_poles(gain, beta, tau=0.0):
    """Poles of the sampled loop in z."""
    # (z - 1)(z - 1 + beta)(z - a) + g z ((1 - m) z + m - a) = 0, with a = m = 0 without a pole
    if tau == 0:
        return np.roots([1, beta - 2 + gain, 1 - beta])
    decay = math.exp(-T_REF / tau)
    mean = tau / T_REF * (1 - decay)
    quadratic = np.poly1d([1, beta - 2, 1 - beta])
    return np.roots((quadratic * np.poly1d([1, -decay]) + gain * np.poly1d([1 - mean, mean - decay, 0])).coeffs)


# analog side, one reference cycle a step

@dataclasses.dataclass
class Controls:
    """The logic's codes and controls, and the pins, for one reference cycle.

    change_at is when, after the cycle's reference edge, en or stby took the value given here."""

    band: int = 0
    fine: int = 0
    trim: int = 0
    gain: int = FAIL_CODE
    cp_en: bool = False
    preset: bool = False
    preset_level: int = 0
    arm: bool = False
    comp_en: bool = False
    bias_en: bool = True
    stby_ack: bool = False
    stby: bool = False
    en: bool = True
    reference: bool = True
    change_at: float = 0.0

    def check(self, parameters):
        parameters.pump_error_zero(self.trim)
        parameters.pump_current(self.gain)
        check_code("band", self.band, 0, BANDS - 1)
        check_code("fine", self.fine, 0, FINE_MAX)
        check_code("preset_level", self.preset_level, 0, 2)
        if not 0 <= _finite("change_at", self.change_at) < T_REF:
            raise ModelError(f"change_at must lie within the cycle, got {self.change_at:.3g} s")

    @property
    def run(self):
        return self.en and not (self.stby and self.stby_ack)


@dataclasses.dataclass
class Outputs:
    """What the logic sees of one reference cycle, and the window's error for the benches."""

    count: int
    early: bool
    seen: bool
    above: bool
    below: bool
    error: float = math.nan
    vc: float = math.nan


class Loop:
    """The loop's analog state: vc, the ring's timing against the reference, the detector's
    memory. step() advances one reference cycle."""

    def __init__(self, parameters, vc=None):
        self.parameters = parameters
        self.vc = parameters.scaled(REFERENCE_LEVEL) if vc is None else _finite("vc", vc)
        self.filtered = self.vc
        self.drift = 0.0
        self.reference_phase = 0.0
        self.cycle = 0
        self.due = None
        self.half = T_REF / (2 * N)
        self.memory = False
        self.early = False
        self.clocks = []
        self.consumed = None
        self.controls = Controls()

    def edge(self, cycle=None):
        """Time of a reference edge on the reference's grid."""
        return (self.cycle if cycle is None else cycle) * T_REF + self.reference_phase

    def period(self, vc, controls=None):
        """Ring period at a control voltage with the given codes."""
        controls = self.controls if controls is None else controls
        p = self.parameters
        value = p.free_period(controls.band, controls.fine) + p.k_t * (vc - p.scaled(REFERENCE_LEVEL)) + self.drift
        if value <= 0:
            raise ModelError(f"the ring's period is not positive at vc = {vc:.3f} V")
        return value

    def lock_at(self, vc, controls=None):
        """Set the ring's drift so that it runs at T_REF / N at this vc with the given codes."""
        self.drift = 0.0
        self.drift = T_REF / N - self.period(vc, controls)

    def place(self, error, controls=None):
        """Start the ring's cycle so that its edge in the next window lies error after the
        reference, with vc and the filtered control as they are."""
        if controls is not None:
            self.controls = controls
        self.filtered = self.vc
        span = N * self.period(self.vc)
        self.due = self.edge() + error
        self.half = span / (2 * N)
        self.clocks = []

    def _cycle(self):
        """N ring periods from a restart, with the control path's pole, and the filter updated."""
        p = self.parameters
        if p.tau == 0:
            self.filtered = self.vc
            return N * self.period(self.vc)
        rough = N * self.period(self.vc)
        decay = math.exp(-rough / p.tau)
        mean = self.vc + (self.filtered - self.vc) * p.tau / rough * (1 - decay)
        self.filtered = self.vc + (self.filtered - self.vc) * decay
        return N * self.period(mean)

    def _pump(self, error, controls):
        p = self.parameters
        step = p.pump_current(controls.gain) / p.capacitance * (error - p.pump_error_zero(controls.trim))
        self.vc = min(max(self.vc + step, 0.0), p.supply)

    def _restart(self, at):
        span = self._cycle()
        self.half = span / (2 * N)
        self.clocks.append(at + span / 2)
        self.due = at + span

    def step(self, controls):
        """One reference cycle, from this cycle's reference edge to the next."""
        p = self.parameters
        controls.check(p)
        self.controls = controls
        edge = self.edge()
        following = self.edge(self.cycle + 1)
        level = (p.scaled(REFERENCE_LEVEL), p.scaled(LADDER_LOW), p.scaled(LADDER_HIGH))[controls.preset_level]
        if controls.preset:
            self.vc = level
        ring_on = controls.run and controls.bias_en
        if not controls.cp_en:
            self.memory = False

        # halt the ring and hold the detector's memory clear
        if not ring_on:
            self.due = None
            self.clocks = []
            self.memory = False
            self.cycle += 1
            return self._outputs(controls, 0, False, math.nan)

        # restart after run rises, at once or on the first reference edge when armed. The
        # reference buffer is stopped until run rises, so an earlier edge of this cycle is lost.
        blind = False
        if self.due is None:
            start = edge + controls.change_at
            blind = start > edge
            self.filtered = self.vc
            if controls.arm and controls.reference and start <= edge:
                at, self.consumed = edge, self.cycle
            elif controls.arm and controls.reference and following - start <= p.exit_wait:
                at, self.consumed = following, self.cycle + 1
            elif controls.arm:
                at = start + p.exit_wait
            else:
                at = start
            span = self._cycle()
            self.half = span / (2 * N)
            self.due = at + span

        # take this cycle's windows in time order with its reference edge
        reference = edge if controls.reference and self.consumed != self.cycle and not blind else None
        seen, error, last = False, math.nan, None
        # A window up to three quarters of a cycle after the reference edge belongs to this cycle,
        # so every clk80 edge before the next reference edge is known when the count is taken.
        bound = edge + 0.75 * T_REF
        while self.due is not None and self.due <= bound:
            due, half = self.due, self.half
            last = due
            opened, closed = due - half, due + half
            if reference is not None and reference < opened:
                self.early = due - reference < p.sampler_zero
                self.memory = self.memory or controls.cp_en
                reference = None
            inside = reference is not None and reference <= closed

            # pump up for a remembered reference and down for an empty window
            if controls.cp_en:
                if self.memory:
                    self._pump(half, controls)
                elif inside:
                    self._pump(due - reference, controls)
                else:
                    self._pump(-(half if p.empty_pulse is None else p.empty_pulse), controls)
            self.memory = False
            if controls.preset:
                self.vc = level

            # restart on the reference, no sooner than the gate allows, or else at the timeout
            if inside:
                seen, error = True, due - reference
                self.early = error < p.sampler_zero
                target = max(reference, due - p.gate)
                at = due + p.beta * (target - due) if controls.arm else due
                reference = None
            else:
                at = closed if controls.arm else due
            self._restart(at)

        # remember a reference that missed every window
        if reference is not None:
            nearest = min((time for time in (last, self.due) if time is not None), key=lambda time: abs(time - reference))
            self.early = nearest - reference < p.sampler_zero
            self.memory = self.memory or controls.cp_en

        count = sum(1 for time in self.clocks if time < following)
        self.clocks = [time for time in self.clocks if time >= following]
        self.cycle += 1
        return self._outputs(controls, count, seen, error)

    def _outputs(self, controls, count, seen, error):
        p = self.parameters
        above = controls.comp_en and self.vc > p.scaled(LADDER_HIGH)
        below = controls.comp_en and self.vc < p.scaled(LADDER_LOW)
        return Outputs(count, self.early, seen, above, below, error, self.vc)


# logic's sequences at the level of reference cycles

@dataclasses.dataclass
class Record:
    """One reference cycle as the sequences saw it."""

    time: float
    outputs: Outputs
    lock: bool
    gate: bool
    lor: bool


class Sequencer:
    """The plan's start-up, calibration, standby and loss-of-reference sequences around a Loop.

    Each cycle is one step of the loop; the logic acts only in cycles in which clk80 ran."""

    def __init__(self, parameters, loop=None, product=PRODUCT_RESET):
        self.parameters = parameters
        self.loop = Loop(parameters) if loop is None else loop
        self.product = product
        self.controls = Controls(band=BANDS // 2, fine=(FINE_MAX + 1) // 2, bias_en=True, preset=True)
        self.trace = []
        self.closed = False
        self.calibrated = False
        self.cal_fail = False
        self.lock = False
        self.gate = False
        self.lor = False
        self.needed = LOCK_COUNT
        self.seen_run = 0
        self.missed = 0
        self.stalled = 0
        self.last_step = 0
        self.last_drop = None
        self.difference = None

    @property
    def cycles(self):
        return len(self.trace)

    def tick(self):
        outputs = self.loop.step(dataclasses.replace(self.controls))
        self.controls.change_at = 0.0
        action = self._track(outputs) if self.closed and outputs.count else None
        self.trace.append(Record(self.loop.edge(self.loop.cycle - 1), outputs, self.lock, self.gate, self.lor))
        if action is not None:
            action()
        return outputs

    def run(self, cycles):
        return [self.tick() for _ in range(cycles)]

    def _track(self, outputs):
        """Lock count, integral path, missed windows and loss of reference, once a cycle. Returns
        the sequence to run after this cycle, if any."""
        c = self.controls

        # flag lor when the Gray count stands still for two clk80 cycles
        self.stalled = 0 if c.reference else self.stalled + outputs.count
        if self.stalled >= 2 and not self.lor:
            self.lor, self.lock, self.gate = True, False, False
            c.cp_en = False
            return None
        if self.lor:
            if c.reference:
                self.lor = False
                return self._rearm
            return None

        # open the gate a cycle after lock
        if self.lock:
            self.gate = True
        self.seen_run = self.seen_run + 1 if outputs.seen else 0
        self.missed = 0 if outputs.seen else self.missed + 1
        if self.seen_run >= self.needed and self.calibrated and not self.cal_fail:
            self.lock = True

        # drop lock after two missed windows, and search again when that repeats
        if self.missed >= MISSED_WINDOWS and c.cp_en:
            repeat = self.last_drop is not None and self.cycles - self.last_drop < RESEARCH_WINDOW
            self.last_drop = self.cycles
            self.lock = self.gate = False
            self.closed = False
            return self.acquire if repeat else lambda: self._rearm(LOCK_COUNT)

        # step the fine code outside the window, at most once every INTEGRAL_INTERVAL cycles
        if self.cycles - self.last_step >= INTEGRAL_INTERVAL and (outputs.above or outputs.below):
            step = 1 if outputs.above else -1
            c.fine = min(max(c.fine + step, 0), FINE_MAX)
            self.last_step = self.cycles
        return None

    def _rearm(self, needed=RELOCK_COUNT):
        """Preset vc, arm and close the loop again."""
        c = self.controls
        self.closed = False
        self.lock = self.gate = False
        c.cp_en, c.preset, c.preset_level, c.arm = False, True, 0, True
        self.run(PRESET_CYCLES)
        c.preset = False
        c.cp_en = True
        self.needed = needed
        self.seen_run = self.missed = 0
        self.closed = True

    # start-up

    def count(self, band, fine, cycles=SEARCH_WINDOW):
        """clk80 cycles over a number of reference cycles at the given codes."""
        self.controls.band, self.controls.fine = band, fine
        return sum(outputs.count for outputs in self.run(cycles))

    def search(self):
        """Band and fine codes: counts for the band bits and the top four fine bits, the sampler's
        sign for the six lower fine bits. Returns cal_fail."""
        c = self.controls
        c.arm, c.cp_en, c.preset, c.preset_level, c.comp_en = False, False, True, 0, False

        # search the band bits with the fine code at a quarter of its range. The fine code spans
        # about two band steps, so 640 MHz then lands in the middle half of the band chosen.
        band = 0
        for bit in (8, 4, 2, 1):
            if self.count(band | bit, SEARCH_FINE) <= SEARCH_WINDOW:
                band |= bit

        # search the top four fine bits
        top = 0
        for bit in (512, 256, 128, 64):
            if self.count(band, top | bit) <= SEARCH_WINDOW:
                top |= bit

        # fail when 640 MHz lies beyond either end of the band
        failed = False
        if top == FINE_MAX - 63 and self.count(band, FINE_MAX) < SEARCH_WINDOW:
            failed = True
        elif top == 0 and self.count(band, 0) > SEARCH_WINDOW:
            failed = True

        # set the lower fine bits by the sampler's sign, with realignment engaged
        c.arm = True
        fine = top
        for bit in (32, 16, 8, 4, 2, 1):
            c.fine = fine | bit
            self.tick()
            if sum(outputs.early for outputs in self.run(SAMPLER_CYCLES)) <= SAMPLER_CYCLES // 2:
                fine |= bit
        c.band, c.fine = band, fine
        self.cal_fail = self.cal_fail or failed
        return failed

    def calibrate(self):
        """Pump gain code by the loop-gain rule, from clk80 counts with vc at both ladder edges."""
        c = self.controls
        c.arm, c.cp_en, c.preset = False, False, True
        counts = []
        for level in (1, 2):
            c.preset_level = level
            self.run(GAIN_SETTLE)
            counts.append(sum(outputs.count for outputs in self.run(GAIN_WINDOW)))
        self.difference = counts[1] - counts[0]
        c.gain, failed = gain_code(self.difference, self.product)
        c.preset_level = 0
        self.cal_fail = self.cal_fail or failed
        self.calibrated = True
        return c.gain, failed

    def close(self, limit=4 * N):
        """Preset vc to the reference level with the ring armed, then release vc and arm the
        detector once windows see the reference.

        The pump stays off until two windows in a row have seen the reference, because a ring
        re-armed at a random phase reads each reference that comes after its window as early."""
        c = self.controls
        c.preset, c.preset_level, c.arm, c.cp_en, c.comp_en = True, 0, True, False, True
        seen = 0
        for _ in range(limit):
            seen = seen + 1 if self.tick().seen else 0
            if seen >= SYNCHRONISER:
                break
        c.preset, c.cp_en = False, True

    def trim(self):
        """Offset trim by successive approximation on the sampler's sign, with the loop closed."""
        c = self.controls
        self.close()
        code = 0
        for bit in (16, 8, 4, 2, 1):
            c.trim = (code | bit) + TRIM_MIN
            early = sum(outputs.early for outputs in self.run(TRIM_CYCLES)[TRIM_CYCLES // 2:])
            late = early <= TRIM_CYCLES // 4
            # keep the bit while it moves the loop's zero towards the sampler's
            if late == (self.parameters.trim_step < 0):
                code |= bit
        c.trim = code + TRIM_MIN
        return c.trim

    def acquire(self):
        """Search, calibration and trim, then the loop tracks with the integral path on."""
        self.search()
        self.calibrate()
        self.trim()
        self.needed = LOCK_COUNT
        self.seen_run = self.missed = 0
        self.last_step = self.cycles
        self.closed = True

    def wait_lock(self, limit):
        """Cycles run until the gate opened, or None within the limit."""
        for _ in range(limit):
            self.tick()
            if self.gate:
                return self.cycles
        return None

    # standby

    def enter_standby(self, cycles):
        """Close the gate, raise stby_ack after STANDBY_DELAY cycles, and stay halted."""
        c = self.controls
        c.stby = True
        self.lock = self.gate = False
        self.run(STANDBY_DELAY)
        c.stby_ack = True
        c.cp_en = False
        self.closed = False
        self.run(cycles)

    def exit_standby(self, phase, limit):
        """stby falls phase after a reference edge; the codes are kept, vc is preset and the loop
        closes. Returns the index of the first cycle after the exit."""
        c = self.controls
        c.stby, c.change_at = False, phase
        first = self.cycles

        # wait for clk80, then for stby through the synchroniser
        while not self.tick().count:
            if self.cycles - first > limit:
                raise ModelError("clk80 did not return after standby")
        self.run(SYNCHRONISER)
        c.stby_ack = False
        self.closed = True
        self._rearm()
        self.last_step = self.cycles
        return first


def held_from(trace, start=0, tolerance=LOCK_TOLERANCE, windows=HELD_WINDOWS):
    """First cycle from start with the gate open and the next windows all within the tolerance."""
    for index in range(start, len(trace) - windows + 1):
        if not trace[index].gate:
            continue
        errors = [record.outputs.error for record in trace[index:index + windows]]
        if all(abs(error) <= tolerance for error in errors):
            return index
    return None


def locked_sequencer(parameters, vc, gain=None, trim=0):
    """A sequencer whose loop sits in lock at vc with its gate open."""
    sequencer = Sequencer(parameters)
    c = sequencer.controls
    c.gain = expected_gain_code(parameters) if gain is None else gain
    c.trim = trim
    sequencer.close()
    sequencer.loop.vc = vc
    sequencer.loop.lock_at(vc, c)
    sequencer.loop.place(parameters.pump_error_zero(trim), c)
    sequencer.calibrated = True
    sequencer.lock = sequencer.gate = True
    sequencer.closed = True
    sequencer.needed = LOCK_COUNT
    return sequencer


def expected_gain_code(parameters, product=PRODUCT_RESET):
    """The code the calibration gives, from the counts of a free ring at both ladder edges."""
    loop = Loop(parameters)
    periods = [loop.period(parameters.scaled(level)) for level in (LADDER_LOW, LADDER_HIGH)]
    low, high = (math.floor(GAIN_WINDOW * T_REF / (N * period)) for period in periods)
    return gain_code(high - low, product)[0]


def relock_cycles(parameters, parked, phase, gain=None, trim=0, limit=400):
    """Reference cycles from stby falling to lock with the gate open and eight held windows,
    with the loop parked in lock at vc = parked and stby falling phase after a reference edge."""
    sequencer = locked_sequencer(parameters, parked, gain, trim)
    sequencer.run(16)
    sequencer.enter_standby(4)
    fall = sequencer.loop.edge() + phase
    first = sequencer.exit_standby(phase, limit)
    sequencer.run(limit)
    index = held_from(sequencer.trace, first)
    if index is None:
        raise ModelError(f"no relock within {limit} cycles from vc parked at {parked:.3f} V")
    return math.ceil((sequencer.trace[index].time - fall) / T_REF - 1e-9)


def worst_relock(parameters, phases=16, gain=None, trim=0):
    """The largest relock count over vc parked at either ladder edge and stby falling at
    evenly spaced phases of a reference period: (cycles, parked vc, phase)."""
    gain = expected_gain_code(parameters) if gain is None else gain
    worst = None
    for level in (LADDER_LOW, LADDER_HIGH):
        parked = parameters.scaled(level)
        for index in range(phases):
            phase = index * T_REF / phases
            cycles = relock_cycles(parameters, parked, phase, gain, trim)
            if worst is None or cycles > worst[0]:
                worst = (cycles, parked, phase)
    return worst


def start_up(parameters, product=PRODUCT_RESET, limit=2000):
    """Cold start from en: search, calibration, trim and lock. Returns the sequencer, whose
    cycles count to the gate opening, or raises when it never opens."""
    sequencer = Sequencer(parameters, product=product)
    c = sequencer.controls
    # wait for clk80 and the logic's reset synchroniser
    c.arm = False
    sequencer.run(1 + SYNCHRONISER)
    sequencer.acquire()
    if sequencer.cal_fail:
        return sequencer
    if sequencer.wait_lock(limit) is None:
        raise ModelError(f"no lock within {limit} cycles after calibration")
    return sequencer


def reference_loss(parameters, vc, missing, limit=200, gain=None, trim=0):
    """Loop locked at vc loses its reference for a number of cycles. Returns the cycles from the
    first missing edge to lor, and from the return to lock with the gate open and held windows."""
    sequencer = locked_sequencer(parameters, vc, gain, trim)
    sequencer.run(16)
    first = sequencer.cycles
    sequencer.controls.reference = False
    sequencer.run(missing)
    flagged = next((index for index in range(first, sequencer.cycles) if sequencer.trace[index].lor), None)
    if flagged is None:
        raise ModelError(f"lor not raised within {missing} cycles without the reference")
    back = sequencer.cycles
    sequencer.controls.reference = True
    sequencer.run(limit)
    index = held_from(sequencer.trace, back)
    if index is None:
        raise ModelError(f"no relock within {limit} cycles of the reference's return")
    return flagged - first + 1, index - back + 1


def error_sequence(parameters, start_error, windows, vc=None, gain=None, trim=0, phase_step=0.0, step_at=None):
    """Detector errors of a closed loop whose ring starts start_error from the reference, with the
    frequency error that gives that error in steady realignment; the reference may step its phase
    by phase_step before window step_at."""
    sequencer = Sequencer(parameters)
    c = sequencer.controls
    c.gain = expected_gain_code(parameters) if gain is None else gain
    c.trim = trim
    sequencer.close()
    loop = sequencer.loop
    if vc is not None:
        loop.vc = _finite("vc", vc)
    loop.lock_at(loop.vc, c)
    loop.drift += parameters.beta * _finite("start_error", start_error) / N
    loop.place(start_error, c)
    errors = []
    for window in range(windows):
        if step_at is not None and window == step_at:
            loop.reference_phase += phase_step
        errors.append(loop.step(dataclasses.replace(c)).error)
    return np.array(errors)
