<!--
  ----------------------------------------------------------------------------
  README.md    kowla comparator sizing, layout and sign-off
  ----------------------------------------------------------------------------
-->

# kowla

kowla sizes dynamic comparators on SKY130 and IHP SG13G2, renders their netlists from templates, lays them out with klayout.db and proves them on the 1-bit quantizer of a fourth-order switched-capacitor sigma-delta interface for a high-Q MEMS accelerometer (fs 250 kHz, OSR 417). The quantizer is a double-tail comparator: a clock buffer, an integrating NMOS-input preamp with a capacitive tail, a PMOS-input StrongARM latch and a set-reset latch.

## 1. Commands

On a fresh machine with the tools listed in section 2, two commands are enough. The first builds the accelerometer quantizer on SKY130 from its sized design (netlist, layout, own layout rule check) and signs it off. The second passes the tests.

```sh
make
make test
```

`make` creates the Python environment in `.venv` when it is missing. `bash .ci/run` is what CI runs: it installs the environment, builds every view from source, runs `make test`, runs the sign-off whole and prints `signoff/pending`.

The other targets are listed in the table below.

| target         | result                                                                 |
|----------------|------------------------------------------------------------------------|
| `views`        | netlist, decision benches and their parameters rendered into `build/`  |
| `cells`        | the same, rendered into `cells/` and `benches/` to be committed        |
| `layout`       | `build/gds/comparator_sky130.gds` from `cells/comparator_sky130.spice` |
| `layout-check` | the own layout rule check on that GDS                                  |
| `signoff`      | `signoff run signoff/quantizer_sky130.toml`                            |

## 2. Tools

The project needs ngspice 45, Magic, Netgen, KLayout and the PDKs sky130A and ihp-sg13g2 under `$PDK_ROOT`, and Python 3.11 with access to PyPI for numpy, scipy, optuna, Jinja2, klayout and pytest. It also needs the sign-off command `signoff`, which runs DRC, LVS, extraction and the benches on the extracted netlist and judges them against the locked specification in `signoff/*.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A figure that is not met yet is listed in `signoff/pending` with its reason, and a run that ends in `SIGNOFF OPEN` is not a sign-off.

## 3. Layout of the repository

The folders are listed in the table below.

| folder        | contents                                                        |
|---------------|-----------------------------------------------------------------|
| `specs/`      | one spec file per application                                   |
| `designs/`    | sized designs for each kit, each saying how it was made         |
| `templates/`  | Jinja2 templates of the netlist and of the decision benches     |
| `cells/`      | rendered schematic netlists, committed and checked as rebuilt   |
| `benches/`    | rendered decks that the sign-off runs, and the noise bench      |
| `src/kowla/`  | the tool, with the layout generators in `src/kowla/layout/`     |
| `signoff/`    | sign-off configurations, locked limits and the pending list     |
| `tests/`      | pytest cases, own inputs in `cases/`, fault patches in `faults/`|
| `doc/`        | datasheets and the design review table                          |
