# selaaf -- build, main job and sign-off targets. `make demo` is the main job, `make test` the
# tests and the whole sign-off (what CI runs); a target per bench runs it at one corner
# (CORNER=typ by default) on the schematic.
SHELL    := /bin/bash
CONFIG   := signoff/selaaf.toml
CORNER   ?= typ
SIM       = signoff sim $(CONFIG) $(1) --corner $(CORNER) --schematic $(2)
RUNS      = build/signoff/selaaf.sim.$(1)/spec/$(1)/$(CORNER)

# numpy, scipy, matplotlib and pytest in a virtual environment; benches' post scripts find
# its python3 first on PATH.
VENV     := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

WHOLE    := tone alias dcgain wakeup supply
BLOCKS   := loop_int1 loop_int2 loop_sh startup noise ota_int_ol ota_sh_ol sah_edges lvlshift clkgen bias
.PHONY: all setup demo rtl coeffs test signoff pending $(WHOLE) $(BLOCKS) alias-floor wakeup-3v0 wakeup-3v6 lvlshift-dr9 clean

all: rtl coeffs

setup: $(VENV)/ready
$(VENV)/ready:
	@mkdir -p build
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@touch $@

# The main job: the whole circuit at typ with a 10 kHz full-scale tone, its figures and a plot
# of its held samples (about 20 minutes on one core).
demo: setup rtl
	@echo "== whole circuit at $(CORNER), 10 kHz at full scale, 170 us of transient (about 20 minutes)"
	$(call SIM,tone)
	python3 design/plot_held.py $(call RUNS,tone) build/held_tone_$(CORNER).png --label "($(CORNER))"

# The sequencer for the whole-circuit benches (Icarus through ngspice's d_cosim).
rtl: build/rtl/seq_cosim.vvp
build/rtl/seq_cosim.vvp: rtl/seq.sv benches/rtl/seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/rtl/seq_cosim.sv rtl/seq.sv

# Loop coefficients, R and C values, stability over RC scale and hold delay; the response plot.
coeffs: setup
	python3 design/coeffs.py --plot doc/plots/response.png

# The tests: the project's own tests, the loop's stability check, then the whole sign-off
# (every locked row at every corner).
test: setup rtl
	@echo "== project tests"
	python3 -m pytest -q tests
	@echo "== loop stability over RC scale and hold delay"
	python3 design/coeffs.py > build/coeffs.log || { cat build/coeffs.log; exit 1; }
	tail -4 build/coeffs.log
	@echo "== sign-off"
	signoff run $(CONFIG)

signoff: rtl setup
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

$(WHOLE) $(BLOCKS): rtl setup
	$(call SIM,$@)

# DR-3: the alias bench's numerical floor (the 2.54 MHz tone off), recorded per corner.
alias-floor: rtl setup
	$(call SIM,alias_floor)

# The wake-up row at both ends of the AVDD range.
wakeup-3v0: rtl setup
	$(call SIM,wakeup,--at vdd=3.0)
wakeup-3v6: rtl setup
	$(call SIM,wakeup,--at vdd=3.6)

# DR-9: the level shifters at AVDD 3.6 V with DVDD 1.08 V, -40 C, slow.
lvlshift-dr9:
	signoff sim $(CONFIG) lvlshift --corner slow --at vdd=3.6 --schematic

clean:
	rm -rf build
