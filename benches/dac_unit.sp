* dac_unit: feedback DAC unit matching at DC
* ------------------------------------------------------------------------------
* dac_unit.sp   DAC unit currents into TOP at DC
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Drive chain
* ------------------------------------------------------------------------------
* The source sits outside, so each drive carries its own waveform.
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
vden0          den0_src     0 exp(0     {vdd} 1k  30p 2k  30p)
vdenb0         denb0_src    0 exp({vdd} 0     1k  30p 2k  30p)
xden0_drive    den0_src     den0         vss vdd      steering_drive
xdenb0_drive   denb0_src    denb0        vss vdd      steering_drive
vden1          den1_src     0 exp(0     {vdd} 2k  30p 3k  30p)
vdenb1         denb1_src    0 exp({vdd} 0     2k  30p 3k  30p)
xden1_drive    den1_src     den1         vss vdd      steering_drive
xdenb1_drive   denb1_src    denb1        vss vdd      steering_drive
vden2          den2_src     0 exp(0     {vdd} 3k  30p 4k  30p)
vdenb2         denb2_src    0 exp({vdd} 0     3k  30p 4k  30p)
xden2_drive    den2_src     den2         vss vdd      steering_drive
xdenb2_drive   denb2_src    denb2        vss vdd      steering_drive
vden3          den3_src     0 exp(0     {vdd} 4k  30p 5k  30p)
vdenb3         denb3_src    0 exp({vdd} 0     4k  30p 5k  30p)
xden3_drive    den3_src     den3         vss vdd      steering_drive
xdenb3_drive   denb3_src    denb3        vss vdd      steering_drive
vden4          den4_src     0 exp(0     {vdd} 5k  30p 6k  30p)
vdenb4         denb4_src    0 exp({vdd} 0     5k  30p 6k  30p)
xden4_drive    den4_src     den4         vss vdd      steering_drive
xdenb4_drive   denb4_src    denb4        vss vdd      steering_drive
vden5          den5_src     0 exp(0     {vdd} 6k  30p 7k  30p)
vdenb5         denb5_src    0 exp({vdd} 0     6k  30p 7k  30p)
xden5_drive    den5_src     den5         vss vdd      steering_drive
xdenb5_drive   denb5_src    denb5        vss vdd      steering_drive
vden6          den6_src     0 exp(0     {vdd} 7k  30p 8k  30p)
vdenb6         denb6_src    0 exp({vdd} 0     7k  30p 8k  30p)
xden6_drive    den6_src     den6         vss vdd      steering_drive
xdenb6_drive   denb6_src    denb6        vss vdd      steering_drive
vden7          den7_src     0 exp(0     {vdd} 8k  30p 9k  30p)
vdenb7         denb7_src    0 exp({vdd} 0     8k  30p 9k  30p)
xden7_drive    den7_src     den7         vss vdd      steering_drive
xdenb7_drive   denb7_src    denb7        vss vdd      steering_drive
vden8          den8_src     0 exp(0     {vdd} 9k  30p 10k 30p)
vdenb8         denb8_src    0 exp({vdd} 0     9k  30p 10k 30p)
xden8_drive    den8_src     den8         vss vdd      steering_drive
xdenb8_drive   denb8_src    denb8        vss vdd      steering_drive
vden9          den9_src     0 exp(0     {vdd} 10k 30p 11k 30p)
vdenb9         denb9_src    0 exp({vdd} 0     10k 30p 11k 30p)
xden9_drive    den9_src     den9         vss vdd      steering_drive
xdenb9_drive   denb9_src    denb9        vss vdd      steering_drive
vden10         den10_src    0 exp(0     {vdd} 11k 30p 12k 30p)
vdenb10        denb10_src   0 exp({vdd} 0     11k 30p 12k 30p)
xden10_drive   den10_src    den10        vss vdd      steering_drive
xdenb10_drive  denb10_src   denb10       vss vdd      steering_drive
vden11         den11_src    0 exp(0     {vdd} 12k 30p 13k 30p)
vdenb11        denb11_src   0 exp({vdd} 0     12k 30p 13k 30p)
xden11_drive   den11_src    den11        vss vdd      steering_drive
xdenb11_drive  denb11_src   denb11       vss vdd      steering_drive
vden12         den12_src    0 exp(0     {vdd} 13k 30p 14k 30p)
vdenb12        denb12_src   0 exp({vdd} 0     13k 30p 14k 30p)
xden12_drive   den12_src    den12        vss vdd      steering_drive
xdenb12_drive  denb12_src   denb12       vss vdd      steering_drive
vden13         den13_src    0 exp(0     {vdd} 14k 30p 15k 30p)
vdenb13        denb13_src   0 exp({vdd} 0     14k 30p 15k 30p)
xden13_drive   den13_src    den13        vss vdd      steering_drive
xdenb13_drive  denb13_src   denb13       vss vdd      steering_drive
vden14         den14_src    0 exp(0     {vdd} 15k 30p 16k 30p)
vdenb14        denb14_src   0 exp({vdd} 0     15k 30p 16k 30p)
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
* The operating point has every pair in DUMP. The transient then steers unit k
* alone into TOP from (k + 1) ks to (k + 2) ks and ends with 1 ks idle. Its
* current is the last level of its period less the idle level.
*
* The periods are long on purpose. A 500 s step leaves no capacitor current, so
* each timepoint is the DC solution that Newton reaches from the one before, and
* backward Euler damps whatever a step leaves over. Exponential edges set no
* breakpoints, which would restart the step at picoseconds after every edge, and
* the large trtol keeps the truncation check from splitting a step that crosses
* an edge. Bypass skips the devices whose voltages did not move, which are
* nearly all of them at every edge.
.control
option klu noopiter reltol=1e-5 abstol=1e-14 vntol=1e-8 bypass=1
option method=gear maxord=1 trtol=1e6 noinit
save vtop#branch
tran 500 17k 0 500

* last two levels of every period
let current = i(vtop)
let points = length(time)
let finish = time[points - 1]
let level = vector(17)
let change = vector(17)
foreach period 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let last = floor(mean(time lt (($period + 1) * 1000)) * points - 0.5)
  let level[$period] = current[last]
  let change[$period] = current[last] - current[last - 1]
end

* figures
let idle = level[0]
let units = level[1,15] - idle
let unit_mean = mean(units)
let others_mean = (15 * unit_mean - units[8]) / 14
let unit_error_pct = 100 * (units[8] / others_mean - 1)
let unit_current_ua = 1e6 * unit_mean
let unit_error_max_pct = 100 * (vecmax(units) / unit_mean - 1)
let unit_error_min_pct = 100 * (vecmin(units) / unit_mean - 1)

* Every period holds at least two timepoints. The largest change between the
* last two of a period, or between the final and the first idle level, is
* reported against the unit mean to show that every step settled.
let unit_settle_ppm = 1e6 * vecmax(abs(change)) / unit_mean
let idle_return_ppm = 1e6 * abs(level[16] - idle) / unit_mean
if idle_return_ppm gt unit_settle_ppm
  let unit_settle_ppm = idle_return_ppm
end

* A step that failed or stopped short leaves a wrong level, so the figures are
* withheld when any unit is far off the mean or any period has not settled.
let spread = vecmax(abs(units / unit_mean - 1))
if (finish gt 16999) & (unit_mean gt 1e-7) & (spread lt 0.5) & (unit_settle_ppm lt 1)
  echo "unit_error_pct = $&unit_error_pct"
  echo "unit_current_ua = $&unit_current_ua"
  echo "unit_error_max_pct = $&unit_error_max_pct"
  echo "unit_error_min_pct = $&unit_error_min_pct"
  echo "unit_settle_ppm = $&unit_settle_ppm"
else
  echo "no figures: spread $&spread, settling $&unit_settle_ppm ppm, end at $&finish s"
end
.endc

.end
