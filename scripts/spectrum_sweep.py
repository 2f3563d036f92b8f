#!/usr/bin/env python3
"""Table and plot of the spectrum testbench's runs over the tone's frequency."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from azocaldac import spectrum  # noqa: E402
from azocaldac.agreement import read_printed  # noqa: E402
from azocaldac.measure import MeasureError  # noqa: E402
from azocaldac.stimulus import CLOCK_NS  # noqa: E402

COLUMNS = ("dynamic_spur_dbc", "dynamic_spur_bin", "sfdr_db", "sfdr_floor_db", "dynamic_carrier_dbc",
           "tau_ns", "delay_ns", "cpu_s")
SIZE = (6.4, 3.6)
DPI = 100


class SweepError(Exception):
    """A run folder that the table cannot be made from."""


def figures(path):
    """The figures of one run's post log, each printed exactly once."""
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        return read_printed(path.read_text(), ("tone_bin", *COLUMNS))
    except MeasureError as error:
        raise SweepError(f"{path}: {error}") from None


def run_folder(folder, corner, tone_bin):
    """The run of one tone. signoff names a swept parameter's folder by its value as a float."""
    found = [Path(folder) / f"{corner}_tone_bin_{value}" for value in (tone_bin, float(tone_bin))]
    found = [path for path in found if path.is_dir()]
    if len(found) != 1:
        raise SweepError(f"{folder}: {len(found)} run folders for tone bin {tone_bin} at {corner}")
    return found[0]


def frequency_mhz(tone_bin):
    return tone_bin / spectrum.TONE_SAMPLES / (CLOCK_NS * 1e-3)


def table(folder, corner, tones):
    rows = []
    for tone_bin in tones:
        values = figures(run_folder(folder, corner, tone_bin) / "post.log")
        if values["tone_bin"] != tone_bin:
            raise SweepError(f"tone bin {tone_bin}: the run reports bin {values['tone_bin']:g}")
        rows.append({**values, "tone_bin": tone_bin, "frequency_mhz": frequency_mhz(tone_bin)})
    return rows


def lines(rows):
    yield ("| bin | MHz | dynamic spur (dBc) | its bin | SFDR as sampled (dB) | floor (dB) "
           "| carrier (dBc) | tau (ns) | delay (ns) | CPU (s) |")
    yield "|---" * 10 + "|"
    for row in rows:
        yield (f"| {row['tone_bin']} | {row['frequency_mhz']:.2f} | {row['dynamic_spur_dbc']:.1f} "
               f"| {row['dynamic_spur_bin']:.0f} | {row['sfdr_db']:.1f} | {row['sfdr_floor_db']:.2f} "
               f"| {row['dynamic_carrier_dbc']:.1f} | {row['tau_ns']:.3f} | {row['delay_ns']:.3f} "
               f"| {row['cpu_s']:.0f} |")


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = [row["frequency_mhz"] for row in rows]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, [-row["dynamic_spur_dbc"] for row in rows], "o-",
              label="dynamic error alone, largest spur")
    axis.plot(frequency, [row["sfdr_db"] for row in rows], "s-", label="SFDR as sampled")
    axis.plot(frequency, [row["sfdr_floor_db"] for row in rows], "k--",
              label="ideal 8-bit quantizer")
    axis.set_xlabel("output frequency (MHz)")
    axis.set_ylabel("below the tone (dB)")
    axis.set_xlim(0, 25)
    axis.set_ylim(45, 75)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the spectrum folder of a signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tones", default=",".join(str(tone) for tone in spectrum.TONES))
    parser.add_argument("--plot", help="PNG of the spurs against frequency")
    arguments = parser.parse_args(argv)
    tones = [int(word) for word in arguments.tones.split(",")]

    try:
        rows = table(arguments.folder, arguments.corner, tones)
    except SweepError as error:
        sys.exit(f"spectrum_sweep: {error}")
    for line in lines(rows):
        print(line)
    if arguments.plot:
        plot(rows, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
