* ------------------------------------------------------------------------------
* olite_pump_dac.spice   Charge pump and feedback DAC
* ------------------------------------------------------------------------------
.subckt olite_pump_dac VDD VSS VBP VCP VBN VCN UP UPB DN DNB
+ DEN0 DEN1 DEN2 DEN3 DEN4 DEN5 DEN6 DEN7 DEN8 DEN9 DEN10 DEN11 DEN12 DEN13 DEN14
+ DENB0 DENB1 DENB2 DENB3 DENB4 DENB5 DENB6 DENB7 DENB8 DENB9 DENB10 DENB11 DENB12 DENB13 DENB14
+ SEN SENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TOP DUMP

* ------------------------------------------------------------------------------
* Feedback DAC units
* ------------------------------------------------------------------------------
* Each source is two 8/16 devices in series (8/32), because the kit's models stop
* at L = 20. The cascode and switches are LVT so that the PMOS stack fits
* between VDD = 1.62 V and TOP = 0.9 V at ss_cold.
* unit 0
xunit_upper0       unit_stack0     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower0       unit_mid0       VBP         unit_stack0     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode0     unit_steer0     VCP         unit_mid0       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on0          TOP             DENB0       unit_steer0     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off0         DUMP            DEN0        unit_steer0     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 1
xunit_upper1       unit_stack1     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower1       unit_mid1       VBP         unit_stack1     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode1     unit_steer1     VCP         unit_mid1       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on1          TOP             DENB1       unit_steer1     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off1         DUMP            DEN1        unit_steer1     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 2
xunit_upper2       unit_stack2     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower2       unit_mid2       VBP         unit_stack2     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode2     unit_steer2     VCP         unit_mid2       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on2          TOP             DENB2       unit_steer2     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off2         DUMP            DEN2        unit_steer2     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 3
xunit_upper3       unit_stack3     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower3       unit_mid3       VBP         unit_stack3     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode3     unit_steer3     VCP         unit_mid3       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on3          TOP             DENB3       unit_steer3     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off3         DUMP            DEN3        unit_steer3     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 4
xunit_upper4       unit_stack4     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower4       unit_mid4       VBP         unit_stack4     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode4     unit_steer4     VCP         unit_mid4       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on4          TOP             DENB4       unit_steer4     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off4         DUMP            DEN4        unit_steer4     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 5
xunit_upper5       unit_stack5     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower5       unit_mid5       VBP         unit_stack5     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode5     unit_steer5     VCP         unit_mid5       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on5          TOP             DENB5       unit_steer5     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off5         DUMP            DEN5        unit_steer5     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 6
xunit_upper6       unit_stack6     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower6       unit_mid6       VBP         unit_stack6     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode6     unit_steer6     VCP         unit_mid6       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on6          TOP             DENB6       unit_steer6     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off6         DUMP            DEN6        unit_steer6     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 7
xunit_upper7       unit_stack7     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower7       unit_mid7       VBP         unit_stack7     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode7     unit_steer7     VCP         unit_mid7       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on7          TOP             DENB7       unit_steer7     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off7         DUMP            DEN7        unit_steer7     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 8
xunit_upper8       unit_stack8     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower8       unit_mid8       VBP         unit_stack8     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode8     unit_steer8     VCP         unit_mid8       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on8          TOP             DENB8       unit_steer8     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off8         DUMP            DEN8        unit_steer8     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 9
xunit_upper9       unit_stack9     VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower9       unit_mid9       VBP         unit_stack9     VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode9     unit_steer9     VCP         unit_mid9       VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on9          TOP             DENB9       unit_steer9     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off9         DUMP            DEN9        unit_steer9     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 10
xunit_upper10      unit_stack10    VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower10      unit_mid10      VBP         unit_stack10    VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode10    unit_steer10    VCP         unit_mid10      VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on10         TOP             DENB10      unit_steer10    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off10        DUMP            DEN10       unit_steer10    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 11
xunit_upper11      unit_stack11    VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower11      unit_mid11      VBP         unit_stack11    VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode11    unit_steer11    VCP         unit_mid11      VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on11         TOP             DENB11      unit_steer11    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off11        DUMP            DEN11       unit_steer11    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 12
xunit_upper12      unit_stack12    VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower12      unit_mid12      VBP         unit_stack12    VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode12    unit_steer12    VCP         unit_mid12      VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on12         TOP             DENB12      unit_steer12    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off12        DUMP            DEN12       unit_steer12    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 13
xunit_upper13      unit_stack13    VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower13      unit_mid13      VBP         unit_stack13    VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode13    unit_steer13    VCP         unit_mid13      VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on13         TOP             DENB13      unit_steer13    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off13        DUMP            DEN13       unit_steer13    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* unit 14
xunit_upper14      unit_stack14    VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_lower14      unit_mid14      VBP         unit_stack14    VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58                   $ matching, sigma near 0.2 %
xunit_cascode14    unit_steer14    VCP         unit_mid14      VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58                    $ low vdsat, saves headroom
xunit_on14         TOP             DENB14      unit_steer14    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ small charge injection
xunit_off14        DUMP            DEN14       unit_steer14    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58                    $ matches the on switch

* ------------------------------------------------------------------------------
* Pump source and replica
* ------------------------------------------------------------------------------
* m and mult are set together, so each composite draws the mismatch of 46
* separate unit sources. The cascode and switches are single devices, because
* the steering node's capacitance shares the pump's charge with TOP.
xpump_upper        pump_stack      VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58  m=46  mult=46  $ 46 units, 1.5 % below balance
xpump_lower        pump_mid        VBP         pump_stack      VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58  m=46  mult=46  $ 46 units, 1.5 % below balance
xpump_cascode      pump_steer      VCP         pump_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.5  ad=3.48   as=5.22   pd=1.16   ps=14.3   nf=4          $ one device, small drain on the steering node
xpump_on           TOP             UPB         pump_steer      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=1.16   pd=16.58  ps=0.58   nf=2          $ keeps the cascode saturated at ss_cold
xpump_off          DUMP            UP          pump_steer      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=1.16   pd=16.58  ps=0.58   nf=2          $ matches the on switch

* replica
xreplica_upper     replica_stack   VBP         VDD             VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58  m=46  mult=46  $ copy of the pump source
xreplica_lower     replica_mid     VBP         replica_stack   VDD  sky130_fd_pr__pfet_01v8      w=8     l=16   ad=2.32   as=2.32   pd=16.58  ps=16.58  m=46  mult=46  $ copy of the pump source
xreplica_cascode   replica_steer   VCP         replica_mid     VDD  sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.5  ad=3.48   as=5.22   pd=1.16   ps=14.3   nf=4          $ copy of the pump cascode
xreplica_switch    ngate           VSS         replica_steer   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=1.16   pd=16.58  ps=0.58   nf=2          $ closed copy of the pump switch

* ------------------------------------------------------------------------------
* NMOS mirror
* ------------------------------------------------------------------------------
* A finger is two 0.5/20 devices in series and carries 1/8 unit. The diode and
* the pump sink hold 368 fingers and the 7.125-unit mid-scale sink 57. Each
* branch has one cascode at the same current density, so every mirror drain
* sits at the diode's own drain voltage. A cascode of 368 fingers put about
* 250 fF on the sink's steering node, which follows TOP while steered there
* and took about 15% of the pump's charge in the closed loop.
* diode
xdiode_cascode     ngate           VCN         diode_mid       VSS  sky130_fd_pr__nfet_01v8      w=24    l=0.5  ad=3.48   as=5.22   pd=1.16   ps=14.3   nf=4          $ copy of the sink cascode
xdiode_upper       diode_mid       ngate       diode_stack     VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=368 mult=368 $ finger, 3-sigma slope match
xdiode_lower       diode_stack     ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=368 mult=368 $ finger, 3-sigma slope match

* pump sink
xsink_upper        sink_mid        ngate       sink_stack      VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=368 mult=368 $ 1:1 with the diode
xsink_lower        sink_stack      ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=368 mult=368 $ 1:1 with the diode
xsink_cascode      sink_steer      VCN         sink_mid        VSS  sky130_fd_pr__nfet_01v8      w=24    l=0.5  ad=3.48   as=5.22   pd=1.16   ps=14.3   nf=4          $ one device, small drain on the steering node
xsink_on           TOP             DN          sink_steer      VSS  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58                    $ LVT, conducts at ss_cold with TOP = 0.7 V
xsink_off          DUMP            DNB         sink_steer      VSS  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58                    $ matches the on switch

* mid-scale sink
xmidscale_upper    midscale_mid    ngate       midscale_stack  VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=57  mult=57  $ 57 fingers, 7.125 units
xmidscale_lower    midscale_stack  ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=57  mult=57  $ 57 fingers, 7.125 units
xmidscale_cascode  sum             VCN         midscale_mid    VSS  sky130_fd_pr__nfet_01v8      w=3.72  l=0.5  ad=1.08   as=1.08   pd=8.02   ps=8.02                  $ sink cascode density, 57/368 of its width
xmidscale_on       TOP             SEN         sum             VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58                    $ small charge injection
xmidscale_off      DUMP            SENB        sum             VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58                    $ matches the on switch

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
* Bit b is three chains of 2^(5-b) series devices, that is three fingers at
* 2^(4-b) times the length (400 nA for TRIM4 down to 25 nA for TRIM0). A bit that
* is off is steered into DUMP, so its mirror stays biased.
* TRIM4, 400 nA
xtrim_invert4      TRIM4          VSS VSS VDD VDD trim_off4      sky130_fd_sc_hd__inv_1
xtrim_buffer4      trim_off4      VSS VSS VDD VDD trim_on4       sky130_fd_sc_hd__inv_1
xtrim4_finger0     trim4_chain1    ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 2
xtrim4_finger1     trim4_mid       ngate       trim4_chain1    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 2
xtrim4_cascode     trim4_steer     VCN         trim4_mid       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=3   mult=3   $ finger density
xtrim4_on          sum             trim_on4    trim4_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static
xtrim4_off         DUMP            trim_off4   trim4_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static

* TRIM3, 200 nA
xtrim_invert3      TRIM3          VSS VSS VDD VDD trim_off3      sky130_fd_sc_hd__inv_1
xtrim_buffer3      trim_off3      VSS VSS VDD VDD trim_on3       sky130_fd_sc_hd__inv_1
xtrim3_finger0     trim3_chain1    ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 4
xtrim3_finger1     trim3_chain2    ngate       trim3_chain1    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 4
xtrim3_finger2     trim3_chain3    ngate       trim3_chain2    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 4
xtrim3_finger3     trim3_mid       ngate       trim3_chain3    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 4
xtrim3_cascode     trim3_steer     VCN         trim3_mid       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=3   mult=3   $ finger density
xtrim3_on          sum             trim_on3    trim3_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static
xtrim3_off         DUMP            trim_off3   trim3_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static

* TRIM2, 100 nA
xtrim_invert2      TRIM2          VSS VSS VDD VDD trim_off2      sky130_fd_sc_hd__inv_1
xtrim_buffer2      trim_off2      VSS VSS VDD VDD trim_on2       sky130_fd_sc_hd__inv_1
xtrim2_finger0     trim2_chain1    ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger1     trim2_chain2    ngate       trim2_chain1    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger2     trim2_chain3    ngate       trim2_chain2    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger3     trim2_chain4    ngate       trim2_chain3    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger4     trim2_chain5    ngate       trim2_chain4    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger5     trim2_chain6    ngate       trim2_chain5    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger6     trim2_chain7    ngate       trim2_chain6    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_finger7     trim2_mid       ngate       trim2_chain7    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 8
xtrim2_cascode     trim2_steer     VCN         trim2_mid       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=3   mult=3   $ finger density
xtrim2_on          sum             trim_on2    trim2_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static
xtrim2_off         DUMP            trim_off2   trim2_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static

* TRIM1, 50 nA
xtrim_invert1      TRIM1          VSS VSS VDD VDD trim_off1      sky130_fd_sc_hd__inv_1
xtrim_buffer1      trim_off1      VSS VSS VDD VDD trim_on1       sky130_fd_sc_hd__inv_1
xtrim1_finger0     trim1_chain1    ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger1     trim1_chain2    ngate       trim1_chain1    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger2     trim1_chain3    ngate       trim1_chain2    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger3     trim1_chain4    ngate       trim1_chain3    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger4     trim1_chain5    ngate       trim1_chain4    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger5     trim1_chain6    ngate       trim1_chain5    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger6     trim1_chain7    ngate       trim1_chain6    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger7     trim1_chain8    ngate       trim1_chain7    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger8     trim1_chain9    ngate       trim1_chain8    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger9     trim1_chain10   ngate       trim1_chain9    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger10    trim1_chain11   ngate       trim1_chain10   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger11    trim1_chain12   ngate       trim1_chain11   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger12    trim1_chain13   ngate       trim1_chain12   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger13    trim1_chain14   ngate       trim1_chain13   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger14    trim1_chain15   ngate       trim1_chain14   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_finger15    trim1_mid       ngate       trim1_chain15   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 16
xtrim1_cascode     trim1_steer     VCN         trim1_mid       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=3   mult=3   $ finger density
xtrim1_on          sum             trim_on1    trim1_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static
xtrim1_off         DUMP            trim_off1   trim1_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static

* TRIM0, 25 nA
xtrim_invert0      TRIM0          VSS VSS VDD VDD trim_off0      sky130_fd_sc_hd__inv_1
xtrim_buffer0      trim_off0      VSS VSS VDD VDD trim_on0       sky130_fd_sc_hd__inv_1
xtrim0_finger0     trim0_chain1    ngate       VSS             VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger1     trim0_chain2    ngate       trim0_chain1    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger2     trim0_chain3    ngate       trim0_chain2    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger3     trim0_chain4    ngate       trim0_chain3    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger4     trim0_chain5    ngate       trim0_chain4    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger5     trim0_chain6    ngate       trim0_chain5    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger6     trim0_chain7    ngate       trim0_chain6    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger7     trim0_chain8    ngate       trim0_chain7    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger8     trim0_chain9    ngate       trim0_chain8    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger9     trim0_chain10   ngate       trim0_chain9    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger10    trim0_chain11   ngate       trim0_chain10   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger11    trim0_chain12   ngate       trim0_chain11   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger12    trim0_chain13   ngate       trim0_chain12   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger13    trim0_chain14   ngate       trim0_chain13   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger14    trim0_chain15   ngate       trim0_chain14   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger15    trim0_chain16   ngate       trim0_chain15   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger16    trim0_chain17   ngate       trim0_chain16   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger17    trim0_chain18   ngate       trim0_chain17   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger18    trim0_chain19   ngate       trim0_chain18   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger19    trim0_chain20   ngate       trim0_chain19   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger20    trim0_chain21   ngate       trim0_chain20   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger21    trim0_chain22   ngate       trim0_chain21   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger22    trim0_chain23   ngate       trim0_chain22   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger23    trim0_chain24   ngate       trim0_chain23   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger24    trim0_chain25   ngate       trim0_chain24   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger25    trim0_chain26   ngate       trim0_chain25   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger26    trim0_chain27   ngate       trim0_chain26   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger27    trim0_chain28   ngate       trim0_chain27   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger28    trim0_chain29   ngate       trim0_chain28   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger29    trim0_chain30   ngate       trim0_chain29   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger30    trim0_chain31   ngate       trim0_chain30   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_finger31    trim0_mid       ngate       trim0_chain31   VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58   m=3   mult=3   $ chain of 32
xtrim0_cascode     trim0_steer     VCN         trim0_mid       VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=3   mult=3   $ finger density
xtrim0_on          sum             trim_on0    trim0_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static
xtrim0_off         DUMP            trim_off0   trim0_steer     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42                    $ minimum, static

* ------------------------------------------------------------------------------
* DUMP decoupling
* ------------------------------------------------------------------------------
xdump_cap0         DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF
xdump_cap1         DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF

.ends olite_pump_dac
