# Routed design with OpenRCX parasitics

The design `long_nets` is a structural netlist of 31 sky130_fd_sc_hd cells, placed and
routed with the OpenROAD flow on the sky130hd platform. We keep its final netlist, SDC
and SPEF so that the calculator can be run on real RC trees of several hundred
micrometres without running the flow. The flow itself runs outside CI (`make routed`).

| Cell | Count | Instances |
|------|-------|-----------|
| dfxtp_1 | 6 | source_register, near_capture, mid_capture, far_select, single_launch, relay_capture |
| dfrtp_4 | 2 | fanout_launch, relay_register |
| dlclkp_1 | 1 | clock_gate |
| dlxtp_1 | 3 | mid_latch, window_latch, relay_latch |
| edfxtp_1 | 1 | far_capture |
| sdfxtp_1 | 2 | single_capture, scan_tail |
| inv_1 | 7 | source_inverter, near_inverter, mid_inverter, far_inverter, single_inverter, tail_inverter, relay_inverter |
| nand2_1 | 3 | source_nand, far_nand, relay_nand |
| buf_2 | 6 | near_buffer, mid_buffer, far_buffer, scan_buffer, relay_buffer, relay_output |

The clock `clk` has a period of 10 ns. `single_launch`, `single_capture` and `scan_tail`
are clocked through `clock_gate`. CTS added 10 clkbuf_16 and 2 clkbuf_1 dummy loads, so
the routed netlist holds 43 instances.

## Long nets

The die is 440 um square. Eight cells are placed by `anchors.tcl` before global
placement and marked FIRM, so that the placer can't pull the ends of the long nets
together. Every other cell is placed by the flow.

The three nets we laid out on purpose are listed below. Distances are Manhattan, from
the driver pin to each load pin. Length is the detailed route as reported by
`report_wire_length`, and R and C are read from `routed.spef`. C is the total of the
`*D_NET` line and includes the coupling capacitance, which is given in parentheses.

| Net | Driver | Loads (distance) | Length | Layers | Total R | Total C (coupling) |
|-----|--------|------------------|--------|--------|---------|--------------------|
| fanout_q | fanout_launch/Q (dfrtp_4) | near_inverter/A (48 um), mid_capture/D (297 um), far_nand/A (780 um) | 778.7 um | met1 385.2, met2 393.5 | 1002.0 ohm | 101.97 fF (36.54 fF) |
| single_q | single_launch/Q (dfxtp_1) | single_capture/D (436 um) | 438.7 um | met1 305.8, met2 132.9 | 577.9 ohm | 66.62 fF (10.42 fF) |
| relay_x | relay_buffer/X (buf_2) | relay_capture/D (411 um) | 411.3 um | met1 380.3, met2 30.9 | 524.3 ohm | 69.94 fF (9.58 fF) |

The placer also left two register paths with long nets that we did not plan:

| Net | Driver | Load (distance) | Length | Total R | Total C (coupling) |
|-----|--------|-----------------|--------|---------|--------------------|
| launch_d | source_nand/Y (nand2_1) | fanout_launch/D (577 um) | 578.6 um | 741.1 ohm | 82.08 fF (25.80 fF) |
| relay_capture_q | relay_capture/Q (dfxtp_1) | relay_latch/D (293 um) | 293.6 um | 383.5 ohm | 45.40 fF (9.98 fF) |

The port nets `rst_n` (476.5 um), `q2` (403.1 um) and `scan_out` (314.4 um) are long as
well, because the pins were placed on the die edge.

## How the long nets are kept

The flow would buffer a long net or resize its driver in the floorplan, placement, CTS
and global route repairs. We keep every net as one RC tree as follows:

- `dont_touch.tcl` runs before the floorplan and sets dont_touch on every instance and on
  every net except `clk` and `gated_clock`, which are left to CTS.
- `release_cells.tcl` clears dont_touch on the instances before PDN and before CTS, and
  `keep_cells.tcl` connects the supply pins and sets it again afterwards. global_connect
  skips a dont_touch instance and CTS refuses to reconnect its clock pin, so neither step
  can run on kept cells.
- `config.mk` switches off the timing-driven placement (which removes buffers), port
  buffering, the repairs after CTS and after global routing, and both antenna repairs.

The floorplan repair found no setup violation, the placement repair resized and
buffered nothing, and the routed netlist holds every cell as written. Because antenna repair is off, the flow's antenna check after detailed
routing reports 12 net and 13 pin violations, which stay in the layout. Diodes would
have added loads to the long nets.

## Files

| File | Content |
|------|---------|
| long_nets.v, long_nets.sdc | design and constraints read by the flow |
| config.mk, anchors.tcl, dont_touch.tcl, release_cells.tcl, keep_cells.tcl | flow configuration and hooks |
| run.sh | runs the flow in `${ROUTED_WORK:-/tmp/twindle_routed}` and copies the results |
| routed.v | the flow's final netlist (6_final.v), without filler and tap cells |
| routed.sdc | the flow's final SDC (6_final.sdc), written by write_sdc with `set_propagated_clock` added by CTS |
| routed.spef | the flow's SPEF (6_final.spef), extracted by OpenRCX with the platform's rules |
| check.tcl | the check run in sta |

Each copied file begins with a comment line that names `run.sh`, and sta reads all
three with no warning. The DEF (5.2 MB) is not kept. The SPEF is 530 KB because its
name map lists every instance, filler and tap cells included (23 529 entries). Its units are
ns, pF and ohm, and pin capacitance is left out (`PIN_CAP NONE`).

## Flow run

The files were written on 21 December 2026 (machine clock) by `make routed`, which took
70 s with `NUM_CORES=2`. OpenROAD printed version 26Q2, which is also the `*VERSION` of
the SPEF. The flow installation prints no commit. Synthesis was skipped through
`SYNTH_NETLIST_FILES`, so Yosys did not run.

The flow ran from synthesis to the final report, which writes the netlist, runs
`extract_parasitics` and writes the SPEF. GDS, DRC and LVS were not run. No step failed.
The flow printed these warnings:

- DRT-0349, LEF58_ENCLOSURE without CUTCLASS is not supported (4 times for each cut layer)
- EST-0027, the floorplan repair ran with wire load models
- IFP-0028, the core lower left corner was snapped to (10.12, 10.88) um

## Check in sta

```
sta -no_init -no_splash -exit designs/routed/check.tcl
```

The check reads the shipped tt library, then `build/lib/twindle__tt_025C_1v80.lib`, so
the registers are timed with the written tables. It links the routed netlist, reads the
SDC and the SPEF, and reports the worst path, the annotation and the worst path through
each of the three planned nets. A missing input stops it with an error.

Warning 1111 (a setup, hold or width group of a shipped register not found in the
written one) is suppressed, as in the project's other sta checks. The run printed no
other warning and no error, and exited with status 0. It found 2 unannotated drivers,
the outputs of the CTS dummy loads `clkload0` and `clkload1`, which drive no net.

The worst path runs from relay_capture into the open latch relay_latch, with a slack
of 0.00 ns after 0.65 ns of time borrowing. The paths through the planned nets are:

| Path | Slew at the net's driver | Arrival | Slack |
|------|--------------------------|---------|-------|
| fanout_launch through fanout_q to far_capture | 0.179 ns | 1.632 ns | 8.703 ns |
| single_launch through single_q to single_capture | 0.731 ns | 1.549 ns | 8.922 ns |
| window_latch through relay_x to relay_capture | 0.169 ns | 1.835 ns | 8.586 ns |

The tests in `tests/routed.test` run the check on the committed files and on copies with
a missing SPEF, a missing netlist and a SPEF cut inside a net.
