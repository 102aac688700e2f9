* rect: PCE, output voltage, S11 and Zin of popra_rect at 880 MHz, {pin_dbm} from 50 ohm through the L-match, into {rload}
* Source and L-match from benches/lmatch.sp; a 2 pF bench hold capacitor and the load on VRECT through
* a 0 V ammeter. VRECT, V1 and V2 start near their settled values (.ic); the run lasts 450 RF cycles
* and popra.measure takes the last 200 of them.
.include benches/lmatch.sp
* settled output guess for the .ic: the four rows' settled outputs at tt (docs/design-notes.md (popra_rect))
.param v0={pin_dbm < -15 ? 0.68 : (rload < 30e3 ? 0.51 : (rload < 75e3 ? 1.71 : 2.02))}

XSRC sp sn source50 pin_dbm={pin_dbm}
VII sp inp 0
XLM inp sn rfpm rfn lmatch
VIP rfpm rfp 0
XDUT rfp rfn vrect 0 popra_rect
VIO vrect vout 0
CB vout 0 2p
RL vout 0 {rload}
.ic v(vrect)={v0} v(vout)={v0} v(xdut.v2)={2*v0/3} v(xdut.v1)={v0/3}

.control
set num_threads=1
save v(inp) v(sn) v(rfp) v(rfn) v(vout) i(vii) i(vip) i(vio)
* 450 cycles of 880 MHz at a fixed maximum step of period/40
tran 28.41p 511.4n 0 28.41p
set wr_singlescale
set wr_vecnames
let vin = v(inp) - v(sn)
let iin = i(vii)
let vport = v(rfp) - v(rfn)
let iport = i(vip)
let vout = v(vout)
let iout = i(vio)
wrdata rect.txt vin iin vport iport vout iout
.endc
.end
