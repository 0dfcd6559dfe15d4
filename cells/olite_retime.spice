* ------------------------------------------------------------------------------
* olite_retime.spice   Shared DAC edges and steering latches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit steering latch
* ------------------------------------------------------------------------------
* The set and reset halves are mirror images, so both edges of a pulse pass
* through the same nor2, nor2b and nor2 transitions. The input nor2 gates are
* the only load on the shared window lines and switch whether or not the unit
* is selected, so the lines' delay does not depend on the code. A NOR latch
* never drives both PMOS gates high, so one switch of the pair is always on.
* RESET enters at the input stage, which keeps the latch a two-input NOR and
* its crossings clear of the rail.
.subckt olite_retime_unit VDD VSS OPEN_WINDOW CLOSE_WINDOW ENABLE RESET DEN DENB
xopen_input     OPEN_WINDOW  VSS   VSS VSS VDD VDD open_b         sky130_fd_sc_hd__nor2_1
xclose_input    CLOSE_WINDOW RESET VSS VSS VDD VDD close_b        sky130_fd_sc_hd__nor2_1
xset            open_b  ENABLE VSS VSS VDD VDD set                sky130_fd_sc_hd__nor2b_1
xreset          close_b VDD    VSS VSS VDD VDD clear              sky130_fd_sc_hd__nor2b_1
xlatch_top      set   DEN  VSS VSS VDD VDD DENB                   sky130_fd_sc_hd__nor2_1
xlatch_dump     clear DENB VSS VSS VDD VDD DEN                    sky130_fd_sc_hd__nor2_1
.ends olite_retime_unit

* ------------------------------------------------------------------------------
* Sink steering latch
* ------------------------------------------------------------------------------
* The sink's NMOS pair takes a NAND latch, which never drives both gates low.
* Its nand2 inputs switch in every DAC frame, as the units' inverters do.
.subckt olite_retime_sink VDD VSS OPEN_WINDOW CLOSE_WINDOW ENABLE RESET_B SEN SENB
xset            OPEN_WINDOW  ENABLE VSS VSS VDD VDD set_b         sky130_fd_sc_hd__nand2_1
xreset          CLOSE_WINDOW VDD    VSS VSS VDD VDD clear_b       sky130_fd_sc_hd__nand2_1
xlatch_top      set_b   SENB VDD     VSS VSS VDD VDD SEN          sky130_fd_sc_hd__nand3_1
xlatch_dump     clear_b SEN  RESET_B VSS VSS VDD VDD SENB         sky130_fd_sc_hd__nand3_1
.ends olite_retime_sink

* ------------------------------------------------------------------------------
* Retiming block
* ------------------------------------------------------------------------------
.subckt olite_retime VDD VSS CLK RST_N
+ DAC_EN0 DAC_EN1 DAC_EN2 DAC_EN3 DAC_EN4 DAC_EN5 DAC_EN6 DAC_EN7 DAC_EN8 DAC_EN9 DAC_EN10 DAC_EN11 DAC_EN12 DAC_EN13 DAC_EN14 SINK_EN
+ DEN0 DEN1 DEN2 DEN3 DEN4 DEN5 DEN6 DEN7 DEN8 DEN9 DEN10 DEN11 DEN12 DEN13 DEN14
+ DENB0 DENB1 DENB2 DENB3 DENB4 DENB5 DENB6 DENB7 DENB8 DENB9 DENB10 DENB11 DENB12 DENB13 DENB14
+ SEN SENB

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
xclock          CLK   VSS VSS VDD VDD clock                       sky130_fd_sc_hd__clkbuf_1  $ two clock pins only
xreset_invert   RST_N VSS VSS VDD VDD reset                       sky130_fd_sc_hd__inv_2     $ fans out to 15 latches
xreset_buffer   reset VSS VSS VDD VDD reset_b                     sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Open and close flip-flops
* ------------------------------------------------------------------------------
* The open flip-flop is high from e0 to e1 when SINK_EN is high at e0, and the
* close flip-flop follows it one period later. Their Q_N outputs carry the
* edges. Q leads Q_N by one inverter, so the close flip-flop's Q ends the open
* window at e1 before its Q_N can start the close window.
xopen_flop      clock open_next  reset_b VSS VSS VDD VDD open_state  open_state_b    sky130_fd_sc_hd__dfrbp_2
xclose_flop     clock close_next reset_b VSS VSS VDD VDD close_state close_state_b   sky130_fd_sc_hd__dfrbp_2

* next state
xopen_next      open_state  SINK_EN    VSS VSS VDD VDD open_next  sky130_fd_sc_hd__nor2b_1
xclose_next     close_state open_state VSS VSS VDD VDD close_next sky130_fd_sc_hd__nor2b_1

* Q load balance
* Each dummy copies a pin that the other flip-flop's Q drives, because a load
* on Q moves the Q_N edge through the shared internal node.
xopen_dummy     open_state  VSS VSS VDD VDD open_dummy            sky130_fd_sc_hd__inv_2     $ same gates as a nor2_2 B pin
xclose_dummy    VDD close_state VSS VSS VDD VDD close_dummy       sky130_fd_sc_hd__nor2b_1   $ copies the B_N pin of xclose_next

* ------------------------------------------------------------------------------
* Shared windows
* ------------------------------------------------------------------------------
* The open window falls through a parallel NMOS as soon as the close Q rises,
* while the close window rises later through the series PMOS, so set and reset
* never overlap at e1. The open window's B input is held low by the close
* flip-flop's Q stage, which its own rising output kicks. The close window's
* B input is held by a copy of that stage, so both windows see the same kick.
xquiet          VDD VSS VSS VDD VDD quiet                         sky130_fd_sc_hd__inv_2     $ copies the dfrbp_2 Q stage
xopen_gate      open_state_b  close_state VSS VSS VDD VDD open_gate   sky130_fd_sc_hd__nor2_2
xclose_gate     close_state_b quiet       VSS VSS VDD VDD close_gate  sky130_fd_sc_hd__nor2_2

* Each pair's input gate switches at its own threshold, so the buffers keep
* the window edges steep to hold mismatch to a few ps.
xopen_buffer    open_gate  VSS VSS VDD VDD open_window            sky130_fd_sc_hd__buf_6     $ drives 16 inputs
xclose_buffer   close_gate VSS VSS VDD VDD close_window           sky130_fd_sc_hd__buf_6     $ drives 16 inputs

* ------------------------------------------------------------------------------
* Steering latches
* ------------------------------------------------------------------------------
xunit0          VDD VSS open_window close_window DAC_EN0  reset DEN0  DENB0  olite_retime_unit
xunit1          VDD VSS open_window close_window DAC_EN1  reset DEN1  DENB1  olite_retime_unit
xunit2          VDD VSS open_window close_window DAC_EN2  reset DEN2  DENB2  olite_retime_unit
xunit3          VDD VSS open_window close_window DAC_EN3  reset DEN3  DENB3  olite_retime_unit
xunit4          VDD VSS open_window close_window DAC_EN4  reset DEN4  DENB4  olite_retime_unit
xunit5          VDD VSS open_window close_window DAC_EN5  reset DEN5  DENB5  olite_retime_unit
xunit6          VDD VSS open_window close_window DAC_EN6  reset DEN6  DENB6  olite_retime_unit
xunit7          VDD VSS open_window close_window DAC_EN7  reset DEN7  DENB7  olite_retime_unit
xunit8          VDD VSS open_window close_window DAC_EN8  reset DEN8  DENB8  olite_retime_unit
xunit9          VDD VSS open_window close_window DAC_EN9  reset DEN9  DENB9  olite_retime_unit
xunit10         VDD VSS open_window close_window DAC_EN10 reset DEN10 DENB10 olite_retime_unit
xunit11         VDD VSS open_window close_window DAC_EN11 reset DEN11 DENB11 olite_retime_unit
xunit12         VDD VSS open_window close_window DAC_EN12 reset DEN12 DENB12 olite_retime_unit
xunit13         VDD VSS open_window close_window DAC_EN13 reset DEN13 DENB13 olite_retime_unit
xunit14         VDD VSS open_window close_window DAC_EN14 reset DEN14 DENB14 olite_retime_unit
xsink           VDD VSS open_window close_window SINK_EN  reset_b SEN SENB    olite_retime_sink

.ends olite_retime
