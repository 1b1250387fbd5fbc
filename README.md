# Twindle

Twindle characterises six sky130_fd_sc_hd sequential cells in ngspice and writes NLDM Liberty for them, at the kit's typical corner (tt_025C_1v80) and at the lowest supply among the kit's shipped hd corners (ss_n40C_1v28). The cells are dfxtp_1, dfrtp_4, sdfxtp_1 and edfxtp_1 (CLK to Q, and RESET_B to Q of dfrtp_4 as a clear arc, with the setup, hold, recovery and removal of their data, enable, scan and reset pins), dlxtp_1 (D to Q and GATE to Q) and dlclkp_1 (CLK to GCLK). The tt library is signed. The ss tables miss the kit median and are kept as a study, listed in `signoff/pending`. The Tcl delay calculator in `tcl/twindle` reads these tables and the shipped ones, inside `sta` or `tclsh`, agrees with `report_dcalc`, and times register-to-register paths, which agree with ngspice within 10 % (see the note Timed paths). It reads SPEF and times RC nets with an effective capacitance and a wire delay to each load pin (note SPEF loads).

The bench simulates the netlist that Magic extracts from the kit's layout (`signoff extract`), with the combined sky130 model library. Thresholds, slew derate and units are read from the shipped Liberty header of the same corner and written back unchanged. The input-transition index is the shipped one of each arc, and the load index is the log-spaced sweep of 1, 2.951, 8.705, 25.69, 75.79 and 223.6 fF. Every table value comes from our own ngspice runs.

## Commands

| Command | Does |
| --- | --- |
| `make` | extracts the netlists, runs the bench and writes the signed library `build/lib/twindle__tt_025C_1v80.lib`, with one file per cell beside it |
| `make check` | builds the signed library as `make` does, runs `dcalc-check`, `checks-compare`, `yosys-mapping`, `timed-paths`, `timed-paths-spef`, `spef-opensta` and `spef-compare` with their output in `build/logs/` and `build/reports/`, and then the unit tests (`tclsh tests/all.tcl`), whose last line is `N passed, N failed` |
| `make signoff` | runs `signoff run signoff/twindle.toml` on the library just built |
| `make study` | runs the whole users' corner study outside CI, one step after the other (note Users' corner study) |
| `make study-ss` | runs the bench at ss_n40C_1v28, which misses the kit median and is a study (`study-ss-sample` runs the three cells that CI runs) |
| `make study-plain` | runs the same bench on the kit's plain netlists at both corners (`study-plain-sample`: dfxtp_1 at tt, as in CI) |
| `make study-users` | runs every arc in ngspice at the six loads of the sweep and three input transitions at both corners, and compares the shipped and written tables with it in `build/reports/users.CORNER.txt` and `.tsv` (`study-users-sample`: the ss sample cells and dlclkp_1 at tt, as in CI) |
| `make study-reference` | kit comparison of the study samples (`--only reference`), as CI runs it |
| `make study-reference-full` | kit comparison of the whole studies |
| `make study-comb` | runs the bench on the control cells inv_1, nand2_1 and buf_2 at both corners and writes their own library, `build/lib/twindle_comb__CORNER.lib` |
| `make study-comb-reference` | kit comparison (`--only reference`) and points off the grid of the control cells, as a study |
| `make study-trend` | runs dfxtp_1, dfrtp_4, dlclkp_1 and the control cells at the shipped -40 C ss supplies 1.35 to 1.76 V; `study-trend-reference` compares them and the tt and ss_n40C_1v28 tables with the kit |
| `make study-split` | fits delay and transition against load at the heavy end of the sweep, ours and the kit's (note Drive and parasitic split; `study-split-sample` as in CI) |
| `make study-paths-ss` | times the paths of `designs/paths/` at ss_n40C_1v28 with the shipped and with the bench's own gate tables, against ngspice, as a study |
| `make probe-output-stage` | reruns one chunk of dfxtp_1 with its output stage widened, in another threshold flavour or with the models' layout stress terms on |
| `make plots` | redraws the SVG plots in `doc/plots/` with gnuplot from the reference CSVs in `build/` |
| `make constraints` | runs the setup, hold, recovery and removal bisections of the four flip-flops at tt_025C_1v80 outside CI and writes their results to `char/results/`, which are committed (note Constraints) |
| `make constraints-study` | the same at ss_n40C_1v28 for dfxtp_1 and dfrtp_4, as a study |
| `make constraint-check` | checks the stamps of every committed constraint result, runs the committed brackets of one pin of each timing type again and reruns one chunk of setup whole, as CI does |
| `make checks-compare` | compares the calculator's setup and hold checks of the timed-path designs with `report_checks` on the written library |
| `make accuracy` | the kit median per class and the points off the grid, after signoff |
| `make dcalc-check` | compares the Tcl delay calculator with `report_dcalc` in `sta`, for every written library and for the kit's inv_1, nand2_1 and buf_2 |
| `make library-in-use` | confirms that `sta` times each written register with the written tables and not the shipped ones, and every combinational instance of the timed paths with the shipped tables |
| `make datasheet` | writes `doc/datasheet.rst`, the rise and fall delay and transition of every arc at 10 ps and 8.705 fF, for the signed corner and the ss study where it was run |
| `make calculator-benchmark` | times the calculator against `sta` on the shipped tt file and writes `doc/calculator_benchmark.rst` |
| `make yosys-mapping` | maps `designs/mapping/counter.v` with Yosys onto each written library and reads the netlist into `sta` (note Yosys mapping check) |
| `make timed-paths` | times the three paths of `designs/paths/` with the calculator, runs them in ngspice from `write_path_spice` decks and holds every arrival to 10 % (note Timed paths) |
| `make timed-paths-spef` | the same with a met1 line on every net that a written register or the clock gate drives, from `designs/paths/DESIGN.spef`, which `designs/paths/spef.tcl` writes (note Timed paths, section Wires) |
| `make study-paths-spef-long` | the same with lines on the nets of the shipped gates as well, timed with the shipped and with the bench's own gate tables, as a study |
| `make spef-cases` | runs the SPEF cases of `tests/cases/spef/` in ngspice, driven by dfxtp_1, dfrtp_4 and inv_1, and compares the calculator with them in `build/reports/spef_cases.tt_025C_1v80.txt` (note SPEF loads) |
| `make spef-opensta`, `make spef-compare` | OpenSTA's `dmp_ceff_elmore` and `arnoldi` on the same cases, and the table of all four sources in `build/reports/spef_compare.tt_025C_1v80.txt` |
| `make spef-benchmark` | times the calculator against `read_spef` and `report_dcalc` on every net of the routed design, outside CI |
| `make routed-paths` | times the register paths of the routed design with its SPEF and compares them with sta's own arrivals, outside CI |
| `make routed` | places and routes `designs/routed/` with the OpenROAD flow and copies its netlist, constraints and SPEF back, outside CI |

Either `make` or `make check` can come first on a fresh clone, once `make study-comb spef-cases study-paths-spef-long` has written the control-cell library, the SPEF cases and the study of the long gate nets that the SPEF checks and their tests read. A missed gate of the four flows does not stop `make check`, because the tests read the logs and count the miss as a failed test. `make JOBS=N` sets the number of ngspice processes (default `nproc`). Each process runs single-threaded in its own folder under `build/run/`, and finished chunks are kept, so an interrupted run resumes where it stopped.

## Required tools

| Tool | Used for |
| --- | --- |
| ngspice | every simulation |
| `signoff` | extraction of the cell netlists and the project's sign-off |
| OpenSTA (`sta`) | reading the written Liberty in the tests |
| Yosys | the mapping check |
| Tcl 8.6 with tcllib | bench, writer and tests |
| gnuplot (Debian's `gnuplot-nox`) | the SVG plots of the study and their test |
| OpenROAD flow (`$FLOW_HOME`, platform sky130hd) | the routed design and its SPEF, outside CI (`make routed`) |

The signoff command is the project's sign-off. It reads the written Liberty, compares it with the kit's tables and re-simulates delays and slews on and off the grid. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, which CI prints.

## Layout

| Path | Contents |
| --- | --- |
| `tcl/twindle/` | the delay calculator package (`package require twindle`, in `sta` or `tclsh`) |
| `char/` | the bench, one file per concern (note Bench): cell descriptions (`cells/`), deck templates (`decks/`), planning, results, stamps, scheduler, constraint bisection, Liberty writer and accuracy gates, and the committed constraint results with their stamps (`results/`) |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `flow/` | the flows that run the written libraries in `sta` and ngspice: `paths/` for the timed paths, `sta/` for the `report_dcalc` comparison, the library-in-use check, OpenSTA on the SPEF cases and the benchmarks |
| `designs/` | the timed-path designs with their constraints and generated SPEF (`paths/`), the Yosys design (`mapping/`) and the routed design with the flow's SPEF (`routed/`) |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/` (files taken from elsewhere), `faults/` |
| `doc/` | method notes, the design review table and the reports of measured runs |
