* popra_mon: hysteretic storage monitor. A compensated rhigh divider with two taps; a continuous-
* time comparator, biased from popra_bias's IBP through a local copy, compares the selected tap with
* VREF; inverter drivers are gated by RDY. The comparator's output selects the tap it sees, so the
* falling threshold is a resistor ratio and tracks VREF; no divider segment is ever switched.
* Ports: VSTOR VSS VREF IBP RDY PGOOD SWON. PGOOD high = storage good; SWON high = close the switch;
* with RDY low both rest low. Budgets: divider <= 45 nA at 1.2 V; comparator and drivers <= 40 nA;
* vrise 1.15 V +-9%, hysteresis 70 mV +-20 mV; tap + comparator + driver delay <= 0.25 us at 0.25 V/us.
.subckt popra_mon VSTOR VSS VREF IBP RDY PGOOD SWON
* ---- retuning: vref_v is popra_bias's VREF at tt, 27 C; the taps follow from it ----
* vrise_v/vfall_v are the thresholds aimed at; rdiv the divider total (32 Mohm: 37 nA at 1.2 V);
* kcomp over-weights the top capacitors so that the tap's capacitive ratio, with the comparator
* input and the rhigh body capacitance on it, equals the resistive ratio (set by the 250 V/ms run).
.param vref_v=0.375 vrise_v=1.15 vfall_v=1.08 rdiv=32e6 ctap=3p kcomp=1.1
.param kb={vref_v/vrise_v} ka={vref_v/vfall_v}
* rhigh: 1360 ohm/sq on weff = w - 40 nm; lengths in um from the section resistances
.param wr=0.5 ltot={rdiv*(wr-0.04)/1360}
.param ltop={(1-ka)*ltot/10} lmid={(ka-kb)*ltot} lbot={kb*ltot/4}
* ---- divider: VSTOR - 10 top segments - TAPA - mid segment - TAPB - 4 bottom segments - VSS ----
* 0.5 um wide: 11 mm in all; segments of about 2 Mohm spread the body capacitance and mismatch
* independently (separate instances). The mid segment sets the hysteresis (about 0.6 Mohm).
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
XRB1  TAPB  nb1  VSS rhigh w=0.5u l={lbot*1e-6}
XRB2  nb1   nb2  VSS rhigh w=0.5u l={lbot*1e-6}
XRB3  nb2   nb3  VSS rhigh w=0.5u l={lbot*1e-6}
XRB4  nb3   VSS  VSS rhigh w=0.5u l={lbot*1e-6}
* ---- compensation: each tap is a two-section divider C_top : C_bot = R_bot : R_top ----
* ctap (3 pF) per tap is 5x the rhigh body capacitance (about 0.75 pF), so the taps follow a
* 0.25 V/us storage slope; a square cmim side from C = 1.5 fF/um2.
.param cat={kcomp*ka*ctap} cab={(1-ka)*ctap} cbt={kcomp*kb*ctap} cbb={(1-kb)*ctap}
XCAT VSTOR TAPA cap_cmim w={sqrt(cat/1.5e-15)*1e-6} l={sqrt(cat/1.5e-15)*1e-6}
XCAB TAPA  VSS  cap_cmim w={sqrt(cab/1.5e-15)*1e-6} l={sqrt(cab/1.5e-15)*1e-6}
XCBT VSTOR TAPB cap_cmim w={sqrt(cbt/1.5e-15)*1e-6} l={sqrt(cbt/1.5e-15)*1e-6}
XCBB TAPB  VSS  cap_cmim w={sqrt(cbb/1.5e-15)*1e-6} l={sqrt(cbb/1.5e-15)*1e-6}
* ---- tap select: nMOS pass gates (taps sit near 0.37 V, so an nMOS alone conducts) ----
* GOOD high selects TAPA (the higher ratio: the falling threshold); GOODB high selects TAPB.
* Minimum devices and 100 fF on INP: the select gates swing 1.2 V, and with only the pair's gate
* on INP their channel charge kicked INP by ~20 mV the wrong way, so the decision reversed and
* chattered (notes). Now the kick is ~1 mV; INP follows its tap through ~50 kohm in ns.
XSA TAPA GOOD  INP VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XSB TAPB GOODB INP VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XCIN INP VSS cap_cmim w=8.2u l=8.2u
* ---- local bias: IBP copied to a ground-referenced node NB, held, and back to a local diode LB ----
* popra_bias's IBP has ~30 fF to VSS, so on a falling 0.25 V/us slope its diode lost ~8 of its
* 10 nA and the comparator starved (falling delay 1.15 us). NB is referred to VSS and held by
* 1 pF (tau = C/gm ~ 3 us), so the local pMOS diode LB, with only a small drain to VSS, carries a
* steady current through a fast slope: falling delay 0.35 us. Drawn as 5 nA branches (l=8u, half
* the unit W/L); the lv threshold is lower at 8 um than at 4 um, so they and the units mirrored
* from LB carry more than drawn: comparator, local bias and drivers take 52.6 nA at 1.2 V, tt,
* against a 40 nA budget (open, design-notes: popra_mon).
XMB1 NB IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 NB NB VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCNB NB VSS cap_cmim w=25u l=25u
XMB3 LB NB VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 LB LB VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- comparator, stage 1: pMOS pair (the inputs sit near 0.37 V), nMOS mirror load ----
* tail: two unit devices (1u/4u) on LB, drawn as 2 x 10 nA (more in fact, above); separate instances.
XMT1 CS LB VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 CS LB VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair: 1u/4u in weak inversion (10 nA each); 4 um2 gives 1.6 mV sigma of dVt (about 5 mV at
* VSTOR); narrow, so that X carries little drain capacitance (4u/2u was 0.2 us slower, notes).
* The n-well tied to CS removes body effect (headroom at ss_cold) and bootstraps the gate-bulk
* capacitance of the tap input.
XM1 D1 INP  CS CS sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 X  VREF CS CS sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror: 0.5u/8u, 4 um2 each: 2.8 mV sigma of dVt; long and narrow for a small drain at X.
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 X  D1 VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* X clamp: a small pMOS (gate and drain at VSS) stops X about 0.4 V up instead of at CS
* (0.63 V), so a falling trip has less to swing: falling delay 0.47 -> 0.33 us at 0.25 V/us.
XMCL X VSS VSS X sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* ---- stage 2: nMOS common source, a unit load on LB (10 nA); Y low = storage good ----
* 0.3u/0.6u: the mirror's W/L (0.5 at 10 nA, so little systematic offset) at a small gate load
* on X; its offset is divided by the first stage's gain.
XMN3 Y  X   VSS VSS sg13_lv_nmos w=0.3u l=0.6u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP3 Y  LB VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- drivers ----
* SCH: inverting Schmitt trigger, Y -> GOOD. A plain inverter here let the loop (stage 2, the
* inverters and the tap select) crawl through its linear region on a slow ramp until the switch
* closed half-way, and the run stopped with 'timestep too small' (notes, 2026-12-24). The Schmitt
* snaps GOOD to a rail, so the tap select completes at once. Small devices: little load on Y;
* the feedback pair is weak (0.15u/0.5u) so the thresholds sit near mid-rail.
XS1P SP   Y    VSTOR VSTOR sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS2P GOOD Y    SP    VSTOR sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS3P SP   GOOD VSS   VSTOR sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS1N SN   Y    VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS2N GOOD Y    SN    VSS   sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS3N SN   GOOD VSTOR VSS   sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* INV2: the select's complement.
XI2N GOODB GOOD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2P GOODB GOOD VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND2 of GOOD and RDY: with RDY low, NG rests high and both outputs low.
XNA1 NG GOOD NN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA2 NN RDY VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP1 NG GOOD VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP2 NG RDY VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverters: PGOOD drives a kit inverter; SWON drives popra_sw's hv gate driver (~10 fF).
XO1N PGOOD NG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO1P PGOOD NG VSTOR VSTOR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2N SWON NG VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO2P SWON NG VSTOR VSTOR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ---- estimated wire loads (kit cparasitic): the taps run along the divider, the rest is local ----
* Every internal node carries at least 1 fF: nodes with only a junction made ngspice stop with
* 'timestep too small' at the comparator's edges far more often (notes).
XWTA TAPA VSS cparasitic c=10f
XWTB TAPB VSS cparasitic c=10f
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
