* popra_bias: nanoamp reference for POPRA, supplied from the storage node VSTOR (0.9 to 1.32 V).
* A subthreshold beta multiplier sets about 10 nA a branch with an rhigh resistor; a threshold-
* difference generator makes VREF = Vgs(hv nMOS) - Vgs(lv nMOS) (about 0.37 V) on a 2 pF MIM;
* IBP is the gate of the diode-connected unit pMOS (sg13_lv_pmos w=1u l=4u) that popra_mon mirrors;
* RDY rises only once the VREF branch has headroom and VREF has had time to settle.
* Ports: VSTOR VSS VREF IBP RDY. Budgets: <= 40 nA at 1.2 V, tt; runs from 0.9 V at ss_cold.
.subckt popra_bias VSTOR VSS VREF IBP RDY

* ---- beta multiplier: I = n*UT*ln(8)/R, about 10 nA at tt, 27 C ----
* pMOS mirror: the IBP unit device, w=1u l=4u (L=4u keeps its drain-voltage pull small; the same
* unit device is mirrored by popra_mon). Vsg is 0.31 V at tt and 0.36 V at ss_cold, 10 nA.
XMP1 IBP IBP VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 N1 IBP VSTOR VSTOR sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nMOS pair, ratio 8 (same L): delta-Vgs = n*UT*ln(8), about 70 mV; L=10u for matching (sigma
* Vth about 0.9 mV on MN1) and for a low threshold, so both sit 0.1-0.2 V above VSS.
XMN1 N1 N1 VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 IBP N1 S2 VSS sg13_lv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* the resistor: rhigh, 4 x 800 um of 0.5 um (about 7 Mohm); it sets 10 nA at tt. Its -2300 ppm/K
* makes the current rise about 45% from 0 to 70 C, which the VREF branch tolerates (below).
XR1 S2 R1 VSS rhigh w=0.5u l=800u
XR2 R1 R2 VSS rhigh w=0.5u l=800u
XR3 R2 R3 VSS rhigh w=0.5u l=800u
XR4 R3 VSS VSS rhigh w=0.5u l=800u

* ---- static start-up ----
* X is held up by the off-leakage of a wide short lv pMOS (gate at its source: no static path
* beyond leakage, 0.1 nA at ff_hot) and pulled down by a mirror of the running bias (about 2.5 nA,
* far above that leakage), so X is high only while the multiplier is off.
XMSU X VSTOR VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSD X N1 VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* injector: while X is high it pulls IBP down, which turns the pMOS mirror on and feeds N1. hv
* nMOS so that its leakage with X low (pA) is no load on IBP; an lv device leaked 2 nA at ff_hot.
XMSI IBP X VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- threshold-difference generator: VREF = Vgs(MH) - Vgs(MF) ----
* feed: 5.1 nA into C at tt (w=1u l=8u: half the unit's W/L; 8 um2 for sigma Vth 0.8 mV).
XMP3 C IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the hv nMOS, diode-connected, in subthreshold: w=3u l=12u. W/L and the follower's W/L set
* the PTAT term against the threshold difference (VREF 0.3757 / 0.3749 / 0.3712 V at 0 / 27 /
* 70 C, tt); the 36 um2 area keeps its sigma Vth near 1.2 mV.
XMH A A VSS VSS sg13_hv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* lv diode stacked on A: lifts C about 0.16 V above A to bias the follower's cascode gate.
XMD C C A VSS sg13_lv_nmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode: holds the follower's drain FD near C (0.52-0.61 V) so that VSTOR does not reach the
* follower through drain-induced threshold shift (without it VREF moved 15 mV from 1.2 to 0.6 V).
XMC VSTOR C FD VSS sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* the lv nMOS follower: w=5u l=2u (10 um2: sigma Vth 1.2 mV); its source is VREF.
XMF FD A VREF VSS sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* sink: mirror of MN1 at half its W/L (w=2u l=20u; 7.9 nA at tt, its drain at VREF against MN1's
* 0.13 V), sized for sigma Vth 0.6 mV.
XMS VREF N1 VSS VSS sg13_lv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* filter against comparator kickback: 2.0 pF (36.5 um square cmim); with the follower's 1/gm
* (about 7 Mohm) the corner is near 11 kHz.
XCV VREF VSS cap_cmim w=36.5u l=36.5u
* estimated wire loads of the lines to popra_mon
XWV VREF VSS cparasitic c=20f
XWI IBP VSS cparasitic c=20f

* ---- RDY: headroom detector, then a settling delay ----
* Z compares a copy of the hv diode's current (MHZ, 0.77 of MH) with half of the feed current
* (two feed-sized pMOS in series): Z falls once the diode carries more than 0.65 of the feed's
* saturated current, i.e. once the feed is leaving triode (VSTOR above C by about 1 UT) and A is
* within about 15 mV of its final value; the delay below completes the settling. Z stays high
* while VSTOR lacks headroom. (0.8 of the feed left one mismatch sample in 60 with Z hung at
* mid-rail, notes.)
XMP5A Z5 IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP5B Z IBP Z5 VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHZ Z A VSS VSS sg13_hv_nmos w=2.3u l=12u as=0.78p ad=0.78p ps=5.28u pd=5.28u
* two inverters restore Z to a rail level ZD; the first is 10 um long, so that while Z moves
* slowly through mid-rail its crossing current stays in tens of nA.
XZ1P ZB Z VSTOR VSTOR sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XZ1N ZB Z VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XZ2P ZD ZB VSTOR VSTOR sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XZ2N ZD ZB VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* delay: a replica of the feed (w=1u l=8u, about 5 nA) charges 2.0 pF on R while ZD and X are
* low; RDY rises about 210 us after a fast storage edge at tt (130 us at ff_hot, 290 us at
* ss_cold), many time constants of the VREF filter (2 pF against 5 nA through the follower), and
* the delay scales with the bias current at every corner. On a slow storage ramp it also buys
* headroom: 0.49 pF let RDY rise at 0.54 V on a 1 V/ms ramp at ff_hot with VREF 2.7% low, 1.0 pF
* 2.0% low, 2.0 pF 1.1% low (notes).
XMPR R IBP VSTOR VSTOR sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCR R VSS cap_cmim w=36.5u l=36.5u
* reset of R: lv so that it holds R low from VSTOR = 0.2 V up; its 1.9 nA leakage at ff_hot is
* well below the 9 nA charger there.
XMNR R ZD VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset while the multiplier is off (X high); hv for low leakage.
XMNX R X VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output: two inverters; the first is long (R rises slowly), the second drives the monitor's gates.
* MFB closes a latch on R once RB falls, so RDY switches in one clean edge (the start-up bench
* stopped at ss_cold on a slow RDY edge into popra_mon, notes); MNR, three to five times
* stronger, still resets R when Z rises.
XI1P RB R VSTOR VSTOR sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFB R RB VSTOR VSTOR sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI1N RB R VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P RDY RB VSTOR VSTOR sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2N RDY RB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWR RDY VSS cparasitic c=10f
.ends
