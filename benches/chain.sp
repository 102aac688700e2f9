* chain: cycles and backflow of popra_top after release, -10 dBm through the L-match, 100 pF storage, radio load
.include lmatch.sp
.include design/popra_top.spice

* operating point
.param pin_dbm=-10
* analysis settings, changed by alterparam
.param rfon=0
* analysis 1: 1.0 V by 100 us, held to 700 us (over twice RDY's slowest delay, 304 us at ss_cold),
* then 0.1 V/ms to 1.25 V, slow enough that the comparator is settled (0.2 mV from 0.05 V/ms)
.param h0=0 ta=100u h1=1.0 tb=700u tc=3.2m h2=1.25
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
save v(vstor) v(pgood) v(xtop.swon) v(vload) v(xtop.rdy) i(vam)
* 1. RF off: hold below the threshold until RDY is up, then a slow ramp: vrise at PGOOD's rise
* chgtol, trtol: the comparator's snap never inside one step
* reltol 1e-4, 0.1 us step: longer steps stopped the run
option chgtol=1e-17 trtol=1 reltol=1e-4
tran 0.1u 3.2m 0 0.1u
* vrise only from a ramp that starts with RDY high and PGOOD low, so that the comparator sets it
meas tran rdyramp find v(xtop.rdy) at=700u
meas tran pgramp find v(pgood) at=700u
let rdy_at_ramp = rdyramp gt 0.5
let pgood_low_at_ramp = pgramp lt 0.5
echo "rdy_at_ramp = $&rdy_at_ramp"
echo "pgood_low_at_ramp = $&pgood_low_at_ramp"
* a failed meas voids the run: analysis 2 is skipped
let vrise_ramp = 0
meas tran vrise_ramp find v(vstor) when v(pgood)=0.55 rise=1 td=700u
if rdy_at_ramp & pgood_low_at_ramp & (vrise_ramp > 0.5)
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
save v(vstor) v(pgood) v(xtop.swon) v(vload) v(xtop.xrb.gb) v(xtop.rdy) i(vam)
* fixed maximum step of period/40; written from the release on
tran 28.41p 2.8u 400n 28.41p
* the state at release: RDY high, the switch open, PGOOD low, the blocker closed (MB's gate below
* half the storage voltage); a run in any other state writes no chain.txt and gives no figures
meas tran vsrel find v(vstor) at=400n
meas tran gbrel find v(xtop.xrb.gb) at=400n
meas tran rdyrel find v(xtop.rdy) at=400n
meas tran swrel find v(xtop.swon) at=400n
meas tran vlrel find v(vload) at=400n
meas tran pgrel find v(pgood) at=400n
let rbclosed = gbrel lt 0.5*vsrel
let rdyhigh = rdyrel gt 0.5*vsrel
let swopen = (swrel lt 0.5*vsrel) & (vlrel lt 0.5*vsrel)
let pglow = pgrel lt 0.5*vsrel
echo "rb_closed_at_release = $&rbclosed"
echo "rdy_at_release = $&rdyhigh"
echo "sw_open_at_release = $&swopen"
echo "pgood_low_at_release = $&pglow"
if rbclosed & rdyhigh & swopen & pglow
let vstor = v(vstor)
let swon = v(xtop.swon)
let vload = v(vload)
let pgood = v(pgood)
let irect = i(vam)
wrdata chain.txt vstor swon vload pgood irect
else
echo "chain: released in the wrong state (a flag above is 0); no chain.txt"
end
else
echo "chain: no vrise from a settled comparator on the slow ramp; no release analysis"
end
.endc
.end
