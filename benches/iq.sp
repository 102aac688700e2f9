* iq: reference plus monitor current at {vdd} - storage ramped to vdd and held, supply current averaged from a transient
* popra_bias + popra_mon + popra_sw as in the chain, VLOAD open. The storage source ramps from 0 V
* to vdd in 1 ms (the bias starts on a slow ramp), holds, and the current it delivers is averaged
* over the last 1 ms of a 4 ms run, after the bias, its RDY delay and the divider (tau ~ 20 us)
* have settled. Figure: iq_na.
.param tramp=1m tend=4m
.csparam tendc={tend}
.csparam t1c={tend-1m}
VSRC vstor 0 PWL(0 0 {tramp} {vdd})
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon popra_mon
XS vstor vload swon 0 popra_sw
.control
set num_threads=1
save v(vstor) v(pgood) i(vsrc)
tran 1u $&tendc 0 5u
meas tran isrc avg i(vsrc) from=$&t1c to=$&tendc
let iq_na = -1e9*isrc
echo "iq_na = $&iq_na"
.endc
.end
