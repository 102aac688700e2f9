* iq: reference plus monitor current at {vdd} - storage ramped to vdd and held, supply current averaged from a transient; the blocker's comparator and the whole idle current beside it
* popra_bias + popra_mon + popra_sw as in the chain, VLOAD open; popra_rb with popra_rect behind
* it and the RF port terminated (the 50 ohm source at zero amplitude, the L-match), its supply pin
* through the ammeter VRB and its storage side VCHG through VCH. The storage source ramps from 0 V
* to vdd in 1 ms (the bias starts on a slow ramp), holds, and each current is averaged over the
* last 1 ms of a 4 ms run, after the bias, its RDY delay, the divider (tau ~ 20 us) and the
* rectifier's latches have settled. Figures: iq_na (reference plus monitor, the switch's leakage
* included as before: the whole less VRB and VCH), iq_rb_na (the blocker's supply pin), iq_all_na
* (everything the storage node feeds at idle).
.include benches/lmatch.sp
.param tramp=1m tend=4m
.csparam tendc={tend}
.csparam t1c={tend-1m}
VSRC vstor 0 PWL(0 0 {tramp} {vdd})
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon popra_mon
XS vstor vload swon 0 popra_sw

* the blocker on a terminated RF port, the rectifier behind it
XSRC sp sn source50 pin_dbm=-10 on=0
XLM sp sn rfp rfn lmatch
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vrbs ibp rdy 0 popra_rb
VRB vstor vrbs 0
VCH vstor vchg 0
.ic v(xdut.a1)=0 v(xdut.b1)=0.1 v(xdut.a2)=0.1 v(xdut.b2)=0.2 v(xdut.a3)=0.2 v(xdut.b3)=0.3

* chgtol, trtol: see benches/monitor.sp; with the blocker on IBP the default tolerances stopped
* this run at 0.71 ms ('timestep too small', node ibp) while the bias started on the ramp
.option chgtol=1e-17 trtol=1
.control
set num_threads=1
save v(vstor) v(pgood) i(vsrc) i(vrb) i(vch)
tran 1u $&tendc 0 5u
meas tran isrc avg i(vsrc) from=$&t1c to=$&tendc
meas tran irb avg i(vrb) from=$&t1c to=$&tendc
meas tran ich avg i(vch) from=$&t1c to=$&tendc
let iq_all_na = -1e9*isrc
let iq_rb_na = 1e9*irb
let iq_chg_na = 1e9*ich
let iq_na = iq_all_na - iq_rb_na - iq_chg_na
echo "iq_na = $&iq_na"
echo "iq_rb_na = $&iq_rb_na"
echo "iq_chg_na = $&iq_chg_na"
echo "iq_all_na = $&iq_all_na"
.endc
.end
