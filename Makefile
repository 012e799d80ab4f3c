# selaaf -- build and sign-off targets. `make test` is the whole sign-off (what CI runs);
# a target per bench runs it at one corner (CORNER=typ by default) on the schematic.
SHELL    := /bin/bash
CONFIG   := signoff/selaaf.toml
CORNER   ?= typ
SIM       = signoff sim $(CONFIG) $(1) --corner $(CORNER) --schematic $(2)
PYTHON   ?= python3

WHOLE    := tone alias dcgain wakeup supply
BLOCKS   := loop_int1 loop_int2 loop_sh startup noise ota_int_ol ota_sh_ol sah_edges lvlshift clkgen bias
.PHONY: all rtl coeffs test signoff pending $(WHOLE) $(BLOCKS) alias-floor wakeup-3v0 wakeup-3v6 lvlshift-dr9 clean

all: rtl coeffs

# The sequencer for the whole-circuit benches (Icarus through ngspice's d_cosim).
rtl: build/rtl/seq_cosim.vvp
build/rtl/seq_cosim.vvp: rtl/seq.sv benches/rtl/seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/rtl/seq_cosim.sv rtl/seq.sv

# Loop coefficients, R and C values, stability over RC scale and hold delay; the response plot.
coeffs:
	$(PYTHON) design/coeffs.py --plot doc/plots/response.png

# The whole sign-off: every locked row at every corner, then the pending list.
test signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

$(WHOLE) $(BLOCKS): rtl
	$(call SIM,$@)

# DR-3: the alias bench's numerical floor (the 2.54 MHz tone off), recorded per corner.
alias-floor: rtl
	$(call SIM,alias_floor)

# The wake-up row at both ends of the AVDD range.
wakeup-3v0: rtl
	$(call SIM,wakeup,--at vdd=3.0)
wakeup-3v6: rtl
	$(call SIM,wakeup,--at vdd=3.6)

# DR-9: the level shifters at AVDD 3.6 V with DVDD 1.08 V, -40 C, slow.
lvlshift-dr9:
	signoff sim $(CONFIG) lvlshift --corner slow --at vdd=3.6 --schematic

clean:
	rm -rf build
