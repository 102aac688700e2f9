* chain: cycles and backflow of popra_top after release, -10 dBm through the L-match, 100 pF storage, radio load
.include lmatch.sp
.include design/popra_top.spice

* operating point
.param pin_dbm=-10
* analysis settings, changed by alterparam
.param rfon=0
.param h0=0 ta=100u h1=1.0 tb=200u tc=520u h2=1.32
.param trel=1
* VRECT's start: 0 V, then the hold level
.param vic=0

* source and L-match
XSRC sp sn source50 pin_dbm={pin_dbm} on={rfon}
XLM sp sn rfp rfn lmatch
* harvester, VCHG to VSTOR through an ammeter
XTOP rfp rfn vchg vstor vload pgood 0 popra_top
VAM vchg vstor 0
.ic v(xtop.vrect)={vic} v(xtop.xrect.v1)={vic/3} v(xtop.xrect.v2)={2*vic/3}
* storage
CSTOR vstor 0 100p
* radio load
* 18 kohm: net discharge of 0.12 to 0.2 V/us while closed
RRADIO vload 0 18k
CRADIO vload 0 2p
* PGOOD's next stage
XPG pgoodb pgood vstor 0 sg13g2_inv_1

* bench hold of the storage node
VHOLD hsrc 0 PWL(0 {h0} {ta} {h1} {tb} {h1} {tc} {h2})
RHOLD hsrc hsw 10
SREL hsw vstor rel 0 release
VREL rel 0 PWL(0 1 {trel} 1 {trel+1n} 0)
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vstor) v(pgood) v(xtop.swon) v(vload) i(vam)
* 1. RF off: slow ramp, vrise at PGOOD's rise
* chgtol, trtol: the comparator's snap never inside one step
* reltol 1e-4, 0.1 us step: longer steps stopped the run
option chgtol=1e-17 trtol=1 reltol=1e-4
tran 0.1u 520u 0 0.1u
* a failed meas voids the run: analysis 2 is skipped
let vrise_ramp = 0
meas tran vrise_ramp find v(vstor) when v(pgood)=0.55 rise=1
if vrise_ramp > 0.5
echo "vrise_ramp_v = $&vrise_ramp"
* 2. RF on: hold below vrise, release at 400 ns
let hlo = vrise_ramp - 0.15
let hhi = vrise_ramp - 0.03
alterparam rfon = 1
alterparam h0 = $&hlo
alterparam h1 = $&hlo
alterparam h2 = $&hhi
alterparam ta = 20n
alterparam tb = 50n
alterparam tc = 150n
alterparam trel = 400n
alterparam vic = $&hlo
reset
option chgtol=1e-14 trtol=7 reltol=1e-4
save v(vstor) v(pgood) v(xtop.swon) v(vload) v(xtop.xrb.gb) i(vam)
* fixed maximum step of period/40; written from the release on
tran 28.41p 2.8u 400n 28.41p
* the blocker at release: closed while MB's gate is below half the storage voltage
meas tran gbrel find v(xtop.xrb.gb) at=400n
meas tran vsrel find v(vstor) at=400n
let rbclosed = gbrel lt 0.5*vsrel
echo "rb_closed_at_release = $&rbclosed"
if rbclosed > 0.5
let vstor = v(vstor)
let swon = v(xtop.swon)
let vload = v(vload)
let pgood = v(pgood)
let irect = i(vam)
wrdata chain.txt vstor swon vload pgood irect
else
echo "chain: the reverse blocker is open at release; no chain.txt"
end
else
echo "chain: PGOOD never rose on the slow ramp; no release analysis"
end
.endc
.end
