# drum-gauge

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: sim unit test signoff bench lock clean decimator flow trim model model-params dac-agreement

# whole modulator at typical, +25 mV at common mode VBAT - 0.1 V
sim: layout
	signoff sim signoff/drum_gauge.toml modulator --corner tt

# whole modulator at -40 mV where late comparator decisions were seen: slow process, -40 C,
# VDD 1.98 V, VBAT 5.0 V, common mode VBAT - 0.1 V (about 24 CPU minutes, outside CI)
# Judge only the DAC and BS rows, since the bench's other rows are not set at this point.
dac-agreement: layout
	@DRUM_GAUGE_VIN_MV=-40 signoff sim signoff/drum_gauge.toml modulator --corner ss_cold \
	  --at temp=-40 --at vdd=1.98 --at vbat=5.0 --out build/dac_agreement >build/dac_agreement.log 2>&1; \
	  cat build/dac_agreement.log; \
	  grep -h -e disagreement -e "changes of BS" -e "DAC gate" build/dac_agreement/spec/modulator/*/command.log; \
	  grep -q "^row dac_bs_agreement, met" build/dac_agreement.log && \
	  grep -q "^row bs_delay_modulator, met" build/dac_agreement.log

# one bench at one corner, e.g. make bench BENCH=offset CORNER=ss_cold
bench: layout
	signoff sim signoff/drum_gauge.toml $(BENCH) --corner $(CORNER)

# the offset bench's own test simulates the drawn front end
unit: layout
	$(PYTHON) tests/run_unit.py

signoff: layout
	@for config in $(SIGNED); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

lock:
	signoff lock

clean:
	rm -rf build

# drawn front end: build/layout/front_end.gds from the Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_PROBLEMS := -e rror -e arning -e "ouldn't" -e "an't " -e nvalid -e nknown -e roblem

.PHONY: layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/front_end.tcl \
	  </dev/null >magic.log 2>&1
	@if grep -n $(MAGIC_PROBLEMS) build/layout/magic.log | grep -v "RLIMIT_NOFILE"; then \
	  echo "layout: Magic reported the problems above (build/layout/magic.log)"; exit 1; fi
	@test -s build/layout/front_end.gds || { echo "layout: no GDS written"; exit 1; }
	@echo "layout: build/layout/front_end.gds"

# each block's shortest bench at the crossed corners, outside CI (about 15 minutes on 2 cores)
.PHONY: crossed
crossed: layout
	@signoff run crossed/crossed.toml -j 2 --out build/crossed; status=$$?; \
	  cat build/crossed/spec/table.md; exit $$status

# picture of the drawn front end for the documents
.PHONY: layout-png
layout-png: layout
	klayout -zz -rd gds=build/layout/front_end.gds -rd png=doc/front_end_layout.png -r layout/front_end_png.py

# sinc3 decimator: bench around the model and reset test in Icarus, in build/tb (seconds)
decimator:
	$(PYTHON) tb/icarus.py decimator
	$(PYTHON) tb/icarus.py reset

# decimator through the stock OpenROAD flow on 2 cores, in build/flow (about 3 minutes)
flow:
	$(PYTHON) flow/run_flow.py

# production trim on the model at 27 C, e.g. make trim SHUNT_ERROR_PCT=3
SHUNT_ERROR_PCT ?= 0

trim:
	$(PYTHON) trim/run_trim.py --shunt-error-pct $(SHUNT_ERROR_PCT)

# the model alone from model/tt.params, sinc2-weighted reading at +25 mV (seconds)
model:
	$(PYTHON) bench/model.py --params model/tt.params --vin-mv 25

# model/tt.params and the spectrum plot from the parameter bench at typical (about a minute on 2 cores)
model-params: layout
	signoff sim signoff/drum_gauge.toml model --corner tt -j 1 --at temp=27 --at vdd=1.8 --at vbat=3.7 \
	  --out build/model_params
	cp build/model_params/spec/model/tt_temp_27.0_vbat_3.7_vdd_1.8/point.params model/tt.params
	$(PYTHON) model/plot_spectrum.py build/model_params/spec/model/tt_temp_27.0_vbat_3.7_vdd_1.8/runs/spectrum.txt \
	  doc/model_spectrum.png
