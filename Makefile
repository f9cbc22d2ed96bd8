# Truka make targets

CONFIG := signoff/truka.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: deps main test signoff sparam noise startup dc iip3-transient clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# S-parameters and noise figure at one corner
main: deps
	signoff sim $(CONFIG) sparam --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps
	signoff run $(CONFIG)

sparam noise startup dc: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# transistor two-tone run, outside CI
iip3-transient: deps
	signoff sim benches/iip3_transient.toml iip3 --corner tt
	signoff sim benches/iip3_transient.toml iip3 --corner slow_cold

clean:
	rm -rf build
