.subckt popra_mon VSTOR VSS VREF IBP RDY PGOOD SWON TAPL

* retuning
* vref_v is popra_bias's VREF at tt, 27 C; the taps follow
.param vref_v=0.375 vrise_v=1.15 vfall_v=1.08 rdiv=32e6 ctap=3p kcomp=1.1
* the limiter's tap: its knee 105 mV above the rising threshold, tracking it through VREF
.param dknee=0.105
.param kb={vref_v/vrise_v} ka={vref_v/vfall_v} kl={vref_v/(vrise_v+dknee)}
* rhigh: 1360 ohm/sq on w - 40 nm
.param wr=0.5 ltot={rdiv*(wr-0.04)/1360}
.param ltop={(1-ka)*ltot/10} lmid={(ka-kb)*ltot} lbot={kb*ltot/4} llim={(kb-kl)*ltot}

* divider
* separate segments: body capacitance and mismatch spread
XRT1  VSTOR nt1  VSS rhigh w=0.5u l={ltop*1e-6}
XRT2  nt1   nt2  VSS rhigh w=0.5u l={ltop*1e-6}
XRT3  nt2   nt3  VSS rhigh w=0.5u l={ltop*1e-6}
XRT4  nt3   nt4  VSS rhigh w=0.5u l={ltop*1e-6}
XRT5  nt4   nt5  VSS rhigh w=0.5u l={ltop*1e-6}
XRT6  nt5   nt6  VSS rhigh w=0.5u l={ltop*1e-6}
XRT7  nt6   nt7  VSS rhigh w=0.5u l={ltop*1e-6}
XRT8  nt7   nt8  VSS rhigh w=0.5u l={ltop*1e-6}
XRT9  nt8   nt9  VSS rhigh w=0.5u l={ltop*1e-6}
XRT10 nt9   TAPA VSS rhigh w=0.5u l={ltop*1e-6}
XRM   TAPA  TAPB VSS rhigh w=0.5u l={lmid*1e-6}
XRL   TAPB  TAPL VSS rhigh w=0.5u l={llim*1e-6}
XRB1  TAPL  nb1  VSS rhigh w=0.5u l={(lbot-llim)*1e-6}
XRB2  nb1   nb2  VSS rhigh w=0.5u l={lbot*1e-6}
XRB3  nb2   nb3  VSS rhigh w=0.5u l={lbot*1e-6}
XRB4  nb3   VSS  VSS rhigh w=0.5u l={lbot*1e-6}

* compensation
* each tap: C_top : C_bot = R_bot : R_top
* kcomp: comparator input and rhigh body capacitance on the tap
.param cat={kcomp*ka*ctap} cab={(1-ka)*ctap} cbt={kcomp*kb*ctap} cbb={(1-kb)*ctap}
.param clt={kcomp*kl*ctap} clb={(1-kl)*ctap}
XCAT VSTOR TAPA cap_cmim w={sqrt(cat/1.5e-15)*1e-6} l={sqrt(cat/1.5e-15)*1e-6}
XCAB TAPA  VSS  cap_cmim w={sqrt(cab/1.5e-15)*1e-6} l={sqrt(cab/1.5e-15)*1e-6}
XCBT VSTOR TAPB cap_cmim w={sqrt(cbt/1.5e-15)*1e-6} l={sqrt(cbt/1.5e-15)*1e-6}
XCBB TAPB  VSS  cap_cmim w={sqrt(cbb/1.5e-15)*1e-6} l={sqrt(cbb/1.5e-15)*1e-6}
XCLT VSTOR TAPL cap_cmim w={sqrt(clt/1.5e-15)*1e-6} l={sqrt(clt/1.5e-15)*1e-6}
XCLB TAPL  VSS  cap_cmim w={sqrt(clb/1.5e-15)*1e-6} l={sqrt(clb/1.5e-15)*1e-6}

* tap select
* minimum size and 100 fF on INP: select kick about 1 mV
XSA TAPA GOOD  INP VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XSB TAPB GOODB INP VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XCIN INP VSS cap_cmim w=8.2u l=8.2u

* local bias
* half the w/l of popra_bias's unit MP1 (1u/4u); l=8u for matching
XMB1 NB IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* diode of MB3's 1:1 mirror; long for matching
XMB2 NB NB VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.94 pF holds NB on VSS: steady bias through a falling slope
XCNB NB VSS cap_cmim w=25u l=25u
* 1:1 with MB2
XMB3 LB NB VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half the w/l of MT1, MT2 and MP3 (1u/4u): each copies twice LB's current
XMB4 LB LB VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator stage 1
XMT1 CS LB VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 CS LB VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/4u: 1.6 mV sigma of dVt; narrow for a small drain at X
* n-well on CS: no body effect, bootstrapped input
XM1 D1 INP  CS CS sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 X  VREF CS CS sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long and narrow: small drain at X
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 X  D1 VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clamps X near 0.4 V: less swing on a falling trip
XMCL X VSS VSS X sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* comparator stage 2
* 0.3u/0.6u: the mirror's W/L at a small load on X
XMN3 Y  X   VSS VSS sg13_lv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP3 Y  LB VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* schmitt trigger
* snaps GOOD to a rail: no crawl through the tap-select loop
XS1P SP   Y    VSTOR VSTOR sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS2P GOOD Y    SP    VSTOR sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* weak feedback: thresholds near mid-rail
XS3P SP   GOOD VSS   VSTOR sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS1N SN   Y    VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS2N GOOD Y    SN    VSS   sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS3N SN   GOOD VSTOR VSS   sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* select complement
XI2N GOODB GOOD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P GOODB GOOD VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ready gate
* NAND2 of GOOD and RDY: RDY low holds both outputs low
XNA1 NG GOOD NN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA2 NN RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP1 NG GOOD VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP2 NG RDY VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds NN at VSTOR while RDY is low, when both nMOS of the stack may be off: no floating node
* l=1u: 45 pA off at ff, 70 C, where 0.13 um leaks 1 nA
XNPN NN RDY VSTOR VSTOR sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output inverters
XO1N PGOOD NG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO1P PGOOD NG VSTOR VSTOR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2N SWON NG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO2P SWON NG VSTOR VSTOR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
* at least 1 fF a node: fewer timestep stops at the comparator's edges
XWTA TAPA VSS cparasitic c=10f
XWTB TAPB VSS cparasitic c=10f
XWTL TAPL VSS cparasitic c=10f
XWIN INP  VSS cparasitic c=2f
XWX  X    VSS cparasitic c=1f
XWY  Y    VSS cparasitic c=1f
XWLB LB   VSS cparasitic c=2f
XWSW SWON VSS cparasitic c=5f
XWG  GOOD VSS cparasitic c=2f
XWGB GOODB VSS cparasitic c=2f
XWNG NG   VSS cparasitic c=2f
XWSP SP   VSS cparasitic c=1f
XWSN SN   VSS cparasitic c=1f
XWNN NN   VSS cparasitic c=1f
XWCS CS   VSS cparasitic c=1f
XWD1 D1   VSS cparasitic c=1f
XWPG PGOOD VSS cparasitic c=2f
.ends
