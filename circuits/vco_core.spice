* ==============================================================================
* vco_core.spice                Complementary cross-coupled pair with tail
* ==============================================================================
.subckt vco_core TP TN VDD VSS PB

* cross-coupled pairs
* 48 um keeps the tail near 0.28 V at 1.7 mA a side
XMN_p  TP    TN    TAIL  VSS  sky130_fd_pr__nfet_01v8 w=48  l=0.15 nf=8
+ ad=6.96  as=8.7   pd=50.32 ps=62.9
XMN_n  TN    TP    TAIL  VSS  sky130_fd_pr__nfet_01v8 w=48  l=0.15 nf=8
+ ad=6.96  as=8.7   pd=50.32 ps=62.9
* Low-Vt PMOS, so that both pairs conduct at rest. With the standard PMOS
* the two thresholds took the whole supply at ss, 1.71 V, -40 C, the tail sat
* in triode, and the gm at rest was below the tank's loss, so the core did not
* start from its DC state. 96 um holds the band edges of the standard pair.
XMP_p  TP    TN    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16
+ ad=13.92 as=15.66 pd=98.3  ps=110.6
XMP_n  TN    TP    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16
+ ad=13.92 as=15.66 pd=98.3  ps=110.6

* tail, 240 NB units, 3.4 mA mean while oscillating
XMtail TAIL  NBV   VSS   VSS  sky130_fd_pr__nfet_01v8 w=480 l=1    nf=32
+ ad=69.6  as=73.95 pd=491.6 ps=522.3

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* The tank gate moves the tank by about 1.3 MHz for each mV, so the gate is
* not hung on the shared NB rail, whose 9 kOhm filter lets the switching
* kicks of the dividers and buffer decay over hundreds of ns. The diode of
* eight NB units takes about 115 uA and shows the gate about 1.3 kOhm, so a
* kick from the tank's own start decays in about 10 ns.
*
* The diode is fed by two sources. The constant-gm rail alone fell to 0.66
* of its typical current at -40 C with high passives, where the tank then
* stopped. A Vgs/R reference on an n-diffusion resistor rises as it gets
* colder and spreads 7 % with the passives, against 15 % for high_po, so it
* carries most of the current. The constant-gm share rises with temperature
* and holds the tank at 125 C with low passives.

* three PB units, 30 uA
XMPB   NBV   PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=15  l=1    nf=3
+ ad=2.175 as=2.9   pd=16.16 ps=21.5

* Vgs of XMref across XRref, about 11 uA at tt
XMref  refx  refa  VSS   VSS  sky130_fd_pr__nfet_01v8 w=16  l=1    nf=4
+ ad=2.32  as=3.48  pd=18.32 ps=27.48
* Follower in its own p-well over deep n-well, body on its source. Without
* body effect the mirror above it stays in saturation at ss, 1.71 V, -40 C.
XMfol  refp  refx  refa  refa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16  as=2.32  pd=9.16  ps=18.32
XRref  refa  VSS   VSS        sky130_fd_pr__res_generic_nd w=1 l=520
XMrd   refp  refp  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
+ ad=0.58  as=1.16  pd=4.58  ps=9.16
XMrc   refx  refp  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
+ ad=0.58  as=1.16  pd=4.58  ps=9.16
* Dominant pole of the reference loop. Without it the loop rang up at 70 to
* 86 MHz at ss, 125 C with high passives (33 mV peak to peak on NBV at 1.71 V,
* about 40 MHz peak to peak on the tank at 1.3 MHz/mV). With 1 pF here the
* tail bias settles within about 50 ns of a 30 mV supply step at ss, 125 C
* (1.71 and 1.89 V).
XCref  refx  VSS        sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 8 times the reference, about 85 uA at tt, so that the tank holds 1.0 V at
* ss, 1.71 V, -40 C with every bank unit closed
XMro   NBV   refp  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=16
+ ad=4.64  as=5.22  pd=36.64 ps=41.22

* Start-up. A tenth of a PB unit into refx, so the loop cannot rest at zero
* current. The 1 uA raises the reference by about 1 %.
XMkick refx  PB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.5  l=1
+ ad=0.145 as=0.145 pd=1.58  ps=1.58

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
