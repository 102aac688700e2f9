"""The model bench: block runs of the extracted core at the row's corner, the model fitted to them,
and the model's PCE against the transistors' at the row's input power and load.

signoff runs `python3 -m popra.model_bench` once a corner, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_PIN_DBM and SIGNOFF_RLOAD set. It exits
non-zero, printing no figure, when a simulation fails or a run cannot be read.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from popra import measure
from popra import model

# block runs: port amplitude (differential peak, V) against output voltage held by a source, at
# fractions of a first guess of the open-circuit voltage (2.2 vp + 0.35 V); never at the row's point
VP_GRID = (0.3, 0.45, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5)
VO_FRACTIONS = (0.1, 0.35, 0.6, 0.8)
CYCLES = 150            # RF cycles a block run; the stage nodes settle within about 100
WINDOW = 100            # the last cycles, measured
WORKERS = 8             # simulations at once, one ngspice thread each (8 cores): the 33 in under 1 min
STEP = "28.41p"         # period/40, as the rect bench
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such command|unable to open|undefined parameter", re.I | re.M)


def guess_v_oc(vp):
    return 2.2 * vp + 0.35


def block_deck(header, netlist, vp, vo, data):
    return f"""* model block run: popra_rect driven at its port with {vp} V differential peak, output held at {vo} V
.include "{header}"
.include "{netlist}"
VP rfp 0 sin(0 {vp / 2} {measure.F_RF})
VN rfn 0 sin(0 {-vp / 2} {measure.F_RF})
VIP rfp rfpi 0
XDUT rfpi rfn vrect 0 popra_rect
VO vo 0 {vo}
VIO vrect vo 0
* stage nodes near their settled split of the output
.ic v(xdut.v1)={0.35 * vo} v(xdut.v2)={0.69 * vo}
.control
set num_threads=1
save v(rfp) v(rfn) i(vip) i(vio)
tran {STEP} {CYCLES / measure.F_RF} 0 {STEP}
set wr_singlescale
set wr_vecnames
let vport = v(rfp) - v(rfn)
let iport = i(vip)
let iout = i(vio)
wrdata {data} vport iport iout
.endc
.end
"""


def rect_deck(header, netlist, root):
    """benches/rect.sp on the cells of this run: its title line, the run's header and netlist."""
    with open(os.path.join(root, "benches", "rect.sp")) as f:
        lines = f.read().splitlines()
    body = [ln.replace(".include benches/", f'.include {root}/benches/') for ln in lines[1:]]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body) + "\n"


def simulate(folder, name, deck):
    """Run ngspice on deck in folder; the log's path. Raises ModelError on any failure."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    bad = FAILED.search(text)
    if done.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise model.ModelError(f"{name}: ngspice failed ({why}); see {log}")
    return log


def block_run(folder, header, netlist, vp, vo):
    """(vp, vo, io, p_in, c_in) of one block run, from the last WINDOW cycles."""
    name = f"block_{vp:g}_{vo:.4g}"
    data = f"{name}.txt"
    simulate(folder, name, block_deck(header, netlist, vp, vo, data))
    return reduce_block(os.path.join(folder, data), vp, vo)


def reduce_block(path, vp, vo):
    """(vp, vo, io, p_in, c_in) from a block run's waveform file."""
    try:
        w = measure.read_wrdata(path, ["vport", "iport", "iout"])
    except measure.MeasureError as e:
        raise model.ModelError(str(e)) from e
    t = w["time"]
    t1 = t[-1]
    if (t1 - t[0]) * measure.F_RF < CYCLES * 0.999:
        raise model.ModelError(f"{path}: run of {(t1 - t[0]) * measure.F_RF:.0f} RF cycles, {CYCLES} expected")
    t0 = t1 - WINDOW / measure.F_RF
    io = measure.mean_over(t, w["iout"], t0, t1)
    v1 = measure.fundamental(t, w["vport"], measure.F_RF, t0, WINDOW)
    i1 = measure.fundamental(t, w["iport"], measure.F_RF, t0, WINDOW)
    if abs(v1) == 0:
        raise model.ModelError(f"{path}: no port voltage at the fundamental")
    y = i1 / v1
    p_in = 0.5 * (v1 * np.conj(i1)).real
    return vp, vo, io, p_in, y.imag / model.OMEGA


def transistor_pce(folder, header, netlist, root, pin_dbm):
    simulate(folder, "rect", rect_deck(header, netlist, root))
    try:
        w = measure.read_wrdata(os.path.join(folder, "rect.txt"), measure.COLUMNS["rect"])
        return measure.rect_figures(w, pin_dbm)
    except measure.MeasureError as e:
        raise model.ModelError(str(e)) from e


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PIN_DBM", "SIGNOFF_RLOAD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise model.ModelError(f"not set: {', '.join(missing)} (signoff sets them for a command bench)")
    env = {n: os.environ[n] for n in names}
    try:
        env["SIGNOFF_PIN_DBM"] = float(env["SIGNOFF_PIN_DBM"])
        env["SIGNOFF_RLOAD"] = float(env["SIGNOFF_RLOAD"])
    except ValueError as e:
        raise model.ModelError(f"row condition is not a number: {e}") from e
    return env


def main():
    try:
        env = environment()
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        points = [(vp, round(k * guess_v_oc(vp), 4)) for vp in VP_GRID for k in VO_FRACTIONS]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            transistors = pool.submit(transistor_pce, folder, header, netlist, os.getcwd(),
                                      env["SIGNOFF_PIN_DBM"])
            runs = list(pool.map(lambda p: block_run(folder, header, netlist, *p), points))
            tr = transistors.result()
        np.savetxt(os.path.join(folder, "block_runs.csv"), runs, delimiter=",",
                   header="vp_v,vo_v,io_a,p_in_w,c_in_f", comments="")
        rect = model.fit_rectifier(runs)
        model.save(rect, os.path.join(folder, "model_params.json"))
        op = model.operating_point(rect, env["SIGNOFF_PIN_DBM"], env["SIGNOFF_RLOAD"])
    except model.ModelError as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    figures = {
        "pce_model_pct": op.pce_pct,
        "pce_tr_pct": tr["pce_pct"],
        "pce_err_pp": abs(op.pce_pct - tr["pce_pct"]),
        "vout_model_v": op.vo,
        "vout_tr_v": tr["vout_v"],
        "zin_model_re_ohm": op.zin.real,
        "zin_model_im_ohm": op.zin.imag,
        "zin_tr_re_ohm": tr["zin_re_ohm"],
        "zin_tr_im_ohm": tr["zin_im_ohm"],
        "vp_model_v": op.vp,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
