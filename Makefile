# habrix build, testbenches and sign-off

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EYE_RUN := build/signoff/habrix.sim.eye/spec/eye/tt
AC_RUN := build/signoff/habrix.sim.ac/spec/ac/tt

.PHONY: all layout eye op crossed plots results test tools clean

all: build/prbs7.sp build/prbs7_long.sp layout

build/prbs7.sp: scripts/prbs.tcl
	@mkdir -p build
	$(TCLSH) scripts/prbs.tcl -out $@

build/prbs7_long.sp: scripts/prbs.tcl
	@mkdir -p build
	$(TCLSH) scripts/prbs.tcl -out $@ -bits 4064

# drawn core, in Magic from the kit's device generators
layout: build/layout/rx_core.gds

build/layout/rx_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	cd build/layout && rm -f rx_core.gds && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rx_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# prbs7 eye at typical, with its picture in build/eye_tt.png
eye: tools all
	$(SIGNOFF) sim signoff/habrix.toml eye --corner tt | tee build/eye.log
	grep -q '^row eye_typical, met' build/eye.log
	$(TCLSH) scripts/eyeplot.tcl -wave $(EYE_RUN)/eye.dat -out build/eye_tt.png

# operating point at every corner, into doc/operating_point.rst
op: tools all
	$(TCLSH) scripts/op.tcl

# crossed corners, once, into doc/crossed_corners.rst
crossed: tools all
	$(TCLSH) scripts/crossed.tcl

# datasheet curves at typical
plots: eye
	$(SIGNOFF) sim signoff/habrix.toml ac --corner tt
	$(TCLSH) scripts/acplot.tcl -dir $(AC_RUN) -out doc/transimpedance_tt.png
	cp build/eye_tt.png doc/eye_tt.png

# results table of the readme, from the last sign-off run
results:
	$(TCLSH) scripts/results.tcl

test: tools all
	$(TCLSH) tests/all.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# packages from the distribution, installed where missing
tools:
	@missing=""; \
	command -v tclsh >/dev/null || missing="$$missing tcl"; \
	command -v patch >/dev/null || missing="$$missing patch"; \
	command -v gnuplot >/dev/null || missing="$$missing gnuplot-nox"; \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	@for tool in $(SIGNOFF) ngspice tclsh patch gnuplot $(MAGIC); do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done

clean:
	rm -rf build
