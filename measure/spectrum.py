import math

import numpy as np

from measure.records import MeasureError, require_window

POINTS_PER_PERIOD = 20
GRID_TOLERANCE = 1e-6


def resample(time, values, start, length, points):
    grid = start + length * np.arange(points) / points
    return np.interp(grid, time, values)


class Spectrum:
    def __init__(self, time, values, start, length, highest, source="record"):
        time = np.asarray(time, dtype=np.float64)
        values = np.asarray(values, dtype=np.float64)
        if not (length > 0 and math.isfinite(length)):
            raise MeasureError(f"{source}: window length {length!r} must be positive")
        if not (highest > 0 and math.isfinite(highest)):
            raise MeasureError(f"highest frequency {highest!r} must be positive")
        stop = start + length
        require_window(time, start, stop, source)

        # resample no coarser than the simulator stepped, so that LO and RF content
        # folds no further than in the record. An even count keeps the alias of a
        # product on the 10 MHz grid off the odd 5 MHz floor bins.
        inside = int(np.count_nonzero((time >= start) & (time < stop)))
        wanted = max(math.ceil(POINTS_PER_PERIOD * highest * length), inside, 2)
        points = 1 << (wanted - 1).bit_length()

        samples = resample(time, values, start, length, points)
        phasors = np.fft.rfft(samples) * (2.0 / points)
        phasors[0] /= 2.0
        phasors[-1] /= 2.0
        amplitudes = np.abs(phasors)

        self.start = start
        self.length = length
        self.highest = highest
        self.points = points
        self.amplitudes = amplitudes
        self.phasors = phasors

    def bin(self, frequency):
        position = frequency * self.length
        index = round(position)
        if abs(position - index) > GRID_TOLERANCE:
            raise MeasureError(
                f"{frequency:.6g} Hz is off the grid of {1 / self.length:.6g} Hz that the window sets"
            )
        if frequency < 0 or frequency > self.highest * (1 + GRID_TOLERANCE):
            raise MeasureError(f"{frequency:.6g} Hz lies outside 0 to {self.highest:.6g} Hz")
        return index

    def amplitude(self, frequency):
        return float(self.amplitudes[self.bin(frequency)])

    def phasor(self, frequency):
        """Complex amplitude with its phase counted from the window's start."""
        return complex(self.phasors[self.bin(frequency)])

    def floor(self, low, high, spacing=5e6):
        first = math.ceil(low / spacing - GRID_TOLERANCE)
        last = math.floor(high / spacing + GRID_TOLERANCE)
        multiples = [m for m in range(first, last + 1) if m % 2 == 1]
        if not multiples:
            raise MeasureError(f"no odd multiple of {spacing:.6g} Hz lies in {low:.6g} to {high:.6g} Hz")
        return max(self.amplitude(m * spacing) for m in multiples)


def amplitude(time, values, start, length, frequency):
    return Spectrum(time, values, start, length, frequency).amplitude(frequency)


def phasor(time, values, start, length, frequency):
    """Complex amplitude of a tone on the window's grid, as A*exp(j*phase) of A*cos(2*pi*f*t + phase)."""
    spectrum = Spectrum(time, values, start, length, frequency)
    # the FFT counts phase from the window's start, so refer it back to t = 0
    value = spectrum.phasors[spectrum.bin(frequency)] * np.exp(-2j * np.pi * frequency * start)
    return complex(value)
