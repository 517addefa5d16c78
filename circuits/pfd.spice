* ==============================================================================
* pfd.spice                     Delayed-reset phase-frequency detector
* ==============================================================================
.subckt pfd REF DIV UP DN VDD VSS

* Edge flip-flops
Xref      REF  VDD reset_n VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_1
Xdiv      DIV  VDD reset_n VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_1

* Reset path
* The delay gate holds the reset off until both outputs reach full swing, to
* avoid runt pump pulses and a dead zone near zero phase error.
Xboth     UP   DN  VSS VSS VDD VDD both_n      sky130_fd_sc_hd__nand2_1
Xdelay    both_n   VSS VSS VDD VDD reset_n     sky130_fd_sc_hd__dlygate4sd1_1

.ends pfd
