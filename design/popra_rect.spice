* popra_rect: three-stage fully gate cross-coupled (FGCC) rectifier, 880 MHz, SG13G2 lv MOS.
* Card: the kit's default (rfmode=0). At L = 0.2 um the RF card (rfmode=1) gives the same PCE within
* 0.34 pp on this schematic and 0.01 pp on the extracted core (tt, -10 dBm, 50 kohm), but the extracted
* netlist carries the schematic's rfmode onto each of its 72 fingers, which made a rect run 20 times
* slower (doc/design-notes.md, 'The RF card on the extracted core'). The match is tuned on this card.
* Ports: RFP RFN (differential RF from the L-match; AC-coupled), VRECT (DC output), VSS (ground and substrate).
* Stage k runs between V(k-1) and Vk (V0 = VSS, V3 = VRECT); each is a latch of two inverters whose
* gate/drain nodes Ak, Bk are driven from RFP, RFN through cap_cmim; cmim hold capacitors on V1, V2, VRECT.
* Budgets: PCE >= 25% at -10 dBm into 50 kohm (tt), port C <= 0.5 pF differential, latched off-current
* <= 60 nA at ff_hot with 1.32 V on VRECT, on-chip C <= 40 pF (here 16.9 pF). Sizes chosen by the sweeps in
* doc/design-notes.md (popra_rect); drawn by layout/popra_rect.py.
.subckt popra_rect RFP RFN VRECT VSS

* ---- stage 1: VSS -> V1 ----
* L = 0.2 um, W = 8 / 16 um in every stage (notes, sweeps 1-5): the longer lv channel's lower threshold
* loses at 880 MHz to its weaker drive and larger gate load (0.5 um: -10 pp, 1 um: -40 pp PCE at tt);
* 0.13 um is 1 pp better at tt but stalled the ss_cold transient; at 0.2 um rfmode 0 and 1 agree within 0.4 pp (0.5 um: 6 pp).
* coupling: 25 x 25 um cmim (0.94 pF), >> node capacitance, so the nodes see most of the RF swing;
* top plate on the RF feed, bottom plate (Metal5) on the stage node.
XCC1a RFP A1 cap_cmim w=25u l=25u
XCC1b RFN B1 cap_cmim w=25u l=25u
* nMOS: bulk VSS (no isolated p-well in the kit); 8 um in 4 fingers of 2 um: twice 4 um gave +6 pp PCE, three times -1 pp at 0.2 um for +50 fF of port C.
XMN1a A1 B1 VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN1b B1 A1 VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* pMOS: n-well on V1; its own source: a well on VRECT raised |Vth| by body effect and cost 3.3 pp of PCE here (1 to 7 pp at other sizes) for about half the off-current (sweeps 2, 3, 6). 16 um in 8 fingers of 2 um, twice the nMOS for the hole mobility.
XMP1a A1 B1 V1 V1 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMP1b B1 A1 V1 V1 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- stage 2: V1 -> V2 ----
* coupling: 25 x 25 um cmim (0.94 pF), >> node capacitance, so the nodes see most of the RF swing;
* top plate on the RF feed, bottom plate (Metal5) on the stage node.
XCC2a RFP A2 cap_cmim w=25u l=25u
XCC2b RFN B2 cap_cmim w=25u l=25u
* nMOS: bulk VSS (no isolated p-well in the kit); source on V1 above the substrate: body effect raises its threshold; 8 um in 4 fingers as stage 1.
XMN2a A2 B2 V1 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN2b B2 A2 V1 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* pMOS: n-well on V2; its own source (as stage 1); 16 um in 8 fingers.
XMP2a A2 B2 V2 V2 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMP2b B2 A2 V2 V2 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- stage 3: V2 -> VRECT ----
* coupling: 25 x 25 um cmim (0.94 pF), >> node capacitance, so the nodes see most of the RF swing;
* top plate on the RF feed, bottom plate (Metal5) on the stage node.
XCC3a RFP A3 cap_cmim w=25u l=25u
XCC3b RFN B3 cap_cmim w=25u l=25u
* nMOS: bulk VSS (no isolated p-well in the kit); source on V2, the largest body effect; same size as stages 1-2 (0.5 um in stages 2-3 lost 7 pp against 0.3 um throughout, sweep 3).
XMN3a A3 B3 V2 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN3b B3 A3 V2 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* pMOS: n-well on VRECT; its own source, VRECT, the top of the stack; 16 um in 8 fingers.
XMP3a A3 B3 VRECT VRECT sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMP3b B3 A3 VRECT VRECT sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* hold capacitors, 25 x 100 um cmim (3.76 pF) each, bottom plate on VSS: ripple of the 34 uA
* into 50 kohm over one 1.14 ns period is about 7 mV with the bench's 2 pF beside VRECT.
* 25 um wide: top plate 23.9 um, under the 30 um TopMetal1 width without slots (Slt.c); one cmim, not four.
XCHV1 V1 VSS cap_cmim w=25u l=100u
XCHV2 V2 VSS cap_cmim w=25u l=100u
XCHVRECT VRECT VSS cap_cmim w=25u l=100u
.ends popra_rect
