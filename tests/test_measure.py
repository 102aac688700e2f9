"""Known-answer tests of popra/measure.py on waveforms built here with exact figures.

Each figure is checked tightly enough to catch a factor of 2, a swapped edge or a swapped sign;
where the code picks a worst value, the worst comes first in one case and last in another; and a
missing, truncated or garbled file must raise MeasureError and print no figure.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from popra import absmax, measure as m  # noqa: E402

F = m.F_RF
W = 2 * math.pi * F


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def rect_waves(cycles=400, z_src=100 + 0j, z_port=1500 - 800j, vout=1.0, iout=20e-6):
    """Sinusoids with a chosen source-side and port impedance, DC output known exactly.

    Before the measured window the output sits at half its value, so a wrong window shows."""
    n = cycles * 50
    t = np.arange(n + 1) / (50 * F)
    i_in = 1e-3 * np.cos(W * t)
    v_in = np.real(z_src * 1e-3 * np.exp(1j * W * t))
    i_p = 0.2e-3 * np.cos(W * t + 0.3)
    v_p = np.real(z_port * 0.2e-3 * np.exp(1j * (W * t + 0.3)))
    late = t >= t[-1] - m.RECT_CYCLES / F
    vo = np.where(late, vout, vout / 2)
    io = np.where(late, iout, iout / 2)
    w = {"time": t, "vin": v_in, "iin": i_in, "vport": v_p, "iport": i_p, "vout": vo, "iout": io}
    w.update(stage_nodes(t, late))
    return w


def stage_nodes(t, late, swing=0.35):
    """Stage rails at 0.6, 1.2, 1.8 V; each stage's A and B at its lower rail + 0.3 V, swinging
    +-swing in antiphase in the window (+-0.5 V before it, so a wrong window shows): every device
    has |Vgs| = |Vds| = 0.3 + swing and |Vgd| = 2 swing."""
    amp = np.where(late, swing, 0.5) * np.cos(W * t)
    rails = [0.0, 0.6, 1.2, 1.8]
    nodes = {"v1": np.full(len(t), 0.6), "v2": np.full(len(t), 1.2), "vrect": np.full(len(t), 1.8)}
    for k in (1, 2, 3):
        nodes[f"a{k}"] = rails[k - 1] + 0.3 + amp
        nodes[f"b{k}"] = rails[k - 1] + 0.3 - amp
    return nodes


def test_rect_known_answers():
    figs = m.rect_figures(rect_waves(), pin_dbm=-10)
    assert figs["pce_pct"] == pytest.approx(20.0, rel=1e-3)      # 20 uW of 100 uW
    assert figs["vout_v"] == pytest.approx(1.0, rel=1e-3)
    assert figs["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)   # 100 ohm on 50
    assert figs["zin_re_ohm"] == pytest.approx(1500, rel=1e-3)
    assert figs["zin_im_ohm"] == pytest.approx(-800, rel=1e-3)   # capacitive: negative


def test_rect_matched_source_is_deep():
    figs = m.rect_figures(rect_waves(z_src=50 + 0j), pin_dbm=-10)
    assert figs["s11_db"] < -60


def test_rect_available_power_follows_dbm():
    figs = m.rect_figures(rect_waves(iout=2e-6, vout=0.5), pin_dbm=-20)
    assert figs["pce_pct"] == pytest.approx(10.0, rel=1e-3)      # 1 uW of 10 uW


def test_rect_nonuniform_steps():
    w = rect_waves()
    rng = np.random.default_rng(7)
    keep = np.sort(np.concatenate(([0, len(w["time"]) - 1],
                                   rng.choice(len(w["time"]), size=len(w["time"]) // 2, replace=False))))
    keep = np.unique(keep)
    w2 = {k: v[keep] for k, v in w.items()}
    figs = m.rect_figures(w2, pin_dbm=-10)
    assert figs["zin_re_ohm"] == pytest.approx(1500, rel=0.02)
    assert figs["zin_im_ohm"] == pytest.approx(-800, rel=0.02)


def test_rect_short_run_fails():
    with pytest.raises(m.MeasureError, match="shorter"):
        m.rect_figures(rect_waves(cycles=150), pin_dbm=-10)


def drift_waves(rise, ripple=0.0):
    """rect_waves whose output rises by `rise` volts, linearly, across the measured window from
    1.0 V, with a ripple of whole RF cycles; before the window it sits at 0.5 V."""
    w = rect_waves()
    t = w["time"]
    t0 = t[-1] - m.RECT_CYCLES / F
    late = t >= t0
    ramp = 1.0 + rise * (t - t0) / (m.RECT_CYCLES / F) + ripple * np.sin(W * t)
    w["vout"] = np.where(late, ramp, 0.5)
    return w


@pytest.mark.parametrize("rise", [0.02, -0.02])
def test_rect_drift_known_answer_either_sign(rise):
    # first 20 cycles' mean 1 + rise*10/200, last 20 cycles' 1 + rise*190/200, window mean 1 + rise/2
    figs = m.rect_figures(drift_waves(rise), pin_dbm=-10)
    expected = 100 * abs(rise) * 180 / 200 / (1 + rise / 2)
    assert figs["vout_drift_pct"] == pytest.approx(expected, rel=1e-3)   # 1.782% rising, 1.818% falling


def test_rect_drift_ignores_ripple_and_the_time_before_the_window():
    figs = m.rect_figures(drift_waves(0.0, ripple=0.05), pin_dbm=-10)
    assert figs["vout_drift_pct"] < 1e-3     # flat in the window; 0.5 V before it is not seen
    assert m.rect_figures(rect_waves(), pin_dbm=-10)["vout_drift_pct"] < 1e-9


def test_rect_drift_nonuniform_steps():
    w = drift_waves(0.01)
    rng = np.random.default_rng(3)
    keep = np.unique(np.concatenate(([0, len(w["time"]) - 1],
                                     rng.choice(len(w["time"]), size=len(w["time"]) // 3, replace=False))))
    figs = m.rect_figures({k: v[keep] for k, v in w.items()}, pin_dbm=-10)
    assert figs["vout_drift_pct"] == pytest.approx(100 * 0.01 * 0.9 / 1.005, rel=0.01)


def test_rect_drift_of_a_zero_output_fails():
    w = rect_waves(vout=0.0, iout=0.0)
    with pytest.raises(m.MeasureError, match="0 V"):
        m.rect_figures(w, pin_dbm=-10)


def test_drift_window_too_short_fails():
    t = np.linspace(0, 10 / F, 1001)
    with pytest.raises(m.MeasureError, match="shorter"):
        m.drift_pct(t, np.ones_like(t), 0.0, t[-1], F)


def ramp_waves(vrise=1.15, vfall=1.08, glitch_at=None, n=20001):
    """VSTOR 0 -> 1.32 -> 0 V; PGOOD and SWON high between the thresholds; VLOAD follows SWON.

    glitch_at: (up-or-down, volts) adds a short closing of the switch at that storage voltage."""
    t = np.linspace(0, 26.4e-3, n)
    half = t[-1] / 2
    vs = np.where(t <= half, 1.32 * t / half, 1.32 * (t[-1] - t) / half)
    up = t <= half
    good = (up & (vs >= vrise)) | (~up & (vs >= vfall))
    pg = np.where(good, vs, 0.0)
    sw = pg.copy()
    if glitch_at is not None:
        side, v = glitch_at
        idx = np.nonzero((up if side == "up" else ~up) & (np.abs(vs - v) < 0.003))[0]
        sw[idx] = vs[idx]
    vl = sw.copy()
    # the limiter's shunt: 1 nA per 10 mV above 1.0 V on the way up, three times that on the way down
    isk = np.where(up, 1.0, 3.0) * 1e-9 * np.maximum(vs - 1.0, 0.0) / 0.01
    return {"time": t, "vstor": vs, "pgood": pg, "swon": sw, "vload": vl, "i(vsk)": isk}


def test_monitor_known_thresholds():
    figs = m.monitor_figures(ramp_waves())
    assert figs["vrise_v"] == pytest.approx(1.15, abs=0.002)
    assert figs["vfall_v"] == pytest.approx(1.08, abs=0.002)
    assert figs["hyst_mv"] == pytest.approx(70, abs=3)           # rising less falling: positive
    assert figs["close_margin_mv"] == pytest.approx(70, abs=3)


def test_monitor_knee_current_on_the_rising_ramp():
    # vrise 1.15 V: the knee is read at 1.17 V on the way up, 17 nA (51 nA on the way down)
    figs = m.monitor_figures(ramp_waves())
    assert figs["lim_knee_na"] == pytest.approx(17.0, rel=0.01)


def test_monitor_knee_not_read_on_a_fast_ramp():
    w = ramp_waves()
    w["time"] = w["time"] / 100          # 10 V/ms: vrise is RDY's there, not the comparator's
    assert "lim_knee_na" not in m.monitor_figures(w)


def test_knee_current_fails_when_the_ramp_stops_short():
    vs = np.linspace(0.0, 1.16, 100)
    with pytest.raises(m.MeasureError):
        m.knee_current(vs, np.zeros_like(vs), 1.17)


@pytest.mark.parametrize("side", ["up", "down"])
def test_monitor_early_closing_is_the_worst_in_either_order(side):
    # on the way up the glitch comes before the real closing, on the way down after it
    figs = m.monitor_figures(ramp_waves(glitch_at=(side, 0.5)))
    assert figs["close_margin_mv"] == pytest.approx(500 - 1080, abs=5)


def test_monitor_two_rises_fail():
    w = ramp_waves()
    w["pgood"] = w["pgood"].copy()
    k = np.nonzero(w["pgood"] > 0)[0]
    w["pgood"][k[len(k) // 2]] = 0.0
    with pytest.raises(m.MeasureError, match="once each"):
        m.monitor_figures(w)


def test_monitor_never_closing_fails():
    w = ramp_waves()
    w["swon"] = np.zeros_like(w["swon"])
    w["vload"] = np.zeros_like(w["vload"])
    with pytest.raises(m.MeasureError, match="never closed"):
        m.monitor_figures(w)


def chain_waves(plan, v0=1.12, ir_open=10e-6, back=None):
    """Storage voltage from a list of (volts, closed-after?) corners, linear between them.

    Each segment lasts 0.3 us. While open, irect = ir_open (into storage), or -1 uA during
    `back` = (t0, t1)."""
    ts, vs, st = [0.0], [v0], [False]
    for k, (v, closed) in enumerate(plan):
        ts.append(0.3e-6 * (k + 1))
        vs.append(v)
        st.append(closed)
    t = np.arange(0, ts[-1], 1 / (40 * F))
    v = np.interp(t, ts, vs)
    seg = np.minimum(np.searchsorted(ts, t, side="right") - 1, len(st) - 1)
    closed = np.array([st[s] for s in seg])
    sw = np.where(closed, v, 0.0)
    ir = np.where(closed, 0.0, ir_open)
    if back is not None:
        ir = np.where((t >= back[0]) & (t < back[1]), -1e-6, ir)
    return {"time": t, "vstor": v, "swon": sw, "vload": sw.copy(), "irect": ir}


def test_chain_two_good_cycles():
    # open rising to 1.15, closed falling to 1.08, open to 1.15, closed to 1.08, open
    plan = [(1.15, True), (1.08, False), (1.15, True), (1.08, False), (1.10, False)]
    figs = m.chain_figures(chain_waves(plan))
    assert figs["cycles"] == 2
    assert figs["qback_pc"] == 0.0
    assert figs["vclose_v"] == pytest.approx(1.15, abs=0.002)
    assert figs["vopen_v"] == pytest.approx(1.08, abs=0.002)
    assert figs["vstor_max_v"] == pytest.approx(1.15, abs=1e-6)


@pytest.mark.parametrize("bad_first", [True, False])
def test_chain_overshooting_cycle_not_counted_in_either_order(bad_first):
    bad = [(1.35, True), (1.08, False)]
    good = [(1.15, True), (1.08, False)]
    plan = (bad + good if bad_first else good + bad) + [(1.10, False)]
    figs = m.chain_figures(chain_waves(plan))
    assert figs["cycles"] == 1


def test_chain_closing_voltage_is_the_peak_of_the_transition():
    # SWON rises at 1.15 V but VLOAD follows only as VSTOR has dropped 20 mV (charge sharing):
    # the closing is read at the peak, where SWON first said closed, and the reopening at the dip
    plan = [(1.15, True), (1.08, False), (1.10, False)]
    w = chain_waves(plan)
    t = w["time"]
    late = (t >= 0.3e-6) & (t < 0.32e-6)
    w["vload"] = np.where(late, 0.0, w["vload"])
    w["vstor"] = np.where((t >= 0.3e-6) & (t < 0.6e-6), w["vstor"] - 0.02 * (t >= 0.32e-6), w["vstor"])
    early_open = (t >= 0.58e-6) & (t < 0.6e-6)
    w["swon"] = np.where(early_open, 0.0, w["swon"])
    figs = m.chain_figures(w)
    assert figs["vclose_v"] == pytest.approx(1.15, abs=0.003)
    assert figs["vopen_v"] == pytest.approx(1.08 - 0.02, abs=0.004)


@pytest.mark.parametrize("worse_first", [True, False])
def test_chain_worst_closing_and_reopening_in_either_order(worse_first):
    worse = [(1.25, True), (1.02, False)]
    milder = [(1.15, True), (1.08, False)]
    plan = (worse + milder if worse_first else milder + worse) + [(1.10, False)]
    figs = m.chain_figures(chain_waves(plan))
    assert figs["cycles"] == 2
    assert figs["vclose_v"] == pytest.approx(1.25, abs=0.003)
    assert figs["vopen_v"] == pytest.approx(1.02, abs=0.003)


def test_chain_undershooting_cycle_not_counted():
    plan = [(1.15, True), (0.85, False), (1.10, False)]
    assert m.chain_figures(chain_waves(plan))["cycles"] == 0


def test_chain_closed_at_release_counts_zero():
    plan = [(1.08, False), (1.15, True), (1.08, False), (1.10, False)]
    w = chain_waves(plan, v0=1.12)
    n0 = np.nonzero(w["time"] < 0.3e-6)[0]
    w["swon"][n0] = w["vstor"][n0]
    w["vload"][n0] = w["vstor"][n0]
    figs = m.chain_figures(w)
    assert figs["closed_at_release"] == 1
    assert figs["cycles"] == 0


def test_chain_backflow_charge():
    # 1 uA back for 100 ns while open: 100 fC; only whole RF cycles inside the window count
    plan = [(1.15, True), (1.08, False), (1.10, False)]
    figs = m.chain_figures(chain_waves(plan, back=(0.65e-6, 0.75e-6)))
    assert figs["qback_pc"] == pytest.approx(0.1, rel=0.03)
    assert figs["qback_pc"] > 0                                  # a charge back is positive


def test_chain_backflow_while_closed_not_counted():
    plan = [(1.15, True), (1.08, False), (1.10, False)]
    figs = m.chain_figures(chain_waves(plan, back=(0.35e-6, 0.55e-6)))   # closed from 0.3 to 0.6 us
    assert figs["qback_pc"] == 0.0


# ---- device peaks: peak |Vgs|, |Vgd|, |Vds| over a window ----

def peak_waves():
    """Two nMOS on ground and one on a 1 V rail over t = 0..1: the drain of N1 peaks at 1.5 V at
    t = 0.25, its gate at 1.2 V; N2's drain holds 0.4 V, its gate peaks at 1.9 V at t = 0.75. Before
    t = 0.1 every node sits at 3 V, outside the window [0.1, 1]."""
    t = np.linspace(0, 1, 4001)
    early = t < 0.1
    d1 = np.where(early, 3.0, 1.5 * np.sin(2 * np.pi * t))
    g1 = np.where(early, 3.0, 1.2 * np.cos(2 * np.pi * t))
    g2 = np.where(early, 3.0, 0.6 - 1.3 * np.sin(2 * np.pi * t))
    return {"time": t, "d1": d1, "g1": g1, "d2": np.full(len(t), 0.4), "g2": g2,
            "rail": np.full(len(t), 1.0)}


N1 = ("N1", "d1", "g1", 0)
N2 = ("N2", "d2", "g2", "rail")


def test_terminal_peaks_known_answer():
    p = m.terminal_peaks(peak_waves(), [N1, N2], 0.1, 1.0)
    assert p["N1"]["vds"] == pytest.approx(1.5, abs=1e-6)
    assert p["N1"]["vgs"] == pytest.approx(1.2, abs=1e-6)
    # g1 - d1 = 1.2 cos - 1.5 sin: amplitude sqrt(1.2^2 + 1.5^2)
    assert p["N1"]["vgd"] == pytest.approx(math.hypot(1.2, 1.5), abs=1e-4)
    # N2 on the 1 V rail: gate 0.6 - 1.3 sin, from -0.7 to 1.9; |Vgs| peaks at t = 0.75
    assert p["N2"]["vgs"] == pytest.approx(1.7, abs=1e-6)
    assert p["N2"]["vds"] == pytest.approx(0.6, abs=1e-9)
    assert p["N2"]["vgd"] == pytest.approx(1.5, abs=1e-6)


def test_terminal_peaks_ground_as_text():
    p = m.terminal_peaks(peak_waves(), [("N1", "d1", "g1", "0")], 0.1, 1.0)
    assert p["N1"]["vds"] == pytest.approx(1.5, abs=1e-6)


def test_terminal_peaks_whole_file_by_default():
    p = m.terminal_peaks(peak_waves(), [N1])
    assert p["N1"]["vds"] == pytest.approx(3.0)


@pytest.mark.parametrize("devices", [[N1, N2], [N2, N1]])
def test_worst_device_in_either_order(devices):
    p = m.terminal_peaks(peak_waves(), devices, 0.1, 1.0)
    assert m.worst(p, "vgs") == ("N2", pytest.approx(1.7, abs=1e-6))
    assert m.worst(p, "vds") == ("N1", pytest.approx(1.5, abs=1e-6))
    assert m.worst(p, "vgd")[0] == "N1"


def test_terminal_peaks_missing_column_fails():
    w = peak_waves()
    del w["g2"]
    with pytest.raises(m.MeasureError, match="g2"):
        m.terminal_peaks(w, [N1, N2])


def test_terminal_peaks_empty_window_fails():
    with pytest.raises(m.MeasureError, match="no sample"):
        m.terminal_peaks(peak_waves(), [N1], 2.0, 3.0)


def test_rect_peaks_over_the_window():
    figs, names = m.rect_peaks(rect_waves())
    assert figs["vgs_peak_v"] == pytest.approx(0.65, abs=1e-3)
    assert figs["vds_peak_v"] == pytest.approx(0.65, abs=1e-3)
    assert figs["vgd_peak_v"] == pytest.approx(0.70, abs=1e-3)
    assert set(names) == {"vgs", "vgd", "vds"}


def test_rect_peaks_name_the_worst_stage():
    w = rect_waves()
    w["b3"] = w["b3"] + 0.4 * (w["time"] > w["time"][-1] - 1 / F)   # B3 up 0.4 V in the last cycle
    figs, names = m.rect_peaks(w)
    assert names["vgs"] == "MN3a" and figs["vgs_peak_v"] == pytest.approx(1.05, abs=1e-3)
    assert names["vds"] == "MN3b"


def test_rect_devices_are_the_schematic_s():
    """RECT_DEVICES holds every MOS of design/popra_rect.spice with its drain, gate and source."""
    found = []
    with open(os.path.join(ROOT, "design", "popra_rect.spice")) as f:
        for ln in f:
            parts = ln.split()
            if len(parts) > 5 and parts[5].startswith("sg13_") and "mos" in parts[5]:
                d, g, s = (0 if n == "VSS" else n.lower() for n in parts[1:4])
                found.append((parts[0][1:], d, g, s))
    assert sorted(found, key=str) == sorted(m.RECT_DEVICES, key=str)


# ---- the file reader: missing, truncated and garbled input must fail ----

def test_reader_round_trip(tmp_path):
    p = tmp_path / "w.txt"
    write(p, {"time": np.array([0.0, 1.0, 2.0]), "a": np.array([1.0, 2.0, 3.0])})
    w = m.read_wrdata(str(p), ["a"])
    assert list(w["a"]) == [1.0, 2.0, 3.0]


def test_reader_missing_file(tmp_path):
    with pytest.raises(m.MeasureError, match="no waveform"):
        m.read_wrdata(str(tmp_path / "none.txt"), ["a"])


@pytest.mark.parametrize("text, msg", [
    ("", "empty"),
    ("1 2\n3 4\n", "header"),
    ("time b\n0 1\n1 2\n", "lacks a"),
    ("time a\n0 1\n1\n", "fields"),
    ("time a\n0 1\n1 x2\n", "not a number"),
    ("time a\n0 1\n1 nan\n", "finite"),
    ("time a\n0 1\n0 2\n", "rise"),
    ("time a\n0 1\n", "two samples"),
])
def test_reader_garbled(tmp_path, text, msg):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(m.MeasureError, match=msg):
        m.read_wrdata(str(p), ["a"])


def test_cli_truncated_file_prints_no_figure(tmp_path):
    w = rect_waves()
    p = tmp_path / "rect.txt"
    write(p, w)
    text = p.read_text().splitlines()
    p.write_text("\n".join(text[: len(text) // 3]) + "\n" + text[len(text) // 3][:20] + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PIN_DBM="-10")
    r = subprocess.run([sys.executable, "-m", "popra.measure", "rect"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "=" not in r.stdout


def test_cli_prints_figures(tmp_path):
    write(tmp_path / "rect.txt", rect_waves())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PIN_DBM="-10")
    r = subprocess.run([sys.executable, "-m", "popra.measure", "rect"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    named = [ln for ln in r.stdout.splitlines() if " = " in ln]
    lines = dict(ln.split(" = ") for ln in named)
    for value in lines.values():
        float(value)                     # signoff judges every 'name = number' line
    assert float(lines["pce_pct"]) == pytest.approx(20.0, rel=1e-3)
    assert float(lines["vgs_peak_v"]) == pytest.approx(0.65, abs=1e-3)
    assert float(lines["vgd_peak_v"]) == pytest.approx(0.70, abs=1e-3)
    assert any(ln.startswith("worst vgd: M") for ln in r.stdout.splitlines())


def test_cli_without_power_fails(tmp_path):
    write(tmp_path / "rect.txt", rect_waves())
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_PIN_DBM"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    r = subprocess.run([sys.executable, "-m", "popra.measure", "rect"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_PIN_DBM" in r.stderr


def fade_waves(settle=176, after=1000, i_before=40e-6, i_back=-0.5e-6, back_cycles=100, ripple=100e-6,
               open_cycles=100, closed=True):
    """Charging current before the step, then i_back for back_cycles RF cycles and 0 after;
    a ripple at twice the carrier, whose mean over each cycle is zero, rides on it throughout.
    gbm (MB's gate less half the storage voltage) is -0.5 V while closed and rises through 0
    open_cycles RF cycles after the step; it stays at +0.5 V where the blocker is not closed."""
    spc = 50
    n = (settle + after) * spc
    t = np.arange(n + 1) / (spc * F)
    tstep = settle / F
    env = np.clip(1.0 - (t - tstep) / 1e-9, 0.0, 1.0)
    dc = np.where(t <= tstep, i_before, np.where(t < tstep + back_cycles / F, i_back, 0.0))
    gbm = np.where(t < tstep + open_cycles / F, -0.5, 0.5) if closed else np.full_like(t, 0.5)
    return {"time": t, "ichg": dc + ripple * np.sin(2 * W * t), "env": env, "gbm": gbm}


def test_fade_known_return_charge():
    figs = m.fade_figures(fade_waves())
    assert figs["qreturn_pc"] == pytest.approx(0.5e-6 * 100 / F * 1e12, rel=0.02)   # 56.8 fC
    assert figs["cycles_after_step"] == 1000


def test_fade_charging_after_the_step_returns_nothing():
    figs = m.fade_figures(fade_waves(i_back=+0.5e-6))
    assert figs["qreturn_pc"] < 1e-6


def test_fade_ripple_alone_is_not_return():
    # the negative half-waves of the ripple carry about 100 uA * T/pi a cycle: far above the answer
    figs = m.fade_figures(fade_waves(i_back=0.0))
    assert figs["qreturn_pc"] < 1e-3


def test_fade_return_before_the_step_not_counted():
    figs = m.fade_figures(fade_waves(i_before=-5e-6))
    assert figs["qreturn_pc"] == pytest.approx(0.0568, rel=0.02)


def test_fade_window_reaches_1us_past_the_opening():
    # 1000 cycles = 1.136 us after the step; opening 100 cycles (114 ns) in: 1.023 us past it
    figs = m.fade_figures(fade_waves())
    assert figs["after_open_ns"] == pytest.approx(900 / F * 1e9, abs=0.1)


def test_fade_run_short_of_1us_past_a_late_opening_fails():
    # opening 150 cycles (170 ns) in: the run ends 0.966 us past it
    with pytest.raises(m.MeasureError, match="after the blocker's opening"):
        m.fade_figures(fade_waves(open_cycles=150))


def test_fade_window_counts_from_the_step_when_not_closed():
    # not closed at the step: 1 us past the step is enough (1.136 us), 850 cycles (0.966 us) is not
    figs = m.fade_figures(fade_waves(closed=False))
    assert figs["after_open_ns"] == pytest.approx(1000 / F * 1e9, abs=0.1)
    with pytest.raises(m.MeasureError, match="short of the 1000 ns"):
        m.fade_figures(fade_waves(closed=False, after=850))


def test_fade_never_opening_counts_the_whole_run():
    # closed at the step and never open: the window is the whole run from the step; the return
    # flows throughout and is all counted
    figs = m.fade_figures(fade_waves(open_cycles=5000, back_cycles=5000))
    assert figs["qreturn_pc"] == pytest.approx(0.5e-6 * 1000 / F * 1e12, rel=0.02)


def test_fade_without_step_fails():
    w = fade_waves()
    w["env"] = np.ones_like(w["env"])
    with pytest.raises(m.MeasureError, match="never falls"):
        m.fade_figures(w)


def test_fade_without_settling_fails():
    w = fade_waves()
    w["env"] = np.zeros_like(w["env"])
    with pytest.raises(m.MeasureError, match="not 1 at the start"):
        m.fade_figures(w)


@pytest.mark.parametrize("column", ["env", "gbm"])
def test_fade_cli_needs_every_column(tmp_path, column):
    # the envelope finds the step, MB's gate the opening: without either the file is refused
    w = fade_waves()
    del w[column]
    write(tmp_path / "fade.txt", w)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "popra.measure", "fade"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout and column in r.stderr


def test_fade_cli_prints_charge(tmp_path):
    write(tmp_path / "fade.txt", fade_waves(i_back=-1e-6))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "popra.measure", "fade"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(lines["qreturn_pc"]) == pytest.approx(0.1136, rel=0.02)


# ---- weak: a steady input, the net current and the blocker's state changes ----

def weak_waves(i_rf=-0.5e-6, i_idle=0.1e-6, edges=(), closed0=False, run=2e-6, ripple=50e-6, spc=40):
    """The storage source's current with RF (i_rf, a ripple at twice the carrier on it) and
    without (i_idle), both over `run`; gbm (MB's gate less half the storage voltage) is -0.6 V
    while closed and +0.6 V while open, starting closed0 and changing state at each time of edges."""
    n = int(round(run * F * spc))
    t = np.arange(n + 1) / (spc * F)
    closed = np.full(len(t), closed0)
    for te in edges:
        closed[t >= te] = ~closed[t >= te]
    gbm = np.where(closed, -0.6, 0.6)
    rf = {"time": t, "isrc": i_rf + ripple * np.sin(2 * W * t), "gbm": gbm}
    tn = np.linspace(0.0, run, 2001)
    norf = {"time": tn, "isrc": np.full(len(tn), i_idle)}
    return rf, norf


def test_weak_known_net_current():
    # the source gives 0.1 uA without RF and takes 0.5 uA back with it: RF brings 0.6 uA
    figs = m.weak_figures(*weak_waves(edges=(0.5e-6,)))
    assert figs["net_na"] == pytest.approx(600.0, abs=0.5)
    assert figs["changes"] == 0
    assert figs["closed_pct"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("i_rf, i_idle, net", [(0.3e-6, 0.1e-6, -200.0), (0.1e-6, 0.3e-6, 200.0)])
def test_weak_net_current_sign_either_order(i_rf, i_idle, net):
    # RF that costs the storage node more than its idle draw is a negative figure
    figs = m.weak_figures(*weak_waves(i_rf=i_rf, i_idle=i_idle))
    assert figs["net_na"] == pytest.approx(net, abs=0.5)


def test_weak_counts_changes_inside_the_window_only():
    # closed at 0.6 us (settling), then open at 1.2, closed at 1.5 and open at 1.9 us: three changes
    # in the window, closed 1.0-1.2 and 1.5-1.9 us
    figs = m.weak_figures(*weak_waves(edges=(0.6e-6, 1.2e-6, 1.5e-6, 1.9e-6)))
    assert figs["changes"] == 3
    assert figs["closed_pct"] == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("closed0, pct", [(False, 70.0), (True, 30.0)])
def test_weak_one_change_either_way(closed0, pct):
    figs = m.weak_figures(*weak_waves(edges=(1.3e-6,), closed0=closed0))
    assert figs["changes"] == 1
    assert figs["closed_pct"] == pytest.approx(pct, abs=0.2)


def test_weak_ripple_is_no_net_current():
    figs = m.weak_figures(*weak_waves(i_rf=0.1e-6, i_idle=0.1e-6, ripple=200e-6))
    assert abs(figs["net_na"]) < 0.05


@pytest.mark.parametrize("which", [0, 1])
def test_weak_short_run_fails(which):
    waves = list(weak_waves(run=1.9e-6))
    full = weak_waves()
    waves[1 - which] = full[1 - which]
    with pytest.raises(m.MeasureError, match="short of the window"):
        m.weak_figures(*waves)


def test_weak_cli_prints_figures(tmp_path):
    rf, norf = weak_waves(edges=(1.4e-6,))     # closed from 1.4 us: 60% of the window
    write(tmp_path / "weak.txt", rf)
    write(tmp_path / "weak_norf.txt", norf)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "popra.measure", "weak"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(lines["net_na"]) == pytest.approx(600.0, abs=0.5)
    assert float(lines["changes"]) == 1
    assert float(lines["closed_pct"]) == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("damage", ["no_norf", "norf_column", "gbm", "truncated"])
def test_weak_cli_bad_input_prints_no_figure(tmp_path, damage):
    rf, norf = weak_waves()
    if damage == "gbm":
        del rf["gbm"]
    if damage == "norf_column":
        norf = {"time": norf["time"], "i": norf["isrc"]}
    write(tmp_path / "weak.txt", rf)
    if damage != "no_norf":
        write(tmp_path / "weak_norf.txt", norf)
    if damage == "truncated":
        p = tmp_path / "weak_norf.txt"
        text = p.read_text().splitlines()
        p.write_text("\n".join(text[: len(text) // 2]) + "\n" + text[len(text) // 2][:15] + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "popra.measure", "weak"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout


# ---- coldstart: from every node at 0 V ----

def cold_waves(corners, t_rdy=None, t_close=None, run=5e-6, i_in=40e-6, n=50001):
    """VSTOR from (time, volts) corners, linear between them, from 0 V at t = 0. RDY steps to VSTOR
    at t_rdy; SWON steps to VSTOR at t_close, and VLOAD follows it 10 ns later (the radio rail
    charges). ichg is a constant i_in into the storage node."""
    t = np.linspace(0, run, n)
    ts = [0.0] + [c[0] for c in corners]
    vs = np.interp(t, ts, [0.0] + [c[1] for c in corners])
    rdy = np.where(t >= t_rdy, vs, 0.0) if t_rdy is not None else np.zeros_like(t)
    sw = np.where(t >= t_close, vs, 0.0) if t_close is not None else np.zeros_like(t)
    vl = np.where(t >= t_close + 10e-9, vs, 0.0) if t_close is not None else np.zeros_like(t)
    return {"time": t, "vstor": vs, "rdy": rdy, "swon": sw, "vload": vl, "pgood": sw.copy(),
            "ichg": np.full_like(t, i_in)}


def test_coldstart_unlimited_rise_known_answers():
    # 0.44 V/us to 2.2 V at 5 us: 1.32 V at 3 us, 1.65 V at 3.75 us, the top at the end
    figs = m.coldstart_figures(cold_waves([(5e-6, 2.2)]), 5e-6)
    assert figs["vstor_max_v"] == pytest.approx(2.2, abs=1e-6)
    assert figs["t_vmax_us"] == pytest.approx(5.0, abs=1e-3)
    assert figs["t_1v32_us"] == pytest.approx(3.0, abs=2e-3)
    assert figs["t_1v65_us"] == pytest.approx(3.75, abs=2e-3)
    assert figs["q_in_pc"] == pytest.approx(200, rel=1e-3)        # 40 uA for 5 us
    assert figs["c_node_pf"] == pytest.approx(90.91, rel=1e-3)    # 1.0 V at 2.273 us on 40 uA
    for absent in ("t_rdy_us", "t_close_us", "vstor_close_v"):
        assert absent not in figs


def test_coldstart_clamped_prints_no_crossing_time():
    # held at 1.54 V from 3.5 us: past 1.32 V at 3 us, never 1.65 V, so no 1.65 V time at all
    figs = m.coldstart_figures(cold_waves([(3.5e-6, 1.54), (5e-6, 1.54)]), 5e-6)
    assert figs["vstor_max_v"] == pytest.approx(1.54, abs=1e-6)
    assert figs["t_1v32_us"] == pytest.approx(3.0, abs=2e-3)
    assert "t_1v65_us" not in figs


@pytest.mark.parametrize("early_peak", [True, False])
def test_coldstart_highest_value_in_either_order(early_peak):
    # a 1.7 V overshoot before a 1.5 V plateau, or a 1.5 V shelf before a 1.7 V peak
    corners = ([(2e-6, 1.7), (3e-6, 1.5), (5e-6, 1.5)] if early_peak
               else [(2e-6, 1.5), (3e-6, 1.5), (4e-6, 1.7), (5e-6, 1.6)])
    figs = m.coldstart_figures(cold_waves(corners), 5e-6)
    assert figs["vstor_max_v"] == pytest.approx(1.7, abs=1e-6)
    assert figs["t_vmax_us"] == pytest.approx(2.0 if early_peak else 4.0, abs=1e-3)


def test_coldstart_rdy_and_first_closing():
    # RDY at 3.5 us, SWON at 4 us and VLOAD 10 ns later: the closing is read at VLOAD, the
    # voltage at the transition's peak (a 30 mV dip as the rail charges comes after SWON)
    w = cold_waves([(3.8e-6, 1.9), (5e-6, 1.9)], t_rdy=3.5e-6, t_close=4e-6)
    t = w["time"]
    dip = t >= 4.005e-6
    w["vstor"] = np.where(dip, w["vstor"] - 0.03, w["vstor"])
    w["swon"] = np.where(t >= 4e-6, w["vstor"], 0.0)
    w["vload"] = np.where(t >= 4.01e-6, w["vstor"], 0.0)
    figs = m.coldstart_figures(w, 5e-6)
    assert figs["t_rdy_us"] == pytest.approx(3.5, abs=1e-3)
    assert figs["t_close_us"] == pytest.approx(4.01, abs=1e-3)
    assert figs["vstor_close_v"] == pytest.approx(1.9, abs=1e-3)


def test_coldstart_logic_below_0v3_is_not_a_rise():
    # RDY and VLOAD follow VSTOR from t = 0 (VSTOR reaches 0.3 V at 0.5 us): both count only from
    # there, and a later real edge is not what is read
    w = cold_waves([(5e-6, 3.0)])
    w["rdy"] = w["vstor"].copy()
    w["vload"] = w["vstor"].copy()
    figs = m.coldstart_figures(w, 5e-6)
    assert figs["t_rdy_us"] == pytest.approx(0.5, abs=2e-3)
    assert figs["t_close_us"] == pytest.approx(0.5, abs=2e-3)


def test_coldstart_short_run_fails():
    with pytest.raises(m.MeasureError, match="short of the row's"):
        m.coldstart_figures(cold_waves([(5e-6, 2.2)], run=4e-6), 5e-6)


def test_coldstart_late_start_fails():
    w = cold_waves([(5e-6, 2.2)])
    w = {k: v[100:] for k, v in w.items()}      # from 10 ns
    with pytest.raises(m.MeasureError, match="not at the cold start"):
        m.coldstart_figures(w, 5e-6)


@pytest.mark.parametrize("i_late, fails", [(10e-6, True), (25e-6, False)])
def test_coldstart_too_little_charge_cannot_show_a_missing_clamp(i_late, fails):
    # 40 uA while VSTOR climbs 0.44 V/us: 1.0 V at 2.273 us on 90.9 pC, so the node holds 90.9 pF and
    # 1.65 V takes 150 pC; from 2.5 us the current falls to i_late: 125 pC in 5 us, or 162.5 pC
    w = cold_waves([(3.5e-6, 1.54), (5e-6, 1.54)])
    w["ichg"] = np.where(w["time"] < 2.5e-6, 40e-6, i_late)
    if fails:
        with pytest.raises(m.MeasureError, match="short of the 150 pC"):
            m.coldstart_figures(w, 5e-6)
    else:
        figs = m.coldstart_figures(w, 5e-6)
        assert figs["q_in_pc"] == pytest.approx(162.5, rel=1e-3)
        assert figs["c_node_pf"] == pytest.approx(90.91, rel=1e-3)


def test_coldstart_charge_out_of_the_node_counts_against_it():
    # 40 uA in to 2.5 us, then 10 uA out: 100 - 25 = 75 pC in all, short of 150 pC
    w = cold_waves([(3.5e-6, 1.54), (5e-6, 1.54)])
    w["ichg"] = np.where(w["time"] < 2.5e-6, 40e-6, -10e-6)
    with pytest.raises(m.MeasureError, match="75 pC reached"):
        m.coldstart_figures(w, 5e-6)


def test_coldstart_node_below_the_calibration_level_fails():
    with pytest.raises(m.MeasureError, match="never reached 0.6 V"):
        m.coldstart_figures(cold_waves([(5e-6, 0.55)]), 5e-6)


def test_coldstart_cli_needs_the_run_length(tmp_path):
    write(tmp_path / "coldstart.txt", cold_waves([(5e-6, 2.2)]))
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_RUN_US"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    r = subprocess.run([sys.executable, "-m", "popra.measure", "coldstart"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_RUN_US" in r.stderr and "=" not in r.stdout


@pytest.mark.parametrize("column", ["vstor", "rdy", "vload", "ichg"])
def test_coldstart_cli_needs_every_column(tmp_path, column):
    w = cold_waves([(5e-6, 2.2)])
    del w[column]
    write(tmp_path / "coldstart.txt", w)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RUN_US="5")
    r = subprocess.run([sys.executable, "-m", "popra.measure", "coldstart"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout and column in r.stderr


def test_coldstart_cli_prints_figures(tmp_path):
    write(tmp_path / "coldstart.txt", cold_waves([(5e-6, 2.2)]))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RUN_US="5")
    r = subprocess.run([sys.executable, "-m", "popra.measure", "coldstart"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = dict(ln.split(" = ") for ln in r.stdout.splitlines())
    assert float(lines["vstor_max_v"]) == pytest.approx(2.2, abs=1e-5)
    assert float(lines["t_1v65_us"]) == pytest.approx(3.75, abs=2e-3)
    assert "t_rdy_us" not in lines


# ---- the limit bench: device peaks after the radio's step ----

T_STEP = 0.8e-6


def limit_waves(spc=16):
    """The limit bench's file: radio on until 0.8 us, then off; RDY and VLOAD at VSTOR (1.26 V, one
    sample at 1.27 V after the step, 1.40 V before it); shunt 100 uA, then 200 uA. From the step:
    the core's B3 at 1.2 V and VRECT at 0.3 V; the replica's RB3 at 0.1 V, RV2 at 1.3 V and VREP
    at 2.0 V; the blocker's C at 2.2 V, D2B at 2.0 V, G at 0.8 V, K3, K4 and K2 at 0.6 V, X and GB
    at the storage node. Every other net is at 0 V, and before the step A1, RA1 and C sit at 3 V
    (outside the window)."""
    t = np.arange(int(1.8e-6 * F * spc) + 1) / (spc * F)
    after = t >= T_STEP
    w = {"time": t, "radio": np.where(after, 0.0, 1.0)}
    vs = np.full(len(t), 1.26)
    vs[np.searchsorted(t, 1.0e-6)] = 1.27
    vs[np.searchsorted(t, 0.5e-6)] = 1.40
    w.update(vstor=vs, vload=vs.copy(), rdy=vs.copy(), isink=np.where(after, 200e-6, 100e-6))
    for net in m.LIMIT_NETS:
        w[net] = np.zeros(len(t))
    held = {"b3": 1.2, "vrect": 0.3, "rb3": 0.1, "rv2": 1.3, "vrep": 2.0, "rb_c": 2.2, "rb_g": 0.8,
            "rb_k3": 0.6, "rb_k4": 0.6, "rb_k2": 0.6, "rb_d2b": 2.0, "rb_x": 1.26, "rb_gb": 1.26}
    for net, v in held.items():
        w[net] = np.where(after, v, 0.0)
    for net in ("a1", "ra1", "rb_c"):
        w[net] = np.where(after, w[net], 3.0)
    return w


def test_limit_peaks_known_answer():
    figs, names = m.limit_peaks(limit_waves())
    # core: MN3a's gate B3 over its source V2, MN3b's drain B3 over V2 (MP3a, MP3b see B3 - VRECT)
    assert figs["core_vgs_peak_v"] == pytest.approx(1.2) and names["core_vgs"] == "MN3a"
    assert figs["core_vds_peak_v"] == pytest.approx(1.2) and names["core_vds"] == "MN3b"
    assert figs["core_vpeak_v"] == pytest.approx(1.2)
    # replica: RP3b's gate RA3 (0 V) under VREP, RP3a's drain RA3 under VREP
    assert figs["replica_vgs_peak_v"] == pytest.approx(2.0) and names["replica_vgs"] == "RP3b"
    assert figs["replica_vds_peak_v"] == pytest.approx(2.0) and names["replica_vds"] == "RP3a"
    assert figs["replica_vgd_peak_v"] == pytest.approx(0.1)
    # pass pair: MA's gate GA (0 V) under its drain X (1.26 V) and its source VRECT (0.3 V)
    assert figs["blocker_vgs_peak_v"] == pytest.approx(0.3) and names["blocker_vgs"] == "MA"
    assert figs["blocker_vgd_peak_v"] == pytest.approx(1.26) and names["blocker_vgd"] == "MA"
    assert figs["blocker_vpeak_v"] == pytest.approx(1.26)
    # rated hv devices: MNY's gate C (2.2 V); MH's source VREP over its drain VSS (2.0 V), above MK2's
    # drain C over K2 (1.6 V)
    assert figs["blocker_3v3_vgs_peak_v"] == pytest.approx(2.2) and names["blocker_3v3_vgs"] == "MNY"
    assert figs["blocker_3v3_vds_peak_v"] == pytest.approx(2.0) and names["blocker_3v3_vds"] == "MH"
    assert figs["blocker_3v3_vpeak_v"] == pytest.approx(2.2)


def test_limit_peaks_in_either_device_order():
    groups = [(g, list(reversed(devices)), rating) for g, devices, rating in m.LIMIT_GROUPS]
    figs, names = m.limit_peaks(limit_waves(), groups)
    assert names["core_vgs"] == "MN3a" and names["replica_vds"] == "RP3a"
    assert names["blocker_3v3_vds"] == "MH" and figs["blocker_3v3_vpeak_v"] == pytest.approx(2.2)


def test_limit_peaks_start_at_the_step():
    w = limit_waves()
    w["radio"] = np.where(w["time"] >= 0.4e-6, 0.0, 1.0)     # the step before the 3 V on A1 ends
    figs, names = m.limit_peaks(w)
    assert figs["core_vpeak_v"] == pytest.approx(3.0) and names["core_vds"] == "MN1a"


def test_limit_peaks_missing_net_fails():
    w = limit_waves()
    del w["rb_c"]
    with pytest.raises(m.MeasureError, match="rb_c"):
        m.limit_peaks(w)


def test_limit_peaks_radio_never_off_fails():
    w = limit_waves()
    w["radio"] = np.ones(len(w["time"]))
    with pytest.raises(m.MeasureError, match="never steps off"):
        m.limit_peaks(w)


def rb_mos():
    """Every MOS of design/popra_rb.spice: {name: (drain, gate, source, model, l in um)}."""
    out = {}
    with open(os.path.join(ROOT, "design", "popra_rb.spice")) as f:
        for ln in f:
            parts = ln.split()
            if len(parts) > 5 and parts[5].startswith("sg13_") and "mos" in parts[5]:
                length = next(float(p[2:-1]) for p in parts if p.startswith("l="))
                out[parts[0][1:]] = (*parts[1:4], parts[5], length)
    return out


# the limit bench's columns for popra_rb's nets; VCHG is joined to VSTOR through the bench's ammeter
RB_NETS = {"VSS": 0, "VSTOR": "vstor", "VCHG": "vstor", "VRECT": "vrect", "VREP": "vrep",
           "RA1": "ra1", "RB1": "rb1", "RA2": "ra2", "RB2": "rb2", "RA3": "ra3", "RB3": "rb3",
           "RV1": "rv1", "RV2": "rv2", "K3": "rb_k3", "K4": "rb_k4", "K2": "rb_k2", "G": "rb_g", "GH": "rb_gh", "D2B": "rb_d2b", "C": "rb_c",
           "Y": "rb_y", "X": "rb_x", "GA": "rb_ga", "GB": "rb_gb"}
# nets that RF drives above the storage node: the replica's, C (which follows VREP), VRECT and the
# pass pair's midpoint X behind it
RF_NETS = {"VREP", "C", "VRECT", "X", "RA1", "RB1", "RA2", "RB2", "RA3", "RB3", "RV1", "RV2"}


def test_limit_devices_are_popra_rb_s():
    """Every MOS of popra_rb with a terminal on a net that RF drives is in a limit group, with its
    drain, gate and source; and no other."""
    listed = {d[0]: d[1:] for _, devices, _ in m.LIMIT_GROUPS[1:] for d in devices}
    on_rf = {name: tuple(RB_NETS[n] for n in mos[:3]) for name, mos in rb_mos().items()
             if RF_NETS & set(mos[:3])}
    assert listed == on_rf


def test_limit_group_ratings_follow_the_drawn_length():
    # hv nMOS rated at 0.6 um, hv pMOS at 0.5 um; shorter hv and every lv device: 1.65 V
    mos = rb_mos()
    for group, devices, rating in m.LIMIT_GROUPS[1:]:
        for name, *_ in devices:
            model, length = mos[name][3], mos[name][4]
            rated = (model == "sg13_hv_nmos" and length >= 0.6) or (model == "sg13_hv_pmos" and length >= 0.5)
            assert rating == (3.3 if rated else 1.65), (group, name)


def test_limit_cli_prints_peaks(tmp_path):
    write(tmp_path / "limit.txt", limit_waves())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "popra.measure", "limit"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    named = [ln for ln in r.stdout.splitlines() if " = " in ln]
    lines = dict(ln.split(" = ") for ln in named)
    assert float(lines["vmax_after_v"]) == pytest.approx(1.27)
    assert float(lines["core_vpeak_v"]) == pytest.approx(1.2)
    assert float(lines["replica_vpeak_v"]) == pytest.approx(2.0)
    assert "worst blocker_3v3_vgs: MNY" in r.stdout.splitlines()


def test_limit_cli_without_a_node_prints_no_figure(tmp_path):
    w = limit_waves()
    del w["vrep"]
    write(tmp_path / "limit.txt", w)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "popra.measure", "limit"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout and "vrep" in r.stderr


# ---- the absolute maximum input power from a sweep of the limit bench (popra/absmax.py) ----

def post_log(vmax=1.28, peak=1.0, **over):
    """A limit run's post log: VSTOR's highest value, every peak at `peak`, some set by name
    (core_vgd=1.7); each worst device named after its group."""
    lines = [f"vmax_after_v = {vmax}"]
    for group, _, _ in m.LIMIT_GROUPS:
        values = {k: over.get(f"{group}_{k}", peak) for k in ("vgs", "vgd", "vds")}
        lines += [f"{group}_{k}_peak_v = {v}" for k, v in values.items()]
        lines.append(f"{group}_vpeak_v = {max(values.values())}")
        lines += [f"worst {group}_{k}: D{group}_{k}" for k in values]
    return "\n".join(lines) + "\n"


def figures(text, tmp_path):
    p = tmp_path / "post.log"
    p.write_text(text)
    return absmax.read_figures(str(p))


def test_absmax_within(tmp_path):
    assert absmax.overs(*figures(post_log(), tmp_path)) == []


def test_absmax_storage_over(tmp_path):
    out = absmax.overs(*figures(post_log(vmax=1.321), tmp_path))
    assert len(out) == 1 and out[0].startswith("storage 1.321")


def test_absmax_device_over_its_rating(tmp_path):
    out = absmax.overs(*figures(post_log(blocker_vgs=1.66), tmp_path))
    assert out == ["blocker Dblocker_vgs Vgs 1.660 V > 1.65 V"]


def test_absmax_rated_device_held_to_3v3(tmp_path):
    assert absmax.overs(*figures(post_log(blocker_3v3_vgd=2.0), tmp_path)) == []
    assert len(absmax.overs(*figures(post_log(blocker_3v3_vgd=3.4), tmp_path))) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_absolute_maximum_stops_at_the_first_failure(order):
    results = {-10.0: [], -5.0: [], 0.0: ["over"], 3.0: []}
    assert absmax.absolute_maximum(dict(list(results.items())[::order])) == -5.0
    missing = {-10.0: [], -5.0: None, 0.0: []}
    assert absmax.absolute_maximum(dict(list(missing.items())[::order])) == -10.0
    assert absmax.absolute_maximum({-10.0: ["over"], -5.0: []}) is None


@pytest.mark.parametrize("text, msg", [
    ("vmax_after_v = 1.2\n", "core_vpeak_v"),
    ("measure limit: the switch is open before the step\n", "vmax_after_v"),
    (post_log().replace("core_vpeak_v = 1.0", "core_vpeak_v = x1"), "not a number"),
])
def test_absmax_garbled_post_log_fails(tmp_path, text, msg):
    with pytest.raises(absmax.AbsmaxError, match=msg):
        figures(text, tmp_path)


def test_absmax_missing_post_log_fails(tmp_path):
    with pytest.raises(absmax.AbsmaxError, match="no post log"):
        absmax.read_figures(str(tmp_path / "post.log"))


def sweep(tmp_path, logs):
    for (corner, power), text in logs.items():
        d = tmp_path / "spec" / "limit" / f"{corner}_asleep_0.0_pin_dbm_{float(power)}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(text)
    return subprocess.run([sys.executable, "-m", "popra.absmax", str(tmp_path), "tt,ff_hot", "-10,0"],
                          cwd=ROOT, capture_output=True, text=True)


def test_absmax_cli_per_corner(tmp_path):
    r = sweep(tmp_path, {("tt", -10): post_log(), ("tt", 0): post_log(),
                         ("ff_hot", -10): post_log(), ("ff_hot", 0): post_log(core_vds=1.7)})
    assert r.returncode == 0, r.stderr
    out = r.stdout.splitlines()
    assert "absolute maximum input power, tt: at least 0 dBm, the highest swept" in out
    assert "absolute maximum input power, ff_hot: -10 dBm" in out
    assert "absolute maximum input power, every corner: -10 dBm" in out


def test_absmax_cli_missing_run_fails(tmp_path):
    r = sweep(tmp_path, {("tt", -10): post_log(), ("tt", 0): post_log(), ("ff_hot", 0): post_log()})
    assert r.returncode != 0 and "no post log" in r.stderr
    assert "absolute maximum input power, ff_hot: below -10 dBm, the lowest swept" in r.stdout.splitlines()
    assert "absolute maximum input power, every corner: below -10 dBm, the lowest swept" in r.stdout.splitlines()
