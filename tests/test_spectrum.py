import math
from pathlib import Path

import numpy as np
import pytest

from model.spectrum import RECORD_LENGTH, SAMPLE_RATE, read_record, sndr_db, spectrum, write_record
from model.spectrum_bench import band_power, shaped_record

CASES = Path(__file__).parent / "cases"
TIME = np.arange(RECORD_LENGTH)


def sine(amplitude, tone_bin, phase=0.0):
    return amplitude * np.sin(2 * np.pi * tone_bin * TIME / RECORD_LENGTH + phase)


def noisy_sine(seed, snr_db, band_hz=24e3, amplitude=0.5, tone_bin=32, phase=0.0):
    """A sine plus white noise, and the SNR set by the draw's own in-band noise."""
    band_noise = amplitude ** 2 / 2 / 10 ** (snr_db / 10)
    sigma = math.sqrt(band_noise * SAMPLE_RATE / (2 * band_hz))
    noise = sigma * np.random.default_rng(seed).standard_normal(RECORD_LENGTH)
    own = band_power(noise, band_hz)
    return sine(amplitude, tone_bin, phase) + noise, 10 * math.log10(amplitude ** 2 / 2 / own)


# KNOWN ANSWERS
def test_tone_power():
    found = spectrum(sine(0.45, 32) + 1e-6 * np.random.default_rng(1).standard_normal(RECORD_LENGTH),
                     full_scale=0.9)
    assert found.tone_bin == 32
    assert found.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert found.dbfs[32] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert found.frequency[32] == pytest.approx(1000.0)


def test_known_snr_in_band():
    # The Hann estimate of one record scatters by about 0.16 dB, so the mean of eight draws
    # is held to 0.2 dB and each draw to the 0.5 dB limit of the specification.
    errors = []
    for seed in range(8):
        samples, known = noisy_sine(seed, 80.0)
        errors.append(sndr_db(samples) - known)
    assert abs(np.mean(errors)) < 0.2
    assert max(abs(error) for error in errors) < 0.5


def test_known_snr_wide_band():
    samples, known = noisy_sine(2, 60.0, band_hz=384e3)
    assert sndr_db(samples, band_hz=384e3) == pytest.approx(known, abs=0.2)


def test_shaped_noise_matches_own_error():
    output, own, _ = shaped_record()
    assert sndr_db(output) == pytest.approx(own, abs=0.5)


def test_out_of_band_tone_does_not_leak():
    samples, _ = noisy_sine(3, 80.0)
    clean = sndr_db(samples)
    disturbed = sndr_db(samples + sine(0.5, 9611.37, phase=0.4))
    assert disturbed == pytest.approx(clean, abs=0.2)


def test_tone_off_its_bin():
    samples, known = noisy_sine(4, 40.0, tone_bin=32.5, phase=0.7)
    found = spectrum(samples, lobe_bins=8)
    assert found.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert found.sndr_db == pytest.approx(known, abs=0.5)


# LARGEST BIN
@pytest.mark.parametrize("amplitudes, expected", [((0.5, 0.05), 32), ((0.05, 0.5), 200)])
def test_largest_tone_either_order(amplitudes, expected):
    samples = sine(amplitudes[0], 32) + sine(amplitudes[1], 200)
    samples += 1e-5 * np.random.default_rng(5).standard_normal(RECORD_LENGTH)
    found = spectrum(samples)
    assert found.tone_bin == expected
    assert found.signal_dbfs == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert found.sndr_db == pytest.approx(20.0, abs=0.01)


def test_dc_and_out_of_band_are_not_the_tone():
    samples, known = noisy_sine(6, 90.0, amplitude=0.1)
    found = spectrum(samples + 0.8 + sine(0.5, 3200))
    assert found.tone_bin == 32
    assert found.sndr_db == pytest.approx(known, abs=0.5)


def test_given_tone_bin():
    samples = sine(0.5, 32) + sine(0.05, 200)
    found = spectrum(samples, tone_bin=200)
    assert found.signal_dbfs == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert found.sndr_db == pytest.approx(-20.0, abs=0.01)


def test_tone_bin_outside_band():
    with pytest.raises(ValueError, match="not a bin of the band"):
        spectrum(sine(0.5, 32), tone_bin=800)


def test_silent_record():
    with pytest.raises(ValueError, match="no tone in the band"):
        spectrum(np.zeros(RECORD_LENGTH))


def test_non_finite_samples():
    samples = sine(0.5, 32)
    samples[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        spectrum(samples)


# RECORD FILES
def test_record_round_trip(tmp_path):
    samples = sine(0.5, 32)
    assert np.array_equal(read_record(write_record(tmp_path / "plain.txt", samples)), samples)
    path = write_record(tmp_path / "column.txt", samples, column="v")
    assert np.array_equal(read_record(path, column="v"), samples)


def test_record_columns_and_comments(tmp_path):
    path = tmp_path / "wrdata.txt"
    path.write_text("# two columns\ntime v(out)\n\n0 0.5\n3.255e-07 -0.25\n")
    assert read_record(path, column="v(out)", length=2).tolist() == [0.5, -0.25]


def test_missing_record(tmp_path):
    with pytest.raises(ValueError, match="no such record file"):
        read_record(tmp_path / "absent.txt")


def test_empty_record():
    with pytest.raises(ValueError, match="empty record"):
        read_record(CASES / "record_empty.txt")


def test_garbled_record():
    with pytest.raises(ValueError, match=r"line 3: '0\.42857e' is not a number"):
        read_record(CASES / "record_garbled.txt", length=None)


def test_non_finite_record():
    with pytest.raises(ValueError, match="line 3: 'nan' is not a finite number"):
        read_record(CASES / "record_nan.txt", length=None)


def test_short_row():
    with pytest.raises(ValueError, match="line 4: 1 fields where 2 are expected"):
        read_record(CASES / "record_short_row.txt", column="v(out)", length=None)


def test_unknown_column():
    with pytest.raises(ValueError, match="no column 'v' in the header"):
        read_record(CASES / "record_short_row.txt", column="v", length=None)


def test_wrong_length(tmp_path):
    path = write_record(tmp_path / "short.txt", sine(0.5, 32)[:1000])
    with pytest.raises(ValueError, match="1000 samples, the analysis needs 98304"):
        read_record(path)
