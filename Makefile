# Truka make targets

CONFIG := signoff/truka.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := build/venv

# run the benches' scripts in the project's own environment
# The operating system's Python refuses packages outside a virtual environment, so they go into build/venv.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORES := cb_core cascode_core bias_mirror ptat_core
GDS := $(patsubst %,build/gds/%.gds,$(CORES))
LEF := $(patsubst %,build/lef/%.lef,$(CORES))

.PHONY: deps main test layout snapshots signoff sparam noise startup dc powerdown model datasheet touchstone iip3-transient p1db breakdown-mismatch crossings clean

deps: $(VENV)/requirements.txt

# make the environment from the interpreter itself, not from a link or shim that may not last
$(VENV)/requirements.txt: requirements.txt
	rm -rf $(VENV)
	"$$($(PYTHON) -c 'import os, sys; print(os.path.realpath(sys.executable))')" -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# run S-parameters and noise figure at one corner
main: deps layout
	signoff sim $(CONFIG) sparam noise --corner $(CORNER)

test: deps
	$(VENV)/bin/python -m pytest -v tests

# draw each core in Magic with its LEF abstract, then add EXTBlock over its rppd bodies
layout: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: layout/%.tcl layout/draw.tcl layout/add_extblock.py
	mkdir -p build/gds build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/add_extblock.py build/gds/$*.gds

# picture each core for the documents
snapshots: $(GDS)
	for core in $(CORES); do \
		klayout -zz -r layout/snapshot.py -rd gds=build/gds/$$core.gds -rd png=doc/layout_$$core.png || exit 1; \
	done

signoff: deps layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

sparam noise startup dc powerdown model: deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# simulate every corner on the extracted cores, then plot the datasheet's curves from that run
ALL_CORNERS := tt,slow_cold,slow_hot,fast_hot,fast_cold

datasheet: deps layout
	rm -rf build/datasheet
	# signoff sim exits 1 on a missed row as well as on a failed run, and the plots read every file that they draw
	signoff sim $(CONFIG) sparam noise model --corner $(ALL_CORNERS) --samples 0 -j 5 --out build/datasheet \
		|| echo "datasheet: signoff sim reported a missed row or a failed run; see its output above"
	$(VENV)/bin/python doc/plots.py build/datasheet doc

# write each corner's S-parameters in both gain modes as Touchstone for system simulation
touchstone: deps layout
	rm -rf build/touchstone-run build/touchstone
	signoff sim $(CONFIG) sparam --corner $(ALL_CORNERS) --samples 0 -j 5 --out build/touchstone-run
	mkdir -p build/touchstone
	for corner in $$(echo $(ALL_CORNERS) | tr , ' '); do \
		{ echo "! Truka S-parameters at $$corner, gain_low low, extracted cores, from make touchstone"; \
		  cat build/touchstone-run/spec/sparam/$$corner/sparam.s2p; } > build/touchstone/truka_$$corner.s2p || exit 1; \
		{ echo "! Truka S-parameters at $$corner, gain_low high, extracted cores, from make touchstone"; \
		  cat build/touchstone-run/spec/sparam/$$corner/sparam_low.s2p; } > build/touchstone/truka_$${corner}_low_gain.s2p || exit 1; \
	done

# run the transistor two-tone outside CI, by default at the corners that the datasheet compares with the model
# GAIN_MODE=1 takes the low-gain mode.
IIP3_CORNERS ?= tt,slow_cold,fast_cold
GAIN_MODE ?= 0

iip3-transient: deps layout
	signoff sim benches/iip3_transient.toml iip3 --corner $(IIP3_CORNERS) --at gain_mode=$(GAIN_MODE) -j 5 \
		--out build/iip3-mode$(GAIN_MODE)

# run the one-tone compression sweep outside CI, in both gain modes
P1DB_CORNERS ?= tt,slow_cold

p1db: deps layout
	signoff sim benches/p1db.toml p1db --corner $(P1DB_CORNERS) -j 2 --out build/p1db

# run dc and powerdown over 20 seeded mismatch samples at each process, outside CI
breakdown-mismatch: deps layout
	signoff sim benches/breakdown_mismatch.toml dc powerdown -j 4 --out build/breakdown-mismatch

# run every bench once at the crossings of process, supply and temperature, outside CI
crossings: deps layout
	signoff sim benches/crossings.toml sparam noise startup dc powerdown -j 4 --out build/crossings

clean:
	rm -rf build
