"""Plots of the datasheet from the tt runs of a whole sign-off run and from the sequencing runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import post, waves
from scripts import datasheet, plot_vset

SIZE = (6.4, 3.4)
DPI = 80


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def ripple(folder, path, title):
    time, (vset, out2) = waves.read_wrdata(folder / "ripple.dat", 2)
    start, stop = post.RIPPLE_WINDOW
    inside = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(figsize=SIZE)
    mean = waves.mean(time, vset, start, stop)
    axes.plot(1e6 * time[inside], 1e3 * (out2[inside] - mean), linewidth=0.5, color="0.6", label="OTA2 output")
    axes.plot(1e6 * time[inside], 1e3 * (vset[inside] - mean), label="VSET")
    axes.set_ylim(-6, 6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel(f"mV about {mean:.4f} V")
    axes.set_title(title, fontsize="medium")
    axes.legend(loc="upper right")
    save(figure, path)


def psrr(folder, path, title):
    time, (vset,) = waves.read_wrdata(folder / "psrr.dat", 1)
    start, stop = post.PSRR_WINDOW
    points = 8192
    grid = start + (stop - start) * np.arange(points) / points
    window = np.hanning(points)
    part = np.interp(grid, time, vset)
    spectrum = np.abs(np.fft.rfft((part - part.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(points, (stop - start) / points)
    shown = frequency <= 3e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(1e-6 * frequency[shown], 1e6 * np.maximum(spectrum[shown], 1e-9))
    for tone in post.PSRR_TONES:
        amplitude = waves.tone_amplitude(time, vset, tone, start, stop, hann=True)
        axes.plot(1e-6 * tone, 1e6 * amplitude, "o", label=f"{tone / 1e6:g} MHz: {20 * np.log10(post.SUPPLY_RIPPLE / amplitude):.1f} dB")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("VSET amplitude (uV)")
    axes.set_title(title, fontsize="medium")
    axes.legend(loc="upper right")
    save(figure, path)


def levels(folder, path, title):
    time, (dac, _) = waves.read_wrdata(folder / "levels.dat", 2)
    figures = post.levels(folder)
    found = np.array([figures[f"dac_level{level}_v"] for level in range(9)])
    line = found[0] + (found[-1] - found[0]) * np.arange(9) / 8
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4))
    upper.plot(1e6 * time, dac, linewidth=0.5)
    upper.set_xlabel("time (us)")
    upper.set_ylabel("DAC node (V)")
    upper.set_title(title, fontsize="medium")
    lower.bar(range(9), 1e3 * (found - line))
    lower.set_xlabel("level")
    lower.set_ylabel("from endpoint line (mV)")
    lower.set_ylim(-2, 2)
    save(figure, path)


def sequence(folders, path, title):
    figure, axes = plt.subplots(len(folders), 1, figsize=(SIZE[0], SIZE[1] * 0.75 * len(folders)), sharex=True)
    for axis, (label, folder) in zip(axes, folders.items()):
        time, (vset, dac, _, _) = waves.read_wrdata(folder / "sequence.dat", 4)
        axis.plot(1e6 * time, vset, label="VSET")
        axis.plot(1e6 * time, dac, label="DAC node", linewidth=0.6)
        axis.axvline(1e6 * post.SEQUENCE_RESET, color="0.5", linestyle=":", label="RST_N released")
        axis.set_ylabel("V")
        axis.set_title(label, fontsize="medium")
        axis.legend(loc="lower right", fontsize="small")
    axes[0].figure.suptitle(title, fontsize="medium")
    axes[-1].set_xlabel("time (us)")
    save(figure, path)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="spec folder of a whole `signoff run signoff/ranked_vset.toml`")
    parser.add_argument("--sequence", type=Path, required=True, help="runs folder of `make sequence`")
    parser.add_argument("--label", required=True, help="which run, for the titles")
    options = parser.parse_args(arguments)
    where = f"tt, {options.label}"
    try:
        plot_vset.main(options.run / "step" / "tt" / "step.dat", "doc/vset_step.png", f"level 0 to 8 step, {where}")
        ripple(options.run / "ripple" / "tt", "doc/vset_ripple.png", f"VSET ripple, codes 4 and 5, {where}")
        psrr(options.run / "psrr" / "tt", "doc/psrr_tones.png", f"VSET with 50 mV at 1.5 MHz on VDDA, {where}")
        levels(options.run / "levels" / "tt", "doc/dac_levels.png", f"DAC-node levels 0 to 8, {where}")
        sequence({f"{order}, {corner}": options.sequence / "spec" / bench / corner
                  for corner in datasheet.SEQUENCE_CORNERS
                  for bench, order in (("sequence_analog_first", "VDDA first, VDDD from 6 us"), ("sequence_logic_first", "VDDD first, VDDA from 6 us"))},
                 "doc/sequence.png", "power-up, code 8, product logic (interval 48 cycles), extracted array")
    except (OSError, waves.MeasureError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
