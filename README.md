# gorharmonic-sizer

gorharmonic-sizer sizes harmonic-tuned class-F PA driver stages on IHP SG13G2. The Python package `gorharmonic` turns the resistive-harmonic class-F analysis of "Novel Integrated Class F Power Amplifier Design for RF Power Infrastructure Applications" into a device width, a bias point and a lumped output network. The tool is proved on one block, `classf_driver`, a sub-milliwatt 2.44 GHz class-F driver with on-chip spirals.

The theory layer is built: `gorharmonic theory` reproduces the voltage gain function, the current harmonics against conduction angle, the drain efficiency and the resistive-harmonic sweeps of the paper's sections II and III, and prints the acceptance values beside the paper's figures. The printed equations that the tests find wrong are listed in `doc/theory.rst`.

The device, network and spiral layers are built too. `gorharmonic size` sizes every pair of drain supply and R_load that the design lists, estimates each pair's output power at the worst corner within the DC budget and takes the pair that the committed choice file names, which `make choose` picks by rescoring the leading pairs with the transient bench. For each pair it reads the drain capacitance of `sg13_lv_nmos` from ngspice at every locked corner, sizes the width at the least-current corner for the f0 load that the drain really sees (iterated with the network to a fixed point, and capped by a DC power estimate and the least C_pad), synthesises every inductor as an `inductor2` spiral from the project's own lumped model, sizes the drain-fed harmonic network and the L-section to 50 ohm with the spirals' capacitance at every node absorbed, checks both in an ngspice AC run with the spiral subcircuit and with scikit-rf, scores the MIM corners and writes the sizing record `build/sizing/classf_driver.json` (see `doc/sizing.rst` and `doc/spiral.rst`). The driver it sizes by default is `designs/classf_driver.toml`. The spiral model is `src/gorharmonic/models/inductor.spice`. It takes the DC inductance of the drawn spiral as `lind`, which the spiral layer computes by Greenhouse's segment sums over the drawn turns, underpass and leads and which every netlist writer computes from the geometry on its own line. Its loss follows frequency through an R-L ladder, it has been compared with one published measurement of an SG13G2 octagon (inductance +2.2 % to +2.3 % at 2.455 GHz, series R +26 %), and no field solver has checked it.

The spiral cells are signed off by `signoff` with the project's own extraction (see `doc/spiral.rst`). The first cell of that block, `classf_core` (main device, replica bias, EN switch, gate feed and stabiliser, input coupling and drain padding), is built today. It is written by an hdl21 generator from the sizing record's width, fingers and C_pad, drawn by a KLayout script with the kit's PCells and judged by `signoff`. The whole driver, `classf_driver`, is written from the record as a netlist (the core, the four spirals, the network's MIMs and the supply bypass) and drawn by `layout/classf_driver.py` from the same record and element plan: the four spiral cells in a 2 x 2 grid around a routing channel that holds the core, the MIMs and the drain junction. `make extract` extracts it with the project's own extraction (`python -m gorharmonic.driver_extraction`: Magic's RC of the core and capacitance of the top wiring, the top wiring's resistance from its drawn boxes and the kit's sheet and via resistance, and the spirals' own extracted cells), and `signoff` checks its DRC, LVS and extraction and measures every row of the specification on the extracted netlist with the project's `tran` bench at every locked corner and over 10 mismatch samples, with the `net`, `stability` and `off` benches beside it (see `doc/classf_driver.rst`). Everything of the specification that is not met or not built yet is listed in `signoff/pending` with its reason.

## Set-up

On a fresh machine with the tools below, run from the repository root:

```
make
make test
```

`make` creates the two virtual environments (`.venv` for the tool and tests, `.venv-gen` for hdl21 and ihp-hdl21), prints the theory's acceptance table and writes its plots to `build/theory/`, sizes the driver into `build/sizing/` (on the drain supply and R_load of the committed choice file), writes the `classf_core` netlist and layout and the `classf_driver` netlist from that record and the four spiral cells (`spiral_l1`, `spiral_l2`, `spiral_l3`, `spiral_lm`) with their ground shields under `build/`, draws the whole driver and extracts the spiral cells and the driver (`make layout`, `make extract`, which also prints the capacitance of every RF node beside what the sizing assumed), re-derives the `lind` of every inductor line of every written netlist from its own geometry and fails on a difference over 0.1 % (`make lindcheck`), runs the shield check on the spiral cells and on the driver (`make shield`), and prints the operating point of the schematic at the typical corner. `make backannotate` writes the extracted wiring of every RF node into the committed `designs/classf_driver.wiring.toml`, which `gorharmonic size` reads in place of the design file's wiring estimate; it runs outside CI, in the loop of sizing, layout and extraction, until no value moves by more than 10 %. `make test` runs the pytest suites in parallel with pytest-xdist (one worker per core, or `TEST_JOBS=N`) and names the five slowest tests. `make choose` rescores the sizing's three leading pairs with the transient bench, sizes the gate shunt stabiliser for the chosen pair with the stability bench, and writes the committed choice file, and `make characterise` runs the long form of the transient at every locked corner; both take minutes and run outside CI. `make bench` times the theory sweeps and the default `gorharmonic size` (end to end and per candidate, with one and with four ngspice runs at once) and is not part of either.

The `gorharmonic` command is installed in the tool's venv as `.venv/bin/gorharmonic`. Run it by that path, or run `source .venv/bin/activate` once in your shell and then `gorharmonic size` or `gorharmonic theory`. Both commands exit with 0 on success, 1 when an acceptance or sized-network row misses, 2 on bad input or a missing tool or kit, and 3 on an unexpected failure (see `doc/sizing.rst`).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: the kit's DRC and LVS, extraction, the benches over the locked corners, the planted faults |
| ngspice 45 | every simulation, with the kit's `.spiceinit` and one thread |
| KLayout | the layout scripts, with the SG13_dev PCell library |
| Magic 8.3 | the driver's own extraction (the core's RC and the top wiring's capacitance) |
| Python 3.11 | the tool, the generator and the tests |
| IHP SG13G2 under `PDK_ROOT` | models, PCells and rule decks |

`signoff` is a tool that the project needs and does not ship. Run it as

```
signoff run signoff/classf_driver.toml
```

and read its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is the state of the project until the driver is complete.

Every Python package named in the requirements (numpy, scipy, sympy, scikit-rf, matplotlib, pytest, hdl21 7.0.0 and ihp-hdl21 7.0.0) is installed from PyPI as named, with pytest-xdist beside pytest. Magic 8.3 extracts the core's resistance and the top wiring's capacitance for the driver's own extraction; klayout-pex, the plan's first choice, is not used (see `doc/classf_driver.rst`).

## Layout of the repository

| Path | Contents |
|---|---|
| `src/gorharmonic/` | the sizing tool |
| `designs/` | design files that `gorharmonic size` reads |
| `generators/` | hdl21 generators and their requirements |
| `layout/` | KLayout scripts |
| `benches/` | ngspice benches and their scripts |
| `benchmarks/` | timing of the tool's own computations |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | user guide |
| `tests/` | pytest suites, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
