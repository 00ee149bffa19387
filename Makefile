CONFIG := signoff/bigstrobeclock.toml
PYTHON ?= python3

.PHONY: setup test pytest signoff pending loop vco pfd cpu clean tuning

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

# whole-loop lock at tt on transistors, with the plot of its phase error
loop:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/bigstrobeclock.sim.loop doc/img/lock_transient_tt.png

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
