* ------------------------------------------------------------------------------
* range_circuit.spice   Whole converter with its sources, held trim
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------

.param trim_bit4 = {floor(trim_in / 16) - 2 * floor(trim_in / 32)}
.param trim_bit3 = {floor(trim_in / 8) - 2 * floor(trim_in / 16)}
.param trim_bit2 = {floor(trim_in / 4) - 2 * floor(trim_in / 8)}
.param trim_bit1 = {floor(trim_in / 2) - 2 * floor(trim_in / 4)}
.param trim_bit0 = {floor(trim_in) - 2 * floor(trim_in / 2)}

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
* CLK first rises at 5 ns. RST_N is released mid-period, so e0 of the reset
* frame is the edge at 23.75 ns.

Vclk      clk_source 0    pulse(0 {vdd} 4.95n 0.1n 0.1n 3.025n 6.25n)
Rclk      clk_source clk  50
Vrst      rst_source 0    pwl(0 0 20.45n 0 20.55n {vdd})
Rrst      rst_source rst_n 50
Vtrimload trim_load 0     {vdd}
Vlow      low 0           0
Rstart    start_source start 50
Rstop     stop_source stop   50

Vtrim4    trim_in4 0      {vdd * trim_bit4}
Vtrim3    trim_in3 0      {vdd * trim_bit3}
Vtrim2    trim_in2 0      {vdd * trim_bit2}
Vtrim1    trim_in1 0      {vdd * trim_bit1}
Vtrim0    trim_in0 0      {vdd * trim_bit0}

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

Xcore vdd 0 iref refp vcm refn start stop clk rst_n
+ arm cal dac_en0 dac_en1 dac_en2 dac_en3 dac_en4 dac_en5 dac_en6 dac_en7 dac_en8 dac_en9 dac_en10 dac_en11 dac_en12 dac_en13 dac_en14 sink_en
+ trim0 trim1 trim2 trim3 trim4 bp0 bp1 bp2 bp3 bp4 top_rst comp_en
+ cmp up dn olite_core
