PYTHON ?= python3
STAMP := build/.installed
SOURCES := $(wildcard wader/*.py)

.PHONY: all cells signoff test rules mc-full clean

all: cells

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

RESARRAY := $(PYTHON) -m wader prim resarray --dev res_high_po

# the switch bank of both ladders, and two legs alone so the primitive is signed off by itself
SINGLE_LEGS := b0 term
SWITCHES := build/sw_bank/sw_bank.gds $(foreach leg,$(SINGLE_LEGS),build/sw_$(leg)/sw_$(leg).gds)

MIRROR := $(PYTHON) -m wader prim mirror
MIRRORS := build/m14/m14.gds build/trim_mirror/trim_mirror.gds \
	build/trim_unit_8/trim_unit_8.gds build/trim_unit_5p6/trim_unit_5p6.gds

cells: build/ra/ra.gds build/ra_rows/ra_rows.gds build/ra_narrow/ra_narrow.gds build/ra_wide/ra_wide.gds \
	build/ra_ladder/ra_ladder.gds $(SWITCHES) $(MIRRORS) build/trim/trim_dac/trim_dac.gds

# both ladders' resistors, interleaved and wired by the router
build/ra_ladder/ra_ladder.gds: $(STAMP) $(SOURCES)
	$(PYTHON) -m wader prim ladderarray --dev res_high_po -o build/ra_ladder

# mirrors: the call as typed, the trim DAC's sourcing mirror and the weak-inversion trim units

build/m14/m14.gds: $(STAMP) $(SOURCES)
	$(MIRROR) --dev nfet_01v8_lvt --w 2 --l 1 --ratio 1:4 --pattern ABBA --dummies 1 -o build/m14

build/trim_mirror/trim_mirror.gds: $(STAMP) $(SOURCES)
	$(MIRROR) --dev pfet_01v8_lvt --w 2 --l 12 --ratio 1:1 --pattern ABBA --dummies 1 -o build/trim_mirror

build/trim_unit_8/trim_unit_8.gds: $(STAMP) $(SOURCES)
	$(MIRROR) --dev nfet_01v8_lvt --w 0.535 --l 6 --ratio 1:4 --pattern BAB --dummies 1 --split --ref-stack 2 \
		-o build/trim_unit_8

build/trim_unit_5p6/trim_unit_5p6.gds: $(STAMP) $(SOURCES)
	$(MIRROR) --dev nfet_01v8_lvt --w 0.505 --l 12 --ratio 1:4 --pattern BAB --dummies 1 --split --ref-stack 2 \
		-o build/trim_unit_5p6

# the signed trim DAC, its bias and a test cell of one of each
build/trim/trim_dac/trim_dac.gds: $(STAMP) $(SOURCES)
	$(PYTHON) -m wader prim trimdac -o build/trim

# switch legs sized by wader/legs.py
build/sw_bank/sw_bank.gds: $(STAMP) $(SOURCES)
	$(PYTHON) -m wader prim switchbank -o build/sw_bank

define SWITCH_RULE
build/sw_$(1)/sw_$(1).gds: $$(STAMP) $$(SOURCES)
	$$(PYTHON) -m wader prim switch --leg $(1) -o build/sw_$(1)
endef
$(foreach leg,$(SINGLE_LEGS),$(eval $(call SWITCH_RULE,$(leg))))

build/ra/ra.gds: $(STAMP) $(SOURCES)
	$(RESARRAY) --units 36 --centroid --guard ptap -o build/ra

# variants that keep the other widths and the two-row wiring clean
build/ra_rows/ra_rows.gds: $(STAMP) $(SOURCES)
	$(RESARRAY) --units 8 --rows 2 --dummy-rows 1 --centroid --guard ptap -o build/ra_rows

build/ra_narrow/ra_narrow.gds: $(STAMP) $(SOURCES)
	$(RESARRAY) --units 4 --width 0.35 --length 10 --centroid --guard ptap -o build/ra_narrow

build/ra_wide/ra_wide.gds: $(STAMP) $(SOURCES)
	$(RESARRAY) --units 4 --width 5.73 --length 10 --centroid --guard ptap -o build/ra_wide

rules: cells
	for cell in ra ra_rows ra_narrow ra_wide ra_ladder m14 trim_mirror trim_unit_8 trim_unit_5p6 \
		trim/trim_dac trim/trim_bias trim/trim_test sw_bank sw_b0 sw_term; do $(PYTHON) -m wader check --rules build/$$cell || exit 1; done

signoff: cells
	signoff run signoff/r2r.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

mc-full:
	@echo "make mc-full: the 400-sample run needs r2r_core, which is not built yet (brief:run:mc_full)" >&2
	@exit 1

clean:
	rm -rf build
