"""POPRA waveform measurements: the figures that the benches print from their waveforms.

Each bench writes its waveforms with ngspice's `wrdata` (`set wr_singlescale`, `set wr_vecnames`),
one time column and one column a named vector, into its run folder; signoff runs

    python3 -m popra.measure rect|monitor|chain|fade|weak|limit|coldstart [FILE]

as the bench's `post` step, from the project's root with SIGNOFF_DIR set. It prints each figure as
`name = number`. A missing, truncated or garbled file raises MeasureError and prints no figure.

Definitions (architecture, "Benches"):
- rect: PCE = mean DC power into the bench's hold capacitor and load (v_out * i_out) over the
  source's available power; Zin and S11 from the fundamental of voltage over current over the last
  200 RF cycles; S11 against the 50 ohm differential source. vout_drift = 100 |mean of the window's
  last 20 cycles - mean of its first 20 cycles| / mean over the window, in %. vgs_peak, vgd_peak,
  vds_peak: the largest |Vgs|, |Vgd|, |Vds| of the core's 12 MOS (RECT_DEVICES) over the samples
  of the window; the device that sets each is printed as "worst vgs: NAME" (no ' = ').
- monitor: vrise and vfall are VSTOR at PGOOD's rising and falling edge; PGOOD must rise once and
  fall once. close_margin = lowest VSTOR at any closing of the switch, less vfall.
- chain: counted from the release (the file starts there). cycles = open-closed-open sequences
  closing at VSTOR <= 1.32 V and reopening at VSTOR >= 0.9 V, 0 if closed at release; qback = sum,
  over whole RF cycles while the switch is open, of the negative part of each cycle's mean current
  out of VRECT, times the period. vclose and vopen are the highest closing and the lowest
  reopening after the release, each read at the extreme of its transition.
- fade: qreturn = sum, over whole RF cycles from the source's step, of the negative part of each
  cycle's mean current out of VCHG, times the period (the RF ripple through the closed pair is
  no return of charge). The run must reach 1 us past the blocker's opening (MB's gate rising
  through half the storage voltage after the step), or 1 us past the step where the blocker is
  not closed at it: the window is the opening delay plus 1 us.
- weak: over the window from 1 us (the settling) to 2 us, net_na = the storage source's mean
  current without RF (weak_norf.txt, the same start and length) less its mean current with RF
  (weak.txt), in nA: what the RF brings to the storage node, the blocker's gate charge counted
  against it. changes = the number of times MB's gate crosses half the storage voltage in the
  window (the blocker's state changes), closed_pct the share of the window it is closed. Both runs
  must reach the end of the window.
- limit: after the radio's draw steps off (the first sample with the bench switch's control under
  0.5), vmax_after_v is VSTOR's highest value; the device peaks are taken over the same samples,
  to the end of the run, for each group of LIMIT_GROUPS: {group}_vgs_peak_v, _vgd_peak_v,
  _vds_peak_v and {group}_vpeak_v, the largest of the three, with the device that sets each
  printed as "worst core_vgd: MN2a" (no ' = ').
- coldstart: from every node at 0 V (the file starts at the first step). vstor_max is the highest
  VSTOR over the whole run and t_vmax its time; t_1v32 and t_1v65 are the first times VSTOR reaches
  1.32 and 1.65 V, printed only if it does. The run must reach the row's run_us, and the charge into
  the storage node through VCHG must reach c_node x 1.65 V, where c_node is the charge in at VSTOR's
  first 1.0 V over 1.0 V (below the switch's threshold and any clamp's knee all of it is stored): a
  run that delivered less could not have taken an unlimited node past 1.65 V, so it cannot show a
  missing clamp. t_rdy is RDY's first rise through half of VSTOR with VSTOR above 0.3 V; the first
  closing is VLOAD's first rise through half of VSTOR with VSTOR above 0.3 V, and vstor_close the
  highest VSTOR from the first sample in which SWON or VLOAD says closed to that closing; each is
  printed only if it happens.
"""
import math
import os
import sys

import numpy as np

F_RF = 880e6          # carrier, Hz
R_SOURCE = 50.0       # differential source resistance, ohm
RECT_CYCLES = 200     # rectifier window: the last 200 RF cycles
DRIFT_CYCLES = 20     # drift: the window's first and last 20 RF cycles
FADE_AFTER_OPEN = 1e-6  # fade window: the opening delay plus 1 us
WEAK_SETTLE = 1e-6    # weak: settling at the steady input before the window
WEAK_WINDOW = 1e-6    # weak: the window, longer than the relaxation's period (doc/design-notes.md)
SAMPLES_PER_CYCLE = 64  # uniform resampling for the fundamental (transient steps are not uniform)
KNEE_ABOVE_RISE = 0.020  # the limiter's knee row: its shunt current at vrise + 20 mV
KNEE_RAMP_MAX = 1.0e3    # V/s: the knee is read on ramps up to 1 V/ms
LIMIT_WINDOW = 100e-9  # limit: means over 100 ns (88 RF cycles) before the step and at the end
V_ALIVE = 0.3         # below this storage voltage a logic level means nothing
V_CLOSE_MAX = 1.32    # a cycle counts only if it closes at or under this storage voltage...
V_OPEN_MIN = 0.9      # ...and reopens at or above this one
V_MAIN_SPAN = 1.32    # top of the storage span
V_GATE_RATING = 1.65  # lv gate rating
V_CAL = 0.6           # the storage node's capacitance is read at this voltage, under every clamp level


class MeasureError(Exception):
    """The waveform cannot give the figure: nothing is printed for it."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file (single scale, vector names) and return {name: array}.

    The header must name 'time' first and every name in `names`; every row must hold one finite
    number a column; time must rise strictly; there must be at least two rows.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform file")
    # read line by line into blocks: a long run's file holds millions of rows
    header, blocks, block = None, [], []
    with open(path) as f:
        for k, ln in enumerate(f, start=1):
            parts = ln.split()
            if not parts:
                continue
            if header is None:
                if parts[0] != "time":
                    raise MeasureError(f"{path}: first line is no header starting with 'time': {ln[:80]!r}")
                header = parts
                missing = [n for n in names if n not in header]
                if missing:
                    raise MeasureError(f"{path}: header lacks {', '.join(missing)} (has {' '.join(header)})")
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{k}: {len(parts)} fields, header has {len(header)}")
            try:
                block.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{k}: not a number in {ln[:80]!r}") from None
            if len(block) == 65536:
                blocks.append(np.array(block))
                block = []
    if header is None:
        raise MeasureError(f"{path}: empty waveform file")
    if block:
        blocks.append(np.array(block))
    data = np.concatenate(blocks) if blocks else np.empty((0, len(header)))
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly")
    out = {"time": t}
    for n in names:
        out[n] = data[:, header.index(n)]
    return out


def uniform(t, x, t0, t1, n):
    """x resampled at n points evenly spaced over [t0, t1) (linear interpolation)."""
    tu = t0 + (t1 - t0) * np.arange(n) / n
    return tu, np.interp(tu, t, x)


def fundamental(t, x, f, t0, cycles):
    """Complex amplitude (peak, phase as cos) of x at frequency f over whole cycles from t0."""
    n = cycles * SAMPLES_PER_CYCLE
    tu, xu = uniform(t, x, t0, t0 + cycles / f, n)
    return 2.0 / n * np.sum(xu * np.exp(-2j * math.pi * f * tu))


def mean_over(t, x, t0, t1):
    """Time average of x over [t0, t1] (trapezoids on the simulator's own steps)."""
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    xx = np.interp(tt, t, x)
    return np.trapezoid(xx, tt) / (t1 - t0)


def drift_pct(t, x, t0, t1, f, cycles=DRIFT_CYCLES):
    """100 |mean of x over the last `cycles` periods before t1 - mean over the first `cycles` from
    t0| / mean of x over [t0, t1], in %."""
    span = cycles / f
    if t0 + span > t1:
        raise MeasureError(f"window of {(t1 - t0) * f:.0f} cycles is shorter than {cycles} cycles")
    whole = mean_over(t, x, t0, t1)
    if whole == 0:
        raise MeasureError("mean output over the window is 0 V: no drift relative to it")
    first = mean_over(t, x, t0, t0 + span)
    last = mean_over(t, x, t1 - span, t1)
    return 100.0 * abs(last - first) / abs(whole)


def rect_figures(w, pin_dbm, f=F_RF, cycles=RECT_CYCLES):
    """PCE, output voltage, S11, Zin and output drift over the last `cycles` RF cycles."""
    t = w["time"]
    t1 = t[-1]
    t0 = t1 - cycles / f
    if t0 < t[0]:
        raise MeasureError(f"run of {(t1 - t[0]) * f:.0f} RF cycles is shorter than the {cycles}-cycle window")
    pav = 1e-3 * 10 ** (pin_dbm / 10.0)
    pdc = mean_over(t, w["vout"] * w["iout"], t0, t1)
    vout = mean_over(t, w["vout"], t0, t1)
    v_in = fundamental(t, w["vin"], f, t0, cycles)
    i_in = fundamental(t, w["iin"], f, t0, cycles)
    v_port = fundamental(t, w["vport"], f, t0, cycles)
    i_port = fundamental(t, w["iport"], f, t0, cycles)
    if abs(i_in) == 0 or abs(i_port) == 0:
        raise MeasureError("no RF current at the fundamental: the source or the port is open")
    z_src = v_in / i_in
    gamma = (z_src - R_SOURCE) / (z_src + R_SOURCE)
    z_port = v_port / i_port
    return {
        "pce_pct": 100.0 * pdc / pav,
        "vout_v": vout,
        "s11_db": 20.0 * math.log10(max(abs(gamma), 1e-12)),
        "zin_re_ohm": z_port.real,
        "zin_im_ohm": z_port.imag,
        "vout_drift_pct": drift_pct(t, w["vout"], t0, t1, f),
    }


# the drawn core's lv MOS (design/popra_rect.spice): name, drain, gate, source; the nets are the
# rect bench's columns, 0 is ground
RECT_DEVICES = [
    ("MN1a", "a1", "b1", 0), ("MN1b", "b1", "a1", 0),
    ("MP1a", "a1", "b1", "v1"), ("MP1b", "b1", "a1", "v1"),
    ("MN2a", "a2", "b2", "v1"), ("MN2b", "b2", "a2", "v1"),
    ("MP2a", "a2", "b2", "v2"), ("MP2b", "b2", "a2", "v2"),
    ("MN3a", "a3", "b3", "v2"), ("MN3b", "b3", "a3", "v2"),
    ("MP3a", "a3", "b3", "vrect"), ("MP3b", "b3", "a3", "vrect"),
]
RECT_NETS = sorted({n for d in RECT_DEVICES for n in d[1:] if n != 0})

# popra_rb's replica stack (design/popra_rb.spice): the core's stages at 1/20 on the same RF feeds,
# its lv MOS as RECT_DEVICES; the nets are the limit bench's columns
REPLICA_DEVICES = [
    ("RN1a", "ra1", "rb1", 0), ("RN1b", "rb1", "ra1", 0),
    ("RP1a", "ra1", "rb1", "rv1"), ("RP1b", "rb1", "ra1", "rv1"),
    ("RN2a", "ra2", "rb2", "rv1"), ("RN2b", "rb2", "ra2", "rv1"),
    ("RP2a", "ra2", "rb2", "rv2"), ("RP2b", "rb2", "ra2", "rv2"),
    ("RN3a", "ra3", "rb3", "rv2"), ("RN3b", "rb3", "ra3", "rv2"),
    ("RP3a", "ra3", "rb3", "vrep"), ("RP3b", "rb3", "ra3", "vrep"),
]
# popra_rb's pass pair, a terminal on VRECT: hv pMOS at 0.45 um, shorter than the rated length, so
# held to the lv rating (architecture, "Device ratings"); VCHG is the storage node, joined to it
# through the bench's ammeter
BLOCKER_DEVICES = [("MA", "rb_x", "rb_ga", "vrect"), ("MB", "rb_x", "rb_gb", "vstor")]
# popra_rb's devices with a terminal on VREP or on C (which rises to VREP): hv MOS at the rated
# lengths (0.6 um n, 0.5 um p), so held to the hv rating
BLOCKER_3V3_DEVICES = [
    ("M2", "rb_c", "rb_g", "vrep"), ("MK3", "vrep", "vstor", "rb_k3"), ("MK4", "vrep", "vstor", "rb_k4"),
    ("MH", 0, "rb_gh", "vrep"), ("M2B", "rb_d2b", "rb_g", "vrep"), ("MSB", "rb_c", "rb_gb", "rb_d2b"),
    ("MK2", "rb_c", "vstor", "rb_k2"), ("MNY", "rb_y", "rb_c", 0), ("MPY", "rb_y", "rb_c", "vstor"),
]

V_RATING = 1.65      # V: lv MOS, and hv MOS shorter than the rated length (gate and drain)
V_RATING_HV = 3.3    # V: hv nMOS at 0.6 um and hv pMOS at 0.5 um or longer

# the limit bench's device groups: (name, devices, rating); every other device of the IP sits
# between VSS and VSTOR
LIMIT_GROUPS = [
    ("core", RECT_DEVICES, V_RATING),
    ("replica", REPLICA_DEVICES, V_RATING),
    ("blocker", BLOCKER_DEVICES, V_RATING),
    ("blocker_3v3", BLOCKER_3V3_DEVICES, V_RATING_HV),
]
LIMIT_NETS = sorted({n for _, devices, _ in LIMIT_GROUPS for d in devices for n in d[1:]
                     if n not in (0, "vstor")})


def terminal_peaks(w, devices, t0=None, t1=None):
    """{device: {"vgs": peak |Vgs|, "vgd": peak |Vgd|, "vds": peak |Vds|}} over the samples from t0
    to t1 (default: the whole file). Each device is (name, drain, gate, source); a net is a column
    of w, or 0 (or "0") for ground. A net without its column raises MeasureError. |Vgd| is the gate oxide's
    stress at the other end of the channel: a switching device's drain and source trade places."""
    t = w["time"]
    inside = np.ones(len(t), dtype=bool)
    if t0 is not None:
        inside &= t >= t0
    if t1 is not None:
        inside &= t <= t1
    if not np.any(inside):
        raise MeasureError("no sample in the window for the device peaks")

    def volts(net):
        if net in (0, "0"):
            return np.zeros(int(np.sum(inside)))
        if net not in w:
            raise MeasureError(f"no column for net {net!r}")
        return w[net][inside]

    out = {}
    for name, drain, gate, source in devices:
        d, g, s = volts(drain), volts(gate), volts(source)
        out[name] = {"vgs": float(np.max(np.abs(g - s))), "vgd": float(np.max(np.abs(g - d))),
                     "vds": float(np.max(np.abs(d - s)))}
    return out


def worst(peaks, key):
    """(device, value) with the largest peaks[device][key]; the first listed wins a tie."""
    name = max(peaks, key=lambda n: peaks[n][key])
    return name, peaks[name][key]


def peak_figures(peaks, prefix=""):
    """({prefix + "vgs_peak_v", ... "vds_peak_v"}, {prefix + "vgs", ...: worst device}) from
    terminal_peaks' answer."""
    figs, names = {}, {}
    for key in ("vgs", "vgd", "vds"):
        names[prefix + key], figs[f"{prefix}{key}_peak_v"] = worst(peaks, key)
    return figs, names


def rect_peaks(w, f=F_RF, cycles=RECT_CYCLES, devices=RECT_DEVICES):
    """({"vgs_peak_v", "vgd_peak_v", "vds_peak_v"}, {"vgs", "vgd", "vds": worst device}): the
    peaks over the core's devices across the rect window."""
    t1 = w["time"][-1]
    return peak_figures(terminal_peaks(w, devices, t1 - cycles / f, t1))


def crossing(y, i):
    """Fraction between samples i-1 and i where y crosses zero (0..1), linear."""
    a, b = y[i - 1], y[i]
    return 0.0 if a == b else min(1.0, max(0.0, a / (a - b)))


def at_edge(v, y, i):
    """Value of v interpolated where y crosses zero between samples i-1 and i."""
    if i == 0:
        return v[0]
    r = crossing(y, i)
    return v[i - 1] + r * (v[i] - v[i - 1])


def monitor_figures(w):
    """Thresholds from PGOOD's edges and the lowest closing of the switch over the whole ramp."""
    vs, pg, sw, vl = w["vstor"], w["pgood"], w["swon"], w["vload"]
    alive = vs > V_ALIVE
    good = alive & (pg > 0.5 * vs)
    d = np.diff(good.astype(int))
    rises = np.nonzero(d == 1)[0] + 1
    falls = np.nonzero(d == -1)[0] + 1
    if good[0]:
        raise MeasureError("PGOOD is high at the start of the ramp")
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"PGOOD rose {len(rises)} and fell {len(falls)} times; once each is required")
    if falls[0] < rises[0]:
        raise MeasureError("PGOOD fell before it rose")
    ypg = pg - 0.5 * vs
    vrise = at_edge(vs, ypg, rises[0])
    vfall = at_edge(vs, ypg, falls[0])
    closed = alive & ((sw > 0.5 * vs) | (vl > 0.5 * vs))
    starts = list(np.nonzero(np.diff(closed.astype(int)) == 1)[0] + 1)
    if closed[0]:
        starts.insert(0, 0)
    if not starts:
        raise MeasureError("the switch never closed over the ramp")
    lowest = min(vs[i] for i in starts)
    figs = {
        "vrise_v": vrise,
        "vfall_v": vfall,
        "hyst_mv": 1000.0 * (vrise - vfall),
        "close_margin_mv": 1000.0 * (lowest - vfall),
        "closings": float(len(starts)),
    }
    # the knee is a static figure: read on the slow ramps only (on the fast ones RDY sets vrise)
    top = int(np.argmax(vs))
    if vs[top] / (w["time"][top] - w["time"][0]) <= KNEE_RAMP_MAX:
        figs["lim_knee_na"] = 1e9 * knee_current(vs, w["i(vsk)"], vrise + KNEE_ABOVE_RISE)
    return figs


def knee_current(vs, isink, vknee):
    """Shunt current where the storage node first rises through vknee, before its highest point."""
    top = int(np.argmax(vs))
    above = np.nonzero(vs[: top + 1] >= vknee)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"the storage node does not rise through {vknee:.4f} V on the ramp")
    i = above[0]
    r = (vknee - vs[i - 1]) / (vs[i] - vs[i - 1])
    return isink[i - 1] + r * (isink[i] - isink[i - 1])


def switch_states(vs, sw, vl):
    """Closed (True) / open (False) at each sample: a change needs SWON and VLOAD to agree."""
    alive = vs > V_ALIVE
    both_closed = alive & (sw > 0.5 * vs) & (vl > 0.5 * vs)
    both_open = ~alive | ((sw <= 0.5 * vs) & (vl <= 0.5 * vs))
    state = np.empty(len(vs), dtype=bool)
    s = not both_open[0]          # anything short of open at release counts as closed
    for k in range(len(vs)):
        if s and both_open[k]:
            s = False
        elif not s and both_closed[k]:
            s = True
        state[k] = s
    return state


def chain_figures(w, f=F_RF):
    """Cycles and backflow charge after the release (the file's first sample)."""
    t, vs, sw, vl, ir = w["time"], w["vstor"], w["swon"], w["vload"], w["irect"]
    state = switch_states(vs, sw, vl)
    d = np.diff(state.astype(int))
    closes = list(np.nonzero(d == 1)[0] + 1)
    opens = list(np.nonzero(d == -1)[0] + 1)
    cycles = 0
    if not state[0]:
        for c in closes:
            later = [o for o in opens if o > c]
            if not later:
                continue
            o = later[0]
            v_close = np.max(vs[transition_start(vs, sw, vl, c, closing=True):c + 1])
            v_open = np.min(vs[transition_start(vs, sw, vl, o, closing=False):o + 1])
            if v_close <= V_CLOSE_MAX and v_open >= V_OPEN_MIN:
                cycles += 1
    period = 1.0 / f
    n = int(math.floor((t[-1] - t[0]) / period))
    if n < 1:
        raise MeasureError("run after release is shorter than one RF cycle")
    qback = 0.0
    edges_t = t[0] + period * np.arange(n + 1)
    open_at = np.interp(edges_t, t, (~state).astype(float))
    for k in range(n):
        a, b = edges_t[k], edges_t[k + 1]
        inside = (t >= a) & (t <= b)
        if open_at[k] < 1 or open_at[k + 1] < 1 or np.any(state[inside]):
            continue
        m = mean_over(t, ir, a, b)
        if m < 0:
            qback += -m * period
    out = {
        "cycles": float(cycles),
        "qback_pc": qback * 1e12,
        "vstor_max_v": float(np.max(vs)),
        "closed_at_release": float(state[0]),
    }
    # the worst over the run: the highest closing and the lowest reopening after the release
    if closes:
        out["vclose_v"] = float(max(
            np.max(vs[transition_start(vs, sw, vl, c, closing=True):c + 1]) for c in closes))
    if opens:
        out["vopen_v"] = float(min(
            np.min(vs[transition_start(vs, sw, vl, o, closing=False):o + 1]) for o in opens))
    return out


def transition_start(vs, sw, vl, k, closing):
    """First sample of the run before state change k in which SWON or VLOAD already says the new
    state: the closing (reopening) voltage is the highest (lowest) VSTOR from there to k."""
    alive = vs > V_ALIVE
    if closing:
        says_new = alive & ((sw > 0.5 * vs) | (vl > 0.5 * vs))
    else:
        says_new = ~alive | (sw <= 0.5 * vs) | (vl <= 0.5 * vs)
    a = k
    while a > 0 and says_new[a - 1]:
        a -= 1
    return a


def fade_figures(w, f=F_RF):
    """Charge returned from the storage node after the source's step, in pC: the sum, over whole RF
    cycles from the step, of the negative part of each cycle's mean current out of VCHG, times the
    period. The step is the last sample at which the envelope is still 1. gbm is MB's gate less half
    the storage voltage: where it is below 0 at the step, its first rise through 0 is the opening,
    and the run must reach 1 us past it (past the step where the blocker is not closed at it)."""
    t, ichg, env = w["time"], w["ichg"], w["env"]
    if env[0] < 0.999:
        raise MeasureError("the envelope is not 1 at the start: no -10 dBm settling before the step")
    after = np.nonzero(env < 0.999)[0]
    if len(after) == 0:
        raise MeasureError("the envelope never falls: the source did not step")
    k0 = after[0] - 1
    if np.any(env[after[0]:] >= 0.999):
        raise MeasureError("the envelope rises again after the step")
    period = 1.0 / f
    t0 = t[k0]
    # the window: the opening delay plus 1 us
    gbm = w["gbm"]
    t_from = t0
    if gbm[k0] < 0:
        opened = np.nonzero(gbm[k0:] > 0)[0]
        if len(opened):
            t_from = t[k0 + opened[0]]
    if t[-1] < t_from + FADE_AFTER_OPEN:
        raise MeasureError(f"the run ends {1e9 * (t[-1] - t_from):.0f} ns after the blocker's opening "
                           f"(or the step), short of the {1e9 * FADE_AFTER_OPEN:.0f} ns the window needs")
    n = int(math.floor((t[-1] - t0) / period))
    if n < 1:
        raise MeasureError("run after the step is shorter than one RF cycle")
    q = 0.0
    for k in range(n):
        m = mean_over(t, ichg, t0 + k * period, t0 + (k + 1) * period)
        if m < 0:
            q += -m * period
    return {"qreturn_pc": q * 1e12, "cycles_after_step": float(n),
            "after_open_ns": 1e9 * (t[-1] - t_from)}


def weak_figures(w, w_norf, settle=WEAK_SETTLE, window=WEAK_WINDOW):
    """Net current that the RF brings to the storage node over the window, in nA (the source's
    mean current without RF less its mean current with RF), the blocker's state changes in the
    window and the share of it closed, in %. gbm is MB's gate less half the storage voltage:
    below 0 is closed."""
    t0, t1 = settle, settle + window
    for name, ww in (("with RF", w), ("without RF", w_norf)):
        if ww["time"][0] > t0 or ww["time"][-1] < t1:
            raise MeasureError(f"the run {name} spans {1e9 * ww['time'][0]:.0f} to "
                               f"{1e9 * ww['time'][-1]:.0f} ns, short of the window's "
                               f"{1e9 * t0:.0f} to {1e9 * t1:.0f} ns")
    t, gbm = w["time"], w["gbm"]
    net = mean_over(w_norf["time"], w_norf["isrc"], t0, t1) - mean_over(t, w["isrc"], t0, t1)
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    closed = np.interp(tt, t, gbm) < 0
    changes = int(np.count_nonzero(closed[1:] != closed[:-1]))
    closed_pct = 100.0 * np.sum(np.diff(tt) * closed[:-1]) / window
    return {"net_na": 1e9 * net, "changes": float(changes), "closed_pct": closed_pct}


def cycle_means(t, x, t0, f=F_RF):
    """Mean of x over each whole RF cycle from t0 to the end: (cycle start times, means)."""
    n = int(np.floor((t[-1] - t0) * f + 1e-9))
    if n < 1:
        raise MeasureError("no whole RF cycle after the start of the window")
    edges = t0 + np.arange(n + 1) / f
    return edges[:-1], np.array([mean_over(t, x, a, b) for a, b in zip(edges[:-1], edges[1:])])


def radio_step(w):
    """Time of the first sample at which the radio's draw is off (its switch's control under 0.5)."""
    off = np.nonzero(w["radio"] < 0.5)[0]
    if len(off) == 0 or off[0] == 0:
        raise MeasureError("the radio's draw never steps off, or is off from the start")
    return w["time"][off[0]]


def limit_peaks(w, groups=LIMIT_GROUPS):
    """({group}_vgs_peak_v ... {group}_vpeak_v for each group, {"{group}_vgs": worst device, ...}) over
    the samples from the radio's step to the end: the limiter sinking the whole surplus."""
    t_step = radio_step(w)
    figs, names = {}, {}
    for group, devices, _ in groups:
        peaks = terminal_peaks(w, devices, t_step, w["time"][-1])
        group_figs, group_names = peak_figures(peaks, group + "_")
        figs.update(group_figs)
        figs[f"{group}_vpeak_v"] = max(group_figs.values())
        names.update(group_names)
    return figs, names


def limit_figures(w, f=F_RF, window=LIMIT_WINDOW):
    """VSTOR's highest value after the radio's draw steps off, its settled value, the shunt
    current's ringing. The run counts only with RDY high, the switch closed and the radio on
    before the step."""
    t, vs, vl, rdy, isink = (w[k] for k in ("time", "vstor", "vload", "rdy", "isink"))
    t_step = radio_step(w)
    if t_step - t[0] < window or t[-1] - t_step < 5 * window:
        raise MeasureError("the run does not hold a window before the step and five after it")
    before = (t >= t_step - window) & (t < t_step)
    if not np.all(rdy[before] > 0.5 * vs[before]):
        raise MeasureError("RDY is low before the step")
    if not np.all(vl[before] > 0.5 * vs[before]):
        raise MeasureError("the switch is open before the step: the radio draws nothing")
    i_before = mean_over(t, isink, t_step - window, t_step)
    t_end = t[-1]
    i_end = mean_over(t, isink, t_end - window, t_end)
    v_end = mean_over(t, vs, t_end - window, t_end)
    v_prev = mean_over(t, vs, t_end - 2 * window, t_end - window)
    step = i_end - i_before
    if step <= 0:
        raise MeasureError("the shunt current does not grow after the radio's draw steps off")
    _, ic = cycle_means(t, isink, t_step, f)
    k = int(np.argmax(ic))
    undershoot = max(0.0, i_end - float(np.min(ic[k:])))
    after = t > t_step
    return {
        "vmax_after_v": float(np.max(vs[after])),
        "vend_v": v_end,
        "vend_drift_mv": 1000.0 * (v_end - v_prev),
        "isink_before_ua": 1e6 * i_before,
        "isink_end_ua": 1e6 * i_end,
        "ring_pct": 100.0 * undershoot / step,
        "overshoot_pct": 100.0 * max(0.0, float(ic[k]) - i_end) / step,
    }

def first_rise(t, y, alive):
    """(index, time) of the first sample where y is above 0 and `alive` holds, the time taken
    linearly where y crosses 0 just before it; (None, None) if there is none. Where y was already
    above 0 in the sample before (alive only from this one, or the run's first sample), the time is
    that sample's own."""
    up = alive & (y > 0)
    hits = np.nonzero(up)[0]
    if len(hits) == 0:
        return None, None
    k = hits[0]
    if k == 0 or y[k - 1] > 0:
        return k, t[k]
    return k, at_edge(t, y, k)


def coldstart_figures(w, run_s):
    """Highest VSTOR, its time, the times past 1.32 and 1.65 V, RDY's rise and the first closing."""
    t, vs, rdy, sw, vl, ichg = w["time"], w["vstor"], w["rdy"], w["swon"], w["vload"], w["ichg"]
    if t[0] > 0.1e-9:
        raise MeasureError(f"the file starts at {1e9 * t[0]:.3g} ns, not at the cold start")
    if t[-1] < run_s * (1 - 1e-6):
        raise MeasureError(f"the run ends at {1e6 * t[-1]:.4g} us, short of the row's {1e6 * run_s:.4g} us")
    everywhere = np.ones(len(t), dtype=bool)
    _, t_cal = first_rise(t, vs - V_CAL, everywhere)
    if t_cal is None:
        raise MeasureError(f"VSTOR never reached {V_CAL} V: the run cannot show a missing clamp")
    c_node = mean_over(t, ichg, t[0], t_cal) * (t_cal - t[0]) / V_CAL
    q_in = mean_over(t, ichg, t[0], t[-1]) * (t[-1] - t[0])
    q_need = c_node * V_GATE_RATING
    if q_in < q_need:
        raise MeasureError(f"{1e12 * q_in:.4g} pC reached the storage node, short of the {1e12 * q_need:.4g} pC "
                           f"that take its {1e12 * c_node:.4g} pF past {V_GATE_RATING} V: the run cannot show "
                           "a missing clamp")
    k = int(np.argmax(vs))
    out = {"vstor_max_v": float(vs[k]), "t_vmax_us": 1e6 * t[k], "q_in_pc": 1e12 * q_in,
           "c_node_pf": 1e12 * c_node}
    for name, level in (("t_1v32_us", V_MAIN_SPAN), ("t_1v65_us", V_GATE_RATING)):
        _, tx = first_rise(t, vs - level, everywhere)
        if tx is not None:
            out[name] = 1e6 * tx
    alive = vs > V_ALIVE
    _, t_rdy = first_rise(t, rdy - 0.5 * vs, alive)
    if t_rdy is not None:
        out["t_rdy_us"] = 1e6 * t_rdy
    k_close, t_close = first_rise(t, vl - 0.5 * vs, alive)
    if k_close is not None:
        out["t_close_us"] = 1e6 * t_close
        out["vstor_close_v"] = float(np.max(vs[transition_start(vs, sw, vl, k_close, closing=True):k_close + 1]))
    return out


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set (signoff sets it from the row's conditions)")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name}={value!r} is not a number") from None


COLUMNS = {
    "rect": ["vin", "iin", "vport", "iport", "vout", "iout"] + RECT_NETS,
    "monitor": ["v(vstor)", "v(pgood)", "v(swon)", "v(vload)", "i(vsk)"],
    "chain": ["vstor", "swon", "vload", "irect"],
    "fade": ["ichg", "env", "gbm"],
    "weak": ["isrc", "gbm"],
    "limit": ["vstor", "vload", "rdy", "radio", "isink"] + LIMIT_NETS,
    "coldstart": ["vstor", "rdy", "swon", "vload", "pgood", "ichg"],
}


def plain(w):
    """v(node) -> node, for the monitor and chain files."""
    return {k[2:-1] if k.startswith("v(") and k.endswith(")") else k: v for k, v in w.items()}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COLUMNS:
        print("usage: python3 -m popra.measure " + "|".join(COLUMNS) + " [FILE]", file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        if len(argv) == 3:
            path = argv[2]
        else:
            run = os.environ.get("SIGNOFF_DIR")
            if not run:
                raise MeasureError("SIGNOFF_DIR is not set and no file was given")
            path = os.path.join(run, f"{kind}.txt")
        w = plain(read_wrdata(path, COLUMNS[kind]))
        worst_devices = {}
        if kind == "rect":
            figs = rect_figures(w, env_float("SIGNOFF_PIN_DBM"))
            peaks, worst_devices = rect_peaks(w)
            figs.update(peaks)
        elif kind == "monitor":
            figs = monitor_figures(w)
        elif kind == "fade":
            figs = fade_figures(w)
        elif kind == "weak":
            # the run without RF beside the file: weak_norf.txt
            norf = os.path.join(os.path.dirname(path), "weak_norf.txt")
            figs = weak_figures(w, read_wrdata(norf, ["isrc"]))
        elif kind == "limit":
            figs = limit_figures(w)
            # the devices that RF drives; popra_bias, popra_mon, popra_lim, popra_sw and popra_rb's
            # sinks, mirror and gate logic sit between VSS and VSTOR, which the limiter holds under
            # 1.31 V (row lim_top_settled) and vmax_after_v gives for this run
            peaks, worst_devices = limit_peaks(w)
            figs.update(peaks)
        elif kind == "coldstart":
            figs = coldstart_figures(w, 1e-6 * env_float("SIGNOFF_RUN_US"))
        else:
            figs = chain_figures(w)
    except MeasureError as e:
        print(f"measure {kind}: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    # names carry no ' = ': signoff judges every 'name = number' line
    for key, device in worst_devices.items():
        print(f"worst {key}: {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
