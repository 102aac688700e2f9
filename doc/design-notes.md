# POPRA design notes

Dated entries, each a failure met or a choice made: what was seen (with the run that showed it), the
cause, the fix and the figure after. Runs are `signoff sim signoff/popra.toml BENCH --corner C`
unless an entry says otherwise; scratch sweeps ran the same kit models through ngspice 45 directly,
one thread a run. Block entries follow the chain's own entries.

## Which runs were made

Each block first worked in its own bench at tt before the chain was joined. Runs made while
designing (schematic with estimated wire loads; `signoff sim signoff/popra.toml BENCH --corner C`
unless marked scratch):

| block | bench | run | not run |
|---|---|---|---|
| popra_rect | rect | tt: all five rows; ss_cold, ff_hot: pce_50k, vout_100k; scratch sweeps of L, W, n-well tie, MIM orientation and rfmode at tt (and ss_cold, ff_hot for the chosen L) | stretch rows at ss_cold and ff_hot (the rows are tt-only); mismatch |
| popra_rect + popra_sw | irev | ff_hot (the row's only corner) | - |
| popra_bias | startup | tt, ss_cold, ff_hot; scratch: operating point at 3 corners x 0/27/70 C, 60 mismatch seeds at tt, RDY against 1/10/250 V/ms ramps | the bias's own mismatch through signoff (its mismatch enters the monitor rows' 30 seeds) |
| popra_mon | monitor | all 99 runs of the rows (3 corners x 0/27/70 C, 30 seeds x 3 temperatures at tt) on a copy of the tree; tt at 1, 10, 250 V/ms | 1, 10, 250 V/ms at ss_cold and ff_hot (first in the whole run) |
| popra_mon | hold, swrev | tt, ss_cold, ff_hot | - |
| popra_bias + popra_mon + popra_sw | iq | tt (the row's only corner) | - |
| popra_sw | scratch op | tt, ss_cold, ff_hot: on-resistance, off-current both ways | a bench of its own |
| popra_top | chain | tt, ss_cold, ff_hot | mismatch |
| popra_top | coldstart | tt, ss_cold, ff_hot at 0 dBm (1.2 to 5 us) and -10 dBm (6 to 20 us) | the run through RDY (`make coldstart`, hours a run) |

The whole `signoff run signoff/popra.toml` ran once, at the end, as CI runs it (entry "Whole run"
below).

## Chain and integration

### 2026-12-24: the switch's control is active-high (SWON), not SWB
Seen: reading the plan, with VSTOR collapsed to 0.3 V while the radio rail still holds 1.0 V, an
active-low SWB from popra_mon (supplied by VSTOR) can only reach 0.3 V; driven on the gate directly
it leaves 0.7 V of gate drive, and buffered from max(VSTOR, VLOAD) it reads as "close". Cause: the
close command's "off" level was the collapsing supply. Fix: popra_mon drives SWON, high = close;
popra_sw holds its own gate on max(VSTOR, VLOAD) through a driver supplied from its well node
whenever SWON is low, so a dead monitor (SWON = 0 V) leaves the switch open in both directions.
Figure after: see the swrev bench (popra_mon notes) and the off-currents below.

### 2026-12-24: popra_sw sizing
Scratch op runs (a deck of its own on the kit corner libraries, 50 uA load): 400 um of sg13_hv_pmos at 0.45 um
gave 67 ohm at VSTOR = 1.05 V, ss_cold, 0 C (budget 200 ohm) and 1.5 nA off at ff_hot, 70 C, 1.32 V
across. First choice: 240 um in 24 fingers: 112 ohm at ss_cold, 92 ohm at tt, 78 ohm at ff_hot; off-current
0.89 nA at ff_hot both ways (budget 15 nA), 0.01 nA at tt; gate driver and well selector of
2 um / 0.45 um hv devices. Replaced by the anti-series switch (next entry).

### 2026-12-24: the first switch leaked backwards with its rails close together
Seen: swrev at tt (popra_mon notes, first cut): irev_load_na = 1274 at tt, 7628 at ss_cold, 14 at
ff_hot; at tt the worst point was VSTOR 0.97 V, VLOAD 1.07 V with the well and the off-gate at
0.76 V. Cause: a cross-coupled two-transistor well selector leaves its output floating whenever the
rails are within an hv threshold of each other; it then sits a junction below the higher rail, and
the gate driver supplied from it holds the "open" gate 0.3 V low. Fix: two hv pMOS in anti-series
(common drain X), each with its n-well on its own rail and a gate driver supplied from that rail;
400 um in 40 fingers each. Figures after (scratch op runs, kit corner libraries, 100 uA):
on-resistance 140 ohm at ss_cold 1.05 V (budget 200), 112 ohm at tt, 95 ohm at ff_hot; off-current
1.47 nA at ff_hot 1.32 V across, both ways (budget 15), 1.15 nA with the rails at 0.97/1.07 V;
swrev (`signoff sim ... swrev --corner tt`): 0.16 nA with RDY tied low, then 5.6 nA at tt and 8.4
nA at ff_hot with the real RDY (popra_mon notes, round two).

### 2026-12-24: the chain bench took over 20 minutes at tt
Seen: the first chain run (`signoff sim ... chain --corner tt`, 3.6 us after a 600 ns pre-phase)
was stopped after 20 minutes without finishing. A scratch copy timed 0.1 us of the RF-on analysis
at 46 s: the rectifier alone took 7,244 time points for 30 ns (about 4 ps a step against the
28 ps maximum), and the same with rfmode=0 took 1,117. Cause: the rfmode=1 (non-quasi-static)
card's internal nodes make the rectifier stiff at reltol 1e-4; the bias, monitor and switch add
device evaluations at every step. Fix: the chain deck alone sets reltol 1e-3 (36,238 points for
300 ns of the whole chain, 92 s), the pre-phase is 400 ns (220 RF cycles at vrise - 30 mV) and the
run after release 2.4 us (1.6 us was not enough, next entry). rfmode=1 stays: the rect bench
keeps reltol 1e-4. Figure after: 9 min 42 s at tt, 7 min at ff_hot, 22 min at ss_cold (each
`signoff sim ... chain --corner C`, one thread).

### 2026-12-24: the radio load drew less than the rectifier gave
Seen: chain at tt with a 33 kohm radio load (then 27 kohm): the switch closed at 1.22 V and VSTOR
then fell at only 0.05 V/us, and had not reached vfall 1.6 us after the release (cycles = 0).
Cause: the rectifier gives far more than the plan's estimate: 37 to 46 uA into the storage node
near 1.15 V at tt (its PCE into 50 kohm is 58.6%, popra_rect notes), so the load was barely
larger. Fix: 18 kohm (64 uA at 1.15 V): net discharge 0.12 to 0.2 V/us at tt, under the 0.25 V/us
bound, and 2.4 us after the release. Figure after: chain at tt: cycles 1, closing at 1.237 V,
reopening at 1.036 V, qback 0 pC (doc/chain_tt.png).

### 2026-12-24: closing and reopening voltages read at the transition's extreme
Seen: the first chain figure gave vclose 1.2185 V while VSTOR had peaked at 1.237 V: the state
changes when SWON and VLOAD both say closed, by which time the 2 pF rail has taken its charge from
VSTOR (about 20 mV). Fix: popra/measure.py reads the closing voltage as the highest VSTOR from the
first sample where SWON or VLOAD says "closed" to the change, and the reopening voltage as the
lowest VSTOR over the same kind of window; the 1.32 V and 0.9 V tests of a cycle use these. Test:
`test_chain_closing_voltage_is_the_peak_of_the_transition`.

### 2026-12-24: chain at the three corners (first cut)
| corner | vrise (slow ramp) | closing | reopening | peak VSTOR | cycles | qback | run time |
|---|---|---|---|---|---|---|---|
| tt | 1.1546 V | 1.237 V | 1.036 V | 1.246 V | 1 | 0 pC | 9 min 42 s |
| ss_cold | 1.1959 V | 1.245 V | 1.008 V | 1.266 V | 1 | 0 pC | 22 min |
| ff_hot | 1.1182 V | 1.184 V | 1.024 V | 1.193 V | 1 | 0 pC | 7 min |

Runs: `signoff sim signoff/popra.toml chain --corner C`, tt on the tree of commit "First cut of the
whole chain at typical", ss_cold and ff_hot just after it (popra_mon as it stood then; the
closing and reopening voltages by the transition-window rule above). Overshoot above vrise is 50 to 80 mV at slopes of 0.35 to 0.45 V/us (the rectifier
charges 100 pF faster than the 0.25 V/us of the budget); undershoot below vfall is 50 to 80 mV (the
monitor's falling delay, popra_mon notes).

### 2026-12-24: whole run (CI)
First whole run, `bash .ci/run` in a fresh clone with an empty HOME (the CI command): SIGNOFF ERROR
after 24 min 6 s (76 min of CPU on 8 cores): the three own rows no_early_close_fast, vclose_max and
vopen_min were refused before any simulation, because their benches drive the storage node
themselves and never use {vdd}, and the rows gave no reason saying so. Every other row ran: 16 of
20 items passed, model_pce failed as listed in signoff/pending. Fix: each of the three rows states
its reason, as the locked rows on the same benches do. The slowest run is the chain at ss_cold
(about 22 min alone); the rest of the run finishes within its time.

Also seen in that run (a note, not a failure): the startup bench's operating point at ss_cold
converged only through ngspice's transient fallback (gmin and source stepping failed), with one
popra_bias ramped from 0 V and the other forced by .ic; both then run 2.6 ms before the figure is
read over the last 50 us, and both gave 6.97 nA (bias_ratio 1.000). Open: a cleaner forced start
(.nodeset, or a start-up kick released before the window).

Second whole run, the same way, on the tree of commit cf79cd2 ("Reasons for the own rows..."):
SIGNOFF OPEN, 19 of 20 items passed, the only failure model_pce (pending, not built); `make test`
took 1436 s (24 min: pytest 2 s, signoff 1432 s), 82 min of CPU on 8 cores; the chain at ss_cold
is the last run to finish. Its figures are README's results table (written from that run's
spec/table.md by scripts/results_table.py) and doc/chain_tt.png (from that run's chain.txt at
tt). On a 2-core machine the same run would take about 45 min, inside CI's 120.

### 2026-12-24: review of the change before submitting
Read: `git diff` from the skeleton commit of design/popra_mon.spice, design/popra_bias.spice,
benches/chain.sp, benches/startup.sp, benches/rect.sp, benches/lmatch.sp, popra/measure.py and
signoff/popra.toml (and benches/hold.sp, swrev.sp, irev.sp, iq.sp, monitor.sp in full). Mended:
vclose_v and vopen_v took the chain's first closing and reopening only, while the second cycle at
tt closes higher (1.246 against 1.237 V); they are now the highest closing and the lowest
reopening over the whole run after the release (tests in both orders), and the rows' wording says
so. popra_mon's comments claimed 5 nA and 10 nA branches that in fact carry more (the 52.6 nA
budget miss); they now say so. Not mended (in the closing note): the rect bench's per-row start
values are tt's; the monitor-side decks keep rshunt=1e12 and the tightened chgtol/trtol; the chain
deck runs at reltol 1e-3.

Third whole run, `bash .ci/run` in a fresh clone with an empty HOME, on the tree of commit
8c290ea: SIGNOFF OPEN, 19 of 20 items passed (model_pce pending); pytest 33 passed; `make test`
took 1156 s (19 min 18 s). Highest closing 1.266 V and lowest reopening 1.008 V, both at ss_cold.
README's results table and doc/chain_tt.png are from this run.

### 2026-12-25: the chain was released above the comparator's threshold at ss_cold (review D6)
Seen: analysis 1 of benches/chain.sp took VSTOR to 1.0 V by 100 us and ramped it at 1 V/ms from
200 us, before RDY, which rises 281 us after that edge at ss_cold (scratch run below). At ss_cold
vrise_ramp was therefore RDY's level: `signoff sim signoff/popra.toml chain --corner ss_cold,ff_hot
-j 2` gave vrise_ramp 1.2197 V at ss_cold, where the comparator's own
threshold is 1.1539 V, and analysis 2 released the node at 1.1901 V, 36 mV above it. The deck
checked only the blocker at release.
Cause: the 100 us at 1.0 V were shorter than RDY's delay after a storage edge (304 us at ss_cold,
popra_bias, "RDY's delay with the rebuilt start-up").
Fix (benches/chain.sp): analysis 1 holds VSTOR at 1.0 V, below every corner's falling threshold,
from 100 to 700 us (twice the slowest RDY delay), then ramps at 0.1 V/ms to 1.25 V; vrise_ramp is
taken only from PGOOD's first rise after 700 us, and only if RDY is high and PGOOD low at 700 us
(printed rdy_at_ramp, pgood_low_at_ramp). 0.1 V/ms leaves the comparator settled: scratch copies
of analysis 1 alone at ss_cold give 1.15391 V at 0.1 V/ms and 1.15370 V at 0.05 V/ms; RDY at
381 us. Analysis 2 prints rb_closed_at_release, rdy_at_release, sw_open_at_release (SWON and VLOAD
under half the storage voltage) and pgood_low_at_release, and writes chain.txt only when all four
are 1, so a run released in any other state gives no figure and every chain row fails; the old
deck's run would have stopped at rdy_at_ramp (RDY rises at 381 us, the old ramp began at 200 us).
After: the before and after pairs below are run on copies of the tree with b4b53cf's popra_rb
(the blocker was being changed at the same time): "before" is b4b53cf's files (`signoff sim
signoff/popra.toml chain --corner tt,ss_cold,ff_hot -j 1` on a copy), "after" the same with these
bench changes.

| corner | vrise_ramp before / after | VSTOR at release | release flags after (blocker closed, RDY, switch open, PGOOD low) | first closing | second closing = vclose_v | vopen_v |
|---|---|---|---|---|---|---|
| tt | 1.1538 / 1.1506 V | 1.1243 / 1.1211 V | 1, 1, 1, 1 | 1.2313 / 1.2317 V | 1.2401 / 1.2401 V | 1.0333 / 1.0335 V |
| ss_cold | 1.2197 (RDY's) / 1.1539 V | 1.1901 / 1.1244 V | 1, 1, 1, 1 | 1.2239 / 1.2521 V | 1.2602 / 1.2602 V | 1.0062 / 1.0083 V |
| ff_hot | 1.1178 / 1.1158 V | 1.0884 / 1.0863 V | 1, 1, 1, 1 | 1.1778 / 1.1779 V | 1.1857 / 1.1858 V | 1.0207 / 1.0209 V |

With the blocker of "the decision in the replica's light-load region" (an intermediate form of
it), vclose_v 1.2394 / 1.2593 / 1.1855 V, vopen_v 1.0318 / 1.0062 / 1.0201 V (tt / ss_cold /
ff_hot), every flag 1; the whole run's figures are in the CI entry of "popra_rb".
Every run's highest closing is its second, after the reopening, as the node recharges from about
1.0 V; the release does not reach it, so vclose_max does not move (1.2602 V at ss_cold before and
after). The first closing, which the release sets, rose at ss_cold from 1.2239 to 1.2521 V: the
node now starts below the threshold, and the comparator's delay runs from its crossing. The chain's
ss_cold threshold (1.1539 V) is the monitor bench's own (1.15389 V, ss_cold, 0 C).
Guarded by: the ramp and release flags (rows chain_tt, chain_all, no_backflow, vclose_max,
vopen_min have no value without chain.txt). Cost: analysis 1 grows from 520 us to 3.2 ms of a
circuit with no RF, about 13 s to 80 s a run (78 s in the scratch ss_cold run): about +3.5
CPU-min over the chain's three CI runs (about 25 CPU-min). The six runs above, made at the same
time on a shared machine, took 1516 s before and 1764 s after in all.

### 2026-12-25: the bound again, with the chain's own settled threshold
The bound of "the bound again, with the blocker on the drawn core, at every temperature" (highest
closing 1.3001 V, ss_cold 0 C) is vrise's mean + 3 sigma (30 seeds) plus the chain's overshoot.
That entry's remark that the overshoot is mostly the chain's start does not hold: every chain run's
highest closing is its second (entry above).
With vrise_ramp now the comparator's threshold, the overshoot is taken inside one run: vclose_v
less vrise_ramp, 106.3 mV at ss_cold, 70.0 mV at ff_hot, 89.5 mV at tt (the "after" runs on the
committed blocker; 105.4, 69.7 and 88.8 mV on the blocker in progress); the undershoot is the
monitor's nominal vfall at the chain's temperature less vopen_v: 73.2 mV (ss_cold, 1.0815 V),
24.1 mV (ff_hot, 1.0450 V), 45.1 mV (tt, 1.0786 V), from the monitor bench's nominal runs.
Mismatch: `signoff sim signoff/popra.toml monitor --corner ss_cold --samples 30 --at temp=0 -j 1` (this tree) and the tt rows' 30 seeds a temperature;
the other corner-temperatures use the earlier record's spreads (older tree), marked "earlier".

| corner, T | vrise mean + 3 sigma | highest closing | vfall mean - 3 sigma | lowest reopening |
|---|---|---|---|---|
| ss_cold, 0 C | 1.18185 V (sigma 9.67 mV); earlier 1.19113 V | 1.2882 V; with the earlier spread 1.2974 V | 1.05346 V; earlier 1.04585 V | 0.9803 V; earlier 0.9727 V |
| ss_cold, 27 C (earlier) | 1.18737 V | 1.2937 V | 1.04239 V | 0.9692 V |
| ss_cold, 70 C (earlier) | 1.17528 V | 1.2816 V | 1.03128 V | 0.9581 V |
| ff_hot, 0 C (earlier) | 1.17548 V | 1.2455 V | 1.03357 V | 1.0095 V |
| ff_hot, 27 C (earlier) | 1.17315 V | 1.2431 V | 1.03147 V | 1.0074 V |
| ff_hot, 70 C (earlier) | 1.15295 V | 1.2229 V | 1.00459 V | 0.9805 V |
| tt, 0 / 27 / 70 C | 1.18144 / 1.17843 / 1.16588 V | 1.2709 / 1.2679 / 1.2554 V | 1.05317 / 1.05077 / 1.03950 V | 1.0081 / 1.0057 / 0.9944 V |

Highest closing: 1.2974 V at ss_cold, 0 C with the earlier, wider spread (22.6 mV under 1.32 V;
1.3001 V before), 1.2882 V with this tree's 30 seeds. Lowest reopening 0.9581 V (ss_cold, 70 C,
earlier spread). Both inside 0.9 to 1.32 V. The spread moved because the seeds are drawn again,
not because a device improved: adding devices to popra_bias and popra_mon re-orders the kit's
mismatch draws, so sample n is another circuit (the five first seeds at ss_cold, 0 C on the tree
before and after these changes give vrise 1.14075/1.14608, 1.15099/1.14816, 1.1502/1.1657,
1.16413/1.15081, 1.15427/1.15164 V: `signoff sim signoff/popra.toml monitor --corner ss_cold
--samples 5 --at temp=0` on a copy with the committed popra_mon, popra_bias and monitor.sp), and
30 samples estimate sigma to about 13%. The earlier spread is the safer bound to quote.

## popra_rect

Rectifier block: design/popra_rect.spice, benches/lmatch.sp, benches/rect.sp, benches/irev.sp.
All figures are from the schematic (with the estimated wire loads), ngspice 45. PCE is at -10 dBm,
880 MHz, into 50 kohm unless a line says otherwise.

### 2026-12-24: first cut, sizes chosen by five sweeps

**What was swept, and how.** Scratch decks (the same devices, cap_cmim, cparasitic, source and
L-match as the benches) were written from a parameter set and run at 880 MHz with a fixed maximum
step of period/40 (period/50 in sweep 1), 400 RF cycles a run, and measured with
`popra.measure.rect_figures` over the last 200 cycles. The match was re-tuned for each point from
the large-signal port admittance of the run before (series L a leg, shunt C across the port, with
the Q_L = 40 loss), so each point is compared at its own match. Sweeps 1-3 ran two iterations
(match re-tuned once); the output was still moving at the end of some runs (column dv: the change
of VRECT over the 200-cycle window), which makes those PCE figures uncertain by about 2 pp. Sweeps
4-6 ran three iterations, each started from the exponential extrapolation of the run before, and
settled to within a few mV unless dv says otherwise. Port C is the differential port capacitance
of popra_rect alone, including the RF feeds and MIM bottom plates, from the fundamental of the
port admittance at that operating point. Off-current is the latched current drawn from a 1.32 V
source on VRECT at ff_hot (RF port terminated, no switch), from a 600 us transient started with
each latch on one side.

Common to all points unless named: coupling 25 x 25 um cmim (0.94 pF) a node, hold 50 x 50 um
cmim (3.76 pF) on V1, V2, VRECT, 10 fF feed load a side, MIM top plate on the RF feed (bottom plate
and its 7.2 fF on the stage node), pMOS n-well on its own source (Vk), rfmode=1 on every device.
W1 = nMOS 4 um in 2 fingers, pMOS 8 um in 4 fingers; W2 = twice (4 and 8 fingers); W3 = three
times; W0.5 = half.

| sweep | L (um) stage 1/2/3 | W | tie | plate | card | corner | PCE (%) | Vout (V) | port C (fF) | dv (mV) | off-current ff_hot (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.13 | W1 | Vk | top on feed | rf1 | tt | 53.0 | 1.611 | 76 | +68 | 9.3 |
| 1 | 0.3 | W1 | Vk | top on feed | rf1 | tt | 53.2 | 1.627 | 101 | +14 | 6.8 (still falling) |
| 1 | 0.5 | W1 | Vk | top on feed | rf1 | tt | 44.3 | 1.486 | 129 | +7 | 10.9 |
| 1 | 0.8 | W1 | Vk | top on feed | rf1 | tt | 25.4 | 1.121 | 162 | +23 | |
| 1 | 1.0 | W1 | Vk | top on feed | rf1 | tt | 15.1 | 0.864 | 176 | +17 | |
| 1 | 0.5 | W1 | Vk | top on feed | **rf0** | tt | 50.5 | 1.585 | 116 | +8 | |
| 2 | 0.13 | W1 | Vk | top on feed | **rf0** | tt | 51.4 | 1.587 | 71 | +73 | |
| 2 | 0.3 | W1 | Vk | top on feed | **rf0** | tt | 53.5 | 1.630 | 91 | +22 | |
| 2 | 0.13 | W2 | Vk | top on feed | rf1 | tt | 59.6 | 1.725 | 123 | -1 | 19.2 |
| 2 | 0.13 | W1 | Vk | **top on node** | rf1 | tt | 53.4 | 1.618 | 77 | +64 | |
| 2 | 0.13 | W1 | **VRECT** | top on feed | rf1 | tt | 52.0 | 1.599 | 75 | +56 | 5.1 |
| 2 | 0.2 | W1 | Vk | top on feed | rf1 | tt | 55.7 | 1.661 | 86 | +32 | |
| 3 | 0.3 | W2 | Vk | top on feed | rf1 | tt | 53.4 | 1.630 | 165 | +21 | 18.9 |
| 3 | 0.3 | W0.5 | Vk | top on feed | rf1 | tt | 43.3 | 1.453 | 69 | +83 | |
| 3 | 0.3 | W1 | **VRECT** | top on feed | rf1 | tt | 46.2 | 1.519 | 97 | +5 | |
| 3 | 0.3 | W1 | Vk | **top on node** | rf1 | tt | 53.4 | 1.630 | 103 | +12 | |
| 3 | 0.13/0.3/0.3 | W1 | Vk | top on feed | rf1 | tt | 54.7 | 1.646 | 92 | +29 | |
| 3 | 0.3/0.5/0.5 | W1 | Vk | top on feed | rf1 | tt | 46.6 | 1.523 | 119 | +11 | |
| 4 | 0.13 | W2 | Vk | top on feed | rf1 | tt | 59.8 | 1.728 | 123 | 0 | 19.2 |
| 4 | **0.2** | **W2** | Vk | top on feed | rf1 | tt | **58.8** | 1.716 | 141 | -5 | 11.4 (13.6 settled, 3 ms) |
| 4 | 0.3 | W2 | Vk | top on feed | rf1 | tt | 54.7 | 1.656 | 165 | -12 | 18.9 |
| 4 | 0.13 | W3 | Vk | top on feed | rf1 | tt | 61.0 | 1.753 | 167 | -35 | |
| 4 | 0.2 | W3 | Vk | top on feed | rf1 | tt | 57.8 | 1.703 | 192 | -20 | |
| 4 | 0.13/0.2/0.2 | W2 | Vk | top on feed | rf1 | tt | 60.4 | 1.737 | 135 | -3 | |
| 5 | 0.13 | W2 | Vk | top on feed | **rf0** | tt | 59.7 | 1.727 | 112 | +1 | |
| 5 | **0.2** | **W2** | Vk | top on feed | **rf0** | tt | **59.2** | 1.718 | 128 | +1 | |
| 5 | 0.13 | W2 | Vk | top on feed | rf1 | ss_cold | no result: the transient crawled (timestep) and was stopped after 9.5 min | | | | |
| 5 | 0.2 | W2 | Vk | top on feed | rf1 | ss_cold | 59.3 | 1.718 | 134 | +12 | |
| 5 | 0.3 | W2 | Vk | top on feed | rf1 | ss_cold | 54.3 | 1.645 | 155 | +5 | |
| 5 | 0.13 | W2 | Vk | top on feed | rf1 | ff_hot | 55.2 | 1.660 | 130 | -1 | 19.2 |
| 6 | 0.2 | W2 | Vk | **top on node** | rf1 | tt | 58.7 | 1.712 | 141 | 0 | |
| 6 | 0.2 | W2 | **VRECT** | top on feed | rf1 | tt | 55.6 | 1.667 | 135 | -4 | 7.5 |

In sweep 5 the match stays at the tt values tuned for its length (one set serves every row), so
rf0 and the corners are not re-matched.

**What the sweeps say.**
- Length. At 880 MHz the lower threshold of a longer lv channel does not pay: at a fixed W the
  drive falls as 1/L and the gate load and the non-quasi-static lag rise, so PCE falls from about
  55% at 0.2-0.3 um to 44% at 0.5 um, 25% at 0.8 um and 15% at 1 um (sweep 1). The threshold knob
  is worth using only down to the shortest lengths: 0.13-0.2 um are within 1 pp of each other
  (sweep 4), 0.3 um is 4 pp below at W2. Longer channels in the body-biased upper stages
  (0.3/0.5/0.5) lost 7 pp against 0.3 um throughout (sweep 3); 0.13/0.2/0.2 gained 0.6 pp on
  0.13 um throughout (sweep 4), inside the settling uncertainty.
- rfmode (review R8). The quasi-static card flatters longer channels: at 0.5 um rf0 reads 6.2 pp
  above rf1 (sweep 1). At 0.3 um they agree within 0.3 pp (sweep 2), at 0.2 um W2 within 0.34 pp
  (sweep 5: 59.17% against 58.83%), at 0.13 um W2 within 0.1 pp. The chosen 0.2 um is inside the
  1 pp the extracted netlist needs.
- Width. W2 gains about 6 pp on W1 (sweeps 2, 4) for +50 fF port capacitance and twice the
  off-current; W3 adds 1 pp at 0.13 um and loses 1 pp at 0.2 um for another +45 fF, so W2.
  W0.5 loses 10 pp.
- n-well tie. Tying every pMOS well to VRECT raises the upper pMOS thresholds by body effect:
  it halves the off-current (5 nA against 9 nA at 0.13 um W1, 7.5 nA against 11.4 nA at the
  chosen 0.2 um W2) but costs 1 pp at 0.13 um W1, 7 pp at 0.3 um W1 and 3.3 pp at 0.2 um W2
  (sweep 6, settled). The off-current is far inside its 60 nA budget with the own-source tie, so each pMOS
  well is on its own source Vk.
- MIM orientation. Bottom plate on the RF feed (top on the node) against bottom plate on the node:
  +0.4 pp at 0.13 um and +0.2 pp at 0.3 um in runs that had not settled, and -0.1 pp at the
  chosen 0.2 um W2 once settled (sweep 6): no measurable difference at a 7 fF plate against a
  node of about 100 fF. The first cut keeps the top plate on the feed (bottom plate on the stage
  node), the configuration in which every other point was swept; the layout may choose either.
- Choice: L = 0.2 um in all three stages, W2 (nMOS 8 um in 4 fingers of 2 um, pMOS 16 um in 8
  fingers of 2 um), wells on their own sources, top plates on the feed. 0.13 um was 1 pp better at
  tt, but its ss_cold transient crawled and was stopped; 0.2 um ran at every corner, agrees between
  the two cards within 0.34 pp, and leaks 13.6 nA at ff_hot against 19 nA at 0.13 um.

**Device table (first cut).**

| stage | between | nMOS (each of 2) | pMOS (each of 2) | pMOS n-well | coupling (each of 2) | hold |
|---|---|---|---|---|---|---|
| 1 | VSS - V1 | 8 um / 0.2 um, ng = 4 | 16 um / 0.2 um, ng = 8 | V1 | 25 x 25 um cmim, 0.94 pF, top plate on RFP/RFN | V1: 50 x 50 um (25 x 100 um once drawn), 3.76 pF |
| 2 | V1 - V2 | 8 um / 0.2 um, ng = 4 | 16 um / 0.2 um, ng = 8 | V2 | 25 x 25 um cmim, 0.94 pF | V2: 50 x 50 um (25 x 100 um once drawn), 3.76 pF |
| 3 | V2 - VRECT | 8 um / 0.2 um, ng = 4 | 16 um / 0.2 um, ng = 8 | VRECT | 25 x 25 um cmim, 0.94 pF | VRECT: 50 x 50 um (25 x 100 um once drawn), 3.76 pF |

Every MOS carried rfmode=1 in this first cut (the kit's default card since the core was drawn: entry
"The RF card on the extracted core") and explicit as, ad, ps, pd; every nMOS bulk is VSS. Wire loads
(cparasitic): 7.2 fF on each coupling capacitor's bottom plate (25 x 25 um of Metal5 at 7.1 aF/um2
and 27.5 aF/um, the kit's Magic extraction figures), 10 fF on each RF feed (about 150 um of 2 um
Metal5). On-chip capacitance 6 x 0.94 + 3 x 3.76 = 16.9 pF (budget 40 pF); capacitor area about
11 300 um2, so the core should fit well inside 0.05 mm2 (not drawn yet).

### 2026-12-24: L-match tuning (tt, -10 dBm, 50 kohm, on this schematic)

Topology: series inductor in each leg with its Q_L = 40 loss (w L / 40 in series), one shunt
capacitor across the chip port. Each step sets the match from the port admittance of the run
before (L-match formula with the inductor loss folded into the source side):

| run | L a leg (nH) | shunt C (pF) | PCE (%) | S11 (dB) |
|---|---|---|---|---|
| scratch, start values | 38.5 | 0.320 | 50.9 (not settled) | -9.5 |
| scratch, step 1 | 37.28 | 0.297 | 57.6 | -27.5 |
| scratch, step 2 | 36.33 | 0.305 | 58.8 | -40.2 |
| signoff rect, tt (values rounded to 36.3 nH, 0.305 pF) | 36.3 | 0.305 | 58.6 | -42.1 |

Values: 36.3 nH in each leg (series loss 5.02 ohm a leg at 880 MHz), 0.305 pF across the port.
The port presents Zin = 361 - j1169 ohm at tt (Rp 4.15 kohm parallel 141 fF), so the match Q is
about 9 and the Q_L = 40 loss alone takes about 20% of the available power: the rectifier core
itself converts about 73% of what reaches the port.

### 2026-12-24: first-cut figures (signoff sim, schematic)

Commands: `signoff sim signoff/popra.toml rect --corner tt -j 2` (all rows' conditions);
`signoff sim signoff/popra.toml rect --corner ss_cold,ff_hot --at pin_dbm=-10 --at rload=50e3,100e3 -j 2`;
`signoff sim signoff/popra.toml irev -j 2` (ff_hot). A rect run takes about 1.5 min.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| pce_50k (PCE %, -10 dBm, 50 kohm) | 58.6 | 59.6 | 52.7 |
| vout_100k (V, -10 dBm, 100 kohm) | 2.02 | 2.13 | 1.86 |
| s11 (dB, -10 dBm, 50 kohm) | -42.1 | -23.9 | -21.2 |
| pce_10k (stretch, %) | 25.1 (missed: 35) | | |
| vout_1meg_m20 (stretch, V, -20 dBm, 1 Mohm; S11 -3.4 dB there) | 0.681 | | |
| irev (nA, 1.32 V, ff_hot; rectifier 13.6 of it) | | | 14.5 |

Open points:
- pce_10k misses its 35% stretch: at 10 kohm the rectifier holds only 0.50 V and its input moves
  off the 50 kohm match (S11 -14 dB). Wider devices raise it a little (W3 gave +1 pp at 50 kohm);
  not pursued in the first cut.
- Unloaded and at 100 kohm VRECT rises to 2.0-2.1 V, above the 1.32 V storage span; in the
  application the monitor and switch hold VSTOR below 1.32 V, but the devices of stage 3 then see
  up to about 1.1 V gate-source plus the RF swing. To be checked against the lv limits.
- The L-match is tuned at -10 dBm, 50 kohm only (one set for every row): at -20 dBm the port
  resistance rises to about 100 kohm and S11 is -3.4 dB.

### 2026-12-24: vout_1meg_m20 read its own start value

Seen: the first tt run of the -20 dBm, 1 Mohm row gave 0.960 V, but VRECT was still falling
(1.000 V at the start, 0.974 V halfway, 0.949 V at the end). Cause: at 1 Mohm the output time
constant is about 2200 RF cycles, so a 450-cycle run returns mostly its .ic. Fix: a 2500-cycle
scratch run of the same circuit from 0.9 V (0.754 V at the end, 6.8 mV a 200-cycle window still
falling), extrapolated on an exponential through three equally spaced points, settles at 0.683 V;
the deck now starts that row at 0.68 V. After: 0.681 V, within 2 mV of its start, 4.4% PCE.

### 2026-12-24: rfmode 0 against 1 on the bench itself (review R8)

The tt run of rect at -10 dBm, 50 kohm (build/signoff/popra.sim.rect, run.sp and cells.spice as
signoff wrote them) was repeated in a scratch folder with every `rfmode=1` of popra_rect turned to
`rfmode=0`, the match unchanged: PCE 59.10% against 58.58% (0.51 pp, inside the 1 pp), Vout
1.717 V against 1.712 V. The port differs more than the PCE: Zin 449 - j1277 ohm against
361 - j1169 ohm, so S11 reads -20.8 dB against -42.1 dB; the match is retuned on the extracted
netlist (which carries no rfmode) once the core is drawn. The rfmode=1 run takes about 70 s, the
rfmode=0 run 8 s.

### 2026-12-25: device peaks of the core against the lv ratings

The architecture ("Device ratings") holds every lv MOS to |Vgs| <= 1.65 V and |Vds| <= 1.65 V, and
the first-cut figures above left the core's devices "to be checked against the lv limits". The rect
bench now also saves the stage nodes A1..A3, B1..B3, V1, V2 and VRECT (all labelled in the top cell,
so they keep their names in the extracted netlist) and writes them into rect.txt;
`popra.measure.terminal_peaks` takes the peak |Vgs|, |Vgd| and |Vds| of each device in a list over
the 200-cycle window, and the rect post prints the largest over the core's 12 MOS as vgs_peak_v,
vgd_peak_v and vds_peak_v, with the device that sets each on a line of its own (`worst vgd: MN3a`).
|Vgd| is printed beside the two named ratings because each device's drain and source trade places
every RF cycle: the gate sees the other end of the channel through the same oxide, and it is the
largest of the three in every run. Figures on the extracted core, -10 dBm into 50 kohm, each
`signoff sim signoff/popra.toml rect --corner C --at pin_dbm=-10 --at rload=50e3 --out
build/peaks/rect` (tt 62 s; ss_cold 66 s and ff_hot 68 s, two at once, on a loaded machine):

| corner | vgs_peak_v | vgd_peak_v | vds_peak_v | vout_v | PCE |
|---|---|---|---|---|---|
| tt | 0.660 (MN1b) | 0.721 (MN3a) | 0.660 (MN1a) | 1.716 V | 58.80% |
| ss_cold | 0.687 (MN1b) | 0.747 (MN3a) | 0.687 (MN1a) | 1.736 V | 60.24% |
| ff_hot | 0.622 (MN2a) | 0.686 (MN3a) | 0.622 (MN2b) | 1.625 V | 52.75% |

Each stage's A and B swing about 0.72 V in antiphase around the stage's mid-rail, so every device
sees close to the same peaks; the bare core holds about 0.9 V of margin at -10 dBm. At tt into
100 kohm (vout_100k's conditions) the peaks are 0.752, 0.803 and 0.752 V (MN3a, MN3a, MN3b).
Scratch, tt, 50 kohm, where the bare core would leave its rating without a limiter:

| pin | vgs_peak_v | vgd_peak_v | vds_peak_v | vout_v | PCE | run |
|---|---|---|---|---|---|---|
| -5 dBm | 0.948 | 1.018 | 0.948 | 2.487 V | 39.3% | the bench as committed, 56 s |
| 0 dBm | 1.229 | 1.319 | 1.229 | 3.168 V | 20.5% | scratch deck, first guess 3.3 V, 480-cycle start, 58 s |
| +5 dBm | 1.573 | 1.697 | 1.573 | 3.983 V | 10.2% | scratch deck, first guess 3.75 V, 480-cycle start, 68 s |

The worst device is MN3a (|Vgd|) and MN3b (|Vds|) at all three. |Vgd| crosses 1.65 V between
0 and +5 dBm (about +4.4 dBm by linear interpolation); |Vgs| and |Vds| are still inside at +5 dBm.
The bench as committed fails at 0 dBm: its first guess (2.4 V at -10 dBm scaled with the square
root of the power, 5.4 V here) is far above the settled 3.17 V, the extrapolation caps each node's
step on its own and hands over V2 at about 3.57 V, above VRECT at 1.23 V, and stage 3 stays latched with
the output falling through the window (vout_v 0.50 V, drift 37%, PCE 0.4%). No row runs above
-10 dBm; a bench for the absolute maximum input power needs a first guess that holds at 0 dBm.
The scratch decks were benches/rect.sp with `.param vg=3.3` (3.75 at +5 dBm) and `.param npre=480`,
each run as the rect bench of a scratch copy of signoff/popra.toml's library, cell and spice keys.

Tests: test_terminal_peaks_*, test_worst_device_in_either_order, test_rect_peaks_*,
test_rect_devices_are_the_schematic_s (RECT_DEVICES against design/popra_rect.spice).
Guarded by: rows rect_vpeak_gs, rect_vpeak_gd, rect_vpeak_ds (max 1.65 V, -10 dBm into 50 kohm,
every corner).

## Layout of popra_rect

The core is drawn by layout/popra_rect.py (klayout.db with the kit's SG13_dev PCells: nmos, pmos,
ntap1, cmim; `make layout` writes build/gds/popra_rect.gds) and judged by signoff/popra_rect.toml
(kind analog: the kit's KLayout DRC, Magic extraction, netgen LVS, one row on the extracted core).
signoff/popra.toml gives popra_rect its layout key, so the rect and irev rows simulate the
extracted core. doc/popra_rect_layout.png (`make layout-png`) shows it.

### 2026-12-24: floorplan

- Symmetry. Every stage is two inverters, each the mirror image of the other about the axis
  x = 0: the "a" half (drain A, gate B) on the left, the "b" half on the right. Each coupling pair
  CCka/CCkb is a mirrored pair beside its stage, top plates fed by TopMetal1 strips from RFP (left
  edge) and RFN (right edge) that are mirror images, 4 um wide and of equal length, so the published
  design's loss to an asymmetric feed has no counterpart here. The six drain-to-gate Metal3
  cross-coupling wires have equal lengths; the A and B wires of a stage run 0.8 um apart in y, the
  only departure from the mirror.
- Stack. Stage k sits at y = 28 (k - 1) um, nMOS (8 um, 4 fingers of 2 um) below, pMOS (16 um,
  8 fingers) above, the fingers of both joined in poly between them and contacted there (0.16 um
  Cont with 0.11 um or more of poly around it, Metal1 pad to a Metal2 stub at the axis). The lower
  rail V(k-1) and upper rail Vk are Metal1 bars across both halves, so stage k's upper rail and
  stage k+1's lower rail are the same net and are joined by one Metal4 riser each (V1, V2), which
  carries the net on to its hold capacitor. Each pMOS n-well holds its own 1 um ntap1 on its own
  source rail Vk, as in the schematic.
- Substrate. Each stage, both halves, sits inside its own p+ guard ring (0.6 um Activ, pSD,
  contacts at 0.5 um pitch, Metal1), the first stage included; the three rings are joined by Metal1
  columns on both sides, which also take VSS up to the joined Metal5 bottom plates of the hold
  capacitors. Every nMOS is within about 10 um of a ring (LU.b: 20 um).
- Hold capacitors (first drawing; 25 x 100 um since, entry "hold capacitors reshaped" below). The three 50 x 50 um cmim (bottom plate VSS, top plate V1, V2, VRECT) stand in
  a row above stage 3, their Metal5 bottom plates joined into one plate; the Metal4 risers reach
  the top plates through TopVia1 pads below the row.
- Area (first drawing): 157.2 x 143.6 um = 22 574 um2 (CELL.area_um2 of the lvs check), inside the 0.05 mm2 budget;
  the hold row sets the width, the stage column with its coupling pairs is 91 um wide.

### 2026-12-24: DRC and LVS

Runs: `signoff run signoff/popra_rect.toml --only drc,lvs`, then the whole `signoff run
signoff/popra_rect.toml -j 1`.
- The kit's KLayout deck reported zero errors on the first GDS (density rules are not run on a
  block without density = true, antenna rules are not run).
- LVS first failed before any layout question: "the schematic holds ideal elements, which can't be
  drawn: XPFP, XPFN, XPB1a, XPB1b, ...". Cause: the schematic still carried its eight estimated
  wire loads (cparasitic). Fix: they are taken out of design/popra_rect.spice, which stays the LVS
  reference with the same nets and devices. LVS then matched at once: 12 MOS drawn as 72 fingers
  of 2 um, 9 cap_cmim.

### 2026-12-24: Magic DRC (`make drc-magic`)

Magic's full DRC of the same GDS with the kit's tech file (read after `gds readonly true`,
layout/drc_magic.tcl) counts 51 error areas, none of which the kit's KLayout deck reports:
- 36 x MIM.e, "MiM cap spacing to unrelated metal6 < 0.6um": four on each of the nine cmim, the
  band inside each MIM edge. Cause: the kit's cmim PCell draws its TopMetal1 plate 0.53 um inside
  the MIM edge, which Magic reads as unrelated Metal6 at less than 0.6 um. A lone 25 x 25 um cmim
  PCell in a scratch GDS gives the same four errors and nothing else, so they belong to the PCell,
  not to the wiring.
- 15 x Slt.c, "Metal6 maximum width without slots < 30": on the three 50 x 50 um hold capacitors,
  whose PCell draws a solid 48.9 um TopMetal1 top plate; the 25 um coupling capacitors are under
  the limit. Magic applies its wide-metal slot rule to the MIM top plate; the kit's deck, which
  signoff runs, does not. Splitting each hold capacitor into smaller cmim in parallel would clear it
  at the cost of a schematic change; not done in this cut.
Count: magic_drc_errors = 51, all of these two kinds.

### 2026-12-24: extracted wiring capacitance

`signoff extract signoff/popra_rect.toml popra_rect` (capacitance only): 178 fF of wiring
capacitance in all (130 fF of it to VSS, mostly the hold capacitors' risers, rails and rings).
The two halves agree: RFP 18.07 fF and RFN 18.07 fF in all (11.53 fF each to VSS, about 2 fF to
each of its three stage nodes); A1/B1 17.81/17.81 fF, A2/B2 18.17/18.13 fF, A3/B3 17.94/17.89 fF.
The schematic's estimates were 10 fF on each feed and 7.2 fF on each coupling plate. The extracted
netlist keeps rfmode=1 on each of its 72 fingers, so it is no faster than the schematic: a rect
run took 387 s at tt and 966 s for two at ss_cold on a machine loaded by other runs.

### 2026-12-24: L-match retuned on the extracted core (review R6)

Runs: `signoff sim signoff/popra.toml rect --corner tt --at pin_dbm=-10 --at rload=50e3` (tt,
-10 dBm, 50 kohm), before and after the retune. The new values come from the extracted port's
Zin (L-match formula with the inductor's Q_L = 40 loss, as for the schematic).

| netlist | L a leg (nH) | shunt C (pF) | PCE (%) | S11 (dB) | Zin (ohm) |
|---|---|---|---|---|---|
| schematic, wire-load estimates (entry "L-match tuning" above) | 36.3 | 0.305 | 58.6 | -42.1 | 361 - j1169 |
| extracted core, match unchanged | 36.3 | 0.305 | 59.04 | -38.9 | 367 - j1179 |
| extracted core (RF card), retuned (superseded: entry "The RF card on the extracted core") | 36.6 | 0.302 | 59.10 | -52.1 | 367 - j1178 |

The extracted port is within 2% of the schematic's, so the match hardly moves; the S11 aim of
-15 dB at tt holds with either set.

### 2026-12-24: extracted figures at the corners

With the RF card on every extracted finger and the one-analysis rect deck of that tree; the
figures of the product as it stands are in "Drawn core with the blocker" and the README table.
Runs (match as retuned): `signoff sim signoff/popra.toml rect --corner ss_cold --at pin_dbm=-10
--at rload=50e3,100e3 -j 1`, the same at ff_hot, and `signoff sim signoff/popra.toml irev
--corner ff_hot` (popra_sw still its schematic).

| figure | tt | ss_cold | ff_hot | schematic (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| pce_50k (%, -10 dBm, 50 kohm) | 59.10 | 60.07 | 53.09 | 58.6 / 59.6 / 52.7 |
| vout_100k (V, -10 dBm, 100 kohm) | 2.032 | 2.141 | 1.863 | 2.02 / 2.13 / 1.86 |
| s11 (dB, 50 kohm) | -52.1 | -22.0 | -20.7 | -42.1 / -23.9 / -21.2 |
| irev (nA, 1.32 V; rectifier share) | | | 15.07 (13.58) | 14.5 (13.6) at ff_hot |

Every binding rectifier row holds on the extracted core with a wide margin (pce_50k at least 18%,
vout_100k at least 1.0 V, s11 at most -10 dB, irev at most 100 nA). The tt figure at 100 kohm is
from `signoff sim signoff/popra.toml rect --corner tt --at pin_dbm=-10 --at rload=100e3` (429 s);
the stretch rows were not run on the extracted core here.

### 2026-12-24: The RF card on the extracted core (review R8)

Seen: a whole run of signoff/popra.toml on the drawn core (CI of the tree at 905764b) ended SIGNOFF
FAIL after 3213 s; each extracted rect run took 6.5 to 9 minutes, and the chain, with about six
times the RF cycles of a rect run, runs on the same extracted core at every corner. Cause:
signoff's extraction copies the schematic's `rfmode=1` onto each of the 72 extracted fingers
(the schematic has 12 multi-finger devices), and the RF card's internal gate and substrate nodes
make each finger a stiff sub-network. The drawn core with `rfmode` removed from the schematic
extracts with no rfmode (`signoff extract signoff/popra.toml popra_rect`, scratch copy).

Runs, `signoff sim signoff/popra.toml rect --corner tt --at pin_dbm=-10 --at rload=50e3` on
scratch copies of the tree (one-analysis deck of that tree unless said):

| netlist, card | L a leg (nH) | shunt C (pF) | PCE (%) | Vout (V) | S11 (dB) | Zin (ohm) | run time |
|---|---|---|---|---|---|---|---|
| extracted, rfmode=1 a finger (entry above) | 36.6 | 0.302 | 59.10 | 1.717 | -52.1 | 367 - j1178 | 6.5-9 min |
| extracted, default card | 36.6 | 0.302 | 59.105 | 1.719 | -26.8 | 422 - j1243 | 24 s |
| extracted, default card, two-analysis deck, retuned (benches/lmatch.sp now) | 35.93 | 0.315 | 58.88 | 1.717 | -53.7 | 423 - j1246 | 40 s |
| schematic, rfmode=1, ng=1 (one finger a device; `--schematic`) | 36.6 | 0.302 | 56.71 | 1.684 | -31.3 | 358 - j1153 | 87 s |
| schematic, rfmode=1, ng=4 / 8 (as drawn; `--schematic`) | 36.6 | 0.302 | 58.74 | 1.713 | -18.9 | 438 - j1265 | 79 s |

Choice: the rectifier MOS (and the blocker's replica, which must track them) use the kit's
default card. R8 asked for the RF card at lengths where the two cards agree within 1 pp of PCE:
at the drawn 0.2 um they agree within 0.34 pp on the schematic (sweep 5 above) and within
0.01 pp on the extracted core, and the chain with the blocker on 72 RF fingers would take hours
a corner. Drawing fewer, wider fingers (12 extracted devices) was tried on the schematic and
lost 2 pp of PCE for no gain in schematic run time; it was not drawn. What the cards do not
agree on is the port: the RF card reads about 55 ohm less resistance and 65 ohm less reactance,
so the L-match is tuned on the card that the sign-off simulates, and the RF card's S11 with the
new values is recorded below as a cross-check.

The retune: the lumped L-match formula on the measured port Zin gave 36.33 nH and 0.315 pF, but
the bench read S11 -26.8 dB with them: the source-side impedance that the bench measures was
0.16 + j5.23 ohm off the formula's, the series inductors' phase error at the bench's fixed step of
a fortieth of a period. Solving the formula for the measured value less that offset gave 35.93 nH
and 0.315 pF: S11 -53.7 dB.

Cross-check with the RF card: a scratch copy of commit 538c47b with `rfmode=1` put back on the
twelve MOS of design/popra_rect.spice (`make layout`, then the same rect run; 10 min 56 s) gave
PCE 58.66%, Vout 1.712 V, S11 -27.4 dB, Zin 368 - j1182 ohm with the new match: 0.22 pp of PCE
from the default card's 58.88%, and S11 well under the -10 dB limit and the -15 dB aim with either
card.

### 2026-12-24: planted layout fault

tests/faults/near_gate_landing.patch (a [[fault]] of signoff/popra_rect.toml, build `make layout`,
fails `lvs`): the landing via of each cross-coupling wire takes the wrong sign of x, so each drain
wire lands on its own half's gate stub, every inverter's gate is its own drain and no stage is
cross-coupled, with the same devices and sizes. On a copy of the tree with the patch applied,
`make layout` and `signoff run signoff/popra_rect.toml --only drc,lvs` gave DRC pass and LVS fail
("devices wired differently in the layout: sg13_lv_pmos on a3 a3 vrect, ...").

### 2026-12-24: whole run of signoff/popra_rect.toml

`signoff run signoff/popra_rect.toml -j 1` (1390 s on a loaded machine) ended in `SIGNOFF PASS
popra_rect`: lock (with the note "this configuration includes no locked *.limits.toml, so its
limits are its own"), drc, lvs, pex (popra_rect.wiring_fF = 178.0), spec (pce_50k_core worst
53.09% at ff_hot, best 60.07%, at least 18%; mismatch not simulated) and the planted fault (caught
by lvs) passed; lef, rebuilt and goals had nothing to judge. popra_rect.area_um2 = 22 574.

### 2026-12-24: hold capacitors reshaped to 25 x 100 um (Magic's Slt.c)

- Seen: `make drc-magic` on commit 538c47b counted magic_drc_errors = 51: 36 MIM.e and 15 Slt.c
  ("Metal6 maximum width without slots < 30"), the Slt.c on the 48.9 um TopMetal1 top plates of
  the three 50 x 50 um hold capacitors XCHV1, XCHV2, XCHVRECT (entry "Magic DRC" above).
- Cause: Magic's tech file applies `maxwidth *m6 30000 bend_ok` to the cmim top plate, which
  the kit's KLayout deck does not; bend_ok judges the narrower side, so a plate over 30 um in both
  directions fails.
- Choice: one cmim of the same area (2500 um2) per hold capacitor, 25 um wide and 100 um long,
  instead of four 25 x 25 um in parallel. MIM.e is four error areas per cmim, whatever its size:
  a scratch GDS of four 25 x 25 um PCell cmim on one Metal5 plate gave magic_drc_errors = 16, all
  MIM.e (layout/drc_magic.tcl on it). Four-way splits would have taken the count to 72 (36 more
  MIM.e); one long cmim keeps it at 36. The PCell draws its top plate 23.94 x 99.54 um, under 30 um
  on its narrow side. Capacitance: 1.5 fF/um2 over the same area plus 40 aF/um over 250 um of
  perimeter instead of 200 um, 3.76 pF each as before (+2 fF). The row of three (x = -28, 0, 28 um,
  3 um between MIMs, one joined Metal5 bottom plate on VSS) is 82.2 um wide, inside the stage
  column's 91 um, so the core is now 91.0 x 193.6 um = 17 618 um2 (was 157.2 x 143.6 um =
  22 574 um2); the stages, their mirrored halves and the equal-length RF feeds are unchanged.
  design/popra_rect.spice: `cap_cmim w=25u l=100u` on XCHV1, XCHV2, XCHVRECT.
- After: `make drc-magic` counts magic_drc_errors = 36, all MIM.e (four on each of the nine cmim,
  drawn by the PCell). tests/faults/near_gate_landing.patch was regenerated (its hunk moved one
  line; the same slip) and applies with `patch -p1 --dry-run` to a copy of the tree.
- `signoff run signoff/popra_rect.toml -j 2` ended in `SIGNOFF PASS popra_rect`: drc, lvs (21
  devices and 4 ports match), pex, spec, faults (near_gate_landing caught by lvs); area_um2 =
  17 618, wiring_fF = 182.4. The same run on a copy of commit 538c47b gave area_um2 = 22 574,
  wiring_fF = 178.0.

Extracted core at -10 dBm into 50 kohm, before (copy of 538c47b) and after. tt from `signoff sim
signoff/popra.toml rect --corner tt --at pin_dbm=-10 --at rload=50e3`; ss_cold and ff_hot from the
pce_50k_core row of `signoff run signoff/popra_rect.toml -j 2` (its post.log of each corner).

| corner | PCE before (%) | PCE after (%) | vout before (V) | vout after (V) | S11 before (dB) | S11 after (dB) |
|---|---|---|---|---|---|---|
| tt | 58.877 | 58.877 | 1.7166 | 1.7166 | -53.70 | -53.16 |
| ss_cold | 60.247 | 60.248 | 1.7364 | 1.7364 | -24.75 | -24.77 |
| ff_hot | 52.869 | 52.868 | 1.6268 | 1.6268 | -21.93 | -21.91 |

The hold capacitance did not change, so the figures hold within 0.002 pp; the tt S11 moves 0.5 dB
at the bottom of its notch (Zin 422.77 - j1246.0 ohm before, 422.64 - j1245.9 ohm after), with
the match unchanged. Not run after the change: the whole signoff/popra.toml (rect at 100 kohm,
irev, the chain), crossings, mismatch.

### 2026-12-24: MIM top plates 0.6 um inside, TopMetal2 bridges (Magic's MIM.e)

- Seen: `make drc-magic` on commit 4e960b5 counted magic_drc_errors = 36, all "MiM cap spacing to
  unrelated metal6 < 0.6um (MIM.e)", four on each of the nine cmim. The kit's KLayout deck (drc of
  `signoff run signoff/popra_rect.toml`) found none.
- Probes: scratch GDS of a lone 25 x 25 um kit cmim, flattened, its TopMetal1 plate replaced, each
  checked with layout/drc_magic.tcl and the kit's run_drc.py --no_density. With the plate as the
  PCell draws it (0.53 um inside the MIM edge), Magic counted 4 and KLayout none. With the plate
  0.6, 0.8 or 0.95 um inside, Magic counted 0 (KLayout, run at 0.6 um, none). With the plate flush
  with the MIM edge or 0.6 um beyond it, Magic counted 4. With the plate 0.6 um inside and a
  TopMetal1 wire joined to it across the MIM edge, Magic counted 1, where the wire crosses.
- Cause: the kit's Magic deck (ihp-sg13g2-drc.tech, its layers derived in ihp-sg13g2-cifout.tech)
  grows by 0.6 um all plain TopMetal1 that it does not take for part of the MIM contact, and flags
  where that meets the MIM. On GDS input, Magic makes the MIM contact from the Vmim array grown by
  0.36 um (ihp-sg13g2-cifin.tech), which ends 0.59 um inside the MIM edge on the 25 um wide PCells.
  A plate at 0.53 um leaves a 0.06 um ring of plain TopMetal1 over the MIM, and the probes show that
  such metal is flagged even when it is joined to the plate. The kit's KLayout MIM.e is a
  separation of TopMetal1 from MIM, which does not see metal that overlaps the MIM.
- Fix (layout/popra_rect.py): each cmim is a cell of the project's own (popra_cmim_25x25,
  popra_cmim_25x100), the kit's PCell copied with its MIM, Metal5 plate and Vmim array as drawn and
  its TopMetal1 plate 0.6 um inside the MIM edge. No TopMetal1 crosses a MIM edge. Each coupling
  plate reaches its RF feed strip by a TopMetal2 bridge 5 um wide, with 3 x 2 TopVia2 on the plate
  and 2 x 2 on the feed strip; the six bridges are mirror images in pairs. Each hold plate reaches
  its TopVia1 through a TopMetal1 pad below the MIM (1.64 um from both plates, TM1.b) and a
  TopMetal2 bridge 3.86 um wide with 2 x 2 TopVia2 at each end. Sizes from the kit's KLayout deck:
  TopVia2 0.9 um square (TV2.a), 1.06 um apart (TV2.b), enclosed by 0.5 um of TopMetal1 and of
  TopMetal2 (TV2.c, TV2.d); TopMetal2 at least 2 um wide and 2 um apart (TM2.a, TM2.b). A scratch
  GDS of one such cmim with its bridge gave Magic 0 and KLayout none, and Magic extracted it as
  cap_cmim w=25u l=25u with the pad outside the MIM as its top plate.
- Resistance: the kit's Magic extraction figures give 1.1 ohm a TopVia2 and 11 mohm/sq of
  TopMetal2, so a coupling bridge puts about 0.5 ohm in series with its 0.94 pF (192 ohm at
  880 MHz), where the TopMetal1 stub had about 0.01 ohm. Even with the port's whole current
  (0.69 mA peak: 100 uW into 423 ohm) through one capacitor on each side, 0.5 ohm dissipates
  0.23 uW, 0.23% of the input power. The extraction is capacitance only, so no run includes it.
- Capacitance, from the netlists of `signoff extract signoff/popra_rect.toml popra_rect` on commit
  4e960b5 and on a scratch copy with the 0.6 um plates and the old TopMetal1 straps, and signoff's
  netlist of the run below: wiring 182.4 fF before, 206.1 fF with the plates alone, 214.1 fF with
  the bridges. The plates add about 1.75 fF from each coupling top plate to its own bottom plate
  (RFP to a1 2.04 fF before, 3.80 fF after) and 4.3 fF from each hold top plate to VSS, in parallel
  with the capacitor (0.2% and 0.1% of it). The bridges add 1.8 fF from each feed to VSS (11.6 to
  13.4 fF), 0.3 fF from RFP to V1 and from RFN to VRECT, 1.0 fF from each hold plate to VSS and
  0.25 fF each on a3 to V1 and b3 to VRECT. RFP and RFN stay equal, 25.69 fF each in all (18.13 fF
  before).
- After: `make drc-magic` counts magic_drc_errors = 0. `signoff run signoff/popra_rect.toml -j 1`
  on commit 1c1cad7 ended in `SIGNOFF PASS popra_rect`: drc (no violation), lvs (21 devices and 4
  ports match, the nine cap_cmim at their old w and l), pex (wiring_fF = 214.1), spec and the
  planted fault near_gate_landing (caught by lvs); area_um2 = 17 618 as before.

Extracted core at -10 dBm into 50 kohm, before (entry "hold capacitors reshaped" above) and after.
tt from `signoff sim signoff/popra.toml rect --corner tt --at pin_dbm=-10 --at rload=50000`;
ss_cold and ff_hot from the pce_50k_core row of that signoff run (post.log of each corner).

| corner | PCE before (%) | PCE after (%) | vout before (V) | vout after (V) | S11 before (dB) | S11 after (dB) |
|---|---|---|---|---|---|---|
| tt | 58.877 | 58.802 | 1.7166 | 1.7155 | -53.16 | -37.66 |
| ss_cold | 60.248 | 60.240 | 1.7364 | 1.7363 | -24.77 | -26.55 |
| ff_hot | 52.868 | 52.753 | 1.6268 | 1.6250 | -21.91 | -20.94 |

The port moved from 422.6 - j1245.9 ohm to 415.5 - j1236.8 ohm at tt, off the bottom of the notch
that the match was tuned to; the match was not retuned, and S11 stays under the -10 dB limit and
the -15 dB aim at every corner.

tests/faults/small_coupling_cap.patch was regenerated for the new script: stage 1's RFP capacitor
is a 7.9 x 7.9 um cell of the same kind, bridged to its feed like the others, and the schematic
hunk is unchanged. On a copy of commit 1c1cad7, `patch --dry-run -p1` and then the patch applied;
`make drc-magic` counted 0, the extraction held `cap_cmim l=7.9u w=7.9u` from RFP to a1, and
`signoff sim signoff/popra.toml model --corner tt` (on one core) missed model_pce with
pce_err_pp = 11.45 (at most 3; 11.1 before), so the fault is still caught. Not run after the
change: the whole signoff/popra.toml (rect at 100 kohm, irev, the chain), crossings, mismatch.

## Layout of popra_sw

### 2026-12-25: popra_sw drawn (layout/popra_sw.py), first cut
The pass arrays face each other across the axis with their drain columns aligned, so that X is one
short, wide bar; each n-well on its own rail (MPA and DAP on VSTOR, MPB and DBP on VLOAD, 1.96 um
apart, NW.b1 1.8); each driver at its gate bar's end; ports labelled on Metal2 (VSTOR, VLOAD,
SWON) and Metal1 (VSS). signoff/popra_sw.toml's row is the off-current (sw_ioff, benches/swoff.sp:
both directions, SWON low; at most the locked irev_load's 15 nA at ff_hot), since neither the
specification nor the architecture states an on-resistance limit. `signoff run
signoff/popra_sw.toml -j 2`: KLayout DRC no violation, LVS 6 devices and 4 ports match, 157.5 fF
of wiring, sw_ioff 1.4635 nA (schematic 1.4655 nA); Magic DRC 0. With SWON tied to vdd (scratch)
the bench printed ioff_na 1.31e5 and both open flags 0: the row fails for a closed switch.
Slip found while drawing: a wide ptap1 insets its Metal1 by 0.21 um at its ends, so a driver
nMOS's outer source column stopped 0.04 um short of the tie's Metal1; a Metal1 bar joins both
source columns onto the tie (guarded by lvs and drc).
Found after: in 40 fingers of 10 um each pass device extracted as 40 transistors (86 MOS in all,
6 in the schematic), and with popra_sw's layout key in signoff/popra.toml the monitor bench's 108
runs took 1,604 s against 960 s on the schematic (`signoff sim signoff/popra.toml monitor swrev
hold iq irev -j 6`, rows all met; irev_load 7.68 nA at ff_hot). Hence the 8 fingers of the next
entry.

### 2026-12-25: 8 fingers of 50 um; a rail sheet over X raised irev_load
Seen: with each pass device redrawn as 8 fingers of 50 um (22 extracted MOS, 86 with 40 of 10 um)
and its sources strapped on one Metal3 sheet over the array, `signoff sim signoff/popra.toml swrev
hold -j 2` gave irev_load 12.7 nA at ff_hot (7.7 nA before) and hold stopped at ff_hot (timestep
too small at SWON). Cause: the sheet put 115 fF between X and each rail (28 fF before); the row's
window opens 1 us after the opening, while X still falls, and reads that coupling's current from
VLOAD (5.4 nA with no switch wiring, 7.8 nA with the coupling set back to 28 fF; scratch reruns of
the ff_hot deck). Fix: each source column on its own 0.7 um Metal3 strap beside the drains' Metal2
straps, Metal2 pads (not lines) on the sources: 60 fF. Figure after (same run): irev_load 10.1 nA
at ff_hot (limit 15), held_closed 1 at all three corners, 71 s of CPU for both benches (112 s
before); sw_ioff 1.4095 nA at ff_hot (1.4635 before), `signoff run signoff/popra_sw.toml -j 2`.
Guarded by: rows irev_load and sw_ioff.

### 2026-12-25: planted layout slip in the switch
tests/faults/sw_wells_joined.patch starts each pass array's n-well box on the far side of the axis,
so that the two wells merge: MPB's well is then tied to VSTOR as well as to VLOAD, and the well
joins the two rails. signoff/popra_sw.toml's [[fault]] (build `make layout`, fails lvs): `signoff
run signoff/popra_sw.toml -j 2` ends SIGNOFF PASS with faults 1 of 1 passed; the fault's own run
fails lvs with "the ports VSTOR and VLOAD are shorted".

## Layout of popra_rb

### 2026-12-25: popra_rb drawn (layout/popra_rb.py), first cut
Rows of devices, each with a Metal3 channel under it; nets that reach several rows rise on Metal4
spines near their pins. The replica's stages as the core's: each b half the mirror image of the a
half about one axis, mirrored RFP/RFN spines beside the outer capacitors. MR cannot share a well
with M2 and M2B (VSTOR against VREP), so each of M2 and M2B is split in two 1.5 um halves drawn
as mirror images either side of MR (the centroids fall on MR's); MS2 in two halves about MNA and
MS1 with a dummy nMOS at each end; MP2 in two 4-finger halves about MP1. The pass pair side by side,
each well on its own source, X one Metal3 track. The schematic lost its estimated wire loads.
`signoff run signoff/popra_rb.toml -j 2`: SIGNOFF PASS (KLayout DRC 0, LVS unique match with the
two dummies dropped, 601 fF of wiring), Magic DRC 0, 93.37 x 148.81 um. Row rb_ron (benches/
rbron.sp: the pair closed by its own replica at the -10 dBm port amplitude, 50 uA, VSTOR 1.05 V,
printed only while both gates are low; at most the pass pairs' 200 ohm budget): 135.8 ohm
(ss_cold), 110.1 (tt), 93.7 (ff_hot), the same on the schematic (extraction carries capacitance
only). With the RF removed the bench prints rb_closed = 0 and no resistance.
Found with it: the schematic named two devices XMP2 (the reference's lv pMOS and the second
stage's hv pMOS); the second stage's pair is now XMNY, XMPY (popra/measure.py's device groups
and their tests follow).

### 2026-12-25: the extracted replica trips 2 dB late (popra_rb's layout key)
Seen: a copy of signoff/popra.toml with popra_rb's layout key, `signoff sim signoff/popra.toml
trip --corner tt --samples 0 --at pin_hi_dbm=-17.3,-15.3,-14.3 --at pin_lo_dbm=-19.7`: at
-17.3 dBm (the core's 3 uA) the extracted blocker stays open, VREP settling 29 mV under VSTOR,
where the schematic closes in 153 ns with VREP 93 mV over; it closes at -15.3 dBm (266 ns) and
-14.3 dBm (175 ns); it opens 769 ns after the step to -19.7 dBm (548 ns on the schematic).
Cause: each replica gate node (RA1 to RB3) carries about 7 fF of wiring (the coupling
capacitor's Metal5 plate, tracks, coupling over the wells), which divides the RF across the
48 fF coupling capacitor; the estimated loads put nothing there. Scratch schematic runs with
capacitance on RA/RB alone reproduce it: 9 fF gives VREP 29 mV under, 4 fF already leaves the
pair open at 400 ns, about 14 mV of VREP a fF. The other extracted loads (VREP about 40 fF, RV1 and
RV2 about 27 fF, C 15 fF, Y 22 fF, GA and GB 56 to 59 fF) do not decide the closing.
Also: each 40-finger pass device extracted as 40 transistors (158 MOS against 61 in the
schematic).

### 2026-12-25: retuning the extracted replica (open: popra_rb's layout key)
Each a trip run at tt, -17.3 then -19.7 dBm, extracted popra_rb with a scratch layout key (`signoff
sim signoff/popra.toml trip --corner tt --samples 0`, VREP - VSTOR at 400 ns from a scratch copy of
the bench that prints it); the schematic gives +93.2 mV, closed at 152.8 ns, open 548 ns after
the step.
1. The first cut: +17.4 mV at 400 ns, open.
2. The replica's coupling capacitors turned (TopMetal1 plate on RA/RB): +11.2 mV, open (Magic gave
   RA/RB 0.4 fF more to the substrate and 0.5 fF less from RFP). Turned back.
3. Coupling capacitors 6.0 um: +27.0 mV turned, +32.6 mV as drawn; open.
4. With the pass pair in 8 fingers of 50 um and the RA/RB tracks nearest their row: couplings of
   6.5, 7.0 and 8.0 um give +44.6, +55.6 and +70.5 mV, all open (at 8.0 um C only 0.46 V at
   400 ns).
5. Spines 2 um apart (RV1-RV2 coupling 14.2 to 7.6 fF), with 8.0 um couplings: +70.6 mV; 2.6 um
   holds (10 fF) add nothing (+70.3 mV). Open.
6. G's tracks 1.5 um from C's and K2's (G-C 3.67 to 0.90 fF, G-K2 2.98 to 1.13 fF): +15.1 mV at
   5.6 um (committed), +42.8 at 6.5 um, +68.0 at 8.0 um. Open.
7. 10.0 um couplings: closes at 364 ns (+60 mV) but does not open at -19.7 dBm (rb_open_lo 0); the
   schematic with 9.0 um couplings does not open either: a larger coupling alone trades the
   closing for the opening.
Cause (scratch runs of the 8.0 um extracted netlist with parasitic capacitors taken out): with
none, it closes by 200 ns and VREP at 100 ns is the schematic's; without the comparator nodes' (C,
G, K2, D2B, Y, GB) it closes between 200 and 300 ns; without the reference's it stays open; without
C's alone it just closes (C 0.89 V at 400 ns). ND drifts from 0.119 to 0.133 V as C rises, which
raises the sinks. The extracted loads are far above the removed estimates: VREP 38 fF (2 estimated),
C 12.5 fF (1), ND 48 fF (1), and RV1 26 fF, RV2 22 fF, G 18 fF, RA/RB 6 to 7 fF that had none.
Committed: the 8-finger pass pair (94 extracted MOS in place of 158; rb_ron 112.2, 138.2 and 95.5
ohm at tt, ss_cold, ff_hot), G kept apart, spines 2 um apart; 93.37 x 190.75 um; `signoff run
signoff/popra_rb.toml -j 2` SIGNOFF PASS, Magic DRC 0. With the layout key (scratch) the trip
does not close at -17.3 dBm (VREP +15.1 mV) and weak_closed misses at every corner (weak_net and
weak_changes met), so signoff/popra.toml still simulates popra_rb's schematic, now without its
estimated wire loads; signoff/pending, popra_rb_extracted. Next: a comparator row with C's track
(45 um now) and VREP's span short, ND's wiring short, then the coupling size checked against both
the closing and the opening.

### 2026-12-25: C on one short track; the coupling size against both trip edges
Each `signoff sim <scratch copy of signoff/popra.toml with popra_rb's layout key> trip --corner tt
--samples 0 --at pin_hi_dbm=-17.3 --at pin_lo_dbm=-19.7 -j 1` (closed_hi / open_lo; dV = VREP -
VSTOR and C's voltage at 400 ns, from a scratch copy of the deck; each net's capacitance the sum
of the extracted C elements on it):
1. The committed first cut: C 12.55 fF, VREP 41.25, ND 52.80, G 18.39; 0 / 1, dV +15.2 mV, C 0.096 V.
2. MK2, MNY, MPY and MSB to the left of the M2 halves (MH, MK3/MK4, MRH to the right): C 15.45 fF
   (its track ran beside VREP's and Y's); 0 / 1.
3. C's track nearest the row, 0.6 um off it (D2B's track alone had given C 3.9 fF): C 6.44 fF;
   0 / 1.
4. The start-up device turned so that ND's track is 36 um, not 85: ND 43.23 fF; 0 / 1, dV +14.4 mV,
   C 0.111 V. Committed (93.87 x 190.91 um; `signoff run signoff/popra_rb.toml -j 2` SIGNOFF PASS,
   Magic DRC 0).
5. The row mirrored (second stage at the right end): Y 17.5 fF (20.9) but C 7.06, G 22.54 fF;
   reverted.
With C at 6.4 fF the replica itself holds VREP only 14 mV over VSTOR at 400 ns, under the
comparator's 24 mV: the rest is the coupling size, a circuit change, tried in scratch copies of
the schematic and the layout: 6.5, 7.0, 7.5 um couplings give dV +40.0, +49.8, +57.0 mV and C 0.29,
0.40, 0.53 V, none closes; 8.0 um closes after 400 ns and does not reopen at -19.7 dBm. At 7.5 um
with parasitics taken out: C's alone, closes at 383 ns, opens 970 ns after the step; C's and Y's,
362 and 465 ns; every comparator node's, 239 and 509 ns. Next: 7.5 um couplings with about 6 fF
less on C (MPY into MR's group beside a matching dummy; the VREP and VSTOR well taps out of C's
span) and less on Y (MSW's gate and the close logic's inverter near the second stage).

## popra_bias

Block: `design/popra_bias.spice` (ports VSTOR VSS VREF IBP RDY); bench: `benches/startup.sp`.
Scratch sweeps ran as plain ngspice decks outside the repository (schematic, kit corner libraries
as signoff writes them, `method=gear reltol=1e-4`, one thread); the start-up row ran through
`signoff sim signoff/popra.toml startup --corner CORNER`. Mismatch is the kit's `_mismatch`
libraries with `.option seed=1..60` at tt, 27 C, popra_bias alone at 1.2 V.

### 2026-12-24 - figures of the first cut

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

### 2026-12-24 - the lv nMOS threshold at long L sets the circuit's levels

Seen: a device sweep (5 nA diode, tt 27 C) gave Vgs 0.10 V for sg13_lv_nmos 2u/5u and 0.46 V for
sg13_hv_nmos 2u/2u; 10 nA in the unit pMOS 1u/4u needs Vsg 0.31 V (0.36 V at ss_cold).
Choice: the multiplier's nMOS pair at L = 10 um sits 0.1-0.2 V above VSS, so the multiplier works
from about 0.45 V; VREF = Vgs(hv) - Vgs(lv) lands near 0.37 V with the follower's body effect.

### 2026-12-24 - VREF temperature drift: sizing of the hv diode and the lv follower

Seen: hv 2u/2u with lv follower 4u/2u gave VREF 0.3759 / 0.3735 / 0.3676 V at 0 / 27 / 70 C (tt),
-8 mV: the hv diode's CTAT slope exceeded the follower's.
Cause: the deeper a subthreshold device sits (larger W/L at the current), the more negative its
Vgs temperature slope; the hv device was the deeper one.
Fix: hv diode shallower and larger (3u/12u, 36 um2, also for matching), follower 5u/2u (10 um2).
After: 0.3887 / 0.3895 / 0.3892 V before the cascode below; 0.3757 / 0.3749 / 0.3712 V in the
final circuit (the cascode moved the follower's drain; -1.2% over 0 to 70 C at tt).

### 2026-12-24 - VREF moved with VSTOR through the follower's drain

Seen: VREF 0.3895 V at 1.2 V, 0.3750 V at 0.6 V (tt, DC sweep of VSTOR): -3.7%. With the
follower's drain on a fixed 1.2 V source instead of VSTOR, the same sweep moved VREF by -0.25%.
Cause: drain-induced threshold shift of the lv follower, whose drain was VSTOR; a longer follower
(10 um) still moved VREF 2.2%.
Fix: an lv diode (2u/5u) stacked on the hv diode lifts the feed node C about 0.16 V above A, and an
lv cascode (10u/1u, gate C) holds the follower's drain FD near C.
After: VREF 0.3765 V at 1.2 V, 0.3758 V at 0.9 V (tt, -0.2%); ss_cold feed headroom 127 mV.

### 2026-12-24 - RDY: headroom detector plus settling delay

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

### 2026-12-24 - start-up: leakage-held X, hv injector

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

### 2026-12-24 - start-up bench stopped at the RDY edge (timestep too small) - open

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
Later (integration, 2026-12-24): with the monitor as committed in "First cut of the whole chain at
typical", `signoff sim signoff/popra.toml startup --corner C` finished at all three corners:
bias_ratio 1.000 at tt (9.97 nA), ss_cold (6.97 nA) and ff_hot (16.36 nA). The floating node NN
was not changed; the run finishing is no proof that it cannot stop again, so NN stays on the list
of popra_mon items below.
Later (crossings, 2026-12-24): the bench stopped again at two crossings on the Schmitt trigger's
snap; startup.sp now sets chgtol 1e-17 and trtol 1 as the monitor bench does, and finishes at all
four crossings and the three corners ("Corners closed", entry "the startup stops at ss_cold_typ and
ff_wcs were the Schmitt trigger's snap").

### 2026-12-24 - open

- Brown-out at ff_hot: a dip of VSTOR to 0.5 V keeps RDY high (VREF 0.351 V, -4.5%); at tt the same
  dip drops RDY, and RDY returns 179 us after VSTOR recovers with VREF at its final value. The
  detector trips at about C + 1 UT, and C is 0.52 V at ff_hot. The comparator still reads "not
  good" there (tap near 0.16 V), but the headroom flag is loose at that corner. A replica stack
  with extra margin costs another branch (about 3-5 nA) against the 40 nA budget.
- ff_hot, 1 V/ms ramp: RDY at 0.58 V with VREF -1.1%; within the ~2% aim, with little margin.
- VREF is 0.37 V; popra_mon's taps follow it (its `vref_v` parameter).
- RDY ramp runs load VREF with nothing but the 2 pF filter; the monitor's gates add tens of fF.

### 2026-12-24 - start-up rebuilt: the bias against a zero-gate current, X at a rail

Seen: with the held instance of the startup deck forced off (`.ic` IBP = VSTOR, N1 = 0), X sat at
2.1 mV (tt), 154 mV (ss_cold) and 5.4 mV (ff_hot), so the injector MSI never turned on (entry
"Planted start-up fault: the start-up injector never turns on", under "Model, planted faults and
datasheet"). Cause: X compared the zero-gate currents of two device types, the long lv nMOS MSD
against the short lv pMOS MSU, and the nMOS won at every corner.

Tried first: MSD as an hv copy of the hv diode MH (gate A, a tenth of its w/l) and MSU an lv pMOS of
the feed's size, so that while off MSU's leakage faced a tenth of the feed's (one device type, a w
ratio). Forced off, X was 1.18 V at tt and 1.31 V at ff_hot; at ss_cold, with the default gmin,
the operating point held neither IBP at VSTOR (0.62 V) nor X high (0.28 V), and with gmin at
1e-16 S X was 0.88 V, carried by 7 fA of MSU leakage, less than a 1e-12 S gmin draws. Then, with
an lv inverter after Y (below), its gate tunnelling held Y at 0.28 V while off (tt, ss_cold) and drew
0.41 nA (tt) and 3.4 nA (ff, 70 C) through MSM while running. A 100 fF MIM capacitor on Y, against
the inverter's gate coupling on a ramp, was not needed (the copy without the lv start path below
started on 2 ms and 5 us ramps at tt, ss_cold and ff_hot without it) and would slow Y's fall after
a collapse of the bias (100 fF discharged by MSL's 17 pA at tt: about 3 ms); it was left out.

Fix: Y compares half the bias (MSM, the feed's size, gate IBP) with the current of a long narrow lv
nMOS at zero gate voltage (MSL, 0.3u/40u). Y rises once the bias exceeds twice MSL's current
(0.03 nA at tt, 0.6 nA at ff, 70 C, 2 pA at ss, 0 C, against 7 to 16 nA running). An hv inverter
(no gate tunnelling into Y) makes X = not Y at a rail for MSI, unchanged, and for MNX, which now
resets R while the bias is off. While off, MSL's current faces MSM's leakage at Vsg = 0 (a leakage
of the other type, 23 to 88 times smaller over the nine points below); running, MSM in triode
carries MSL's current, which is the start-up's draw. MSU and MSD are gone.

After, scratch decks (popra_bias and its popra_mon, a unit pMOS probe with its drain at vdd/2,
VSTOR from vdd through 100 ohm onto 100 pF, the kit's corner libraries, ngspice default gmin):
forced off (`.ic` IBP = VSTOR, N1 = 0) for 2 ms. MSM off: MSM's current at t = 0; MSL running: its
current at 2 ms; draw: MSM, the inverter and MSI at 2 ms. "No lv start" is a scratch copy with
MN2's source through 100 Gohm, shorted by a scratch hv nMOS (10u/0.5u, gate Y) once Y is high, so
that the copy has no start path but the injector while off and keeps its operating point once
running; bias at 2 ms without MSI / with MSI.

| process, T | X at t = 0 | Y at t = 0 | MSM off | MSL running | draw running | X below 0.3 V | bias at 2 ms | no lv start: without / with MSI |
|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 1.200 V | 5.7 mV | 0.060 pA | 4.9 pA | 6.0 pA | 16 ns | 8.79 nA | 0.010 / 8.79 nA |
| tt, 27 C | 1.200 V | 2.7 mV | 0.33 pA | 17.2 pA | 18.5 pA | 17 ns | 9.96 nA | 0.018 / 9.96 nA |
| tt, 70 C | 1.200 V | 2.8 mV | 3.2 pA | 90.8 pA | 93.1 pA | 19 ns | 12.19 nA | 0.036 / 12.19 nA |
| ss, 0 C, 0.9 V | 0.900 V | 3.6 mV | 0.012 pA | 1.0 pA | 1.4 pA | 50 ns | 6.96 nA | 0.0001 / 6.96 nA |
| ss, 27 C, 0.9 V | 0.900 V | 1.7 mV | 0.070 pA | 4.1 pA | 4.5 pA | 50 ns | 7.87 nA | 0.0005 / 7.87 nA |
| ss, 70 C, 0.9 V | 0.900 V | 3.3 mV | 0.82 pA | 26.0 pA | 26.7 pA | 51 ns | 9.55 nA | 0.006 / 9.55 nA |
| ff, 0 C, 1.32 V | 1.320 V | 5.7 mV | 0.36 pA | 23.2 pA | 26.7 pA | 12 ns | 11.55 nA | left zero at 0.71 ms / 11.55 nA |
| ff, 27 C, 1.32 V | 1.320 V | 3.2 mV | 1.7 pA | 71.1 pA | 75.6 pA | 13 ns | 13.15 nA | 0.089 / 13.15 nA |
| ff, 70 C, 1.32 V | 1.320 V | 3.0 mV | 13.5 pA | 307 pA | 315 pA | 14 ns | 16.35 nA | 0.171 / 16.35 nA |

The injector's pull is short and large: the probe peaks at 1.7 to 9.5 uA until Y rises; at tt,
27 C the bias is within 5% after 4 us, VREF within 1% after 27 us, and RDY rises at 172 us. The
draw running is 0.32 nA at ff, 70 C (the old start-up's was 0.11 nA). On a 2 ms ramp from 0 V the
drawn circuit never needs the injector: X peaks at 25 to 70 mV, at VSTOR = 0.12 to 0.28 V, and
falls as the lv pair's current lifts Y (nine points). The copy with no lv start, on the same ramp:
X follows VSTOR to 0.27-0.51 V, MSI turns on and X falls at VSTOR = 0.29-0.52 V, and the bias ends
at the values above, with RDY at the same times as the drawn circuit; without MSI six of the nine
points stay at 0.17 nA or less with X at VSTOR, while at ss 0 C, ss 27 C and ff 0 C the copy
leaves zero near or after the ramp's end; forced off without MSI, the ff 0 C copy leaves zero
after 0.71 ms. With the 100 fF capacitor on Y (the trial above) all eighteen of these runs stayed
off, so the likely path is Y's coupling through the inverter's gate into the copy's Y-gated
bypass, a flaw of the copy, not of the block.

Rows, on this tree (`signoff sim signoff/popra.toml startup --corner C --out build/bias/runC
-j 2`): bias_ratio 1.000 at tt (9.958 nA), ss_cold (6.960 nA) and ff_hot (16.352 nA). iq at tt
123.91 nA. monitor at tt (`-j 2 --samples 0`): vrise 1.1389 to 1.1537 V, hyst 71.4 to 72.5 mV,
no_early_close 71.3 mV, no_early_close_fast 80.5 mV. chain at tt: 1 cycle, qback 0 pC, vclose
1.2442 V, vopen 1.0345 V. fault_bias_start (tests/faults/bias_mpr_swapped.patch on a copy of this
tree, `--corner tt,ss_cold,ff_hot -j 1`): bias_ratio 0.998 at tt (both instances at 0.0009 nA),
7.6e-6 at ss_cold, 0.751 at ff_hot (10.56 against 14.07 nA): caught at ss_cold and ff_hot. The
injector and the swapped MPR now take turns on IBP: in a scratch copy of the tt run the ramped
instance's X rose 15 times in 2.6 ms with MSI peaking at 40 uA, so each figure depends on where
the last 50 us fall in that cycle, and the ff_hot run takes 8.5 min (tt 1 min, ss_cold 10 s)
where it took about 25 s. fade at tt (`signoff sim signoff/popra.toml fade --corner tt --samples 0
--at pin_to_dbm=-20 --at rdy_low=0`): qreturn 0.0030 pC, the blocker closed at the step and open
at the end; its `.ic` needs no change (X is 0 V while the bias runs; the new node Y is left to the
operating point).
Also run on this tree: monitor at ss_cold and ff_hot (`--samples 0 -j 2`), every row met (vrise
1.1159 to 1.1544 V, hyst 70.8 to 72.8 mV, no_early_close 70.6 mV, no_early_close_fast 76.5 mV);
chain at ss_cold and ff_hot, 1 cycle each, qback 0 pC, vclose 1.2632 / 1.1904 V, vopen 1.0066 /
1.0227 V; `signoff sim crossings/popra.crossings.toml startup iq --corner
ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2`: bias_ratio 1.000 at all four (8.72, 15.63,
11.65, 9.93 nA), iq 86.4 / 175.6 / 114.7 / 156.6 nA (0.2 nA above the old start-up's at
ff_hot_low). monitor at tt with its 30 seeds (`signoff sim signoff/popra.toml monitor --corner tt -j 2`):
every row met, vrise_mc 1.1084 to 1.1930 V and hyst_mc 69.2 to 75.3 mV (mean less and plus 3
sigma), all 90 seeded runs finished. Not run: the whole `signoff run`.

Seen after, open: `signoff sim signoff/popra.toml startup --corner tt --samples 10 -j 2` (a probe;
the startup rows have no samples) lost sample 9 at the operating point ("Transient op failed,
timestep too small", a node of the held instance's popra_mon), where the old start-up's ten ran. A
scratch check of that operating point (the startup deck, mismatch libraries, seeds 1 to 100) fails
at seed 9 alone, and with the old start-up at seeds 71 and 88: the search is as fragile as before,
at other seeds. The fade deck's forced operating point passes seeds 1 to 30. Adding
`v(xbb.y)={vdd}` (Y's running value) to benches/startup.sp's `.ic` clears seed 9, and so does
giving the ramped instance's Y and X 0 V; that file is not this block's, so it is not changed here.

### 2026-12-25: the start-up's race of n against p leakage at the skew corners (review D7)
Seen: while the bias is off, Y weighs MSM's leakage (lv pMOS 1u/8u at Vsg = 0) against MSL's (lv
nMOS 0.3u/40u at Vgs = 0), two device types that the skew corners move apart. Device pair alone,
drain at the far rail (scratch): MSL over MSM is 8.8 at ss, 0 C,
0.9 V (the lowest at a locked corner), 2.5 at sf, 0 C, 0.9 V and 1.12 at sf, 0 C, 1.32 V; it falls
with the storage voltage everywhere (MSM's drain-induced leakage; ss, 0 C, 1.32 V: 2.4; tt, 0 C,
1.32 V: 4.1). popra_bias with its popra_mon held at vdd through 100 ohm onto 100 pF and forced off
(`.ic` IBP = VSTOR, N1 = 0; scratch): Y at t = 0 is 73 mV at sf, 0 C, 1.32 V,
so MSL wins by 1.05 to 1 (the pull-up over the pull-down is 1 - exp(-Y/UT) in subthreshold); X is
still at VSTOR and the injector fires, with no margin left. The startup bench does not see it: its
ramped instance starts on the lv pair's own current during the ramp ("start-up rebuilt"), and
bias_ratio was 1.000 at all eight skew points on the old circuit as well (scratch).
Cause: a race between device types; "over 20x msm's off-current at every corner" held only at the
points first tried.
Fix (design/popra_bias.spice): Y's pull-down is the leakage of MSP (lv pMOS 10u/8u, ten MSM at
Vsg = 0) mirrored by two lv nMOS of MSL's size (MSD a diode, MSL with its gate on LEAK). While off,
Y compares MSM with ten of the same device at nearly the same drain voltage, at every corner; the
mirror's own zero-gate current (MSL's of before) only adds to the pull-down. Running, the pull-down
is about 0.5 nA at ff, 70 C, 1.32 V against MSM's half bias of about 8 nA.
After: the forced-off decks on the new circuit (scratch), margin from Y:

| process, T, vdd | old | new |
|---|---|---|
| sf, 0 C, 1.32 V | 1.0 | 8.3 |
| sf, 0 C, 0.9 V | 2.1 | 10.2 |
| sf, 27 C, 1.32 V | 2.0 | 9.4 |
| sf, 70 C, 1.32 V | 3.0 | 10.2 |
| ss, 0 C, 1.32 V | 1.9 | 8.7 |
| ss, 0 C, 0.9 V (ss_cold) | 7.0 | 15.4 |
| tt, 0 C, 1.32 V | 3.1 | 10.8 |
| tt, 27 C, 1.32 V | 6.6 | 14.4 |
| ff, 0 C, 1.32 V | 4.6 | 12.6 |
| ff, 70 C, 1.32 V (ff_hot) | 10.2 | 16.6 |
| fs, 0 C, 1.32 V | 10.7 | 18.6 |
| fs, 70 C, 1.32 V | 23.6 | 31.1 |

The lowest of the 30 points (five processes, 0/27/70 C, 0.9 and 1.32 V) is 8.3 (was 1.0).
Rows (`signoff sim signoff/popra.toml startup hold swrev --corner tt,ss_cold,ff_hot -j 1`,
`... iq --corner tt`): bias_ratio 1.000 at tt,
ss_cold, ff_hot, bias_current 9.958 / 6.960 / 16.352 nA (as before), iq 123.94 nA (123.9 before),
lim_idle 9.32 nA. iq at the crossings (next section) rose by 0.5 to 0.6 nA at ff_hot_low and
ff_wcs (MSP and the mirror at ff, 70 C). fault_bias_injector: tests/faults/bias_injector_gate_y.patch
still applies (hunk at offset 3, `git apply --check` clean); on a patched copy `signoff sim
signoff/popra.toml iq --corner tt` gives iq_na 29,802 nA: caught.
Guarded by: bias_start, bias_current at the locked corners; the startup runs at the skew corners in
`make crossings`. The margin is a scratch figure; no row holds it.

### 2026-12-25: ngspice's gmin does not reach the kit's MOS
Seen: the race devices' currents (scratch) agree to six digits at gmin 1e-18 and
1e-9, and scratch copies of the startup run at sf, 0 C, 0.9 V give 8.66849 nA at every gmin from
1e-12 to 1e-18. Cause: the kit's MOS are PSP models through OSDI, and this ngspice puts no gmin
across their junctions; gmin enters only its operating-point stepping. The picoamp path beside the
race in the benches was rshunt (a resistor from every node to ground), not gmin.
Fix: benches/startup.sp sets gmin 1e-16 all the same (it asks nothing of the devices); the comment
beside it says so.

### 2026-12-25: the startup operating point failed at ss_bcs with the new start-up
Seen: `signoff sim crossings/popra.crossings.toml startup monitor iq swrev --corner
ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1`: startup at
ss_bcs found no operating point ('Transient op failed, timestep too small'; gmin and source stepping
failed, singular-matrix warnings on instance B's popra_mon divider), so bias_start had no value.
Scratch copies: the default gmin fails as well; the old start-up, or no XNPN, runs:
the search is as fragile as recorded before at other seeds ("the startup bench under mismatch").
Fix (benches/startup.sp): the forced instance's `.ic` also sets X to 0 V, its running level, the
complement of the Y = vdd that it already sets.
After: `signoff sim crossings/popra.crossings.toml startup --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs
--samples 0 -j 1`: bias_ratio 1.000 at all four (ss_bcs
11.65 nA); the locked corners as before. Guarded by: bias_start, bias_current.

### 2026-12-25: two comments in popra_bias were wrong
- The resistor: "about 7 Mohm" is 10.4 Mohm at tt, 27 C. The kit's rhigh subcircuit passes
  W = w - 0.04 um to its r3_cmc model, whose xw = -0.04 um narrows it once more: 1360 ohm/sq x
  800 um / 0.42 um = 2.59 Mohm a segment, 10.36 Mohm for four; 1020 ohm/sq (bcs) 7.77 Mohm, 1700
  (wcs) 12.95 Mohm. An operating point of popra_bias alone with ammeters in series
  (scratch) gives V(S2) over the chain's current as 10.363 Mohm at tt, 7.773 at bcs
  and 12.954 at wcs, all 27 C. "About 9.5 Mohm" is 1360 ohm/sq on 0.46 um, without the model's xw.
- MS: at half MN1's w/l it carries 0.790 of MN1's current at tt (7.91 of 10.01 nA), 0.742 at
  ff_hot and 0.914 at ss_cold (same operating points), not half: the lv threshold falls with length.
Fix: both comments say so; no device changed.

## popra_mon

Dated entries, newest last. Each says what was seen (bench, corner), the cause, the fix and the
figure after. Scratch runs were made with a copy of the deck signoff produced; runs
named `signoff sim` are the project's benches.

### 2026-12-24 — first cut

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

### 2026-12-24 — round two (the new popra_sw; bench robustness)

**signoff sim monitor, all 99 runs (3 corners x 0/27/70 C, 30 seeds x 3 temperatures at tt):
42 of 99 stopped with 'timestep too small; trouble with node vstor'** (14 of 33 with
`--samples 8`), all at a comparator trip (11.3-11.5 ms rising, 15.6 ms falling) or, at ss_cold,
at RDY's edge (8.1 ms). Cause, read from the last accepted points of a failing run (tt 27 C):
the step stayed at its maximum, 2.64 us, while the comparator output Y (a few fF) walked
0.03 -> 0.50 V over the last twenty steps towards the Schmitt's trip. Y's charge error per step
(~5 fF x 0.1 V = 5e-16 C) is below ngspice's default chgtol (1e-14 C), so the truncation
estimate never shortened the step ahead of the snap; the whole cascade (the Schmitt, the tap
select, NAND, SWON, popra_sw's two 1.5 pF gates, VLOAD's 2 pF sharing charge with VSTOR) then had
to switch inside one 2.6 us step, Newton diverged, and every retry (ngspice restarts from the
failed iterate) failed down to 3.3e-18 s. That is why the failures were chaotic: whether a run
failed depended on where the last long step happened to fall against the snap.
- Tried in the circuit, no cure: 50 fF on GOOD, GOODB, NG, SWON and PGOOD (a cap there only
  acts once the snap has begun, inside the long step; 4 of 6 failing decks still failed). A cap
  on Y large enough for the truncation estimate (~100 fF) would slow Y, which a 10 nA load
  slews: several us of delay.
- Tried in options: itl4=100 and gmin=1e-15, no cure on the tt 27 C deck. chgtol=1e-17: the six
  failing decks passed, but the full set still lost 5 of 99. chgtol=1e-17 with trtol=1 (default
  7): the eleven decks that had failed passed, then **0 of 99 failed** over the full set
  (`signoff sim signoff/popra.toml monitor -j 2`, on a copy of the repository). Run time
  11-17 s a run (was about 10 s).
- The shorter steps at the snap (1e-13 s) then broke the post step: `wrdata` wrote time with 10
  digits, so two points 15.6 ms apart by 1e-13 s printed the same time, and popra.measure
  stopped on 'time does not rise strictly' in 26 of 99 runs. Fix: `set numdgt=16` before
  wrdata. After: all 99 runs measured.
The options stand in monitor.sp, hold.sp and swrev.sp. The chain bench (integrator's) uses a
0.5 us maximum step in its slow analysis: it meets the same snap, and the same two options
(`chgtol=1e-17 trtol=1`) are proposed there.

**Figures over the 99 runs (final deck, `signoff sim signoff/popra.toml monitor -j 2` on a copy
of the repository, 11 min 21 s; 0 runs failed, every row met).** tt 27 C: vrise 1.1509 V, vfall
1.0787 V, hyst 72.2 mV, close_margin 72.1 mV. Corners x 0/27/70 C: vrise 1.1159-1.1544 V (lowest
ff_hot 70 C), hyst 70.8-72.8 mV, close_margin 70.6-72.7 mV. Mismatch, 30 seeds a temperature:
vrise sigma 12.2-12.3 mV, 3-sigma bounds 1.101-1.190 V (row 1.012-1.288); hyst sigma 0.81-0.86 mV,
3-sigma 69.0-75.1 mV; lowest close_margin 69.5 mV.

**hold bench: thresholds from a first slow analysis in the same deck.** Analysis 1 ramps the
storage node to 1.0 V in 1 ms, then at 0.2 V/ms to 1.32 V and back to 0.95 V; vrise/vfall at
PGOOD's edges are passed to analysis 2 by alterparam + reset (as the chain bench), which settles
at vfall - 60 mV and runs the hold case. A `let` vector of analysis 1 is not visible from the
plot of analysis 2 (the first version printed nothing): the end time is read again from the new
plot, and held_closed is a shell variable. Figures: tt vrise/vfall 1.151/1.078 V, closed at
VSTOR = 1.189 V, held_closed = 1; ss_cold 1.155/1.081 V, closed at 1.236 V, held_closed = 1;
ff_hot 1.116/1.045 V, closed at 1.141 V, held_closed = 1. Rising delay on 0.25 V/us (closing
level less vrise, over the slope): 0.15 us tt, 0.32 us ss_cold, 0.10 us ff_hot.

**swrev bench: RDY from popra_bias.** The storage source holds vdd 0.5 ms (the bias starts; at
tt and ff_hot vdd is above vrise, so the switch closes), then falls to 0 V at 1 V/ms: the monitor
opens the switch at vfall and the bias, monitor and switch then run down with the node.
irev_load_na is the largest rail-to-switch current from 1 us after the opening (current while
closed is the switch's function). tt: opened at 1.075 V, irev_load_na = 5.6; ff_hot (rail
1.32 V): opened at 1.042 V, 8.4; ss_cold (vdd 0.9 V, never closed): 0.14.

**Fast ramps from 0 V (`--corner tt --samples 0 --at ramp_vpms=R`).** 250 and 10 V/ms: RDY
(about 210 us after the bias has headroom) is not up before the storage node reaches 1.32 V and
falls again, so PGOOD and SWON never rise (largest SWON 69 mV, at VSTOR = 0.30 V, 0 C; VLOAD at
most 28 mV): no closing, so no closing below vfall; popra.measure reports 'PGOOD rose 0 and fell
0 times'. 1 V/ms: vrise 1.143-1.158 V, hyst 79-81 mV, close_margin 78.8-81.2 mV at 0/27/70 C.

**Not done this round.** Falling delay (0.46 us at tt, 0.25 V/us, round one) and the comparator
current (52.6 nA against 40): both are circuit changes, and each would have to be proven again
against the trip-step failures over the 99 runs, which did not fit in the time. What they need:
the falling delay is mostly Y slewing from 0 V to the Schmitt's trip (about 0.6 V) on the 10 nA
stage-2 load (a few fF: 0.2-0.3 us); a lower rising trip of the Schmitt (stronger nMOS input
pair) or a 20 nA load would cut it. The current: the tail (two units on the l=8u local diode,
measured well over 2 x 10 nA) to one unit, and the local copy's 5 nA branches at the unit length.

### 2026-12-25: NN had no driven level (review D7)
Seen: the NAND's middle node NN, between XNA1 (gate GOOD) and XNA2 (gate RDY), has only junction
leakage while both gates are low; rshunt = 1e12 in the monitor, hold and swrev benches gave it and
every other node a picoamp path to ground. The stop that the review names (startup at sf, 0.9 V,
0 C, 'timestep too small' at 1.88 ms in instance B) did not recur on this tree: scratch copies of
that run with and without a driven NN, at gmin 1e-12 to 1e-18 and at typical, wcs and
bcs passives, all finish with bias_ratio 1.000.
Fix (design/popra_mon.spice): XNPN, an lv pMOS 0.3u/1u from VSTOR to NN with its gate on RDY: NN
at VSTOR while RDY is low, at 0 V through XNA2 once RDY is high; it draws only its leakage. At
0.3u/0.13u it leaked 0.98 nA at ff, 70 C, 1.32 V (scratch), at 0.3u/1u 45 pA. A scratch copy of the tt, 27 C monitor run with each length gives
vrise 1.15054 V, hyst 71.964 mV and close_margin 71.8487 / 71.8483 mV. The monitor, hold and swrev
benches no longer set rshunt.
After (no run stopped): monitor at tt (`signoff sim signoff/popra.toml monitor --corner tt -j 1`, all 96 runs; the same with the device at 0.13 um
gave the same figures to four digits)
vrise 1.1385 to 1.1533 V, vrise_mc 3 sigma bounds 1.1087 to 1.1814 V, hyst 71.16 to 72.21 mV,
hyst_mc 68.81 to 74.52 mV, no_early_close 71.04 mV, no_early_close_fast 78.01 mV, lim_knee at most
0.0185 nA, lim_knee_mc at most 0.0714 nA; at ss_cold and ff_hot (`... monitor --corner
ss_cold,ff_hot --samples 0 -j 1`) vrise 1.1156 to 1.1539 V, hyst 70.61 to
72.38 mV, no_early_close 70.47 mV, no_early_close_fast 75.00 mV, lim_knee at most 0.110 nA;
ss_cold 0 C's 30 seeds: vrise_mc 1.1238 to 1.1819 V, hyst_mc 70.01 to 74.61 mV, lim_knee_mc at most
0.0015 nA. hold (the startup hold swrev runs above): held_closed 1 at tt, ss_cold, ff_hot (closing at 1.1909,
1.2248, 1.1597 V). swrev: irev_load 5.06 / 0.13 / 8.44 nA (tt, ss_cold, ff_hot). iq 123.94 nA.
Guarded by: the monitor rows, held_closed, irev_load, iq; the startup runs at every corner that
`make crossings` names.

### 2026-12-25: without rshunt the hold bench stopped at tt
Seen: `signoff sim signoff/popra.toml hold swrev --corner tt,ss_cold,ff_hot -j 1`:
hold at tt stopped in analysis 2 at 1.99989 ms ('timestep too small', node
swon); held_closed had no value. The 0.25 V/us rise begins at 2 ms inside a behavioural source
that sets no breakpoint, and a 1 us maximum step carries VSTOR past the threshold at once, so the
comparator, SWON and the switch's gates must switch inside one step. Scratch copies: with rshunt back it runs, without XNPN it runs, with a 0.1 us maximum step it runs
(held_closed 1, closing at 1.1909 V).
Fix (benches/hold.sp): analysis 2's maximum step is 0.1 us.
After: held_closed 1 at tt, ss_cold, ff_hot (the startup hold swrev runs above). Guarded by: held_closed.
Cost: hold takes 20 to 29 s a run (7 to 19 s before), about +45 s over its three CI runs.

## Corners closed

Runs below are on the tree of this section's commit (circuits as in commit 8c290ea), schematic with
estimated wire loads, one thread a run, at most two runs at once. Folders are under build/ (not
committed).

### 2026-12-24: the crossings configuration and what signoff says of it
Choice: crossings/popra.crossings.toml includes the locked signoff/popra.limits.toml, so its limits
are the locked ones; it adds four crossing corners, the five shortest benches and own rows
(irev_load, rect drift). `signoff validate crossings/popra.crossings.toml` says "The keys, types and
limits are valid. No check was run." with or without the include; `signoff run ... --only lock`
passes both ways, and without the include notes "this configuration includes no locked
*.limits.toml, so its limits are its own". A whole `signoff run` on it would run every locked row
(the chain too) at all seven corners, so `make crossings` runs `signoff sim` bench by bench with
`--corner` (which replaces each row's corners). With `--at` on rect, every rect row is judged against
every run: only a row whose conditions are the run's own means anything in that table.

Corners: (a) ss_cold_typ: ss, 0.9 V, 0 C, typical passives (with wcs passives (a) as written is
the locked ss_cold itself); (b) ff_hot_low: ff, 0.9 V, 70 C, bcs; (c) ss_bcs: ss, 0.9 V, 0 C, bcs
(slow devices at their least headroom and highest threshold, against the low rhigh that raises the
reference's and divider's currents and the smaller cmim that weakens the rectifier's coupling);
(d) ff_wcs: ff, 1.32 V, 70 C, wcs (fast devices at their most leakage and reverse current, against
the high rhigh that starves the reference and the divider).

### 2026-12-24: crossings table (`make crossings`)
Rect rows from `signoff sim crossings/popra.crossings.toml rect --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs
--at pin_dbm=-10 --at rload=50e3,100e3` with the final rect deck (build/crossings/rect, 869 s on
one thread); the rest from `signoff sim crossings/popra.crossings.toml startup monitor iq swrev
--corner ... --samples 0 -j 2` (build/crossings/blocks, 431 s). Monitor figures are at 0/27/70 C
(the rows' temperatures) at each corner.

| block, bench | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| popra_rect, rect -10 dBm 50 kohm: PCE / Vout / drift | 59.8% / 1.728 V / 0.036% | 52.6% / 1.620 V / 0.018% | 59.3% / 1.721 V / 0.025% | 52.3% / 1.615 V / 0.007% | pce_50k >= 18: met |
| popra_rect, rect -10 dBm 100 kohm: Vout / drift | 2.145 V / 0.010% | 1.852 V / 0.013% | 2.140 V / 0.001% | 1.846 V / 0.006% | vout_100k >= 1: met |
| popra_bias, startup: bias_ratio | **no value: ngspice stopped** ('timestep too small', node vsb, 59 us) | 1.000 (15.6 nA) | 1.000 (11.7 nA) | **no value: ngspice stopped** (node vsa, 1.65 ms) | bias_start: not measured at 2 of 4 |
| popra_mon, monitor 0.1 V/ms: vrise (0/27/70 C) | 1.1544 V at 0 C (as ss_cold) .. | 1.1400 / 1.1379 / 1.1159 V | 1.1675 / 1.1657 / 1.1576 V | 1.1292 / 1.1240 / 1.0894 V | vrise 1.012-1.288: met (12 runs, 1.0894-1.1675) |
| popra_mon, monitor: hyst, close_margin | | 70.8-71.6 mV, >= 70.6 mV | 72.6-73.3 mV, >= 72.5 mV | 70.4-71.3 mV, >= 70.3 mV | hyst 40-100, no_early_close >= 0: met (hyst 70.4-73.3 mV) |
| popra_bias + popra_mon, iq at vdd | 86.4 nA | **175.3 nA** | 114.7 nA | **155.8 nA** | iq 150 is stated at tt, 1.2 V, 27 C only: not binding here |
| popra_sw, swrev: irev_load_na | 0.15 (never closed) | 1.57 (never closed) | 0.16 (never closed) | 8.44 (opened at 1.015 V) | irev_load <= 15: met |

Failures, to the integrator: the startup bench (popra_bias) stopped at ss_cold_typ (at 59 us, on the
held instance's node vsb) and ff_wcs (1.65 ms, on the ramped node vsa, where the ramp passes the
monitor's vrise 1.089 V at that corner); both are the numerical stops already met in this bench and
in the monitor bench (popra_bias notes, "start-up bench stopped at the RDY edge", and popra_mon round
two). Proposed fix, not tried: the monitor bench's `.option chgtol=1e-17 trtol=1` in
benches/startup.sp, and a defined level on popra_mon's node NN. The deck also echoes
`ibias_ramped_na = 0` after the failed measures (the run is voided by the ngspice error, but the
line rests on a failed measure). iq at ff_hot_low (0.9 V, 70 C) is higher than at 1.32 V: not
explained here.

### 2026-12-24: the startup stops at ss_cold_typ and ff_wcs were the Schmitt trigger's snap
Seen: `signoff sim crossings/popra.crossings.toml startup --corner ss_cold_typ --samples 0 --out
build/x/su1` stopped at 59.1 us, 'timestep too small', trouble with node vsb (the held instance B).
A scratch copy of that run (same deck, `save all`, 3.5 s to the stop) shows what moved in its last
steps: B's monitor had started from an operating point with GOOD high at 0.9 V, below vrise; its
stage 2 output Y was rising (0.15 to 0.64 V in the last 3 us) and the Schmitt trigger was snapping
GOOD low: SN fell from 0.75 to 0.30 V, SP was lifted to 0.906 V (above the 0.9 V storage node)
through the gate capacitance of its pMOS, and VSTOR's 100 pF took the snap's current. The same
scratch copy of the ff_wcs run stopped at 1.655 ms (node vsa, the ramped instance A) as the ramp
passed that corner's vrise (1.089 V): there too GOOD was snapping (GOOD 1 to 54 mV and SN 0.5 to
24 mV in the last 3 us, SP lifted to 0.912 V against VSTOR 1.09 V). NN held at 0.69 V through
the ss_cold_typ stop: the floating NAND node was not the cause of these two stops.
Cause: SP and SN carry 1 fF and their junctions, a charge of about 1e-15 C a volt; ngspice's
default charge tolerance chgtol 1e-14 C is larger than that, so the step control did not follow
those nodes and the step across the snap failed. Scratch copies, one option at a time: chgtol
1e-17 alone finishes at both corners; trtol 1 alone finishes at ff_wcs and stops at ss_cold_typ
(219.5 us).
Fix (benches/startup.sp, no circuit change): `option chgtol=1e-17 trtol=1` before the analysis,
as the monitor, hold, iq and swrev benches have; tighter tolerances only, so the bench judges
what it judged. The deck now prints its figures only from a run that reached its end (before, an
aborted run still echoed `ibias_ramped_na = 0` from an empty window); a scratch copy without the
option, which stops at 59.1 us, prints none.
After: `signoff sim crossings/popra.crossings.toml startup --corner ss_cold_typ,ff_wcs --samples 0
-j 1 --out build/x/su2` (23 s): bias_ratio 1.000 at ss_cold_typ (8.72 nA) and ff_wcs (9.93 nA).
Locked corners, `signoff sim signoff/popra.toml startup --corner tt,ss_cold,ff_hot -j 1 --out
build/x/su_locked` (44 s): bias_ratio 1.000 at tt (9.97 nA), ss_cold (6.97 nA), ff_hot
(16.36 nA), the figures of the runs before the change (popra_bias, "start-up bench stopped at the
RDY edge"). The node NN of popra_mon still floats while GOOD and RDY are both low (not changed).

### 2026-12-24: crossings table on the drawn core, with the blocker
The crossings configuration now follows signoff/popra.toml: the popra_rect [[cell]] layout entry
(rect, iq and fade run the core extracted from build/gds/popra_rect.gds by `make layout`; the
cells.spice of each run says "popra_rect, extracted by Magic"), popra_rb among the library cells,
and the fade bench with its post and the fade_backflow rows. Runs on the tree of the commit that
adds this entry (circuits as in commit 538c47b: the rectifier and the blocker's replica on the
kit's default MOS card; startup.sp with the entry above), one thread a run, at most two at once:
- rect: `signoff sim crossings/popra.crossings.toml rect --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs
  --at pin_dbm=-10 --at rload=50e3,100e3 -j 1 --out build/crossings/rect` (8 runs, 15:23:48 to
  15:28:52, about 38 s a run);
- `signoff sim crossings/popra.crossings.toml startup monitor iq swrev --corner ... --samples 0 -j 1
  --out build/crossings/blocks` (3 min 23 s);
- `signoff sim crossings/popra.crossings.toml fade --corner ... --at pin_to_dbm=-20 --at rdy_low=0
  -j 1 --out build/crossings/fade` (14 min 41 s for four runs, 3.3 to 7 min a run).
These are the three commands of `make crossings` at -j 1. `make crossings` itself (the same three
at -j 2, 11 min 39 s) gave the same values.csv for each of the three. Monitor figures are at
0/27/70 C (the rows' temperatures) at each corner.
Seen: the first `make crossings` stopped after the blocks line ("make: *** [Makefile:42:
crossings] Error 1") and never ran fade. Cause: `signoff sim` exits non-zero on a missed row, and
the iq row (stated at tt, 1.2 V, 27 C) is judged at the crossings too (175.4 nA at ff_hot_low);
before the blocker the target had nothing after that line, so the stop went unseen. Fix: the target
runs all three commands and exits non-zero at the end if any reported a missed row; it exits
non-zero now, on iq alone.

| block, bench | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| popra_rect (extracted), rect -10 dBm 50 kohm: PCE / Vout / drift / S11 | 59.98% / 1.7325 V / 0.040% / -23.4 dB | 52.87% / 1.6268 V / 0.017% / -21.9 dB | 59.63% / 1.7274 V / 0.028% / -22.0 dB | 52.96% / 1.6281 V / 0.008% / -20.0 dB | pce_50k >= 18, s11 <= -10, rect_drift_50k <= 0.5: met |
| popra_rect (extracted), rect -10 dBm 100 kohm: Vout / PCE / drift | 2.1532 V / 46.24% / 0.013% | 1.8642 V / 34.63% / 0.014% | 2.1481 V / 46.01% / 0.004% | 1.8659 V / 34.71% / 0.007% | vout_100k >= 1, rect_drift_100k <= 0.5: met |
| popra_bias, startup: bias_ratio (bias current) | 1.000 (8.72 nA) | 1.000 (15.64 nA) | 1.000 (11.65 nA) | 1.000 (9.93 nA) | bias_start 0.95-1.05: met at all four |
| popra_mon, monitor 0.1 V/ms: vrise (0/27/70 C) | 1.1598 / 1.1569 / 1.1466 V | 1.1400 / 1.1379 / 1.1159 V | 1.1675 / 1.1657 / 1.1576 V | 1.1292 / 1.1240 / 1.0894 V | vrise 1.012-1.288: met (12 runs, 1.0894-1.1675 V) |
| popra_mon, monitor: hyst, close_margin (0/27/70 C) | 72.00-72.95 mV, >= 71.89 mV | 70.79-71.57 mV, >= 70.65 mV | 72.56-73.28 mV, >= 72.45 mV | 70.42-71.27 mV, >= 70.28 mV | hyst 40-100, no_early_close >= 0: met |
| popra_bias + popra_mon, iq at vdd: iq / blocker / all | 86.4 / 6.7 / 93.1 nA | **175.4** / 23.6 / 200.4 nA | 114.7 / 8.9 / 123.6 nA | **156.4** / 21.1 / 178.9 nA | iq <= 150 is stated at tt, 1.2 V, 27 C only: not binding here |
| popra_sw, swrev: irev_load_na | 0.15 (never closed) | 1.57 (never closed) | 0.16 (never closed) | 8.44 (opened at 1.015 V) | irev_load <= 15: met |
| popra_rb, fade -10 to -20 dBm, RDY from bias: qreturn / open at end / opening / closing delay / VREP at step | 0.0186 pC / 1 / 123 ns / 36 ns / 1.665 V | 0.0039 pC / 1 / 12 ns / 31 ns / 1.225 V | 0.0189 pC / 1 / 118 ns / 34 ns / 1.680 V | 0.0412 pC / 1 / 91 ns / 27 ns / 1.457 V | fade_backflow <= 1 pC: met at -20 dBm |

Every row that these benches judge is met at all four crossings; startup, which stopped at
ss_cold_typ and ff_wcs on the schematic table above, now gives bias_ratio 1.000 at all four.
What signoff's own summary of these runs says and means: with `--at`, each bench's every row is
judged against every run, so its lines "pce_10k missed: 34.63% at ff_hot_low, 100 kohm" and the
rect rows' worst values at the other load, and "fade_backflow_rdy_low met" (judged on rdy_low = 0
runs), are not figures of those rows; the rows' own conditions are the columns above. Its "iq
missed: 175.4 nA at ff_hot_low" is the tt-only row judged at a crossing.
The iq at ff_hot_low (0.9 V) above ff_wcs (1.32 V): the bias current is 15.64 nA at ff_hot_low
against 9.93 nA at ff_wcs (startup, same runs): the bcs rhigh is the lower resistance, and the
multiplier's current and the divider's are set by rhigh, so the passives' corner outweighs the
supply. At ff_hot_low the replica stands only 75 mV above the 1.15 V storage node at -10 dBm
(VREP 1.225 V against the comparator's 45 mV margin), so the blocker opens 12 ns after the step:
the closest of the four to the margin. Scratch copies of that run (ff_hot_low, the source held at
-10 dBm, 0.4 us, the storage source at 1.20 and 1.25 V): at 1.20 V VREP 1.251 V and the pair closed
(closing delay 44 ns); at 1.25 V VREP 1.291 V and the pair stayed open. So at this crossing and
-10 dBm the blocker stops the charging between 1.20 and 1.25 V of storage, above the monitor's
vrise there (1.140 V at 0 C; about 1.18 V at mean + 3 sigma of mismatch, from the ff_hot spread
in the next entry) by 20 mV or more: met, with a thin margin. The chain at the four crossings
(the chain bench added to the crossings configuration, not to `make crossings`: `signoff sim
crossings/popra.crossings.toml chain --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs -j 4 --out
build/crossings/chain`, 5 min 48 s) met: closed at release, 1 cycle and qback 0 pC at each;
closing / reopening 1.2611 / 1.0271 V (ss_cold_typ), 1.1906 / 1.0230 V (ff_hot_low, the same as
ff_hot: the chain drives the storage node itself, so the corner's vdd does not enter), 1.2591 /
1.0481 V (ss_bcs), 1.1759 / 0.9869 V (ff_wcs).
Fade's other rows at the crossings, beyond `make crossings`: `signoff sim
crossings/popra.crossings.toml fade --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --at
pin_to_dbm=-25 --at rdy_low=0 -j 1 --out build/crossings/fade_m25` (13 min 43 s) and the same at
`--at pin_to_dbm=-20 --at rdy_low=1 -j 1 --out build/crossings/fade_rdylow` (14 min 9 s), the two at
once:

| fade | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| -10 to -25 dBm, RDY from bias: qreturn / opening delay | 0.0040 pC / 118 ns | 0.0180 pC / 11 ns | 0.0043 pC / 114 ns | 0.1298 pC / 66 ns | fade_backflow <= 1 pC: met |
| -10 to -20 dBm, RDY held low: qreturn / VREP at step | 0 pC / 1.871 V | 0.0167 pC / 1.425 V | 0 pC / 1.878 V | 0.0144 pC / 1.610 V | fade_backflow_rdy_low <= 1 pC: met |

The largest return at the crossings, 0.130 pC at ff_wcs to -25 dBm, is 13% of the 1 pC limit and
above the 0.100 pC of ff_hot on the schematic blocker (popra_rb, "figures"). With RDY held low MB's
gate sat on the storage node (MB a diode) from the start at every corner, as the B5 case asks.
Not run at the crossings: fade to -25 dBm with RDY held low; mismatch.

### 2026-12-24: the monitor's thresholds with corners and mismatch together
Signoff runs mismatch at a non-typical corner with `--corner`: `signoff sim signoff/popra.toml
monitor --corner ss_cold --samples 30 --at temp=0 -j 1` ran the vrise_mc and hyst_mc rows' 30 fixed
seeds at ss_cold (432 s); the same at ff_hot, temp=70 (395 s) and ss_cold, temp=70 (465 s).
ff_hot at 0 and 27 C and ss_cold at 27 C were not run. In a whole `signoff run` the rows' samples
run at tt only (the rows list no corners).

| corner, T | vrise mean, sigma | vrise mean +- 3 sigma | vfall mean, sigma | vfall mean - 3 sigma | hyst 3 sigma bounds |
|---|---|---|---|---|---|
| ss_cold, 0 C | 1.15374 V, 12.5 mV | 1.11635-1.19113 V | 1.08093 V, 11.7 mV | 1.04585 V | 70.3-75.3 mV |
| ss_cold, 70 C | 1.13798 V, 12.4 mV | 1.10069-1.17528 V | 1.06632 V, 11.7 mV | 1.03128 V | |
| ff_hot, 70 C | 1.11353 V, 13.1 mV | 1.07411-1.15295 V | 1.04266 V, 12.7 mV | 1.00459 V | 68.2-73.5 mV |

Overshoot and undershoot in the chain, from the nominal thresholds of the same corner (monitor bench)
and the chain's highest closing and lowest reopening: ss_cold (whole run on commit 8c290ea): closing
1.2655 V less vrise 1.15444 V = 111.1 mV; vfall 1.08168 V less reopening 1.008 V = 73.7 mV. ff_hot
(`signoff sim signoff/popra.toml chain --corner ff_hot`, 422 s): closing 1.19257 V less vrise
1.11591 V = 76.7 mV; vfall 1.04512 V less reopening 1.02434 V = 20.8 mV.

Highest closing = vrise(mean + 3 sigma) + overshoot; lowest reopening = vfall(mean - 3 sigma) - undershoot:
- ss_cold, 0 C: 1.19113 + 0.11106 = 1.3022 V (inside 1.32 V by 17.8 mV); 1.04585 - 0.07368 = 0.9722 V (above 0.9 V by 72 mV).
- ff_hot, 70 C: 1.15295 + 0.07666 = 1.2296 V; 1.00459 - 0.02078 = 0.9838 V.
Both stay inside 0.9 to 1.32 V (review case 4). The sum takes the delay of the nominal part; the
delay's own mismatch and the chain at other temperatures are not run. The ss_cold closing bound is
the tightest margin in the chain (18 mV).

### 2026-12-24: the bound again, with the blocker on the drawn core, at every temperature
The three runs left out above were made: `signoff sim signoff/popra.toml monitor --corner ss_cold
--samples 30 --at temp=27 -j 1` and the same at ff_hot, temp=0 and temp=27 (each about 7 minutes).
Per-sample vrise and vfall were read from each sample's post.log (scratch script, not committed).
The overshoot and undershoot now come from the chain with the blocker on the extracted core
(section "Drawn core with the blocker"): ss_cold closing 1.2634 V less vrise 1.15444 V =
108.96 mV, vfall 1.08168 V less reopening 1.0071 V = 74.58 mV; ff_hot closing 1.1906 V less vrise
1.11591 V = 74.69 mV, vfall 1.04512 V less reopening 1.0230 V = 22.12 mV. The chain runs at the
corner's own temperature (0 C at ss_cold, 70 C at ff_hot); at the other temperatures the same
overshoot and undershoot are added, which is not run.

| corner, T | vrise mean, sigma | vrise mean + 3 sigma | vfall mean, sigma | vfall mean - 3 sigma | highest closing | lowest reopening |
|---|---|---|---|---|---|---|
| ss_cold, 0 C | 1.15374 V, 12.5 mV | 1.19113 V | 1.08093 V, 11.7 mV | 1.04585 V | 1.3001 V | 0.9713 V |
| ss_cold, 27 C | 1.14998 V, 12.5 mV | 1.18737 V | 1.07749 V, 11.7 mV | 1.04239 V | 1.2963 V | 0.9678 V |
| ss_cold, 70 C | 1.13798 V, 12.4 mV | 1.17528 V | 1.06632 V, 11.7 mV | 1.03128 V | 1.2842 V | 0.9567 V |
| ff_hot, 0 C | 1.13917 V, 12.1 mV | 1.17548 V | 1.06756 V, 11.3 mV | 1.03357 V | 1.2502 V | 1.0115 V |
| ff_hot, 27 C | 1.13686 V, 12.1 mV | 1.17315 V | 1.06554 V, 11.4 mV | 1.03147 V | 1.2478 V | 1.0094 V |
| ff_hot, 70 C | 1.11353 V, 13.1 mV | 1.15295 V | 1.04266 V, 12.7 mV | 1.00459 V | 1.2276 V | 0.9825 V |

Highest closing 1.3001 V (ss_cold, 0 C: 19.9 mV under 1.32 V); lowest reopening 0.9567 V
(ss_cold, 70 C: 56.7 mV above 0.9 V). Both stay inside 0.9 to 1.32 V (review case 4). The
ss_cold closing is the tightest margin; its overshoot is mostly the chain's start, which holds the
storage node at vrise_ramp - 30 mV, and vrise_ramp at ss_cold (1.2043 V) is set by RDY, not by the
comparator, so the node starts above the comparator's vrise.

### 2026-12-24: rect starts near its settled output at its own corner
Seen: `signoff sim signoff/popra.toml rect --corner ss_cold --at pin_dbm=-10 --at rload=50e3,100e3`
with the deck of commit 8c290ea (every row started at its tt value): at 100 kohm the output rose
from 2.027 V to 2.137 V over the run and moved 0.84% across the measured window (vout_v 2.1308 V);
at 50 kohm 0.38%. Cause: the start values were tt's. Fix: analysis 1 runs 240 RF cycles (720 into
1 Mohm) from a first guess that uses no corner's figure (2.4 V open-circuit at -10 dBm behind
20 kohm), takes each of VRECT, V1 and V2 over ten cycles at half, three quarters and the end of it,
extrapolates each on an exponential (ratio held to 0..0.97, step to half the value), and hands the
values by alterparam + reset to analysis 2, the measured 450 cycles. popra/measure.py prints
vout_drift_pct = 100 |mean of the window's last 20 cycles - mean of its first 20| / mean over the
window (tests: test_rect_drift_*). Own rows rect_drift_50k, rect_drift_100k (every corner),
rect_drift_10k, rect_drift_1meg_m20 (tt) hold it under 0.5%.
After (`signoff sim signoff/popra.toml rect --corner tt`, 424 s for four runs;
`--corner ss_cold,ff_hot --at pin_dbm=-10 --at rload=50e3,100e3`, 387 s for four):

| corner, row | start | vout_v | PCE | drift |
|---|---|---|---|---|
| tt, -10 dBm 50 kohm | 1.7114 V | 1.7113 V | 58.62% | 0.009% |
| tt, -10 dBm 100 kohm | 2.0232 V | 2.0231 V | 40.98% | 0.009% |
| tt, -10 dBm 10 kohm | 0.5063 V | 0.5027 V | 25.29% | 0.074% |
| tt, -20 dBm 1 Mohm | 0.6836 V | 0.7023 V | 4.88% | 0.130% |
| ss_cold, -10 dBm 50 kohm | 1.7321 V | 1.7330 V | 60.08% | 0.047% |
| ss_cold, -10 dBm 100 kohm | 2.1490 V | 2.1473 V | 46.13% | 0.019% |
| ff_hot, -10 dBm 50 kohm | 1.6201 V | 1.6197 V | 52.56% | 0.018% |
| ff_hot, -10 dBm 100 kohm | 1.8527 V | 1.8523 V | 34.40% | 0.013% |

A run at ss_cold takes about 90-110 s (was 73 s). Open: at -20 dBm into 1 Mohm the extrapolation
sets VRECT but leaves V1 and V2 high: the output rises from 0.684 V to 0.703 V in the first 300
cycles and turns down (0.7016 V at the end), so vout_v 0.702 V reads about 2% above the 0.681 V of
the earlier long run, and the 20-cycle drift (0.13%) does not see a hump. The method relies on the
internal nodes V1 and V2 keeping those names in the extracted netlist.

### 2026-12-24: light load (review D2)
`signoff sim signoff/popra.toml rect --corner tt,ss_cold,ff_hot --at pin_dbm=-10 --at rload=1e6`
(560 s) and `... --at pin_dbm=-5 --at rload=50e3` (420 s), the rect deck above:

| condition | corner | vout_v | PCE | drift |
|---|---|---|---|---|
| -10 dBm, 1 Mohm | tt | 2.270 V | 5.2% | 0.005% |
| -10 dBm, 1 Mohm | ss_cold | 2.451 V | 6.0% | 0.003% |
| -10 dBm, 1 Mohm | ff_hot | 2.049 V | 4.3% | 0.009% |
| -5 dBm, 50 kohm | tt | 2.474 V | 38.7% | 0.004% |
| -5 dBm, 50 kohm | ss_cold | 2.629 V | 43.7% | 0.003% |
| -5 dBm, 50 kohm | ff_hot | 2.285 V | 33.0% | 0.003% |

With VRECT joined to VSTOR, the storage node would sit at 2.05 to 2.63 V: the 1.2 V thin-oxide
gates of popra_bias and popra_mon on VSTOR see 1.7 to 2.2 times their nominal supply and well above
the 1.32 V top of the storage span. The rectifier's own devices split this over three stages
(about 0.7-0.9 V of DC a stage plus the RF swing); their peak terminal voltages were not measured
(the bench saves no stage node). The limiter is listed in signoff/pending, not built.

### 2026-12-25: crossings with the skew corners (review D7)
crossings/popra.crossings.toml gains sf_cold, sf_hot, fs_cold, fs_hot (sf or fs, 0 or 70 C, typical
passives, 1.32 V, the race's worst storage voltage); `make crossings` runs the startup bench there
at 0.9 and 1.32 V (`--at vdd=0.9,1.32`, eight runs of 10 to 20 s). Runs on this tree (final
circuits): `signoff sim crossings/popra.crossings.toml startup monitor iq swrev --corner
ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1` and
`signoff sim crossings/popra.crossings.toml startup --corner sf_cold,sf_hot,fs_cold,fs_hot --at
vdd=0.9,1.32 --samples 0 -j 1`, the two lines of `make
crossings` that these changes touch, at -j 1. Every run finished. Not run here: rect and fade (no
change of this work reaches them; fade belongs to the blocker work in progress).

| block, bench | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs | row |
|---|---|---|---|---|---|
| popra_bias, startup: bias_ratio (bias) | 1.000 (8.713 nA) | 1.000 (15.632 nA) | 1.000 (11.650 nA) | 1.000 (9.927 nA) | bias_start: met |
| popra_mon, monitor: vrise 0/27/70 C | 1.1594 / 1.1565 / 1.1462 V | 1.1397 / 1.1376 / 1.1156 V | 1.1672 / 1.1654 / 1.1573 V | 1.1286 / 1.1235 / 1.0889 V | vrise: met |
| popra_mon, monitor: hyst, close_margin | 71.76-72.67 mV, >= 71.65 mV | 70.61-71.39 mV, >= 70.47 mV | 72.40-73.09 mV, >= 72.29 mV | 70.08-70.90 mV, >= 69.95 mV | hyst, no_early_close: met |
| popra_lim, monitor: lim_knee (largest) | 0.0051 nA | 0.110 nA | 0.0051 nA | 0.104 nA | lim_knee: met |
| popra_bias + popra_mon, iq | 86.4 nA | 175.9 nA | 114.7 nA | 157.0 nA | iq (tt only): not binding |
| popra_sw, swrev: irev_load | 0.13 nA (never closed) | 1.55 nA (never closed) | 0.14 nA (never closed) | 8.35 nA (opened at 1.016 V) | irev_load: met |

| startup, skew | sf, 0 C | sf, 70 C | fs, 0 C | fs, 70 C |
|---|---|---|---|---|
| 0.9 V: bias_ratio (bias) | 1.000 (8.669 nA) | 1.000 (11.950 nA) | 1.000 (8.301 nA) | 1.000 (11.664 nA) |
| 1.32 V: bias_ratio (bias) | 1.000 (9.072 nA) | 1.000 (12.487 nA) | 1.000 (8.707 nA) | 1.000 (12.206 nA) |

The fade line of `make crossings` on the committed blocker (`signoff sim crossings/popra.crossings.toml
fade --corner ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs --at pin_to_dbm=-20 --at rdy_low=0 -j 2`, tree of
7313017, after_ns 2000): every run finished, closed at the step and open at the end.

| crossing | qreturn | opening | VREP drift at the step |
|---|---|---|---|
| ss_cold_typ | 0.0398 pC | 438 ns | 1.75 mV |
| ff_hot_low | 0.313 pC | 207 ns | 0.64 mV |
| ss_bcs | 0.0384 pC | 403 ns | 1.96 mV |
| ff_wcs | 0.441 pC | 304 ns | 0.60 mV |

The rect line was not run again (no change reaches popra_rect); the weak and trip benches are not in
`make crossings`.

## popra_rb

The reverse blocker between the rectifier output VRECT and the charge pin VCHG (architecture,
popra_rb; review D1, B1 to B5). Figures are from the schematic with estimated wire loads; runs
are `signoff sim signoff/popra.toml BENCH --corner C [--at ...] --out DIR` on this tree, or
scratch ngspice decks on the same kit models (one thread), as each entry says.

### 2026-12-24: the circuit chosen
- Replica: popra_rect at 1/20 (nMOS 0.4u, pMOS 0.8u, both l=0.2u, rfmode=1; 5.6 um square
  coupling cmim of 48 fF) on the same RFP/RFN feeds. Its hold capacitors are 20 fF, not 1/20 of
  3.76 pF: unloaded, with 1/20 hold capacitors, VREP fell from 1.65 V to only 1.21 V in 1.5 us
  after a step from -10 to -20 dBm at tt (scratch, replica beside popra_rect with VRECT held at
  1.15 V), while popra_rect already returned -0.3 uA 20 ns after the step. Ripple on VREP with
  20 fF: 11 mV peak to peak at -10 dBm.
- Replica load: 100 nA (20 copies of the 5 nA bias diode ND, hv-cascoded), drawn from VREP, not
  from the storage node. With it VREP crossed 1.19 V 190 ns after the step (same scratch run;
  unloaded: not within 1.5 us). It moves the crossing to where popra_rect would give about 2 uA
  at 1.19 V, a fraction of a dB above where its current changes sign (between -18 and -17 dBm).
- Protection of lv gates: nothing but hv devices touches VREP or the comparator node C (the
  replica's output reaches about 1.6 V loaded at -10 dBm, tt, and more unloaded): M2 (hv pMOS,
  well and source on VREP), the hv cascodes of the two sinks on VREP and C (gates on VSTOR, so the
  lv sinks below them stay under VSTOR less an hv threshold), and the hv inverter on C. Every lv
  gate sees 0 to VSTOR only.
- Comparator: common gate. An hv pMOS diode MR from VSTOR at I1 = 2.5 nA sets G; M2 (twice MR's
  width) from VREP with gate G pulls C up against I2 = 20 nA (8 x I1), so C rises once VREP
  exceeds VSTOR by n UT ln 4, about 45 mV. The storage node supplies only ND (5 nA) and I1; I2
  and the replica load come from VREP, i.e. from RF.
- Pass pair: two hv pMOS of 400 um (l=0.45u, 40 fingers) in anti-series, MA's well on VRECT, MB's
  on VCHG, as popra_sw. Gates: GB = NAND(RDY, CL), GA = NOR(not RDY, CL), both lv CMOS from
  VSTOR. With RDY low (or the storage node at 0 V) GA is low (MA on) and GB is on VSTOR = VCHG:
  MB's gate on its own source and well, so it conducts from X to VCHG through one threshold and
  blocks the other way. The gate drivers are supplied from the VSTOR pin, not VCHG, so that the
  1.5 pF gate charge of an opening is the blocker's supply current, not charge through VCHG.

### 2026-12-24: VREP's steps kicked the comparator's reference (first cut)
Seen: comparator alone (scratch: the blocker without its replica, VREP from a PWL source, bias
from popra_bias forced by .ic, tt): with MR and M2 at w=2u l=2u and a class-A second stage
(an hv nMOS against a 5 nA IBP copy), a 0 -> 1.8 V step of VREP lifted G from 0.61 to 1.33 V
through M2's gate capacitance, and the pass pair was still open 0.4 us later; after VREP fell
from 1.8 to 1.0 V in 1 us the pair opened only 0.5 to 0.9 us after VREP had crossed VSTOR; and
the first full fade run at tt (16.5 min at reltol 1e-4) stayed open at the step with VREP at
1.77 V. Cause: G is held by I1 (2.5 nA) alone, so a kick upward decays in microseconds; the
5 nA pull-up of the second stage slewed Y through 0.6 V in about 0.4 us. Fix: MR w=0.5u l=0.5u,
M2 w=1u l=0.5u (a quarter of the gate area), 50 fF cmim from G to VSTOR (G follows VSTOR and
divides the kick), I2 raised to 20 nA (from VREP, free for the storage node), and an hv CMOS
inverter as second stage. Figure after (same scratch deck): closed within 0.1 us of the step,
opened about 0.15 us after VREP crossed VSTOR on a 0.8 V/us fall; the comparator supply went
from 12.5 to 7.5 nA drawn (ND and I1).

### 2026-12-24: the fade bench
The source steps within 1 ns at 200 ns (176 RF cycles at -10 dBm, the replica and the pass pair
having closed from an operating point with no RF) to `{pin_to_dbm}`; the run lasts 2 us after
the step (the 1 us opening budget plus 1 us). The bench's source is a behavioural amplitude step
(two B sources behind 25 ohm a leg), a stimulus on the bench side of the L-match. popra_bias is
started by .ic (IBP and N1 per corner, from 1.5 ms scratch runs at 1.15 V; RDY's latch high) and
loaded by popra_mon. qreturn_pc is the sum over RF cycles of the negative part of each cycle's
mean current out of VCHG: the closed pair carries the rectifier's RF ripple into the 10 ohm
storage source, whose negative half-waves would count as return if the current were integrated
sample by sample (test `test_fade_ripple_alone_is_not_return`). The deck sets reltol 1e-3, as the
chain deck does (16.5 min at 1e-4, 9 min at 1e-3 at tt). rdy_low = 1 holds the blocker's RDY
pin at VSS through 1 kohm (the B5 case); VRECT then starts at 1.6 V, a diode drop above VCHG.

### 2026-12-24: chain analysis 1 stopped behind the open blocker
Seen: the first chain run with popra_rb (`chain --corner tt`) stopped in analysis 1 (RF off,
slow ramp) at 57 us, VSTOR 0.57 V: 'timestep too small', trouble with node xlm.lpm. Cause: the
rectifier now sits behind the blocker with its latches near 0 V (VRECT 12 mV) instead of being
carried up by VSTOR, and at the deck's reltol 1e-3 the solver did not get through it; a scratch
copy of analysis 1 ran through at reltol 1e-4 (9 s for the 520 us) and at a 0.2 us maximum step.
Fix: analysis 1 runs at reltol 1e-4 and analysis 2 is set back to 1e-3 after the reset.
Again on the drawn core (25 x 100 um hold capacitors, default card, both analyses at reltol
1e-4): `signoff sim signoff/popra.toml chain --corner tt` stopped in analysis 1 at 355 us
('timestep too small', trouble with node sp), which is the slow ramp's crossing of vrise (1.155 V):
the monitor's snap. ss_cold and ff_hot ran through. A scratch copy of analysis 1 (run.sp and
cells.spice as signoff wrote them) ran through with a 0.1 us or 0.05 us maximum step, with
method=trap, or at reltol 1e-3, each giving vrise_ramp 1.154975 V. Fix: a 0.1 us maximum step in
analysis 1 (it has no RF; seconds either way).

### 2026-12-24: iq stopped on the bias start with the blocker on IBP
Seen: `iq --corner tt` with popra_rb added stopped at 0.71 ms ('timestep too small', node ibp)
while the bias started on the 1 ms ramp. Fix: chgtol 1e-17 and trtol 1, as in the monitor,
hold and swrev benches; a scratch copy of the deck with them gave iq_na 123.9 (123.84 before the
blocker was added, the same deck without it), iq_rb_na 9.94, iq_all_na 133.9.

### 2026-12-24: figures (schematic)
Fade (`signoff sim signoff/popra.toml fade --corner C --at pin_to_dbm=P --at rdy_low=R --out DIR`):

| corner | to | RDY | qreturn | open at end | opening delay | closing delay | run time |
|---|---|---|---|---|---|---|---|
| tt | -20 dBm | from bias | 0.0018 pC | 1 | 95 ns | 34 ns | 9 min 8 s |
| tt | -25 dBm | from bias | 0.021 pC | 1 | 86 ns | 34 ns | 6 min 9 s |
| ss_cold | -20 dBm | from bias | 0.0094 pC | 1 | 106 ns | 45 ns | 15 min 10 s |
| ff_hot | -20 dBm | from bias | 0.031 pC | 1 | 62 ns | 30 ns | 6 min 42 s |
| ff_hot | -25 dBm | from bias | 0.100 pC | 1 | 53 ns | 30 ns | 4 min 2 s |
| tt | -20 dBm | held low | 0.0079 pC | (diode) | - | - | 8 min 50 s |
| ff_hot | -20 dBm | held low | 0.016 pC | (diode) | - | - | 6 min 55 s |

The closing delay is from VREP passing VSTOR to MB's gate passing half of VSTOR, at the start of
each run (RF on from an operating point with no RF); the opening delay is from the step.

Chain (`signoff sim signoff/popra.toml chain --corner C --out DIR`): tt: blocker closed at
release, cycles 1, qback 0 pC, vclose 1.244 V, vopen 1.034 V, 16 min 29 s (9 min 42 s before the
blocker). ss_cold: closed at release, cycles 1, qback 0 pC, vclose 1.263 V, vopen 1.007 V,
26 min 8 s (22 min before; analysis 1 at a 0.5 us maximum step, the deck before the ff_hot fix
above; a scratch copy of analysis 1 with the 0.2 us step gave the same vrise at tt, 1.1550 V, and
1.2043 V at ss_cold against 1.2021 V in this run). ff_hot: stopped in analysis 1 (entry above);
not run again after the fix.

irev (`irev --corner ff_hot`): irev_na 2.89 (15.08 before: the rectifier's latched leakage no
longer reaches the storage node), irect_na 1.41 (through VCHG), blocker ready and open at the end.
iq at tt: scratch copy of the deck (entry above): iq_na 123.9, iq_rb_na 9.94, iq_all_na 133.9.
Scratch, the blocker without its replica and VREP from a source: pass-pair resistance at 50 uA
136 ohm at ss_cold (VCHG = VSTOR = 1.05 V), 90 ohm at tt (1.15 V), 63 ohm at ff_hot (1.32 V);
current from VCHG at 1.32 V into the open pair with VRECT at 0 V, ff_hot: 1.4 nA. Replica port
load, small-signal at 880 MHz from the operating point (scratch ac, tt): 10.2 fF differential,
7% of the core's 141 fF.

Not run in this entry (schematic core): fade at ss_cold to -25 dBm, at tt and ss_cold with RDY held low to -25 dBm, at ss_cold
with RDY low, at ff_hot with RDY low to -25 dBm; chain at ff_hot with the final deck; iq through
signoff with the final deck (the later runs: "Drawn core with the blocker"; the comparator's
mismatch: the entry below).

### 2026-12-24: the comparator under mismatch (fade_backflow_mc)
Run: `signoff sim signoff/popra.toml fade --corner tt --samples 30 -j 2 --at pin_to_dbm=-20 --at
rdy_low=0 --out build/mc/fade`, the fade deck still at reltol 1e-3 (the whole run of commit b0cddb8,
at 1e-4, gave 0.0008 to 0.0051 pC, worst sample 9) (row fade_backflow_mc: 30 fixed seeds at tt, -20 dBm, RDY from
the bias; the kit's mismatch on every device, the extracted rectifier core included). All 30
samples met: qreturn 0.00084 to 0.0063 pC (worst: sample 18), mean 0.0028 pC, against 1 pC; the
nominal run of the same invocation gave 0.0030 pC. Every sample was closed at the step
(rb_closed_at_step 1, closing delay 25.8 to 33.4 ns) and open at the end (rb_open_end 1); opening
delay 91 to 180 ns (worst: sample 29), inside the 1 us budget; VREP at the step 1.560 to 1.636 V.

The fade bench does not print the comparator's trip point, so a scratch copy of each sample's
deck (build/mc/fade/spec/fade/*/run.sp: same netlist and seed, hence the same draws; RF amplitude
set to 0 and VREP forced by a ramp from 1.05 to 1.30 V and back at 12.5 mV/us; one thread) read
VREP - VSTOR where MB's gate crosses half the storage voltage. Nominal: 66.6 mV rising (closing),
50.8 mV falling (opening); at a quarter of the ramp rate 61.7 and 55.7 mV, so the static trip is
about 59 mV, above the 45 mV of the n UT ln 4 estimate, and the rest is the comparator's delay.
Over the 30 samples the trip (mean of the two crossings) is 59.8 mV mean, 12.9 mV sigma, 35.2 to
89.1 mV; the opening crossing 28.4 to 80.9 mV (lowest: sample 5). The sigma agrees with the
kit's mismatch cards: 4.5 mV um / sqrt(WL) for the hv pMOS gives 9.0 mV (MR, 0.25 um2) and
6.4 mV (M2, 0.5 um2), 3.9 mV um for the lv nMOS gives 5.0 mV (MS1, 0.6 um2) and 1.8 mV (MS2),
12.3 mV in quadrature. The sample 29 scratch copy stopped at reltol 1e-3 ('timestep too small',
node sp, the source at 0 V) and was read at reltol 1e-4; sample 5 at 1e-4 gave the same trip
within 0.2 mV.

Choice: MR and M2 are not resized. At 3 sigma below the mean the static trip is still +21 mV
(zero is 4.6 sigma away), and the return does not follow the trip: across the samples its
correlation with the trip is -0.19, and the worst return is 160 times under the limit; the
return is set by how fast VREP falls after the fade and by the opening delay, not by the
offset. Four times the gate area would halve the hv pMOS part of the sigma (to about 7.7 mV with
MS1) but put four times the gate capacitance on G, where VREP's steps kick it through M2 and
CG (50 fF) divides them (the first-cut entry above): CG would have to grow with it.

The other side: a high trip keeps the pass pair open while VREP is between VSTOR and VSTOR plus
the trip, and that charge is lost. At -10 dBm every sample closed (VREP is about 0.45 V above
VSTOR), so the fade bench does not reach this edge. Two scratch copies of the nominal deck,
stepping from -10 dBm to -15 and to -17 dBm (tt, no mismatch), read VREP 2 us after the step:
1.350 V at -15 dBm (pair closed at the end), 1.182 V at -17 dBm (32 mV above VSTOR, under the
51 mV opening crossing: pair open at the end), about 84 mV a dB. The 3 sigma high trip (98.5 mV,
39 mV above the mean) therefore moves the input level at which charging starts by about 0.5 dB,
close to where the rectifier's current changes sign (between -18 and -17 dBm, "the circuit
chosen").

Cost: 31 runs (30 samples and the nominal, which fade_backflow shares) took 3 min 4 s to
4 min 8 s each, 109 core-minutes in all, 57 min wall at -j 2 on a loaded machine: about
13 minutes of the 30-minute CI on 8 cores for the row alone. The scratch trip deck takes 18 s a
sample. At -25 dBm, scratch copies of the two worst samples' decks (same seeds, pin_to_dbm -25):
sample 5 (lowest trip) 0.021 pC, opening delay 80 ns; sample 29 (slowest opening at -20 dBm)
0.030 pC, 125 ns; both closed at the step and open at the end. Not run: the whole mismatch set
at -25 dBm, with RDY low, or at ss_cold and ff_hot.

### 2026-12-25: the blocker relaxed at a steady weak input (review D4)
The entries above from "the circuit chosen" to "the comparator under mismatch", and "fade_backflow_mc
over the architecture's window" and "the fade bench's replica is still charging at the step" (under
"Model, planted faults and datasheet"), describe the blocker before this entry; its circuit,
figures and mismatch row are replaced by the entries from here on.
Seen: the blocker of b4b53cf on the new weak bench (`signoff sim signoff/popra.toml weak --corner C
--samples 0 --at pin_dbm=-17 --at vst=1.15`, storage at 1.15 V, settled 1 us, window 1 to 2 us):
tt: 3 state changes in the window (closing at 1244 ns, opening at 1322 ns, closing at 1960 ns: a
period of about 700 ns, closed 12% of it), net +391 nA; ff_hot: 6 changes, closed 7.2%, net
-4,540 nA (the storage node loses charge to the RF); ss_cold: open throughout, +47 nA. At -19 dBm
(tt) open, +6 nA; at -15 dBm (tt) closed, +10,846 nA.
Cause: the comparator closed when VREP, the replica's output under a 120 nA load, passed VSTOR +
59 mV; closing loads the core, the port amplitude falls and VREP with it, by more than the
comparator's hysteresis (none).
Guarded by: rows weak_changes_tt, _ss_cold, _ff_hot and weak_net_* (bench weak).

### 2026-12-25: the replica is weaker than 1/20 of the core, and the loading step
Scratch decks: the weak bench's circuit with the core either on the storage source through an
ammeter ("closed") or floating behind the blocker with RDY low ("open"); runs of 0.8 to 2 us,
means over the last 20 ns of each level; not fully settled, so read the currents as +-30%.

| corner | bare core into 1.15 V |
|---|---|
| tt | -21 dBm -0.48 uA; -19: +0.32; -18.5: 0.93; -17.5: 2.7; -17: 3.8; -15: 10.8; -13: 21.2 |
| ss_cold | -20 dBm +0.016 uA; -18: 0.42; -16: 4.4 |
| ff_hot | -20 dBm -2.48 uA; -18: +1.61; -16: 8.1 |

The core's current is zero near -19.7 (tt), -20.1 (ss_cold) and -18.8 dBm (ff_hot), and 3 uA near
-17.3, -16.6 and -17.4 dBm: the decision must fall in a window 2.4, 3.5 and 1.4 dB wide.

VREP at tt with the replica's load replaced by a staircase of ideal sinks (400 ns a level):

| input, state | 60 nA | 30 nA | 15 nA | 5 nA |
|---|---|---|---|---|
| -18.5 dBm, closed (core 0.93 uA) | 0.883 V | 1.054 V | 1.150 V | 1.185 V |
| -17.5 dBm, closed (core 2.7 uA) | 1.151 V | 1.225 V | 1.235 V | 1.273 V |
| -18.5 dBm, open | 0.911 V | 1.093 V | 1.181 V | 1.204 V |
| -17.5 dBm, open | 1.222 V | 1.292 V | 1.347 V | 1.363 V |

The replica holds VSTOR at the core's 0.93 uA with 15 nA, 1/60 of it and not 1/20 (its 20 fF holds
and 0.4 um devices make it weaker than a scaled core); its output resistance there is about
6 Mohm. The loading step, open against closed at the same load, is 31 to 39 mV at -18.5 dBm and
67 to 71 mV at -17.5 dBm: small near the core's zero current, as the architecture expects. With the
120 nA load the replica reached VSTOR + 59 mV only where the core gave about 8 uA closed, while
open it got there near -17.1 dBm: that gap was the relaxation.

### 2026-12-25: the decision in the replica's light-load region (review D4, L2)
Choice (design/popra_rb.spice): the replica's load at the trip is light (about 37 nA closed, 55 nA
open, against 120 nA before), where VREP rises about 0.2 to 0.3 V a dB of input; the comparator
compares VREP with VSTOR at zero designed offset (M2 six times MR at I2 = 6 x I1); the load
switches with the blocker's state (MS3, 18 nA, on only while open: hysteresis in the core's
current); M2B, a copy of M2 switched onto C while closed, lowers the threshold by about 25 mV at
once (hysteresis in VREP, for ff_hot, entry below); an exponential load MH (hv pMOS from VREP to
VSS, its gate on its own diode GH) holds VREP within about 0.35 V of VSTOR at -10 dBm, so that VREP
falls fast after a fade and M2 stays out of deep inversion; the sinks mirror a reference inside
popra_rb (a beta multiplier whose resistor is twelve 0.15/20 um lv pMOS in triode, gate on VSS) in
place of the copy of IBP, so that the trip no longer follows rhigh.
Attempts on the way (each a `signoff sim signoff/popra.toml weak|fade ...` run at tt unless said):
- MR and M2 at 4 and 32 um2 (sigma about 3.5 mV): VREP's rise at the fade bench's start kicked G up
  by 0.15 V through M2 (G held by 2.5 nA on 250 fF: tens of us to recover), and M2's channel, in
  triode while closed, is charge that C's pull-down must remove at each opening: the opening after
  a fade to -20 dBm took 690 ns. MR and M2 went back to 0.25 and 1.5 um2.
- MH's gate on G: the same kick weakened the clamp (VREP 0.48 V over VSTOR at the step); MH got its
  own diode and 100 fF (GH), which M2 does not kick.
- The reference with 24 triode devices (about 2.5 nA a branch): ND sat at 7 to 40 mV, where MNA
  and MNB no longer match, and the current spread 1.55 to 2.43 nA over the corners. With twelve and
  MNA, MNB at 0.6/2 um: 4.63, 4.60, 4.44 nA at 1.15 V (tt, ss_cold, ff_hot), 3.7 to 3.1 nA at 0.9 V,
  against 5.06, 6.63, 3.22 nA from the copy of IBP (scratch operating points of popra_rb alone).
- The open-state extra load at 37 nA (closed 23 nA): ss_cold closed at -16.5 dBm only after
  1.29 us, tt at -18 dBm after 1.76 us, and the opening after -10 to -20 dBm took 690 ns at tt. At
  13.8 nA (closed 37 nA): ff_hot relaxed at -18.1 and -17.9 dBm (2 changes each, net -2,244 and
  -533 nA).
- A coarser maximum step (period/20) saved no CPU (199 s against about 185 s for the same 2.2 us
  fade run: the solver's step control at reltol 1e-4 sets the steps) and moved figures (fade
  qreturn 0.0386 against 0.0412 pC, weak net 122.8 against 82.1 nA at tt, -18 dBm): not used.

### 2026-12-25: the first cut relaxed at ff_hot just above its closing; M2B
Seen: with the load's hysteresis alone (MS3, 18 nA), `weak --corner ff_hot --at pin_dbm=-17.8`:
closed at 1 us, then opened and closed again in the window (2 changes), net -29 nA; a staircase of
inputs put ff_hot's opening between -17.75 and -18 dBm and its closing between -18.1 and -17.8 dBm.
Cause: a fixed load step gives a VREP step of R_rep x 18 nA, and the replica's output resistance
R_rep is lowest at ff_hot, where the port's loading step is largest; a larger MS3 would push
ss_cold's closing past the core's 3 uA.
Fix: M2B (entry above): it moves the opening only, not the closing.
After: -17.8 dBm one change (closing at 1.29 us), net +521 nA; -17.6 dBm closed at 1 us, no change;
the opening between -18.25 and -18.5 dBm (core about 1.2 to 0.8 uA). Cost: the opening after a
fade at ff_hot takes 271 ns (193 ns before) and the return is 0.459 pC at -20 dBm (0.277 pC).
Guarded by: weak_changes_ff_hot, weak_net_ff_hot (-17.8 dBm is in their list).

### 2026-12-25: the fade bench: a settled start, its state flags judged (review D5)
- Start: 300 ns at -10 dBm in place of 200 ns. With MH the replica settles within about 150 ns;
  the deck prints vrep_drift_mv, VREP's mean over the last 20 RF cycles before the step against its
  mean 100 ns earlier (1.6 mV at tt, 0.5 mV at ff_hot), judged by row fade_settled_start (at most
  5 mV). The replica before this work, with no clamp, still rose 57 mV between 200 ns and 2 us.
- The closing-delay measure runs only with RDY from the bias: with RDY held low a blocker held
  closed from the start had no such fall, the failed measure voided the run, and
  fade_backflow_rdy_low saw no figure. The deck now prints rb_diode_throughout (MB's gate over half
  the storage voltage through the whole run) and measures the charge whatever the state. A copy of
  popra_rb whose GB is pulled to VSS while RDY is low (tt, -20 dBm) now gives rb_diode_throughout =
  0 (row fade_rdy_low_diode fails) and qreturn 0.44 pC.
- Rows fade_closed_at_step and fade_open_end (at least 1) at fade_backflow's conditions: a run in
  the wrong state fails its row in place of passing the charge row.
Guarded by: fade_closed_at_step, fade_open_end, fade_rdy_low_diode, fade_settled_start.

### 2026-12-25: the weak and trip benches
- weak: the blocker open at the start, VREP at 0 V and the core's output at the storage voltage
  (the state just after an opening, from which closing is slowest); 1 us of settling, then a 1 us
  window. The architecture's table says 3 us measured; the relaxation before this work had a period
  of about 0.7 us at tt and 0.17 us at ff_hot at -17 dBm, so 1 us shows at least two changes where
  it relaxes, at half the cost. A limit of the 1 us window: a single closing late in it costs the
  node the pass pair's gate charge at once (about 1.4 pC at ff_hot) and leaves too little time to
  earn it back, so net_na can fall below 0 without any relaxation (first cut: ff_hot -18.1 dBm closed
  at 1.87 us, net -1,377 nA). Each corner's inputs therefore sit away from its closing threshold,
  except ff_hot -17.8 dBm, kept as the input that relaxed before M2B. The net current is the storage
  source's current in the RF run less its current in a run without RF from the same start.
- trip (the mismatch row, in place of fade_backflow_mc): tt, -17.3 dBm (the core's 3 uA) for
  400 ns from an open start, then -19.7 dBm (the core's zero) for 1 us: closed at the end of the
  first, open at the end of the second, in every sample. fade_backflow_mc checked only the opening
  after a fade. At -19.5 dBm and 700 ns (the first choice) five of the first twelve samples were
  still closed at the end; one of them opened at 835 ns (-19.5 dBm) and 761 ns (-19.7 dBm) in
  1.5 us runs: the opening near the zero-current input is slow, not missing, hence 1 us there.
- Closed at -10 dBm up to the limiter's knee: a flag of the limit bench (rb_closed_after_step, MB's
  gate under half the storage voltage from the radio's step to the end, while the limiter holds the
  node), row lim_rb_closed at -10 and 0 dBm at every corner, on lim_top_step's runs. It replaced
  two weak runs at 1.28 V (ss_cold, ff_hot: closed, no change, net +39,340 and +43,611 nA) to keep
  the CI inside its budget.

### 2026-12-25: figures of the blocker's decision
Runs: `signoff sim signoff/popra.toml weak|fade|trip --corner C --samples 0 --at ...` on the tree
of this entry (the trip mismatch set: `signoff sim signoff/popra.toml trip --corner tt --samples
30 --at pin_hi_dbm=-17.3 --at pin_lo_dbm=-19.7`). The whole run's figures are in the CI entry
below.

Where the blocker acts, in the bare core's current into 1.15 V:

| corner | opens (closed, input falling) | closes (open start, steady input) |
|---|---|---|
| tt | about -18.75 dBm, 0.6 uA | -18 dBm closes at 1.79 us; -17.3 dBm (3 uA) within 1 us |
| ss_cold | about -18.5 dBm, 0.3 uA | -17 dBm stays open 2 us; -16.6 dBm (3 uA) closes at 1.36 us |
| ff_hot | between -18.25 and -18.5 dBm, 1.2 to 0.8 uA | -18.1 dBm stays open 2 us; -17.8 dBm closes at 1.29 us; -17.4 dBm (3 uA) within 1 us |

Weak bench (1.15 V):

| corner | input | net | changes | closed at 1 us / 2 us |
|---|---|---|---|---|
| tt | -18.5 dBm | +11.5 nA | 0 | 0 / 0 |
| tt | -17.3 dBm | +3,194 nA | 0 | 1 / 1 |
| ss_cold | -18 dBm | +19.6 nA | 0 | 0 / 0 |
| ss_cold | -16.6 dBm | +3,018 nA | 1 | 0 / 1 |
| ff_hot | -18.3 dBm | +16.9 nA | 0 | 0 / 0 |
| ff_hot | -17.8 dBm | +521 nA | 1 | 0 / 1 |
| ff_hot | -17.4 dBm | +3,441 nA | 0 | 1 / 1 |

Fade bench, RDY from the bias (after_ns 2000, tstep 300 ns; VREP settled within 0.5 to 1.5 mV):

| corner | -20 dBm: return, opening | -25 dBm: return, opening |
|---|---|---|
| tt | 0.024 pC, 579 ns | 0.063 pC, 345 ns |
| ss_cold | 0.041 pC, 475 ns | 0.011 pC, 320 ns |
| ff_hot | 0.459 pC, 271 ns | 0.292 pC, 265 ns |

All closed at the step and open at the end. With RDY low: 0.0092 and 0 pC (tt), 0 and 0 (ss_cold),
0.016 and 0 (ff_hot), the diode kept throughout in all six.

Comparator alone under mismatch (scratch deck: popra_rb with its replica's output cut and VREP
ramped 1.05 -> 1.30 -> 1.05 V over 80 us, no RF, 30 seeds of the kit's mismatch libraries;
VREP - VSTOR where MB's gate crosses half the storage voltage): closing threshold 25.1 mV mean,
12.7 mV sigma; opening -18.1 mV mean, 13.1 mV sigma; hysteresis 43.2 mV, sigma 3.3 mV. Nominal 23.6
and -19.1 mV. Near the opening VREP moves 0.18 V a dB at tt, so one sigma is 0.07 dB of input,
about 0.06 uA of the core's current.

Other benches at tt: limit at 0 dBm, vmax_after 1.287 V, settled 1.281 V, ring 0.05%, the
blocker's rated hv devices at most 1.97 V; iq: iq_na 123.94 nA (row iq, unchanged), the blocker's
own draw 17.5 nA (9.9 nA before: its reference's two 4.6 nA branches and I1), iq_all_na 150.8 nA;
irev at ff_hot 2.89 nA, ready and open at the end.

### 2026-12-25: two trip samples close late (cause: the bench's operating point, next entry)
Seen: `trip --corner tt --samples 30`: samples 19 and 30 were still open 400 ns after the start at
-17.3 dBm; every other sample closed within 117 to 246 ns, and all 30 opened at -19.7 dBm (393 to
810 ns after the step). Without M2B all 30 closed within 113 to 234 ns (at -19.5 dBm for the
second level).
Cause (suspected here, wrong): the two samples' closing thresholds lie high in the spread
(sigma 12.7 mV), so they close with little overdrive; M2B, whose source sits on VREP, may add
to G's kick while VREP rises from the bench's start. The cause found later is in the next entry:
both runs started with RDY low, the blocker a diode.
Not a slow closing alone: scratch copies of samples 19 and 30 (their run.sp with the first level
lengthened to 1 us) are still open at 1 us (MB's gate at the storage voltage), and open at the end:
at the core's 3 uA these samples do not close, a miss of the closing budget in 2 of 30 samples.
Attempts (each a run of the trip mismatch set or of the weak rows' inputs; comparator sigmas from
the scratch deck of "figures of the blocker's decision"):
1. MSB moved to M2B's source, so that M2B has no channel while open: samples 19 and 30 closed at
   203 and 153 ns, but three of the first six samples (1, 3, 4) stayed open at 400 ns. Reverted.
2. CG at 600 fF in place of 216 fF: sample 19 still open at 400 ns.
3. The area of a smaller sigma: MR 1/1 um, M2 and M2B 6/1 um, CG 24 x 24 um, MS1 and MS2 at 4 um
   (1.2/4, 7.2/4; at 2 um the designed trip moved to +17.0 / -32.5 mV): nominal +27.0 / -19.7 mV,
   sigma 6.4 mV closing and 6.7 mV opening; all 30 trip samples met (closed 148 to 355 ns, open 163
   to 401 ns after the step); fade at ff_hot 0.334 pC (-20 dBm, opening 217 ns); but ss_cold at
   -16.6 dBm (the core's 3 uA) stayed open through the weak bench's 2 us (+52 nA; weak_closed_ss_cold
   fails), where the committed cell closes at 1.36 us. Its ss_cold closing threshold is +29.7 mV
   (the committed cell's +24.1 mV).
4. As 3 with M2 and M2B at 7/1 um, CG 26 um (ss_cold closing back to +23.5 mV; sigma 5.9 / 6.1 mV):
   ss_cold at -16.6 dBm still open at 2 us; ff_hot and fade met (0.368 pC, 232 ns).
5. As 3 with M2 and M2B at 9/1 um, CG 29 um (ss_cold closing +14 mV): ss_cold still open at 2 us,
   and ff_hot -17.8 dBm closed late in the window with net -994 nA (weak_net_ff_hot fails).
Waveforms of 3 to 5 at ss_cold, -16.6 dBm: the static trip is not what stops the closing. Near the
trip M2 draws up to I2 from VREP, which has about 6 Mohm behind it: VREP parks at the kicked
threshold and C creeps (0.25 V in 2 us). M2's junctions (no change), 10 fF more on C with the
committed cell (still closes, at about 1.55 us) and CG alone (24 um with the committed cell: closes
at 1.3 us) were ruled out; the cause is not established. Next to try: the area in length, not
width (MR 0.5/2, M2 and M2B 3/2 um, C seeing the committed overlap), the ratio retuned first.
The cell stays as committed. The attempts 1 to 5 below aimed at a comparator that was not the
cause in samples 19 and 30; attempt 1's three misses (samples 1, 3, 4) may have been the same
bench fault, but those scratch logs were not kept.

### 2026-12-25: the trip bench started two samples in the diode mode (trip_close_mc)
Seen: in the whole run of 7313017, samples 19 and 30 of `trip` were the only ones whose logs show
every operating-point method failing (dynamic gmin, true gmin, source stepping) and then
"Transient op started"; their initial solutions (a rerun of each run.sp with more nodes saved)
hold none of the .ic values: RDY 0 V (popra_bias's R at 0, Z at 0.53 V), VREP 4 mV, and the
blocker's reference ND at 51 and 58 mV (113 mV in sample 23, which met), its current a third. With
RDY low the blocker is a diode: MB's gate sat at VSTOR through the run, "open" at -17.3 dBm.
Cause: the forced operating point, not the comparator. ngspice's fallback (a transient op) keeps
no .ic value, so the bench's start was not the one it claims. Both samples converge at once
(no stepping) when the blocker's reference and logic get starting values: a .nodeset of PD, ND,
SR, GH, G, C, Y, GB, GA, CL, RDYB (a .ic on PD, ND, SR alone also converged; a .nodeset on the
reference with its twelve chain nodes, or itl1 = 1000, did not).
Fix (benches/trip.sp): that .nodeset, and RDY held high by a source with IBP at the bias's level
(popra_bias out of the bench): the decision is the blocker's alone, and no start can put it in
the diode mode. The mismatch draws follow the instance order and the bias came last, so every
sample keeps its draw: the 30 runs with and without the bias agree to 0.1 ns.
After: `signoff sim signoff/popra.toml trip --corner tt --samples 30`: 30 of 30 closed at
-17.3 dBm within 121 to 246 ns (sample 19: 198 ns, sample 30: 148 ns) and opened 392 to 810 ns
after the step to -19.7 dBm; no sample's log shows a failed stepping (five did before, with
source stepping converging). Sample 1's run with the close logic's input (XI1P, XI1N) tied to
VSS, the blocker stuck closed: rb_closed_hi 1, rb_open_lo 0 (trip_open_mc fails); tied to VSTOR,
stuck open: rb_closed_hi 0 (trip_close_mc fails), rb_open_lo 1.
benches/weak.sp gets the same .nodeset and the same held RDY and IBP (its net current is a
difference of two runs with the same bias draw in each): the seven runs give the figures of
7313017's run to the printed digit (net 11.5, 3,194, 19.6, 3,019, 16.9, 521, 3,441 nA; the same
changes and states).
Guarded by: trip_close_mc, trip_open_mc, and the weak rows; the row popra:spec:trip_close_mc left
signoff/pending.

### 2026-12-25: CPU of the trip, weak and monitor benches
The whole run of 7313017 used 210 CPU-minutes, over the 200 budgeted. Measured on this tree, one
bench at a time with eight runs at once (sum of the run folders' times):
- trip without the bias: 3,341 s for the 30 runs against 3,667 s with it (9% less; a run alone
  78 s, under load about 111 s).
- weak without the bias: 843 s for the seven runs (1,225 s in the loaded whole run of 7313017).
- monitor at a maximum step of 1/2000 of a ramp in place of 1/5000 (the floor of 50 ns kept):
  960 s for the 108 runs (1,476 s in that run). Every figure of every run (thresholds, hysteresis,
  margins, knee currents, the 90 mismatch samples included) is within 10 uV and 0.04 pA of that
  run's (`python3` comparison of the post logs, scratch). The comparator's snap, not the maximum
  step, sets the steps near a threshold (chgtol, trtol). 1/2500 and 1/1000 were tried first: at
  ff_hot, 70 C, both runs ended at 16.93 ms of the 27.4 ms, with VSTOR at 1.045 V on the falling
  ramp, without an error message, and the measure refused them (PGOOD rose but never fell); 1/2000 finishes there and everywhere.
- Not used: the KLU solver (79.3 s with it against 78.1 s for one trip run), a coarser RF step (period/32:
  69.6 s against 78.1 s, the closing 2.6 ns later), the RDY-low fade runs at 1.7 us (their return
  charge still grows over the last 0.3 us, so a shorter window would count less).

### 2026-12-25: whole run after the trip bench's repair (CI)
Run: `.ci/run` in a fresh clone of cf29c77 with an empty HOME (helpers' layout scripts and Magic
DRC runs, single-threaded, shared the machine for part of it): exit 0 after 1406 s (make test
1405 s: spec 1328 s, faults 34 s), 172 CPU-minutes of user time (210 for 7313017). SIGNOFF PASS
popra: 55 of 55 items met, trip_close_mc and trip_open_mc 1 in every sample; both planted circuit
faults caught. SIGNOFF PASS popra_rect.
Time a bench (sum of its runs' times, eight at once, from the run folders' file times):

| bench | runs | minutes | longest run |
|---|---|---|---|
| trip | 30 | 39.7 | 1.5 |
| fade | 12 | 33.0 | 3.0 |
| chain | 3 | 22.1 | 7.5 |
| coldstart | 4 | 21.0 | 12.3 |
| limit | 6 | 18.3 | 3.3 |
| monitor | 108 | 17.2 | 0.4 |
| weak | 7 | 13.9 | 2.1 |
| rect, hold, startup, swrev, irev, iq | 19 | 5.9 | 0.8 |

signoff's notes of this run name two benches whose operating point converged only by ngspice's
transient fallback (7313017's named trip as well, which was not read then): startup at ss_cold
(instance B's forced running point was not kept, B started on its own: bias_ratio 1, and the row
bias_current, 6.96 nA against at least 5, judges instance A alone, so both instances dead cannot
pass) and hold at every corner (both analyses start with every source at 0 V and no .ic, so no
forced state is lost). Left as they are.
The datasheet's tables come from this run (`make datasheet RUN=<that clone>`), and so does
README's results table (scripts/results_table.py).

### 2026-12-25: whole run with the drawn switch (CI)
Run: `.ci/run` in a fresh clone of 07309a3 with an empty HOME, nothing else on the machine: exit 0
after 1715 s (28.6 min; make test 1714 s: spec 1612 s, faults 40 s), 187 CPU-minutes of user
time. SIGNOFF PASS popra (55 of 55 items, both planted circuit faults caught), popra_rect,
popra_sw (its planted layout fault caught by lvs) and popra_rb (no fault of its own yet). The
switch is simulated extracted in every bench that holds it; the blocker from its schematic, which
no longer carries the estimated wire loads.
Figures that moved against cf29c77's run: irev_load 10.11 nA at ff_hot (8.44; the extracted
switch's X coupling, entry "8 fingers of 50 um"), lim_knee_mc 0.026 nA (0.071; the limiter's
larger mirror), lim_top_step 1.2937 V (1.2988), lim_ring 0.68% (3.19%), fade_backflow 0.420 pC at
ff_hot (0.458), weak_net 19.04 nA at ss_cold (19.62), vclose_max 1.2594 V, vopen_min 1.0069 V.
Time a bench (as before):

| bench | runs | minutes | longest run |
|---|---|---|---|
| trip | 30 | 48.8 | 1.9 |
| fade | 12 | 44.9 | 4.3 |
| chain | 3 | 24.1 | 8.1 |
| coldstart | 4 | 23.9 | 15.2 |
| limit | 6 | 22.4 | 5.2 |
| monitor | 108 | 19.6 | 0.7 |
| weak | 7 | 17.9 | 2.6 |
| rect, hold, startup, swrev, irev, iq | 19 | 6.7 | 0.7 |

The benches that hold the blocker but not the switch grew too (trip 39.7 to 48.8, fade 33.0 to
44.9, weak 13.9 to 17.9 minutes), though not from the blocker's schematic losing its wire
estimates: trip sample 1 of this run, alone, took 64.3 s of CPU as run and 64.0 s with the nine
estimates put back (scratch copies; closing 136.8 and 144.9 ns, opening 712 and 761 ns after the
step). The same run alone took 78 s earlier in the day: run times on this machine vary by a fifth. The wall time is 1.4 minutes under the 30 budgeted: the blocker's extracted
netlist (94 MOS against 61, and its wiring) cannot join without saving time elsewhere.
README's results table and the datasheet's tables come from this run (`make datasheet
RUN=<that clone>`).

### 2026-12-25: whole run with C on one short track (CI)
Run: `.ci/run` in a fresh clone of 3fcecb9 (popra_rb's layout after "C on one short track"; the
whole IP's netlists as in 07309a3), empty HOME, nothing else on the machine: exit 0 after 1524 s
(25.4 min; make test 1523 s: spec 1396 s, faults 48 s), 185 CPU-minutes of user time. SIGNOFF
PASS popra (55 of 55, both planted circuit faults caught), popra_rect, popra_sw, popra_rb (rb_ron
112.2, 138.2, 95.5 ohm at tt, ss_cold, ff_hot). README's results table and the datasheet's tables
come from this run.

### 2026-12-25: iq stopped on the bias start with the blocker's own reference
Seen: the whole run of 0925881 (`.ci/run` in a fresh clone): iq at tt stopped at 0.70366 ms
('timestep too small', node ibp) while the bias started on the 1 ms ramp, so iq and lim_idle had
no value and fault_bias_injector could catch nothing. The run's own deck stops the same way on its
own; copies of it with chgtol 1e-16, 1e-18, method=trap or a 1 us maximum step all run through with
iq_na 123.936 nA and iq_all_na 150.801 nA.
Cause: the bias start's snap at this step and charge tolerance, with popra_rb's sink reference (its
start-up device XMSU on IBP) and popra_bias's new start-up pull-down in one deck.
Fix (benches/iq.sp): chgtol 1e-16, the startup bench's value. After: `signoff sim
signoff/popra.toml iq --corner tt`: iq 123.936 nA, lim_idle 9.316 nA; on a copy with
tests/faults/bias_injector_gate_y.patch applied, iq_na 29,802 nA (the fault caught).
Guarded by: iq, lim_idle, fault_bias_injector.

### 2026-12-25: irev passed with the blocker stuck closed (review D5, irev)
Seen: benches/irev.sp prints rb_ready_open (RDY high and MB's gate above half the storage voltage
at the end), but no row read it. On a copy of the tree whose blocker comparator is stuck "closed"
(popra_rb's XI1P and XI1N with their gates on VSS in place of Y: CL at VSTOR, so GB at 0 V once RDY
is high), `signoff sim signoff/popra.toml irev --corner ff_hot` gave irev_na 15.07 nA with
rb_ready_open 0: row irev (at most 100 nA) met. With no RF the core's stack is off at 1.32 V, so a
closed pair adds little current and the row cannot tell the wrong state from the right one.
Cause: no row judged the run's own state flag.
Fix: row irev_state in signoff/popra.toml (irev.rb_ready_open at least 1, ff_hot, the irev row's
only corner), beside the project's other irev row, irev_load.
After: `signoff sim signoff/popra.toml irev --corner ff_hot`: irev_na
2.89 nA, rb_ready_open 1, both rows met; the stuck-closed copy misses irev_state (0, at least 1).
Guarded by: row irev_state. Cost: none (the flag comes from the irev run).

### 2026-12-25: whole run with the blocker's decision (CI)
Run: `.ci/run` in a fresh clone of 7313017 with an empty HOME, the machine otherwise idle: exit 0
after 1664 s (make test 1663 s: spec 1581 s, faults 38 s), 210 CPU-minutes of user time, over the
200 budgeted (189 for da0ec36). SIGNOFF OPEN popra: 54 of 55 items met, trip_close_mc unmet in
samples 19 and 30 (pending); both planted circuit faults caught. SIGNOFF PASS popra_rect.
Figures: weak_net 11.5 nA (tt, the lowest over its inputs), 19.6 nA (ss_cold), 16.9 nA (ff_hot);
weak_changes 0 (tt), 1 (ss_cold, the closing at -16.6 dBm), 1 (ff_hot, -17.8 dBm); weak_closed 1
at each corner's 3 uA input; lim_rb_closed 1; trip_open_mc 1 in every sample; fade_backflow
0.458 pC (ff_hot, -20 dBm), fade_backflow_rdy_low 0.0164 pC, fade_settled_start 1.70 mV at most;
irev_state 1; vclose_max 1.2593 V, vopen_min 1.0062 V; iq 123.94 nA (iq_all_na 150.80 nA, the
blocker 17.53 nA); lim_knee_mc 0.071 nA.
Time a bench (sum of its runs' times, eight at once, from the run folders' file times):

| bench | runs | minutes | longest run |
|---|---|---|---|
| trip | 30 | 57.8 | 2.1 |
| fade | 12 | 32.8 | 3.3 |
| monitor | 108 | 24.6 | 0.4 |
| chain | 3 | 22.6 | 7.6 |
| coldstart | 4 | 21.3 | 12.4 |
| weak | 7 | 20.4 | 3.0 |
| limit | 6 | 18.7 | 3.5 |
| rect, hold, startup, iq, irev, swrev | 19 | 5.5 | 0.7 |

The trip rows cost more than their single-run estimate (1.4 us of RF at about 1.9 min a run under
load against 1.5 min alone). Not done for lack of time: a shorter trip run (its first level is
400 ns; its second 1 us, the slowest opening 0.81 us) or fewer RF microseconds elsewhere to bring
the whole run back under 200 CPU-minutes.
The datasheet's tables come from this run (`make datasheet RUN=<the clone>`); the model's idle
draw (popra/datasheet.py, I_IDLE) moved from 143 to 150.8 nA, this run's iq_all_na with the
blocker's own reference.

## Drawn core with the blocker (2026-12-24)

The reverse blocker popra_rb, the corners work (two-analysis rect deck with its drift rows,
crossings configuration) and the drawn core are in one tree. Every figure here is on the extracted
rectifier core with the kit's default MOS card (entry "The RF card on the extracted core"), the
other blocks from their schematics; runs are `signoff sim signoff/popra.toml BENCH [--corner C]
--out DIR`, one thread a run.

rect (`signoff sim signoff/popra.toml rect -j 2`, all rows, 169 s for eight runs; circuit of commit
538c47b, before the hold capacitors were reshaped, which moved PCE by at most 0.002 pp):

| corner, condition | PCE | vout_v | S11 | drift |
|---|---|---|---|---|
| tt, -10 dBm, 50 kohm | 58.88% | 1.717 V | -53.7 dB | 0.006% |
| ss_cold, -10 dBm, 50 kohm | 60.25% | 1.736 V | -24.8 dB | 0.050% |
| ff_hot, -10 dBm, 50 kohm | 52.87% | 1.627 V | -21.9 dB | 0.017% |
| tt, -10 dBm, 100 kohm | 41.26% | 2.035 V | -16.7 dB | 0.008% |
| ss_cold, -10 dBm, 100 kohm | 46.41% | 2.157 V | -16.0 dB | 0.022% |
| ff_hot, -10 dBm, 100 kohm | 34.63% | 1.864 V | -15.6 dB | 0.014% |
| tt, -10 dBm, 10 kohm (stretch pce_10k, 35%: missed) | 25.14% | 0.501 V | -14.0 dB | 0.074% |
| tt, -20 dBm, 1 Mohm (stretch vout_1meg_m20) | 5.22% | 0.728 V | -3.5 dB | 0.146% |

chain (`chain --corner C`, final deck: reltol 1e-4 in both analyses, 0.1 us maximum step in
analysis 1): closed at release and 1 cycle at every corner, qback 0 pC.

| corner | vrise_ramp | closing | reopening | run time |
|---|---|---|---|---|
| tt | 1.155 V | 1.2443 V | 1.0348 V | 5 min 8 s |
| ss_cold | 1.2043 V | 1.2634 V | 1.0071 V | 6 min 5 s |
| ff_hot | 1.1187 V | 1.1906 V | 1.0230 V | 5 min 54 s |

At reltol 1e-3 (the deck's old setting) the same three runs gave 1.2442 / 1.0345, 1.2633 / 1.0068
and 1.1904 / 1.0227 V in 5 min 30 s to 6 min; a tt run at 1e-4 on a scratch copy took 5 min 35 s,
so the deck is back at the benches' common 1e-4. With the RF card on the schematic core the chain
had taken 16 to 26 minutes a corner.

fade (`signoff sim signoff/popra.toml fade -j 2`, all twelve runs, about 3.5 to 4 minutes each;
limit 1 pC):

| corner | to | RDY | qreturn | open at end | opening delay | closing delay |
|---|---|---|---|---|---|---|
| tt | -20 dBm | from bias | 0.0030 pC | 1 | 123 ns | 28 ns |
| tt | -25 dBm | from bias | 0.0245 pC | 1 | 97 ns | 28 ns |
| ss_cold | -20 dBm | from bias | 0.0183 pC | 1 | 127 ns | 39 ns |
| ss_cold | -25 dBm | from bias | 0.0042 pC | 1 | 122 ns | 39 ns |
| ff_hot | -20 dBm | from bias | 0.0529 pC | 1 | 81 ns | 24 ns |
| ff_hot | -25 dBm | from bias | 0.1131 pC | 1 | 61 ns | 24 ns |
| tt | -20 dBm | held low | 0.0089 pC | (diode) | - | - |
| tt | -25 dBm | held low | 0 pC | (diode) | - | - |
| ss_cold | -20 dBm | held low | 0 pC | (diode) | - | - |
| ss_cold | -25 dBm | held low | 0 pC | (diode) | - | - |
| ff_hot | -20 dBm | held low | 0.0168 pC | (diode) | - | - |
| ff_hot | -25 dBm | held low | 0 pC | (diode) | - | - |

A qreturn of 0 pC: no RF cycle after the step had a negative mean current out of VCHG.

Whole runs (`.ci/run` in a fresh clone with an empty HOME, on 8 cores): commit ecb39c2 (before
fade_backflow_mc) `make test` 1236 s with two other workers' runs on the machine; commit b0cddb8
(with fade_backflow_mc, 31 more fade runs) 1711 s alone, of which the popra.toml spec 1667 s and
popra_rect.toml 45 s: SIGNOFF OPEN popra (26 of 27 spec items, model_pce open) and SIGNOFF PASS
popra_rect.

irev (`irev --corner ff_hot`): 2.89 nA (1.41 nA through VCHG), the blocker ready and open at the
end. iq (`iq --corner tt`): iq_na 123.9 (reference and monitor; row at most 150), iq_rb_na 9.94
(the blocker), iq_all_na 133.9 (every block idle).


## History moved from the netlists

### 2026-12-24: History moved from the netlists

The netlists and benches now carry short labels and a reason beside an unexpected size only; what
they said of budgets, sweeps, failed tries and earlier figures is kept here, by file. Nothing in
them changed but comments: each file, stripped of its comment lines, is identical to commit
95d3077. The figures are those of the runs named in the entries above; none was run again.

**design/popra_rect.spice.** The core uses the kit's default card (rfmode=0). At L = 0.2 um the
RF card gives the same PCE within 0.34 pp on the schematic and 0.01 pp on the extracted core (tt,
-10 dBm, 50 kohm), but the extracted netlist carries the schematic's rfmode onto each of its 72
fingers, which made a rect run 20 times slower ("The RF card on the extracted core"); the match is
tuned on the default card. Budgets: PCE at least 25% at -10 dBm into 50 kohm (tt), port
capacitance at most 0.5 pF differential, latched off-current at most 60 nA at ff_hot with 1.32 V
on VRECT, on-chip capacitance at most 40 pF (16.9 pF drawn). L = 0.2 um and W = 8 / 16 um in
every stage (sweeps 1-5): 0.5 um cost 10 pp and 1 um 40 pp of PCE at tt; 0.13 um was 1 pp better
at tt but stalled the ss_cold transient; at 0.2 um the two cards agree within 0.4 pp (0.5 um:
6 pp). 0.5 um in stages 2 and 3 lost 7 pp against 0.3 um throughout (sweep 3). The nMOS as 4
fingers of 2 um: two fingers of 4 um gave 6 pp less PCE, three times the width 1 pp less for
50 fF more port capacitance. The pMOS is twice the nMOS for the hole mobility; its n-well on its
own source, since a well on VRECT raised |Vth| by body effect and cost 3.3 pp of PCE (1 to 7 pp
at other sizes) for about half the off-current (sweeps 2, 3, 6). Coupling capacitors of
25 x 25 um (0.94 pF) are far above the node capacitance, with the top plate on the RF feed and
the bottom plate (Metal5) on the stage node. Hold capacitors of 25 x 100 um (3.76 pF) keep the
ripple of 34 uA into 50 kohm near 7 mV over one period with the bench's 2 pF; at 25 um wide the
top plate (23.9 um) stays under the 30 um TopMetal1 width that needs slots ("hold capacitors
reshaped").

**design/popra_sw.spice.** Budgets: on-resistance at most 200 ohm at VSTOR = 1.05 V, ss_cold;
off-current at most 15 nA at ff_hot with 1.32 V across. Each 400 um device (8 fingers of
50 um) gives 71 ohm at 1.05 V, ss_cold, 100 uA, so the pair stays near 143 ohm (140 ohm in 40
fingers of 10 um before the switch was drawn; scratch op runs); hv devices for an
off-current three decades below lv. The 4 um pull-downs charge the 1.5 pF gates in tens of ns at
ss_cold (SWON 1.05 V against an hv threshold near 0.8 V). A single pMOS with a cross-coupled well
selector leaked 1.3 uA backwards at tt with the rails within a threshold of each other ("the first
switch leaked backwards").

**design/popra_mon.spice.** Budgets: divider at most 45 nA at 1.2 V (32 Mohm: 37 nA); comparator
and drivers at most 40 nA; vrise 1.15 V within 9%, hysteresis 70 mV within 20 mV; tap, comparator
and driver delay at most 0.25 us at 0.25 V/us. kcomp was set by the 250 V/ms run. The divider
(11 mm of 0.5 um rhigh) is cut into segments of about 2 Mohm; the mid segment (about 0.6 Mohm)
sets the hysteresis; ctap (3 pF a tap) is five times the rhigh body capacitance (about 0.75 pF).
With only the pair's gate on INP the select gates' channel charge kicked INP by about 20 mV the
wrong way, so the decision reversed and chattered; minimum select devices and 100 fF on INP brought
the kick to about 1 mV, and INP follows its tap through about 50 kohm in ns. popra_bias's IBP has
about 30 fF to VSS, so on a falling 0.25 V/us slope its diode lost about 8 of its 10 nA and the
comparator starved (falling delay 1.15 us); the local bias, NB held by 1 pF on VSS, gave 0.35 us.
The 5 nA branches are drawn at l = 8 um, where the lv threshold is lower than at 4 um, so they
carry more than drawn: comparator, local bias and drivers take 52.6 nA at 1.2 V, tt, against the
40 nA budget (open, "popra_mon"). The netlist no longer names branch currents. The pair (1u/4u, 1.6 mV sigma of dVt, about 5 mV at VSTOR): a
4u/2u pair was 0.2 us slower. The mirror (0.5u/8u) gives 2.8 mV sigma. The clamp on X took the
falling delay from 0.47 to 0.33 us at 0.25 V/us. A plain inverter in place of the Schmitt trigger
let the loop crawl through its linear region on a slow ramp until the switch closed half-way, and
the run stopped with 'timestep too small'. Nodes with only a junction, under 1 fF, made ngspice
stop at the comparator's edges far more often.

**design/popra_rb.spice.** The replica's devices are 1/20 of the core's (0.4 / 0.8 um, l 0.2 um),
its coupling 5.6 x 5.6 um (48 fF); its hold capacitors are 20 fF (3.65 um square), not 1/20 of
3.76 pF, so that VREP falls within the opening budget. The replica load, 20 times ND, draws about
100 nA from VREP (1/20 of 2 uA). The comparator's trip is 59.8 mV mean, 12.9 mV sigma at tt over 30
seeds ("the comparator under mismatch"); CG is 50 fF to VSTOR. GB is supplied from VSTOR, so its
gate charge is not drawn through VCHG.

**design/popra_top.spice.** Its ports are those of architecture.md; it is included by the chain
bench and never listed as a cell.

**benches/chain.sp.** Analysis 1 (RF off) reads vrise on a slow ramp; analysis 2 holds the storage
node from below at vrise - 150 mV, ramps it to vrise - 30 mV by 150 ns, holds to 400 ns (220 RF
cycles; reviews R2, R3) and releases it for 2.4 us; the run writes no chain.txt if the blocker is
open at release. reltol was 1e-3 while the rectifier had the RF card ("the chain bench took over
20 minutes at tt"). Analysis 1 at reltol 1e-3 stopped at 57 us at tt; with 0.5 us steps it stopped
at 157 us at ff_hot ('timestep too small' at the L-match) once the rectifier sat behind the open
blocker, and with 0.2 us steps at the monitor's trip (355 us, tt, 25 x 100 um hold capacitors):
hence 0.1 us. The radio load of 18 kohm draws 64 uA at 1.15 V against 42 to 46 uA from the
rectifier at tt, so the storage node falls while closed at 0.12 to 0.2 V/us.

**benches/monitor.sp, hold.sp, iq.sp, startup.sp, swrev.sp.** At a trip the comparator's output Y
(a few fF) moved 0.1 to 0.6 V a step while the step stayed at its maximum (2.6 us): with the
default chgtol (1e-14 C) its charge error was below the truncation tolerance, so the whole cascade
switched inside one step, Newton diverged and every shorter retry failed ('timestep too small;
trouble with node vstor'). chgtol 1e-17 left 5 of 99 runs failing; with trtol 1 (default 7), 0 of
99 ("popra_mon, round two"). In iq, with the blocker on IBP, the default tolerances stopped the run
at 0.71 ms ('timestep too small', node ibp) while the bias started. The monitor's top is held 1 ms,
longer than RDY's delay after a fast edge (210 us tt, 290 us ss_cold).

**benches/lmatch.sp, rect.sp, fade.sp, irev.sp.** Their headers described the decks (source
amplitude from the available power, the two analyses of rect, the fade step at 200 ns, the second
supply of irev); the title lines and labels now say the same in short. The first guess of rect
comes from no corner's figure; the start window of 240 or 720 cycles is of the order of the output's
time constant (about 200 cycles into 50 kohm, 2200 into 1 Mohm at -20 dBm).

popra_bias (its own style pass, the same day; comments only, the netlist with comments stripped
unchanged): the opening summary (about 10 nA a branch, VREF about 0.37 V on a 2 pF MIM; budgets 40 nA
at 1.2 V, tt, and start from 0.9 V at ss_cold). Beta multiplier: unit pMOS Vsg 0.31 V at tt and
0.36 V at ss_cold at 10 nA; delta-Vgs = n UT ln 8, about 70 mV; sigma Vth about 0.9 mV on MN1; the
rhigh's -2300 ppm/K raises the current about 45% from 0 to 70 C. Start-up: X's pull-up leaks 0.1 nA
at ff_hot against about 2.5 nA in MSD; an lv injector leaked 2 nA at ff_hot, hence the hv one. VREF
branch: feed 5.1 nA at tt (sigma Vth 0.8 mV); VREF 0.3757 / 0.3749 / 0.3712 V at 0 / 27 / 70 C (tt);
sigma Vth about 1.2 mV for the hv diode and for the follower; the cascode holds FD at 0.52-0.61 V
(without it VREF moved 15 mV from 1.2 to 0.6 V); the sink carries 7.9 nA at tt (sigma Vth 0.6 mV);
the 2.0 pF filter with the follower's 1/gm (about 7 Mohm) has its corner near 11 kHz. Z detector:
Z falls once the diode carries 0.65 of the feed's saturated current; 0.8 left 1 of 60 mismatch
samples with Z hung at mid-rail. RDY delay: about 5 nA charger; RDY 210 us after a fast edge at tt,
130 us at ff_hot, 290 us at ss_cold; on a 1 V/ms ramp at ff_hot 0.49 pF let RDY rise at 0.54 V with
VREF 2.7% low, 1.0 pF 2.0% low, 2.0 pF 1.1% low; MNR leaks 1.9 nA at ff_hot against the 9 nA
charger; MFB was added when the startup bench stopped at ss_cold on a slow RDY edge into popra_mon.

## Model, planted faults and datasheet (2026-12-24)

### 2026-12-24: the model and its bench

popra/model.py describes the extracted core at a port amplitude vp (differential peak) by its
output characteristic io = i_sc (1 - (vo / v_oc)^gamma) and its port, p_in = p_0 + v_lift io and
C_in = c_0 + tau io; the characteristics at the characterised amplitudes are interpolated (i_sc in
log). The port admittance 2 p_in / vp^2 + j w C_in, the 50 ohm source and the L-match with Q_L = 40
fix vp; the load fixes vo. The bench `model` (popra/model_bench.py, a command bench on cell
popra_rect) makes 32 block runs at the row's corner: the port driven by two ideal sine sources of
vp/2 each, the output held by a DC source at 0.1, 0.35, 0.6 and 0.8 of 2.2 vp + 0.35 V, 150 RF cycles
at period/40, the last 100 measured, for vp = 0.3, 0.45, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5 V. None of them is
the compared point (a source-driven run at -10 dBm into 50 kohm, the rect deck itself, which the
bench also runs). Four simulations run at once (one ngspice thread each): 80 s at tt alone
(`signoff sim signoff/popra.toml model --corner tt`), 5 min when run one at a time.

Fit and agreement (`signoff sim signoff/popra.toml model --corner tt,ss_cold,ff_hot -j 3 --out
build/model`, this tree): model against extracted transistors at -10 dBm, 50 kohm: tt 59.76 / 58.88%
(0.89 pp), ss_cold 59.40 / 60.25% (0.85 pp), ff_hot 53.30 / 52.87% (0.43 pp); Zin at tt 495 - j1306
against 423 - j1246 ohm. The characteristics' output currents fit within 3.3% at every amplitude from
0.45 V up (scratch fit of the first 48-run grid).

Points that the fit never used (model from those runs; transistors from the whole run of commit
00eabe9): pce_10k at tt 24.23 against 25.14% (-0.91 pp); vout_100k 2.043 / 2.035 V (tt), 2.180 /
2.157 V (ss_cold), 1.872 / 1.864 V (ff_hot); vout_1meg_m20 at tt 0.714 against 0.728 V (-1.9%).

### 2026-12-24: the first model form missed by 9.5 pp

Seen: the first form, one EKV channel for all stages with six global parameters (open-circuit gain
alpha vp + v0 a stage, drive kappa vp - v_t) and the port power as Voc io plus a parasitic
conductance g vp^m, fitted to a scratch grid of 48 block runs at tt, gave 68.3% at -10 dBm, 50 kohm
against the transistors' 58.9%; its currents missed by 20-30% and v_t sat on its bound. Cause: the
open-circuit voltage a stage is not linear in vp (1.1 vp at 0.2 V, 0.73 vp at 1.6 V), and the power
the port draws is not Voc io: the stages lift the charge through a voltage v_lift below Voc at high
drive (p_in against io is a straight line at each amplitude: 2.21 V at vp = 1.0 V against Voc 2.35
V). Fix: the characteristic at each amplitude, interpolated: 58.42% on the same scratch grid, then
the bench's own grid as above.

### 2026-12-24: no operating point on a damaged core

Seen: the model bench on the extracted core with one coupling capacitor at a tenth (scratch copy of
the netlist) stopped with "no port amplitude balances the source". Cause: below the lowest
characterised amplitude the linear extension of p_0 and tau gave a port conductance of 1.5 S at
1 mV, so the search's lower end was already past the balance. Fix: below and above the
characterised amplitudes only v_oc, i_sc (in log) and p_0 (at least 0) are extended, the shape and
the port's terms are held, and the search scans up from 1 mV for the first amplitude at which the
port takes all that the source drives.

### 2026-12-24: planted faults

fault_rect_model (tests/faults/small_coupling_cap.patch, build `make layout`): stage 1's RFP
coupling capacitor drawn and captured at 7.9 x 7.9 um. The model's block runs drive the port with
its common mode held at ground, so they cannot see the unequal halves that the source and match
see. Copy of the project with the patch, `signoff sim signoff/popra.toml model --corner tt`: model
61.58%, transistors 50.47%, pce_err_pp 11.11 (limit 3): caught.

fault_bias_start (tests/faults/bias_mpr_swapped.patch): MPR, the RDY delay's feed replica, with its
drain and gate swapped; it holds IBP at VSTOR while R is low, so the mirror stays off and R has no
charger. `signoff sim signoff/popra.toml startup --corner tt,ss_cold,ff_hot -j 2` on a patched copy:
bias_ratio 8.8e-5 (tt), 7.6e-6 (ss_cold), 1.000 at ff_hot, where the forced instance's operating
point also lands with R low (both dead); the clean tree gives 1.000 at all three (9.97, 6.97, 16.36
nA). Caught by bias_start at two corners. Slips tried first and not caught (bias_ratio 1.000): the
injector's drain on N1 (hv or lv), MSD or MS with drain and gate swapped, MSU's gate on VSS or as a
diode, MNR's drain on N1, MP1's gate on N1 (both instances dead: a ratio cannot see it).

The last one showed that bias_start passes a dead bias. Row bias_current (startup.ibias_ramped_na
at least 5 nA, half the 10 nA design current) now stands beside it; the clean figures are 9.97 /
6.97 / 16.36 nA.

### 2026-12-24: Planted start-up fault: the start-up injector never turns on (open)

Seen, while the slips above were tried: with the held instance of the startup deck forced off
(scratch copy, .ic IBP = VSTOR, N1 = 0), X sat at 2.1 mV (tt), 154 mV (ss_cold) and 5.4 mV (ff_hot)
at t = 0, and on the ramp X stayed under 2 mV; the multiplier left zero by itself through its lv
pair, whose MN2 carries about 2.3 nA at tt with N1 at 0 V. Cause: the long lv MSD out-leaks the short
lv pMOS MSU at zero gate voltage, so the hv injector MSI is never turned on; the entry "start-up:
leakage-held X, hv injector" above says X is high while the multiplier is off, and the runs do not
show that. Open (signoff/pending, bias_startup): the multiplier starts at every corner (bias_start,
bias_current), but not by the circuit drawn for it.

### 2026-12-24: Kit rules on the drawn core

The kit's KLayout DRC deck, which signoff runs on build/gds/popra_rect.gds, executes LU.b, M1.e,
M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR (its logs, `signoff run signoff/popra_rect.toml --only
drc -v`) and finds no violation; the core has no TopMetal2. A script of the project's own measuring
the same rules would repeat a check that signoff makes, so none is written; the pending row `rules`
is removed.

### 2026-12-24: CI time with the model and the faults

The whole run of commit 00eabe9 spent 12,856 s of single-thread simulation in `spec` (fade 10,107 s,
of which fade_backflow_mc about 6,900 s; monitor 1,288 s; chain 1,006 s; rect 385 s) in 1,693 s on 8
cores. The model bench adds about 300 s of simulation; the two faults run after `spec`, the model
fault with `make layout`, its extraction and the model bench (80 s), the bias fault with three
startup runs of 25 s.

The whole run of commit 3f36472 (`.ci/run` in a fresh clone, empty HOME, nothing else on the
machine): exit 0 after 2087 s, make test 2084 s, `spec` 1904 s (single-thread simulation about
14,500 s: fade 10,896 s, monitor 1,498 s, chain 1,231 s, rect 317 s, the model bench about 360 s),
`faults` 113 s; SIGNOFF PASS for both configurations. That is 34.8 min, over the 30-minute aim on 8
cores. The same benches ran 8-16% slower a run than in the run of commit 00eabe9 (monitor 1,498
against 1,288 s), and the last fade_backflow_mc samples started at 1,621 s, so the run ended on them.
The lever is fade_backflow_mc (30 samples of 2.2 us of RF, about 7,000 s); fewer samples, or a shorter
window after the step, would ease the row, so neither was done.

Where a fade run's time goes (scratch copy of the deck with `rusage all`, `signoff sim
signoff/popra.toml fade --corner tt --at pin_to_dbm=-20 --at rdy_low=0`): 240 s, 79,391 accepted and
7,434 rejected time points (the 28.41 ps maximum step alone sets 77,400), 3.2 Newton iterations a
point, 216 s of it loading the devices (the PSP models of about 150 MOS). The run is bound by its
step and its device count, not by stalls, so no simulator setting short of a longer step would
shorten it.

The whole run of commit 5dd7813 (after the review mends, the same circuits): exit 0 after 1993 s,
make test 1992 s, `spec` 1851 s, `faults` 98 s, SIGNOFF PASS for both configurations; 33.2 min,
still over the 30-minute aim.

### 2026-12-24: fade_backflow_mc over the architecture's window

The entry above says that a shorter window after the step would ease the row. Read again, the
architecture's fade bench "runs for the opening delay plus 1 us"; the deck ran a fixed 2 us from
the step, and the measure counted every whole RF cycle to the end of the run without checking that
the run reached 1 us past the opening. What the extra 0.8 us held, from the 30 samples of the whole
run of 5dd7813 (fade.txt of each, cycle sums as popra/measure.py makes them): openings from 91 to
182 ns after the step (mean 124 ns, sigma 21 ns); the charge counted to 1.3 us after the step is
short of the 2 us figure by 1.9e-5 to 5.5e-5 pC a sample (at most 1.1% of the figure; the worst
sample, 9, reads 0.005081 against 0.005107 pC; the limit is 1 pC). That is the open blocker's
leakage, which irev bounds on its own.

Change (commit 591b2c7):
- The deck's run length is after_ns from the step, set by each row: 2000 for fade_backflow and
  fade_backflow_rdy_low at every corner (unchanged), 1300 for the 30 samples of fade_backflow_mc.
- The deck writes gbm (MB's gate less half the storage voltage) beside the current, and the measure
  fails any run that ends less than 1 us after the blocker's opening (or after the step, where the
  blocker is not closed at it), and prints after_open_ns. A sample whose opening came later than
  0.3 us would fail the row, not shorten its window. Tests: tests/test_measure.py (opening inside
  and outside the window, blocker not closed at the step, never opening, the column missing).

Run: `signoff sim signoff/popra.toml fade --corner tt --at pin_to_dbm=-20 --at rdy_low=0 --at
after_ns=1300 --samples 30 -j 6` (tree of 591b2c7, the core drawn before the Magic DRC mend): 30
of 30 met, worst 0.005081 pC (sample 9), nominal 0.002937 pC; openings 91 to 182 ns, after_open_ns
1118 to 1209 ns; 173 s a run on average with six at once (261 s in the whole run of 5dd7813 at 2 us).
The row keeps its 30 samples and its limit; about 2,300 s of single-thread simulation leave CI.

The same row on the tree with the rebuilt start-up, the Magic-clean core and Y in the forced
operating point (commit ecbccf3; `signoff sim signoff/popra.toml fade --corner tt --at
pin_to_dbm=-20 --at rdy_low=0 --at after_ns=1300 --samples 30 -j 8`): 30 of 30 met, worst 0.004782
pC (sample 9), nominal 0.002397 pC; openings 91 to 182 ns, after_open_ns 1118 to 1209 ns; 170 s a
run on average with eight at once.

### 2026-12-25: the planted start-up fault against the rebuilt start-up

With the start-up rebuilt (popra_bias section, "start-up rebuilt"), the block has two start paths
that do not share a device: its lv pair's own current at zero gate voltage, and the injector MSI
fired from Y. A slip that leaves a stable zero state has to stop both, and to do that with one
device it has to clamp IBP to VSTOR while the bias is off and keep X low at the same time.

Tried: MXP's drain on IBP in place of X (a wrong net). It should cut X's pull-up and leave MXP as a
clamp gated by Y. `signoff sim signoff/popra.toml startup --corner tt,ss_cold,ff_hot -j 3` on a
patched copy gave bias_ratio 1.000 at all three corners (9.97, 6.96 and 16.35 nA). The hv clamp is
off at the 0.1 to 0.3 V where the lv pair already starts the bias on the ramp, so the block runs. It
is not a fault that bias_start can catch.

Kept: MPR with drain and gate swapped (tests/faults/bias_mpr_swapped.patch). MPR then clamps IBP
while R is low, and R has no charger left. The injector wins against it and starts the bias, and
once X falls MPR pulls IBP back up, so the block takes turns between the two. The startup deck's
forced instance now also holds Y at VSTOR (.ic), the value that the running bias gives it. On a
patched copy (`signoff sim signoff/popra.toml startup --corner ff_hot,tt,ss_cold -j 3`, commit
ecbccf3, the machine otherwise idle) bias_ratio was:
- 8.9e-5 at tt: ramped instance 0.0009 nA against 9.96 nA, a 25 s run;
- 7.6e-6 at ss_cold: 5e-5 against 6.96 nA, 10 s;
- 0.751 at ff_hot: 10.50 against 13.99 nA, 10 min 18 s.

The slip is caught at all three corners. The ff_hot run is ten times as long as before because the
turns go on for the whole run, and `signoff run` reruns the row at every corner after `spec`. The
faults stage therefore grows from about 100 s to about 10 min. Going back to the inert start-up to
make the fault cheap would weaken the design so that a fault gets caught, so it is not done.
Replaced by fault_bias_injector (entry "a planted start-up fault that a short bench catches").

### 2026-12-25: the startup bench under mismatch with the rebuilt start-up (open)

`signoff sim signoff/popra.toml startup --corner tt --samples 10 -j 6` (commit ecbccf3, forced
instance with Y at VSTOR): nine samples ran, bias_ratio 0.923 to 1.078 (the two instances carry
their own mismatch; bias_start is judged at the nominal run, 1.000); sample 4 stopped at 1.93 ms on
'timestep too small' at node vsa, the ramped instance's storage node, as its RDY rises. The same
command on the tree of 5dd7813 (the old start-up) ran all ten (0.910 to 1.113). No CI row runs this
bench with mismatch, so CI does not see it; the monitor's 30 seeds and fade_backflow_mc's 30 seeds,
which carry the same popra_bias, all ran. Not fixed: the stop is the kind met at the RDY edge
before ("start-up bench stopped at the RDY edge"), now on another seed.

### 2026-12-25: CI time with the shorter mismatch window and the rebuilt start-up

The whole run of commit 8ad6df1 (`.ci/run` in a fresh clone, empty HOME, nothing else on the
machine): exit 0 after 2091 s; make test 2089 s; SIGNOFF PASS for both configurations.
- `spec`: 1405 s, 28 of 28 rows met (1851 s in the run of 5dd7813). Single-thread simulation was
  about 10,600 s. fade took 7,547 s, of which the 30 mismatch samples at 1.3 us took 4,932 s
  (about 7,000 s at 2 us before). monitor took 1,554 s and chain 1,049 s.
- `faults`: 625 s, 2 of 2 caught (98 s before). The bias fault's ff_hot startup run is the long
  one (entry "the planted start-up fault against the rebuilt start-up").

Without the faults stage's growth the run would have ended near 1,560 s (26 min). With it, it is
34.9 min, over the 30-minute aim on 8 cores.

### 2026-12-25: RDY's delay with the rebuilt start-up

The datasheet's cold-start and least-storage figures use RDY's delay after a fast storage edge,
which was 210 us (tt), 290 us (ss_cold) and 130 us (ff_hot) with the old start-up. Measured again
on the rebuilt one: scratch decks (popra_bias and popra_mon from the cells of a
signoff startup run on commit 8ad6df1, the kit's corner libraries, VSTOR from 0 V to vdd in 1 us
through 100 ohm onto 100 pF, RDY read at vdd/2, method=gear reltol=1e-4, chgtol=1e-17, trtol=1)
give 212.7 us (tt), 304.2 us (ss_cold, 0.9 V, 0 C) and 129.2 us (ff_hot, 1.32 V, 70 C).
popra/datasheet.py now uses these (T_RDY); ss_cold's longer delay raises the least storage
capacitance there.

### 2026-12-25: CI time after the review mends

The whole run of commit 00882ee (after the review mends; the same circuits and benches, `.ci/run`
in a fresh clone, empty HOME, nothing else on the machine): exit 0 after 2078 s, make test 2076 s,
`spec` 1470 s (28 of 28), `faults` 549 s (2 of 2); SIGNOFF PASS for both configurations. 34.6 min.

### 2026-12-25: a planted start-up fault that a short bench catches

Seen: fault_bias_start (MPR with drain and gate swapped, entry "the planted start-up fault against
the rebuilt start-up") costs a startup run of 10 min 18 s at ff_hot, and `signoff run` reruns
bias_start at all three corners after `spec`; the faults stage took 549 to 625 s of the last whole
runs. Row iq (at most 150 nA, tt only) reruns one iq run of about 5 s. So the fault was moved to a
slip that iq catches.

Tried: one-line slips in design/popra_bias.spice, each on a copy of the tree of commit d7c95f4,
`signoff sim signoff/popra.toml iq --corner tt` and `signoff sim signoff/popra.toml startup
--corner tt`, two runs at once. The clean tree gives iq_na 123.9 nA (5.6 s) and bias_ratio 1.000 at
9.97 nA (11 s). Run times are wall times.

| slip | iq_na, tt | iq run | startup, tt | caught by |
|---|---|---|---|---|
| MSI's gate on Y in place of X | 29,802 nA | 4.1 s | bias_ratio 1.000, 6,740 nA, 12 s | iq, 199 times the limit |
| MXP and MXN with input and output swapped | 166.6 nA | 7.5 s | 1.475, 14.7 nA, 9.9 s | iq by 11%; bias_start |
| XR3's far end on VSS (three of the four resistors) | 152.8 nA | 6.7 s | 1.000, 13.3 nA, 14 s | iq by 2% |
| MN2 at w=1.6u (ratio 0.8 in place of 8) | 272.2 nA | 6.4 s | 1.001, 0.76 nA, 14.5 s | iq; bias_current |
| MN2 at w=8u (ratio 4) | 95.4 nA | 5.2 s | not run | none |
| MS at l=2u in place of 20u | 138.1 nA | 7.6 s | not run | none |

Chosen: MSI's gate on Y, the start-up inverter's input, in place of X, its output
(tests/faults/bias_injector_gate_y.patch, fault fault_bias_injector, fails spec:iq). The injector
then conducts while the bias runs. On the iq bench Y rises with VSTOR (0.3 V at VSTOR = 0.30 V) and
ends at 1.2 V, IBP sits at 39 mV, RDY stays low, and the block latches at microamps. The same patch
reads 11,132 nA at ss_cold and 39,081 nA at ff_hot (4.2 and 5.3 s), which are not corners of the
row. bias_start and bias_current pass it, because both startup instances latch alike, so iq is the
row that guards it. The faults stage loses three startup runs (about 650 s of simulation, 10 min of
wall time at ff_hot) and gains one iq run of about 5 s. The MPR slip is no longer planted, and its
patch is removed; fault_rect_model, the circuit fault that moves a figure of the model, stays.

### 2026-12-25: the fade bench's replica is still charging at the step

Seen, while fade_backflow and fade_backflow_rdy_low were weighed for after_ns = 1300 in place of
2000 (the argument of "fade_backflow_mc over the architecture's window"). Each of the 12 runs of
the two rows ran at both lengths (`signoff sim signoff/popra.toml fade --samples 0 --corner C --at
pin_to_dbm=P --at rdy_low=R --at after_ns=A`, commit cda89d2, two runs at once on a loaded
machine). The table gives the opening delay (t_open_ns), the time from the opening to the end of the
1300 ns run (after_open_ns), and qreturn_pc at 1300 and 2000 ns.

| corner | to | RDY | t_open_ns | after_open_ns | qreturn 1300 | qreturn 2000 | CPU 1300 / 2000 |
|---|---|---|---|---|---|---|---|
| tt | -20 dBm | bias | 123.6 | 1176.4 | 0.00240 pC | 0.00242 pC | 134 / 196 s |
| tt | -25 dBm | bias | 96.6 | 1203.3 | 0.0244 pC | 0.0244 pC | 135 / 195 s |
| tt | -20 dBm | low | - | 1300 | 0.00502 pC | 0.00899 pC | 156 / 217 s |
| tt | -25 dBm | low | - | 1300 | 0 | 0 | 122 / 169 s |
| ss_cold | -20 dBm | bias | 126.9 | 1173.1 | 0.0181 pC | 0.0181 pC | 129 / 190 s |
| ss_cold | -25 dBm | bias | 121.8 | 1178.2 | 0.00402 pC | 0.00402 pC | 125 / 187 s |
| ss_cold | -20 and -25 dBm | low | - | 1300 | 0 | 0 | 130, 134 / 194, 190 s |
| ff_hot | -20 dBm | bias | 80.7 | 1219.3 | 0.0508 pC | 0.0521 pC | 144 / 221 s |
| ff_hot | -25 dBm | bias | 60.7 | 1239.3 | 0.113 pC | 0.113 pC | 122 / 171 s |
| ff_hot | -20 dBm | low | - | 1300 | 0.0146 pC | 0.0168 pC | 113 / 172 s |
| ff_hot | -25 dBm | low | - | 1300 | 0 | 0 | 116 / 164 s |

With RDY held low the blocker is not closed at the step, so the window runs from the step. There
the return through the diode goes on to the end of the run (at tt, -20 dBm, it starts about 600 ns
after the step; at ff_hot about 150 ns after it and slows down), which is why the 1300 ns figure is
44% lower at tt and 13% lower at ff_hot. The 12 runs took 1,561 s of CPU
at 1300 ns against 2,266 s at 2000 ns.

Cause found on copies of the deck with a longer time at -10 dBm before the step (tstep): 200 ns
closes the blocker (from 60 ns at ff_hot, 77 ns at tt, 105 ns at ss_cold) but leaves the replica
still charging, and the opening delay grows with VREP at the step. At -20 dBm, blocker from the
bias, after_ns 1300:

| tstep | tt: vrep_step_v, t_open_ns | ss_cold | ff_hot |
|---|---|---|---|
| 200 ns | 1.615 V, 123.6 | 1.648 V, 126.9 | 1.458 V, 80.7 |
| 600 ns | 1.658 V, 216.0 | 1.797 V, 229.7 | 1.490 V, 114.6 |
| 1000 ns | 1.667 V, 250.3 | 1.815 V, 274.7 | not run |
| 2000 ns | 1.672 V, 268.8 | 1.824 V, 308.2 | not run |

At -25 dBm with 600 ns: 151.0 ns (tt), 206.2 ns (ss_cold), 88.9 ns (ff_hot). With 2 us before the
step, the ss_cold run ends 992 ns after the opening and the measure rejects it; qreturn_pc there
is 0.036 (0.018 with 200 ns). The tt run keeps 1031 ns. In the 1000 ns runs VREP passes VSTOR
140 to 150 ns after the step, and the blocker opens 100 to 135 ns later. Each 100 ns of tstep costs
about 9 to 12 s of CPU a run. With RDY held low, VRECT settles within 1 mV by 150 ns at every corner.

So after_ns = 1300 keeps the window only because the replica has not settled at the step, and the
two rows stay at 2000. fade_backflow_mc runs at 1300 on the same start: its nominal opening at tt
is 269 ns with a settled replica, and its samples opened up to 58 ns after the nominal in the 200 ns
runs.

A copy of popra_rb whose GB is pulled low while RDY is low (the blocker held closed, review B5)
returns 0.19 pC (1300 ns) and 0.39 pC (2000 ns) at tt, -20 dBm; at ff_hot it returns 2.80 pC
(1300 ns) and 4.40 pC (2000 ns) at -20 dBm, and 0.41 pC (2000 ns) at -25 dBm. The deck voids these
runs because its t_close measure finds no fall of MB's gate when the blocker is closed from the
start. So fade_backflow_rdy_low sees B5 as a run with no value, not as a figure.

## popra_lim

The storage limiter (design/popra_lim.spice): a shunt on VSTOR sensed on popra_mon's third tap
TAPL against VREF, its knee 90 mV above the rising threshold (`dknee`) so that knee and threshold
move together with VREF and the divider. An nMOS pair with an hv pMOS mirror drives ERR; an hv pMOS
(M3) turns ERR into a current into a diode-connected hv nMOS mirrored 1:20 into the 40 um shunt.
The pair's tail is 3 nA at rest, grows with the shunt current (twice the diode's copy) and, on a
fast rising edge, with the storage node's slope. While RDY is low the error stage is off and a
bias-free coarse clamp (0.55 of VSTOR on an hv gate) drives the same shunt.

Scratch runs (ngspice 45 on the kit's corner libraries, one thread; decks that force VSTOR or feed
it from a current source through 100 pF, popra_bias and popra_mon beside the limiter; loop gain from
an AC run of the storage node's admittance at a forced storage voltage, T = Y / (s C)) chose the
topology. Each record below gives the figure that decided it.

### 2026-12-25: a class-A error stage on the idle budget is too slow and rings (review L1)

Seen: a first cut with a 5 nA nMOS pair, its output driving the shunt's diode through a pMOS, let
the storage node reach 1.50 V when 40 uA began to charge 100 pF from 1.15 V (scratch, tt): ERR had
to slew 0.4 V on 15 fF with 5 nA. With a tail that grows with the shunt current (the pair's
bandwidth following the loop's crossover, review L1), the loop at 100 pF kept a phase margin of 11
to 35 degrees between 20 and 100 uA of shunt current and relaxed at a steady surplus of 1 to 20 uA
(17 to 45 mV peak to peak). Cause: ERR is an integrator whose pole sits below the crossover at
100 pF. Fix: a zero on ERR (0.25 pF in series with 1.2 Mohm), switched in only while the shunt
conducts so that ERR moves freely from rest; the tail twice the diode's copy. Figure after (loop
gain, tt): phase margin 51 to 88 degrees at 100 pF from 0.5 to 430 uA, at least 60 degrees at
1 nF to 1 uF above 50 uA; the lowest margin, 36 to 40 degrees, lies at the knee (0.5 uA) where the
loop gain is small. Guarded by: row `lim_ring` (limit bench, every corner).

### 2026-12-25: a knee under the rising threshold in a new mismatch draw (lim_knee_mc)
Seen: with popra_sw drawn and simulated extracted (22 MOS in place of 6), `signoff sim
signoff/popra.toml monitor iq irev -j 4`: lim_knee_mc missed, 256.9 nA at tt, 27 C, sample 26
(limit 5; the other 89 samples at most 0.13 nA, vrise 1.1559 V in sample 26). The mismatch draws
follow the instance order, and the switch's extracted devices come before the limiter's in the
monitor deck, so every sample's limiter got a new draw. In sample 26 the shunt starts at about
1.19 V (96 nA at 1.20 V) against about 1.27 V nominal; no stepping failed in its log.
Cause: the limiter's offset. Over the error pair (lv nMOS 4 um2 each, about 2.8 mV sigma) the hv
mirror (1 um2 each, about 6.4 mV) dominates; at TAPL, about 0.3 of VSTOR, the 7 mV are 24 mV at
VSTOR, so the 80 mV of sample 26 is about 3.3 sigma, and the earlier draw's 90 samples simply held
none so far out.
Attempts (`signoff sim signoff/popra.toml monitor limit -j 5`, each on the same draws):
1. XMP1, XMP2 at 2/2 um (4 um2): sample 26 at 0.002 nA, but the knee fell at every corner (the
   mirror's gain moves it): ff_hot at -10 dBm started with the shunt sinking 471 uA at 1.26 V, the
   switch opened before the radio's step and the limit run gave no figures; lim_top_settled 1.267
   V at ss_cold (1.291 before); the monitor's ff_hot, 70 C run stopped (timestep too small at
   16.7 ms).
2. XMP1, XMP2 at 4/1 um (4 um2 at the W/L of 4 they had): every row of both benches met:
   lim_knee_mc at most 0.026 nA (sample 26: 0.0012 to 0.026 over the 90), lim_knee 0.113 nA,
   lim_top_step 1.2937 V (1.2988 before), lim_top_settled 1.2860 V, lim_ring 0.68% (3.19%),
   lim_rb_closed 1; `signoff sim signoff/popra.toml iq`: lim_idle 9.30 nA (9.32), iq 123.94 nA.
Fix: attempt 2 (design/popra_lim.spice). Guarded by: lim_knee_mc, lim_knee, the limit rows.

### 2026-12-25: idle draw and the knee under mismatch

Seen: a slope boost made from a diode-connected lv nMOS mirror (20 um) leaked 15 nA at tt and
260 to 370 nA at ff_hot into the tail (scratch DC ramps); a boost diode with no standing current
has a dead band of one threshold. Fix: X sits on a replica's gate voltage (VB, 2.5 nA, held by
1 pF) and rises by Rx Cx dV/dt (1.2 Mohm, 0.2 pF) on an edge; the tail device is 1.2 times the
replica. Figure after: the limiter's whole idle draw is 9.26 nA at 1.2 V, tt (iq bench), its shunt
1 pA. With the knee 70 mV above vrise, sample 9 of the monitor's 30 seeds read 18 nA at its own
vrise + 20 mV (vrise 1.178 V); the knee moved to 90 mV above vrise (`dknee = 0.09`). Guarded by:
rows `lim_idle`, `lim_knee`, `lim_knee_mc`.

### 2026-12-25: the limit bench (figures)

From the whole run of commit 617c56c (`.ci/run` in a fresh clone; it ended on the startup stop of
the next record, every limiter row met): the highest storage voltage after the radio's draw steps
off is 1.271 / 1.274 / 1.272 V at -10 dBm and 1.288 / 1.299 / 1.277 V at 0 dBm (tt / ss_cold /
ff_hot); settled at 0 dBm with no radio draw 1.281 / 1.291 / 1.269 V; ringing 3.3 / 2.0 / 0.2 % at
-10 dBm and 0.05 / 0.35 / 0.03 % at 0 dBm. The knee current at vrise + 20 mV is at most 0.11 nA
over the corners at 0, 27 and 70 C, and at most 4.29 nA over the 90 mismatch samples (tt, 70 C,
sample 9; limit 5 nA). The limiter's idle draw at 1.2 V, tt, is 9.32 nA. Guarded by: rows
`lim_top_step`, `lim_top_settled`, `lim_ring`, `lim_knee`, `lim_knee_mc`, `lim_idle`.

### 2026-12-25: the startup bench stopped at ss_cold

Seen: in the same whole run the startup bench at ss_cold stopped at 2.016 ms on a timestep too
small at vsa, the ramped instance's storage node, as its RDY rises (rows bias_start and
bias_current gave no value there). It is the stop met before at the RDY edge, now on the nominal
ss_cold run, after popra_mon gained its third tap. Fix: chgtol 1e-16 in place of 1e-17 (the
default is 1e-14); trtol 7 or reltol 2e-4 also ran. Figure after (`signoff sim
signoff/popra.toml startup --corner tt,ss_cold,ff_hot`): bias_ratio 1.000 at every corner,
bias_current 9.97 / 6.97 / 16.35 nA. Guarded by: rows bias_start, bias_current.

### 2026-12-25: the fade bench without popra_mon

The fade bench loaded popra_bias with the whole popra_mon, whose 45 devices and divider drive
nothing that the blocker's return depends on (VSTOR is held by a source). They now stand as the
two gates popra_mon puts on the bias: its local-bias pMOS on IBP and its comparator's pMOS on
VREF. `signoff sim` of the fade bench at tt, -20 dBm, RDY from the bias, after_ns = 1300, both
decks on the same tree: qreturn 0.0023971 pC with popra_mon against 0.0023984 pC with its gates,
the opening 123.6 ns after the step in both, 1176.4 ns after the opening in both; 150 s of CPU
against 115 s. The fade rows (42 runs in a whole run) keep their conditions and limits.

### 2026-12-25: the idle-start case of review L1 (open)

Seen: with the radio holding the node below the knee (25 kohm at -10 dBm) and then sleeping, the
storage node reaches 1.388 V at tt (`limit --at pin_dbm=-10 --at asleep=1`) before the shunt takes
the 41 uA; the limiter wakes after about 0.4 us. Cause: from rest ERR must move about 0.25 V (three
decades of M3's current) on about 30 fF with the 3 nA tail; the slope boost multiplies the tail by
about 20 only on edges of 0.42 V/us. Three attempts, each a scratch run of the same step from the
knee (40 uA into 100 pF, tt):
- 2026-12-25, attempt 1: a slope boost of 40 x Cx dV/dt into the tail from a bare diode mirror:
  1.35 V at best, and 15 nA of idle leakage (over the 10 nA budget).
- 2026-12-25, attempt 2: ERR clamped at rest one hv Vsg below VSTOR (M3 just under the bleed), the
  zero switched out at rest: 1.351 V.
- 2026-12-25, attempt 3: the tail doubled to 6 nA at rest: 1.335 V with 15.4 nA of idle draw at
  1.2 V (over the budget).
The case stays open in signoff/pending (`limiter_wake`) with its figure, run by `make
limit-asleep` rather than as a CI row. The same step with the limiter already conducting (row
`lim_top_step`) is met at every corner.

### 2026-12-25: absolute maximum input power (`make absmax`)

`make absmax` on commit c94ffb0 runs `signoff sim signoff/popra.toml limit --corner
tt,ss_cold,ff_hot --at pin_dbm=-10,-5,0,3,6 --at asleep=0 -j 3 --out build/absmax/sweep`, then
`python3 -m popra.absmax build/absmax/sweep tt,ss_cold,ff_hot -10,-5,0,3,6`: 15 runs, 65 CPU-minutes
(32 minutes with three at once on a machine shared with other work, 4.3 minutes a run), over the
40 CPU-minutes aimed at. The limit bench now also writes the core's and the replica's stage nodes
and the nets of popra_rb's devices with a terminal on VREP, on C (which follows VREP while the
blocker is closed) or on VRECT; the post prints the peak |Vgs|, |Vgd| and |Vds| of each group
after the radio's step, the limiter sinking the whole surplus. Every other device sits between VSS
and VSTOR. The lv devices, and the hv devices drawn at 0.45 um, are held to 1.65 V; the
comparator's M2 (hv pMOS at 0.5 um) is rated 3.3 V. The added nodes cost little time: side by side
at tt, -10 dBm, a run took 3.73 CPU-minutes against 3.66 for the bench before them, and its
waveform file grew from 7.1 to 37.5 MB. Peaks in V, with the device that sets each:

| corner | input | VSTOR highest | core | replica | blocker (0.45 um hv) | M2 |
|---|---|---|---|---|---|---|
| tt | -10 dBm | 1.254 | 0.646 (MN2a) | 0.641 (RN3a) | **1.693 (MN2)** | 0.950 |
| tt | -5 dBm | 1.255 | 0.745 (MN2a) | 0.737 (RN3a) | **1.956 (MN2)** | 1.197 |
| tt | 0 dBm | 1.271 | 0.863 (MN2a) | 0.854 (RN1a) | **2.270 (MN2)** | 1.500 |
| tt | +3 dBm | 1.286 | 0.947 (MN2a) | 0.950 (RN1a) | **2.518 (MN2)** | 1.732 |
| tt | +6 dBm | **1.349** | 1.052 (MN2a) | 1.086 (RN1a) | **2.851 (MN2)** | 2.015 |
| ss_cold | -10 dBm | 1.254 | 0.692 (MN2a) | 0.688 (RN3a) | **1.842 (MN2)** | 1.165 |
| ss_cold | -5 dBm | 1.261 | 0.792 (MN2a) | 0.784 (RN3a) | **2.114 (MN2)** | 1.423 |
| ss_cold | 0 dBm | 1.281 | 0.907 (MN2a) | 0.897 (RN2a) | **2.417 (MN2)** | 1.708 |
| ss_cold | +3 dBm | 1.311 | 0.990 (MN2a) | 0.988 (RN1a) | **2.655 (MN2)** | 1.914 |
| ss_cold | +6 dBm | **1.398** | 1.096 (MN2a) | 1.119 (RN1a) | **2.975 (MN2)** | 2.156 |
| ff_hot | -10 dBm | 1.258 | 0.605 (MN2a) | 0.600 (RN3a) | 1.527 (MN2) | 0.692 |
| ff_hot | -5 dBm | 1.249 | 0.702 (MN2a) | 0.693 (RN3a) | **1.786 (MN2)** | 0.942 |
| ff_hot | 0 dBm | 1.262 | 0.822 (MN2a) | 0.815 (RN2a) | **2.115 (MN2)** | 1.261 |
| ff_hot | +3 dBm | 1.273 | 0.909 (MN2a) | 0.915 (RN1a) | **2.376 (MN2)** | 1.510 |
| ff_hot | +6 dBm | 1.312 | 1.015 (MN2a) | 1.054 (RN1a) | **2.723 (MN2)** | 1.825 |

Bold: over 1.32 V (VSTOR) or over the device's rating. The absolute maximum input power is below
-10 dBm, the lowest input swept, at tt and ss_cold, and -10 dBm at ff_hot; over the corners it is
below -10 dBm. The sweep was not extended past +6 dBm, since no corner passed every input.

Seen: popra_rb's MN2 and MP2, the hv inverter (0.45 um) of the comparator's second stage, have C
on their gates, and C rises to VREP while the blocker is closed: MN2's |Vgs| and MP2's |Vgd| are
1.693 V at -10 dBm, tt. MK3 and MK2, the hv cascodes (0.45 um) of the replica's sink and of the
comparator's I2, have VREP (C) less K3 (K2) across them: 1.675 V (MK3) at 0 dBm, tt; both are over
1.65 V at +3 dBm and above at every corner (ss_cold from 0 dBm), up to 2.355 V at +6 dBm, ss_cold. The devices below the worst
of each group were read with `terminal_peaks(w, BLOCKER_DEVICES, radio_step(w))` of popra.measure
on each run's limit.txt. The pass pair's MA and MB stay under 1.44 V. Cause: VREP is the
replica's output under a 100 nA load, near its open-circuit voltage (2.28 V at 0 dBm, tt), and the
limiter bounds VSTOR, not VREP; the blocker kept VREP off the lv gates with hv devices ("the
circuit chosen"), but at 0.45 um, shorter than the rated hv length, the architecture holds them
to 1.65 V. Proposed fix: MN2, MK2 and MK3 at 0.6 um and MP2 at 0.5 um, the rated hv lengths
(3.3 V; the largest VREP here is 2.98 V, ss_cold, +6 dBm), then the fade, weak, irev and chain
benches again, since the comparator's delays move. Read from
the same runs, the storage node is the next limit: at or under 1.32 V up to +3 dBm at tt and
ss_cold and up to +6 dBm at ff_hot, while the core's and the replica's devices stay under 1.12 V
at every corner and input. Guarded by: `make absmax` (outside CI, recorded here); tests
`test_limit_peaks_*`, `test_limit_devices_are_popra_rb_s` (every MOS of popra_rb on VREP, C, VRECT
or the replica is in a group), `test_limit_group_ratings_follow_the_drawn_length`, `test_absmax_*`
and `test_absolute_maximum_stops_at_the_first_failure`.

### 2026-12-25: popra_rb's comparator at the rated hv lengths; the absolute maximum again

Fix for the record above: MN2, MK2 and MK3 of popra_rb at 0.6 um (hv nMOS) and MP2 at 0.5 um (hv
pMOS), each wider in proportion, so that all of them are rated 3.3 V; the pass pair MA, MB stays
at 0.45 um and is held to 1.65 V. The fade bench at tt and ff_hot, -20 dBm, RDY from the bias
(`signoff sim signoff/popra.toml fade --corner tt,ff_hot --at pin_to_dbm=-20 --at rdy_low=0 --at
after_ns=2000 --samples 0`): the blocker opens 152 ns after the step at tt (124 ns before) and
95 ns at ff_hot, qreturn 0.0024 and 0.077 pC; irev at ff_hot 2.89 nA, as before.

`make absmax` again, on -10, 0, +3 and +6 dBm (`signoff sim signoff/popra.toml limit --corner
tt,ss_cold,ff_hot --at pin_dbm=-10,0,3,6 --at asleep=0 -j 3 --out build/absmax/sweep`, then
`python3 -m popra.absmax build/absmax/sweep tt,ss_cold,ff_hot -10,0,3,6`; 12 runs; commit e148069,
the popra_rb fix, the knee 105 mV above vrise): every device stays within its rating up to +6 dBm at
every corner (core and replica at most 1.119 V, the pass pair 1.441 V, the rated hv devices
2.972 V, all at ss_cold, +6 dBm). The storage node is what ends it:

| corner | highest input with VSTOR at or under 1.32 V | VSTOR there | the next input |
|---|---|---|---|
| tt | +3 dBm | 1.301 V | +6 dBm: 1.354 V |
| ss_cold | 0 dBm | 1.299 V | +3 dBm: 1.321 V |
| ff_hot | +3 dBm | 1.289 V | +6 dBm: 1.321 V |

The absolute maximum input power is 0 dBm over the corners. Guarded by: `make absmax` (outside
CI, recorded here); row `lim_top_settled` holds the 0 dBm top in CI.

## Storage limiter: cold start

The coldstart bench (benches/coldstart.sp) runs popra_top as the chain bench does: source50 and the
L-match, the extracted core, VCHG joined to VSTOR through a 0 V ammeter, 100 pF, the 18 kohm and
2 pF radio load, a kit inverter on PGOOD. It starts every node at 0 V with the source on from t = 0
and runs for the row's run_us. It was written before popra_lim, on design/popra_top.spice as it
stands, and its rows are meant to hold the limiter unchanged once `Xlim` is placed there. The
records below are of the present design, which has no limiter.

### 2026-12-25: a cold start with `uic`
The deck's `tran ... uic` skips the operating point, so every node and capacitor starts at 0 V, as
in a discharged part. An operating point with no RF would at best give the same zeros, and where it
failed ngspice would fall back to a transient that leaves the FGCC stages and the monitor's Schmitt
stage metastable (kit notes). From all zeros the differential source breaks the FGCC stages'
symmetry in its first cycle, and each latch on VSTOR resolves as its supply rises, as in the part.
Each run.log says "Operating point simulation skipped by 'uic'".

The measure refuses a run that could not have shown a missing clamp. It reads the node's
capacitance as the charge in through the ammeter when VSTOR first reaches 0.6 V, over 0.6 V (1.0 V
in the runs below; 0.6 V since the coarse clamp holds ff_hot at 0.91 V) (c_node_pf, 101.4 to
101.9 pF in every run below: the 100 pF and 1.4 to 1.9 pF of the IP's own
on VSTOR). Unless the charge in over the whole run reaches c_node times
1.65 V, it prints no figure and the row fails. On the present design that charge has arrived when
VSTOR stands at 1.638 V (tt, both powers), so each row's run length keeps a margin past the 1.65 V
crossing as well. Tests: `test_coldstart_too_little_charge_cannot_show_a_missing_clamp` and the
other `test_coldstart_*` cases in tests/test_measure.py.

### 2026-12-25: the storage node passes 1.65 V before the bias runs
Seen: the coldstart bench at every corner, both powers (bench and measure of commit 9aca404).

| corner | input | past 1.32 V | past 1.65 V | VSTOR at the end of the run | CPU time |
|---|---|---|---|---|---|
| tt | 0 dBm | 0.636 us | 0.808 us | 2.265 V at 1.2 us; 2.962 V at 3 us; 3.005 V at 5 us | 129 s; 369 s; 569 s |
| ss_cold | 0 dBm | 0.661 us | 0.839 us | 2.238 V at 1.2 us; 2.904 V at 2 us | 130 s; 244 s |
| ff_hot | 0 dBm | 0.608 us | 0.781 us | 2.250 V at 1.2 us; 2.712 V at 2 us | 114 s; 225 s |
| tt | -10 dBm | 3.430 us | 4.826 us | 1.906 V at 8 us | 814 s |
| ss_cold | -10 dBm | 3.841 us | 5.261 us | 1.778 V at 6 us; 1.973 V at 8 us | 549 s; 753 s |
| ff_hot | -10 dBm | 3.171 us | 5.050 us | 1.785 V at 8 us | 762 s |

Runs: `signoff sim signoff/popra.toml coldstart --corner C --at pin_dbm=P --at run_us=L --out
build/cold/NAME`, one for each cell of the table (CPU time as /usr/bin/time's user time of that
command, about 5 s of it signoff's extraction of the core). In every run RDY stayed low and the
switch open (no t_rdy_us or t_close_us printed), and VSTOR was still rising when the run ended: at
5 us, tt, 0 dBm, 3.4 uA still flowed into the node. VSTOR's highest value before RDY is therefore
above each figure in the table. The fastest edge is 2.13 V/us at 1.0 V (216 uA into the node at
0 dBm, tt); at -10 dBm it is 0.37 V/us at 1.0 V and 0.18 V/us at 1.65 V (tt).

Cause: nothing but the radio's draw limits VSTOR (review D2, D3), and the switch stays open until
RDY. Before RDY the blocker's storage-side device is a diode, so VSTOR creeps on towards VRECT less
a diode drop. Fix: popra_lim's coarse clamp (architecture, "Next block: popra_lim"). Figure after:
none yet. Guarded by: rows coldstart_vmax and coldstart_vmax_m10.

### 2026-12-25: the run lengths of the coldstart rows
A run costs 91 to 123 s of CPU a simulated us (0.10 to 0.14 s an RF cycle): 91 to 102 s at
-10 dBm and 95 to 123 s at 0 dBm, over the three corners (table above). On a lightly loaded
machine the wall time was within 12% of that (the 1.2 us runs took 1 min 56 s to 2 min 25 s). With
19 jobs on the 8 cores it was up to 1.4 times that (tt, 0 dBm, 3 us: 8 min 35 s).

Each row's run must reach the present design's 1.65 V crossing at the row's corners, with margin,
so that a clamp that is missing or stuck open fails it:
- coldstart_vmax: 0 dBm, 1.2 us, every corner. This is 0.36 us past the latest crossing (0.839 us,
  ss_cold), which leaves 43% of margin for the capacitance that popra_lim adds to VSTOR. The run
  sees the fastest edge reach the coarse clamp, the overshoot as the clamp catches it, and about
  0.35 us of the clamp sinking the whole surplus (about 200 uA near 1.5 V).
- coldstart_vmax_m10: -10 dBm, 6 us, ss_cold. This is 0.74 us past ss_cold's 5.26 us, the latest
  crossing (tt 4.83 us, ff_hot 5.05 us). It sees the slow edge (0.2 to 0.4 V/us), which a clamp
  triggered by the node's slope would miss, and the clamp's knee at the lowest surplus, at the
  corner of the highest thresholds.
- Neither row sees what comes after its run: a clamp that lets go or drifts over tens of
  microseconds, VREF settling, the handover to the precise limiter at RDY, RDY itself, or the first
  closing. Those are `make coldstart`'s. -10 dBm at tt and ff_hot is also left to it.

Cost in CI: 373 s for the three 0 dBm runs and 549 s for the -10 dBm run, 922 s or 15.4
CPU-minutes. Running -10 dBm at tt and ff_hot as well would add about 1,180 s, 35 CPU-minutes in
all, over twice this bench's share of the 200 CPU-minute CI. One row over both powers at a single
length would run 0 dBm for 6 us too, about 65 CPU-minutes.

### 2026-12-25: the run through RDY (`make coldstart`)
RDY rises 213 us (tt), 304 us (ss_cold) and 129 us (ff_hot) after a fast storage edge ("RDY's
delay with the rebuilt start-up"), and the switch can close only after it. `make coldstart` runs
both powers for COLD_US = 350 us at CORNER, two at once. At 91 to 123 s of CPU a simulated us,
one 350 us run takes 9 to 12 hours of CPU, and the six runs of the three corners about 65 hours.
Each run writes about 13 million rows (1.6 GB) of waveform, which popra/measure.py reads in
blocks. That is too long to run here, so it was not run. It needs a machine with two free cores for
about 12 hours at tt once popra_lim is placed, then ss_cold and ff_hot. No ideal source stands in
for the rectifier (the specification forbids one in place of an IP block).

The bench's time-out in signoff/popra.toml (30 minutes then, 40 now) stopped a 20 us run at tt,
-10 dBm, after 1,629 s of CPU.
long/popra.long.toml, outside signoff/ so that CI does not run it, is the same bench with the same
cells and options and a 30-hour time-out; `make coldstart` uses it.

What could be run here is the same target at tt for 20 us: `make coldstart CORNER=tt COLD_US=20`
(4,851 s of CPU for the pair and 60 min of wall time, two at once, on a loaded machine; 0.74 million
rows and 93 MB of waveform a run). It shows VSTOR's level before the bias runs:

| input | highest VSTOR | at | VSTOR at 20 us | current into the node at 20 us |
|---|---|---|---|---|
| -10 dBm | 1.982 V | 18.1 us | 1.981 V | 0.86 uA |
| 0 dBm | 3.007 V | 6.1 us | 3.006 V | 3.3 uA |

At 0 dBm VSTOR dipped to 2.92 V near 12 us and had recovered by 20 us. Something on VSTOR drew
current for a few microseconds there, which was not traced. At both powers RDY stayed low and the
switch open. Without a limiter, VSTOR stood near 2.0 V (-10 dBm) and 3.0 V (0 dBm) at 20 us, 1.2
and 1.8 times the 1.65 V gate rating, with a little current still flowing in. The run through RDY
would show the rest of the time before RDY.

### 2026-12-25: the cold start with the coarse clamp

popra_lim in popra_top (coarse clamp at 0.59 of VSTOR on an hv gate while RDY is low):
`signoff sim signoff/popra.toml coldstart --corner tt,ss_cold,ff_hot -j 4` (the rows' conditions:
0 dBm for 1.2 us, -10 dBm for 6 us; run at all three corners here, the -10 dBm row holds ss_cold
alone). Highest VSTOR, and the level the clamp holds at the end of the run:

| corner | 0 dBm, 1.2 us: highest / held | -10 dBm, 6 us: highest / held |
|---|---|---|
| tt | 1.129 V at 0.55 us / 1.056 V | 1.062 V at 2.71 us |
| ss_cold | 1.280 V at 0.65 us / 1.217 V | 1.221 V at 3.55 us |
| ff_hot | 0.943 V at 0.44 us / 0.908 V | 0.859 V at 1.94 us |

Every run delivered at least the charge that takes an unclamped node past 1.65 V (q_in 214 to
282 pC against 102 to 103 pF times 1.65 V). Seen on the way: the measure read the node's
capacitance at VSTOR's first 1.0 V, which ff_hot's clamp (0.91 V) never reaches, and refused the
run; it now reads it at 0.6 V. Guarded by: rows `coldstart_vmax` and `coldstart_vmax_m10`. The
run through RDY and the first closing (`make coldstart`, 9 to 12 CPU-hours a run) was not run with
the limiter in place.

### 2026-12-25: CI time with the limiter, the cold start and the device peaks

The whole run of commit da0ec36 (`.ci/run` in a fresh clone, empty HOME, the shared folder beside
it, nothing else on the machine): exit 0 after 1751 s (29.2 min); make test 1748 s; `spec` 1646 s
(39 of 39), `faults` 49 s (2 of 2), SIGNOFF PASS popra and popra_rect; 189 CPU-minutes (user time
of the whole `.ci/run`). The simulations of `spec` add up to about 10,450 s by the run folders'
times in the run of 617c56c (fade 5,368 s, monitor 1,601, chain 1,193, coldstart 997, limit 955,
rect 272; the model command about 400 s more). Levers used: the planted start-up fault moved to
the iq bench (about 650 CPU-s and 8 minutes of wall time less), popra_mon's two gates in place of
the block in the fade bench (a quarter of its CPU), the limit bench at 1.4 us, and the long single
runs (coldstart, limit) first in the configuration so that they start early.
