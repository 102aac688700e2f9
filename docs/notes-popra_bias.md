# popra_bias design notes

Block: `design/popra_bias.spice` (ports VSTOR VSS VREF IBP RDY); bench: `benches/startup.sp`.
Scratch sweeps ran as plain ngspice decks outside the repository (schematic, kit corner libraries
as signoff writes them, `method=gear reltol=1e-4`, one thread); the start-up row ran through
`signoff sim signoff/popra.toml startup --corner CORNER`. Mismatch is the kit's `_mismatch`
libraries with `.option seed=1..60` at tt, 27 C, popra_bias alone at 1.2 V.

## 2026-12-24 - figures of the first cut

Operating point, popra_bias alone, VSTOR at the corner's supply (tt 1.2 V, ss 0.9 V, ff 1.32 V).
I_bm is the IBP diode (the unit device `sg13_lv_pmos w=1u l=4u`), I_hv the feed of the hv diode,
I_lv the follower's sink, I_tot the whole block from VSTOR.

| corner | T (C) | VREF (V) | I_bm (nA) | I_hv (nA) | I_lv (nA) | I_tot (nA) | RDY |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.3757 | 8.74 | 4.56 | 7.15 | 32.5 | high |
| tt | 27 | 0.3749 | 9.90 | 5.14 | 7.91 | 36.9 | high |
| tt | 70 | 0.3712 | 12.11 | 6.26 | 9.59 | 47.1 | high |
| ss | 0 | 0.3744 | 6.95 | 3.58 | 6.39 | 25.8 | high |
| ss | 27 | 0.3732 | 7.85 | 4.05 | 6.98 | 28.9 | high |
| ss | 70 | 0.3693 | 9.53 | 4.90 | 8.15 | 35.1 | high |
| ff | 0 | 0.3720 | 11.45 | 5.99 | 8.46 | 45.8 | high |
| ff | 27 | 0.3715 | 13.03 | 6.79 | 9.51 | 53.9 | high |
| ff | 70 | 0.3678 | 16.20 | 8.40 | 12.24 | 77.0 | high |

- Total at 1.2 V, tt, 27 C: 36.9 nA (budget 40 nA). Mismatch, 60 seeds: mean 36.7 nA, worst 40.8 nA.
- VREF over process and temperature: 0.3678 to 0.3757 V, i.e. -1.1% / +1.1% about the mean of the
  nine points (budget +-6%); within 0.25-0.40 V everywhere (popra_mon's window).
- VREF mismatch, 60 seeds at tt, 27 C: sigma 2.26 mV, 3 sigma 1.81% (budget 2%); RDY high and Z
  fully low (<= 48 mV) in every seed.
- Start-up draw once running (leakage of the X pull-up plus the injector): 0.11 nA at ff, 70 C,
  1.32 V; 2 pA at tt (budget 1 nA).
- ss_cold (0.9 V, 0 C): operating point reached, RDY high, feed headroom VSTOR - C = 127 mV.
- bias_start (startup.bias_ratio, 0.95 to 1.05), `signoff sim signoff/popra.toml startup
  --corner C`: tt 1.000 (ramped 9.97 nA, forced 9.97 nA, vref_v 0.3749 V, rdy_v 1.2 V); ff_hot
  1.000 (16.36 nA, 0.3678 V, 1.32 V). ss_cold on the current files stops at the RDY edge inside
  popra_mon (entry below); the same deck with a 100 Gohm test resistor on popra_mon's node NN
  (scratch copy) gives 1.000 (6.97 nA both, vref_v 0.3744 V, rdy_v 0.9 V). About 15 s a corner.

RDY against VREF settling, storage node ramped from 0 V to the corner's supply through 100 ohm
onto 10 pF, popra_bias alone; t_RDY where RDY crosses VSTOR/2; error = VREF at t_RDY against VREF
1 ms after the ramp ends.

| corner | slope | t_RDY | VSTOR at RDY | VREF error at RDY |
|---|---|---|---|---|
| tt | 250 V/ms | 212 us | 1.199 V | -0.0003% |
| tt | 10 V/ms | 254 us | 1.199 V | -0.0004% |
| tt | 1 V/ms | 815 us | 0.814 V | -0.24% |
| ss_cold | 250 V/ms | 294 us | 0.900 V | -0.0003% |
| ss_cold | 10 V/ms | 334 us | 0.900 V | -0.0003% |
| ss_cold | 1 V/ms | 1046 us | 0.900 V | -0.0003% |
| ff_hot | 250 V/ms | 130 us | 1.319 V | -0.0002% |
| ff_hot | 10 V/ms | 174 us | 1.319 V | -0.0002% |
| ff_hot | 1 V/ms | 581 us | 0.581 V | -1.12% |

Below VSTOR = 0.45 V RDY stays under 0.31 x VSTOR (38 mV at 0.126 V, ff_hot, 1 V/ms), a logic low.

## 2026-12-24 - the lv nMOS threshold at long L sets the circuit's levels

Seen: a device sweep (5 nA diode, tt 27 C) gave Vgs 0.10 V for sg13_lv_nmos 2u/5u and 0.46 V for
sg13_hv_nmos 2u/2u; 10 nA in the unit pMOS 1u/4u needs Vsg 0.31 V (0.36 V at ss_cold).
Choice: the multiplier's nMOS pair at L = 10 um sits 0.1-0.2 V above VSS, so the multiplier works
from about 0.45 V; VREF = Vgs(hv) - Vgs(lv) lands near 0.37 V with the follower's body effect.

## 2026-12-24 - VREF temperature drift: sizing of the hv diode and the lv follower

Seen: hv 2u/2u with lv follower 4u/2u gave VREF 0.3759 / 0.3735 / 0.3676 V at 0 / 27 / 70 C (tt),
-8 mV: the hv diode's CTAT slope exceeded the follower's.
Cause: the deeper a subthreshold device sits (larger W/L at the current), the more negative its
Vgs temperature slope; the hv device was the deeper one.
Fix: hv diode shallower and larger (3u/12u, 36 um2, also for matching), follower 5u/2u (10 um2).
After: 0.3887 / 0.3895 / 0.3892 V before the cascode below; 0.3757 / 0.3749 / 0.3712 V in the
final circuit (the cascode moved the follower's drain; -1.2% over 0 to 70 C at tt).

## 2026-12-24 - VREF moved with VSTOR through the follower's drain

Seen: VREF 0.3895 V at 1.2 V, 0.3750 V at 0.6 V (tt, DC sweep of VSTOR): -3.7%. With the
follower's drain on a fixed 1.2 V source instead of VSTOR, the same sweep moved VREF by -0.25%.
Cause: drain-induced threshold shift of the lv follower, whose drain was VSTOR; a longer follower
(10 um) still moved VREF 2.2%.
Fix: an lv diode (2u/5u) stacked on the hv diode lifts the feed node C about 0.16 V above A, and an
lv cascode (10u/1u, gate C) holds the follower's drain FD near C.
After: VREF 0.3765 V at 1.2 V, 0.3758 V at 0.9 V (tt, -0.2%); ss_cold feed headroom 127 mV.

## 2026-12-24 - RDY: headroom detector plus settling delay

Choice: a replica of the mirror alone rises while VREF is still low (plan review case). Z compares
a copy of the hv diode's current (MHZ) with half of the feed current (two feed-sized pMOS in
series), so Z falls only when the feed leaves triode and A is near its final value; then a
replica of the feed charges a capacitor R whose threshold crossing gives RDY, so RDY waits a fixed
number of VREF-filter time constants (all currents scale together at every corner). R is reset
while Z is high or the multiplier is off (X high).

Failures met on the way, each with its run:
- ff corner, op: Z stayed high, RDY low at 0 / 27 / 70 C. Cause: the half-current pull-up was one
  0.5u/8u pMOS, whose narrow-width current was 0.58 of the 1u/8u feed against the 0.625 mirror.
  Fix: two 1u/8u devices in series (an exact half). After: Z low at every corner.
- tt and ff, 70 C, op: R stuck at 0.15-0.47 V (RDY low or crossing current 1.9 uA). Cause: lv
  reset nMOS (0.5u/0.5u) leaked 2 nA with Z at 50 mV against a 1.8 nA charger. Fix: Z restored to
  a rail level by two inverters (ZD = 0 V exactly), charger raised to a 1u/8u feed replica
  (5 nA tt, 9 nA ff_hot), and the X reset made hv. After: R at VSTOR at every corner and temperature.
- tt, 1 V/ms ramp: RDY rose at VSTOR = 0.25 V with VREF 61% low. Cause: the reset nMOS was an hv
  device, off below about 0.7 V, so the charger won. Fix: lv reset on the rail-level ZD. After:
  RDY at 0.74 V, VREF -0.5%.
- mismatch, tt, seed 55 of 60: Z hung at 0.40 V, 880 nA through the Z inverter, with the trip at
  0.8 of the feed current. Fix: trip at 0.65 (MHZ 2.3u/12u = 0.77 of the hv diode) and the first
  Z inverter 10 um long. After: 60 of 60 seeds with Z <= 48 mV, total <= 40.8 nA.
- ff_hot, 1 V/ms ramp: RDY at VSTOR = 0.536 V with VREF 2.7% low (R of 0.49 pF). Cause: at ff_hot
  the feed's node C sits at 0.52 V, so Z trips near 0.5 V, where the follower's cascode still
  lacks headroom. Fix: R 2.0 pF (1.0 pF gave -2.0%). After: RDY at 0.581 V, VREF -1.1%; RDY
  rises about 210 us (tt) after a fast storage edge.

## 2026-12-24 - start-up: leakage-held X, hv injector

Choice: X is held high by the off-leakage of a wide short lv pMOS (gate at its source) and pulled
low by a mirror of the running bias; X high turns on an injector that pulls IBP down.
Seen: with an lv injector (0.5u/1u) the block drew 2 nA more at ff_hot, 70 C (the injector's
leakage with X near 0 V), above the 1 nA start-up budget. Fix: hv injector (1u/0.5u). After:
start-up draw 0.11 nA at ff_hot.
Seen: with the injector removed, the multiplier still started on a 1 V/ms ramp (ss_cold, ff_hot)
and from a forced zero-current state at 1.2 V tt and 0.9 V ss_cold (`.ic` IBP = VSTOR, N1 = 0).
With the injector's drain moved to N1 (pulling N1 down while X is high), the ramp at tt and
ss_cold still ended at the operating point. Cause: the long lv nMOS pair has a threshold near
0.2 V, so its leakage carries the multiplier out of the zero state. The injector stays as the
specified static start-up; a start-up slip for the planted fault must create a stable
zero-current state, or bias_start will not see it.

## 2026-12-24 - start-up bench stopped at the RDY edge (timestep too small) - open

Seen: `signoff sim signoff/popra.toml startup --corner tt` with the monitor of 03:31 and 20 pF of
storage stopped at 1.204 ms, "timestep too small, trouble with node vsa", as the ramped instance's
RDY began to rise (VSTOR 0.72 V). With 100 pF of storage (the chain's value) tt and ff_hot
finished; ss_cold then stopped at 0.183 ms on the held instance's RDY edge. A latch on R (MFB)
gives RDY one clean edge and cleared that run, but with R at 2.0 pF (and the monitor of 03:38)
ss_cold stops again at 2.017 ms, at the ramped instance's RDY edge; R at 1.0 pF finishes, a 100 fF
load on RDY stops at 0.288 ms: whether a run stops depends on where the time steps fall.
Cause (scratch copies of the failing run): with popra_mon removed, or with its NAND devices XNA2 /
XNP2 removed, the run finishes; with a 100 Gohm test resistor from the NAND's internal node NN to
VSS it finishes too, in both the 2.0 pF and the 100 fF variants. NN floats between two off nMOS
while GOOD and RDY are both low, and at ss_cold its only conductance is junction leakage, so the
matrix is near singular when RDY turns XNA2 on. Fix (in popra_mon, not this block's file, so not
tried there): give NN a defined level, or gate the drivers without a floating series node.
Status: tt and ff_hot met; ss_cold not measured on the current monitor.

## 2026-12-24 - open

- Brown-out at ff_hot: a dip of VSTOR to 0.5 V keeps RDY high (VREF 0.351 V, -4.5%); at tt the same
  dip drops RDY, and RDY returns 179 us after VSTOR recovers with VREF at its final value. The
  detector trips at about C + 1 UT, and C is 0.52 V at ff_hot. The comparator still reads "not
  good" there (tap near 0.16 V), but the headroom flag is loose at that corner. A replica stack
  with extra margin costs another branch (about 3-5 nA) against the 40 nA budget.
- ff_hot, 1 V/ms ramp: RDY at 0.58 V with VREF -1.1%; within the ~2% aim, with little margin.
- VREF is 0.37 V; popra_mon's taps follow it (its `vref_v` parameter).
- RDY ramp runs load VREF with nothing but the 2 pF filter; the monitor's gates add tens of fF.
