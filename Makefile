# habrix build, testbenches and sign-off

SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EYE_RUN := build/signoff/habrix.sim.eye/spec/eye/tt
EYE_SLOW_RUN := build/signoff/habrix.sim.eye/spec/eye/ss_cold
AC_RUN := build/signoff/habrix.sim.ac/spec/ac/tt
NOISE_RUN := build/signoff/habrix.sim.noise/spec/noise/tt
LOOPS_RUN := build/signoff/habrix.sim.loops/spec/loops/tt_gain_3.0
PSRR_RUNS := build/signoff/habrix.sim.psrr/spec/psrr
PSRR_WORST := ff_cold
MODEL_RUN := build/signoff/habrix.sim.model/spec/model/tt_gain_3

.PHONY: all layout eye model ramp op noise gainchange crossed plots results test release tools clean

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

# the model against the transistors at typical, at gain codes 0 and 3
model: tools all
	$(SIGNOFF) sim signoff/habrix.toml model --corner tt | tee build/model.log
	grep -q '^row model_settling, met' build/model.log
	grep -q '^row model_transimpedance, met' build/model.log
	grep -q '^row model_bandwidth, met' build/model.log
	grep -q '^row model_powerup_50mv, met' build/model.log
	grep -q '^row model_powerup_late, met' build/model.log

# slow light ramp from dark to 36 uA through the model, too long for ci
ramp: model
	$(TCLSH) scripts/ramp.tcl -dir $(MODEL_RUN) | tee build/ramp.log
	grep -q '^ramp_worst_mv = ' build/ramp.log

# operating point at every corner, into doc/operating_point.rst
op: tools all
	$(TCLSH) scripts/op.tcl

# output noise by device at every code, typical corner, the fingers of a drawn device together
noise: tools all
	$(SIGNOFF) sim signoff/habrix.toml noise --corner tt
	$(TCLSH) scripts/noisebreak.tcl -dir $(NOISE_RUN) > build/noise_breakdown.txt
	cat build/noise_breakdown.txt

# gain changes over 30 mismatch samples at ss_cold, too many for ci
gainchange: tools all
	$(SIGNOFF) sim signoff/habrix.toml gain_change --corner ss_cold --samples 30 | tee build/gainchange.log
	grep -Eq '^row gain_change_excursion_mismatch, (met|missed) ' build/gainchange.log
	! grep -q 'runs failed' build/gainchange.log

# crossed corners, once, into doc/crossed_corners.rst
crossed: tools all
	$(TCLSH) scripts/crossed.tcl

# datasheet curves at typical, and the eye at its worst corner
# each sim of a bench empties that bench's folder, so the tt eye is copied before the ss_cold one runs
plots: eye model
	$(SIGNOFF) sim signoff/habrix.toml ac --corner tt
	$(TCLSH) scripts/acplot.tcl -dir $(AC_RUN) -out doc/transimpedance_tt.png
	cp build/eye_tt.png doc/eye_tt.png
	$(TCLSH) scripts/powerupplot.tcl -dir $(MODEL_RUN) -out doc/powerup_tt.png
	$(SIGNOFF) sim signoff/habrix.toml noise --corner tt
	$(TCLSH) scripts/noiseplot.tcl -dir $(NOISE_RUN) -out doc/noise_tt.png
	$(SIGNOFF) sim signoff/habrix.toml loops --corner tt --at gain=3
	$(TCLSH) scripts/loopplot.tcl -dir $(LOOPS_RUN) -out doc/loops_tt.png
	$(SIGNOFF) sim signoff/habrix.toml psrr --corner tt
	cp $(PSRR_RUNS)/tt/psrr.dat build/psrr_tt.dat
	$(SIGNOFF) sim signoff/habrix.toml psrr --corner $(PSRR_WORST)
	$(TCLSH) scripts/psrrplot.tcl doc/psrr.png tt build/psrr_tt.dat $(PSRR_WORST) $(PSRR_RUNS)/$(PSRR_WORST)/psrr.dat
	$(SIGNOFF) sim signoff/habrix.toml eye --corner ss_cold
	$(TCLSH) scripts/eyeplot.tcl -wave $(EYE_SLOW_RUN)/eye.dat -out build/eye_ss_cold.png
	cp build/eye_ss_cold.png doc/eye_ss_cold.png

# results table of the readme, from the last sign-off run
results:
	$(TCLSH) scripts/results.tcl

test: tools all
	$(TCLSH) tests/all.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# release bars on every configuration, with the verdicts recorded in the readme
release: tools all
	@git diff --quiet HEAD -- . ':!README.md' || { echo "commit the changes first, because the release record names the commit" >&2; exit 1; }
	@mkdir -p build/release
	@for config in $(CONFIGS); do \
		echo "signoff run $$config --release"; \
		$(SIGNOFF) run $$config --release 2>&1 | tee build/release/$$(basename $$config .toml).log; \
	done
	$(TCLSH) scripts/release.tcl -date $$(date -u +%F) -commit $$(git rev-parse --short=12 HEAD) \
		$(patsubst signoff/%.toml,build/release/%.log,$(CONFIGS))

# packages from the distribution, installed where missing
tools:
	@missing=""; \
	command -v tclsh >/dev/null || missing="$$missing tcl"; \
	command -v patch >/dev/null || missing="$$missing patch"; \
	command -v iverilog >/dev/null || missing="$$missing iverilog"; \
	command -v gnuplot >/dev/null || missing="$$missing gnuplot-nox"; \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	@for tool in $(SIGNOFF) ngspice tclsh patch gnuplot iverilog vvp $(MAGIC); do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done

clean:
	rm -rf build
