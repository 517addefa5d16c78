* ==============================================================================
* d2s.spice                     CML to CMOS converter
* ==============================================================================
.subckt d2s INP INN OUT VDD VSS NB

* input pair
Xtail   tail    NB      VSS     VSS sky130_fd_pr__nfet_01v8 w=40 l=1    nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74  $ 200 uA from NB
Xinp    left    INP     tail    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
Xinn    right   INN     tail    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58

* Both branches are mirrored out at twice their current and subtracted at
* sum, which swings rail to rail although the CML inputs sit near 1.5 V.
* The pull-down passes two mirrors and is the slower edge.
Xpleft  left    left    VDD     VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58
Xpright right   right   VDD     VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58
Xpcopy  copy    left    VDD     VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
Xpsum   sum     right   VDD     VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
Xncopy  copy    copy    VSS     VSS sky130_fd_pr__nfet_01v8 w=2  l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58
Xnsum   sum     copy    VSS     VSS sky130_fd_pr__nfet_01v8 w=2  l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58

* output inverter
Xnout   OUT     sum     VSS     VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58
Xpout   OUT     sum     VDD     VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ high trip offsets the slower pull-down
.ends
