CONFIG := signoff/bigstrobeclock.toml
PYTHON ?= python3

.PHONY: setup test pytest signoff pending loop vco pfd cpu clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: pytest signoff pending cpu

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
