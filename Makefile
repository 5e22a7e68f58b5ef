# ============================================================================
# Makefile    Kowtap build, simulation and sign-off targets
# ============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/kowtap.toml
BUILD   := build
RTL_OUT := $(BUILD)/rtl

BENCHES := system cancel gain noise s11 wakeup power powerdown stability startup iip3 oppoint
CORNERS := tt ss ff

# Three runs more than cores. The sign-off starts its runs in the order of the
# rows, so with one run a core the three system runs, the longest of the run,
# would start only once the eight cancel runs had ended.
JOBS    ?= $(shell echo $$(( $$(nproc) + 3 )))

BENCH   ?= system
CORNER  ?= tt
TEMP    ?=
CODE_I  ?=
CODE_Q  ?=

.PHONY: typ corners sim crossed test rtl check-tools unit logic layout pex model cal datasheet clean

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

TOOLS := ngspice iverilog vvp verilator signoff python3 /usr/bin/time

check-tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT does not hold sky130A"; exit 1; }

# ----------------------------------------------------------------------------
# Logic, built from source
# ----------------------------------------------------------------------------

RTL := rtl/kowtap_cal.sv rtl/kowtap_cal_cosim.sv

$(RTL_OUT)/system_probe.vvp: bench/system_probe.sv $(RTL) | check-tools
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ bench/system_probe.sv $(RTL)

$(RTL_OUT)/search_model.vvp: model/search_model.sv rtl/kowtap_cal.sv | check-tools
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ model/search_model.sv rtl/kowtap_cal.sv

$(RTL_OUT)/kowtap_cal_tb.vvp: tests/logic/kowtap_cal_tb.sv rtl/kowtap_cal.sv | check-tools
	@mkdir -p $(RTL_OUT)
	iverilog -g2012 -o $@ tests/logic/kowtap_cal_tb.sv rtl/kowtap_cal.sv

$(RTL_OUT)/verilator/kowtap_cal_tb: tests/logic/kowtap_cal_tb.sv rtl/kowtap_cal.sv | check-tools
	@mkdir -p $(RTL_OUT)/verilator
	verilator --binary --timing -Wall -Wno-fatal --top-module kowtap_cal_tb \
	    -Mdir $(RTL_OUT)/verilator -o kowtap_cal_tb tests/logic/kowtap_cal_tb.sv rtl/kowtap_cal.sv >$(RTL_OUT)/verilator.log 2>&1 \
	    || { tail -20 $(RTL_OUT)/verilator.log; exit 1; }

rtl: $(RTL_OUT)/system_probe.vvp $(RTL_OUT)/search_model.vvp $(RTL_OUT)/kowtap_cal_tb.vvp $(RTL_OUT)/verilator/kowtap_cal_tb
	verilator --lint-only -Wall $(RTL)

# ----------------------------------------------------------------------------
# Own tests
# ----------------------------------------------------------------------------

unit: | check-tools
	python3 -m unittest discover -s tests -p 'test_*.py' -v

logic: rtl
	@for run in "vvp -n $(RTL_OUT)/kowtap_cal_tb.vvp" "$(RTL_OUT)/verilator/kowtap_cal_tb"; do \
	    echo "== $$run"; \
	    $$run | tee $(RTL_OUT)/logic.log | grep -E '^(FAIL|failures|checks|sweep)'; \
	    grep -q '^failures = 0$$' $(RTL_OUT)/logic.log || { echo "error: logic cases failed"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

typ: rtl
	signoff sim $(CONFIG) system --corner tt

corners: rtl
	signoff run -j $(JOBS) $(CONFIG)

sim: rtl
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; \
	    *) echo "error: unknown bench '$(BENCH)'; benches are: $(BENCHES)"; exit 1;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	    *) echo "error: unknown corner '$(CORNER)'; corners are: $(CORNERS)"; exit 1;; esac
	@for code in "$(CODE_I)" "$(CODE_Q)"; do \
	    [ -z "$$code" ] || [[ "$$code" =~ ^-?[0-9]+$$ && $$code -ge -63 && $$code -le 63 ]] \
	        || { echo "error: code '$$code' is not a whole number from -63 to 63"; exit 1; }; \
	done
	@if [ -n "$(CODE_I)$(CODE_Q)" ] && ! grep -qi 'param code_i' bench/$(BENCH).sp 2>/dev/null \
	    && ! grep -qi 'code_i' bench/$(BENCH).py 2>/dev/null; then \
	    echo "error: bench $(BENCH) takes no code"; exit 1; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) \
	    $(if $(TEMP),--at temp=$(TEMP)) $(if $(CODE_I),--at code_i=$(CODE_I)) $(if $(CODE_Q),--at code_q=$(CODE_Q))

# block benches at the crossed corners, outside the sign-off
crossed: | check-tools
	python3 bench/crossed.py $(BENCH_LIST)

# ----------------------------------------------------------------------------
# Later stages
# ----------------------------------------------------------------------------

layout pex:
	@echo "error: the RF-DAC unit array is not drawn yet, so there is no layout to build or extract"; exit 1

model:
	@echo "error: the real-number model is not built yet; only the search model of the cancel bench exists"; exit 1

cal:
	@echo "error: the leakage sweeps of the model are not built yet"; exit 1

datasheet:
	@echo "error: the datasheet generator is not built yet; doc/datasheet.rst is written by hand"; exit 1

# ----------------------------------------------------------------------------
# Everything CI runs
# ----------------------------------------------------------------------------

# GNU time counts every process of the run that the sign-off command waits
# for, from the kernel's accounting
test: check-tools rtl unit logic
	@set -o pipefail; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    /usr/bin/time -f 'run_cpu_s = %U %S' -o $(BUILD)/cpu-$$name.txt \
	        signoff run -j $(JOBS) $$config | tee $(BUILD)/signoff-$$name.log; \
	    status=$$?; \
	    tail -1 $(BUILD)/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	    [ $$status -eq 0 ] || exit $$status; \
	    echo "CPU time of each bench, from the kernel's accounting:"; \
	    python3 bench/cpu_report.py $(BUILD)/signoff/$$name $(BUILD)/cpu-$$name.txt || exit 1; \
	done
	@echo "signoff/pending, the rows and parts not met yet:"; grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf $(BUILD)
