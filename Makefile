# Truka make targets

CONFIG := signoff/truka.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: deps main test signoff sparam noise startup dc iip3-transient breakdown-mismatch crossings clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# run S-parameters and noise figure at one corner
main: deps
	signoff sim $(CONFIG) sparam noise --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps
	signoff run $(CONFIG)

sparam noise startup dc: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# run the transistor two-tone outside CI, at every corner
IIP3_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot

iip3-transient: deps
	signoff sim benches/iip3_transient.toml iip3 --corner $(IIP3_CORNERS) -j 5 --out build/iip3

# run dc over 20 seeded mismatch samples at each process, outside CI
breakdown-mismatch: deps
	signoff sim benches/breakdown_mismatch.toml dc -j 4 --out build/breakdown-mismatch

# run every bench once at the crossings of process, supply and temperature, outside CI
crossings: deps
	signoff sim benches/crossings.toml sparam noise startup dc -j 4 --out build/crossings

clean:
	rm -rf build
