# gorharmonic-sizer

gorharmonic-sizer sizes harmonic-tuned class-F PA driver stages on IHP SG13G2. Its Python package, `gorharmonic`, turns the resistive-harmonic class-F analysis of "Novel Integrated Class F Power Amplifier Design for RF Power Infrastructure Applications" into a device width, a bias point and a lumped output network with on-chip spirals. The tool is proved on one block, `classf_driver`, a sub-milliwatt 2.44 GHz class-F driver that is laid out whole, extracted and measured over the locked corners and mismatch.

## What you run and what you get

| You run | You get |
|---|---|
| `gorharmonic theory` | the voltage gain function, the current harmonics, the drain efficiency and the acceptance values beside the paper's figures |
| `gorharmonic size --design designs/classf_driver.toml` | the sizing record `build/sizing/classf_driver.json`: device width and bias, the harmonic network and L-section, each spiral's geometry, C_pad, the source EMF's starting value, and the rows of its AC checks, printed as a table |
| `make` | the record, the netlists of the core, the four spirals and the driver, their layouts (`build/gds/`, with a picture of the driver), the driver's own extraction and the project's checks on them |
| `signoff run signoff/classf_driver.toml` | DRC, LVS and extraction of every cell, every row of the specification measured on the extracted driver at 13 corners and 10 mismatch samples, and the planted faults, in `build/signoff/classf_driver/report.json` |

`gorharmonic` is installed in the tool's venv as `.venv/bin/gorharmonic`. Both its commands exit with 0 on success, 1 when a row misses, 2 on bad input or a missing tool or kit, and 3 on an unexpected failure. Every build step, and the steps that renew the committed choice, back-annotation and drive files, are listed in the user guide (`doc/build.rst`).

## How the block stands

The worst figure of each row of the specification over the 13 locked corners after extraction, from `signoff run signoff/classf_driver.toml` on the tree of the change that coupled the spirals, with the closed drive. The driver's extraction takes the top level's VSS as one node (see the user guide).

| Row | Specification | Worst after extraction | At |
|---|---|---|---|
| output power into 50 ohm | at least -12 dBm | -9.80 dBm | ss_wcs_hot |
| total DC power | at most 750 uW | 582 uW | ff_bcs_cold |
| drain efficiency | at least 45 % | 47.7 % | ss_wcs_hot |
| second harmonic | at most -25 dBc | -38.1 dBc | ss_bcs_hot |
| third harmonic | at most -15 dBc | -60.7 dBc | ss_wcs_hot |
| peak drain voltage | at most 1.32 V | 0.910 V | ff_wcs_cold |
| overall efficiency (stretch) | at least 12 % | 16.5 % | tt_wcs_hot |
| power gain (stretch) | at least 10 dB | -0.91 dB, missed | tt_wcs_hot |
| area (stretch) | at most 0.5 mm2 | 0.525 mm2, missed | |

Every binding row is met, with the magnetic coupling between the four spirals in the sizing and in every bench. The block needs 0.5610 V peak behind 50 ohm at RF_IN (-1.04 dBm available). What is not met or not built yet, the views and two stretch rows among it, stands in `signoff/pending` with its figure.

## Set-up

On a fresh machine with the tools below, run from the repository root:

```
make
make test
```

The first builds both venvs and every view of the default design, `designs/classf_driver.toml`, from source. The second runs the tests.

## Sign-off

`signoff` is a tool that the project needs and does not ship. Run it as

```
signoff run signoff/classf_driver.toml
```

and read its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is the state of the project until the driver is complete.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off: the kit's DRC and LVS, extraction, the benches over the locked corners, the planted faults |
| ngspice 45 | every simulation, with the kit's `.spiceinit` and one thread |
| KLayout | the layout scripts, with the SG13_dev PCell library |
| Magic 8.3 | the driver's own extraction (the core's RC and the top wiring's capacitance) |
| Python 3.11 | the tool, the generator and the tests |
| IHP SG13G2 under `PDK_ROOT` | models, PCells and rule decks |

Every Python package named in the requirements (numpy, scipy, sympy, scikit-rf, matplotlib, pytest, hdl21 7.0.0 and ihp-hdl21 7.0.0) is installed from PyPI as named, with pytest-xdist beside pytest; the tool's numerical packages are pinned in `pyproject.toml`. Magic 8.3 extracts the core's resistance and the top wiring's capacitance for the driver's own extraction; klayout-pex, the plan's first choice, is not used (see `doc/classf_driver.rst`).

## Layout of the repository

| Path | Contents |
|---|---|
| `src/gorharmonic/` | the sizing tool |
| `designs/` | the design file and its committed choice, back-annotation and drive files |
| `generators/` | hdl21 generators and their requirements |
| `layout/` | KLayout scripts |
| `benches/` | ngspice benches and their scripts |
| `benchmarks/` | timing of the tool's own computations |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | user guide |
| `tests/` | pytest suites, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
