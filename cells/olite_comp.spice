* ------------------------------------------------------------------------------
* olite_comp.spice   StrongARM comparator with SR latch
* ------------------------------------------------------------------------------

.subckt olite_comp VDD VSS TOP REFP CLK EN CMP

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------
* Both gates give CLK low and EN high. The second drives only the kickback
* dummies, whose channel charge made a shared strobe 0.3 ns slower.

xstb   CLK EN VSS VSS VDD VDD stb  sky130_fd_sc_hd__nor2b_2
xkick  CLK EN VSS VSS VDD VDD kick sky130_fd_sc_hd__nor2b_4

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* The tail node is precharged to VDD with the outputs. Left floating it crept
* towards TOP - Vt by an amount that followed the strobe history, and the
* input pair's gate charge moved a floating TOP by up to 10 mV with it.

xmtail tail stb  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail falls in about 50 ps at tt
xmin1  dp   TOP  tail VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, pair sigma 3.9 mV
xmin2  dn   REFP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmin1

xmln1  outn outp dp   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for fast regeneration
xmln2  outp outn dn   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmln1
xmlp1  outn outp VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration to VDD
xmlp2  outp outn VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmlp1

* precharge
xmpo1  outn stb  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ resets in well under 3 ns
xmpo2  outp stb  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xmpo1
xmpd1  dp   stb  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ resets in well under 3 ns
xmpd2  dn   stb  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xmpd1
xmpt   tail stb  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, tail needs 3 ns

* ------------------------------------------------------------------------------
* Kickback dummies
* ------------------------------------------------------------------------------
* Each input sees a device whose channel collapses as the strobe rises, just
* before the input pair's channel forms, and returns that charge to the input.
* The pair integrates in saturation, so the dummies are 0.8 of its area. The
* dummy leads the tail, which leaves a blip of about 9 mV on TOP before the
* pair conducts and about 2 mV while it decides.

xmkt   kick TOP  kick VSS sky130_fd_pr__nfet_01v8_lvt w=3.2  l=1    ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.8 of xmin1, net offset near 0
xmkr   kick REFP kick VSS sky130_fd_pr__nfet_01v8_lvt w=3.2  l=1    ad=0.928 as=0.928 pd=6.98 ps=6.98 $ matches xmkt

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Each latch output sees one inverter, which rests in the same state whatever
* the last decision was. A NAND input loaded directly gave a load that followed
* the held state, which showed up as 6.6 mV of hysteresis.

xbf1   outn VSS VSS VDD VDD setp sky130_fd_sc_hd__inv_1
xbf2   outp VSS VSS VDD VDD rstp sky130_fd_sc_hd__inv_1

xsr1   rstp cmpb VSS VSS VDD VDD CMP  sky130_fd_sc_hd__nor2_1
xsr2   setp CMP  VSS VSS VDD VDD cmpb sky130_fd_sc_hd__nor2_1

.ends olite_comp
