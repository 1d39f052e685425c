# Pegab

Pegab draws analog layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). Every transistor and tap is a PCell of the kit's SG13_dev library, placed through `klayout -zz -r`. Pegab draws the finger pattern, the dummies, the gate and source straps, the Metal2 pins and the guard ring around them, and writes the xschem wrapper schematic that matches each layout. The primitives are current mirrors, differential pairs, interdigitated and common-centroid arrays, and substrate and n-well rings. Their datasheet is `doc/primitives.rst`.

The first block built on the library is a differential class-AB pre-driver (`blocks/predriver/`), which drives 100 ohm at 100 MHz from 3.3 V with an enable pin. Its schematic is written from a Python description with the kit's symbols. Its datasheet is `doc/predriver.rst` and its study is `doc/predriver_study.rst`.

## Commands

You need the ihp-sg13g2 kit under `$PDK_ROOT`, a Python with `klayout.db` in `$PYTHON_EXE`, and KLayout, xschem, ngspice, Magic, Netgen and `signoff` on the PATH. `signoff` is the project's sign-off tool, and the project cannot be signed off without it.

| command | what it does |
| --- | --- |
| `make` | builds every layout and netlist from source and runs every sign-off configuration |
| `make test` | runs the unit tests (it makes `.venv` with pytest on first use), the guard-ring rule and the kit's KLayout LVS on every built layout, and then the same sign-off runs |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds one row with its reason for every item of the project that is not built or not met yet. CI runs `.ci/run`, which calls `make test` and prints that list.

The parts of the build can be run alone:

| target | output |
| --- | --- |
| `make layouts` | `build/gds/CELL.gds`, the ring report `build/layout/CELL.json`, and the generated schematics in `build/wrappers` and `build/generated/cells` |
| `make netlists` | `build/netlists/CELL.spice` from the committed wrappers and the pre-driver's schematic, `build/benches/NAME.spice` from the testbenches, and fresh copies of the generated files under `build/generated/` for sign-off's `rebuilt` check |
| `make rules` | the guard-ring rule on every built layout that holds devices |
| `make klvs` | the kit's KLayout LVS deck on every size, read from its LVS database |
| `make unit` | the pytest suite |
| `make sizes` | `blocks/predriver/sizes.toml`, the output-stage sizes from `blocks/predriver/targets.toml` and an ngspice sweep (see `doc/sizing.rst`) |
| `make schematics` | the pre-driver's xschem schematics and symbols in `blocks/predriver/` and its testbenches `benches/predriver_*.sch`, written from `blocks/predriver/predriver.py` and `blocks/predriver/benches.py` (committed) |
| `make pictures` | the layout pictures in `doc/`, rendered by KLayout |
| `make plots` | the datasheet's plots `doc/predriver_*.png`, drawn with matplotlib from the records of the last `signoff run signoff/predriver.toml` (committed) |
| `make routes` | the architecture study's route netlists `blocks/predriver/routes/*.spice` from their descriptions, and the study's benches on `ROUTE` (default route3) at the three corners, in `build/routes` |
| `make crossings` | the pre-driver's dc, ac, enable and p1db benches at the crossings of the specification's ranges (`signoff/predriver_crossings.toml`), in `build/crossings` |

## Using the library

A layout script runs under `klayout -zz -r`. KLayout finds the kit's PCells only when `KLAYOUT_PATH` points at the kit's klayout folder, and it imports Pegab only when `KLAYOUT_PYTHONPATH` names the folder that holds the `pegab` package. Save this script as `bias_mirror.py` in the root of your clone:

```python
from pegab import device, primitives

layout = device.new_layout()
mirror = primitives.current_mirror(layout, "bias_mirror", "nmos", finger_width=2.0,
                                   length=0.45, ratio=4, unit_fingers=2)
print("OUT pin", mirror.pin_boxes["OUT"], "ring area", mirror.ring.area_um2, "um2")
for label, size in mirror.devices.items():
    print(label, size.fingers, "fingers,", size.width, "um wide, L", size.length, "um")

replica = primitives.current_mirror(layout, "replica_mirror", "pmos", finger_width=3.625,
                                    length=0.40, ratio=20, unit_fingers=4, rows=2)
pair = primitives.diff_pair(layout, "input_pair", finger_width=2.0, length=0.45, units=4)
layout.write("bias_mirror.gds")
```

Then run it from the same folder:

```console
$ export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$PWD
$ klayout -zz -r bias_mirror.py
```

The pins are Metal2 boxes labelled in the top cell (REF, OUT, S and B for a mirror; INP, INN, DP, DN, TAIL and B for a pair; G1.., D1.., S and B for an array). `mirror.devices` gives the size of every device as drawn, and `mirror.ring` gives the area and perimeter of the guard ring, which the wrapper's ptap1 or ntap1 instance carries. `rows` folds a wide mirror or interdigitated array into rows of equal length. `primitives.interdigitated_array`, `primitives.common_centroid_array` and `primitives.ring_cell` draw the other types.

Every parameter is checked against the kit's limits before anything is drawn, and a size outside them stops the script with a message that names the limit. The ranges of the hv devices are below. `$PYTHON_EXE -m pegab.limits` prints them from the kit's technology data.

| parameter | NMOS (nmosHV) | PMOS (pmosHV) | step |
| --- | --- | --- | --- |
| finger width | 0.3 to 10 um | 0.3 to 10 um | 0.005 um |
| length | 0.45 to 10 um | 0.4 to 10 um | 0.005 um |
| fingers in one row, dummies included | 1 to 100 | 1 to 100 | 1 |
| guard ring width | at least 0.78 um (ptap) | at least 1 um (ntap) | 0.005 um |
| ring cell hole, width and height | over 0 um | over 0 um | 0.005 um |

Counts are whole numbers. A unit is an even number of fingers, a mirror ratio and a row count are at least 1, a pair has 2 units a side in one row or an even number from 4 on, and an array holds 1 to 8 devices. A cell name starts with a letter, holds only letters, digits and underscores, and is unique in the layout.

## Adding a size

Sizes are listed once, in `cells/sizes.toml`. Wrappers, parametric array schematics, benches and `signoff/primitives.toml` are generated from it, and sign-off's `rebuilt` check fails when a committed copy differs from the one just built. To add a size:

1. Add an entry under its kind in `cells/sizes.toml`. A mirror takes `name`, `polarity`, `finger_width`, `length`, `ratio`, `unit_fingers`, `iref_ua` and optionally `rows`. A pair takes `name`, `finger_width`, `length`, `units` and `itail_ua`. An interdigitated array takes `name`, `polarity`, `finger_width`, `length`, `devices`, `units`, `iref_ua` and optionally `rows`. A common-centroid array takes `name`, `polarity`, `finger_width`, `length`, `devices`, `rows`, `columns` and `iref_ua`, and a ring cell takes `name`, `kind`, `width` and `height`.
2. Run `make layouts`. It checks the entry against the kit's limits, draws `build/gds/CELL.gds` and writes the wrapper `build/wrappers/CELL.sch`.
3. Copy the wrapper with `cp build/wrappers/CELL.sch cells/wrappers/`.
4. Regenerate the benches with `$PYTHON_EXE -m pegab.benches` and the sign-off configuration with `$PYTHON_EXE -m pegab.configs`. The configuration gets the cell and its bench rows: `CELL_matched`, `CELL_half`, `CELL_matched_sigma` and `CELL_matched_worst` for a mirror, `CELL_dN`, `CELL_dN_sigma` and `CELL_dN_worst` for device N of an array, and `CELL_offset`, `CELL_offset_sigma`, `CELL_offset_worst` and `CELL_cdrain` for a pair. A ring cell gets no bench row.
5. Run `make netlists`, which netlists every wrapper and bench.
6. Run `make rules klvs` and then `signoff run signoff/primitives.toml`. A ring cell needs a `primitives:lvs:CELL` row in `signoff/pending`, because signoff's LVS refuses a schematic that holds no device.
7. Commit the table, the wrapper, the benches and the configuration.

## Repository

| folder | contents |
| --- | --- |
| `pegab/` | the library (`kit`, `limits`, `device`, `route`, `guard`, `pattern`, `primitives`, `rules`, `klvs`) and the build scripts (`build_layouts`, `wrappers`, `benches`, `configs`) |
| `pegab/rf/` | the drain-current relations of the amplifier classes, and the RF measurements that the pre-driver's benches run as post scripts (`python -m pegab.rf.measure KIND`, see `doc/measurement.rst`) |
| `blocks/predriver/` | the pre-driver's description (`predriver.py`), its generated schematics and symbols, the bench generator, the enable study script, the datasheet's plot script, and the sizing script with its targets and the sizes it writes |
| `cells/` | the size table, the parametric mirror schematics and symbols, the generated array and pair schematics (`generated/`) and the generated wrappers |
| `benches/` | xschem testbenches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes and `faults/` for planted faults |
| `doc/` | datasheets and the design review table |
