CONFIG := signoff/bigstrobeclock.toml
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: setup test pytest signoff pending loop loop-full vco pfd cpu clean tuning

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the pending list and the CPU table are printed whatever the verdict
test: pytest
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	$(PYTHON) benches/cpu_table.py build/signoff/bigstrobeclock/report.json || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

cpu:
	$(PYTHON) benches/cpu_table.py build/signoff/bigstrobeclock/report.json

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
	rm -rf build

# tuning curves of every band at tt
tuning:
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) benches/plot_tuning.py build/signoff/bigstrobeclock.sim.vco doc/img/tuning_tt.png
