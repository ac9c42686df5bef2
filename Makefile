# SAITH: builds everything from source into build/.
#   make            leaf-cell netlists (xschem) and the sequencer's gate netlist (Yosys)
#   make tt         the main job: the whole macro at typical (trip, release, wake)
#   make test       pytest, then signoff run on each configuration in signoff/
#   make study-res  the res-corner study (tt transistors, res low and high)
#   make wake-late  the recorded case of VBG arriving after READY at 140 C
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := saith_bias saith_buf saith_sense saith_div saith_comp
XHOME := $(if $(HOME),$(HOME),/tmp)

.PHONY: all setup cells seq tt test pytest signoff study-res wake-late clean

all: cells seq

cells: $(CELLS:%=build/cells/%.spice)

# xschem writes the top cell's .subckt line as a comment; signoff reads it so.
# Port order is the order of the pin instances in the schematic.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XHOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@if grep -qiE 'error|not found|cannot' build/cells/$*.log; then cat build/cells/$*.log; rm -f $@; exit 1; fi
	@test -s $@

seq: build/seq/saith_seq.spice

build/seq/saith_seq.spice: rtl/saith_seq.sv syn/saith_seq.ys saith/seqnet.py
	@mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -s syn/saith_seq.ys
	$(PYTHON) -m saith.seqnet build/seq/saith_seq.json $@

# Python packages that the project imports (numpy, pytest), from PyPI.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

tt: setup all
	signoff sim signoff/saith.toml trip func wake --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	@echo "== signoff/pending: what is not met or not built yet"; grep -v '^#' signoff/pending | grep . || echo '(none)'

test: setup all pytest signoff

# The recorded case of VBG arriving after READY on a hot die (for the datasheet).
wake-late: setup all
	signoff sim signoff/saith.toml wake_late_vbg --corner tt --at temp=140

study-res: all
	signoff sim study/res_corners.toml trip

clean:
	rm -rf build
