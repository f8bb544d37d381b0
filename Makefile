CONFIG  := signoff/dunring.toml
CORNER  ?= tt
PYTHON  ?= python3
AT_FLAG := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

BENCHES := ring ring_ceiling ring_floor section section_thd cmfb ota peakdet

.PHONY: $(BENCHES) deps test check pending clean

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# ONE BENCH AT ONE CORNER
$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT_FLAG)

# MEASUREMENT TESTS
test: deps
	$(PYTHON) -m pytest -q tests

# WHOLE SIGN-OFF
check: test
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
