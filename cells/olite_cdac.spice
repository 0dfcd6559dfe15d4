* ------------------------------------------------------------------------------
* olite_cdac.spice   Binary MIM array with bottom-plate switches
* ------------------------------------------------------------------------------

.subckt olite_cdac VDD VSS BP0 BP1 BP2 BP3 BP4 TOP_RST REFP REFN VCM TOP

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------
* The kit model is 2 fF/um2 over (W + 0.15 um) x (L + 0.15 um) with no
* perimeter term, so W = L = 6.33 um gives C_u = 83.98 fF. The step C_u x 0.1 V
* is then 1.26 q at tt and at least 1.05 q with res high and cap low, so a
* legal full-scale input never carries the top plate past the range check's
* threshold. Terminal c0 is the
* capm plate, which sits farther from the substrate than the metal3 plate, so
* c0 goes to TOP. Every unit is its own instance so that each draws its own
* mismatch.

* 8C on BP4
xc40  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc41  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc42  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc43  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc44  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc45  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc46  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc47  TOP bot4 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low

* 4C on BP3
xc30  TOP bot3 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc31  TOP bot3 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc32  TOP bot3 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc33  TOP bot3 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low

* 2C on BP2
xc20  TOP bot2 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low
xc21  TOP bot2 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low

* C on BP1
xc10  TOP bot1 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low

* terminating C on BP0
xc00  TOP bot0 sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33    $ step 1.26 q at tt, 1.05 q at cap low

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------

xdp    REFP  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, 50 ohm source recovers in 50 ps
xdn    REFN  VSS  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, 50 ohm source recovers in 50 ps

* ------------------------------------------------------------------------------
* Bottom-plate switches
* ------------------------------------------------------------------------------
* Both references sit mid-rail, where a transmission gate is weakest, and at
* ss_cold no device has more than about 0.3 V of overdrive there. The PMOS to
* REFP sits in an n-well tied to REFP, which removes its body effect, and
* carries most of the REFP current. The groups that hold REFN need their
* switches as much as the group that moves, because every step on TOP kicks
* their bottom plates through their own capacitors. Widths scale with the
* group, so every group settles with the same time constant.

* group 4, 8 units
xi40   BP4   VSS VSS VDD VDD b4m sky130_fd_sc_hd__inv_2
xi41   b4m   VSS VSS VDD VDD b4p sky130_fd_sc_hd__inv_4
xi42   b4m   VSS VSS VDD VDD b4n sky130_fd_sc_hd__buf_8
xmp4p  bot4  b4n   REFP REFP sky130_fd_pr__pfet_01v8_lvt w=64   l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 um per unit, main REFP path at ss_cold
xmp4n  bot4  b4p   REFP VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.15 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 2 um per unit, helps early in the edge
xmn4n  bot4  b4n   REFN VSS  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.15 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 3 um per unit, holds REFN against kicks
xmn4p  bot4  b4p   REFN VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 1 um per unit, helps at tt and ff

* group 3, 4 units
xi30   BP3   VSS VSS VDD VDD b3m sky130_fd_sc_hd__inv_2
xi31   b3m   VSS VSS VDD VDD b3p sky130_fd_sc_hd__inv_1
xi32   b3m   VSS VSS VDD VDD b3n sky130_fd_sc_hd__buf_4
xmp3p  bot3  b3n   REFP REFP sky130_fd_pr__pfet_01v8_lvt w=32   l=0.35 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 8 um per unit, main REFP path at ss_cold
xmp3n  bot3  b3p   REFP VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2 um per unit, helps early in the edge
xmn3n  bot3  b3n   REFN VSS  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 3 um per unit, holds REFN against kicks
xmn3p  bot3  b3p   REFN VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 um per unit, helps at tt and ff

* group 2, 2 units
xi20   BP2   VSS VSS VDD VDD b2m sky130_fd_sc_hd__inv_1
xi21   b2m   VSS VSS VDD VDD b2p sky130_fd_sc_hd__inv_1
xi22   b2m   VSS VSS VDD VDD b2n sky130_fd_sc_hd__buf_2
xmp2p  bot2  b2n   REFP REFP sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 8 um per unit, main REFP path at ss_cold
xmp2n  bot2  b2p   REFP VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 um per unit, helps early in the edge
xmn2n  bot2  b2n   REFN VSS  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ 3 um per unit, holds REFN against kicks
xmn2p  bot2  b2p   REFN VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1 um per unit, helps at tt and ff

* group 1, 1 unit
xi10   BP1   VSS VSS VDD VDD b1m sky130_fd_sc_hd__inv_1
xi11   b1m   VSS VSS VDD VDD b1p sky130_fd_sc_hd__inv_1
xi12   b1m   VSS VSS VDD VDD b1n sky130_fd_sc_hd__buf_1
xmp1p  bot1  b1n   REFP REFP sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 8 um per unit, main REFP path at ss_cold
xmp1n  bot1  b1p   REFP VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2 um per unit, helps early in the edge
xmn1n  bot1  b1n   REFN VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 3 um per unit, holds REFN against kicks
xmn1p  bot1  b1p   REFN VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 um per unit, helps at tt and ff

* group 0, terminating unit
xi00   BP0   VSS VSS VDD VDD b0m sky130_fd_sc_hd__inv_1
xi01   b0m   VSS VSS VDD VDD b0p sky130_fd_sc_hd__inv_1
xi02   b0m   VSS VSS VDD VDD b0n sky130_fd_sc_hd__buf_1
xmp0p  bot0  b0n   REFP REFP sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 8 um per unit, main REFP path at ss_cold
xmp0n  bot0  b0p   REFP VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2 um per unit, helps early in the edge
xmn0n  bot0  b0n   REFN VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87  as=0.87  pd=6.58   ps=6.58   $ 3 um per unit, holds REFN against kicks
xmn0p  bot0  b0p   REFN VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 um per unit, helps at tt and ff

* ------------------------------------------------------------------------------
* Top-plate reset
* ------------------------------------------------------------------------------
* Open, both devices have their gates at least 0.67 V beyond their sources, so
* short low-threshold devices leak only picoamperes even at ff_hot. They are
* sized for a 2 ns time constant at ss_cold with the 84 fF unit; wider would add
* release charge.

xir0   TOP_RST VSS VSS VDD VDD rstn sky130_fd_sc_hd__inv_1
xir1   rstn    VSS VSS VDD VDD rstp sky130_fd_sc_hd__inv_1
xmrn   TOP   rstp  VCM  VSS  sky130_fd_pr__nfet_01v8_lvt w=7.5  l=0.15 ad=2.175 as=2.175 pd=15.58  ps=15.58  $ 2 ns at ss_cold into 1.37 pF
xmrp   TOP   rstn  VCM  VDD  sky130_fd_pr__pfet_01v8_lvt w=7.5  l=0.35 ad=2.175 as=2.175 pd=15.58  ps=15.58  $ partly cancels the NMOS release charge

.ends olite_cdac
