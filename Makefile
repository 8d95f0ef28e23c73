# fracdelay-sizer flow; each step reads the previous step's files under build/

PYTHON ?= .venv/bin/python
BUILD := build
SIZER = $(PYTHON) -m fracdelay_sizer --build $(BUILD)
CELLS := vtc_ramp

.PHONY: all setup lut size netlists layout views signoff datasheet bless test check-predictions clean

all: netlists layout

setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

# JOBS=N runs N sweeps at once; the default is one on each core that make may use
lut:
	$(SIZER) lut $(if $(JOBS),--jobs $(JOBS))

$(BUILD)/sizing/vtc.json: sizing/vtc.toml sizing/dll.toml signoff/vtc.limits.toml fracdelay_sizer/sizing.py \
		fracdelay_sizer/paper.py fracdelay_sizer/lut.py fracdelay_sizer/noise_terms.py fracdelay_sizer/stage.py \
		$(wildcard $(BUILD)/lut/*.npz)
	$(SIZER) size

size: lut $(BUILD)/sizing/vtc.json

netlists: size
	$(SIZER) netlists

layout: size
	$(SIZER) layout $(CELLS)

views:
	@echo "views are not built yet (pending rows views:*)" >&2; exit 1

signoff: netlists layout
	signoff run signoff/vtc.toml

datasheet:
	@echo "the datasheet is not built yet (pending row views:vtc_datasheet)" >&2; exit 1

# Developer target, never run in CI: copies the rebuilt netlists over the committed ones.
# The tool's stage delay, ramp slope, headroom and comparator gm against ngspice at tt, within 15 %. The noise
# bench's figure from the last sign-off, where there is one, is printed beside the predicted ramp noise.
NOISE_RUN = $(BUILD)/signoff/vtc/spec/noise/tt
check-predictions: netlists
	$(PYTHON) -m fracdelay_sizer.predictions --build $(BUILD) $(if $(wildcard $(NOISE_RUN)),--noise $(NOISE_RUN))

bless: netlists
	$(SIZER) bless

# The sizing tests read the lookup tables, so they are swept first
test: lut
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
