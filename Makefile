CONFIG  := signoff/babtrack.toml
BENCH   ?= ripple
CORNER  ?= tt
TCLSH   ?= tclsh
JOBS    ?= 8
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all build envelope layout plots test bench papr signoff crossed mismatch clean

DRAWN   := current_sampler current_comparator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: build layout test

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

# LAYOUT
# Each script draws its cell from scratch in a folder of its own, where Magic
# leaves its .mag files, and writes CELL.gds there.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null
	cp build/layout/$*/$*.gds $@

# Pictures of the drawn cells for doc/, rendered by KLayout with the kit's colours
plots: layout
	for cell in $(DRAWN); do \
	    klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds \
	        -rd png=doc/$$cell.png -rd width=1000 || exit 1; \
	done

# TESTS
test:
	$(TCLSH) tests/all.tcl

# SIMULATION
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

papr:
	signoff sim $(CONFIG) papr --corner tt

signoff:
	signoff run $(CONFIG)

# SAMPLER MISMATCH
# The sampler bench with 300 fixed seeds at every corner, outside CI. Each
# corner's spec/values.csv holds mean - 3 sigma and mean + 3 sigma per current.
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
# Each block's shortest bench once at each crossing, outside CI. The four
# crossings run side by side with CROSSED_JOBS cores each, and the benches of
# one crossing one after another. A bench that fails to run is reported and the
# loop goes on, so every result is recorded.
CROSSED         := ff_hot_low ss_hot_bcs ff_cold_wcs ss_cold_high
CROSSED_BENCHES := startup linear_ac stability sampler sampler_step ripple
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

clean:
	rm -rf build
