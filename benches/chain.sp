* chain: the whole POPRA harvester (popra_top) at -10 dBm through the L-match, 100 pF storage, radio load; cycles and backflow after release
* One deck, two analyses (architecture, chain bench):
*  1. RF off: the storage node is ramped slowly from 0 V through a closed bench switch, and vrise is
*     read at PGOOD's rising edge.
*  2. RF on from t = 0: the bench holds the storage node from below, first at vrise - 150 mV (under
*     the falling threshold, so the monitor can only be open), then ramps it to vrise - 30 mV by
*     150 ns and holds it there until 400 ns (220 RF cycles) so that the match, the rectifier's
*     coupling and hold capacitors and the monitor settle with the switch open (reviews R2, R3);
*     then the bench switch opens (the release) and the harvester runs alone for 2.4 us. The
*     rectifier's output VRECT (inside popra_top, behind the reverse blocker) starts at VCHG's
*     level at t = 0 (.ic, with V1 and V2 at its thirds); the blocker's replica closes the pass
*     pair within the hold. The run fails if the blocker is open at release (MB's gate above half
*     the storage voltage): rb_closed_at_release = 0 and no chain.txt, so no figure.
* Accuracy: reltol 1e-4, as every bench (it was 1e-3 here while the rectifier had the RF card;
* doc/design-notes.md, "the chain bench took over 20 minutes at tt" and "The RF card on the
* extracted core").
* Written from the release on: chain.txt (storage, SWON, VLOAD, PGOOD, current out of VCHG);
* popra.measure counts cycles and qback from it.
.include lmatch.sp
.include design/popra_top.spice

* input power: -10 dBm, the specification's operating point
.param pin_dbm=-10
* analysis-dependent bench settings (analysis 2 sets them with alterparam)
.param rfon=0
.param h0=0 ta=100u h1=1.0 tb=200u tc=520u h2=1.32
.param trel=1
* VRECT's start: 0 V in analysis 1, the hold level in analysis 2
.param vic=0

* source and L-match at tt values (benches/lmatch.sp)
XSRC sp sn source50 pin_dbm={pin_dbm} on={rfon}
XLM sp sn rfp rfn lmatch
* the harvester; VCHG joined to VSTOR through a 0 V ammeter (a wire with no function, review R9)
XTOP rfp rfn vchg vstor vload pgood 0 popra_top
VAM vchg vstor 0
.ic v(xtop.vrect)={vic} v(xtop.xrect.v1)={vic/3} v(xtop.xrect.v2)={2*vic/3}
* storage: 100 pF (specification)
CSTOR vstor 0 100p
* radio load: 18 kohm draws 64 uA at 1.15 V, more than the rectifier gives into the storage node
* at -10 dBm (42 to 46 uA at tt, doc/design-notes.md; the storage node fell while closed at all
* three corners), for a net discharge of 0.12 to 0.2 V/us at tt on 100 pF, under the 0.25 V/us
* bound; 2 pF of rail capacitance
RRADIO vload 0 18k
CRADIO vload 0 2p
* PGOOD's next stage: a kit inverter supplied from the storage node
XPG pgoodb pgood vstor 0 sg13g2_inv_1

* bench hold of the storage node: a source behind 10 ohm and a switch that opens at trel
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
* 1. RF off: 0 -> 1.0 V in 100 us, held to 200 us (bias settles), then 1 mV/us to 1.32 V.
* chgtol and trtol as in the monitor bench: on a slow ramp the comparator's snap must not fall
* inside one long step (popra_mon notes, 'timestep too small' at the trip); analysis 2's steps are
* set by the 880 MHz carrier, so it goes back to the defaults. Analysis 1 runs at reltol 1e-4 (it
* has no RF, so it costs seconds) with a 0.1 us maximum step: at 1e-3 it stopped at 57 us at tt,
* with 0.5 us steps at 157 us at ff_hot ('timestep too small' at the L-match), once the rectifier
* sat behind the open blocker with its latches near 0 V, and with 0.2 us steps at the monitor's
* trip (355 us, tt, the drawn core with 25 x 100 um hold capacitors).
option chgtol=1e-17 trtol=1 reltol=1e-4
tran 0.1u 520u 0 0.1u
* a failed meas keeps its old value and prints an error, which voids the run: analysis 2 then is skipped
let vrise_ramp = 0
meas tran vrise_ramp find v(vstor) when v(pgood)=0.55 rise=1
if vrise_ramp > 0.5
echo "vrise_ramp_v = $&vrise_ramp"
* 2. RF on; hold from below at vrise - 150 mV, ramp to vrise - 30 mV, release at 400 ns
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
