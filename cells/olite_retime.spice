* ------------------------------------------------------------------------------
* olite_retime.spice   Retiming flip-flops and steering drives
* ------------------------------------------------------------------------------
.subckt olite_retime VDD VSS CLK DAC_EN0 DAC_EN1 DAC_EN2 DAC_EN3 DAC_EN4 DAC_EN5 DAC_EN6 DAC_EN7 DAC_EN8 DAC_EN9 DAC_EN10 DAC_EN11 DAC_EN12 DAC_EN13 DAC_EN14 SINK_EN DEN0 DEN1 DEN2 DEN3 DEN4 DEN5 DEN6 DEN7 DEN8 DEN9 DEN10 DEN11 DEN12 DEN13 DEN14 DENB0 DENB1 DENB2 DENB3 DENB4 DENB5 DENB6 DENB7 DENB8 DENB9 DENB10 DENB11 DENB12 DENB13 DENB14 SEN SENB

* ------------------------------------------------------------------------------
* Clock tree
* ------------------------------------------------------------------------------
* One level of four equal buffers, each loaded by eight flip-flops, keeps the
* insertion delay short against the controller's 0.4 ns clock-to-output.
xclock0         CLK VSS VSS VDD VDD clk0                            sky130_fd_sc_hd__clkbuf_4
xclock1         CLK VSS VSS VDD VDD clk1                            sky130_fd_sc_hd__clkbuf_4
xclock2         CLK VSS VSS VDD VDD clk2                            sky130_fd_sc_hd__clkbuf_4
xclock3         CLK VSS VSS VDD VDD clk3                            sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------------------
* Flip-flops and steering drives
* ------------------------------------------------------------------------------
* Each side of a steering pair has its own flip-flop, and the inversion sits
* in the data path, which has a whole period of slack. The two flip-flops set
* a cross-coupled latch, so one switch of the pair is always on. A unit's
* PMOS pair takes a NOR latch, whose outputs are never high together, set by
* rising Q at both edges. The sink's NMOS pair takes a NAND latch, whose
* outputs are never low together, set by falling Q at both edges. Both edges
* of a pulse thus pass through the same flip-flop transition and the same
* latch gate, so the period is kept.

* unit 0
xinvert_unit0   DAC_EN0 VSS VSS VDD VDD dac_en0_b                   sky130_fd_sc_hd__inv_1
xflop_unit0     clk0 DAC_EN0 VSS VSS VDD VDD q_unit0                sky130_fd_sc_hd__dfxtp_1
xflopb_unit0    clk0 dac_en0_b VSS VSS VDD VDD qb_unit0             sky130_fd_sc_hd__dfxtp_1
xlatch_unit0    qb_unit0 DENB0 VSS VSS VDD VDD DEN0                 sky130_fd_sc_hd__nor2_1
xlatchb_unit0   q_unit0 DEN0 VSS VSS VDD VDD DENB0                  sky130_fd_sc_hd__nor2_1

* unit 1
xinvert_unit1   DAC_EN1 VSS VSS VDD VDD dac_en1_b                   sky130_fd_sc_hd__inv_1
xflop_unit1     clk0 DAC_EN1 VSS VSS VDD VDD q_unit1                sky130_fd_sc_hd__dfxtp_1
xflopb_unit1    clk0 dac_en1_b VSS VSS VDD VDD qb_unit1             sky130_fd_sc_hd__dfxtp_1
xlatch_unit1    qb_unit1 DENB1 VSS VSS VDD VDD DEN1                 sky130_fd_sc_hd__nor2_1
xlatchb_unit1   q_unit1 DEN1 VSS VSS VDD VDD DENB1                  sky130_fd_sc_hd__nor2_1

* unit 2
xinvert_unit2   DAC_EN2 VSS VSS VDD VDD dac_en2_b                   sky130_fd_sc_hd__inv_1
xflop_unit2     clk0 DAC_EN2 VSS VSS VDD VDD q_unit2                sky130_fd_sc_hd__dfxtp_1
xflopb_unit2    clk0 dac_en2_b VSS VSS VDD VDD qb_unit2             sky130_fd_sc_hd__dfxtp_1
xlatch_unit2    qb_unit2 DENB2 VSS VSS VDD VDD DEN2                 sky130_fd_sc_hd__nor2_1
xlatchb_unit2   q_unit2 DEN2 VSS VSS VDD VDD DENB2                  sky130_fd_sc_hd__nor2_1

* unit 3
xinvert_unit3   DAC_EN3 VSS VSS VDD VDD dac_en3_b                   sky130_fd_sc_hd__inv_1
xflop_unit3     clk0 DAC_EN3 VSS VSS VDD VDD q_unit3                sky130_fd_sc_hd__dfxtp_1
xflopb_unit3    clk0 dac_en3_b VSS VSS VDD VDD qb_unit3             sky130_fd_sc_hd__dfxtp_1
xlatch_unit3    qb_unit3 DENB3 VSS VSS VDD VDD DEN3                 sky130_fd_sc_hd__nor2_1
xlatchb_unit3   q_unit3 DEN3 VSS VSS VDD VDD DENB3                  sky130_fd_sc_hd__nor2_1

* unit 4
xinvert_unit4   DAC_EN4 VSS VSS VDD VDD dac_en4_b                   sky130_fd_sc_hd__inv_1
xflop_unit4     clk1 DAC_EN4 VSS VSS VDD VDD q_unit4                sky130_fd_sc_hd__dfxtp_1
xflopb_unit4    clk1 dac_en4_b VSS VSS VDD VDD qb_unit4             sky130_fd_sc_hd__dfxtp_1
xlatch_unit4    qb_unit4 DENB4 VSS VSS VDD VDD DEN4                 sky130_fd_sc_hd__nor2_1
xlatchb_unit4   q_unit4 DEN4 VSS VSS VDD VDD DENB4                  sky130_fd_sc_hd__nor2_1

* unit 5
xinvert_unit5   DAC_EN5 VSS VSS VDD VDD dac_en5_b                   sky130_fd_sc_hd__inv_1
xflop_unit5     clk1 DAC_EN5 VSS VSS VDD VDD q_unit5                sky130_fd_sc_hd__dfxtp_1
xflopb_unit5    clk1 dac_en5_b VSS VSS VDD VDD qb_unit5             sky130_fd_sc_hd__dfxtp_1
xlatch_unit5    qb_unit5 DENB5 VSS VSS VDD VDD DEN5                 sky130_fd_sc_hd__nor2_1
xlatchb_unit5   q_unit5 DEN5 VSS VSS VDD VDD DENB5                  sky130_fd_sc_hd__nor2_1

* unit 6
xinvert_unit6   DAC_EN6 VSS VSS VDD VDD dac_en6_b                   sky130_fd_sc_hd__inv_1
xflop_unit6     clk1 DAC_EN6 VSS VSS VDD VDD q_unit6                sky130_fd_sc_hd__dfxtp_1
xflopb_unit6    clk1 dac_en6_b VSS VSS VDD VDD qb_unit6             sky130_fd_sc_hd__dfxtp_1
xlatch_unit6    qb_unit6 DENB6 VSS VSS VDD VDD DEN6                 sky130_fd_sc_hd__nor2_1
xlatchb_unit6   q_unit6 DEN6 VSS VSS VDD VDD DENB6                  sky130_fd_sc_hd__nor2_1

* unit 7
xinvert_unit7   DAC_EN7 VSS VSS VDD VDD dac_en7_b                   sky130_fd_sc_hd__inv_1
xflop_unit7     clk1 DAC_EN7 VSS VSS VDD VDD q_unit7                sky130_fd_sc_hd__dfxtp_1
xflopb_unit7    clk1 dac_en7_b VSS VSS VDD VDD qb_unit7             sky130_fd_sc_hd__dfxtp_1
xlatch_unit7    qb_unit7 DENB7 VSS VSS VDD VDD DEN7                 sky130_fd_sc_hd__nor2_1
xlatchb_unit7   q_unit7 DEN7 VSS VSS VDD VDD DENB7                  sky130_fd_sc_hd__nor2_1

* unit 8
xinvert_unit8   DAC_EN8 VSS VSS VDD VDD dac_en8_b                   sky130_fd_sc_hd__inv_1
xflop_unit8     clk2 DAC_EN8 VSS VSS VDD VDD q_unit8                sky130_fd_sc_hd__dfxtp_1
xflopb_unit8    clk2 dac_en8_b VSS VSS VDD VDD qb_unit8             sky130_fd_sc_hd__dfxtp_1
xlatch_unit8    qb_unit8 DENB8 VSS VSS VDD VDD DEN8                 sky130_fd_sc_hd__nor2_1
xlatchb_unit8   q_unit8 DEN8 VSS VSS VDD VDD DENB8                  sky130_fd_sc_hd__nor2_1

* unit 9
xinvert_unit9   DAC_EN9 VSS VSS VDD VDD dac_en9_b                   sky130_fd_sc_hd__inv_1
xflop_unit9     clk2 DAC_EN9 VSS VSS VDD VDD q_unit9                sky130_fd_sc_hd__dfxtp_1
xflopb_unit9    clk2 dac_en9_b VSS VSS VDD VDD qb_unit9             sky130_fd_sc_hd__dfxtp_1
xlatch_unit9    qb_unit9 DENB9 VSS VSS VDD VDD DEN9                 sky130_fd_sc_hd__nor2_1
xlatchb_unit9   q_unit9 DEN9 VSS VSS VDD VDD DENB9                  sky130_fd_sc_hd__nor2_1

* unit 10
xinvert_unit10  DAC_EN10 VSS VSS VDD VDD dac_en10_b                 sky130_fd_sc_hd__inv_1
xflop_unit10    clk2 DAC_EN10 VSS VSS VDD VDD q_unit10              sky130_fd_sc_hd__dfxtp_1
xflopb_unit10   clk2 dac_en10_b VSS VSS VDD VDD qb_unit10           sky130_fd_sc_hd__dfxtp_1
xlatch_unit10   qb_unit10 DENB10 VSS VSS VDD VDD DEN10              sky130_fd_sc_hd__nor2_1
xlatchb_unit10  q_unit10 DEN10 VSS VSS VDD VDD DENB10               sky130_fd_sc_hd__nor2_1

* unit 11
xinvert_unit11  DAC_EN11 VSS VSS VDD VDD dac_en11_b                 sky130_fd_sc_hd__inv_1
xflop_unit11    clk2 DAC_EN11 VSS VSS VDD VDD q_unit11              sky130_fd_sc_hd__dfxtp_1
xflopb_unit11   clk2 dac_en11_b VSS VSS VDD VDD qb_unit11           sky130_fd_sc_hd__dfxtp_1
xlatch_unit11   qb_unit11 DENB11 VSS VSS VDD VDD DEN11              sky130_fd_sc_hd__nor2_1
xlatchb_unit11  q_unit11 DEN11 VSS VSS VDD VDD DENB11               sky130_fd_sc_hd__nor2_1

* unit 12
xinvert_unit12  DAC_EN12 VSS VSS VDD VDD dac_en12_b                 sky130_fd_sc_hd__inv_1
xflop_unit12    clk3 DAC_EN12 VSS VSS VDD VDD q_unit12              sky130_fd_sc_hd__dfxtp_1
xflopb_unit12   clk3 dac_en12_b VSS VSS VDD VDD qb_unit12           sky130_fd_sc_hd__dfxtp_1
xlatch_unit12   qb_unit12 DENB12 VSS VSS VDD VDD DEN12              sky130_fd_sc_hd__nor2_1
xlatchb_unit12  q_unit12 DEN12 VSS VSS VDD VDD DENB12               sky130_fd_sc_hd__nor2_1

* unit 13
xinvert_unit13  DAC_EN13 VSS VSS VDD VDD dac_en13_b                 sky130_fd_sc_hd__inv_1
xflop_unit13    clk3 DAC_EN13 VSS VSS VDD VDD q_unit13              sky130_fd_sc_hd__dfxtp_1
xflopb_unit13   clk3 dac_en13_b VSS VSS VDD VDD qb_unit13           sky130_fd_sc_hd__dfxtp_1
xlatch_unit13   qb_unit13 DENB13 VSS VSS VDD VDD DEN13              sky130_fd_sc_hd__nor2_1
xlatchb_unit13  q_unit13 DEN13 VSS VSS VDD VDD DENB13               sky130_fd_sc_hd__nor2_1

* unit 14
xinvert_unit14  DAC_EN14 VSS VSS VDD VDD dac_en14_b                 sky130_fd_sc_hd__inv_1
xflop_unit14    clk3 DAC_EN14 VSS VSS VDD VDD q_unit14              sky130_fd_sc_hd__dfxtp_1
xflopb_unit14   clk3 dac_en14_b VSS VSS VDD VDD qb_unit14           sky130_fd_sc_hd__dfxtp_1
xlatch_unit14   qb_unit14 DENB14 VSS VSS VDD VDD DEN14              sky130_fd_sc_hd__nor2_1
xlatchb_unit14  q_unit14 DEN14 VSS VSS VDD VDD DENB14               sky130_fd_sc_hd__nor2_1

* sink
xinvert_sink    SINK_EN VSS VSS VDD VDD sink_en_b                   sky130_fd_sc_hd__inv_1
xflop_sink      clk3 SINK_EN VSS VSS VDD VDD q_sink                 sky130_fd_sc_hd__dfxtp_1
xflopb_sink     clk3 sink_en_b VSS VSS VDD VDD qb_sink              sky130_fd_sc_hd__dfxtp_1
xlatch_sink     qb_sink SENB VSS VSS VDD VDD SEN                    sky130_fd_sc_hd__nand2_1
xlatchb_sink    q_sink SEN VSS VSS VDD VDD SENB                     sky130_fd_sc_hd__nand2_1

.ends
