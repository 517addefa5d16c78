* ==============================================================================
* vco_core.spice                Complementary cross-coupled pair with tail
* ==============================================================================
.subckt vco_core TP TN VDD VSS NB

* cross-coupled pairs
* 48 um keeps the tail near 0.35 V at 1.5 mA a side
XMN_p  TP    TN    TAIL  VSS  sky130_fd_pr__nfet_01v8 w=48  l=0.15 nf=8
+ ad=6.96  as=8.7   pd=50.32 ps=62.9
XMN_n  TN    TP    TAIL  VSS  sky130_fd_pr__nfet_01v8 w=48  l=0.15 nf=8
+ ad=6.96  as=8.7   pd=50.32 ps=62.9
* four times the NMOS, so the swing tops out just under VDD
XMP_p  TP    TN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=16
+ ad=27.84 as=31.32 pd=196.6 ps=221.2
XMP_n  TN    TP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=16
+ ad=27.84 as=31.32 pd=196.6 ps=221.2

* tail, 240 NB units, 3.0 mA mean while oscillating
XMtail TAIL  NBF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=480 l=1    nf=32
+ ad=69.6  as=73.95 pd=491.6 ps=522.3

* Local filter on the tail gate. The shared NB rail carries the switching
* kicks of the pumps and pulser, and the tank moves by about 2 MHz for each
* percent of tail current, so the kicks must not reach this gate.
* 20 kOhm and 2 pF with the tail gate, corner near 1.5 MHz
XRnb   NB    NBF   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XCnb   NBF   VSS        sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire estimate
Cw_TP  TP    VSS   5f
Cw_TN  TN    VSS   5f
.ends
