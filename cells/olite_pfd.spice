* ------------------------------------------------------------------------------
* olite_pfd.spice   Phase-frequency detector with calibration routing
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
xcal_invert    CAL          VSS VSS VDD VDD cal_b                   sky130_fd_sc_hd__inv_1
xstart_on_n    VSS          VSS VSS VDD VDD start_gate_n            sky130_fd_sc_hd__inv_2  $ one per switch gate
xstart_on_p    VDD          VSS VSS VDD VDD start_gate_p            sky130_fd_sc_hd__inv_2  $ one per switch gate
xstop_gate_n   CAL          VSS VSS VDD VDD stop_gate_n             sky130_fd_sc_hd__inv_2  $ one per switch gate
xstop_gate_p   cal_b        VSS VSS VDD VDD stop_gate_p             sky130_fd_sc_hd__inv_2  $ one per switch gate
xjoin_gate_n   cal_b        VSS VSS VDD VDD join_gate_n             sky130_fd_sc_hd__inv_2  $ one per switch gate
xjoin_gate_p   CAL          VSS VSS VDD VDD join_gate_p             sky130_fd_sc_hd__inv_2  $ one per switch gate

* ------------------------------------------------------------------------------
* Arming gates
* ------------------------------------------------------------------------------
* No flip-flop stands in the matched paths, because the kit's flip-flops keep
* small inner devices at every drive strength. Each edge sets its side through
* one wide NAND, armed by ARM and held off by done_b once the pulses have
* ended, so an input that stays high past the reset cannot set it again. The
* edge takes pin A, next to the output, on both sides.
xset_dn0       start_node   done_b ARM VSS VSS VDD VDD set_dn_b   sky130_fd_sc_hd__nand3_4  $ two in parallel, each copy its own draw
xset_dn1       start_node   done_b ARM VSS VSS VDD VDD set_dn_b   sky130_fd_sc_hd__nand3_4  $ two in parallel, each copy its own draw
xset_up0       stop_node    done_b ARM VSS VSS VDD VDD set_up_b   sky130_fd_sc_hd__nand3_4  $ two in parallel, each copy its own draw
xset_up1       stop_node    done_b ARM VSS VSS VDD VDD set_up_b   sky130_fd_sc_hd__nand3_4  $ two in parallel, each copy its own draw

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* Each side is sensed through its own inverter, so the reset gate loads both
* set nodes alike.
xsense_dn      set_dn_b     VSS VSS VDD VDD sense_dn                sky130_fd_sc_hd__inv_1
xsense_up      set_up_b     VSS VSS VDD VDD sense_up                sky130_fd_sc_hd__inv_1
xboth          sense_dn sense_up VSS VSS VDD VDD both               sky130_fd_sc_hd__and2_1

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
xramp_invert   both         VSS VSS VDD VDD both_b                  sky130_fd_sc_hd__inv_1
xramp_sense    ramp         VSS VSS VDD VDD both_delayed            sky130_fd_sc_hd__inv_1

* Done latch, set by the delayed overlap and cleared while ARM is low
xdone_set      both_delayed done     VSS VSS VDD VDD done_latch     sky130_fd_sc_hd__nor2_1
xdone_hold     done_latch   ARM      VSS VSS VDD VDD done           sky130_fd_sc_hd__nor2b_1

* Both pulses end on done_b's edge at the NANDs' B pins, so that edge must be
* steep: a slow edge turns each NAND's threshold mismatch into skew.
xdone_drive    done_latch   VSS VSS VDD VDD done_b                  sky130_fd_sc_hd__buf_16  $ drives eight NAND inputs

* ------------------------------------------------------------------------------
* Steering drives
* ------------------------------------------------------------------------------
* Each side sets a NAND latch, so one switch of a pair is on before the other
* turns off. DN buffers the latch outputs, which are never low together, as
* the NMOS sink needs. UP inverts them, so its outputs are never high
* together. The DN buffers keep the controller's sampling load off the latch,
* because 2 fF on one latch output alone shifted the DN window by 11 ps at
* ss_cold.
xsplit_dn      set_dn_b     VSS VSS VDD VDD dn_split                sky130_fd_sc_hd__inv_8  $ wide, in the matched path
xlatch_dn      set_dn_b dn_low   VSS VSS VDD VDD dn_high            sky130_fd_sc_hd__nand2_8  $ wide, in the matched path
xlatch_dnb     dn_split dn_high  VSS VSS VDD VDD dn_low             sky130_fd_sc_hd__nand2_8  $ wide, in the matched path
xdrive_dn      dn_high      VSS VSS VDD VDD DN                      sky130_fd_sc_hd__buf_16  $ steep edges into the steering pairs
xdrive_dnb     dn_low       VSS VSS VDD VDD DNB                     sky130_fd_sc_hd__buf_16  $ steep edges into the steering pairs

xsplit_up      set_up_b     VSS VSS VDD VDD up_split                sky130_fd_sc_hd__inv_8  $ wide, in the matched path
xlatch_up      set_up_b up_low   VSS VSS VDD VDD up_high            sky130_fd_sc_hd__nand2_8  $ wide, in the matched path
xlatch_upb     up_split up_high  VSS VSS VDD VDD up_low             sky130_fd_sc_hd__nand2_8  $ wide, in the matched path
xdrive_up      up_low       VSS VSS VDD VDD UP                      sky130_fd_sc_hd__inv_8  $ steep edges into the steering pairs
xdrive_upb     up_high      VSS VSS VDD VDD UPB                     sky130_fd_sc_hd__inv_8  $ steep edges into the steering pairs

.ends
