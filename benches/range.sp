Olite range bench: whole circuit at the range ends, overload and a missing STOP

* ------------------------------------------------------------------------------
* range.sp   Whole converter at full scale, overload and edge fault
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/top/olite_core.spice
.include $ROOT/benches/stimulus/range_edges.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* trim_in is the trim code held by TRIM_LOAD. bridge_delay is the controller's
* clock-to-output delay through a clock buffer, the flip-flop and an output
* buffer, from the kit's Liberty as estimated for the convert bench: 0.86 ns
* at tt, 1.66 ns at ss_cold and 0.59 ns at ff_hot, chosen by the supply.
.param trim_in      = 16
.param bridge_delay = {vdd < 1.7 ? 1.66n : (vdd > 1.9 ? 0.59n : 0.86n)}

.include $ROOT/benches/range_circuit.spice

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* The input bridges carry the delay, so the RTL samples at the CLK edge and its
* outputs follow bridge_delay later.

Ainputs [clk rst_n low trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cmp start stop up dn]
+ [d_clk d_rst_n d_cal_req d_trim_load d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+  d_cmp d_start d_stop d_up d_dn] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay}

Actrl [d_clk d_rst_n d_cal_req d_trim_load d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+  d_cmp d_start d_stop d_up d_dn]
+ [d_arm d_cal d_dac_en14 d_dac_en13 d_dac_en12 d_dac_en11 d_dac_en10 d_dac_en9 d_dac_en8 d_dac_en7 d_dac_en6 d_dac_en5 d_dac_en4 d_dac_en3 d_dac_en2 d_dac_en1 d_dac_en0 d_sink_en d_top_rst d_comp_en
+  d_bp4 d_bp3 d_bp2 d_bp1 d_bp0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_code3 d_code2 d_code1 d_code0 d_valid d_frame d_cal_busy d_overload d_edge_fault] controller
.model controller d_cosim simulation="$ROOT/build/rtl/olite_ctrl_cosim.so" delay=1e-12

Aoutputs [d_arm d_cal d_dac_en14 d_dac_en13 d_dac_en12 d_dac_en11 d_dac_en10 d_dac_en9 d_dac_en8 d_dac_en7 d_dac_en6 d_dac_en5 d_dac_en4 d_dac_en3 d_dac_en2 d_dac_en1 d_dac_en0 d_sink_en d_top_rst d_comp_en
+  d_bp4 d_bp3 d_bp2 d_bp1 d_bp0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_code3 d_code2 d_code1 d_code0 d_valid d_frame d_overload d_edge_fault]
+ [arm_source cal_source dac_en14_source dac_en13_source dac_en12_source dac_en11_source dac_en10_source dac_en9_source
+  dac_en8_source dac_en7_source dac_en6_source dac_en5_source dac_en4_source dac_en3_source dac_en2_source
+  dac_en1_source dac_en0_source sink_en_source top_rst_source comp_en_source
+  bp4_source bp3_source bp2_source bp1_source bp0_source trim4_source trim3_source trim2_source trim1_source trim0_source
+  code3 code2 code1 code0 valid frame overload edge_fault] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Each line that reaches the core passes the output resistance of the cell
* that drives it in the routed controller, and its route to the pin.
.include $ROOT/benches/controller_drive.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The stimulus holds 96 frames after the reset frame, and the run stops 21.25 ns
* after e0 of the last, which closes the last window's residue.

.options klu bypass=1

.save v(clk) v(start) v(stop) v(xcore.top) v(frame) v(valid)
+ v(code3) v(code2) v(code1) v(code0) v(overload) v(edge_fault) v(top_rst)

.csparam trim_code = {trim_in}
.csparam bridge_delay_ns = {bridge_delay * 1e9}

.control
echo "trim_code = $&trim_code"
echo "bridge_delay_ns = $&bridge_delay_ns"
tran 1n 4845n
wrdata range_record.txt v(clk) v(start) v(stop) v(xcore.top) v(frame) v(valid) v(code3) v(code2) v(code1) v(code0) v(overload) v(edge_fault) v(top_rst)
.endc

.end
