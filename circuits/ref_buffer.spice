* ==============================================================================
* ref_buffer.spice              Reference receiver and driver
* ==============================================================================
.subckt ref_buffer REF_IN REF VDD VSS

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
* threshold near VDD/2 to keep the duty cycle
XM1N  in1   REF_IN VSS  VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM1P  in1   REF_IN VDD  VDD   sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* ------------------------------------------------------------------------------
* Sharpening and driver
* ------------------------------------------------------------------------------
XM2N  in2   in1   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM2P  in2   in1   VDD   VDD   sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XM3N  in3   in2   VSS   VSS   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XM3P  in3   in2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XM4N  REF   in3   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4P  REF   in3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=12   l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* wire estimate
Cw_in3 in3  VSS   2f
* wire estimate
Cw_REF REF  VSS   5f

.ends ref_buffer
