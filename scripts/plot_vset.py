"""Plot VSET, the DAC node and both integrator outputs from a step bench run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import waves


def main(data_path, image_path, title):
    time, (vset, dac, out1, out2) = waves.read_wrdata(data_path, 4)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    micro = 1e6 * time
    axes[0].plot(micro, vset, label="VSET")
    axes[0].plot(micro, dac + 0.3, label="DAC node + 0.3 V", linewidth=0.6)
    axes[0].set_ylabel("V")
    axes[0].set_ylim(min(0.2, vset.min() - 0.02), 0.8)
    axes[0].legend(loc="lower right")
    axes[0].set_title(title, fontsize="medium")
    axes[1].plot(micro, out1, label="OTA1 output")
    axes[1].plot(micro, out2, label="OTA2 output", linewidth=0.6)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
