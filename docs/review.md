# Plan review findings and where each is handled

The plan review (R1 to R9) was held on the first plan by reading only; its findings are summarised
here in the project's words, each with the bench or test that shows it handled and its status at
the run named in the status column. Runs are `signoff sim signoff/popra.toml BENCH --corner C` or
the whole `signoff run signoff/popra.toml` (CI).

| finding | what it was | handled by | shown by | status |
|---|---|---|---|---|
| R1 | monitor too slow for the chain: the switch would close far above 1.32 V and reopen below 0.9 V, and `cycles >= 1` would still pass | cmim-compensated divider in popra_mon; delay budget 0.25 us at 0.25 V/us; a cycle counts only if it closes at <= 1.32 V and reopens at >= 0.9 V (popra/measure.py `chain_figures`); radio load 33 kohm, net discharge < 0.25 V/us | chain at every corner (vclose_v, vopen_v, cycles); tests/test_measure.py overshoot and undershoot cases | met on the schematic at tt, ss_cold, ff_hot: 1 cycle each, closing at 1.237 / 1.245 / 1.184 V and reopening at 1.036 / 1.008 / 1.024 V (chain runs of 2026-12-24, design-notes); the delay budget itself is not met (falling delay, popra_mon notes) |
| R2 | qback counted the start-up transient | chain deck holds VSTOR at vrise - 30 mV with RF on for over 350 RF cycles, then releases; qback and cycles count from the release (the file starts there); qback = sum of max(0, -cycle mean) | chain (qback_pc); tests `test_chain_backflow_charge`, `test_chain_backflow_while_closed_not_counted` | met on the schematic at all three corners: qback_pc = 0 (same chain runs) |
| R3 | the chain could start inside the hysteresis window in either state | the chain deck approaches vrise - 30 mV from vrise - 150 mV (below vfall, where only the open state exists); cycles = 0 if closed at release | chain (closed_at_release); test `test_chain_closed_at_release_counts_zero` | met: closed_at_release = 0 at all three corners (same chain runs) |
| R4 | the switch could close at low VSTOR with a running comparator and a clipped VREF | RDY from popra_bias gates SWON and PGOOD; the monitor bench ramps 0 -> 1.32 -> 0 V and close_margin_mv takes the lowest closing over the whole ramp | monitor at every corner and temperature (close_margin_mv); tests `test_monitor_early_closing_is_the_worst_in_either_order` | see the monitor rows in the results table (close_margin_mv at every corner and temperature, and no_early_close_fast at 1, 10, 250 V/ms) |
| R5 | the monitor bench's source resistance made the switch chatter | monitor bench: 100 pF on VSTOR through 100 ohm, VLOAD 1 Mohm and 2 pF, thresholds read at the VSTOR pin; the measure fails unless PGOOD rises once and falls once | monitor; test `test_monitor_two_rises_fail` | the measure fails unless PGOOD rises once and falls once (test passes); monitor runs: see the results table |
| R6 | a match tuned once on the schematic detunes on the extracted core | the match is tuned on the extracted core at tt, -10 dBm, 50 kohm (benches/lmatch.sp: 35.93 nH a leg, 0.315 pF); the schematic's values (36.3 nH, 0.305 pF) and S11 kept in docs/design-notes.md | rect at tt (s11_db) on the extracted core | met: S11 -53.2 dB at tt on the extracted core (whole run of commit ecb39c2; -22.0 dB ss_cold, -21.9 dB ff_hot); design notes, "Layout of popra_rect" and "The RF card on the extracted core" |
| R7 | no port-capacitance budget; the length knob could blow the match loss | differential port capacitance <= 0.5 pF including plates and feeds; L chosen in the sweep recorded in docs/design-notes.md | rect (zin, pce) and the device table in docs/design-notes.md | met on the schematic: 141 fF differential port capacitance at L = 0.2 um (popra_rect notes, sweeps 1-6) |
| R8 | the default MOS card flatters long channels at 880 MHz | rfmode=1 at lengths where the cards agree within 1 pp; since the core was drawn the rectifier uses the default card, because signoff's extraction copies rfmode=1 onto each of the 72 fingers (20 times the run time) and at the drawn 0.2 um the cards agree within 0.01 pp on the extracted core | the rfmode comparisons in docs/design-notes.md ("rfmode 0 against 1 on the bench itself", "The RF card on the extracted core") | met at 0.2 um: extracted core PCE 59.10% (RF card) against 59.105% (default card) at tt; the RF card reads S11 -27.4 dB with the match tuned on the default card (-53.7 dB), both under the -10 dB limit |
| R9 | qback needed a current the chain could not read | popra_top brings out VCHG (the reverse blocker's storage side); the chain bench joins it to VSTOR through a 0 V ammeter (VAM) and reads the open interval from SWON and VLOAD | chain (irect column of chain.txt) | met: the chain reads the current out of VCHG through VAM; qback from it (0 pC at every corner, whole run of commit ecb39c2) |
