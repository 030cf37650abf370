# KOTAR
PYTHON ?= python3
CONFIG := signoff/kotar.toml
CORE_CONFIG := signoff/kotar_core.toml

.PHONY: setup main test unit layout signoff tables plots nodeset crossings

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk klayout

# echo burst through both transducer models at typical
main: setup layout
	signoff sim $(CONFIG) main --corner tt

unit:
	$(PYTHON) -m pytest -v tests

# input core drawn from the kit's PCells (build/gds, never committed)
layout: setup
	$(PYTHON) layout/kotar_core.py

# both configurations run whole, even after a failure of the first
signoff: layout
	@status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: setup unit layout signoff

tables:
	$(PYTHON) tools/device_table.py --out doc/tables/npn13g2_ft_rb.csv

# operating-point seeds of the AC benches, rerun after every change to a cell or the layout
nodeset: setup layout
	$(PYTHON) tools/nodeset.py

# datasheet plot of the echo at typical
plots: setup layout
	signoff sim $(CONFIG) main --corner tt
	$(PYTHON) tools/plot_main.py build/signoff/kotar.sim.main/spec/main/tt --out doc/plots/main_tt.png
	$(PYTHON) tools/layout_png.py build/gds/kotar_core.gds --out doc/plots/kotar_core_layout.png --width 700 --height 950

# shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := s11 gain thd vce startup loop ctrl
CROSSING_CONFIG := benches/crossings.toml
crossings: setup layout
	mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner slow_cold --at vdd=2.625 -j 4 --out build/crossings/ss_cold_high_supply | tee build/crossings/ss_cold_high_supply.log
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner fast_hot --at vdd=2.375 -j 4 --out build/crossings/ff_hot_low_supply | tee build/crossings/ff_hot_low_supply.log
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_passives_fast -j 4 --out build/crossings/ss_passives_fast | tee build/crossings/ss_passives_fast.log
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ff_passives_slow -j 4 --out build/crossings/ff_passives_slow | tee build/crossings/ff_passives_slow.log
	$(PYTHON) tools/crossings_table.py --benches "$(CROSSING_BENCHES)" --config $(CROSSING_CONFIG)
