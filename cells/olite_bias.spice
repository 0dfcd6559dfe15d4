* ------------------------------------------------------------------------------
* olite_bias.spice   Cascode bias tree from IREF
* ------------------------------------------------------------------------------
.subckt olite_bias VDD VSS IREF VBP VCP VBN VCN

* ------------------------------------------------------------------------------
* Input diode
* ------------------------------------------------------------------------------
* The cascode is diode-connected, so the input needs no VCN and the tree has
* no loop that could rest at zero current.
xinput_cascode  IREF          IREF VBN           VSS sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10 mult=10 $ 1 uA per finger
xinput          VBN           VBN  VSS           VSS sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10 mult=10 $ 1 uA per finger, low vdsat

* ------------------------------------------------------------------------------
* VBP
* ------------------------------------------------------------------------------
* Four unit sources with a closed unit switch and the unit cascode set the unit
* current of 1.067 uA. The sink has no cascode because VBP is only 0.15 V at
* ss_cold.
xvbp_sink       VBP           VBN  VSS           VSS sky130_fd_pr__nfet_01v8     w=4.268 l=4    ad=1.238 as=1.238 pd=9.116 ps=9.116 m=4  mult=4  $ 4.268 uA, wide for low vdsat
xvbp_upper      vbp_stack1    VBP  VDD           VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=4  mult=4  $ four unit sources
xvbp_middle     vbp_stack2    VBP  vbp_stack1    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=4  mult=4  $ four unit sources
xvbp_lower      vbp_steer     VBP  vbp_stack2    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=4  mult=4  $ four unit sources
xvbp_switch     vbp_side      VSS  vbp_steer     VDD sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4  $ closed unit switches
xvbp_cascode    VBP           VCP  vbp_side      VDD sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4  $ unit cascodes

* ------------------------------------------------------------------------------
* VCP
* ------------------------------------------------------------------------------
* The long LVT diode holds the cascode sources 0.5 to 0.6 V below VDD, which
* tracks the LVT cascodes over corners and leaves the pump cascode 0.27 V at
* ss_cold with TOP at 0.9 V.
xvcp_sink       VCP           VBN  VSS           VSS sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2  mult=2  $ 2 uA
xvcp_diode      VCP           VCP  VDD           VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42                $ sets the source drop

* ------------------------------------------------------------------------------
* VCN
* ------------------------------------------------------------------------------
* The NMOS finger drains sit well above vdsat, because a finger stack near the
* edge of saturation puts picofarads on the steering node.
xvcn_upper      vcn_stack1    VBP  VDD           VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=2  mult=2  $ two unit sources
xvcn_middle     vcn_stack2    VBP  vcn_stack1    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=2  mult=2  $ two unit sources
xvcn_lower      vcn_steer     VBP  vcn_stack2    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=2  mult=2  $ two unit sources
xvcn_switch     vcn_side      VSS  vcn_steer     VDD sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2  mult=2  $ closed unit switches
xvcn_cascode    VCN           VCP  vcn_side      VDD sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2  mult=2  $ unit cascodes
xvcn_diode      VCN           VCN  VSS           VSS sky130_fd_pr__nfet_01v8     w=0.5   l=14   ad=0.145 as=0.145 pd=1.58  ps=1.58                $ finger drains at 0.42 to 0.53 V

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xvbp_cap        VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcp_cap        VCP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvbn_cap        VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcn_cap        VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

.ends olite_bias
