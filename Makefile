CONFIG  := signoff/babtrack.toml
BENCH   ?= ripple
CORNER  ?= tt
TCLSH   ?= tclsh
JOBS    ?= 8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all build envelope model layout plots datasheet-plots datasheet test bench papr signoff crossed mismatch clean

DRAWN   := current_sampler current_comparator bias_cell linear_amplifier switching_stage
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: build model layout test

# BUILD
# The only generated source so far is the high-PAPR envelope. It is rebuilt
# under build/ and must equal the committed copy.
build: build/papr_envelope.pwl
	cmp build/papr_envelope.pwl tests/cases/papr_envelope.pwl

build/papr_envelope.pwl: scripts/papr_envelope.tcl
	mkdir -p build
	$(TCLSH) scripts/papr_envelope.tcl $@

envelope: build/papr_envelope.pwl
	cp build/papr_envelope.pwl tests/cases/papr_envelope.pwl

# MODEL
# The model bench loads the compiled model from here.
model: build/model/babtrack.osdi

build/model/babtrack.osdi: model/babtrack.va
	mkdir -p build/model
	openvaf model/babtrack.va -o $@

# LAYOUT
# Each script draws its cell from scratch in a folder of its own, where Magic
# leaves its .mag files, and writes CELL.gds there. The sign-off simulates the
# project's own extraction of each drawn cell (build/merged/CELL.spice): Magic's
# hierarchical netlist with the fingers of each generated transistor merged into
# one device, as the schematic draws it (scripts/merge_fingers.tcl).
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/merged/%.spice)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null
	cp build/layout/$*/$*.gds $@

build/merged/%.spice: build/layout/%.gds layout/extract.tcl scripts/merge_fingers.tcl circuits/%.spice
	rm -rf build/merged/$* $@
	mkdir -p build/merged/$*
	cd build/merged/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl </dev/null
	$(TCLSH) scripts/merge_fingers.tcl build/merged/$*/$*.spice circuits/$*.spice $* > $@.part
	mv $@.part $@

# Pictures of the drawn cells for doc/, rendered by KLayout with the kit's colours
plots: layout datasheet-plots
	for cell in $(DRAWN); do \
	    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/$$cell.png -rd width=1000 || exit 1; \
	done

# DATASHEET PLOTS
# Simulations at tt, each into its own folder under build/plots, and gnuplot
# pictures of them in doc/. They stay outside CI, because all of them take about
# an hour with PLOT_JOBS = 3, most of it the 300 sampler seeds and the sweep of
# the envelope level. gnuplot comes from Debian's gnuplot-nox.
PLOTS      := build/plots
PLOT_JOBS  ?= 3
LEVELS     := 0.8,1.2,1.6,2.0,2.4
TWO_TONE   := $(PLOTS)/model/spec/model/tt/two_tone_spectrum.dat
SIM_INPUTS := $(wildcard circuits/*.spice benches/*.inc) benches/board.sp $(DRAWN:%=build/layout/%.gds)
PLOT_PNG   := $(addprefix doc/plot_,tracking_sine.png tracking_papr.png ripple.png loop_gain.png \
              efficiency.png sampler_spread.png)

# Commit of the working tree, for the titles
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- \
         && test -z "$$(git ls-files --others --exclude-standard)" || echo ' with uncommitted changes')

datasheet-plots: $(PLOT_PNG) doc/plot_two_tone.png

# signoff sim into $(PLOTS)/NAME, with its log and the commit beside the folder.
# A missed row does not stop the plots, a missing data file does.
define plot_sim
	mkdir -p $(PLOTS)
	signoff sim $(2) -j $(PLOT_JOBS) --out $(PLOTS)/$(1) > $(PLOTS)/$(1).log 2>&1 \
	    || echo "plots: $(1) missed a row or did not run (see $(PLOTS)/$(1).log)"
	echo '$(COMMIT)' > $(PLOTS)/$(1).commit
endef

define plot_png
	gnuplot -e "data='$(2)'; png='$@'; commit='$$(cat $(PLOTS)/$(1).commit)'" scripts/$(basename $(notdir $@)).gp
endef

$(PLOTS)/tracking/spec/tracking/tt/tracking.dat: benches/tracking.sp $(SIM_INPUTS)
	$(call plot_sim,tracking,$(CONFIG) tracking --corner tt)
	test -s $@

$(PLOTS)/papr/spec/papr/tt/tracking.dat: benches/papr.sp tests/cases/papr_envelope.pwl $(SIM_INPUTS)
	$(call plot_sim,papr,$(CONFIG) papr --corner tt)
	test -s $@

# The supply is given as well, because the 3.6 V row would add a second run at tt
$(PLOTS)/ripple/spec/ripple/tt_vdd_3.3_venv_1.6/ripple.dat: benches/ripple.sp $(SIM_INPUTS)
	$(call plot_sim,ripple,$(CONFIG) ripple --corner tt --at venv=1.6 --at vdd=3.3)
	test -s $@

$(PLOTS)/stability/spec/stability/tt_venv_1.6/loop_gain.dat: benches/stability.sp $(SIM_INPUTS)
	$(call plot_sim,stability,$(CONFIG) stability --corner tt --at venv=1.6)
	test -s $@

# The ripple bench prints no efficiency and saves no supply current, so the sweep
# runs a copy of it that does.
$(PLOTS)/efficiency.dat: benches/ripple.sp scripts/efficiency_sweep.tcl scripts/datasheet_tables.tcl $(SIM_INPUTS)
	$(TCLSH) scripts/efficiency_sweep.tcl $(PLOTS)/efficiency_deck $(LEVELS)
	$(call plot_sim,efficiency,$(PLOTS)/efficiency_deck/efficiency.toml efficiency_sweep --corner tt)
	$(TCLSH) scripts/datasheet_tables.tcl efficiency $(PLOTS)/efficiency/spec/efficiency_sweep $@

$(PLOTS)/sampler_spread.dat: benches/sampler.sp scripts/datasheet_tables.tcl $(SIM_INPUTS)
	$(call plot_sim,sampler,signoff/current_sampler.toml sampler --corner tt --samples 300)
	$(TCLSH) scripts/datasheet_tables.tcl sampler $(PLOTS)/sampler/spec/sampler $@

doc/plot_tracking_sine.png: $(PLOTS)/tracking/spec/tracking/tt/tracking.dat scripts/plot_tracking_sine.gp scripts/plot_tracking.gp scripts/plot_style.gp
	$(call plot_png,tracking,$<)

doc/plot_tracking_papr.png: $(PLOTS)/papr/spec/papr/tt/tracking.dat scripts/plot_tracking_papr.gp scripts/plot_tracking.gp scripts/plot_style.gp
	$(call plot_png,papr,$<)

doc/plot_ripple.png: $(PLOTS)/ripple/spec/ripple/tt_vdd_3.3_venv_1.6/ripple.dat scripts/plot_ripple.gp scripts/plot_style.gp
	$(call plot_png,ripple,$<)

doc/plot_loop_gain.png: $(PLOTS)/stability/spec/stability/tt_venv_1.6/loop_gain.dat scripts/plot_loop_gain.gp scripts/plot_style.gp
	$(call plot_png,stability,$<)

doc/plot_efficiency.png: $(PLOTS)/efficiency.dat scripts/plot_efficiency.gp scripts/plot_style.gp
	$(call plot_png,efficiency,$<)

doc/plot_sampler_spread.png: $(PLOTS)/sampler_spread.dat scripts/plot_sampler_spread.gp scripts/plot_style.gp
	$(call plot_png,sampler,$<)

$(TWO_TONE): build/model/babtrack.osdi scripts/model_bench.tcl scripts/model_params.tcl $(wildcard benches/model/*.sp) $(SIM_INPUTS)
	$(call plot_sim,model,$(CONFIG) model --corner tt)
	test -s $@

# The transistors' spectrum comes from make two-tone, which runs for about half an hour
build/two_tone/transistors_spectrum.dat:
	$(MAKE) two-tone

doc/plot_two_tone.png: $(TWO_TONE) build/two_tone/transistors_spectrum.dat scripts/plot_two_tone.gp scripts/plot_style.gp
	gnuplot -e "data='$<'; transistors='build/two_tone/transistors_spectrum.dat'; png='$@'; commit='$$(cat $(PLOTS)/model.commit)'" scripts/plot_two_tone.gp

# DATASHEET TABLE
# The rows of doc/datasheet.md and README.md from the values of the last signoff
# run of each configuration, and the datasheet's model table from that run's
# model bench
SOURCES := signoff/babtrack.toml build/signoff/babtrack/spec/values.csv "extracted core" \
           signoff/current_sampler.toml build/signoff/current_sampler/spec/values.csv "extracted sampler" \
           signoff/current_comparator.toml build/signoff/current_comparator/spec/values.csv "extracted comparator" \
           signoff/linear_amplifier.toml build/signoff/linear_amplifier/spec/values.csv "extracted amplifier" \
           signoff/switching_stage.toml build/signoff/switching_stage/spec/values.csv "extracted switching stage" \
           signoff/bias_cell.toml build/signoff/bias_cell/spec/values.csv "extracted bias cell"

# The sign-off runs the transistors' sine at tt only, so the model table comes from
# make model-corners.
datasheet:
	$(TCLSH) scripts/datasheet_rows.tcl doc/datasheet.md $(MODEL_RUN)/sim/spec/model $(SOURCES)
	$(TCLSH) scripts/datasheet_rows.tcl README.md - $(SOURCES)

# TESTS
test:
	$(TCLSH) tests/all.tcl

# SIMULATION
bench: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

papr: layout
	signoff sim $(CONFIG) papr --corner tt

signoff: build layout model
	signoff run $(CONFIG)

# SAMPLER MISMATCH
# The sampler bench with 300 fixed seeds at every corner, outside CI, on the
# sampler's own configuration (its extraction with resistance), 2,400 runs of
# 10 to 16 s. Each corner's spec/values.csv holds mean - 3 sigma and mean + 3
# sigma per current.
CORNERS := tt ss_cold ss_hot ff_cold

mismatch: layout
	mkdir -p build/mismatch
	for corner in $(CORNERS); do \
	    signoff sim signoff/current_sampler.toml sampler --corner $$corner --samples 300 -j $(JOBS) \
	        --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1 \
	        || echo "mismatch: sampler at $$corner missed a row or did not run (see its log)"; \
	    grep 'mismatch:\|^row sampler_ratio' build/mismatch/$$corner.log; \
	done | tee build/mismatch/summary.txt

# CROSSED CORNERS
# Each block's shortest bench once at each crossing, outside CI. The five
# crossings run side by side with CROSSED_JOBS cores each, and the benches of
# one crossing one after another. A bench that fails to run is reported and the
# loop goes on, so every result is recorded.
CROSSED         := ff_hot_low ff_hot_high ss_hot_bcs ff_cold_wcs ss_cold_high
CROSSED_BENCHES := startup linear_ac stability sampler sampler_step ripple standby
CROSSED_JOBS    ?= 3

crossed:
	rm -rf build/crossed
	mkdir -p build/crossed
	for corner in $(CROSSED); do \
	    for bench in $(CROSSED_BENCHES); do \
	        signoff sim corners/crossed.toml $$bench --corner $$corner -j $(CROSSED_JOBS) \
	            --out build/crossed/$$bench-$$corner > build/crossed/$$bench-$$corner.log 2>&1 \
	            || echo "crossed: $$bench at $$corner missed a row or did not run (see its log)"; \
	        grep '^row ' build/crossed/$$bench-$$corner.log | sed "s/^/$$corner: /"; \
	    done > build/crossed/$$corner.txt & \
	done; wait
	cat $(CROSSED:%=build/crossed/%.txt) | tee build/crossed/summary.txt

# MODEL AGAINST TRANSISTORS
# The model bench at every corner with the transistors' sine, which CI runs at tt
# only, outside CI. build/model_corners/summary.md holds each corner's errors, the
# ripple estimate's ratio and the model rows. MODEL_FLAGS passes more options to
# signoff sim, such as --schematic.
MODEL_RUN   := build/model_corners
MODEL_JOBS  ?= 2
MODEL_FLAGS ?=

.PHONY: model-corners

model-corners: model layout
	rm -rf $(MODEL_RUN)
	mkdir -p $(MODEL_RUN)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold -D model_transistors=all \
	    -j $(MODEL_JOBS) $(MODEL_FLAGS) --out $(MODEL_RUN)/sim > $(MODEL_RUN)/sim.log 2>&1 \
	    || echo "model-corners: a model row missed or a corner did not run (see $(MODEL_RUN)/sim.log)"
	{ echo "Commit $(COMMIT)"; echo; \
	  echo "| Corner | Model error (%) | Transistor error (%) | Agreement (%) | Ripple ratio |"; \
	  echo "|---|---|---|---|---|"; \
	  for corner in $(CORNERS); do \
	      log=$(MODEL_RUN)/sim/spec/model/$$corner/command.log; \
	      test -s $$log || { echo "model-corners: no figures at $$corner" >&2; exit 1; }; \
	      printf '| %s |' $$corner; \
	      for name in error_pct transistor_error_pct agreement_pct ripple_rms_ratio; do \
	          value=$$(sed -n "s/^$$name = //p" $$log); \
	          test -n "$$value" || { echo "model-corners: no $$name at $$corner" >&2; exit 1; }; \
	          printf ' %s |' $$value; \
	      done; \
	      echo; \
	  done; \
	  echo; grep '^row model_' $(MODEL_RUN)/sim.log; \
	} > $(MODEL_RUN)/summary.md
	cat $(MODEL_RUN)/summary.md

# TWO-TONE SPECTRUM
# The two-tone envelope once at tt on the transistors, outside CI, and the DFT of
# its record from 2.5 to 12.5 us (9 and 11 periods of the tones). The envelope
# source is transformed as well, because its own products show the DFT's floor.
TWO_TONE_RUN := build/two_tone
TWO_TONE_DFT := -from 2.5e-6 -length 10e-6 -tones '0.9e6 1.1e6'

.PHONY: two-tone

two-tone: layout
	rm -rf $(TWO_TONE_RUN)
	mkdir -p $(TWO_TONE_RUN)
	start=$$(date +%s); \
	signoff sim $(CONFIG) two_tone --corner tt --out $(TWO_TONE_RUN)/sim > $(TWO_TONE_RUN)/sim.log 2>&1 \
	    || { tail -20 $(TWO_TONE_RUN)/sim.log; exit 1; }; \
	echo "sim_s = $$(( $$(date +%s) - start ))" > $(TWO_TONE_RUN)/sim_time.txt
	record=$(TWO_TONE_RUN)/sim/spec/two_tone/tt/two_tone.dat; \
	{ echo "# v(out)"; \
	  $(TCLSH) scripts/spectrum.tcl -file $$record -column 'v(out)' $(TWO_TONE_DFT) \
	      -spectrum $(TWO_TONE_RUN)/transistors_spectrum.dat || exit 1; \
	  echo "# v(envsrc)"; \
	  $(TCLSH) scripts/spectrum.tcl -file $$record -column 'v(envsrc)' $(TWO_TONE_DFT) \
	      -spectrum $(TWO_TONE_RUN)/source_spectrum.dat || exit 1; \
	  echo "# start-up guards and run time"; \
	  grep '^two_tone tt:' $(TWO_TONE_RUN)/sim.log; \
	  cat $(TWO_TONE_RUN)/sim_time.txt; \
	} > $(TWO_TONE_RUN)/transistors.txt
	cat $(TWO_TONE_RUN)/transistors.txt

clean:
	rm -rf build
