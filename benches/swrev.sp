* swrev: largest current from the radio rail (vdd through 100 kohm, 2 pF) into the storage node through the opened switch, storage swept from {vdd} to 0 V at 1 V/ms
* irev_load_na: from 1 us after the opening (the sweep's start if never closed) to the end

* storage source and radio rail
.param vrail={vdd}
.csparam tendc={0.8m+vdd*1m}
VSTO vstor 0 PWL(0 {vrail} 0.5m {vrail} {0.5m+vdd*1m} 0)
VRAIL rail 0 {vrail}
RRAIL rail vl 100k
CRAIL vl 0 2p
VAM vl vload 0

* the IP
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon tapl popra_mon
XS vstor vload swon 0 popra_sw

* chgtol, trtol: see benches/monitor.sp
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=1
.control
set num_threads=1
save v(vstor) v(vload) v(swon) v(rdy) i(vam)
tran 1u $&tendc 0 5u
let tfrom = 0.5m
let topen = -1
let swm = v(swon) - 0.5*v(vstor)
let closed = 0
meas tran swmax max swm from=0.1m to=0.5m
if swmax > 0
  let closed = 1
  meas tran topen when swm=0 fall=1
  if topen > 0
    let tfrom = topen + 1u
    meas tran vopen find v(vstor) at=$&topen
    echo "swrev_vopen_v = $&vopen"
  end
end
echo "swrev_closed_at_start = $&closed"
meas tran iam max i(vam) from=$&tfrom to=$&tendc
let irev_load_na = 1e9*iam
echo "irev_load_na = $&irev_load_na"
.endc
.end
