* ------------------------------------------------------------------------------
* olite_pfd.spice   Phase-frequency detector with calibration routing
* ------------------------------------------------------------------------------
.subckt olite_pfd VDD VSS VBN START STOP ARM CAL UP UPB DN DNB

* ------------------------------------------------------------------------------
* Calibration routing
* ------------------------------------------------------------------------------
* The unselected data pin of each mux is held low by gating. A data pin that
* switches beside the selected one shares charge with the mux's inner node,
* which moved the DN edge by 7 ps at ss_cold when both DN pins carried START.
xgate_norm  CAL START VSS VSS VDD VDD start_normal    sky130_fd_sc_hd__and2b_1
xgate_stop  CAL STOP  VSS VSS VDD VDD stop_normal     sky130_fd_sc_hd__and2b_1
xgate_cal   CAL START VSS VSS VDD VDD start_cal       sky130_fd_sc_hd__and2_1

xmux_dn     start_normal start_cal CAL VSS VSS VDD VDD clk_dn  sky130_fd_sc_hd__mux2_1
xmux_up     stop_normal  start_cal CAL VSS VSS VDD VDD clk_up  sky130_fd_sc_hd__mux2_1

* ------------------------------------------------------------------------------
* Detector flip-flops and reset
* ------------------------------------------------------------------------------
xflop_dn    clk_dn VDD reset_b VSS VSS VDD VDD q_dn  sky130_fd_sc_hd__dfrtp_1
xflop_up    clk_up VDD reset_b VSS VSS VDD VDD q_up  sky130_fd_sc_hd__dfrtp_1

* The reset logic is fed through its own inverters because the second input
* of a NAND to rise sees Miller charge, which slowed whichever drive fired
* second by about 5 ps.
xsense_dn   q_dn VSS VSS VDD VDD sense_dn              sky130_fd_sc_hd__inv_1
xsense_up   q_up VSS VSS VDD VDD sense_up              sky130_fd_sc_hd__inv_1
xboth       sense_dn sense_up VSS VSS VDD VDD both     sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------------------------
* Reset delay
* ------------------------------------------------------------------------------
* A gate delay left the overlap at 0.22 ns at ff_hot, where the pump's charge
* still bends with pulse width, and it grows about 2.3 times by ss_cold, where
* UP and DN must fall before e2. A steered current from VBN discharges the
* sense gate's input instead, so the ramp follows C (VDD - Vth) / I and moves
* far less over the corners than the gates around it. The current source
* always conducts, and its cascode keeps the source's large drain out of the
* ramp. Overlap 0.63, 0.71 and 1.06 ns at ff_hot, tt and ss_cold. With its
* gate on VBN the LVT cascode leaves the source drains at only 46 to 60 mV
* over the corners, so the sources sit near triode and carry less than the
* 40 uA of their fingers; the cascode needs a gate above VBN.
xramp_source   ramp_stack   VBN          VSS          VSS  sky130_fd_pr__nfet_01v8      w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=40 mult=40  $ 40 fingers of VBN density
xramp_cascode  ramp_tail    VBN          ramp_stack   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58              $ keeps the source drains still
xramp_on       ramp         both         ramp_tail    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58               $ discharges the ramp
xramp_off      VDD          both_b       ramp_tail    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58               $ idle path
xramp_charge   ramp         both         VDD          VDD  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58               $ precharge while both is low
xramp_invert   both         VSS VSS VDD VDD both_b                  sky130_fd_sc_hd__inv_1
xramp_sense    ramp         VSS VSS VDD VDD both_delayed            sky130_fd_sc_hd__inv_1

* ARM low holds both flip-flops in reset
xreset      both_delayed ARM VSS VSS VDD VDD reset_b   sky130_fd_sc_hd__nor2b_1

* ------------------------------------------------------------------------------
* Steering drives
* ------------------------------------------------------------------------------
* Each side sets a NAND latch, so one switch of a pair is on before the other
* turns off. Both latches are set by falling inputs at both edges, and UP and
* DN lose the same split-inverter delay, which cancels in the net charge. DN
* buffers the latch outputs, which are never low together, as the NMOS sink
* needs. UP inverts them, so its outputs are never high together. The DN
* buffers keep the controller's sampling load off the latch, because 2 fF on
* one latch output alone shifted the DN window by 11 ps at ss_cold.
xsplit_dn   q_dn     VSS VSS VDD VDD dn_split              sky130_fd_sc_hd__inv_1
xlatch_dn   dn_split dn_low VSS VSS VDD VDD dn_high        sky130_fd_sc_hd__nand2_2
xlatch_dnb  q_dn     dn_high VSS VSS VDD VDD dn_low        sky130_fd_sc_hd__nand2_2
xdrive_dn   dn_high  VSS VSS VDD VDD DN                    sky130_fd_sc_hd__buf_4
xdrive_dnb  dn_low   VSS VSS VDD VDD DNB                   sky130_fd_sc_hd__buf_4

xsplit_up   q_up     VSS VSS VDD VDD up_split              sky130_fd_sc_hd__inv_1
xlatch_up   up_split up_low VSS VSS VDD VDD up_high        sky130_fd_sc_hd__nand2_2
xlatch_upb  q_up     up_high VSS VSS VDD VDD up_low        sky130_fd_sc_hd__nand2_2
xdrive_up   up_low   VSS VSS VDD VDD UP                    sky130_fd_sc_hd__inv_4
xdrive_upb  up_high  VSS VSS VDD VDD UPB                   sky130_fd_sc_hd__inv_4

.ends
