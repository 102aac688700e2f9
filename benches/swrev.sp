* swrev: reverse current from the radio rail into a collapsing storage node through the opened switch, VSTOR {vdd} -> 0 V
* popra_bias + popra_mon + popra_sw, all supplied from the storage node as in the chain; RDY comes
* from popra_bias. The radio rail VLOAD is held at vdd (1.2 V at tt) through 100 kohm with 2 pF.
* The storage source holds vdd for 0.5 ms (the bias starts, RDY rises, and with vdd above vrise
* the switch closes), then sweeps to 0 V at 1 V/ms and holds: the monitor opens the switch at
* vfall, and the bias, the monitor and the switch's storage-side driver then run down with the
* node. A 0 V ammeter between the rail and the switch pin reads the current into the switch;
* irev_load_na = its largest value from 1 us after the opening (from the sweep's start if the
* switch never closed) to the end, in nA. While the switch is closed, current from the rail into
* the storage node is the switch's function, not a leak.
.param vrail={vdd}
.csparam tendc={0.8m+vdd*1m}
VSTO vstor 0 PWL(0 {vrail} 0.5m {vrail} {0.5m+vdd*1m} 0)
VRAIL rail 0 {vrail}
RRAIL rail vl 100k
CRAIL vl 0 2p
VAM vl vload 0

XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon popra_mon
XS vstor vload swon 0 popra_sw

* chgtol, trtol: see benches/monitor.sp (the step is shortened ahead of the monitor's trips)
.option abstol=1e-14 vntol=1e-7 rshunt=1e12 chgtol=1e-17 trtol=1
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
