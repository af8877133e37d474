#!/usr/bin/env python3
"""Datasheet plots of the real-number model from its sweep tables and, optionally, one cycle against the transistors.

    model_plots.py --out doc/figures SWEEP.csv [SWEEP.csv ...] [--wave MODEL_WAVE.csv --raw EFF.raw]
"""

import argparse
import csv
import pathlib
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

INPUTS = "tt test inputs"
COLUMNS = ("sweep", "code_a", "amp_v", "iload_ma", "fc_hz", "qf_pc", "qr_pc", "eff_pct", "status")


def read_sweep(path, skip_unsettled=False):
    path = pathlib.Path(path)
    if not path.is_file():
        sys.exit(f"model_plots.py: no table {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(c not in rows[0] for c in COLUMNS):
        sys.exit(f"model_plots.py: {path} is not a sweep table of model_run (columns {', '.join(COLUMNS)})")
    for row in rows:
        if row["status"] != "ok" and skip_unsettled:
            print(f"model_plots.py: {path}: left out: {row['sweep']} code {row['code_a']} {row['amp_v']} V "
                  f"{row['iload_ma']} mA ({row['status']})")
        elif row["status"] != "ok":
            sys.exit(f"model_plots.py: {path}: the point {row['sweep']} code {row['code_a']} {row['amp_v']} V "
                     f"{row['iload_ma']} mA did not settle ({row['status']})")
    sweeps = {}
    for row in rows:
        if row["status"] == "ok":
            sweeps.setdefault(row["sweep"], []).append(row)
    for name in ("code", "amp", "load"):
        if name not in sweeps:
            sys.exit(f"model_plots.py: {path} has no '{name}' rows")
    return float(rows[0]["fc_hz"]), sweeps


def column(rows, name):
    return np.array([float(r[name]) for r in rows])


def label(fc):
    return f"{fc / 1e6:g} MHz"


def plot_load(tables, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for fc, sweeps in tables:
        rows = sweeps["load"]
        ax.semilogx(column(rows, "iload_ma"), column(rows, "eff_pct"), "o-", label=label(fc))
    amp = float(tables[0][1]["load"][0]["amp_v"])
    ax.set_xlabel("load current (mA)")
    ax.set_ylabel("efficiency (%)")
    ax.set_title(f"Model: efficiency against load, {amp:g} V, {INPUTS}")
    ax.grid(True, which="both", alpha=0.4)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "model_eff_load.png", dpi=100)
    plt.close(fig)


def plot_amp(tables, out):
    fig, ax = plt.subplots(figsize=(6, 4))
    for fc, sweeps in tables:
        rows = sweeps["amp"]
        ax.plot(column(rows, "amp_v"), column(rows, "eff_pct"), "o-", label=label(fc))
    load = float(tables[0][1]["amp"][0]["iload_ma"])
    ax.set_xlabel("coil amplitude, open-circuit peak (V)")
    ax.set_ylabel("efficiency (%)")
    ax.set_title(f"Model: efficiency against amplitude, {load:g} mA, {INPUTS}")
    ax.grid(True, alpha=0.4)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "model_eff_amp.png", dpi=100)
    plt.close(fig)


def plot_code(tables, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for fc, sweeps in tables:
        rows = sweeps["code"]
        code = column(rows, "code_a")
        line, = top.plot(code, column(rows, "qf_pc"), "o-", label=f"forward, {label(fc)}")
        top.plot(code, 10 * column(rows, "qr_pc"), "s--", color=line.get_color(), label=f"reverse x10, {label(fc)}")
        bottom.plot(code, column(rows, "eff_pct"), "o-", color=line.get_color(), label=label(fc))
    row = tables[0][1]["code"][0]
    top.set_ylabel("charge per switch cycle (pC)")
    top.set_title(f"Model: codes held, {float(row['amp_v']):g} V, {float(row['iload_ma']):g} mA, {INPUTS}")
    top.grid(True, alpha=0.4)
    top.legend(fontsize=8)
    bottom.set_xlabel("turn-off code (both channels)")
    bottom.set_ylabel("efficiency (%)")
    bottom.grid(True, alpha=0.4)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_charge_code.png", dpi=100)
    plt.close(fig)


def plot_wave(wave_path, raw_path, out):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import measure

    wave = np.genfromtxt(wave_path, delimiter=",", names=True)
    if wave.size < 10:
        sys.exit(f"model_plots.py: {wave_path} holds no waveform")
    try:
        w = measure.Waves(raw_path)
        t, ac1, vout, isw = w.t, w["ac1"], w["vout"], w["isw_a"]
    except measure.MeasureError as error:
        sys.exit(f"model_plots.py: {error}")
    period = 1.0 / 14e6
    last = t > t[-1] - period
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    phase_t = 1e9 * (t[last] - (t[-1] - period))
    model_last = wave["t"] > wave["t"][-1] - period
    phase_m = 1e9 * (wave["t"][model_last] - (wave["t"][-1] - period))
    top.plot(phase_t, 1e3 * isw[last], label="transistors")
    top.plot(phase_m, 1e3 * wave["i_a"][model_last], label="model")
    top.set_ylabel("switch A current (mA)")
    top.grid(True, alpha=0.4)
    top.legend()
    bottom.plot(phase_t, ac1[last], label="AC1, transistors")
    bottom.plot(phase_m, wave["v_ac1"][model_last], label="AC1, model")
    bottom.plot(phase_t, vout[last], label="VOUT, transistors")
    bottom.set_xlabel("time in the last carrier cycle (ns)")
    bottom.set_ylabel("V")
    bottom.grid(True, alpha=0.4)
    bottom.legend(fontsize=8)
    top.set_title("3.8 V, 14 MHz, 20 mA, tt: last cycle of the eff runs")
    fig.tight_layout()
    fig.savefig(out / "model_vs_transistors.png", dpi=100)
    plt.close(fig)


def main(argv=None):
    global INPUTS
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--wave")
    parser.add_argument("--raw")
    parser.add_argument("--inputs", default="tt test inputs", help="what the model's parameters were, for the titles")
    parser.add_argument("--skip-unsettled", action="store_true", help="plot the settled points and name the others")
    args = parser.parse_args(argv)
    INPUTS = args.inputs
    if bool(args.wave) != bool(args.raw):
        sys.exit("model_plots.py: --wave and --raw go together")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tables = sorted((read_sweep(p, args.skip_unsettled) for p in args.tables), key=lambda item: item[0])
    plot_load(tables, out)
    plot_amp(tables, out)
    plot_code(tables, out)
    if args.wave:
        plot_wave(args.wave, args.raw, out)


if __name__ == "__main__":
    main()
