import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from model.spectrum import BAND, RECORD_LENGTH, SAMPLE_RATE, read_record, spectrum, write_record

TONE_BIN = 32          # 1 kHz
AMPLITUDE = 0.5        # FS
TARGET_SNR = 80.0      # dB, in band
SEED = 1
SHAPED_DBFS = -3.0
WARM_UP = 1024         # cycles of the loop before the record starts


def band_power(noise, band_hz=BAND):
    """In-band power of a noise record from a plain DFT, which needs no window for noise alone."""
    band_bins = round(band_hz * len(noise) / SAMPLE_RATE)
    bins = np.fft.rfft(noise)[1:band_bins + 1]
    return 2 * np.sum(np.abs(bins) ** 2) / len(noise) ** 2


def white_record(seed=SEED):
    """A sine on TONE_BIN plus white noise, and the SNR of that very record."""
    time = np.arange(RECORD_LENGTH)
    sine = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * time / RECORD_LENGTH)
    oversampling = SAMPLE_RATE / (2 * BAND)
    band_noise = AMPLITUDE ** 2 / 2 / 10 ** (TARGET_SNR / 10)
    noise = math.sqrt(band_noise * oversampling) * np.random.default_rng(seed).standard_normal(RECORD_LENGTH)

    # The known SNR takes the draw's own in-band noise, which scatters by about 0.15 dB
    # about the nominal share 1/OSR of the total.
    known = 10 * math.log10(AMPLITUDE ** 2 / 2 / band_power(noise))
    return sine + noise, known


def ideal_loop(samples):
    """Output of the ideal feed-forward loop of NTF (1 - z^-1)^2 with the 3-bit flash, in FS."""
    thresholds = np.array([(2 * j - 8) / 7 for j in range(1, 8)])
    integral1 = integral2 = 0.0
    output = np.empty(len(samples))
    for n, u in enumerate(samples):
        integral2 += integral1
        code = int(np.count_nonzero(u + integral1 + integral2 > thresholds))
        output[n] = (2 * code - 7) / 7
        integral1 += u - output[n]
    return output


def shaped_record():
    """The ideal loop on a -3 dBFS sine on TONE_BIN, with the SNR of its own error and of the linear model.

    The loop's STF is 1 with no delay, so V - U is exactly the shaped error of the record.
    """
    amplitude = 10 ** (SHAPED_DBFS / 20)
    time = np.arange(-WARM_UP, RECORD_LENGTH)
    sine = amplitude * np.sin(2 * np.pi * TONE_BIN * time / RECORD_LENGTH)
    output = ideal_loop(sine)[WARM_UP:]
    own = 10 * math.log10(amplitude ** 2 / 2 / band_power(output - sine[WARM_UP:]))

    oversampling = SAMPLE_RATE / (2 * BAND)
    quantizer = (2 / 7) ** 2 / 12
    band_noise = quantizer * math.pi ** 4 / (5 * oversampling ** 5)
    return output, own, 10 * math.log10(amplitude ** 2 / 2 / band_noise)


def run(folder):
    samples, known = white_record()
    found = spectrum(read_record(write_record(folder / "sine.txt", samples)))
    if found.tone_bin != TONE_BIN:
        raise ValueError(f"tone found on bin {found.tone_bin}, not on bin {TONE_BIN}")

    shaped, own, linear = shaped_record()
    loop = spectrum(read_record(write_record(folder / "shaped.txt", shaped)))

    print(f"sine on bin {TONE_BIN}, {20 * math.log10(AMPLITUDE):.2f} dBFS, seeded white noise "
          f"at {TARGET_SNR:.1f} dB nominal SNR in band")
    print(f"snr_error_db = {abs(found.sndr_db - known):.4f}")
    print(f"known_snr_db = {known:.4f}")
    print(f"found_snr_db = {found.sndr_db:.4f}")
    print(f"signal_dbfs = {found.signal_dbfs:.4f}")
    print(f"ideal second-order loop at {SHAPED_DBFS:.0f} dBFS, not judged: SNDR {loop.sndr_db:.2f} dB found, "
          f"{own:.2f} dB from its own error V - U, {linear:.2f} dB from the linear model")


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            run(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                run(Path(folder))
    except (OSError, ValueError) as error:
        sys.exit(f"spectrum_bench: {error}")


if __name__ == "__main__":
    main()
