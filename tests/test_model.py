import math

import numpy as np
import pytest

from popra import measure, model, model_bench


def synthetic(vp, v_oc, i_sc, gamma, v_lift, p_0, c_0, tau):
    return model.Characteristic(vp, v_oc, i_sc, gamma, v_lift, p_0, c_0, tau)


KNOWN = [
    synthetic(0.4, 1.10, 3e-6, 1.2, 1.00, 2e-7, 110e-15, 1.0e-9),
    synthetic(0.7, 1.80, 9e-5, 1.5, 1.70, 8e-6, 120e-15, 2.5e-10),
    synthetic(1.0, 2.35, 3.8e-4, 1.9, 2.20, 6e-5, 125e-15, 2.6e-10),
]


def runs_of(characteristics, fractions=(0.1, 0.35, 0.6, 0.8)):
    rows = []
    for ch in characteristics:
        for k in fractions:
            vo = k * ch.v_oc
            io = float(model.output_current(ch, vo))
            rows.append((ch.vp, vo, io, ch.p_0 + ch.v_lift * io, ch.c_0 + ch.tau * io))
    return rows


def test_synthetic_characteristic_recovered():
    rect = model.fit_rectifier(runs_of(KNOWN))
    for got, want in zip(rect.characteristics, KNOWN):
        for name in ("v_oc", "i_sc", "gamma", "v_lift", "p_0", "c_0", "tau"):
            assert getattr(got, name) == pytest.approx(getattr(want, name), rel=1e-4), name


def test_interpolation_between_and_past_the_amplitudes():
    rect = model.Rectifier(KNOWN)
    mid = rect.at(0.85)
    assert mid.v_oc == pytest.approx((1.80 + 2.35) / 2)
    assert mid.i_sc == pytest.approx(math.sqrt(9e-5 * 3.8e-4))      # geometric: log interpolation
    assert rect.at(1.3).v_oc == pytest.approx(2.35 + 0.3 * (2.35 - 1.80) / 0.3)


def test_lossless_conjugate_match_delivers_the_available_power():
    r_port = 4000.0
    q = math.sqrt(r_port / model.R_SOURCE - 1)
    l_leg = model.R_SOURCE * q / model.OMEGA / 2
    c_shunt = q / (r_port * model.OMEGA)
    p_av = 1e-4
    v = model.port_voltage(model.source_emf(p_av), 1 / r_port, l_leg, c_shunt, q_l=math.inf)
    assert abs(v) ** 2 / (2 * r_port) == pytest.approx(p_av, rel=1e-9)
    assert model.s11_db(1 / r_port, l_leg, c_shunt, q_l=math.inf) < -100


def test_inductor_loss_costs_power():
    r_port = 4000.0
    q = math.sqrt(r_port / model.R_SOURCE - 1)
    l_leg = model.R_SOURCE * q / model.OMEGA / 2
    c_shunt = q / (r_port * model.OMEGA)
    v = model.port_voltage(model.source_emf(1e-4), 1 / r_port, l_leg, c_shunt, q_l=40)
    delivered = abs(v) ** 2 / (2 * r_port) / 1e-4
    # an L-match of loaded Q q loses about q / Q_L of the power in its inductors
    assert delivered == pytest.approx(1 / (1 + q / 40), rel=0.02)


def test_operating_point_balances_the_load():
    rect = model.Rectifier(KNOWN)
    op = model.operating_point(rect, -10, 50e3)
    assert op.io == pytest.approx(op.vo / 50e3, rel=1e-5)
    assert op.pce_pct == pytest.approx(100 * op.vo ** 2 / 50e3 / 1e-4, rel=1e-5)
    assert op.vo < rect.v_oc(op.vp)
    # more load current, lower output
    assert model.operating_point(rect, -10, 10e3).vo < op.vo


def write_block(path, vp, current, phase, io=2e-5, cycles=model_bench.CYCLES, steps=200):
    f = measure.F_RF
    t = np.arange(cycles * steps + 1) / (steps * f)
    vport = vp * np.cos(2 * math.pi * f * t)
    iport = current * np.cos(2 * math.pi * f * t + phase)
    iout = np.full_like(t, io)
    with open(path, "w") as out:
        out.write("time vport iport iout\n")
        for row in zip(t, vport, iport, iout):
            out.write(" ".join(f"{x:.12e}" for x in row) + "\n")


@pytest.mark.parametrize("phase", [0.9, -0.6])
def test_block_run_gives_power_and_both_signs_of_reactance(tmp_path, phase):
    path = tmp_path / "block.txt"
    write_block(path, 0.8, 2e-4, phase)
    vp, vo, io, p_in, c_in = model_bench.reduce_block(str(path), 0.8, 1.2)
    assert io == pytest.approx(2e-5, rel=1e-9)
    assert p_in == pytest.approx(0.5 * 0.8 * 2e-4 * math.cos(phase), rel=1e-3)
    # a leading current is a capacitance, a lagging one a negative capacitance (inductive)
    y_imag = 2e-4 / 0.8 * math.sin(phase)
    assert c_in == pytest.approx(y_imag / model.OMEGA, rel=1e-3)
    assert (c_in > 0) == (phase > 0)


def test_empty_block_run_fails(tmp_path):
    path = tmp_path / "block.txt"
    path.write_text("")
    with pytest.raises(model.ModelError, match="empty"):
        model_bench.reduce_block(str(path), 0.8, 1.2)


def test_garbled_block_run_fails(tmp_path):
    path = tmp_path / "block.txt"
    path.write_text("time vport iport iout\n0 1 2 x\n1e-9 1 2 3\n")
    with pytest.raises(model.ModelError):
        model_bench.reduce_block(str(path), 0.8, 1.2)


def test_truncated_block_run_fails(tmp_path):
    path = tmp_path / "block.txt"
    write_block(path, 0.8, 2e-4, 0.5, cycles=60)
    with pytest.raises(model.ModelError, match="RF cycles"):
        model_bench.reduce_block(str(path), 0.8, 1.2)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no waveform file"):
        model_bench.reduce_block(str(tmp_path / "none.txt"), 0.8, 1.2)


def test_fit_needs_three_forward_points_an_amplitude():
    rows = runs_of(KNOWN)
    rows = [r for r in rows if not (r[0] == 0.7 and r[1] > 0.5 * 1.8)]   # two points left at 0.7 V
    with pytest.raises(model.ModelError, match="at least 3"):
        model.fit_rectifier(rows)


def test_fit_rejects_non_finite_rows():
    rows = runs_of(KNOWN)
    rows[3] = (0.4, float("nan"), 1e-6, 1e-6, 1e-13)
    with pytest.raises(model.ModelError, match="finite"):
        model.fit_rectifier(rows)


def test_saved_parameters_load_back(tmp_path):
    rect = model.Rectifier(KNOWN)
    model.save(rect, tmp_path / "p.json")
    again = model.load(tmp_path / "p.json")
    assert again.characteristics == rect.characteristics
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "bad.json")


def test_worst_in_both_orders():
    assert model.worst([1.0, 3.0]) == 3.0
    assert model.worst([3.0, 1.0]) == 3.0
    assert model.worst([("a", 2.0), ("b", 5.0)], key=lambda v: v[1]) == ("b", 5.0)
    assert model.worst([("b", 5.0), ("a", 2.0)], key=lambda v: v[1]) == ("b", 5.0)
    with pytest.raises(model.ModelError):
        model.worst([])


VALUES = """row,where,value,unit,netlist
vrise,tt temp=27,1.15,V,schematic
vrise,ff_hot temp=70,1.12,V,schematic
hyst,tt temp=27,72,mV,schematic
hyst,ff_hot temp=70,70,mV,schematic
vrise_mc,"tt temp=27, 3sigma of 30 samples",1.11,V,schematic
vrise_mc,"tt temp=27, 3sigma of 30 samples",1.17,V,schematic
vrise_mc,"tt temp=70, 3sigma of 30 samples",1.10,V,schematic
vrise_mc,"tt temp=70, 3sigma of 30 samples",1.18,V,schematic
"""


def test_thresholds_from_a_whole_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    th = model.thresholds_from_values(path)
    assert (th.vrise_min, th.vrise_max) == (1.12, 1.15)
    assert th.vfall_min == pytest.approx(1.12 - 0.072)
    assert th.sigma_rise == pytest.approx(0.08 / 6)        # the wider temperature
    assert th.highest_closing() == pytest.approx(1.15 + 0.04)


def test_thresholds_need_every_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(ln for ln in VALUES.splitlines() if not ln.startswith("hyst")))
    with pytest.raises(model.ModelError, match="needed"):
        model.thresholds_from_values(path)
    with pytest.raises(model.ModelError):
        model.thresholds_from_values(tmp_path / "none.csv")


def test_cold_start_waits_for_rdy():
    rect = model.Rectifier(KNOWN)
    # a small capacitor crosses the threshold early, so the closing waits for RDY above it
    t, v = model.cold_start(rect, -10, 100e-12, t_rdy=210e-6, v_close=1.15)
    assert t == 210e-6 and v > 1.15
    t_big, v_big = model.cold_start(rect, -10, 1e-6, t_rdy=210e-6, v_close=1.15)
    assert t_big > 210e-6 and v_big == 1.15
    c_min = model.least_storage(rect, -10, 210e-6, 1.15)
    assert model.cold_start(rect, -10, c_min * 1.01, 210e-6, 1.15)[1] <= model.V_SPAN_MAX
    assert model.cold_start(rect, -10, c_min * 0.9, 210e-6, 1.15)[1] > model.V_SPAN_MAX


def test_cold_start_held_by_the_clamp_until_rdy():
    rect = model.Rectifier(KNOWN)
    # unclamped, 100 pF at -10 dBm passes 1.32 V before RDY; the clamp holds it at its level
    assert model.cold_start(rect, -10, 100e-12, t_rdy=210e-6, v_close=1.15)[1] > model.V_SPAN_MAX
    t, v = model.cold_start(rect, -10, 100e-12, t_rdy=210e-6, v_close=1.15, v_clamp=1.25)
    assert t == pytest.approx(210e-6)
    assert v == pytest.approx(1.25, abs=0.005)
    # a clamp under the threshold: the node waits there for RDY, then rises to the threshold
    t, v = model.cold_start(rect, -10, 100e-12, t_rdy=210e-6, v_close=1.15, v_clamp=1.05)
    assert t > 210e-6 and v == 1.15
    # a clamp under the span's top: any capacitor will do; above it, the unclamped least holds
    assert model.least_storage(rect, -10, 210e-6, 1.15, v_clamp=1.25) == 1e-12
    c_free = model.least_storage(rect, -10, 210e-6, 1.15)
    assert model.least_storage(rect, -10, 210e-6, 1.15, v_clamp=1.6) == pytest.approx(c_free, rel=0.01)
