"""POPRA's behavioural model: source and L-match, the three-stage rectifier as a large-signal
two-port fitted to block runs, the blocker's drop, the storage node and the monitor's thresholds."""
import csv
import json
import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

F_RF = 880e6                   # carrier, Hz
OMEGA = 2 * math.pi * F_RF
N_STAGES = 3
R_SOURCE = 50.0                # differential source, ohm
Q_L = 40.0                     # the match inductors' quality factor at 880 MHz
L_MATCH = 35.93e-9             # series inductor a leg (benches/lmatch.sp)
C_SHUNT = 0.315e-12            # shunt capacitor across the port (benches/lmatch.sp)
C_BENCH = 2e-12                # the rect bench's hold capacitor beside VRECT
C_HOLD = 3.76e-12              # the core's own hold capacitor on VRECT (25 x 100 um cmim)
V_SPAN_MAX = 1.32              # the lv gates on VSTOR: highest storage voltage


class ModelError(Exception):
    """A block run or a fit cannot give the model's parameters."""


@dataclass
class Characteristic:
    """The rectifier core at one port amplitude vp (differential peak, V).

    Output: io = i_sc (1 - (vo / v_oc)^gamma), from the short-circuit current i_sc down to zero at
    the open-circuit voltage v_oc (N stages of v_oc / N each). Port: the power drawn is the open-
    circuit loss p_0 plus the output current lifted through v_lift (at most v_oc: the stages'
    conduction drop), p_in = p_0 + v_lift io; the capacitance grows with the charge the stages
    pass, c_in = c_0 + tau io.
    """
    vp: float
    v_oc: float
    i_sc: float
    gamma: float
    v_lift: float
    p_0: float
    c_0: float
    tau: float


def output_current(ch, vo):
    if ch.v_oc <= 0:
        return 0.0 * np.asarray(vo, dtype=float)
    return ch.i_sc * (1 - (np.maximum(np.asarray(vo, dtype=float), 0.0) / ch.v_oc) ** ch.gamma)


def fit_characteristic(vp, vo, io, p_in, c_in):
    """Characteristic at one amplitude from forward points (io > 0) at several output voltages."""
    vo, io, p_in, c_in = (np.asarray(x, dtype=float) for x in (vo, io, p_in, c_in))
    if vo.size < 3 or not (vo.size == io.size == p_in.size == c_in.size):
        raise ModelError(f"vp = {vp} V: {vo.size} points, at least 3 equal-length columns needed")
    if np.any(io <= 0) or np.any(vo < 0):
        raise ModelError(f"vp = {vp} V: forward points only (io > 0, vo >= 0)")
    if np.ptp(vo) <= 0:
        raise ModelError(f"vp = {vp} V: the output voltages must differ")

    def residual(x):
        ch = Characteristic(vp, x[0], math.exp(x[1]), x[2], 0, 0, 0, 0)
        return (output_current(ch, vo) - io) / io

    start = [1.1 * vo.max() + 0.01, math.log(1.2 * io.max()), 1.5]
    bounds = ([vo.max() * (1 + 1e-6), math.log(io.max()) - 1e-9, 0.1],
              [20.0, math.log(io.max()) + 10, 8.0])
    fit = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=4000)
    if not fit.success:
        raise ModelError(f"vp = {vp} V: output fit did not converge: {fit.message}")
    v_oc, i_sc, gamma = fit.x[0], math.exp(fit.x[1]), fit.x[2]
    a = np.column_stack([np.ones_like(io), io])
    (p_0, v_lift), *_ = np.linalg.lstsq(a, p_in, rcond=None)
    (c_0, tau), *_ = np.linalg.lstsq(a, c_in, rcond=None)
    return Characteristic(float(vp), float(v_oc), float(i_sc), float(gamma), float(v_lift),
                          float(p_0), float(c_0), float(tau))


def interpolate(x, xs, ys, log=False):
    """ys(x), piecewise linear in xs (in log ys if log), extended linearly past both ends."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if log:
        ys = np.log(ys)
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))
    y = ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    return math.exp(y) if log else float(y)


class Rectifier:
    """The rectifier core over port amplitude: characteristics at two or more amplitudes,
    interpolated between them (the short-circuit current in log)."""

    def __init__(self, characteristics):
        self.characteristics = sorted(characteristics, key=lambda ch: ch.vp)
        if len(self.characteristics) < 2:
            raise ModelError("the rectifier needs characteristics at two amplitudes or more")
        vps = [ch.vp for ch in self.characteristics]
        if len(set(vps)) != len(vps):
            raise ModelError("two characteristics at the same amplitude")

    def at(self, vp):
        """Characteristic at amplitude vp."""
        chs = self.characteristics
        xs = [ch.vp for ch in chs]

        def value(name, log=False, extend=True):
            ys = [getattr(ch, name) for ch in chs]
            x = vp if extend else min(max(vp, xs[0]), xs[-1])
            return interpolate(x, xs, ys, log)
        # past the characterised amplitudes only the open-circuit voltage, the short-circuit
        # current and the open-circuit loss are extended; the shape and the port's terms are held
        return Characteristic(float(vp), max(value("v_oc"), 0.0), value("i_sc", log=True),
                              value("gamma", extend=False), value("v_lift", extend=False),
                              max(value("p_0"), 0.0), value("c_0", extend=False),
                              value("tau", extend=False))

    @property
    def vp_range(self):
        return self.characteristics[0].vp, self.characteristics[-1].vp

    def v_oc(self, vp):
        return self.at(vp).v_oc

    def i_out(self, vp, vo):
        return float(output_current(self.at(vp), vo))

    def p_in(self, vp, vo):
        ch = self.at(vp)
        return ch.p_0 + ch.v_lift * float(output_current(ch, vo))

    def admittance(self, vp, vo):
        """Large-signal port admittance (fundamental current over voltage), S."""
        ch = self.at(vp)
        io = float(output_current(ch, vo))
        return 2 * (ch.p_0 + ch.v_lift * io) / vp ** 2 + 1j * OMEGA * (ch.c_0 + ch.tau * max(io, 0.0))


def fit_rectifier(runs):
    """Rectifier from block runs: rows of vp, vo, io, p_in, c_in; forward points (io > 0) at
    three output voltages or more for each amplitude."""
    runs = np.asarray(runs, dtype=float)
    if runs.ndim != 2 or runs.shape[1] != 5 or not np.all(np.isfinite(runs)):
        raise ModelError("block runs: expected finite rows of vp, vo, io, p_in, c_in")
    characteristics = []
    for vp in np.unique(runs[:, 0]):
        rows = runs[(runs[:, 0] == vp) & (runs[:, 2] > 0)]
        characteristics.append(fit_characteristic(vp, *rows[:, 1:].T))
    return Rectifier(characteristics)


# ---- source and L-match ----

def source_emf(p_av):
    """Open-circuit differential peak of the 50 ohm source with available power p_av, V."""
    return math.sqrt(8 * R_SOURCE * p_av)


def series_arm(l_match=L_MATCH, q_l=Q_L):
    """Both series inductors with their loss, ohm."""
    return 2 * (1j * OMEGA * l_match + OMEGA * l_match / q_l)


def port_voltage(v_emf, y_rect, l_match=L_MATCH, c_shunt=C_SHUNT, q_l=Q_L):
    """Differential port amplitude (complex) for a rectifier admittance y_rect behind the match."""
    z_port = 1 / (y_rect + 1j * OMEGA * c_shunt)
    return v_emf * z_port / (z_port + R_SOURCE + series_arm(l_match, q_l))


def s11_db(y_rect, l_match=L_MATCH, c_shunt=C_SHUNT, q_l=Q_L):
    z = series_arm(l_match, q_l) + 1 / (y_rect + 1j * OMEGA * c_shunt)
    return 20 * math.log10(max(abs((z - R_SOURCE) / (z + R_SOURCE)), 1e-15))


# ---- operating point ----

@dataclass
class OperatingPoint:
    vp: float          # port amplitude, V
    vo: float          # rectifier output, V
    io: float          # output current, A
    p_av: float        # available source power, W
    p_out: float       # DC power into the load, W
    pce_pct: float
    zin: complex       # large-signal port impedance, ohm
    s11_db: float
    ripple_v: float    # peak-to-peak output ripple at twice the carrier


def output_voltage(rect, vp, load_ohm=None, i_load=None):
    """Rectifier output at port amplitude vp into a resistance, or into a fixed current."""
    v_oc = float(rect.v_oc(vp))
    if v_oc <= 0:
        return 0.0

    def balance(vo):
        drawn = vo / load_ohm if load_ohm is not None else i_load
        return float(rect.i_out(vp, vo)) - drawn

    if balance(0.0) <= 0:
        return 0.0
    return brentq(balance, 0.0, v_oc, xtol=1e-7)


def operating_point(rect, pin_dbm, load_ohm=None, vo=None, c_out=C_HOLD + C_BENCH,
                    l_match=L_MATCH, c_shunt=C_SHUNT):
    """Operating point at pin_dbm into load_ohm, or with the output held at vo."""
    p_av = 1e-3 * 10 ** (pin_dbm / 10)
    v_emf = source_emf(p_av)

    def output(vp):
        return vo if vo is not None else output_voltage(rect, vp, load_ohm)

    def mismatch(vp):
        y = complex(rect.admittance(vp, output(vp)))
        return abs(port_voltage(v_emf, y, l_match, c_shunt)) - vp

    # the first amplitude, from below, at which the port takes all that the source can drive
    grid = np.geomspace(1e-3, 40 * v_emf, 81)
    above = [mismatch(vp) > 0 for vp in grid]
    k = next((i for i in range(1, grid.size) if above[i - 1] and not above[i]), None)
    if k is None:
        raise ModelError(f"no port amplitude balances the source at {pin_dbm} dBm")
    vp = brentq(mismatch, grid[k - 1], grid[k], xtol=1e-7)
    v_out = output(vp)
    io = float(rect.i_out(vp, v_out))
    y = complex(rect.admittance(vp, v_out))
    p_out = v_out * io
    return OperatingPoint(vp, v_out, io, p_av, p_out, 100 * p_out / p_av, 1 / y,
                          s11_db(y, l_match, c_shunt), io / (2 * F_RF * c_out))


def pce_pct(rect, pin_dbm, load_ohm, **kw):
    return operating_point(rect, pin_dbm, load_ohm, **kw).pce_pct


# ---- storage node, blocker and monitor ----

@dataclass
class Thresholds:
    """The monitor's rising and falling thresholds: spread over corners and temperature, mismatch sigma."""
    vrise_min: float
    vrise_max: float
    vfall_min: float
    vfall_max: float
    sigma_rise: float

    def highest_closing(self, k=3.0):
        return self.vrise_max + k * self.sigma_rise

    def lowest_closing(self, k=3.0):
        return self.vrise_min - k * self.sigma_rise


def thresholds_from_values(path):
    """Thresholds from a whole run's spec/values.csv: vrise and hyst at each corner and
    temperature, and the 3-sigma bounds of vrise_mc (sigma = their span over 6, worst temperature)."""
    rise, hyst, mc = [], [], {}
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise ModelError(f"{path}: {e}") from e
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError) as e:
            raise ModelError(f"{path}: unreadable row {row}") from e
        if name == "vrise":
            rise.append(value)
        elif name == "hyst":
            hyst.append(value / 1000)
        elif name == "vrise_mc":
            mc.setdefault(where, []).append(value)
    if not rise or not hyst or not mc or any(len(v) != 2 for v in mc.values()):
        raise ModelError(f"{path}: vrise, hyst and vrise_mc (two bounds a temperature) are needed")
    sigma = max((max(v) - min(v)) / 6 for v in mc.values())
    return Thresholds(min(rise), max(rise), min(rise) - max(hyst), max(rise) - min(hyst), sigma)


def charging_curve(rect, pin_dbm, r_blocker=0.0, points=40):
    """(storage voltages, currents into the storage node) from 0 V up to the open-circuit output:
    the rectifier's output current at each voltage, behind the blocker's pass pair (resistance
    r_blocker, whose drop raises the rectifier's output by io r_blocker)."""
    v_oc = operating_point(rect, pin_dbm, load_ohm=math.inf).vo
    v_store = np.linspace(0.0, v_oc, points)
    current = np.zeros(points)
    for k, v in enumerate(v_store[:-1]):
        io = operating_point(rect, pin_dbm, vo=v).io
        if r_blocker and io > 0:
            io = operating_point(rect, pin_dbm, vo=min(v + io * r_blocker, v_oc)).io
        current[k] = max(io, 0.0)
    return v_store, current


def cold_start(rect, pin_dbm, c_store, t_rdy, v_close, r_blocker=0.0, i_draw=0.0, t_max=1.0,
               curve=None, v_clamp=math.inf):
    """(time of the first closing, storage voltage then), from 0 V: the monitor closes at v_close
    but not before RDY (t_rdy after the start); (inf, voltage at t_max) if it never closes.
    The storage node charges as C dV/dt = I(V) - i_draw; until RDY the limiter's coarse clamp
    takes the surplus at v_clamp (an ideal clamp: its overshoot on fast edges is the
    transistors'), after RDY the precise limiter's knee lies above the closing threshold."""
    v_store, current = curve or charging_curve(rect, pin_dbm, r_blocker)

    def rate(t, v):
        net = np.interp(v[0], v_store, current) - i_draw
        if t < t_rdy and v[0] >= v_clamp and net > 0:
            net = 0.0
        return [net / c_store]

    def reach(t, v):
        return v[0] - v_close
    reach.terminal = True
    reach.direction = 1
    sol = solve_ivp(rate, (0.0, t_max), [0.0], events=reach, rtol=1e-8, atol=1e-10,
                    max_step=t_max / 1000)
    if not sol.success:
        raise ModelError(f"cold start at {pin_dbm} dBm, {c_store:.3g} F: {sol.message}")
    if sol.t_events[0].size == 0:
        return math.inf, float(sol.y[0, -1])
    t_cross = float(sol.t_events[0][0])
    if t_cross >= t_rdy:
        return t_cross, v_close
    # RDY still low: the storage node goes on charging until RDY rises
    after = solve_ivp(rate, (0.0, t_rdy), [0.0], rtol=1e-8, atol=1e-10, max_step=t_rdy / 200)
    return t_rdy, float(after.y[0, -1])


def least_storage(rect, pin_dbm, t_rdy, v_close, r_blocker=0.0, i_draw=0.0,
                  v_max=V_SPAN_MAX, c_range=(1e-12, 1e-3), v_clamp=math.inf):
    """Least storage capacitance whose first closing is at or under v_max, F."""
    curve = charging_curve(rect, pin_dbm, r_blocker)

    def excess(log_c):
        return cold_start(rect, pin_dbm, math.exp(log_c), t_rdy, v_close, i_draw=i_draw,
                          curve=curve, v_clamp=v_clamp)[1] - v_max

    lo, hi = (math.log(c) for c in c_range)
    if excess(lo) <= 0:
        return c_range[0]
    if excess(hi) > 0:
        raise ModelError(f"no storage capacitance up to {c_range[1]:.3g} F holds {v_max} V")
    return math.exp(brentq(excess, lo, hi, xtol=1e-4))


def least_draw(rect, pin_dbm, r_blocker=0.0, v_max=V_SPAN_MAX):
    """Least steady radio draw through the closed switch that holds the storage node at v_max, A."""
    v_store, current = charging_curve(rect, pin_dbm, r_blocker)
    return float(np.interp(v_max, v_store, current))


def worst(values, key=lambda v: v):
    """The value that is worst (largest by key); the first one on a tie."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst of")
    best = values[0]
    for v in values[1:]:
        if key(v) > key(best):
            best = v
    return best


def save(rect, path):
    with open(path, "w") as f:
        json.dump([asdict(ch) for ch in rect.characteristics], f, indent=1)


def load(path):
    try:
        with open(path) as f:
            return Rectifier([Characteristic(**ch) for ch in json.load(f)])
    except (OSError, ValueError, TypeError) as e:
        raise ModelError(f"{path}: no model parameters ({e})") from e
