CONFIG := signoff/bigstrobeclock.toml
PUMP_CONFIG := signoff/bsc_cp.toml
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: setup test pytest signoff pending loop loop-full vco pfd cpu clean tuning layout layout-plot cp extracted

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Both configurations run at the same time, each in its own report folder outside build/ (a fault
# copies build/) and with its own share of the cores. Verdicts, the pending list and the CPU tables are
# printed whatever the verdicts are.
CORES := $(shell nproc)
PUMP_CORES := $(shell n=$$(nproc); echo $$(( n * 3 / 8 > 0 ? n * 3 / 8 : 1 )))
REPORTS := reports
test: pytest extracted
	@rm -rf $(REPORTS); mkdir -p $(REPORTS)
	@status=0; jobs=""; \
	for name in bsc_cp bigstrobeclock; do \
	  if [ $$name = bsc_cp ]; then cores=$(PUMP_CORES); else cores=$(CORES); fi; \
	  ( set -o pipefail; start=$$(date +%s); \
	    signoff run signoff/$$name.toml --out $(REPORTS)/$$name -j $$cores 2>&1 | tee $(REPORTS)/$$name.log | sed -u "s/^/[$$name] /"; \
	    code=$$?; echo "[$$name] wall time $$(( ($$(date +%s) - start) / 60 )) minutes, exit status $$code"; exit $$code ) & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for name in bsc_cp bigstrobeclock; do echo "--- verdict of signoff/$$name.toml: $$(tail -n 1 $(REPORTS)/$$name.log)"; done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	$(PYTHON) benches/cpu_table.py $(REPORTS)/bigstrobeclock/report.json $(REPORTS)/bsc_cp/report.json || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

cpu:
	$(PYTHON) benches/cpu_table.py $(REPORTS)/bigstrobeclock/report.json $(REPORTS)/bsc_cp/report.json

# settling run and ten transistor cycles at tt, and the plot of their phase error. signoff sim exits
# non-zero while a loop row has no figure yet, so its verdict is printed and the plot is made anyway.
loop:
	@mkdir -p build; signoff sim $(CONFIG) loop --corner tt | tee build/loop_sim.txt; status=$${PIPESTATUS[0]}; \
	$(PYTHON) benches/plot_lock.py build/signoff/bigstrobeclock.sim.loop doc/img/lock_transient_tt.png || exit 1; \
	$(PYTHON) benches/loop_rows.py build/loop_sim.txt signoff/pending $$status

# the whole 40-cycle transistor run at one corner, outside sign-off (about an hour of CPU)
CORNER ?= tt
loop-full:
	$(PYTHON) benches/loop.py --stage full --corner $(CORNER) --dir build/loop-full/$(CORNER)
	$(PYTHON) benches/plot_lock.py build/loop-full/$(CORNER) doc/img/lock_full_$(CORNER).png

vco:
	signoff sim $(CONFIG) vco --corner tt

pfd:
	signoff sim $(CONFIG) pfd --corner tt

clean:
	rm -rf build $(REPORTS)

# tuning curves of every band at tt
tuning:
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) benches/plot_tuning.py build/signoff/bigstrobeclock.sim.vco doc/img/tuning_tt.png

# the pump's layout from its Magic script; the script stops Magic with an error status on any failure
layout: build/gds/bsc_cp.gds

build/gds/bsc_cp.gds: $(wildcard layout/*.tcl) spice/bsc_cp.spice
	@rm -rf build/layout; mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bsc_cp.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s build/layout/bsc_cp.gds || { echo "layout: Magic wrote no GDS; see build/layout/magic.log"; exit 1; }
	cp build/layout/bsc_cp.gds $@

# Magic's extraction of the pump through the sign-off tool, reduced for simulation by bsc/netlist.py
extracted: build/extracted/bsc_cp_merged.spice

build/extracted/bsc_cp_merged.spice: build/gds/bsc_cp.gds bsc/netlist.py
	signoff extract $(PUMP_CONFIG) bsc_cp -D pump_netlist=
	$(PYTHON) bsc/netlist.py build/extracted/bsc_cp.spice $@

layout-plot: build/gds/bsc_cp.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/bsc_cp.gds doc/img/bsc_cp_layout.png

# the pump alone at tt, on its extraction
cp: build/extracted/bsc_cp_merged.spice
	signoff sim $(PUMP_CONFIG) cp --corner tt
