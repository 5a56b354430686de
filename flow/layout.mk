# Layout flow of the reference (blocks/ref/layout); included by the top Makefile.
# Everything generated goes under build/ or $FLOW_BUILD (gds/, drc/, lvs/, pex/, layout_test/).
# The klayout-pex venv is $FLOW_BUILD/pex-venv; PEX_VENV=<folder> shares one venv between build
# folders (an install takes minutes and 320 MB). flow/layout.tcl reads the same variable.
PEX_VENV ?= $(abspath $(or $(FLOW_BUILD),build))/pex-venv
export PEX_VENV
PEX_PY ?= /root/.pyenv/versions/3.12.1/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: gds drc lvs pex pex-setup layout-test

$(PEX_VENV)/.done: blocks/ref/layout/pex-requirements.txt blocks/ref/layout/pex-constraints.txt
	test -x $(PEX_PY) || { echo "pex-setup: no Python 3.12 at $(PEX_PY) (set PEX_PY=...)"; exit 2; }
	$(PEX_PY) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q -r blocks/ref/layout/pex-requirements.txt -c blocks/ref/layout/pex-constraints.txt
	touch $@

pex-setup: $(PEX_VENV)/.done ## install klayout-pex in its own venv ($FLOW_BUILD/pex-venv or PEX_VENV, Python 3.12)

gds: ## generate the reference layout build/gds/ref.gds from ref.sch + ref_sizes.spice (KLayout PCells)
	tclsh flow/layout.tcl gds

drc: gds ## kit DRC, full deck without density, on build/gds/ref.gds (0 violations to pass)
	tclsh flow/layout.tcl drc

lvs: gds ## kit LVS (deep) against xschem's netlist of ref.sch with the sizes; prints MATCH/MISMATCH
	tclsh flow/layout.tcl lvs

pex: pex-setup gds ## klayout-pex 2.5D RC extraction and the reference benches on it (PEX_REF record)
	tclsh flow/layout.tcl pex

layout-test: ## DRC+LVS of the clean layout, the planted layout bugs (tests/cases/layout) and the gate cases, side by side
	tclsh flow/layout.tcl test
