CONFIG := signoff/lizard_quad.toml
PYTHON ?= python3

APT_TOOLS := make verilator iverilog

.PHONY: setup test lock loop osc model settle hold logic pump signoff model-params sizing plots phase-noise clean

# SET-UP
# The pinned Python packages go into whichever python3 runs make, which is also the one the
# command benches start. The tools come from apt where the machine does not have them.
setup:
	@for tool in $(APT_TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && apt-get install -y -q $$missing; fi
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# MAIN JOB: whole transistor loop settling at typical
lock: setup
	signoff sim $(CONFIG) lock --corner tt

loop: setup
	signoff sim $(CONFIG) loop --corner tt

osc: setup
	signoff sim $(CONFIG) osc --corner tt

model: setup
	signoff sim $(CONFIG) model --corner tt

settle: setup
	signoff sim $(CONFIG) settle --corner tt

hold: setup
	signoff sim $(CONFIG) hold --corner tt

logic: setup
	signoff sim $(CONFIG) logic --corner tt

pump: setup
	signoff sim $(CONFIG) pump --corner tt

# SIGN-OFF: every bench at every corner
signoff: setup
	signoff run $(CONFIG)

# GENERATED
# The cocotb bench runs on these sets, and the model bench fails when one no longer fits its corner.
model-params: setup
	$(PYTHON) -m model.params tt ss ff

sizing:
	$(PYTHON) -m benches.sizing doc/sizing.md

plots:
	$(PYTHON) -m benches.plots

# The newest model run at ss unless RUN names a run folder (build/signoff/NAME/spec/model/ss).
phase-noise:
	$(PYTHON) -m benches.plots phase-noise $(RUN)

clean:
	rm -rf build
