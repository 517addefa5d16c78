* ==============================================================================
* cml_buffer.spice              CML output stage from the tank
* ==============================================================================
.subckt cml_buffer TP TN OUTP OUTN VDD VSS PB

* Tail bias of its own. A kit resistor from VDD feeds the diode instead of
* the constant-gm rail, so the swing I*R follows the supply and not 1/(mu R).
* The pair loads the tank and its capacitance follows the tail current, and
* the local diode lets the kick of the tail's switching on its gate decay in
* about 5 ns. PB stays in the port list for the parent decks and is not used.
* about 6.4 kOhm, 160 uA at tt, the same kind as the loads
XRbias NBD    VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=5.4
* sixteen NB units as the diode, ratio 25 to the 4 mA tail
XMdio  NBD    NBD    VSS    VSS sky130_fd_pr__nfet_01v8 w=32   l=1    nf=8  ad=4.64  as=5.22  pd=36.64 ps=41.22

* pair and tail
Xtail    tail   NBD    VSS    VSS sky130_fd_pr__nfet_01v8 w=800  l=1    nf=40 ad=116   as=121.8 pd=811.6 ps=852.2  $ 4 mA
Xinp     OUTN   TP     tail   VSS sky130_fd_pr__nfet_01v8 w=20   l=0.15       ad=5.8   as=5.8   pd=40.58 ps=40.58  $ keeps the tail near saturation at 0.9 V input
Xinn     OUTP   TN     tail   VSS sky130_fd_pr__nfet_01v8 w=20   l=0.15       ad=5.8   as=5.8   pd=40.58 ps=40.58

* 183 Ohm loads
Xrp0     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp1     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp2     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp3     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp4     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp5     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp6     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrp7     OUTP   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn0     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn1     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn2     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn3     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn4     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn5     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn6     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
Xrn7     OUTN   VDD    VSS    sky130_fd_pr__res_high_po_0p35 l=0.5
.ends
