"""SNDR and spectrum of a modulator output record."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SAMPLE_RATE = 3.072e6        # Hz
BAND = 24e3                  # Hz, OSR 64
RECORD_LENGTH = 3 * 2**15    # 31.25 Hz bins, so 1 kHz falls on bin 32
LOBE_BINS = 2                # Hann main lobe, each side of the tone


# RECORD FILES
def read_record(path, column=None, length=RECORD_LENGTH):
    """Samples of a record file, as a 1-D array.

    A record is plain text with one sample per line. Blank lines and lines that start
    with '#' are skipped. When column is given, the first remaining line is a header of
    names separated by white space, and the sample is read from the named column of every
    following line (an ngspice wrdata file written with wr_vecnames, for example).

    length is the number of samples that the analysis needs, or None for any number.
    A missing file, an empty record, a line that does not hold a finite number and a
    record of the wrong length raise ValueError.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such record file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: record file cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]

    position, width = 0, 1
    if column is not None:
        if not lines:
            raise ValueError(f"{path}: empty record, not even a header")
        number, names = lines.pop(0)
        if column not in names:
            raise ValueError(f"{path}: line {number}: no column {column!r} in the header")
        position, width = names.index(column), len(names)
    if not lines:
        raise ValueError(f"{path}: empty record")

    samples = np.empty(len(lines))
    for index, (number, words) in enumerate(lines):
        if len(words) != width:
            raise ValueError(f"{path}: line {number}: {len(words)} fields where {width} are expected")
        word = words[position]
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: {word!r} is not a finite number")
        samples[index] = value

    if length is not None and len(samples) != length:
        raise ValueError(f"{path}: {len(samples)} samples, the analysis needs {length}")
    return samples


def write_record(path, samples, column=None):
    """Write samples in the format that read_record reads, with a header when column is given."""
    lines = [column] if column is not None else []
    lines += [f"{value:.17g}" for value in np.asarray(samples, dtype=float)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# SPECTRUM
@dataclass
class Spectrum:
    sndr_db: float
    signal_dbfs: float
    tone_bin: int
    frequency: np.ndarray    # Hz, one value a bin
    dbfs: np.ndarray         # a full-scale sine on its bin reads 0 dBFS


def hann(length):
    """Periodic Hann window, which spreads a tone on a bin over that bin and its two neighbours."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def spectrum(samples, fs=SAMPLE_RATE, band_hz=BAND, tone_bin=None, full_scale=1.0,
             lobe_bins=LOBE_BINS):
    """SNDR over the band, tone power and the one-sided spectrum of a record in full-scale units.

    The tone is the largest in-band bin unless tone_bin is given. Its power is summed over
    lobe_bins on each side, DC and its own lobe are left out, and noise and distortion are
    the remaining bins up to band_hz.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError(f"the record must be one-dimensional, not of shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds non-finite samples")
    if not 0 < band_hz <= fs / 2:
        raise ValueError(f"band of {band_hz:g} Hz is not between 0 and fs/2 = {fs / 2:g} Hz")
    if lobe_bins < 1 or lobe_bins != int(lobe_bins):
        raise ValueError(f"lobe_bins must be a whole number of at least 1, not {lobe_bins}")

    length = len(samples)
    band_bins = int(math.floor(band_hz * length / fs + 1e-9))
    first = lobe_bins + 1
    if band_bins < 3 * lobe_bins + 2:
        raise ValueError(f"{length} samples give only {band_bins} bins in the band, "
                         "too few for a tone and its noise")

    # Windowed power
    # Every bin is scaled by the window's power gain, so a tone summed over its lobe and
    # the noise in a bin both come out in full-scale units squared.
    window = hann(length)
    transform = np.fft.rfft(samples * window)
    power = 2 * np.abs(transform) ** 2 / (length * np.sum(window ** 2))
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2

    # Tone
    # The search starts a whole lobe above DC's own lobe, so the two never share a bin.
    lowest = 2 * lobe_bins + 1
    if tone_bin is None:
        tone_bin = lowest + int(np.argmax(power[lowest:band_bins + 1]))
    elif tone_bin != int(tone_bin) or not lowest <= tone_bin <= band_bins:
        raise ValueError(f"tone bin {tone_bin} is not a bin of the band clear of DC "
                         f"({lowest} to {band_bins})")
    tone_bin = int(tone_bin)
    lobe = slice(tone_bin - lobe_bins, tone_bin + lobe_bins + 1)
    signal = power[lobe].sum()

    # Noise and distortion
    counted = np.zeros(len(power), dtype=bool)
    counted[first:band_bins + 1] = True
    counted[lobe] = False
    noise = power[counted].sum()
    if signal <= 0:
        raise ValueError("no tone in the band")
    if noise <= 0:
        raise ValueError("no noise in the band, so the SNDR is not finite")

    # Plot scale
    # The coherent gain sets this scale, so a tone's peak reads its amplitude and the noise
    # floor reads 1.76 dB (the Hann window's noise bandwidth of 1.5 bins) above its power per bin.
    amplitude = 2 * np.abs(transform) / (np.sum(window) * full_scale)
    amplitude[0] /= 2
    with np.errstate(divide="ignore"):
        dbfs = 20 * np.log10(amplitude)

    return Spectrum(
        sndr_db=float(10 * np.log10(signal / noise)),
        signal_dbfs=float(10 * np.log10(signal / (full_scale ** 2 / 2))),
        tone_bin=tone_bin,
        frequency=np.arange(len(power)) * fs / length,
        dbfs=dbfs,
    )


def sndr_db(samples, fs=SAMPLE_RATE, band_hz=BAND, tone_bin=None):
    """SNDR in dB of a record over the band, Hann window, tone summed over its main lobe."""
    return spectrum(samples, fs=fs, band_hz=band_hz, tone_bin=tone_bin).sndr_db
