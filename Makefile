PYTHON ?= python3
CONFIG := signoff/lagwell.toml
TYP := tt_27C_3v0

.PHONY: all tables spikes prepare typ test signoff cells sensitivity crossings core-gds core-extracted nodesets core-png datasheet model model-records coupling

all: tables spikes

tables:
	$(PYTHON) -m lagwell.tables tables

spikes:
	$(PYTHON) -m lagwell.spikes benches/spike_train_200ms.inc 6 0.2
	$(PYTHON) -m lagwell.spikes benches/spike_train_100ms.inc 11 0.1

# what every channel bench includes: the spike trains, the extracted core and the nodesets
prepare: spikes nodesets

typ: prepare
	signoff sim $(CONFIG) impulse spikes --corner $(TYP) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

cells:
	$(PYTHON) benches/cells/cmbreak.py build/cells
	for deck in benches/cells/*_tb.sp; do echo "== $$deck"; ngspice -b $$deck | grep ' = '; done

CORNER ?= $(TYP)
sensitivity:
	$(PYTHON) benches/sensitivity.py build/sensitivity/$(CORNER) $(CORNER)

crossings:
	$(PYTHON) benches/crossings.py -j 4

core-gds:
	$(PYTHON) layout/core_gds.py build/core_gds
	$(PYTHON) layout/core_netlist.py build/core_gds/lagwell_core.sp

# signoff's extraction with the drawn wells' capacitance added
core-extracted: core-gds
	signoff extract layout/magic_extract.toml
	$(PYTHON) layout/core_extracted.py

# nodesets for the channel benches, from the schematic and the extracted core
nodesets: core-extracted
	$(PYTHON) -m lagwell.nodeset build/nodeset

# the model's parameter sets at the 27 grid points, from the schematics, JOBS runs at a time
JOBS ?= 4
model:
	$(PYTHON) -m lagwell.characterise build/model -j $(JOBS)

# the model's long records at the three corners (10 s spike train, THD of L2 against level, L2 noise)
model-records:
	$(PYTHON) -m lagwell.records build/model

# largest coupling onto the integrating nodes, and each pair's balance, from the extracted core
coupling: core-extracted
	$(PYTHON) -m lagwell.coupling build/core_gds/lagwell_core_extracted.spice

core-png: core-gds
	$(PYTHON_EXE) layout/core_png.py build/core_gds/lagwell_core.gds doc/core_layout.png

# from the sign-off runs in build/signoff and the model's files in build/model
datasheet:
	$(PYTHON) -m lagwell.datasheet
