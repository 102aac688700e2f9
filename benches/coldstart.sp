* coldstart: VSTOR's highest value, its times past 1.32 and 1.65 V, RDY and the first closing, popra_top from every node at 0 V, {pin_dbm} through the L-match, 100 pF storage, radio load, {run_us} us
.include benches/lmatch.sp
.include design/popra_top.spice

.csparam tstop={run_us*1u}

* source and L-match, on from t = 0
XSRC sp sn source50 pin_dbm={pin_dbm}
XLM sp sn rfp rfn lmatch
* harvester, VCHG to VSTOR through an ammeter
XTOP rfp rfn vchg vstor vload pgood 0 popra_top
VAM vchg vstor 0
* storage
CSTOR vstor 0 100p
* radio load, as the chain bench
RRADIO vload 0 18k
CRADIO vload 0 2p
* PGOOD's next stage
XPG pgoodb pgood vstor 0 sg13g2_inv_1

.control
set num_threads=1
save v(vstor) v(xtop.rdy) v(xtop.swon) v(vload) v(pgood) i(vam)
* uic: no operating point, every node and capacitor starts at 0 V, as a discharged part
* fixed maximum step of period/40
tran 28.41p $&tstop 0 28.41p uic
let vstor = v(vstor)
let rdy = v(xtop.rdy)
let swon = v(xtop.swon)
let vload = v(vload)
let pgood = v(pgood)
let ichg = i(vam)
set wr_singlescale
set wr_vecnames
wrdata coldstart.txt vstor rdy swon vload pgood ichg
.endc
.end
