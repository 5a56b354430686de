# quiescent-fuse-reader: IHP SG13G2 fuse read path. `make help` lists the targets.
SHELL := /bin/bash
# The design is on ihp-sg13g2. A PDK given from outside is not overridden here: the flow uses
# ihp-sg13g2 in its place when PDK names another installed kit (and says so), and stops when PDK
# names a kit that is not installed (flow::require_kit).
PDK ?= ihp-sg13g2
export PDK
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PY := python3
# every generated file goes under FLOW_BUILD (default build/), the venvs included
BUILD := $(abspath $(or $(FLOW_BUILD),build))
VENV := $(BUILD)/venv
# pip's cache stays under the build folder too, not in HOME
PIP_CACHE_DIR ?= $(BUILD)/cache/pip
export PIP_CACHE_DIR

.PHONY: help kit setup hand hand-check check gates test badinput characterize datasheet seq clean run-costs

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

$(VENV)/.done: flow/requirements.txt flow/constraints.txt
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r flow/requirements.txt -c flow/constraints.txt
	touch $@

setup: $(VENV)/.done ## install the plotting venv ($FLOW_BUILD/venv, default build/venv); the tools come from the machine

hand: ## run the reference hand analysis (extracts kit parameters, writes blocks/ref/ref_sizes.spice)
	$(PY) blocks/ref/hand/ref_hand.py

hand-check: ## hand analysis, failing if ref_sizes.spice is stale
	$(PY) blocks/ref/hand/ref_hand.py --check

gates: ## test of the checker itself: every spec row's limits just inside and just past, non-finite and missing figures, each row's worst figure, the planted test bugs of tests/cases/worst
	tclsh flow/gates.tcl

check: hand-check ## checker, short form: tt/27/1.20, ss/-40/1.08, ff/125/1.32, 20-sample MC (ref::mc_n)
	tclsh flow/check.tcl -form short

kit: ## check the kit (PDK_ROOT, PDK) before anything is installed or run: a wrong kit stops here
	@echo 'source flow/common.tcl; puts "kit: [flow::require_kit]"' | tclsh

test: kit pex-setup ## the test command: gates, spec-check, bad input, hand check, sequencer bench, short-form checker (incl. DRC, LVS, PEX), planted faults, known-failure list
	tclsh flow/test.tcl

characterize: kit setup pex-setup ## main job: full form of every bench, writes the datasheets and reports/
	tclsh flow/characterize.tcl

badinput: ## bad-input tests: unknown kit, corner, -only row, floating terminal, open pin, non-matching fault (no bench runs)
	tclsh flow/badinput_test.tcl

run-costs: ## the job queue's expected run times (flow/run_costs.tsv) from the last time tables of the test command and the main job (build/times)
	tclsh flow/queue.tcl costs

seq: ## sequencer Icarus bench alone
	tclsh blocks/seq/run_tb.tcl

clean: ## remove build/ (or $FLOW_BUILD)
	rm -rf $(BUILD)

# block flows owned by their folders (layout, bias/fsense, latch/top) add their targets here
-include flow/*.mk blocks/*/*.mk
