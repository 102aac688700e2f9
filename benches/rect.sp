* rect: PCE, output voltage, S11 and Zin of popra_rect at 880 MHz, {pin_dbm} from 50 ohm through the L-match, into {rload}
* Source and L-match from benches/lmatch.sp; a 2 pF bench hold capacitor and the load on VRECT through
* a 0 V ammeter. VRECT, V1 and V2 start near their settled values (.ic); the run lasts NCYC RF cycles
* and popra.measure takes the last 200 of them.
.include lmatch.sp
* settled output guess for the .ic: sqrt(eta*Pav*rload), eta from the runs in docs/notes-popra_rect.md,
* clipped at the 1.6 V that the stack reaches unloaded
.param pav={1e-3*10**(pin_dbm/10)}
.param eta={pin_dbm > -15 ? (rload < 30e3 ? 0.40 : 0.44) : 0.12}
.param v0={min(sqrt(eta*pav*rload), 1.6)}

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
