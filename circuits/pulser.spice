* ==============================================================================
* pulser.spice                  Sample clock and pump pulse
* ==============================================================================
.subckt pulser REF SCLK PUL PULB VDD VSS NB PB

* ------------------------------------------------------------------------------
* Sample clock
* ------------------------------------------------------------------------------
XMAN  refb       REF        VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMAP  refb       REF        VDD        VDD        sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMBN  predrive   refb       VSS        VSS        sky130_fd_pr__nfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMBP  predrive   refb       VDD        VDD        sky130_fd_pr__pfet_01v8     w=3.36 l=0.15      ad=0.9744 as=0.9744 pd=7.3   ps=7.3
* a sharp falling edge keeps both samplers opening at the same instant
XMCN  SCLK       predrive   VSS        VSS        sky130_fd_pr__nfet_01v8     w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16
XMCP  SCLK       predrive   VDD        VDD        sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------
* five times the threshold current
XMRS  ramp       PB         VDD        VDD        sky130_fd_pr__pfet_01v8     w=12.5 l=0.5  nf=2 ad=1.8125 as=3.625  pd=13.08 ps=26.16
XCR   ramp       VSS                              sky130_fd_pr__cap_mim_m3_1  w=7.15 l=7.15
XMRR  ramp       refb       VSS        VSS        sky130_fd_pr__nfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* The pulse runs between two taps of one ladder, so Tp = C*Rb*Iref/Iramp and
* the comparator delays cancel.
XMFS  high       PB         VDD        VDD        sky130_fd_pr__pfet_01v8     w=2.5  l=0.5       ad=0.725  as=0.725  pd=5.58  ps=5.58
XRB   high       low        VSS                   sky130_fd_pr__res_high_po_0p35 l=13.4
XRA   low        VSS        VSS                   sky130_fd_pr__res_high_po_0p35 l=12.6
* ladder decoupling against comparator kickback
XCFH  high       VSS                              sky130_fd_pr__cap_mim_m3_1  w=7    l=7
XCFL  low        VSS                              sky130_fd_pr__cap_mim_m3_1  w=7    l=7

* ------------------------------------------------------------------------------
* Start comparator
* ------------------------------------------------------------------------------
XMST  starttail  PB         VDD        VDD        sky130_fd_pr__pfet_01v8     w=15   l=1    nf=3 ad=2.9    as=2.9    pd=21.16 ps=21.16
XMSA  startdiode ramp       starttail  VDD        sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58
XMSB  started    low        starttail  VDD        sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58
XMSD  startdiode startdiode VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSO  started    startdiode VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN  startb     started    VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP  startb     started    VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Stop comparator
* ------------------------------------------------------------------------------
XMET  stoptail   PB         VDD        VDD        sky130_fd_pr__pfet_01v8     w=15   l=1    nf=3 ad=2.9    as=2.9    pd=21.16 ps=21.16
XMEA  stopdiode  ramp       stoptail   VDD        sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58
XMEB  stopped    high       stoptail   VDD        sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58
XMED  stopdiode  stopdiode  VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMEO  stopped    stopdiode  VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMEN  stopb      stopped    VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMEP  stopb      stopped    VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMFN  stop       stopb      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFP  stop       stopb      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Pulse gate
* ------------------------------------------------------------------------------
XMGA  PUL        startb     VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMGB  PUL        stop       VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMGC  pullup     startb     VDD        VDD        sky130_fd_pr__pfet_01v8     w=3.36 l=0.15      ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMGD  PUL        stop       pullup     VDD        sky130_fd_pr__pfet_01v8     w=3.36 l=0.15      ad=0.9744 as=0.9744 pd=7.3   ps=7.3
XMPN  PULB       PUL        VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPP  PULB       PUL        VDD        VDD        sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94

.ends pulser
