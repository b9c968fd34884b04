"""Measurements on synthetic waveforms whose answers are known in closed form."""
import numpy as np
import pytest

from urcouplingreduce import measure

VDD = 1.2


def ramp(t0, duration, rising, dt=7e-12, t_end=1e-9):
    """A full-swing linear ramp from t0 lasting `duration`, sampled off the ramp's corners."""
    t = np.arange(0.0, t_end, dt) + 0.3e-12
    x = np.clip((t - t0) / duration, 0.0, 1.0)
    return t, VDD * (x if rising else 1.0 - x)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_20_80_slew_is_60_percent_of_its_duration(rising):
    t, v = ramp(200e-12, 100e-12, rising)
    s = measure.slew(t, v, 0.2 * VDD, 0.8 * VDD, rising)
    assert abs(s - 60e-12) < 1e-18


def test_crossing_is_linearly_interpolated_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert abs(measure.crossing(t, v, 0.25, True) - 0.25e-9) < 1e-21
    assert abs(measure.crossing(t, v, 0.25, False) - 1.75e-9) < 1e-21


def test_first_and_last_crossing_of_a_wave_that_crosses_back():
    t = np.arange(6) * 1e-10
    v = np.array([0.0, 0.8, 0.4, 0.4, 1.0, 1.2])
    assert abs(measure.crossing(t, v, 0.6, True, which="first") - 0.75e-10) < 1e-21
    assert abs(measure.crossing(t, v, 0.6, True, which="last") - (3 + 1 / 3) * 1e-10) < 1e-21
    assert len(measure.crossings(t, v, 0.6, True)) == 2


def test_delay_between_two_shifted_ramps():
    t, a = ramp(100e-12, 60e-12, True)
    _, b = ramp(340e-12, 60e-12, False)
    d = measure.delay(t, a, 0.5 * VDD, True, b, 0.5 * VDD, False)
    assert abs(d - 240e-12) < 1e-18


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_glitch_of_a_triangle(sign):
    # peak 0.3 V at 1 ns, base 0.4 ns: half-peak width 0.2 ns
    quiet = 0.0 if sign > 0 else VDD
    t = np.linspace(0.0, 2e-9, 2001)
    v = quiet + sign * 0.3 * np.clip(1.0 - np.abs(t - 1e-9) / 0.2e-9, 0.0, None)
    peak, width = measure.glitch(t, v, quiet)
    assert abs(peak - sign * 0.3) < 1e-12
    assert abs(width - 0.2e-9) < 1e-18


def test_no_crossing_is_an_error_not_a_number():
    t, v = ramp(200e-12, 100e-12, True)
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        measure.crossing(t, v, 0.6, False)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(t, v, 0.6, True, after=400e-12)


def test_glitch_cut_by_the_window_end_is_an_error():
    t = np.linspace(0.0, 1e-9, 101)
    v = np.where(t > 0.8e-9, 0.3, 0.0)
    with pytest.raises(measure.MeasureError, match="still above half its peak"):
        measure.glitch(t, v, 0.0)


@pytest.mark.parametrize("peak,width", [(0.9e-3, 0.0), (1.1e-3, None)])
def test_a_bump_below_the_floor_is_no_glitch(peak, width):
    t = np.linspace(0, 1e-9, 1001)
    v = 0.2 + peak * np.maximum(0, 1 - np.abs(t - 0.5e-9) / 0.1e-9)
    p, w = measure.glitch(t, v, 0.2, floor=1e-3)
    assert p == pytest.approx(peak)
    assert w == width if width is not None else w == pytest.approx(0.1e-9, rel=1e-2)


def test_glitch_span_first_and_last_above_a_fraction():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.3 * np.exp(-((t - 3e-9) / 0.5e-9) ** 2)
    a, b = measure.glitch_span(t, v, 0.0, 0.1)
    half = 0.5e-9 * np.sqrt(np.log(10))            # where the Gaussian is 10% of its peak
    assert abs(a - (3e-9 - half)) < 20e-12 and abs(b - (3e-9 + half)) < 20e-12


@pytest.mark.parametrize("frac", [0.0, 1.0])
def test_glitch_span_fraction_out_of_range(frac):
    with pytest.raises(measure.MeasureError, match="frac"):
        measure.glitch_span([0, 1, 2], [0, 1, 0], 0.0, frac)


def test_glitch_span_not_decayed_at_the_window_end():
    with pytest.raises(measure.MeasureError, match="window end"):
        measure.glitch_span([0, 1, 2], [0, 0.5, 1], 0.0, 0.1)


@pytest.mark.parametrize("side", (+1, -1), ids=("above", "below"))
def test_settle_time_is_the_last_sample_off_rest_by_more_than_tol(side):
    """An exponential tail towards 1.2 V (from above or below): the last sample more than
    tol away; a tol just past that sample's distance moves it one sample earlier."""
    t = np.linspace(0, 4e-9, 4001)
    v = 1.2 + side * 0.6 * np.exp(-t / 0.3e-9)
    s = measure.settle_time(t, v, 1e-3)
    k = int(round(s / 1e-12))
    off = abs(v[k] - v[-1])
    assert off > 1e-3 >= abs(v[k + 1] - v[-1])
    assert s == pytest.approx(0.3e-9 * np.log(0.6 / 1e-3), abs=2e-12)
    assert measure.settle_time(t, v, off * (1 - 1e-9)) == t[k]
    assert measure.settle_time(t, v, off * (1 + 1e-9)) == t[k - 1]


def test_settle_time_of_a_node_at_rest_is_the_window_start():
    t = np.linspace(0, 1e-9, 101)
    assert measure.settle_time(t, np.full(101, 0.6), 1e-3, after=0.2e-9) == pytest.approx(0.2e-9)


def test_settle_time_needs_a_positive_tol():
    with pytest.raises(measure.MeasureError, match="tol"):
        measure.settle_time([0, 1], [0, 1], 0.0)
