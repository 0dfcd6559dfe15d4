* edges: detector testbench
* ------------------------------------------------------------------------------
* edges.sp   Detector pulse widths, skews and reset overlap
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdd         vdd 0 {vdd}
vss         vss 0 0
iref        vdd iref 10u
rref        vdd iref 10meg

* ------------------------------------------------------------------------------
* Controller stimulus
* ------------------------------------------------------------------------------
* Frame 0 starts at e0 = 8.25 ns with T_in = +0.8 ns in
* slot 1. Four short windows follow, each with ARM high for one period from
* e1 = 64.5, 77, 89.5 and 102 ns: T_in = -0.3 ns, calibration routing with STOP
* 1 ns after START, coincident edges, and STOP missing. Controller outputs
* change 0.4 ns after the rising CLK edge.
vclk        clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 3.025n 6.25n)
rclk        clk_src clk 50

varm        arm_src 0 pwl(0 0 14.850n 0 14.950n {vdd} 21.100n {vdd} 21.200n 0 64.850n 0 64.950n {vdd}
+                         71.100n {vdd} 71.200n 0 77.350n 0 77.450n {vdd} 83.600n {vdd} 83.700n 0 89.850n 0 89.950n {vdd}
+                         96.100n {vdd} 96.200n 0 102.350n 0 102.450n {vdd} 108.600n {vdd} 108.700n 0)
rarm        arm_src arm 50

vcal        cal_src 0 pwl(0 0 74.350n 0 74.450n {vdd} 87.100n {vdd} 87.200n 0)
rcal        cal_src cal 50

vstart      start_src 0 pwl(0 0 16.450n 0 16.550n {vdd} 33.600n {vdd} 33.700n 0 66.750n 0 66.850n {vdd}
+                           73.100n {vdd} 73.200n 0 78.950n 0 79.050n {vdd} 85.600n {vdd} 85.700n 0 91.950n 0 92.050n {vdd}
+                           98.100n {vdd} 98.200n 0 103.950n 0 104.050n {vdd} 110.600n {vdd} 110.700n 0)
rstart      start_src start 50

vstop       stop_src 0 pwl(0 0 17.250n 0 17.350n {vdd} 33.600n {vdd} 33.700n 0 66.450n 0 66.550n {vdd}
+                          73.100n {vdd} 73.200n 0 79.950n 0 80.050n {vdd} 85.600n {vdd} 85.700n 0 91.950n 0 92.050n {vdd}
+                          98.100n {vdd} 98.200n 0)
rstop       stop_src stop 50

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias       vdd vss iref vbp vcp vcp2 vbn vcn vcn2 olite_bias
xpfd        vdd vss vbn vcn start stop arm cal up upb dn dnb olite_pfd

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* wire-load estimate: pump steering-switch gate and its wire
cup         up   0 10f
cupb        upb  0 10f
cdn         dn   0 10f
cdnb        dnb  0 10f
* wire-load estimate: route to the controller's sampling input
csample_up  up   0 2f
csample_dn  dn   0 2f

* ------------------------------------------------------------------------------
* Measurement check
* ------------------------------------------------------------------------------
* An 800 ps pulse with 100 ps edges into a light load, measured the same way
* as the outputs.
vknown      known_src 0 pwl(0 0 3.95n 0 4.05n {vdd} 4.75n {vdd} 4.85n 0)
rknown      known_src known 50
cknown      known 0 5f

* Steps of 10 ps agree with 5 ps steps within 0.1 ps on the skews at ss_cold.
* Steps of 100 ps scattered them by about 1 ps, as much as the mismatch rows
* allow.
.option reltol=1e-4

.control
save v(vdd) v(known) v(up) v(upb) v(dn) v(dnb) i(vdd) v(xpfd.ramp_stack)
tran 10p 109.5n

let half = 0.5*v(vdd)[0]
let ps = 1e12

* width measurement against a known pulse
meas tran known_w trig v(known) val=$&half rise=1 targ v(known) val=$&half fall=1
let known_error_ps = known_w*ps - 800
echo "known_error_ps = $&known_error_ps"

* A steering pair's window is the mean of its two drive widths at half supply.
* The drives are staggered so that one switch is always on, and the current
* of a matched pair divides equally halfway between their edges.

* frame 0, T_in = +0.8 ns
meas tran dn0 trig v(dn) val=$&half td=14n rise=1 targ v(dn) val=$&half td=14n fall=1
meas tran up0 trig v(up) val=$&half td=14n rise=1 targ v(up) val=$&half td=14n fall=1
meas tran upb0 trig v(upb) val=$&half td=14n fall=1 targ v(upb) val=$&half td=14n rise=1
meas tran dnb0 trig v(dnb) val=$&half td=14n fall=1 targ v(dnb) val=$&half td=14n rise=1
meas tran up_e2 find v(up) at=20.75n
meas tran dn_e2 find v(dn) at=20.75n
let dn_width_ps = 0.5*(dn0 + dnb0)*ps
let up_width_ps = 0.5*(up0 + upb0)*ps
let reset_overlap_ps = up_width_ps
let tin_error_ps = dn_width_ps - up_width_ps - 800
let upb_width_ps = upb0*ps
let dnb_width_ps = dnb0*ps
let sampled_mv = 1000*max(abs(up_e2), abs(dn_e2))
echo "dn_width_ps = $&dn_width_ps"
echo "up_width_ps = $&up_width_ps"
echo "reset_overlap_ps = $&reset_overlap_ps"
echo "tin_error_ps = $&tin_error_ps"
echo "upb_width_ps = $&upb_width_ps"
echo "dnb_width_ps = $&dnb_width_ps"
echo "sampled_mv = $&sampled_mv"

* drive levels where each pair crosses
meas tran up_on find v(up) when v(up)=v(upb) td=14n cross=1
meas tran up_off find v(up) when v(up)=v(upb) td=14n cross=2
meas tran dn_on find v(dn) when v(dn)=v(dnb) td=14n cross=1
meas tran dn_off find v(dn) when v(dn)=v(dnb) td=14n cross=2
echo "up_cross_on_v = $&up_on"
echo "up_cross_off_v = $&up_off"
echo "dn_cross_on_v = $&dn_on"
echo "dn_cross_off_v = $&dn_off"

* window 1, T_in = -0.3 ns
meas tran dn1 trig v(dn) val=$&half td=64n rise=1 targ v(dn) val=$&half td=64n fall=1
meas tran up1 trig v(up) val=$&half td=64n rise=1 targ v(up) val=$&half td=64n fall=1
meas tran dnb1 trig v(dnb) val=$&half td=64n fall=1 targ v(dnb) val=$&half td=64n rise=1
meas tran upb1 trig v(upb) val=$&half td=64n fall=1 targ v(upb) val=$&half td=64n rise=1
let dn_width_neg_ps = 0.5*(dn1 + dnb1)*ps
let up_width_neg_ps = 0.5*(up1 + upb1)*ps
let tin_error_neg_ps = dn_width_neg_ps - up_width_neg_ps + 300
echo "dn_width_neg_ps = $&dn_width_neg_ps"
echo "up_width_neg_ps = $&up_width_neg_ps"
echo "tin_error_neg_ps = $&tin_error_neg_ps"

* window 2, calibration routing
meas tran dn2 trig v(dn) val=$&half td=76.5n rise=1 targ v(dn) val=$&half td=76.5n fall=1
meas tran up2 trig v(up) val=$&half td=76.5n rise=1 targ v(up) val=$&half td=76.5n fall=1
meas tran dnb2 trig v(dnb) val=$&half td=76.5n fall=1 targ v(dnb) val=$&half td=76.5n rise=1
meas tran upb2 trig v(upb) val=$&half td=76.5n fall=1 targ v(upb) val=$&half td=76.5n rise=1
let cal_skew_ps = 0.5*(dn2 + dnb2 - up2 - upb2)*ps
echo "cal_skew_ps = $&cal_skew_ps"

* window 3, coincident edges
meas tran dn3 trig v(dn) val=$&half td=89n rise=1 targ v(dn) val=$&half td=89n fall=1
meas tran up3 trig v(up) val=$&half td=89n rise=1 targ v(up) val=$&half td=89n fall=1
meas tran dnb3 trig v(dnb) val=$&half td=89n fall=1 targ v(dnb) val=$&half td=89n rise=1
meas tran upb3 trig v(upb) val=$&half td=89n fall=1 targ v(upb) val=$&half td=89n rise=1
let pfd_skew_ps = 0.5*(dn3 + dnb3 - up3 - upb3)*ps
echo "pfd_skew_ps = $&pfd_skew_ps"

* skew that no trim search sees
let skew_difference_ps = pfd_skew_ps - cal_skew_ps
echo "skew_difference_ps = $&skew_difference_ps"

* window 4, STOP missing, so DN ends when ARM falls
meas tran dn4 trig v(dn) val=$&half td=101.5n rise=1 targ v(dn) val=$&half td=101.5n fall=1
let dn_missing_stop_ps = dn4*ps
echo "dn_missing_stop_ps = $&dn_missing_stop_ps"

* reset ramp source drains while idle
meas tran ramp_drain find v(xpfd.ramp_stack) at=60n
let ramp_drain_mv = 1000*ramp_drain
echo "ramp_drain_mv = $&ramp_drain_mv"

* supply current over frame 0
meas tran idd avg i(vdd) from=8.25n to=58.25n
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc

.end
