"""Datasheet plots"""

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CONVERSION = re.compile(r"^conversion ready at .*code\s+(\d+), ideal\s+(\d+), error ([-+]\d+)(.*)$")


class PlotError(Exception):
    pass


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = [float(word) for word in words[1:]]
    return values


def model_folder(run, corner):
    folders = sorted((run / "spec" / "model").glob(f"{corner}_sample_*"))
    if not folders:
        raise PlotError(f"no model run at {corner} in {run}")
    return folders[0]


def figure(size=(5.0, 3.2)):
    fig, axes = plt.subplots(figsize=size, dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


# Code error of the adc bench
def plot_code_error(run, out):
    fig, axes = figure()
    for corner, marker, size in zip(CORNERS, "os^", (9, 6, 4)):
        log = run / "spec" / "adc" / corner / "post.log"
        points = []
        for line in log.read_text().splitlines():
            match = CONVERSION.match(line)
            if match and "not counted" not in match.group(4):
                points.append((int(match.group(2)), int(match.group(3))))
        if len(points) < 8:
            raise PlotError(f"{log} holds {len(points)} counted conversions")
        ideal, error = zip(*points)
        axes.plot(ideal, error, marker=marker, markersize=size, linestyle="-", label=corner)
    axes.axhline(2, color="red", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="red", linestyle="--", linewidth=0.8)
    axes.set_ylim(-3, 3)
    axes.set_xlabel("ideal code")
    axes.set_ylabel("code error (LSB)")
    axes.set_title("DC inputs after calibration, extracted core")
    axes.legend()
    save(fig, out / "code_error.png")


# Residual offset of the 30 mismatch seeds
def plot_residuals(values, out):
    residuals = {}
    with open(values) as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "trim_residual":
                sample = int(row["where"].split()[-1])
                residuals[sample] = float(row["value"])
    if len(residuals) < 30:
        raise PlotError(f"{values} holds {len(residuals)} residuals, not 30")
    fig, axes = figure()
    samples = sorted(residuals)
    axes.bar(samples, [residuals[sample] for sample in samples], color="tab:blue")
    axes.axhline(0.8, color="red", linestyle="--", linewidth=0.8, label="limit 0.8 mV")
    axes.axhline(0.4, color="orange", linestyle=":", linewidth=0.8, label="stretch 0.4 mV")
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("residual offset (mV)")
    axes.set_title("Residual offset after trim, tt, 30 seeds")
    axes.legend(fontsize=8)
    save(fig, out / "residual_30.png")


# Spectrum of the model
def plot_spectrum(run, out):
    folder = model_folder(run, "tt")
    record = spectrum.read_codes(folder / "model_codes.txt")
    sndr = spectrum.sndr_db(record.codes, record.cycles)
    codes = np.asarray(record.codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(len(power)) / len(codes) * 1e3
    fig, axes = figure()
    axes.plot(frequency, power_db, linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB below the sine)")
    axes.set_title(f"Model, tt, {folder.name}: SNDR {sndr:.1f} dB")
    save(fig, out / "spectrum.png")


# Comparator delay and trim DAC transfer from the model's block runs
def plot_blocks(run, out):
    fig_delay, delay_axes = figure()
    fig_trim, trim_axes = figure()
    for corner in CORNERS:
        folder = model_folder(run, corner)
        params = read_params(folder / "model_params.txt")
        delay_axes.semilogx(params["delay_mv"], params["delay_ns"], "o-", label=f"{corner} ({folder.name})")
        trim_axes.plot(range(128), params["trip_mv"], label=f"{corner} ({folder.name})")
    delay_axes.set_xlabel("overdrive (mV)")
    delay_axes.set_ylabel("go to decision (ns)")
    delay_axes.set_title("Comparator delay, enable delay included")
    delay_axes.legend(fontsize=8)
    trim_axes.set_xlabel("trim code")
    trim_axes.set_ylabel("trip point (mV)")
    trim_axes.set_title("Trim DAC transfer, extracted core")
    trim_axes.legend(fontsize=8)
    save(fig_delay, out / "delay.png")
    save(fig_trim, out / "trimdac.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=ROOT / "build" / "signoff" / "pipsar", type=pathlib.Path,
                        help="output folder of signoff run signoff/pipsar.toml")
    parser.add_argument("--mismatch", default=ROOT / "build" / "signoff" / "mismatch-30-trim" / "spec" / "values.csv",
                        type=pathlib.Path, help="values.csv of make mismatch-30-trim")
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=pathlib.Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_code_error(args.run, args.out)
        plot_residuals(args.mismatch, args.out)
        plot_spectrum(args.run, args.out)
        plot_blocks(args.run, args.out)
    except (PlotError, OSError, KeyError, ValueError, spectrum.CodesError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
