"""Measurement tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rodscope import measure

CASES = Path(__file__).parent / "cases"


# coherent tone records

def record(amplitude, second=0.0, third=0.0, count=100, sign=1.0):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.9 + sign * amplitude * np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase)


def test_tone_known_harmonics():
    print("tone with -50 dB second and -60 dB third harmonic")
    found = measure.tone(record(0.2, second=0.2 * 10 ** (-50 / 20), third=0.2 * 10 ** (-60 / 20)))
    assert found["amplitude"] == pytest.approx(0.2, rel=1e-6)
    assert found["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert found["worst_bin"] == 2


def test_tone_third_dominates():
    found = measure.tone(record(0.2, second=0.2 * 10 ** (-70 / 20), third=0.2 * 10 ** (-45 / 20)))
    assert found["sfdr_db"] == pytest.approx(45.0, abs=0.01)
    assert found["worst_bin"] == 3


def test_tone_catches_factor_of_two():
    half = measure.tone(record(0.2, second=0.001))["sfdr_db"]
    double = measure.tone(record(0.2, second=0.002))["sfdr_db"]
    assert half - double == pytest.approx(20 * np.log10(2), abs=0.01)


def test_tone_sign_does_not_change_figures():
    upright = measure.tone(record(0.2, second=0.001))
    inverted = measure.tone(record(0.2, second=0.001, sign=-1))
    assert inverted["amplitude"] == pytest.approx(upright["amplitude"])
    assert inverted["sfdr_db"] == pytest.approx(upright["sfdr_db"])


def test_tone_rejects_short_or_broken_records():
    with pytest.raises(measure.MeasurementError):
        measure.tone([0.1, 0.2, 0.3])
    broken = record(0.2)
    broken[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.tone(broken)


# sampling the beat


def test_harmonic_reads_each_order():
    print("harmonics at -66 dB and -58 dB read back by order")
    samples = record(0.17, second=0.17 * 10 ** (-66 / 20), third=0.17 * 10 ** (-58 / 20), count=200)
    assert measure.harmonic(samples, 2) == pytest.approx(-66.0, abs=0.01)
    assert measure.harmonic(samples, 3) == pytest.approx(-58.0, abs=0.01)


def test_harmonic_catches_factor_of_two():
    single = measure.harmonic(record(0.17, second=0.0001, count=200), 2)
    double = measure.harmonic(record(0.17, second=0.0002, count=200), 2)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.01)


def test_harmonic_rejects_bad_order_and_records():
    with pytest.raises(measure.MeasurementError):
        measure.harmonic(record(0.17, count=200), 1)
    with pytest.raises(measure.MeasurementError):
        measure.harmonic(record(0.17, count=200), 100)
    with pytest.raises(measure.MeasurementError):
        measure.harmonic([0.9, np.nan] * 50, 2)

def test_beat_gain_and_order():
    print("beat sampled from a dense waveform")
    time = np.linspace(0, 1.2e-6, 120001)
    out = 0.9 - 0.17 * np.sin(2 * np.pi * 1e6 * (time - 0.1e-6))
    found = measure.beat(time, out, 0.1e-6, 10e-9, 100, 0.2)
    assert found["gain"] == pytest.approx(0.85, rel=1e-4)
    assert found["sfdr_db"] > 80
    assert found["record"][25] < 0.9 - 0.16


def test_beat_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasurementError, match="outside the run"):
        measure.beat(time, np.zeros_like(time), 0.1e-6, 10e-9, 100, 0.2)


# bandwidth

def single_pole(corner_hz, gain=1.0):
    frequency = np.logspace(6, 10, 401)
    return frequency, gain / (1 + 1j * frequency / corner_hz)


def test_bandwidth_single_pole():
    frequency, response = single_pole(450e6)
    assert measure.bandwidth(frequency, response) == pytest.approx(450e6, rel=0.01)


def test_bandwidth_relative_to_reference():
    print("a response 0.5 of the source is already 3 dB down")
    frequency, response = single_pole(450e6, gain=0.5)
    with pytest.raises(measure.MeasurementError, match="already 3 dB down"):
        measure.bandwidth(frequency, response)
    assert measure.bandwidth(frequency, response, reference=0.5) == pytest.approx(450e6, rel=0.01)


def test_bandwidth_swapped_sweep_fails():
    frequency, response = single_pole(450e6)
    with pytest.raises(measure.MeasurementError, match="rise"):
        measure.bandwidth(frequency[::-1], response[::-1])


def test_bandwidth_high_pass_fails():
    frequency = np.logspace(6, 10, 401)
    response = (1j * frequency / 450e6) / (1 + 1j * frequency / 450e6)
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth(frequency, response)


def test_bandwidth_never_crossing_fails():
    frequency, response = single_pole(50e9)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.bandwidth(frequency, response)


# comparator offset

def ramp(offset_volts, rising=True, swapped=False):
    time = np.linspace(0, 1e-6, 2001)
    span = np.linspace(-0.01, 0.01, len(time))
    positive = 0.9 + (span if rising else span[::-1])
    negative = np.full_like(time, 0.9)
    decision = np.where(positive - negative > offset_volts, 1.8, 0.0)
    if swapped:
        decision = 1.8 - decision
    return time, positive, negative, decision


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset_volts", [2e-3, -3e-3])
def test_offset_both_ramps_and_signs(rising, offset_volts):
    found = measure.offset(*ramp(offset_volts, rising), threshold=0.9)
    assert found == pytest.approx(offset_volts, abs=2e-5)


def test_offset_swapped_decision_fails():
    with pytest.raises(measure.MeasurementError, match="swapped"):
        measure.offset(*ramp(2e-3, swapped=True), threshold=0.9)


def test_offset_without_decision_fails():
    time, positive, negative, _ = ramp(2e-3)
    with pytest.raises(measure.MeasurementError, match="never changes"):
        measure.offset(time, positive, negative, np.zeros_like(time), threshold=0.9)


# worst pick

@pytest.mark.parametrize("values", [[44.0, 51.5, 47.2], [51.5, 47.2, 44.0]])
def test_worst_min_both_orders(values):
    assert measure.worst(values, "min") == 44.0


@pytest.mark.parametrize("values", [[3.1, 7.9, 5.0], [7.9, 5.0, 3.1]])
def test_worst_max_both_orders(values):
    assert measure.worst(values, "max") == 7.9


def test_worst_rejects_nan_and_unknown_sense():
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(measure.MeasurementError):
        measure.worst([1.0], "typical")


# raw files

@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so no raw file can be made")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_tone.sp", folder)
    print("running ngspice on the RC tone case")
    subprocess.run(["ngspice", "-b", "rc_tone.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def test_raw_reads_transient(raw_folder):
    waves = measure.read_raw(raw_folder / "rc_tone.raw", ["time", "v(out)"])
    assert waves["time"][-1] == pytest.approx(2e-6)
    found = measure.beat(waves["time"], waves["v(out)"], 1e-6, 10e-9, 100, 0.2)
    assert found["gain"] == pytest.approx(1 / np.sqrt(1 + (2 * np.pi * 1e6 * 1e3 * 10e-12) ** 2), rel=1e-3)


def test_raw_truncated_fails(raw_folder, tmp_path):
    data = (raw_folder / "rc_tone.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(measure.MeasurementError, match="unreadable"):
        measure.read_raw(tmp_path / "cut.raw", ["time", "v(out)"])


def test_raw_garbled_fails(raw_folder, tmp_path):
    data = bytearray((raw_folder / "rc_tone.raw").read_bytes())
    start = data.index(b"Variables:")
    data[start: start + 40] = b"#" * 40
    (tmp_path / "garbled.raw").write_bytes(bytes(data))
    with pytest.raises(measure.MeasurementError):
        measure.read_raw(tmp_path / "garbled.raw", ["time", "v(out)"])


def test_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="not found"):
        measure.read_raw(tmp_path / "absent.raw", ["time"])


def test_raw_missing_trace_fails(raw_folder):
    with pytest.raises(measure.MeasurementError, match="no trace"):
        measure.read_raw(raw_folder / "rc_tone.raw", ["time", "v(nowhere)"])
