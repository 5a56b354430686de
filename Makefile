# quiescent-fuse-reader: IHP SG13G2 fuse read path. `make help` lists the targets.
SHELL := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PY := python3
VENV := build/venv

.PHONY: help setup hand hand-check check test characterize datasheet seq clean

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

$(VENV)/.done: flow/requirements.txt
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r flow/requirements.txt
	touch $@

setup: $(VENV)/.done ## install the plotting venv (build/venv); the tools come from the machine

hand: ## run the reference hand analysis (extracts kit parameters, writes blocks/ref/ref_sizes.spice)
	$(PY) blocks/ref/hand/ref_hand.py

hand-check: ## hand analysis, failing if ref_sizes.spice is stale
	$(PY) blocks/ref/hand/ref_hand.py --check

check: hand-check ## checker, short form: tt/27/1.20, ss/-40/1.08, ff/125/1.32, 20-sample MC (ref::mc_n)
	tclsh flow/check.tcl -form short

test: pex-setup ## the test command: hand check, sequencer bench, short-form checker (incl. DRC, LVS, PEX), planted faults
	tclsh flow/test.tcl

characterize: setup pex-setup ## main job: full form of every bench, writes the datasheets and reports/
	tclsh flow/characterize.tcl

seq: ## sequencer Icarus bench alone
	tclsh blocks/seq/run_tb.tcl

clean: ## remove build/
	rm -rf build

# block flows owned by their folders (layout, bias/fsense, latch/top) add their targets here
-include flow/*.mk blocks/*/*.mk
