.subckt popra_sw VSTOR VLOAD SWON VSS

* anti-series pass pair
* each n-well on its own rail: no node floats between the rails
* 400 um: 71 ohm each at 1.05 V, ss_cold; 8 fingers: a DC switch, few extracted MOS
XMPA X GA VSTOR VSTOR sg13_hv_pmos w=400u l=0.45u ng=8 as=91p ad=76p ps=503.64u pd=403.04u
XMPB X GB VLOAD VLOAD sg13_hv_pmos w=400u l=0.45u ng=8 as=91p ad=76p ps=503.64u pd=403.04u

* storage-side gate driver
* 4 um pull-down: charges the 1.5 pF gate in tens of ns at ss_cold
XDAP GA SWON VSTOR VSTOR sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAN GA SWON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=0.92p ad=0.76p ps=6.68u pd=4.76u

* load-side gate driver
* supplied from VLOAD: holds MPB off with VSTOR collapsed
XDBP GB SWON VLOAD VLOAD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDBN GB SWON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=0.92p ad=0.76p ps=6.68u pd=4.76u
.ends
