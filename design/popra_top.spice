.subckt popra_top RFP RFN VCHG VSTOR VLOAD PGOOD VSS

* rectifier
Xrect RFP RFN VRECT VSS popra_rect

* reverse blocker
Xrb RFP RFN VRECT VCHG VSTOR IBP RDY VSS popra_rb

* reference
Xbias VSTOR VSS VREF IBP RDY popra_bias

* storage monitor
Xmon VSTOR VSS VREF IBP RDY PGOOD SWON TAPL popra_mon

* storage limiter
Xlim VSTOR VSTOR TAPL VREF IBP RDY VSS popra_lim

* load switch
Xsw VSTOR VLOAD SWON VSS popra_sw
.ends
