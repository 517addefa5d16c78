* ==============================================================================
* bias_cgm.spice                Constant-gm bias with start-up
* ==============================================================================
.subckt bias_cgm VDD VSS PD NB PB

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* four NB units in the diode
XMN1  nbc   nbc   VSS   VSS   sky130_fd_pr__nfet_01v8 w=8    l=1 nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
* four times the diode, so gm = 1/R
XMN2  pbc   nbc   src   VSS   sky130_fd_pr__nfet_01v8 w=32   l=1 nf=16 ad=4.64  as=5.22  pd=36.64 ps=41.22
* four PB units, mirror and diode
XMP1  nbc   pbc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=20   l=1 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
XMP2  pbc   pbc   VDD   VDD   sky130_fd_pr__pfet_01v8 w=20   l=1 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* gm resistor
XR1   src   VSS   VSS   sky130_fd_pr__res_high_po_0p35 l=8.1
XR2   src   VSS   VSS   sky130_fd_pr__res_high_po_0p35 l=8.1
XR3   src   VSS   VSS   sky130_fd_pr__res_high_po_0p35 l=8.1
XR4   src   VSS   VSS   sky130_fd_pr__res_high_po_0p35 l=8.1

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* weak pull-up of about 3 uA
XMS1  kick  PD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=4       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2  kick  nbc   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=1       ad=0.58   as=0.58   pd=4.58 ps=4.58
XMS3  kick  PD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15    ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS4  pbc   kick  VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.5     ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMD1  pdb   PD    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.15    ad=0.29   as=0.29   pd=2.58 ps=2.58
XMD2  pdb   PD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.5  l=0.15    ad=0.145  as=0.145  pd=1.58 ps=1.58
XMD3  nbc   PD    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15    ad=0.29   as=0.29   pd=2.58 ps=2.58
XMD4  pbc   pdb   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1    l=0.15    ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Rail filters and decoupling
* ------------------------------------------------------------------------------
* About 10 kOhm and 4 pF with the load filter the core noise above 4 MHz.
* The gates draw no current, so the rails keep the core's DC levels.
XRN   nbc   NB    VSS   sky130_fd_pr__res_high_po_0p35 l=9
XRP   pbc   PB    VSS   sky130_fd_pr__res_high_po_0p35 l=9
XCN   NB    VSS         sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCP   PB    VDD         sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends bias_cgm
