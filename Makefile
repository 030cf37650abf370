# KOTAR
PYTHON ?= python3
CONFIG := signoff/kotar.toml
CORE_CONFIG := signoff/kotar_core.toml

.PHONY: setup main test unit layout signoff tables plots datasheet-plots curves nodeset crossings iref

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk klayout

# echo burst through both transducer models at typical
main: setup layout
	signoff sim $(CONFIG) main --corner tt

unit: layout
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

test: setup layout unit signoff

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

# datasheet curves at typical from the extracted core, outside CI
DATASHEET := build/datasheet
DATASHEET_CONFIG := benches/datasheet.toml
THD_LEVELS := 0.1,0.2,0.3,0.4,0.5,0.55,0.6,0.65,0.7,0.8
datasheet-plots: setup layout
	signoff sim $(DATASHEET_CONFIG) thd_sweep --corner tt --at load_vpp=$(THD_LEVELS) -j 3 --out $(DATASHEET)/thd_sweep
	signoff sim $(DATASHEET_CONFIG) startup_curve overload_curve --corner tt -j 2 --out $(DATASHEET)/transients
	$(PYTHON) tools/plot_curves.py thd $(DATASHEET)/thd_sweep/spec/thd_sweep --out doc/plots/thd_level_tt.png
	$(PYTHON) tools/plot_curves.py startup $(DATASHEET)/transients/spec/startup_curve/tt --out doc/plots/startup_tt.png
	$(PYTHON) tools/plot_curves.py overload $(DATASHEET)/transients/spec/overload_curve/tt --out doc/plots/overload_tt.png

# model curves at typical against the transistors' own points, outside CI
CURVES := build/curves
curves: setup layout
	signoff sim $(CONFIG) model --corner tt --out $(CURVES)
	signoff sim $(CONFIG) noise --corner tt --out $(CURVES)_noise
	$(PYTHON) tools/plot_model_curves.py $(CURVES)/spec/model/tt --noise $(CURVES)_noise/spec/noise/tt --out doc/plots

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

# gain, IREF pin voltage and supply current at 45, 50 and 55 uA, outside CI
IREF_SHIFTS := -5u,0,5u
iref: setup layout
	mkdir -p $(DATASHEET)
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(DATASHEET_CONFIG) iref --corner $$corner --at iref_shift=$(IREF_SHIFTS) -j 3 \
	    --out $(DATASHEET)/iref_$$corner > $(DATASHEET)/iref_$$corner.log 2>&1; status=$$?; \
	  cat $(DATASHEET)/iref_$$corner.log; [ $$status -eq 0 ] || exit 1; \
	done
