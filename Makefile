PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
CELLS := otp_cell otp_column otp_coldrv otp_colctl otp_wldrv otp_rowdec otp_vppsw otp_inhibit

NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all netlists seq flow venv layout png test signoff read iread-full model-sweep plots clean

all: netlists seq venv layout

# PYTHON ENVIRONMENT
venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

# SCHEMATICS
netlists: $(NETLISTS)
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem cells/$*.sch
	@test -s $@ || (echo "xschem wrote no netlist for $*" && exit 1)

# SEQUENCER
# The kit's stock OpenROAD flow places and routes the sequencer (flow/). The whole-macro
# benches take what it routed, as kit cells at transistor level or as its final gate
# netlist in Icarus. The flow keeps no track of its own settings, so a change reruns it whole.
STDVERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
FLOW_RESULTS := build/flow/results/ihp-sg13g2/otp_seq/base
seq: build/seq/otp_seq.spice build/seq/otp_seq_cosim.spice
flow: build/flow/done
build/flow/done: rtl/otp_seq.sv $(wildcard flow/*)
	rm -rf build/flow
	@mkdir -p build/flow
	flow/run finish $(CURDIR)/$(FLOW_RESULTS)/6_final.cdl > build/flow/run.log 2>&1 \
		|| (tail -20 build/flow/run.log && exit 1)
	touch $@
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.cdl $(FLOW_RESULTS)/6_final.def: build/flow/done
build/seq/otp_seq.spice: $(FLOW_RESULTS)/6_final.cdl $(FLOW_RESULTS)/6_final.def $(FLOW_RESULTS)/6_final.v tools/seqnet.py
	@mkdir -p build/seq
	python3 tools/seqnet.py --cdl $(FLOW_RESULTS)/6_final.cdl --def $(FLOW_RESULTS)/6_final.def \
		--verilog $(FLOW_RESULTS)/6_final.v --rtl rtl/otp_seq.sv --cells $(STDCELLS) -o $@
# Icarus cannot take the cells' edge paths with ifnone, so the cells run without their
# specify blocks.
build/seq/otp_seq.vvp: $(FLOW_RESULTS)/6_final.v spice/otp_seq_cosim.v
	@mkdir -p build/seq
	iverilog -g2012 -gno-specify -s otp_seq_cosim -o $@ $(STDVERILOG)/sg13g2_udp.v $(STDVERILOG)/sg13g2_stdcell.v $^ \
		2>&1 | { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }
	@test -s $@ || (echo "iverilog wrote no $@" && exit 1)
build/seq/otp_seq_cosim.spice: spice/otp_seq_cosim.spice.in build/seq/otp_seq.vvp
	sed 's#@VVP@#$(CURDIR)/build/seq/otp_seq.vvp#' $< > $@

# LAYOUT
# Magic draws the column from the kit's device generators (layout/otp_column.tcl). The
# picture in doc/ is committed and comes from layout/png.py, which runs KLayout's Python module.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout: build/layout/otp_column.mag
build/layout/otp_column.mag: layout/otp_column.tcl
	@mkdir -p build/layout
	rm -f build/layout/otp_column.mag build/layout/otp_column.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/otp_column.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| (tail -5 build/layout/magic.log && exit 1)
	@test -s build/layout/otp_column.mag && test -s build/layout/otp_column.gds \
		|| (echo "magic wrote no column layout, see build/layout/magic.log" && exit 1)
build/layout/otp_column.gds: build/layout/otp_column.mag
png: doc/otp_column.png
doc/otp_column.png: build/layout/otp_column.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py build/layout/otp_column.gds \
		--layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp --out $@

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hulotp.toml

# One read of the whole macro at the typical corner, as a first look.
read: all
	signoff sim signoff/hulotp.toml read --corner tt

# The read current over the whole 4 us at the typical corner, beside the segmented iread
# bench. It takes about an hour on one thread and is not part of CI.
iread-full: all
	signoff sim signoff/hulotp.toml iread_full --corner tt

# Margin and error probability against fuse resistance from 1 kOhm to 1 MOhm at every corner,
# from the tables that the model bench wrote in a signoff run. MODEL_RUNS names the folder of
# a corner, with {corner} in place of its name. It draws the datasheet curve in doc/.
MODEL_RUNS ?= build/signoff/hulotp/spec/model/{corner}
model-sweep: venv
	$(PYTHON) -m model.sweep --runs '$(MODEL_RUNS)' --table build/model/sweep.txt --plot doc/model_margin.png

# The datasheet's read and program waveforms, from the model and program runs of a signoff
# run (build/signoff/hulotp/spec).
plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
