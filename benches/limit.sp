* limit: popra_lim holding the storage node (100 pF) at {pin_dbm} through the L-match when the radio's draw steps to zero; {asleep} = 0: the limiter conducting before the step, 1: the radio holding the node below the knee
* popra.measure limit reads VSTOR's highest value after the step, its settled value, the shunt current's ringing and
* the peak terminal voltages after the step of the devices that RF drives (the core's, the replica's, the blocker's)
.include benches/lmatch.sp

* start above the knee (the limiter conducting), or below it with the radio drawing more than
* the harvest; the radio's draw stepped off at tstep, the run ends at tend
.param asleep=0
.param vs0={asleep > 0.5 ? 1.20 : 1.26} tstep=0.6u tend=1.4u
.csparam tendc={tend}
.csparam tstepc={tstep}
* the radio: less than the rectifier's current at the knee (39 kohm, 31 uA, at -10 dBm), or more
* (25 kohm, 48 uA)
.param rradio={asleep > 0.5 ? 25k : (pin_dbm > -5 ? 18k : 39k)}

* source and L-match
XSRC sp sn source50 pin_dbm={pin_dbm}
XLM sp sn rfp rfn lmatch

* the harvester's blocks; VCHG to VSTOR and the limiter's shunt through ammeters
XDUT rfp rfn vrect 0 popra_rect
XRB rfp rfn vrect vchg vstor ibp rdy 0 popra_rb
VAM vchg vstor 0
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon tapl popra_mon
XL vstor vsink tapl vref ibp rdy 0 popra_lim
VSK vstor vsink 0
XS vstor vload swon 0 popra_sw

* storage and PGOOD's next stage
CSTOR vstor 0 100p
XPG pgoodb pgood vstor 0 sg13g2_inv_1

* radio on the switched rail, its draw stepped to zero by a bench switch
RRADIO vload rr {rradio}
SRAD rr 0 ron 0 radio
VRON ron 0 PWL(0 1 {tstep} 1 {tstep+1n} 0)
.model radio sw vt=0.5 vh=0.1 ron=1 roff=1e13
CRADIO vload 0 2p

* forced operating point: bias running and RDY high (IBP per corner, from the fade bench's runs
* shifted to vs0), the monitor's output high and the switch closed, the stages near vs0
.param ibp0={vs0 - (vdd > 1.25 ? 0.238 : (vdd < 1.0 ? 0.365 : 0.306))}
.param n10={vdd > 1.25 ? 0.079 : (vdd < 1.0 ? 0.180 : 0.132)}
.ic v(vstor)={vs0} v(ibp)={ibp0} v(xb.n1)={n10} v(xb.y)={vs0} v(xb.x)=0 v(xb.r)={vs0} v(xb.rb)=0
+ v(rdy)={vs0} v(xb.z)=0.03 v(xb.zb)={vs0} v(xb.zd)=0 v(vref)=0.375 v(xm.nb)={n10+0.02}
+ v(xm.good)={vs0} v(xm.goodb)=0 v(xm.ng)=0 v(swon)={vs0} v(pgood)={vs0} v(vload)={vs0}
+ v(vrect)={vs0+0.02} v(xdut.v1)={vs0/3} v(xdut.v2)={2*vs0/3}

.control
set num_threads=1
save v(vstor) v(vload) v(rdy) v(ron) i(vsk)
* for the device peaks: the core's and the replica's stage nodes, and the nets of the blocker's devices
* with a terminal on VREP, its copy C or VRECT; every other device sits between VSS and VSTOR
save v(xdut.a1) v(xdut.b1) v(xdut.a2) v(xdut.b2) v(xdut.a3) v(xdut.b3) v(xdut.v1) v(xdut.v2) v(vrect)
save v(xrb.ra1) v(xrb.rb1) v(xrb.ra2) v(xrb.rb2) v(xrb.ra3) v(xrb.rb3) v(xrb.rv1) v(xrb.rv2) v(xrb.vrep)
save v(xrb.k3) v(xrb.k4) v(xrb.k2) v(xrb.g) v(xrb.gh) v(xrb.d2b) v(xrb.c) v(xrb.y) v(xrb.x) v(xrb.ga) v(xrb.gb)
* fixed maximum step of period/40, as the other RF benches
tran 28.41p $&tendc 0 28.41p
* the blocker closed from the radio's step to the end, while the storage node rises to where the
* limiter holds it (architecture, popra_rb: closed at -10 dBm up to the limiter's knee)
meas tran gb_max max v(xrb.gb) from=$&tstepc to=$&tendc
meas tran vs_min min v(vstor) from=$&tstepc to=$&tendc
let rb_closed_after_step = gb_max lt 0.5*vs_min
echo "rb_closed_after_step = $&rb_closed_after_step"
let vstor = v(vstor)
let vload = v(vload)
let rdy = v(rdy)
let radio = v(ron)
let isink = i(vsk)
let a1 = v(xdut.a1)
let b1 = v(xdut.b1)
let a2 = v(xdut.a2)
let b2 = v(xdut.b2)
let a3 = v(xdut.a3)
let b3 = v(xdut.b3)
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vrect = v(vrect)
let ra1 = v(xrb.ra1)
let rb1 = v(xrb.rb1)
let ra2 = v(xrb.ra2)
let rb2 = v(xrb.rb2)
let ra3 = v(xrb.ra3)
let rb3 = v(xrb.rb3)
let rv1 = v(xrb.rv1)
let rv2 = v(xrb.rv2)
let vrep = v(xrb.vrep)
* the blocker's nets with a prefix: c is ngspice's constant for the speed of light
let rb_k3 = v(xrb.k3)
let rb_k4 = v(xrb.k4)
let rb_k2 = v(xrb.k2)
let rb_g = v(xrb.g)
let rb_gh = v(xrb.gh)
let rb_d2b = v(xrb.d2b)
let rb_c = v(xrb.c)
let rb_y = v(xrb.y)
let rb_x = v(xrb.x)
let rb_ga = v(xrb.ga)
let rb_gb = v(xrb.gb)
set wr_singlescale
set wr_vecnames
wrdata limit.txt vstor vload rdy radio isink a1 b1 a2 b2 a3 b3 v1 v2 vrect ra1 rb1 ra2 rb2 ra3 rb3 rv1 rv2 vrep rb_k3 rb_k4 rb_k2 rb_g rb_gh rb_d2b rb_c rb_y rb_x rb_ga rb_gb
.endc
.end
