Olite controller bench: supply power of the synthesized controller

* ------------------------------------------------------------------------------
* controller.sp   Synthesized controller on transistors at 160 MHz
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/ctrl/olite_ctrl_gates.spice
.include $ROOT/build/ctrl/kit_cells.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* vdd_ctrl carries the controller alone, its port buffers and clock tree
* included. The sources' own drive stands outside it. Every kit cell is its
* layout's extraction, with junction areas and internal wiring.

Vctrl     vdd_ctrl 0      {vdd}

* ------------------------------------------------------------------------------
* Clock, reset and test pins
* ------------------------------------------------------------------------------
* First rising edge of CLK at 5 ns, e0 of frame k at 23.75 + 50k ns. TRIM_LOAD
* holds code 16 through the reset frame 0, so frame 1 converts. CAL_REQ in
* frame 1 starts a search: frame 2 resets the top plate, frames 3 and 4
* settle, and frame 5 is the first that the search counts.

Vclk      clk_source 0      pulse(0 {vdd} 4.95n 0.1n 0.1n 3.025n 6.25n)
Rclk      clk_source clk    50
Vrst      rst_source 0      pwl(0 0 20.45n 0 20.55n {vdd})
Rrst      rst_source rst_n  50
Vload     load_source 0     pwl(0 {vdd} 39.95n {vdd} 40.05n 0)
Rload     load_source trim_load 50
Vcalreq   calreq_source 0   pwl(0 0 89.45n 0 89.55n {vdd} 95.45n {vdd} 95.55n 0)
Rcalreq   calreq_source cal_req 50
Vlow      low 0             0
Vhigh     high 0            {vdd}

* ------------------------------------------------------------------------------
* Edges, detector and comparator
* ------------------------------------------------------------------------------
* START at e1 + 3 ns and STOP 0.3 ns later, both high until after e2. UP and
* DN follow the detector's flip-flops and fall together after the reset
* overlap, before e2. CMP answers as the comparator's latch does after each
* strobe at mid-slot: low after the MSB trial and high after the other
* three, so every frame gives code 8, the loop's mean code near mid-scale.

Vstart    start_source 0    pulse(0 {vdd} 32.95n 0.1n 0.1n 6.15n 50n)
Rstart    start_source start 50
Vstop     stop_source 0     pulse(0 {vdd} 33.25n 0.1n 0.1n 5.85n 50n)
Rstop     stop_source stop  50
Vup       up_source 0       pulse(0 {vdd} 33.25n 0.1n 0.1n 1.25n 50n)
Rup       up_source up      50
Vdn       dn_source 0       pulse(0 {vdd} 33.55n 0.1n 0.1n 0.95n 50n)
Rdn       dn_source dn      50
Vcmp      cmp_source 0      pulse(0 {vdd} 46.1n 0.1n 0.1n 43.6n 50n)
Rcmp      cmp_source cmp    50

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

Xctrl vdd_ctrl 0 clk rst_n cal_req trim_load high low low low low cmp
+ start stop up dn arm cal dac_en14 dac_en13 dac_en12 dac_en11 dac_en10 dac_en9
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0 sink_en bp4 bp3
+ bp2 bp1 bp0 top_rst comp_en trim4 trim3 trim2 trim1 trim0 code3 code2
+ code1 code0 valid frame cal_busy overload edge_fault olite_ctrl_gates

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
* Every output carries about 100 um of met2 (15 fF, as in the whole-loop
* benches) and a kit gate's input at its far end, taken as 5 fF.

.param out_load = 20f

Carm      arm       0 {out_load}
Ccal      cal       0 {out_load}
Cdac14    dac_en14  0 {out_load}
Cdac13    dac_en13  0 {out_load}
Cdac12    dac_en12  0 {out_load}
Cdac11    dac_en11  0 {out_load}
Cdac10    dac_en10  0 {out_load}
Cdac9     dac_en9   0 {out_load}
Cdac8     dac_en8   0 {out_load}
Cdac7     dac_en7   0 {out_load}
Cdac6     dac_en6   0 {out_load}
Cdac5     dac_en5   0 {out_load}
Cdac4     dac_en4   0 {out_load}
Cdac3     dac_en3   0 {out_load}
Cdac2     dac_en2   0 {out_load}
Cdac1     dac_en1   0 {out_load}
Cdac0     dac_en0   0 {out_load}
Csink     sink_en   0 {out_load}
Cbp4      bp4       0 {out_load}
Cbp3      bp3       0 {out_load}
Cbp2      bp2       0 {out_load}
Cbp1      bp1       0 {out_load}
Cbp0      bp0       0 {out_load}
Ctoprst   top_rst   0 {out_load}
Ccompen   comp_en   0 {out_load}
Ctrim4    trim4     0 {out_load}
Ctrim3    trim3     0 {out_load}
Ctrim2    trim2     0 {out_load}
Ctrim1    trim1     0 {out_load}
Ctrim0    trim0     0 {out_load}
Ccode3    code3     0 {out_load}
Ccode2    code2     0 {out_load}
Ccode1    code1     0 {out_load}
Ccode0    code0     0 {out_load}
Cvalid    valid     0 {out_load}
Cframe    frame     0 {out_load}
Ccalbusy  cal_busy  0 {out_load}
Coverload overload  0 {out_load}
Cfault    edge_fault 0 {out_load}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Each window is one frame between rising edges of FRAME, so a controller that
* stops framing fails its measure and voids the run.

.options klu
.save v(vdd_ctrl) v(frame) v(cal_busy) v(code3) v(code2) v(code1) v(code0) i(vctrl)

.control
tran 0.2n 326n
meas tran supply avg v(vdd_ctrl) from=1n to=2n
let half = supply / 2
meas tran convert_begin when v(frame)=$&half rise=2
meas tran convert_end when v(frame)=$&half rise=3
meas tran search_begin when v(frame)=$&half rise=6
meas tran search_end when v(frame)=$&half rise=7
meas tran idd_convert avg i(vctrl) from=$&convert_begin to=$&convert_end
meas tran idd_search avg i(vctrl) from=$&search_begin to=$&search_end
meas tran search_busy_min min v(cal_busy) from=$&search_begin to=$&search_end
meas tran code3 find v(code3) at=$&convert_end
meas tran code2 find v(code2) at=$&convert_end
meas tran code1 find v(code1) at=$&convert_end
meas tran code0 find v(code0) at=$&convert_end
let convert_code = 8 * (code3 gt half) + 4 * (code2 gt half) + 2 * (code1 gt half) + (code0 gt half)
let power_convert_uw = -1e6 * supply * idd_convert
let power_search_uw = -1e6 * supply * idd_search
let search_higher = power_search_uw gt power_convert_uw
let power_uw = search_higher * power_search_uw + (1 - search_higher) * power_convert_uw
echo "convert_code = $&convert_code"
echo "search_busy_min_v = $&search_busy_min"
echo "power_convert_uw = $&power_convert_uw"
echo "power_search_uw = $&power_search_uw"
echo "power_uw = $&power_uw"
rusage time
.endc

.end
