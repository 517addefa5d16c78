* ==============================================================================
* fll_cp.spice                  Frequency-loop steering charge pump
* ==============================================================================
.subckt fll_cp UPO DNO FB VTUNE VDD VSS NB PB

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
XMUIN upob  UPO   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMUIP upob  UPO   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMDIN dnob  DNO   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDIP dnob  DNO   VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
* The VTUNE switches move one inverter ahead of the clamp switches, so each
* pulse makes before it breaks on the way in and breaks first on the way out,
* and the charge of a floating source node never reaches VTUNE.
XMUTN upt   upob  VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMUTP upt   upob  VDD   VDD   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

XMFIN fbb   FB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFIP fbb   FB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Local quarter-density bias
* ------------------------------------------------------------------------------
* The sources run at a quarter of the NB and PB densities, which halves their
* saturation voltage and keeps them in compliance up to 1.45 V at 1.71 V.
XMRN  pbl   NB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=4   l=1 nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16
* diodes trimmed 2% for their drain voltage against the sources at 0.9 V
XMRD  pbl   pbl   VDD   VDD   sky130_fd_pr__pfet_01v8 w=39  l=1 nf=8  ad=5.655 as=7.069 pd=41.32  ps=51.65
XMRP  nbl   PB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=10  l=1 nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
XMRE  nbl   nbl   VSS   VSS   sky130_fd_pr__nfet_01v8 w=16.2 l=1 nf=4 ad=2.349 as=3.524 pd=17.36  ps=26.04

* ------------------------------------------------------------------------------
* Current sources, 50 uA plus 150 uA in fallback
* ------------------------------------------------------------------------------
XMUS  upc   pbl   VDD   VDD   sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5  as=15.95 pd=105.8  ps=116.4
XMUX  upc   upg   VDD   VDD   sky130_fd_pr__pfet_01v8 w=300 l=1 nf=60 ad=43.5  as=44.95 pd=317.4  ps=328
XMDS  dnc   nbl   VSS   VSS   sky130_fd_pr__nfet_01v8 w=40  l=1 nf=8  ad=5.8   as=7.25  pd=42.32  ps=52.9
XMDX  dnc   dng   VSS   VSS   sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4  as=18.85 pd=127    ps=137.5

* The fallback sources are switched at the gate, since a source switch
* degenerates them by a process-dependent amount.
XMUGN upg   FB    pbl   VSS   sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMUGP upg   fbb   pbl   VDD   sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMUGO upg   FB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMDGN dng   FB    nbl   VSS   sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMDGP dng   fbb   nbl   VDD   sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMDGO dng   fbb   VSS   VSS   sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Steering and dummy switches
* ------------------------------------------------------------------------------
XMUV  VTUNE upob  upc   VDD   sky130_fd_pr__pfet_01v8 w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMUC  clamp upt   upc   VDD   sky130_fd_pr__pfet_01v8 w=8   l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMDV  VTUNE DNO   dnc   VSS   sky130_fd_pr__nfet_01v8 w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDC  clamp dnob  dnc   VSS   sky130_fd_pr__nfet_01v8 w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

* half-size, shorted, on the opposite phase to cancel channel charge
XMUD  VTUNE upt   VTUNE VDD   sky130_fd_pr__pfet_01v8 w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMDD  VTUNE dnob  VTUNE VSS   sky130_fd_pr__nfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Clamp amplifier
* ------------------------------------------------------------------------------
XMAT  atail NB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=2   l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
XMAA  adiode clamp atail VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMAB  aout  VTUNE atail VSS   sky130_fd_pr__nfet_01v8 w=8   l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMAD  adiode adiode VDD VDD   sky130_fd_pr__pfet_01v8 w=4   l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
XMAM  aout  adiode VDD  VDD   sky130_fd_pr__pfet_01v8 w=4   l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58

* The class-A sink must absorb the whole UP current while DNO is high.
XMAO  clamp aout  VDD   VDD   sky130_fd_pr__pfet_01v8 w=40  l=0.15 nf=4 ad=5.8 as=8.7  pd=41.16  ps=61.74
XMAS  clamp nbl   VSS   VSS   sky130_fd_pr__nfet_01v8 w=48  l=1 nf=8  ad=6.96  as=8.7   pd=50.32  ps=62.9
XMAX  clamp dng   VSS   VSS   sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6  ps=149.2

XCM   aout  clamp       sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCL   clamp VSS         sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends fll_cp
