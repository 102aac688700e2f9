# POPRA: 880 MHz RF energy harvester in IHP SG13G2

POPRA is the front end of a battery-free sensor radio: it turns a differential 880 MHz tone of
-10 dBm (100 uW available from 50 ohm, through an off-chip L-match) into charge on a storage node
VSTOR, and hands that charge to the radio through a load switch once VSTOR has risen past 1.15 V,
with a power-good flag. It has no battery and no supply: every block runs from VSTOR. It is a
three-stage fully gate cross-coupled (FGCC) CMOS rectifier whose per-stage channel length replaces
the published design's low-threshold devices, a reverse blocker that stops the stack from pumping
charge back out of the storage node when the RF fades, a nanoamp beta-multiplier reference with a
threshold-difference VREF, a hysteretic continuous-time storage monitor on a compensated rhigh
divider, a thick-oxide pMOS load switch that blocks current both ways, and a storage limiter that
shunts the rectifier's surplus so that VSTOR stays under 1.32 V whatever the radio draws. Kit: IHP SG13G2 (open
PDK, under `$PDK_ROOT`), simulator ngspice 45. All circuits are hand-written SPICE in `design/`.

```
      bench / application                       popra_top (one SPICE file each block)
 50 ohm diff. source -10 dBm       +-------------------------------------------------------------+
 ( ~ )--[ L-match, Q_L = 40 ]------|-RFP  popra_rect  VRECT---popra_rb---------------------------|-- VCHG
                                   |-RFN  3-stage FGCC        replica stack on RFP/RFN,           |    | (joined outside:
                                   |      cmim coupling,      comparator VREP vs VSTOR,           |    |  bench ammeter)
                                   |      drawn core          anti-series hv pass pair            |    |
                                   |                                                      VSTOR --|----+-- VSTOR (100 pF
                                   |   popra_bias              popra_mon           popra_sw       |         in the chain)
                                   |   beta mult. + start-up   divider +           hv pMOS pair --|-- VLOAD -> radio
                                   |   VREF, IBP, RDY -------> comparator -> SWON                 |
                                   |                           third tap -> popra_lim: shunt on VSTOR
                                   |                           -----------------------------------|-- PGOOD
                                   +-------------------------------------------------------------+
```

## Pins (popra_top)

| pin | direction | domain | meaning |
|---|---|---|---|
| RFP, RFN | in | RF, 880 MHz differential | rectifier input, behind the off-chip L-match (benches/lmatch.sp) |
| VCHG | out | 0 .. 1.32 V (joined to VSTOR) | charge output, the reverse blocker's storage side; the application joins it to VSTOR (benches do so through a 0 V ammeter, which reads the charge in and any backflow) |
| VSTOR | supply | 0 .. 1.32 V | storage node (100 pF in the chain bench) and the supply of every block |
| VLOAD | out | 0 .. VSTOR | switched radio rail: joined to VSTOR once VSTOR passes the rising threshold, opened below the falling one |
| PGOOD | out | VSTOR logic | high: storage good (gated by the reference's RDY) |
| VSS | ground | 0 V | ground and p-substrate |

Inner signals: VRECT (rectifier output, the blocker's input), VREP (the blocker's replica output),
VREF (threshold-difference reference), IBP (pMOS bias gate), RDY (reference ready, high only once
VREF has settled; while it is low the blocker's storage-side device is a diode), SWON (monitor to
switch: high closes it).

## Results

Only `SIGNOFF PASS`, the last line of `signoff run signoff/popra.toml` and of each drawn block's
`signoff run signoff/NAME.toml` (popra_rect, popra_sw, popra_rb), is signed off; this table shows
where the design stands. The rectifier's rows (PCE, output, S11, drift) simulate the drawn core's
extracted netlist, and so does the rectifier inside every other bench, as does the switch; "met on
the schematic" marks a row whose bench also holds blocks simulated from their schematics (the
reference, monitor and limiter, not drawn, and the blocker, drawn but not yet simulated
extracted: `signoff/pending`, popra_rb_extracted). The last whole run (`.ci/run` in a fresh clone of commit 3fcecb9 with an empty HOME, exit 0 after 1524 s on 8 cores, 185 CPU-minutes of user time, inside the 200 budgeted; make test 1523 s: `spec` 1396 s, `faults` 48 s) ended `SIGNOFF PASS popra` (55 of 55 items met; both planted circuit faults caught), `SIGNOFF PASS popra_rect` and `SIGNOFF PASS popra_sw` (DRC, LVS, extraction, each its own row and planted layout fault) and `SIGNOFF PASS popra_rb` (DRC, LVS, extraction, its own row; its extracted netlist is not yet the whole IP's: `signoff/pending`); the table below is from that run. Only SIGNOFF PASS is signed off. The open rows and parts are in `signoff/pending`, which CI prints.

<!-- results:begin -->
Made by `signoff run signoff/popra.toml` on the tree of commit 3fcecb9, 2026-12-25 18:47 UTC; written into this file by scripts/results_table.py.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE from available source power to DC, 880 MHz, -10 dBm, 50 kohm (extracted once drawn) | at least 18 | 52.753 | % | ff_hot pin_dbm=-10 rload=50000.0 | 52.753 | 60.24 | met |
| DC output into 100 kohm at -10 dBm (extracted once drawn) | at least 1 | 1.8615 | V | ff_hot pin_dbm=-10 rload=100000.0 | 1.8615 | 2.1559 | met |
| large-signal S11 at 880 MHz, -10 dBm, into 50 kohm, through the stated L-match (extracted once drawn) | at most -10 | -37.658 | dB | tt pin_dbm=-10 rload=50000.0 | -37.658 | -37.658 | met |
| stretch: PCE at -10 dBm into 10 kohm | at least 35 | 25.12 | % | tt pin_dbm=-10 rload=10000.0 | 25.12 | 25.12 | missed (stretch) |
| stretch: DC output into 1 Mohm at -20 dBm | at least 0.5 | 0.73372 | V | tt pin_dbm=-20 rload=1000000.0 | 0.73372 | 0.73372 | met (stretch) |
| reverse current into the rectifier and the open switch, storage at 1.32 V, RF port terminated, bias excluded (extracted once drawn) | at most 100 | 2.7837 | nA | ff_hot | 2.7837 | 2.7837 | met on the schematic |
| rising threshold 1.15 V within 12%, untrimmed (schematic) | at least 1.012, at most 1.288 | 1.1156 | V | ff_hot temp=70 | 1.1156 | 1.1539 | met on the schematic |
| rising threshold over fixed-seed mismatch, mean and 3 sigma (schematic) | at least 1.012, at most 1.288 | 1.1087 | V | tt temp=70, 3sigma of 30 samples | 1.1087 | 1.1814 | met on the schematic |
| hysteresis, rising less falling threshold (schematic) | at least 40, at most 100 | 72.37 | mV | ss_cold temp=0 | 70.605 | 72.37 | met on the schematic |
| hysteresis over fixed-seed mismatch, mean and 3 sigma (schematic) | at least 40, at most 100 | 74.516 | mV | tt temp=0, 3sigma of 30 samples | 68.8 | 74.516 | met on the schematic |
| invariant: lowest storage voltage at which the load switch closes, less the falling threshold, over a ramp from 0 V to 1.32 V and back to 0 V | at least 0 | 70.406 | mV | ff_hot temp=70 | 70.406 | 72.212 | met on the schematic |
| reference plus monitor current at 1.2 V, 27 C, from a transient (schematic) | at most 150 | 123.94 | nA | tt | 123.94 | 123.94 | met on the schematic |
| invariant: bias current after a slow ramp of the storage node from 0 V to vdd, over that of its operating point | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| main function at typical: complete open-closed-open cycles after release, closing with the storage at or under 1.32 V and reopening at or above 0.9 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| main function at every corner: complete open-closed-open cycles after release, closing at or under 1.32 V and reopening at or above 0.9 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| invariant: charge that flows from the storage node back into the rectifier output while the switch is open, after release: the sum over RF cycles of the negative part of each cycle's mean current | at most 0 | 0 | pC | tt | 0 | 0 | met on the schematic |
| \|model PCE - transistor PCE\| at -10 dBm into 50 kohm, typical (extracted rectifier once drawn) | at most 3 | 1.0908 | pp | tt pin_dbm=-10 rload=50000.0 | 1.0908 | 1.0908 | met |
| as coldstart_vmax at -10 dBm over the first 6 us: the slow edge, which a clamp triggered by the storage node's slope would miss | at most 1.65 | 1.2214 | V | ss_cold pin_dbm=-10 run_us=6 | 1.2214 | 1.2214 | met on the schematic |
| highest storage voltage over the first 1.2 us of a cold start from every node at 0 V, 0 dBm through the L-match onto 100 pF, radio load on the open switch: inside the lv gate rating before the bias runs | at most 1.65 | 1.2789 | V | ss_cold pin_dbm=0 run_us=1.2 | 0.94179 | 1.2789 | met on the schematic |
| storage limiter's shunt current at the same run's static rising threshold plus 20 mV, on the monitor bench's slow ramp (knee) | at most 5 | 0.11306 | nA | ff_hot temp=70 | 0.0015043 | 0.11306 | met on the schematic |
| as lim_knee in every sample of the fixed-seed mismatch set: each sample's shunt current at its own rising threshold plus 20 mV | at most 5 | 0.02572 | nA | tt temp=70 sample 26 | 0.0012483 | 0.02572 | met on the schematic |
| storage limiter's whole supply current at 1.2 V, 27 C, below its knee, from a transient (schematic) | at most 10 | 9.3009 | nA | tt | 9.3009 | 9.3009 | met on the schematic |
| highest storage voltage (100 pF) after the radio's draw steps to zero, the limiter conducting before the step, -10 and 0 dBm through the L-match | at most 1.32 | 1.2937 | V | ss_cold asleep=0 pin_dbm=0 | 1.2617 | 1.2937 | met on the schematic |
| the reverse blocker closed from the radio's step to the end of each limit run, while the storage node rises to where the limiter holds it: closed at -10 dBm (and 0 dBm) up to the limiter's knee (architecture, popra_rb) | at least 1 | 1 |  | tt asleep=0 pin_dbm=-10 | 1 | 1 | met on the schematic |
| storage voltage settled after the step at 0 dBm, the limiter sinking the rectifier's whole output (no radio draw) | at most 1.31 | 1.2859 | V | ss_cold asleep=0 pin_dbm=0 | 1.2618 | 1.2859 | met on the schematic |
| the limiter's current swinging back below its final value after its first peak, as a share of the step of the surplus current (ringing), 100 pF | at most 10 | 0.68393 | % | ss_cold asleep=0 pin_dbm=0 | 0.025779 | 0.68393 | met on the schematic |
| invariant on fast storage ramps from 0 V (1, 10, 250 V/ms): lowest storage voltage at any closing, less the falling threshold; RDY must not rise before VREF has settled (review case 2) | at least 0 | 74.938 | mV | ff_hot ramp_vpms=1 | 74.938 | 340.46 | met on the schematic |
| the switch stays closed when the storage node turns back to midway between the thresholds within 1 us of closing, at 0.25 V/us (review case 1) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the irev run's own state at its end: RDY high and the blocker open, so that irev is judged with the blocker in the state it claims (review D5) | at least 1 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
| largest current from the radio rail (held at vdd) into the storage node through the open switch while the storage node collapses from vdd to 0 V, bias and monitor running from it (review case 3) | at most 15 | 10.111 | nA | ff_hot | 0.16082 | 10.111 | met on the schematic |
| highest storage voltage at any closing of the switch after the chain's release, overshoot included: inside the 0.9 to 1.32 V span (review case 4) | at most 1.32 | 1.2594 | V | ss_cold | 1.1857 | 1.2594 | met on the schematic |
| lowest storage voltage at any reopening of the switch after the chain's release, undershoot included: inside the 0.9 to 1.32 V span (review case 4) | at least 0.9 | 1.0069 | V | ss_cold | 1.0069 | 1.0324 | met on the schematic |
| charge returned from the storage node (1.15 V) into the rectifier path after the source fades from -10 dBm to -20 and -25 dBm, blocker closed at the step (review D1, B1, B2) | at most 1 | 0.41985 | pC | ff_hot after_ns=1700 pin_to_dbm=-20 rdy_low=0 | 0.0099769 | 0.41985 | met on the schematic |
| as fade_backflow with the blocker's RDY held low: the storage-side device is a diode and must block the return (review B5) | at most 1 | 0.015887 | pC | ff_hot after_ns=2000 pin_to_dbm=-20 rdy_low=1 | 0 | 0.015887 | met on the schematic |
| the blocker is closed (MB's gate under half the storage voltage) at the step of each fade_backflow run (review D5) | at least 1 | 1 |  | tt after_ns=1700 pin_to_dbm=-20 rdy_low=0 | 1 | 1 | met on the schematic |
| the blocker is open (MB's gate over half the storage voltage) at the end of each fade_backflow run (review D5) | at least 1 | 1 |  | tt after_ns=1700 pin_to_dbm=-20 rdy_low=0 | 1 | 1 | met on the schematic |
| the replica settled at the step of each fade_backflow run: VREP's mean over the last 20 RF cycles before the step within 5 mV of its mean 100 ns earlier: the replica no longer charging at the step (review D5; the 300 ns start) | at most 5 | 1.584 | mV | tt after_ns=1700 pin_to_dbm=-20 rdy_low=0 | 0.511 | 1.584 | met on the schematic |
| with RDY held low, MB's gate stays over half the storage voltage through each fade_backflow_rdy_low run: the storage-side device a diode from the start to the end (review B5, D5) | at least 1 | 1 |  | tt after_ns=2000 pin_to_dbm=-20 rdy_low=1 | 1 | 1 | met on the schematic |
| net current that a steady input brings to the storage node at 1.15 V over 1 us after 1 us of settling, the blocker's gate charge counted: the RF never costs the node charge (review D4) | at least 0 | 11.296 | nA | tt pin_dbm=-18.5 | 11.296 | 3174.7 | met on the schematic |
| the blocker's state changes (MB's gate through half the storage voltage) in the same window: at most one at a steady input, no relaxation (review D4) | at most 1 | 0 |  | tt pin_dbm=-18.5 | 0 | 0 | met on the schematic |
| closed at the end of the window where the bare core gives 3 uA into 1.15 V (architecture, popra_rb; review L2) | at least 1 | 1 |  | tt pin_dbm=-17.3 | 1 | 1 | met on the schematic |
| as weak_net_tt at ss_cold | at least 0 | 19.039 | nA | ss_cold pin_dbm=-18 | 19.039 | 3003.2 | met on the schematic |
| as weak_changes_tt at ss_cold | at most 1 | 1 |  | ss_cold pin_dbm=-16.6 | 0 | 1 | met on the schematic |
| as weak_closed_tt at ss_cold | at least 1 | 1 |  | ss_cold pin_dbm=-16.6 | 1 | 1 | met on the schematic |
| as weak_net_tt at ff_hot | at least 0 | 16.703 | nA | ff_hot pin_dbm=-18.3 | 16.703 | 3445.5 | met on the schematic |
| as weak_changes_tt at ff_hot | at most 1 | 1 |  | ff_hot pin_dbm=-17.8 | 0 | 1 | met on the schematic |
| as weak_closed_tt at ff_hot | at least 1 | 1 |  | ff_hot pin_dbm=-17.4 | 1 | 1 | met on the schematic |
| closed by the core's 3 uA in every mismatch sample, from an open start (architecture, popra_rb; review L2) | at least 1 | 1 |  | tt pin_hi_dbm=-17.3 pin_lo_dbm=-19.7 sample 1 | 1 | 1 | met on the schematic |
| open before the core's current falls to zero in every mismatch sample: open within 1 us at -19.7 dBm, where tt's bare core gives none into 1.15 V (architecture, popra_rb; review L2) | at least 1 | 1 |  | tt pin_hi_dbm=-17.3 pin_lo_dbm=-19.7 sample 1 | 1 | 1 | met on the schematic |
| output drift across the measured 200 RF cycles, -10 dBm into 50 kohm: the run starts near its settled output (conditions of pce_50k and s11) | at most 0.5 | 0.051102 | % | ss_cold pin_dbm=-10 rload=50000.0 | 0.0051855 | 0.051102 | met |
| output drift across the measured 200 RF cycles, -10 dBm into 100 kohm (conditions of vout_100k) | at most 0.5 | 0.02223 | % | ss_cold pin_dbm=-10 rload=100000.0 | 0.0078593 | 0.02223 | met |
| output drift across the measured 200 RF cycles, -10 dBm into 10 kohm (conditions of pce_10k) | at most 0.5 | 0.074955 | % | tt pin_dbm=-10 rload=10000.0 | 0.074955 | 0.074955 | met |
| output drift across the measured 200 RF cycles, -20 dBm into 1 Mohm (conditions of vout_1meg_m20) | at most 0.5 | 0.13727 | % | tt pin_dbm=-20 rload=1000000.0 | 0.13727 | 0.13727 | met |
| largest \|Vgs\| of the rectifier core's 12 lv MOS over the measured 200 RF cycles, -10 dBm into 50 kohm: the lv gate rating | at most 1.65 | 0.68688 | V | ss_cold pin_dbm=-10 rload=50000.0 | 0.62227 | 0.68688 | met |
| largest \|Vgd\| of the rectifier core's 12 lv MOS over the measured 200 RF cycles, -10 dBm into 50 kohm: the lv gate rating across the drain end of the oxide | at most 1.65 | 0.74703 | V | ss_cold pin_dbm=-10 rload=50000.0 | 0.6857 | 0.74703 | met |
| largest \|Vds\| of the rectifier core's 12 lv MOS over the measured 200 RF cycles, -10 dBm into 50 kohm: the lv drain limit the architecture sets at the gate rating | at most 1.65 | 0.68688 | V | ss_cold pin_dbm=-10 rload=50000.0 | 0.62227 | 0.68688 | met |
| bias current of the unit pMOS after the slow ramp of the storage node from 0 V: half the 10 nA design current at least (bias_start, a ratio of two instances, also holds when both are dead) | at least 5 | 6.96 | nA | ss_cold | 6.96 | 16.352 | met on the schematic |
<!-- results:end -->

## Quick start

Needs, on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages
in requirements.txt, magic, netgen and klayout, and **`signoff`**, the project's sign-off command
(`signoff help`), which supplies the models, corners, temperatures and mismatch seeds to every
bench. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is on
the pending list.

    make chain      # the main job: the whole chain at typical; prints its figures and writes doc/chain_tt.png
    make test       # the test command: the drawn blocks' GDS, pytest (measurement code), then every sign-off configuration
    make bench B=rect CORNER=ss_cold   # one bench at one corner
    make layout     # build/gds/NAME.gds of each drawn block from layout/NAME.py (make drc-magic: Magic's DRC of each)
    make crossings  # each block's shortest bench at the four crossing corners (not in CI)
    make absmax     # the limit bench from -10 to +6 dBm: the absolute maximum input power (not in CI)
    make coldstart  # the cold start through RDY and the first closing, hours a run (not in CI)
    make table      # this README's results table from the last whole run
    make datasheet  # the model bench at three corners, then doc/datasheet.md's tables and curves

`.ci/run` installs the Python packages, checks the tools, prints `signoff/pending` and runs
`make test`.

## Layout of the repository

| path | what |
|---|---|
| layout/ | popra_rect.py, popra_sw.py, popra_rb.py (klayout.db scripts with the kit's PCells: the drawn rectifier core, switch and blocker, `make layout`), drc_magic.tcl (`make drc-magic`), plot_layout.py (doc/NAME_layout.png, `make layout-png`) |
| design/ | one hand-written subcircuit a block: popra_rect, popra_rb, popra_bias, popra_mon, popra_lim, popra_sw; popra_top joins them |
| benches/ | plain ngspice decks, one a bench (rect, fade, weak, trip, irev, monitor, iq, startup, chain, hold, swrev, limit, coldstart; swoff and rbron, the drawn switch's and blocker's own rows); lmatch.sp holds the 50 ohm source and L-match |
| crossings/ | popra.crossings.toml: each block's shortest bench at the crossings of process, passives, supply and temperature (`make crossings`; outside CI) |
| long/ | popra.long.toml: the benches of signoff/popra.toml with a long time-out, for `make coldstart` (outside CI) |
| popra/measure.py | waveform measurements (PCE, Zin, S11, device peaks, thresholds, cycles, backflow), run by benches as `post` |
| popra/model.py | the model: source and L-match, the rectifier core's characteristic at each port amplitude, the operating point, the storage node's cold start, the monitor's thresholds |
| popra/model_bench.py | the `model` command bench: block runs of the extracted core at the row's corner, the fit, and the model's PCE against the transistors' (row model_pce) |
| popra/datasheet.py | doc/datasheet.md's generated tables and PNG curves (`make datasheet`) |
| popra/plots.py | datasheet plots; doc/chain_tt.png (VSTOR, VLOAD, SWON, PGOOD after the release) is generated by it from the chain bench's waveform (`make chain`) |
| signoff/ | popra.limits.toml (locked copy), popra.toml (cells and benches), popra_rect.toml, popra_sw.toml, popra_rb.toml (the drawn blocks: DRC, LVS, extraction, each its own row; the core's and the switch's planted layout faults), pending (open items) |
| tests/faults/ | planted faults, each a patch whose first lines say it is a deliberate test bug |
| tests/ | pytest known-answer tests of the measurement code (test_measure.py) and of the model and its fits (test_model.py) |
| doc/ | [datasheet.md](doc/datasheet.md) (the datasheet), [design_review.rst](doc/design_review.rst) (the review table: each case, its fix and the run or test that covers it), design-notes.md (each failure and choice, with its run), the PNG plots |
| scripts/results_table.py | writes the results table above from signoff's spec/table.md |

## Documents

The datasheet is [doc/datasheet.md](doc/datasheet.md); the review table, one row for each case of
the reviews with its fix and the run or test that covers it, is
[doc/design_review.rst](doc/design_review.rst); each failure and choice, with the run that showed
it, is in [doc/design-notes.md](doc/design-notes.md).

## What is open

See `signoff/pending`, which CI prints: the drawn blocker's extracted netlist, whose replica trips about 2 dB late (`popra_rb_extracted`: the whole IP still simulates popra_rb's schematic), the blocker's comparator sigma (13 mV against about 3 mV) and its slow closing at ss_cold (`blocker_decision`; its rows, the trip under mismatch included, are met), and the limiter's wake from rest when a radio that held VSTOR below the knee sleeps (`limiter_wake`, 1.388 V at tt against 1.32 V, `make limit-asleep`).
