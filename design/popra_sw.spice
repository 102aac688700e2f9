* popra_sw: load switch from the storage node VSTOR to the radio rail VLOAD.
* Ports: VSTOR VLOAD SWON VSS. SWON high (a VSTOR-level signal from popra_mon) closes the switch;
* SWON low opens it, and it then blocks current both ways, even with VSTOR collapsed to 0 V.
* Two hv pMOS in anti-series (common drain X), each with its n-well on its own rail and its own
* gate driver supplied from that rail: whichever rail is higher, the device on that side has
* Vgs = 0 and its well diode points away from the other rail. No node floats between the rails.
* Budgets: on-resistance <= 200 ohm at VSTOR = 1.05 V, ss_cold; off-current <= 15 nA at ff_hot,
* 1.32 V across it. (A single pMOS with a cross-coupled well selector leaked 1.3 uA backwards at
* tt with the rails within a threshold of each other: doc/design-notes.md.)
.subckt popra_sw VSTOR VLOAD SWON VSS
* storage-side switch: hv pMOS (thick oxide, off-current three decades below lv), minimum hv L.
* 400 um in 40 fingers of 10 um: 67 ohm at 1.05 V, ss_cold, so the pair stays near 135 ohm.
XMPA X GA VSTOR VSTOR sg13_hv_pmos w=400u l=0.45u ng=40 as=68p ad=68p ps=476u pd=476u
* load-side switch: the same device mirrored, well on VLOAD.
XMPB X GB VLOAD VLOAD sg13_hv_pmos w=400u l=0.45u ng=40 as=68p ad=68p ps=476u pd=476u
* gate driver of MPA, supplied from VSTOR: SWON low puts GA on VSTOR. hv devices: their gate sees
* SWON and the rails only, and their leakage (pA) is no load. 4 um pull-down charges the 1.5 pF
* gate in tens of ns even at ss_cold (SWON = 1.05 V against an hv threshold near 0.8 V).
XDAP GA SWON VSTOR VSTOR sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAN GA SWON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=0.92p ad=0.76p ps=6.68u pd=4.76u
* gate driver of MPB, supplied from VLOAD: SWON low puts GB on VLOAD, so MPB blocks the radio rail
* from the storage node even when VSTOR (and with it SWON) has collapsed to 0 V.
XDBP GB SWON VLOAD VLOAD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDBN GB SWON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=0.92p ad=0.76p ps=6.68u pd=4.76u
.ends
