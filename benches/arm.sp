Olite ARM timing bench: gain at the early window end against ARM's arrival

* ------------------------------------------------------------------------------
* arm.sp   Early-end gain against ARM's delay at the core pin
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/top/olite_core.spice
.include $ROOT/benches/stimulus/arm_edges.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Every controller output but ARM leaves output_delay after its CLK edge, and
* ARM leaves arm_lag later still, so ARM alone moves against the edges. The
* stimulus puts the earlier edge of each pair at e1 + 2.0 ns.
.param trim_in      = 16
.param output_delay = 1.0n
.param arm_lag      = 1p

.include $ROOT/benches/range_circuit.spice

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

Ainputs [clk rst_n low trim_load trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 cmp start stop up dn]
+ [d_clk d_rst_n d_cal_req d_trim_load d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+  d_cmp d_start d_stop d_up d_dn] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={output_delay} fall_delay={output_delay}

Actrl [d_clk d_rst_n d_cal_req d_trim_load d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+  d_cmp d_start d_stop d_up d_dn]
+ [d_arm d_cal d_dac_en14 d_dac_en13 d_dac_en12 d_dac_en11 d_dac_en10 d_dac_en9 d_dac_en8 d_dac_en7 d_dac_en6 d_dac_en5 d_dac_en4 d_dac_en3 d_dac_en2 d_dac_en1 d_dac_en0 d_sink_en d_top_rst d_comp_en
+  d_bp4 d_bp3 d_bp2 d_bp1 d_bp0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_code3 d_code2 d_code1 d_code0 d_valid d_frame d_cal_busy d_overload d_edge_fault] controller
.model controller d_cosim simulation="$ROOT/build/rtl/olite_ctrl_cosim.so" delay=1e-12

Aoutputs [d_arm_late d_cal d_dac_en14 d_dac_en13 d_dac_en12 d_dac_en11 d_dac_en10 d_dac_en9 d_dac_en8 d_dac_en7 d_dac_en6 d_dac_en5 d_dac_en4 d_dac_en3 d_dac_en2 d_dac_en1 d_dac_en0 d_sink_en d_top_rst d_comp_en
+  d_bp4 d_bp3 d_bp2 d_bp1 d_bp0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_code3 d_code2 d_code1 d_code0 d_valid d_frame d_overload d_edge_fault]
+ [arm_source cal_source dac_en14_source dac_en13_source dac_en12_source dac_en11_source dac_en10_source dac_en9_source
+  dac_en8_source dac_en7_source dac_en6_source dac_en5_source dac_en4_source dac_en3_source dac_en2_source
+  dac_en1_source dac_en0_source sink_en_source top_rst_source comp_en_source
+  bp4_source bp3_source bp2_source bp1_source bp0_source trim4_source trim3_source trim2_source trim1_source trim0_source
+  code3 code2 code1 code0 valid frame overload edge_fault] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

Aarm_lag d_arm d_arm_late arm_lag
.model arm_lag d_buffer rise_delay={arm_lag} fall_delay={arm_lag}

.include $ROOT/benches/controller_drive.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* ARM is timed in frame 10, from CLK's rise at e1 to ARM's at the core pin.

.options klu bypass=1

.save v(clk) v(start) v(stop) v(xcore.top) v(frame) v(valid)
+ v(code3) v(code2) v(code1) v(code0) v(arm)

.csparam trim_code = {trim_in}
.csparam half_vdd = {vdd / 2}

.control
echo "trim_code = $&trim_code"
tran 1n 1495n
meas tran arm_delay trig v(clk) val=$&half_vdd rise=1 td=529n targ v(arm) val=$&half_vdd rise=1 td=529n
let arm_after_e1_ns = 1e9 * arm_delay
echo "arm_after_e1_ns = $&arm_after_e1_ns"
rusage time
wrdata convert_record.txt v(clk) v(start) v(stop) v(xcore.top) v(frame) v(valid) v(code3) v(code2) v(code1) v(code0)
.endc

.end
