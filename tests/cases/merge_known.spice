* two fingers of one device, the second drawn with drain and source swapped
.subckt pair A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=2 ps=8 w=3 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=4 pd=10 as=0.5 ps=5 w=3
+ l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=0 ps=0 w=3 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=3 l=0.3
X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=0.7
C0 A VSS 1.5f
.ends
