* pump: bias tree, charge pump and feedback DAC testbench
* ------------------------------------------------------------------------------
* pump.sp   Pump and DAC currents, leak and charge injection
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd            vdd          0 {vdd}
vss            vss          0 0
iref           vdd          iref         10u
rref           vdd          iref         10meg

* ------------------------------------------------------------------------------
* Top plate and DUMP
* ------------------------------------------------------------------------------
* vtop holds TOP and reads the current delivered into it.
vtop           top          0 dc 0.8
vcm            vcm          0 dc 0.8
rdump          dump         vcm          10

* ------------------------------------------------------------------------------
* Steering drives
* ------------------------------------------------------------------------------
* Each drive is a complementary pair of sources, each through 50 ohm and an
* inv_1 and inv_2 chain, so both polarities arrive with the same delay. The
* dc values set the static states of the DC phase. The transient runs 50 ns
* frames, and every measured pulse repeats one frame after a first pulse of
* its own, because the loop pulses UP, DN and the sink in every frame and a
* switched-off cascode source node is still decaying one frame later.
*
*   frame  start   pulse
*   0, 1   3 ns    UP, 1 ns
*   2, 3   103 ns  DN, 1 ns
*   4, 5   203 ns  DEN0 to DEN14 and SEN, 6.25 ns
*   6, 7   303 ns  SEN, 6.25 ns
*   8, 9   403 ns  DEN0, 6.25 ns
*   10, 11 503 ns  UP, 0.5 ns
*   12, 13 603 ns  UP, 2 ns
*   14, 15 703 ns  DN, 0.5 ns
*   16, 17 803 ns  DN, 2 ns

* up
vup            up_src       0 dc 0
+              pwl(0 0 2.95n 0 3.05n {vdd} 3.95n {vdd}
+                  4.05n 0 52.95n 0 53.05n {vdd} 53.95n {vdd}
+                  54.05n 0 502.95n 0 503.05n {vdd} 503.45n {vdd}
+                  503.55n 0 552.95n 0 553.05n {vdd} 553.45n {vdd}
+                  553.55n 0 602.95n 0 603.05n {vdd} 604.95n {vdd}
+                  605.05n 0 652.95n 0 653.05n {vdd} 654.95n {vdd}
+                  655.05n 0)
rup            up_src       up_in        50
xup_first      up_in        vss vss vdd vdd up_mid       sky130_fd_sc_hd__inv_1
xup_drive      up_mid       vss vss vdd vdd up           sky130_fd_sc_hd__inv_2
vupb           upb_src      0 dc {vdd}
+              pwl(0 {vdd} 2.95n {vdd} 3.05n 0 3.95n 0
+                  4.05n {vdd} 52.95n {vdd} 53.05n 0 53.95n 0
+                  54.05n {vdd} 502.95n {vdd} 503.05n 0 503.45n 0
+                  503.55n {vdd} 552.95n {vdd} 553.05n 0 553.45n 0
+                  553.55n {vdd} 602.95n {vdd} 603.05n 0 604.95n 0
+                  605.05n {vdd} 652.95n {vdd} 653.05n 0 654.95n 0
+                  655.05n {vdd})
rupb           upb_src      upb_in       50
xupb_first     upb_in       vss vss vdd vdd upb_mid      sky130_fd_sc_hd__inv_1
xupb_drive     upb_mid      vss vss vdd vdd upb          sky130_fd_sc_hd__inv_2

* dn
vdn            dn_src       0 dc 0
+              pwl(0 0 102.95n 0 103.05n {vdd} 103.95n {vdd}
+                  104.05n 0 152.95n 0 153.05n {vdd} 153.95n {vdd}
+                  154.05n 0 702.95n 0 703.05n {vdd} 703.45n {vdd}
+                  703.55n 0 752.95n 0 753.05n {vdd} 753.45n {vdd}
+                  753.55n 0 802.95n 0 803.05n {vdd} 804.95n {vdd}
+                  805.05n 0 852.95n 0 853.05n {vdd} 854.95n {vdd}
+                  855.05n 0)
rdn            dn_src       dn_in        50
xdn_first      dn_in        vss vss vdd vdd dn_mid       sky130_fd_sc_hd__inv_1
xdn_drive      dn_mid       vss vss vdd vdd dn           sky130_fd_sc_hd__inv_2
vdnb           dnb_src      0 dc {vdd}
+              pwl(0 {vdd} 102.95n {vdd} 103.05n 0 103.95n 0
+                  104.05n {vdd} 152.95n {vdd} 153.05n 0 153.95n 0
+                  154.05n {vdd} 702.95n {vdd} 703.05n 0 703.45n 0
+                  703.55n {vdd} 752.95n {vdd} 753.05n 0 753.45n 0
+                  753.55n {vdd} 802.95n {vdd} 803.05n 0 804.95n 0
+                  805.05n {vdd} 852.95n {vdd} 853.05n 0 854.95n 0
+                  855.05n {vdd})
rdnb           dnb_src      dnb_in       50
xdnb_first     dnb_in       vss vss vdd vdd dnb_mid      sky130_fd_sc_hd__inv_1
xdnb_drive     dnb_mid      vss vss vdd vdd dnb          sky130_fd_sc_hd__inv_2

* den0
vden0          den0_src     0 dc 0
+              pwl(0 0 202.95n 0 203.05n {vdd} 209.2n {vdd} 209.3n 0 252.95n 0 253.05n {vdd} 259.2n {vdd} 259.3n 0 402.95n 0 403.05n {vdd} 409.2n {vdd} 409.3n 0 452.95n 0 453.05n {vdd} 459.2n {vdd} 459.3n 0)
rden0          den0_src     den0_in      50
xden0_first    den0_in      vss vss vdd vdd den0_mid     sky130_fd_sc_hd__inv_1
xden0_drive    den0_mid     vss vss vdd vdd den0         sky130_fd_sc_hd__inv_2
vdenb0         denb0_src    0 dc {vdd}
+              pwl(0 {vdd} 202.95n {vdd} 203.05n 0 209.2n 0 209.3n {vdd} 252.95n {vdd} 253.05n 0 259.2n 0 259.3n {vdd} 402.95n {vdd} 403.05n 0 409.2n 0 409.3n {vdd} 452.95n {vdd} 453.05n 0 459.2n 0 459.3n {vdd})
rdenb0         denb0_src    denb0_in     50
xdenb0_first   denb0_in     vss vss vdd vdd denb0_mid    sky130_fd_sc_hd__inv_1
xdenb0_drive   denb0_mid    vss vss vdd vdd denb0        sky130_fd_sc_hd__inv_2

* den1
vden1          den1_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden1          den1_src     den1_in      50
xden1_first    den1_in      vss vss vdd vdd den1_mid     sky130_fd_sc_hd__inv_1
xden1_drive    den1_mid     vss vss vdd vdd den1         sky130_fd_sc_hd__inv_2
vdenb1         denb1_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb1         denb1_src    denb1_in     50
xdenb1_first   denb1_in     vss vss vdd vdd denb1_mid    sky130_fd_sc_hd__inv_1
xdenb1_drive   denb1_mid    vss vss vdd vdd denb1        sky130_fd_sc_hd__inv_2

* den2
vden2          den2_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden2          den2_src     den2_in      50
xden2_first    den2_in      vss vss vdd vdd den2_mid     sky130_fd_sc_hd__inv_1
xden2_drive    den2_mid     vss vss vdd vdd den2         sky130_fd_sc_hd__inv_2
vdenb2         denb2_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb2         denb2_src    denb2_in     50
xdenb2_first   denb2_in     vss vss vdd vdd denb2_mid    sky130_fd_sc_hd__inv_1
xdenb2_drive   denb2_mid    vss vss vdd vdd denb2        sky130_fd_sc_hd__inv_2

* den3
vden3          den3_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden3          den3_src     den3_in      50
xden3_first    den3_in      vss vss vdd vdd den3_mid     sky130_fd_sc_hd__inv_1
xden3_drive    den3_mid     vss vss vdd vdd den3         sky130_fd_sc_hd__inv_2
vdenb3         denb3_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb3         denb3_src    denb3_in     50
xdenb3_first   denb3_in     vss vss vdd vdd denb3_mid    sky130_fd_sc_hd__inv_1
xdenb3_drive   denb3_mid    vss vss vdd vdd denb3        sky130_fd_sc_hd__inv_2

* den4
vden4          den4_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden4          den4_src     den4_in      50
xden4_first    den4_in      vss vss vdd vdd den4_mid     sky130_fd_sc_hd__inv_1
xden4_drive    den4_mid     vss vss vdd vdd den4         sky130_fd_sc_hd__inv_2
vdenb4         denb4_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb4         denb4_src    denb4_in     50
xdenb4_first   denb4_in     vss vss vdd vdd denb4_mid    sky130_fd_sc_hd__inv_1
xdenb4_drive   denb4_mid    vss vss vdd vdd denb4        sky130_fd_sc_hd__inv_2

* den5
vden5          den5_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden5          den5_src     den5_in      50
xden5_first    den5_in      vss vss vdd vdd den5_mid     sky130_fd_sc_hd__inv_1
xden5_drive    den5_mid     vss vss vdd vdd den5         sky130_fd_sc_hd__inv_2
vdenb5         denb5_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb5         denb5_src    denb5_in     50
xdenb5_first   denb5_in     vss vss vdd vdd denb5_mid    sky130_fd_sc_hd__inv_1
xdenb5_drive   denb5_mid    vss vss vdd vdd denb5        sky130_fd_sc_hd__inv_2

* den6
vden6          den6_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden6          den6_src     den6_in      50
xden6_first    den6_in      vss vss vdd vdd den6_mid     sky130_fd_sc_hd__inv_1
xden6_drive    den6_mid     vss vss vdd vdd den6         sky130_fd_sc_hd__inv_2
vdenb6         denb6_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb6         denb6_src    denb6_in     50
xdenb6_first   denb6_in     vss vss vdd vdd denb6_mid    sky130_fd_sc_hd__inv_1
xdenb6_drive   denb6_mid    vss vss vdd vdd denb6        sky130_fd_sc_hd__inv_2

* den7
vden7          den7_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden7          den7_src     den7_in      50
xden7_first    den7_in      vss vss vdd vdd den7_mid     sky130_fd_sc_hd__inv_1
xden7_drive    den7_mid     vss vss vdd vdd den7         sky130_fd_sc_hd__inv_2
vdenb7         denb7_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb7         denb7_src    denb7_in     50
xdenb7_first   denb7_in     vss vss vdd vdd denb7_mid    sky130_fd_sc_hd__inv_1
xdenb7_drive   denb7_mid    vss vss vdd vdd denb7        sky130_fd_sc_hd__inv_2

* den8
vden8          den8_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden8          den8_src     den8_in      50
xden8_first    den8_in      vss vss vdd vdd den8_mid     sky130_fd_sc_hd__inv_1
xden8_drive    den8_mid     vss vss vdd vdd den8         sky130_fd_sc_hd__inv_2
vdenb8         denb8_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb8         denb8_src    denb8_in     50
xdenb8_first   denb8_in     vss vss vdd vdd denb8_mid    sky130_fd_sc_hd__inv_1
xdenb8_drive   denb8_mid    vss vss vdd vdd denb8        sky130_fd_sc_hd__inv_2

* den9
vden9          den9_src     0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden9          den9_src     den9_in      50
xden9_first    den9_in      vss vss vdd vdd den9_mid     sky130_fd_sc_hd__inv_1
xden9_drive    den9_mid     vss vss vdd vdd den9         sky130_fd_sc_hd__inv_2
vdenb9         denb9_src    0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb9         denb9_src    denb9_in     50
xdenb9_first   denb9_in     vss vss vdd vdd denb9_mid    sky130_fd_sc_hd__inv_1
xdenb9_drive   denb9_mid    vss vss vdd vdd denb9        sky130_fd_sc_hd__inv_2

* den10
vden10         den10_src    0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden10         den10_src    den10_in     50
xden10_first   den10_in     vss vss vdd vdd den10_mid    sky130_fd_sc_hd__inv_1
xden10_drive   den10_mid    vss vss vdd vdd den10        sky130_fd_sc_hd__inv_2
vdenb10        denb10_src   0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb10        denb10_src   denb10_in    50
xdenb10_first  denb10_in    vss vss vdd vdd denb10_mid   sky130_fd_sc_hd__inv_1
xdenb10_drive  denb10_mid   vss vss vdd vdd denb10       sky130_fd_sc_hd__inv_2

* den11
vden11         den11_src    0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden11         den11_src    den11_in     50
xden11_first   den11_in     vss vss vdd vdd den11_mid    sky130_fd_sc_hd__inv_1
xden11_drive   den11_mid    vss vss vdd vdd den11        sky130_fd_sc_hd__inv_2
vdenb11        denb11_src   0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb11        denb11_src   denb11_in    50
xdenb11_first  denb11_in    vss vss vdd vdd denb11_mid   sky130_fd_sc_hd__inv_1
xdenb11_drive  denb11_mid   vss vss vdd vdd denb11       sky130_fd_sc_hd__inv_2

* den12
vden12         den12_src    0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden12         den12_src    den12_in     50
xden12_first   den12_in     vss vss vdd vdd den12_mid    sky130_fd_sc_hd__inv_1
xden12_drive   den12_mid    vss vss vdd vdd den12        sky130_fd_sc_hd__inv_2
vdenb12        denb12_src   0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb12        denb12_src   denb12_in    50
xdenb12_first  denb12_in    vss vss vdd vdd denb12_mid   sky130_fd_sc_hd__inv_1
xdenb12_drive  denb12_mid   vss vss vdd vdd denb12       sky130_fd_sc_hd__inv_2

* den13
vden13         den13_src    0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden13         den13_src    den13_in     50
xden13_first   den13_in     vss vss vdd vdd den13_mid    sky130_fd_sc_hd__inv_1
xden13_drive   den13_mid    vss vss vdd vdd den13        sky130_fd_sc_hd__inv_2
vdenb13        denb13_src   0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb13        denb13_src   denb13_in    50
xdenb13_first  denb13_in    vss vss vdd vdd denb13_mid   sky130_fd_sc_hd__inv_1
xdenb13_drive  denb13_mid   vss vss vdd vdd denb13       sky130_fd_sc_hd__inv_2

* den14
vden14         den14_src    0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 2)
rden14         den14_src    den14_in     50
xden14_first   den14_in     vss vss vdd vdd den14_mid    sky130_fd_sc_hd__inv_1
xden14_drive   den14_mid    vss vss vdd vdd den14        sky130_fd_sc_hd__inv_2
vdenb14        denb14_src   0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 2)
rdenb14        denb14_src   denb14_in    50
xdenb14_first  denb14_in    vss vss vdd vdd denb14_mid   sky130_fd_sc_hd__inv_1
xdenb14_drive  denb14_mid   vss vss vdd vdd denb14       sky130_fd_sc_hd__inv_2

* sen
vsen           sen_src      0 dc 0 pulse(0 {vdd} 202.95n 100p 100p 6.15n 50n 4)
rsen           sen_src      sen_in       50
xsen_first     sen_in       vss vss vdd vdd sen_mid      sky130_fd_sc_hd__inv_1
xsen_drive     sen_mid      vss vss vdd vdd sen          sky130_fd_sc_hd__inv_2
vsenb          senb_src     0 dc {vdd} pulse({vdd} 0 202.95n 100p 100p 6.15n 50n 4)
rsenb          senb_src     senb_in      50
xsenb_first    senb_in      vss vss vdd vdd senb_mid     sky130_fd_sc_hd__inv_1
xsenb_drive    senb_mid     vss vss vdd vdd senb         sky130_fd_sc_hd__inv_2


* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
* Static bits go straight to the cell, which buffers them. Code 16 by default.
vtrim0         trim0_src    0 dc 0
rtrim0         trim0_src    trim0        50
vtrim1         trim1_src    0 dc 0
rtrim1         trim1_src    trim1        50
vtrim2         trim2_src    0 dc 0
rtrim2         trim2_src    trim2        50
vtrim3         trim3_src    0 dc 0
rtrim3         trim3_src    trim3        50
vtrim4         trim4_src    0 dc {vdd}
rtrim4         trim4_src    trim4        50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias          vdd vss iref vbp vcp vcp2 vbn vcn vcn2 olite_bias
xdut           vdd vss vbp vcp vcp2 vbn vcn vcn2 up upb dn dnb
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb trim0 trim1 trim2 trim3 trim4 top dump olite_pump_dac


* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* DC states take the dc values of the drive sources, each drive held static.
* TOP is swept from 0.7 to 0.9 V in 50 mV steps for the pump states.
.control
save i(vtop) i(vdd) v(upb) v(dn) v(den0) v(sen)
option reltol=1e-5 abstol=1e-14 vntol=1e-8
let level = @vdd[dc]
set supply = "$&level"
let level = @vdd[dc] / 2
set half = "$&level"

* every current steered into DUMP
dc vtop 0.7 0.9 0.05
let current = i(vtop)
let supply_current = -i(vdd)
let point = current[0]
set idle_low = "$&point"
let point = current[1]
set idle_below = "$&point"
let point = current[2]
set idle_mid = "$&point"
let point = current[3]
set idle_above = "$&point"
let point = current[4]
set idle_high = "$&point"
let point = supply_current[2]
set supply_mid = "$&point"

* up
alter vup dc=$supply
alter vupb dc=0
dc vtop 0.7 0.9 0.05
let current = i(vtop)
let point = current[0]
set up_low = "$&point"
let point = current[1]
set up_below = "$&point"
let point = current[2]
set up_mid = "$&point"
let point = current[3]
set up_above = "$&point"
let point = current[4]
set up_high = "$&point"
alter vup dc=0
alter vupb dc=$supply

* dn
alter vdn dc=$supply
alter vdnb dc=0
dc vtop 0.7 0.9 0.05
let current = i(vtop)
let point = current[0]
set dn_low = "$&point"
let point = current[1]
set dn_below = "$&point"
let point = current[2]
set dn_mid = "$&point"
let point = current[3]
set dn_above = "$&point"
let point = current[4]
set dn_high = "$&point"
alter vdn dc=0
alter vdnb dc=$supply

* unit0
alter vden0 dc=$supply
alter vdenb0 dc=0
op
let current = i(vtop)
set unit0_mid = "$&current"
alter vden0 dc=0
alter vdenb0 dc=$supply

* unit1
alter vden1 dc=$supply
alter vdenb1 dc=0
op
let current = i(vtop)
set unit1_mid = "$&current"
alter vden1 dc=0
alter vdenb1 dc=$supply

* unit2
alter vden2 dc=$supply
alter vdenb2 dc=0
op
let current = i(vtop)
set unit2_mid = "$&current"
alter vden2 dc=0
alter vdenb2 dc=$supply

* unit3
alter vden3 dc=$supply
alter vdenb3 dc=0
op
let current = i(vtop)
set unit3_mid = "$&current"
alter vden3 dc=0
alter vdenb3 dc=$supply

* unit4
alter vden4 dc=$supply
alter vdenb4 dc=0
op
let current = i(vtop)
set unit4_mid = "$&current"
alter vden4 dc=0
alter vdenb4 dc=$supply

* unit5
alter vden5 dc=$supply
alter vdenb5 dc=0
op
let current = i(vtop)
set unit5_mid = "$&current"
alter vden5 dc=0
alter vdenb5 dc=$supply

* unit6
alter vden6 dc=$supply
alter vdenb6 dc=0
op
let current = i(vtop)
set unit6_mid = "$&current"
alter vden6 dc=0
alter vdenb6 dc=$supply

* unit7
alter vden7 dc=$supply
alter vdenb7 dc=0
op
let current = i(vtop)
set unit7_mid = "$&current"
alter vden7 dc=0
alter vdenb7 dc=$supply

* unit8
alter vden8 dc=$supply
alter vdenb8 dc=0
op
let current = i(vtop)
set unit8_mid = "$&current"
alter vden8 dc=0
alter vdenb8 dc=$supply

* unit9
alter vden9 dc=$supply
alter vdenb9 dc=0
op
let current = i(vtop)
set unit9_mid = "$&current"
alter vden9 dc=0
alter vdenb9 dc=$supply

* unit10
alter vden10 dc=$supply
alter vdenb10 dc=0
op
let current = i(vtop)
set unit10_mid = "$&current"
alter vden10 dc=0
alter vdenb10 dc=$supply

* unit11
alter vden11 dc=$supply
alter vdenb11 dc=0
op
let current = i(vtop)
set unit11_mid = "$&current"
alter vden11 dc=0
alter vdenb11 dc=$supply

* unit12
alter vden12 dc=$supply
alter vdenb12 dc=0
op
let current = i(vtop)
set unit12_mid = "$&current"
alter vden12 dc=0
alter vdenb12 dc=$supply

* unit13
alter vden13 dc=$supply
alter vdenb13 dc=0
op
let current = i(vtop)
set unit13_mid = "$&current"
alter vden13 dc=0
alter vdenb13 dc=$supply

* unit14
alter vden14 dc=$supply
alter vdenb14 dc=0
op
let current = i(vtop)
set unit14_mid = "$&current"
alter vden14 dc=0
alter vdenb14 dc=$supply

* sink16
alter vsen dc=$supply
alter vsenb dc=0
op
let current = i(vtop)
set sink16_mid = "$&current"

* sink0
alter vtrim4 dc=0
op
let current = i(vtop)
set sink0_mid = "$&current"

* sink31
alter vtrim0 dc=$supply
alter vtrim1 dc=$supply
alter vtrim2 dc=$supply
alter vtrim3 dc=$supply
alter vtrim4 dc=$supply
op
let current = i(vtop)
set sink31_mid = "$&current"
alter vsen dc=0
alter vsenb dc=$supply
alter vtrim0 dc=0
alter vtrim1 dc=0
alter vtrim2 dc=0
alter vtrim3 dc=0

* figures from the DC states
let i_up = $up_mid - $idle_mid
let i_dn = $idle_mid - $dn_mid
let up_low = $up_low - $idle_low
let up_high = $up_high - $idle_high
let dn_low = $idle_low - $dn_low
let dn_high = $idle_high - $dn_high
let units = vector(15)
let units[0] = $unit0_mid - $idle_mid
let units[1] = $unit1_mid - $idle_mid
let units[2] = $unit2_mid - $idle_mid
let units[3] = $unit3_mid - $idle_mid
let units[4] = $unit4_mid - $idle_mid
let units[5] = $unit5_mid - $idle_mid
let units[6] = $unit6_mid - $idle_mid
let units[7] = $unit7_mid - $idle_mid
let units[8] = $unit8_mid - $idle_mid
let units[9] = $unit9_mid - $idle_mid
let units[10] = $unit10_mid - $idle_mid
let units[11] = $unit11_mid - $idle_mid
let units[12] = $unit12_mid - $idle_mid
let units[13] = $unit13_mid - $idle_mid
let units[14] = $unit14_mid - $idle_mid
let i_unit = mean(units)
let i_sink16 = $idle_mid - $sink16_mid
let i_sink0 = $idle_mid - $sink0_mid
let i_sink31 = $idle_mid - $sink31_mid
let i_up_ua = 1e6 * i_up
let i_dn_ua = 1e6 * i_dn
let slope_mismatch_pct = 100 * (i_dn / i_up - 1)
let i_unit_ua = 1e6 * i_unit
let unit_spread_pct = 100 * (vecmax(units) - vecmin(units)) / i_unit
let pump_units = i_up / i_unit
let i_sink16_ua = 1e6 * i_sink16
let sink_error_pct = 100 * (i_sink16 / (7.5 * i_unit) - 1)
let trim_step_na = 1e9 * (i_sink31 - i_sink0) / 31
let up_rout_pct = 100 * (up_high - up_low) / i_up
let dn_rout_pct = 100 * (dn_high - dn_low) / i_dn
let idd_ua = 1e6 * $supply_mid
let power_pump_uw = 1e6 * $supply * i_up
let power_dac_uw = 1e6 * $supply * (15 * i_unit + i_sink16)
let power_bias_uw = 1e6 * $supply * ($supply_mid - i_up - 15 * i_unit)
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "slope_mismatch_pct = $&slope_mismatch_pct"
echo "i_unit_ua = $&i_unit_ua"
echo "unit_spread_pct = $&unit_spread_pct"
echo "pump_units = $&pump_units"
echo "i_sink16_ua = $&i_sink16_ua"
echo "sink_error_pct = $&sink_error_pct"
echo "trim_step_na = $&trim_step_na"
echo "up_rout_pct = $&up_rout_pct"
echo "dn_rout_pct = $&dn_rout_pct"
echo "idd_ua = $&idd_ua"
echo "power_pump_uw = $&power_pump_uw"
echo "power_dac_uw = $&power_dac_uw"
echo "power_bias_uw = $&power_bias_uw"
set i_up = "$&i_up"
set i_dn = "$&i_dn"
let unit_first = units[0]
set i_unit0 = "$&unit_first"

* ------------------------------------------------------------------------------
* Pulse charges
* ------------------------------------------------------------------------------
* Each charge is the meter's integral over the pulse's second frame, less the
* idle current over that frame, counted positive into TOP. An extra charge is
* the charge into TOP beyond the DC current over the pulse's width at the
* cell's pin, so UP and DN extras of the same sign add to the offset. Trim
* code 16. The integral is taken on the simulator's own points and linearize
* then puts it on the 0.5 ns step, so index 100 is 50 ns. The extra charges of
* UP and DN pulses of 0.5, 1 and 2 ns give the width bend, the spread of the
* extra charge over the three widths.
alter vtrim4 dc=$supply
option reltol=1e-4 abstol=1e-13 chgtol=1e-18

* TOP at 0.8 V, every phase
alter vtop dc=0.8
tran 0.5n 900n
meas tran w_up trig v(upb) val=$half fall=2 targ v(upb) val=$half rise=2
meas tran w_up_short trig v(upb) val=$half fall=4 targ v(upb) val=$half rise=4
meas tran w_up_long trig v(upb) val=$half fall=6 targ v(upb) val=$half rise=6
meas tran w_dn trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2
meas tran w_dn_short trig v(dn) val=$half rise=4 targ v(dn) val=$half fall=4
meas tran w_dn_long trig v(dn) val=$half rise=6 targ v(dn) val=$half fall=6
meas tran w_unit trig v(den0) val=$half rise=4 targ v(den0) val=$half fall=4

* linearize starts a new plot without the measures, so they are kept as
* variables first
set w_up = "$&w_up"
set w_dn = "$&w_dn"
set w_unit = "$&w_unit"
set w_up_short = "$&w_up_short"
set w_up_long = "$&w_up_long"
set w_dn_short = "$&w_dn_short"
set w_dn_long = "$&w_dn_long"
let charge = integ(i(vtop))
linearize charge
let idle_frame = $idle_mid * 50n
let q_up = charge[200] - charge[100] - idle_frame
let q_dn = charge[400] - charge[300] - idle_frame
let q_sink = -(charge[800] - charge[700] - idle_frame)
let q_unit = charge[1000] - charge[900] - idle_frame
let q_up_short = charge[1200] - charge[1100] - idle_frame
let q_up_long = charge[1400] - charge[1300] - idle_frame
let q_dn_short = charge[1600] - charge[1500] - idle_frame
let q_dn_long = charge[1800] - charge[1700] - idle_frame

* extra charge against the DC current over each width
let q_up_extra = q_up - $i_up * $w_up
let q_dn_extra = q_dn + $i_dn * $w_dn
let up_extras = vector(3)
let up_extras[0] = q_up_short - $i_up * $w_up_short
let up_extras[1] = q_up_extra
let up_extras[2] = q_up_long - $i_up * $w_up_long
let dn_extras = vector(3)
let dn_extras[0] = q_dn_short + $i_dn * $w_dn_short
let dn_extras[1] = q_dn_extra
let dn_extras[2] = q_dn_long + $i_dn * $w_dn_long
let q_up_extra_fc = 1e15 * q_up_extra
let q_dn_extra_fc = 1e15 * q_dn_extra
let q_up_extra_0p5_fc = 1e15 * up_extras[0]
let q_up_extra_1_fc = 1e15 * up_extras[1]
let q_up_extra_2_fc = 1e15 * up_extras[2]
let q_dn_extra_0p5_fc = 1e15 * dn_extras[0]
let q_dn_extra_1_fc = 1e15 * dn_extras[1]
let q_dn_extra_2_fc = 1e15 * dn_extras[2]
let up_width_bend_fc = 1e15 * (vecmax(up_extras) - vecmin(up_extras))
let dn_width_bend_fc = 1e15 * (vecmax(dn_extras) - vecmin(dn_extras))
let bends = vector(2)
let bends[0] = up_width_bend_fc
let bends[1] = dn_width_bend_fc
let width_bend_fc = vecmax(bends)
let offset_injection_ps = 1e12 * (q_up_extra + q_dn_extra) / 50u
let q_unit_fc = 1e15 * q_unit
let q_sink_fc = 1e15 * q_sink
let q_unit_error_pct = 100 * (q_unit / ($i_unit0 * $w_unit) - 1)
let q_sink_error_fc = 1e15 * (q_sink - 7.5 * q_unit)
let q_sink_error_pct = 100 * (q_sink / (7.5 * q_unit) - 1)
let up_width_ps = 1e12 * $w_up
let dn_width_ps = 1e12 * $w_dn
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "q_up_extra_fc = $&q_up_extra_fc"
echo "q_dn_extra_fc = $&q_dn_extra_fc"
echo "q_up_extra_0p5_fc = $&q_up_extra_0p5_fc"
echo "q_up_extra_1_fc = $&q_up_extra_1_fc"
echo "q_up_extra_2_fc = $&q_up_extra_2_fc"
echo "q_dn_extra_0p5_fc = $&q_dn_extra_0p5_fc"
echo "q_dn_extra_1_fc = $&q_dn_extra_1_fc"
echo "q_dn_extra_2_fc = $&q_dn_extra_2_fc"
echo "up_width_bend_fc = $&up_width_bend_fc"
echo "dn_width_bend_fc = $&dn_width_bend_fc"
echo "width_bend_fc = $&width_bend_fc"
echo "offset_injection_ps = $&offset_injection_ps"
echo "q_unit_fc = $&q_unit_fc"
echo "q_sink_fc = $&q_sink_fc"
echo "q_unit_error_pct = $&q_unit_error_pct"
echo "q_sink_error_fc = $&q_sink_error_fc"
echo "q_sink_error_pct = $&q_sink_error_pct"

* TOP at 0.75 and 0.85 V, pump and full code
alter vtop dc=0.75
tran 0.5n 300n
let charge = integ(i(vtop))
linearize charge
let q_up = charge[200] - charge[100]
let q_dn = charge[400] - charge[300]
let q_dac = charge[600] - charge[500]
let q_pump = q_up + q_dn - 2 * $idle_below * 50n
set q_pump_below = "$&q_pump"
let q_up_below = q_up - $idle_below * 50n
set q_up_below = "$&q_up_below"
let q_dac_below = q_dac - $idle_below * 50n
set q_dac_below = "$&q_dac_below"

alter vtop dc=0.85
tran 0.5n 300n
let charge = integ(i(vtop))
linearize charge
let q_up = charge[200] - charge[100]
let q_dn = charge[400] - charge[300]
let q_dac = charge[600] - charge[500]
let q_pump = q_up + q_dn - 2 * $idle_above * 50n
let q_up_above = q_up - $idle_above * 50n
let q_dac_above = q_dac - $idle_above * 50n

* leak as a share of C_T = 16 x 84 fF
let up_leak_ff = 1e15 * (q_up_above - $q_up_below) / 0.1
let dn_leak_ff = 1e15 * (q_pump - $q_pump_below) / 0.1 - up_leak_ff
let dac_leak_ff = 1e15 * (q_dac_above - $q_dac_below) / 0.1
let leak_pump_pct = 100 * (up_leak_ff + dn_leak_ff) / 1344
let leak_dac_pct = 100 * dac_leak_ff / 1344
echo "up_leak_ff = $&up_leak_ff"
echo "dn_leak_ff = $&dn_leak_ff"
echo "dac_leak_ff = $&dac_leak_ff"
echo "leak_pump_pct = $&leak_pump_pct"
echo "leak_dac_pct = $&leak_dac_pct"
.endc

.end
