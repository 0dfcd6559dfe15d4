* ------------------------------------------------------------------------------
* olite_core.spice   Olite analog core with estimated wire loads
* ------------------------------------------------------------------------------

.subckt olite_core VDD VSS IREF REFP VCM REFN START STOP CLK RST_N
+ ARM CAL DAC_EN0 DAC_EN1 DAC_EN2 DAC_EN3 DAC_EN4 DAC_EN5 DAC_EN6 DAC_EN7 DAC_EN8 DAC_EN9 DAC_EN10 DAC_EN11 DAC_EN12 DAC_EN13 DAC_EN14 SINK_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BP0 BP1 BP2 BP3 BP4 TOP_RST EN
+ CMP UP DN

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias   VDD VSS IREF VBP VCP VCP2 VBN VCN VCN2 olite_bias

Xpfd    VDD VSS VBN VCN START STOP ARM CAL UP UPB DN DNB olite_pfd

Xretime VDD VSS CLK RST_N DAC_EN0 DAC_EN1 DAC_EN2 DAC_EN3 DAC_EN4 DAC_EN5 DAC_EN6 DAC_EN7 DAC_EN8 DAC_EN9 DAC_EN10 DAC_EN11 DAC_EN12 DAC_EN13 DAC_EN14 SINK_EN
+ DEN0 DEN1 DEN2 DEN3 DEN4 DEN5 DEN6 DEN7 DEN8 DEN9 DEN10 DEN11 DEN12 DEN13 DEN14
+ DENB0 DENB1 DENB2 DENB3 DENB4 DENB5 DENB6 DENB7 DENB8 DENB9 DENB10 DENB11 DENB12 DENB13 DENB14 SEN SENB olite_retime

Xpump   VDD VSS VBP VCP VCP2 VBN VCN VCN2 UP UPB DN DNB
+ DEN0 DEN1 DEN2 DEN3 DEN4 DEN5 DEN6 DEN7 DEN8 DEN9 DEN10 DEN11 DEN12 DEN13 DEN14
+ DENB0 DENB1 DENB2 DENB3 DENB4 DENB5 DENB6 DENB7 DENB8 DENB9 DENB10 DENB11 DENB12 DENB13 DENB14 SEN SENB
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TOP VCM olite_pump_dac

Xcdac   VDD VSS BP0 BP1 BP2 BP3 BP4 TOP_RST REFP REFN VCM TOP olite_cdac

Xcomp   VDD VSS TOP REFP CLK EN CMP olite_comp

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The extraction of olite_pump_dac holds TOP inside that block (316 um of m2,
* 65 fF) and the bias lines across its array, so only the routes between blocks
* stay here. The top plate runs from the block's TOP pin to the array and the
* comparator, about 150 um of met3 over substrate, which Magic puts at 12.9 fF.
Cw_top    TOP   VSS 13f

* VBN bypasses the pump and DAC on its way from the bias block to the detector.
Cw_vbn    VBN   VSS 10f

* Detector to pump, equal routes on both halves
Cw_up     UP    VSS 6f
Cw_upb    UPB   VSS 6f
Cw_dn     DN    VSS 6f
Cw_dnb    DNB   VSS 6f

* Retiming bank to the steering pairs
Cw_den0  DEN0  VSS 4f
Cw_denb0  DENB0  VSS 4f
Cw_den1  DEN1  VSS 4f
Cw_denb1  DENB1  VSS 4f
Cw_den2  DEN2  VSS 4f
Cw_denb2  DENB2  VSS 4f
Cw_den3  DEN3  VSS 4f
Cw_denb3  DENB3  VSS 4f
Cw_den4  DEN4  VSS 4f
Cw_denb4  DENB4  VSS 4f
Cw_den5  DEN5  VSS 4f
Cw_denb5  DENB5  VSS 4f
Cw_den6  DEN6  VSS 4f
Cw_denb6  DENB6  VSS 4f
Cw_den7  DEN7  VSS 4f
Cw_denb7  DENB7  VSS 4f
Cw_den8  DEN8  VSS 4f
Cw_denb8  DENB8  VSS 4f
Cw_den9  DEN9  VSS 4f
Cw_denb9  DENB9  VSS 4f
Cw_den10 DEN10 VSS 4f
Cw_denb10 DENB10 VSS 4f
Cw_den11 DEN11 VSS 4f
Cw_denb11 DENB11 VSS 4f
Cw_den12 DEN12 VSS 4f
Cw_denb12 DENB12 VSS 4f
Cw_den13 DEN13 VSS 4f
Cw_denb13 DENB13 VSS 4f
Cw_den14 DEN14 VSS 4f
Cw_denb14 DENB14 VSS 4f
Cw_sen    SEN   VSS 4f
Cw_senb   SENB  VSS 4f

.ends olite_core
