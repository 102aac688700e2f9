* rbron: on-resistance of popra_rb's pass pair at 50 uA from VRECT to VCHG, closed by its own replica and comparator at the -10 dBm port amplitude; storage node at 1.05 V, RDY high

* port: 0.9 V differential peak, what -10 dBm gives across the core's port (about 4.1 kohm in
* parallel at the match); applied on RFP and RFN directly, since only the replica is on them
.param vp=0.9
VRFP rfp 0 SIN(0 {vp/2} 880e6 0 0 0)
VRFN rfn 0 SIN(0 {vp/2} 880e6 0 0 180)

* blocker
XRB rfp rfn vrect vchg vstor ibp rdy 0 popra_rb
VAM vchg vstor 0

* storage node at 1.05 V: the low end of the charging span, where the pair is sized (67 ohm a device)
.param vst=1.05
VST vstor 0 {vst}

* RDY held high and IBP at the bias's level below the storage node (its start-up current only)
VRDY rdy 0 {vst}
.param ibp0={vst - (vdd > 1.25 ? 0.238 : (vdd < 1.0 ? 0.365 : 0.306))}
VIBP ibp 0 {ibp0}

* 50 uA forced from VRECT to VCHG once the pair has closed; 1 Mohm holds VRECT while it is open
IF 0 vrect PWL(0 0 100n 0 110n 50u)
RH vrect vchg 1meg

* open start: the replica 50 mV under the storage node, so that closing needs it to rise past the trip
.param vrep0={vst - 0.05}
.ic v(xrb.vrep)={vrep0} v(xrb.rv2)={2*vrep0/3} v(xrb.rv1)={vrep0/3}
.nodeset v(xrb.nd)=0.113 v(xrb.sr)={vst - 0.065} v(xrb.gh)=0.55 v(xrb.g)=0.62
+ v(xrb.c)=0 v(xrb.y)={vst} v(xrb.gb)={vst} v(xrb.ga)={vst} v(xrb.cl)=0 v(xrb.rdyb)=0

.control
set num_threads=1
save v(vrect) v(vchg) v(xrb.ga) v(xrb.gb) v(vstor)
* fixed maximum step of period/40
tran 28.41p 200n 0 28.41p
* closed: both gates under half the storage voltage through the whole measured window
meas tran ga_max max v(xrb.ga) from=150n to=200n
meas tran gb_max max v(xrb.gb) from=150n to=200n
meas tran vs min v(vstor) from=150n to=200n
let rb_closed = (ga_max lt 0.5*vs) and (gb_max lt 0.5*vs)
echo "rb_closed = $&rb_closed"
if rb_closed > 0.5
  let dv = v(vrect) - v(vchg)
  meas tran drop avg dv from=150n to=200n
  let ron_ohm = drop/50e-6
  echo "ron_ohm = $&ron_ohm"
end
.endc
.end
