* weak: net current that a steady {pin_dbm} brings to the storage node held at {vst}, and the blocker's state changes after 1 us of settling; popra_rect, popra_rb and popra_bias
.include benches/lmatch.sp

* storage voltage, and the run: 1 us of settling, then a 1 us window (popra/measure.py checks both);
* the window is longer than the relaxation's period (about 0.7 us at tt, 0.17 us at ff_hot, -17 dBm,
* in the landed blocker), so that a relaxation shows as two changes at least
.param vst=1.15 tend=2u
.csparam tend={tend}
.csparam vstc={vst}
* analysis 1 with RF, analysis 2 without: the storage source's current against its own idle draw
.param rfon=1

* source and L-match, steady from the start
XSRC sp sn source50 pin_dbm={pin_dbm} on={rfon}
XLM sp sn rfp rfn lmatch

* rectifier and blocker, RDY from the bias
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vstor ibp rdy 0 popra_rb
VAM vchg vstor 0

* storage node: the source's current is the figure's, through 10 ohm as the fade bench
VST vs0 0 {vst}
RST vs0 vstor 10

* bias, loaded by popra_mon's two gates on it, as the fade bench
XB vstor 0 vref ibp rdy popra_bias
XMIB mnb ibp vstor vstor sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RMNB mnb 0 1meg
XMIV mx vref mcs mcs sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VMCS mcs 0 0.7
RMX mx 0 1meg

* forced operating point: bias running and RDY high (IBP per corner shifted to vst, as the limit
* bench), the core's output at the storage voltage, the blocker open with the replica at 0 V: the
* state just after an opening, from which closing is slowest
.param ibp0={vst - (vdd > 1.25 ? 0.238 : (vdd < 1.0 ? 0.365 : 0.306))}
.param n10={vdd > 1.25 ? 0.079 : (vdd < 1.0 ? 0.180 : 0.132)}
.ic v(ibp)={ibp0} v(xb.n1)={n10} v(xb.y)={vst} v(xb.x)=0 v(xb.r)={vst} v(xb.rb)=0 v(rdy)={vst}
+ v(xb.z)=0.03 v(xb.zb)={vst} v(xb.zd)=0 v(vref)=0.375
+ v(vrect)={vst} v(xdut.v1)={vst/3} v(xdut.v2)={2*vst/3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1. RF on: fixed maximum step of period/40
save i(vst) v(vstor) v(xrb.gb)
tran 28.41p $&tend 0 28.41p
let isrc = -i(vst)
let gbm = v(xrb.gb) - 0.5*v(vstor)
wrdata weak.txt isrc gbm
* the blocker's state at the end of the settling and of the run: 1 = closed
meas tran gb_set find v(xrb.gb) at=1u
meas tran gb_end find v(xrb.gb) at=$&tend
let rb_closed_settled = gb_set lt 0.5*vstc
let rb_closed_end = gb_end lt 0.5*vstc
echo "rb_closed_settled = $&rb_closed_settled"
echo "rb_closed_end = $&rb_closed_end"
* 2. RF off, the same start and length: no RF cycle to resolve, so a 1 ns step
alterparam rfon = 0
reset
save i(vst)
tran 1n $&tend 0 1n
let isrc = -i(vst)
wrdata weak_norf.txt isrc
.endc
.end
