# KOTAR
PYTHON ?= python3
CONFIG := signoff/kotar.toml

.PHONY: setup main test unit signoff tables plots nodeset

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# echo burst through both transducer models at typical
main: setup
	signoff sim $(CONFIG) main --corner tt

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: setup unit signoff

tables:
	$(PYTHON) tools/device_table.py --out doc/tables/npn13g2_ft_rb.csv

# operating-point seeds of the AC benches, rerun after every circuit change
nodeset: setup
	$(PYTHON) tools/nodeset.py

# datasheet plot of the echo at typical
plots: setup
	signoff sim $(CONFIG) main --corner tt
	$(PYTHON) tools/plot_main.py build/signoff/kotar.sim.main/spec/main/tt --out doc/plots/main_tt.png
