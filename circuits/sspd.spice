* ==============================================================================
* sspd.spice                    Sub-sampling phase detector
* ==============================================================================
.subckt sspd TP TN SCLK VSP VSN VDD VSS PB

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

* The dummy plates carry a copy of everything on a held node, so the tank
* sees the same load in both halves of the reference period. A 1 fF mismatch
* moves the tank by about 0.2 MHz between the halves.
XCDP  dummyp VSS                  sky130_fd_pr__cap_mim_m3_1  w=1 l=1
XCDN  dummyn VSS                  sky130_fd_pr__cap_mim_m3_1  w=1 l=1

* Gates on VSS, where sclkb sits while the samplers track, so these load the
* plates as the hold-side dummies do and inject no charge.
XMRP  dummyp VSS    dummyp VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRN  dummyn VSS    dummyn VSS    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Pump input copy
* ------------------------------------------------------------------------------
* The load of the pump's input gates follows the pump's tail voltage closely,
* so the copy repeats the pair, its tail and the tail bias from PB on nodes
* of its own.
XMCB  copygate   PB         VDD        VDD    sky130_fd_pr__pfet_01v8  w=5   l=1        ad=1.45   as=1.45   pd=10.58 ps=10.58
XMCD  copygate   copygate   VSS        VSS    sky130_fd_pr__nfet_01v8  w=8   l=1   nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XMCT  copytail   copygate   copysource VSS    sky130_fd_pr__nfet_01v8  w=36  l=1   nf=4 ad=5.22   as=7.83   pd=37.16 ps=55.74
XMCE  copysource VDD        VSS        VSS    sky130_fd_pr__nfet_01v8  w=4   l=0.15     ad=1.16   as=1.16   pd=8.58  ps=8.58

XMCP  copypump   dummyp     copytail   VSS    sky130_fd_pr__nfet_01v8  w=4.5 l=1        ad=1.305  as=1.305  pd=9.58  ps=9.58
XMCN  copymirror dummyn     copytail   VSS    sky130_fd_pr__nfet_01v8  w=4.5 l=1        ad=1.305  as=1.305  pd=9.58  ps=9.58
* A short diode holds the pump-side drain near 1.1 V, closer to the pump
* node's 0.9 V than a mirror diode's 0.64 V.
XMLP  copypump   copypump   VDD        VDD    sky130_fd_pr__pfet_01v8  w=2   l=0.15     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMLN  copymirror copymirror VDD        VDD    sky130_fd_pr__pfet_01v8  w=5.66 l=0.5     ad=1.6414 as=1.6414 pd=11.9  ps=11.9

.ends sspd
