# sqdemod: build, tests and sign-off.
#   make netlist   xschem leaf schematics -> build/xschem/*.spice, and the macros' LVS schematics
#                  build/macro/sqdemod.spice and build/macro/sqdemod_iq.spice (each top level with
#                  its leaves, no wire estimates)
#   make demo      the main job: the whole circuit demodulating a 10 MHz carrier at tt (prints its
#                  gain, writes build/demod_tt.png)
#   make test      measurement-code tests, then `signoff run` on every configuration in signoff/
#   make datasheet the datasheet's plots in doc/img/ from runs it makes (dc, demod at tt; ac and the
#                  model bench at the five corners) and the samples of `make mismatch`
#   make model     the Verilog-A model (model/sqdemod.va) compiled with OpenVAF -> build/model/
#   make model-case the typical corner's block-bench records for the model's tests (tests/cases/)
#   make layout    every block's layout (the four targets below)
#   make layout-core the core's layout: layout/core.tcl in Magic, in an empty build/layout/ -> build/core.gds
#   make layout-bias the bias block's layout: layout/bias.tcl in Magic, in an empty build/layout-bias/
#                  -> build/bias.gds (signoff/bias.toml signs it off)
#   make layout-cmfb the cmfb's layout: layout/cmfb.tcl in Magic, in an empty build/layout-cmfb/ -> build/cmfb.gds
#   make layout-summer the summer's layout: layout/summer.tcl in Magic, in an empty build/layout-summer/
#                  -> build/summer.gds
#   make layout-macro the macro: layout/sqdemod.tcl in Magic, in an empty build/layout-macro/, reads the
#                  four blocks' GDS -> build/sqdemod.gds, build/sqdemod.lef (signoff/macro.toml signs it off)
#   make layout-macro-iq the I/Q macro: layout/sqdemod_iq.tcl in an empty build/layout-macro-iq/
#                  -> build/sqdemod_iq.gds, build/sqdemod_iq.lef (signoff/macro_iq.toml signs it off)
#   make layout-png doc/img/core_layout.png, doc/img/sqdemod_layout.png and doc/img/sqdemod_iq_layout.png
#                  (the macros) from build/core.gds, build/sqdemod.gds and build/sqdemod_iq.gds
#                  (committed; meas/plot_layout.py)
#   make wireload  the wire loads between blocks: each top level's loads (cw_*) against what its
#                  drawn macro's extracted wiring adds on each net (meas/wireload.py; prints a table for
#                  sqdemod and one for sqdemod_iq)
#   make blocks    the block benches at tt (bench/blk_*.sp, each block loaded by its next stage)
#   make crossings dc, startup, stb, op, model, blk_bias, pd and wake at the 60 crossings of bench/crossings.toml, 8 runs at
#                  once; writes the record doc/crossings.md (fails if a run failed)
#   make crossings-blocks each drawn block's own bench at the 60 crossings, every block extracted;
#                  writes doc/crossings_blocks.md
#   make mismatch  ft at ss_hot over 200 mismatch samples, dc at tt over 40; writes doc/mismatch.md
#   make crossings-iq the I/Q demodulator's iq_dc, iq_stb, iq_pd, iq_wake and iq_quad at the five
#                  crossings that bound them, every block extracted; writes doc/crossings_iq.md
#   make quad-macro-iq the quadrature bench on the whole extracted I/Q macro at the five corners (a
#                  record: doc/extracted_iq.md)
#   make mismatch-iq iq_dc4 at tt over 200 mismatch samples, every block extracted: the I/Q gain
#                  ratio, each channel's gain and offset; writes doc/mismatch_iq.md
#   make extracted the specification check three times, one run after the other: the core alone
#                  extracted (bench/core_extracted.toml), all four blocks extracted
#                  (signoff/sqdemod.toml) and the assembled macro (signoff/macro.toml; fails at once
#                  if that file is not in the tree); writes the record doc/extracted.md (a record
#                  outside CI, like the two above; fails if a run failed or a figure is missing)
#   make noise     noise at 100 kHz at tt, schematic: every generator's share of the output
#                  noise (bench noise_sum) and one summing resistor alone (bench noise_res); writes
#                  the record doc/noise.md (meas/noise_table.py; fails, writing nothing, if a run
#                  failed or the generators do not add up to the total)
#   make records   the four records below on the Verilog-A model, with their transistor checks
#   make records-model the model bench at the five corners (the .model cards the records use)
#   make records-dc    DC transfer surface, model 41 x 41 against the dc bench -> doc/records/dc_surface.md
#   make records-demod the model demodulating 10,000 carrier periods at tt -> doc/records/demod_long.md
#   make records-cm    gain and nonlinearity against the inputs' common mode -> doc/records/input_cm.md
#   make records-pvt   the model bench at tt over supply and temperature -> doc/records/supply_temp.md
#   make fcurve    demodulated gain against carrier frequency, 1 to 20 MHz, at the five corners:
#                  transistors (every block extracted), model and |H|^2 x DC gain (bench fcurve of
#                  bench/crossings.toml) -> doc/records/carrier_frequency.md, doc/img/carrier_frequency.png
# crossings, mismatch, noise and their I/Q twins are records outside CI: their results are committed (crossings and
# mismatch with their failures too).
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

.PHONY: all netlist demo test pytest signoff crossings mismatch clean setup datasheet blocks layout layout-core layout-summer layout-cmfb layout-bias layout-macro layout-macro-iq layout-png model model-case
all: netlist

setup:
	python3 -m pip install -q -r requirements.txt

netlist: $(NETLISTS) build/macro/sqdemod.spice build/macro/sqdemod_iq.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# The schematic that a macro is judged against (LVS): the four leaves and the hand-written top
# level without what a layout cannot match: the wire estimates (cw_*), the summer's well-junction
# part (instances xwells*, capacitors) and the include that defines it. $(1) the top level's name,
# $(2) a shell test the result must also pass (the I/Q macro: its eight carrier twins xrd* stay).
define macro_lvs
	@mkdir -p build/macro
	@{ echo "* $(1) with its four leaves, for LVS of build/$(1).gds: generated by make from"; \
	  echo "* build/xschem/*.spice and spice/$(1).spice without its .include, xwells* and cw_* lines"; \
	  cat $(NETLISTS); grep -v -i -E '^[[:space:]]*(\.include|xwells|cw_)' spice/$(1).spice; } > $@.tmp
	@grep -q -i '^\.subckt $(1) ' $@.tmp && ! grep -q -i -E '^[[:space:]]*(c|xwells)' $@.tmp && $(2) \
	  || { echo "$@: no $(1) subcircuit, a capacitor left in it, or: $(2)"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
endef
build/macro/sqdemod.spice: $(NETLISTS) spice/sqdemod.spice
	$(call macro_lvs,sqdemod,true)
build/macro/sqdemod_iq.spice: $(NETLISTS) spice/sqdemod_iq.spice
	$(call macro_lvs,sqdemod_iq,[ "$$(grep -c -i '^xrd' $@.tmp)" = 8 ])

pytest:
	python3 -m pytest -q tests

# Every configuration at once: the two whole circuits', sqdemod and sqdemod_iq (the longest: ~70
# and ~85 runs on the four extracted blocks, one run a core), each with SIGNOFF_JOBS runs at once,
# each block's and the macro's beside them with 2; each prints into build/signoff-NAME.txt (its exit
# status into build/signoff-NAME.rc), shown in turn once all have ended. Fails on a failing exit or
# a last line other than SIGNOFF PASS or OPEN.
SIGNOFF_JOBS ?= $(shell nproc)
signoff: netlist layout
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); rm -f build/signoff-$$n.txt build/signoff-$$n.rc; \
	  case $$n in sqdemod|sqdemod_iq) j=$(SIGNOFF_JOBS);; *) j=2;; esac; \
	  ( signoff run $$c -j $$j > build/signoff-$$n.txt 2>&1; echo $$? > build/signoff-$$n.rc ) & \
	done; wait; status=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-$$n.txt; \
	  [ "$$(cat build/signoff-$$n.rc 2>/dev/null)" = 0 ] || status=1; \
	  tail -n 1 build/signoff-$$n.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

demo: netlist layout
	signoff sim signoff/sqdemod.toml demod --corner tt
	python3 meas/plot_demod.py build/signoff/sqdemod.sim.demod/spec/demod/tt/demod.txt build/demod_tt.png "extracted blocks"

# The datasheet's plots in doc/img/ (generated, committed), drawn from runs made here: dc,
# demod and wake at tt, ac and model at each corner of signoff/corners.toml (and idd and model_ac there,
# for the datasheet's supply-current and model-bandwidth lines; no plot; model_ac is a bench of
# bench/crossings.toml). One line "CORNER BENCH" a run;
# xargs starts them 8 at once, each signoff sim on one core with its own --out folder
# build/datasheet/X/BENCH; its exit status goes to build/datasheet/X/BENCH.rc after it ends (no
# file: it never finished), its output to BENCH.log. The feedthrough histogram reads the samples
# of `make mismatch` (build/mismatch/ft), which this target does not run again. Every plot is
# drawn even when another fails; the target fails if any did. Each plot's caption names its run
# and the netlists the run states.
DATASHEET_JOBS ?= 8
datasheet: netlist layout bench/crossings.toml
	rm -rf build/datasheet
	@mkdir -p build/datasheet
	@set -o pipefail; corners=$$(python3 meas/plot_records.py --list-corners) || exit 1; \
	  { for c in $$corners; do echo "$$c model"; done; echo "tt dc"; echo "tt demod"; echo "tt wake"; \
	    for c in $$corners; do echo "$$c ac"; echo "$$c idd"; echo "$$c model_ac"; done; \
	  } > build/datasheet/runs.txt
	@xargs -P $(DATASHEET_JOBS) -L 1 $(SHELL) -c 'd=build/datasheet/$$0; mkdir -p $$d; \
	  cfg=signoff/sqdemod.toml; [ "$$1" = model_ac ] && cfg=bench/crossings.toml; \
	  signoff sim $$cfg $$1 --corner $$0 -j 1 --out $$d/$$1 \
	    > $$d/$$1.log 2>&1; rc=$$?; echo $$rc > $$d/$$1.rc; echo "== $$0 $$1: exit $$rc"' \
	  < build/datasheet/runs.txt
	@made="make datasheet, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"; status=0; \
	python3 meas/plot_datasheet.py build/datasheet doc/img --made "$$made" || status=1; \
	python3 meas/plot_demod.py build/datasheet/tt/demod/spec/demod/tt/demod.txt doc/img/demod_tt.png \
	  --run build/datasheet/tt/demod --made "$$made" || status=1; \
	python3 meas/plot_wake.py build/datasheet/tt/wake/spec/wake/tt/wake.txt doc/img/wake_tt.png \
	  --run build/datasheet/tt/wake --made "$$made" || status=1; \
	python3 meas/plot_model.py build/datasheet doc/img/model_vs_transistors.png --made "$$made" || status=1; \
	python3 meas/plot_ft_hist.py build/mismatch doc/img/ft_histogram.png --samples $(FT_SAMPLES) || status=1; \
	for f in $$(awk '{print "build/datasheet/" $$1 "/" $$2 ".rc"}' build/datasheet/runs.txt); do \
	  [ "$$(cat $$f 2>/dev/null)" = 0 ] || { echo "datasheet: run $$f failed or never finished"; status=1; }; \
	done; exit $$status

# The Verilog-A model, compiled with OpenVAF (the model bench compiles its own copy in its run folder).
model: build/model/sqdemod.osdi
build/model/sqdemod.osdi: model/sqdemod.va
	@mkdir -p build/model
	openvaf model/sqdemod.va -o $@

# The model's tests read the typical corner's block-bench records from tests/cases/model_tt/
# (generated, committed): made anew from the model bench at tt.
model-case: netlist layout
	rm -rf build/model-case
	signoff sim signoff/sqdemod.toml model --corner tt --out build/model-case
	python3 meas/sqmodel.py --case build/model-case/spec/model/tt tests/cases/model_tt \
	  --made "signoff sim signoff/sqdemod.toml model --corner tt, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# The drawn core: the script runs in an empty folder (the kit's generators write their cells
# there) and prints the devices' centroids, the size and Magic's DRC count into build/layout/magic.log.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: layout-core layout-summer layout-cmfb layout-bias layout-macro layout-macro-iq

layout-core:
	rm -rf build/layout build/core.gds
	@mkdir -p build/layout
	cd build/layout && CORE_GDS=../core.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@test -s build/core.gds || { tail -n 20 build/layout/magic.log; echo "layout: no build/core.gds"; exit 1; }
	@grep -E '^(centroid|core:|drc count)' build/layout/magic.log

# The drawn bias block, in the same way: layout/bias.tcl in an empty build/layout-bias/ -> build/bias.gds.
.PHONY: layout-bias
layout-bias:
	rm -rf build/layout-bias build/bias.gds
	@mkdir -p build/layout-bias
	cd build/layout-bias && BIAS_GDS=../bias.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/bias.tcl > magic.log 2>&1 < /dev/null
	@test -s build/bias.gds || { tail -n 20 build/layout-bias/magic.log; echo "layout-bias: no build/bias.gds"; exit 1; }
	@grep -E '^(centroid|bias:|drc count)' build/layout-bias/magic.log

# The drawn cmfb, as `layout` does for the core: layout/cmfb.tcl in an empty build/layout-cmfb/
# -> build/cmfb.gds; prints the matched groups' centroids, the size and Magic's DRC count.
.PHONY: layout-cmfb
layout-cmfb:
	rm -rf build/layout-cmfb build/cmfb.gds
	@mkdir -p build/layout-cmfb
	cd build/layout-cmfb && CMFB_GDS=../cmfb.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/cmfb.tcl > magic.log 2>&1 < /dev/null
	@test -s build/cmfb.gds || { tail -n 20 build/layout-cmfb/magic.log; echo "layout-cmfb: no build/cmfb.gds"; exit 1; }
	@grep -E '^(centroid|cmfb:|drc count)' build/layout-cmfb/magic.log

# The drawn summer, as the core: the script runs in an empty folder and prints the resistors',
# sums' and sinks' centroids, the drawn wells, the size and Magic's DRC count into
# build/layout-summer/magic.log.
layout-summer:
	rm -rf build/layout-summer build/summer.gds
	@mkdir -p build/layout-summer
	cd build/layout-summer && SUMMER_GDS=../summer.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/summer.tcl > magic.log 2>&1 < /dev/null
	@test -s build/summer.gds || { tail -n 20 build/layout-summer/magic.log; echo "layout-summer: no build/summer.gds"; exit 1; }
	@grep -E '^(centroid|well|summer:|drc count)' build/layout-summer/magic.log

# The macro: layout/sqdemod.tcl reads the four blocks' GDS (read-only: their device cells are
# copied verbatim), places and wires them, writes build/sqdemod.gds, reads it back (each cell once,
# the resistors' implant 86/20 there) and prints the shared device cells, the matched wires'
# lengths, the size and Magic's DRC count into build/layout-macro/magic.log.
layout-macro: layout-core layout-summer layout-cmfb layout-bias
	rm -rf build/layout-macro build/sqdemod.gds build/sqdemod.lef
	@mkdir -p build/layout-macro
	cd build/layout-macro && LEAF_GDS=.. MACRO_GDS=../sqdemod.gds MACRO_LEF=../sqdemod.lef magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/sqdemod.tcl > magic.log 2>&1 < /dev/null
	@test -s build/sqdemod.gds -a -s build/sqdemod.lef || { tail -n 20 build/layout-macro/magic.log; echo "layout-macro: no build/sqdemod.gds or .lef"; exit 1; }
	@grep -E '^(cell|place|wire|gds:|wrote|sqdemod:|drc count)' build/layout-macro/magic.log

# The I/Q macro: layout/sqdemod_iq.tcl places the four blocks' GDS as two channels mirrored about the
# shared bias, with the carrier pins' twin resistors, in an empty build/layout-macro-iq/ ->
# build/sqdemod_iq.gds and build/sqdemod_iq.lef (signoff/macro_iq.toml signs them off); prints the
# places, each I net's wire against its Q mirror, the size and Magic's DRC count.
.PHONY: layout-macro-iq
layout-macro-iq: layout-core layout-summer layout-cmfb layout-bias
	rm -rf build/layout-macro-iq build/sqdemod_iq.gds build/sqdemod_iq.lef
	@mkdir -p build/layout-macro-iq
	cd build/layout-macro-iq && LEAF_GDS=.. MACRO_GDS=../sqdemod_iq.gds MACRO_LEF=../sqdemod_iq.lef magic -dnull -noconsole \
	  -rcfile $(MAGICRC) ../../layout/sqdemod_iq.tcl > magic.log 2>&1 < /dev/null
	@test -s build/sqdemod_iq.gds -a -s build/sqdemod_iq.lef || { tail -n 20 build/layout-macro-iq/magic.log; echo "layout-macro-iq: no build/sqdemod_iq.gds or .lef"; exit 1; }
	@grep -E '^(cell|place|wire|gds:|wrote|sqdemod_iq:|drc count)' build/layout-macro-iq/magic.log

# The wire loads between blocks (a record outside CI): the macro extracted whole and the four blocks
# extracted alone (signoff extract, C only); meas/wireload.py prints, for each net that the top level
# gives an estimate (cw_*), the estimate and what the macro's wiring adds (the macro's total on the
# net less the blocks' totals on the ports it joins).
# The I/Q macro likewise (signoff/macro_iq.toml against spice/sqdemod_iq.spice, meas/wireload.py --top
# sqdemod_iq), its input pins' runs included.
.PHONY: wireload
wireload: netlist layout
	signoff extract signoff/sqdemod.toml
	signoff extract signoff/macro.toml
	signoff extract signoff/macro_iq.toml
	@echo "== sqdemod (signoff/macro.toml)"
	python3 meas/wireload.py spice/sqdemod.spice build/extracted/sqdemod.spice $(CELLS:%=build/extracted/%.spice)
	@echo "== sqdemod_iq (signoff/macro_iq.toml)"
	python3 meas/wireload.py --top sqdemod_iq spice/sqdemod_iq.spice build/extracted/sqdemod_iq.spice \
	  $(CELLS:%=build/extracted/%.spice)

layout-png: layout
	python3 meas/plot_layout.py build/core.gds doc/img/core_layout.png
	python3 meas/plot_layout.py build/sqdemod.gds doc/img/sqdemod_layout.png
	python3 meas/plot_layout.py build/sqdemod_iq.gds doc/img/sqdemod_iq_layout.png

# bench/crossings.toml includes signoff/sqdemod.toml and adds the crossings and the benches that
# sign-off does not run; typed out by its generator.
bench/crossings.toml: tools/gen_crossings.py
	python3 tools/gen_crossings.py $@

BLOCKS := blk_bias blk_summer blk_core blk_cmfb
blocks: netlist bench/crossings.toml
	@status=0; for b in $(BLOCKS); do echo "== $$b tt"; \
	  signoff sim bench/crossings.toml $$b --corner tt --schematic --out build/blocks/$$b || status=1; \
	done; exit $$status

# One line "CROSSING BENCH" a run, in the configuration's order; xargs starts them in that order,
# 8 at once, each signoff sim on one core with its own --out folder. A run's exit status goes to
# build/crossings/X/BENCH.rc after it ends (no file: it never finished), its output to BENCH.log.
CROSSING_BENCHES := dc startup stb op model blk_bias pd wake
CROSSINGS_JOBS ?= 8
crossings: netlist bench/crossings.toml
	rm -rf build/crossings
	@mkdir -p build/crossings
	@set -o pipefail; python3 tools/gen_crossings.py --list | while read -r c; do \
	  for b in $(CROSSING_BENCHES); do echo "$$c $$b"; done; done > build/crossings/runs.txt
	@xargs -P $(CROSSINGS_JOBS) -L 1 $(SHELL) -c 'd=build/crossings/$$0; mkdir -p $$d; \
	  signoff sim bench/crossings.toml $$1 --corner $$0 --schematic -j 1 --out $$d/$$1 \
	    > $$d/$$1.log 2>&1; rc=$$?; echo $$rc > $$d/$$1.rc; echo "== $$0 $$1: exit $$rc"' \
	  < build/crossings/runs.txt
	python3 meas/crossings_table.py bench/crossings.toml build/crossings doc/crossings.md \
	  --made "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# Each drawn block's own bench (summer_ac, core_dc, cmfb_stb, bias_startup) at the 60 crossings, every
# block extracted (no --schematic), in the same way as `make crossings`; writes the record
# doc/crossings_blocks.md (meas/crossings_table.py --blocks; fails if a run failed).
.PHONY: crossings-blocks
CROSSING_BLOCK_BENCHES := summer_ac core_dc cmfb_stb bias_startup
crossings-blocks: netlist layout bench/crossings.toml
	rm -rf build/crossings-blocks
	@mkdir -p build/crossings-blocks
	@set -o pipefail; python3 tools/gen_crossings.py --list | while read -r c; do \
	  for b in $(CROSSING_BLOCK_BENCHES); do echo "$$c $$b"; done; done > build/crossings-blocks/runs.txt
	@xargs -P $(CROSSINGS_JOBS) -L 1 $(SHELL) -c 'd=build/crossings-blocks/$$0; mkdir -p $$d; \
	  signoff sim bench/crossings.toml $$1 --corner $$0 -j 1 --out $$d/$$1 \
	    > $$d/$$1.log 2>&1; rc=$$?; echo $$rc > $$d/$$1.rc; echo "== $$0 $$1: exit $$rc"' \
	  < build/crossings-blocks/runs.txt
	python3 meas/crossings_table.py bench/crossings.toml build/crossings-blocks doc/crossings_blocks.md --blocks \
	  --made "make crossings-blocks, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# bench/crossings_iq.toml includes signoff/sqdemod_iq.toml and adds the 60 crossings; typed out by
# its generator.
bench/crossings_iq.toml: tools/gen_crossings.py
	python3 tools/gen_crossings.py --iq $@

# The I/Q demodulator's benches at the crossings that bound them (a record outside CI): gain's low
# end fs_v132_t70_rlow, nonlinearity sf_v114_t0_rhigh, leakage in power-down ff_v132_t70_rlow,
# quadrature ss_v114_t0_rhigh and ff_v132_t0_rlow (as ss_cold and ff_cold). Every block extracted
# (no --schematic), in the same way as `make crossings-blocks`: one line "CROSSING BENCH" a run,
# xargs starts CROSSINGS_JOBS at once, each on one core with its own --out folder
# build/iqrec/crossings/X/BENCH (exit status in BENCH.rc after it ends, output in BENCH.log).
# Only the four leaf layouts that signoff/sqdemod_iq.toml reads are drawn first. Writes the record
# doc/crossings_iq.md (meas/crossings_table.py --iq; fails if a run failed or a figure is missing).
.PHONY: crossings-iq mismatch-iq
IQ_LAYOUTS := layout-core layout-summer layout-cmfb layout-bias
IQ_CROSSINGS := fs_v132_t70_rlow sf_v114_t0_rhigh ff_v132_t70_rlow ss_v114_t0_rhigh ff_v132_t0_rlow
IQ_CROSSING_BENCHES := iq_dc iq_stb iq_pd iq_wake iq_quad
crossings-iq: netlist $(IQ_LAYOUTS) bench/crossings_iq.toml
	rm -rf build/iqrec/crossings
	@mkdir -p build/iqrec/crossings
	@for c in $(IQ_CROSSINGS); do for b in $(IQ_CROSSING_BENCHES); do echo "$$c $$b"; done; done \
	  > build/iqrec/crossings/runs.txt
	@xargs -P $(CROSSINGS_JOBS) -L 1 $(SHELL) -c 'd=build/iqrec/crossings/$$0; mkdir -p $$d; \
	  signoff sim bench/crossings_iq.toml $$1 --corner $$0 -j 1 --out $$d/$$1 \
	    > $$d/$$1.log 2>&1; rc=$$?; echo $$rc > $$d/$$1.rc; echo "== $$0 $$1: exit $$rc"' \
	  < build/iqrec/crossings/runs.txt
	python3 meas/crossings_table.py bench/crossings_iq.toml build/iqrec/crossings doc/crossings_iq.md --iq \
	  --crossings "$(IQ_CROSSINGS)" --made "make crossings-iq, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# iq_dc4 at tt over 200 mismatch samples (fixed seeds, signoff sim's default draw), every block
# extracted, MISMATCH_IQ_JOBS at once: the I/Q gain ratio G_Q/G_I, each channel's gain and output
# offset (a record outside CI; sign-off judges the ratio on its own 40 samples). Output in
# build/iqrec/mismatch.log, exit status in build/iqrec/mismatch.rc; writes doc/mismatch_iq.md
# (meas/mismatch_table.py --iq; a failed run or sample still leaves its record, and fails).
MISMATCH_IQ_JOBS ?= 4
IQ_SAMPLES := 200
mismatch-iq: netlist $(IQ_LAYOUTS)
	rm -rf build/iqrec/mismatch build/iqrec/mismatch.log build/iqrec/mismatch.rc
	@mkdir -p build/iqrec
	signoff sim signoff/sqdemod_iq.toml iq_dc4 --corner tt --samples $(IQ_SAMPLES) -j $(MISMATCH_IQ_JOBS) \
	  --out build/iqrec/mismatch > build/iqrec/mismatch.log 2>&1; echo $$? > build/iqrec/mismatch.rc
	python3 meas/mismatch_table.py --iq build/iqrec doc/mismatch_iq.md --samples $(IQ_SAMPLES) \
	  --made "make mismatch-iq, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# The quadrature bench once on the whole extracted I/Q macro (a record outside CI, doc/extracted_iq.md):
# bench macro_iq_quad of bench/macro_iq_quad.toml (signoff/macro_iq.toml's cell, extraction C only)
# at the five corners, 3 at once, each ngspice on one thread; output in build/iqrec/macro_quad.log.
.PHONY: quad-macro-iq
quad-macro-iq: netlist layout-macro-iq
	rm -rf build/iqrec/macro_quad
	@mkdir -p build/iqrec
	signoff sim bench/macro_iq_quad.toml macro_iq_quad --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_rhigh \
	  -j 3 --out build/iqrec/macro_quad 2>&1 | tee build/iqrec/macro_quad.log

# ft at ss_hot (the feedthrough row's corner) over 200 samples, dc at tt over 40 (offset, gain
# spread); fixed seeds (signoff sim's default draw). A failed run still leaves its record.
MISMATCH_JOBS ?= 8
FT_SAMPLES := 200
DC_SAMPLES := 40
mismatch: netlist layout
	rm -rf build/mismatch
	@mkdir -p build/mismatch
	signoff sim signoff/sqdemod.toml ft --corner ss_hot --samples $(FT_SAMPLES) -j $(MISMATCH_JOBS) \
	  --out build/mismatch/ft > build/mismatch/ft.log 2>&1; echo $$? > build/mismatch/ft.rc
	signoff sim signoff/sqdemod.toml dc --corner tt --samples $(DC_SAMPLES) -j $(MISMATCH_JOBS) \
	  --out build/mismatch/dc > build/mismatch/dc.log 2>&1; echo $$? > build/mismatch/dc.rc
	python3 meas/mismatch_table.py build/mismatch doc/mismatch.md --ft-samples $(FT_SAMPLES) \
	  --dc-samples $(DC_SAMPLES) --made "make mismatch, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# The extracted record: every whole-circuit row at the five sign-off corners with the core alone
# extracted (bench/core_extracted.toml: the other blocks their schematics) and with all four blocks
# extracted (signoff/sqdemod.toml), and the assembled macro's gain (signoff/macro.toml, row
# macro_gain). Three runs of the specification check, one after the other, each on
# EXTRACTED_JOBS cores with its own --out folder build/extracted/NAME; its output goes to NAME.log,
# its exit status to NAME.rc after it ends (no file: it never finished). The macro's
# configuration must be in the tree: without it the target fails before any run.
# meas/extracted_table.py reads the three folders and writes doc/extracted.md, failed cells and all;
# it exits 1 if a run failed or a figure is missing.
.PHONY: extracted extracted-configs
EXTRACTED_JOBS ?= 8
EXTRACTED_RUNS := core:bench/core_extracted.toml all:signoff/sqdemod.toml macro:signoff/macro.toml
extracted-configs:
	@for r in $(EXTRACTED_RUNS); do cfg=$${r#*:}; test -f $$cfg || { \
	  echo "extracted: $$cfg is not in the tree; the record needs all three runs (core, all, macro)"; \
	  exit 1; }; done

extracted: extracted-configs netlist layout
	rm -rf build/extracted
	@mkdir -p build/extracted
	@for r in $(EXTRACTED_RUNS); do n=$${r%%:*}; cfg=$${r#*:}; \
	  echo "== signoff run $$cfg --only spec -j $(EXTRACTED_JOBS) --out build/extracted/$$n"; \
	  signoff run $$cfg --only spec -j $(EXTRACTED_JOBS) --out build/extracted/$$n \
	    > build/extracted/$$n.log 2>&1; rc=$$?; echo $$rc > build/extracted/$$n.rc; \
	  echo "   exit $$rc: $$(tail -n 1 build/extracted/$$n.log)"; \
	done
	@{ signoff extract signoff/sqdemod.toml --to build/extracted/netlists && \
	   signoff extract signoff/macro.toml --to build/extracted/netlists && \
	   python3 meas/wireload.py spice/sqdemod.spice build/extracted/netlists/sqdemod.spice \
	     $(CELLS:%=build/extracted/netlists/%.spice) > build/extracted/wireload.md; \
	 } > build/extracted/wireload.log 2>&1; echo "== wire loads: exit $$? (build/extracted/wireload.md)"
	python3 meas/extracted_table.py build/extracted doc/extracted.md --wireload build/extracted/wireload.md \
	  --made "make extracted, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# Noise at 100 kHz at tt (a record outside CI): benches noise_sum (the whole circuit, .noise with a
# per-generator summary, every block its schematic: the summary names the schematic's devices,
# which the extracted blocks renumber) and noise_res (one summing resistor alone) of
# bench/crossings.toml, one after the other on one core each; a run's exit status goes to
# build/noise/B.rc after it ends, its output to B.log. meas/noise_table.py groups the generators by
# block and mechanism, checks that they add up to the output noise, sets each group beside its hand
# equation and writes doc/noise.md.
.PHONY: noise
noise: netlist layout bench/crossings.toml
	rm -rf build/noise
	@mkdir -p build/noise
	@for b in sum res; do \
	  signoff sim bench/crossings.toml noise_$$b --corner tt --schematic -j 1 --out build/noise/$$b \
	    > build/noise/$$b.log 2>&1; rc=$$?; echo $$rc > build/noise/$$b.rc; echo "== tt noise_$$b: exit $$rc"; \
	done
	python3 meas/noise_table.py build/noise doc/noise.md \
	  --made "make noise, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)"

# Records on the Verilog-A model (model/sqdemod.va), outside CI, each with its transistor check;
# meas/records.py lists each record's runs and writes it into doc/records/. One line "BASE
# COMMAND..." a run (`records.py jobs R`); xargs starts them in that order, 8 at once, each
# ngspice single-threaded; a run's output goes to BASE.log and its exit status to BASE.rc after it
# ends (no file: it never finished). A failed run is marked failed in its record, which is still
# written; the generator then exits 1. records-model makes the .model card of each corner (the
# model bench), which the model's decks of the other records load.
.PHONY: records records-model records-dc records-demod records-cm records-pvt
RECORDS_JOBS ?= 8
RECORDS_RUN = xargs -P $(RECORDS_JOBS) -L 1 $(SHELL) -c 'mkdir -p $$(dirname $$0); \
  "$$@" > $$0.log 2>&1; rc=$$?; echo $$rc > $$0.rc; echo "== $$0: exit $$rc"'
RECORDS_MADE = $$(date -u '+%Y-%m-%d %H:%M UTC'), $(TREE)
records: records-dc records-demod records-cm records-pvt

records-model: netlist layout
	rm -rf build/records/model
	set -o pipefail; python3 meas/records.py jobs model | $(RECORDS_RUN)

records-dc: records-model
	rm -rf build/records/dc
	set -o pipefail; python3 meas/records.py jobs dc | $(RECORDS_RUN)
	python3 meas/records.py write dc build/records doc/records/dc_surface.md \
	  --made "make records-dc, $(RECORDS_MADE)"

records-demod: records-model
	rm -rf build/records/demod
	set -o pipefail; python3 meas/records.py jobs demod | $(RECORDS_RUN)
	python3 meas/records.py write demod build/records doc/records/demod_long.md \
	  --png doc/img/demod_spectrum.png --made "make records-demod, $(RECORDS_MADE)"

records-cm: records-model
	rm -rf build/records/cm
	set -o pipefail; python3 meas/records.py jobs cm | $(RECORDS_RUN)
	python3 meas/records.py write cm build/records doc/records/input_cm.md \
	  --made "make records-cm, $(RECORDS_MADE)"

records-pvt: netlist layout
	rm -rf build/records/pvt
	set -o pipefail; python3 meas/records.py jobs pvt | $(RECORDS_RUN)
	python3 meas/records.py write pvt build/records doc/records/supply_temp.md \
	  --made "make records-pvt, $(RECORDS_MADE)"

# Demodulated gain against carrier frequency (a record outside CI): bench fcurve of
# bench/crossings.toml (meas/modelbench.py --fcurve) at each corner of signoff/corners.toml, every
# block extracted, FCURVE_JOBS at once, each on one core with its own --out folder
# build/fcurve/X/fcurve (exit status in fcurve.rc after it ends, output in fcurve.log); then the
# record and its plot (meas/fcurve_record.py; fails, writing nothing, if a run failed).
.PHONY: fcurve
FCURVE_JOBS ?= 2
fcurve: netlist layout bench/crossings.toml
	rm -rf build/fcurve
	@mkdir -p build/fcurve
	@set -o pipefail; python3 meas/plot_records.py --list-corners > build/fcurve/corners.txt
	@xargs -P $(FCURVE_JOBS) -L 1 $(SHELL) -c 'd=build/fcurve/$$0; mkdir -p $$d; s=$$(date +%s); \
	  signoff sim bench/crossings.toml fcurve --corner $$0 -j 1 --out $$d/fcurve \
	    > $$d/fcurve.log 2>&1; rc=$$?; echo $$rc > $$d/fcurve.rc; \
	  echo "== $$0 fcurve: exit $$rc, $$(( $$(date +%s) - s )) s"' < build/fcurve/corners.txt
	python3 meas/fcurve_record.py build/fcurve doc/records/carrier_frequency.md \
	  doc/img/carrier_frequency.png --made "make fcurve, $(RECORDS_MADE)"

# The tree a record was made from: commit, and whether files differed from it.
TREE = tree at $$(git rev-parse --short HEAD 2>/dev/null || echo 'no commit')$$(test -z "$$(git status --porcelain 2>/dev/null)" || echo ' with uncommitted changes')

clean:
	rm -rf build
