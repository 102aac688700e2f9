* irev: reverse current from the storage node at {vdd} into popra_rect behind popra_rb and into the open popra_sw, RF port terminated, bias excluded
* irev_na: mean through VIR and VISW over the last 0.5 ms of 3 ms, irev_drift_na its change
.include benches/lmatch.sp

* terminated RF port, rectifier and blocker
XSRC sp sn source50 pin_dbm=-10 on=0
XLM sp sn rfp rfn lmatch
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vsup ibp rdy 0 popra_rb

* storage node, ammeters into VCHG and the switch
VST vstor 0 {vdd}
VIR vstor vchg 0
VISW vstor vsws 0

* open switch, loaded rail
XSW vsws vload swon 0 popra_sw
RSW swon 0 1meg
RLD vload 0 10k

* bias and the blocker's supply: a second source at the same voltage
VSUP vsup 0 {vdd}
.csparam vddc={vdd}
XB vsup 0 vref ibp rdy popra_bias
* every latch started on one side
.ic v(vrect)={vdd} v(xdut.v1)={vdd/3} v(xdut.v2)={2*vdd/3}
+ v(xdut.a1)=0 v(xdut.b1)={vdd/3} v(xdut.a2)={vdd/3} v(xdut.b2)={2*vdd/3} v(xdut.a3)={2*vdd/3} v(xdut.b3)={vdd}

.control
set num_threads=1
save i(vir) i(visw) v(xdut.v1) v(xdut.v2) v(vrect) v(rdy) v(xrb.gb)
tran 10n 3m 0 1u
let irev = i(vir) + i(visw)
meas tran i_end avg irev from=2.5m to=3m
meas tran ir_end avg i(vir) from=2.5m to=3m
meas tran i_prev avg irev from=2m to=2.5m
meas tran v1_end find v(xdut.v1) at=3m
meas tran v2_end find v(xdut.v2) at=3m
meas tran vr_end find v(vrect) at=3m
meas tran rdy_end find v(rdy) at=3m
meas tran gb_end find v(xrb.gb) at=3m
let irev_na = 1e9*i_end
let drift_na = 1e9*(i_end - i_prev)
echo "irev_na = $&irev_na"
echo "irev_drift_na = $&drift_na"
let irect_na = 1e9*ir_end
echo "irect_na = $&irect_na"
echo "v1_v = $&v1_end"
echo "v2_v = $&v2_end"
echo "vrect_v = $&vr_end"
* the blocker's state at the end: 1 = ready and open
let rb_ready_open = (rdy_end gt 0.5*vddc) * (gb_end gt 0.5*vddc)
echo "rb_ready_open = $&rb_ready_open"
.endc
.end
