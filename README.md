# SKY130 Dual-Rail Domino Datapath Slices

## 1. Description

This library holds dual-rail domino datapath slices for SKY130. Every slice is drawn by Tcl procedures that run in Magic, and the same slice description writes its schematic and Verilog model. The goal is an 8-bit, two-stage pipelined adder built as a macro of pitch-matched slices.

The parts built so far are listed in the following table.

| Part       | Source               | Contents                                                        |
|------------|----------------------|-----------------------------------------------------------------|
| `dp12t`    | `tech/site.tcl`      | placement site of every slice                                   |
| rule table | `tech/rules.tcl`     | every spacing the generators draw, set above the kit minimum    |
| `dp_mf`    | `cells/dp_mf.tcl`    | MF terms of a bit in footed domino, with a tie between its halves |
| `dp_carry` | `cells/dp_carry.tcl` | carry slice in footless dual-rail domino                        |
| `dp_sum`   | `cells/dp_sum.tcl`   | sum slice in footless dual-rail domino                          |
| `dp_dualrail` | `cells/dp_dualrail.tcl` | footed domino that makes a static D (the registered carry) dual-rail |
| `dp_clkdrv` | `cells/dp_clkdrv.tcl` | driver of the column clocks CK and CKD from CLK                |
| `dp_tap`   | `cells/dp_tap.tcl`   | well and substrate ties                                         |
| `dp_end`   | `cells/dp_end.tcl`   | row end, which closes the wells                                 |
| tiler      | `macro/tiler.tcl`    | places and routes a floorplan of slices in OpenROAD             |
| test block | `macro/testblock.fp` | four-bit stage-1 column of dp_mf, dp_carry and dp_sum under a clock row of dp_clkdrv and dp_dualrail, the block of the routed check |
| cut count  | `tech/cuts.py`       | single cuts, and those with room for two, of slices and block   |
| characteriser | `char/char.tcl`   | Liberty of the slices at tt, ss and ff from ngspice runs        |
| domino benches | `benches/decks.tcl` | cascade, hold, glitch and charge-sharing decks of dp_carry, dp_mf, dp_sum and dp_dualrail, and the clock-order deck of dp_clkdrv, run by sign-off |
| keeper study | `benches/keeper_study.tcl` | keeper sweeps of the extracted dp_carry and the worst branch of dp_mf, written to `reports/keeper_study.txt` |
| chain bench | `benches/chain.tcl` | eight-bit ripple carry chains of the extracted dp_carry and of the kit's fa_1 and maj3_1 |
| sizing study | `benches/sizing_study.tcl` | output inverter and evaluation sizing of dp_carry, every point drawn, extracted and simulated, written to `reports/sizing_study.txt` |

The datasheet (`doc/datasheet.rst`), the keeper study (`doc/keeper_study.rst`), the sizing study (`doc/sizing_study.rst`) and the design review (`doc/design_review.rst`) are kept in `doc/`.

## 2. Building and Testing

The commands are given in the following table. Each is run from the top of the repository.

| Command        | Action                                                                          |
|----------------|---------------------------------------------------------------------------------|
| `make`         | builds every view under `build/`, the routed test block, `reports/cuts.csv` and the Liberty |
| `make liberty` | extracts the slices with `signoff extract` and characterises them (`char/char.tcl`) into `build/lib/` |
| `make views`   | copies the built LEF and schematics over the committed ones, then builds the Liberty from them and copies it and the Verilog models; after a change of size in `cells/NAME.tcl` this one command carries it into every committed view |
| `make summary` | prints the datasheet's delay, capacitance, leakage, area, stage-1 timing and clock-column tables from the committed Liberty |
| `make benches` | rewrites the five bench decks under `benches/` from `benches/decks.tcl` |
| `make study`   | runs the keeper study on the extracted dp_carry and dp_mf (306 ngspice runs, 11 to 14 minutes on three jobs) and rewrites `reports/keeper_study.txt` |
| `make chain`   | runs the carry chains at tt and ss (`CHAIN_CORNERS` sets the corners) and prints the carry delay per bit, energy per bit and precharge time beside fa_1 and maj3_1 |
| `make sizing`  | runs the sizing study of dp_carry (117 ngspice runs, 12 to 15 minutes on eight jobs) and rewrites `reports/sizing_study.txt` |
| `make compare` | compares the figures of the tt Liberty that sign-off does not simulate again, and the clock bench's order, with a hand calculation or a second simulation |
| `make test`    | runs the project's tests (`tclsh tests/run.tcl`, which include the comparisons of `make compare`), `make check-cuts`, `make time-block`, `make chain` at tt, then `signoff run signoff/datapath.toml` |

Sign-off is the installed `signoff` command, and the last line of its output is the verdict. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`. Its reports are written to `build/signoff/`.

## 3. Tools

The tools needed are listed in the following table. The kit is found at `$PDK_ROOT/sky130A`, and `PDK_ROOT` defaults to `/opt/pdk`. The sky130hd platform is read from `$FLOW_HOME/platforms/sky130hd` (default `/opt/orfs/flow`), and `PYTHON_EXE` defaults to `/opt/eda/bin/python3`.

| Tool                       | Used for                                             |
|----------------------------|------------------------------------------------------|
| Magic with the sky130A kit | drawing the slices (procedures in `layout/`), GDS and LEF |
| Tcl 8.6 with tcllib        | site LEF, rule table, via LEF, unit tests            |
| OpenROAD with the sky130hd platform of OpenROAD-flow-scripts | tiling and routing the test block |
| Python with the klayout module (`PYTHON_EXE`) | streaming the block GDS, counting cuts |
| Icarus Verilog             | unit tests of the Verilog writer                     |
| GNU make                   | the build                                            |
| ngspice                    | characterisation, the timed block transient, sign-off |
| netgen, KLayout            | sign-off                                             |
| OpenROAD, OpenSTA, Yosys   | sign-off, which calls them itself                    |
| `signoff`                  | the project's sign-off command                       |

## 4. Views

Each view and the place it is written to are listed in the following table. The build writes its views under `build/`. The committed copies are the ones that the tiler and sign-off read, and sign-off's rebuilt check holds each equal to the one just built (Liberty figures within 1 %).

| View             | Built                        | Committed                 |
|------------------|------------------------------|---------------------------|
| Layout (.mag)    | `build/mag/`                 | no                        |
| GDS              | `build/gds/NAME.gds`         | no                        |
| Build log        | `build/log/NAME.log`         | no                        |
| Slice model      | `build/model/NAME.tcl` (ports, functions, ties, row widths) | no |
| Slice LEF        | `build/lef/NAME.lef`         | `lef/NAME.lef`            |
| Site LEF         | `build/lef/dp12t.lef`        | `lef/dp12t.lef`           |
| Two-cut vias     | `build/lef/dp_vias.lef`      | `lef/dp_vias.lef`         |
| Schematic        | `build/schematic/NAME.spice` | `cells/NAME.spice`        |
| Verilog model    | `build/verilog/NAME.v`       | `cells/NAME.v`            |
| Extracted netlist| `build/extracted/NAME.spice` | no                        |
| Liberty          | `build/lib/datapath_CORNER.lib` | `lib/datapath_CORNER.lib` |
| Rule table       | `doc/rules_table.rst`        | yes, written in place     |
| Single cuts      | `reports/cuts.csv`           | yes, written in place     |
| Bench decks      | `benches/NAME.spice`         | yes, written in place by `make benches` |
| Keeper study     | `reports/keeper_study.txt`   | yes, written in place by `make study` |
| Test block       | `build/testblock/`           | no                        |

The Verilog model takes its delays from the committed tt Liberty. After a change to a slice, `make liberty` and then `make views` renew the committed views.

## 5. Locked Files and Open Items

The files `signoff/*.limits.toml` are copies of the specification's locked limits. They are never edited here, and a configuration that includes one can only tighten its limits.

Every check that is not met yet has a row in `signoff/pending`, with the reason. Sign-off still runs and prints those checks, and CI prints the whole list at the end of each run. A row under which nothing fails any more must be removed.

## 6. Continuous Integration

CI runs `bash .ci/run` in a fresh clone on Debian 13. The script installs Tcl, tcllib, make, git and patch from Debian, and stops with the name of any other tool, kit, platform or Python module that is missing. It then removes `build/`, remakes every view and the Liberty, prints the characterisation time, and fails if the build changed a file under `cells/`, `lef/`, `lib/`, `doc/` or `reports/` or left one there that is not committed. Last, it runs `make test` with the output kept in `build/ci-test.log`, and exits with the status of that run. The time of each step is printed after `signoff/pending`, and a whole run must end within 60 minutes.
