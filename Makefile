PYTHON ?= python3
# the python that carries klayout's module
PYTHON_EXE ?= python3
# the package of this tree, so that a patched copy runs its own code
DOCLADDER = $(PYTHON) -m docladder.cli
CONFIG = signoff/lpf5_8k.toml
SIZES = design/lpf5_8k/gm_unit_adopted.toml
HAND_START = design/gm_unit/hand_start.toml

.PHONY: all proto study gmid gmid-reduced size adopt check-predictions check-guard-rings capacitors check-capacitors netlist bench rendered layout extract handcalc handcalc-tune-bias handcalc-droop signoff test clean

all: signoff

proto:
	$(DOCLADDER) proto --family cheby --order 5 --ripple 0.1 --fc 8k

study:
	$(DOCLADDER) proto --family cheby --order 5 --ripple 0.1 --fc 8k --study

gmid:
	$(DOCLADDER) gmid sweep --device nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt,ss,ff,sf,fs

# the sweep that CI runs: tt, with the widths and lengths that gm_unit's check-predictions reads
gmid-reduced:
	$(DOCLADDER) gmid sweep --device nfet_g5v0d10v5,pfet_g5v0d10v5 --corners tt --widths 0.42,1,2,5,10 --lengths 4,14,20,40

size:
	$(DOCLADDER) size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7 --start $(HAND_START)

# the chosen design becomes the signed-off gm_unit
adopt:
	mkdir -p design/lpf5_8k
	cp build/lpf5_8k/sizing.json build/lpf5_8k/report.md design/lpf5_8k/
	cp build/lpf5_8k/gm_unit_sizes.toml $(SIZES)
	$(DOCLADDER) netlist gm_unit --out cells/gm_unit.spice
	$(DOCLADDER) bench gm_unit --out benches/gm_unit.sp

check-predictions:
	$(DOCLADDER) check-predictions --spec spec/lpf5_8k.toml --sizes $(SIZES) --netlist cells/gm_unit.spice

# the node parasitics need cells/cmfb.spice, and the netlists follow from the committed report
capacitors:
	$(DOCLADDER) capacitors estimate
	$(DOCLADDER) capacitors netlist

check-capacitors:
	$(DOCLADDER) capacitors check

netlist:
	$(DOCLADDER) netlist gm_unit --out cells/gm_unit.spice
	$(DOCLADDER) netlist tune_bias --out cells/tune_bias.spice
	$(DOCLADDER) netlist cmfb --out cells/cmfb.spice
	$(DOCLADDER) netlist lpf5_8k --out cells/lpf5_8k.spice

bench:
	$(DOCLADDER) bench gm_unit --out benches/gm_unit.sp
	$(DOCLADDER) bench tune_bias --out benches/tune_bias.sp
	$(DOCLADDER) bench cmfb --out benches/cmfb.sp
	$(DOCLADDER) bench cmfb --variant offset --out benches/cmfb_offset.sp
	$(DOCLADDER) bench lpf5_8k --variant loops --out benches/lpf5_8k_loops.sp
	$(DOCLADDER) bench lpf5_8k --variant tones --out benches/lpf5_8k_tones.sp
	$(DOCLADDER) bench lpf5_8k --variant settle --out benches/lpf5_8k_settle.sp

# fresh renderings that the sign-off compares with the committed netlists and benches
rendered:
	$(DOCLADDER) netlist gm_unit --out build/rendered/gm_unit.spice
	$(DOCLADDER) bench gm_unit --out build/rendered/gm_unit.sp
	$(DOCLADDER) netlist tune_bias --out build/rendered/tune_bias.spice
	$(DOCLADDER) bench tune_bias --out build/rendered/tune_bias.sp
	$(DOCLADDER) netlist cmfb --out build/rendered/cmfb.spice
	$(DOCLADDER) bench cmfb --out build/rendered/cmfb.sp
	$(DOCLADDER) bench cmfb --variant offset --out build/rendered/cmfb_offset.sp
	$(DOCLADDER) netlist lpf5_8k --out build/rendered/lpf5_8k.spice
	$(DOCLADDER) bench lpf5_8k --variant loops --out build/rendered/lpf5_8k_loops.sp
	$(DOCLADDER) bench lpf5_8k --variant tones --out build/rendered/lpf5_8k_tones.sp
	$(DOCLADDER) bench lpf5_8k --variant settle --out build/rendered/lpf5_8k_settle.sp
	$(DOCLADDER) capacitors netlist --out build/rendered

layout:
	$(DOCLADDER) layout gm_unit

check-guard-rings: layout
	$(PYTHON_EXE) checks/guard_rings.py build/gm_unit/gm_unit.gds --cell gm_unit

extract: layout
	signoff extract $(CONFIG) gm_unit

handcalc:
	$(DOCLADDER) handcalc --corner tt ss_hot ff_cold

handcalc-tune-bias:
	$(DOCLADDER) handcalc-tune

handcalc-droop:
	$(DOCLADDER) handcalc-droop

signoff: rendered layout
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
