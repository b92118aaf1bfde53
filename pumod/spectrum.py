#-------------------------------------------------------------------------------
# spectrum.py  bit-stream reader, sinc3 decimator and in-band SNDR
#-------------------------------------------------------------------------------
"""Analysis of the modulator's 1-bit stream: read it, decimate it with sinc3 and measure
the SNDR of a tone in the signal band from a windowed FFT.

A bit-stream file is text:

    # pumod bit stream
    fs_hz 2560000
    bits N

followed by lines of at most 64 characters, each '0' or '1', N characters in all.
"""

from typing import NamedTuple

import numpy as np


class SpectrumError(Exception):
    """The bit stream or the record does not hold what the analysis needs."""


#-------------------------------------------------------------------------------
# Bit-stream file
#-------------------------------------------------------------------------------
TITLE       = "# pumod bit stream"
LINE_LENGTH = 64


class Stream(NamedTuple):
    bits: np.ndarray
    fs_hz: float


def _field(line, name, number, path):
    parts = line.split()
    if len(parts) != 2 or parts[0] != name:
        raise SpectrumError(f"{path}: line {number} should be '{name} VALUE', found {line!r}")
    return parts[1]


def read_bits(path):
    """Return the bits (int8, 0 or 1) and the sampling rate of a bit-stream file."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise SpectrumError(f"{path}: empty file")
    try:
        text = blob.decode("ascii")
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: holds bytes that are not text") from None

    lines = text.splitlines()
    if lines[0].rstrip() != TITLE:
        raise SpectrumError(f"{path}: first line should be {TITLE!r}, found {lines[0]!r}")
    if len(lines) < 3:
        raise SpectrumError(f"{path}: header ends before the 'bits' line")

    value = _field(lines[1], "fs_hz", 2, path)
    try:
        fs_hz = float(value)
    except ValueError:
        raise SpectrumError(f"{path}: fs_hz is not a number: {value!r}") from None
    if not np.isfinite(fs_hz) or fs_hz <= 0:
        raise SpectrumError(f"{path}: fs_hz must be positive, found {value!r}")

    value = _field(lines[2], "bits", 3, path)
    if not value.isdigit():
        raise SpectrumError(f"{path}: bits is not a whole number: {value!r}")
    count = int(value)
    if count == 0:
        raise SpectrumError(f"{path}: the stream announces no bits")

    body = lines[3:]
    for number, line in enumerate(body, start=4):
        if not line:
            raise SpectrumError(f"{path}: line {number} is empty")
        if len(line) > LINE_LENGTH:
            raise SpectrumError(f"{path}: line {number} holds {len(line)} characters, "
                                f"at most {LINE_LENGTH} allowed")
        if line.strip("01"):
            raise SpectrumError(f"{path}: line {number} holds a character other than 0 or 1: "
                                f"{line!r}")
    digits = "".join(body)
    if len(digits) != count:
        raise SpectrumError(f"{path}: {len(digits)} bits where {count} were announced")

    bits = np.frombuffer(digits.encode("ascii"), dtype=np.uint8) - ord("0")
    return Stream(bits.astype(np.int8), fs_hz)


#-------------------------------------------------------------------------------
# Sinc3 decimator
#-------------------------------------------------------------------------------
def sinc3_kernel(decimation):
    """Impulse response of the third-order CIC: three boxes of `decimation` ones."""
    box = np.ones(decimation, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def sinc3(bits, decimation=32):
    """Third-order CIC decimation of a 0/1 stream, mapped to -1/+1, with unity DC gain.

    Computed as the CIC's equivalent FIR filter (3 * decimation - 2 taps, sum
    decimation**3) in integers, which gives the CIC's outputs exactly without the growth
    of its integrators. Output m is the weighted sum of bits m*decimation to
    m*decimation + 3*decimation - 3, so only outputs whose window lies wholly on the record
    are formed: the start-up outputs of a CIC started from zero state (the first two for
    this phase) are dropped, and bits after the last whole window are unused.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise SpectrumError("the bit stream must be one-dimensional")
    if decimation < 1 or int(decimation) != decimation:
        raise SpectrumError(f"the decimation must be a positive whole number, not {decimation}")
    if not np.all((bits == 0) | (bits == 1)):
        raise SpectrumError("the bit stream holds values other than 0 and 1")
    kernel = sinc3_kernel(int(decimation))
    if bits.size < kernel.size:
        raise SpectrumError(f"{bits.size} bits are fewer than the filter's "
                            f"{kernel.size}-bit window")

    symbols = 2 * bits.astype(np.int64) - 1
    filtered = np.convolve(symbols, kernel, mode="valid")[::int(decimation)]
    return filtered / float(kernel.sum())


#-------------------------------------------------------------------------------
# Windowed spectrum
#-------------------------------------------------------------------------------
# 7-term Blackman-Harris: sidelobes below -160 dB, so a tone off a bin centre leaks
# nothing measurable into the band; a 4-term window leaks about -87 dBc there, which
# would cap the 82 dB stretch figure.
WINDOW_TERMS = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                0.01081174209837, 0.00077658482522, 0.00001388721735)
MAIN_LOBE       = 7       # bins each side of a tone or of DC
MINIMUM_SAMPLES = 256
MINIMUM_BAND    = 64      # bins from DC to band_hz
TONE_MARGIN_DB  = 20      # peak bin over the median in-band bin
TONE_FLOOR_DBFS = -200    # below it, a bin is rounding error


def window(length):
    """Periodic 7-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * term * np.cos(order * phase)
               for order, term in enumerate(WINDOW_TERMS))


def _record(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SpectrumError("the record must be one-dimensional")
    if samples.size < MINIMUM_SAMPLES:
        raise SpectrumError(f"{samples.size} samples are fewer than {MINIMUM_SAMPLES}")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds NaN or infinite values")
    return samples


def power_spectrum(samples, fs_out):
    """One-sided power in each bin of the windowed record, and the bins' frequencies.

    Scaled so that the bins sum to the record's mean square: a sine of amplitude A puts
    A**2 / 2 into its main lobe, white noise of variance s**2 puts s**2 * 2 / N into each
    bin.
    """
    samples = _record(samples)
    weights = window(samples.size)
    transform = np.fft.rfft(samples * weights)
    power = np.abs(transform) ** 2 / (samples.size * np.sum(weights ** 2))
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    frequency = np.fft.rfftfreq(samples.size, 1.0 / fs_out)
    return frequency, power


def spectrum(samples, fs_out):
    """Frequencies and bin levels in dBFS, a full-scale sine on a bin centre at 0 dBFS.

    The floor of white noise reads 10 log10(noise_bandwidth()) below its power in one
    bin's width, as usual for a windowed spectrum.
    """
    samples = _record(samples)
    weights = window(samples.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * weights)) / np.sum(weights)
    frequency = np.fft.rfftfreq(samples.size, 1.0 / fs_out)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-20))


def noise_bandwidth():
    """Equivalent noise bandwidth of the window, in bins."""
    weights = window(4096)
    return float(weights.size * np.sum(weights ** 2) / np.sum(weights) ** 2)


#-------------------------------------------------------------------------------
# SNDR
#-------------------------------------------------------------------------------
class Tone(NamedTuple):
    sndr_db: float
    frequency_hz: float
    amplitude_dbfs: float


def sndr(samples, fs_out, band_hz=10e3):
    """SNDR of the tone in 0 to band_hz of a decimated record, full scale +-1.

    DC is bins 0 to MAIN_LOBE. The signal is the largest bin above them up to band_hz and
    MAIN_LOBE bins each side of it. Noise and distortion are every other bin from
    MAIN_LOBE + 1 to band_hz; the bins taken by DC and the tone are left out, not filled
    in, which reads about 0.1 dB high on a record of 8192 samples. The amplitude is the
    tone's in the record given, so the sinc3 droop at its frequency (0.007 dB at 1 kHz,
    0.67 dB at 10 kHz) is not taken out.
    """
    frequency, power = power_spectrum(samples, fs_out)
    if not 0 < band_hz <= fs_out / 2:
        raise SpectrumError(f"the band edge {band_hz} Hz lies outside 0 to fs_out / 2")
    edge = int(np.floor(band_hz / (frequency[1] - frequency[0]) + 1e-9))
    if edge < MINIMUM_BAND:
        raise SpectrumError(f"the band holds {edge} bins, fewer than {MINIMUM_BAND}: "
                            "the record is too short")

    band = power[MAIN_LOBE + 1:edge + 1]
    top = MAIN_LOBE + 1 + int(np.argmax(band))
    least = max(np.median(band) * 10 ** (TONE_MARGIN_DB / 10), 0.5 * 10 ** (TONE_FLOOR_DBFS / 10))
    if not power[top] > least:
        raise SpectrumError(f"no tone in the band: the largest bin stands less than "
                            f"{TONE_MARGIN_DB} dB over the median bin or below "
                            f"{TONE_FLOOR_DBFS} dBFS")
    if top - MAIN_LOBE <= MAIN_LOBE:
        raise SpectrumError(f"the tone at {frequency[top]:.6g} Hz lies within the main lobe "
                            "of DC")

    lobe = slice(top - MAIN_LOBE, top + MAIN_LOBE + 1)
    signal = np.sum(power[lobe])
    noise_bins = np.ones(power.size, dtype=bool)
    noise_bins[:MAIN_LOBE + 1] = False
    noise_bins[edge + 1:] = False
    noise_bins[lobe] = False
    noise = np.sum(power[noise_bins])
    if not noise > 0:
        raise SpectrumError("the band holds no noise: the record is not a measured signal")

    centre = np.sum(power[lobe] * frequency[lobe]) / signal
    return Tone(float(10 * np.log10(signal / noise)), float(centre),
                float(10 * np.log10(2 * signal)))


def peak(amplitudes_dbfs, sndr_db):
    """Largest SNDR of an amplitude sweep and the amplitude it was measured at."""
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != values.shape:
        raise SpectrumError("amplitudes and SNDR values must be lists of equal length")
    if amplitudes.size == 0:
        raise SpectrumError("the sweep is empty")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise SpectrumError("the sweep holds NaN or infinite values")
    index = int(np.argmax(values))
    return float(amplitudes[index]), float(values[index])
