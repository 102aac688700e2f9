"""The datasheet's curves and generated tables (`make datasheet`).

    python3 -m popra.datasheet RUN_ROOT MODEL_RUNS [DATASHEET]

RUN_ROOT is the project folder of the last whole `signoff run signoff/popra.toml` (its
build/signoff/popra/spec holds table.md and values.csv); MODEL_RUNS is the --out folder of
`signoff sim signoff/popra.toml model --corner tt,ss_cold,ff_hot`. Writes the PNGs into doc/ and the
generated sections of doc/datasheet.md, each between its '<!-- NAME:begin -->' and
'<!-- NAME:end -->' lines.
"""
import csv
import datetime
import glob
import math
import os
import subprocess
import sys

import numpy as np

from popra import model

CORNERS = ("tt", "ss_cold", "ff_hot")
# RDY's delay after a fast storage edge with the rebuilt start-up (design notes, "RDY's delay with
# the rebuilt start-up") and the blocker's pass-pair resistance at 50 uA (design notes, "Drawn core
# with the blocker"), a corner each
T_RDY = {"tt": 213e-6, "ss_cold": 304e-6, "ff_hot": 129e-6}
R_BLOCKER = {"tt": 90.0, "ss_cold": 136.0, "ff_hot": 63.0}
I_IDLE = 150.8e-9      # every block idle from the storage node, tt (iq bench, iq_all_na, whole run of 7313017)
# the limiter's coarse clamp before RDY: the storage voltage it holds at 0 dBm on 100 pF, a corner
# each (coldstart bench at 1.2 us; design notes, "popra_lim: the cold start with the coarse clamp")
V_CLAMP = {"tt": 1.06, "ss_cold": 1.22, "ff_hot": 0.91}
LOADS = (10e3, 50e3, 100e3, 1e6)
PINS = (-20, -15, -10, -5, 0)
C_STORE = (100e-12, 1e-9, 10e-9, 100e-9, 1e-6)
LEAST_C_FLOOR = 1e-12  # model.least_storage's lowest capacitance


def git(root, *args):
    done = subprocess.run(["git", "-C", root, *args], capture_output=True, text=True)
    if done.returncode:
        raise model.ModelError(f"git {' '.join(args)} in {root}: {done.stderr.strip()}")
    return done.stdout.strip()


def whole_run(root):
    """(table text, values rows, 'commit, date' of the run) of the last whole run under root."""
    spec = os.path.join(root, "build", "signoff", "popra", "spec")
    table_path, values_path = os.path.join(spec, "table.md"), os.path.join(spec, "values.csv")
    for path in (table_path, values_path):
        if not os.path.isfile(path):
            raise model.ModelError(f"{path}: no whole run (make signoff)")
    table = open(table_path).read().strip()
    if not table.startswith("| Row |"):
        raise model.ModelError(f"{table_path} is not signoff's specification table")
    with open(values_path, newline="") as f:
        values = list(csv.DictReader(f))
    when = datetime.datetime.fromtimestamp(os.path.getmtime(table_path), datetime.timezone.utc)
    return table, values, values_path, f"commit {git(root, 'rev-parse', '--short', 'HEAD')}, {when:%Y-%m-%d %H:%M} UTC"


def model_runs(folder):
    """{corner: (Rectifier, {figure: value})} from the model bench's run folders."""
    out = {}
    for corner in CORNERS:
        found = glob.glob(os.path.join(folder, "spec", "model", f"{corner}_*", "model_params.json"))
        if len(found) != 1:
            raise model.ModelError(f"{folder}: {len(found)} model runs at {corner}, one expected")
        run = os.path.dirname(found[0])
        figures = {}
        with open(os.path.join(run, "command.log")) as f:
            for line in f:
                name, eq, value = line.partition(" = ")
                if eq:
                    figures[name.strip()] = float(value)
        if "pce_err_pp" not in figures:
            raise model.ModelError(f"{run}/command.log: no pce_err_pp")
        out[corner] = (model.load(found[0]), figures)
    return out


def value_of(values, row, where):
    hits = [float(v["value"]) for v in values if v["row"] == row and v["where"] == where]
    if len(hits) != 1:
        raise model.ModelError(f"values.csv: {len(hits)} values of {row} at {where!r}, one expected")
    return hits[0]


def plots(models, values, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rect = models["tt"][0]
    vp_max = rect.vp_range[1]

    fig, ax = plt.subplots(figsize=(6, 3.8))
    pins = np.arange(-25, 0.5, 1.0)
    for load, style in zip((10e3, 50e3, 1e6), ("-", "-", "-")):
        ops = [model.operating_point(rect, p, load) for p in pins]
        inside = np.array([op.vp <= vp_max for op in ops])
        pce = np.array([op.pce_pct for op in ops])
        line, = ax.plot(pins[inside], pce[inside], style, label=f"{load / 1e3:g} kohm (model)")
        past = ~inside | np.roll(~inside, -1)      # the dotted part starts at the last point inside
        ax.plot(pins[past], pce[past], ":", color=line.get_color())
    ax.plot([-10], [value_of(values, "pce_50k", "tt pin_dbm=-10 rload=50000.0")], "ko",
            label="extracted transistors (50 kohm)")
    ax.plot([-10], [value_of(values, "pce_10k", "tt pin_dbm=-10 rload=10000.0")], "ks",
            label="extracted transistors (10 kohm)")
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("PCE (%)")
    ax.set_title("PCE against input power, tt (dotted: past the characterised amplitude)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "pce_vs_pin.png"), dpi=90)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.8))
    loads = np.geomspace(10e3, 1e6, 25)
    for corner in CORNERS:
        r = models[corner][0]
        line, = ax.semilogx(loads / 1e3, [model.pce_pct(r, -10, rl) for rl in loads], label=f"{corner} (model)")
        ax.semilogx([50], [value_of(values, "pce_50k", f"{corner} pin_dbm=-10 rload=50000.0")], "o",
                    color=line.get_color())
    ax.semilogx([], [], "ko", label="extracted transistors")
    ax.set_xlabel("load (kohm)")
    ax.set_ylabel("PCE (%)")
    ax.set_title("PCE against load at -10 dBm", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "pce_vs_load.png"), dpi=90)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.8))
    temps = (0, 27, 70)
    for corner in CORNERS:
        rise = [value_of(values, "vrise", f"{corner} temp={t}") for t in temps]
        hyst = [value_of(values, "hyst", f"{corner} temp={t}") / 1000 for t in temps]
        line, = ax.plot(temps, rise, "o-", label=f"rising, {corner}")
        ax.plot(temps, np.subtract(rise, hyst), "s--", color=line.get_color(), label=f"falling, {corner}")
    for t in temps:
        where = f"tt temp={t}, 3sigma of 30 samples"
        bounds = sorted(float(v["value"]) for v in values if v["row"] == "vrise_mc" and v["where"] == where)
        if len(bounds) != 2:
            raise model.ModelError(f"values.csv: vrise_mc at {where!r} needs two bounds")
        ax.plot([t + 2, t + 2], bounds, "k-", lw=2)
    ax.plot([], [], "k-", lw=2, label="rising, tt, mean +- 3 sigma mismatch")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("storage voltage (V)")
    ax.set_title("monitor thresholds over corners and temperature (schematic)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, "thresholds.png"), dpi=90)
    plt.close(fig)


def row(*cells):
    return "| " + " | ".join(str(c) for c in cells) + " |"


def agreement_table(models):
    lines = [row("corner", "model PCE (%)", "transistor PCE (%)", "difference (pp)", "model Zin (ohm)", "transistor Zin (ohm)"),
             row(*["---"] * 6)]
    for corner in CORNERS:
        f = models[corner][1]
        lines.append(row(corner, f"{f['pce_model_pct']:.2f}", f"{f['pce_tr_pct']:.2f}", f"{f['pce_err_pp']:.2f}",
                         f"{f['zin_model_re_ohm']:.0f} {f['zin_model_im_ohm']:+.0f}j",
                         f"{f['zin_tr_re_ohm']:.0f} {f['zin_tr_im_ohm']:+.0f}j"))
    return "\n".join(lines)


def pce_table(models):
    lines = [row("input (dBm)", "load (kohm)", *[f"PCE {c} (%)" for c in CORNERS], "VRECT tt (V)"),
             row(*["---"] * 6)]
    for pin in PINS:
        for load in LOADS:
            ops = [model.operating_point(models[c][0], pin, load) for c in CORNERS]
            mark = ["*" if op.vp > models[c][0].vp_range[1] else "" for op, c in zip(ops, CORNERS)]
            lines.append(row(pin, f"{load / 1e3:g}", *[f"{op.pce_pct:.1f}{m}" for op, m in zip(ops, mark)],
                             f"{ops[0].vo:.2f}"))
    return "\n".join(lines)


def storage_tables(models, thresholds):
    v_close = thresholds.highest_closing()
    rect = models["tt"][0]
    start = [row("C storage", *[f"{p} dBm" for p in PINS]), row(*["---"] * (len(PINS) + 1))]
    curves = {p: model.charging_curve(rect, p, R_BLOCKER["tt"]) for p in PINS}
    for c in C_STORE:
        cells = []
        for p in PINS:
            t, v = model.cold_start(rect, p, c, T_RDY["tt"], v_close, i_draw=I_IDLE, curve=curves[p],
                                    v_clamp=V_CLAMP["tt"])
            cells.append("never" if math.isinf(t) else f"{t * 1e3:.3g} ms at {v:.2f} V")
        start.append(row(f"{c * 1e9:g} nF", *cells))

    least = [row("input (dBm)", *[f"without limiter {c}" for c in CORNERS], "worst",
                 *[f"with limiter {c}" for c in CORNERS], "worst"), row(*["---"] * 9)]
    for p in PINS:
        bare = [(c, model.least_storage(models[c][0], p, T_RDY[c], v_close, R_BLOCKER[c], I_IDLE)) for c in CORNERS]
        held = [(c, model.least_storage(models[c][0], p, T_RDY[c], v_close, R_BLOCKER[c], I_IDLE,
                                        v_clamp=V_CLAMP[c])) for c in CORNERS]
        worst_bare = model.worst(bare, key=lambda x: x[1])
        worst_held = model.worst(held, key=lambda x: x[1])
        least.append(row(p, *[nano(x[1]) for x in bare], f"{nano(worst_bare[1])} ({worst_bare[0]})",
                         *[nano(x[1]) for x in held], f"{nano(worst_held[1])} ({worst_held[0]})"))
    return "\n".join(start), "\n".join(least), v_close


def nano(c):
    """A least capacitance in nF; the search's floor means that any capacitor will do."""
    return "any" if c <= LEAST_C_FLOOR else f"{c * 1e9:.3g} nF"


def fill(text, name, body):
    begin, end = f"<!-- {name}:begin -->", f"<!-- {name}:end -->"
    if begin not in text or end not in text:
        raise model.ModelError(f"datasheet lacks the {begin} / {end} lines")
    pre, rest = text.split(begin, 1)
    _, post = rest.split(end, 1)
    return f"{pre}{begin}\n{body}\n{end}{post}"


def main(run_root, model_folder, datasheet="doc/datasheet.md"):
    table, values, values_path, run = whole_run(run_root)
    models = model_runs(model_folder)
    thresholds = model.thresholds_from_values(values_path)
    out_dir = os.path.dirname(datasheet) or "."
    plots(models, values, out_dir)
    head = f"Model runs: `signoff sim signoff/popra.toml model --corner tt,ss_cold,ff_hot` on commit {git('.', 'rev-parse', '--short', 'HEAD')}."
    start, least, v_close = storage_tables(models, thresholds)
    text = open(datasheet).read()
    text = fill(text, "results", f"Made by `signoff run signoff/popra.toml` on {run}; written by popra/datasheet.py.\n\n{table}")
    text = fill(text, "agreement", f"{head}\n\n{agreement_table(models)}")
    text = fill(text, "pce", f"Model, from the runs above (* : past the highest characterised port amplitude, "
                             f"{models['tt'][0].vp_range[1]:g} V, so extrapolated).\n\n{pce_table(models)}")
    text = fill(text, "coldstart", f"Model, tt, closing threshold {v_close:.3f} V (highest rising threshold over "
                                   f"corners and temperature plus 3 sigma of mismatch, from the whole run of {run}), "
                                   f"RDY after {T_RDY['tt'] * 1e6:.0f} us, {I_IDLE * 1e9:.0f} nA idle draw.\n\n{start}")
    text = fill(text, "least", f"Model, every corner with its own RDY delay and blocker resistance, without the "
                               f"limiter and with its coarse clamp at "
                               + ", ".join(f"{V_CLAMP[c]:.2f} V ({c})" for c in CORNERS)
                               + f" until RDY; worst over the corners.\n\n{least}")
    open(datasheet, "w").write(text)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 -m popra.datasheet RUN_ROOT MODEL_RUNS [DATASHEET]")
    try:
        main(*sys.argv[1:])
    except model.ModelError as e:
        sys.exit(f"datasheet: {e}")
