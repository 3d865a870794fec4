CONFIG := signoff/lizard_quad.toml
PYTHON ?= python3

.PHONY: test lock loop osc pump signoff sizing plots clean

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB: whole transistor loop settling at typical
lock:
	signoff sim $(CONFIG) lock --corner tt

loop:
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

pump:
	signoff sim $(CONFIG) pump --corner tt

# SIGN-OFF: every bench at every corner
signoff:
	signoff run $(CONFIG)

# GENERATED
sizing:
	$(PYTHON) -m benches.sizing doc/sizing.md

plots:
	$(PYTHON) -m benches.plots

clean:
	rm -rf build
