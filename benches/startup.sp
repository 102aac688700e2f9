* startup: popra_bias's current after a slow ramp of the storage node from 0 V to {vdd}, over that of a forced operating point
* bias current read in a unit pMOS on IBP, drain at vdd/2; bias_ratio = A over B, last 50 us
.param tramp=2m thold=0.6m
.csparam tendc={tramp+thold}
.csparam t1c={tramp+thold-50u}

* A: slow ramp from 0 V through 100 ohm onto 100 pF
VRA ra 0 PWL(0 0 {tramp} {vdd})
RSA ra vsa 100
CSA vsa 0 100p
XBA vsa 0 vrefa ibpa rdya popra_bias
XMA vsa 0 vrefa ibpa rdya pga swa tapla popra_mon
XPA da ibpa vsa vsa sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPA da 0 {vdd/2}

* B: held at vdd, multiplier's operating point forced
VRB rb 0 {vdd}
RSB rb vsb 100
CSB vsb 0 100p
XBB vsb 0 vrefb ibpb rdyb popra_bias
XMB vsb 0 vrefb ibpb rdyb pgb swb taplb popra_mon
XPB db ibpb vsb vsb sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPB db 0 {vdd/2}
* Y and X at their running levels too: with X left free the operating point failed at ss_bcs
.ic v(ibpb)={vdd-0.33} v(xbb.n1)=0.14 v(xbb.y)={vdd} v(xbb.x)=0

.control
set num_threads=1
* chgtol, trtol: the step follows the Schmitt trigger's snap; chgtol 1e-16, not 1e-17: at 1e-17 the
* ss_cold run stopped on a timestep too small at the ramped instance's RDY edge (design notes)
* gmin 1e-16 S, far below the start-up's race of leakages on Y (0.1 pA at ss, 0 C); this ngspice
* puts no gmin across the kit's OSDI devices, so it reaches only the operating point's gmin stepping
option chgtol=1e-16 trtol=1 gmin=1e-16
save v(vsa) v(vrefa) v(rdya) v(vrefb) i(vpa) i(vpb)
tran 0.5u $&tendc
* figures only from a run that reached its end
let tlast = time[length(time)-1]
if tlast ge tendc*0.999999
  meas tran ia avg i(vpa) from=$&t1c to=$&tendc
  meas tran ib avg i(vpb) from=$&t1c to=$&tendc
  meas tran vref_v find v(vrefa) at=$&tendc
  meas tran rdy_v find v(rdya) at=$&tendc
  let bias_ratio = ia/ib
  let ia_na = 1e9*ia
  let ib_na = 1e9*ib
  echo "bias_ratio = $&bias_ratio"
  echo "vref_v = $&vref_v"
  echo "rdy_v = $&rdy_v"
  echo "ibias_ramped_na = $&ia_na"
  echo "ibias_forced_na = $&ib_na"
end
.endc
.end
