* ------------------------------------------------------------------------------
* controller_drive.spice   Controller output drive into the analog core
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Drive assumption
* ------------------------------------------------------------------------------
* Every line below is a register in olite_ctrl with no logic after it
* (dfrtp_1, TRIM4 dfstp_1). The stock flow's port buffering then puts its
* weakest buffer, sky130_fd_sc_hd__buf_1, between each register and its port,
* so buf_1 drives every line. Its output devices (0.52/0.79 um) are smaller
* than those of the flip-flop's Q stage (0.65/1.0 um).
*
* drive_res is the mean of buf_1's rising and falling switching resistance,
* from the slope of its 10-90% edge between 5 and 25 fF loads. Rising and
* falling alone are given beside it, because one resistor can't carry the
* asymmetry. The held level is stiffer, 1.8 to 2.0 kohm low and 4.3 to 7.5 kohm
* high. The corner is told apart by the supply, as the bridge delay is.
*
*   corner    rising     falling    drive_res
*   tt        8.77 k     3.51 k     6.14 k
*   ss_cold   15.35 k    4.25 k     9.80 k
*   ff_hot    6.87 k     3.06 k     4.96 k
*
* route_cap is about 100 um of met2 from the controller's edge to the block's
* pin, at the 0.14 fF/um that the stock flow's sky130hd RC estimate gives.

.param drive_res = {vdd < 1.7 ? 9.80k : (vdd > 1.9 ? 4.96k : 6.14k)}
.param route_cap = 15f

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

Rarm       arm_source      arm       {drive_res}
Rcal       cal_source      cal       {drive_res}
Carm       arm             0         {route_cap}
Ccal       cal             0         {route_cap}

* ------------------------------------------------------------------------------
* DAC selects
* ------------------------------------------------------------------------------

Rdac_en0   dac_en0_source  dac_en0   {drive_res}
Rdac_en1   dac_en1_source  dac_en1   {drive_res}
Rdac_en2   dac_en2_source  dac_en2   {drive_res}
Rdac_en3   dac_en3_source  dac_en3   {drive_res}
Rdac_en4   dac_en4_source  dac_en4   {drive_res}
Rdac_en5   dac_en5_source  dac_en5   {drive_res}
Rdac_en6   dac_en6_source  dac_en6   {drive_res}
Rdac_en7   dac_en7_source  dac_en7   {drive_res}
Rdac_en8   dac_en8_source  dac_en8   {drive_res}
Rdac_en9   dac_en9_source  dac_en9   {drive_res}
Rdac_en10  dac_en10_source dac_en10  {drive_res}
Rdac_en11  dac_en11_source dac_en11  {drive_res}
Rdac_en12  dac_en12_source dac_en12  {drive_res}
Rdac_en13  dac_en13_source dac_en13  {drive_res}
Rdac_en14  dac_en14_source dac_en14  {drive_res}
Rsink_en   sink_en_source  sink_en   {drive_res}

Cdac_en0   dac_en0         0         {route_cap}
Cdac_en1   dac_en1         0         {route_cap}
Cdac_en2   dac_en2         0         {route_cap}
Cdac_en3   dac_en3         0         {route_cap}
Cdac_en4   dac_en4         0         {route_cap}
Cdac_en5   dac_en5         0         {route_cap}
Cdac_en6   dac_en6         0         {route_cap}
Cdac_en7   dac_en7         0         {route_cap}
Cdac_en8   dac_en8         0         {route_cap}
Cdac_en9   dac_en9         0         {route_cap}
Cdac_en10  dac_en10        0         {route_cap}
Cdac_en11  dac_en11        0         {route_cap}
Cdac_en12  dac_en12        0         {route_cap}
Cdac_en13  dac_en13        0         {route_cap}
Cdac_en14  dac_en14        0         {route_cap}
Csink_en   sink_en         0         {route_cap}

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------

Rtrim0     trim0_source    trim0     {drive_res}
Rtrim1     trim1_source    trim1     {drive_res}
Rtrim2     trim2_source    trim2     {drive_res}
Rtrim3     trim3_source    trim3     {drive_res}
Rtrim4     trim4_source    trim4     {drive_res}

Ctrim0     trim0           0         {route_cap}
Ctrim1     trim1           0         {route_cap}
Ctrim2     trim2           0         {route_cap}
Ctrim3     trim3           0         {route_cap}
Ctrim4     trim4           0         {route_cap}

* ------------------------------------------------------------------------------
* Array and comparator
* ------------------------------------------------------------------------------

Rbp0       bp0_source      bp0       {drive_res}
Rbp1       bp1_source      bp1       {drive_res}
Rbp2       bp2_source      bp2       {drive_res}
Rbp3       bp3_source      bp3       {drive_res}
Rbp4       bp4_source      bp4       {drive_res}
Rtop_rst   top_rst_source  top_rst   {drive_res}
Rcomp_en   comp_en_source  comp_en   {drive_res}

Cbp0       bp0             0         {route_cap}
Cbp1       bp1             0         {route_cap}
Cbp2       bp2             0         {route_cap}
Cbp3       bp3             0         {route_cap}
Cbp4       bp4             0         {route_cap}
Ctop_rst   top_rst         0         {route_cap}
Ccomp_en   comp_en         0         {route_cap}
