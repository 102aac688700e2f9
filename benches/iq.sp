probe
.param ramp=5
.csparam rampc={ramp}
.csparam vddc={vdd}
Vs vdd 0 {vdd}
Vi a 0 0
X1 y a vdd 0 sg13g2_inv_1
.control
set num_threads=1
op
echo "iq_na = $&v(y)"
echo "ramp = $&rampc vdd = $&vddc"
.endc
.end
