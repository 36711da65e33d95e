import numpy as np
import pytest

from pewter_arcs.measure import (MeasureError, crossings, delay_and_slew, edge_times,
                                 integrate, settled_level)

THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.1, "slew_upper": 0.9}
VDD = 0.7


def ramp(start, duration, rising, time):
    shape = np.clip((time - start) / duration, 0, 1)
    return VDD * (shape if rising else 1 - shape)


def test_crossing_interpolates_linearly():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 0.6, 0.7])
    # 0.35 lies 3/8 of the way from 0.2 to 0.6
    assert crossings(time, value, 0.35, +1) == pytest.approx([1.375])
    assert crossings(time, value, 0.35, -1).size == 0


def test_delay_and_slew_closed_form():
    time = np.linspace(0, 200e-12, 2001)
    clock = ramp(10e-12, 20e-12, True, time)        # crosses 50% at 20 ps
    output = ramp(50e-12, 40e-12, False, time)      # falls from 50 to 90 ps
    delay, slew, edge = delay_and_slew(time, clock, output, VDD, +1, -1, THRESHOLDS,
                                       0.0, 200e-12)
    # output 50% at 70 ps, less the input's 20 ps
    assert delay == pytest.approx(50e-12, abs=1e-15)
    # 90% at 54 ps, 10% at 86 ps
    assert slew == pytest.approx(32e-12, abs=1e-15)
    assert edge["early"] < edge["middle"] < edge["late"]


def test_swapped_edge_is_rejected():
    time = np.linspace(0, 200e-12, 2001)
    clock = ramp(10e-12, 20e-12, True, time)
    output = ramp(50e-12, 40e-12, False, time)
    with pytest.raises(MeasureError, match="rising"):
        delay_and_slew(time, clock, output, VDD, +1, +1, THRESHOLDS, 0.0, 200e-12)
    with pytest.raises(MeasureError, match="input"):
        delay_and_slew(time, clock, output, VDD, -1, -1, THRESHOLDS, 0.0, 200e-12)


def test_output_that_never_crosses_fails_an_arc():
    time = np.linspace(0, 200e-12, 2001)
    clock = ramp(10e-12, 20e-12, True, time)
    still = np.full_like(time, 0.3)
    with pytest.raises(MeasureError):
        delay_and_slew(time, clock, still, VDD, +1, +1, THRESHOLDS, 0.0, 200e-12)
    assert edge_times(time, still, VDD, +1, {"delay": 0.5, "slew_lower": 0.1,
                                              "slew_upper": 0.9}, 0.0, 200e-12) is None


def test_glitch_before_the_edge_is_skipped():
    time = np.linspace(0, 300e-12, 3001)
    output = ramp(100e-12, 40e-12, True, time)
    glitch = (time > 30e-12) & (time < 40e-12)
    output[glitch] = 0.5
    edge = edge_times(time, output, VDD, +1, {"delay": 0.5, "slew_lower": 0.1,
                                               "slew_upper": 0.9}, 0.0, 300e-12)
    assert edge["middle"] == pytest.approx(120e-12, abs=1e-15)


def test_integral_closed_form_and_outside_the_run():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    # (1 + 2) / 2 * 0.5 + 2 * 0.5
    assert integrate(time, value, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError, match="outside"):
        integrate(time, value, 0.5, 2.5)
    with pytest.raises(MeasureError, match="empty"):
        integrate(time, value, 1.5, 1.5)


def test_settled_level_just_inside_and_past_each_rail_band():
    time = np.array([0.0, 1.0])
    for level, expected in ((0.069, 0), (0.071, None), (0.629, None), (0.631, 1)):
        value = np.full(2, level)
        assert settled_level(time, value, VDD, 0.0, 1.0) == expected
