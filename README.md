# sg13rf

sg13rf is a Python library of RF layout primitives for the IHP SG13G2 BiCMOS kit, and the blocks assembled from them. The first block is a 3.3 V current-steering variable-gain amplifier for a phased-array receive channel. Every primitive places the kit's own device PCells, draws its wiring, dummies, guard rings and pins with gdstk, and writes its SPICE netlist from the same parameter file by separate code, so LVS compares two independent descriptions. A cell is regenerated at a new size by editing its file in designs/ and running make.

The primitives built so far are listed in the following table.

| cell | devices | layout |
|------|---------|--------|
| guard_ring | ptap ring | closed ring of Activ, pSD, contacts and Metal1 around a region, tied to VSS |
| diffpair | npn13G2 | 8 devices of Nx = 2 per side in ABBA and BAAB rows around one centroid, emitters fed from the centre on Metal5 straps and TopMetal1 feeds, dummies at both row ends, guard ring |
| steering_quad | npn13G2 | 68 unit devices of the cascode steering fingers (weights 2, 1, 2, 4, 8) in point-mirrored unit columns, X and outputs fed from the centre columns, supply on end straps and TopMetal1 bars, dummies at both row ends, guard ring |
| steering_switch | sg13_hv_pmos, sg13_hv_nmos | two pass devices for each base line, widths scaled by finger weight, and an inverter for each select |
| resistor_pair | rppd | two resistors of equal straight segments in ABBA order, joined in series or parallel, dummy segments at both ends, guard ring |
| tail_mirror | sg13_hv_nmos | reference leg and binary-weighted output legs point-symmetric about the centre, legs joined for the ratio and the rest tied off, dummies at both ends |
| cap_array | cap_cmim | rows of unit capacitors joined into groups in mirrored row order, grounded shields between rows, guard ring |

Every cell is signed off on the project's own extraction (sg13rf/pex), which gives every net its wire resistance and is written to build/pex/CELL.spice. The devices come from the kit's KLayout LVS deck, the wire and via resistance of every net from klayout.pex with the values of the kit's interconnect file moved to each corner's wiring extreme, and the capacitance from klayout-pex. Magic's extraction, which gives no resistance on npn13G2 nets, is kept as the comparison.

The VGA is built from the same primitives. sg13rf/blocks/vga.py writes its netlist to build/spice/vga.spice and its layout to build/gds/vga.gds from designs/vga.toml, with every instance drawn and written by its primitive: the pair with its degeneration, the steering array with its switches, the loads, the coupling capacitors with their bias resistors, the tail mirror, and one resistor chain with its decoupling that makes VBH, VBL, VCM and the mirror reference. The block is signed off on its own extraction at four corners, and its floorplan, budgets, figures and faults are in doc/vga.rst.

Every generator sizes its DC wires and via arrays from the design currents in its parameter file, and `make check-current` holds every cell to the current-density limits. The sizes, benches and limits of each primitive are in doc/primitives.rst, and the review findings of the plan with the test that covers each are in doc/design_review.rst. Every open item is a row of signoff/pending.

## Commands

The commands are the following. They install what they need on first use: a Python 3.11 virtual environment in .venv with the pinned packages of requirements.txt, and a Python 3.12 one in .venv-pex with the pinned klayout-pex of requirements-pex.txt.

| command | does |
|---------|------|
| `make` | checks the tools, then builds every layout and netlist into build/, extracts them, signs off the primitives and prints their specification table |
| `make CELLS="diffpair tail_mirror"` | the same for the cells named only |
| `make blocks` | draws the VGA and writes its netlist from designs/vga.toml |
| `make vga` | draws the VGA, extracts it (`make pex-vga`), runs `signoff run` on signoff/vga.toml and prints its specification table |
| `make compression-full` | the VGA's 13-power compression sweep at every corner, for the datasheet |
| `make compare-magic` | the VGA's .ac and .op benches at tt on signoff's Magic extraction, for the comparison in doc/vga.rst |
| `make pictures` | builds the cells and writes a PNG of each, in the kit's layer colours, to build/pictures/CELL.png |
| `make check-current` | builds the cells and checks the design current of each of their nets against the current-density limits of the *SG13G2 Process Specification*, section 2.15, two cells at a time (sg13rf/checks/current.py) |
| `make test` | builds and extracts every cell and the VGA once, runs pytest, the ring check and the current-density check on every cell and the VGA, and runs `signoff run` on signoff/primitives.toml and signoff/vga.toml, failing when either fails |

A cell is regenerated at a new size by editing its file in designs/ and running `make CELLS=cell`, and the VGA by editing designs/vga.toml and running `make blocks`. Its tail current, chain current and finger list set the matching keys of its instances, and the rules of the file are in doc/vga.rst, section 2. The rules that tie the keys of each file together are given in the cell's section of doc/primitives.rst. A cell whose build fails leaves no layout, netlist, own extraction, picture, or folder of the extraction or the current check in build/, the other cells named are still built, and the build exits non-zero naming each failed cell and the reason. The area that the build prints is the bounding box of the drawn shapes, which is the area that signoff gives. Two builds of the same files give byte-identical GDS.

`make CELLS=...` signs off only the cells named. Each cell's benches, rows and faults are in signoff/primitives/CELL.toml, and signoff/primitives.toml includes every one of them unless its variable is set to none, which is what `make` passes to signoff (`-D cell=none`) for the cells left out. A file in signoff/primitives whose cell has no file in designs/ stops make with an error that names both files, so that no cell drops out of the sign-off unseen. After a run, make prints build/signoff/NAME/spec/table.md, the specification table that signoff leaves, or says that the run left none. `make test` and CI always run the whole configuration. signoff refuses a configuration with no [[spec]] row, so a run of guard_ring alone leaves out the spec check with `--only` and ends SIGNOFF PARTIAL, which is not a sign-off.

`make tools` checks that the tools below are on PATH and that PDK_ROOT holds ihp-sg13g2 (.ci/tools), and both `make` and CI call it. `make pex` writes the own extraction of every built cell, two cells at a time (`JOBS=N` sets the count). On some cells (the pair and the steering array at the shipped sizes), KLayout prints a line such as `ERROR: src/db/db/dbPLCTriangulation.cc,1041,current_triangle != 0` during the extraction. It comes from KLayout's triangulation of one polygon, which fails on some long shapes. The extraction then takes that polygon's resistance by square counting and prints a note that names the cell, the net, the layer and the polygon's place. Such a note is not a failure, and it is also written into the head of the extracted netlist. `make check-rings` checks that every npn13G2 device of every built cell and of the VGA lies inside a closed substrate ring. `python benches/vga_emitter_resistance.py` prints the VGA's fixed emitter resistance at every corner from its own extraction. `python3 rtl/truth_table.py` runs the exhaustive testbench of the VGA gain-code decoder and writes benches/vga_truth_table.inc, the select pins of every code that the VGA benches read, and its `--check` fails when the committed file differs. CI runs .ci/run, which checks the tools and calls `make test`.

## Tools

The following tools must be on PATH, with PDK_ROOT naming the folder that holds ihp-sg13g2.

| tool | used for |
|------|----------|
| python3.11 | the library and its tests |
| python3.12 | klayout-pex, in its own environment (found through pyenv where it is not the default) |
| klayout | the kit's device PCells and LVS deck |
| ngspice | benches |
| iverilog, vvp | the testbench of the VGA gain-code decoder (rtl/) |
| yosys | a synthesis read of the decoder RTL in the tests |
| magic, netgen | extraction and LVS, run by signoff |
| signoff | sign-off of DRC, LVS, extraction and the specification rows |
| make | the build |

`signoff` is the sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
