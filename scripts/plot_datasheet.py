#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of the dac and model testbenches."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dac_post  # noqa: E402
from azocaldac import stimulus  # noqa: E402
from azocaldac.measure import inl_dnl, resample  # noqa: E402
from azocaldac.waves import read_table  # noqa: E402

NS = 1e-9
SIZE = (6.4, 3.6)
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSFER CURVE

def plot_transfer(levels, path, label):
    data = np.loadtxt(levels, skiprows=1)
    codes, transistors, model, untrimmed = data.T
    figure, (curve, inl_axis, dnl_axis) = plt.subplots(1, 3, figsize=(SIZE[0] * 1.6, SIZE[1]))

    curve.plot(codes, transistors * 1e3, lw=1)
    curve.set_xlabel("code")
    curve.set_ylabel("V(outn) - V(outp) (mV)")
    curve.set_title("transfer curve after calibration")
    curve.grid(alpha=0.3)

    for name, values, style in (("before calibration (model)", untrimmed, ("C1", "-")),
                                ("after calibration (transistors)", transistors, ("C0", "-")),
                                ("after calibration (model)", model, ("k", ":"))):
        inl, dnl = inl_dnl(values)
        inl_axis.plot(codes, inl, color=style[0], ls=style[1], lw=1, label=name)
        dnl_axis.plot(codes[1:], dnl, color=style[0], ls=style[1], lw=1, label=name)
    for axis, name in ((inl_axis, "INL (LSB)"), (dnl_axis, "DNL (LSB)")):
        axis.set_xlabel("code")
        axis.set_ylabel(name)
        axis.axhline(0.5, color="grey", lw=0.6, ls="--")
        axis.axhline(-0.5, color="grey", lw=0.6, ls="--")
        axis.grid(alpha=0.3)
    inl_axis.set_title(label)
    inl_axis.legend(fontsize=7)
    save(figure, path)


# CALIBRATION SEQUENCE

def plot_calibration(table, path, label):
    time = table["time"]
    vdig = float(np.median(table["vdig"][time > stimulus.RAMP_NS * NS]))
    code = sum((table[f"c{bit}"] > vdig / 2).astype(int) << bit for bit in range(7)) - 64
    chosen = (time > stimulus.RESET_NS * NS) & (time < (stimulus.DATA_NS + 100) * NS)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.step(time[chosen] / 1e-6, code[chosen], where="post", lw=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("CALDAC code")
    axis.set_title(f"calibration sequence, {label}")
    axis.grid(alpha=0.3)
    save(figure, path)


# SPECTRUM

def plot_spectrum(table, path, label):
    out = table["outn"] - table["outp"]
    tone = [start for name, _, _, start, _ in stimulus.schedule() if name == "tone"]
    begin = stimulus.output_time(tone[stimulus.TONE_LEAD]) * NS + stimulus.CLOCK_NS * NS / 32
    record = resample(table["time"], out, begin, stimulus.CLOCK_NS * NS, stimulus.TONE_SAMPLES, 16)
    spectrum = np.abs(np.fft.rfft(record - record.mean()))[1:65]
    decibels = 20 * np.log10(spectrum / spectrum[stimulus.TONE_BIN - 1])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.stem(np.arange(1, 65), decibels, bottom=-100, markerfmt=" ", basefmt=" ")
    axis.set_ylim(-100, 5)
    axis.set_xlabel("bin (50 MS/s / 128)")
    axis.set_ylabel("dBc")
    axis.set_title(f"full-scale tone in bin 13, {label}")
    axis.grid(alpha=0.3)
    save(figure, path)


# STEP

def plot_step(table, path, label):
    rows = [row for row in stimulus.schedule() if row[0] == "step"]
    edges = [stimulus.output_time(row[3]) for row in rows[1:]]
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    out = table["outn"] - table["outp"]
    for axis, edge, name in zip(axes, edges, ("0 to 255", "255 to 0")):
        chosen = (table["time"] > (edge - 5) * NS) & (table["time"] < (edge + 40) * NS)
        axis.plot((table["time"][chosen] / NS) - edge, out[chosen] * 1e3, lw=1)
        axis.set_xlabel("time from the falling clk edge (ns)")
        axis.set_ylabel("V(outn) - V(outp) (mV)")
        axis.set_title(f"step {name}, {label}")
        axis.grid(alpha=0.3)
    save(figure, path)


# MODEL DISTRIBUTION

def plot_model(samples, path, label):
    data = np.loadtxt(samples, skiprows=1)
    before, after = data[:, 0], data[:, 1]
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(0, max(before.max(), after.max()) * 1.05, 50)
    axis.hist(before, bins=bins, alpha=0.6, label="before calibration")
    axis.hist(after, bins=bins, alpha=0.6, label="after calibration")
    axis.axvline(0.5, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("largest |INL| (LSB)")
    axis.set_ylabel(f"samples of {before.size}")
    axis.set_title(f"model INL over mismatch samples, {label}")
    axis.legend(fontsize=8)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dac", type=Path, required=True, help="run folder of the dac testbench")
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model testbench")
    parser.add_argument("--label", default="tt, seed 1")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()

    table = read_table(args.dac / "dac_wave.txt", dac_post.COLUMNS)
    plot_transfer(args.dac / "dac_levels.txt", args.out / "transfer.png", args.label)
    plot_calibration(table, args.out / "calibration.png", args.label)
    plot_spectrum(table, args.out / "spectrum.png", args.label)
    plot_step(table, args.out / "step.png", args.label)
    plot_model(args.model / "model_samples.txt", args.out / "model_inl.png", args.label)


if __name__ == "__main__":
    main()
