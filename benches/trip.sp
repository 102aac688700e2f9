* trip: the blocker closes from open within 400 ns at {pin_hi_dbm}, where the bare core gives 3 uA into the storage node at 1.15 V, and opens within 1 us of a step to {pin_lo_dbm}, where it gives none; popra_rect and popra_rb, RDY held high
.include benches/lmatch.sp

* source: pin_hi_dbm to thi, then pin_lo_dbm to tend; 1 ns envelope edge
.param thi=400n tlo=1000n tend={thi+tlo}
.csparam thi={thi}
.csparam tend={tend}
.param ahi={10*sqrt(1e-3*10**(pin_hi_dbm/10))} alo={10*sqrt(1e-3*10**(pin_lo_dbm/10))}
.param w0={2*3.14159265358979*880e6}
VENV env 0 PWL(0 1 {thi} 1 {thi+1n} 0)
BSP spi 0 V = ({alo} + ({ahi}-{alo})*v(env)) * sin({w0}*time)
BSN sni 0 V = -({alo} + ({ahi}-{alo})*v(env)) * sin({w0}*time)
RSP spi sp 25
RSN sni sn 25
XLM sp sn rfp rfn lmatch

* rectifier and blocker
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vstor ibp rdy 0 popra_rb
VAM vchg vstor 0

* storage node
VST vs0 0 1.15
RST vs0 vstor 10

* RDY held high and IBP at the bias's level: the decision is the blocker's alone (its sinks have
* their own reference; IBP only starts it), the run cannot start in the diode mode, and a quarter
* of the devices go (9% of the CPU time); the bias runs in the fade and chain benches
VRDY rdy 0 1.15
.param ibp0={vdd > 1.25 ? 0.912 : (vdd < 1.0 ? 0.785 : 0.844)}
VIBP ibp 0 {ibp0}

* forced operating point: the blocker open with the replica 50 mV under the storage voltage and the
* floating core at its open level, so that closing needs the sample's own replica to rise past the
* trip (a start above it would close at once)
.param vrep0=1.10 vrect0=1.38
.ic v(xrb.vrep)={vrep0} v(xrb.rv2)={2*vrep0/3} v(xrb.rv1)={vrep0/3}
+ v(vrect)={vrect0} v(xdut.v1)={vrect0/3} v(xdut.v2)={2*vrect0/3}
* hints for the operating point: the blocker's own reference and its logic in the open state.
* Without them samples 19 and 30 failed every stepping, the fallback transient op kept none of the
* .ic values, and the runs started with the reference at a third of its current and RDY low
.nodeset v(xrb.pd)=0.91 v(xrb.nd)=0.113 v(xrb.sr)=1.085 v(xrb.gh)=0.62 v(xrb.g)=0.69 v(xrb.c)=0
+ v(xrb.y)=1.15 v(xrb.gb)=1.15 v(xrb.ga)=1.15 v(xrb.cl)=0 v(xrb.rdyb)=0

.control
set num_threads=1
save v(vstor) v(xrb.gb)
* fixed maximum step of period/40
tran 28.41p $&tend 0 28.41p
* closed (MB's gate under half the storage voltage) at the end of the high input; open at the end
meas tran gb_hi find v(xrb.gb) at=$&thi
meas tran vs_hi find v(vstor) at=$&thi
let rb_closed_hi = gb_hi lt 0.5*vs_hi
echo "rb_closed_hi = $&rb_closed_hi"
meas tran gb_end find v(xrb.gb) at=$&tend
meas tran vs_end find v(vstor) at=$&tend
let rb_open_lo = gb_end gt 0.5*vs_end
echo "rb_open_lo = $&rb_open_lo"
* when: the closing from the start, the opening from the step (printed only where they happen)
let gbm = v(xrb.gb) - 0.5*v(vstor)
if rb_closed_hi > 0.5
  meas tran t_cl when gbm=0 fall=1
  let t_close_ns = 1e9*t_cl
  echo "t_close_ns = $&t_close_ns"
  if rb_open_lo > 0.5
    meas tran t_op when gbm=0 rise=1 from=$&thi
    let t_open_ns = 1e9*(t_op - thi)
    echo "t_open_ns = $&t_open_ns"
  end
end
.endc
.end
