# Twindle

Twindle characterises sky130_fd_sc_hd sequential cells in ngspice and writes NLDM Liberty for them, at the kit's typical corner (tt_025C_1v80) and at the lowest supply among the kit's shipped hd corners (ss_n40C_1v28). A Tcl delay calculator loaded into OpenSTA's `sta` will read these tables and the shipped ones to time register-to-register paths.

The bench simulates the netlist that Magic extracts from the kit's layout (`signoff extract`), with the combined sky130 model library. Thresholds, slew derate and units are read from the shipped Liberty header of the same corner and written back unchanged. The input-transition index is the shipped one of each arc, and the load index is the log-spaced sweep of 1, 2.951, 8.705, 25.69, 75.79 and 223.6 fF. Every table value comes from our own ngspice runs.

## Commands

| Command | Does |
| --- | --- |
| `make` | extracts the netlists, runs the bench and writes `build/lib/twindle__CORNER.lib` with one file per cell and corner beside it |
| `make check` | runs the unit tests (`tclsh tests/all.tcl`), whose last line is `N passed, N failed` |
| `make signoff` | runs `signoff run signoff/twindle.toml` on the library just built |
| `make study-plain` | runs the same bench on the kit's plain netlists at both corners |
| `make study-reference` | kit comparison of the plain sample (`--only reference`), as CI runs it |
| `make study-reference-full` | kit comparison of the whole plain study |
| `make accuracy` | the kit median per class and the points off the grid, after signoff |
| `make dcalc-check` | compares the Tcl delay calculator with `report_dcalc` in `sta`, for every written library and for the kit's inv_1, nand2_1 and buf_2 |
| `make library-in-use` | confirms that `sta` times each written register with the written tables and not the shipped ones |
| `make calculator-benchmark` | times the calculator against `sta` on the shipped tt file and writes `doc/calculator_benchmark.rst` |

`make JOBS=N` sets the number of ngspice processes (default `nproc`). Each process runs single-threaded in its own folder under `build/run/`, and finished chunks are kept, so an interrupted run resumes where it stopped.

## Required tools

| Tool | Used for |
| --- | --- |
| ngspice | every simulation |
| `signoff` | extraction of the cell netlists and the project's sign-off |
| OpenSTA (`sta`) | reading the written Liberty in the tests |
| Tcl 8.6 with tcllib | bench, writer and tests |

The signoff command is the project's sign-off. It reads the written Liberty, compares it with the kit's tables and re-simulates delays and slews on and off the grid. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, which CI prints.

## Layout

| Path | Contents |
| --- | --- |
| `tcl/twindle/` | the delay calculator package (`package require twindle`, in `sta` or `tclsh`) |
| `char/` | bench, scheduler, cell descriptions (`cells/`), deck templates (`decks/`), Liberty writer |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/` (files taken from elsewhere), `faults/` |
| `doc/` | method notes, the design review table and the reports of measured runs |
