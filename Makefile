# sqdemod: build, tests and sign-off.
#   make netlist   xschem leaf schematics -> build/xschem/*.spice
#   make demo      the main job: the whole circuit demodulating a 10 MHz carrier at tt (prints its
#                  gain, writes build/demod_tt.png)
#   make test      measurement-code tests, then `signoff run` on every configuration in signoff/
#   make datasheet the datasheet's plots in doc/img/ (after `make signoff` and `make demo`)
#   make blocks    the block benches at tt (bench/blk_*.sp, each block loaded by its next stage)
#   make crossings the crossing runs outside the locked corners (recorded in build/runs/)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants a writable ~/.xschem; keep it inside build/ so an empty HOME works
XHOME := $(CURDIR)/build/home
CELLS := summer core cmfb bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))

.PHONY: all netlist demo test pytest signoff crossings clean setup datasheet blocks
all: netlist

setup:
	python3 -m pip install -q -r requirements.txt

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

pytest:
	python3 -m pytest -q tests

signoff: netlist
	@set -o pipefail; status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c -j $$(nproc) | tee build/signoff-$$(basename $$c .toml).txt || status=1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

demo: netlist
	signoff sim signoff/sqdemod.toml demod --corner tt
	python3 meas/plot_demod.py build/signoff/sqdemod.sim.demod/spec/demod/tt/demod.txt build/demod_tt.png

# Generated plots, committed: from the last `make signoff` (dc, ac) and `make demo` runs.
datasheet:
	python3 meas/plot_datasheet.py build/signoff/sqdemod/spec doc/img
	python3 meas/plot_demod.py build/signoff/sqdemod.sim.demod/spec/demod/tt/demod.txt doc/img/demod_tt.png

blocks: netlist
	@for b in blk_bias blk_summer blk_core blk_cmfb; do echo "== $$b tt"; tools/run_corner.sh tt $$b || exit 1; done

CROSSINGS := sf_cold fs_cold ff_hot ff_hot_lowv ss_cold_lowrc ff_cold_highrc
crossings: netlist
	@for c in tt ss_cold $(CROSSINGS); do echo "== op $$c"; tools/run_corner.sh $$c op || exit 1; done

clean:
	rm -rf build
