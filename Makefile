CONFIG  := signoff/dunring.toml
CORNER  ?= tt
PYTHON  ?= python3
AT_FLAG := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

BENCHES := ring restart enlow ring_ceiling ring_floor section section_thd section_loaded cmfb ota ota_preset peakdet preset model loop

.PHONY: $(BENCHES) deps test check pending clean layout crossings crossings-mismatch trim logic flow

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# TRIM LOGIC FOR D_COSIM
# The ring deck loads the compiled logic from $ROOT/build. The wrapper goes first, so
# its timescale also covers the logic.
TRIM_VVP := build/dunring_trim.vvp
TRIM_RTL := rtl/dunring_trim_cosim.sv rtl/dunring_trim.sv

$(TRIM_VVP): $(TRIM_RTL)
	@mkdir -p build
	iverilog -g2012 -s dunring_trim_cosim -o $@ $(TRIM_RTL)

# ONE BENCH AT ONE CORNER
$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT_FLAG)

ring restart enlow model: $(TRIM_VVP)

# TRIM SEARCH
# The search runs inside the model bench, after the block runs that give the model its
# parameters, and is followed by the ring on transistors at the code found.
trim: deps $(TRIM_VVP)
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT_FLAG) --out build/trim/$(CORNER)

# DRAWN SECTION
# Magic exits cleanly on a script error, so the rule checks that a fresh GDS
# and LEF were written.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vdba.gds build/layout/vdba.lef doc/vdba_layout.png

build/layout/vdba.gds build/layout/vdba.lef &: layout/vdba.tcl cells/vdba.sp
	@mkdir -p build/layout
	rm -f build/layout/vdba.gds build/layout/vdba.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vdba.tcl > build/layout/magic.log 2>&1
	@test -f build/layout/vdba.gds -a -f build/layout/vdba.lef || { grep -i error build/layout/magic.log; exit 1; }

doc/vdba_layout.png: build/layout/vdba.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# CROSSINGS, outside CI
# Each block's shortest bench at the corners that the ranges allow beyond tt, ss and ff,
# then the whole circuit at every crossing at codes 0, 64 and 127. Figures are recorded in
# doc/crossings.rst.
CROSSINGS := crossings/crossings.toml
CROSSING_BLOCKS := section section_thd cmfb ota ota_preset peakdet preset
CROSSING_CORNERS := ss,ss_hot,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc

# Both commands run even when the first finds a miss, and the target fails at the end.
crossings: deps $(TRIM_VVP)
	status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BLOCKS) --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/blocks || status=1; \
	signoff sim $(CROSSINGS) ring --corner $(CROSSING_CORNERS) --at code=0,64,127 --samples 0 --out build/crossings/ring || status=1; \
	exit $$status

# The ring with ten fixed-seed mismatch samples at the four crossings that move res_high_po
# furthest, with the bench's fixed IREF (tracking=0) and with a bias generator's IREF (tracking=1).
MISMATCH_CORNERS := ss_low_rc,ss_hot,ff_high_rc,ff_cold

crossings-mismatch: deps $(TRIM_VVP)
	signoff sim $(CROSSINGS) ring --corner $(MISMATCH_CORNERS) --at tracking=0,1 --samples 10 --out build/crossings/mismatch

# TRIM LOGIC
logic:
	bash tb/run.sh $(CURDIR)/build/logic

flow:
	bash flow/run.sh

# MEASUREMENT TESTS
test: deps
	$(PYTHON) -m pytest -q tests

# WHOLE SIGN-OFF
check: test layout $(TRIM_VVP)
	signoff run $(CONFIG)
	signoff run signoff/vdba.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
