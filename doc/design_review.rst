POPRA review table
==================

One row for each case of the reviews: the plan review (R1 to R9), the second review of the plan
(cases 1 to 4), the review of the landed design (D1 to D3, and B1 to B5 on the reverse blocker's
first draft) and the third round's findings on the landed design (D4 to D7) and on the storage
limiter and the blocker's budgets (L1 to L4), and cases found while drawing the switch and the
blocker (W1, W2). High: a binding row or invariant would judge the part wrongly. Medium: the
part leaves its stated environment, or a bench is blind. Rows are those of
``signoff/popra.limits.toml`` and ``signoff/popra.toml``; tests are in ``tests/test_measure.py``;
entries in quotes are headings of ``doc/design-notes.md``, which give the runs and figures. Open
items are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A slow monitor would close the switch far above 1.32 V and reopen it below 0.9 V, and
       ``cycles >= 1`` would still pass.
     - high
     - Compensated divider; a cycle counts only if it closes at or under 1.32 V and reopens at or
       above 0.9 V.
     - Rows ``chain_tt``, ``chain_all``, ``vclose_max``, ``vopen_min``; ``tests/test_measure.py``.
       The 0.25 us delay budget is not met (falling delay 0.46 us), open in "popra_mon".
   * - R2
     - ``qback`` counted the start-up transient and would fail at every corner.
     - high
     - The chain deck holds the storage node below vrise with RF on, then releases it; qback
       counts from the release.
     - Row ``no_backflow``; ``tests/test_measure.py`` (``test_chain_backflow_charge``).
   * - R3
     - The chain could start inside the hysteresis window in either state.
     - medium
     - The hold approaches vrise - 30 mV from vrise - 150 mV; a run closed at release counts
       0 cycles.
     - Rows ``chain_tt``, ``chain_all``; ``test_chain_closed_at_release_counts_zero``.
   * - R4
     - With a clipped VREF the switch could close near 0.5 V on power-up and on every fade.
     - high
     - RDY from popra_bias gates SWON and PGOOD; the monitor bench ramps 0 to 1.32 V and back.
     - Row ``no_early_close``; ``test_monitor_early_closing_is_the_worst_in_either_order``.
   * - R5
     - The monitor bench's source resistance made the switch chatter.
     - medium
     - 100 pF through 100 ohm, VLOAD 1 Mohm and 2 pF; the measure fails unless PGOOD rises and
       falls once.
     - Bench ``monitor`` (rows ``vrise``, ``hyst``); ``test_monitor_two_rises_fail``.
   * - R6
     - A match tuned on the schematic detunes on the extracted core.
     - medium
     - The match is retuned on the extracted core (benches/lmatch.sp).
     - Row ``s11`` on the extracted core; "L-match retuned on the extracted core (review R6)".
       Both tunings are recorded in ``doc/datasheet.md`` ("L-match").
   * - R7
     - No port-capacitance budget; a long channel would blow the match loss.
     - medium
     - At most 0.5 pF differential port capacitance; L = 0.2 um gives 141 fF.
     - Rows ``pce_50k``, ``s11``; "first cut, sizes chosen by five sweeps". The datasheet names
       the sizes in "Operation"; it has no device table of its own.
   * - R8
     - The default MOS card flatters long channels at 880 MHz.
     - medium
     - Deviation: the core uses the default card, since extraction copies rfmode=1 onto all 72
       fingers (20 times the run time) and at 0.2 um the cards agree within 0.01 pp.
     - "rfmode 0 against 1 on the bench itself (review R8)", "The RF card on the extracted core
       (review R8)". No row compares the cards.
   * - R9
     - qback needed a current that the chain could not read.
     - high
     - popra_top brings out VCHG; the chain joins it to VSTOR through a 0 V ammeter.
     - Row ``no_backflow`` (bench ``chain``).
   * - 1
     - Hysteresis made by switching a divider segment is lost at the chain's speed.
     - high
     - Two compensated taps, selected by the comparator's output; no segment is switched.
     - Row ``held_closed`` (bench ``hold``).
   * - 2
     - RDY could rise before VREF has charged, so a fast ramp closes the switch near 0.85 V.
     - high
     - RDY waits for a replica of the VREF feed to charge a copy of its filter.
     - Row ``no_early_close_fast`` (bench ``monitor``, 1, 10 and 250 V/ms).
   * - 3
     - A collapsing storage node turns the switch on backwards from the radio rail.
     - high
     - Active-high SWON; anti-series hv pMOS, each well and gate driver on its own rail.
     - Row ``irev_load`` (bench ``swrev``); "the first switch leaked backwards with its rails close
       together".
   * - 4
     - Thresholds plus delay could leave the 0.9 to 1.32 V span on a part that passes every
       threshold row.
     - high
     - A tighter aim for vrise (1.05 to 1.26 V with corners and 3 sigma mismatch).
     - Rows ``vclose_max``, ``vopen_min``; "the monitor's thresholds with corners and mismatch
       together". The chain is not a mismatch row.
   * - D1
     - At -20 dBm the stack drains the storage node (-0.42 uA tt, -2.7 uA ff_hot).
     - high
     - popra_rb: a 1/20 replica stack, a comparator of VREP against VSTOR with about 45 mV
       margin, an anti-series hv pass pair.
     - Rows ``fade_backflow`` (bench ``fade``), ``trip_open_mc`` (bench ``trip``, every mismatch
       sample; it replaced ``fade_backflow_mc``).
   * - D2
     - Nothing holds VSTOR under 1.32 V with a light load (2.27 V into 1 Mohm at -10 dBm, tt).
     - medium
     - None inside the specification's blocks: a shunt limiter is the first block beyond it.
     - Not covered: no limiter, open (signoff/pending, ``limiter``). Recorded in "light load
       (review D2)".
   * - D3
     - A cold start on 100 pF passes 1.32 V long before RDY.
     - medium
     - The datasheet states the least storage capacitance and the cold-start time from the model;
       the limiter of D2 is not built.
     - Row ``model_pce`` (the model against the extracted transistors); ``doc/datasheet.md``,
       "Storage capacitance and radio draw" (model records, no row); ``tests/test_model.py``
       (``test_cold_start_waits_for_rdy``).
   * - D4
     - The reverse blocker relaxes at a steady weak input (-17 dBm: 3 state changes in 1 us at tt,
       6 at ff_hot, where the storage node lost 4.5 uA to the RF), since closing lowers the port
       amplitude and VREP, and the comparator had no hysteresis.
     - high
     - The decision in the replica's light-load region (VREP near VSTOR, zero designed offset),
       the replica's load switched by the blocker's state (hysteresis in the core's current) and
       M2B (hysteresis in VREP), the sinks from a reference of the block's own; the weak bench of
       steady inputs.
     - Rows ``weak_net_*``, ``weak_changes_*``, ``weak_closed_*`` (bench ``weak``, each corner's
       inputs across its trip), ``lim_rb_closed`` (bench ``limit``), ``trip_close_mc`` and
       ``trip_open_mc`` (bench ``trip``, 30 seeds, met in every sample); ``test_weak_*`` in
       ``tests/test_measure.py``; design notes, "the blocker relaxed at a steady weak input
       (review D4)" and the entries after it.
   * - D5
     - The fade rows cannot fail for a blocker stuck closed or never closed, and irev cannot fail
       for a blocker stuck closed (15 nA with the pair shorted, against 100 nA). Found with it:
       in 2 of 30 trip samples every operating-point method failed, the fallback kept no .ic
       value and the run started with RDY low, the blocker a diode, in which trip_open_mc passed
       (and trip_close_mc failed, taken for a comparator fault).
     - high
     - Rows on the benches' own state flags; with RDY held low the deck measures the charge
       whatever the state and prints whether MB stayed a diode. The trip and weak benches hold
       RDY high by a source and give the blocker's reference and logic a .nodeset.
     - Rows ``fade_closed_at_step``, ``fade_open_end``, ``fade_settled_start``,
       ``fade_rdy_low_diode`` (bench ``fade``), ``irev_state`` (bench ``irev``), ``trip_close_mc``
       and ``trip_open_mc`` (a copy stuck closed fails the second, stuck open the first); design
       notes, "the fade bench: a settled start, its state flags judged (review D5)", "irev passed
       with the blocker stuck closed (review D5, irev)", "the trip bench started two samples in
       the diode mode (trip_close_mc)".
   * - D6
     - At ss_cold the chain is released above the monitor's rising threshold, since analysis 1's
       ramp starts before RDY (vrise 1.2197 V, RDY's, against the comparator's 1.1539 V).
     - medium
     - Analysis 1 holds the node at 1.0 V for twice the slowest RDY delay and takes vrise from a
       0.1 V/ms ramp; analysis 2 writes no waveform unless the blocker is closed, RDY high, the
       switch open and PGOOD low at release.
     - Rows ``chain_tt``, ``chain_all``, ``no_backflow``, ``vclose_max``, ``vopen_min`` (no figure
       from a run in the wrong state); design notes, "the chain was released above the
       comparator's threshold at ss_cold (review D6)", "the bound again, with the chain's own
       settled threshold".
   * - D7
     - The start-up's leakage race (lv nMOS against lv pMOS) was never run at the skew corners:
       forced off at sf, 0 C, 1.32 V it won by 1.05 to 1; benches held every node with rshunt,
       and popra_mon's NN floated.
     - medium
     - The race compares like devices (ten of the feed's own pMOS, mirrored): lowest margin 8.3
       over 30 points; NN driven while RDY is low; rshunt gone from the monitor, hold and swrev
       benches; the startup bench at sf and fs, 0 and 70 C, 0.9 and 1.32 V in ``make crossings``.
     - Rows ``bias_start``, ``bias_current``, the monitor rows, ``held_closed``, ``irev_load``;
       ``make crossings`` (every run finishes); design notes, "the start-up's race of n against p
       leakage at the skew corners (review D7)", "NN had no driven level (review D7)", "crossings
       with the skew corners (review D7)".
   * - B1
     - A comparator across the closed pair sees 63 uV: it cannot sense the return.
     - high
     - Decide on VREP, the replica's output, against the storage voltage.
     - Row ``fade_backflow``.
   * - B2
     - A bench that starts at -20 dBm finds the blocker open and sees only its leakage.
     - medium
     - The fade bench settles closed at -10 dBm, then steps the source.
     - Bench ``fade`` (``rb_closed_at_step``); ``test_fade_without_settling_fails``.
   * - B3
     - The chain could release with the blocker open (+48 mV on 100 pF).
     - high
     - VRECT starts at VCHG's level; the run writes no waveform if the blocker is open at release.
     - Rows ``chain_tt``, ``chain_all`` (bench ``chain``, ``rb_closed_at_release``).
   * - B4
     - irev could not set the blocker's state without counting the bias.
     - medium
     - Bias and blocker from a second source at the same voltage; ammeters in VCHG and the
       switch's storage pin.
     - Row ``irev`` (bench ``irev``, ``rb_ready_open``).
   * - B5
     - A blocker held closed while RDY is low drains up to 350 pC.
     - high
     - With RDY low the storage-side device is a diode.
     - Rows ``fade_backflow_rdy_low``, ``fade_rdy_low_diode`` (D5).
   * - L1
     - A class-A limiter on the idle budget could neither hold its top nor stay stable: a sleeping
       radio at -10 dBm lets 100 pF rise at 0.42 V/us, and a 10 nA stage on the shunt's gate needs
       microseconds.
     - high
     - popra_lim: an error stage whose tail grows with the shunt current and with the storage
       node's slope, a zero on its output switched in while the shunt conducts, the shunt driven
       through a diode-connected hv nMOS mirrored 1:20; the limit bench steps the radio's draw to
       zero. With the limiter idle below its knee before the step the storage node still reaches
       1.388 V at tt (open, three attempts recorded).
     - Rows ``lim_top_step``, ``lim_top_settled``, ``lim_ring`` (bench ``limit``, every corner),
       ``lim_idle`` (bench ``iq``); the idle-start case open as ``limiter_wake`` in
       ``signoff/pending`` (``make limit-asleep``); design notes, "popra_lim".
   * - L2
     - The blocker's first budgets contradicted each other: an opening threshold 15 mV above VSTOR
       at 3 sigma never closes where a bare stack gives 3.5 uA.
     - high
     - The blocker's trip budgeted in the core's current (architecture, popra_rb); built with D4:
       the decision in the replica's light-load region, a load switched by the blocker's state,
       a sink reference of its own (no rhigh).
     - As D4. The comparator's sigma (12.7 mV against the budget's about 3 mV) stays open in
       ``signoff/pending`` (``blocker_decision``).
   * - L3
     - An absolute knee left no window once VREF's spread was counted (9 mV under the 1.31 V top at
       3 sigma).
     - high
     - The knee sensed on a third compensated tap of popra_mon's divider against VREF, 90 mV above
       the rising threshold, so that knee and threshold move together.
     - Rows ``lim_knee`` (every corner at 0, 27 and 70 C), ``lim_knee_mc`` (every one of the 30
       seeds), ``lim_top_settled``; ``test_monitor_knee_current_on_the_rising_ramp``.
   * - L4
     - A cold-start bench fed from a Thevenin source stood in for the rectifier, which the
       specification forbids, and was not conservative.
     - high
     - The cold start runs the real chain (lmatch, extracted core, popra_top with the limiter and
       its coarse clamp) from 0 V on 100 pF; its first microseconds in CI, through RDY as a make
       target.
     - Rows ``coldstart_vmax`` (bench ``coldstart``, 0 dBm, every corner) and
       ``coldstart_vmax_m10`` (-10 dBm, ss_cold); ``make coldstart`` through RDY, not run with the
       limiter (design notes, "Storage limiter: cold start", "the cold start with the coarse
       clamp").
   * - W1
     - The drawn blocker's extracted replica trips about 2 dB late: at tt's 3 uA input the
       blocker stays open (VREP 15 mV over VSTOR at 400 ns against 93 mV on the schematic), and
       weak_closed misses at every corner; the wiring on C, VREP, ND, RV1/RV2 and the replica's
       gate nodes, far above the estimated loads, slows the comparator and divides the RF.
     - high
     - Open: popra_rb is drawn and signed off alone (``signoff/popra_rb.toml``), but
       ``signoff/popra.toml`` still simulates its schematic; twelve attempts recorded (coupling
       capacitors turned or enlarged, holds, spacing, C on one short track: 12.5 to 6.4 fF);
       next, 7.5 um couplings with less on C and Y.
     - ``signoff/pending`` (``popra_rb_extracted``); rows ``trip_close_mc``, ``weak_closed_*``
       once the layout key lands; design notes, "the extracted replica trips 2 dB late",
       "retuning the extracted replica", "C on one short track".
   * - W2
     - The limiter's knee fell under the monitor's rising threshold plus 20 mV in one mismatch
       sample (257 nA at tt, 27 C) once the drawn switch's extracted devices gave every sample's
       limiter a new draw: the knee's spread, mostly the hv mirror's offset, was about 24 mV
       sigma at VSTOR.
     - high
     - The error stage's hv mirror at 4/1 um (4 um2 at its old W/L): at most 0.026 nA over the 90
       samples; at 2/2 um the mirror's gain moved the knee down at every corner.
     - Rows ``lim_knee_mc``, ``lim_knee``, ``lim_top_step``, ``lim_top_settled``, ``lim_ring``;
       design notes, "a knee under the rising threshold in a new mismatch draw (lim_knee_mc)".

The planted circuit faults guard the benches rather than a case above: ``fault_bias_injector``
(popra_bias's start-up injector with its gate on the inverter's input, caught by ``iq``) and
``fault_rect_model`` (stage 1's RFP coupling capacitor at a tenth of its area, caught by
``model_pce``), beside the layout fault of ``signoff/popra_rect.toml``; "Planted faults" gives their
runs. A finding of that work, popra_bias's inert start-up injector, is fixed: the start-up now
compares the bias with a zero-gate leak (design notes, "start-up rebuilt: the bias against a
zero-gate current, X at a rail"; row ``bias_start``). The kit rules LU.b and the wide-metal
spacing are judged by signoff's DRC of the drawn core, so the project has no script of its own for
them ("Kit rules on the drawn core").
