* ==============================================================================
* d2s.spice                     CML to CMOS converter
* ==============================================================================
.subckt d2s INP INN OUT VDD VSS

* ------------------------------------------------------------------------------
* Tail bias of its own
* ------------------------------------------------------------------------------
* A kit resistor from VDD sets the tail, not the constant-gm rail. That rail
* fell to 0.68 of its typical current at ss, 1.71 V and -40 C, and the output
* then stayed under the inverter's trip point at 1.25 GHz. The resistor feed
* spreads from 0.81 (ss_hot) to 1.24 (ff_cold) of typical.
* about 45 kOhm, 22 uA at tt
* the same kind as the divider loads
XRbias  nbd     VDD     VSS     sky130_fd_pr__res_high_po_0p35 l=45
* two NB units as the diode, ratio 12 to the tail
XMdio   nbd     nbd     VSS     VSS sky130_fd_pr__nfet_01v8 w=4  l=1         ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
* input pair
Xtail   tail    nbd     VSS     VSS sky130_fd_pr__nfet_01v8 w=40 l=1    nf=4 ad=5.8  as=8.7  pd=41.16 ps=61.74  $ 220 uA at tt
Xinp    left    INP     tail    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
Xinn    right   INN     tail    VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58

* Both branches are mirrored out at twice their current and subtracted at
* sum, which swings rail to rail although the CML inputs sit near 1.5 V.
* The pull-down passes two mirrors and is the slower edge. The loads are
* 6 um so that the pair's drains stay above 0.6 V at ss and -40 C.
Xpleft  left    left    VDD     VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpright right   right   VDD     VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpcopy  copy    left    VDD     VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15      ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpsum   sum     right   VDD     VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15      ad=3.48 as=3.48 pd=24.58 ps=24.58
Xncopy  copy    copy    VSS     VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
Xnsum   sum     copy    VSS     VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58

* output inverter
Xnout   OUT     sum     VSS     VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58
Xpout   OUT     sum     VDD     VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ high trip offsets the slower pull-down
.ends
