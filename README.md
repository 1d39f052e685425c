# Pegab

Pegab draws analog layout primitives for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). Every transistor and tap is a PCell of the kit's SG13_dev library, placed through `klayout -zz -r`. Pegab draws the finger pattern, the dummies, the gate and source straps, the Metal2 pins and the guard ring around them, and writes the xschem wrapper schematic that matches each layout. The primitives are current mirrors, differential pairs, interdigitated and common-centroid arrays, and substrate and n-well rings. Their datasheet is `doc/primitives.rst`.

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
| `make netlists` | `build/netlists/CELL.spice` from the committed wrappers, and `build/benches/NAME.spice` from the testbenches |
| `make rules` | the guard-ring rule on every built layout that holds devices |
| `make klvs` | the kit's KLayout LVS deck on every size, read from its LVS database |
| `make unit` | the pytest suite |
| `make sizes` | `blocks/predriver/sizes.toml`, the output-stage sizes from `blocks/predriver/targets.toml` and an ngspice sweep (see `doc/sizing.rst`) |
| `make pictures` | the layout pictures in `doc/`, rendered by KLayout |

## Adding a size

Sizes are listed once, in `cells/sizes.toml`. After you add an entry, run `make layouts`, copy the new wrapper from `build/wrappers` to `cells/wrappers`, regenerate the benches with `$PYTHON_EXE -m pegab.benches`, and add the cell and its rows to `signoff/primitives.toml`. Wrappers, parametric array schematics and benches are generated files, and sign-off's `rebuilt` check fails when a committed copy differs from the one just built.

## Using the library

A layout script runs under `klayout -zz -r` with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, because the kit's PCells are found only there:

```python
from pegab import device, primitives

layout = device.new_layout()
mirror = primitives.current_mirror(layout, "bias_mirror", "nmos", finger_width=2.0,
                                   length=1.0, ratio=4, unit_fingers=2)
print(mirror.pin_boxes["OUT"], mirror.ring.area_um2)

pair = primitives.diff_pair(layout, "input_pair", finger_width=2.0, length=1.0, units=4)
layout.write("bias_mirror.gds")
```

The pins are Metal2 boxes labelled in the top cell (REF, OUT, S and B for a mirror; INP, INN, DP, DN, TAIL and B for a pair; G1.., D1.., S and B for an array), and `mirror.ring` gives the area and perimeter of the guard ring, which the wrapper's ptap1 or ntap1 instance carries. `primitives.interdigitated_array`, `primitives.common_centroid_array` and `primitives.ring_cell` draw the other types.

## Repository

| folder | contents |
| --- | --- |
| `pegab/` | the library (`kit`, `device`, `route`, `guard`, `pattern`, `primitives`, `rules`, `klvs`) and the build scripts |
| `pegab/rf/` | the drain-current relations of the amplifier classes, and the RF measurements that the pre-driver's benches run as post scripts (`python -m pegab.rf.measure KIND`, see `doc/measurement.rst`) |
| `blocks/predriver/` | the pre-driver's sizing script, its targets and the sizes it writes |
| `cells/` | the size table, the parametric mirror schematics and symbols, the generated array and pair schematics (`generated/`) and the generated wrappers |
| `benches/` | xschem testbenches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes and `faults/` for planted faults |
| `doc/` | datasheets and the design review table |
