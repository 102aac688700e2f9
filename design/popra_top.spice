* popra_top: the whole POPRA harvester, every block as transistors, all supplied from VSTOR.
* Ports: RFP RFN (differential 880 MHz input, behind the off-chip L-match), VCHG (the reverse
* blocker's storage side, brought out so that the application joins it to VSTOR and a bench can
* read its current), VSTOR (storage node), VLOAD (switched radio rail), PGOOD (high: storage
* good), VSS (ground and p-substrate). Included by the chain bench; never listed as a cell (its
* leaves are).
.subckt popra_top RFP RFN VCHG VSTOR VLOAD PGOOD VSS
* rectifier: three AC-coupled FGCC stages, output VRECT (internal)
Xrect RFP RFN VRECT VSS popra_rect
* reverse blocker: replica stack on the same feeds; closes VRECT to VCHG while the replica
* output exceeds the storage voltage; with RDY low its storage-side device is a diode
Xrb RFP RFN VRECT VCHG VSTOR IBP RDY VSS popra_rb
* nanoamp reference: VREF for the comparator, IBP its bias gate, RDY once VREF has settled
Xbias VSTOR VSS VREF IBP RDY popra_bias
* storage monitor: divider taps against VREF; SWON high closes the switch, both gated by RDY
Xmon VSTOR VSS VREF IBP RDY PGOOD SWON popra_mon
* load switch: hv pMOS, well and off-gate on max(VSTOR, VLOAD)
Xsw VSTOR VLOAD SWON VSS popra_sw
.ends
