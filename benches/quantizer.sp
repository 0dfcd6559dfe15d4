* quantizer: capacitor array and comparator testbench
* ------------------------------------------------------------------------------
* quantizer.sp   Array steps, comparator trip, delay and SAR frame
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vddc    vddc    0  {vdd}

vrefp   refp_s  0  0.85
vrefn   refn_s  0  0.75
vvcm    vcm_s   0  0.80

rrefp   refp_s  refp    50
rrefn   refn_s  refn    50
rvcm    vcm_s   vcm     50
rrefpb  refp_s  refp_b  50
rrefpl  refp_s  refp_l  50
rrefnl  refn_s  refn_l  50
rvcml   vcm_s   vcm_l   50

* ------------------------------------------------------------------------------
* Clock and enables
* ------------------------------------------------------------------------------
* CLK rises at k x 6.25 ns and falls at 3.175 ns + k x 6.25 ns. Controller
* outputs change 0.3 ns after a rising edge. The frame enable is high in slots
* 2 to 5 and 7 of every 50 ns frame.

vclk    clk_s   0  pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk    clk_s   clk  50

ven1    en_m    0      pulse(0 {vdd} 12.8n  100p 100p 24.9n 50n)
ven2    en_s    en_m   pulse(0 {vdd} 44.05n 100p 100p 6.15n 50n)
renf    en_s    en_f   50

vlo     lo_s    0  0
rlo     lo_s    lo     50

* ------------------------------------------------------------------------------
* Comparator alone
* ------------------------------------------------------------------------------
* The first run ramps TOP from 15 mV below REFP to 15 mV above it in 600 ns,
* which finds the trip point of a mismatch sample to within 0.5 mV. A short
* run then ramps TOP from 0.7 mV below that point to 0.7 mV above it in
* 120 ns, about 0.07 mV per decision in slots 2 to 5. The last two runs step
* TOP 1 mV and 0.3 mV above and below the fine trip point in alternate
* periods, so CMP toggles after every decision in slots 2 to 5.

voffb   topb_o  refp_s  0
vtb     topb_q  topb_o  pulse(-15m 15m 0 600n 1n 1u 2u)
rtopb   topb_q  topb    50
xcb     vddc 0 topb refp_b clk en_f cmpb olite_comp
xlb     cmpb 0 0 vdd vdd cmpb_l sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Array and comparator on a floating top plate
* ------------------------------------------------------------------------------
* 0 to 25.3 ns      reset to VCM, all bottom plates at REFN
* 37.8, 50.3 ns     BP1 to REFP and back
* 62.8, 81.55 ns    BP4 to REFP and back
* 94.05 ns          reset again, with BP2 and BP0 held at REFP
* 119.05 ns         BP2 and BP0 return, TOP three units below VCM
* 125.3 ns          0.7 q from a 1.067 uA pulse, so every trial has margin
* 125 to 175 ns     one frame, trials 8, 12, 10, 11, then the slot 7 check
* 181.55 ns         BP4 and BP1 at REFP, TOP about 15 mV below REFP
* 187.5 ns          TOP ramped by 120 nA across REFP, comparator on every period,
*                   to at least 11 mV above it by 600 ns

vrst    rst_s  0  pwl(0 {vdd} 25.3n {vdd} 25.4n 0 94.05n 0 94.15n {vdd}
+                     112.8n {vdd} 112.9n 0)
vbp0    bp0_s  0  pwl(0 0 87.8n 0 87.9n {vdd} 119.05n {vdd} 119.15n 0)
vbp1    bp1_s  0  pwl(0 0 37.8n 0 37.9n {vdd} 50.3n {vdd} 50.4n 0
+                     156.55n 0 156.65n {vdd} 162.8n {vdd} 162.9n 0
+                     181.55n 0 181.65n {vdd})
vbp2    bp2_s  0  pwl(0 0 87.8n 0 87.9n {vdd} 119.05n {vdd} 119.15n 0
+                     150.3n 0 150.4n {vdd} 162.8n {vdd} 162.9n 0)
vbp3    bp3_s  0  pwl(0 0 144.05n 0 144.15n {vdd} 150.3n {vdd} 150.4n 0)
vbp4    bp4_s  0  pwl(0 0 62.8n 0 62.9n {vdd} 81.55n {vdd} 81.65n 0
+                     137.8n 0 137.9n {vdd} 162.8n {vdd} 162.9n 0
+                     181.55n 0 181.65n {vdd})
ven3    en3_s  0  pwl(0 0 137.8n 0 137.9n {vdd} 162.8n {vdd} 162.9n 0
+                     169.05n 0 169.15n {vdd} 175.3n {vdd} 175.4n 0
+                     181.55n 0 181.65n {vdd})
itop    0      top  pwl(0 0 125.3n 0 125.4n 1.067u 129.675n 1.067u 129.775n 0
+                         187.5n 0 187.6n 120n)

rrst    rst_s  rst  50
rbp0    bp0_s  bp0  50
rbp1    bp1_s  bp1  50
rbp2    bp2_s  bp2  50
rbp3    bp3_s  bp3  50
rbp4    bp4_s  bp4  50
ren3    en3_s  en3  50

xcd     vdd 0 bp0 bp1 bp2 bp3 bp4 rst refp refn vcm top olite_cdac
xcc     vdd 0 top refp clk en3 cmpc olite_comp
xfc     clk cmpc 0 0 vdd vdd qc sky130_fd_sc_hd__dfxtp_1

* wire-load estimates on the top plate
ctopw   top  0  30f  $ array and comparator routing
ctopp   top  0  60f  $ pump_dac steering drain junctions

* ------------------------------------------------------------------------------
* Leakage of the top-plate reset switch
* ------------------------------------------------------------------------------
* TOP is held at the top of its range, where the reset switch sees most
* drain-source voltage.

vtlk    toplk  0  0.95
xlk     vdd 0 lo lo lo lo lo lo refp_l refn_l vcm_l toplk olite_cdac

.save v(clk) v(topb) v(refp_b) v(cmpb) v(xcb.stb) i(vddc)
.save v(top) v(refp) v(vcm) v(cmpc) v(qc) v(xcc.stb) v(bp4)
.save i(vtlk)

.control
tran 50p 600n

* ------------------------------------------------------------------------------
* Trip point, TOP through 50 ohm
* ------------------------------------------------------------------------------
* The trip point lies between the last decision that gave 0 and the first
* that gave 1. TOP is sampled 0.1 ns before the falling edges of CLK that
* started those two, ahead of any strobe charge. This coarse point centres
* the fine ramp further down.

meas tran t_up when v(cmpb)=0.9 rise=1 from=20n
meas tran s_hi when v(xcb.stb)=0.9 rise=last from=20n to=$&t_up
meas tran c_hi when v(clk)=0.9 fall=last from=20n to=$&s_hi
let a_hi = c_hi - 0.1n
let t_prev = s_hi - 1n
meas tran s_lo when v(xcb.stb)=0.9 rise=last from=20n to=$&t_prev
meas tran c_lo when v(clk)=0.9 fall=last from=20n to=$&s_lo
let a_lo = c_lo - 0.1n
meas tran v_hi find v(topb) at=$&a_hi
meas tran r_hi find v(refp_b) at=$&a_hi
meas tran v_lo find v(topb) at=$&a_lo
meas tran r_lo find v(refp_b) at=$&a_lo
let offset_coarse = (v_hi - r_hi + v_lo - r_lo)/2

* ------------------------------------------------------------------------------
* Array steps
* ------------------------------------------------------------------------------

meas tran v_vcm find v(vcm) at=25n
meas tran v_rel find v(top) at=37n
let rst_injection_mv = 1e3*(v_rel - v_vcm)
echo "rst_injection_mv = $&rst_injection_mv"

meas tran v_b1lo find v(top) at=37.5n
meas tran v_b1hi find v(top) at=50n
meas tran v_b4lo find v(top) at=62.5n
meas tran v_b4hi find v(top) at=81.25n
let step_lsb_mv = 1e3*(v_b1hi - v_b1lo)
let msb_ratio = (v_b4hi - v_b4lo)/(v_b1hi - v_b1lo)
echo "step_lsb_mv = $&step_lsb_mv"
echo "msb_ratio = $&msb_ratio"

* settled once TOP stays inside 0.5 mV of its value 18 ns later
meas tran t_b4 when v(bp4)=0.9 rise=1 from=60n
let band_lo = v_b4hi - 0.5m
let band_hi = v_b4hi + 0.5m
meas tran v_b4max max v(top) from=$&t_b4 to=81.25n
meas tran t_in when v(top)=$&band_lo cross=last from=$&t_b4 to=81.25n
let t_settle = t_in
if v_b4max gt band_hi
  meas tran t_out when v(top)=$&band_hi cross=last from=$&t_b4 to=81.25n
  let t_settle = t_out
end
let settle_ps = 1e12*(t_settle - t_b4)
echo "settle_ps = $&settle_ps"

* BP4 back to REFN, settled against TOP just before BP2 and BP0 rise
meas tran t_b4f when v(bp4)=0.9 fall=1 from=80n
meas tran v_b4end find v(top) at=87.75n
let band_lo = v_b4end - 0.5m
let band_hi = v_b4end + 0.5m
meas tran v_b4fmin min v(top) from=$&t_b4f to=87.75n
meas tran t_fin when v(top)=$&band_hi cross=last from=$&t_b4f to=87.75n
let t_settle = t_fin
if v_b4fmin lt band_lo
  meas tran t_fout when v(top)=$&band_lo cross=last from=$&t_b4f to=87.75n
  let t_settle = t_fout
end
let settle_fall_ps = 1e12*(t_settle - t_b4f)
echo "settle_fall_ps = $&settle_fall_ps"

* ------------------------------------------------------------------------------
* Trip point and kickback, floating TOP
* ------------------------------------------------------------------------------

meas tran t_fl when v(cmpc)=0.9 rise=1 from=188n
meas tran s_hi when v(xcc.stb)=0.9 rise=last from=188n to=$&t_fl
meas tran c_hi when v(clk)=0.9 fall=last from=188n to=$&s_hi
let a_hi = c_hi - 0.1n
let t_prev = s_hi - 1n
meas tran s_lo when v(xcc.stb)=0.9 rise=last from=188n to=$&t_prev
meas tran c_lo when v(clk)=0.9 fall=last from=188n to=$&s_lo
let a_lo = c_lo - 0.1n
meas tran v_hi find v(top) at=$&a_hi
meas tran r_hi find v(refp) at=$&a_hi
meas tran v_lo find v(top) at=$&a_lo
meas tran r_lo find v(refp) at=$&a_lo
let offset_float = (v_hi - r_hi + v_lo - r_lo)/2
let float_gave_1 = v_hi - r_hi
let float_gave_0 = v_lo - r_lo
let comp_offset_float_mv = 1e3*offset_float
echo "comp_offset_float_mv = $&comp_offset_float_mv"

* slot 7 strobe at 171.9 ns, then precharge until the array moves at 181.55 ns
meas tran v_pre find v(top) at=171.8n
meas tran v_kmax max v(top) from=171.8n to=175n
meas tran v_kmin min v(top) from=171.8n to=175n
meas tran v_post find v(top) at=181n
let kickback_mv = 1e3*(v_kmax - v_pre)
if v_pre - v_kmin gt v_kmax - v_pre
  let kickback_mv = 1e3*(v_kmin - v_pre)
end
let kickback_residual_mv = 1e3*(v_post - v_pre)
echo "kickback_mv = $&kickback_mv"
echo "kickback_residual_mv = $&kickback_residual_mv"

* ------------------------------------------------------------------------------
* SAR frame
* ------------------------------------------------------------------------------
* Each decision is read from the controller's flip-flop late in the period
* after its strobe, and judged against TOP - REFP at the strobe. An input
* above the ramp's first 1 must give 1 and one below its last 0 must give 0,
* while one between the two can't be judged and counts as right. The code
* counts the trials kept.

let sar_code = 0
let sar_errors = 0
let weights = vector(5)
let weights[0] = 8
let weights[1] = 4
let weights[2] = 2
let weights[3] = 1
let weights[4] = 0
let strobes = vector(5)
let strobes[0] = 140.575n
let strobes[1] = 146.825n
let strobes[2] = 153.075n
let strobes[3] = 159.325n
let strobes[4] = 171.825n
let index = 0
while index lt 5
  let t_strobe = strobes[index]
  let t_read = t_strobe + 5.5n
  meas tran v_in find v(top) at=$&t_strobe
  meas tran r_in find v(refp) at=$&t_strobe
  meas tran v_q find v(qc) at=$&t_read
  let decision = v_q gt 0.9
  let input = v_in - r_in
  if input ge float_gave_1
    if decision eq 0
      let sar_errors = sar_errors + 1
    end
  end
  if input le float_gave_0
    if decision eq 1
      let sar_errors = sar_errors + 1
    end
  end
  if decision eq 0
    let sar_code = sar_code + weights[index]
  end
  let index = index + 1
end
echo "sar_code = $&sar_code"
echo "sar_errors = $&sar_errors"

* ------------------------------------------------------------------------------
* Leakage onto TOP
* ------------------------------------------------------------------------------

meas tran i_lk avg i(vtlk) from=580n to=600n
let leak_na = 1e9*abs(i_lk)
echo "leak_na = $&leak_na"

* ------------------------------------------------------------------------------
* Trip point, fine ramp
* ------------------------------------------------------------------------------

alter voffb dc = $&offset_coarse
alter @vtb[pulse] = [ -0.7m 0.7m 20n 120n 1n 1u 2u ]
tran 50p 150n

meas tran t_up when v(cmpb)=0.9 rise=1 from=20n
meas tran s_hi when v(xcb.stb)=0.9 rise=last from=20n to=$&t_up
meas tran c_hi when v(clk)=0.9 fall=last from=20n to=$&s_hi
let a_hi = c_hi - 0.1n
let t_prev = s_hi - 1n
meas tran s_lo when v(xcb.stb)=0.9 rise=last from=20n to=$&t_prev
meas tran c_lo when v(clk)=0.9 fall=last from=20n to=$&s_lo
let a_lo = c_lo - 0.1n
meas tran v_hi find v(topb) at=$&a_hi
meas tran r_hi find v(refp_b) at=$&a_hi
meas tran v_lo find v(topb) at=$&a_lo
meas tran r_lo find v(refp_b) at=$&a_lo
let offset = (v_hi - r_hi + v_lo - r_lo)/2
let comp_offset_mv = 1e3*offset
echo "comp_offset_mv = $&comp_offset_mv"

* ------------------------------------------------------------------------------
* Supply current and decision delay, 1 mV around the trip point
* ------------------------------------------------------------------------------
* The current is averaged over one frame's worth of slots, from slot 1 to the
* precharge after the slot 7 decision. Decisions in slots 3, 4 and 5 are timed
* from the falling edge of CLK to CMP at 50%.

alter voffb dc = $&offset
alter @vtb[pulse] = [ -1m 1m 0.3n 100p 100p 6.15n 12.5n ]
tran 50p 56.25n

meas tran i_comp avg i(vddc) from=6.25n to=56.25n
let comp_iavg_ua = -1e6*i_comp
echo "comp_iavg_ua = $&comp_iavg_ua"

let delay_1 = 0
let edges = 0
let k = 3
while k lt 6
  let t_edge = 3.0n + k*6.25n
  meas tran d1 trig v(clk) val=0.9 td=$&t_edge fall=1 targ v(cmpb) val=0.9 td=$&t_edge cross=1
  if d1 lt 3.125n
    let edges = edges + 1
  end
  if d1 gt delay_1
    let delay_1 = d1
  end
  let k = k + 1
end
let comp_delay_ps = 1e12*delay_1
echo "comp_delay_ps = $&comp_delay_ps"
set edges_1 = "$&edges"

* ------------------------------------------------------------------------------
* Decision delay, 0.3 mV around the trip point
* ------------------------------------------------------------------------------

alter @vtb[pulse] = [ -0.3m 0.3m 0.3n 100p 100p 6.15n 12.5n ]
tran 50p 40n

let delay_3 = 0
let edges = $edges_1
let k = 3
while k lt 6
  let t_edge = 3.0n + k*6.25n
  meas tran d3 trig v(clk) val=0.9 td=$&t_edge fall=1 targ v(cmpb) val=0.9 td=$&t_edge cross=1
  if d3 lt 3.125n
    let edges = edges + 1
  end
  if d3 gt delay_3
    let delay_3 = d3
  end
  let k = k + 1
end
let comp_delay_03_ps = 1e12*delay_3
let comp_missed_edges = 6 - edges
echo "comp_delay_03_ps = $&comp_delay_03_ps"
echo "comp_missed_edges = $&comp_missed_edges"

.endc

.end
