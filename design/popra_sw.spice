* popra_sw: load switch from the storage node VSTOR to the radio rail VLOAD.
* Ports: VSTOR VLOAD SWON VSS. SWON high (a VSTOR-level signal from popra_mon) closes the switch;
* SWON low opens it, and it then blocks current both ways, even with VSTOR collapsed to 0 V:
* the n-well VW and the gate-driver supply sit on max(VSTOR, VLOAD) through a well selector.
* Budgets: on-resistance <= 200 ohm at VSTOR = 1.05 V, ss_cold; off-current <= 15 nA at ff_hot,
* 1.32 V across it.
.subckt popra_sw VSTOR VLOAD SWON VSS
* well selector: each hv pMOS connects the higher rail to VW while the other rail is lower by
* more than a threshold; near equal rails VW rests a junction below the higher one, which still
* keeps both drain-well diodes off. Small (2 um / 0.45 um): they carry only well leakage.
XMS1 VW VLOAD VSTOR VW sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 VW VSTOR VLOAD VW sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate driver supplied from VW: SWON low puts the switch gate G on max(VSTOR, VLOAD).
* pull-up hv pMOS: 2 um / 0.45 um charges G (about 1 pF) in tens of ns; thick oxide leaks little.
XMDP G SWON VW VW sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-down hv nMOS: 2 um / 0.45 um; an hv device so that SWON at VSTOR = 1.32 V meets no lv gate
* stress from G, and its off-current (about 1 pA) does not load VW.
XMDN G SWON VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the switch: hv pMOS, minimum hv length. W = 240 um in 24 fingers of 10 um: 400 um gave 67 ohm
* at ss_cold, 1.05 V (budget 200 ohm), so 240 um keeps about 1.8x margin at 0.6x the gate load;
* off-current at ff_hot, 1.32 V, was 1.5 nA at 400 um (budget 15 nA).
XMP VLOAD G VSTOR VW sg13_hv_pmos w=240u l=0.45u ng=24 as=40.8p ad=40.8p ps=288u pd=288u
.ends
