* transfer: detector, retiming and pump charge per frame testbench
* ------------------------------------------------------------------------------
* transfer.sp   Pump and DAC charge per frame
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
* Top plate
* ------------------------------------------------------------------------------
* TOP carries the array's 1.1 pF as a kit capacitor, read through vcap_meter.
* The first run holds TOP at VCM through rhold. The second raises rhold to
* 1 Gohm, so TOP floats on the capacitor once the reset switch opens at 5 ns.
* The switch is needed because the flip-flops power up set, and their DAC
* current would otherwise leave TOP near VDD at the operating point.
vhold          hold         0 dc 0.8
rhold          top          hold         1
xtop_cap       top          top_meter    sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
vcap_meter     top_meter    0 dc 0
vreset         reset_src    0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rreset         reset_src    reset        50
xreset         top          reset        hold         vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Controller stimulus
* ------------------------------------------------------------------------------
* CLK rises at 2 ns and every 6.25 ns after, so e0 of frame f is at
* 8.25 + 50 f ns. Controller outputs change 0.4 ns after a rising edge. Units
* 0 to 7 and the sink are selected from e7 to e1, so they act in slot 0
* (k = 8), and ARM is high in slot 1.
vclk           clk_src      0 pulse(0 {vdd} 1.95n 100p 100p 3.025n 6.25n)
rclk           clk_src      clk          50
varm           arm_src      0 pulse(0 {vdd} 14.85n 100p 100p 6.15n 50n)
rarm           arm_src      arm          50
vreset_n       reset_n_src  0 pwl(0 0 4.95n 0 5.05n {vdd})
rreset_n       reset_n_src  rst_n        50
vcal           cal_src      0 dc 0
rcal           cal_src      cal          50

* One cycle of five frames repeats every 250 ns with T_in = -0.8, +0.8, -0.3,
* +0.3 and 0 ns. The order alternates in sign, so a floating TOP stays near
* its start. START and STOP are centred 3 ns after e1 and fall at e0 + 16 ns.
vstart         start_src    0 pwl(0 0 17.85n 0 17.95n {vdd} 24.2n {vdd} 24.3n 0
+                                 67.05n 0 67.15n {vdd} 74.2n {vdd} 74.3n 0
+                                 117.6n 0 117.7n {vdd} 124.2n {vdd} 124.3n 0
+                                 167.3n 0 167.4n {vdd} 174.2n {vdd} 174.3n 0
+                                 217.45n 0 217.55n {vdd} 224.2n {vdd} 224.3n 0 250n 0) r=0
rstart         start_src    start        50
vstop          stop_src     0 pwl(0 0 17.05n 0 17.15n {vdd} 24.2n {vdd} 24.3n 0
+                                 67.85n 0 67.95n {vdd} 74.2n {vdd} 74.3n 0
+                                 117.3n 0 117.4n {vdd} 124.2n {vdd} 124.3n 0
+                                 167.6n 0 167.7n {vdd} 174.2n {vdd} 174.3n 0
+                                 217.45n 0 217.55n {vdd} 224.2n {vdd} 224.3n 0 250n 0) r=0
rstop          stop_src     stop         50

vmid           mid_src      0 pulse(0 {vdd} 2.35n 100p 100p 12.4n 50n)
voff           off_src      0 dc 0
ren0           mid_src      dac_en0      50
ren1           mid_src      dac_en1      50
ren2           mid_src      dac_en2      50
ren3           mid_src      dac_en3      50
ren4           mid_src      dac_en4      50
ren5           mid_src      dac_en5      50
ren6           mid_src      dac_en6      50
ren7           mid_src      dac_en7      50
ren8           off_src      dac_en8      50
ren9           off_src      dac_en9      50
ren10          off_src      dac_en10     50
ren11          off_src      dac_en11     50
ren12          off_src      dac_en12     50
ren13          off_src      dac_en13     50
ren14          off_src      dac_en14     50
rsink          mid_src      sink_en      50

* trim code 16
vtrim_high     trim_high    0 dc {vdd}
rtrim0         off_src      trim0        50
rtrim1         off_src      trim1        50
rtrim2         off_src      trim2        50
rtrim3         off_src      trim3        50
rtrim4         trim_high    trim4        50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias          vdd vss iref vbp vcp vbn vcn olite_bias

xpfd           vdd vss start stop arm cal up upb dn dnb olite_pfd

xretime        vdd vss clk rst_n
+              dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 dac_en5 dac_en6 dac_en7
+              dac_en8 dac_en9 dac_en10 dac_en11 dac_en12 dac_en13 dac_en14 sink_en
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb olite_retime

xdut           vdd vss vbp vcp vbn vcn up upb dn dnb
+              den0 den1 den2 den3 den4 den5 den6 den7 den8 den9 den10 den11 den12 den13 den14
+              denb0 denb1 denb2 denb3 denb4 denb5 denb6 denb7 denb8 denb9 denb10 denb11 denb12 denb13 denb14
+              sen senb trim0 trim1 trim2 trim3 trim4 top dump olite_pump_dac

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* wire-load estimate: detector outputs to the pump switches
cup            up           0 5f
cupb           upb          0 5f
cdn            dn           0 5f
cdnb           dnb          0 5f
* wire-load estimate: route to the controller's sampling input
csample_up     up           0 2f
csample_dn     dn           0 2f

* wire-load estimate: retimed drives to the DAC switches
cden0          den0         0 3f
cden1          den1         0 3f
cden2          den2         0 3f
cden3          den3         0 3f
cden4          den4         0 3f
cden5          den5         0 3f
cden6          den6         0 3f
cden7          den7         0 3f
cden8          den8         0 3f
cden9          den9         0 3f
cden10         den10        0 3f
cden11         den11        0 3f
cden12         den12        0 3f
cden13         den13        0 3f
cden14         den14        0 3f
cdenb0         denb0        0 3f
cdenb1         denb1        0 3f
cdenb2         denb2        0 3f
cdenb3         denb3        0 3f
cdenb4         denb4        0 3f
cdenb5         denb5        0 3f
cdenb6         denb6        0 3f
cdenb7         denb7        0 3f
cdenb8         denb8        0 3f
cdenb9         denb9        0 3f
cdenb10        denb10       0 3f
cdenb11        denb11       0 3f
cdenb12        denb12       0 3f
cdenb13        denb13       0 3f
cdenb14        denb14       0 3f
csen           sen          0 3f
csenb          senb         0 3f

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* Charge is summed over three windows per frame: the DAC slot from e0 - 2.25 ns,
* the pump from e0 + 7.75 ns, and an idle stretch from e0 + 22 ns that gives the
* standing current to subtract. Every frame is counted, and the drift of the
* DN slope from the first cycle to the last shows any slow settling.
.options klu
.control
save v(top) i(vhold) i(vcap_meter) v(vdd)
+    v(up) v(upb) v(dn) v(dnb) v(den0) v(denb0) v(sen) v(senb)
+    v(xdut.ngate) v(xdut.sink_steer) v(xdut.sum) v(xdut.pump_steer) v(xdut.unit_steer0)
+    @m.xdut.xreplica_switch.msky130_fd_pr__pfet_01v8_lvt[id]
option reltol=1e-4

* static pump current, carried by the replica
op
let level = 1e6 * @m.xdut.xreplica_switch.msky130_fd_pr__pfet_01v8_lvt[id]
set pump_dc = "$&level"
let level = v(xdut.ngate)
set ngate_dc = "$&level"
echo "i_pump_dc_ua = $pump_dc"

* The floating case (mode 1) reads only part of the charge, because the
* meter misses what the cell's own TOP capacitance holds, so it is left out.
set mode = 0
repeat 1

  * held, then floating TOP
  if $mode = 0
    set cycles = 4
    set prefix = ""
  else
    set cycles = 1
    set prefix = "float_"
    alter rhold 1e9
    alter vhold dc=0.76
  end
  let stop_time = 8.25e-9 + 250e-9 * $cycles - 2e-9
  set stop_time = "$&stop_time"
  tran 100p $stop_time
  let cycles = $cycles
  let frames = 5 * cycles

  let i_top = i(vhold) + i(vcap_meter)
  let q_dac = vector(frames)
  let q_pump = vector(frames)
  let index = 0
  while index < frames
    let e0 = 8.25e-9 + 50e-9 * index
    let dac_from = e0 - 2.25e-9
    let pump_from = e0 + 7.75e-9
    let pump_to = e0 + 19.75e-9
    let idle_from = e0 + 22e-9
    let idle_to = e0 + 46e-9
    set dac_from = "$&dac_from"
    set pump_from = "$&pump_from"
    set pump_to = "$&pump_to"
    set idle_from = "$&idle_from"
    set idle_to = "$&idle_to"
    meas tran q_window integ i_top from=$dac_from to=$pump_from
    meas tran q_pulse integ i_top from=$pump_from to=$pump_to
    meas tran i_idle avg i_top from=$idle_from to=$idle_to
    let q_dac[index] = 1e15 * (q_window - i_idle * 10e-9)
    let q_pump[index] = 1e15 * (q_pulse - i_idle * 12e-9)
    let index = index + 1
  end

  * mean charge per input time over the counted cycles
  let q_input = vector(5) * 0
  let q_last = vector(5) * 0
  let q_first = vector(5) * 0
  let index = 0
  while index < frames
    let slot = index - 5 * floor(index / 5)
    let q_input[slot] = q_input[slot] + q_pump[index] / cycles
    let index = index + 1
  end
  let index = 0
  while index < 5
    let q_first[index] = q_pump[index]
    let q_last[index] = q_pump[frames - 5 + index]
    let index = index + 1
  end

  let slope_up = (q_input[0] - q_input[4]) / 0.8
  let slope_dn = (q_input[4] - q_input[1]) / 0.8
  let offset = q_input[4]
  let mismatch = 100 * (slope_dn / slope_up - 1)
  let bend_up = q_input[2] - q_input[4] - 0.3 * slope_up
  let bend_dn = q_input[3] - q_input[4] + 0.3 * slope_dn
  let dac8 = mean(q_dac)
  let first_dn = (q_first[4] - q_first[1]) / 0.8
  let last_dn = (q_last[4] - q_last[1]) / 0.8
  let drift = 100 * (last_dn / first_dn - 1)
  echo {$prefix}pump_slope_up_fc_per_ns = $&slope_up
  echo {$prefix}pump_slope_dn_fc_per_ns = $&slope_dn
  echo {$prefix}pump_offset_fc = $&offset
  echo {$prefix}slope_mismatch_pct = $&mismatch
  echo {$prefix}pump_bend_up_fc = $&bend_up
  echo {$prefix}pump_bend_dn_fc = $&bend_dn
  echo {$prefix}q_dac8_fc = $&dac8

  * mirror gate and steering nodes over the last cycle
  let last_from = 8.25e-9 + 50e-9 * (frames - 5)
  set last_from = "$&last_from"
  meas tran ngate_mean avg v(xdut.ngate) from=$last_from to=$stop_time
  meas tran ngate_low min v(xdut.ngate) from=$last_from to=$stop_time
  meas tran sink_low min v(xdut.sink_steer) from=$last_from to=$stop_time
  meas tran sum_low min v(xdut.sum) from=$last_from to=$stop_time
  meas tran pump_high max v(xdut.pump_steer) from=$last_from to=$stop_time
  meas tran unit_high max v(xdut.unit_steer0) from=$last_from to=$stop_time
  meas tran top_low min v(top) from=$last_from to=$stop_time
  meas tran top_high max v(top) from=$last_from to=$stop_time
  let ngate_shift = 1e3 * (ngate_mean - $ngate_dc)
  let ngate_dip = 1e3 * (ngate_low - $ngate_dc)
  echo {$prefix}ngate_shift_mv = $&ngate_shift
  echo {$prefix}ngate_dip_mv = $&ngate_dip
  echo {$prefix}sink_steer_min_v = $&sink_low
  echo {$prefix}sum_min_v = $&sum_low
  echo {$prefix}pump_steer_max_v = $&pump_high
  echo {$prefix}unit_steer_max_v = $&unit_high
  echo {$prefix}top_min_v = $&top_low
  echo {$prefix}top_max_v = $&top_high

  if $mode = 0
    echo "dn_slope_drift_pct = $&drift"

    * drive levels where each pair crosses, in the last +0.8 ns frame
    let pulse_from = 8.25e-9 + 50e-9 * (frames - 4) + 7.75e-9
    let slot_from = 8.25e-9 + 50e-9 * (frames - 4) - 2.25e-9
    set pulse_from = "$&pulse_from"
    set slot_from = "$&slot_from"
    meas tran up_on find v(up) when v(up)=v(upb) td=$pulse_from cross=1
    meas tran up_off find v(up) when v(up)=v(upb) td=$pulse_from cross=2
    meas tran dn_on find v(dn) when v(dn)=v(dnb) td=$pulse_from cross=1
    meas tran dn_off find v(dn) when v(dn)=v(dnb) td=$pulse_from cross=2
    meas tran den_on find v(den0) when v(den0)=v(denb0) td=$slot_from cross=1
    meas tran den_off find v(den0) when v(den0)=v(denb0) td=$slot_from cross=2
    meas tran sen_on find v(sen) when v(sen)=v(senb) td=$slot_from cross=1
    meas tran sen_off find v(sen) when v(sen)=v(senb) td=$slot_from cross=2
    echo "up_cross_on_v = $&up_on"
    echo "up_cross_off_v = $&up_off"
    echo "dn_cross_on_v = $&dn_on"
    echo "dn_cross_off_v = $&dn_off"
    echo "den_cross_on_v = $&den_on"
    echo "den_cross_off_v = $&den_off"
    echo "sen_cross_on_v = $&sen_on"
    echo "sen_cross_off_v = $&sen_off"
  end

  set mode = 1
end

.endc

.end
