CONFIG  := signoff/babtrack.toml
BENCH   ?= ripple
CORNER  ?= tt
TCLSH   ?= tclsh

.PHONY: all build envelope test bench papr signoff clean

all: build test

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

clean:
	rm -rf build
