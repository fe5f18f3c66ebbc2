# ----------------------------------------------------------------------------
# Makefile  build, library, check and watch
# ----------------------------------------------------------------------------
BUILD     := build/cmake
LOADMODEL := $(BUILD)/bin/loadmodel
SIGNOFF   := sky130hd sg13g2
PACKAGES  := cmake g++ make ccache libeigen3-dev libgtest-dev libssl-dev libtomlplusplus-dev libcli11-dev gnuplot-nox python3
SUDO      := $(shell [ "$$(id -u)" = 0 ] || echo sudo)

SHAPES    := uniform_line branched_tree near_heavy far_heavy resistive many_load
NET_KITS  := sky130A ihp-sg13g2

.PHONY: deps build library nets check watch

# ---- set-up ------------------------------------------------------------------
deps:
	@missing=$$(for package in $(PACKAGES); do \
	  dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q 'install ok installed' || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing:" $$missing; \
	  $(SUDO) apt-get update -qq && $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi

build:
	@echo "==== build, $$(date -u +%T)"
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j2

# ---- libraries ---------------------------------------------------------------
library: build
	$(LOADMODEL) library --copy

# ---- nets --------------------------------------------------------------------
# Tuning set from seed 1, unseen set from seed 2, two nets of each shape. The
# draws set holds only the nets of a review draw on which a row missed, so
# this target leaves it alone; each of its files names the loadmodel nets
# command that wrote it.
nets: build
	@for kit in $(NET_KITS); do for shape in $(SHAPES); do \
	  $(LOADMODEL) nets --kit $$kit --shape $$shape --seed 1 --out tests/cases/nets/tuning/$$kit || exit 1; \
	  $(LOADMODEL) nets --kit $$kit --shape $$shape --seed 2 --out tests/cases/nets/unseen/$$kit || exit 1; \
	done; done
	$(LOADMODEL) nets-review --out tests/cases/nets/review

watch: deps build
	$(LOADMODEL) library

# ---- tests and sign-off --------------------------------------------------------
# Every signoff run is printed whole; the verdicts and the pending list close
# the output.
check: build
	@echo "==== source layers, $$(date -u +%T)"
	tests/scripts/check_layers.sh src
	@echo "==== unit tests, $$(date -u +%T)"
	ctest --test-dir $(BUILD) --output-on-failure -j2
	@echo "==== OpenSTA reads the committed nets, $$(date -u +%T)"
	$(LOADMODEL) verify spef --kit sky130A --corner tt_025C_1v80 tests/cases/nets/tuning/sky130A tests/cases/nets/unseen/sky130A tests/cases/nets/draws/sky130A
	$(LOADMODEL) verify spef --kit ihp-sg13g2 --corner typ_1p20V_25C tests/cases/nets/tuning/ihp-sg13g2 tests/cases/nets/unseen/ihp-sg13g2 tests/cases/nets/draws/ihp-sg13g2
	@echo "==== reduction: pi, H'(s) with its AC check, reduced SPEF, $$(date -u +%T)"
	@for pair in sky130A:tt_025C_1v80 ihp-sg13g2:typ_1p20V_25C; do kit=$${pair%%:*}; corner=$${pair#*:}; \
	  report=build/reduce-$$kit.txt; \
	  echo "$(LOADMODEL) reduce tests/cases/nets/tuning/$$kit tests/cases/nets/unseen/$$kit tests/cases/nets/draws/$$kit --kit $$kit --corner $$corner --ac --pending signoff/pending"; \
	  $(LOADMODEL) reduce tests/cases/nets/tuning/$$kit tests/cases/nets/unseen/$$kit tests/cases/nets/draws/$$kit --kit $$kit --corner $$corner \
	    --ac --pending signoff/pending > $$report 2>&1 || { cat $$report; exit 1; }; \
	  grep -E '^(reduce|pending|ac_worst|  no model|  loadmodel)' $$report; \
	done
	$(LOADMODEL) reduce tests/cases/nets/review --no-pins --ac --pending signoff/pending > build/reduce-review.txt 2>&1 || { cat build/reduce-review.txt; exit 1; }
	@grep -E '^(reduce|pending|ac_worst|  no model|  loadmodel)' build/reduce-review.txt
	$(LOADMODEL) verify review --pending signoff/pending
	$(LOADMODEL) verify spef --kit sky130A --corner tt_025C_1v80 build/reduce/sky130A/tt_025C_1v80/tuning/sky130A build/reduce/sky130A/tt_025C_1v80/unseen/sky130A build/reduce/sky130A/tt_025C_1v80/draws/sky130A
	$(LOADMODEL) verify spef --kit ihp-sg13g2 --corner typ_1p20V_25C build/reduce/ihp-sg13g2/typ_1p20V_25C/tuning/ihp-sg13g2 build/reduce/ihp-sg13g2/typ_1p20V_25C/unseen/ihp-sg13g2 build/reduce/ihp-sg13g2/typ_1p20V_25C/draws/ihp-sg13g2
	$(LOADMODEL) verify reduced --kit sky130A --corner tt_025C_1v80 tests/cases/nets/tuning/sky130A tests/cases/nets/unseen/sky130A tests/cases/nets/draws/sky130A
	$(LOADMODEL) verify reduced --kit ihp-sg13g2 --corner typ_1p20V_25C tests/cases/nets/tuning/ihp-sg13g2 tests/cases/nets/unseen/ihp-sg13g2 tests/cases/nets/draws/ihp-sg13g2
	@echo "==== characterisation, $$(date -u +%T)"
	$(LOADMODEL) library
	@ccache --zero-stats > /dev/null
	@status=0; \
	for name in $(SIGNOFF); do \
	  echo "==== signoff run signoff/$$name.toml, $$(date -u +%T)"; \
	  signoff run signoff/$$name.toml > build/signoff-$$name.txt 2>&1 || status=1; \
	  cat build/signoff-$$name.txt; \
	done; \
	echo "==== ccache, the fault builds of both signoff runs"; \
	ccache --show-stats | sed -n '1,6p'; \
	echo "==== verdicts, $$(date -u +%T)"; \
	for name in $(SIGNOFF); do tail -n 1 build/signoff-$$name.txt; done; \
	echo "==== signoff/pending"; \
	cat signoff/pending; \
	exit $$status
