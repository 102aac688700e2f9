# POPRA design notes

Dated entries, each a failure met or a choice made: what was seen (with the run that showed it), the
cause, the fix and the figure after. Runs are `signoff sim signoff/popra.toml BENCH --corner C`
unless an entry says otherwise; scratch sweeps ran the same kit models through ngspice 45 directly,
one thread a run. Block entries follow the chain's own entries.

## Which runs were made

RUNS-TABLE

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
Scratch op runs (/tmp deck, kit corner libraries, 50 uA load): 400 um of sg13_hv_pmos at 0.45 um
gave 67 ohm at VSTOR = 1.05 V, ss_cold, 0 C (budget 200 ohm) and 1.5 nA off at ff_hot, 70 C, 1.32 V
across. Chosen: 240 um in 24 fingers: 112 ohm at ss_cold (55 ohm... see table), 92 ohm at tt, 78 ohm
at ff_hot; off-current 0.89 nA at ff_hot both ways (budget 15 nA), 0.01 nA at tt. The gate driver
and well selector are 2 um / 0.45 um hv devices.

### 2026-12-24: the chain bench took over 20 minutes at tt
Seen: the first chain run (`signoff sim ... chain --corner tt`, 3.6 us after a 600 ns pre-phase)
was stopped after 20 minutes without finishing. A scratch copy timed 0.1 us of the RF-on analysis
at 46 s: the rectifier alone took 7,244 time points for 30 ns (about 4 ps a step against the
28 ps maximum), and the same with rfmode=0 took 1,117. Cause: the rfmode=1 (non-quasi-static)
card's internal nodes make the rectifier stiff at reltol 1e-4; the bias, monitor and switch add
device evaluations at every step. Fix: the chain deck alone sets reltol 1e-3 (36,238 points for
300 ns of the whole chain, 92 s), the pre-phase is 400 ns (220 RF cycles at vrise - 30 mV) and the
run after release 1.6 us, enough for one cycle at the slowest corner's discharge. rfmode=1 stays:
the rect bench keeps reltol 1e-4. Figure after: CHAIN-TIME.
