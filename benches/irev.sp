* irev: reverse current from the storage node {vdd} into popra_rect and the open popra_sw, RF port terminated
* VRECT joins VSTOR through a 0 V ammeter; the RF port sees the L-match and the 50 ohm source at zero
* amplitude; SWON is held at VSS through 1 Mohm (switch open); VLOAD at 0 V through a 10 kohm load.
* Every stage is a latch with no RF: the run starts each latch on one side (.ic) with V1, V2 at thirds
* of the stack and lasts until the stack has shared out its leakage; irev_na is the mean current
* drawn from the VSTOR source (irect_na: the rectifier's share, through the ammeter) over the last 0.5 ms of 3 ms, and irev_drift_na its change from the 0.5 ms before.
.include benches/lmatch.sp

XSRC sp sn source50 pin_dbm=-10 on=0
XLM sp sn rfp rfn lmatch
XDUT rfp rfn vrect 0 popra_rect
VIR vstor vrect 0
VST vstor 0 {vdd}
XSW vstor vload swon 0 popra_sw
RSW swon 0 1meg
RLD vload 0 10k
.ic v(xdut.v1)={vdd/3} v(xdut.v2)={2*vdd/3}
+ v(xdut.a1)=0 v(xdut.b1)={vdd/3} v(xdut.a2)={vdd/3} v(xdut.b2)={2*vdd/3} v(xdut.a3)={2*vdd/3} v(xdut.b3)={vdd}

.control
set num_threads=1
save i(vst) i(vir) v(xdut.v1) v(xdut.v2)
tran 10n 3m 0 1u
let isup = -i(vst)
meas tran i_end avg isup from=2.5m to=3m
meas tran ir_end avg i(vir) from=2.5m to=3m
meas tran i_prev avg isup from=2m to=2.5m
meas tran v1_end find v(xdut.v1) at=3m
meas tran v2_end find v(xdut.v2) at=3m
let irev_na = 1e9*i_end
let drift_na = 1e9*(i_end - i_prev)
echo "irev_na = $&irev_na"
echo "irev_drift_na = $&drift_na"
let irect_na = 1e9*ir_end
echo "irect_na = $&irect_na"
echo "v1_v = $&v1_end"
echo "v2_v = $&v2_end"
.endc
.end
