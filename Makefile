CONFIG := signoff/lizard_quad.toml
PYTHON ?= python3

APT_TOOLS := make verilator iverilog

.PHONY: setup test lock loop osc model settle hold logic flow pump pump-params start trim iq vc-monitor crossings noise-corners noise-check signoff signoff-0p15 \
	model-params sizing plots phase-noise iq-plot logic-layout wire-load-report datasheet clean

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

flow: setup
	signoff sim $(CONFIG) flow --corner tt

pump: setup
	signoff sim $(CONFIG) pump --corner tt

pump-params: setup
	signoff sim $(CONFIG) pump_params --corner tt

start: setup
	signoff sim $(CONFIG) start --corner tt

trim: setup
	signoff sim $(CONFIG) trim --corner tt

iq: setup
	signoff sim $(CONFIG) iq --corner tt

vc-monitor: setup
	signoff sim $(CONFIG) vc_monitor --corner tt

# CORNER CROSSINGS
# Each block's shortest bench at the pairings of process, supply, temperature and passives that
# the sign-off corners leave out (doc/crossings.md).
crossings: setup
	$(PYTHON) -m benches.crossings run

# RANDOM JITTER AT TT AND FF
noise-corners: setup
	signoff sim $(CONFIG) noise_corners --corner tt
	signoff sim $(CONFIG) noise_corners --corner ff

# CHECK OF THE RING NOISE METHOD
noise-check: setup
	signoff sim $(CONFIG) noise_check --corner tt

# SIGN-OFF: every bench at every corner
signoff: setup
	signoff run $(CONFIG)

# Sign-off runs at the doubled wire load; this is every bench again at 0.15 fF.
signoff-0p15: setup
	signoff run $(CONFIG) -D wire_load=0p15 --out build/signoff/wire_load_0p15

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

# The newest iq run at tt unless RUN names a run folder (build/signoff/NAME/spec/iq/CORNER).
iq-plot:
	$(PYTHON) -m benches.plots iq $(RUN)

# The klayout module lives in the EDA tools' own Python, not in python3.
logic-layout:
	$(or $(PYTHON_EXE),$(error PYTHON_EXE must name the Python that has the klayout module)) \
		flow/layout.py doc/plots/logic_layout.png

# RUNS holds LOAD=NAME=FOLDER, one for each signoff output folder (LOAD 0p15 or 0p30); a later
# folder replaces an earlier one's figures of a bench at a corner.
wire-load-report:
	$(PYTHON) -m benches.wire_load_report collect $(RUNS)
	$(PYTHON) -m benches.wire_load_report write

# RUNS holds LABEL=FOLDER, one for each signoff output folder at 0.3 fF; a later folder replaces an
# earlier one's figures of a bench at a corner.
datasheet:
	$(PYTHON) -m benches.datasheet collect $(RUNS)
	$(PYTHON) -m benches.datasheet write

clean:
	rm -rf build
