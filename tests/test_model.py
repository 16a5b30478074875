"""Error-and-noise model tests"""

import json
import math

import numpy as np
import pytest

from rodscope import model, model_bench

GAIN = 0.9
CENTRE = 0.35


def step_table(lag=lambda hold, step: 0.0 * hold):
    """Step bench readings of an amplifier of unit gain with a given lag."""
    holds, steps = np.meshgrid(np.linspace(0.8, 1.2, 5), np.linspace(-0.015, 0.015, 5))
    holds, steps = holds.ravel(), steps.ravel()
    return {"step_hold_v": holds.tolist(), "step_size_v": steps.tolist(),
            "step_out_v": (holds + lag(holds, steps)).tolist()}


def ideal_parameters(**changes):
    """A chain of straight stages with fast switches, so each test adds one known error."""
    levels = np.linspace(0.15, 0.55, 9)
    plate = 0.8 - GAIN * (levels - CENTRE) - 0.8
    parameters = {
        "corner": "ideal", "temperature_c": 27.0,
        "levels_v": levels.tolist(), "plate_v": (plate + 0.8).tolist(), "vhold_v": [0.8] * 9,
        "ybuf_v": (plate + 0.8 + 0.6).tolist(), "hold_v": (plate + 0.8 + 0.6).tolist(),
        "window_mean_v": (plate + 0.8 + 0.6).tolist(),
        "track_levels_v": [0.15, 0.25, 0.35, 0.45, 0.55], "track_bandwidth_hz": [1e12] * 5, "track_time_s": 3e-9,
        "input_open_s": 0.4e-9,
        "settle_levels_v": [0.9, 1.0, 1.1, 1.2, 1.3], "settle_tau_s": [1e-12] * 5, "window_s": 4e-9,
        "amplifier_hold_v": np.linspace(0.8, 1.6, 81).tolist(), "amplifier_out_v": np.linspace(0.8, 1.6, 81).tolist(),
        "code": 128, "untrimmed_offset_v": 0.1, "lsb_v": 2.4e-3, **step_table(), "step_to_read_s": 7e-9,
        "c1_f": 0.4e-12, "c2_f": 0.3e-12, "clock_jitter_s": 0.0,
    }
    parameters.update(changes)
    return parameters


def write(tmp_path, parameters):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    return path


# beat order and sign
def sawtooth(time):
    phase = (time * model.TONE_HZ + 0.005) % 1.0
    return 0.15 + 0.4 * phase


def test_sawtooth_beat_is_inverted_and_reversed():
    print("sampling a rising sawtooth through an ideal chain")
    record = model.beat_record(ideal_parameters(), source=sawtooth)
    expected = -sawtooth(model.equivalent_time())
    forward = -sawtooth(-model.equivalent_time())
    centred = record - record.mean()

    def match(reference):
        reference = reference - reference.mean()
        return float(np.dot(centred, reference) / np.linalg.norm(centred) / np.linalg.norm(reference))

    assert match(expected) > 0.99
    assert match(-expected) < -0.99
    assert match(forward) < 0.5

    # each sample lands one hundredth of a tone period earlier than the last
    steps = np.diff(model.equivalent_time())
    assert np.allclose(steps[steps < 0], -1 / model.TONE_HZ / 100)


def test_equivalent_time_runs_backwards():
    assert model.equivalent_time()[1] == pytest.approx(-0.01 / model.TONE_HZ)
    assert model.equivalent_time()[20] == pytest.approx(-0.2 / model.TONE_HZ)


# vhold's charge from x when the input switch opens
@pytest.mark.parametrize("opening", [0.1e-9, 0.4e-9])
def test_vhold_follows_the_level_when_the_input_switch_opens(opening):
    print(f"sampling the tone with vhold sloped and the input switch opening {opening * 1e12:.0f} ps late")
    levels = np.linspace(0.15, 0.55, 9)
    vhold = 0.8 + 0.1 * (levels - CENTRE)
    chain = model.Chain(ideal_parameters(plate_v=(GAIN * (vhold - levels)).tolist(), vhold_v=vhold.tolist(),
                                         input_open_s=opening))
    assert chain.sharing == pytest.approx(GAIN)
    # fast tracking ends half a track step behind the source
    moments = model.instants() - 0.5 * chain.track_time / model.TRACK_STEPS
    expected = -GAIN * model.tone(moments) + GAIN * (0.8 + 0.1 * (model.tone(moments + opening) - CENTRE))
    plate = chain.plate(model.tone, model.instants())
    assert np.allclose(plate, expected, atol=2e-6)
    assert not np.allclose(plate, expected - GAIN * 0.1 * (model.tone(moments + opening) - model.tone(moments)),
                           atol=1e-4)


# pedestal curvature
@pytest.mark.parametrize("curvature", [0.01, 0.05])
def test_pedestal_curvature_gives_known_second_harmonic(curvature):
    print(f"pedestal with {curvature} V/V^2 of curvature")
    parameters = ideal_parameters()
    levels = np.asarray(parameters["levels_v"])
    plate = np.asarray(parameters["plate_v"]) + curvature * (levels - CENTRE) ** 2
    parameters["plate_v"] = plate.tolist()
    parameters["ybuf_v"] = (plate + 0.6).tolist()
    parameters["hold_v"] = (plate + 0.6).tolist()
    found = model.terms(parameters)
    expected = 20 * math.log10(curvature * model.TONE_AMPLITUDE / 2 / GAIN)
    assert found["pedestal"] == pytest.approx(expected, abs=0.1)
    assert found["follower"] < expected - 40


def test_swapped_term_is_not_reported():
    parameters = ideal_parameters()
    levels = np.asarray(parameters["levels_v"])
    vhold = 0.8 + 0.02 * (levels - CENTRE) ** 2
    plate = GAIN * (vhold - levels) + GAIN * CENTRE
    parameters.update(vhold_v=vhold.tolist(), plate_v=plate.tolist(), ybuf_v=(plate + 0.6).tolist(),
                      hold_v=(plate + 0.6).tolist())
    found = model.terms(parameters)
    assert found["vhold"] > -80
    assert found["pedestal"] < found["vhold"] - 20


# phase groups
def test_group_sums():
    found = {term: -200.0 for term in model.TERMS}
    found.update({"pedestal": -60.0, "follower": -60.0, "switch_resistance": -60.0})
    sums = model.group_sums(found)
    assert sums["level"] == pytest.approx(-60 + 20 * math.log10(2), abs=1e-3)
    assert sums["rate"] == pytest.approx(-60.0, abs=1e-3)
    assert sums["total"] == pytest.approx(10 * math.log10(10 ** (sums["level"] / 10) + 1e-6), abs=1e-3)


# sampled noise
def test_ktc_of_known_capacitors():
    print("kT/C of 1 pF on C2 and 0.4 pF on C1 at 27 C")
    parameters = ideal_parameters(c2_f=1e-12)
    found = model.noise(parameters)
    kelvin = 300.15
    assert found["ktc2_v"] == pytest.approx(math.sqrt(model.BOLTZMANN * kelvin / 1e-12), rel=1e-3)
    assert found["ktc2_v"] == pytest.approx(64.4e-6, rel=2e-3)
    # C1's noise is taken on C1 + Cy = C1 / GAIN and passes the first stage's gain
    assert found["ktc1_v"] == pytest.approx(math.sqrt(model.BOLTZMANN * kelvin * GAIN / 0.4e-12), rel=1e-3)
    assert found["jitter_v"] == 0.0


def test_jitter_noise_follows_tone_slope():
    found = model.noise(ideal_parameters(clock_jitter_s=1e-12))
    slope = 2 * math.pi * model.TONE_HZ * model.TONE_AMPLITUDE / math.sqrt(2)
    assert found["jitter_v"] == pytest.approx(slope * 1e-12 * GAIN, rel=1e-3)


@pytest.mark.parametrize("lag_slope", [0.0, -0.5])
def test_long_record_noise_matches_estimate(lag_slope):
    print(f"16 beat periods with the amplifier lagging {lag_slope} of each step")
    parameters = ideal_parameters(clock_jitter_s=2e-12, **step_table(lambda hold, step: lag_slope * step))
    periods = 16
    spectrum = model.record_spectrum(model.long_record(parameters, periods, seed=7), periods)
    expected = model.noise(parameters)["total_v"] * 1e6
    assert spectrum["noise_uv"] == pytest.approx(expected, rel=0.15)


BENCH_NOISE = {"plate_uv": 80.0, "hold_vhold_uv": 150.0, "hold_follower_uv": 120.0, "hold_gate_uv": 110.0,
               "amplifier_uv": 250.0}


def test_noise_bench_terms_reach_the_record():
    print("16 beat periods with the noise bench's terms, lag -0.5 of each step")
    parameters = ideal_parameters(**step_table(lambda hold, step: -0.5 * step))
    expected = model.noise(parameters, BENCH_NOISE)
    on_hold = math.sqrt(80 ** 2 + 150 ** 2 + 120 ** 2 + 110 ** 2)
    reading = expected["reading"]
    assert 0.2 < reading < 1.0
    assert expected["hold_out_v"] * 1e6 == pytest.approx(on_hold * reading, rel=1e-6)
    assert expected["total_v"] * 1e6 == pytest.approx(math.hypot(on_hold * reading, 250), rel=1e-6)
    assert expected["ktc1_v"] == expected["ktc2_v"] == 0.0
    spectrum = model.record_spectrum(model.long_record(parameters, 16, seed=7, bench=BENCH_NOISE), 16)
    assert spectrum["noise_uv"] == pytest.approx(expected["total_v"] * 1e6, rel=0.1)


@pytest.mark.parametrize("tau", [2e-9, 12e-9])
def test_pulse_response_of_a_one_pole_amplifier(tau):
    print(f"a sample frozen on hold, read by a one-pole amplifier of {tau * 1e9:.0f} ns")
    delay, window, period = 7e-9, 4e-9, 1 / model.CLOCK_HZ
    lag = math.exp(-delay / tau) / (1 - math.exp(-period / tau))
    chain = model.Chain(ideal_parameters(window_s=window, step_to_read_s=delay,
                                         **step_table(lambda hold, step: -lag * step)))
    response = chain.pulse_response(1.0, 6)

    # time-stepped: the sample sits on hold from the close until the next opening
    steps = 4000
    dt = period / steps
    out, reads = 0.0, []
    for count in range(6):
        for index in range(steps):
            time = count * period + index * dt
            hold = 1.0 if window <= time < period else 0.0
            out = hold + (out - hold) * math.exp(-dt / tau)
            if abs(index * dt + dt - delay) < dt / 2:
                reads.append(out)
    assert np.allclose(response, reads, atol=2e-3)
    assert np.all(response <= 1.0)


def test_noise_bench_folder_without_runs_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.bench_noise(tmp_path, "tt")


# window and hold phases
SETTLE = 2e-9
WINDOW = 2e-9
CHARGE = 2e-3


def charged_parameters(slope=0.0, **changes):
    """Window of one time constant, and a gate charge of CHARGE at 1 V that grows by slope per volt."""
    parameters = ideal_parameters(settle_tau_s=[SETTLE] * 5, window_s=WINDOW, **changes)
    ybuf = np.asarray(parameters["ybuf_v"])
    charge = CHARGE + slope * (ybuf - 1.0)
    parameters["hold_v"] = (ybuf + charge).tolist()

    # hold in the window settles from the held level to ybuf, as in the step bench
    parameters["window_mean_v"] = (ybuf + charge * SETTLE / WINDOW * (1 - math.exp(-WINDOW / SETTLE))).tolist()
    return parameters


def test_window_settles_before_the_charge_lands():
    print("ybuf steps from 1.00 V to 1.01 V with a window of one time constant and 2 mV of gate charge")
    chain = model.Chain(charged_parameters())
    residue = math.exp(-1)
    ybuf = np.array([1.0] * 30 + [1.01, 1.01])
    window, hold = chain.hold_periods(ybuf)

    # settled: w = y + q r / (1 - r), so that w + q carries into the next window
    settled = 1.0 + CHARGE * residue / (1 - residue)
    assert window[29] == pytest.approx(settled, abs=1e-9)
    assert hold[29] == pytest.approx(settled + CHARGE, abs=1e-9)

    # first window after the step starts from the charged hold
    first = 1.01 + (settled + CHARGE - 1.01) * residue
    assert window[30] == pytest.approx(first, abs=1e-9)
    assert hold[30] == pytest.approx(first + CHARGE, abs=1e-9)

    # the charge landing before the window, or twice, moves these by over 0.4 mV
    assert abs(1.01 + (settled - 1.01) * residue + CHARGE - window[30]) > 4e-4
    assert abs(first + 2 * CHARGE - hold[30]) > 1e-3


def one_pole_read(level, step, tau, delay):
    """Closed form: one-pole amplifier read delay after each window opens on a staircase.

    Hold steps by step as each window opens and C2's charge lands WINDOW
    later, to leave at the next opening; level is the window's level.
    """
    decay = math.exp(-1 / model.CLOCK_HZ / tau)
    behind = step * math.exp(-delay / tau) / (1 - decay)
    charge_behind = CHARGE * (math.exp(-(delay - WINDOW) / tau) - math.exp(-delay / tau)) / (1 - decay)
    return level + CHARGE - behind - charge_behind


def simulate_one_pole(windows, tau, delay, steps_per_period=2000):
    """Time-stepped one-pole amplifier on the two-part hold of each period, read delay after each opening."""
    period = 1 / model.CLOCK_HZ
    dt = period / steps_per_period
    out = windows[0] + CHARGE
    reads = []
    for level in windows:
        for index in range(steps_per_period):
            time = index * dt
            hold = level + (CHARGE if time >= WINDOW else 0.0)
            out = hold + (out - hold) * math.exp(-dt / tau)
            if abs(time + dt - delay) < dt / 2:
                reads.append(out)
    return np.array(reads)


# The step bench reads a steady staircase, so the model takes each period's
# lag at its own step; the beat's step changes slowly enough that a one-pole
# amplifier up to about 5 ns stays within 50 uV of the time-stepped one.
@pytest.mark.parametrize("tau", [3e-9, 5e-9])
def test_amplifier_read_of_the_window_and_the_charge(tau):
    print(f"one-pole amplifier of {tau * 1e9:.0f} ns read 7 ns after each opening, beat of 0.3 V")
    delay = 7e-9
    table = step_table(lambda hold, step: one_pole_read(hold - CHARGE, step, tau, delay) - hold)
    chain = model.Chain(charged_parameters(**table))
    ybuf = 1.0 + 0.15 * np.sin(2 * np.pi * np.arange(200) / 100)
    window, hold = chain.hold_periods(ybuf)
    reads = chain.read(window, hold)[100:]
    expected = simulate_one_pole(window, tau, delay)[100:]
    assert np.max(np.abs(reads - expected)) < 50e-6

    # a table with the charge on hold for the whole period, or twice the charge, misses by far more
    whole = step_table(lambda hold, step: one_pole_read(hold - CHARGE, step, tau, delay) - hold
                       + CHARGE * (math.exp(-(delay - WINDOW) / tau) - math.exp(-delay / tau))
                       / (1 - math.exp(-1 / model.CLOCK_HZ / tau)))
    double = step_table(lambda hold, step: 2 * (one_pole_read(hold - CHARGE, step, tau, delay) - hold))
    for wrong in (whole, double):
        chain = model.Chain(charged_parameters(**wrong))
        assert np.max(np.abs(chain.read(window, hold)[100:] - expected)) > 150e-6


def window_below(ybuf):
    """Hold's mean shortfall against ybuf in the window: 4 mV at 1.0 V, bending with the level."""
    return 4e-3 - 10e-3 * (ybuf - 1.0) + 50e-3 * (ybuf - 1.0) ** 2


def test_window_content_reaches_out_as_a_period_mean():
    print("hold sits 2 to 4 mV under ybuf in the window, on a 2 mV gate charge")
    parameters = charged_parameters()
    hold = np.asarray(parameters["hold_v"])
    ybuf = np.asarray(parameters["ybuf_v"])
    parameters["window_mean_v"] = (np.asarray(parameters["window_mean_v"]) - window_below(ybuf)).tolist()
    chain = model.Chain(parameters)

    # the step bench's own settling from the charged hold is not counted again
    found = model.window_content(ybuf, hold, parameters["window_mean_v"], [SETTLE] * 9, WINDOW)
    assert found == pytest.approx(-window_below(ybuf) * WINDOW * model.CLOCK_HZ, abs=1e-9)

    # the unit-gain amplifier reads the period's mean on top of hold
    levels = np.array([1.0, 1.2])
    expected = -window_below(levels - CHARGE) * WINDOW * model.CLOCK_HZ
    assert chain.read(levels, levels) - chain.lag(levels, np.zeros(2)) - levels == pytest.approx(expected, abs=1e-7)

    # the content's bend makes a spur that its straight line does not
    others = [term for term in model.TERMS if term != "window_content"]
    bent = model.spur_db(model.beat_record(parameters, straight=others))
    straight = model.spur_db(model.beat_record(parameters, straight=list(model.TERMS)))
    print(f"window content alone {bent:.1f} dB, straight {straight:.1f} dB")
    assert bent > straight + 20


# parameter files
def test_parameter_file_round_trip(tmp_path):
    loaded = model.load_parameters(write(tmp_path, ideal_parameters()))
    assert loaded["code"] == 128


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="not found"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_parameters())[:200])
    with pytest.raises(model.ParameterError, match="unreadable"):
        model.load_parameters(path)


def test_parameter_file_without_a_curve_fails(tmp_path):
    parameters = ideal_parameters()
    del parameters["hold_v"]
    with pytest.raises(model.ParameterError, match="hold_v"):
        model.load_parameters(write(tmp_path, parameters))


def test_parameter_file_with_nan_fails(tmp_path):
    parameters = ideal_parameters()
    parameters["plate_v"][3] = float("nan")
    with pytest.raises(model.ParameterError):
        model.load_parameters(write(tmp_path, parameters))


def test_parameter_file_with_short_curve_fails(tmp_path):
    parameters = ideal_parameters()
    parameters["ybuf_v"] = parameters["ybuf_v"][:-1]
    with pytest.raises(model.ParameterError, match="length"):
        model.load_parameters(write(tmp_path, parameters))


# trim statistics
def test_trim_statistics_without_spread_stay_within_one_step():
    print("200 trims with an ideal comparator and DAC")
    parameters = ideal_parameters()
    errors, codes = model.trim_statistics(parameters, 200, comparator_sigma=0.0, step_sigma=0.0, seed=3)
    assert errors.max() <= parameters["lsb_v"] + 1e-12
    assert len(set(codes.tolist())) > 20


def test_trim_statistics_grow_with_comparator_offset():
    parameters = ideal_parameters()
    quiet, _ = model.trim_statistics(parameters, 300, comparator_sigma=0.0, step_sigma=0.0, seed=3)
    noisy, _ = model.trim_statistics(parameters, 300, comparator_sigma=5e-3, step_sigma=0.0, seed=3)
    assert noisy.mean() > 2 * quiet.mean()


def test_missing_mismatch_runs_fail(tmp_path):
    with pytest.raises(model.ParameterError):
        model.sample_figures(tmp_path, "comparator", "offset_mv")


# amplifier alone on the distortion bench's sine
SINE_CENTRE = 1.0


def amplifier_parameters(quadratic=0.0, lag=lambda hold, step: 0.0 * hold, shift=-0.1):
    """An amplifier whose static curve puts out the target at SINE_CENTRE, with a quadratic term and a lag."""
    def static(hold):
        return hold + shift + quadratic * (hold - SINE_CENTRE) ** 2

    holds = np.linspace(0.75, 1.35, 121)
    table = step_table(lambda hold, step: static(hold) - hold + lag(hold, step))
    return ideal_parameters(amplifier_hold_v=holds.tolist(), amplifier_out_v=static(holds).tolist(), **table)


@pytest.mark.parametrize("quadratic", [0.01, 0.1])
def test_amplifier_quadratic_term_gives_known_second_harmonic(quadratic):
    print(f"amplifier with {quadratic} V/V^2 of curvature and no lag")
    parameters = amplifier_parameters(quadratic)
    centre = model.amplifier_centre(model.Chain(parameters), parameters)
    assert centre == pytest.approx(SINE_CENTRE, abs=1e-6)
    found = model.amplifier_hd2(parameters)
    assert found == pytest.approx(20 * math.log10(quadratic * model.DISTORTION_AMPLITUDE / 2), abs=0.05)


def test_amplifier_term_twice_as_large_reads_6_db_higher():
    single = model.amplifier_hd2(amplifier_parameters(0.02))
    double = model.amplifier_hd2(amplifier_parameters(0.04))
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("change", [0.05, 0.2])
def test_level_dependent_lag_gives_known_second_harmonic(change):
    print(f"amplifier lagging 0.7 of each step, {change} more per volt of hold")
    parameters = amplifier_parameters(lag=lambda hold, step: -(0.7 + change * (hold - SINE_CENTRE)) * step)
    found = model.amplifier_hd2(parameters)

    # hold steps by 2 A sin(d/2) cos(n d - d/2) with d = 2 pi / 100, so the
    # lag's level term makes change A^2 sin(d/2) at twice the tone, and the
    # fundamental falls by |1 - 0.7 (1 - exp(-j d))|
    turn = 2 * math.pi * model.DISTORTION_HZ / model.CLOCK_HZ
    amplitude = model.DISTORTION_AMPLITUDE
    fundamental = amplitude * abs(1 - 0.7 * (1 - np.exp(-1j * turn)))
    expected = 20 * math.log10(change * amplitude ** 2 * math.sin(turn / 2) / fundamental)
    assert found == pytest.approx(expected, abs=0.05)

    # a table without the level term misses it
    flat = amplifier_parameters(lag=lambda hold, step: -0.7 * step)
    assert model.amplifier_hd2(flat) < expected - 60


def test_gate_charge_in_the_step_table_is_not_read_as_distortion():
    print("step table with 1 mV of gate charge per 0.1 V squared at zero step")
    parameters = amplifier_parameters(0.02, lag=lambda hold, step: 0.1 * (hold - SINE_CENTRE) ** 2 - 0.7 * step)
    assert model.amplifier_hd2(parameters) == pytest.approx(20 * math.log10(0.02 * model.DISTORTION_AMPLITUDE / 2),
                                                            abs=0.05)


def test_amplifier_that_never_reaches_the_target_fails():
    with pytest.raises(model.ParameterError, match="reaches"):
        model.amplifier_hd2(amplifier_parameters(shift=0.5))


def test_sine_outside_the_step_table_fails():
    parameters = amplifier_parameters()
    parameters["step_hold_v"] = (np.asarray(parameters["step_hold_v"]) + 0.3).tolist()
    with pytest.raises(model.ParameterError, match="step_hold_v"):
        model.amplifier_hd2(parameters)


def test_folded_amplifier_curve_fails():
    print("static curve that reaches the target at 0.8 V and at 1.0 V")
    with pytest.raises(model.ParameterError, match="2 times"):
        model.amplifier_hd2(amplifier_parameters(5.0))


def test_garbled_amplifier_parameters_fail(tmp_path):
    parameters = amplifier_parameters(0.02)
    parameters["step_out_v"] = parameters["step_out_v"][:-1]
    with pytest.raises(model.ParameterError, match="length"):
        model.amplifier_hd2(model.load_parameters(write(tmp_path, parameters)))


# pedestal bench lines
def pedestal_lines(means, length=4.6e-9):
    lines = []
    for index, mean in enumerate(means):
        level = 0.15 + 0.05 * index
        lines.append(f"window {level:g} mean {mean:g} length {length:g}")
        lines.append(f"level {level:g} y 0.5 vhold 0.85 ybuf {mean + 1e-3:g} hold {mean + 1.3e-3:g} lowest -0.18")
    return "\n".join(lines)


def test_pedestal_window_means_are_read():
    print("nine window means from the pedestal deck")
    means = 1.15 - 0.04 * np.arange(9)
    found = model_bench.first_stage(pedestal_lines(means), 4.6e-9)
    assert found["window_mean_v"] == pytest.approx(means)


@pytest.mark.parametrize("broken", ["stale", "failed", "window"])
def test_pedestal_window_mean_that_is_not_fresh_fails(broken):
    print(f"pedestal deck with a {broken} window mean")
    means = 1.15 - 0.04 * np.arange(9)
    length = 4.6e-9
    if broken == "stale":
        means[4] = means[3]
    elif broken == "failed":
        means[4] = -1
    else:
        length = 3.6e-9
    with pytest.raises(model_bench.BenchError):
        model_bench.first_stage(pedestal_lines(means, length), 4.6e-9)
