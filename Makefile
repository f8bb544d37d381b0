CONFIG  := signoff/dunring.toml
CORNER  ?= tt
PYTHON  ?= python3
AT_FLAG := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: ring ota cmfb section peakdet test check pending clean

# ONE BENCH AT ONE CORNER
ring ota cmfb section peakdet:
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT_FLAG)

# MEASUREMENT TESTS
test:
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
