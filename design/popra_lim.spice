.subckt popra_lim VSTOR SINK TAPL VREF IBP RDY VSS

* bias and slope boost
* feed at a quarter of the unit: about 2.5 nA into the replica
XMPB VB IBP VSTOR VSTOR sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* replica diode: the tail device copies it 1.2 times
XMXB VB VB VSS VSS sg13_lv_nmos w=1.7u l=1u as=0.58p ad=0.58p ps=4.08u pd=4.08u
* 1 pF holds VB through an edge
XCB VB VSS cap_cmim w=26u l=26u
* X rises 0.1 V above VB at 0.42 V/us: 1.2 Mohm and 0.2 pF, 0.24 us
XRX X VB VSS rhigh w=0.5u l=405u
XCX VSTOR X cap_cmim w=11.5u l=11.5u
* tail: 1.2 x the replica, about 3 nA at rest and 20 times that on a fast edge
XMXM TAIL X VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* adaptive tail: twice the shunt's diode, so the pair's bandwidth follows the shunt current
XMA TAIL GATE VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* error pair
* 4 um2 each: larger devices slow ERR and the loop relaxes at 100 pF (design notes)
XM1 MIR VREF TAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 ERR TAPL TAIL VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hv mirror, the same kind as the output device it sets; 4 um2 each at the W/L of 4 it had at
* 1 um2: its offset set most of the knee's spread under mismatch (one sample's knee at 1.19 V);
* at 2/2 um the knee fell at every corner (the mirror's gain moved it)
XMP1 MIR MIR VSTOR VSTOR sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 ERR MIR VSTOR VSTOR sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* idle clamp on ERR
* ERR rests one hv Vsg below VSTOR, where the output carries less than the bleed
* 3 um hv diode on about 0.4 nA: M3, at the same Vsg, rests under 1 nA
XMQ1 Q1 Q1 VSTOR VSTOR sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* lv diode: takes off the clamp device's own Vsg
XMQ2 CLAMP CLAMP Q1 Q1 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the stack's 0.4 nA from the replica
XMQ3 CLAMP VB VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* clamp device, as XMQ2: sinks ERR's pull-up once ERR rises to Q1
XMCL VSS CLAMP ERR ERR sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output and shunt
* 2.5u/0.5u: 12 uA into the diode at ERR near 0.4 V
XM3 GATE ERR VSTOR VSTOR sg13_hv_pmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* bleed: about 1.8 nA of the output's leakage never reaches the shunt
XMBL GATE VB VSS VSS sg13_lv_nmos w=1.2u l=1u as=0.41p ad=0.41p ps=3.08u pd=3.08u
* diode 1:20 to the shunt: the gate node sits at 1/gm and its pole follows the current
XMD GATE GATE VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 40 um: 400 uA at 1.3 V with the gate near 0.9 V
XMSH SINK GATE VSS VSS sg13_hv_nmos w=40u l=0.5u ng=8 as=9.2p ad=6.8p ps=50u pd=43u

* compensation
* a zero at ERR: 0.25 pF and 1.2 Mohm
XCZ ERR ZC cap_cmim w=13u l=13u
XRZ ZC ZS VSS rhigh w=0.5u l=400u
* the zero only while the shunt conducts; at rest the capacitor floats and ERR moves freely
XMZS ZS GATE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rdy low: the error stage is off
XME ERR RDY VSTOR VSTOR sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* coarse clamp while RDY is low, no bias needed
* on while RDY is low: no divider current once the error stage runs
XMCS CTOP RDY VSTOR VSTOR sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.59 of VSTOR on the hv gate: with 40 uA in, the clamp holds about 0.85 V at ff_hot and
* 1.22 V at ss_cold, above RDY's headroom and under the span's top
XRC1 CTOP CDIV VSS rhigh w=0.5u l=328u
XRC2 CDIV VSS VSS rhigh w=0.5u l=472u
* speeds the divider on a 2.4 V/us edge
XCC1 CTOP CDIV cap_cmim w=5.2u l=5.2u
* the hv threshold is the clamp's reference
XMCD CDET CDIV VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak pull-up: a long hv pMOS held on
XMCU CDET VSS VSTOR VSTOR sg13_hv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* 4 um: tens of uA into the shunt's diode, 20 times that in the shunt
XMCG GATE CDET VSTOR VSTOR sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
XWE ERR VSS cparasitic c=0.5f
XWG GATE VSS cparasitic c=2f
XWT TAIL VSS cparasitic c=1f
.ends
