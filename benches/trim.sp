* trim: standing offset and trim range in calibration routing
* ------------------------------------------------------------------------------
* trim.sp   Offset at trim codes 16, 0 and 31, TOP held at three levels
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, reference and DUMP
* ------------------------------------------------------------------------------
vdd            vdd          0 {vdd}
vss            vss          0 0
iref           vdd          iref         10u
rref           vdd          iref         10meg
vcm            vcm          0 dc 0.8
rdump          dump         vcm          10

* ------------------------------------------------------------------------------
* Top plate and meter
* ------------------------------------------------------------------------------
* The meter holds TOP at VCM - 15.6 mV (2.5 quantizer steps), then at VCM and
* at VCM + 15.6 mV, where a steering leak would move the loop's offset. The
* second run holds it at VCM.
vtop           top          0 pwl(0 0.7844 198.25n 0.7844 198.35n 0.8 398.25n 0.8 398.35n 0.8156)

* The meter's current is integrated on a capacitor, which follows the
* simulator's own integration rule at every step. Integrating the saved
* current afterwards moved a frame's charge by up to 0.16 fC, because ngspice
* takes a backward Euler step after every breakpoint and integ weights it as
* a trapezoid. The resistor only gives the node a DC path (1 ms).
fmeter         0            meter        vtop         1
cmeter         meter        0            1p
rmeter         meter        0            1g

* ------------------------------------------------------------------------------
* Controller stimulus
* ------------------------------------------------------------------------------
* CLK rises at 2 ns and every 6.25 ns after, so e0 of frame f is at
* 8.25 + 50 f ns. Controller outputs change 0.4 ns after a rising edge. The
* DAC selects are set after e7 and cleared after e1. Units 0 to 6 and the sink
* act in every frame and unit 7 in odd frames, so codes 7 and 8 alternate.
* CAL routes START to both detector inputs, and ARM is high in slot 1.
vclk           clk_src      0 pulse(0 {vdd} 1.95n 100p 100p 3.025n 6.25n)
rclk           clk_src      clk          50
vreset         reset_src    0 pwl(0 0 4.95n 0 5.05n {vdd})
rreset         reset_src    rst_n        50
varm           arm_src      0 pulse(0 {vdd} 14.85n 100p 100p 6.15n 50n)
rarm           arm_src      arm          50
vcal           cal_src      0 dc {vdd}
rcal           cal_src      cal          50
vstart         start_src    0 pulse(0 {vdd} 17.2n 100p 100p 10n 50n)
rstart         start_src    start        50
vstop          stop_src     0 dc 0
rstop          stop_src     stop         50

vevery         every_src    0 pulse(0 {vdd} 2.35n 100p 100p 12.4n 50n)
vodd           odd_src      0 pulse(0 {vdd} 52.35n 100p 100p 12.4n 100n)
voff           off_src      0 dc 0
ren0           every_src    dac_en0      50
ren1           every_src    dac_en1      50
ren2           every_src    dac_en2      50
ren3           every_src    dac_en3      50
ren4           every_src    dac_en4      50
ren5           every_src    dac_en5      50
ren6           every_src    dac_en6      50
ren7           odd_src      dac_en7      50
ren8           off_src      dac_en8      50
ren9           off_src      dac_en9      50
ren10          off_src      dac_en10     50
ren11          off_src      dac_en11     50
ren12          off_src      dac_en12     50
ren13          off_src      dac_en13     50
ren14          off_src      dac_en14     50
rsink          every_src    sink_en      50

* Trim code 16, 0 for two frames, then 16 again. The second run holds the
* four low bits high from its operating point, which gives code 31.
vtrim_msb      msb_src      0 pwl(0 {vdd} 298.25n {vdd} 298.35n 0 398.25n 0 398.35n {vdd})
vtrim_low      low_src      0 dc 0
rtrim0         low_src      trim0        50
rtrim1         low_src      trim1        50
rtrim2         low_src      trim2        50
rtrim3         low_src      trim3        50
rtrim4         msb_src      trim4        50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias          vdd vss iref vbp vcp vcp2 vbn vcn vcn2 olite_bias

xpfd           vdd vss vbn vcn start stop arm cal up upb dn dnb olite_pfd

xretime        vdd vss clk rst_n
+              dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 dac_en5 dac_en6 dac_en7
+              dac_en8 dac_en9 dac_en10 dac_en11 dac_en12 dac_en13 dac_en14 sink_en
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb olite_retime

xdut           vdd vss vbp vcp vcp2 vbn vcn vcn2 up upb dn dnb
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb trim0 trim1 trim2 trim3 trim4 top dump olite_pump_dac

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* wire-load estimate: detector to the pump, as in the core
cup            up           0 6f
cupb           upb          0 6f
cdn            dn           0 6f
cdnb           dnb          0 6f

* wire-load estimate: retiming to the DAC's steering pairs, as in the core
cden0          den0         0 4f
cden1          den1         0 4f
cden2          den2         0 4f
cden3          den3         0 4f
cden4          den4         0 4f
cden5          den5         0 4f
cden6          den6         0 4f
cden7          den7         0 4f
cden8          den8         0 4f
cden9          den9         0 4f
cden10         den10        0 4f
cden11         den11        0 4f
cden12         den12        0 4f
cden13         den13        0 4f
cden14         den14        0 4f
cdenb0         denb0        0 4f
cdenb1         denb1        0 4f
cdenb2         denb2        0 4f
cdenb3         denb3        0 4f
cdenb4         denb4        0 4f
cdenb5         denb5        0 4f
cdenb6         denb6        0 4f
cdenb7         denb7        0 4f
cdenb8         denb8        0 4f
cdenb9         denb9        0 4f
cdenb10        denb10       0 4f
cdenb11        denb11       0 4f
cdenb12        denb12       0 4f
cdenb13        denb13       0 4f
cdenb14        denb14       0 4f
csen           sen          0 4f
csenb          senb         0 4f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Frame plan, DAC codes 7 and 8 in turn as at zero input
*   first run
*     0, 1    settling from the operating point, VCM - 15.6 mV, trim 16
*     2, 3    VCM - 15.6 mV, trim 16, the pair that gives the quantum
*     4       settling after the step to VCM
*     5       VCM, trim 16
*     6       settling after the trim MSB falls
*     7       VCM, trim 0
*     8       settling after the step to VCM + 15.6 mV and trim 16
*     9       VCM + 15.6 mV, trim 16
*   second run, frames numbered on from 10
*     0, 1    settling from the operating point, VCM, trim 31
*     2       VCM, trim 31
* Every change falls 10 ns before a frame, and every measured frame after the
* pair follows one settling frame. A step of TOP leaves 0.08 to 0.4 fC in the
* next frame and under 0.01 fC in the one after, and the trim MSB 0.03 fC and
* then under 0.01 fC. Switching the four low trim bits still left 0.05 fC
* six frames later, because their long finger chains settle slowly, so code
* 31 gets its own operating point.
*
* A frame's charge is the meter's charge over its active part, e0 - 2 ns to
* e0 + 25 ns, plus the standing current of e0 + 25 to e0 + 38 ns over the
* rest of the 50 ns. The charges go to trim_charges.txt, from which olite.trim
* takes the figures.
*
* reltol=1e-4 keeps every frame's charge within 0.035 fC (0.7 ps) of a run
* at chgtol=1e-17 at tt, ss_cold and ff_hot. The default of 1e-3 moved a
* frame's charge by up to 1.8 fC at ss_cold, because its steps ran through
* the detector's edges at the 0.1 ns limit.
.options klu reltol=1e-4
.control
save meter vdd
echo "# frame charge_fc" > trim_charges.txt

* first run
tran 100p 496.5n 0 1n
let charge = 1p * v(meter) + integ(v(meter)) / 1g
foreach frame 2 3 5 7 9
  let e0 = 8.25e-9 + 50e-9 * $frame
  let active_from = e0 - 2e-9
  let active_to = e0 + 25e-9
  let idle_to = e0 + 38e-9
  set active_from = "$&active_from"
  set active_to = "$&active_to"
  set idle_to = "$&idle_to"
  meas tran charge_from find charge at=$active_from
  meas tran charge_to find charge at=$active_to
  meas tran charge_idle find charge at=$idle_to
  let q_active = charge_to - charge_from
  let i_idle = (charge_idle - charge_to) / 13e-9
  let frame_charge = 1e15 * (q_active + i_idle * 23e-9)
  echo "$frame $&frame_charge" >> trim_charges.txt
end

* second run
let supply = v(vdd)[0]
alter @vtop[pwl] = [ 0 0.8 1e-6 0.8 ]
alter vtrim_low dc = supply
tran 100p 146.5n 0 1n
let charge = 1p * v(meter) + integ(v(meter)) / 1g
let e0 = 8.25e-9 + 50e-9 * 2
let active_from = e0 - 2e-9
let active_to = e0 + 25e-9
let idle_to = e0 + 38e-9
set active_from = "$&active_from"
set active_to = "$&active_to"
set idle_to = "$&idle_to"
meas tran code31_from find charge at=$active_from
meas tran code31_to find charge at=$active_to
meas tran code31_idle find charge at=$idle_to
let q_active = code31_to - code31_from
let i_idle = (code31_idle - code31_to) / 13e-9
let frame_charge = 1e15 * (q_active + i_idle * 23e-9)
echo "12 $&frame_charge" >> trim_charges.txt
.endc

.end
