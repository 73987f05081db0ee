# scout-zero

scout-zero sizes optical-receiver front ends on IHP SG13G2 with the 1.2 V devices. It is proved on one block, a zero-pole cancellation transimpedance amplifier (TIA) for a 1.25 Gb/s receiver with an on-chip photodiode of 0.5 to 1.0 pF. The circuit follows section 3 of "1-Gb/s zero-pole cancellation CMOS transimpedance amplifier for Gigabit Ethernet applications", redrawn for 130 nm and 1.2 V with a common-gate input.

The package `scout_zero` sizes the core from the designer's choices (design/tia.toml) into one sizes file (design/tia.sizes.toml), renders netlists and generates layouts from it, and the benches under benches/ measure the extracted layout. Today the repository holds the single-ended core `tia_core` with its support cell `core_support` (servo with start-up, VB1 and VB2 decoupling, photocurrent sink), the bias reference `bias`, `tia_front`, which joins the main and dummy cores with the bias, the dummy filter and the common-centroid differential stage `tia_stage` (doc/tia_front.rst), the offset loop `ocl` (an RC low-pass on the outputs and a folded transconductor into the dummy filter's node, doc/ocl.rst) and the top cell `tia`, which holds `tia_front` and `ocl` (doc/layout_tia.rst), as well as the gm/ID tables of the kit's 1.2 V devices (doc/tables.rst), the paper's equations (doc/paper.rst), the macromodel check of those equations against ngspice (doc/macromodel.rst), and the sizing code with its DC solver, small-signal model and the retention and noise study that chose the core (doc/sizing.rst). The CTLE and the rest of the tool are listed in signoff/pending until they are built.

## Use

```
make run     # the macromodel check with Q and sensitivity, then netlist, layout and sign-off of every cell
make test    # unit and bench tests
```

Each command creates `.venv` and installs the Python packages it needs on first use (numpy, scipy, spicelib, jinja2, laygo2, pyyaml, pytest, and matplotlib for `make plots` alone). laygo2 imports PyYAML without declaring it, so pyyaml is named too. Other targets are `make tables`, `make size`, `make check-macromodel`, `make check-antenna`, `make check-guard`, `make bench-model`, `make plots`, `make netlist`, `make layout`, `make signoff` and `make pending`. `make test` builds the gm/ID tables first. Two longer runs stay outside CI: `make mc500`, the offset row with 500 mismatch samples (doc/sizing.rst), and `make crossings`, tia's ac and op benches on the extracted block at all 135 crossings of tt, ss, ff, sf and fs with the passive corners, 1.08 to 1.32 V and 0 to 85 C (doc/tia.rst, Cascode headroom).

`scout-zero size` turns the choices in design/tia.toml into the sizes file, with the DC point at every corner and supply and the small-signal figures (doc/sizing.rst), and `scout-zero model` prints the model's figures, with `--pole-mhz` for a pole after the core and `--beside` for signoff's extracted figures beside the model's (the core at tt, `tia_front` at every locked corner). `scout-zero loop` prints the offset loop's model: its gain T0, the block's lower corner, the crossover and the phase margin at every locked corner (doc/sizing.rst). `scout-zero wiring` sums the extracted capacitance of each net, and `scout-zero study` scores random designs around the chosen one on the model. `scout-zero tables` sweeps the tables into build/tables, and `scout-zero gmid` looks a device up, for example `scout-zero gmid sg13_lv_nmos --l 0.13 --vds 0.6 --gm-id 10 --w 8`. `scout-zero paper q` prints Q for a bit-error rate from both forms of the paper's equation (20), and `scout-zero paper c2` and `scout-zero paper sensitivity` evaluate equations (9), (10) and (21) (doc/paper.rst).

## Tools

The project needs these on the machine, with `PDK_ROOT` naming the folder that holds ihp-sg13g2:

| tool | used for |
| --- | --- |
| ngspice 45 | every bench, through spicelib |
| KLayout | the kit's PCells and the merged GDS |
| Magic, Netgen | extraction and LVS inside `signoff` |
| KLayout's Python (`PYTHON_EXE`) | the kit's antenna deck in `make check-antenna`, the guard-ring check in `make check-guard` |
| `signoff` | sign-off of every block |

`signoff run signoff/tia.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Layout of the repository

| path | holds |
| --- | --- |
| scout_zero/ | the package: sizes, netlist templates, layout generator, ngspice runner |
| design/ | the committed sizes |
| benches/ | sign-off decks |
| signoff/ | configuration, the locked limits, pending |
| views/ | the rendered netlist, rebuilt and compared by sign-off |
| tests/ | pytest; tests/cases holds our own inputs |
| doc/ | design notes, layout notes, review table, CI times |
