* weak: net current that a steady {pin_dbm} brings to the storage node held at {vst}, and the blocker's state changes after 1 us of settling; popra_rect and popra_rb, RDY held high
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

* rectifier and blocker
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vstor ibp rdy 0 popra_rb
VAM vchg vstor 0

* storage node: the source's current is the figure's, through 10 ohm as the fade bench
VST vs0 0 {vst}
RST vs0 vstor 10

* RDY held high and IBP at the bias's level (per corner, shifted to vst, as the limit bench): the
* rows judge the blocker's decision, which a run started in the diode mode would pass unseen; the
* bias's draw would cancel in the net current, and without it a quarter of the devices go
.param ibp0={vst - (vdd > 1.25 ? 0.238 : (vdd < 1.0 ? 0.365 : 0.306))}
VRDY rdy 0 {vst}
VIBP ibp 0 {ibp0}

* forced operating point: the core's output at the storage voltage, the blocker open with the
* replica at 0 V: the state just after an opening, from which closing is slowest
.ic v(vrect)={vst} v(xdut.v1)={vst/3} v(xdut.v2)={2*vst/3}
* hints for the operating point: the blocker's own reference and its logic in the open state (the
* trip bench's; without them the operating point can fail every stepping and its fallback keeps
* none of the .ic values)
.nodeset v(xrb.pd)={vst-0.24} v(xrb.nd)=0.113 v(xrb.sr)={vst-0.065} v(xrb.gh)={vst-0.53}
+ v(xrb.g)={vst-0.46} v(xrb.c)=0
+ v(xrb.y)={vst} v(xrb.gb)={vst} v(xrb.ga)={vst} v(xrb.cl)=0 v(xrb.rdyb)=0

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
