Second review of the plan: cases and where they stand
=====================================================

Four cases were raised by reading the plan and the specification, before anything was simulated.
Each was checked with the shortest simulation that shows it; where it held, the circuit or bench
was changed at the cause and the case became a row of the project's own configuration
(``signoff/popra.toml``, after the locked rows). No limit was eased. Figures name the run that made
them (``signoff sim signoff/popra.toml BENCH --corner C``).

1. Hysteresis lost at the chain's speed (popra_mon)
---------------------------------------------------

*Case.* A hysteresis made by shorting a segment of the compensated divider releases a capacitor
that starts empty, so the threshold shift builds over the divider's time constant (about 20 us)
while the chain's storage falls 70 mV in about 0.3 us; the switch would reopen near vrise and
chatter.

*Held for the plan:* yes, for a switched segment.

*Fix.* popra_mon never switches the divider: it has two taps, each compensated as its own
two-section divider (C_top : C_bot = R_bot : R_top), and the comparator output selects which tap
the comparator sees through two pass gates. The falling threshold is a resistor ratio from the
first instant.

*Row.* ``held_closed`` (bench ``hold``): the storage node is driven up through vrise at 0.25 V/us
and, within 1 us of the closing, back to midway between vrise and vfall; the switch must stay
closed for 2 us. Status: fixed. ``held_closed = 1`` at tt, ss_cold and ff_hot (``signoff sim ... hold --corner C``); the deck reads vrise and vfall from a slow first analysis at each corner.

2. RDY before VREF has charged (popra_bias, monitor bench)
----------------------------------------------------------

*Case.* RDY watching only a replica of the mirror rises within microseconds of the bias starting,
while a 2 pF VREF filter fed by ~10 nA needs tens of microseconds; on a fast storage ramp from 0 V
the comparator would see a low VREF and close the switch near 0.85 V.

*Held for the plan:* yes, for a RDY that watches the mirror alone.

*Fix.* popra_bias holds RDY low until a replica of the VREF feed has charged a 2 pF capacitor as
large as the VREF filter, after a headroom detector on the VREF branch has released it: RDY rises
about 210 us after a fast storage edge at tt (130 us at ff_hot, 290 us at ss_cold), with VREF
within 0.001% of its final value; on a 1 V/ms ramp at ff_hot VREF is within 1.1%.

*Row.* ``no_early_close_fast``: close_margin_mv from 0 V at 1, 10 and 250 V/ms (the monitor bench's
``ramp_vpms``). Status: fixed. At tt, 250 V/ms from 0 V: the switch first closes at the 1.32 V top once RDY has risen (close_margin 354 to 366 mV over 0/27/70 C); at 1 V/ms close_margin 78.8 to 81.2 mV. The 10 and 250 V/ms ramps hold the top for 1 ms so that the monitor meets both the starting and the running bias. Every corner: the results table.

3. Backwards closing when VSTOR collapses below VLOAD (popra_mon, popra_sw)
---------------------------------------------------------------------------

*Case.* With an active-low SWB from a monitor supplied by a collapsing VSTOR, "open" is at most
VSTOR; a switch driven by it, directly or through a buffer supplied from max(VSTOR, VLOAD), turns
on and discharges the radio rail into the storage node.

*Held for the plan:* yes. It also showed a second fault in the first switch: with a two-transistor
well selector, the well and the off-gate float a junction below the higher rail whenever the rails
are within a threshold of each other, and the "open" switch leaked 1.27 uA backwards at tt
(swrev, first switch).

*Fix.* The close command is active-high (SWON). popra_sw is two hv pMOS in anti-series, each with
its n-well on its own rail and its own gate driver supplied from that rail, so with SWON low each
device holds its gate on its own rail, whatever the other rail does; no node floats between the
rails.

*Row.* ``irev_load`` (bench ``swrev``): rail held at vdd through 100 kohm and 2 pF, storage node
swept from vdd to 0 V with bias and monitor running from it; at most 15 nA (the switch's
off-current budget). Status: fixed. ``irev_load_na`` 5.6 nA at tt, 0.14 nA at ss_cold, 8.4 nA at ff_hot (``signoff sim ... swrev --corner C``, RDY from the real reference); the first switch gave 1274, 7628 and 14 nA.

4. Thresholds plus delay leave the 0.9 to 1.32 V span (popra_mon budgets)
-------------------------------------------------------------------------

*Case.* The threshold rows allow vrise up to 1.288 V and down to 1.012 V with mismatch, and the
budget adds up to 60 mV of overshoot and undershoot, so a part that passes every threshold row can
close above 1.32 V or reopen below 0.9 V; the chain rows run without mismatch and would not see it.

*Held for the plan:* yes, as arithmetic on the budgets.

*Fix.* The monitor's aim is tighter than the row: vrise within 1.05 to 1.26 V with corners,
temperature and 3 sigma mismatch together. Status: met on the schematic: vrise 1.116 to 1.154 V over the three corners at 0, 27 and 70 C, and 1.101 to 1.190 V at 3 sigma over 30 mismatch seeds at tt (monitor bench, all 99 runs); the undershoot is larger than planned (falling delay 0.46 us at 0.25 V/us against 0.25 us), which is open in the popra_mon notes.

*Rows.* ``vclose_max`` and ``vopen_min`` hold the chain's highest closing and lowest reopening
after the release inside the span at every corner. Status: met with the blocker on the drawn
core: closings 1.191 to 1.263 V, reopenings 1.007 to 1.035 V (``signoff sim signoff/popra.toml
chain --corner C``). Corners and mismatch together (30 fixed seeds of the monitor at ss_cold and
ff_hot, 0, 27 and 70 C, with the chain's overshoot and undershoot at that corner added): highest
closing 1.300 V (ss_cold, 0 C), lowest reopening 0.957 V (ss_cold, 70 C); doc/design-notes.md,
"Corners closed". The chain itself is not a mismatch row.

Second review of the design: D1 to D3, B1 to B5
================================================

Cases from the second review (the landed schematics, then the plan with the reverse blocker).
Severity: high breaks a binding row or an invariant; medium leaves the part outside its stated
environment or leaves a bench blind. Status as of the tree this file is committed with; the
open items are in ``signoff/pending``. Figures are on the drawn and extracted rectifier core (the
other blocks from their schematics), from ``signoff sim signoff/popra.toml BENCH --corner C``
runs named in doc/design-notes.md ("popra_rb", "Drawn core with the blocker").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - run or test that covers it, and status
   * - D1
     - at -20 dBm the stack drains the storage node (-0.42 uA tt, -2.7 uA ff_hot, schematic)
     - high
     - popra_rb between VRECT and the new pin VCHG: a 1/20 replica stack on the same feeds (VREP),
       a common-gate comparator of VREP against the storage voltage with a margin of about 45 mV,
       and an anti-series hv pMOS pass pair
     - rows ``fade_backflow`` (qreturn_pc at most 1 pC, -20 and -25 dBm, every corner): fixed;
       0.003 / 0.024 pC tt, 0.018 / 0.004 pC ss_cold, 0.053 / 0.113 pC ff_hot; the blocker is
       open at the end of every run. Mismatch: ``fade_backflow_mc`` (30 fixed seeds at tt,
       -20 dBm): fixed; worst 0.0051 pC; the comparator's trip 59.8 mV mean, 12.9 mV sigma
   * - D2
     - nothing holds VSTOR under 1.32 V with a light load (2.27 V into 1 Mohm at -10 dBm, tt)
     - medium
     - none inside the specification's blocks: a shunt limiter is the first block beyond it
     - rect at -10 dBm into 1 Mohm and at -5 dBm into 50 kohm, recorded (design notes, "light
       load"). Open: pending ``limiter``
   * - D3
     - a cold start on 100 pF passes 1.32 V long before RDY
     - medium
     - the datasheet's least storage capacitance, from the model, and the limiter of D2
     - the model's cold-start figure. Open: the model is not built (pending ``model``)
   * - B1
     - a comparator across the closed pair sees 63 uV: it cannot sense the return
     - high
     - decide on VREP, the replica's output, against the storage voltage with a ~45 mV margin
     - ``fade_backflow``: fixed (figures at D1); opening 61-127 ns after the step, closing
       24-39 ns
   * - B2
     - a bench starting at -20 dBm finds the blocker open and measures leakage only
     - medium
     - the fade bench settles closed at -10 dBm (it prints rb_closed_at_step), then steps the
       source within one RF cycle
     - fade: fixed; rb_closed_at_step = 1 in every run
   * - B3
     - the chain could release with the blocker open (+48 mV on 100 pF)
     - high
     - VRECT starts at VCHG's level; the run writes no waveform, so no figure, if the blocker is
       open at release
     - chain: fixed; closed at release, 1 cycle, qback 0 pC at tt, ss_cold and ff_hot; closing
       1.244 / 1.263 / 1.191 V, reopening 1.035 / 1.007 / 1.023 V
   * - B4
     - irev could not set the blocker's state without counting the bias
     - medium
     - bias and blocker supplied from a second source at the same voltage; ammeters in VCHG and
       in the switch's storage pin
     - irev at ff_hot: fixed; 2.89 nA (1.41 nA through VCHG), blocker ready and open
   * - B5
     - a blocker held closed while RDY is low drains up to 350 pC
     - high
     - with RDY low the storage-side device is a diode (gate on its own source and well)
     - ``fade_backflow_rdy_low`` (-20 and -25 dBm, every corner): fixed; 0.009 / 0 pC tt,
       0 / 0 pC ss_cold, 0.017 / 0 pC ff_hot
