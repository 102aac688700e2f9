.subckt popra_bias VSTOR VSS VREF IBP RDY

* beta multiplier
* l=4u: little drain-voltage pull; MP1 is the unit device that popra_mon mirrors
XMP1 IBP IBP VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 N1 IBP VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ratio 8; l=10u for matching and a low threshold (both gates 0.1-0.2 V)
XMN1 N1 N1 VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 IBP N1 S2 VSS sg13_lv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 4 x 800 um of rhigh, 10.4 Mohm at tt, 27 C (7.8 bcs, 13.0 wcs): sets 10 nA at tt
XR1 S2 R1 VSS rhigh w=0.5u l=800u
XR2 R1 R2 VSS rhigh w=0.5u l=800u
XR3 R2 R3 VSS rhigh w=0.5u l=800u
XR4 R3 VSS VSS rhigh w=0.5u l=800u

* static start-up
* y rises once the bias exceeds twice msl's current; x = not y turns the injector on
* the feed's size: half the bias running, the feed's own leakage while off
XMSM Y IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ten msm at vsg = 0: while off, y weighs msm's leakage against ten times the same device's
XMSP LEAK VSTOR VSTOR VSTOR sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* msp's leakage mirrored onto y; long and narrow: their own zero-gate current is small beside the bias
XMSD LEAK LEAK VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMSL Y LEAK VSS VSS sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* hv inverter: no gate tunnelling into y; 0.5u/1u each, a small load on y
XMXP X Y VSTOR VSTOR sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXN X Y VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* injector pulls IBP down while X is high; hv: its off-leakage is no load on IBP
XMSI IBP X VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vref = vgs(hv) - vgs(lv)
* feed: half the unit's w/l, 8 um2 for matching
XMP3 C IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hv diode: its w/l against the follower's sets the ptat term; 36 um2 for matching
XMH A A VSS VSS sg13_hv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* lv diode lifts C about 0.16 V above A to bias the cascode's gate
XMD C C A VSS sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode holds the follower's drain near C against VSTOR
XMC VSTOR C FD VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* lv follower, 10 um2 for matching; its source is VREF
XMF FD A VREF VSS sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* sink: half MN1's w/l, long for matching; carries 0.8 of MN1's current (the lv threshold falls with l)
XMS VREF N1 VSS VSS sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 pF against comparator kickback
XCV VREF VSS cap_cmim w=36.5u l=36.5u
* estimated wire loads to popra_mon
XWV VREF VSS cparasitic c=20f
XWI IBP VSS cparasitic c=20f

* rdy headroom detector
* Z falls once the hv diode's copy (0.77 of MH) exceeds half the feed's current
XMP5A Z5 IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5B Z IBP Z5 VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHZ Z A VSS VSS sg13_hv_nmos w=2.3u l=12u as=0.78p ad=0.78p ps=5.28u pd=5.28u
* restoring inverters; l=10u keeps the crossing current of the slow Z in tens of nA
XZ1P ZB Z VSTOR VSTOR sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XZ1N ZB Z VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XZ2P ZD ZB VSTOR VSTOR sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XZ2N ZD ZB VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* rdy settling delay
* feed replica charges 2 pF: many time constants of the vref filter, scaling with the bias
XMPR R IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR R VSS cap_cmim w=36.5u l=36.5u
* reset while Z is high; lv, so it holds R low from VSTOR = 0.2 V
XMNR R ZD VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset while the multiplier is off; hv for low leakage
XMNX R X VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output; the first inverter long (R rises slowly)
XI1P RB R VSTOR VSTOR sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* latch on R for one clean RDY edge; MNR, three to five times stronger, still resets R
XMFB R RB VSTOR VSTOR sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI1N RB R VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P RDY RB VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2N RDY RB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWR RDY VSS cparasitic c=10f
.ends
