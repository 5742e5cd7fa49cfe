"""SNDR and SFDR of a modulator's output record.

We measure the way delta-sigma converters usually are (R. Schreier and G. C. Temes,
Understanding Delta-Sigma Data Converters, Appendix A, Spectral Estimation). The record holds N
output levels, N a power of two, and the input sine completes a whole number of cycles in it
(coherent sampling), so its power falls in known bins. Each level is weighted by a periodic Hann
window, which keeps the shaped noise above the band from leaking into it. With the spectrum
scaled as below, a coherent tone puts all its power in its own bin and the two beside it, and
summing bins gives power directly.

The band runs from bin 2 to the last bin at or below the band edge. Bins 0 and 1 hold the DC
term and its window leakage, so they are left out. SNDR is the signal's three bins against every
other bin of the band, harmonics included. SFDR is the signal against the largest three-bin sum
centred on any other bin of the band.

For example, a 65536-sample record at 5 MHz has a bin width of 76.3 Hz and a 25 kHz band up to
bin 327, so a sine in bin 23 (1754.8 Hz) leaves 323 bins of noise.
"""

import math
from dataclasses import dataclass

import numpy as np

LOWEST_BAND_BIN = 2
SIGNAL_HALF_WIDTH = 1


class SpectrumError(ValueError):
    """A record that cannot give a spectrum: wrong length, not coherent, or not finite."""


@dataclass
class Measurement:
    sndr_db: float
    sfdr_db: float
    signal_power: float
    noise_power: float
    signal_bin: int
    band_bins: tuple


def power_spectrum(samples):
    """One-sided power a bin of a Hann-windowed record, in the samples' units squared."""
    record = np.asarray(samples, dtype=float)
    count = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(window * record)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2
    return power


def signal_bin(count, sample_rate, frequency):
    """The bin of a coherently sampled input, or SpectrumError."""
    cycles = frequency * count / sample_rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise SpectrumError(
            f"{frequency:g} Hz makes {cycles:.6f} cycles in {count} samples, not a whole number")
    return whole


def measure(samples, sample_rate, frequency, band_edge, length=None):
    """SNDR and SFDR of a record whose input is a coherent sine of the given frequency.

    length, when given, is the number of samples that the record must have.
    """
    count = len(samples)
    if length is not None and count != length:
        raise SpectrumError(f"record has {count} samples, expected {length}")
    if count < 64 or count & (count - 1):
        raise SpectrumError(f"record has {count} samples, not a power of two of at least 64")
    record = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")

    power = power_spectrum(record)
    last = math.floor(band_edge * count / sample_rate)
    centre = signal_bin(count, sample_rate, frequency)
    low, high = centre - SIGNAL_HALF_WIDTH, centre + SIGNAL_HALF_WIDTH
    if low < LOWEST_BAND_BIN or high > last:
        raise SpectrumError(
            f"signal bins {low} to {high} do not lie within the band, bins {LOWEST_BAND_BIN} to {last}")

    band = np.arange(LOWEST_BAND_BIN, last + 1)
    signal_power = float(np.sum(power[low:high + 1]))
    others = band[(band < low) | (band > high)]
    noise_power = float(np.sum(power[others]))
    if signal_power <= 0 or noise_power <= 0:
        raise SpectrumError("signal or noise power is zero")

    spur = 0.0
    for centre_bin in others:
        neighbours = [index for index in range(centre_bin - 1, centre_bin + 2)
                      if LOWEST_BAND_BIN <= index <= last and not low <= index <= high]
        spur = max(spur, float(np.sum(power[neighbours])))

    return Measurement(
        sndr_db=10 * math.log10(signal_power / noise_power),
        sfdr_db=10 * math.log10(signal_power / spur),
        signal_power=signal_power,
        noise_power=noise_power,
        signal_bin=centre,
        band_bins=(LOWEST_BAND_BIN, last),
    )
