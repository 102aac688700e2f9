* hold: the load switch stays closed when the storage node turns back to mid-hysteresis within 1 us of closing, at 0.25 V/us, 100 pF through 100 ohm
* held_closed: SWON high and VLOAD above VSTOR/2 from 20 ns after the closing to the end

* analysis settings, changed by alterparam
.param mode=0 vrise_v=1.15 vfall_v=1.08 vmid={(vrise_v+vfall_v)/2} vstart={vfall_v-0.06}
.param tset=2m slope=0.25e6
* top of the slow ramp: 1.32 V, or vdd above it
.param vtop={max(vdd,1.32)} ttop={1m+(vtop-1)/200}
.csparam t1end={1m+(vtop-1)/200+(vtop-0.95)/200}

* bench timer: runs while the switch is closed
BTC 0 tc I = (v(swon) > 0.5*v(vstor) && v(vload) > 0.5*v(vstor) && v(vstor) > 0.3) ? 1u : 0
CTC tc 0 1p
* storage source
* mode 0: slow ramp up and down; mode 1: rise at slope, turn back to vmid
BSRC src 0 V = {mode} < 0.5 ? min(min(1e3*time, 1.0 + 200*max(time-1m,0)), {vtop} - 200*max(time-{ttop},0))
+ : (v(tc) < 1m ? min(vstart*min(time/1m,1) + slope*max(time-{tset},0), {vrise_v+0.2})
+ : max({vmid}, min(vstart + slope*max(time-{tset},0), {vrise_v+0.2}) - 2*slope*1e-6*v(tc)))
RSRC src vstor 100
CSTOR vstor 0 100p

* the IP and the radio's stand-in
XB vstor 0 vref ibp rdy popra_bias
XM vstor 0 vref ibp rdy pgood swon tapl popra_mon
XS vstor vload swon 0 popra_sw
RLOAD vload 0 1meg
CLOAD vload 0 2p

* chgtol, trtol: see benches/monitor.sp
.option abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=1
.control
set num_threads=1
* 1. slow ramp: thresholds at this corner
save v(vstor) v(pgood)
tran 1u $&t1end 0 2u
let vr = 0
let vf = 0
meas tran vr find v(vstor) when v(pgood)=0.55 rise=1
meas tran vf find v(vstor) when v(pgood)=0.55 fall=1
set hc = 0
if vr > 0.5 & vf > 0.5
  echo "hold_vrise_v = $&vr"
  echo "hold_vfall_v = $&vf"
  alterparam mode = 1
  alterparam vrise_v = $&vr
  alterparam vfall_v = $&vf
  reset
  save v(vstor) v(swon) v(vload) v(tc)
  let tendc = 2m + (vr + 0.2 - (vf - 0.06))/0.25e6 + 3u
* 2. hold case
* 0.1 us maximum step: a 1 us step took the start of the 0.25 V/us rise past the threshold at once
  tran 10n $&tendc 0 0.1u
* the end time, taken again in the new plot
  let tend = time[length(time)-1]
  let tclose = -1
  meas tran tclose when v(tc)=1m rise=1
  if tclose > 0
    let tfrom = tclose + 20n
    let swm = v(swon) - 0.5*v(vstor)
    let vlm = v(vload) - 0.5*v(vstor)
    meas tran swmin min swm from=$&tfrom to=$&tend
    meas tran vlmin min vlm from=$&tfrom to=$&tend
    meas tran vclose find v(vstor) at=$&tclose
    echo "hold_vclose_v = $&vclose"
    if swmin > 0 & vlmin > 0
      set hc = 1
    end
  end
else
  echo "hold: PGOOD did not rise and fall on the slow ramp"
end
echo "held_closed = $hc"
.endc
.end
