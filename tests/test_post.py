"""Beat post tests"""

import numpy as np
import pytest

from rodscope import measure, post

PERIOD = post.CLOCK_PERIOD
AMPLITUDE = 0.16


# one beat period of held samples, each node valid only in its own phase

def levels(period_index, second_db=None, third_db=None):
    phase = 2 * np.pi * period_index / post.RECORD_COUNT
    level = 0.9 + AMPLITUDE * np.sin(phase)
    if second_db is not None:
        level = level + AMPLITUDE * 10 ** (second_db / 20) * np.cos(2 * phase)
    if third_db is not None:
        level = level + AMPLITUDE * 10 ** (third_db / 20) * np.sin(3 * phase)
    return level


def chain(ybuf_db=60.0, hold_db=50.0, periods=110):
    """Clocks and nodes with phi2e falling 2.6 ns into each period.

    ybuf carries a third harmonic at ybuf_db below the tone in the last
    nanosecond of the phi2e window, and hold a second harmonic at hold_db
    from 0.2 ns after phi2e falls until it rises again. Elsewhere both carry
    a -25 dB second harmonic, so a reading at the wrong edge shows.
    """
    time = np.arange(0, periods * PERIOD, 10e-12)
    closing = 2.6e-9
    index = np.floor((time - closing) / PERIOD)
    since = time - closing - index * PERIOD
    phi1 = np.where((since >= 0.5e-9) & (since < 3.9e-9), 1.8, 0.0)
    phi2e = np.where(since >= 5.3e-9, 1.8, 0.0)
    wrong = levels(index, second_db=-25)
    ybuf = np.where(since >= 9e-9, levels(index + 1, third_db=-ybuf_db), wrong)
    hold = np.where((since >= 0.2e-9) & (since < 5.3e-9), levels(index, second_db=-hold_db), wrong)
    return time, phi1, phi2e, {"ybuf": ybuf, "hold": hold}


def test_shortfall_known_answer():
    print("ybuf at 60 dB and hold at 50 dB give a 10 dB shortfall")
    time, phi1, phi2e, traces = chain()
    found = post.stage_figures(time, phi1, phi2e, traces, 50e-9)
    assert found["sfdr_ybuf_db"] == pytest.approx(60.0, abs=0.05)
    assert found["sfdr_hold_db"] == pytest.approx(50.0, abs=0.05)
    assert found["hold_shortfall_db"] == pytest.approx(10.0, abs=0.05)


def test_shortfall_catches_factor_of_two():
    print("twice hold's harmonic costs 6 dB more")
    time, phi1, phi2e, traces = chain(hold_db=50.0 - 20 * np.log10(2))
    found = post.stage_figures(time, phi1, phi2e, traces, 50e-9)
    assert found["hold_shortfall_db"] == pytest.approx(10.0 + 20 * np.log10(2), abs=0.05)


def test_shortfall_swapped_edges_read_wrong_phase():
    print("clocks given in each other's place read neither node where it is valid")
    time, phi1, phi2e, traces = chain()
    found = post.stage_figures(time, phi2e, phi1, traces, 50e-9)
    assert found["sfdr_ybuf_db"] < 30
    assert found["sfdr_hold_db"] < 30


def test_shortfall_missing_node_fails():
    time, phi1, phi2e, traces = chain()
    del traces["hold"]
    with pytest.raises(measure.MeasurementError, match="hold"):
        post.stage_figures(time, phi1, phi2e, traces, 50e-9)


def test_shortfall_without_window_fails():
    time, phi1, _, traces = chain()
    with pytest.raises(measure.MeasurementError, match="phi2e fall"):
        post.stage_figures(time, phi1, np.zeros_like(time), traces, 50e-9)


def test_shortfall_record_past_run_fails():
    print("a run that ends inside the record gives no figure")
    time, phi1, phi2e, traces = chain(periods=60)
    with pytest.raises(measure.MeasurementError, match="outside the run"):
        post.stage_figures(time, phi1, phi2e, traces, 5e-9)
