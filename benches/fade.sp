* fade: charge returned from the storage node at 1.15 V after the source steps from -10 dBm to {pin_to_dbm}, popra_rect and popra_rb, RDY from popra_bias or held low ({rdy_low})
.include benches/lmatch.sp

* source, stepped at tstep; the run lasts after_ns from the step, at least the opening delay plus 1 us (measure.py)
* 1 ns envelope edge: the step within one RF cycle
* 300 ns at -10 dBm: the blocker closes within 100 ns and VREP, held near the storage voltage by
* the replica's exponential load, settles within 150 ns; vrep_drift_mv shows it settled
.param tstep=300n tend={tstep+after_ns*1n}
.csparam tstep={tstep}
.csparam tend={tend}
.csparam rdylow={rdy_low}
.param ahi={10*sqrt(1e-3*10**(-10/10))} alo={10*sqrt(1e-3*10**(pin_to_dbm/10))}
.param w0={2*3.14159265358979*880e6}
VENV env 0 PWL(0 1 {tstep} 1 {tstep+1n} 0)
BSP spi 0 V = ({alo} + ({ahi}-{alo})*v(env)) * sin({w0}*time)
BSN sni 0 V = -({alo} + ({ahi}-{alo})*v(env)) * sin({w0}*time)
RSP spi sp 25
RSN sni sn 25
XLM sp sn rfp rfn lmatch

* rectifier and blocker
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vstor ibp rdyx 0 popra_rb
VAM vchg vstor 0

* storage node
VST vs0 0 1.15
RST vs0 vstor 10

* bias, loaded by popra_mon's two gates on it (its local-bias pMOS on IBP, its comparator's pMOS
* on VREF): popra_mon drives nothing the blocker's return depends on, and its 45 devices cost a
* quarter of the run (design notes, "the fade bench without popra_mon")
* RDY reaches the blocker, or is held low
XB vstor 0 vref ibp rdy popra_bias
XMIB mnb ibp vstor vstor sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RMNB mnb 0 1meg
XMIV mx vref mcs mcs sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMCS mcs 0 0.7
RMX mx 0 1meg
RRA rdy rdyx {rdy_low > 0.5 ? 1e12 : 1}
RRB rdyx 0 {rdy_low > 0.5 ? 1k : 1e12}

* forced operating point
* IBP and N1 per corner, from 1.5 ms runs at 1.15 V
.param ibp0={vdd > 1.25 ? 0.912 : (vdd < 1.0 ? 0.785 : 0.844)}
.param n10={vdd > 1.25 ? 0.079 : (vdd < 1.0 ? 0.180 : 0.132)}
.param vr0={rdy_low > 0.5 ? 1.60 : 1.16}
.ic v(ibp)={ibp0} v(xb.n1)={n10} v(xb.y)=1.15 v(xb.x)=0 v(xb.r)=1.15 v(xb.rb)=0 v(rdy)=1.15
+ v(xb.z)=0.03 v(xb.zb)=1.15 v(xb.zd)=0 v(vref)=0.375
+ v(vrect)={vr0} v(xdut.v1)={vr0/3} v(xdut.v2)={2*vr0/3}

.control
set num_threads=1
save v(vstor) v(xrb.gb) v(xrb.vrep) v(vrect) v(env) i(vam)
* fixed maximum step of period/40; written from the step on
tran 28.41p $&tend 0 28.41p
let ichg = i(vam)
* state at the step: 1 = closed (MB's gate below half the storage voltage)
meas tran gb_step find v(xrb.gb) at=$&tstep
meas tran vs_step find v(vstor) at=$&tstep
let rb_closed_at_step = gb_step lt 0.5*vs_step
echo "rb_closed_at_step = $&rb_closed_at_step"
meas tran gb_end find v(xrb.gb) at=$&tend
meas tran vs_end find v(vstor) at=$&tend
let rb_open_end = gb_end gt 0.5*vs_end
echo "rb_open_end = $&rb_open_end"
meas tran vrep_step find v(xrb.vrep) at=$&tstep
echo "vrep_step_v = $&vrep_step"
* opening delay: MB's gate crosses half the storage voltage after the step
let gbm = v(xrb.gb) - 0.5*v(vstor)
if rb_closed_at_step > 0.5 & rb_open_end > 0.5
  meas tran t_open when gbm=0 rise=1 from=$&tstep
  let t_open_ns = 1e9*(t_open - tstep)
  echo "t_open_ns = $&t_open_ns"
end
* the replica settled at the step: VREP's mean over the last 20 RF cycles before it, against its
* mean 100 ns earlier
let tq0 = tstep - 22.7n
let tq1 = tstep - 122.7n
let tq2 = tstep - 100n
meas tran vrep_late avg v(xrb.vrep) from=$&tq0 to=$&tstep
meas tran vrep_early avg v(xrb.vrep) from=$&tq1 to=$&tq2
let vrep_drift_mv = 1e3*abs(vrep_late - vrep_early)
echo "vrep_drift_mv = $&vrep_drift_mv"
* closing delay at the start (RDY from the bias): VREP rises past the storage voltage, then MB's
* gate falls
if rb_closed_at_step > 0.5 & rdylow < 0.5
  let vrm = v(xrb.vrep) - v(vstor)
  meas tran t_vrep when vrm=0 rise=1
  meas tran t_gbf when gbm=0 fall=1
  let t_close_ns = 1e9*(t_gbf - t_vrep)
  echo "t_close_ns = $&t_close_ns"
end
* with RDY held low, MB's gate must stay on the storage node (a diode) through the whole run; a
* blocker held closed from the start is a 0 here and a return in qreturn_pc, not a void run
meas tran gbm_min min gbm from=0 to=$&tend
let rb_diode_throughout = gbm_min gt 0
echo "rb_diode_throughout = $&rb_diode_throughout"
let env = v(env)
set wr_singlescale
set wr_vecnames
wrdata fade.txt ichg env gbm
.endc
.end
