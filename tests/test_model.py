"""Error-and-noise model tests"""

import json
import math

import numpy as np
import pytest

from rodscope import model

GAIN = 0.9
CENTRE = 0.35


def ideal_parameters(**changes):
    """A chain of straight stages with fast switches, so each test adds one known error."""
    levels = np.linspace(0.15, 0.55, 9)
    plate = 0.8 - GAIN * (levels - CENTRE) - 0.8
    parameters = {
        "corner": "ideal", "temperature_c": 27.0,
        "levels_v": levels.tolist(), "plate_v": (plate + 0.8).tolist(), "vhold_v": [0.8] * 9,
        "ybuf_v": (plate + 0.8 + 0.6).tolist(), "hold_v": (plate + 0.8 + 0.6).tolist(),
        "track_levels_v": [0.15, 0.25, 0.35, 0.45, 0.55], "track_bandwidth_hz": [1e12] * 5, "track_time_s": 3e-9,
        "settle_levels_v": [0.9, 1.0, 1.1, 1.2, 1.3], "settle_tau_s": [1e-12] * 5, "window_s": 4e-9,
        "amplifier_hold_v": np.linspace(0.8, 1.6, 81).tolist(), "amplifier_out_v": np.linspace(0.8, 1.6, 81).tolist(),
        "code": 128, "untrimmed_offset_v": 0.1, "lsb_v": 2.4e-3, "amplifier_levels_v": [0.9, 1.0, 1.1, 1.2, 1.3], "amplifier_bandwidth_hz": [1e12] * 5,
        "step_to_read_s": 8e-9, "c1_f": 0.4e-12, "c2_f": 0.3e-12, "clock_jitter_s": 0.0,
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


@pytest.mark.parametrize("bandwidth", [1e12, 16e6])
def test_long_record_noise_matches_estimate(bandwidth):
    print(f"16 beat periods with the amplifier's loop at {bandwidth:.3g} Hz")
    parameters = ideal_parameters(clock_jitter_s=2e-12, amplifier_bandwidth_hz=[bandwidth] * 5)
    periods = 16
    spectrum = model.record_spectrum(model.long_record(parameters, periods, seed=7), periods)
    expected = model.noise(parameters)["total_v"] * 1e6
    assert spectrum["noise_uv"] == pytest.approx(expected, rel=0.15)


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
