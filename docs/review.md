# Plan review findings and where each is handled

The plan review (R1 to R9) was held on the first plan by reading only; its findings are summarised
here in the project's words, each with the bench or test that shows it handled and its status at
the run named in the status column. Runs are `signoff sim signoff/popra.toml BENCH --corner C` or
the whole `signoff run signoff/popra.toml` (CI).

| finding | what it was | handled by | shown by | status |
|---|---|---|---|---|
| R1 | monitor too slow for the chain: the switch would close far above 1.32 V and reopen below 0.9 V, and `cycles >= 1` would still pass | cmim-compensated divider in popra_mon; delay budget 0.25 us at 0.25 V/us; a cycle counts only if it closes at <= 1.32 V and reopens at >= 0.9 V (popra/measure.py `chain_figures`); radio load 33 kohm, net discharge < 0.25 V/us | chain at every corner (vclose_v, vopen_v, cycles); tests/test_measure.py overshoot and undershoot cases | see STATUS-R1 |
| R2 | qback counted the start-up transient | chain deck holds VSTOR at vrise - 30 mV with RF on for over 350 RF cycles, then releases; qback and cycles count from the release (the file starts there); qback = sum of max(0, -cycle mean) | chain (qback_pc); tests `test_chain_backflow_charge`, `test_chain_backflow_while_closed_not_counted` | see STATUS-R2 |
| R3 | the chain could start inside the hysteresis window in either state | the chain deck approaches vrise - 30 mV from vrise - 150 mV (below vfall, where only the open state exists); cycles = 0 if closed at release | chain (closed_at_release); test `test_chain_closed_at_release_counts_zero` | see STATUS-R3 |
| R4 | the switch could close at low VSTOR with a running comparator and a clipped VREF | RDY from popra_bias gates SWON and PGOOD; the monitor bench ramps 0 -> 1.32 -> 0 V and close_margin_mv takes the lowest closing over the whole ramp | monitor at every corner and temperature (close_margin_mv); tests `test_monitor_early_closing_is_the_worst_in_either_order` | see STATUS-R4 |
| R5 | the monitor bench's source resistance made the switch chatter | monitor bench: 100 pF on VSTOR through 100 ohm, VLOAD 1 Mohm and 2 pF, thresholds read at the VSTOR pin; the measure fails unless PGOOD rises once and falls once | monitor; test `test_monitor_two_rises_fail` | see STATUS-R5 |
| R6 | a match tuned once on the schematic detunes on the extracted core | the schematic carries MIM bottom-plate and feed parasitics as cparasitic; one set of match values tuned on it at tt, -10 dBm, 50 kohm | rect at tt (s11_db) | see STATUS-R6 |
| R7 | no port-capacitance budget; the length knob could blow the match loss | differential port capacitance <= 0.5 pF including plates and feeds; L chosen in the sweep recorded in docs/design-notes.md | rect (zin, pce) and the device table in docs/design-notes.md | see STATUS-R7 |
| R8 | the default MOS card flatters long channels at 880 MHz | rfmode=1 on every rectifier MOS; rfmode 0 against 1 recorded at the chosen lengths | the rfmode comparison in docs/design-notes.md | see STATUS-R8 |
| R9 | qback needed a current the chain could not read | popra_top brings out VRECT; the chain bench joins it to VSTOR through a 0 V ammeter (VAM) and reads the open interval from SWON and VLOAD | chain (irect column of chain.txt) | see STATUS-R9 |
