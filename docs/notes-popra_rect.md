# popra_rect design notes

Rectifier block: design/popra_rect.spice, benches/lmatch.sp, benches/rect.sp, benches/irev.sp.
All figures are from the schematic (with the estimated wire loads), ngspice 45. PCE is at -10 dBm,
880 MHz, into 50 kohm unless a line says otherwise.

## 2026-12-24: first cut, sizes chosen by five sweeps

**What was swept, and how.** Scratch decks (the same devices, cap_cmim, cparasitic, source and
L-match as the benches) were written from a parameter set and run at 880 MHz with a fixed maximum
step of period/40 (period/50 in sweep 1), 400 RF cycles a run, and measured with
`popra.measure.rect_figures` over the last 200 cycles. The match was re-tuned for each point from
the large-signal port admittance of the run before (series L a leg, shunt C across the port, with
the Q_L = 40 loss), so each point is compared at its own match. Sweeps 1-3 ran two iterations
(match re-tuned once); the output was still moving at the end of some runs (column dv: the change
of VRECT over the 200-cycle window), which makes those PCE figures uncertain by about 2 pp. Sweeps
4-6 ran three iterations, each started from the exponential extrapolation of the run before, and
settled to within a few mV unless dv says otherwise. Port C is the differential port capacitance
of popra_rect alone, including the RF feeds and MIM bottom plates, from the fundamental of the
port admittance at that operating point. Off-current is the latched current drawn from a 1.32 V
source on VRECT at ff_hot (RF port terminated, no switch), from a 600 us transient started with
each latch on one side.

Common to all points unless named: coupling 25 x 25 um cmim (0.94 pF) a node, hold 50 x 50 um
cmim (3.76 pF) on V1, V2, VRECT, 10 fF feed load a side, MIM top plate on the RF feed (bottom plate
and its 7.2 fF on the stage node), pMOS n-well on its own source (Vk), rfmode=1 on every device.
W1 = nMOS 4 um in 2 fingers, pMOS 8 um in 4 fingers; W2 = twice (4 and 8 fingers); W3 = three
times; W0.5 = half.

| sweep | L (um) stage 1/2/3 | W | tie | plate | card | corner | PCE (%) | Vout (V) | port C (fF) | dv (mV) | off-current ff_hot (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.13 | W1 | Vk | top on feed | rf1 | tt | 53.0 | 1.611 | 76 | +68 | 9.3 |
| 1 | 0.3 | W1 | Vk | top on feed | rf1 | tt | 53.2 | 1.627 | 101 | +14 | 6.8 (still falling) |
| 1 | 0.5 | W1 | Vk | top on feed | rf1 | tt | 44.3 | 1.486 | 129 | +7 | 10.9 |
| 1 | 0.8 | W1 | Vk | top on feed | rf1 | tt | 25.4 | 1.121 | 162 | +23 | |
| 1 | 1.0 | W1 | Vk | top on feed | rf1 | tt | 15.1 | 0.864 | 176 | +17 | |
| 1 | 0.5 | W1 | Vk | top on feed | **rf0** | tt | 50.5 | 1.585 | 116 | +8 | |
| 2 | 0.13 | W1 | Vk | top on feed | **rf0** | tt | 51.4 | 1.587 | 71 | +73 | |
| 2 | 0.3 | W1 | Vk | top on feed | **rf0** | tt | 53.5 | 1.630 | 91 | +22 | |
| 2 | 0.13 | W2 | Vk | top on feed | rf1 | tt | 59.6 | 1.725 | 123 | -1 | 19.2 |
| 2 | 0.13 | W1 | Vk | **top on node** | rf1 | tt | 53.4 | 1.618 | 77 | +64 | |
| 2 | 0.13 | W1 | **VRECT** | top on feed | rf1 | tt | 52.0 | 1.599 | 75 | +56 | 5.1 |
| 2 | 0.2 | W1 | Vk | top on feed | rf1 | tt | 55.7 | 1.661 | 86 | +32 | |
| 3 | 0.3 | W2 | Vk | top on feed | rf1 | tt | 53.4 | 1.630 | 165 | +21 | 18.9 |
| 3 | 0.3 | W0.5 | Vk | top on feed | rf1 | tt | 43.3 | 1.453 | 69 | +83 | |
| 3 | 0.3 | W1 | **VRECT** | top on feed | rf1 | tt | 46.2 | 1.519 | 97 | +5 | |
| 3 | 0.3 | W1 | Vk | **top on node** | rf1 | tt | 53.4 | 1.630 | 103 | +12 | |
| 3 | 0.13/0.3/0.3 | W1 | Vk | top on feed | rf1 | tt | 54.7 | 1.646 | 92 | +29 | |
| 3 | 0.3/0.5/0.5 | W1 | Vk | top on feed | rf1 | tt | 46.6 | 1.523 | 119 | +11 | |
| 4 | 0.13 | W2 | Vk | top on feed | rf1 | tt | 59.8 | 1.728 | 123 | 0 | 19.2 |
| 4 | **0.2** | **W2** | Vk | top on feed | rf1 | tt | **58.8** | 1.716 | 141 | -5 | 11.4 (13.6 settled, 3 ms) |
| 4 | 0.3 | W2 | Vk | top on feed | rf1 | tt | 54.7 | 1.656 | 165 | -12 | 18.9 |
| 4 | 0.13 | W3 | Vk | top on feed | rf1 | tt | 61.0 | 1.753 | 167 | -35 | |
| 4 | 0.2 | W3 | Vk | top on feed | rf1 | tt | 57.8 | 1.703 | 192 | -20 | |
| 4 | 0.13/0.2/0.2 | W2 | Vk | top on feed | rf1 | tt | 60.4 | 1.737 | 135 | -3 | |
| 5 | 0.13 | W2 | Vk | top on feed | **rf0** | tt | 59.7 | 1.727 | 112 | +1 | |
| 5 | **0.2** | **W2** | Vk | top on feed | **rf0** | tt | **59.2** | 1.718 | 128 | +1 | |
| 5 | 0.13 | W2 | Vk | top on feed | rf1 | ss_cold | no result: the transient crawled (timestep) and was stopped after 9.5 min | | | | |
| 5 | 0.2 | W2 | Vk | top on feed | rf1 | ss_cold | 59.3 | 1.718 | 134 | +12 | |
| 5 | 0.3 | W2 | Vk | top on feed | rf1 | ss_cold | 54.3 | 1.645 | 155 | +5 | |
| 5 | 0.13 | W2 | Vk | top on feed | rf1 | ff_hot | 55.2 | 1.660 | 130 | -1 | 19.2 |
| 6 | 0.2 | W2 | Vk | **top on node** | rf1 | tt | 58.7 | 1.712 | 141 | 0 | |
| 6 | 0.2 | W2 | **VRECT** | top on feed | rf1 | tt | 55.6 | 1.667 | 135 | -4 | 7.5 |

In sweep 5 the match stays at the tt values tuned for its length (one set serves every row), so
rf0 and the corners are not re-matched.

**What the sweeps say.**
- Length. At 880 MHz the lower threshold of a longer lv channel does not pay: at a fixed W the
  drive falls as 1/L and the gate load and the non-quasi-static lag rise, so PCE falls from about
  55% at 0.2-0.3 um to 44% at 0.5 um, 25% at 0.8 um and 15% at 1 um (sweep 1). The threshold knob
  is worth using only down to the shortest lengths: 0.13-0.2 um are within 1 pp of each other
  (sweep 4), 0.3 um is 4 pp below at W2. Longer channels in the body-biased upper stages
  (0.3/0.5/0.5) lost 7 pp against 0.3 um throughout (sweep 3); 0.13/0.2/0.2 gained 0.6 pp on
  0.13 um throughout (sweep 4), inside the settling uncertainty.
- rfmode (review R8). The quasi-static card flatters longer channels: at 0.5 um rf0 reads 6.2 pp
  above rf1 (sweep 1). At 0.3 um they agree within 0.3 pp (sweep 2), at 0.2 um W2 within 0.34 pp
  (sweep 5: 59.17% against 58.83%), at 0.13 um W2 within 0.1 pp. The chosen 0.2 um is inside the
  1 pp the extracted netlist needs.
- Width. W2 gains about 6 pp on W1 (sweeps 2, 4) for +50 fF port capacitance and twice the
  off-current; W3 adds 1 pp at 0.13 um and loses 1 pp at 0.2 um for another +45 fF, so W2.
  W0.5 loses 10 pp.
- n-well tie. Tying every pMOS well to VRECT raises the upper pMOS thresholds by body effect:
  it halves the off-current (5 nA against 9 nA at 0.13 um W1, 7.5 nA against 11.4 nA at the
  chosen 0.2 um W2) but costs 1 pp at 0.13 um W1, 7 pp at 0.3 um W1 and 3.3 pp at 0.2 um W2
  (sweep 6, settled). The off-current is far inside its 60 nA budget with the own-source tie, so each pMOS
  well is on its own source Vk.
- MIM orientation. Bottom plate on the RF feed (top on the node) against bottom plate on the node:
  +0.4 pp at 0.13 um and +0.2 pp at 0.3 um in runs that had not settled, and -0.1 pp at the
  chosen 0.2 um W2 once settled (sweep 6): no measurable difference at a 7 fF plate against a
  node of about 100 fF. The first cut keeps the top plate on the feed (bottom plate on the stage
  node), the configuration in which every other point was swept; the layout may choose either.
- Choice: L = 0.2 um in all three stages, W2 (nMOS 8 um in 4 fingers of 2 um, pMOS 16 um in 8
  fingers of 2 um), wells on their own sources, top plates on the feed. 0.13 um was 1 pp better at
  tt, but its ss_cold transient crawled and was stopped; 0.2 um ran at every corner, agrees between
  the two cards within 0.34 pp, and leaks 13.6 nA at ff_hot against 19 nA at 0.13 um.

**Device table (first cut).**

| stage | between | nMOS (each of 2) | pMOS (each of 2) | pMOS n-well | coupling (each of 2) | hold |
|---|---|---|---|---|---|---|
| 1 | VSS - V1 | 8 um / 0.2 um, ng = 4 | 16 um / 0.2 um, ng = 8 | V1 | 25 x 25 um cmim, 0.94 pF, top plate on RFP/RFN | V1: 50 x 50 um, 3.76 pF |
| 2 | V1 - V2 | 8 um / 0.2 um, ng = 4 | 16 um / 0.2 um, ng = 8 | V2 | 25 x 25 um cmim, 0.94 pF | V2: 50 x 50 um, 3.76 pF |
| 3 | V2 - VRECT | 8 um / 0.2 um, ng = 4 | 16 um / 0.2 um, ng = 8 | VRECT | 25 x 25 um cmim, 0.94 pF | VRECT: 50 x 50 um, 3.76 pF |

Every MOS carries rfmode=1 and explicit as, ad, ps, pd; every nMOS bulk is VSS. Wire loads
(cparasitic): 7.2 fF on each coupling capacitor's bottom plate (25 x 25 um of Metal5 at 7.1 aF/um2
and 27.5 aF/um, the kit's Magic extraction figures), 10 fF on each RF feed (about 150 um of 2 um
Metal5). On-chip capacitance 6 x 0.94 + 3 x 3.76 = 16.9 pF (budget 40 pF); capacitor area about
11 300 um2, so the core should fit well inside 0.05 mm2 (not drawn yet).

## 2026-12-24: L-match tuning (tt, -10 dBm, 50 kohm, on this schematic)

Topology: series inductor in each leg with its Q_L = 40 loss (w L / 40 in series), one shunt
capacitor across the chip port. Each step sets the match from the port admittance of the run
before (L-match formula with the inductor loss folded into the source side):

| run | L a leg (nH) | shunt C (pF) | PCE (%) | S11 (dB) |
|---|---|---|---|---|
| scratch, start values | 38.5 | 0.320 | 50.9 (not settled) | -9.5 |
| scratch, step 1 | 37.28 | 0.297 | 57.6 | -27.5 |
| scratch, step 2 | 36.33 | 0.305 | 58.8 | -40.2 |
| signoff rect, tt (values rounded to 36.3 nH, 0.305 pF) | 36.3 | 0.305 | 58.6 | -42.1 |

Values: 36.3 nH in each leg (series loss 5.02 ohm a leg at 880 MHz), 0.305 pF across the port.
The port presents Zin = 361 - j1169 ohm at tt (Rp 4.15 kohm parallel 141 fF), so the match Q is
about 9 and the Q_L = 40 loss alone takes about 20% of the available power: the rectifier core
itself converts about 73% of what reaches the port.

## 2026-12-24: first-cut figures (signoff sim, schematic)

Commands: `signoff sim signoff/popra.toml rect --corner tt -j 2` (all rows' conditions);
`signoff sim signoff/popra.toml rect --corner ss_cold,ff_hot --at pin_dbm=-10 --at rload=50e3,100e3 -j 2`;
`signoff sim signoff/popra.toml irev -j 2` (ff_hot). A rect run takes about 1.5 min.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| pce_50k (PCE %, -10 dBm, 50 kohm) | 58.6 | 59.6 | 52.7 |
| vout_100k (V, -10 dBm, 100 kohm) | 2.02 | 2.13 | 1.86 |
| s11 (dB, -10 dBm, 50 kohm) | -42.1 | -23.9 | -21.2 |
| pce_10k (stretch, %) | 25.1 (missed: 35) | | |
| vout_1meg_m20 (stretch, V, -20 dBm, 1 Mohm; S11 -3.4 dB there) | 0.681 | | |
| irev (nA, 1.32 V, ff_hot; rectifier 13.6 of it) | | | 14.5 |

Open points:
- pce_10k misses its 35% stretch: at 10 kohm the rectifier holds only 0.50 V and its input moves
  off the 50 kohm match (S11 -14 dB). Wider devices raise it a little (W3 gave +1 pp at 50 kohm);
  not pursued in the first cut.
- Unloaded and at 100 kohm VRECT rises to 2.0-2.1 V, above the 1.32 V storage span; in the
  application the monitor and switch hold VSTOR below 1.32 V, but the devices of stage 3 then see
  up to about 1.1 V gate-source plus the RF swing. To be checked against the lv limits.
- The L-match is tuned at -10 dBm, 50 kohm only (one set for every row): at -20 dBm the port
  resistance rises to about 100 kohm and S11 is -3.4 dB.

## 2026-12-24: vout_1meg_m20 read its own start value

Seen: the first tt run of the -20 dBm, 1 Mohm row gave 0.960 V, but VRECT was still falling
(1.000 V at the start, 0.974 V halfway, 0.949 V at the end). Cause: at 1 Mohm the output time
constant is about 2200 RF cycles, so a 450-cycle run returns mostly its .ic. Fix: a 2500-cycle
scratch run of the same circuit from 0.9 V (0.754 V at the end, 6.8 mV a 200-cycle window still
falling), extrapolated on an exponential through three equally spaced points, settles at 0.683 V;
the deck now starts that row at 0.68 V. After: 0.681 V, within 2 mV of its start, 4.4% PCE.

## 2026-12-24: rfmode 0 against 1 on the bench itself (review R8)

The tt run of rect at -10 dBm, 50 kohm (build/signoff/popra.sim.rect, run.sp and cells.spice as
signoff wrote them) was repeated in a scratch folder with every `rfmode=1` of popra_rect turned to
`rfmode=0`, the match unchanged: PCE 59.10% against 58.58% (0.51 pp, inside the 1 pp), Vout
1.717 V against 1.712 V. The port differs more than the PCE: Zin 449 - j1277 ohm against
361 - j1169 ohm, so S11 reads -20.8 dB against -42.1 dB; the match is retuned on the extracted
netlist (which carries no rfmode) once the core is drawn. The rfmode=1 run takes about 70 s, the
rfmode=0 run 8 s.
