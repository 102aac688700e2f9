* 50 ohm source and L-match: the rectifier's stated environment

* source
* open-circuit differential peak 20 sqrt(Pav), half a leg; on=0: termination only
.subckt source50 SP SN pin_dbm=-10 on=1
.param vleg={on*10*sqrt(1e-3*10**(pin_dbm/10))}
VSP spi 0 sin(0 {vleg} 880e6)
VSN sni 0 sin(0 {-vleg} 880e6)
RSP spi SP 25
RSN sni SN 25
.ends source50

* L-match, tuned on the extracted core at tt, -10 dBm, 50 kohm
.subckt lmatch INP INN RFP RFN ls=35.93n csh=0.315p
.param ql=40 w0={2*3.14159265358979*880e6}
* series arms, each with its loss w0*ls/Q_L
LP INP lpm {ls}
RLP lpm RFP {w0*ls/ql}
LN INN lnm {ls}
RLN lnm RFN {w0*ls/ql}
* shunt arm across the port
CSH RFP RFN {csh}
.ends lmatch
