* ------------------------------------------------------------------------------
* olite_bias.spice   Cascode bias tree from IREF
* ------------------------------------------------------------------------------
.subckt olite_bias VDD VSS IREF VBP VCP VCP2 VBN VCN VCN2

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
* Four unit sources with both unit cascodes and a closed unit switch set the
* unit current of 1.067 uA. The sink has no cascode because VBP is only 0.15 V
* at ss_cold.
xvbp_sink       VBP           VBN  VSS           VSS sky130_fd_pr__nfet_01v8     w=4.27  l=4    ad=1.238 as=1.238 pd=9.12  ps=9.12  m=4  mult=4  $ 4.27 uA, wide for low vdsat
xvbp_upper      vbp_stack1    VBP  VDD           VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=4  mult=4  $ four unit sources
xvbp_middle     vbp_stack2    VBP  vbp_stack1    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=4  mult=4  $ four unit sources
xvbp_lower      vbp_drain     VBP  vbp_stack2    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=4  mult=4  $ four unit sources
xvbp_cascode    vbp_steer     VCP  vbp_drain     VDD sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4  $ unit source cascodes
xvbp_switch     vbp_side      VSS  vbp_steer     VDD sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4  $ closed unit switches
xvbp_branch     VBP           VCP2 vbp_side      VDD sky130_fd_pr__pfet_01v8_lvt w=1     l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4  $ unit branch cascodes

* ------------------------------------------------------------------------------
* VCP and VCP2
* ------------------------------------------------------------------------------
* The short standard-threshold diode sets VCP against the LVT source cascodes
* and holds the long source drains 0.33 to 0.40 V below VDD. The resistor
* below it sets VCP2 a fixed step lower, so the source cascodes keep 0.15 to
* 0.18 V at every corner and the branch cascodes take the rest of the room to
* TOP.
xvcp_diode      VCP           VCP  VDD           VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ sets the long drain drop
xvcp_shift      VCP           VCP2 VSS               sky130_fd_pr__res_high_po_0p35 l=100                                              $ 0.19 to 0.21 V at 2 uA
xvcp_sink       VCP2          VBN  VSS           VSS sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2  mult=2  $ 2 uA

* ------------------------------------------------------------------------------
* VCN and VCN2
* ------------------------------------------------------------------------------
* Two bare unit sources feed the resistor and the diode. The short standard-
* threshold diode against the LVT cascodes holds the NMOS finger drains at
* 0.36 to 0.40 V over corners, and the resistor sets VCN2 a fixed step above
* VCN, so the source cascodes keep 0.14 to 0.15 V.
xvcn_upper      vcn_stack1    VBP  VDD           VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=2  mult=2  $ two unit sources
xvcn_middle     vcn_stack2    VBP  vcn_stack1    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=2  mult=2  $ two unit sources
xvcn_lower      VCN2          VBP  vcn_stack2    VDD sky130_fd_pr__pfet_01v8     w=11.3  l=15   ad=3.277 as=3.277 pd=23.18 ps=23.18 m=2  mult=2  $ two unit sources
xvcn_shift      VCN2          VCN  VSS               sky130_fd_pr__res_high_po_0p35 l=98                                               $ 0.2 to 0.22 V at 2.13 uA
xvcn_diode      VCN           VCN  VSS           VSS sky130_fd_pr__nfet_01v8     w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ sets the finger drains

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xvbp_cap        VBP  VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcp_cap        VCP  VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcp2_cap       VCP2 VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvbn_cap        VBN  VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcn_cap        VCN  VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcn2_cap       VCN2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

.ends olite_bias
