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

# run the transistor two-tone outside CI, a folder a corner
IIP3_CORNERS := tt slow_cold fast_cold

iip3-transient: deps
	for corner in $(IIP3_CORNERS); do \
		signoff sim benches/iip3_transient.toml iip3 --corner $$corner --out build/iip3/$$corner || exit 1; \
	done

clean:
	rm -rf build
