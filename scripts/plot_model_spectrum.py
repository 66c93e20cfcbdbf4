import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import chain, params, spectrum
from model.params import ParameterError

COUNT = 2 ** 16
LEAD = 4096
LEVEL_DB = -6.0
TONE_HZ = 3e3
BAND_HZ = 10e3
SEED = 1


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m scripts.plot_model_spectrum PARAMETERS.json OUT.png", file=sys.stderr)
        return 2
    try:
        parameters = params.load_file(arguments[0])
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # RECORD
    tone_bin = spectrum.coherent_bin(TONE_HZ, parameters.clock_hz, COUNT)
    levels = chain.sine_levels(tone_bin, COUNT, LEAD, LEVEL_DB)
    samples = chain.vset_samples(parameters, levels, np.random.default_rng(SEED))[LEAD:]
    sndr = spectrum.in_band_sndr(samples, parameters.clock_hz, tone_bin, BAND_HZ)

    # SPECTRUM
    # dB of a full-scale sine at VSET, so the tone sits at the input level
    window = np.hanning(COUNT + 1)[:COUNT]
    amplitude = 2 * np.abs(np.fft.rfft((samples - samples.mean()) * window)) / window.sum()
    frequency = np.arange(amplitude.size) * parameters.clock_hz / COUNT
    full_scale = parameters.rdac_ohm * sum(parameters.unit_currents_a) / 2
    shown = (frequency > 0) & (frequency <= BAND_HZ)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    axes.plot(frequency[shown] / 1e3, 20 * np.log10(np.maximum(amplitude[shown], 1e-12) / full_scale), lw=0.7)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("VSET (dB of full scale)")
    axes.set_title(f"Behavioural model, tt: {LEVEL_DB:g} dBFS at {tone_bin * parameters.clock_hz / COUNT / 1e3:.2f} kHz, "
                   f"SNDR {sndr:.1f} dB in {BAND_HZ / 1e3:g} kHz", fontsize=9)
    axes.set_xlim(0, BAND_HZ / 1e3)
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(arguments[1]), metadata={"Description": "drawn by scripts/plot_model_spectrum.py"})
    print(f"wrote {arguments[1]}: SNDR {sndr:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
