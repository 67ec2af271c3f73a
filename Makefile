# spar-weave: `make` builds every view of every cell, `make test` runs the tests and the sign-off.

CARGO ?= cargo
SHELL := /bin/bash
SPAR := target/release/spar
BUILD := build
CONFIGS := signoff/ota.toml signoff/fuse.toml
APT_TOOLS := pdftotext:poppler-utils


.PHONY: all deps python views cells check rules committed test cargo-test signoff crosscheck pending studies bench-check picture clean

all: views

# tools that the tests call; installed from Debian where missing
deps: python
	@for pair in $(APT_TOOLS); do \
	  tool=$${pair%%:*}; package=$${pair#*:}; \
	  if ! command -v $$tool >/dev/null 2>&1; then \
	    echo "installing $$package for $$tool"; \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$package >/dev/null) || exit 1; \
	  fi; \
	done
	@command -v $(CARGO) >/dev/null || { echo "cargo is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must name the folder that holds ihp-sg13g2"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing: it is the project's sign-off command"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is missing: the sizing and characterisation run it"; exit 1; }

# the python that scripts/rules.py, its tests and the picture run under
python:
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name the python that has the klayout module"; exit 1; }
	@test "$$("$$PYTHON_EXE" -c 'import klayout.db, numpy; print("found")' 2>/dev/null)" = found || \
	  { echo "PYTHON_EXE ($$PYTHON_EXE) cannot import klayout.db and numpy"; exit 1; }

$(SPAR): deps Cargo.toml Cargo.lock $(shell find src -name "*.rs")
	$(CARGO) build --release --locked

# characterisation is rebuilt beside the committed record, which the sizing reads
views: $(SPAR)
	$(SPAR) characterise --out $(BUILD)/kprime.toml --runs $(BUILD)/characterise
	$(SPAR) build --out $(BUILD)

# the drawn cells and the schematic from the committed record, without characterising
cells: $(SPAR)
	$(SPAR) build --out $(BUILD)

# the intent check of every built cell that has a manifest
check: $(SPAR)
	@status=0; found=0; \
	for manifest in $(BUILD)/intent/*.toml; do \
	  [ -e "$$manifest" ] || continue; found=1; \
	  cell=$$(basename $$manifest .toml); \
	  $(SPAR) check $(BUILD)/gds/$$cell.gds $$manifest || status=1; \
	done; \
	if [ $$found = 0 ]; then echo "check: no manifest under $(BUILD)/intent"; exit 1; fi; \
	exit $$status

# LU.b and the wide-line spacing rules on every built cell
rules: python
	@status=0; found=0; \
	for gds in $(BUILD)/gds/*.gds; do \
	  [ -e "$$gds" ] || continue; found=1; \
	  "$$PYTHON_EXE" scripts/rules.py $$gds || status=1; \
	done; \
	if [ $$found = 0 ]; then echo "rules: no GDS under $(BUILD)/gds"; exit 1; fi; \
	exit $$status

# characterise, then size from the new record, and copy the built views over the committed ones
# after a deliberate change
committed: $(SPAR)
	$(SPAR) characterise --out $(BUILD)/kprime.toml --runs $(BUILD)/characterise
	mkdir -p views/spice views/lef views/intent
	cp $(BUILD)/kprime.toml views/kprime.toml
	$(SPAR) build --out $(BUILD)
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/
	cp $(BUILD)/intent/*.toml views/intent/

cargo-test: deps
	@mkdir -p $(BUILD)
	set -o pipefail; $(CARGO) test --release --locked 2>&1 | tee $(BUILD)/cargo-test.out

signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# second methods against the table that the sign-off just wrote
# the run keeps its extracted netlists to itself, so the OTA's, the fuse bit's and the bank's are written again
# where the tests read them
crosscheck:
	@status=0; \
	signoff extract signoff/ota.toml ota || status=1; \
	signoff extract signoff/fuse.toml fuse_bit fuse_bank || status=1; \
	set -o pipefail; $(CARGO) test --release --locked --test crosscheck -- --ignored 2>&1 | tee -a $(BUILD)/cargo-test.out || status=1; \
	exit $$status

pending:
	@echo "signoff/pending (open rows):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' | sed 's/^/  /'

test: cargo-test views
	@$(MAKE) --no-print-directory check; status=$$?; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory crosscheck || status=1; \
	$(MAKE) --no-print-directory pending; \
	awk '/^test result:/ { passed += $$4; failed += $$6 } END { print "tests: " passed " passed, " failed " failed" }' $(BUILD)/cargo-test.out | tee $(BUILD)/test-summary.txt; \
	exit $$status

# studies run outside CI, each in a run folder of its own with the kit's .spiceinit beside the deck
studies:
	rm -rf $(BUILD)/studies/moscap && mkdir -p $(BUILD)/studies/moscap
	cp studies/moscap/moscap_cv.sp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/moscap/
	cd $(BUILD)/studies/moscap && PDK=ihp-sg13g2 ngspice -b moscap_cv.sp > moscap_cv.out 2>&1
	sed -n '/^vg_v/,/^Note: Simulation/p' $(BUILD)/studies/moscap/moscap_cv.out | grep -v '^Note' | grep -v 'Doing analysis\|SPARSE\|Data Rows\|^$$'
	rm -rf $(BUILD)/studies/offset_mc && mkdir -p $(BUILD)/studies/offset_mc
	cp studies/offset_mc/offset_mc.sp views/spice/ota.spice $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/studies/offset_mc/
	cd $(BUILD)/studies/offset_mc && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE ngspice -b offset_mc.sp > offset_mc.out 2>&1
	grep '^vos_' $(BUILD)/studies/offset_mc/offset_mc.out
	signoff extract signoff/fuse.toml fuse_bit
	@for corner in "tt tt typ 3.3 27" "ss_hot ss wcs 3.0 125" "ff_cold ff bcs 3.6 -40"; do \
	  set -- $$corner; dir=$(BUILD)/studies/fuse_timing/$$1; rm -rf $$dir && mkdir -p $$dir; \
	  cp $(BUILD)/extracted/fuse_bit.spice $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	  sed -e "s/mos_tt/mos_$$2/" -e "s/res_typ/res_$$3/" -e "s/^.param vdd=3.3/.param vdd=$$4/" -e "s/^.temp 27/.temp $$5/" \
	    studies/fuse_timing/timing.sp > $$dir/timing.sp; \
	  (cd $$dir && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b timing.sp > timing.out 2>&1) || exit 1; \
	  echo "fuse_timing $$1: $$(grep -E '^(f_final|settle_ns|decide_ns) =' $$dir/timing.out | tr '\n' ' ')"; \
	done

# wall time of the kit's klayout lvs beside spar check, both on core 1
# run_lvs.py exits with 0 on a mismatch too, so its verdict is left in run_lvs.out
# the recipe shell is pinned so that every check run inherits the core
bench-check:
	rm -rf $(BUILD)/bench_check/lvs && mkdir -p $(BUILD)/bench_check/lvs
	PDK=ihp-sg13g2 /usr/bin/time -f %e -o $(BUILD)/bench_check/lvs/wall taskset -c 1 \
	  $$PYTHON_EXE $$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
	  --layout=$(BUILD)/gds/ota_fold.gds --netlist=views/spice/ota_fold.spice --topcell=ota_fold \
	  --run_mode=deep --run_dir=$(BUILD)/bench_check/lvs > $(BUILD)/bench_check/lvs/run_lvs.out 2>&1
	@awk 'END { printf "klayout lvs ota_fold: %.1f s\n", $$1 }' $(BUILD)/bench_check/lvs/wall
	@taskset -cp 1 $$$$ > /dev/null; start=$$(date +%s.%N); \
	for run in $$(seq 20); do \
	  $(SPAR) check $(BUILD)/gds/ota_fold.gds $(BUILD)/intent/ota_fold.toml > /dev/null || exit 1; \
	done; \
	end=$$(date +%s.%N); \
	awk -v start=$$start -v end=$$end 'BEGIN { printf "spar check ota_fold: %.3f s, mean of 20\n", (end - start) / 20 }'

# pictures of the OTA, the fuse bit and the fuse bank for the documents, outside make test
picture: python
	$$PYTHON_EXE scripts/render_layout.py $(BUILD)/gds/ota.gds doc/ota_layout.png 1600
	$$PYTHON_EXE scripts/render_layout.py $(BUILD)/gds/fuse_bit.gds doc/fuse_layout.png 1600
	$$PYTHON_EXE scripts/render_layout.py $(BUILD)/gds/fuse_bank.gds doc/fuse_bank_layout.png 2400
	$$PYTHON_EXE scripts/render_layout.py $(BUILD)/gds/fuse_bank.gds doc/fuse_bank_detail.png 1600 0 0 180 43

clean:
	rm -rf $(BUILD)
