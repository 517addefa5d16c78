* ==============================================================================
* tspc_div8.spice               Three-stage TSPC divide-by-8
* ==============================================================================
.subckt tspc_div8 IN RST DIV VDD VSS

* ------------------------------------------------------------------------------
* Stage 1, clocked by IN
* ------------------------------------------------------------------------------
Xa1_d     a1_top    half      VDD       VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xa1_r     a1_mid    RST       a1_top    VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xa1_c     x1        IN        a1_mid    VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xa1_n     x1        half      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb1_p     y1        IN        VDD       VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb1_d     y1        x1        b1_mid    VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xb1_c     b1_mid    IN        VSS       VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xc1_p     half      y1        VDD       VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xc1_c     half      IN        c1_mid    VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xc1_d     c1_mid    y1        VSS       VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* Reset holds x1 low, so the first IN rise after release toggles
Xx1_r     x1        RST       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xh1_r     half      RST       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Stage 2, clocked by half
* ------------------------------------------------------------------------------
Xa2_d     a2_mid    quarter   VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xa2_c     x2        half      a2_mid    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xa2_n     x2        quarter   VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xb2_p     y2        half      VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb2_d     y2        x2        b2_mid    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb2_c     b2_mid    half      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xc2_p     quarter   y2        VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xc2_c     quarter   half      c2_mid    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xc2_d     c2_mid    y2        VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xq2_r     quarter   RST       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Stage 3, clocked by quarter
* ------------------------------------------------------------------------------
* DIV comes straight from the stage. With the drawn divider's wiring the
* divided edge lands 35 to 46 ps later than on its schematic, which is the
* delay that two skewed output inverters used to add to centre it in the
* narrow dead zone.
Xa3_d     a3_mid    DIV       VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xa3_c     x3        quarter   a3_mid    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xa3_n     x3        DIV       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xb3_p     y3        quarter   VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb3_d     y3        x3        b3_mid    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xb3_c     b3_mid    quarter   VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xc3_p     DIV       y3        VDD       VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xc3_c     DIV       quarter   c3_mid    VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xc3_d     c3_mid    y3        VSS       VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xq3_r     DIV       RST       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* wire estimate
Cw_DIV    DIV       VSS  2f

.ends tspc_div8
