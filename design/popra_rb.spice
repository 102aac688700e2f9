.subckt popra_rb RFP RFN VRECT VCHG VSTOR IBP RDY VSS

* replica stack
* popra_rect at 1/20, the core's card; coupling 48 fF
XRC1a RFP RA1 cap_cmim w=5.6u l=5.6u
XRC1b RFN RB1 cap_cmim w=5.6u l=5.6u
XRN1a RA1 RB1 VSS VSS sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRN1b RB1 RA1 VSS VSS sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRP1a RA1 RB1 RV1 RV1 sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRP1b RB1 RA1 RV1 RV1 sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRC2a RFP RA2 cap_cmim w=5.6u l=5.6u
XRC2b RFN RB2 cap_cmim w=5.6u l=5.6u
XRN2a RA2 RB2 RV1 VSS sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRN2b RB2 RA2 RV1 VSS sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRP2a RA2 RB2 RV2 RV2 sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRP2b RB2 RA2 RV2 RV2 sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRC3a RFP RA3 cap_cmim w=5.6u l=5.6u
XRC3b RFN RB3 cap_cmim w=5.6u l=5.6u
XRN3a RA3 RB3 RV2 VSS sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRN3b RB3 RA3 RV2 VSS sg13_lv_nmos w=0.4u l=0.2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRP3a RA3 RB3 VREP VREP sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRP3b RB3 RA3 VREP VREP sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* hold 20 fF, not 1/20: VREP falls within the opening budget
XRH1 RV1 VSS cap_cmim w=3.65u l=3.65u
XRH2 RV2 VSS cap_cmim w=3.65u l=3.65u
XRH3 VREP VSS cap_cmim w=3.65u l=3.65u

* sink reference
* beta multiplier whose resistor is a triode pMOS chain with its gate on VSS: about 4.6 nA a
* branch at 1.15 V, within 3% over the corners (no resistor corner; mobility and UT cancel in
* temperature); the replica's load, and with it the trip, must not follow rhigh
* MP1, MP2 in weak inversion, 1:8; 4 and 32 um2 for matching
XMP1 PD PD VSTOR VSTOR sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 ND PD SR VSTOR sg13_lv_pmos w=16u l=2u ng=8 as=3.68p ad=2.72p ps=25.52u pd=17.36u
* 12 x 20 um at 0.15 um, about 15 Mohm
XRT1 SR VSS T1 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT2 T1 VSS T2 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT3 T2 VSS T3 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT4 T3 VSS T4 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT5 T4 VSS T5 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT6 T5 VSS T6 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT7 T6 VSS T7 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT8 T7 VSS T8 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT9 T8 VSS T9 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT10 T9 VSS T10 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT11 T10 VSS T11 VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRT12 T11 VSS VSTOR VSTOR sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ND: the sinks' mirror diode; 0.6/2 keeps ND above 60 mV, where MNA and MNB still match
XMNA ND ND VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNB PD ND VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* start-up: about 0.1 nA from a copy of IBP keeps the loop off its zero state
XMSU ND IBP VSTOR VSTOR sg13_lv_pmos w=0.15u l=48u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica load, switched by the blocker's state
* light: the replica is weaker than 1/20 of the core (it holds VSTOR at the core's 0.9 uA with
* 15 nA), and at the trip it carries about 37 nA (I2, MH, MS4), so that it opens near the core's
* 0.3 to 1.5 uA; while open, MS3 adds 4 x ND (about 18 nA): closing lowers the port amplitude,
* and the lighter load keeps VREP above VSTOR across that step (hysteresis in the core's current)
* hv cascodes: VREP (up to 3 V) reaches no lv drain; 0.6 um, the rated length for 3.3 V
XMK3 VREP VSTOR K3 VSS sg13_hv_nmos w=2.67u l=0.6u as=0.91p ad=0.91p ps=6.02u pd=6.02u
* MSW: MS3's switch, on while Y is high (open); minimum length, its Vds is a few mV
XMSW K3 Y S3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 S3 ND VSS VSS sg13_lv_nmos w=2.4u l=2u ng=2 as=0.552p ad=0.408p ps=4.06u pd=2.88u
* MS4: one copy of ND (about 4.6 nA) always on, so that VREP keeps a load while MS3 is off (closed)
XMK4 VREP VSTOR K4 VSS sg13_hv_nmos w=2.67u l=0.6u as=0.91p ad=0.91p ps=6.02u pd=6.02u
XMS4 K4 ND VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* exponential load: about 4.6 nA at VREP = VSTOR, 16 times as much 0.1 V above it; holds VREP
* within about 0.35 V of VSTOR at -10 dBm, so that M2 kicks G little, C swings less, and VREP
* falls fast after a fade; it draws from VREP only. Its gate GH has its own diode (1.15 nA) and
* 100 fF: on G, M2's kick would weaken the clamp that keeps the kick small
XMH VSS GH VREP VREP sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRH GH GH VSTOR VSTOR sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSHA GH ND SH VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSHB SH ND VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCH GH VSTOR cap_cmim w=8.2u l=8.2u

* common-gate comparator
* M2 six times MR at I2 = 6 x I1: C rises near VREP = VSTOR (24 mV over it, falls 19 mV under it
* with M2B). Small gates: M2's channel, which C's pull-down I2 must discharge at every opening and
* which couples VREP's steps into G, stays near 3 fF; the offset's sigma (13 mV) is 0.07 dB of
* input where VREP rises 0.18 V a dB, under 0.1 uA of the core's current
XMR G G VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* I1: one copy of ND (about 4.6 nA), MNA's size so that it matches the reference's diode
XMS1 G ND VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* VREP's steps reach G through M2: CG (about 216 fF, some 70 times M2's 3 fF of gate) divides
* them down
XCG G VSTOR cap_cmim w=12u l=12u
XM2 C G VREP VREP sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* while closed (GB low), M2B joins M2: the threshold drops by n UT ln 2, about 25 mV, at once
* (hysteresis in VREP beside the load's, for ff_hot, where the port's loading step is largest);
* MSB hv: its source follows VREP
XM2B D2B G VREP VREP sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSB C GB D2B VREP sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* I2 (about 28 nA) drawn from VREP, not the storage node: it slews C at each opening; hv cascode
XMS2 K2 ND VSS VSS sg13_lv_nmos w=3.6u l=2u ng=2 as=0.828p ad=0.612p ps=5.46u pd=3.96u
XMK2 C VSTOR K2 VSS sg13_hv_nmos w=1.33u l=0.6u as=0.45p ad=0.45p ps=3.34u pd=3.34u
* second stage
* hv at the rated lengths (0.6 um n, 0.5 um p): its gate C swings to VREP, up to 3 V; Y high = open
XMNY Y C VSS VSS sg13_hv_nmos w=0.67u l=0.6u as=0.23p ad=0.23p ps=2.02u pd=2.02u
XMPY Y C VSTOR VSTOR sg13_hv_pmos w=1.1u l=0.5u as=0.37p ad=0.37p ps=2.88u pd=2.88u

* close logic
* CL high = close; RDY low leaves MA on and MB a diode
XI1P CL Y VSTOR VSTOR sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI1N CL Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P RDYB RDY VSTOR VSTOR sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N RDYB RDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* GB = NAND(RDY, CL): else on VSTOR, MB off or a diode from X
XNB1 GB CL NB VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.46p ad=0.34p ps=3.38u pd=2.34u
XNB2 NB RDY VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.46p ad=0.34p ps=3.38u pd=2.34u
XPB1 GB CL VSTOR VSTOR sg13_lv_pmos w=2u l=0.13u ng=2 as=0.46p ad=0.34p ps=3.38u pd=2.34u
XPB2 GB RDY VSTOR VSTOR sg13_lv_pmos w=2u l=0.13u ng=2 as=0.46p ad=0.34p ps=3.38u pd=2.34u
* GA = NOR(RDYB, CL): MA on with the storage node at 0 V
XPA1 NA RDYB VSTOR VSTOR sg13_lv_pmos w=2u l=0.13u ng=2 as=0.46p ad=0.34p ps=3.38u pd=2.34u
XPA2 GA CL NA VSTOR sg13_lv_pmos w=2u l=0.13u ng=2 as=0.46p ad=0.34p ps=3.38u pd=2.34u
XNA1 GA RDYB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2 GA CL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* anti-series pass pair
* each well on its own side, as popra_sw; about 69 ohm each at 1.05 V, ss_cold (rb_ron: 138 ohm the
* pair, limit 200)
* 8 fingers of 50 um: 8 transistors each in the extracted netlist, not 40 (a DC switch: the gate
* bar's resistance is of no account); as = ad = 4 inner columns x 50 um x 0.34 um,
* ps = pd = 4 x 2 x (50 + 0.34) um
XMA X GA VRECT VRECT sg13_hv_pmos w=400u l=0.45u ng=8 as=68p ad=68p ps=402.72u pd=402.72u
XMB X GB VCHG VCHG sg13_hv_pmos w=400u l=0.45u ng=8 as=68p ad=68p ps=402.72u pd=402.72u

.ends
