.subckt popra_rect RFP RFN VRECT VSS

* stage 1
* coupling 0.94 pF, far above the gate node's own: the gates see most of the RF swing
XCC1a RFP A1 cap_cmim w=25u l=25u
XCC1b RFN B1 cap_cmim w=25u l=25u
* default card (no rfmode): within 0.01 pp of rfmode=1 at 0.2 um on the extracted core
* 0.2 um: drive at 880 MHz outweighs the lower threshold of longer channels
* 8 um in 4 fingers: twice 4 um gave 6 pp more PCE, three times 1 pp less
XMN1a A1 B1 VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN1b B1 A1 VSS VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* n-well on its own source: a well on VRECT cost 3.3 pp of PCE
* 16 um, twice the nMOS for the hole mobility
XMP1a A1 B1 V1 V1 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMP1b B1 A1 V1 V1 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* stage 2
* coupling, nMOS and pMOS as stage 1
XCC2a RFP A2 cap_cmim w=25u l=25u
XCC2b RFN B2 cap_cmim w=25u l=25u
* bulk VSS: the kit has no isolated p-well
XMN2a A2 B2 V1 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN2b B2 A2 V1 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMP2a A2 B2 V2 V2 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMP2b B2 A2 V2 V2 sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* stage 3
* as stage 1; the largest body effect on the nMOS
XCC3a RFP A3 cap_cmim w=25u l=25u
XCC3b RFN B3 cap_cmim w=25u l=25u
XMN3a A3 B3 V2 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN3b B3 A3 V2 VSS sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMP3a A3 B3 VRECT VRECT sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMP3b B3 A3 VRECT VRECT sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* hold capacitors
* 3.76 pF each: about 7 mV ripple at 34 uA over one period, with the bench's 2 pF
* 25 um wide: top plate under the TopMetal1 slot width (Slt.c)
XCHV1 V1 VSS cap_cmim w=25u l=100u
XCHV2 V2 VSS cap_cmim w=25u l=100u
XCHVRECT VRECT VSS cap_cmim w=25u l=100u
.ends popra_rect
