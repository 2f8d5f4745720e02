# Kulla-taper anti-alias filter

PYTHON ?= python3
SIGNOFF ?= signoff
# the layout scripts need the klayout module and the kit's PCells
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LEAVES := aaf_opamp aaf_divider aaf_ladder aaf_trim
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout capacitance plot figures records function crossings transients sampled port test unit signoff clean

all: function

# regenerate the unit-cell netlists of the divider, ladder and trim bank
netlists:
	$(PYTHON) circuits/write_units.py

# drawn core leaves in build/gds, with the project's own rule measurements
layout:
	$(KLAYOUT_PYTHON) layout/aaf_core.py
	$(KLAYOUT_PYTHON) layout/rules.py $(foreach cell,$(LEAVES),build/gds/$(cell).gds)

# wiring capacitance of the ladder nodes at codes 0, 7 and 15, from the extracted ladder and trim bank
capacitance: layout
	$(SIGNOFF) extract signoff/aaf_core.toml aaf_ladder aaf_trim
	$(PYTHON) layout/node_capacitance.py build/extracted/aaf_ladder.spice build/extracted/aaf_trim.spice

# layout plot for the documents
plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py

# datasheet plots from the last sign-off run of the filter
figures:
	$(PYTHON) doc/plots.py --runs build/signoff/aaf/spec --out doc

# long records on the real-number model, from the model bench's parameters at each corner
records:
	$(SIGNOFF) sim signoff/aaf.toml model --samples 0
	$(PYTHON) model/records.py --runs build/signoff/aaf.sim.model/spec/model --out build/records

# whole filter from power-up at the typical corner
function: layout
	$(SIGNOFF) sim signoff/aaf.toml function --corner tt

# block benches at the crossings of the supply, temperature and process ranges, outside CI
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml

# power-up, trim code step and overload recovery at the typical corner on the extracted core, for the datasheet
transients: layout
	$(SIGNOFF) sim characterisation/characterisation.toml power_up --corner tt
	$(SIGNOFF) sim characterisation/characterisation.toml code_step --corner tt
	$(SIGNOFF) sim characterisation/characterisation.toml overload --corner tt
	$(SIGNOFF) sim characterisation/characterisation.toml overload --corner tt --at amplitude=0.3

# folded noise read where the ADC samples, to 1 GHz and by source, on the extracted core at tt, outside CI
sampled: layout
	$(SIGNOFF) sim characterisation/characterisation.toml sampled --corner tt

# tapered against untapered ladder on schematic .noise, outside CI
port:
	$(SIGNOFF) sim characterisation/characterisation.toml taper --corner tt --schematic
	$(SIGNOFF) sim characterisation/characterisation.toml taper --corner ss_hot_low --schematic

unit:
	$(PYTHON) -m pytest -v tests

# the configurations run side by side, each into its own log, shown in order when both are done
signoff:
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: unit layout signoff

clean:
	rm -rf build spec
