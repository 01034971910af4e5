PYTHON ?= python3
STAMP := build/.installed
SOURCES := $(wildcard wader/*.py)

.PHONY: all cells signoff test rules mc-full clean

all: cells

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

cells: build/ra/ra.gds

build/ra/ra.gds: $(STAMP) $(SOURCES)
	$(PYTHON) -m wader prim resarray --dev res_high_po --units 36 --centroid --guard ptap -o build/ra

rules: cells
	$(PYTHON) -m wader check --rules build/ra

signoff: cells
	signoff run signoff/r2r.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

mc-full:
	@echo "make mc-full: the 400-sample run needs r2r_core, which is not built yet (brief:run:mc_full)" >&2
	@exit 1

clean:
	rm -rf build
