# kumbiasizer

kumbiasizer sizes low-voltage bias circuits for the IHP SG13G2 `sg13_lv_nmos` and `sg13_lv_pmos` devices at 1.2 V. It emits netlists whose device sizes and terminals are checked by the Rust compiler, draws the layout from the kit's own PCells, and hands both to `signoff` for DRC, LVS, extraction and the specification's benches.

The first block is `iref`, a threshold-referenced current reference that sources about 2 uA into a diode-connected NMOS. Its sizes come from gm/ID tables that the tool sweeps with ngspice at the 15 locked corners. Every row of its specification is measured on the extracted netlist at those corners, the mismatch rows with 40 samples. The wake, off-current, start-up, recovery and phase-margin rows are run again at 1.08 and 1.32 V as the project's own rows. MN1 is 10 um long and runs at the current density where its VGS over RREF, the branch current, is flattest from -40 to 125 C, with RREF following the temperature coefficients of the kit's rppd model. The layout places MP1 to MP3 as one interleaved row of two-finger units and MN1 and MN2 as halves in A B B A, each group between two dummies, so that every device's centroid falls on its group centre, and RREF as straight rppd segments between two dummy segments. The mirror sits in an n-well ring on VDD, the pair and RREF each in a p+ ring on VSS, and the whole cell in a p+ ring on VSS inside an n-well ring on VDD. The start-up, enable and compensation devices sit outside the groups' rings. RREF's head is Kelvin-connected: MN2's sources reach it on one wire and MN1's gates on another, which meet only at the head contact. The cell is extracted with wire resistance (`parasitics = "rc"`). The netlist repeats every unit and half as an instance of its own. `kumbiasizer check iref` (`make check`) judges the project's own layout rules on the built GDS: a closed, contacted and tied guard ring round every group, the substrate tie distance of LU.b, and the spacing beside wide metal. It exits 1 when a rule fails and 2 when it cannot judge. `make crossings` runs the dc and line benches with rppd at its bcs and wcs corners against every process and temperature (`signoff/iref-crossings.toml`); its iout row is not met, and `docs/crossings.md` explains why. `views/` holds the LEFs, xschem symbols (`iref.sym`, `lna.sym`) with testbenches (`iref_tb.sch`, `lna_tb.sch`), and a behavioural Verilog-A model (`iref.va`) fitted to the extracted netlist at tt_27 by `make model` and compiled by OpenVAF in `make build`. `docs/iref.md` is the datasheet, written by `make datasheet` from a whole sign-off run. The second block, `lna`, is an inductorless resistive-feedback LNA for 0.4 to 1.0 GHz that contains an `iref` instance and wakes with it from EN. MN and MP share one current and both amplify RFIN, MP through the MIM capacitor CC, and RF holds RFOUT at MN's VGS. `iref` feeds the standard load MB1, which MB2 copies into the PMOS diode MB3, of which MP is a number of units. `kumbiasizer size lna` chooses MN, MP, RF, RB, CC and the two mirror steps from the same tables, counts the wiring capacitance that `kumbiasizer parasitics lna` fits from extracted netlists (`src/blocks/lna/parasitics.toml`), and prints its predicted S11, gain, noise figure and supply current at every corner at 1.08, 1.2 and 1.32 V, keeping the supply under 1.42 mA at all of them. While EN is low, MEN holds MP's gate at VDD and MSW opens the bias mirror's sources. The LNA is drawn by the same generator: the `iref` layout is placed whole as a subcell whose ports come up on Metal3, MP with MB3 and MN each form a matched row with dummies and a ring, MB2 with MB1 a third, RF and RB are rppd segments in rings of their own, and CC is the kit's cmim, whose TopMetal1 and Metal5 plates come down to Metal1 through via stacks. `kumbiasizer check lna` judges its rings, LU.b and the wide-metal spacing on every metal from Metal1 to TopMetal1. `signoff/lna.toml` extracts the cell with wire resistance and measures its rows at the 15 corners, S11, gain, noise figure and supply current at 1.08, 1.2 and 1.32 V (`make lna`), and `make crosscheck` compares S11, gain and noise figure at tt_27 with a second simulation and the hand relations (`docs/lna-design.md`). The third block, `iref_trim`, is `iref` with a six-bit trim of its output mirror (ports TRIM0 to TRIM5, TRIM0 the least significant bit). MP1 and MP2 are K equal PMOS units each, and IOUT comes from a fixed group of N0 units and six binary groups of 1 to 32 units, each reaching IOUT through a PMOS switch with a finger for each of its units, so IOUT is (N0 + code) IREF / K. `kumbiasizer size iref_trim` takes the core from `iref`'s recipe and chooses the unit, K and N0 from the tables and from the kit's corner and mismatch cards, so that the 64 codes cover the untrimmed spread at 27 C over process, rppd's corners and 3-sigma mismatch with four codes to spare, and it prints the code it predicts at every corner of both trim configurations. Every bench in `benches/iref_trim/`, written by `benches/iref_trim/decks.py`, finds the code in its own ngspice run at 27 C and 1.2 V with the corner's process, resistors and mismatch sample, and then measures at the corner's temperature and supply. `make iref-trim` runs `signoff/iref-trim.toml` and `signoff/iref-trim-crossings.toml` on the schematic until the cell is drawn, and `docs/iref_trim.md` gives the figures. `signoff/pending` lists every row, cell and fault that is not built or not met yet.

## Use

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make` | sweeps the gm/ID tables, sizes `iref`, `iref_trim` and `lna`, builds their netlists, leaves and layouts and the voltage budget of `iref`, and runs `signoff run signoff/iref.toml` |
| `make test` | sweeps the gm/ID tables (kept while their key and checksum match), compares them with direct operating points at 40 random biases at each of tt_27, ss_m40 and ff_125, installs matplotlib and scikit-rf at pinned versions in `build/venv`, runs the unit, compile-fail and bench tests (`cargo test`) and the script tests (`python3 -m unittest`, and the LNA's under `tests/rf` with the venv's Python) |

`kumbiasizer lookup nmos tt_27 --l 5 --vgs 0.45 --vds 0.6` prints the tables' figures of one device at one bias, per um of width, and `kumbiasizer tables --check N --seed S` compares the tables with N direct operating points at each corner. `docs/gmid.md` gives the grid, the interpolation, its accuracy and when a table is swept again.

`make check` runs the own layout rules on what `make build` drew, and stays out of `make build` so that a fault that breaks them still builds. `make size` writes `build/iref/sizes.rs`, which sign-off compares with the committed `src/blocks/iref/sizes.rs`, so new sizes are copied over it and committed. `make build` builds from the committed sizes and stops before sign-off, and the fault entries rebuild with it. `make signoff` runs sign-off alone on what was built. `make mc` runs 500 mismatch samples of the dc bench at tt_27 on two cores and writes `reports/iref-mc.md` with its histogram. `make venv` installs the scripts' Python packages in `build/venv` once, and again when a pinned version changes.

Only a last sign-off line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| Rust (cargo) | the tool itself, its tests and the compile-time size checks |
| Python 3 | the loop-gain probe, its cross-check, the Monte Carlo report, the model fit and the datasheet |
| scikit-rf | terminating the LNA's two-port in the 100 fF of its use case (`benches/lna/sp_post.py`) |
| xschem | the symbol and testbench views, netlisted in a test |
| OpenVAF | compiling the Verilog-A model to OSDI for ngspice |
| KLayout | drawing the SG13_dev PCells (`scripts/leaf.py`) |
| ngspice | every bench |
| Magic and Netgen | extraction and LVS, run by signoff |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's benches over corners and mismatch, rebuilt views and faults |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2`; the Makefile exports `PDK=ihp-sg13g2`, because the machine's default names another kit |

`.ci/run` installs what is missing, runs `make test`, `make size`, `make build` and `make check` (`iref` and `lna`), runs the main sign-off, the crossings, the LNA's sign-off and both trim configurations whole and prints `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `src/kit/` | SG13G2 lv device limits, grid, layer numbers, rppd's temperature coefficients read from the kit's model, and rppd's sheet at each resistor corner and the lv PMOS mismatch coefficients read from its corner and mismatch cards |
| `src/netlist/` | typed devices and nets, the SPICE writer |
| `src/ngspice.rs` | batch ngspice runs with strict reading of their output |
| `src/gmid/` | table sweeps per corner, storage, monotone cubic interpolation and the spot check |
| `src/equations.rs` | square-law and gm/ID relations |
| `src/sizer.rs` | table set and legal device sizes shared by the recipes |
| `src/check/` | the own layout rules: guard rings, LU.b and wide-metal spacing |
| `src/budget.rs` | VDS minus VDSAT of every device at every corner and supply |
| `src/blocks/mod.rs` | the list of blocks, each with its circuit, sizing recipe and layout recipe |
| `src/blocks/iref/` | the reference circuit, its sizing recipe, its layout recipe and its sizes |
| `src/blocks/iref_trim/` | the trimmed reference's circuit, its sizing recipe and its sizes |
| `src/blocks/lna/` | the LNA circuit, its sizing recipe, its layout recipe and its sizes |
| `src/layout/` | leaf import, the items, rings and routing grid that placement, rings and routing share (`item.rs`), matched groups with their dummies, guard rings, subcells and MIMs with their via stacks, routing, GDS and LEF writers, and the flat view of a GDS with the Kelvin check on its wires |
| `scripts/leaf.py` | KLayout Python that draws the leaf devices |
| `benches/iref/` | ngspice testbenches: dc, line, ramp, temp, psrr, wake and kick |
| `benches/iref_trim/` | the trimmed reference's testbenches, written by `decks.py`, and `trim_post.py`, which reads the code margin and the step departure from a run |
| `benches/lna/` | ngspice testbenches: sp with its scikit-rf post script, ac, noise and wake |
| `scripts/lna_crosscheck.py` | S11, gain and noise figure at tt_27 against a one-port sp run and the hand relations |
| `scripts/stb_probe.py` | the loop-gain bench, a Tian probe in the MN2 gate loop of the extracted netlist |
| `scripts/stb_crosscheck.py` | phase margin from the overshoot of a step into ND, set beside the probe's figure |
| `scripts/check_klayout.py` | LU.b and the spacing beside wide Metal1 measured again with KLayout's regions |
| `scripts/mc_report.py` | the Monte Carlo report and histogram |
| `scripts/spec_files.py` | strict readers of signoff's `spec/values.csv` and of TOML files, shared by the report and datasheet scripts |
| `scripts/table_time.sh` | cold and cached table times against bare ngspice on the same decks, on one core |
| `cells/iref.spice`, `cells/lna.spice` | the generated netlists, compared with the built ones by signoff |
| `views/iref.lef`, `views/lna.lef` | the generated LEF abstracts, compared with the built ones by signoff |
| `views/iref.sym`, `views/iref_tb.sch` | the xschem symbol and its testbench on the standard load |
| `views/lna.sym`, `views/lna_tb.sch` | the LNA's xschem symbol and its ac testbench with the 50 Ohm source and 100 fF load |
| `views/iref.va` | the behavioural model, written by `scripts/fit_iref_model.py` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `reports/iref-budget.md` | the voltage budget of the committed design |
| `reports/iref-mc.md` | the 500-sample Monte Carlo run of IOUT |
| `tests/faults/` | planted faults that sign-off must catch |
| `docs/review.md` | the design review's findings and what covers each |
| `docs/lna.md` | the LNA's datasheet, written by `make datasheet-lna` from a whole sign-off run |
| `docs/lna-design.md` | the LNA's sizing, wiring model, predictions beside the extracted run, off current, layout and cross-checks, included in its datasheet |
| `src/blocks/lna/parasitics.toml` | the wiring capacitance that the LNA's sizer counts, written by `kumbiasizer parasitics lna` |
| `docs/stb.md` | how the loop is broken and the cross-check of its phase margin |
| `docs/crossings.md` | the spread of IOUT over the crossing corners, and its parts |
| `docs/attempts/iref-crossings.md` | the three attempts on the crossings |
| `docs/gmid.md` | the gm/ID tables: grid, interpolation, accuracy, cache key and commands |
| `docs/iref-layout.png`, `docs/lna-layout.png` | the built layouts with the kit's layer colours, drawn by `make picture` (`scripts/layout_png.py`) |
