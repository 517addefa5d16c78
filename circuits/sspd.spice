* ==============================================================================
* sspd.spice                    Sub-sampling phase detector
* ==============================================================================
.subckt sspd TP TN SCLK VSP VSN VDD VSS

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
XMSP  VSP    SCLK   TP     VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN  VSN    SCLK   TN     VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
* smallest plate, since the pump input gates already hold about 17 fF
XCHP  VSP    VSS                  sky130_fd_pr__cap_mim_m3_1  w=1 l=1
XCHN  VSN    VSS                  sky130_fd_pr__cap_mim_m3_1  w=1 l=1

* Full-size dummies take back twice the channel charge, so the held common
* mode sits above the tank's and the pump tail keeps its headroom.
XMHP  VSP    sclkb  VSP    VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHN  VSN    sclkb  VSN    VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Dummy sampler
* ------------------------------------------------------------------------------
* Tracks while the samplers hold, so the tank sees a constant load and the
* channel charge released at the sampling edge is taken back.
XMIN  sclkb  SCLK   VSS    VSS    sky130_fd_pr__nfet_01v8     w=3 l=0.15  ad=0.87 as=0.87 pd=6.58  ps=6.58
XMIP  sclkb  SCLK   VDD    VDD    sky130_fd_pr__pfet_01v8     w=6 l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDP  dummyp sclkb  TP     VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDN  dummyn sclkb  TN     VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
* about the load of a held node
XCDP  dummyp VSS                  sky130_fd_pr__cap_mim_m3_1  w=4 l=4
XCDN  dummyn VSS                  sky130_fd_pr__cap_mim_m3_1  w=4 l=4

.ends sspd
