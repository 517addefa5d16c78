* ==============================================================================
* varactor.spice                Inversion-mode MOS varactor, AC-coupled
* ==============================================================================
.subckt varactor TP TN VTUNE VB VDD VSS

* Two pairs with gates 0.7 V apart spread the inversion step over the window,
* so the gain stays flat from 0.65 to 1.15 V and the reach spans the pump
* compliance of 0.35 to 1.45 V.

* gate bias ladder, 1.41 um wide so it takes 26 uA: the oscillator's start
* kicks VBH and VBL through the gate resistors, and at this width they settle
* in about 15 ns; the 0.35 um ladder took 80 ns and moved the tank meanwhile
XR1    VDD  VBH  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=0.53
XR2    VBH  VB   VSS  sky130_fd_pr__res_xhigh_po_1p41 l=9.24
XR3    VB   VBL  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=9.24
XR4    VBL  VSS  VSS  sky130_fd_pr__res_xhigh_po_1p41 l=28.5
XCvbh  VBH  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCvbl  VBL  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* coupling
XCc_ph TP   G_ph sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_nh TN   G_nh sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_pl TP   G_pl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc_nl TN   G_nl sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias
XRg_ph VBH  G_ph VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3
XRg_nh VBH  G_nh VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3
XRg_pl VBL  G_pl VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3
XRg_nl VBL  G_nl VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3

* varactor pairs
XMV_ph VTUNE G_ph VTUNE VSS sky130_fd_pr__nfet_01v8 w=11.5 l=0.5 nf=2
+ ad=1.668 as=3.335 pd=12.08 ps=24.16
XMV_nh VTUNE G_nh VTUNE VSS sky130_fd_pr__nfet_01v8 w=11.5 l=0.5 nf=2
+ ad=1.668 as=3.335 pd=12.08 ps=24.16
XMV_pl VTUNE G_pl VTUNE VSS sky130_fd_pr__nfet_01v8 w=11.5 l=0.5 nf=2
+ ad=1.668 as=3.335 pd=12.08 ps=24.16
XMV_nl VTUNE G_nl VTUNE VSS sky130_fd_pr__nfet_01v8 w=11.5 l=0.5 nf=2
+ ad=1.668 as=3.335 pd=12.08 ps=24.16
.ends
