Olite start-up bench: pump current after the supply ramps

* ------------------------------------------------------------------------------
* startup.sp   Bias and pump current settling after power-up
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* VDD and the references ramp together over 1 us, and IREF flows from the
* start.

.param ramp = 1u

Vsupply   vdd_source 0    pwl(0 0 {ramp} {vdd})
Rsupply   vdd_source vdd  0.2
Vvcm      vcm_source 0    pwl(0 0 {ramp} 0.80)
Rvcm      vcm_source vcm  10
Iref      vdd iref        10u
Rref      vdd iref        10meg

* TOP is held at VCM, so the pump's whole current flows into Vtop.
Vtop      top_source 0    pwl(0 0 {ramp} 0.80)
Rtop      top_source top  10

* ------------------------------------------------------------------------------
* Static control levels
* ------------------------------------------------------------------------------
* The pump is steered into TOP, every DAC unit and sink into the dump, and
* the trim holds code 16.

Rhigh_in  0    high_in    50
Rlow_in   vdd  low_in     50
xdrive_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__inv_4
xdrive_low  low_in  0 0 vdd vdd low  sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
* The detector loads VBN and VCN as in the core, with its inputs low.

Xbias vdd 0 iref vbp vcp vcp2 vbn vcn vcn2 olite_bias
Xpfd  vdd 0 vbn vcn low low low low pfd_up pfd_upb pfd_dn pfd_dnb olite_pfd
Xpump vdd 0 vbp vcp vcp2 vbn vcn vcn2 high low low high
+ low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high
+ low high low low low low high top vcm olite_pump_dac

* Bias lines across the floor plan, as in the core
Cw_vbn    vbn   0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options klu

.csparam ramp_us = {ramp * 1e6}

.control
echo "ramp_us = $&ramp_us"
tran 10n 300u 0 0.5u
rusage time
wrdata startup_record.txt i(vtop) v(vbp)
.endc

.end
