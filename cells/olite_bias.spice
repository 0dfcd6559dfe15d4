* ------------------------------------------------------------------------------
* olite_bias.spice   Cascode bias tree from IREF
* ------------------------------------------------------------------------------
.subckt olite_bias VDD VSS IREF VBP VCP VBN VCN

* ------------------------------------------------------------------------------
* Input diode
* ------------------------------------------------------------------------------
* The cascode is diode-connected, so the input needs no VCN and the tree has
* no loop that could rest at zero current.
xinput_cascode  IREF       IREF VBN       VSS sky130_fd_pr__nfet_01v8     w=4     l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10 mult=10 $ 1 uA per finger
xinput          VBN        VBN  VSS       VSS sky130_fd_pr__nfet_01v8     w=4     l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=10 mult=10 $ 1 uA per finger, low vdsat

* ------------------------------------------------------------------------------
* VBP
* ------------------------------------------------------------------------------
* Four unit sources with the unit cascode set the unit current of 1.067 uA.
* The sink has no cascode because VBP is only 0.15 V at ss_cold.
xvbp_sink       VBP        VBN  VSS       VSS sky130_fd_pr__nfet_01v8     w=4.268 l=4  ad=1.238 as=1.238 pd=9.116 ps=9.116 m=4  mult=4  $ 4.268 uA, wide for low vdsat
xvbp_upper      vbp_stack  VBP  VDD       VDD sky130_fd_pr__pfet_01v8     w=8     l=16 ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4  mult=4  $ four unit sources
xvbp_lower      vbp_mid    VBP  vbp_stack VDD sky130_fd_pr__pfet_01v8     w=8     l=16 ad=2.32  as=2.32  pd=16.58 ps=16.58 m=4  mult=4  $ four unit sources
xvbp_cascode    VBP        VCP  vbp_mid   VDD sky130_fd_pr__pfet_01v8_lvt w=2     l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=4  mult=4  $ unit cascode density

* ------------------------------------------------------------------------------
* VCP
* ------------------------------------------------------------------------------
* The long LVT diode holds the unit sources 0.45 to 0.55 V below VDD, which
* tracks the LVT cascodes over corners.
xvcp_sink       VCP        VBN  VSS       VSS sky130_fd_pr__nfet_01v8     w=4     l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2  mult=2  $ 2 uA
xvcp_diode      VCP        VCP  VDD       VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=3  ad=0.122 as=0.122 pd=1.42  ps=1.42                $ sets the source drop

* ------------------------------------------------------------------------------
* VCN
* ------------------------------------------------------------------------------
xvcn_upper      vcn_stack  VBP  VDD       VDD sky130_fd_pr__pfet_01v8     w=8     l=16 ad=2.32  as=2.32  pd=16.58 ps=16.58 m=2  mult=2  $ two unit sources
xvcn_lower      vcn_mid    VBP  vcn_stack VDD sky130_fd_pr__pfet_01v8     w=8     l=16 ad=2.32  as=2.32  pd=16.58 ps=16.58 m=2  mult=2  $ two unit sources
xvcn_cascode    VCN        VCP  vcn_mid   VDD sky130_fd_pr__pfet_01v8_lvt w=2     l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=2  mult=2  $ unit cascode density
xvcn_diode      VCN        VCN  VSS       VSS sky130_fd_pr__nfet_01v8     w=0.42  l=6  ad=0.122 as=0.122 pd=1.42  ps=1.42                $ NMOS mirrors 0.1 V above vdsat

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xvbp_cap        VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcp_cap        VCP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvbn_cap        VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xvcn_cap        VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

.ends olite_bias
