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
(no whole run recorded yet)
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
| popra/plots.py | datasheet plots |
| signoff/ | popra.limits.toml (locked copy), popra.toml (cells and benches), pending (open items) |
| tests/ | pytest known-answer tests of the measurement code |
| docs/ | design-notes.md (each failure and choice, with its run), review.md (plan review findings) |
| doc/design_review.rst | cases from the second review of the plan, each with its status |
| scripts/results_table.py | writes the results table above from signoff's spec/table.md |

## What is open

See `signoff/pending`: every unmet row with its figure and reason, and every part not built yet
(the Python model and its bench, the drawn rectifier core, the planted faults, the datasheet).
