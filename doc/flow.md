# Control logic flow

The control logic `rtl/nepsync_ctrl.sv` is taken to a routed block on sky130hd by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, driven by `bash flow/run.sh` (`make flow`). The design's settings are in `flow/config.mk`, its constraints in `flow/nepsync_ctrl.sdc`, and the repair after the clock tree in `flow/post_cts.tcl`. Yosys reads the SystemVerilog with its built-in read_slang. Everything the flow writes goes under `build/flow`, and each run empties it first. After the flow the script runs the platform's KLayout DRC deck on the final GDS, and `flow/figures.sh` prints the figures of the flow bench from the flow's own reports. A report that is missing, a line that is not found or a slack that is not a finite number stops it with an error. `bash tests/flow_figures.sh`, part of `make unit`, runs it on trimmed copies of one run's reports in `tests/cases/flow/clean` and on 14 changed copies, each of which must give its count or fail.

## Corners and repair

The flow times and repairs two corners together, CORNERS = slow fast, with the kit's `sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95` Liberty. The kit has no slow library at the IP's lowest supply of 1.71 V and 125 C, so the slow corner is taken at 1.60 V and 100 C, and the fast one at 1.95 V and -40 C, above the IP's 1.89 V. Synthesis maps onto the typical library as the platform sets it. The SDC sets a derate of 5% early and late on cells and on nets.

Repair keeps a margin of 50 ps for setup and hold. The stock flow repairs timing inside clock tree synthesis before the SDC's propagated clocks are set, so that repair is skipped (SKIP_CTS_REPAIR_TIMING) and `flow/post_cts.tcl` reads the SDC again on the built tree, repairs and legalises. The platform's adder map is left out, as in the flow's own gcd example (Design failures, section Control logic flow), and ports are not buffered, so up and dn reach their capture flops on a bare wire and every other output comes straight from its flop.

## Clocks

| Clock | Period | Source | Reason |
|---|---|---|---|
| clk | 10 ns | port clk | the 100 MHz reference |
| fb | 3.4 ns | port fb | the fastest fb, band 0 at 1.25 V at ff (1452.8 MHz, ring bench on the extracted ring, commit f790990) divided by 5 |
| reference_delayed | 10 ns | port reference_delayed | the reference through the lock detector's delay cell, source latency 0.654 ns early and 0.931 ns late (lock_delay bench at ff and ss) |
| feedback_delayed | 4 ns | port feedback_delayed | fb through the second delay cell, with the same latency |
| reference_edge, feedback_edge | 10 ns, 4 ns | virtual | the edges that enter the two delay cells, against which up and dn are stated |

clk and fb carry 100 ps of setup and 50 ps of hold uncertainty for the reference's jitter and supply noise. The delayed clocks carry none, since up and dn follow the same reference edge. A path between the two edges of clk, and from reference_delayed to the falling clk edge, takes 0.6 ns, which covers a duty of 45 to 55%.

## Ports

| Port | Constraint | Reason |
|---|---|---|
| up | settles 10.359 ns, and changes no sooner than 10.159 ns, after reference_edge | in lock the PFD output falls 359 ps after the reference edge at ff, where the delay cell gives 654 ps, the narrowest window of 295 ps, and it rises again at least 159 ps after the next edge |
| dn | the same against feedback_edge, in the 4 ns period | the same PFD and delay cell on the fb side |
| rst_n | no input delay, 4 ns on its wire, no hold check | asynchronous to both clocks and released through synchronisers |
| reg_we, reg_addr, reg_wdata | 4.0 ns late and 0.5 ns early on clk | the PHY's register block on the same reference keeps 40% of the cycle |
| reg_rdata, lock, cal_fail | 4.0 ns late and 0 early on clk, 10 fF | read by the same register block |
| n_sel, band, icp, ring_en, hold, preset_high, preset_low | 5.0 ns late and 0 early on clk, 20 fF | levels for the divider, rings, pump and preset, which settle for 16 cycles or more after each change |

Each input from the analog blocks is driven as by a kit inv_2 and each register input as by a buf_2. The count handshake and the capture of dn cross between unrelated clocks through two-flop synchronisers, so each crossing has a bound of 4 ns on its wire, counted without clock latency, and no hold check.

## Results

The figures come from `signoff sim signoff/nepsync.toml flow` on commit 3188bc2, mapped for speed with fb at 3.4 ns, with the flow's own files in `build/flow`. The times are those of the shell's `time` around that command, on a machine of 8 cores shared with other work. The run of commit ea55333, before the gain count on the lock point's side, gave a setup slack of 0.033 ns, a hold slack of 0.089 ns and 1,387 cells with 203 flops on a die of 30,194 um².

| Figure | Value |
|---|---|
| routing violations after detailed routing | 0 |
| antenna violations after detailed routing | 0 |
| KLayout DRC errors on the final GDS | 0 |
| worst setup slack, both corners, 5% derate | 0.032 ns |
| worst hold slack, both corners, 5% derate | 0.059 ns |
| die | 32,957 um² |
| cell area without fill | 14,129 um² |
| cells without fill and taps | 1,527, of which 209 flops |
| wall time on 2 cores | 4 min 36 s |
| CPU time | 6.9 CPU-minutes of user time and 0.1 of system time |

The setup slack is that of the lock window at up and dn. The table below comes from the earlier run of commit 3694edb, mapped for area with fb at 4 ns, whose final database and SPEF were timed at each corner alone in an OpenROAD session. That session is not part of the bench.

| Path | slow | fast |
|---|---|---|
| up to its capture, and dn to its capture (lock window) | 0.03 ns | 0.23 ns |
| reg_addr to reg_rdata | 0.28 ns | 1.34 ns |
| fb counter at 250 MHz | 0.30 ns | 2.73 ns |
| up capture to the falling clk edge | 3.17 ns | |
| falling clk edge to the rising one | 2.88 ns | |
| worst hold | 0.18 ns | 0.04 ns, the release of reset at a flop of the clean-sample count |

Mapping for area (ABC_AREA) left 62 cell types in the block where mapping for speed left 103. Pin access in both routers works per type and placement pattern, so the flow took 6.0 CPU-minutes against 7.6 with mapping for speed. Mapped for area, the fb counter missed fb's present period of 3.4 ns by 0.10 ns at the slow corner (commit e73daa0 with that period), so the block is mapped for speed again (`signoff sim signoff/nepsync.toml flow` on commit d4db397, which gave a setup slack of 0.032 ns, a hold slack of 0.073 ns and 1,311 cells on a die of 171.1 um square). Detailed routing still takes 3.4 CPU-minutes, of which pin access is 51 s, and global routing 1.1, most of it pin access. The aim of 5 CPU-minutes is not met. The flow with mapping for speed and one thread (`FLOW_CORES=1 FLOW_WORK=build/flow/trial bash flow/run.sh`, run by hand) gave the same figures as with two in 7 min 51 s and 7.6 CPU-minutes, so the second thread costs little CPU time.

## Special cases

The lock window leaves about 25 ps for the wire from the port to the flop beyond the slow library's setup time of 0.27 ns, because the lock_delay_window row holds the window to that setup and no more. The flow meets it with 33 ps of slack on a bare wire. A port buffer of 0.18 ns, or a buffer that the repair might put on up or dn, misses it, and so would a clock buffer on reference_delayed beyond the one clock pin that the lock_delay bench loads. The window is timed with ff's window against the slow library, as the row pairs them.

The virtual clocks stand in for `set_input_delay -source_latency_included`, which OpenROAD's write_sdc drops from the SDC that each step hands to the next.

## What was not run

The flow's own `make lvs` fails as installed, and no LVS of the routed block was run. No gate-level simulation of the routed netlist and no equivalence check against the RTL were run. The SDC is not judged by signoff's timing checks, since the IP's configuration is of kind models, and the flow bench reads the flow's reports only.
