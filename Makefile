ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := xor_driver ref_driver cap_array az_inverter sa_latch
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install typical energy-row netlist layout extraction layout-picture row-pair digital rtl-test flow pytest signoff pending check crossings threshold-codes datasheet-runs datasheet-threshold datasheet-plots clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CORNER CROSSINGS
# the searches go first because they are the longest runs and pace the whole set
CROSSING_BENCHES := search search_far az_dc latch stability startup
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/crossings.toml) fs_cold
CROSSING_JOBS := 8

# DATASHEET RUNS
# drift goes first because it is the longest run
DATASHEET_RUNS := drift.ff_hot energy.tt noise.tt noise.ss_cold kickback.tt kickback.ss_cold search_waves.tt
DATASHEET_JOBS ?= 4
THRESHOLD_RUN ?= build/signoff/orcham

all: netlist layout extraction digital

install:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the row at typical: 32 searches on the extracted core, with decisions, delay and power
typical: install all
	signoff sim signoff/orcham.toml search --corner tt --samples 0 --out build/typical

netlist: $(NETLISTS) build/netlist/orcham_core.spice build/netlist/orcham_row.spice

# xschem comments out the top-level subckt lines, joins bus ports with commas
# and keeps vector brackets in instance names, so all three are rewritten
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/raw $<
	sed -e '/^\*\*\.subckt/,/^\*\./ { s/^\*\*\.subckt/.subckt/; s/^\*+/+/; /^\(\.subckt\|+\)/s/,/ /g; }' \
	    -e 's/^\*\*\.ends/.ends/' \
	    -e 's/^\(X[A-Za-z0-9_]*\)\[\([0-9]*\)\]/\1_\2/' build/netlist/raw/$*.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp
	mv $@.tmp $@

# the drawn core's schematic holds its two leaves, whose own .end lines must go
build/netlist/orcham_core.spice: build/netlist/cap_array.spice build/netlist/az_inverter.spice spice/orcham_core.spice
	sed '/^\.end$$/d' $^ > $@

# the row tile's schematic holds every leaf and the core
build/netlist/orcham_row.spice: $(NETLISTS) spice/orcham_core.spice spice/orcham_row.spice
	sed '/^\.end$$/d' $^ > $@

layout: build/layout/orcham_core.gds build/layout/orcham_row.gds

build/layout/orcham_core.gds: layout/orcham_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/orcham_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

# the tile draws its own copy of the core with the same procedures
build/layout/orcham_row.gds: layout/orcham_row.tcl layout/orcham_core.tcl layout/leaf_layout.tcl layout/xor_driver.tcl layout/ref_driver.tcl layout/sa_latch.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/orcham_row.tcl < /dev/null > build/layout/magic_row.log 2>&1 || { tail -20 build/layout/magic_row.log; exit 1; }
	grep -q -i '^Error' build/layout/magic_row.log && { grep -i '^Error' build/layout/magic_row.log; exit 1; } || true
	test -s $@

# The tile's extraction by Magic, and the copy that the benches simulate, in which
# the coupling of the input lines and of the drivers' inner nodes is moved to ground
extraction: build/extracted/orcham_row_reduced.spice

build/extracted/orcham_row.spice: build/layout/orcham_row.gds build/netlist/orcham_row.spice
	signoff extract layout/orcham_row_pair.toml orcham_row

build/extracted/orcham_row_reduced.spice: build/extracted/orcham_row.spice orcham_meas/extraction.py
	python3 -m orcham_meas reduce --source $< --out $@

# two tiles abutted one above the other, DRC and LVS as two rows, outside CI
build/netlist/orcham_row_pair.spice: build/netlist/orcham_row.spice spice/orcham_row_pair.spice
	cat $^ > $@

build/layout/orcham_row_pair.gds: build/layout/orcham_row.gds layout/orcham_row_pair.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/orcham_row_pair.tcl < /dev/null > build/layout/magic_pair.log 2>&1 || { tail -20 build/layout/magic_pair.log; exit 1; }
	grep -q -i '^Error' build/layout/magic_pair.log && { grep -i '^Error' build/layout/magic_pair.log; exit 1; } || true
	test -s $@

row-pair: build/netlist/orcham_row_pair.spice build/layout/orcham_row_pair.gds
	signoff run layout/orcham_row_pair.toml --only drc,lvs

# the README's pictures of the drawn core and of the row tile, made outside CI and committed
layout-picture: build/layout/orcham_core.gds build/layout/orcham_row.gds
	python3 layout/plot_layout.py build/layout/orcham_core.gds doc/orcham_core_layout.png
	python3 layout/plot_layout.py build/layout/orcham_row.gds doc/orcham_row_layout.png

digital:
	benches/digital/build.sh build/digital

rtl-test:
	tests/rtl/run_seq.sh build/rtl

# the logic through OpenROAD, outside signoff, into build/flow
flow:
	flow/orcham_logic.sh

pytest:
	python3 -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# The configurations run side by side, because the short ones (the drawn core and the
# drawn tile alone) would otherwise wait for the whole row. Each log is printed when its
# run ends. The short ones take two cores each, so that their few runs do not crowd the
# row's benches, which take every core.
SIGNOFF_JOBS_SHORT := 2

signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=""; test $$name = orcham || jobs="-j $(SIGNOFF_JOBS_SHORT)"; \
	  ( signoff run $$jobs $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	  pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.status)" = 0 || status=1; \
	done; exit $$status

check: pending all pytest rtl-test signoff pending

# Each run gets its own --out folder, because signoff sim locks build/signoff/crossings.sim.BENCH
# and refuses a second run of the same bench. The runs' exit statuses are dropped so that the
# whole table is written, and table.py then fails on any broken run or missed binding row.
crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings/runs
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'echo "crossing $$0 $$1"; \
	    signoff sim -j 1 --samples 0 crossings/crossings.toml $$0 --corner $$1 --out build/crossings/runs/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 || true'
	python3 crossings/table.py --config crossings/crossings.toml --logs build/crossings \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --out build/crossings/table.md

# THRESHOLD ERROR PER CODE
# the threshold row takes R = 15 alone; this runs R = 0, 7 and 15 with 10 mismatch
# samples each at tt and ss_cold on the extracted core, outside CI
THRESHOLD_CODES := 0 7 15
THRESHOLD_CORNERS := tt ss_cold

threshold-codes: all
	rm -rf build/threshold-codes
	mkdir -p build/threshold-codes
	for code in $(THRESHOLD_CODES); do for corner in $(THRESHOLD_CORNERS); do \
	  signoff sim -j 4 --samples 10 signoff/orcham.toml threshold --corner $$corner --at reference=$$code \
	    --out build/threshold-codes/r$$code.$$corner > build/threshold-codes/r$$code.$$corner.log 2>&1 || true; \
	done; done
	python3 -m orcham_meas codes --runs build/threshold-codes --codes $(THRESHOLD_CODES) \
	  --corners $(THRESHOLD_CORNERS) > build/threshold-codes/table.md
	cat build/threshold-codes/table.md

# the energy bench's split copy of the tile, with one supply for each block
energy-row: build/energy/orcham_row_split.spice

build/energy/orcham_row_split.spice: build/extracted/orcham_row.spice orcham_meas/energy.py
	python3 -m orcham_meas split-row --source $< --out $@

# The datasheet's own runs, outside CI. Each run's exit status and time go to the end of its
# log, and figures.py fails on any run that ended badly or printed no figures.
datasheet-runs: all energy-row
	rm -rf build/datasheet/runs build/datasheet/logs
	mkdir -p build/datasheet/runs build/datasheet/logs
	for run in $(DATASHEET_RUNS); do echo $$run; done | \
	  xargs -P $(DATASHEET_JOBS) -L 1 sh -c 'echo "datasheet run $$0"; start=$$(date +%s); \
	    signoff sim -j 1 --samples 0 datasheet/datasheet.toml $${0%.*} --corner $${0#*.} --out build/datasheet/runs/$$0 \
	    > build/datasheet/logs/$$0.log 2>&1; status=$$?; \
	    echo "exit $$status after $$(( $$(date +%s) - start )) s" >> build/datasheet/logs/$$0.log'
	python3 datasheet/figures.py --logs build/datasheet/logs --folders build/datasheet/runs \
	  --out build/datasheet/figures.md $(DATASHEET_RUNS)

# the 30 mismatch samples of the threshold bench at tt and ss_cold, as sign-off runs them
datasheet-threshold: all
	signoff sim -j $(DATASHEET_JOBS) signoff/orcham.toml threshold --samples 30 --out build/datasheet/threshold

# the pictures for the datasheet, committed into doc/ with the runs that made them
datasheet-plots:
	python3 doc/plot_datasheet.py --waves build/datasheet/runs/search_waves.tt \
	  --drift build/datasheet/runs/drift.ff_hot --threshold $(THRESHOLD_RUN) --out doc

clean:
	rm -rf build
