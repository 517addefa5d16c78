* ==============================================================================
* window_comp.spice             Tuning-voltage window comparators
* ==============================================================================
.subckt window_comp VTUNE HI LO VMID VDD VSS NB PB

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------
* About 50 uA, so VMID can preset the filter within a microsecond. HI trips
* near 0.60 and LO near 0.385 of VDD, not symmetric about VMID, so HI stays
* below 1.15 V at 1.89 V and LO above 0.65 V at 1.71 V. The short middle
* segments are trimmed for the end resistance of each poly piece.
XRL1  VDD   vhigh VSS   sky130_fd_pr__res_high_po_0p35 l=13.36
XRL2  vhigh VMID  VSS   sky130_fd_pr__res_high_po_0p35 l=2.79
XRL3  VMID  vlow  VSS   sky130_fd_pr__res_high_po_0p35 l=3.17
XRL4  vlow  VSS   VSS   sky130_fd_pr__res_high_po_0p35 l=12.98

XCTH  vhigh VSS         sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCTM  VMID  VSS         sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCTL  vlow  VSS         sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Isolated copy of VTUNE
* ------------------------------------------------------------------------------
* about 150 ns, so comparator kickback stays off the loop filter
XRI   VTUNE sense VSS   sky130_fd_pr__res_xhigh_po_0p35 l=20
XCI   sense VSS         sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------------------------
* HI comparator
* ------------------------------------------------------------------------------
* half an NB unit
XMHT  htail NB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1 l=1      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH1  hout  sense htail VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMH2  hdiode vhigh htail VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMHD  hdiode hdiode VDD VDD   sky130_fd_pr__pfet_01v8 w=2 l=1      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHM  hout  hdiode VDD  VDD   sky130_fd_pr__pfet_01v8 w=2 l=1      ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis, a quarter more sense width while HI is asserted
XMHX  hextra sense htail VSS  sky130_fd_pr__nfet_01v8 w=1 l=1      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS  hout  HI    hextra VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMHIN HI    hout  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHIP HI    hout  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* LO comparator
* ------------------------------------------------------------------------------
* A tail would leave no headroom at 0.65 V, so the pair is pseudo-differential
* with grounded sources. Matched devices still trip at vlow, and the mirror
* caps the current on the sense side.
XML1  lout  sense VSS   VSS   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XML2  ldiode vlow VSS   VSS   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMLD  ldiode ldiode VDD VDD   sky130_fd_pr__pfet_01v8 w=2 l=1      ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLM  lout  ldiode VDD  VDD   sky130_fd_pr__pfet_01v8 w=2 l=1      ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis, 15% more reference while LO is asserted
XMLX  lextra vlow VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.6 l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMLS  ldiode LO   lextra VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMLIN lob   lout  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLIP lob   lout  VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLON LO    lob   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLOP LO    lob   VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends window_comp
