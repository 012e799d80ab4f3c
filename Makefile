# selaaf -- build, main job and sign-off
SHELL    := /bin/bash
CONFIG   := signoff/selaaf.toml
CORNER   ?= typ
SIM       = signoff sim $(CONFIG) $(1) --corner $(CORNER) $(if $(SCHEMATIC),--schematic) $(2)
RUNS      = build/signoff/selaaf.sim.$(1)/spec/$(1)/$(CORNER)

# numpy, scipy, matplotlib and pytest in a virtual environment; benches' post scripts find
# its python3 first on PATH.
VENV     := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

WHOLE    := tone alias dcgain wakeup supply
BLOCKS   := loop_int1 loop_int2 loop_sh startup noise ota_int_ol ota_sh_ol sah_edges lvlshift clkgen bias
.PHONY: all setup demo rtl layout coeffs test signoff signoff-sah crossings crossings-tone pending $(WHOLE) $(BLOCKS) alias-floor alias-ladder alias-bands wakeup-3v0 wakeup-3v6 lowest-avdd wakeup-ss-hot brownout lvlshift-dr9 clean

all: rtl layout coeffs

setup: $(VENV)/ready
$(VENV)/ready:
	@mkdir -p build
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@touch $@

# The main job: the whole circuit at typ with a 10 kHz full-scale tone, its figures and a plot
# of its held samples (about 15 minutes on one core).
TONE_US  := 168.3
demo: setup rtl layout
	@echo "== whole circuit at $(CORNER), 10 kHz at full scale, $(TONE_US) us of transient (about 20 minutes)"
	@mkdir -p $(call RUNS,tone) && rm -f $(call RUNS,tone)/run.log
	$(call SIM,tone) & sim=$$!; python3 design/progress.py $(call RUNS,tone)/run.log $$sim $(TONE_US); wait $$sim
	python3 design/plot_held.py $(call RUNS,tone) build/held_tone_$(CORNER).png --label "($(CORNER))" --view $(if $(SCHEMATIC),schematic,extracted)

# The sequencer for the whole-circuit benches (Icarus through ngspice's d_cosim).
rtl: build/rtl/seq_cosim.vvp
build/rtl/seq_cosim.vvp: rtl/seq.sv benches/rtl/seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/rtl/seq_cosim.sv rtl/seq.sv

# The drawn sample-and-hold core: Magic draws it from the kit's generators into
# build/layout/sah.gds (and a picture, build/layout/sah.png).
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE
layout: build/layout/sah.gds build/layout/sah_merged.spice
build/layout/sah.gds: layout/sah.tcl cells/sah.spice cells/ota_sh.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sah.tcl </dev/null

# Magic's extracted netlist with its parallel fingers merged: the one the benches simulate.
build/layout/sah_merged.spice: build/layout/sah.gds layout/merge_parallel.py
	signoff extract signoff/sah.toml sah
	python3 layout/merge_parallel.py build/extracted/sah.spice $@

# Loop coefficients, R and C values, stability over RC scale and hold delay; the response plot.
coeffs: setup
	python3 design/coeffs.py --plot doc/plots/response.png

# The tests: the project's own tests, the loop's stability check, then the whole sign-off
# (every locked row at every corner).
test: setup rtl layout
	@echo "== project tests"
	python3 -m pytest -q tests
	@echo "== loop stability over RC scale and hold delay"
	python3 design/coeffs.py > build/coeffs.log || { cat build/coeffs.log; exit 1; }
	tail -4 build/coeffs.log
	@echo "== sign-off of the drawn sample-and-hold core"
	signoff run signoff/sah.toml
	@echo "== sign-off"
	signoff run $(CONFIG)
	@echo "== whole-circuit run time"
	python3 design/runtime.py

signoff: rtl setup layout
	signoff run $(CONFIG)

signoff-sah: layout
	signoff run signoff/sah.toml

pending:
	@cat signoff/pending

$(WHOLE) $(BLOCKS): rtl setup layout
	$(call SIM,$@)

# DR-3: the alias bench's numerical floor (the 2.54 MHz tone off), recorded per corner.
alias-floor: rtl setup
	$(call SIM,alias_floor)

# R3-2: the alias figure's numerical uncertainty at CORNER, by CI's method with the step cap
# halved (outside CI, one run a cap in parallel); it stands when the two finest caps agree
# within 0.3 dB, and U is CI's 5 ns figure's distance from the finest.
LADDER_CAPS ?= 5e-9,2e-9,1e-9,0.5e-9
LADDER      := signoff/ladder.toml
alias-ladder: rtl setup layout
	signoff sim $(LADDER) alias --corner $(CORNER) --at tcap=$(LADDER_CAPS) -j 4 --out build/ladder/alias-$(CORNER)
	set -o pipefail; python3 design/ladder.py --tolerance 0.3 build/ladder/alias-$(CORNER)/spec/alias/*/ | tee build/ladder/alias-$(CORNER).md

# R3-3: tones at the higher aliasing bands at typ, 2 fs - 20 kHz, 5 fs + 20 kHz and
# 10 fs + 20 kHz; each stands when its two finest caps agree within 0.5 dB (add a finer cap
# to BAND_CAPS_k until they do).
BAND_HZ_2    := 5.1e6
BAND_HZ_5    := 12.82e6
BAND_HZ_10   := 25.62e6
# 0.125 ns stops the 10 fs + 20 kHz tone with 'timestep too small' at 2.25 us; 0.12 ns runs
BAND_CAPS_2  ?= 1e-9,0.5e-9,0.25e-9,0.12e-9
BAND_CAPS_5  ?= 0.5e-9,0.25e-9,0.12e-9
BAND_CAPS_10 ?= 0.5e-9,0.25e-9,0.12e-9
alias-bands: alias-band-2 alias-band-5 alias-band-10
alias-band-%: rtl setup layout
	signoff sim $(LADDER) alias --corner typ --at fhi=$(BAND_HZ_$*) --at tcap=$(BAND_CAPS_$*) -j 3 --out build/ladder/band-$*
	set -o pipefail; python3 design/ladder.py --tolerance 0.5 build/ladder/band-$*/spec/alias/*/ | tee build/ladder/band-$*.md

# The wake-up row at both ends of the AVDD range.
wakeup-3v0: rtl setup
	$(call SIM,wakeup,--at vdd=3.0)
wakeup-3v6: rtl setup
	$(call SIM,wakeup,--at vdd=3.6)

# DR-26, R3-4: the loop's lowest working AVDD at ss cold, ss hot with bcs passives and ff hot,
# with bias_ok forced past the AVDD-good detector (signoff/avdd.toml), by hand and outside CI:
# the tone in 25 mV steps below 3.0 V, then alias and dcgain at LOW_CHECK_V. A run that gives
# no value counts as not working; the table goes to build/lowavdd/lowest.md.
AVDD_CONFIG := signoff/avdd.toml
LOW_CORNERS := slow,ss_hot_bcs,fast
LOW_VDD     ?= 2.975,2.95,2.925,2.9,2.875,2.85,2.825,2.8,2.775,2.75,2.725,2.7,2.675,2.65,2.625,2.6,2.575,2.55,2.525,2.5
LOW_CHECK_V ?= 2.5
lowest-avdd: rtl setup layout
	signoff sim $(AVDD_CONFIG) tone_low --corner $(LOW_CORNERS) --at vdd=$(LOW_VDD) -j $(JOBS) --out build/lowavdd/tone
	signoff sim $(AVDD_CONFIG) alias_low dcgain_low --corner $(LOW_CORNERS) --at vdd=$(LOW_CHECK_V) -j $(JOBS) --out build/lowavdd/check
	set -o pipefail; python3 design/lowest.py build/lowavdd/tone/spec/tone_low/*/ build/lowavdd/check/spec/*/*/ | tee build/lowavdd/lowest.md

# DR-26: the wake-up at AVDD 3.0 V with ss transistors, bcs passives, 85 C.
wakeup-ss-hot: rtl setup layout
	signoff sim $(AVDD_CONFIG) wakeup --corner ss_hot_bcs --at vdd=3.0 --out build/avdd/wakeup

# R3-4: AVDD from 3.0 V to 20 mV under the AVDD-good falling trip and back (BROWN_VBO, from the
# bias_trip bench at typ): READY falls and the sequence restarts.
BROWN_VBO   ?= 2.836
brownout: rtl setup layout
	signoff sim $(AVDD_CONFIG) brownout --corner typ --at vdd=3.0 --at vbo=$(BROWN_VBO) --out build/avdd/brownout

# DR-9: the level shifters at AVDD 3.6 V with DVDD 1.08 V, -40 C, slow.
lvlshift-dr9:
	signoff sim $(CONFIG) lvlshift --corner slow --at vdd=3.6 --schematic

# The crossings of the specification's ranges outside the three corners (signoff/crossings.toml),
# by hand and outside CI: each block's short bench at every crossing, then the whole-circuit tone
# at sf and fs (AVDD 3.6 V, DVDD 1.08 V, -40 C), ff hot at AVDD 3.0 V and ss hot at AVDD 3.0 V with
# bcs and typical passives. Logs go to build/crossings/; a target fails when any of its runs does.
JOBS        ?= 2
XBLOCKS     := lvlshift clkgen bias bias_trip startup loop_int1 loop_int2 loop_sh sah_hold
XSFS        := --corner sf_dvdd_low,sf_dvdd_high,fs_dvdd_low,fs_dvdd_high --at vdd=3.0,3.6 --at temp=-40,85
XREST       := --corner ff_hot_3v0,ff_wcs,ss_bcs,ss_hot_bcs_3v0,ss_hot_3v0
XTONE_COLD  := --corner sf_dvdd_low,fs_dvdd_low --at vdd=3.6 --at temp=-40
XTONE_HOT   := --corner ff_hot_3v0,ss_hot_bcs_3v0,ss_hot_3v0
crossings: rtl setup layout
	@mkdir -p build/crossings
	@failed=""; \
	for bench in $(XBLOCKS); do \
	  for part in sfs rest; do \
	    if [ $$part = sfs ]; then at="$(XSFS)"; else at="$(XREST)"; fi; \
	    echo "== $$bench at the crossings ($$part)"; \
	    signoff sim signoff/crossings.toml $$bench $$at -j $(JOBS) --out build/crossings/$$bench-$$part \
	      > build/crossings/$$bench-$$part.log 2>&1 || failed="$$failed $$bench-$$part"; \
	    grep -c "^$$bench " build/crossings/$$bench-$$part.log || true; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: runs failed in$$failed (build/crossings/*.log)"; exit 1; fi

crossings-tone: rtl setup layout
	@mkdir -p build/crossings
	set -o pipefail; signoff sim signoff/crossings.toml tone $(XTONE_COLD) -j $(JOBS) --out build/crossings/tone-cold | tee build/crossings/tone-cold.log
	set -o pipefail; signoff sim signoff/crossings.toml tone $(XTONE_HOT) -j $(JOBS) --out build/crossings/tone-hot | tee build/crossings/tone-hot.log

clean:
	rm -rf build
