PYTHON := .venv/bin/python
CELLS := lo_core lo_bias lo_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlists check test signoff review schematics clean

all: $(PYTHON) netlists
	signoff sim signoff/lo.toml wake --corner tt --at code=0,7 --samples 0

netlists: $(NETLISTS)

build/netlist/%.spice: ip/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@touch $@

test: $(PYTHON) netlists
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) netlists
	signoff run signoff/lo.toml

check: test signoff

# design review runs, outside CI
review: $(PYTHON) netlists
	@mkdir -p build/review
	sed -e 's#^\.include \.\./#.include ../../#' -e 's#^\.include fixture#.include ../../benches/fixture#' \
	    -e 's#^\.control#.options reltol=1e-4\n.control#' benches/wake.sp > build/review/wake_fine.sp
	sed -e 's#benches/wake.sp#build/review/wake_fine.sp#' signoff/lo.toml > build/review/lo_fine.toml
	signoff sim build/review/lo_fine.toml wake --corner tt --at code=7 --samples 0
	signoff sim signoff/lo.toml bias_op --corner ss_cold --samples 0
	signoff sim signoff/lo.toml bias_op --corner ff_hot --samples 0

schematics:
	cd ip && for cell in $(CELLS); do python3 $${cell}_sch.py $$cell.sch || exit 1; done

clean:
	rm -rf build
