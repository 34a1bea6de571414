import argparse
import csv
import glob
import os
import re
import sys

import matplotlib
import numpy as np

from measure import bench_gaincode, bench_linearity, events, scenario
from measure.wave import MeasureError, load

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURVE_SIGNALS = ["pd", "bias_en_h", "filt_h", "ready", "trig", "hold", "in", "if", "is", "fast", "slow",
                 "outq", "q_small", "q_large"]
SIZE = (6.4, 3.6)


def run_folder(root, config, bench, corner="tt"):
    path = os.path.join(root, f"{config}.sim.{bench}", "spec", bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no run of {bench} at {corner}; run 'make datasheet-curves'")
    return path


def dress(axis, xlabel, ylabel, title, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    if legend:
        axis.legend()


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# WAVEFORMS

def pulses(curves, path):
    t = curves["fast"][0]
    arrival = scenario.pulse_time(t, curves["q_small"][1])
    window = (t > arrival - 50e-9) & (t < arrival + 400e-9)
    x = (t[window] - arrival) * 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("fast", "FAST"), ("slow", "SLOW"), ("outq", "OUTQ")):
        v = curves[name][1]
        base = events.value_at(t, v, arrival - scenario.BASELINE_LEAD)
        axis.plot(x, (v[window] - base) * 1e3, label=label)
    dress(axis, "time after the charge (ns)", "change from baseline (mV)",
          "160 fC at gain code 0, tt, schematic with extracted preamplifier")
    save(figure, path)


def wake(curves, path):
    t = curves["pd"][0]
    stop = scenario.pulse_time(t, curves["q_small"][1]) + 0.4e-6
    window = t < stop
    x = t[window] * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True,
                                           gridspec_kw={"height_ratios": [1, 2]})
    for offset, (name, label) in enumerate((("pd", "PD"), ("bias_en_h", "BIAS_EN_H"), ("filt_h", "FILT_H"),
                                            ("ready", "READY"), ("trig", "TRIG"))):
        v = curves[name][1][window]
        high = max(float(np.max(curves[name][1])), 1e-3)
        logic.plot(x, v / high * 0.8 + 1.2 * (4 - offset), label=label)
        logic.text(x[0], 1.2 * (4 - offset) + 0.2, label, fontsize=7)
    logic.set_yticks([])
    logic.set_title("Wake-up at tt, a 160 fC pulse 0.1 us after READY", fontsize=9)
    for name, label in (("in", "IN"), ("if", "IF"), ("is", "IS"), ("fast", "FAST"), ("slow", "SLOW"),
                        ("outq", "OUTQ")):
        analog.plot(x, curves[name][1][window], label=label)
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.grid(alpha=0.3)
    analog.legend(fontsize=7, ncol=3)
    save(figure, path)


# CHARGE MEASUREMENT

def linearity(folder, path):
    files = sorted(glob.glob(os.path.join(folder, "linearity_*.txt")))
    if len(files) < 3:
        raise MeasureError(f"{folder}: {len(files)} linearity runs")
    charges, amplitudes = np.array(sorted(bench_linearity.point(file) for file in files)).T
    slope, offset = np.polyfit(charges, amplitudes, 1)
    residual = (amplitudes - (slope * charges + offset)) / (slope * bench_linearity.FULL_SCALE) * 100
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(charges * 1e12, amplitudes * 1e3, "o-")
    top.set_ylabel("held at OUTQ (mV)")
    top.set_title("Held amplitude against charge, gain code 0, tt", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(charges * 1e12, residual, "o-")
    bottom.set_xlabel("charge (pC)")
    bottom.set_ylabel("from the fit (% FS)")
    bottom.grid(alpha=0.3)
    save(figure, path)


def gain_codes(folder, path):
    codes = np.arange(bench_gaincode.CODES)
    amplitudes = np.array([bench_gaincode.held(os.path.join(folder, f"gaincode_{code}.txt")) for code in codes])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, amplitudes / amplitudes[0], "o", label="held, against code 0")
    axis.plot(codes, 1 + codes / 8, "-", label="1 + G/8")
    dress(axis, "gain code G", "relative gain", "Charge gain over the 16 codes, 0.8 pC, tt")
    save(figure, path)


# NOISE

def enc_against_detector(values_csv, path):
    if not os.path.exists(values_csv):
        raise MeasureError(f"{values_csv}: missing")
    points = []
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "enc_against_detector":
                continue
            match = re.search(r"cdet=([\d.]+)p", row["where"])
            if not match:
                raise MeasureError(f"{values_csv}: no capacitance in '{row['where']}'")
            points.append((float(match.group(1)), float(row["value"])))
    if len(points) < 2:
        raise MeasureError(f"{values_csv}: {len(points)} ENC points against the detector")
    capacitance, enc = np.array(sorted(points)).T
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(capacitance, enc, "o-")
    axis.axhline(2.0, color="grey", linestyle="--", linewidth=1)
    axis.set_ylim(bottom=0)
    dress(axis, "detector capacitance (pF)", "ENC (fC rms)", "Fast-path ENC from .noise, gain code 0, tt, 27 C",
          legend=False)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the runs of 'make datasheet-curves'")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        curves = load(os.path.join(run_folder(args.runs, "records", "curves"), "curves.txt"), CURVE_SIGNALS)
        pulses(curves, os.path.join(args.out, "pulses.png"))
        wake(curves, os.path.join(args.out, "wakeup.png"))
        linearity(run_folder(args.runs, "channel", "linearity"), os.path.join(args.out, "linearity.png"))
        gain_codes(run_folder(args.runs, "channel", "gaincode"), os.path.join(args.out, "gain_codes.png"))
        enc_against_detector(os.path.join(args.runs, "records.sim.enc", "spec", "values.csv"),
                             os.path.join(args.out, "enc_detector.png"))
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
