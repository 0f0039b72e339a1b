#!/usr/bin/env python3
# ds_plot.py: made the datasheet's plots docs/img/pushing.png, f_code.png, pn_offset.png and
# startup.png (docs/datasheet.md), from the CSVs of scripts/ds_runs.tcl under build/datasheet/.
# Each PNG names this script and the run that gave its data (run_RUN.txt of ds_runs.tcl: date,
# commit, cells) in its metadata (Software, Source); build/datasheet/captions.md gets the caption line
# of each for the datasheet.
#
#   python scripts/ds_plot.py [--only "pushing f_code pn_offset startup"] [--data build/datasheet]
#       [--img docs/img]
#
# startup: v(DA) - v(DB) and each cycle's amplitude over the first 16 ns, then the amplitude against
# its settled value (the last 20 cycles) as a 20-cycle mean over the whole run.
# f_code reads f_code.csv (the model's tables, build/model/CORNER/table.csv, as ds_runs.tcl copied
# them). Without it: "no model table"; with every plot asked for, the others are still made and the
# exit status is 0; asked for alone (--only f_code, make datasheet-fcode) the exit status is 1. Any
# other plot without its data: exit status 1. Plots are 640 x 400 pixels.
# `make datasheet-plots` runs it with matplotlib from a venv under build/.

import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = ["pushing", "f_code", "pn_offset", "startup"]
CORNER_COLOUR = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def rows(path):
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


RUN_OF = {"pushing": "push", "f_code": "fcode", "pn_offset": "pn", "startup": "startup"}


def run_line(data, plot):
    """The run that made a plot's data: date, commit, cells (the head of run_RUN.txt)."""
    path = os.path.join(data, f"run_{RUN_OF[plot]}.txt")
    if not os.path.exists(path):
        return f"no record (run_{RUN_OF[plot]}.txt)"
    with open(path) as f:
        lines = [l.strip() for l in f]
    head = lines[0].lstrip("# ")
    cells = next((l[len("# cells: "):] for l in lines if l.startswith("# cells: ")), "")
    return f"{head}; {cells}"


def figs(data, run):
    out = {}
    path = os.path.join(data, f"run_{run}.txt")
    if os.path.exists(path):
        with open(path) as f:
            for l in f:
                if " = " in l and not l.startswith("#"):
                    k, v = l.split(" = ", 1)
                    out[k.strip()] = v.strip()
    return out


def new_fig():
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    return fig, ax


def save(fig, img, name, source):
    fig.tight_layout()
    path = os.path.join(img, name + ".png")
    fig.savefig(path, dpi=100, metadata={"Software": "bhandclip scripts/ds_plot.py", "Source": source})
    plt.close(fig)
    return path


def plot_pushing(data, img, src):
    r = rows(os.path.join(data, "push.csv"))
    f = figs(data, "push")
    fig, ax = new_fig()
    for rng, colour in (("lo", "tab:blue"), ("hi", "tab:red")):
        pts = sorted((float(x["vdd_v"]), float(x["f_ghz"])) for x in r if x["range"] == rng)
        if not pts:
            continue
        code = next(x["code"] for x in r if x["range"] == rng)
        ref = min(pts, key=lambda p: abs(p[0] - 1.20))[1]
        slope = f.get(f"push_{rng}_mhz_per_v", "?")
        ax.plot([p[0] for p in pts], [(p[1] - ref) * 1e3 for p in pts], "o-", color=colour,
                label=f"{rng} {code}: {ref:.4f} GHz at 1.20 V, {slope} MHz/V")
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("frequency change from 1.20 V (MHz)")
    ax.set_title("Supply pushing, typ (transistors, transient)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return save(fig, img, "pushing", src)


def plot_f_code(data, img, src):
    path = os.path.join(data, "f_code.csv")
    if not os.path.exists(path):
        return None
    r = rows(path)
    fig, ax = new_fig()
    for corner in ("typ", "slow_cold", "fast_hot"):
        for band, style in (("0", "-"), ("1", "--")):
            pts = sorted((int(x["code"], 0), float(x["f_model_ghz"])) for x in r
                         if x["corner"] == corner and x["band"] == band and x["f_model_ghz"] not in ("", "nan"))
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], style, lw=1, color=CORNER_COLOUR[corner],
                        label=f"{corner}, {'high' if band == '1' else 'low'} range (model)")
            tr = [(int(x["code"], 0), float(x["f_tran_ghz"])) for x in r
                  if x["corner"] == corner and x["band"] == band and x["f_tran_ghz"] not in ("", "nan")]
            if tr:
                ax.plot([p[0] for p in tr], [p[1] for p in tr], "o", ms=3, color=CORNER_COLOUR[corner])
    for y, txt in ((3.50, "3.50"), (3.85, "3.85"), (3.80, "3.80"), (4.20, "4.20")):
        ax.axhline(y, color="0.6", lw=0.6, ls=":")
    ax.set_xlabel("CODE = {C3..C0, F3..F0}")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xlim(0, 255)
    ax.set_xticks([0, 0x22, 0x44, 0x66, 0x88, 0xAA, 0xCC, 0xEE, 0xFF])
    ax.set_xticklabels(["00", "22", "44", "66", "88", "AA", "CC", "EE", "FF"])
    ax.set_title("Frequency against code (lines: model; dots: transistors)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    return save(fig, img, "f_code", src)


def plot_pn_offset(data, img, src):
    r = rows(os.path.join(data, "pn_offset.csv"))
    fom = {(x["range"], x["code"].lower()): x for x in rows(os.path.join(data, "fom.csv"))} \
        if os.path.exists(os.path.join(data, "fom.csv")) else {}
    fig, ax = new_fig()
    colours = {"lo_0x00": "tab:cyan", "lo_0xff": "tab:blue", "hi_0x00": "tab:orange", "hi_0xff": "tab:red"}
    for key in sorted({(x["range"], x["code"].lower()) for x in r}):
        pts = sorted((float(x["offset_hz"]), float(x["l_4ghz_dbc_hz"])) for x in r
                     if (x["range"], x["code"].lower()) == key)
        lab = f"{key[0]} {key[1][2:].upper()}"
        if key in fom:
            lab += f" ({float(fom[key]['f0_ghz']):.3f} GHz)"
        ax.semilogx([p[0] for p in pts], [p[1] for p in pts], "-", color=colours.get("_".join(key), "k"), label=lab)
    ax.plot([1e6], [-116], "kv", ms=6, label="limit -116 at 1 MHz")
    ax.plot([1e6], [-121], "k^", ms=5, mfc="none", label="stretch -121 at 1 MHz")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz), normalised to 4 GHz")
    ax.set_title("Phase noise, typ (estimate: ISF and .noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return save(fig, img, "pn_offset", src)


def plot_startup(data, img, src):
    w = rows(os.path.join(data, "startup_wave.csv"))
    e = rows(os.path.join(data, "startup_env.csv"))
    f = figs(data, "startup")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100)
    t = [float(x["t_ns"]) for x in w]
    a1.plot(t, [float(x["vd_v"]) for x in w], lw=0.4, color="tab:blue", label="v(DA) - v(DB)")
    te = [(float(x["t_ns"]), float(x["amp_v"])) for x in e]
    a1.plot([p[0] for p in te if p[0] <= t[-1]], [p[1] for p in te if p[0] <= t[-1]], color="tab:red", lw=1,
            label="amplitude a cycle")
    a1.axvline(1.0, color="0.5", lw=0.6, ls=":")
    a1.set_xlim(0, t[-1])
    a1.set_xlabel("time (ns); EN rises at 1 ns")
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="lower right")
    a1.set_title(f"Start-up, hi FF, typ: 90% at {f.get('startup_t90_ns', '?')} ns after EN", fontsize=10)
    # the settling: the 20-cycle mean amplitude (as the startup bench's settle check reads it) against
    # the settled one (the last 20 cycles), from 10 ns on
    settled = sum(p[1] for p in te[-20:]) / 20.0
    mean20 = [(te[i][0], sum(p[1] for p in te[i - 19:i + 1]) / 20.0) for i in range(19, len(te))]
    late = [p for p in mean20 if p[0] >= 10.0]
    a2.plot([p[0] for p in late], [100.0 * (p[1] / settled - 1.0) for p in late], color="tab:red", lw=1)
    a2.set_xlabel("time (ns); 20-cycle mean amplitude")
    a2.set_ylabel(f"amplitude - {settled:.3f} V (%)", fontsize=9)
    a2.set_xlim(0, te[-1][0])
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
    return save(fig, img, "startup", src)


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--only", default=" ".join(PLOTS))
    ap.add_argument("--data", default=os.path.join(ROOT, "build", "datasheet"))
    ap.add_argument("--img", default=os.path.join(ROOT, "docs", "img"))
    a = ap.parse_args()
    only = a.only.split()
    for p in only:
        if p not in PLOTS:
            print(f"ds_plot.py: error: unknown plot '{p}'; valid: {' '.join(PLOTS)}", file=sys.stderr)
            return 1
    os.makedirs(a.img, exist_ok=True)
    status = 0
    captions = []
    for p in only:
        src = run_line(a.data, p)
        try:
            path = globals()["plot_" + p](a.data, a.img, src)
        except FileNotFoundError as err:
            print(f"ds_plot.py: {p}: no data ({os.path.basename(err.filename)}): run make datasheet-runs", file=sys.stderr)
            status = 1
            continue
        if path is None:
            print(f"ds_plot.py: {p}: no model table (build/model/CORNER/table.csv, the model's runs; "
                  "then make datasheet-fcode)", file=sys.stderr)
            if only != PLOTS:
                status = 1
            continue
        size = os.path.getsize(path)
        print(f"ds_plot.py: made {os.path.relpath(path, ROOT)} ({size // 1024} kB)")
        if size > 80 * 1024:
            print(f"ds_plot.py: {p}: {size} bytes, over 80 kB", file=sys.stderr)
            status = 1
        captions.append(f"{p}: made by scripts/ds_plot.py from the run {src}")
    if captions:
        with open(os.path.join(a.data, "captions.md"), "w") as f:
            f.write("\n".join(captions) + "\n")
        print("\n".join(captions))
    return status


if __name__ == "__main__":
    sys.exit(main())
