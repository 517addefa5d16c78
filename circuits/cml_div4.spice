* ==============================================================================
* cml_div4.spice                CML divide-by-4 on the tank
* ==============================================================================
.subckt cml_div4 INP INN OUTP OUTN VDD VSS PB

* ------------------------------------------------------------------------------
* Tail bias of its own
* ------------------------------------------------------------------------------
* A kit resistor from VDD feeds the diode instead of the constant-gm rail,
* whose current goes as 1/(mu R^2) and so made the swing I*R follow 1/(mu R).
* At ss, 1.71 V, 125 C with low passives that rail gave the divider 4.19 mA.
* The clock pairs load the tank, and their capacitance follows the tail
* current, so the tank moves by about 1 MHz for each mV on these tails. A
* local diode lets the kick of the tails' switching on their gates decay in
* about 7 ns, where a shared rail behind its filter would take hundreds.
* PB stays in the port list for the parent decks and is not used here.
* about 10 kOhm, 100 uA at tt, the same kind as the loads
XRbias   NBD        VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=9.3
* ten NB units as the diode, ratio 27 to the 2.7 mA of the four tails
XMdio    NBD        NBD        VSS        VSS sky130_fd_pr__nfet_01v8     w=20   l=1    nf=4  ad=2.9   as=4.35  pd=22.9  ps=34.35
* 2 pF beside the 4.6 pF of the tail gates, in two units under the kit's
* 30 um limit
XCnb0    NBD        VSS                   sky130_fd_pr__cap_mim_m3_1 w=30 l=17
XCnb1    NBD        VSS                   sky130_fd_pr__cap_mim_m3_1 w=30 l=17

* ------------------------------------------------------------------------------
* Stage 1, tank to 2.5 GHz
* ------------------------------------------------------------------------------
* The clock pairs sit at the tank common mode of 0.9 V, which leaves the tails
* only 0.15 to 0.4 V. Near each input crossing the tail drops out of
* saturation, and this notch limits the lowest input frequency.

* master
Xtail1   tail_1     NBD         VSS        VSS sky130_fd_pr__nfet_01v8     w=150  l=1    nf=10 ad=21.75 as=26.1  pd=152.9 ps=183.5  $ 750 uA
Xclk1    track_1    INP        tail_1     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58  $ wide for tail headroom, sets the tank load
Xclkb1   hold_1     INN        tail_1     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdp1     master1_n  slave1_n   track_1    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdn1     master1_p  slave1_p   track_1    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xhp1     master1_n  master1_p  hold_1     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58  $ gm*R about 3, so the hold regenerates
Xhn1     master1_p  master1_n  hold_1     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58
* 830 Ohm loads
Xr1p0    master1_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1p1    master1_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1n0    master1_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1n1    master1_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7

* slave
Xtail2   tail_2     NBD         VSS        VSS sky130_fd_pr__nfet_01v8     w=150  l=1    nf=10 ad=21.75 as=26.1  pd=152.9 ps=183.5
Xclk2    track_2    INN        tail_2     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xclkb2   hold_2     INP        tail_2     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdp2     slave1_n   master1_p  track_2    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdn2     slave1_p   master1_n  track_2    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xhp2     slave1_n   slave1_p   hold_2     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58
Xhn2     slave1_p   slave1_n   hold_2     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58
* The slave's output clocks stage 2. With 553 Ohm loads its swing of 1.1 V
* differential peak-to-peak left stage 2 running free at about 3.8 GHz at
* ss, 125 C and low passives, where its latches toggled again inside the
* slow clock crossings. 830 Ohm raises it to 1.3 V, and stage 2 then
* follows its clock.
Xr2p0    slave1_p   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2p1    slave1_p   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2n0    slave1_n   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2n1    slave1_n   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7

* ------------------------------------------------------------------------------
* Stage 2, 2.5 GHz to 1.25 GHz
* ------------------------------------------------------------------------------
* master
Xtail3   tail_3     NBD         VSS        VSS sky130_fd_pr__nfet_01v8     w=120  l=1    nf=10 ad=17.4  as=20.88 pd=122.9 ps=147.5  $ 600 uA, 1.25 GHz needs less
Xclk3    track_3    slave1_p   tail_3     VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xclkb3   hold_3     slave1_n   tail_3     VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xdp3     master2_n  OUTN       track_3    VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xdn3     master2_p  OUTP       track_3    VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xhp3     master2_n  master2_p  hold_3     VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15       ad=2.9   as=2.9   pd=20.58 ps=20.58
Xhn3     master2_p  master2_n  hold_3     VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15       ad=2.9   as=2.9   pd=20.58 ps=20.58
* 830 Ohm loads
Xr3p0    master2_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr3p1    master2_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr3n0    master2_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr3n1    master2_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7

* slave
Xtail4   tail_4     NBD         VSS        VSS sky130_fd_pr__nfet_01v8     w=120  l=1    nf=10 ad=17.4  as=20.88 pd=122.9 ps=147.5
Xclk4    track_4    slave1_n   tail_4     VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xclkb4   hold_4     slave1_p   tail_4     VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xdp4     OUTN       master2_p  track_4    VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xdn4     OUTP       master2_n  track_4    VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15       ad=1.74  as=1.74  pd=12.58 ps=12.58
Xhp4     OUTN       OUTP       hold_4     VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15       ad=2.9   as=2.9   pd=20.58 ps=20.58
Xhn4     OUTP       OUTN       hold_4     VSS sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15       ad=2.9   as=2.9   pd=20.58 ps=20.58
* 830 Ohm loads
Xr4p0    OUTP       VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr4p1    OUTP       VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr4n0    OUTN       VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr4n1    OUTN       VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7

.ends
