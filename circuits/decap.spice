* ==============================================================================
* decap.spice                   Supply decoupling between VDD and VSS
* ==============================================================================
.subckt decap VDD VSS

* The IP's VDD comes in through a bond wire of about 1 nH. The pulser, the
* SSCP and the dividers draw their current in pulses each reference and tank
* cycle, and the oscillator's tail at twice the tank frequency, so without an
* on-chip store the supply rings with the pad and the blocks' own capacitance,
* damped by little more than the wire's 0.1 Ohm. 51.6 pF in all (16 units of
* 3.2 pF), as MIM on metal 3 and 4 over the pump, filter and bias blocks,
* about 26000 um2.
* Half of it bypasses the fast pulses directly: 25.6 pF is about 1.2 Ohm at
* 5 GHz. The other half sits behind about 3 Ohm, near the sqrt(L/C) of the
* bond wire with the whole store (4.4 Ohm), so the resonance near 700 MHz is
* damped rather than left ringing for tens of ns.
XCd0  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd1  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd2  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd3  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd4  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd5  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd6  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCd7  VDD  VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* damped half: 48 Ohm/sq poly, 1.2 um long and 20 um wide, about 2.9 Ohm
XRd   VDD  damp  sky130_fd_pr__res_generic_po w=20 l=1.2
XCs0  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs1  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs2  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs3  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs4  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs5  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs6  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCs7  damp VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
