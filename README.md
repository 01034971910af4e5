# Wader

Wader draws matched layout primitives for SKY130 (sky130A) in Python with klayout.db, and builds from them a trimmed 12-bit differential R-2R ladder core that runs from 1.2 V. The core is meant for an audio-band DAC in a microcontroller that has no 2.7 V boost rail. Every generator writes the GDS and the SPICE netlist from one placement, so a unit that is placed is a unit that is netlisted.

The cells through layout and sign-off so far are the unit-resistor array `ra` (36 units of 20 kOhm), the switch bank `sw_bank` (the NMOS-led lvt switch legs of both ladders with their drivers, in one deep n-well) and two of its legs drawn alone (`sw_b0`, `sw_term`), `ra_ladder` with the 74 resistor units of both ladders wired as two R-2R ladders, and four current mirrors: `m14` (the mirror call as typed below), the trim DAC's sourcing mirror `trim_mirror`, and the weak-inversion trim units `trim_unit_8` and `trim_unit_5p6` (see `doc/mirror.rst`). The signed trim DAC `trim_dac`, its bias `trim_bias` and a test cell `trim_test` of one of each are built too (see `doc/trim.rst`). Three small array variants (`ra_rows`, `ra_narrow`, `ra_wide`) keep the two-row wiring and the narrowest and widest kit widths clean in the same run. The switch legs are sized by `python3 -m wader.sizing`, which simulates the drawn finger and writes `wader/legs.py` (see `doc/switch.rst`). The resistor arrays are wired by Wader's own channel router (`wader/router.py`, see `doc/router.rst`). Everything that is not built yet is listed in `signoff/pending`, and CI prints that list on every run.

## Set-up

Two commands, from a fresh clone on a machine with the tools below:

```
make signoff    # build every cell from source and run the sign-off
make test       # the tests (pytest)
```

Both install the Python package and its dependencies (klayout, gdstk, numpy, scipy, pytest) from PyPI on first use. CI runs `.ci/run`, which builds the cells, runs `make test`, prints `signoff/pending` and runs `signoff run signoff/r2r.toml` whole.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC in KLayout and Magic, LVS in netgen, extraction, benches over corners and mismatch, planted faults |
| Magic 8.3, netgen, KLayout | called by `signoff` |
| ngspice 45 | benches, and the tests that compare a bench with a hand calculation |
| sky130A under `$PDK_ROOT` | layers, rules, device models |

Sign-off is the machine's `signoff` command, configured in `signoff/r2r.toml`, which includes the locked specification `signoff/r2r.limits.toml`. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this release while `r2r_core` is being built.

## Commands

| Call | Does |
|---|---|
| `wader prim resarray --dev res_high_po --units 36 --centroid --guard ptap -o build/ra` | the unit-resistor array, written as `build/ra/ra.gds`, `ra.spice` and `ra.json` (the placement) |
| `wader prim ladderarray --dev res_high_po -o build/ra_ladder` | both ladders' resistor units in one row, wired by the router |
| `wader prim switchbank -o build/sw_bank` | the switch legs of both ladders, sized from `wader/legs.py`, in one deep n-well |
| `wader prim switch --leg b7 -o build/sw_b7` | one leg of the table alone, in its own deep n-well |
| `wader prim switch --fingers 2 --stack 4 --width 4.56 -o build/sw` | a leg of any size (P parallel paths of S fingers in series) |
| `wader check --rules build/ra` | the centroid and guard-ring rules on a built cell |
| `wader check build/ra` | sign-off DRC and LVS (by `signoff`), then the two rules |
| `wader prim mirror --dev nfet_01v8_lvt --w 2 --l 1 --ratio 1:4 --pattern ABBA --dummies 1 -o build/m14` | a current mirror of repeated unit transistors in common centroid |
| `wader prim trimdac -o build/trim` | the trim DAC, the trim bias and the test cell, each in its own folder under `build/trim` |
| `wader ladder`, `wader sim`, `wader trim`, `wader views` | not built yet; each says so and names its pending row |
| `python3 -m wader.sizing [--write]` | the leg sizing at ss and -20 °C; `--write` rewrites `wader/legs.py` |

Run as `python3 -m wader ...` in a clone, or as `wader ...` after `pip install -e .`.

The resistor array takes `--width` (a kit width: 0.35, 0.69, 1.41, 2.85 or 5.73 um) and `--length` in um. The defaults, 1.41 um by 85.505 um, give a 20 kOhm unit. `--groups NAME:COUNT,...` labels the units (by default two halves, `msb` and `lsb`), `--centroid` places every group in mirror pairs about the array's centre, `--dummies N` adds N dummy columns on each side, `--dummy-rows N` dummy rows, and `--rows N` splits the units into N rows. Every head is wired by the channel router. Bad input gets a one-line error that names the option, and nothing is written. The switch leg takes `--width` (the nfet finger), `--width-p` (default the sized pfet to nfet ratio), `--length-p` and `--length-n` (both 0.35 um, the length the table is sized at, or more). The bank takes `--dev` and `--length-p`, which must be the sized 0.35 um. The mirror takes a unit's `--w` and `--l` in um, `--ratio A:B` (reference to output units for each letter of the pattern), `--pattern` of A and B letters, `--dummies N` at each end of the row, `--split` for a drain pin on every output unit, and `--ref-stack N` for N series select switches between the diode node and the reference (nfet mirrors).

## Layout

| Folder | Contents |
|---|---|
| `wader/` | tech data, device drawing, placement, primitives, own checks, command line |
| `benches/` | ngspice testbenches and studies |
| `signoff/` | `r2r.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest; `tests/cases` holds inputs we write, `tests/fixtures` files from elsewhere, `tests/faults` the planted faults |
| `doc/` | design notes and the design review table |

The generators need no package that PyPI does not serve.
