# kumbiasizer

kumbiasizer sizes low-voltage bias circuits for the IHP SG13G2 `sg13_lv_nmos` and `sg13_lv_pmos` devices at 1.2 V. It emits netlists whose device sizes and terminals are checked by the Rust compiler, draws the layout from the kit's own PCells, and hands both to `signoff` for DRC, LVS, extraction and the specification's benches.

The first block is `iref`, a threshold-referenced current reference that sources about 2 uA into a diode-connected NMOS. The gm/ID sizer, the remaining benches and the LNA that `iref` biases are still to come. `signoff/pending` lists every row, cell and fault that is not built or not met yet.

## Use

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make` | builds the tool, writes the `iref` netlist, draws the leaves and the layout, and runs `signoff run signoff/iref.toml` |
| `make test` | runs the unit and compile-fail tests (`cargo test`) |

`make build` stops before sign-off, and every fault entry rebuilds with it. `make signoff` runs sign-off alone on what was built.

Only a last sign-off line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo) | the tool itself, its tests and the compile-time size checks |
| KLayout | drawing the SG13_dev PCells (`scripts/leaf.py`) |
| ngspice | every bench |
| Magic and Netgen | extraction and LVS, run by signoff |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's benches over corners and mismatch, rebuilt views and faults |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2`; the Makefile exports `PDK=ihp-sg13g2`, because the machine's default names another kit |

`.ci/run` installs what is missing, runs `make test` and `make build`, runs sign-off whole and prints `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `src/kit/` | SG13G2 lv device limits, grid and layer numbers |
| `src/netlist/` | typed devices and nets, the SPICE writer |
| `src/blocks/iref/` | the reference circuit and its sizes |
| `src/layout/` | leaf import, placement, routing, GDS and LEF writers |
| `scripts/leaf.py` | KLayout Python that draws the leaf devices |
| `benches/iref/` | ngspice testbenches |
| `cells/iref.spice` | the generated netlist, compared with the built one by signoff |
| `views/iref.lef` | the generated LEF abstract, compared with the built one by signoff |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `docs/review.md` | the design review's findings and what covers each |
