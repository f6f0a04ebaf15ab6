SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
BENCHES := sparam compress mismatch wakeup idle bias_loop imbalance model model_wake
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := keepa_bias keepa_core

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
# Magic stops with a segmentation fault when HOME is unset. It gets an empty HOME of its own, and
# signoff, whose extractions run Magic, gets the same folder when HOME is unset.
MAGIC_HOME := $(CURDIR)/build/home
ifeq ($(strip $(HOME)),)
export HOME := $(MAGIC_HOME)
endif
MAGIC := HOME=$(MAGIC_HOME) magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(KIT)/klayout klayout -b

.PHONY: all typical test unit signoff layout pictures crossings pae-crossings mismatch strap protect-cost plots model-records clean

all: typical

# TYPICAL CORNER
# The benches read the drawn blocks' GDS, so the layouts come first. Every bench runs and every
# table is printed. As in signoff, a missed row that signoff/pending lists is open, a miss in a
# sim that exits 0 gates nothing (a stretch row), and any other miss, a row not measured or a
# failed sim without a miss fails the target. An earlier make's table is removed first, so that
# a sim which stops before writing its own can't pass on it.
typical: layout
	@mkdir -p build/typical; statuses=""; for bench in $(BENCHES); do \
	  rm -f build/signoff/keepa.sim.$$bench/spec/table.md; \
	  $(SIGNOFF) sim signoff/keepa.toml $$bench --corner tt 2>&1 | tee build/typical/$$bench.log; \
	  statuses="$$statuses $$bench=$${PIPESTATUS[0]}"; \
	done; \
	tclsh scripts/typical.tcl signoff/keepa.toml signoff/pending $$statuses

# LAYOUT
# Each block's Magic script reads the npn13G2 sizes that it names from build/npn. Each GDS then
# passes layout/widespace.py, the spacing beside wide metal lines, which the kit's deck runs but
# finds nothing of between two separate lines.
layout: $(LAYOUTS:%=build/widespace/%.txt) | $(MAGIC_HOME)

$(MAGIC_HOME):
	@mkdir -p $@

build/npn/npn13g2_nx%.gds: layout/npn13g2.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd nx=$* -rd cell=npn13g2_nx$* -rd out=$@ > build/npn/npn13g2_nx$*.log 2>&1

npn_cells = $(patsubst %,build/npn/%.gds,$(sort $(shell grep -o 'npn13g2_nx[0-9]*' layout/$(1).tcl)))

# Magic ends normally after a script error, so the missing GDS is what fails the rule.
.SECONDEXPANSION:
build/magic/%.gds: layout/%.tcl $$(call npn_cells,$$*) | $(MAGIC_HOME)
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/magic/$*.log 2>&1
	@test -s $@ || { tail -n 20 build/magic/$*.log; exit 1; }

.PRECIOUS: build/npn/%.gds build/magic/%.gds build/gds/%.gds

build/gds/%.gds: build/magic/%.gds layout/extblock.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/extblock.py -rd source=$< -rd target=$@

build/widespace/%.txt: build/gds/%.gds layout/widespace.py
	@mkdir -p $(@D)
	@rm -f $@
	@$(KLAYOUT) -r layout/widespace.py -rd gds=$< -rd cell=$* > $@.part 2>&1; status=$$?; cat $@.part; \
	  test $$status = 0 && mv $@.part $@

# committed pictures of the drawn blocks
pictures: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/picture.py
	$(KLAYOUT) -r layout/picture.py -rd gds=$< -rd png=$@

# CROSSINGS
# Run once outside CI with make -j5 crossings. A run that fails or misses a row is listed
# in build/crossings/summary.txt, which the make target prints.
CROSSINGS := fast_cold_slow_passives slow_hot_fast_passives fast_hot_low_supply \
	slow_cold_high_supply fast_hbt_slow_res_cold
CROSSING_BENCHES := sparam compress onset idle bias_loop wakeup
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/%.$(corner).log))

crossings: $(CROSSING_RUNS)
	@grep -h -e '^row' -e '^FAILED' $^ | sort > build/crossings/summary.txt
	@cat build/crossings/summary.txt

build/crossings/%.log: layout
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	$(SIGNOFF) sim signoff/crossings/keepa_crossings.toml $$bench --corner $$corner \
	  --out build/crossings/$* > $@.part 2>&1 || echo "FAILED $$bench at $$corner" >> $@.part; \
	mv $@.part $@

# PAE CROSSINGS
# The onset bench, whose steps settle before P1dB is read, at each crossing of the supply and
# temperature ranges for typical, slow and fast transistors, each with its corner's passives.
# Run once outside CI with make -j8 pae-crossings.
PAE_CORNERS := tt slow_cold fast_cold
PAE_SUPPLIES := 1.425 1.575
PAE_TEMPERATURES := -40 105
PAE_RUNS := $(foreach corner,$(PAE_CORNERS),$(foreach vdd,$(PAE_SUPPLIES),$(PAE_TEMPERATURES:%=build/pae/$(corner).$(vdd).%.log)))

pae-crossings: $(PAE_RUNS)
	@grep -h -e '^onset ' -e '^row' -e '^FAILED' $^ | sort > build/pae/summary.txt
	@cat build/pae/summary.txt

build/pae/%.log: | layout
	@mkdir -p $(@D)
	@corner=$(word 1,$(subst ., ,$*)); vdd=$(word 2,$(subst ., ,$*)).$(word 3,$(subst ., ,$*)); \
	temp=$(word 4,$(subst ., ,$*)); \
	$(SIGNOFF) sim signoff/keepa.toml onset --corner $$corner --at vdd=$$vdd --at temp=$$temp \
	  --out build/pae/$* > $@.part 2>&1 || echo "FAILED onset at $$corner, $$vdd V, $$temp C" >> $@.part; \
	mv $@.part $@

# MISMATCH
# Every phase of the 3:1 load once, outside CI, at the cold high-supply condition of the slow
# and fast corners and at fast_hot. Misses are listed in build/mismatch/summary.txt too.
PHASES := 0 45 90 135 180 225 270 315
MISMATCH_CORNERS := slow_cold fast_cold fast_hot
MISMATCH_RUNS := $(foreach corner,$(MISMATCH_CORNERS),$(PHASES:%=build/mismatch/$(corner).%.log))

mismatch: $(MISMATCH_RUNS)
	@grep -h -e '^mismatch' -e '^row' -e '^FAILED' $^ | sort > build/mismatch/summary.txt
	@cat build/mismatch/summary.txt

build/mismatch/%.log: | layout
	@mkdir -p $(@D)
	@corner=$(word 1,$(subst ., ,$*)); phase=$(word 2,$(subst ., ,$*)); \
	if [ $$corner = fast_hot ]; then at="--at vdd=1.575 --at temp=105"; else at="--at vdd=1.575 --at temp=-40"; fi; \
	$(SIGNOFF) sim signoff/keepa.toml mismatch --corner $$corner $$at --at phase=$$phase \
	  --out build/mismatch/$* > $@.part 2>&1 || echo "FAILED mismatch at $$corner, phase $$phase" >> $@.part; \
	mv $@.part $@

# CASCODE BASE STRAP
# sparam and the worst mismatch phase with the strap between cb and cbyp at half and at twice
# its 25 pH, each in a copy of the project whose keepa.spice holds that value.
STRAPS := 12.5p 50p
STRAP_RUNS := $(foreach strap,$(STRAPS),build/strap/$(strap)/sparam.log build/strap/$(strap)/mismatch.log)
STRAP_PHASE ?= 135

strap: $(STRAP_RUNS)
	@grep -H -e '^row' -e '^FAILED' $^

build/strap/%/root: circuits/keepa.spice | layout
	@rm -rf $@ && mkdir -p $@/build
	cp -r benches circuits scripts signoff $@/
	ln -s $(CURDIR)/build/gds $@/build/gds
	sed -i 's/^lcb cb cbyp 25p$$/lcb cb cbyp $*/' $@/circuits/keepa.spice
	grep -q '^lcb cb cbyp $*$$' $@/circuits/keepa.spice

build/strap/%/sparam.log: build/strap/%/root
	cd $< && $(SIGNOFF) sim signoff/keepa.toml sparam --corner fast_cold --out $(CURDIR)/build/strap/$*/sparam \
	  > $(CURDIR)/$@.part 2>&1 || echo "FAILED sparam with $*" >> $(CURDIR)/$@.part
	mv $@.part $@

build/strap/%/mismatch.log: build/strap/%/root
	cd $< && $(SIGNOFF) sim signoff/keepa.toml mismatch --corner slow_cold --at vdd=1.575 --at temp=-40 \
	  --at phase=$(STRAP_PHASE) --out $(CURDIR)/build/strap/$*/mismatch > $(CURDIR)/$@.part 2>&1 \
	  || echo "FAILED mismatch with $*" >> $(CURDIR)/$@.part
	mv $@.part $@

# PROTECTION COST
# The compress bench at the rated load, outside CI, once on the project and once on a copy in
# which tests/variants/protection_disabled.patch holds the Vce sense devices and the collector
# clamps off. Each sim runs its conditions one at a time, so make -j N runs N simulations at
# once. A run that ends without its figures is FAILED in build/protect/summary.txt and fails the
# target; a row that a run misses, such as a Vce row of the copy, is listed there and gates nothing.
PROTECT_CORNERS ?= tt slow_cold slow_hot fast_cold
PROTECT_PATCH := tests/variants/protection_disabled.patch
PROTECT_SOURCES := $(wildcard circuits/*.spice) benches/compress.spice scripts/measure.tcl \
	signoff/keepa.toml signoff/keepa.limits.toml
PROTECT_COPY := build/protect/disabled/root
PROTECT_RUNS := $(foreach variant,protected disabled,$(PROTECT_CORNERS:%=build/protect/$(variant)/%.log))

protect-cost: $(PROTECT_RUNS)
	@tclsh scripts/protect_cost.tcl build/protect build/protect/summary.txt $(PROTECT_CORNERS)

# The copy is made first for both runs, so that a change to the sources reruns the two together.
build/protect/protected/%.log: $(PROTECT_COPY)/circuits/keepa_detector.spice
	@mkdir -p $(@D)
	@$(SIGNOFF) sim signoff/keepa.toml compress --corner $* -j 1 --out build/protect/protected/$* > $@.part 2>&1; \
	echo "signoff sim exit status $$?" >> $@.part
	@mv $@.part $@

# The patched detector stands for the whole copy, since the runs write nothing into it.
$(PROTECT_COPY)/circuits/keepa_detector.spice: $(PROTECT_SOURCES) $(PROTECT_PATCH) | layout
	@rm -rf $(PROTECT_COPY) && mkdir -p $(PROTECT_COPY)/build
	cp -r benches circuits scripts signoff $(PROTECT_COPY)/
	ln -s $(CURDIR)/build/gds $(PROTECT_COPY)/build/gds
	cd $(PROTECT_COPY) && patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -r - < $(CURDIR)/$(PROTECT_PATCH) \
	  || { echo "protect-cost: $(PROTECT_PATCH) does not apply to this circuits/keepa_detector.spice; regenerate it"; \
	       rm -rf $(CURDIR)/$(PROTECT_COPY); exit 1; }

build/protect/disabled/%.log: $(PROTECT_COPY)/circuits/keepa_detector.spice
	@cd $(PROTECT_COPY) && $(SIGNOFF) sim signoff/keepa.toml compress --corner $* -j 1 \
	  --out $(CURDIR)/build/protect/disabled/$* > $(CURDIR)/$@.part 2>&1; \
	echo "signoff sim exit status $$?" >> $(CURDIR)/$@.part
	@mv $@.part $@

# CI
# The unit tests run beside the sign-off, and the configurations run at once, each with its log
# in build/NAME.log: the drawn blocks' runs fill the cores that the macro's run leaves idle. The
# macro's run prints as it goes, and the others when all have ended.
FIRST_CONFIG := signoff/keepa.toml
test:
	@$(MAKE) --no-print-directory -j 2 unit signoff

unit:
	tclsh tests/run.tcl

# The commit goes in build/commit.txt for make plots, with -dirty for a tree with changes.
signoff: layout
	@mkdir -p build
	@{ git rev-parse --short HEAD | tr -d '\n'; git diff --quiet HEAD -- || echo -n -dirty; echo; } > build/commit.txt
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/$$name.log build/$$name.status; \
	done; \
	for config in $(filter-out $(FIRST_CONFIG),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  { $(SIGNOFF) run $$config > build/$$name.log 2>&1; echo $$? > build/$$name.status; } & \
	done; \
	name=$$(basename $(FIRST_CONFIG) .toml); \
	$(SIGNOFF) run $(FIRST_CONFIG) 2>&1 | tee build/$$name.log; echo $${PIPESTATUS[0]} > build/$$name.status; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  test $$config = $(FIRST_CONFIG) || cat build/$$name.log; \
	  test "$$(cat build/$$name.status 2>/dev/null)" = 0 || status=1; \
	  tail -n 1 build/$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	echo; for config in $(CONFIGS); do tail -n 1 build/$$(basename $$config .toml).log; done; \
	exit $$status

# DATASHEET
# Plots and characteristics table from the data of a finished signoff run. The PNGs in doc/ are
# committed, and the table goes to build/datasheet.
RUN ?= build/signoff/keepa
COMMIT ?= $(shell cat $(RUN)/../../commit.txt 2>/dev/null)
RUN_LABEL = signoff run signoff/$(notdir $(RUN)).toml, $(if $(COMMIT),commit $(COMMIT),uncommitted run)
PLOT_DATA := build/plots
EXTREME_CORNERS := tt slow_hot fast_cold
WAKEUP_CORNERS := tt slow_hot

plots: model-records
	@command -v gnuplot > /dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	@test -f $(RUN)/spec/values.csv || { echo "plots: $(RUN) holds no finished signoff run"; exit 1; }
	@mkdir -p $(PLOT_DATA)
	@rm -f $(PLOT_DATA)/*.dat $(PLOT_DATA)/*.png
	@for corner in $(EXTREME_CORNERS); do \
	  tclsh scripts/curves.tcl compress $(RUN)/spec/compress/$$corner/compress.dat $(PLOT_DATA)/compress_$$corner.dat || exit 1; \
	  tclsh scripts/curves.tcl sparam $(RUN)/spec/sparam/$$corner/sparam.dat $(PLOT_DATA)/sparam_$$corner.dat || exit 1; \
	  tclsh scripts/curves.tcl detector $(RUN)/spec/compress/$$corner/compress.dat $(PLOT_DATA)/detector_$$corner.dat || exit 1; \
	done
	tclsh scripts/curves.tcl detector-spread $(EXTREME_CORNERS:%=$(PLOT_DATA)/detector_%.dat) $(PLOT_DATA)/detector_spread.dat
	@for corner in $(WAKEUP_CORNERS); do \
	  tclsh scripts/curves.tcl wakeup $(RUN)/spec/wakeup/$$corner/wakeup.dat $(PLOT_DATA)/wakeup_$$corner.dat -t0 10e-9 || exit 1; \
	done
	gnuplot -c plots/compression.gp $(PLOT_DATA) $(PLOT_DATA)/keepa_compression.png "$(RUN_LABEL)" "$(EXTREME_CORNERS)"
	gnuplot -c plots/sparameters.gp $(PLOT_DATA) $(PLOT_DATA)/keepa_sparameters.png "$(RUN_LABEL)" "$(EXTREME_CORNERS)"
	gnuplot -c plots/wakeup.gp $(PLOT_DATA) $(PLOT_DATA)/keepa_wakeup.png "$(RUN_LABEL)" "$(WAKEUP_CORNERS)"
	gnuplot -c plots/model.gp $(PLOT_DATA) $(PLOT_DATA)/keepa_model.png "$(RUN_LABEL)" "$(EXTREME_CORNERS)" doc/records
	gnuplot -c plots/detector.gp $(PLOT_DATA) $(PLOT_DATA)/keepa_detector.png "$(RUN_LABEL)" "$(EXTREME_CORNERS)"
	cp $(PLOT_DATA)/keepa_compression.png $(PLOT_DATA)/keepa_sparameters.png $(PLOT_DATA)/keepa_wakeup.png \
	  $(PLOT_DATA)/keepa_model.png $(PLOT_DATA)/keepa_detector.png doc/
	tclsh scripts/characteristics.tcl $(RUN) build/datasheet/characteristics.rst -label "$(RUN_LABEL)"
	@cat build/datasheet/characteristics.rst

# MODEL RECORDS
# Records too long for CI come from the envelope model, with the block fits that the model bench
# and the wake-up fit that the model_wake bench left at each corner of a finished signoff run.
# They go to doc/records and are committed, misses included: a record that misses still writes
# its file and then fails the target.
MODEL_CORNERS := tt slow_cold slow_hot fast_hot fast_cold
MODEL_SOURCES := model/keepa_levels.sv model/keepa_wake.sv model/keepa.sv

model-records:
	@test -f $(RUN)/spec/values.csv || { echo "model-records: $(RUN) holds no finished signoff run"; exit 1; }
	@mkdir -p build/model doc/records
	iverilog -g2012 -o build/model/amam.vvp $(MODEL_SOURCES) model/amam_tb.sv
	iverilog -g2012 -o build/model/pulses.vvp $(MODEL_SOURCES) model/pulses_tb.sv
	@status=0; for corner in $(MODEL_CORNERS); do \
	  fit=$(RUN)/spec/model/$$corner/keepa_fit.txt; \
	  wake=$(RUN)/spec/model_wake/$$corner/keepa_wake.txt; \
	  test -f $$fit || { echo "model-records: no block fits at $$corner ($$fit)"; status=1; continue; }; \
	  test -f $$wake || { echo "model-records: no wake-up fit at $$corner ($$wake)"; status=1; continue; }; \
	  vvp -n build/model/amam.vvp +keepa_fit=$$fit +record=doc/records/model_amam_$$corner.txt \
	    "+label=$(RUN_LABEL), $$corner" || status=1; \
	  vvp -n build/model/pulses.vvp +keepa_fit=$$fit +keepa_wake=$$wake +record=doc/records/model_pulses_$$corner.txt \
	    "+label=$(RUN_LABEL), $$corner" || status=1; \
	  tail -n 1 doc/records/model_pulses_$$corner.txt; \
	done; exit $$status

clean:
	rm -rf build
