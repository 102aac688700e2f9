* popra_rect: placeholder, not yet designed
.subckt popra_rect RFP RFN VRECT VSS
.ends
