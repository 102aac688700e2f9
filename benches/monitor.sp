* monitor: popra_mon's thresholds and lowest closing, and popra_lim's shunt current at the rising threshold plus 20 mV, storage ramped 0 V to 1.32 V, held 1 ms, back to 0 V at {ramp_vpms} V/ms, read at the VSTOR pin
* 1 ms at the top: longer than RDY's delay after a fast edge
.param ramp_vpms=0.1
.param vtop=1.32 trmp={vtop/ramp_vpms*1e-3} thold=1m
.csparam tstop={2*trmp+thold}
* maximum step: 1/2000 of a ramp, no finer than 50 ns
.csparam tstep={max(trmp/2000, 50n)}

* storage
VSRC src 0 PWL(0 0 {trmp} {vtop} {trmp+thold} {vtop} {2*trmp+thold} 0)
RSRC src vstor 100
CSTOR vstor 0 100p

* the IP
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon tapl popra_mon
XS vstor vload swon 0 popra_sw

* the storage limiter on the monitor's third tap; its shunt through an ammeter
XL vstor vsink tapl vref ibp rdy 0 popra_lim
VSK vstor vsink 0

* loads: the radio's stand-in, a kit inverter on PGOOD
RLOAD vload 0 1meg
CLOAD vload 0 2p
XPG pgoodb pgood vstor 0 sg13g2_inv_1

* chgtol, trtol: the step shortens ahead of the comparator's snap
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=1
.control
set num_threads=1
save v(vstor) v(pgood) v(swon) v(vload) i(vsk)
tran $&tstep $&tstop 0 $&tstep
* 16 digits: near a trip the steps fall to 1e-13 s, which 10 digits of 15 ms do not resolve
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(vstor) v(pgood) v(swon) v(vload) i(vsk)
.endc
.end
