* ==============================================================================
* cml_div4.spice                CML divide-by-4 on the tank
* ==============================================================================
.subckt cml_div4 INP INN OUTP OUTN VDD VSS PB

* ------------------------------------------------------------------------------
* Tail bias of its own
* ------------------------------------------------------------------------------
* The clock pairs load the tank, and their capacitance follows the tail
* current, so the tank moves by about 1 MHz for each mV on these tails. The
* tails' own switching kicks their gates, and on the shared NB rail such a
* kick decays through its 9 kOhm filter over hundreds of ns. A local diode
* lets it decay in about 7 ns instead.
* ten PB units, 100 uA
XMPB     NBD        PB         VDD        VDD sky130_fd_pr__pfet_01v8     w=50   l=1    nf=10 ad=7.25  as=8.7   pd=52.9  ps=63.5
* ten NB units as the diode, ratio 27 to the 2.7 mA of the four tails
XMdio    NBD        NBD        VSS        VSS sky130_fd_pr__nfet_01v8     w=20   l=1    nf=4  ad=2.9   as=4.35  pd=22.9  ps=34.35
* 2 pF beside the 4.6 pF of the tail gates
XCnb     NBD        VSS                   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ------------------------------------------------------------------------------
* Stage 1, tank to 2.5 GHz
* ------------------------------------------------------------------------------
* The clock pairs sit at the tank common mode of 0.9 V, which leaves the tails
* only 0.15 to 0.4 V. Near each input crossing the tail drops out of
* saturation, and this notch sets the lowest input frequency (about 2 GHz).

* master
Xtail1   tail_1     NBD         VSS        VSS sky130_fd_pr__nfet_01v8     w=150  l=1    nf=10 ad=21.75 as=26.1  pd=152.9 ps=183.5  $ 750 uA
Xclk1    track_1    INP        tail_1     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58  $ wide for tail headroom, sets the tank load
Xclkb1   hold_1     INN        tail_1     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdp1     master1_n  slave1_n   track_1    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdn1     master1_p  slave1_p   track_1    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xhp1     master1_n  master1_p  hold_1     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58  $ gm*R about 2, so the hold regenerates
Xhn1     master1_p  master1_n  hold_1     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58
* 553 Ohm loads
Xr1p0    master1_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1p1    master1_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1p2    master1_p  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1n0    master1_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1n1    master1_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr1n2    master1_n  VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7

* slave
Xtail2   tail_2     NBD         VSS        VSS sky130_fd_pr__nfet_01v8     w=150  l=1    nf=10 ad=21.75 as=26.1  pd=152.9 ps=183.5
Xclk2    track_2    INN        tail_2     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xclkb2   hold_2     INP        tail_2     VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdp2     slave1_n   master1_p  track_2    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xdn2     slave1_p   master1_n  track_2    VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
Xhp2     slave1_n   slave1_p   hold_2     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58
Xhn2     slave1_p   slave1_n   hold_2     VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15       ad=3.48  as=3.48  pd=24.58 ps=24.58
* 553 Ohm loads
Xr2p0    slave1_p   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2p1    slave1_p   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2p2    slave1_p   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2n0    slave1_n   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2n1    slave1_n   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7
Xr2n2    slave1_n   VDD        VSS        sky130_fd_pr__res_high_po_0p35 l=0.7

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

* ------------------------------------------------------------------------------
* Routing
* ------------------------------------------------------------------------------
Cw_slave1_p  slave1_p   VSS  2f  $ wire estimate
Cw_slave1_n  slave1_n   VSS  2f  $ wire estimate
Cw_OUTP      OUTP       VSS  2f  $ wire estimate
Cw_OUTN      OUTN       VSS  2f  $ wire estimate
.ends
