# POPRA: make targets for the main jobs. Every simulation goes through `signoff`, which supplies
# the kit's models, corner, temperature and seed. Run folders are under build/ (never committed).

CONFIG  := signoff/popra.toml
CORNER  ?= tt
PYTHON  ?= python3
# the kit's PCells load in a Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the drawn blocks: layout/NAME.py writes build/gds/NAME.gds; signoff/NAME.toml signs each off
DRAWN   := popra_rect popra_sw popra_rb
GDS     := $(DRAWN:%=build/gds/%.gds)

# Every target that simulates needs the drawn blocks' GDS (signoff extracts them from it): add a
# new one here (the rule is under make layout).
SIMULATES := signoff chain bench crossings datasheet absmax coldstart limit-asleep

.PHONY: all test unit signoff chain bench crossings coldstart sweeps table clean layout drc-magic layout-png datasheet absmax limit-asleep

all: test

## make test: the README's test command: the drawn blocks' GDS, known-answer tests, then the whole sign-off.
test: layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

## make signoff: every configuration in signoff/: the whole IP's rows at every corner, then each drawn
## block's DRC, LVS, extraction and its own row; each last line is that configuration's verdict.
signoff:
	signoff run $(CONFIG)
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

## make chain: the main job: the whole chain at typical, its figures and a PNG of VSTOR, SWON, PGOOD.
chain:
	signoff sim $(CONFIG) chain --corner $(CORNER)
	$(PYTHON) -m popra.plots chain build/signoff/popra.sim.chain/spec/chain/$(CORNER)/chain.txt doc/chain_$(CORNER).png

## make bench B=rect [CORNER=tt]: one bench at one corner.
bench:
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

## make crossings: each block's shortest bench once at the crossing corners, and the start-up at the
## skew corners (not in CI: the configuration is outside signoff/); results in doc/design-notes.md,
## "Corners closed".
XCONFIG  := crossings/popra.crossings.toml
XCORNERS := ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs
# the skew corners, for the start-up's race of n against p leakage: startup alone, at both ends of
# the storage span
XSKEW    := sf_cold,sf_hot,fs_cold,fs_hot
# Every line runs even when one reports a missed row (iq, stated at tt only, is judged at the
# crossings too); the target then exits non-zero.
crossings:
	rc=0; \
	signoff sim $(XCONFIG) rect --corner $(XCORNERS) --at pin_dbm=-10 --at rload=50e3,100e3 -j 2 --out build/crossings/rect || rc=1; \
	signoff sim $(XCONFIG) startup monitor iq swrev --corner $(XCORNERS) --samples 0 -j 2 --out build/crossings/blocks || rc=1; \
	signoff sim $(XCONFIG) startup --corner $(XSKEW) --at vdd=0.9,1.32 --samples 0 -j 2 --out build/crossings/skew || rc=1; \
	signoff sim $(XCONFIG) fade --corner $(XCORNERS) --at pin_to_dbm=-20 --at rdy_low=0 -j 2 --out build/crossings/fade || rc=1; \
	exit $$rc

## make coldstart: the cold start from every node at 0 V, -10 and 0 dBm onto 100 pF, for COLD_US
## (default 350: past RDY, 304 us after the supply at ss_cold, and the first closing) at CORNER (a
## list such as CORNER=tt,ss_cold,ff_hot runs each); about 12 hours of CPU a run, two at once.
## Results in doc/design-notes.md, "Storage limiter: cold start".
COLD_US ?= 350
coldstart:
	signoff sim long/popra.long.toml coldstart --corner $(CORNER) --at pin_dbm=-10,0 --at run_us=$(COLD_US) -j 2 --out build/coldstart

## make limit-asleep: the limit bench's idle-start case (review L1) at three corners: the radio holds
## VSTOR below the knee, then sleeps at -10 dBm; open, recorded in doc/design-notes.md, "popra_lim".
limit-asleep:
	signoff sim $(CONFIG) limit --corner tt,ss_cold,ff_hot --at pin_dbm=-10 --at asleep=1 -j 3 --out build/limit-asleep

## make absmax: the limit bench with the limiter working (asleep=0) from -10 to +6 dBm at three corners,
## then per corner the highest input power at and below which the storage node stays at or under
## 1.32 V and every device that RF drives within its rating (not in CI); results in
## doc/design-notes.md, "popra_lim", and doc/datasheet.md.
ABSMAX_CORNERS := tt,ss_cold,ff_hot
ABSMAX_PIN     := -10,-5,0,3,6
# powers past the limiter's reach miss the limit rows, which is what the sweep looks for: the
# verdict is the script's, which fails on any run that left no figures
absmax:
	-signoff sim $(CONFIG) limit --corner $(ABSMAX_CORNERS) --at pin_dbm=$(ABSMAX_PIN) --at asleep=0 -j 3 --out build/absmax/sweep
	$(PYTHON) -m popra.absmax build/absmax/sweep $(ABSMAX_CORNERS) $(ABSMAX_PIN)

## make table: README's results table from signoff's spec/table.md of the last whole run.
table:
	$(PYTHON) scripts/results_table.py build/signoff/popra/spec/table.md README.md

## make datasheet: the model bench at the three corners, then doc/datasheet.md's generated tables and
## its PNG curves, from those runs and from the last whole run under RUN (default: this folder's
## build/signoff/popra, left by `make test`).
RUN ?= .
datasheet:
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2 --out build/model
	$(PYTHON) -m popra.datasheet $(RUN) build/model doc/datasheet.md

## make layout: each drawn block's GDS (build/gds/NAME.gds) from layout/NAME.py, always; a
## simulating target builds one only when it is missing or older than its script.
layout:
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

$(SIMULATES): $(GDS)

build/gds/%.gds: layout/%.py
	$(LAYOUT_PYTHON) $< $@

## make drc-magic: Magic's full DRC of each drawn block's GDS with the kit's tech file; prints
## magic_drc_errors for each (build/drc_magic_NAME.log).
drc-magic: layout
	for cell in $(DRAWN); do \
	  CELL=$$cell $(MAGIC) layout/drc_magic.tcl </dev/null >build/drc_magic_$$cell.log 2>&1; \
	  echo "$$cell:"; sed -n '/^[0-9]*\t/p;/^magic_drc/p' build/drc_magic_$$cell.log; \
	  grep -q '^magic_drc_errors = ' build/drc_magic_$$cell.log || exit 1; \
	done

## make layout-png: doc/NAME_layout.png of each drawn block from its GDS.
layout-png: layout
	for cell in $(DRAWN); do klayout -zz -r layout/plot_layout.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build spec
