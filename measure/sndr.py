"""Signal to noise and distortion ratio of a code stream, from its spectrum."""

import numpy as np

from .wave import MeasureError

SIGNAL_BINS = 3
DC_BINS = 3


def powers(codes, rate, tone, band):
    """Tone power and in-band noise and distortion power of one record, with a Hann window over the whole record.

    The tone's power is taken from its bin and SIGNAL_BINS bins either side; every other bin up to the
    band edge, less the lowest DC_BINS, counts as noise and distortion.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise MeasureError("need a one-dimensional record of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the record holds a value that is not finite")
    if not 0 < tone < band <= rate / 2:
        raise MeasureError("need 0 < tone < band <= rate/2")
    window = np.hanning(len(codes))
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    resolution = rate / len(codes)
    centre = int(round(tone / resolution))
    edge = int(np.floor(band / resolution))
    if centre - SIGNAL_BINS <= DC_BINS or centre + SIGNAL_BINS >= edge:
        raise MeasureError("the record is too short to part the tone from DC and the band edge")
    signal = power[centre - SIGNAL_BINS:centre + SIGNAL_BINS + 1].sum()
    noise = power[DC_BINS:edge + 1].sum() - signal
    if noise <= 0:
        raise MeasureError("no noise in the band: the record is not a converter's")
    return signal, noise


def sndr_db(codes, rate, tone, band):
    """SNDR in dB of the tone within 0 to band, from one record."""
    signal, noise = powers(codes, rate, tone, band)
    return 10 * np.log10(signal / noise)


def pooled_sndr_db(records, rate, tone, band):
    """SNDR in dB of several records of equal length: their tone and noise powers are summed before the ratio."""
    if len(records) == 0:
        raise MeasureError("no record to pool")
    if len({len(record) for record in records}) != 1:
        raise MeasureError("pooled records must be of one length")
    found = [powers(record, rate, tone, band) for record in records]
    return 10 * np.log10(sum(signal for signal, _ in found) / sum(noise for _, noise in found))


def spectrum_dbfs(codes, full_scale):
    """Power of every bin from DC to half the rate in dB against a full-scale sine of amplitude full_scale.

    The window and mean removal are those of powers(), so a coherent sine of amplitude full_scale reads
    0 dB in its bin.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise MeasureError("need a one-dimensional record of at least 64 codes")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the record holds a value that is not finite")
    if not full_scale > 0:
        raise MeasureError("the full scale must be positive")
    window = np.hanning(len(codes))
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    reference = (full_scale * window.sum() / 2) ** 2
    # an empty bin would give minus infinity, so every bin is floored 300 dB below full scale
    return 10 * np.log10(np.maximum(power / reference, 1e-30))


def write_spectrum(path, codes, rate, full_scale):
    """frequency_hz,power_dbfs, one line per bin from DC to rate/2."""
    levels = spectrum_dbfs(codes, full_scale)
    if not rate > 0:
        raise MeasureError("the rate must be positive")
    resolution = rate / len(codes)
    lines = ["frequency_hz,power_dbfs"] + [f"{bin * resolution:.10g},{level:.4f}" for bin, level in enumerate(levels)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(levels)
