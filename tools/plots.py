# ----------------------------------------------------------------------------
# plots.py            Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

# Generates doc/plots/gain_nf_1g9.png, gain_nf_2g4.png, s11.png and
# cal_spread.png, through `make plots`. A run folder is build/signoff/NAME,
# whose benches keep their files in spec/BENCH/CORNER.

import argparse
import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_hot", "fast_hot"]
STYLES = {"tt": "-", "slow_hot": "--", "fast_hot": ":"}

# name     label                 low      high     centre
BANDS = {
    "1g9": ("DECT state",      1.88,    1.90,    1.89),
    "2g4": ("Bluetooth state", 2.40,    2.4835,  2.44),
}

GAIN_MIN_DB = 12.0
NF_MAX_DB = 4.0
S11_MAX_DB = -8.0
SEEDS = 200
DPI = 100


def fail(message):
    sys.exit(f"plots: {message}")


# ---- inputs -------------------------------------------------------------------


def need(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    return path


def read_csv(path, columns, rows=None):
    with open(need(path), newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            fail(f"{path} has no column {', '.join(missing)}")
        table = {name: [] for name in columns}
        for number, row in enumerate(reader, start=2):
            for name in columns:
                try:
                    value = float(row[name])
                except (TypeError, ValueError):
                    fail(f"{path} line {number}: '{row[name]}' in {name} is not a number")
                if not math.isfinite(value):
                    fail(f"{path} line {number}: {name} is {value}")
                table[name].append(value)
    count = len(table[columns[0]])
    if count < 2 or (rows is not None and count != rows):
        fail(f"{path} holds {count} rows, not {rows if rows else 'two or more'}")
    return table


def printed(path, names):
    with open(need(path)) as handle:
        text = handle.read()
    figures = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            fail(f"{path} prints no {name}")
        figures[name] = float(match.group(1))
    return figures


def curves(run, corner, band):
    folder = os.path.join(run, "spec", "lna", corner)
    table = read_csv(os.path.join(folder, f"curves_{band}.csv"),
                     ["frequency_ghz", "gain_db", "nf_db", "s11_db"])
    code = printed(os.path.join(folder, "command.log"), ["cal_code"])["cal_code"]
    return table, int(code)


def samples(run):
    folders = sorted(glob.glob(os.path.join(run, "spec", "cal", "tt_sample_*")))
    if len(folders) < 2:
        fail(f"{run}/spec/cal holds {len(folders)} mismatch samples, not two or more")
    names = ["calgain_1g9_db", "calgain_2g4_db", "code16_gain_1g9_db", "code16_gain_2g4_db"]
    figures = [printed(os.path.join(folder, "command.log"), names) for folder in folders]
    return {name: [sample[name] for sample in figures] for name in names}


# ---- plots ---------------------------------------------------------------------


def shade_bands(axes, keys=BANDS):
    for key in keys:
        label, low, high, centre = BANDS[key]
        axes.axvspan(low, high, color="0.85", lw=0)


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: {path}, {os.path.getsize(path) // 1024} kB")


def gain_nf(run, out, band):
    label = BANDS[band][0]
    figure, (gain_axes, nf_axes) = plt.subplots(1, 2, figsize=(8, 3.2), layout="constrained")
    for corner in CORNERS:
        table, code = curves(run, corner, band)
        name = f"{corner}, code {code}"
        gain_axes.plot(table["frequency_ghz"], table["gain_db"], STYLES[corner], color="C0", label=name)
        nf_axes.plot(table["frequency_ghz"], table["nf_db"], STYLES[corner], color="C3", label=name)
    gain_axes.axhline(GAIN_MIN_DB, color="k", lw=0.8)
    nf_axes.axhline(NF_MAX_DB, color="k", lw=0.8)
    for axes, title in ((gain_axes, "gain (dB)"), (nf_axes, "NF (dB)")):
        shade_bands(axes, [band])
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(f"{title}, {label}", fontsize=10)
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=8)
    nf_axes.set_ylim(0, 8)
    save(figure, out, f"gain_nf_{band}.png")


def s11(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.4), layout="constrained")
    for colour, (band, (label, low, high, centre)) in zip(("C0", "C1"), BANDS.items()):
        for corner in CORNERS:
            table, code = curves(run, corner, band)
            axes.plot(table["frequency_ghz"], table["s11_db"], STYLES[corner], color=colour,
                      label=f"{label}, {corner}")
    axes.axhline(S11_MAX_DB, color="k", lw=0.8)
    shade_bands(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out, "s11.png")


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread(cal_run, model_run, out):
    transistors = samples(cal_run)
    model = read_csv(os.path.join(model_run, "spec", "model", "tt", "model_seeds.csv"),
                     ["seed", "code", "calgain_1g9_db", "calgain_2g4_db",
                      "code16_gain_1g9_db", "code16_gain_2g4_db"], SEEDS)
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), layout="constrained")
    for axes, band in zip(panels, BANDS):
        name = f"calgain_{band}_db"
        seeds, spice = model[name], transistors[name]
        low = min(min(seeds), min(spice))
        high = max(max(seeds), max(spice))
        step = (high - low) / 20 or 0.01
        bins = [low + step * index for index in range(21)]
        axes.hist(seeds, bins=bins, weights=[1 / len(seeds)] * len(seeds), color="C0", alpha=0.6,
                  label=f"model, {len(seeds)} seeds, σ {sigma(seeds):.3f} dB")
        axes.hist(spice, bins=bins, weights=[1 / len(spice)] * len(spice), histtype="step",
                  color="C3", lw=1.5,
                  label=f"transistors, {len(spice)} samples, σ {sigma(spice):.3f} dB")
        axes.set_xlabel(f"calibrated gain at {BANDS[band][3]} GHz (dB)")
        axes.set_ylabel("fraction of samples")
        axes.grid(True, lw=0.3)
        axes.legend(fontsize=7)
    save(figure, out, "cal_spread.png")


# ---- main ------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", help="run folder, build/signoff/NAME")
    parser.add_argument("out", help="folder of the plots")
    parser.add_argument("--lna", help="run folder of the lna curves, default RUN")
    parser.add_argument("--cal", help="run folder of the cal mismatch samples, default RUN")
    parser.add_argument("--model", help="run folder of the model bench, default RUN")
    options = parser.parse_args()
    if not os.path.isdir(options.out):
        fail(f"{options.out} is not a folder")

    lna_run = options.lna or options.run
    for band in BANDS:
        gain_nf(lna_run, options.out, band)
    s11(lna_run, options.out)
    spread(options.cal or options.run, options.model or options.run, options.out)


if __name__ == "__main__":
    main()
