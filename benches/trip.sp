* trip: the blocker closes from open within 400 ns at {pin_hi_dbm}, where the bare core gives 3 uA into the storage node at 1.15 V, and opens within 1 us of a step to {pin_lo_dbm}, where it gives none; popra_rect, popra_rb and popra_bias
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

* rectifier and blocker, RDY from the bias
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vstor ibp rdy 0 popra_rb
VAM vchg vstor 0

* storage node
VST vs0 0 1.15
RST vs0 vstor 10

* bias, loaded by popra_mon's two gates on it, as the fade bench
XB vstor 0 vref ibp rdy popra_bias
XMIB mnb ibp vstor vstor sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RMNB mnb 0 1meg
XMIV mx vref mcs mcs sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMCS mcs 0 0.7
RMX mx 0 1meg

* forced operating point: the bias as the fade bench; the blocker open with the replica 50 mV under
* the storage voltage and the floating core at its open level, so that closing needs the sample's
* own replica to rise past the trip (a start above it would close at once)
.param ibp0={vdd > 1.25 ? 0.912 : (vdd < 1.0 ? 0.785 : 0.844)}
.param n10={vdd > 1.25 ? 0.079 : (vdd < 1.0 ? 0.180 : 0.132)}
.param vrep0=1.10 vrect0=1.38
.ic v(ibp)={ibp0} v(xb.n1)={n10} v(xb.y)=1.15 v(xb.x)=0 v(xb.r)=1.15 v(xb.rb)=0 v(rdy)=1.15
+ v(xb.z)=0.03 v(xb.zb)=1.15 v(xb.zd)=0 v(vref)=0.375
+ v(xrb.vrep)={vrep0} v(xrb.rv2)={2*vrep0/3} v(xrb.rv1)={vrep0/3}
+ v(vrect)={vrect0} v(xdut.v1)={vrect0/3} v(xdut.v2)={2*vrect0/3}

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
