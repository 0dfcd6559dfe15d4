* ------------------------------------------------------------------------------
* olite_pfd.spice   Phase-frequency detector with calibration routing
* ------------------------------------------------------------------------------

* Gates copy the kit cells named beside them, one device for the fingers of a
* kit transistor that share all four nodes. The copies' junction areas assume
* diffusion shared between neighbouring fingers, as the kit's layout draws it,
* 0.145 um on each side of a finger. Devices written out singly keep 0.29 um
* of their own.

* ------------------------------------------------------------------------------
* Kit gate copies
* ------------------------------------------------------------------------------
.subckt olite_pfd_inverter VDD VSS A Y fingers=1
xpull_down     Y            A            VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m={fingers} mult={fingers}  $ kit inv_N pull-down, N fingers
xpull_up       Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m={fingers} mult={fingers}  $ kit inv_N pull-up, N fingers
.ends olite_pfd_inverter

.subckt olite_pfd_buffer VDD VSS A X
xinput_n       buffer_b     A            VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=6  mult=6    $ kit buf_16 input stage, six fingers
xinput_p       buffer_b     A            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=6  mult=6    $ kit buf_16 input stage, six fingers
xoutput_n      X            buffer_b     VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=16 mult=16   $ kit buf_16 output, sixteen fingers
xoutput_p      X            buffer_b     VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=16 mult=16   $ kit buf_16 output, sixteen fingers
.ends olite_pfd_buffer

* The kit joins every finger of a stack level at one inner node, so each level
* merges into one device.
.subckt olite_pfd_nand2 VDD VSS A B Y
xa_p           Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=8  mult=8    $ kit nand2_8 pull-up, eight fingers
xb_p           Y            B            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=8  mult=8    $ kit nand2_8 pull-up, eight fingers
xa_n           Y            A            stack        VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=8  mult=8    $ kit nand2_8 stack top, eight fingers
xb_n           stack        B            VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=8  mult=8    $ kit nand2_8 stack bottom, eight fingers
.ends olite_pfd_nand2

.subckt olite_pfd_nand3 VDD VSS A B C Y
xa_p           Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=4  mult=4    $ kit nand3_4 pull-up, four fingers
xb_p           Y            B            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=4  mult=4    $ kit nand3_4 pull-up, four fingers
xc_p           Y            C            VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29  m=4  mult=4    $ kit nand3_4 pull-up, four fingers
xa_n           Y            A            stack_upper  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=4  mult=4    $ kit nand3_4 stack top, four fingers
xb_n           stack_upper  B            stack_lower  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=4  mult=4    $ kit nand3_4 stack middle, four fingers
xc_n           stack_lower  C            VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94  ps=0.94  m=4  mult=4    $ kit nand3_4 stack bottom, four fingers
.ends olite_pfd_nand3

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt olite_pfd VDD VSS VBN VCN START STOP ARM CAL UP UPB DN DNB

* ------------------------------------------------------------------------------
* Calibration routing
* ------------------------------------------------------------------------------
* START and STOP each pass their own series switch. In calibration STOP's
* switch opens and a third switch of the same size joins START to STOP's node,
* so both modes pass every gate after these nodes and the search nulls the
* whole skew. LVT devices keep overdrive at mid-rail at ss_cold.
xstart_n       start_node   start_gate_n START        VSS  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ always on, matches the STOP path
xstart_p       start_node   start_gate_p START        VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ always on, 0.35 is the LVT minimum
xstop_n        stop_node    stop_gate_n  STOP         VSS  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ opens in calibration
xstop_p        stop_node    stop_gate_p  STOP         VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58
xjoin_n        stop_node    join_gate_n  START        VSS  sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ same size as the STOP switch
xjoin_p        stop_node    join_gate_p  START        VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58

* Every switch gate has its own driver of the same size, because an edge
* through a switch kicks its gates by its channel charge. With START's gates
* tied to the rails and the other two sharing one inverter, the two nodes
* rose 12 ps apart at ss_cold.
xcal_invert    VDD VSS CAL          cal_b                   olite_pfd_inverter fingers=1  $ kit inv_1
xstart_on_n    VDD VSS VSS          start_gate_n            olite_pfd_inverter fingers=2  $ kit inv_2, one per switch gate
xstart_on_p    VDD VSS VDD          start_gate_p            olite_pfd_inverter fingers=2  $ kit inv_2, one per switch gate
xstop_gate_n   VDD VSS CAL          stop_gate_n             olite_pfd_inverter fingers=2  $ kit inv_2, one per switch gate
xstop_gate_p   VDD VSS cal_b        stop_gate_p             olite_pfd_inverter fingers=2  $ kit inv_2, one per switch gate
xjoin_gate_n   VDD VSS cal_b        join_gate_n             olite_pfd_inverter fingers=2  $ kit inv_2, one per switch gate
xjoin_gate_p   VDD VSS CAL          join_gate_p             olite_pfd_inverter fingers=2  $ kit inv_2, one per switch gate

* ------------------------------------------------------------------------------
* Arming gates
* ------------------------------------------------------------------------------
* No flip-flop stands in the matched paths, because the kit's flip-flops keep
* small inner devices at every drive strength. Each edge sets its side through
* one wide NAND, armed by ARM and held off by done_b once the pulses have
* ended, so an input that stays high past the reset cannot set it again. The
* edge takes pin A, next to the output, on both sides.
* The two copies on a side keep their own stack nodes, as two kit cells would.
xset_dn0       VDD VSS start_node done_b ARM set_dn_b     olite_pfd_nand3  $ kit nand3_4, two in parallel
xset_dn1       VDD VSS start_node done_b ARM set_dn_b     olite_pfd_nand3  $ kit nand3_4, two in parallel
xset_up0       VDD VSS stop_node  done_b ARM set_up_b     olite_pfd_nand3  $ kit nand3_4, two in parallel
xset_up1       VDD VSS stop_node  done_b ARM set_up_b     olite_pfd_nand3  $ kit nand3_4, two in parallel

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* Each side is sensed through its own inverter, so the reset gate loads both
* set nodes alike.
xsense_dn      VDD VSS set_dn_b     sense_dn                olite_pfd_inverter fingers=1  $ kit inv_1
xsense_up      VDD VSS set_up_b     sense_up                olite_pfd_inverter fingers=1  $ kit inv_1

* overlap gate
xboth_a_p      both_nand    sense_dn     VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kit and2_1 NAND stage
xboth_b_p      both_nand    sense_up     VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kit and2_1 NAND stage
xboth_a_n      both_nand    sense_dn     both_stack   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kit and2_1 stack top
xboth_b_n      both_stack   sense_up     VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kit and2_1 stack bottom
xboth_out_n    both         both_nand    VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ kit and2_1 output
xboth_out_p    both         both_nand    VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kit and2_1 output

* A steered current from VBN discharges the sense gate's input, so the
* overlap follows C (VDD - Vth) / I and moves far less over the corners than
* a chain of gates. The cascode sits at the pump sink cascode's density on
* VCN, which holds the source drains at about 0.4 V where the fingers are
* saturated. Its gate is fed through an RC of its own, because the cascode's
* channel charge changes at every reset and kicked the pump sink's VCN by
* 13.6 mV at ff_hot while the pulses overlapped.
xramp_source   ramp_stack   VBN          VSS          VSS  sky130_fd_pr__nfet_01v8      w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=40 mult=40  $ 40 fingers of VBN density
xramp_cascode  ramp_tail    ramp_bias    ramp_stack   VSS  sky130_fd_pr__nfet_01v8_lvt  w=38   l=1    ad=5.51  as=6.96  pd=1.9   ps=21.8  nf=8         $ sink cascode density at 40 uA
xramp_filter   VCN          ramp_bias    VSS               sky130_fd_pr__res_high_po_0p35 l=100                                          $ about 100 kohm, no DC current
xramp_hold     ramp_bias    VSS          sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                           $ 0.8 pF, holds the kick local
xramp_on       ramp         both         ramp_tail    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58               $ discharges the ramp
xramp_off      VDD          both_b       ramp_tail    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58               $ idle path
xramp_charge   ramp         both         VDD          VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58               $ precharge while both is low
xramp_invert   VDD VSS both         both_b                  olite_pfd_inverter fingers=1  $ kit inv_1
xramp_sense    VDD VSS ramp         both_delayed            olite_pfd_inverter fingers=1  $ kit inv_1

* Done latch, set by the delayed overlap and cleared while ARM is low
xdone_set_a_p  done_rail    both_delayed VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kit nor2_1 pull-up
xdone_set_b_p  done_latch   done         done_rail    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kit nor2_1 pull-up
xdone_set_a_n  done_latch   both_delayed VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ kit nor2_1 pull-down
xdone_set_b_n  done_latch   done         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ kit nor2_1 pull-down
xarm_invert_n  arm_b        ARM          VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kit nor2b_1 B_N stage
xarm_invert_p  arm_b        ARM          VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ kit nor2b_1 B_N stage
xdone_hold_a_p hold_rail    done_latch   VDD          VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kit nor2b_1 pull-up
xdone_hold_b_p done         arm_b        hold_rail    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ kit nor2b_1 pull-up
xdone_hold_a_n done         done_latch   VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ kit nor2b_1 pull-down
xdone_hold_b_n done         arm_b        VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ kit nor2b_1 pull-down

* Both pulses end on done_b's edge at the NANDs' B pins, so that edge must be
* steep: a slow edge turns each NAND's threshold mismatch into skew.
xdone_drive    VDD VSS done_latch   done_b                  olite_pfd_buffer  $ kit buf_16, drives eight NAND inputs

* ------------------------------------------------------------------------------
* Steering drives
* ------------------------------------------------------------------------------
* Each side sets a NAND latch, so one switch of a pair is on before the other
* turns off. DN buffers the latch outputs, which are never low together, as
* the NMOS sink needs. UP inverts them, so its outputs are never high
* together. The DN buffers keep the controller's sampling load off the latch,
* because 2 fF on one latch output alone shifted the DN window by 11 ps at
* ss_cold.
xsplit_dn      VDD VSS set_dn_b     dn_split                olite_pfd_inverter fingers=8  $ kit inv_8, in the matched path
xlatch_dn      VDD VSS set_dn_b dn_low   dn_high            olite_pfd_nand2   $ kit nand2_8, in the matched path
xlatch_dnb     VDD VSS dn_split dn_high  dn_low             olite_pfd_nand2   $ kit nand2_8, in the matched path
xdrive_dn      VDD VSS dn_high      DN                      olite_pfd_buffer  $ kit buf_16, steep edges into the steering pairs
xdrive_dnb     VDD VSS dn_low       DNB                     olite_pfd_buffer  $ kit buf_16, steep edges into the steering pairs

xsplit_up      VDD VSS set_up_b     up_split                olite_pfd_inverter fingers=8  $ kit inv_8, in the matched path
xlatch_up      VDD VSS set_up_b up_low   up_high            olite_pfd_nand2   $ kit nand2_8, in the matched path
xlatch_upb     VDD VSS up_split up_high  up_low             olite_pfd_nand2   $ kit nand2_8, in the matched path
xdrive_up      VDD VSS up_low       UP                      olite_pfd_inverter fingers=8  $ kit inv_8, steep edges into the steering pairs
xdrive_upb     VDD VSS up_high      UPB                     olite_pfd_inverter fingers=8  $ kit inv_8, steep edges into the steering pairs

.ends olite_pfd
