# POPRA datasheet

POPRA is the power front end of a battery-free sensor radio in IHP SG13G2. It takes a
differential 880 MHz tone from a 50 ohm source through an off-chip L-match, rectifies it in a
three-stage fully gate cross-coupled (FGCC) CMOS rectifier, and charges a storage capacitor on
VSTOR through a reverse blocker. A nanoamp reference and a hysteretic monitor, both supplied from
VSTOR, close a load switch onto the radio's rail VLOAD once VSTOR passes the rising threshold
(1.15 V) and open it below the falling threshold, 71 to 73 mV lower (rows vrise and hyst in the
results below). PGOOD follows the switch. Nothing
in POPRA needs a battery or a supply of its own.

Every figure below names the run that made it and what was simulated: the extracted core (the
drawn rectifier, Magic extraction), the extracted switch (drawn), the schematic (the blocker, whose drawn
block is not yet simulated extracted, and the reference, monitor and limiter), or the model (popra/model.py, fitted to block runs of the extracted core).

## Pins

| pin | direction | domain | meaning |
|---|---|---|---|
| RFP, RFN | in | RF, 880 MHz differential | rectifier input, behind the off-chip L-match |
| VCHG | out | 0 to 1.32 V | charge output, the blocker's storage side; joined to VSTOR in the application |
| VSTOR | supply | 0 to 1.32 V | storage node and the supply of every block |
| VLOAD | out | 0 to VSTOR | switched radio rail |
| PGOOD | out | VSTOR logic | high while the storage is good, gated by the reference's RDY |
| VSS | ground | 0 V | ground and p-substrate |

## Operation

The rectifier's three stages are stacked in DC between VSS and VRECT. Each is a cross-coupled
pair of lv inverters whose gates are driven from RFP and RFN through 0.94 pF MIM capacitors, with
a 3.76 pF MIM hold capacitor on each stage output. The blocker, popra_rb, passes VRECT to VCHG
through two anti-series hv pMOS while a small replica of the rectifier on the same RF feeds,
lightly loaded, holds its output VREP above VSTOR, so that the stack cannot pump the storage back
out when the RF fades. Its decision is set in the core's own current: it opens before the core's
current into the storage node falls to zero (near 0.3 to 1.2 uA over the corners) and closes by
the input at which the bare core gives 3 uA; the replica's load, lighter while the pair is closed,
and a second comparator device switched in while closed give it hysteresis, so that at a steady
input it changes state at most once (rows weak_changes_*, whole run of 7313017; the thresholds in
the core's current from scratch runs, design notes, "figures of the blocker's decision"). Its sinks come from a reference of its own that does not follow the
resistor corner. After a fade to -20 dBm it opens within 0.27 us (ff_hot) to 0.58 us (tt) (fade_backflow's runs,
whole run of 7313017). Until
the reference's RDY rises, the blocker's storage-side device is a diode.
popra_bias is a subthreshold beta multiplier (about 10 nA a branch) with a threshold-difference
VREF of 0.375 V (startup bench, tt) and an RDY that rises about 210 us after a fast storage edge
(130 us at ff_hot, 290 us at ss_cold; the popra_bias runs in the design notes, "RDY: headroom
detector plus settling delay"). popra_mon compares a compensated rhigh divider of VSTOR with VREF, selecting
its divider tap with its own output for the hysteresis, and drives the switch popra_sw (two hv
pMOS in anti-series, each well on its own rail) and PGOOD.

popra_lim holds VSTOR under the 1.32 V span when the radio draws less than the harvest. It
compares a third compensated tap of popra_mon's divider with VREF, so that its knee sits 105 mV
above the rising threshold and moves with it, and drives a 40 um hv nMOS shunt through a 1:20
diode mirror. It draws 9.3 nA at 1.2 V, tt (row lim_idle, whole run of da0ec36), and its bias grows with the
shunt current and with the storage node's slope. Until RDY rises the error stage is off, and a
coarse clamp that needs no bias (0.59 of VSTOR on an hv gate) drives the same shunt: it holds VSTOR
at 1.06 V (tt), 1.22 V (ss_cold) and 0.91 V (ff_hot) from a cold start at 0 dBm on 100 pF, above
RDY's headroom (row coldstart_vmax, whole run of da0ec36; design notes, "popra_lim"). From RDY on, the error stage holds
VSTOR at 1.27 to 1.29 V while it sinks the whole output of the rectifier at 0 dBm (row
lim_top_settled, whole run of da0ec36).

The chain at typical, from the chain bench's tt run in the whole run of commit 8ad6df1 (extracted
core, the other blocks from their schematics; plotted by popra/plots.py, as `make chain` does):
VSTOR charges on 100 pF, the switch closes at the rising threshold (1.244 V with its overshoot),
the radio's draw (18 kohm with 2 pF on VLOAD) pulls VSTOR down to the falling threshold, and the
switch opens again (1.034 V).

![chain at tt](chain_tt.png)

## Results of the whole sign-off run

Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending
list. The table is signoff's own (spec/table.md).

<!-- results:begin -->
Made by `signoff run signoff/popra.toml` on commit 3fcecb9, 2026-12-25 18:47 UTC; written by popra/datasheet.py.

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

## Main curves

PCE against input power for three loads (model, tt, with the extracted transistors' figures at
-10 dBm), and against load at -10 dBm at the three corners:

![PCE against input power](pce_vs_pin.png)

![PCE against load](pce_vs_load.png)

The monitor's thresholds over the corners and temperatures, with the 3 sigma spread of the
rising threshold over 30 fixed mismatch seeds at tt (schematic, from the whole run above):

![thresholds](thresholds.png)

## Drawn blocks

Each drawn block has its own configuration in signoff/ (the kit's KLayout DRC, Magic extraction,
netgen LVS and one row on the block alone) and its PNG from `make layout-png`; Magic's DRC (`make
drc-magic`) finds no error in any of them. Sizes are each GDS's bounding box, as `make layout`
prints it.

| block | pins | size (um) | area (um2) | simulated extracted in the whole IP | own row |
|---|---|---|---|---|---|
| popra_rect | RFP RFN VRECT VSS | 91.00 x 193.60 | 17,618 | yes | pce_50k_core |
| popra_sw | VSTOR VLOAD SWON VSS | 18.44 x 109.80 | 2,025 | yes | sw_ioff |
| popra_rb | RFP RFN VRECT VCHG VSTOR IBP RDY VSS | 93.87 x 190.91 | 17,919 | not yet: its extracted trip is late (signoff/pending, popra_rb_extracted) | rb_ron |

The drawn rectifier core, 91.00 x 193.60 um (17,618 um2; `make layout-png`). Each MIM capacitor is
the kit's cmim with its TopMetal1 plate 0.6 um inside the MIM edge, reached over that edge by a
TopMetal2 bridge; the kit's KLayout deck (signoff's drc) and Magic's DRC (`make drc-magic`) find
no error (design notes, "MIM top plates 0.6 um inside, TopMetal2 bridges"):

![drawn core](popra_rect_layout.png)

The drawn switch: the pass arrays face each other across a short X bar, each well on its own
rail, each driver at the end of the gate bar it drives; 8 fingers of 50 um a device, straps sized
for 5 mA (design notes, "Layout of popra_sw"):

![drawn switch](popra_sw_layout.png)

The drawn blocker: the replica's stages mirrored about one axis as the core's, the comparator's
pair and sinks about common centroids, the pass pair at the bottom (design notes, "Layout of
popra_rb"). Its extracted netlist is not yet the one the whole IP simulates:

![drawn blocker](popra_rb_layout.png)

## The model and its agreement with the transistors

popra/model.py describes the rectifier core at each characterised port amplitude vp by its
output characteristic io = i_sc (1 - (vo / v_oc)^gamma) and its port: the power drawn is
p_0 + v_lift io and the capacitance c_0 + tau io. These are fitted to 32 block runs of the
extracted core (eight amplitudes from 0.3 to 1.5 V, four held output voltages each), made by the
model bench at the row's corner and never at the compared point. The source, the L-match with
Q_L = 40 and the load then fix the operating point. The model bench compares the model's PCE with
the extracted transistors' at -10 dBm into 50 kohm (row model_pce, at most 3 pp at tt).

<!-- agreement:begin -->
Model runs: `signoff sim signoff/popra.toml model --corner tt,ss_cold,ff_hot` on commit 3fcecb9.

| corner | model PCE (%) | transistor PCE (%) | difference (pp) | model Zin (ohm) | transistor Zin (ohm) |
| --- | --- | --- | --- | --- | --- |
| tt | 59.89 | 58.80 | 1.09 | 486 -1295j | 416 -1237j |
| ss_cold | 59.54 | 60.24 | 0.71 | 489 -1338j | 435 -1299j |
| ff_hot | 53.34 | 52.75 | 0.58 | 477 -1226j | 392 -1162j |
<!-- agreement:end -->

PCE against input power and load (model):

<!-- pce:begin -->
Model, from the runs above (* : past the highest characterised port amplitude, 1.5 V, so extrapolated).

| input (dBm) | load (kohm) | PCE tt (%) | PCE ss_cold (%) | PCE ff_hot (%) | VRECT tt (V) |
| --- | --- | --- | --- | --- | --- |
| -20 | 10 | 0.3 | 0.0 | 2.1 | 0.02 |
| -20 | 50 | 1.2 | 0.1 | 8.4 | 0.08 |
| -20 | 100 | 2.1 | 0.2 | 13.0 | 0.14 |
| -20 | 1000 | 5.2 | 1.1 | 8.6 | 0.72 |
| -15 | 10 | 7.4 | 3.7 | 13.8 | 0.15 |
| -15 | 50 | 26.9 | 15.1 | 41.3 | 0.65 |
| -15 | 100 | 36.5 | 22.9 | 42.8 | 1.08 |
| -15 | 1000 | 9.7 | 10.1 | 7.6 | 1.76 |
| -10 | 10 | 24.2 | 19.8 | 30.3 | 0.49 |
| -10 | 50 | 59.9 | 59.5 | 53.3 | 1.73 |
| -10 | 100 | 41.8 | 47.7 | 35.1 | 2.05 |
| -10 | 1000 | 5.5 | 6.7 | 4.3 | 2.34 |
| -5 | 10 | 40.1 | 36.3 | 42.7 | 1.13 |
| -5 | 50 | 40.4 | 46.3 | 34.5 | 2.53 |
| -5 | 100 | 23.7 | 27.0 | 20.2 | 2.74 |
| -5 | 1000 | 2.6 | 3.0 | 2.3 | 2.89 |
| 0 | 10 | 43.5 | 44.8 | 41.1 | 2.09 |
| 0 | 50 | 23.0* | 26.1* | 19.8* | 3.39 |
| 0 | 100 | 13.0* | 14.8* | 11.2* | 3.61 |
| 0 | 1000 | 1.4* | 1.6* | 1.2* | 3.80 |
<!-- pce:end -->

## Storage capacitance and radio draw

A radio that draws less than the harvest, down to nothing, leaves VSTOR under 1.32 V once the
limiter conducts (its wake from rest is a known limit). The switch reopens at or above 0.9 V only
while the radio's net discharge of the storage node stays within 0.25 V/us, as the chain bench's
18 kohm with 2 pF on VLOAD does on 100 pF. A heavier draw takes VSTOR below 0.9 V before the switch
opens, because the monitor's falling decision lags: a 10 kohm radio with 10 pF on VLOAD fails so at
ss_cold on 100 pF (the chain bench with that load, a scratch run whose command and figures are in
the message of commit cee0e72).

popra_lim takes the rectifier's surplus, so the storage capacitor needs no least value at -10 dBm:
before RDY the coarse clamp holds VSTOR under 1.32 V at every corner, and from RDY on the limiter
does. The model tables below treat the coarse clamp as ideal at the levels above; on fast edges the
transistors overshoot it, by up to 0.06 V at 0 dBm on 100 pF (coldstart bench, ss_cold: 1.280 V at
its highest). The columns without the limiter show what the limiter removes.

The cold start on 100 pF, transistors (coldstart bench, every node from 0 V; design notes, "the
cold start with the coarse clamp"): the coarse clamp catches the fastest edge (2.1 V/us at 0 dBm)
at 1.129 V (tt), 1.280 V (ss_cold) and 0.943 V (ff_hot) and holds VSTOR at 1.056, 1.217 and
0.908 V; at -10 dBm VSTOR stays at or under 1.062, 1.221 and 0.859 V over the first 6 us. The run
through RDY and the first closing (`make coldstart`, 9 to 12 CPU-hours a run) was not run with the
limiter in place; before the limiter, a 20 us run at tt reached 1.982 V (-10 dBm) and 3.007 V
(0 dBm) with RDY still low.

Time from a cold start (0 V) to the first closing of the switch:

<!-- coldstart:begin -->
Model, tt, closing threshold 1.183 V (highest rising threshold over corners and temperature plus 3 sigma of mismatch, from the whole run of commit 3fcecb9, 2026-12-25 18:47 UTC), RDY after 213 us, 151 nA idle draw.

| C storage | -20 dBm | -15 dBm | -10 dBm | -5 dBm | 0 dBm |
| --- | --- | --- | --- | --- | --- |
| 0.1 nF | never | 0.214 ms at 1.18 V | 0.213 ms at 1.18 V | 0.213 ms at 1.18 V | 0.213 ms at 1.18 V |
| 1 nF | never | 0.225 ms at 1.18 V | 0.216 ms at 1.18 V | 0.214 ms at 1.18 V | 0.214 ms at 1.18 V |
| 10 nF | never | 0.92 ms at 1.18 V | 0.245 ms at 1.18 V | 0.224 ms at 1.18 V | 0.218 ms at 1.18 V |
| 100 nF | never | 9.2 ms at 1.18 V | 2.45 ms at 1.18 V | 1.01 ms at 1.18 V | 0.483 ms at 1.18 V |
| 1000 nF | never | 92 ms at 1.18 V | 24.5 ms at 1.18 V | 10.1 ms at 1.18 V | 4.83 ms at 1.18 V |
<!-- coldstart:end -->

Least storage capacitance for VSTOR at or under 1.32 V at the first closing, without and with the
limiter:

<!-- least:begin -->
Model, every corner with its own RDY delay and blocker resistance, without the limiter and with its coarse clamp at 1.06 V (tt), 1.22 V (ss_cold), 0.91 V (ff_hot) until RDY; worst over the corners.

| input (dBm) | without limiter tt | without limiter ss_cold | without limiter ff_hot | worst | with limiter tt | with limiter ss_cold | with limiter ff_hot | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| -20 | any | any | any | any (tt) | any | any | any | any (tt) |
| -15 | 1.99 nF | 1.97 nF | 1.54 nF | 1.99 nF (tt) | any | any | any | any (tt) |
| -10 | 7.69 nF | 9.88 nF | 5.12 nF | 9.88 nF (ss_cold) | any | any | any | any (tt) |
| -5 | 18.8 nF | 25.4 nF | 12 nF | 25.4 nF (ss_cold) | any | any | any | any (tt) |
| 0 | 39.4 nF | 54.8 nF | 24.7 nF | 54.8 nF (ss_cold) | any | any | any | any (tt) |
<!-- least:end -->

## Absolute maximum input power

The absolute maximum input power is the highest input at which every device of POPRA stays within
its rating (1.65 V across gate and drain for lv MOS and for hv MOS shorter than the rated length,
3.3 V for hv MOS at the rated length) and VSTOR at or under 1.32 V, the limiter sinking the
rectifier's whole output. `make absmax` ran the limit bench (100 pF, the radio's draw stepped to
zero; extracted core, the other blocks from their schematics) at -10, 0, +3 and +6 dBm, with
popra_rb's comparator at the rated hv lengths (design notes, "popra_rb's comparator at the rated
hv lengths; the absolute maximum again"). Every device stays within its rating up to +6 dBm at
every corner; the storage node sets the limit. Over the corners the absolute maximum input power
is 0 dBm.

| corner | absolute maximum input power | VSTOR there | largest peak up to +6 dBm: core or replica / pass pair / rated hv devices |
|---|---|---|---|
| tt | +3 dBm | 1.301 V | 1.087 / 1.393 / 2.849 V |
| ss_cold | 0 dBm | 1.299 V | 1.119 / 1.441 / 2.972 V |
| ff_hot | +3 dBm | 1.289 V | 1.055 / 1.359 / 2.722 V |

## L-match

The match is the IP's stated environment: a series inductor in each leg with the loss of
Q_L = 40 at 880 MHz, and a shunt capacitor across the chip port (benches/lmatch.sp).

| netlist it was tuned on | L a leg | shunt C | PCE at tt, -10 dBm, 50 kohm | S11 |
|---|---|---|---|---|
| schematic with estimated wire loads, RF card (before extraction) | 36.3 nH | 0.305 pF | 58.6% | -42.1 dB |
| extracted core, the kit's default card (after extraction) | 35.93 nH | 0.315 pF | 58.88% | -53.2 dB |
| extracted core with the TopMetal2 bridges to the MIM plates (in use; match not retuned) | 35.93 nH | 0.315 pF | 58.80% | -37.7 dB |

The first two rows are signoff rect runs at tt recorded in the design notes ("L-match tuning" and "The
RF card on the extracted core"); the third is the whole run of commit 8ad6df1 (rows pce_50k and s11
at tt). S11 stays under the -15 dB aim, so the match was not tuned again on the bridged core.

The rect bench holds the core alone, so these figures and the rect rows of the results are the
core's; in popra_top the blocker's replica also loads RFP and RFN, which raises S11 above the
core's figure and lowers PCE slightly.

## Known limits

- popra_lim wakes too slowly from rest: when a radio that held VSTOR below the knee sleeps at
  -10 dBm, VSTOR rises at 0.42 V/us on 100 pF and reaches 1.388 V (tt) before the shunt takes the
  current (`make limit-asleep`; open item `limiter_wake`). A larger storage capacitor slows the edge in proportion.
- popra_lim's loop keeps its phase margin above 50 degrees at 100 pF and above 60 degrees from
  1 nF to 1 uF while the shunt carries more than about 50 uA (scratch loop-gain runs, design notes
  "popra_lim"). Nearer the knee, where the storage node sits while the radio draws nearly the whole
  harvest, the margin is far lower at 1 to 10 nF, and a step of the surplus rings.
- popra_lim's slope boost draws about 1 nA for each 0.1 V/us of the storage node's rise while the
  shunt is off, a loss of about 2% of the harvest while VSTOR charges at -10 dBm.
- PCE at -10 dBm into 10 kohm is 25.1% against the 35% stretch aim (row pce_10k above).
- The reference, monitor, blocker and switch are simulated from their schematics; only the
  rectifier core is drawn.
- iq is 175 nA at ff, 0.9 V, 70 C, above the 150 nA stated at tt only (`make crossings`, design
  notes "crossings table on the drawn core, with the blocker").
- popra_bias starts from the leakage of its lv pair on a slow ramp; its start-up (node Y's feed
  against ten of the same pMOS's leakage, mirrored; injector MSI) starts it from a forced-off state
  with a margin of at least 8.3 over five processes (sf and fs included), 0 to 70 C, 0.9 and
  1.32 V (scratch runs, design notes "the start-up's race of n against p leakage at the skew
  corners (review D7)"). The block's own mismatch is run only through the monitor's 30 seeds and
  the blocker's; the startup bench under mismatch stopped in one of ten seeds (sample 2, 'timestep
  too small'), no row.
- popra_rb's comparator has an offset sigma of about 13 mV (architecture: about 3 mV), 0.07 dB of
  input at the trip; at ss_cold it closes at the core's 3 uA input 1.36 us after an opening, past
  the 1 us of settling (open item `blocker_decision`). Its own reference draws 9 nA (the blocker
  17.5 nA in all, 9.9 nA before it; iq bench, whole run of 7313017).

## Changes from the published design

The published design is the thesis "Design and Development of an RF Power Harvester Operating in
Subthreshold for Body Area Networks" (section 2.6.4, "Low Threshold Voltage", and its rectifier
chapter).

- Low-threshold devices in an isolated p-well become lv nMOS on the substrate. SG13G2 has neither
  an isolated p-well nor a low-threshold device, so every nMOS bulk is VSS. The channel length is
  the threshold knob instead: 0.2 um in every stage, where drive at 880 MHz outweighs the lower
  threshold of longer channels (0.5 um lost 10 pp and 1 um 40 pp of PCE at tt; the popra_rect
  sweeps in the design notes).
- Each pMOS n-well is tied to its own stage output. A well on VRECT cost 3.3 pp of PCE for half
  the off-current (same sweeps).
- The rectifier and the blocker's replica use the kit's default MOS card, not the RF card
  (rfmode=1). The extraction copies rfmode onto all 72 fingers and made a rect run 20 times
  slower, and at 0.2 um the two cards agree within 0.01 pp of PCE on the extracted core (design notes,
  "The RF card on the extracted core").
- A reverse blocker with its own replica of the rectifier stands between the rectifier and the
  storage node. Without it a latched stack returns charge from the storage node when the RF fades
  (rows fade_backflow, fade_backflow_rdy_low above; weak_*, trip_*_mc for its decision).
