* retime: shared DAC edges into the pump and DAC testbench
* ------------------------------------------------------------------------------
* retime.sp   DAC pulse widths, strays and power-up clear
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, reference and outputs
* ------------------------------------------------------------------------------
vdd            vdd          0 {vdd}
vss            vss          0 0
iref           vdd          iref         10u

* vtop holds TOP at VCM as a meter.
vtop           top          0 dc 0.8
vcm            vcm          0 dc 0.8
rdump          dump         vcm          10

* ------------------------------------------------------------------------------
* Clock and controller outputs
* ------------------------------------------------------------------------------
* Rising CLK edge n is at 2 + 6.25 n ns. Frame f has e0 at edge 8 + 8 f, and
* the controller's outputs change 0.4 ns after e7 and e1 (1.2 ns in frame 4).
* Frames 0 to 4 carry code 15, 8, 0, SINK_EN low and 8. In frame 3
* every DAC_EN is high although the controller keeps them low there, so the
* open flip-flop alone must hold the units off.
vclk           clk_src      0 pulse(0 {vdd} 1.95n 100p 100p 3.025n 6.25n)
rclk           clk_src      clk          50

* reset released 0.4 ns after edge 3
vrst           rst_src      0 pwl(0 0 21.100n 0 21.200n {vdd})
rrst           rst_src      rst_n        50

* units 0 to 7
vlow           low_src      0 pwl(0 0 46.100n 0 46.200n {vdd} 58.600n {vdd} 58.700n 0 96.100n 0 96.200n {vdd}
+                                 108.600n {vdd} 108.700n 0 196.100n 0 196.200n {vdd} 208.600n {vdd} 208.700n 0
+                                 246.900n 0 247.000n {vdd} 259.400n {vdd} 259.500n 0)

* units 8 to 14
vhigh          high_src     0 pwl(0 0 46.100n 0 46.200n {vdd} 58.600n {vdd} 58.700n 0 196.100n 0 196.200n {vdd}
+                                 208.600n {vdd} 208.700n 0)

* sink
vsink          sink_src     0 pwl(0 0 46.100n 0 46.200n {vdd} 58.600n {vdd} 58.700n 0 96.100n 0 96.200n {vdd}
+                                 108.600n {vdd} 108.700n 0 146.100n 0 146.200n {vdd} 158.600n {vdd} 158.700n 0
+                                 246.900n 0 247.000n {vdd} 259.400n {vdd} 259.500n 0)

ren0           low_src      dac_en0      50
ren1           low_src      dac_en1      50
ren2           low_src      dac_en2      50
ren3           low_src      dac_en3      50
ren4           low_src      dac_en4      50
ren5           low_src      dac_en5      50
ren6           low_src      dac_en6      50
ren7           low_src      dac_en7      50
ren8           high_src     dac_en8      50
ren9           high_src     dac_en9      50
ren10          high_src     dac_en10     50
ren11          high_src     dac_en11     50
ren12          high_src     dac_en12     50
ren13          high_src     dac_en13     50
ren14          high_src     dac_en14     50
rsink          sink_src     sink_en      50

* pump idle, trim at code 16
vidle          idle_src     0 dc 0
vbusy          busy_src     0 dc {vdd}
rup            idle_src     up           50
rupb           busy_src     upb          50
rdn            idle_src     dn           50
rdnb           busy_src     dnb          50
rtrim0         idle_src     trim0        50
rtrim1         idle_src     trim1        50
rtrim2         idle_src     trim2        50
rtrim3         idle_src     trim3        50
rtrim4         busy_src     trim4        50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xretime        vdd vss clk rst_n
+              dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 dac_en5 dac_en6 dac_en7
+              dac_en8 dac_en9 dac_en10 dac_en11 dac_en12 dac_en13 dac_en14 sink_en
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb olite_retime

xbias          vdd vss iref vbp vcp vcp2 vbn vcn vcn2 olite_bias

xpump          vdd vss vbp vcp vcp2 vbn vcn vcn2 up upb dn dnb
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb trim0 trim1 trim2 trim3 trim4 top dump olite_pump_dac

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* route from the retiming bank to each steering gate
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
* Power-up state
* ------------------------------------------------------------------------------
* Every latch starts on TOP while RST_N is low.
.ic v(den0)={vdd}  v(den1)={vdd}  v(den2)={vdd}  v(den3)={vdd}  v(den4)={vdd}
.ic v(den5)={vdd}  v(den6)={vdd}  v(den7)={vdd}  v(den8)={vdd}  v(den9)={vdd}
.ic v(den10)={vdd} v(den11)={vdd} v(den12)={vdd} v(den13)={vdd} v(den14)={vdd}
.ic v(denb0)=0  v(denb1)=0  v(denb2)=0  v(denb3)=0  v(denb4)=0
.ic v(denb5)=0  v(denb6)=0  v(denb7)=0  v(denb8)=0  v(denb9)=0
.ic v(denb10)=0 v(denb11)=0 v(denb12)=0 v(denb13)=0 v(denb14)=0
.ic v(sen)={vdd} v(senb)=0

* The unit drives cross within tens of millivolts of ground, so trtol is set
* to 1 to keep time points dense there.
.options reltol=1e-4 trtol=1 klu

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save i(vdd) v(vdd) v(clk) v(rst_n) v(sink_en) v(dac_en0) v(dac_en8)
save v(den0) v(den1) v(den2) v(den3) v(den4) v(den5) v(den6) v(den7)
save v(den8) v(den9) v(den10) v(den11) v(den12) v(den13) v(den14)
save v(denb0) v(denb1) v(denb2) v(denb3) v(denb4) v(denb5) v(denb6) v(denb7)
save v(denb8) v(denb9) v(denb10) v(denb11) v(denb12) v(denb13) v(denb14)
save v(sen) v(senb)
save v(xretime.clock) v(xretime.open_state) v(xretime.open_state_b)
save v(xretime.close_state) v(xretime.close_state_b)
save v(xretime.open_window) v(xretime.close_window) v(xretime.open_gate) v(xretime.close_gate)
save v(xretime.xunit0.set) v(xretime.xunit0.clear) v(xretime.xunit7.set) v(xretime.xunit7.clear)
save v(xretime.xsink.set_b) v(xretime.xsink.clear_b)
tran 1n 266n

let supply = v(vdd)[0]
let half = 0.5*supply
let ps = 1e12
let period = 6.25e-9
let first_edge = 2e-9

* drive difference of each pair, positive on TOP
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let drive$k = v(den$k) - v(denb$k)
end
let drive15 = v(sen) - v(senb)

* power-up with every latch set, cleared by RST_N
* A pair that did not start set voids the check, so it counts as uncleared.
let t_release = first_edge + 3*period
let powerup_set = 0
let powerup_uncleared = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran start$k find drive$k at=0
  meas tran cleared$k find drive$k at=$&t_release
  if start$k > half
    let powerup_set = powerup_set + 1
  end
  if cleared$k > -half
    let powerup_uncleared = powerup_uncleared + 1
  end
end
let powerup_uncleared = powerup_uncleared + 16 - powerup_set
echo "powerup_set = $&powerup_set"
echo "powerup_uncleared = $&powerup_uncleared"

* pulses and strays frame by frame
* A pulse is timed where the two drives cross. An unselected pair counts as a
* stray once its drive difference comes within half a supply of crossing.
compose codes values 15 8 0 (-1) 8
let width_error_max_ps = 0
let sink_width_error_ps = 0
let unit_sink_skew_ps = 0
let stray_pulses = 0
let unselected_rise_mv = 0
let pulses = 0

* idle time between reset and frame 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak$k max drive$k from=22n to=45.75n
  let rise_mv = 1000*(peak$k + supply)
  if rise_mv > unselected_rise_mv
    let unselected_rise_mv = rise_mv
  end
  if peak$k > -half
    let stray_pulses = stray_pulses + 1
  end
end

let frame = 0
while frame < 5
  let code = codes[frame]
  let e0 = first_edge + (8 + 8*frame)*period
  let window_start = e0 - period
  let window_end = e0 + 7*period
  let sink_width = 0
  let unit_sum = 0
  let unit_count = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let selected = 0
    if $k < code
      let selected = 1
    end
    if $k = 15
      if code >= 0
        let selected = 1
      end
    end
    if selected > 0
      meas tran on$k when drive$k=0 rise=1 td=$&e0
      meas tran off$k when drive$k=0 fall=1 td=$&e0
      let width = (off$k - on$k)*ps
      let error = abs(width - 6250)
      let pulses = pulses + 1
      if error > width_error_max_ps
        let width_error_max_ps = error
      end
      if $k = 15
        let sink_width = width
        if error > sink_width_error_ps
          let sink_width_error_ps = error
        end
      else
        let unit_sum = unit_sum + width
        let unit_count = unit_count + 1
        let width_unit$k = width
      end
      echo "frame $&frame pair $k width_ps $&width"
    else
      meas tran peak$k max drive$k from=$&window_start to=$&window_end
      let rise_mv = 1000*(peak$k + supply)
      if rise_mv > unselected_rise_mv
        let unselected_rise_mv = rise_mv
      end
      if peak$k > -half
        let stray_pulses = stray_pulses + 1
      end
    end
  end
  if unit_count > 0
    if sink_width > 0
      foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
        if $k < code
          let skew = abs(width_unit$k - sink_width)
          if skew > unit_sink_skew_ps
            let unit_sink_skew_ps = skew
          end
        end
      end
    end
  end
  let frame = frame + 1
end

* 35 selected pairs over the five frames
if pulses < 35
  let width_error_max_ps = 1e6
end
echo "width_error_max_ps = $&width_error_max_ps"
echo "sink_width_error_ps = $&sink_width_error_ps"
echo "unit_sink_skew_ps = $&unit_sink_skew_ps"
echo "stray_pulses = $&stray_pulses"
echo "unselected_rise_mv = $&unselected_rise_mv"

* set and reset at e1, frames 0 and 4
* The gap runs from the set request falling to the reset request rising, so a
* positive gap means they never overlap.
let set_reset_gap_ps = 1e6
foreach gap_frame 0 4
  let e1 = first_edge + (9 + 8*$gap_frame)*period
  meas tran set_end0 when v(xretime.xunit0.set)=$&half fall=1 td=$&e1
  meas tran clear_start0 when v(xretime.xunit0.clear)=$&half rise=1 td=$&e1
  meas tran set_end7 when v(xretime.xunit7.set)=$&half fall=1 td=$&e1
  meas tran clear_start7 when v(xretime.xunit7.clear)=$&half rise=1 td=$&e1
  meas tran set_end_sink when v(xretime.xsink.set_b)=$&half rise=1 td=$&e1
  meas tran clear_start_sink when v(xretime.xsink.clear_b)=$&half fall=1 td=$&e1
  compose gaps values clear_start0-set_end0 clear_start7-set_end7 clear_start_sink-set_end_sink
  let gap = ps*vecmin(gaps)
  if gap < set_reset_gap_ps
    let set_reset_gap_ps = gap
  end
end
echo "set_reset_gap_ps = $&set_reset_gap_ps"

* delay growth from e0 to e1 stage by stage, unit 0 in frame 0
let e0 = first_edge + 8*period
let e1 = e0 + period
let before_e0 = e0 - 1n
let before_e1 = e1 - 1n
meas tran clock_e0 when v(xretime.clock)=$&half rise=1 td=$&before_e0
meas tran clock_e1 when v(xretime.clock)=$&half rise=1 td=$&before_e1
meas tran flop_e0 when v(xretime.open_state_b)=$&half fall=1 td=$&before_e0
meas tran flop_e1 when v(xretime.close_state_b)=$&half fall=1 td=$&before_e1
meas tran gate_e0 when v(xretime.open_gate)=$&half rise=1 td=$&before_e0
meas tran gate_e1 when v(xretime.close_gate)=$&half rise=1 td=$&before_e1
meas tran window_e0 when v(xretime.open_window)=$&half rise=1 td=$&before_e0
meas tran window_e1 when v(xretime.close_window)=$&half rise=1 td=$&before_e1
meas tran request_e0 when v(xretime.xunit0.set)=$&half rise=1 td=$&before_e0
meas tran request_e1 when v(xretime.xunit0.clear)=$&half rise=1 td=$&before_e1
meas tran drive_e0 when v(denb0)=$&half fall=1 td=$&before_e0
meas tran drive_e1 when v(den0)=$&half fall=1 td=$&before_e1
let clock_growth_ps = ps*(clock_e1 - clock_e0 - period)
let flop_growth_ps = ps*(flop_e1 - flop_e0 - period)
let gate_growth_ps = ps*(gate_e1 - gate_e0 - period)
let window_growth_ps = ps*(window_e1 - window_e0 - period)
let request_growth_ps = ps*(request_e1 - request_e0 - period)
let drive_growth_ps = ps*(drive_e1 - drive_e0 - period)
let path_delay_ps = ps*(drive_e0 - e0)
echo "clock_growth_ps = $&clock_growth_ps"
echo "flop_growth_ps = $&flop_growth_ps"
echo "gate_growth_ps = $&gate_growth_ps"
echo "window_growth_ps = $&window_growth_ps"
echo "request_growth_ps = $&request_growth_ps"
echo "drive_growth_ps = $&drive_growth_ps"
echo "path_delay_ps = $&path_delay_ps"

* crossing levels of unit 0 and the sink in frame 0
meas tran unit_on_v find v(den0) when v(den0)=v(denb0) td=$&e0 cross=1
meas tran unit_off_v find v(den0) when v(den0)=v(denb0) td=$&e0 cross=2
meas tran sink_on_v find v(sen) when v(sen)=v(senb) td=$&e0 cross=1
meas tran sink_off_v find v(sen) when v(sen)=v(senb) td=$&e0 cross=2
echo "unit_cross_on_v = $&unit_on_v"
echo "unit_cross_off_v = $&unit_off_v"
echo "sink_cross_on_v = $&sink_on_v"
echo "sink_cross_off_v = $&sink_off_v"

* supply current over frame 1
meas tran idd avg i(vdd) from=102n to=152n
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
* waveforms for review
wrdata retime_waves.txt v(xretime.clock) v(xretime.open_state_b) v(xretime.close_state) v(xretime.close_state_b) v(xretime.open_window) v(xretime.close_window) v(xretime.xunit0.set) v(xretime.xunit0.clear) v(den0) v(denb0) v(den14) v(denb14) v(sen) v(senb) v(dac_en0) v(sink_en) v(rst_n) v(xretime.xsink.set_b) v(xretime.xsink.clear_b)
rusage time
.endc

.end
