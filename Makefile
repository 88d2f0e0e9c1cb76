PYTHON ?= python3
CONFIG = signoff/lpf5_8k.toml
SIZES = design/gm_unit/sizes.toml

.PHONY: all proto study netlist bench views layout extract handcalc signoff test clean

all: signoff

proto:
	docladder proto --family cheby --order 5 --ripple 0.1 --fc 8k

study:
	docladder proto --family cheby --order 5 --ripple 0.1 --fc 8k --study

netlist:
	docladder netlist --sizes $(SIZES) --out cells/gm_unit.spice

bench:
	docladder bench --sizes $(SIZES) --out benches/gm_unit.sp

# fresh renderings that the sign-off compares with the committed views
views:
	docladder netlist --sizes $(SIZES) --out build/views/gm_unit.spice
	docladder bench --sizes $(SIZES) --out build/views/gm_unit.sp

layout:
	docladder layout --sizes $(SIZES)

extract: layout
	signoff extract $(CONFIG) gm_unit

handcalc:
	docladder handcalc --corner tt ss_hot ff_cold

signoff: views layout
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
