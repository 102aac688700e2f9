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

* sink bias
* about 5 nA into ND
XMB0 ND IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND ND ND VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* replica load
* 20 x ND (about 100 nA): sets how fast VREP falls after a fade
* hv cascode: VREP (up to 3 V) reaches no lv drain; 0.6 um, the rated length for 3.3 V
XMS3 K3 ND VSS VSS sg13_lv_nmos w=12u l=2u ng=4 as=2.76p ad=2.04p ps=16.38u pd=11.02u
XMK3 VREP VSTOR K3 VSS sg13_hv_nmos w=2.67u l=0.6u as=0.91p ad=0.91p ps=6.02u pd=6.02u

* common-gate comparator
* M2 twice MR at I2 = 8 x I1: C rises at VREP - VSTOR = n UT ln 4 (about 45 mV)
* small gates and CG: VREP's steps reach G divided down
XMR G G VSTOR VSTOR sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 G ND VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCG G VSTOR cap_cmim w=5.8u l=5.8u
XM2 C G VREP VREP sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* I2 (20 nA) drawn from VREP, not the storage node; hv cascode
XMS2 K2 ND VSS VSS sg13_lv_nmos w=2.4u l=2u ng=2 as=0.552p ad=0.408p ps=4.06u pd=2.88u
XMK2 C VSTOR K2 VSS sg13_hv_nmos w=1.33u l=0.6u as=0.45p ad=0.45p ps=3.34u pd=3.34u
* second stage
* hv at the rated lengths (0.6 um n, 0.5 um p): its gate C swings to VREP, up to 3 V; Y high = open
XMN2 Y C VSS VSS sg13_hv_nmos w=0.67u l=0.6u as=0.23p ad=0.23p ps=2.02u pd=2.02u
XMP2 Y C VSTOR VSTOR sg13_hv_pmos w=1.1u l=0.5u as=0.37p ad=0.37p ps=2.88u pd=2.88u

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
* each well on its own side, as popra_sw; 67 ohm each at 1.05 V, ss_cold
XMA X GA VRECT VRECT sg13_hv_pmos w=400u l=0.45u ng=40 as=68p ad=68p ps=476u pd=476u
XMB X GB VCHG VCHG sg13_hv_pmos w=400u l=0.45u ng=40 as=68p ad=68p ps=476u pd=476u

* estimated wire loads
XWRP RFP VSS cparasitic c=2f
XWRN RFN VSS cparasitic c=2f
XWVR VREP VSS cparasitic c=2f
XWC C VSS cparasitic c=1f
XWY Y VSS cparasitic c=1f
XWCL CL VSS cparasitic c=1f
XWND ND VSS cparasitic c=1f
XWGA GA VSS cparasitic c=10f
XWGB GB VSS cparasitic c=10f
.ends
