# POPRA: 880 MHz RF energy harvester in IHP SG13G2

POPRA is the front end of a battery-free sensor radio: it turns a differential 880 MHz tone of
-10 dBm (100 uW available from 50 ohm, through an off-chip L-match) into charge on a storage node
VSTOR, and hands that charge to the radio through a load switch once VSTOR has risen past 1.15 V,
with a power-good flag. It has no battery and no supply: every block runs from VSTOR. It is a
three-stage fully gate cross-coupled (FGCC) CMOS rectifier whose per-stage channel length replaces
the published design's low-threshold devices, a nanoamp beta-multiplier reference with a
threshold-difference VREF, a hysteretic continuous-time storage monitor on a compensated rhigh
divider, and a thick-oxide pMOS load switch that blocks current both ways. Kit: IHP SG13G2 (open
PDK, under `$PDK_ROOT`), simulator ngspice 45. All circuits are hand-written SPICE in `design/`.

```
      bench / application                       popra_top (one SPICE file each block)
 50 ohm diff. source -10 dBm       +------------------------------------------------------------+
 ( ~ )--[ L-match, Q_L = 40 ]------|-RFP  popra_rect   VRECT-|------+                          |
                                   |-RFN  3-stage FGCC       |      | (joined outside:         |
                                   |      cmim coupling      |      |  bench ammeter, a wire)  |
                                   |                  VSTOR -|------+--+-----------------------|-- VSTOR (100 pF
                                   |   popra_bias             |         |  popra_sw             |    in the chain)
                                   |   beta mult. + start-up  |         +- hv pMOS switch ------|-- VLOAD -> radio
                                   |   VREF, IBP, RDY ------> popra_mon |  well, off-gate =     |
                                   |                          divider + comparator -> SWON      |   max(VSTOR,VLOAD)
                                   |                          ----------------------------------|-- PGOOD
                                   +------------------------------------------------------------+
```

## Pins (popra_top)

| pin | direction | domain | meaning |
|---|---|---|---|
| RFP, RFN | in | RF, 880 MHz differential | rectifier input, behind the off-chip L-match (benches/lmatch.sp) |
| VRECT | out | 0 .. 1.6 V | rectifier output; the application joins it to VSTOR (benches do so through a 0 V ammeter) |
| VSTOR | supply | 0 .. 1.32 V | storage node (100 pF in the chain bench) and the supply of every block |
| VLOAD | out | 0 .. VSTOR | switched radio rail: joined to VSTOR once VSTOR passes the rising threshold, opened below the falling one |
| PGOOD | out | VSTOR logic | high: storage good (gated by the reference's RDY) |
| VSS | ground | 0 V | ground and p-substrate |

Inner signals: VREF (threshold-difference reference), IBP (pMOS bias gate), RDY (reference ready,
high only once VREF has settled), SWON (monitor to switch: high closes it).

## Results

Only `SIGNOFF PASS`, the last line of `signoff run signoff/popra.toml`, is signed off; this table
shows where the design stands. Figures are from the schematic (with estimated wire loads) until
the rectifier core is drawn. The open rows and parts are in `signoff/pending`, which CI prints.

<!-- results:begin -->
Made by `signoff run signoff/popra.toml` on the tree of commit 8c290ea, 2026-12-24 07:07 UTC; written into this file by scripts/results_table.py.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE from available source power to DC, 880 MHz, -10 dBm, 50 kohm (extracted once drawn) | at least 18 | 52.734 | % | ff_hot pin_dbm=-10 rload=50000.0 | 52.734 | 59.565 | met on the schematic |
| DC output into 100 kohm at -10 dBm (extracted once drawn) | at least 1 | 1.8571 | V | ff_hot pin_dbm=-10 rload=100000.0 | 1.8571 | 2.1308 | met on the schematic |
| large-signal S11 at 880 MHz, -10 dBm, into 50 kohm, through the stated L-match (extracted once drawn) | at most -10 | -42.088 | dB | tt pin_dbm=-10 rload=50000.0 | -42.088 | -42.088 | met on the schematic |
| stretch: PCE at -10 dBm into 10 kohm | at least 35 | 25.119 | % | tt pin_dbm=-10 rload=10000.0 | 25.119 | 25.119 | missed on the schematic (stretch) |
| stretch: DC output into 1 Mohm at -20 dBm | at least 0.5 | 0.68089 | V | tt pin_dbm=-20 rload=1000000.0 | 0.68089 | 0.68089 | met on the schematic (stretch) |
| reverse current into the rectifier and the open switch, storage at 1.32 V, RF port terminated, bias excluded (extracted once drawn) | at most 100 | 15.079 | nA | ff_hot | 15.079 | 15.079 | met on the schematic |
| rising threshold 1.15 V within 12%, untrimmed (schematic) | at least 1.012, at most 1.288 | 1.1159 | V | ff_hot temp=70 | 1.1159 | 1.1544 | met on the schematic |
| rising threshold over fixed-seed mismatch, mean and 3 sigma (schematic) | at least 1.012, at most 1.288 | 1.1014 | V | tt temp=70, 3sigma of 30 samples | 1.1014 | 1.1898 | met on the schematic |
| hysteresis, rising less falling threshold (schematic) | at least 40, at most 100 | 72.759 | mV | ss_cold temp=0 | 70.791 | 72.759 | met on the schematic |
| hysteresis over fixed-seed mismatch, mean and 3 sigma (schematic) | at least 40, at most 100 | 75.104 | mV | tt temp=0, 3sigma of 30 samples | 69.011 | 75.104 | met on the schematic |
| invariant: lowest storage voltage at which the load switch closes, less the falling threshold, over a ramp from 0 V to 1.32 V and back to 0 V | at least 0 | 70.649 | mV | ff_hot temp=70 | 70.649 | 72.655 | met on the schematic |
| reference plus monitor current at 1.2 V, 27 C, from a transient (schematic) | at most 150 | 123.84 | nA | tt | 123.84 | 123.84 | met on the schematic |
| invariant: bias current after a slow ramp of the storage node from 0 V to vdd, over that of its operating point | at least 0.95, at most 1.05 | 1 |  | ff_hot | 1 | 1 | met on the schematic |
| main function at typical: complete open-closed-open cycles after release, closing with the storage at or under 1.32 V and reopening at or above 0.9 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| main function at every corner: complete open-closed-open cycles after release, closing at or under 1.32 V and reopening at or above 0.9 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| invariant: charge that flows from the storage node back into the rectifier output while the switch is open, after release: the sum over RF cycles of the negative part of each cycle's mean current | at most 0 | 0 | pC | tt | 0 | 0 | met on the schematic |
| \|model PCE - transistor PCE\| at -10 dBm into 50 kohm, typical (extracted rectifier once drawn) | at most 3 |  | pp |  |  |  | not measured |
| invariant on fast storage ramps from 0 V (1, 10, 250 V/ms): lowest storage voltage at any closing, less the falling threshold; RDY must not rise before VREF has settled (review case 2) | at least 0 | 76.492 | mV | ff_hot ramp_vpms=1 | 76.492 | 398.5 | met on the schematic |
| the switch stays closed when the storage node turns back to midway between the thresholds within 1 us of closing, at 0.25 V/us (review case 1) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| largest current from the radio rail (held at vdd) into the storage node through the open switch while the storage node collapses from vdd to 0 V, bias and monitor running from it (review case 3) | at most 15 | 8.4175 | nA | ff_hot | 0.13527 | 8.4175 | met on the schematic |
| highest storage voltage at any closing of the switch after the chain's release, overshoot included: inside the 0.9 to 1.32 V span (review case 4) | at most 1.32 | 1.2655 | V | ss_cold | 1.1926 | 1.2655 | met on the schematic |
| lowest storage voltage at any reopening of the switch after the chain's release, undershoot included: inside the 0.9 to 1.32 V span (review case 4) | at least 0.9 | 1.008 | V | ss_cold | 1.008 | 1.0359 | met on the schematic |
<!-- results:end -->

## Quick start

Needs, on the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages
in requirements.txt, magic, netgen and klayout, and **`signoff`**, the project's sign-off command
(`signoff help`), which supplies the models, corners, temperatures and mismatch seeds to every
bench. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is on
the pending list.

    make chain      # the main job: the whole chain at typical; prints its figures and writes docs/chain_tt.png
    make test       # the test command: pytest (measurement code), then signoff run signoff/popra.toml
    make bench B=rect CORNER=ss_cold   # one bench at one corner
    make table      # this README's results table from the last whole run

`.ci/run` installs the Python packages, checks the tools, prints `signoff/pending` and runs
`make test`.

## Layout of the repository

| path | what |
|---|---|
| design/ | one hand-written subcircuit a block: popra_rect, popra_bias, popra_mon, popra_sw; popra_top joins them |
| benches/ | plain ngspice decks, one a bench; lmatch.sp holds the 50 ohm source and L-match |
| popra/measure.py | waveform measurements (PCE, Zin, S11, thresholds, cycles, backflow), run by benches as `post` |
| popra/plots.py | datasheet plots; docs/chain_tt.png (VSTOR, VLOAD, SWON, PGOOD after the release) is generated by it from the chain bench's waveform (`make chain`) |
| signoff/ | popra.limits.toml (locked copy), popra.toml (cells and benches), pending (open items) |
| tests/ | pytest known-answer tests of the measurement code |
| docs/ | design-notes.md (each failure and choice, with its run), review.md (plan review findings) |
| doc/design_review.rst | cases from the second review of the plan, each with its status |
| scripts/results_table.py | writes the results table above from signoff's spec/table.md |

## What is open

See `signoff/pending`: every unmet row with its figure and reason, and every part not built yet
(the Python model and its bench, the drawn rectifier core, the planted faults, the datasheet).
