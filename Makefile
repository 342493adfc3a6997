SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/flash.toml
TYP := tt_1v80_27

RTL := rtl/flash_logic_pkg.sv rtl/flash_logic_seeds_pkg.sv rtl/flash_logic_lfsr.sv \
	rtl/flash_logic_encoder.sv rtl/flash_logic_cal_cell.sv rtl/flash_logic_window.sv \
	rtl/flash_logic_reset_sync.sv rtl/flash_logic_sync.sv rtl/flash_logic.sv
VVP := build/logic/flash_logic.vvp
SLICE := build/slice/flash_slice.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic typ corners crossings solver slice model cal flow datasheet test unit signoff clean

all: logic

# LOGIC FOR NGSPICE
$(VVP): $(RTL) rtl/flash_logic_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s flash_logic_cosim -o $@ $(RTL) rtl/flash_logic_cosim.sv

logic: $(VVP)

# COMPARATOR SLICE LAYOUT
# Magic returns 0 even when the script stops on an error, so the GDS must be there afterwards.
$(SLICE): layout/flash_slice.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/flash_slice.tcl < /dev/null > build/slice.log 2>&1 || (cat build/slice.log; exit 1)
	test -s $@ || (cat build/slice.log; exit 1)

slice: $(SLICE)
	$(SIGNOFF) run signoff/flash_slice.toml

spice/flash_analog.spice: tools/gen_flash_analog.py
	$(PYTHON) tools/gen_flash_analog.py $@

# WHOLE CONVERTER AT THE TYPICAL CORNER
typ: $(VVP)
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(TYP)
	$(SIGNOFF) sim $(CONFIG) sine --corner $(TYP)

# CORNERS AND MISMATCH
# The slice benches at the three corners, then 30 mismatch samples of three slices at
# each; signoff prints each figure's range and sigma over the samples.
CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_85
corners: $(VVP) $(SLICE)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) slice_decide --corner $$corner --out build/corners/decide_$$corner || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) slice_trim --corner $$corner --out build/corners/trim_$$corner || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) slice_mismatch --corner $$corner --samples 30 --out build/corners/mismatch_$$corner || exit 1; \
	done

# CROSSINGS OF THE CONDITIONS
# Each block's shortest bench at the nine crossings of signoff/flash_cross.toml, outside
# CI; the crossings where a block once missed a row keep that row in CI. The ladder has
# no transistor and no supply, so only its resistor and capacitor corners move it, and
# the locked corners already take both to high and low.
CROSSINGS := ss_1v98_m40 ff_1v62_85 ff_1v98_m40 sf_1v62_85 sf_1v98_m40 fs_1v62_85 fs_1v98_m40 \
	ss_1v62_m40_rclow ff_1v98_85_rchigh
crossings: $(VVP) $(SLICE)
	for bench in th_settle bias_startup slice_decide slice_trim; do \
	  $(SIGNOFF) sim signoff/flash_cross.toml $$bench --corner $(shell echo $(CROSSINGS) | tr ' ' ',') \
	    --out build/crossings/$$bench || exit 1; \
	done

# SOLVER SETTINGS
# A 32-sample record under the ramp's settings and under tighter ones, one corner at a
# time because each pair of runs holds about 8 GB
solver: $(VVP) $(SLICE)
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/studies/solver.toml solver --corner $$corner --out build/solver/$$corner || exit 1; \
	done

# PROJECT TESTS, THEN SIGN-OFF
unit: $(VVP)
	$(PYTHON) tools/gen_flash_analog.py build/flash_analog.check.spice
	diff -q spice/flash_analog.spice build/flash_analog.check.spice
	$(PYTHON) tests/tools/test_ramp_analysis.py
	$(PYTHON) tests/tools/test_slice_symmetry.py
	bash tests/rtl/run_all.sh build/tests/rtl
	bash tests/rtl/run_cosim_demo.sh build/tests/cosim

# Every configuration but the converter's runs beside it, since its ramps take longest;
# the logs are printed once all have ended, the converter's last, so that its verdict is
# the last line.
signoff: $(VVP) $(SLICE)
	cat signoff/pending
	mkdir -p build/signoff-logs
	configs="$$(ls signoff/*.toml | grep -v -x -e '.*\.limits\.toml' -e '$(CONFIG)') $(CONFIG)"; \
	status=0; pids=""; \
	for config in $$configs; do \
	  case $$config in $(CONFIG)) jobs=6 ;; *) jobs=1 ;; esac; \
	  $(SIGNOFF) run $$config -j $$jobs > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $$configs; do cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

# The unit tests and the sign-off share only the logic build, so they run side by side:
# the unit tests end well before the ramps do, and the verdict stays the last line.
test: $(VVP)
	$(MAKE) --no-print-directory -j2 unit signoff

# NOT BUILT YET
model cal flow datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
