* iq: idle current at {vdd} of reference plus monitor, of the blocker, of the limiter and of everything on the storage node, RF port terminated
* each current averaged over the last 1 ms of 4 ms; iq_na is the whole less VRB, VCH and the limiter's two ammeters
.include benches/lmatch.sp

* storage ramp, reference, monitor, open switch
.param tramp=1m tend=4m
.csparam tendc={tend}
.csparam t1c={tend-1m}
VSRC vstor 0 PWL(0 0 {tramp} {vdd})
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon tapl popra_mon
XS vstor vload swon 0 popra_sw

* the storage limiter: its supply and its shunt through ammeters
XL vlim vsink tapl vref ibp rdy 0 popra_lim
VLI vstor vlim 0
VLK vstor vsink 0

* the blocker on a terminated RF port, the rectifier behind it
XSRC sp sn source50 pin_dbm=-10 on=0
XLM sp sn rfp rfn lmatch
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vrbs ibp rdy 0 popra_rb
VRB vstor vrbs 0
VCH vstor vchg 0
.ic v(xdut.a1)=0 v(xdut.b1)=0.1 v(xdut.a2)=0.1 v(xdut.b2)=0.2 v(xdut.a3)=0.2 v(xdut.b3)=0.3

* chgtol, trtol: see benches/monitor.sp; the defaults stopped the bias start, and 1e-17 stopped it at
* 0.70 ms (node ibp) once popra_rb's sinks had a reference of their own (design notes)
.option chgtol=1e-16 trtol=1
.control
set num_threads=1
save v(vstor) v(pgood) i(vsrc) i(vrb) i(vch) i(vli) i(vlk)
tran 1u $&tendc 0 5u
meas tran isrc avg i(vsrc) from=$&t1c to=$&tendc
meas tran irb avg i(vrb) from=$&t1c to=$&tendc
meas tran ich avg i(vch) from=$&t1c to=$&tendc
meas tran ili avg i(vli) from=$&t1c to=$&tendc
meas tran ilk avg i(vlk) from=$&t1c to=$&tendc
let iq_all_na = -1e9*isrc
let iq_rb_na = 1e9*irb
let iq_chg_na = 1e9*ich
let lim_idle_na = 1e9*(ili + ilk)
let lim_shunt_na = 1e9*ilk
let iq_na = iq_all_na - iq_rb_na - iq_chg_na - lim_idle_na
echo "iq_na = $&iq_na"
echo "iq_rb_na = $&iq_rb_na"
echo "iq_chg_na = $&iq_chg_na"
echo "lim_idle_na = $&lim_idle_na"
echo "lim_shunt_na = $&lim_shunt_na"
echo "iq_all_na = $&iq_all_na"
.endc
.end
