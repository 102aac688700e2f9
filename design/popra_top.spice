* popra_top: the whole POPRA harvester, every block as transistors, all supplied from VSTOR.
* Ports: RFP RFN (differential 880 MHz input, behind the off-chip L-match), VRECT (rectifier
* output, brought out so that the application joins it to VSTOR and a bench can read its current),
* VSTOR (storage node), VLOAD (switched radio rail), PGOOD (high: storage good), VSS (ground and
* p-substrate). Included by the chain bench; never listed as a cell (its leaves are).
.subckt popra_top RFP RFN VRECT VSTOR VLOAD PGOOD VSS
* rectifier: three AC-coupled FGCC stages, output VRECT
Xrect RFP RFN VRECT VSS popra_rect
* nanoamp reference: VREF for the comparator, IBP its bias gate, RDY once VREF has settled
Xbias VSTOR VSS VREF IBP RDY popra_bias
* storage monitor: divider taps against VREF; SWON high closes the switch, both gated by RDY
Xmon VSTOR VSS VREF IBP RDY PGOOD SWON popra_mon
* load switch: hv pMOS, well and off-gate on max(VSTOR, VLOAD)
Xsw VSTOR VLOAD SWON VSS popra_sw
.ends
