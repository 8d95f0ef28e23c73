# fracdelay-sizer

fracdelay-sizer designs the analog front end of a 9-bit pulse-position-modulation ADC on IHP SG13G2 with the 1.2 V sg13_lv devices, after the PPM ADC paper. A cascoded pMOS current source charges a MIM capacitor while START is high, a continuous-time comparator raises STOP when the ramp passes the input, and a 5-bit counter at 128 MHz with a 32-stage current-starved delay line measures the time from START to STOP. The Python package `fracdelay_sizer` derives every number from a few primary inputs, sizes the devices, renders the netlists and draws the layout.

## Getting started

On a fresh machine, from the repository's root:

    make setup signoff    # builds the netlists and the layout from source and signs off the converter
    make setup test       # sweeps the lookup tables, which the sizing tests read, and runs the tests

`make setup` makes a virtual environment in .venv and installs the package with its Python dependencies.

## What it needs

| Dependency | Used for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC, LVS, extraction and the specification's rows over corners |
| ngspice 45 with the kit's OSDI models | the lookup tables, the benches and the prediction check |
| Magic and Netgen | LVS and extraction, called by `signoff` |
| KLayout and its Python module `klayout` | the kit's PCells, the GDS writer and the kit's DRC |
| IHP SG13G2 under `$PDK_ROOT` (ihp-sg13g2) | device models, PCells and rules |
| Python 3.11 with numpy, scipy, jinja2, spicelib, laygo2 0.6.9, PyYAML, matplotlib, klayout, pytest | the package and its tests; laygo2 declares no dependencies and needs numpy, PyYAML and matplotlib to import |
| GNU make | the flow |

Every package named in the specification is served by the registries, so none is replaced.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which CI prints after every run.

## Flow

Each step reads the files of the step before it and writes its own under build/. The make targets call the package's command line, `python -m fracdelay_sizer --build build STEP`, whose steps are lut, size, netlists, layout and bless. Its step lookup reads one device off its table at a gm/ID (gm/ID lookup tables, doc/lut.md).

| Step | Command | Writes |
|---|---|---|
| Lookup tables | `make lut` (`JOBS=N` sweeps N at once, by default one per core) | build/lut/{device}_{process}_{temp}.npz, 30 tables |
| Sizing | `make size` | build/sizing/vtc_ramp.json and vtc_comparator.json, every device with the reasoning behind it and its predicted operating point at every corner, vtc.json, the converter made of the two, and dll_stage.json, one stage of the loop's delay line with its delay against Vc |
| Netlists | `make netlists` | build/cells/vtc_ramp.spice, vtc_comparator.spice and vtc.spice, the bench parameters build/cells/vtc_params.spice and the sizing tables build/doc/vtc-ramp-sizing.md and vtc-comparator-sizing.md |
| Layout | `make layout` | build/gds/vtc_ramp.gds; the comparator and the converter are not laid out yet, so benches that use them run on their schematics |
| Prediction check | `make check-predictions` | nothing; prints the stage delay, ramp slope, headroom and comparator gm that the tool predicts against ngspice at tt, and fails past 15 % |
| Sign-off | `make signoff` | build/signoff/vtc/report.json |

The netlists under cells/ and the sizing tables in doc/ are copied from build/ by `make bless`, a developer target that CI never runs, so that a rebuild from a clean checkout can be compared with them. `make size` sweeps the tables first, and keeps those that are current. The views and the datasheet are not built yet and stand on the pending list.

## Repository

| Folder | Contents |
|---|---|
| fracdelay_sizer/ | the package: the paper's numbers, kit access, the ngspice runner, sizing, netlists, layout and measurements |
| sizing/ | primary inputs and design choices of each block, and the nets that the layout keeps apart |
| cells/ | committed netlists, one folder per cell |
| benches/ | ngspice decks, one folder per block |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with the inputs that we wrote for them in tests/cases |
| runs/ | short reports of runs and studies, and the scripts that made them |
| doc/ | design notes and the review table |
