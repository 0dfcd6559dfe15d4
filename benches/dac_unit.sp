* dac_unit: feedback DAC unit matching at DC
* ------------------------------------------------------------------------------
* dac_unit.sp   DAC unit currents into TOP at DC
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Drive chain
* ------------------------------------------------------------------------------
* Each drive's source sits outside so that the analyses can alter its dc value.
.subckt steering_drive SOURCE OUT VSS VDD
rsource        SOURCE       in           50
xfirst         in           VSS VSS VDD VDD mid          sky130_fd_sc_hd__inv_1
xdrive         mid          VSS VSS VDD VDD OUT          sky130_fd_sc_hd__inv_2
.ends steering_drive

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
* vtop holds TOP at VCM and reads the current delivered into it.
vtop           top          0 dc 0.8
vcm            vcm          0 dc 0.8
rdump          dump         vcm          10

* ------------------------------------------------------------------------------
* Steering drives
* ------------------------------------------------------------------------------
* Every pair starts in DUMP.
vup            up_src       0 dc 0
vupb           upb_src      0 dc {vdd}
xup_drive      up_src       up           vss vdd      steering_drive
xupb_drive     upb_src      upb          vss vdd      steering_drive
vdn            dn_src       0 dc 0
vdnb           dnb_src      0 dc {vdd}
xdn_drive      dn_src       dn           vss vdd      steering_drive
xdnb_drive     dnb_src      dnb          vss vdd      steering_drive
vsen           sen_src      0 dc 0
vsenb          senb_src     0 dc {vdd}
xsen_drive     sen_src      sen          vss vdd      steering_drive
xsenb_drive    senb_src     senb         vss vdd      steering_drive

* units
vden0          den0_src     0 dc 0
vdenb0         denb0_src    0 dc {vdd}
xden0_drive    den0_src     den0         vss vdd      steering_drive
xdenb0_drive   denb0_src    denb0        vss vdd      steering_drive
vden1          den1_src     0 dc 0
vdenb1         denb1_src    0 dc {vdd}
xden1_drive    den1_src     den1         vss vdd      steering_drive
xdenb1_drive   denb1_src    denb1        vss vdd      steering_drive
vden2          den2_src     0 dc 0
vdenb2         denb2_src    0 dc {vdd}
xden2_drive    den2_src     den2         vss vdd      steering_drive
xdenb2_drive   denb2_src    denb2        vss vdd      steering_drive
vden3          den3_src     0 dc 0
vdenb3         denb3_src    0 dc {vdd}
xden3_drive    den3_src     den3         vss vdd      steering_drive
xdenb3_drive   denb3_src    denb3        vss vdd      steering_drive
vden4          den4_src     0 dc 0
vdenb4         denb4_src    0 dc {vdd}
xden4_drive    den4_src     den4         vss vdd      steering_drive
xdenb4_drive   denb4_src    denb4        vss vdd      steering_drive
vden5          den5_src     0 dc 0
vdenb5         denb5_src    0 dc {vdd}
xden5_drive    den5_src     den5         vss vdd      steering_drive
xdenb5_drive   denb5_src    denb5        vss vdd      steering_drive
vden6          den6_src     0 dc 0
vdenb6         denb6_src    0 dc {vdd}
xden6_drive    den6_src     den6         vss vdd      steering_drive
xdenb6_drive   denb6_src    denb6        vss vdd      steering_drive
vden7          den7_src     0 dc 0
vdenb7         denb7_src    0 dc {vdd}
xden7_drive    den7_src     den7         vss vdd      steering_drive
xdenb7_drive   denb7_src    denb7        vss vdd      steering_drive
vden8          den8_src     0 dc 0
vdenb8         denb8_src    0 dc {vdd}
xden8_drive    den8_src     den8         vss vdd      steering_drive
xdenb8_drive   denb8_src    denb8        vss vdd      steering_drive
vden9          den9_src     0 dc 0
vdenb9         denb9_src    0 dc {vdd}
xden9_drive    den9_src     den9         vss vdd      steering_drive
xdenb9_drive   denb9_src    denb9        vss vdd      steering_drive
vden10         den10_src    0 dc 0
vdenb10        denb10_src   0 dc {vdd}
xden10_drive   den10_src    den10        vss vdd      steering_drive
xdenb10_drive  denb10_src   denb10       vss vdd      steering_drive
vden11         den11_src    0 dc 0
vdenb11        denb11_src   0 dc {vdd}
xden11_drive   den11_src    den11        vss vdd      steering_drive
xdenb11_drive  denb11_src   denb11       vss vdd      steering_drive
vden12         den12_src    0 dc 0
vdenb12        denb12_src   0 dc {vdd}
xden12_drive   den12_src    den12        vss vdd      steering_drive
xdenb12_drive  denb12_src   denb12       vss vdd      steering_drive
vden13         den13_src    0 dc 0
vdenb13        denb13_src   0 dc {vdd}
xden13_drive   den13_src    den13        vss vdd      steering_drive
xdenb13_drive  denb13_src   denb13       vss vdd      steering_drive
vden14         den14_src    0 dc 0
vdenb14        denb14_src   0 dc {vdd}
xden14_drive   den14_src    den14        vss vdd      steering_drive
xdenb14_drive  denb14_src   denb14       vss vdd      steering_drive

* ------------------------------------------------------------------------------
* Trim code 16
* ------------------------------------------------------------------------------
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
* Each unit alone is steered into TOP, and its current is i(vtop) less the idle
* current with every pair in DUMP. The results are kept in the constants plot
* because every op opens a plot of its own. Most ops end in gmin stepping, so
* noopiter skips the plain Newton attempt. Both it and KLU shorten the run.
.control
option klu noopiter reltol=1e-5 abstol=1e-14 vntol=1e-8
let level = @vdd[dc]
set supply = "$&level"
setplot const
let idle = 0
let units = vector(15)

* idle
op
let idle = i(vtop)

* one unit at a time
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vden$unit dc=$supply
  alter vdenb$unit dc=0
  op
  let units[$unit] = i(vtop) - idle
  alter vden$unit dc=0
  alter vdenb$unit dc=$supply
end

* figures
let unit_mean = mean(units)
let others_mean = (15 * unit_mean - units[8]) / 14
let unit_error_pct = 100 * (units[8] / others_mean - 1)
let unit_current_ua = 1e6 * unit_mean
let unit_error_max_pct = 100 * (vecmax(units) / unit_mean - 1)
let unit_error_min_pct = 100 * (vecmin(units) / unit_mean - 1)

* A failed operating point falls back to a transient one and leaves a wrong
* current, so the figures are withheld when any unit is far off the mean.
let spread = vecmax(abs(units / unit_mean - 1))
if (unit_mean gt 1e-7) & (spread lt 0.5)
  echo "unit_error_pct = $&unit_error_pct"
  echo "unit_current_ua = $&unit_current_ua"
  echo "unit_error_max_pct = $&unit_error_max_pct"
  echo "unit_error_min_pct = $&unit_error_min_pct"
else
  echo "no figures: a unit current is off the mean by $&spread"
end
.endc

.end
