* ------------------------------------------------------------------------------
* olite_retime.spice   Shared DAC edges and steering latches
* ------------------------------------------------------------------------------

* Junction areas assume an unshared diffusion 0.29 um long on each side.

* ------------------------------------------------------------------------------
* Unit steering latch
* ------------------------------------------------------------------------------
* Each window passes its own receiver, request gate and latch half, and the
* two sides are mirror images down to the tied inputs, so the opening and
* closing edges see the same transitions. The receivers switch whether or not
* the unit is selected, so the shared window lines' load does not depend on
* the code. A NOR latch never drives both PMOS gates high, so one switch of
* the pair is always on. RESET enters at the close receiver, ahead of the
* latch, while the open flip-flop is held in reset.
.subckt olite_retime_unit VDD VSS OPEN_WINDOW CLOSE_WINDOW ENABLE RESET DEN DENB

* window receivers
xopen_in_n           open_b          OPEN_WINDOW    VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1 input, the window buffer's load drives
xopen_tie_n          open_b          VSS            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirrors the reset device
xopen_tie_p          open_rail       VSS            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirrors the reset device
xopen_in_p           open_b          OPEN_WINDOW    open_rail       VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1 input, the window buffer's load drives
xclose_in_n          close_b         CLOSE_WINDOW   VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1 input, the window buffer's load drives
xclose_reset_n       close_b         RESET          VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1, clears the latch in reset
xclose_reset_p       close_rail      RESET          VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1, on outside reset
xclose_in_p          close_b         CLOSE_WINDOW   close_rail      VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1 input, the window buffer's load drives

* enable inverter and its copy
* The set gate's rising output kicks enable_b through the series PMOS. The
* clear gate's second input is held by a copy of the inverter to take the
* same kick, because a hard tie there shortened every pulse by 1.7 ps at tt.
xenable_n            enable_b        ENABLE         VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ nor2b_1 B_N stage, same load on DAC_EN
xenable_p            enable_b        ENABLE         VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ nor2b_1 B_N stage, same load on DAC_EN
xhold_n              hold            VDD            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ copies the enable inverter
xhold_p              hold            VDD            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ copies the enable inverter

* set and clear requests
xset_n               set             open_b         VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1, ends the request
xset_enable_n        set             enable_b       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1, holds an unselected unit off
xset_p               set_rail        open_b         VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1, starts the request
xset_enable_p        set             enable_b       set_rail        VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1, on when selected
xclear_n             clear           close_b        VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the set device
xclear_hold_n        clear           hold           VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirrors the enable device
xclear_p             clear_rail      close_b        VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the set device
xclear_hold_p        clear           hold           clear_rail      VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirrors the enable device

* NOR latch
xtop_set_n           DENB            set            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1, first edge lands near ground
xtop_hold_n          DENB            DEN            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2_1, holds the pair on TOP
xtop_set_p           top_rail        set            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1 pull-up, second edge
xtop_hold_p          DENB            DEN            top_rail        VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2_1 pull-up, second edge
xdump_clear_n        DEN             clear          VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the set device
xdump_hold_n         DEN             DENB           VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the hold device
xdump_clear_p        dump_rail       clear          VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the set device
xdump_hold_p         DEN             DENB           dump_rail       VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the hold device
.ends olite_retime_unit

* ------------------------------------------------------------------------------
* Sink steering latch
* ------------------------------------------------------------------------------
* The sink's NMOS pair takes a NAND latch, which never drives both gates low.
* The open flip-flop already waits for SINK_EN, so the sink is selected in
* every frame that has a window, and its request gates take no enable. RESET_B
* enters the clear half of the latch.
* Each latch stack has its hold device on top and its request device below,
* so the inner node sits at ground before either edge. With the request on
* top, that node was charged for 40 ns before the opening edge but for only
* 0.1 ns before the closing edge, which shortened the pulse by 2 ps at tt.
.subckt olite_retime_sink VDD VSS OPEN_WINDOW CLOSE_WINDOW RESET_B SEN SENB

* set and clear requests
xset_p               set_b           OPEN_WINDOW    VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nand2_1, the window load of a unit receiver
xset_tie_p           set_b           VDD            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nand2_1, mirrors the clear tie
xset_n               set_b           OPEN_WINDOW    set_stack       VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nand2_1, the window load of a unit receiver
xset_tie_n           set_stack       VDD            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nand2_1, mirrors the clear tie
xclear_p             clear_b         CLOSE_WINDOW   VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the set device
xclear_tie_p         clear_b         VDD            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the set tie
xclear_n             clear_b         CLOSE_WINDOW   clear_stack     VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the set device
xclear_tie_n         clear_stack     VDD            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the set tie

* NAND latch
xtop_set_p           SEN             set_b          VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nand3_1, first edge lands near VDD
xtop_hold_p          SEN             SENB           VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nand3_1, holds the pair on TOP
xtop_tie_p           SEN             VDD            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nand3_1, mirrors the reset device
xtop_hold_n          SEN             SENB           top_stack1      VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nand3_1 stack, second edge
xtop_set_n           top_stack1      set_b          top_stack2      VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nand3_1 stack, second edge
xtop_tie_n           top_stack2      VDD            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nand3_1 stack, mirrors the reset device
xdump_clear_p        SENB            clear_b        VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the set device
xdump_hold_p         SENB            SEN            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror of the hold device
xdump_reset_p        SENB            RESET_B        VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nand3_1, clears the latch in reset
xdump_hold_n         SENB            SEN            dump_stack1     VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the hold device
xdump_clear_n        dump_stack1     clear_b        dump_stack2     VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ mirror of the set device
xdump_reset_n        dump_stack2     RESET_B        VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nand3_1 stack, off in reset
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
* Gates outside the flip-flops copy the kit cells named beside them, one
* device for all fingers of a kit transistor.
xclock_in_n          clock_b         CLK            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.52  l=0.15  ad=0.151  as=0.151  pd=1.62   ps=1.62   $ clkbuf_1 input, two clock pins only
xclock_in_p          clock_b         CLK            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.79  l=0.15  ad=0.229  as=0.229  pd=2.16   ps=2.16   $ clkbuf_1 input
xclock_out_n         clock           clock_b        VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.52  l=0.15  ad=0.151  as=0.151  pd=1.62   ps=1.62   $ clkbuf_1 output
xclock_out_p         clock           clock_b        VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.79  l=0.15  ad=0.229  as=0.229  pd=2.16   ps=2.16   $ clkbuf_1 output
xreset_n             reset           RST_N          VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ inv_2, fans out to 15 receivers
xreset_p             reset           RST_N          VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ inv_2, fans out to 15 receivers
xreset_b_n           reset_b         reset          VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ inv_1, flip-flops and sink
xreset_b_p           reset_b         reset          VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ inv_1, flip-flops and sink

* ------------------------------------------------------------------------------
* Open and close flip-flops
* ------------------------------------------------------------------------------
* The open flip-flop is high from e0 to e1 when SINK_EN is high at e0, and the
* close flip-flop follows it one period later. Their Q_N outputs carry the
* edges. Q leads Q_N by one inverter, so the close flip-flop's Q ends the open
* window at e1 before its Q_N can start the close window.
xopen_flop           clock open_next  reset_b VSS VSS VDD VDD open_state  open_state_b   sky130_fd_sc_hd__dfrbp_2
xclose_flop          clock close_next reset_b VSS VSS VDD VDD close_state close_state_b  sky130_fd_sc_hd__dfrbp_2

* next state
xsink_enable_n       sink_enable_b   SINK_EN        VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ nor2b_1 B_N stage
xsink_enable_p       sink_enable_b   SINK_EN        VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ nor2b_1 B_N stage
xopen_next_a_n       open_next       open_state     VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2b_1 A pin on the open Q
xopen_next_b_n       open_next       sink_enable_b  VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2b_1
xopen_next_a_p       open_rail       open_state     VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2b_1 A pin on the open Q
xopen_next_b_p       open_next       sink_enable_b  open_rail       VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2b_1
xopen_invert_n       open_inverted   open_state     VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ nor2b_1 B_N pin on the open Q
xopen_invert_p       open_inverted   open_state     VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ nor2b_1 B_N pin on the open Q
xclose_next_a_n      close_next      close_state    VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2b_1 A pin on the close Q
xclose_next_b_n      close_next      open_inverted  VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ nor2b_1
xclose_next_a_p      close_rail      close_state    VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2b_1 A pin on the close Q
xclose_next_b_p      close_next      open_inverted  close_rail      VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2b_1

* Q load balance
* Each dummy copies a pin that the other flip-flop's Q drives, because a load
* on Q moves the Q_N edge through the shared internal node.
xopen_dummy_n        open_dummy      open_state     VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ same gates as a nor2_2 B pin
xopen_dummy_p        open_dummy      open_state     VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ same gates as a nor2_2 B pin
xclose_invert_n      close_inverted  close_state    VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ copies the B_N pin of the close next state
xclose_invert_p      close_inverted  close_state    VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ copies the B_N pin of the close next state
xclose_dummy_a_n     close_dummy     VDD            VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ loads the copy as the close next state does
xclose_dummy_b_n     close_dummy     close_inverted VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88   ps=1.88   $ loads the copy as the close next state does
xclose_dummy_a_p     dummy_rail      VDD            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ loads the copy as the close next state does
xclose_dummy_b_p     close_dummy     close_inverted dummy_rail      VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ loads the copy as the close next state does

* ------------------------------------------------------------------------------
* Shared windows
* ------------------------------------------------------------------------------
* The open window falls through a parallel NMOS as soon as the close Q rises,
* while the close window rises later through the series PMOS, so set and reset
* never overlap at e1. The open window's B input is held low by the close
* flip-flop's Q stage, which its own rising output kicks. The close window's
* B input is held by a copy of that stage, so both windows see the same kick.
xquiet_n             quiet           VDD            VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ copies the dfrbp_2 Q stage
xquiet_p             quiet           VDD            VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copies the dfrbp_2 Q stage
xopen_gate_a_n       open_gate       open_state_b   VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ nor2_2
xopen_gate_b_n       open_gate       close_state    VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ nor2_2, ends the open window at e1
xopen_gate_a_p       open_gate_rail  open_state_b   VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nor2_2
xopen_gate_b_p       open_gate       close_state    open_gate_rail  VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nor2_2
xclose_gate_a_n      close_gate      close_state_b  VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ nor2_2
xclose_gate_b_n      close_gate      quiet          VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ nor2_2, mirrors the open gate
xclose_gate_a_p      close_gate_rail close_state_b  VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nor2_2
xclose_gate_b_p      close_gate      quiet          close_gate_rail VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ nor2_2

* Each pair's receiver switches at its own threshold, so the buffers keep the
* window edges steep to hold mismatch to a few ps.
xopen_buffer_in_n    open_gate_b     open_gate      VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ buf_6 input stage
xopen_buffer_in_p    open_gate_b     open_gate      VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ buf_6 input stage
xopen_buffer_out_n   open_window     open_gate_b    VSS             VSS  sky130_fd_pr__nfet_01v8      w=3.9   l=0.15  ad=1.131  as=1.131  pd=8.38   ps=8.38   $ buf_6 output, drives 16 receivers
xopen_buffer_out_p   open_window     open_gate_b    VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ buf_6 output, drives 16 receivers
xclose_buffer_in_n   close_gate_b    close_gate     VSS             VSS  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18   $ buf_6 input stage
xclose_buffer_in_p   close_gate_b    close_gate     VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ buf_6 input stage
xclose_buffer_out_n  close_window    close_gate_b   VSS             VSS  sky130_fd_pr__nfet_01v8      w=3.9   l=0.15  ad=1.131  as=1.131  pd=8.38   ps=8.38   $ buf_6 output, drives 16 receivers
xclose_buffer_out_p  close_window    close_gate_b   VDD             VDD  sky130_fd_pr__pfet_01v8_hvt  w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ buf_6 output, drives 16 receivers

* ------------------------------------------------------------------------------
* Steering latches
* ------------------------------------------------------------------------------
xunit0               VDD VSS open_window close_window DAC_EN0  reset DEN0  DENB0  olite_retime_unit
xunit1               VDD VSS open_window close_window DAC_EN1  reset DEN1  DENB1  olite_retime_unit
xunit2               VDD VSS open_window close_window DAC_EN2  reset DEN2  DENB2  olite_retime_unit
xunit3               VDD VSS open_window close_window DAC_EN3  reset DEN3  DENB3  olite_retime_unit
xunit4               VDD VSS open_window close_window DAC_EN4  reset DEN4  DENB4  olite_retime_unit
xunit5               VDD VSS open_window close_window DAC_EN5  reset DEN5  DENB5  olite_retime_unit
xunit6               VDD VSS open_window close_window DAC_EN6  reset DEN6  DENB6  olite_retime_unit
xunit7               VDD VSS open_window close_window DAC_EN7  reset DEN7  DENB7  olite_retime_unit
xunit8               VDD VSS open_window close_window DAC_EN8  reset DEN8  DENB8  olite_retime_unit
xunit9               VDD VSS open_window close_window DAC_EN9  reset DEN9  DENB9  olite_retime_unit
xunit10              VDD VSS open_window close_window DAC_EN10 reset DEN10 DENB10 olite_retime_unit
xunit11              VDD VSS open_window close_window DAC_EN11 reset DEN11 DENB11 olite_retime_unit
xunit12              VDD VSS open_window close_window DAC_EN12 reset DEN12 DENB12 olite_retime_unit
xunit13              VDD VSS open_window close_window DAC_EN13 reset DEN13 DENB13 olite_retime_unit
xunit14              VDD VSS open_window close_window DAC_EN14 reset DEN14 DENB14 olite_retime_unit
xsink                VDD VSS open_window close_window reset_b SEN SENB               olite_retime_sink

.ends olite_retime
