* ------------------------------------------------------------------------------
* convert_circuit.spice   Whole converter with its controller and sources
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

Vsupply   vdd_source 0    {vdd}
Rsupply   vdd_source vdd  0.2
Vrefp     refp_source 0   0.85
Rrefp     refp_source refp 50
Vrefn     refn_source 0   0.75
Rrefn     refn_source refn 50
Vvcm      vcm_source 0    0.80
Rvcm      vcm_source vcm  10
Iref      vdd iref        10u
Rref      vdd iref        10meg

* ------------------------------------------------------------------------------
* Clock, reset and inputs
* ------------------------------------------------------------------------------
* First rising edge of CLK at 5 ns; RST_N is released mid-period, so e0 of the
* reset frame is the edge at 23.75 ns.

Vclk      clk_source 0    pulse(0 {vdd} 4.95n 0.1n 0.1n 3.025n 6.25n)
Rclk      clk_source clk  50
Vrst      rst_source 0    pwl(0 0 20.45n 0 20.55n {vdd})
Rrst      rst_source rst_n 50
Vtrimload trim_load 0     {vdd}
Vlow      low 0           0
Vhigh     high 0          {vdd}
Rstart    start_source start 50
Rstop     stop_source stop   50

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

Xcore vdd 0 iref refp vcm refn start stop clk rst_n
+ arm cal dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 dac_en5 dac_en6 dac_en7 dac_en8 dac_en9 dac_en10 dac_en11 dac_en12 dac_en13 dac_en14 sink_en
+ trim0 trim1 trim2 trim3 trim4 bp0 bp1 bp2 bp3 bp4 top_rst comp_en
+ cmp up dn olite_core

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* Every input bridge carries the controller's clock-to-output delay, so the
* RTL samples its inputs at the CLK edge and its outputs follow that much
* later. The delay is chosen by the supply of the run's corner: 0.4 ns at tt,
* and at ss_cold and ff_hot the same estimate scaled by the clock-to-Q delay
* of sky130_fd_sc_hd__dfrtp_1 in the kit's Liberty (ss_n40C_1v60 against
* tt_025C_1v80, twice; ff_100C_1v95, two thirds). These cover the flip-flop
* alone: the same Liberty puts a clock buffer, the flip-flop and an output
* buffer at about 0.86, 1.66 and 0.59 ns, so the routed controller's own
* delays are to replace them. TRIM_IN is 16 and TRIM_LOAD holds it.
.param ctrl_delay = {vdd < 1.7 ? 0.8n : (vdd > 1.9 ? 0.27n : 0.4n)}

Ainputs [clk rst_n low trim_load high low low low low cmp start stop up dn]
+ [d_clk d_rst_n d_cal_req d_trim_load d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+  d_cmp d_start d_stop d_up d_dn] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={ctrl_delay} fall_delay={ctrl_delay}

Actrl [d_clk d_rst_n d_cal_req d_trim_load d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0
+  d_cmp d_start d_stop d_up d_dn]
+ [d_arm d_cal d_dac_en14 d_dac_en13 d_dac_en12 d_dac_en11 d_dac_en10 d_dac_en9 d_dac_en8 d_dac_en7 d_dac_en6 d_dac_en5 d_dac_en4 d_dac_en3 d_dac_en2 d_dac_en1 d_dac_en0 d_sink_en d_top_rst d_comp_en
+  d_bp4 d_bp3 d_bp2 d_bp1 d_bp0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_code3 d_code2 d_code1 d_code0 d_valid d_frame d_cal_busy d_overload d_edge_fault] controller
.model controller d_cosim simulation="$ROOT/build/rtl/olite_ctrl_cosim.so" delay=1e-12

Aoutputs [d_arm d_cal d_dac_en14 d_dac_en13 d_dac_en12 d_dac_en11 d_dac_en10 d_dac_en9 d_dac_en8 d_dac_en7 d_dac_en6 d_dac_en5 d_dac_en4 d_dac_en3 d_dac_en2 d_dac_en1 d_dac_en0 d_sink_en d_top_rst d_comp_en
+  d_bp4 d_bp3 d_bp2 d_bp1 d_bp0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_code3 d_code2 d_code1 d_code0 d_valid d_frame]
+ [arm_source cal_source dac_en14_source dac_en13_source dac_en12_source dac_en11_source dac_en10_source dac_en9_source
+  dac_en8_source dac_en7_source dac_en6_source dac_en5_source dac_en4_source dac_en3_source dac_en2_source
+  dac_en1_source dac_en0_source sink_en_source top_rst_source comp_en_source
+  bp4_source bp3_source bp2_source bp1_source bp0_source trim4_source trim3_source trim2_source trim1_source trim0_source
+  code3 code2 code1 code0 valid frame] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* Each line that reaches the core passes the output resistance of the cell
* that drives it in the routed controller, and its route to the pin.
.include $ROOT/benches/controller_drive.spice
