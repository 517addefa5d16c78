* ==============================================================================
* vco_core.spice                Complementary cross-coupled pair with tail
* ==============================================================================
.subckt vco_core TP TN VDD VSS PB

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
XMtail TAIL  NBV   VSS   VSS  sky130_fd_pr__nfet_01v8 w=480 l=1    nf=32
+ ad=69.6  as=73.95 pd=491.6 ps=522.3

* Tail bias of its own. The tank moves by about 1.3 MHz for each mV on the
* tail gate, so the gate is not hung on the shared NB rail, whose 9 kOhm
* filter lets the switching kicks of the dividers and buffer decay over
* hundreds of ns. Eight PB units feed a diode of eight NB units (ratio 30):
* the gate then sees about 1.6 kOhm, and a kick from the tank's own start
* decays in about 12 ns.
* eight PB units, 80 uA
XMPB   NBV   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=40  l=1    nf=8
+ ad=5.8   as=6.67  pd=43.2  ps=49.7
* eight NB units as the diode
XMdio  NBV   NBV   VSS   VSS  sky130_fd_pr__nfet_01v8 w=16  l=1    nf=4
+ ad=2.32  as=3.48  pd=18.32 ps=27.48
* 3.2 pF beside the 4 pF of the tail gate: with the diode's 1.6 kOhm the
* corner is near 14 MHz, so the diode's noise is filtered above the loop
* bandwidth, and the loop takes it out below
XCnb   NBV   VSS        sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire estimate
Cw_TP  TP    VSS   5f
Cw_TN  TN    VSS   5f
.ends
