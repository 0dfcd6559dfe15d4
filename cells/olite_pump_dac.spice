* ------------------------------------------------------------------------------
* olite_pump_dac.spice   Charge pump and feedback DAC
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* PMOS unit source
* ------------------------------------------------------------------------------
* Every PMOS source is three of these 11.3/15 devices in series, twice the gate
* area of an 8/32 unit at the same W/L, so the mismatch falls by sqrt(2) with
* the overdrive and the headroom unchanged. EN high steers the unit into TOP.
* The source cascode holds the large drain node of the long devices away from
* the steering node, and the branch cascodes hold the steering node away from
* TOP, so TOP reaches the long drains only through both gains.
.subckt olite_pump_dac_unit VDD VBP VCP VCP2 EN ENB TOP DUMP
xsource_upper          source_stack1    VBP          VDD              VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18                     $ sigma near 0.14 %
xsource_middle         source_stack2    VBP          source_stack1    VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18                     $ sigma near 0.14 %
xsource_lower          source_drain     VBP          source_stack2    VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18                     $ sigma near 0.14 %
xsource_cascode        steer            VCP          source_drain     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1      l=1     ad=0.29    as=0.29    pd=2.58    ps=2.58                      $ pump cascode density, shields the long drains
xswitch_top            top_side         ENB          steer            VDD  sky130_fd_pr__pfet_01v8      w=1      l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58                      $ 10 mV, small gate charge
xswitch_dump           dump_side        EN           steer            VDD  sky130_fd_pr__pfet_01v8      w=1      l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58                      $ matches the top switch
xcascode_top           TOP              VCP2         top_side         VDD  sky130_fd_pr__pfet_01v8_lvt  w=2      l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58                      $ refills its source within 3 ns
xcascode_dump          DUMP             VCP2         dump_side        VDD  sky130_fd_pr__pfet_01v8_lvt  w=2      l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58                      $ matches the top cascode
.ends olite_pump_dac_unit

.subckt olite_pump_dac VDD VSS VBP VCP VCP2 VBN VCN VCN2 UP UPB DN DNB
+ DEN0 DEN1 DEN2 DEN3 DEN4 DEN5 DEN6 DEN7 DEN8 DEN9 DEN10 DEN11 DEN12 DEN13 DEN14
+ DENB0 DENB1 DENB2 DENB3 DENB4 DENB5 DENB6 DENB7 DENB8 DENB9 DENB10 DENB11 DENB12 DENB13 DENB14
+ SEN SENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TOP DUMP

* ------------------------------------------------------------------------------
* Feedback DAC units
* ------------------------------------------------------------------------------
xunit0     VDD VBP VCP VCP2 DEN0  DENB0  TOP DUMP olite_pump_dac_unit
xunit1     VDD VBP VCP VCP2 DEN1  DENB1  TOP DUMP olite_pump_dac_unit
xunit2     VDD VBP VCP VCP2 DEN2  DENB2  TOP DUMP olite_pump_dac_unit
xunit3     VDD VBP VCP VCP2 DEN3  DENB3  TOP DUMP olite_pump_dac_unit
xunit4     VDD VBP VCP VCP2 DEN4  DENB4  TOP DUMP olite_pump_dac_unit
xunit5     VDD VBP VCP VCP2 DEN5  DENB5  TOP DUMP olite_pump_dac_unit
xunit6     VDD VBP VCP VCP2 DEN6  DENB6  TOP DUMP olite_pump_dac_unit
xunit7     VDD VBP VCP VCP2 DEN7  DENB7  TOP DUMP olite_pump_dac_unit
xunit8     VDD VBP VCP VCP2 DEN8  DENB8  TOP DUMP olite_pump_dac_unit
xunit9     VDD VBP VCP VCP2 DEN9  DENB9  TOP DUMP olite_pump_dac_unit
xunit10    VDD VBP VCP VCP2 DEN10 DENB10 TOP DUMP olite_pump_dac_unit
xunit11    VDD VBP VCP VCP2 DEN11 DENB11 TOP DUMP olite_pump_dac_unit
xunit12    VDD VBP VCP VCP2 DEN12 DENB12 TOP DUMP olite_pump_dac_unit
xunit13    VDD VBP VCP VCP2 DEN13 DENB13 TOP DUMP olite_pump_dac_unit
xunit14    VDD VBP VCP VCP2 DEN14 DENB14 TOP DUMP olite_pump_dac_unit

* ------------------------------------------------------------------------------
* Pump source and replica
* ------------------------------------------------------------------------------
* m and mult are set together, so each composite draws the mismatch of 47
* separate unit sources. Against the DAC's 46.875 units of full scale, 47
* units make up part of the charge that every unit pulse carries beyond its
* current (1.9% at tt) and of the steering leak. This compensates the cause
* rather than removing it: the convert bench gave a gain of 0.966 at tt,
* 0.973 at ss_cold and 0.929 at ff_hot, where a unit pulse carries 3.4%. The branch cascode source drifts toward TOP while its
* branch is off and is refilled from the steering node at every turn-on, so
* the branch cascodes and switches are kept small.
xpump_upper            pump_stack1      VBP          VDD              VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18   m=47 mult=47      $ unit source, 47 units
xpump_middle           pump_stack2      VBP          pump_stack1      VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18   m=47 mult=47      $ unit source, 47 units
xpump_lower            pump_drain       VBP          pump_stack2      VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18   m=47 mult=47      $ unit source, 47 units
xpump_cascode          pump_steer       VCP          pump_drain       VDD  sky130_fd_pr__pfet_01v8_lvt  w=47     l=1     ad=6.815   as=10.223  pd=1.16    ps=48.78   nf=4              $ unit density, so VCP serves both
xpump_switch_top       pump_top         UPB          pump_steer       VDD  sky130_fd_pr__pfet_01v8_lvt  w=12     l=0.35  ad=1.74    as=3.48    pd=0.58    ps=25.16   nf=2              $ LVT, 36 mV at ss_cold
xpump_switch_dump      pump_dump        UP           pump_steer       VDD  sky130_fd_pr__pfet_01v8_lvt  w=12     l=0.35  ad=1.74    as=3.48    pd=0.58    ps=25.16   nf=2              $ matches the top switch
xpump_cascode_top      TOP              VCP2         pump_top         VDD  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5   ad=4.64    as=2.32    pd=33.16   ps=0.58    nf=2              $ small source node, refills within 0.5 ns
xpump_cascode_dump     DUMP             VCP2         pump_dump        VDD  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5   ad=4.64    as=2.32    pd=33.16   ps=0.58    nf=2              $ matches the top cascode

* replica
xreplica_upper         replica_stack1   VBP          VDD              VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18   m=47 mult=47      $ copy of the pump source
xreplica_middle        replica_stack2   VBP          replica_stack1   VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18   m=47 mult=47      $ copy of the pump source
xreplica_lower         replica_drain    VBP          replica_stack2   VDD  sky130_fd_pr__pfet_01v8      w=11.3   l=15    ad=3.277   as=3.277   pd=23.18   ps=23.18   m=47 mult=47      $ copy of the pump source
xreplica_cascode       replica_steer    VCP          replica_drain    VDD  sky130_fd_pr__pfet_01v8_lvt  w=47     l=1     ad=6.815   as=10.223  pd=1.16    ps=48.78   nf=4              $ copy of the source cascode
xreplica_switch        replica_side     VSS          replica_steer    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12     l=0.35  ad=1.74    as=3.48    pd=0.58    ps=25.16   nf=2              $ closed copy of the pump switch
xreplica_branch        ngate            VCP2         replica_side     VDD  sky130_fd_pr__pfet_01v8_lvt  w=16     l=0.5   ad=4.64    as=2.32    pd=33.16   ps=0.58    nf=2              $ copy of the branch cascode

* ------------------------------------------------------------------------------
* NMOS mirror
* ------------------------------------------------------------------------------
* A finger is two 0.5/20 devices in series and carries 1/8 unit. The diode and
* the pump sink hold 376 fingers and the mid-scale sink 58. The mid-scale sink
* is one finger (1/8 unit) above the 7.125 units that balance the DAC on
* currents alone, because every unit pulse carries about 1.9% more than its
* current at tt and the pump pulses add their own extra charge. The trim
* bench put the offset at -27 ps with 57 fingers and -10 ps with 58, TOP at
* VCM, at tt without mismatch. This centres tt only; the corners and the
* mismatch samples spread the offset over -92 to +79 ps. The diode path has
* the same two cascodes and a closed switch, so its finger drains sit with the
* sink fingers.
* diode
xdiode_branch          ngate            VCN2         diode_side       VSS  sky130_fd_pr__nfet_01v8_lvt  w=24     l=0.5   ad=5.22    as=3.48    pd=25.74   ps=1.16    nf=4              $ copy of the branch cascode
xdiode_switch          diode_side       VDD          diode_steer      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58                      $ closed copy of the sink switch
xdiode_cascode         diode_steer      VCN          diode_drain      VSS  sky130_fd_pr__nfet_01v8_lvt  w=48     l=1     ad=6.96    as=8.7     pd=2.32    ps=26.9    nf=8              $ copy of the source cascode
xdiode_upper           diode_drain      ngate        diode_stack      VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=376 mult=376    $ finger, 3-sigma slope match
xdiode_lower           diode_stack      ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=376 mult=376    $ finger, 3-sigma slope match

* pump sink
xsink_upper            sink_drain       ngate        sink_stack       VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=376 mult=376    $ 1:1 with the diode
xsink_lower            sink_stack       ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=376 mult=376    $ 1:1 with the diode
xsink_cascode          sink_steer       VCN          sink_drain       VSS  sky130_fd_pr__nfet_01v8_lvt  w=48     l=1     ad=6.96    as=8.7     pd=2.32    ps=26.9    nf=8              $ weak inversion, fits 0.15 V
xsink_switch_top       sink_top         DN           sink_steer       VSS  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58                      $ LVT, 20 mV at ss_cold
xsink_switch_dump      sink_dump        DNB          sink_steer       VSS  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58                      $ matches the top switch
xsink_cascode_top      TOP              VCN2         sink_top         VSS  sky130_fd_pr__nfet_01v8_lvt  w=24     l=0.5   ad=5.22    as=3.48    pd=25.74   ps=1.16    nf=4              $ weak inversion, source inside
xsink_cascode_dump     DUMP             VCN2         sink_dump        VSS  sky130_fd_pr__nfet_01v8_lvt  w=24     l=0.5   ad=5.22    as=3.48    pd=25.74   ps=1.16    nf=4              $ matches the top cascode

* mid-scale sink
xmidscale_upper        sum              ngate        midscale_stack   VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=58 mult=58      $ 58 fingers, 7.25 units
xmidscale_lower        midscale_stack   ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=58 mult=58      $ 58 fingers, 7.25 units
xmidscale_cascode      midscale_steer   VCN          sum              VSS  sky130_fd_pr__nfet_01v8_lvt  w=8      l=1     ad=2.32    as=2.32    pd=16.58   ps=16.58                     $ sink cascode density at 8 uA
xmidscale_switch_top   midscale_top     SEN          midscale_steer   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.65   l=0.15  ad=0.1885  as=0.1885  pd=1.88    ps=1.88                      $ sink switch density at 8 uA
xmidscale_switch_dump  midscale_dump    SENB         midscale_steer   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.65   l=0.15  ad=0.1885  as=0.1885  pd=1.88    ps=1.88                      $ matches the top switch
xmidscale_cascode_top  TOP              VCN2         midscale_top     VSS  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.5   ad=1.16    as=1.16    pd=8.58    ps=8.58                      $ sink cascode density at 8 uA
xmidscale_cascode_dump DUMP             VCN2         midscale_dump    VSS  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.5   ad=1.16    as=1.16    pd=8.58    ps=8.58                      $ matches the top cascode

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
* Bit b is three chains of 2^(5-b) series fingers (400 nA for TRIM4 down to
* 25 nA for TRIM0). A bit that is on joins the mid-scale fingers below the
* source cascode, so its drain sits with theirs. A bit that is off is steered
* into DUMP, so its mirror stays biased.
* TRIM4, 400 nA
xtrim_invert4          TRIM4            VSS VSS VDD VDD trim_off4       sky130_fd_sc_hd__inv_1
xtrim_buffer4          trim_off4        VSS VSS VDD VDD trim_on4        sky130_fd_sc_hd__inv_1
xtrim4_finger0         trim4_chain1     ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 2
xtrim4_finger1         trim4_steer      ngate        trim4_chain1     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 2
xtrim4_on              sum              trim_on4     trim4_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static
xtrim4_off             DUMP             trim_off4    trim4_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static

* TRIM3, 200 nA
xtrim_invert3          TRIM3            VSS VSS VDD VDD trim_off3       sky130_fd_sc_hd__inv_1
xtrim_buffer3          trim_off3        VSS VSS VDD VDD trim_on3        sky130_fd_sc_hd__inv_1
xtrim3_finger0         trim3_chain1     ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 4
xtrim3_finger1         trim3_chain2     ngate        trim3_chain1     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 4
xtrim3_finger2         trim3_chain3     ngate        trim3_chain2     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 4
xtrim3_finger3         trim3_steer      ngate        trim3_chain3     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 4
xtrim3_on              sum              trim_on3     trim3_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static
xtrim3_off             DUMP             trim_off3    trim3_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static

* TRIM2, 100 nA
xtrim_invert2          TRIM2            VSS VSS VDD VDD trim_off2       sky130_fd_sc_hd__inv_1
xtrim_buffer2          trim_off2        VSS VSS VDD VDD trim_on2        sky130_fd_sc_hd__inv_1
xtrim2_finger0         trim2_chain1     ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger1         trim2_chain2     ngate        trim2_chain1     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger2         trim2_chain3     ngate        trim2_chain2     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger3         trim2_chain4     ngate        trim2_chain3     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger4         trim2_chain5     ngate        trim2_chain4     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger5         trim2_chain6     ngate        trim2_chain5     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger6         trim2_chain7     ngate        trim2_chain6     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_finger7         trim2_steer      ngate        trim2_chain7     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 8
xtrim2_on              sum              trim_on2     trim2_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static
xtrim2_off             DUMP             trim_off2    trim2_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static

* TRIM1, 50 nA
xtrim_invert1          TRIM1            VSS VSS VDD VDD trim_off1       sky130_fd_sc_hd__inv_1
xtrim_buffer1          trim_off1        VSS VSS VDD VDD trim_on1        sky130_fd_sc_hd__inv_1
xtrim1_finger0         trim1_chain1     ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger1         trim1_chain2     ngate        trim1_chain1     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger2         trim1_chain3     ngate        trim1_chain2     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger3         trim1_chain4     ngate        trim1_chain3     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger4         trim1_chain5     ngate        trim1_chain4     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger5         trim1_chain6     ngate        trim1_chain5     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger6         trim1_chain7     ngate        trim1_chain6     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger7         trim1_chain8     ngate        trim1_chain7     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger8         trim1_chain9     ngate        trim1_chain8     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger9         trim1_chain10    ngate        trim1_chain9     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger10        trim1_chain11    ngate        trim1_chain10    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger11        trim1_chain12    ngate        trim1_chain11    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger12        trim1_chain13    ngate        trim1_chain12    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger13        trim1_chain14    ngate        trim1_chain13    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger14        trim1_chain15    ngate        trim1_chain14    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_finger15        trim1_steer      ngate        trim1_chain15    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 16
xtrim1_on              sum              trim_on1     trim1_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static
xtrim1_off             DUMP             trim_off1    trim1_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static

* TRIM0, 25 nA
xtrim_invert0          TRIM0            VSS VSS VDD VDD trim_off0       sky130_fd_sc_hd__inv_1
xtrim_buffer0          trim_off0        VSS VSS VDD VDD trim_on0        sky130_fd_sc_hd__inv_1
xtrim0_finger0         trim0_chain1     ngate        VSS              VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger1         trim0_chain2     ngate        trim0_chain1     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger2         trim0_chain3     ngate        trim0_chain2     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger3         trim0_chain4     ngate        trim0_chain3     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger4         trim0_chain5     ngate        trim0_chain4     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger5         trim0_chain6     ngate        trim0_chain5     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger6         trim0_chain7     ngate        trim0_chain6     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger7         trim0_chain8     ngate        trim0_chain7     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger8         trim0_chain9     ngate        trim0_chain8     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger9         trim0_chain10    ngate        trim0_chain9     VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger10        trim0_chain11    ngate        trim0_chain10    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger11        trim0_chain12    ngate        trim0_chain11    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger12        trim0_chain13    ngate        trim0_chain12    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger13        trim0_chain14    ngate        trim0_chain13    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger14        trim0_chain15    ngate        trim0_chain14    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger15        trim0_chain16    ngate        trim0_chain15    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger16        trim0_chain17    ngate        trim0_chain16    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger17        trim0_chain18    ngate        trim0_chain17    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger18        trim0_chain19    ngate        trim0_chain18    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger19        trim0_chain20    ngate        trim0_chain19    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger20        trim0_chain21    ngate        trim0_chain20    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger21        trim0_chain22    ngate        trim0_chain21    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger22        trim0_chain23    ngate        trim0_chain22    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger23        trim0_chain24    ngate        trim0_chain23    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger24        trim0_chain25    ngate        trim0_chain24    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger25        trim0_chain26    ngate        trim0_chain25    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger26        trim0_chain27    ngate        trim0_chain26    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger27        trim0_chain28    ngate        trim0_chain27    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger28        trim0_chain29    ngate        trim0_chain28    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger29        trim0_chain30    ngate        trim0_chain29    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger30        trim0_chain31    ngate        trim0_chain30    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_finger31        trim0_steer      ngate        trim0_chain31    VSS  sky130_fd_pr__nfet_01v8      w=0.5    l=20    ad=0.145   as=0.145   pd=1.58    ps=1.58    m=3 mult=3        $ chain of 32
xtrim0_on              sum              trim_on0     trim0_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static
xtrim0_off             DUMP             trim_off0    trim0_steer      VSS  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42                      $ minimum, static

* ------------------------------------------------------------------------------
* DUMP decoupling
* ------------------------------------------------------------------------------
xdump_cap0             DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF
xdump_cap1             DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF

.ends olite_pump_dac
