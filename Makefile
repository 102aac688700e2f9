# POPRA: make targets for the main jobs. Every simulation goes through `signoff`, which supplies
# the kit's models, corner, temperature and seed. Run folders are under build/ (never committed).

CONFIG  := signoff/popra.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test unit signoff chain bench crossings sweeps table clean

all: test

## make test: the README's test command: known-answer tests, then the whole sign-off.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

## make signoff: every row at every corner; the last line is the verdict.
signoff:
	signoff run $(CONFIG)

## make chain: the main job: the whole chain at typical, its figures and a PNG of VSTOR, SWON, PGOOD.
chain:
	signoff sim $(CONFIG) chain --corner $(CORNER)
	$(PYTHON) -m popra.plots chain build/signoff/popra.sim.chain/spec/chain/$(CORNER)/chain.txt docs/chain_$(CORNER).png

## make bench B=rect [CORNER=tt]: one bench at one corner.
bench:
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

## make crossings: each block's shortest bench once at the crossing corners (not in CI: the
## configuration is outside signoff/); results in docs/design-notes.md, "Corners closed".
XCONFIG  := crossings/popra.crossings.toml
XCORNERS := ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs
crossings:
	signoff sim $(XCONFIG) rect --corner $(XCORNERS) --at pin_dbm=-10 --at rload=50e3,100e3 -j 2 --out build/crossings/rect
	signoff sim $(XCONFIG) startup monitor iq swrev --corner $(XCORNERS) --samples 0 -j 2 --out build/crossings/blocks

## make table: README's results table from signoff's spec/table.md of the last whole run.
table:
	$(PYTHON) scripts/results_table.py build/signoff/popra/spec/table.md README.md

clean:
	rm -rf build spec
