"""Error-and-noise model of the sampling chain"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from rodscope import measure, trim

BOLTZMANN = 1.380649e-23

# beat conditions
CLOCK_HZ = 100e6
TONE_HZ = 99e6
TONE_CENTRE = 0.35
TONE_AMPLITUDE = 0.2
RECORD_COUNT = 100
TRACK_STEPS = 400
PULSE_PERIODS = 20

# amplifier alone: the distortion bench's sine on hold, centred where out
# sits on the trim target
DISTORTION_HZ = 1e6
DISTORTION_AMPLITUDE = 0.17
OUTPUT_TARGET = 0.9

# share of a table's span by which the sine may pass its ends
EXTRAPOLATION = 0.1

# parameters that every corner's file must hold
PARAMETERS = {
    "corner": str, "temperature_c": float,
    "levels_v": list, "plate_v": list, "vhold_v": list, "ybuf_v": list, "hold_v": list, "window_mean_v": list,
    "track_levels_v": list, "track_bandwidth_hz": list, "track_time_s": float, "input_open_s": float,
    "settle_levels_v": list, "settle_tau_s": list, "window_s": float,
    "amplifier_hold_v": list, "amplifier_out_v": list, "code": int, "untrimmed_offset_v": float, "lsb_v": float,
    "step_hold_v": list, "step_size_v": list, "step_out_v": list, "step_to_read_s": float,
    "c1_f": float, "c2_f": float, "clock_jitter_s": float,
}

# noise bench terms: at hold, sampled by C2 as its window closes, and at out
HOLD_NOISE = ("plate_uv", "hold_vhold_uv", "hold_follower_uv", "hold_gate_uv")
OUT_NOISE = ("amplifier_uv",)

# SFDR terms of the budget, each with its phase group
TERMS = {
    "pedestal": "level",
    "follower": "level",
    "output_sampler": "level",
    "vhold": "level",
    "amplifier": "level",
    "window_content": "level",
    "switch_resistance": "rate",
    "output_settling": "rate",
    "amplifier_settling": "rate",
}


class ParameterError(Exception):
    """A parameter file that is missing, unreadable or incomplete."""


def load_parameters(path):
    """Read and check one corner's parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: parameter file not found")
    try:
        parameters = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: unreadable parameter file ({error})") from error
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path}: the parameter file holds no table")
    for name, kind in PARAMETERS.items():
        if name not in parameters:
            raise ParameterError(f"{path}: no parameter {name}")
        value = parameters[name]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = parameters[name] = float(value)
        if not isinstance(value, kind):
            raise ParameterError(f"{path}: parameter {name} is not a {kind.__name__}")
        if kind is float and not math.isfinite(value):
            raise ParameterError(f"{path}: parameter {name} is not finite")
        if kind is list and (len(value) < 3 or not all(isinstance(item, (int, float)) and math.isfinite(item)
                                                        for item in value)):
            raise ParameterError(f"{path}: parameter {name} needs at least three finite numbers")
    pairs = (("levels_v", "plate_v"), ("levels_v", "vhold_v"), ("levels_v", "ybuf_v"), ("levels_v", "hold_v"),
             ("levels_v", "window_mean_v"),
             ("track_levels_v", "track_bandwidth_hz"), ("settle_levels_v", "settle_tau_s"),
             ("amplifier_hold_v", "amplifier_out_v"), ("step_hold_v", "step_size_v"), ("step_hold_v", "step_out_v"))
    for first, second in pairs:
        if len(parameters[first]) != len(parameters[second]):
            raise ParameterError(f"{path}: {first} and {second} differ in length")
    if len(parameters["step_hold_v"]) < 9:
        raise ParameterError(f"{path}: the step table needs at least nine readings")
    for name in ("track_time_s", "input_open_s", "window_s", "c1_f", "c2_f", "step_to_read_s"):
        if parameters[name] <= 0:
            raise ParameterError(f"{path}: parameter {name} must be positive")
    return parameters


class Curve:
    """A measured transfer curve, by polynomial fit, or the straight line through it."""

    def __init__(self, inputs, outputs, degree=3, straight=False):
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        if straight:
            degree = 1
        order = np.argsort(inputs)
        inputs, outputs = inputs[order], outputs[order]
        if np.any(np.diff(inputs) <= 0):
            raise ParameterError("curve inputs must differ")
        self.coefficients = np.polyfit(inputs, outputs, min(degree, len(inputs) - 1))

    def __call__(self, values):
        return np.polyval(self.coefficients, values)

    def slope(self, values):
        return np.polyval(np.polyder(self.coefficients), values)


class Lag:
    """Amplifier read less its static output, against hold and the window step.

    A least-squares surface in powers of the hold level (about its mean) up
    to the square and of the step up to the cube, because slewing makes the
    lag odd in the step. straight keeps the constant and the step's own slope.
    """

    def __init__(self, holds, steps, reads, straight=False):
        holds, steps, reads = (np.asarray(values, dtype=float) for values in (holds, steps, reads))
        self.centre = float(holds.mean())
        self.powers = [(0, 0), (0, 1)] if straight else [(i, j) for i in range(3) for j in range(4)]
        basis = self.basis(holds, steps)
        self.coefficients = np.linalg.lstsq(basis, reads, rcond=None)[0]

    def basis(self, holds, steps):
        holds = np.asarray(holds, dtype=float) - self.centre
        steps = np.asarray(steps, dtype=float)
        return np.stack([holds ** i * steps ** j for i, j in self.powers], axis=-1)

    def __call__(self, holds, steps):
        return self.basis(holds, steps) @ self.coefficients

    def step_slope(self, holds):
        """Change of the lag with the step, at zero step."""
        return sum(c * (np.asarray(holds) - self.centre) ** i for c, (i, j) in zip(self.coefficients, self.powers)
                   if j == 1)


class Chain:
    """One corner's sampling chain, built from its block benches' parameters.

    Each named term in straight is replaced by its straight-line fit (a static
    curve), by its mean time constant (the window's settling) or by a lag
    that is the same at every level and linear in the step (the amplifier's
    settling), so it makes no distortion.
    """

    def __init__(self, parameters, straight=()):
        unknown = set(straight) - set(TERMS)
        if unknown:
            raise ValueError(f"unknown terms {sorted(unknown)}")
        p = parameters
        levels = np.asarray(p["levels_v"])
        plate = np.asarray(p["plate_v"])
        vhold = np.asarray(p["vhold_v"])

        # first track-and-hold: y = sharing (vhold - x) + pedestal(x), where the
        # sharing C1/(C1 + Cy) comes from the straight fits of y and vhold
        plate_slope = np.polyfit(levels, plate, 1)[0]
        vhold_slope = np.polyfit(levels, vhold, 1)[0]
        self.sharing = -plate_slope / (1 - vhold_slope)
        self.pedestal = Curve(levels, plate - self.sharing * vhold, straight="pedestal" in straight)
        self.vhold = Curve(levels, vhold, straight="vhold" in straight)

        # tracking time constant against the input level
        track_levels = np.asarray(p["track_levels_v"])
        track_tau = 1 / (2 * np.pi * np.asarray(p["track_bandwidth_hz"]))
        if "switch_resistance" in straight:
            track_tau = np.full_like(track_tau, track_tau.mean())
        self.track_tau = Curve(track_levels, track_tau, degree=2)
        self.track_time = p["track_time_s"]
        self.input_open = p["input_open_s"]

        # follower, and C2's level once its window has closed
        self.follower = Curve(plate, np.asarray(p["ybuf_v"]), straight="follower" in straight)
        self.output_sampler = Curve(p["ybuf_v"], p["hold_v"], straight="output_sampler" in straight)

        # window: time constant into C2 against the level
        settle_tau = np.asarray(p["settle_tau_s"])
        if "output_settling" in straight:
            settle_tau = np.full_like(settle_tau, settle_tau.mean())
        self.settle_tau = Curve(np.asarray(p["settle_levels_v"]), settle_tau, degree=2)
        self.window = p["window_s"]

        # hold's mean shift over the period from what happens inside the window
        hold = np.asarray(p["hold_v"])
        content = window_content(p["ybuf_v"], hold, p["window_mean_v"], self.settle_tau(p["ybuf_v"]), self.window)
        self.window_content = Curve(hold, content, straight="window_content" in straight)

        # amplifier at its code, once the code is known: static curve, and its
        # read at the beat's phase from the step bench
        self.amplifier = self.lag = None
        if "step_hold_v" not in p:
            return
        self.step_to_read = p["step_to_read_s"]
        self.amplifier = Curve(np.asarray(p["amplifier_hold_v"]), np.asarray(p["amplifier_out_v"]), degree=5,
                               straight="amplifier" in straight)
        step_hold = np.asarray(p["step_hold_v"])
        lag = np.asarray(p["step_out_v"]) - Curve(p["amplifier_hold_v"], p["amplifier_out_v"], degree=5)(step_hold)
        self.lag = Lag(step_hold, p["step_size_v"], lag, straight="amplifier_settling" in straight)

    def static_hold(self, level):
        """C2's level for an input held at one level, as the calibration leg gives it."""
        plate = self.pedestal(level) + self.sharing * self.vhold(level)
        return float(self.output_sampler(self.follower(plate)))

    def charge(self, level):
        """C2's gate charge as a step on hold, the static curve less its input."""
        return self.output_sampler(level) - level

    def track(self, source, instants):
        """Plate x at each sampling instant, tracking the source from vhold with tau(x).

        dx/dt = (source(t) - x) / tau(x), stepped exponentially towards the
        source at each step's midpoint, with tau taken half a step on.
        """
        instants = np.asarray(instants, dtype=float)
        step = self.track_time / TRACK_STEPS
        time = instants - self.track_time
        x = self.vhold(source(time))
        for _ in range(TRACK_STEPS):
            target = source(time + 0.5 * step)
            middle = target + (x - target) * np.exp(-0.5 * step / self.track_tau(x))
            x = target + (x - target) * np.exp(-step / self.track_tau(middle))
            time = time + step
        return x

    def hold_periods(self, ybuf):
        """Window level and hold level of each period.

        In the window hold settles from the last period's hold towards ybuf
        and carries no gate charge: w = ybuf + (h_last - ybuf) exp(-W / tau(ybuf)).
        When the window closes, the gate charge lands: h = w + q(w).
        """
        ybuf = np.asarray(ybuf, dtype=float)
        window = np.empty_like(ybuf)
        hold = np.empty_like(ybuf)
        last = float(self.output_sampler(ybuf[-1]))
        for index, level in enumerate(ybuf):
            residue = math.exp(-self.window / float(self.settle_tau(level)))
            window[index] = level + (last - level) * residue
            hold[index] = last = window[index] + float(self.charge(window[index]))
        return window, hold

    def read(self, window, hold):
        """Output at the beat's phase: the static curve at hold, the lag and the window's content.

        The lag is read from the step bench at this hold level and this
        period's window step, which holds C2's gate charge as it arrives.
        The step bench's ybuf is flat in the window, so what the real ybuf
        does there reaches out as the window content, through the static
        slope, because the amplifier averages hold over about one period.
        """
        steps = np.diff(window, prepend=window[-1])
        return self.amplifier(hold) + self.lag(hold, steps) + self.amplifier.slope(hold) * self.window_content(hold)

    def pulse_response(self, level, count):
        """Out's reading in each period after a sample frozen on hold, per volt.

        The sample sits on hold from the window's close until the next
        window opens. The amplifier is taken as the one pole whose staircase
        lag matches the step bench's at this level, because the step bench
        reads steady staircases and a lone sample is no staircase:
        lag slope = -A' exp(-d/tau) / (1 - exp(-T/tau)), d the read's delay.
        """
        period = 1 / CLOCK_HZ
        delay, window = self.step_to_read, self.window
        static = float(self.amplifier.slope(level))
        target = abs(float(self.lag.step_slope(level)) / static)
        low, high = 1e-13, 1e-6
        for _ in range(200):
            tau = math.sqrt(low * high)
            if math.exp(-delay / tau) / (1 - math.exp(-period / tau)) < target:
                low = tau
            else:
                high = tau
        decay = math.exp(-period / tau)
        response = np.empty(count)
        response[0] = 1 - math.exp(-(delay - window) / tau)
        response[1:] = (1 - math.exp(-(period - window) / tau)) * math.exp(-delay / tau) * decay ** np.arange(count - 1)
        return static * response

    def plate(self, source, instants):
        """Plate y of each period: y = pedestal(x) + sharing vhold(x_open).

        C1's charge is frozen with x when phi1e falls, but x keeps tracking
        until phi1 opens the input switch, and vhold takes its charge from
        that later level x_open once phi2 closes. In the beat the two differ
        by the tone's slope times the gap, which the static curves of the
        pedestal bench cannot show.
        """
        x = self.track(source, instants)
        opened = self.track(source, np.asarray(instants, dtype=float) + self.input_open)
        return self.pedestal(x) + self.sharing * self.vhold(opened)

    def sample(self, source, instants):
        """Output once a clock period for the given source, each stage in turn."""
        # first track-and-hold and its follower
        ybuf = self.follower(self.plate(source, instants))

        # second track-and-hold, then the amplifier
        window, hold = self.hold_periods(ybuf)
        return self.read(window, hold)


def window_content(ybuf, hold, window_mean, settle_tau, window):
    """Hold's mean over a clock period less the step bench's, at each held level.

    The pedestal bench gives hold's mean over the phi2e window, where hold
    follows ybuf as ybuf recovers from the track phase and y settles after
    vhold's kick. The step bench's hold in the same window settles from
    the held level to ybuf's flat level (the held level less the gate
    charge) with the window's time constant, so that part is taken off.
    """
    ybuf, hold, window_mean, settle_tau = (np.asarray(values, dtype=float)
                                           for values in (ybuf, hold, window_mean, settle_tau))
    charge = hold - ybuf
    step_bench = ybuf + charge * settle_tau / window * (1 - np.exp(-window / settle_tau))
    return (window_mean - step_bench) * window * CLOCK_HZ


def amplifier_centre(chain, parameters):
    """Hold level where the amplifier's static curve puts out the trim target."""
    swept = np.asarray(parameters["amplifier_hold_v"], dtype=float)
    shifted = chain.amplifier.coefficients.copy()
    shifted[-1] -= OUTPUT_TARGET
    margin = EXTRAPOLATION * np.ptp(swept)
    roots = [root.real for root in np.roots(shifted)
             if abs(root.imag) < 1e-9 and swept.min() - margin <= root.real <= swept.max() + margin]
    if len(roots) != 1:
        raise ParameterError(f"the amplifier's static curve reaches {OUTPUT_TARGET} V {len(roots)} times "
                             f"about its sweep of {swept.min():.3f} to {swept.max():.3f} V")
    return float(roots[0])


def amplifier_hd2(parameters):
    """HD2 in dB of the model's amplifier alone for the distortion bench's sine on hold.

    Hold takes one value a clock period, as in the beat, and each value is
    read as Chain.read reads it, with the window at the hold level. The step
    table's lag at zero step is C2's gate charge landing as the window
    closes, which the sine alone does not carry, so it is taken off.
    """
    chain = Chain(parameters)
    if chain.lag is None:
        raise ParameterError("no amplifier step table")
    centre = amplifier_centre(chain, parameters)

    # keep the sine within the sweep and the step table
    for name in ("amplifier_hold_v", "step_hold_v"):
        levels = np.asarray(parameters[name], dtype=float)
        margin = EXTRAPOLATION * np.ptp(levels)
        low, high = centre - DISTORTION_AMPLITUDE, centre + DISTORTION_AMPLITUDE
        if low < levels.min() - margin or high > levels.max() + margin:
            raise ParameterError(f"the sine on hold, {centre:.3f} V +- {DISTORTION_AMPLITUDE} V, leaves {name} "
                                 f"({levels.min():.3f} to {levels.max():.3f} V)")

    # hold one value a clock period over one tone period
    moments = np.arange(round(CLOCK_HZ / DISTORTION_HZ)) / CLOCK_HZ
    hold = centre + DISTORTION_AMPLITUDE * np.sin(2 * np.pi * DISTORTION_HZ * moments)
    largest = float(np.max(np.abs(np.diff(hold, prepend=hold[-1]))))
    table = float(np.max(np.abs(parameters["step_size_v"])))
    if largest > table * (1 + EXTRAPOLATION):
        raise ParameterError(f"the sine steps {largest * 1e3:.1f} mV a period, the step table "
                             f"{table * 1e3:.1f} mV at most")
    steps = np.diff(hold, prepend=hold[-1])
    out = chain.amplifier(hold) + chain.lag(hold, steps) - chain.lag(hold, np.zeros_like(hold))
    return float(measure.harmonic(out, 2))


def tone(time):
    return TONE_CENTRE + TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_HZ * time)


def instants(count=RECORD_COUNT):
    return np.arange(count) / CLOCK_HZ


def beat_record(parameters, straight=(), source=tone, count=RECORD_COUNT):
    """The beat as the chain gives it: one output sample a clock period."""
    chain = Chain(parameters, straight)
    # run two records and keep the second, so C2 and the amplifier start from their own state
    return chain.sample(source, instants(2 * count))[count:]


def equivalent_time(count=RECORD_COUNT):
    """Equivalent input time of each sample: each lands 1/100 of a tone period earlier."""
    offset = instants(count) * TONE_HZ
    return (offset - np.round(offset)) / TONE_HZ


def spur_db(record):
    """Largest spur against the fundamental, in dB, negative."""
    return -measure.tone(record)["sfdr_db"]


def terms(parameters):
    """Each budget term alone: every other term straight."""
    found = {}
    for term in TERMS:
        others = [other for other in TERMS if other != term]
        found[term] = spur_db(beat_record(parameters, straight=others))
    return found


def group_sums(found):
    """Linear sum within each phase group, then the two groups as powers."""
    sums = {}
    for group in ("level", "rate"):
        amplitude = sum(10 ** (found[term] / 20) for term in TERMS if TERMS[term] == group)
        sums[group] = 20 * math.log10(amplitude)
    sums["total"] = 10 * math.log10(10 ** (sums["level"] / 10) + 10 ** (sums["rate"] / 10))
    return sums


def noise(parameters, bench=None):
    """Sampled noise at the output in volts rms, with clock jitter.

    Without bench, the terms are kT/C of C1 and of C2 alone. C1's charge is
    frozen with the plate at ground, so its kT/C is taken on C1 plus the
    plate's own capacitance Cy, from the first stage's gain C1/(C1 + Cy).
    With bench, the noise bench's figures at the same corner (microvolts,
    as HOLD_NOISE and OUT_NOISE name them) stand in for both: the hold terms
    are frozen on C2 with the window's level, the amplifier's at out.

    A sample frozen on hold reaches out over several periods, as
    Chain.pulse_response gives it. Jitter moves the sampling instant on the
    tone's slope, and its figure is the clock pin's operating condition,
    because ngspice's devices make no noise in a transient.
    """
    p = parameters
    kelvin = p["temperature_c"] + 273.15
    chain = Chain(p)
    levels = np.asarray(p["levels_v"])
    centre = float(np.mean(levels))
    first_gain = abs(float(chain.pedestal.slope(centre) + chain.sharing * chain.vhold.slope(centre)))
    plate_capacitance = p["c1_f"] / chain.sharing
    plate = float(chain.pedestal(centre) + chain.sharing * chain.vhold(centre))
    after_plate = abs(float(chain.follower.slope(plate)))
    ybuf = float(chain.follower(plate))
    hold = float(chain.output_sampler(ybuf))
    static = float(chain.amplifier.slope(hold))
    response = chain.pulse_response(hold, PULSE_PERIODS)
    after_hold = float(np.sqrt(np.sum(response ** 2)))
    to_hold = abs(float(chain.output_sampler.slope(ybuf)))
    after_c2 = to_hold * after_hold

    if bench is None:
        ktc1 = math.sqrt(BOLTZMANN * kelvin / plate_capacitance) * after_plate * after_c2
        ktc2 = math.sqrt(BOLTZMANN * kelvin / p["c2_f"]) * after_c2
        on_hold = 0.0
        at_out = 0.0
    else:
        ktc1 = ktc2 = 0.0
        on_hold = math.sqrt(sum(bench[name] ** 2 for name in HOLD_NOISE)) * 1e-6
        at_out = math.sqrt(sum(bench[name] ** 2 for name in OUT_NOISE)) * 1e-6
    hold_out = on_hold * after_hold
    jitter = p["clock_jitter_s"]
    slope_rms = 2 * np.pi * TONE_HZ * TONE_AMPLITUDE / math.sqrt(2)
    jitter_noise = slope_rms * jitter * first_gain * after_plate * after_c2
    return {"ktc1_v": ktc1, "ktc2_v": ktc2, "hold_v": on_hold, "hold_out_v": hold_out, "out_v": at_out,
            "jitter_s": jitter, "jitter_v": jitter_noise,
            "total_v": math.sqrt(ktc1 ** 2 + ktc2 ** 2 + hold_out ** 2 + at_out ** 2 + jitter_noise ** 2),
            "plate_capacitance_f": plate_capacitance, "first_gain": first_gain, "after_plate": after_plate,
            "to_hold": to_hold, "response": response, "reading": after_hold / abs(static)}


def long_record(parameters, periods, seed, bench=None):
    """A record over several beat periods with the sampled noise and jitter drawn per sample.

    bench is as for noise(). The noise is small, so it is carried beside the
    beat: each sample's noise is referred to hold, passed through the
    amplifier's pulse response and added to the beat, with the amplifier's
    own term at out.
    """
    count = RECORD_COUNT * periods
    chain = Chain(parameters)
    found = noise(parameters, bench)
    generator = np.random.default_rng(seed)
    kelvin = parameters["temperature_c"] + 273.15
    moments = instants(count)
    record = chain.sample(tone, moments)

    # jitter on the tone's slope, through the first stage and the follower
    jitter = generator.normal(0.0, found["jitter_s"], count)
    slope = 2 * np.pi * TONE_HZ * TONE_AMPLITUDE * np.cos(2 * np.pi * TONE_HZ * moments)
    to_hold = found["first_gain"] * found["after_plate"] * found["to_hold"]
    on_hold = slope * jitter * to_hold

    # sampled noise on hold, and the amplifier's at out
    if bench is None:
        plate = generator.normal(0.0, math.sqrt(BOLTZMANN * kelvin / found["plate_capacitance_f"]), count)
        on_hold += plate * found["after_plate"] * found["to_hold"]
        on_hold += generator.normal(0.0, math.sqrt(BOLTZMANN * kelvin / parameters["c2_f"]), count) * found["to_hold"]
        at_out = np.zeros(count)
    else:
        on_hold += generator.normal(0.0, found["hold_v"], count)
        at_out = generator.normal(0.0, found["out_v"], count)

    # each sample reaches out over the following periods, wrapping round the record
    response = np.zeros(count)
    response[:PULSE_PERIODS] = found["response"]
    spread = np.real(np.fft.ifft(np.fft.fft(on_hold) * np.fft.fft(response)))
    return record + spread + at_out


def record_spectrum(record, periods):
    """SFDR and SNR of a multi-period record, tone in bin periods."""
    record = np.asarray(record, dtype=float)
    found = measure.tone(record, fundamental_bin=periods)
    amplitudes = found["amplitudes"].copy()
    signal = amplitudes[periods]
    harmonics = [periods * order for order in range(2, 6) if periods * order < len(amplitudes)]
    floor = np.delete(amplitudes[1:], [periods - 1] + [h - 1 for h in harmonics])
    noise_rms = math.sqrt(float(np.sum(floor ** 2)) / 2)
    return {"sfdr_db": found["sfdr_db"], "snr_db": 20 * math.log10(signal / math.sqrt(2) / noise_rms),
            "noise_uv": noise_rms * 1e6, "amplitudes": amplitudes}


def report(parameters, out=sys.stdout):
    """Print the model's figures as name = value lines, and its terms as a table.

    Its noise figure holds kT/C and jitter alone; the long records add the
    noise bench's terms.
    """
    record = beat_record(parameters)
    found = measure.tone(record)
    budget = terms(parameters)
    sums = group_sums(budget)
    sampled = noise(parameters)
    distortion = amplifier_hd2(parameters)
    centre = amplifier_centre(Chain(parameters), parameters)

    print(f"model of corner {parameters['corner']} at code {parameters['code']}", file=sys.stderr)
    print(f"{'term':<20} {'group':<6} {'spur dB':>8}", file=sys.stderr)
    for term, value in budget.items():
        print(f"{term:<20} {TERMS[term]:<6} {value:8.1f}", file=sys.stderr)
    for group in ("level", "rate", "total"):
        print(f"{group + ' sum':<20} {'':<6} {sums[group]:8.1f}", file=sys.stderr)
    print(f"amplifier alone, 1 MHz sine about {centre:.4f} V on hold: HD2 {distortion:.1f} dB", file=sys.stderr)

    figures = {"sfdr_db": found["sfdr_db"], "gain": found["amplitude"] / TONE_AMPLITUDE,
               "worst_spur_bin": found["worst_bin"]}
    figures.update({f"term_{term}_db": value for term, value in budget.items()})
    figures.update({f"{group}_sum_db": value for group, value in sums.items()})
    figures.update({"ktc1_uv": sampled["ktc1_v"] * 1e6, "ktc2_uv": sampled["ktc2_v"] * 1e6,
                    "jitter_fs": sampled["jitter_s"] * 1e15, "jitter_uv": sampled["jitter_v"] * 1e6,
                    "ktc_jitter_uv": sampled["total_v"] * 1e6, "noise_reading": sampled["reading"]})
    figures.update({"amplifier_hd2_db": distortion, "amplifier_centre_v": centre})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    return figures


def trim_statistics(parameters, samples, comparator_sigma, step_sigma, seed, spread=0.05):
    """Trim error over many model samples at one corner.

    Each sample draws its untrimmed offset uniformly within spread of the
    corner's own, a comparator offset and the DAC's unit errors, runs the
    search and keeps the output's distance from the target.
    """
    generator = np.random.default_rng(seed)
    lsb = parameters["lsb_v"]
    errors, codes = np.empty(samples), np.empty(samples, dtype=int)
    for index in range(samples):
        offset = parameters["untrimmed_offset_v"] + generator.uniform(-spread, spread)
        comparator = generator.normal(0.0, comparator_sigma)
        steps = trim.dac_steps(lsb, step_sigma, generator)
        code = trim.search(lambda trial: trim.decision(trial, offset, lsb, comparator, steps))
        codes[index] = code
        errors[index] = abs(trim.output_level(code, offset, lsb, steps))
    return errors, codes


def sample_figures(out, bench, name):
    """One figure of each mismatch sample of a signoff sim run folder."""
    from rodscope import report
    try:
        found = report.runs(out, bench)
    except report.ReportError as error:
        raise ParameterError(str(error)) from error
    values = [figures[name] for run, figures in found.items() if "sample" in run and name in figures]
    if len(values) < 5:
        raise ParameterError(f"{out}: {len(values)} mismatch samples of {bench}.{name}")
    return np.asarray(values)


def bench_noise(out, corner):
    """The noise bench's hold and output terms at one corner of a signoff sim run folder."""
    from rodscope import report
    try:
        found = report.runs(out, "noise")
    except report.ReportError as error:
        raise ParameterError(str(error)) from error
    if corner not in found:
        raise ParameterError(f"{out}: no noise run at {corner}")
    figures = found[corner]
    missing = [name for name in HOLD_NOISE + OUT_NOISE if name not in figures]
    if missing:
        raise ParameterError(f"{out}: the noise run at {corner} printed no {', '.join(missing)}")
    return figures


def main(arguments):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m rodscope.model")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("report", help="figures and terms of one corner")
    show.add_argument("parameters")
    spectrum = commands.add_parser("spectrum", help="long record with noise and jitter")
    spectrum.add_argument("parameters")
    spectrum.add_argument("--periods", type=int, default=16)
    spectrum.add_argument("--seed", type=int, default=1)
    spectrum.add_argument("--record")
    spectrum.add_argument("--noise", help="signoff sim folder of the noise bench at the same corner")
    trimmed = commands.add_parser("trim", help="trim statistics over model samples")
    trimmed.add_argument("parameters")
    trimmed.add_argument("--comparator", required=True, help="signoff sim folder of the comparator's mismatch run")
    trimmed.add_argument("--dac", required=True, help="signoff sim folder of the DAC's mismatch run")
    trimmed.add_argument("--samples", type=int, default=1000)
    trimmed.add_argument("--seed", type=int, default=1)
    trimmed.add_argument("--limit-mv", type=float, default=10.0)
    trimmed.add_argument("--record")
    options = parser.parse_args(arguments)

    try:
        parameters = load_parameters(options.parameters)
        if options.command == "report":
            report(parameters)
        elif options.command == "spectrum":
            print(f"drawing {options.periods} beat periods with seed {options.seed}", file=sys.stderr)
            bench = bench_noise(options.noise, parameters["corner"]) if options.noise else None
            record = long_record(parameters, options.periods, options.seed, bench)
            found = record_spectrum(record, options.periods)
            expected = noise(parameters, bench)
            if options.record:
                np.savetxt(options.record, record, fmt="%.7f")
            print(f"corner = {parameters['corner']}")
            print(f"code = {parameters['code']}")
            if bench is not None:
                for name in HOLD_NOISE + OUT_NOISE + ("ktc2_uv", "estimate_uv"):
                    if name in bench:
                        print(f"noise_bench_{name} = {bench[name]:.6g}")
                print(f"hold_sampled_uv = {expected['hold_v'] * 1e6:.6g}")
                print(f"hold_at_out_uv = {expected['hold_out_v'] * 1e6:.6g}")
            print(f"jitter_at_out_uv = {expected['jitter_v'] * 1e6:.6g}")
            print(f"expected_noise_uv = {expected['total_v'] * 1e6:.6g}")
            for name in ("sfdr_db", "snr_db", "noise_uv"):
                print(f"{name} = {found[name]:.6g}")
        else:
            offsets = sample_figures(options.comparator, "comparator", "offset_mv")
            ranges = sample_figures(options.dac, "dac", "range_up_mv")
            comparator_sigma = float(np.std(offsets, ddof=1))
            # code 0 against 128 is bit 7 alone, 128 units, so one unit's
            # relative spread is the range's times the square root of 128
            step_sigma = float(np.std(ranges, ddof=1) / np.mean(ranges)) * math.sqrt(trim.MID_CODE)
            print(f"comparator sigma {comparator_sigma:.3f} mV over {len(offsets)} samples, "
                  f"DAC unit sigma {step_sigma * 100:.2f} % from {len(ranges)} samples", file=sys.stderr)
            errors, codes = trim_statistics(parameters, options.samples, comparator_sigma * 1e-3, step_sigma,
                                            options.seed)
            errors_mv = errors * 1e3
            if options.record:
                np.savetxt(options.record, np.column_stack([codes, errors_mv]), fmt=["%d", "%.4f"],
                           header="code error_mv")
            print(f"corner = {parameters['corner']}")
            print(f"samples = {options.samples}")
            print(f"comparator_sigma_mv = {comparator_sigma:.6g}")
            print(f"dac_unit_sigma_pct = {step_sigma * 100:.6g}")
            print(f"lsb_mv = {parameters['lsb_v'] * 1e3:.6g}")
            print(f"error_mean_mv = {errors_mv.mean():.6g}")
            print(f"error_p999_mv = {np.percentile(errors_mv, 99.9):.6g}")
            print(f"error_max_mv = {errors_mv.max():.6g}")
            print(f"over_limit = {int(np.sum(errors_mv > options.limit_mv))}")
    except (ParameterError, OSError, KeyError, measure.MeasurementError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
