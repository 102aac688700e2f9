* monitor: popra_mon thresholds - storage ramped 0 V -> 1.32 V (held 1 ms) -> 0 V at {ramp_vpms} V/ms, read at the VSTOR pin
* popra_bias + popra_mon + popra_sw as in the chain. The storage node is 100 pF driven through
* 100 ohm from a bench source; VLOAD carries the radio's stand-in (1 Mohm, 2 pF); PGOOD drives a kit
* inverter supplied from VSTOR. The deck writes monitor.txt (vstor, pgood, swon, vload);
* `python3 -m popra.measure monitor` reads it and prints vrise_v, vfall_v, hyst_mv, close_margin_mv.
* ramp_vpms: 0.1 V/ms by default (rows); 1, 10 and 250 V/ms from 0 V for rows of the project's own
* (review case 2: RDY must not rise before VREF has settled). The top is held 1 ms, longer than the
* reference takes to assert RDY after a fast edge (210 us at tt, 290 us at ss_cold), so a fast ramp
* meets the monitor both while the bias starts and once it runs; the slow ramps cross both
* thresholds on the ramps themselves.
.param ramp_vpms=0.1
.param vtop=1.32 trmp={vtop/ramp_vpms*1e-3} thold=1m
.csparam tstop={2*trmp+thold}
* maximum step: 1/5000 of a ramp (0.26 mV of VSTOR), but no finer than 50 ns over the 1 ms hold
.csparam tstep={max(trmp/5000, 50n)}

* storage: bench source, 100 ohm, 100 pF
VSRC src 0 PWL(0 0 {trmp} {vtop} {trmp+thold} {vtop} {2*trmp+thold} 0)
RSRC src vstor 100
CSTOR vstor 0 100p

* the IP
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon popra_mon
XS vstor vload swon 0 popra_sw

* loads: the radio's stand-in on VLOAD, a kit inverter on PGOOD
RLOAD vload 0 1meg
CLOAD vload 0 2p
XPG pgoodb pgood vstor 0 sg13g2_inv_1

.option abstol=1e-14 vntol=1e-7 rshunt=1e12 chgtol=1e-17 trtol=1
* chgtol, trtol: at a trip the comparator's output Y (a few fF) moves 0.1-0.6 V per step while the
* step stays at its maximum (2.6 us): with the default chgtol (1e-14 C) its charge error was below
* the truncation tolerance, so nothing shortened the step ahead of the snap; the whole cascade (the
* Schmitt, the tap select, SWON, the switch's 1.5 pF gates, VLOAD's 2 pF on VSTOR) then switched
* inside one 0.4-2.6 us step, Newton diverged, and every shorter retry failed ('timestep too small;
* trouble with node vstor'). chgtol 1e-17 lets Y's charge shorten the step (5 of 99 runs still
* failed), trtol 1 (default 7) shortens it enough: 0 of 99 (notes, 2026-12-24, round two).
.control
set num_threads=1
save v(vstor) v(pgood) v(swon) v(vload)
tran $&tstep $&tstop 0 $&tstep
* 16 digits: near a trip the steps fall to 1e-13 s, which 10 digits of 15 ms do not resolve
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(vstor) v(pgood) v(swon) v(vload)
.endc
.end
