# Truka make targets

CONFIG := signoff/truka.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: deps main test signoff sparam noise startup dc iip3-transient clean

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

clean:
	rm -rf build
