# wheelwright-cells

wheelwright-cells builds the readout channel of a segmented silicon detector from typed primitives, on IHP SG13G2 (1.2 V) and SKY130 (1.8 V). Each primitive is a frozen dataclass whose constructor checks units and the kit's rules, and which writes its own SPICE subcircuit, GDS layout and LEF abstract, all with one port order. The main block will be the charge-sensitive amplifier of the thesis *Integrated front-end systems for charged-particle detection applying gain-boosting techniques* (Section 3.2.1), a folded cascode with regulated-cascode gain boosting.

Today the library holds the SG13G2 kit record and the primitives `Mos`, `GuardRing`, `Mirror`, `Pair`, `Cascode`, `Series`, `MimArray` and `Resistor`, with nineteen test cells and the layout checks of guard rings, dummies and centroids (release 0.1, `doc/releases.rst`). `doc/primitives.rst` describes the primitives and their results. The CSA on SG13G2 exists as a schematic, `cells/sg13g2/csa.spice`, written by `src/wheelwright_cells/blocks/csa.py` and held to the specification's rows by `signoff/csa-sg13g2.toml`. `doc/csa.rst` gives its design and results, and `doc/csa_sizing.rst` its operating points. Its layout is drawn whole by the same generator, and its rows are held on the extracted netlist. What is not built yet is listed in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | sets up `.venv`, builds every view under `build/`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | the same, plus pytest, `make check-layout` and `make pcell-lvs`; `.ci/run` calls it |
| `make check-layout` | runs the guard-ring, dummy and centroid checks on the GDS just built and its `build/sg13g2/manifest.json` |
| `make pcell-lvs` | compares every device size of the committed schematics with the kit's SG13_dev PCell in the kit's KLayout LVS deck |
| `make sizing` | runs the CSA's operating point at every corner, low supply and crossing, and writes `doc/csa_sizing.rst`. It also tunes IRST at each condition to set R_F to 30 MΩ. It runs outside CI, because two devices of the PMOS load miss their margin at the crossings. |
| `make nodesets` | writes `benches/sg13g2/csa_nodesets.spice`, the first guesses of every CSA bench's operating point, from the schematic at tt; after a change of the block, outside CI |
| `make gmid` | builds the gm/ID tables of both low-voltage devices under `build/gmid` |
| `make crossings` | runs every CSA bench at the four crossings of `signoff/crossings/csa-sg13g2.toml` (slow-cold and fast-hot at 1.08 V, slow devices with fast passives and the reverse) on the extracted block, and lists the rows missed there; outside CI, about 6 minutes on three cores |
| `make mc-full` | runs 500 mismatch samples of the CSA's `loop` and `charge` benches at 1.08 V at tt and at ss on the extracted block, and prints the yield and the worst sample of every low-voltage row. The report is kept in `build/mc-full/report.txt`, with its table for `doc/csa.rst` in `report.rst`. It runs outside CI, about 25 minutes on four cores (`MC_FULL_CORES`). |
| `make commit-views` | copies the SPICE and LEF just built over the committed ones in `cells/` and `lef/`, after a generator change |

Both commands need the machine's EDA tools (KLayout, Magic, netgen, ngspice), the process kits under `$PDK_ROOT`, `$PYTHON_EXE` or a Python with the klayout module for the kit's LVS deck, and `signoff`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It runs DRC, LVS, extraction, the LEF check, the comparison of committed views with rebuilt ones, and the benches of the specification. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything which failed stands on `signoff/pending`, with its reason.

## Test cells on SG13G2

| cell | device | fingers × width, length | ring | ports |
|---|---|---|---|---|
| `nmos_f4_w1_l0p5` | `sg13_lv_nmos` | 4 × 1 µm, 0.5 µm | substrate, VSS | D G S VSS |
| `pmos_f4_w2_l0p5` | `sg13_lv_pmos` | 4 × 2 µm, 0.5 µm | n-well, VDD | D G S VDD |
| `nmos_f16_w2_l1` | `sg13_lv_nmos` | 16 × 2 µm, 1 µm | substrate, VSS | D G S VSS |
| `pmos_f16_w4_l1` | `sg13_lv_pmos` | 16 × 4 µm, 1 µm | n-well, VDD | D G S VDD |

| cell | primitive | devices | ring | ports |
|---|---|---|---|---|
| `nmos_mirror_1to4` | `Mirror` | `sg13_lv_nmos`, 2-finger units of 2/1 µm, 1:4 | substrate, VSS | IN OUT VSS |
| `pmos_mirror_1to1` | `Mirror` | `sg13_lv_pmos`, 4-finger units of 2/1 µm, 1:1 | n-well, VDD | IN OUT VDD |
| `nmos_pair_abba_f1` | `Pair` | `sg13_lv_nmos` 2/1 µm, 1-finger units, ABBA | substrate, VSS | DA DB GA GB S VSS |
| `nmos_pair_abba_f2` | `Pair` | the same, 2-finger units | substrate, VSS | DA DB GA GB S VSS |
| `nmos_pair_abba_baab_f1` | `Pair` | 1-finger units, ABBA over BAAB | substrate, VSS | DA DB GA GB S VSS |
| `nmos_pair_abba_baab_f2` | `Pair` | 2-finger units, ABBA over BAAB | substrate, VSS | DA DB GA GB S VSS |
| `nmos_cascode_f2` | `Cascode` | 2 × 2/1 µm under 2 × 2/0.5 µm, shared diffusion | substrate, VSS | D GC G S VSS |
| `pmos_cascode_f2` | `Cascode` | 2 × 2/1 µm under 2 × 2/1 µm, shared diffusion | n-well, VDD | D GC G S VDD |
| `pmos_cascode_w4_w2` | `Cascode` | 2 × 4/1 µm under 2 × 2/1 µm, side by side | n-well, VDD | D GC G S VDD |
| `nmos_series4_w0p3_l10` | `Series` | `sg13_lv_nmos`, 4 × 0.3/10 µm in series, one gate | substrate, VSS | D G S VSS |
| `pmos_series4_w0p3_l10` | `Series` | `sg13_lv_pmos`, 4 × 0.3/10 µm in series, one gate | n-well, VDD | D G S VDD |
| `rhigh_w0p5_l5_s4` | `Resistor` | `rhigh`, 4 segments of 0.5 × 5 µm | substrate, VSS | A B VSS |
| `mim_cf8_cinj1` | `MimArray` | 5 × 5 `cap_cmim` units of 6.4 µm: `cf` 8, `cinj` 1, 16 dummies | none | CF_T CF_B CINJ_T CINJ_B VSS |
| `mim_u5p215_cf2_cinj3_ctest5` | `MimArray` | 7 × 4 `cap_cmim` units of 5.215 µm: `cf` 2, `cinj` 3, `ctest` 5, 18 dummies | none | CF_T CF_B CINJ_T CINJ_B CTEST_T CTEST_B VSS |
| `mim_u4p045_cf7_cinj6` | `MimArray` | 15 × 3 `cap_cmim` units of 4.045 µm: `cf` 7, `cinj` 6, 32 dummies | none | CF_T CF_B CINJ_T CINJ_B VSS |

The committed schematics are in `cells/sg13g2/` and the LEF abstracts in `lef/sg13g2/`. Both are generated by `wheelwright build` and checked against a fresh build by `signoff`'s `rebuilt` check.

## Python packages

The package depends on `klayout`, `pint` and `numpy`, with `pytest` for the tests, all from PyPI. No substitute was needed.
