import numpy as np
import pytest

from measure.records import MeasureError
from measure.spectrum import Spectrum, amplitude


@pytest.fixture(scope="module")
def time(synth):
    return synth.time_grid(250e-9, 10e-12, seed=3)


def cosine(time, frequency, peak, phase=0.7):
    return peak * np.cos(2 * np.pi * frequency * time + phase)


def test_peak_amplitude_of_each_tone(time):
    values = cosine(time, 50e6, 0.25) + cosine(time, 40e6, 1e-3, 2.1) + cosine(time, 70e6, 3e-4, -1.0) + 0.4
    spectrum = Spectrum(time, values, 30e-9, 200e-9, 70e6)
    assert spectrum.amplitude(50e6) == pytest.approx(0.25, rel=1e-5)
    assert spectrum.amplitude(40e6) == pytest.approx(1e-3, rel=1e-4)
    assert spectrum.amplitude(70e6) == pytest.approx(3e-4, rel=1e-4)
    assert spectrum.amplitude(0.0) == pytest.approx(0.4, rel=1e-6)
    assert spectrum.amplitude(60e6) < 1e-7


def test_rf_tone_on_a_coarse_record(time):
    values = cosine(time, 2.45e9, 0.02) + cosine(time, 2.46e9, 0.01, 1.3)
    assert amplitude(time, values, 40e-9, 200e-9, 2.45e9) == pytest.approx(0.02, rel=5e-3)
    assert amplitude(time, values, 40e-9, 200e-9, 2.46e9) == pytest.approx(0.01, rel=5e-3)


def test_sampling_follows_the_highest_tone_and_the_record(time):
    dense = Spectrum(time, np.zeros_like(time), 0.0, 200e-9, 2.46e9)
    assert dense.points >= 20 * 2.46e9 * 200e-9
    sparse = Spectrum(time, np.zeros_like(time), 0.0, 200e-9, 70e6)
    assert sparse.points >= np.count_nonzero(time < 200e-9)
    assert dense.points % 2 == 0 and sparse.points % 2 == 0


@pytest.mark.parametrize("frequency", [52.5e6, 50.1e6, 2.4525e9])
def test_refuses_off_grid(time, frequency):
    spectrum = Spectrum(time, cosine(time, 50e6, 1.0), 0.0, 200e-9, 2.46e9)
    with pytest.raises(MeasureError, match="off the grid"):
        spectrum.amplitude(frequency)


def test_refuses_above_highest(time):
    spectrum = Spectrum(time, cosine(time, 50e6, 1.0), 0.0, 200e-9, 70e6)
    with pytest.raises(MeasureError, match="outside"):
        spectrum.amplitude(80e6)
    with pytest.raises(MeasureError, match="outside"):
        spectrum.amplitude(-10e6)


@pytest.mark.parametrize("start, length", [(-1e-9, 200e-9), (60e-9, 200e-9), (0.0, 0.0), (0.0, -1e-9), (np.nan, 1e-9)])
def test_window_outside_record(time, start, length):
    with pytest.raises(MeasureError):
        Spectrum(time, np.zeros_like(time), start, length, 70e6)


def test_window_to_the_last_sample(time):
    Spectrum(time, np.zeros_like(time), time[-1] - 200e-9, 200e-9, 70e6)


def test_floor_reads_odd_bins_only(time):
    values = cosine(time, 50e6, 1.0) + cosine(time, 100e6, 0.5)
    values += cosine(time, 25e6, 1e-5) + cosine(time, 115e6, 3e-5, 0.2) + cosine(time, 205e6, 1e-3)
    spectrum = Spectrum(time, values, 30e-9, 200e-9, 205e6)
    assert spectrum.floor(5e6, 195e6) == pytest.approx(3e-5, rel=1e-3)
    assert spectrum.floor(5e6, 100e6) == pytest.approx(1e-5, rel=1e-3)
    assert spectrum.floor(5e6, 205e6) == pytest.approx(1e-3, rel=1e-4)


def test_floor_includes_both_ends(time):
    values = cosine(time, 5e6, 2e-5) + cosine(time, 195e6, 4e-5)
    spectrum = Spectrum(time, values, 30e-9, 200e-9, 195e6)
    assert spectrum.floor(5e6, 195e6) == pytest.approx(4e-5, rel=1e-3)
    assert spectrum.floor(5e6, 190e6) == pytest.approx(2e-5, rel=1e-3)


def test_floor_needs_the_grid(time):
    spectrum = Spectrum(time, cosine(time, 50e6, 1.0), 30e-9, 100e-9, 195e6)
    with pytest.raises(MeasureError, match="off the grid"):
        spectrum.floor(5e6, 195e6)
    with pytest.raises(MeasureError, match="no odd multiple"):
        Spectrum(time, cosine(time, 50e6, 1.0), 30e-9, 200e-9, 195e6).floor(11e6, 14e6)


def test_phasor_gives_amplitude_and_phase_of_a_cosine():
    from measure.spectrum import phasor
    time = np.linspace(0, 230e-9, 46001)
    for start in (0.0, 23e-9):
        for amplitude, phase in ((0.3, 0.7), (0.05, -2.1)):
            values = amplitude * np.cos(2 * np.pi * 50e6 * time + phase) + 0.2 * np.cos(2 * np.pi * 60e6 * time)
            found = phasor(time, values, start, 200e-9, 50e6)
            assert abs(abs(found) - amplitude) < 1e-3 * amplitude
            assert abs(np.angle(found) - phase) < 1e-3


def test_phasor_refuses_a_frequency_off_the_grid():
    from measure.spectrum import phasor
    time = np.linspace(0, 200e-9, 4001)
    with pytest.raises(MeasureError):
        phasor(time, np.cos(2 * np.pi * 50e6 * time), 0.0, 200e-9, 52e6)
