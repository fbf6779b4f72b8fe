# sagprim

sagprim is a Python library of analog layout primitives for SKY130 and IHP SG13G2. Device cells come from each kit's own generators (Magic on SKY130, the SG13_dev PCells under KLayout on SG13G2), and placement, wiring, rings and labels are drawn with klayout.db. The first block is `scamp`, a two-stage fully differential switched-capacitor amplifier for a pipeline ADC stage, and a programmable-gain stage `pga` follows from the same parts.

So far the library holds the kit layer, device generation, the input pair (`diffpair`, with its `guardring`), the cascoded mirror (`mirror`) and the MIM capacitor array (`caparray`) on both kits, with our own layout checks of them, the hand sizing of the amplifier at every corner and crossing, and the amplifier's schematic on both kits with its small-signal, supply and switched-capacitor benches (step, swing, hold with its mismatch samples, and FFT). What is still to be built is listed in `signoff/pending`.

## Set-up

On a fresh machine with the tools below, two commands do everything:

```
make        # every layout and netlist of both kits, and the amplifier's finger-split stand-in, into build/
make test   # pytest, make check-layout, make sizing, then signoff run on every configuration in signoff/
```

`make check-layout` alone runs the layout checks of our own on the built layouts, and `make capratio` prints each capacitor array terminal's extracted capacitance in units from the netlists of the last `signoff run` (`make test` runs it after sign-off). `make crossings` runs the amplifier's shortest benches (ac, hold, kick) on the schematic at the crossings of `signoff/crossings/`, outside CI, and writes `build/crossings/KIT.txt`; it exits 1 while a crossing misses a row. `make sizing` prints the hand design of both kits, and `make sizing-tables` regenerates its gm/Id tables by ngspice sweeps, then the sizes tables and the schematics. `make schematics` regenerates the xschem schematics of the amplifier and of the test cells from the sizes tables alone. `make standin-times` times every bench at tt on the schematic and on the finger-split stand-in of the extracted netlist, with and without KLU, each run alone on one core (`CORES`, one per kit), outside CI, into `build/standin/KIT.txt`.

`.ci/run` installs the project with its test dependencies (`pip install ".[test]"`) and then calls these two.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with klayout and pytest | the library and its tests |
| Magic 8.3 | SKY130 device generation; through signoff, SKY130 DRC (full rules) and the layout extraction for LVS on both kits |
| KLayout 0.30 | SG13G2 PCells and our layout checks; through signoff, the DRC deck of each kit |
| xschem 3.4 | schematics, netlisted during `make` |
| netgen, ngspice 45 | through signoff, LVS on both kits and simulation |
| `signoff` | the project's sign-off |
| `PDK_ROOT` | holds `sky130A` and `ihp-sg13g2` |

Layout checks that `signoff run` makes on each kit, as its help and its command logs under `build/signoff/` show:

| Kit | DRC | LVS |
|---|---|---|
| SKY130 | KLayout `sky130A_mr.drc`, and Magic's full rules | Magic extraction (`sky130A.magicrc`), netgen match |
| SG13G2 | KLayout `ihp-sg13g2.drc` (front and back end) and `sg13g2_maximal.drc` | Magic extraction (`ihp-sg13g2.magicrc`), netgen match |

The specification names the kit's KLayout LVS on SG13G2. signoff does not run it and we do not run it ourselves, so it stays open in `signoff/pending` as `unbuilt:lvs:sg13g2_klayout`.

The library, the sizing code and the benches' post scripts import klayout and numpy, which `pip install .` installs. The tests also need pytest (`pip install ".[test]"`).

## Sign-off

`signoff run signoff/scamp_sky130.toml` and `signoff run signoff/scamp_sg13g2.toml` judge what `make` has built: the kit's DRC (on SKY130 also Magic's full rules), LVS, extraction and the specification's rows over corners. It also applies each planted fault of `tests/faults/` to a copy of the project and confirms that the check named for it fails. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints at the end of every run. The limits files in `signoff/*.limits.toml` are exact copies of the locked specification and are never edited. Until the amplifier is laid out, `signoff run` simulates its rows on the schematic netlist and reports them as met or missed on the schematic, and each row stays open in the pending list. `signoff sim signoff/scamp_sky130.toml ac --schematic --corner tt` runs one bench alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| `sagprim/kits` | kit table and every fact of each kit: layers, rules, device and symbol names, model lines, device generators |
| `sagprim/spec.py` | rows, corners and crossings, read from the locked limits files |
| `sagprim/devices.py` | one generator run per device list |
| `sagprim/simulation.py` | the ngspice runner of our own runs, with one failure rule |
| `sagprim/netlist.py` | the SPICE reader |
| `sagprim/draw.py` | rectangles, vias, cut arrays and labels |
| `sagprim/primitives` | `diffpair`, `guardring`, `mirror`, `caparray` |
| `sagprim/cells.py` | the test cells that `make` lays out (the mirrors and capacitor arrays at the amplifier's sizes, the diffpair at 8 fingers of 2 um per device rather than N1/N2's size), and the generator of their schematics |
| `sagprim/checks` | layout checks of our own: `centroid` (with `mim` for capacitor units), `rings`, `ihp_rules`; and `capratio`, the capacitor ratios from signoff's extracted netlists |
| `sagprim/analysis` | loop gain, settling and switch charge from node equations |
| `sagprim/sizing` | gm/Id tables and their generator (`gmid`) |
| `sagprim/blocks/scamp` | the amplifier: its hand design (`design`, `corners`), the sizing report (`sizing`), its sizes tables (`sizes`), the generator of its xschem schematics (`schematic`), the finger-split stand-in of its extracted netlist (`standin`) and the bench timing on it (`standin_times`) |
| `sagprim/schematic` | the xschem writer the blocks share |
| `xschem/KIT` | schematics and symbols of each cell; all but the diffpair's are generated |
| `benches/KIT` | ngspice decks of the amplifier's benches |
| `benches` | post scripts and command benches: `cmloop.py`, `cmprobe.py`, `loops.py`, `kick.py`, `step.py`, `swing.py`, `hold.py`, `fft.py`, and `held.py`, which reads the held samples of the clocked decks |
| `signoff` | configurations, locked limits, `pending`; `crossings/` adds the crossings to each kit's configuration, for `make crossings` outside CI, and `standin/` adds KLU, for `make standin-times` |
| `doc` | design notes and the design review table |
| `tests` | pytest; `cases/` holds inputs written here (scripts that write small test layouts), `fixtures/` files taken from elsewhere, `faults/` the planted faults |

## Python API

`pip install .` installs the library with its gm/Id tables, sizes tables and locked limits files, so the sizing report runs from any folder. Drawing a cell also needs `PDK_ROOT` and the kit's device generator, which is Magic on SKY130 and KLayout on SG13G2. The example below draws the input pair on SKY130 into the current folder and then prints the hand design of the amplifier.

```python
import klayout.db as db

from sagprim import devices, kits
from sagprim.blocks.scamp import sizing
from sagprim.primitives import DiffPair

kit = kits.load("sky130")
pair = DiffPair(kit, w=2.0, l=0.5, fingers=8)
gds = devices.generate(kit, pair.device_list(), "devices")

layout = db.Layout()
layout.dbu = 0.001
top = pair.build(layout, gds)
layout.write("diffpair.gds")
print(f"{top.name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

sizing.main(["--kit", "sky130"])
```

`devices.generate` runs the generator once for the whole device list and returns the GDS file of each device by name, here under `devices/`. `build` places the devices, draws the wiring and the guard ring, and returns the top cell. `sizing.main` takes the arguments of `python -m sagprim.blocks.scamp.sizing`, prints the report and returns 0, or 2 with the reason on standard error.

## Cells

The input pair and its guard ring are described in `doc/diffpair.rst`, the mirror in `doc/mirror.rst`, the capacitor array in `doc/caparray.rst`, the layout checks in `doc/layout_checks.rst`, the hand sizing of the amplifier and its figures on the schematic in `doc/sizing.rst`, and the amplifier's schematic in `doc/scamp.rst`.
