* ==============================================================================
* bank_coarse.spice             Six-bit binary MIM bank
* ==============================================================================
.subckt bank_coarse TP TN C0 C1 C2 C3 C4 C5 VDD VSS

* Each bit is a pair of MIM capacitors with an NMOS switch between them. The
* switch junctions set the off-state capacitance at about half of the on
* state, which together with the fixed capacitor places the bands at 4.55 to
* 5.50 GHz. While a bit is low its plates are held through resistors at the
* idle rail, 0.72 of VDD, to keep the junctions reverse biased. The rail
* sits below VDD because plates held at VDD peaked near 2.35 V on the swing
* at ff_cold, against a switch gate at 0 V, and the thin oxide must stay
* under 1.95 V. The lower bits are sized a few percent up to offset the
* resistor and inverter load that every bit carries alike. The plate
* resistors are 29 kOhm: the oscillator's start lifts the tank's common mode
* by about 0.2 V and kicks every plate, and the top bit's plates then settle
* in about 12 ns, where 110 kOhm took about 50 ns and moved the tank by
* several MHz.

* ------------------------------------------------------------------------------
* Idle plate rail
* ------------------------------------------------------------------------------
* 1.41 um resistors, 69 uA at tt: about 5 kOhm beside 3.2 pF, so the rail
* takes back the plates' start kick with a time constant near 17 ns
XRidle_top    VDD   IDLE  VSS   sky130_fd_pr__res_xhigh_po_1p41 l=5
XRidle_bottom IDLE  VSS   VSS   sky130_fd_pr__res_xhigh_po_1p41 l=12.7
XCidle        IDLE  VSS         sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ------------------------------------------------------------------------------
* Bits
* ------------------------------------------------------------------------------
* fixed tank capacitance
XCfixed  TP   TN    sky130_fd_pr__cap_mim_m3_1 w=4.67 l=4.67

* bit 0
XC0_p   TP   A0    sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
XC0_n   TN   B0    sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
* 40 um a unit for a switch Q above 100
XS0     A0   C0    B0    VSS   sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16
XI0     C0   VSS   VSS   VDD   IDLE  C0B  sky130_fd_sc_hd__inv_1
XRa0    A0   C0B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
XRb0    B0   C0B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4

* bit 1
XC1_p   TP   A1    sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
XC1_n   TN   B1    sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37
XS1     A1   C1    B1    VSS   sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.7
XI1     C1   VSS   VSS   VDD   IDLE  C1B  sky130_fd_sc_hd__inv_1
XRa1    A1   C1B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
XRb1    B1   C1B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4

* bit 2
XC2_p   TP   A2    sky130_fd_pr__cap_mim_m3_1 w=6.20 l=6.20
XC2_n   TN   B2    sky130_fd_pr__cap_mim_m3_1 w=6.20 l=6.20
XS2     A2   C2    B2    VSS   sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=8
+ ad=23.2 as=29 pd=162.3 ps=202.9
XI2     C2   VSS   VSS   VDD   IDLE  C2B  sky130_fd_sc_hd__inv_1
XRa2    A2   C2B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
XRb2    B2   C2B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4

* bit 3
XC3_p   TP   A3    sky130_fd_pr__cap_mim_m3_1 w=8.78 l=8.78
XC3_n   TN   B3    sky130_fd_pr__cap_mim_m3_1 w=8.78 l=8.78
XS3     A3   C3    B3    VSS   sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=16
+ ad=46.4 as=52.2 pd=324.6 ps=365.2
XI3     C3   VSS   VSS   VDD   IDLE  C3B  sky130_fd_sc_hd__inv_1
XRa3    A3   C3B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
XRb3    B3   C3B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4

* bit 4
XC4_p   TP   A4    sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
XC4_n   TN   B4    sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43
XS4     A4   C4    B4    VSS   sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=32
+ ad=92.8 as=98.6 pd=649.3 ps=689.9
XI4     C4   VSS   VSS   VDD   IDLE  C4B  sky130_fd_sc_hd__inv_1
XRa4    A4   C4B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
XRb4    B4   C4B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4

* bit 5
XC5_p   TP   A5    sky130_fd_pr__cap_mim_m3_1 w=17.50 l=17.50
XC5_n   TN   B5    sky130_fd_pr__cap_mim_m3_1 w=17.50 l=17.50
XS5     A5   C5    B5    VSS   sky130_fd_pr__nfet_01v8 w=1280 l=0.15 nf=64
+ ad=185.6 as=191.4 pd=1299 ps=1339
XI5     C5   VSS   VSS   VDD   IDLE  C5B  sky130_fd_sc_hd__inv_1
XRa5    A5   C5B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
XRb5    B5   C5B   VSS   sky130_fd_pr__res_xhigh_po_0p35 l=4
.ends
