# dunestrobe: make targets.
#   make rtl       the logic's d_cosim library build/rtl/cosim_top.so (Verilator via ngspice's
#                  vlnggen script), from rtl/*.sv
#   make test-rtl  the Icarus benches tests/rtl/tb_*.sv (with tests/rtl/lib_*.sv); prints
#                  "N passed, N failed" and exits non-zero on any failure
#   make logic-bench  the cocotb bench around the model and the Icarus reset test (signoff's
#                  bench `logic`)
#   make deps      the pinned Python packages (requirements.txt)
#   make layout    the coarse bank's GDS (build/layout/, layout/coarse_bank.py), Magic's
#                  extraction of it (signoff extract) and the project's netlist from that
#                  (build/pex/coarse_bank.spice, dunestrobe/extraction.py)
#   make layout-png  the layout's picture for the docs (docs/img/coarse_bank_layout.png)
#   make crossings each block's shortest bench once at the crossings of the corners (slow and
#                  cold, fast at 1.71 V and 125 C, passives against transistors), out of CI
#                  (design review R27, R34; dunestrobe/crossings.py, build/crossings/)
#   make loop      the main job: the loop bench at the typical corner (signoff sim)
#   make test      the tests (pytest, the Icarus benches), the pending list, and signoff run on
#                  each configuration in signoff/ (what CI runs)
#   make clean     removes what these targets build

SHELL    := /bin/bash
VLNGGEN  ?= ngspice vlnggen
IVERILOG ?= iverilog
VVP      ?= vvp

RTL_SRC  := rtl/loop_filter.sv rtl/lock_detect.sv rtl/band_search.sv rtl/ref_watchdog.sv \
            rtl/ptrim.sv rtl/sequencer.sv rtl/dunestrobe_core.sv rtl/regs.sv \
            rtl/dunestrobe_logic.sv rtl/cosim_top.sv
RTL_DIR  := build/rtl
RTL_LIB  := $(RTL_DIR)/cosim_top.so
RTL_TB   := $(sort $(wildcard tests/rtl/tb_*.sv))
RTL_TBLIB := $(sort $(wildcard tests/rtl/lib_*.sv))

.PHONY: all rtl test-rtl logic-bench deps loop test clean clean-rtl layout layout-png

all: rtl

rtl: $(RTL_LIB)

# vlnggen names its output and work folder after the last *.v argument (with *.sv only, the
# names come out empty), so the wrapper goes in last through a link named cosim_top.v
# (Verilator reads it as SystemVerilog, its default language).  The shim takes ports of at
# most 32 bits, in the order of Verilator's model class: the check below stops the build if
# that order is not din, then dout0..dout3 (rtl/cosim_ports.md depends on it).
VL_WORK := $(RTL_DIR)/vlnggen
$(RTL_LIB): $(RTL_SRC) Makefile
	rm -rf $(VL_WORK) && mkdir -p $(VL_WORK)
	ln -s $(abspath rtl/cosim_top.sv) $(VL_WORK)/cosim_top.v
	cd $(VL_WORK) && $(VLNGGEN) -- -Wall --top-module cosim_top \
	    $(abspath $(filter-out rtl/cosim_top.sv,$(RTL_SRC))) cosim_top.v \
	    </dev/null >vlnggen.log 2>&1 || true
	@test -f $(VL_WORK)/cosim_top.so || \
	    { tail -40 $(VL_WORK)/vlnggen.log; echo "rtl: vlnggen made no library"; exit 1; }
	@diff <(printf 'VL_DATA(,din,27,0)\n') \
	      <(grep VL_DATA $(VL_WORK)/cosim_top_obj_dir/inputs.h) && \
	 diff <(printf 'VL_DATA(,dout0,26,0)\nVL_DATA(,dout1,26,0)\nVL_DATA(,dout2,25,0)\nVL_DATA(,dout3,25,0)\n') \
	      <(grep VL_DATA $(VL_WORK)/cosim_top_obj_dir/outputs.h) || \
	    { echo "rtl: d_cosim port order differs from rtl/cosim_ports.md"; exit 1; }
	cp $(VL_WORK)/cosim_top.so $@.tmp && mv -f $@.tmp $@   # a new inode: a running ngspice keeps the library it loaded
	@echo "rtl: built $@"

test-rtl:
	@mkdir -p $(RTL_DIR)/tests; pass=0; fail=0; \
	for tb in $(RTL_TB); do \
	    n=$$(basename $$tb .sv); log=$(RTL_DIR)/tests/$$n.log; \
	    if ! $(IVERILOG) -g2012 -I tests/rtl -o $(RTL_DIR)/tests/$$n.vvp -s $$n $$tb $(RTL_TBLIB) $(RTL_SRC) \
	            >$$log 2>&1; then \
	        cat $$log; echo "FAIL $$n (compile)"; fail=$$((fail+1)); continue; fi; \
	    $(VVP) -n $(RTL_DIR)/tests/$$n.vvp >>$$log 2>&1; \
	    grep -E '^(PASS|FAIL) ' $$log | sed "s/^/$$n: /"; \
	    grep -E '^ ' $$log | head -20; \
	    p=$$(grep -c '^PASS ' $$log); f=$$(grep -c '^FAIL ' $$log); \
	    if ! grep -q '^DONE' $$log; then echo "FAIL $$n (did not finish)"; f=$$((f+1)); fi; \
	    pass=$$((pass+p)); fail=$$((fail+f)); \
	done; \
	echo "$$pass passed, $$fail failed"; \
	test $$fail -eq 0 -a $$pass -gt 0

clean: clean-rtl
	rm -rf build/layout build/extracted build/pex

clean-rtl:
	rm -rf $(RTL_DIR)

# The logic bench of signoff (bench `logic`, no corners): the cocotb cases that close the RTL
# around the phase-domain model (tests/cocotb/), with the RTL compared to the model's logic
# every cycle, and the Icarus reset test; prints failures, unreachable_flagged and
# reset_unknown_outputs, and exits non-zero only when the bench itself can't run.
logic-bench:
	@python3 tests/cocotb/run_bench.py

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# The drawn coarse bank: GDS, Magic's extraction (signoff/coarse_bank.toml has no extracted
# key, so signoff extract writes Magic's netlist), and the netlist the loop's configuration
# simulates (each transistor's fingers as one device).
layout:
	python3 layout/coarse_bank.py
	signoff extract signoff/coarse_bank.toml coarse_bank
	python3 -m dunestrobe.extraction build/extracted/coarse_bank.spice build/pex/coarse_bank.spice --probes

layout-png:
	python3 layout/coarse_bank.py --png docs/img/coarse_bank_layout.png

# The main job: the whole loop at the typical corner (settling run and transistor run).
loop: deps rtl layout
	signoff sim signoff/dunestrobe.toml loop --corner tt

# What CI runs: every test, the pending list, then signoff on each configuration (its last
# line is the verdict; only SIGNOFF PASS is signed off, SIGNOFF OPEN exits 0 with every open
# item on signoff/pending).
test: deps rtl layout
	python3 -m pytest -q
	$(MAKE) --no-print-directory test-rtl
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending
	@for c in signoff/*.toml; do \
	    case $$c in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$c"; signoff run $$c || exit 1; \
	done

# The ISF's linearity, out of CI (CPU ~2 x the CI ISF run): benches/dco_isf.sp at 25 and 50 fC
# (two ngspice processes) at tt; the ISF's fundamental per charge must agree within 3%
# (its result is written in benches/dco_isf.sp's header).
.PHONY: isf-linearity
isf-linearity:
	python3 -m dunestrobe.noise --corner tt --isf-linearity

# Design review R27 and R34: the crossings of the corners that the locked limits don't hold
# (ss at -40 C; ff at 1.71 V and 125 C; ff with high res and cap; ss with low), each block's
# shortest bench once, out of CI; prints one table of figures against their targets and each
# run's CPU, exits non-zero only when a bench can't run.  Needs the drawn bank's extraction
# (make layout).  DUNESTROBE_WORKERS sets the ngspice processes at once.
.PHONY: crossings
crossings:
	python3 -m dunestrobe.crossings

# Design review R18: 30 fixed-seed mismatch samples at tt of the narrow step at the code the
# trim picks for each sample (benches/pstep_mm.sp, ~6 min of CPU); a longer sweep kept out of
# CI, its result recorded in the deck's header and the README.
.PHONY: pstep-mm
pstep-mm:
	python3 -m dunestrobe.spice benches/pstep_mm.sp --corner tt --out build/runs/pstep_mm_tt

# The logic's flow (signoff's bench `flow`): ORFS on sky130hd from rtl/ to a routed block in
# build/flow/, then its slack at the slow and fast Liberty, power and route violations.
.PHONY: flow
flow:
	python3 flow/run.py
