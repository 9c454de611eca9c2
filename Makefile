PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
CELLS := otp_cell otp_column otp_coldrv otp_colctl otp_wldrv otp_rowdec otp_vppsw otp_inhibit
PATTERNS := read program program_full wr margin
SEQUENCES := iread standby program program_full wr_program wr_read

NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
ARRAYS := $(addprefix build/array/,$(addsuffix .spice,$(PATTERNS)))
STIMULI := $(addprefix build/stim/,$(addsuffix .spice,$(SEQUENCES)))
SAVES := build/save/program.spice build/save/program_full.spice
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all netlists seq arrays stimuli saves venv test signoff read clean

all: netlists seq arrays stimuli saves venv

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
STDVERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
seq: build/seq/otp_seq.spice build/seq/otp_seq_cosim.spice
build/seq/otp_seq.v: rtl/otp_seq.sv syn/otp_seq.tcl
	@mkdir -p build/seq
	yosys -q -c syn/otp_seq.tcl -l build/seq/yosys.log
build/seq/otp_seq.spice: build/seq/otp_seq.v tools/v2spice.py
	python3 tools/v2spice.py build/seq/otp_seq.v --cells $(STDCELLS) --top otp_seq -o $@
# Gate netlist for the program benches. Icarus cannot take the cells' edge paths with
# ifnone, so the cells run without their specify blocks.
build/seq/otp_seq.vvp: build/seq/otp_seq.v
	iverilog -g2012 -gno-specify -s otp_seq -o $@ $(STDVERILOG)/sg13g2_udp.v $(STDVERILOG)/sg13g2_stdcell.v $< \
		2>&1 | { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }
	@test -s $@ || (echo "iverilog wrote no $@" && exit 1)
build/seq/otp_seq_cosim.spice: spice/otp_seq_cosim.spice.in build/seq/otp_seq.vvp
	sed 's#@VVP@#$(CURDIR)/build/seq/otp_seq.vvp#' $< > $@

# BENCH INPUTS
arrays: $(ARRAYS)
build/array/%.spice: tests/cases/%.pat build/xschem/otp_column.spice tools/pattern.py
	@mkdir -p build/array
	python3 tools/pattern.py --column build/xschem/otp_column.spice --pattern $< --out $@
stimuli: $(STIMULI)
build/stim/%.spice: tests/cases/%.seq tools/stim.py
	@mkdir -p build/stim
	python3 tools/stim.py $< --out $@

saves: $(SAVES)
build/save/%.spice: build/array/%.spice $(NETLISTS) build/seq/otp_seq_cosim.spice spice/hulotp.spice \
		benches/harness.spice tools/savelist.py tools/flatten.py
	@mkdir -p build/save
	python3 tools/savelist.py spice/hulotp.spice $(NETLISTS) build/seq/otp_seq_cosim.spice $< \
		--harness benches/harness.spice --out $@ --map build/save/$*.json

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hulotp.toml

# One read of the whole macro at the typical corner, as a first look.
read: all
	signoff sim signoff/hulotp.toml read --corner tt

clean:
	rm -rf build
