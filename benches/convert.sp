Olite convert bench: whole circuit at three input times

* ------------------------------------------------------------------------------
* convert.sp   Whole converter on transistors, mean codes
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/top/olite_core.spice
.include $ROOT/benches/stimulus/convert_edges.spice
.include $ROOT/benches/convert_circuit.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Frames 3 to 14, 17 to 28 and 31 to 42 are measured (-0.8, +0.3, +0.8 ns),
* after two settling frames each, and the frame after each window gives its
* closing residue.

* KLU solves this netlist about twice as fast as the default sparse solver.
* Device bypass would save a further fifth, but it acts on the integrating
* top plate and moved every mean code by about 0.07 code against the
* reference run of convert_reference.sp.
.options klu bypass=0

.save v(clk) v(start) v(stop) v(xcore.top) v(frame) v(valid)
+ v(code3) v(code2) v(code1) v(code0) v(vdd) i(vsupply)

.control
tran 1n 2195n 0 1n
meas tran vdd_first avg v(vdd) from=173.75n to=773.75n
meas tran vdd_second avg v(vdd) from=873.75n to=1473.75n
meas tran vdd_third avg v(vdd) from=1573.75n to=2173.75n
meas tran idd_first avg i(vsupply) from=173.75n to=773.75n
meas tran idd_second avg i(vsupply) from=873.75n to=1473.75n
meas tran idd_third avg i(vsupply) from=1573.75n to=2173.75n
let power_uw = -1e6 * (vdd_first * idd_first + vdd_second * idd_second + vdd_third * idd_third) / 3
echo "power_uw = $&power_uw"
rusage time
wrdata convert_record.txt v(clk) v(start) v(stop) v(xcore.top) v(frame) v(valid) v(code3) v(code2) v(code1) v(code0)
.endc

.end
