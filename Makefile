SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/maeref.toml
# the whole circuit and the macro take longest, so their sign-off runs start first
FIRST_CONFIGS := signoff/maeref.toml signoff/maeref_macro.toml
CONFIGS := $(FIRST_CONFIGS) $(filter-out $(FIRST_CONFIGS) %.limits.toml,$(wildcard signoff/*.toml))
# sign-off runs at once in make test: with two or three the runs keep 8 cores busy
SIGNOFF_JOBS ?= 3
FOOT_UNITS ?= 122
FOOT_EIGHTHS ?= 7
LEAVES := maeref_pnp_array maeref_resistors maeref_mirror maeref_boost_amp maeref_error_amp \
    maeref_bias maeref_startup maeref_trim_mux maeref_level_shifter maeref_vccd_detect
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typical test unit signoff pending resistors layout floorplan crossings mismatch mismatch-share compare-mirror layout-png datasheet flow model-records clean

all: typical

# whole circuit at the typical corner, with the drawn leaves built first: VREF, supply current and TC after trim
typical: layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) vref --corner tt --samples 0 > build/typical_vref.log 2>&1 || (cat build/typical_vref.log; exit 1)
	$(SIGNOFF) sim $(CONFIG) idd --corner tt > build/typical_idd.log 2>&1 || (cat build/typical_idd.log; exit 1)
	$(SIGNOFF) sim $(CONFIG) tc --corner tt > build/typical_tc.log 2>&1 || (cat build/typical_tc.log; exit 1)
	@grep -h '^vref tt:' build/typical_vref.log
	@grep -h '^idd tt:' build/typical_idd.log
	@grep -h '^tc tt:' build/typical_tc.log

# each sign-off run writes its own log in build/test, and the logs are printed whole in the order of CONFIGS
# once every run has ended; a run that fails or leaves no log fails the target
test: layout
	@status=0; \
	tclsh tests/run_tests.tcl || status=1; \
	rm -rf build/test && mkdir -p build/test; \
	printf '%s\n' $(CONFIGS) | xargs -P $(SIGNOFF_JOBS) -I CONFIG sh -c \
	    'name=$$(basename CONFIG .toml); $(SIGNOFF) run CONFIG > build/test/$$name.log 2>&1 || touch build/test/$$name.failed; \
	    echo "make test: CONFIG ended: $$(tail -n 1 build/test/$$name.log)"' \
	    || status=1; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    if [ -f build/test/$$name.log ]; then cat build/test/$$name.log; else echo "make test: $$config left no log"; status=1; fi; \
	    if [ -e build/test/$$name.failed ]; then status=1; fi; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

unit:
	tclsh tests/run_tests.tcl

# stock OpenROAD flow of maeref_ctrl on sky130hd in build/flow, then its timing at both corners and its violations
flow:
	tclsh flow/run_flow.tcl

# each leaf's script draws it in build/layout and writes LEAF.gds there, and the macro's script then
# places and wires the leaves just built
layout: $(LEAVES:%=build/layout/%.gds) build/layout/maeref.gds build/layout/maeref.lef build/layout/maeref.v

build/layout/maeref.gds: layout/maeref.tcl layout/placement.tcl layout/common.tcl $(LEAVES:%=build/layout/%.gds)
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/maeref.tcl < /dev/null > maeref.log 2>&1 || (cat maeref.log; exit 1)
	@test -s $@ || (cat build/layout/maeref.log; echo "layout: maeref wrote no GDS"; exit 1)

# the macro's abstract and blackbox stub for the chip's place and route, from its GDS
build/layout/maeref.lef: build/layout/maeref.gds layout/maeref_lef.tcl
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/maeref_lef.tcl < /dev/null > maeref_lef.log 2>&1 || (cat maeref_lef.log; exit 1)
	@test -s $@ || (cat build/layout/maeref_lef.log; echo "lef: maeref wrote no LEF"; exit 1)

build/layout/maeref.v: build/layout/maeref.lef layout/maeref_stub.tcl
	tclsh layout/maeref_stub.tcl $< $@

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/rows.tcl layout/fingers.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || (cat $*.log; exit 1)
	@test -s $@ || (cat build/layout/$*.log; echo "layout: $* wrote no GDS"; exit 1)

# runs outside CI, logged in build/crossings: each block's shortest bench at the crossings of the ranges,
# power sequencing at three corners, the enable pulse at ss_cold and the trim walk at tt
CROSSING_CORNERS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := tc line stability startup vref idd
crossings:
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    ( for corner in $(CROSSING_CORNERS); do \
	        $(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$${bench}_$$corner.log 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	    done ) & \
	done; \
	( for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim bench/crossings.toml sequencing --corner $$corner > build/crossings/sequencing_$$corner.log 2>&1 || echo "crossings: sequencing at $$corner failed"; \
	done ) & \
	$(SIGNOFF) sim bench/crossings.toml enable_pulse --corner ss_cold > build/crossings/enable_pulse_ss_cold.log 2>&1 || status=1; \
	$(SIGNOFF) sim bench/crossings.toml trim_walk --corner tt > build/crossings/trim_walk_tt.log 2>&1 || status=1; \
	wait; \
	grep -h -E '^[a-z_]+ [a-z_]+( [a-z]+=[^:]+)?:' build/crossings/*.log; \
	exit $$status

# runs outside CI: 300 samples of the vref bench at tt and 30 of the tc bench at tt, ss_cold and ff_hot,
# recorded in doc/mismatch_records.rst with every sample that failed
MISMATCH_JOBS ?= 3
mismatch: layout
	@mkdir -p build
	-$(SIGNOFF) sim bench/mismatch.toml vref --corner tt --samples 300 -j $(MISMATCH_JOBS) > build/mismatch_vref.log 2>&1
	-$(SIGNOFF) sim bench/mismatch.toml tc --corner tt,ss_cold,ff_hot --samples 30 -j $(MISMATCH_JOBS) > build/mismatch_tc.log 2>&1
	tclsh bench/mismatch_records.tcl build/signoff/mismatch.sim.vref/spec/vref build/signoff/mismatch.sim.tc/spec/tc \
	    "make mismatch" > doc/mismatch_records.rst

# runs outside CI: 30 samples of the tc bench at tt on the schematics, as built and with each block's mismatch
# switched off in a copy, recorded in doc/mismatch_share.rst
mismatch-share:
	tclsh bench/mismatch_share.tcl run build/mismatch_share 30 $(MISMATCH_JOBS)
	tclsh bench/mismatch_share.tcl records build/mismatch_share "make mismatch-share" > build/mismatch_share.rst
	mv build/mismatch_share.rst doc/mismatch_share.rst

# runs outside CI: the boosted mirror against a plain cascode and a simple mirror, in patched copies
compare-mirror:
	tclsh bench/compare_mirror.tcl > build/compare_mirror.rst
	mv build/compare_mirror.rst doc/compare_mirror.rst

# runs outside CI: the datasheet's plots in doc/datasheet_*.png and their figures in build/datasheet/figures.txt,
# from runs of bench/datasheet.toml at three corners and the sample folders of make mismatch
datasheet: layout
	@command -v gnuplot > /dev/null || (apt-get update && apt-get install -y gnuplot-nox)
	tclsh bench/datasheet.tcl

# runs outside CI: the model bench at tt, ss_cold and ff_hot, then the model's VREF over temperature for every
# code and against vdda from the parameter sets of those runs, into build/model_records and doc/model_records.rst;
# the tt set becomes model/maeref_model_params.svh
MODEL_CONFIG ?= signoff/maeref.toml
model-records: layout
	@mkdir -p build/model_records
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner tt,ss_cold,ff_hot -j 1 --out build/model_records/signoff \
	    > build/model_records/signoff.log 2>&1 || (cat build/model_records/signoff.log; exit 1)
	tclsh bench/model_records.tcl build/model_records/signoff build/model_records "make model-records" \
	    > build/model_records/model_records.rst
	mv build/model_records/model_records.rst doc/model_records.rst

# the macro's floorplan to scale: the leaves that make layout built, placed as in the macro without
# wiring, with the straps, rendered into doc/floorplan.png
floorplan: layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/floorplan.tcl < /dev/null > floorplan.log 2>&1 || (cat floorplan.log; exit 1)
	@test -s build/layout/maeref_floorplan.gds || (cat build/layout/floorplan.log; echo "floorplan: no GDS"; exit 1)
	klayout -zz -r layout/render.py -rd gds=build/layout/maeref_floorplan.gds -rd png=doc/floorplan.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# pictures of the drawn leaves for the docs, rendered from the built GDS
layout-png: layout
	for leaf in $(LEAVES) maeref; do \
	    klayout -zz -r layout/render.py -rd gds=build/layout/$$leaf.gds -rd png=doc/layout_$$leaf.png \
	        -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

resistors:
	tclsh spice/gen_resistors.tcl $(FOOT_UNITS) $(FOOT_EIGHTHS) > spice/maeref_resistors.spice

clean:
	rm -rf build
