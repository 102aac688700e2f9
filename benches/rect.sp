* rect: PCE, output voltage, S11, Zin, output drift and device peaks of popra_rect at 880 MHz, {pin_dbm} from 50 ohm through the L-match, into {rload}
* analysis 1 extrapolates the start; popra.measure reads the last 200 of 450 RF cycles
.include benches/lmatch.sp
* first guess: 2.4 V open-circuit at -10 dBm behind 20 kohm
.param vg={2.4*sqrt(10**((pin_dbm+10)/10))*rload/(rload+20e3)}
.param vs3={vg} vs2={2*vg/3} vs1={vg/3}
* start analysis: window spacing near the output's time constant
.param npre={rload > 300e3 ? 720 : 240}
.csparam tpre={npre/880e6}

* source, L-match, rectifier, ammeters, hold and load
XSRC sp sn source50 pin_dbm={pin_dbm}
VII sp inp 0
XLM inp sn rfpm rfn lmatch
VIP rfpm rfp 0
XDUT rfp rfn vrect 0 popra_rect
VIO vrect vout 0
CB vout 0 2p
RL vout 0 {rload}
.ic v(vrect)={vs3} v(vout)={vs3} v(xdut.v2)={vs2} v(xdut.v1)={vs1}

.control
set num_threads=1
* 1. start: fixed maximum step of period/40, as analysis 2
save v(vout) v(xdut.v2) v(xdut.v1)
tran 28.41p $&tpre 0 28.41p
let tw = 10/880e6
let ta = tpre/2
let tb = 3*tpre/4
let tc = tpre
let ka = ta - tw
let kb = tb - tw
let kc = tc - tw
meas tran o1 avg v(vout) from=$&ka to=$&ta
meas tran o2 avg v(vout) from=$&kb to=$&tb
meas tran o3 avg v(vout) from=$&kc to=$&tc
meas tran b1 avg v(xdut.v2) from=$&ka to=$&ta
meas tran b2 avg v(xdut.v2) from=$&kb to=$&tb
meas tran b3 avg v(xdut.v2) from=$&kc to=$&tc
meas tran a1 avg v(xdut.v1) from=$&ka to=$&ta
meas tran a2 avg v(xdut.v1) from=$&kb to=$&tb
meas tran a3 avg v(xdut.v1) from=$&kc to=$&tc
* settled value from three equally spaced means of x(t) = xs + k r^n:
* xs = m3 + d2 r / (1 - r), r = d2/d1 held to 0 .. 0.97, step at most half of m3
let m = vector(9)
let m[0] = o1
let m[1] = o2
let m[2] = o3
let m[3] = b1
let m[4] = b2
let m[5] = b3
let m[6] = a1
let m[7] = a2
let m[8] = a3
let xs = vector(3)
let k = 0
while k < 3
  let d1 = m[3*k+1] - m[3*k]
  let d2 = m[3*k+2] - m[3*k+1]
  let r = 0
  if abs(d1) > 1e-9
    let r = d2/d1
  end
  if r < 0
    let r = 0
  end
  if r > 0.97
    let r = 0.97
  end
  let step = d2*r/(1 - r)
  let cap = 0.5*abs(m[3*k+2])
  if step > cap
    let step = cap
  end
  if step < -cap
    let step = -cap
  end
  let xs[k] = m[3*k+2] + step
  let k = k + 1
end
let s3 = xs[0]
let s2 = xs[1]
let s1 = xs[2]
echo "start_guess_v = $&o1"
echo "start_v = $&s3"
alterparam vs3 = $&s3
alterparam vs2 = $&s2
alterparam vs1 = $&s1
reset

* 2. measured: 450 cycles of 880 MHz at a fixed maximum step of period/40
* the core's stage nodes too, for its devices' peak terminal voltages
save v(inp) v(sn) v(rfp) v(rfn) v(vout) i(vii) i(vip) i(vio)
save v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.v1) v(xdut.v2) v(vrect)
tran 28.41p 511.4n 0 28.41p
set wr_singlescale
set wr_vecnames
let vin = v(inp) - v(sn)
let iin = i(vii)
let vport = v(rfp) - v(rfn)
let iport = i(vip)
let vout = v(vout)
let iout = i(vio)
let a1 = v(xdut.a1)
let b1 = v(xdut.b1)
let a2 = v(xdut.a2)
let b2 = v(xdut.b2)
let a3 = v(xdut.a3)
let b3 = v(xdut.b3)
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vrect = v(vrect)
wrdata rect.txt vin iin vport iport vout iout a1 b1 a2 b2 a3 b3 v1 v2 vrect
.endc
.end
