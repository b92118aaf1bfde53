#-------------------------------------------------------------------------------
# test_spectrum.py  tests of the bit-stream analysis
#-------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from pumod import spectrum

CASES   = pathlib.Path(__file__).parent / "cases"
STREAM  = CASES / "stream_0625.bits"
FS      = 2.56e6
FS_OUT  = 80e3
BAND    = 10e3


def sine(amplitude, frequency, count, phase=1.0):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS_OUT + phase)


def modulate(u):
    """Ideal second-order loop, two delaying integrators of gain 1/2 (Boser-Wooley)."""
    v1 = v2 = 0.0
    bits = np.empty(u.size, dtype=np.int8)
    for n, x in enumerate(u.tolist()):
        y = 1.0 if v2 >= 0 else -1.0
        bits[n] = y > 0
        v1, v2 = v1 + 0.5 * (x - y), v2 + 0.5 * (v1 - y)
    return bits


#-------------------------------------------------------------------------------
# Bit-stream file
#-------------------------------------------------------------------------------
def test_read_known_stream():
    bits, fs_hz = spectrum.read_bits(STREAM)
    assert fs_hz == 2.56e6
    assert bits.dtype == np.int8
    assert bits.size == 200
    assert bits.sum() == 125
    assert list(bits[:8]) == [1, 0, 1, 1, 0, 1, 0, 1]


def test_read_accepts_crlf(tmp_path):
    path = tmp_path / "crlf.bits"
    path.write_bytes(STREAM.read_bytes().replace(b"\n", b"\r\n"))
    bits, _ = spectrum.read_bits(path)
    assert bits.size == 200 and bits.sum() == 125


def garble(text, case):
    lines = text.splitlines()
    if case == "empty":
        return ""
    if case == "title":
        lines[0] = "# pumod bitstream"
    elif case == "no_fs":
        del lines[1]
    elif case == "fs_text":
        lines[1] = "fs_hz fast"
    elif case == "fs_negative":
        lines[1] = "fs_hz -2560000"
    elif case == "count_text":
        lines[2] = "bits two_hundred"
    elif case == "count_zero":
        lines = lines[:2] + ["bits 0"]
    elif case == "header_only":
        lines = lines[:2]
    elif case == "character":
        lines[4] = lines[4][:10] + "2" + lines[4][11:]
    elif case == "space":
        lines[4] = lines[4][:10] + " " + lines[4][11:]
    elif case == "truncated":
        lines = lines[:-1]
    elif case == "extra":
        lines.append("1")
    elif case == "long_line":
        lines[3:5] = [lines[3] + lines[4][:1], lines[4][1:]]
    elif case == "blank_line":
        lines.insert(4, "")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", ["empty", "title", "no_fs", "fs_text", "fs_negative",
                                  "count_text", "count_zero", "header_only", "character",
                                  "space", "truncated", "extra", "long_line", "blank_line"])
def test_read_refuses_garbled_stream(tmp_path, case):
    path = tmp_path / f"{case}.bits"
    path.write_text(garble(STREAM.read_text(), case))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bits(path)


def test_read_refuses_binary(tmp_path):
    path = tmp_path / "binary.bits"
    path.write_bytes(STREAM.read_bytes()[:60] + bytes([0xff, 0xfe]))
    with pytest.raises(spectrum.SpectrumError, match="not text"):
        spectrum.read_bits(path)


#-------------------------------------------------------------------------------
# Sinc3
#-------------------------------------------------------------------------------
def test_sinc3_kernel_by_hand():
    # Three boxes of 32: (k+1)(k+2)/2 rising, 768 at the centre, 32**3 in all
    kernel = spectrum.sinc3_kernel(32)
    assert kernel.size == 94
    assert kernel.sum() == 32768
    assert [kernel[k] for k in (0, 1, 2, 21, 31, 32, 46, 47, 53, 85, 93)] == \
        [1, 3, 6, 253, 528, 558, 768, 768, 726, 45, 1]


def test_sinc3_single_one_in_zeros():
    # A 1 at bit 200 reaches outputs 4, 5 and 6 (windows 128..221, 160..253, 192..285)
    # through taps 21, 53 and 85; each output lifts by 2 * tap / 32768.
    bits = np.zeros(640, dtype=np.int8)
    bits[200] = 1
    lift = (spectrum.sinc3(bits) + 1) * 32768 / 2
    assert lift.size == 18
    assert lift == pytest.approx([0, 0, 0, 0, 253, 726, 45] + [0] * 11, abs=1e-9)


def test_sinc3_unit_step():
    # Bits 0 to 199 low, then high: output m holds taps 0 to 32 m - 107, so the sums
    # C(24,3) = 2024, C(34,3) + C(56,3) - C(34,3) - 3 C(24,3) = 21648, 32768 - C(10,3)
    bits = np.zeros(640, dtype=np.int8)
    bits[200:] = 1
    ramp = (spectrum.sinc3(bits) + 1) * 32768 / 2
    assert ramp[:8] == pytest.approx([0, 0, 0, 0, 2024, 21648, 32648, 32768], abs=1e-9)
    assert ramp[8:] == pytest.approx(32768, abs=1e-9)


def test_sinc3_constant_inputs():
    assert spectrum.sinc3(np.ones(1000, dtype=np.int8)) == pytest.approx(1.0)
    assert spectrum.sinc3(np.zeros(1000, dtype=np.int8)) == pytest.approx(-1.0)
    assert spectrum.sinc3(np.tile([0, 1], 500)) == pytest.approx(0.0, abs=1e-12)


def test_sinc3_of_the_stream_file():
    # ones density 0.625 is +0.25 of full scale, as on the convert bench
    bits, _ = spectrum.read_bits(STREAM)
    samples = spectrum.sinc3(bits)
    assert samples.size == 4
    assert samples == pytest.approx(0.25, abs=1e-12)


def test_sinc3_other_decimation():
    bits = np.zeros(100, dtype=np.int8)
    bits[49] = 1
    lift = (spectrum.sinc3(bits, decimation=4) + 1) * 64 / 2
    # kernel 1 3 6 10 12 12 10 6 3 1; bit 49 meets taps 0, 4 and 8 of outputs 10, 11, 12
    assert list(spectrum.sinc3_kernel(4)) == [1, 3, 6, 10, 12, 12, 10, 6, 3, 1]
    assert lift[9:14] == pytest.approx([0, 1, 12, 3, 0], abs=1e-9)


@pytest.mark.parametrize("bits", [np.ones(93, dtype=np.int8), np.array([0, 1, 2] * 50),
                                  np.ones((2, 200), dtype=np.int8)])
def test_sinc3_refuses_bad_stream(bits):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sinc3(bits)


#-------------------------------------------------------------------------------
# SNDR
#-------------------------------------------------------------------------------
def tone_in_noise(amplitude, snr_db, count=32768, seed=7):
    """A tone off a bin centre and white noise whose in-band power gives snr_db.

    White noise of variance s**2 puts s**2 * 2 * BAND / FS_OUT into the band.
    """
    variance = amplitude ** 2 / 2 / 10 ** (snr_db / 10) * FS_OUT / (2 * BAND)
    noise = np.random.default_rng(seed).normal(0.0, np.sqrt(variance), count)
    return sine(amplitude, 1234.5, count), noise


@pytest.mark.parametrize("snr_db", [40.0, 70.0, 100.0])
def test_sndr_of_known_snr(snr_db):
    tone, noise = tone_in_noise(0.5, snr_db)
    result = spectrum.sndr(tone + noise, FS_OUT, BAND)
    assert result.sndr_db == pytest.approx(snr_db, abs=0.5)
    assert result.amplitude_dbfs == pytest.approx(-6.0206, abs=0.02)
    assert result.frequency_hz == pytest.approx(1234.5, abs=0.5)


def test_sndr_halving_the_amplitude():
    tone, noise = tone_in_noise(0.5, 70.0)
    full = spectrum.sndr(tone + noise, FS_OUT, BAND)
    half = spectrum.sndr(tone / 2 + noise, FS_OUT, BAND)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.0206, abs=0.3)
    assert full.amplitude_dbfs - half.amplitude_dbfs == pytest.approx(6.0206, abs=0.01)


def test_sndr_counts_distortion_in_band_alone():
    # third harmonic 60 dB down in band, a tone 30 dB down at 25 kHz out of band, a DC offset
    count = 8192
    record = sine(0.5, 2e3, count) + sine(0.5e-3, 6e3, count) + sine(0.5 / 31.6, 25e3, count)
    result = spectrum.sndr(record + 0.1, FS_OUT, BAND)
    assert result.sndr_db == pytest.approx(60.0, abs=0.05)
    assert result.frequency_hz == pytest.approx(2e3, abs=0.5)


def test_sndr_band_edge_moves_the_noise():
    # white noise: halving the band halves the noise, +3 dB
    tone, noise = tone_in_noise(0.5, 70.0)
    wide = spectrum.sndr(tone + noise, FS_OUT, BAND)
    narrow = spectrum.sndr(tone + noise, FS_OUT, BAND / 2)
    assert narrow.sndr_db - wide.sndr_db == pytest.approx(3.01, abs=0.3)


def test_sndr_refuses_short_record():
    with pytest.raises(spectrum.SpectrumError, match="fewer than 256"):
        spectrum.sndr(sine(0.5, 5e3, 255), FS_OUT, BAND)
    # 256 samples leave 32 bins below 10 kHz
    with pytest.raises(spectrum.SpectrumError, match="bins"):
        spectrum.sndr(sine(0.5, 5e3, 256), FS_OUT, BAND)


def test_sndr_refuses_record_without_tone():
    noise = np.random.default_rng(3).normal(0.0, 1e-3, 8192)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.sndr(noise, FS_OUT, BAND)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.sndr(np.full(8192, 0.25), FS_OUT, BAND)


def test_sndr_refuses_tone_at_dc():
    # 100 Hz is bin 10 of 8192 samples at 80 kS/s, inside the lobe of DC
    with pytest.raises(spectrum.SpectrumError, match="DC"):
        spectrum.sndr(sine(0.5, 100.0, 8192), FS_OUT, BAND)


def test_sndr_refuses_nan():
    record = sine(0.5, 1e3, 8192)
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.sndr(record, FS_OUT, BAND)


def test_spectrum_reads_full_scale_at_zero():
    count = 4096
    frequency, level = spectrum.spectrum(sine(1.0, 50 * FS_OUT / count, count), FS_OUT)
    assert frequency[50] == pytest.approx(50 * FS_OUT / count)
    assert level[50] == pytest.approx(0.0, abs=1e-6)
    assert spectrum.noise_bandwidth() == pytest.approx(2.63, abs=0.01)


#-------------------------------------------------------------------------------
# Ideal modulator
#-------------------------------------------------------------------------------
def test_ideal_second_order_loop():
    # Linear model of the loop, Y = z^-1 X + (1 - z^-1)^2 E with E of power 1/3 for +-1
    # levels: in-band noise pi^4 / (5 OSR^5) / 3, so 88 dB for a -6 dBFS tone at OSR 128
    # ("Oversampled A/D Conversion", section "Baseband Quantization Noise"). The real
    # 1-bit loop gives 84 to 87 dB here, depending on the tone; the bound is broad.
    count = 4096
    length = (count - 1) * 32 + 94
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * 1e3 * np.arange(length) / FS)
    samples = spectrum.sinc3(modulate(u))
    assert samples.size == count
    result = spectrum.sndr(samples, FS / 32, BAND)
    assert 80.0 < result.sndr_db < 92.0
    # sinc3 droop at 1 kHz: 3 * (pi * 1e3 * 32 / FS)^2 / 6 of the amplitude, -0.0067 dB
    assert result.amplitude_dbfs == pytest.approx(-6.0067, abs=0.01)
    assert result.frequency_hz == pytest.approx(1e3, abs=0.5)


def test_ideal_loop_density_at_quarter_scale():
    samples = spectrum.sinc3(modulate(np.full(32 * 200, 0.25)))
    assert np.mean(samples[10:]) == pytest.approx(0.25, abs=1e-3)


#-------------------------------------------------------------------------------
# Peak over a sweep
#-------------------------------------------------------------------------------
def test_peak_both_orders():
    amplitudes = [-40.0, -20.0, -6.0, -3.0, -1.0]
    values = [45.1, 64.8, 80.2, 81.7, 74.0]
    assert spectrum.peak(amplitudes, values) == (-3.0, 81.7)
    assert spectrum.peak(amplitudes[::-1], values[::-1]) == (-3.0, 81.7)


@pytest.mark.parametrize("amplitudes, values", [([], []), ([-6.0, -3.0], [80.0]),
                                                ([-6.0, -3.0], [80.0, np.nan])])
def test_peak_refuses_bad_sweep(amplitudes, values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak(amplitudes, values)
