import numpy as np

DC_BINS = 3                   # left out at DC, where the Hann window spreads the offset
TONE_BINS = 3                 # left out on each side of the tone


def in_band_sndr(samples, sample_hz, tone_bin, band_hz):
    """SNDR in dB over 0 to band_hz, from a Hann-windowed FFT of a record with a tone on tone_bin.

    The tone's power is its bin and the bins within TONE_BINS of it; every other bin in the band,
    above DC_BINS, counts as noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64 or not np.all(np.isfinite(samples)):
        raise ValueError("need 64 finite samples or more")
    band_bins = int(band_hz * count / sample_hz)
    if not DC_BINS + TONE_BINS < tone_bin < band_bins - TONE_BINS:
        raise ValueError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS + 1} to {band_bins})")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    tone = slice(tone_bin - TONE_BINS, tone_bin + TONE_BINS + 1)
    signal = power[tone].sum()
    band = power[DC_BINS + 1:band_bins + 1].sum()
    noise = band - signal
    if noise <= 0:
        raise ValueError("the band holds nothing but the tone")
    return float(10 * np.log10(signal / noise))


def coherent_bin(wanted_hz, sample_hz, count):
    """Nearest odd bin to a wanted frequency, so the tone has a whole number of periods."""
    tone_bin = int(round(wanted_hz * count / sample_hz))
    return tone_bin if tone_bin % 2 else tone_bin + 1
