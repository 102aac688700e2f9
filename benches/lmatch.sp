* lmatch.sp: the rectifier's stated environment (bench parts, ideal elements with the inductors' loss).
* source50  SP SN      : differential 880 MHz source, 50 ohm in all (25 ohm a leg), available power
*                        Pav = 1e-3*10^(pin_dbm/10) W; on=0 leaves the 50 ohm termination at zero amplitude.
*                        Open-circuit differential peak Vd = sqrt(8*50*Pav) = 20*sqrt(Pav), Vd/2 a leg.
* lmatch    INP INN RFP RFN : lumped L-match from 50 ohm up to the rectifier's large-signal input:
*                        a series inductor in each leg (Q_L = 40 at 880 MHz, as a series resistance
*                        w*L/40) and one shunt capacitor across the chip port.
* Tuned on the extracted core (kit default MOS card) at tt, -10 dBm, 50 kohm (doc/design-notes.md,
* "The RF card on the extracted core").
.subckt source50 SP SN pin_dbm=-10 on=1
.param vleg={on*10*sqrt(1e-3*10**(pin_dbm/10))}
VSP spi 0 sin(0 {vleg} 880e6)
VSN sni 0 sin(0 {-vleg} 880e6)
RSP spi SP 25
RSN sni SN 25
.ends source50

.subckt lmatch INP INN RFP RFN ls=35.93n csh=0.315p
.param ql=40 w0={2*3.14159265358979*880e6}
* series arms: ls a leg, each with its loss w0*ls/Q_L in series
LP INP lpm {ls}
RLP lpm RFP {w0*ls/ql}
LN INN lnm {ls}
RLN lnm RFN {w0*ls/ql}
* shunt arm across the port: with the rectifier's own port capacitance it sets the match Q
CSH RFP RFN {csh}
.ends lmatch
