# caduceusref: circuits, benches and the measurement package

CONFIG := signoff/caduceusref.toml
BENCHES := vref tc mismatch noise psrr startup bufpm corepm idd vce range_mid trim_slope_dac trim_level_string trim_off trim model
PYTHON ?= python3

# pipefail, so that a sign-off verdict is not lost in the pipe through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: deps sim test pytest layout layout-picture kitrules extracted wiring signoff core rc-sweep tc-crossings model-runs crossings stress startup-mismatch trim-samples step-compare datasheet-runs datasheet-plots clean

# the package's own dependencies; the kit, ngspice and signoff come with the machine
deps:
	@for tool in ngspice signoff; do command -v $$tool > /dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not name an IHP SG13G2 kit"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest klayout matplotlib

# whole reference at the typical corner, each bench's rows printed as it finishes, then the table of all of them
SIM_HEADING := caduceusref at tt (3.3 V, 27 C, mid trim code), bgr_core drawn and extracted with capacitance, every other leaf its transistor schematic
sim: deps extracted
	@mkdir -p build
	@rm -f build/typical.txt
	@echo "$(SIM_HEADING)"
	@total=$(words $(BENCHES)); place=0; for bench in $(BENCHES); do \
		place=$$((place + 1)); \
		echo "bench $$place of $$total: $$bench"; \
		signoff sim $(CONFIG) $$bench --corner tt > build/sim_$$bench.log 2>&1 || { cat build/sim_$$bench.log; exit 1; }; \
		grep '^row ' build/sim_$$bench.log | tee -a build/typical.txt; \
	done
	@echo
	@echo "$(SIM_HEADING):"
	@cat build/typical.txt

# every test: the package's own, the drawn core, its kit rules and its wiring, the sign-off of each configuration, then the open list
test: deps pytest kitrules
	$(MAKE) wiring WIRING_RECORD=build/core_wiring.md
	$(MAKE) signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q

# the drawn core, build/gds/bgr_core.gds, and its picture doc/bgr_core_layout.png
layout:
	$(PYTHON) layout/bgr_core.py --no-image

layout-picture:
	$(PYTHON) layout/bgr_core.py

kitrules: layout
	$(PYTHON) -m caduceusref.kitrules build/gds/bgr_core.gds

# the drawn core extracted for sign-off, with selft=0 put back on every npn13G2: with its wiring resistance
# for signoff/bgr_core.toml, and with capacitance only for signoff/caduceusref.toml
extracted: layout
	$(PYTHON) -m caduceusref.extraction signoff/bgr_core.toml bgr_core build/extracted_rc/bgr_core.spice
	$(PYTHON) -m caduceusref.extraction signoff/caduceusref.toml bgr_core build/extracted_c/bgr_core.spice

# the resistance that the drawn wiring adds to R1, R2 and RC, from the extraction with resistance, which fails at
# 0.05 % of either ratio, and the coupling of the core's sensitive nets
WIRING_RECORD ?= runs/core_wiring.md
wiring: extracted
	$(PYTHON) -m caduceusref.wiring circuits/bgr_core.spice build/extracted_rc/bgr_core.spice \
		--coupling build/extracted_c/bgr_core.spice --out $(WIRING_RECORD)

signoff: extracted
	@mkdir -p build
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config | tee build/signoff_$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# generated netlist from its script
core:
	$(PYTHON) scripts/gen_bgr_core.py

# core resistors over whole units at the locked corners, and the passives crossings, on the schematic
rc-sweep:
	$(PYTHON) scripts/rc_sweep.py --table sweep --out runs/rc_sweep.md

tc-crossings:
	$(PYTHON) scripts/rc_sweep.py --table crossings --out runs/tc_crossings.md

# the model on the schematic and extracted cores, and on a copy with the planted fault r2_half_miscounted
model-runs: extracted
	$(PYTHON) scripts/model_run.py --record full --out runs/model_runs.md

# benches at crossings of the specification's ranges, with the saturation margin, recorded in runs/
crossings:
	$(PYTHON) scripts/crossings.py --out runs/crossings.md

# the production trim on ten mismatch samples at tt and slow_cold and at the passives crossings, recorded in runs/
trim-samples: extracted
	$(PYTHON) scripts/trim_samples.py --out runs/trim_samples.md

# long transients at their committed maximum step and at coarser ones, recorded in runs/
step-compare: extracted
	$(PYTHON) scripts/step_compare.py --out runs/transient_steps.md

# largest device voltages at 3.6 V through start-up, recorded in runs/
stress:
	$(PYTHON) scripts/stress.py --out runs/stress.md

# start-up under mismatch at slow_cold and ss, 2.7 V, 85 C, recorded in runs/
startup-mismatch:
	$(PYTHON) scripts/crossings.py mismatch --out runs/startup_mismatch.md

# curves of the datasheet on the transistors, tables in build/datasheet/ and the record in runs/
datasheet-runs: deps
	$(PYTHON) scripts/datasheet_runs.py --out runs/datasheet_runs.md

# datasheet figures in doc/, from build/datasheet/ and the model bench's tables in MODEL_RUNS (make model-runs)
MODEL_RUNS ?= build/model_full/extracted
datasheet-plots: deps
	$(PYTHON) scripts/datasheet_plots.py --model-runs $(MODEL_RUNS) --model-label "make model-runs (runs/model_runs.md), core extracted"

clean:
	rm -rf build
