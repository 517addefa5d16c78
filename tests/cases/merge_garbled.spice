* a transistor line that lost its source node
.subckt broken A G VSS
X0 A G VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
