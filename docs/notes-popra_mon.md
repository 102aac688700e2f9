# popra_mon: design notes

Dated entries, newest last. Each says what was seen (bench, corner), the cause, the fix and the
figure after. Scratch runs were made under /tmp with a copy of the deck signoff produced; runs
named `signoff sim` are the project's benches.

## 2026-12-24 — first cut

**Structure (choice).** rhigh divider of 32 Mohm (37.5 nA at 1.2 V) in 15 segments with two taps;
each tap compensated as its own two-section divider (C_top : C_bot = R_below : R_above, 3 pF a tap)
instead of one capacitor across each of the three sections: across-the-sections compensation puts
C_mid = C_top x R_top / R_mid across the 0.6 Mohm hysteresis segment, about 19 pF, while the
per-tap pair gives the same exact division (the capacitive and resistive node voltages agree at
every frequency) with 6 pF in all. No segment is switched: the comparator's output selects which
tap its input sees (two nMOS pass gates), so vfall/vrise = tap ratio, tracking VREF.

**Scratch, stand-in bias, 250 V/ms from 1.0 V: taps did not follow at all (delay 5 us).** Cause:
the cmim side was computed from C in farads as if in femtofarads, so the capacitors were ~1e-11 of
their value. Fix: side = sqrt(C / 1.5 fF/um2). After: tap lag about 20 ns at 0.25 V/us.

**Scratch, stand-in bias, 0.25 V/us: comparator delay 0.46 us rising, 1.1 us falling.** Cause: the
first stage's output X rests at a rail (0 V or the tail node, 0.63 V) and must slew 0.16-0.46 V with
a few nA into ~12 fF; the stage-2 pull-up (10 nA) then slews Y. More tail current did not help
(30 nA: 0.456 us); a feed-forward capacitor from VSTOR to X did not help either. Fix: small
devices on X (pair 1u/4u, mirror 0.5u/8u, stage-2 nMOS 0.3u/0.6u, minimum first inverter) and a
small pMOS clamp on X (gate at VSS) that stops it about 0.4 V up. After: 0.28 us rising, 0.33 us
falling (stand-in bias).

**Scratch, real popra_bias, 0.25 V/us falling: delay 1.15 us.** Cause: IBP carries ~30 fF to VSS
inside popra_bias; on a falling slope of 0.25 V/us that displacement current (~8 nA) comes out of
the 10 nA diode, so Vsg fell 60 mV and the comparator starved. A capacitor from IBP to VSTOR does
not help (in a steady ramp the ground capacitance's current must come from the diode). Fix: a local
copy: IBP -> 5 nA into a VSS-referred nMOS diode NB held by 1 pF (tau ~3 us) -> nMOS mirror -> local
pMOS diode LB with only a small drain to VSS; the tail and the stage-2 load mirror LB. Cost: two
5 nA branches (comparator total 40 nA). After: 0.26 us rising, 0.35 us falling.

**VREF retune.** popra_bias gives VREF = 0.375 V at tt, 27 C (was assumed 0.33 V): with 0.33 V the
rising trip moved to 1.31 V. `vref_v` set to 0.375; vrise 1.151 V, vfall 1.079 V at tt.

**signoff sim monitor, tt mismatch: 16 of 30 runs stopped with 'timestep too small'.** Two causes
found, one not:
1. On the slow ramp, the loop (stage 2, first inverter, tap select) crawled through its linear
   region; a plain inverter left GOOD at mid-rail for tens of us. Fix: the first driver is a
   Schmitt trigger, so GOOD snaps.
2. The select gates' channel charge kicked INP (only the pair's gate on it) by ~20 mV the wrong way,
   so a decision reversed and PGOOD chattered (one stand-in run: PGOOD rose twice). Fix: minimum
   select switches and 100 fF of cmim on INP: kick ~1 mV. After: hysteresis consistent (71-72 mV
   over 5 samples that used to scatter 63-74 mV).
3. Not found: with the real popra_bias and popra_sw, about one run in three still stops with
   'timestep too small; trouble with node vstor' at a comparator edge (rising or falling). The same
   deck passes or fails with any small change (a saved vector, an unused instance), so it is a
   numerical event, not a circuit state. Tried without a cure: abstol 1e-12/1e-13/1e-14, vntol,
   rshunt, gmin, maxord=1, trap, KLU, Sparse pivrel 0.5/1, max step 0.66 us, ideal resistors in
   place of rhigh, a well capacitor on popra_sw's VW, 1-2 fF on every internal node (this lowered
   the rate). With the scratch stand-in bias (ideal VREF, current-source IBP, RDY tied high) 10 of
   10 such runs passed; without popra_sw 5 of 6. The deck keeps
   `.option abstol=1e-14 vntol=1e-7 rshunt=1e12`: abstol 1e-12 moved the hysteresis by 8 mV
   between runs of one sample (too coarse for nA currents).

**Delay after these fixes (scratch, real bias, tt, 0.25 V/us, settled at 1.0 V and at 1.32 V):**
0.29 us rising, 0.51 us falling with kcomp 1.03; kcomp 1.1 (top capacitors over-weighted 10%
for the 100 fF on INP and the wire loads on the taps): 0.26 us rising, 0.46 us falling.
Overshoot at 0.25 V/us: about 65 mV above vrise, 115 mV below vfall.

**popra_sw, seen from these benches (not changed here):**
- Its well VW floats whenever |VSTOR - VLOAD| is below an hv threshold (closed switch, or both
  rails near each other): at a falling trip VW sat 0.27-0.36 V below both rails, and the gate G,
  charged from VW on opening, starts at VW.
- swrev (RDY of the monitor tied low, rail held at vdd through 100 kohm, storage swept from vdd
  to 0 V at 1 V/ms): irev_load_na = 1274 at tt, 7628 at ss_cold, 14 at ff_hot. At tt the largest
  current is at VSTOR = 0.97 V, VLOAD = 1.07 V, VW = G = 0.76 V: the open switch conducts while
  VW has not yet followed VLOAD.

**Figures of the first cut (2026-12-24).**
- `signoff sim signoff/popra.toml monitor --corner tt,ss_cold,ff_hot --samples 0 -j 2` (runs that
  completed): vrise 1.116-1.154 V, hyst 69-75 mV, close_margin 67-71 mV over ss_cold 0/27 C and
  ff_hot 0/27/70 C; an earlier netlist gave tt 27 C vrise 1.1508 V, vfall 1.0794 V, hyst 71.4 mV,
  close_margin 71.0 mV. With the final netlist the three tt runs and ss_cold 70 C stopped with
  'timestep too small' (above).
- Mismatch, `signoff sim ... monitor --corner tt -j 2` (30 seeds a temperature; 17, 15 and 21 runs
  completed at 0, 27, 70 C): vrise mean 1.153 / 1.146 / 1.136 V, sigma 13.4-13.7 mV, mean +- 3 sigma
  within 1.096-1.193 V; hyst mean 69.5-69.8 mV, sigma 1.5-2.6 mV; lowest close_margin 54.9 mV.
- Currents at 1.2 V, tt (scratch, ideal VREF and a 10 nA IBP): divider 34.9 nA (budget 45);
  comparator, local bias and drivers 52.6 nA (budget 40: over, see below).
- iq (`signoff sim ... iq --corner tt`): 123.8 nA with popra_bias and popra_sw (row 150).
- hold (tt, vrise/vfall 1.15/1.08 V as parameters): held_closed = 1; the switch closed at
  VSTOR = 1.214 V on the 0.25 V/us ramp.
- popra_sw (scratch): on-resistance 262 ohm at ss_cold, VSTOR = SWON = 1.05 V, 1 mA (budget 200);
  off-current 0.89 nA at ff_hot, 1.32 V across (budget 15).

**Open.** Comparator current 52.6 nA against 40: the 5 nA branches use l=8u devices against the
l=4u unit, and the lv threshold falls with length, so the ratios are not the 1:2 drawn; to retune
(unit-length devices in series, or 10 nA branches at l=4u with the tail at one unit). Falling
delay 0.46 us against 0.25 us. The numerical stops above.
