# SKY130 Dual-Rail Domino Datapath Slices

## 1. Description

This library holds dual-rail domino datapath slices for SKY130. Every slice is drawn by Tcl procedures that run in Magic, and the same slice description writes its schematic and Verilog model. The goal is an 8-bit, two-stage pipelined adder built as a macro of pitch-matched slices.

The parts built so far are listed in the following table.

| Part       | Source               | Contents                                                        |
|------------|----------------------|-----------------------------------------------------------------|
| `dp12t`    | `tech/site.tcl`      | placement site of every slice                                   |
| rule table | `tech/rules.tcl`     | every spacing the generators draw, set above the kit minimum    |
| `dp_carry` | `cells/dp_carry.tcl` | carry slice in footless dual-rail domino                        |
| `dp_tap`   | `cells/dp_tap.tcl`   | well and substrate ties                                         |
| `dp_end`   | `cells/dp_end.tcl`   | row end, which closes the wells                                 |
| tiler      | `macro/tiler.tcl`    | places and routes a floorplan of slices in OpenROAD             |
| test block | `macro/testblock.fp` | four-bit dp_carry column, the block of the routed check         |
| cut count  | `tech/cuts.py`       | single cuts, and those with room for two, of slices and block   |

The datasheet (`doc/datasheet.rst`) and the design review (`doc/design_review.rst`) are kept in `doc/`.

## 2. Building and Testing

Two commands are used, as given in the following table. Both are run from the top of the repository.

| Command     | Action                                                                          |
|-------------|---------------------------------------------------------------------------------|
| `make`      | builds every view from source, the routed test block and `reports/cuts.csv`     |
| `make test` | runs the project's tests (`tclsh tests/run.tcl`), `make check-cuts`, then `signoff run signoff/datapath.toml` |

Sign-off is the installed `signoff` command, and the last line of its output is the verdict. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`. Its reports are written to `build/signoff/`.

## 3. Tools

The tools needed are listed in the following table. The kit is found at `$PDK_ROOT/sky130A`, and `PDK_ROOT` defaults to `/opt/pdk`. The sky130hd platform is read from `$FLOW_HOME/platforms/sky130hd` (default `/opt/orfs/flow`), and `PYTHON_EXE` defaults to `/opt/eda/bin/python3`.

| Tool                       | Used for                                             |
|----------------------------|------------------------------------------------------|
| Magic with the sky130A kit | drawing the slices, GDS and LEF                      |
| Tcl 8.6 with tcllib        | site LEF, rule table, via LEF, unit tests            |
| OpenROAD with the sky130hd platform of OpenROAD-flow-scripts | tiling and routing the test block |
| Python with the klayout module (`PYTHON_EXE`) | streaming the block GDS, counting cuts |
| Icarus Verilog             | unit tests of the Verilog writer                     |
| GNU make                   | the build                                            |
| netgen, ngspice, KLayout   | sign-off                                             |
| OpenROAD, OpenSTA, Yosys   | sign-off, which calls them itself                    |
| `signoff`                  | the project's sign-off command                       |

## 4. Views

Each view and the place it is written to are listed in the following table. A generated view that is committed must equal the one that the build writes.

| View             | Location                  | Committed            |
|------------------|---------------------------|----------------------|
| Layout (.mag)    | `build/mag/`              | no                   |
| GDS              | `build/gds/NAME.gds`      | no                   |
| Build log        | `build/log/NAME.log`      | no                   |
| Slice LEF        | `lef/NAME.lef`            | yes                  |
| Site LEF         | `lef/dp12t.lef`           | yes                  |
| Schematic        | `cells/NAME.spice`        | yes, as generated    |
| Verilog model    | `cells/NAME.v`            | yes, as generated    |
| Rule table       | `doc/rules_table.rst`     | yes, as generated    |
| Two-cut vias     | `lef/dp_vias.lef`         | yes, as generated    |
| Test block       | `build/testblock/`        | no                   |
| Single cuts      | `reports/cuts.csv`        | yes, as generated    |

## 5. Locked Files and Open Items

The files `signoff/*.limits.toml` are copies of the specification's locked limits. They are never edited here, and a configuration that includes one can only tighten its limits.

Every check that is not met yet has a row in `signoff/pending`, with the reason. Sign-off still runs and prints those checks, and CI prints the whole list at the end of each run. A row under which nothing fails any more must be removed.

## 6. Continuous Integration

CI runs `bash .ci/run` in a fresh clone on Debian 13. The script installs Tcl, tcllib, make, git and patch from Debian, and stops with the name of any other tool, kit, platform or Python module that is missing. It then removes `build/`, remakes every view, and fails if a view under `cells/`, `lef/`, `lib/`, `doc/` or `reports/` differs from the committed one or is not committed. Last, it runs `make test` with the output kept in `build/ci-test.log`, and exits with the status of that run. The time of each step is printed after `signoff/pending`, and a whole run must end within 60 minutes.
