import math

import numpy as np
import pytest

from measure.records import MeasureError, Record
from measure.settling import integral, mean_over, moving_average, settling_time, wakeup

EDGE = 50e-9
LO_PERIOD = 1 / 2.4e9
AVERAGE = 2 * LO_PERIOD
TAIL = 100e-9
STOP = 1.5e-6


@pytest.fixture(scope="module")
def time(synth):
    return synth.time_grid(STOP, 20e-12, seed=23)


def after(time):
    return np.clip(time - EDGE, 0.0, None)


def ripple(time, peak):
    return peak * np.sin(2 * np.pi * time / LO_PERIOD + 0.3)


def rising_current(time, final, tau):
    return final * (1 - np.exp(-after(time) / tau)) + ripple(time, 0.1 * abs(final)) * (time > EDGE)


def decaying_voltage(time, final, step, tau):
    return final + step * np.exp(-after(time) / tau) + ripple(time, 0.02)


def record(time, columns):
    names = ["time", *columns]
    return Record(names, np.column_stack([time, *columns.values()]))


def latest_us(settled):
    return (max(column.time for column in settled) - EDGE) * 1e6


def run(time, columns, **options):
    settings = dict(edge=EDGE, average=AVERAGE, tail=TAIL, relative=0.02, absolute=0.01)
    settings.update(options)
    return wakeup(record(time, columns), **settings)


def test_integral_of_a_piecewise_linear_wave():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, -2.0])
    assert integral(time, values, [0.5, 1.0, 2.0, 3.5, 4.0]) == pytest.approx([0.25, 1.0, 3.0, 5.5, 5.0])
    assert mean_over(time, values, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        integral(time, values, [4.5])


def test_moving_average_removes_whole_periods(time):
    centres, smooth = moving_average(time, 1e-3 + ripple(time, 1e-3), AVERAGE)
    assert np.max(np.abs(smooth - 1e-3)) < 5e-6
    assert centres[0] >= AVERAGE / 2 and centres[-1] <= STOP - AVERAGE / 2


@pytest.mark.parametrize("final", [1e-3, -1e-3])
def test_first_order_current(time, final):
    tau = 60e-9
    settled = run(time, {"ivdd": rising_current(time, final, tau)})
    assert settled[0].final == pytest.approx(final, rel=1e-4)
    assert settled[0].band == pytest.approx(0.02e-3, rel=1e-4)
    assert latest_us(settled) == pytest.approx(tau * math.log(50) * 1e6, abs=1e-3)


def test_current_from_above(time):
    tau = 60e-9
    values = 1e-3 * (1 + 0.5 * np.exp(-after(time) / tau)) + ripple(time, 1e-4)
    settled = run(time, {"itail": values})
    assert latest_us(settled) == pytest.approx(tau * math.log(25) * 1e6, abs=1e-3)


def test_first_order_voltage(time):
    tau = 100e-9
    settled = run(time, {"vifcm": decaying_voltage(time, 0.9, 0.2, tau)})
    assert settled[0].band == 0.01
    assert latest_us(settled) == pytest.approx(tau * math.log(20) * 1e6, abs=1e-3)


@pytest.mark.parametrize("voltage_tau, slowest", [(100e-9, "vifcm"), (40e-9, "ivdd")])
@pytest.mark.parametrize("order", [1, -1])
def test_slowest_column_whichever_comes_first(time, voltage_tau, slowest, order):
    current_tau = 60e-9
    columns = {
        "ivdd": rising_current(time, -8e-3, current_tau),
        "vifcm": decaying_voltage(time, 0.9, 0.2, voltage_tau),
        "ibias": rising_current(time, 20e-6, 10e-9),
    }
    columns = dict(list(columns.items())[::order])
    settled = run(time, columns)
    expected = {"ivdd": current_tau * math.log(50), "vifcm": voltage_tau * math.log(20)}[slowest]
    assert max(settled, key=lambda column: column.time).name == slowest
    assert latest_us(settled) == pytest.approx(expected * 1e6, abs=1e-3)


def test_settling_time_is_measured_from_the_edge(time):
    tau = 60e-9
    late = 80e-9
    values = 1e-3 * (1 - np.exp(-np.clip(time - EDGE - late, 0, None) / tau))
    settled = run(time, {"ivdd": values})
    assert latest_us(settled) == pytest.approx((late + tau * math.log(50)) * 1e6, abs=1e-3)


def test_ripple_is_averaged_before_judging(time):
    values = rising_current(time, 1e-3, 60e-9)
    run(time, {"ivdd": values})
    with pytest.raises(MeasureError, match="never settles"):
        run(time, {"ivdd": values}, average=0.3 * LO_PERIOD)


def test_drifting_column_never_settles(time):
    values = rising_current(time, 1e-3, 60e-9) + 3e-3 * time / 1e-6
    with pytest.raises(MeasureError, match="ivdd never settles"):
        run(time, {"vifcm": decaying_voltage(time, 0.9, 0.2, 50e-9), "ivdd": values})


def test_oscillating_column_never_settles(time):
    values = 0.9 + 0.05 * np.sin(2 * np.pi * 3e6 * time)
    with pytest.raises(MeasureError, match="vifcm never settles"):
        run(time, {"ivdd": rising_current(time, 1e-3, 60e-9), "vifcm": values})


def test_zero_current_never_settles(time):
    with pytest.raises(MeasureError, match="never settles"):
        run(time, {"ileak": 1e-9 * np.sin(2 * np.pi * 7e6 * time)})


@pytest.mark.parametrize("tail", [2e-6, STOP - EDGE, STOP - 0.5 * EDGE])
def test_record_too_short_for_the_tail(time, tail):
    with pytest.raises(MeasureError, match="too short"):
        run(time, {"ivdd": rising_current(time, 1e-3, 60e-9)}, tail=tail)


def test_nothing_wakes_after_the_edge(time):
    with pytest.raises(MeasureError, match="no column leaves its band"):
        run(time, {"ivdd": rising_current(time, 1e-3, 60e-9)}, edge=1.2e-6)


@pytest.mark.parametrize("name", ["vdd#branch", "xout", "power"])
def test_column_names_must_say_current_or_voltage(time, name):
    with pytest.raises(MeasureError, match=name):
        run(time, {"ivdd": rising_current(time, 1e-3, 60e-9), name: np.ones_like(time)})


@pytest.mark.parametrize("option, value", [("average", 0.0), ("tail", -1e-9), ("relative", 0.0), ("absolute", math.nan), ("edge", math.inf)])
def test_bad_options(time, option, value):
    with pytest.raises(MeasureError):
        run(time, {"ivdd": rising_current(time, 1e-3, 60e-9)}, **{option: value})


def test_edge_before_the_averaged_record(time):
    with pytest.raises(MeasureError, match="before the averaged record"):
        run(time, {"ivdd": rising_current(time, 1e-3, 60e-9)}, edge=0.0)


def test_band_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 3.0, 1.0, 0.5, 0.5])
    assert settling_time(time, values, 0.5, 1.0, 0.0) == pytest.approx(1.75)
    assert settling_time(time, values, 0.5, 1.0, 2.5) == 2.5
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(time, values, 5.0, 1.0, 0.0)
