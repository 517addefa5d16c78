* ==============================================================================
* sscp.spice                    Sub-sampling charge pump
* ==============================================================================
.subckt sscp VSP VSN PUL PULB EN VTUNE VDD VSS NB PB

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* The pair's sources sit only about 0.12 V above VSS at a 0.9 V input, so the
* tails run at a quarter of the NB density to stay saturated there.
XMBP  tailgate    PB          VDD         VDD         sky130_fd_pr__pfet_01v8     w=5    l=1         ad=1.45   as=1.45   pd=10.58 ps=10.58
XMBD  tailgate    tailgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=8    l=1    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
* 45 uA tail, 36/8 of the 10 uA leg. A clamp that holds the dummy node
* takes away the gain that the pump node's offset used to add, by 0 to 10 %
* across the corners, and this tail splits the difference.
XMTP  tail        tailgate    tailsource  VSS         sky130_fd_pr__nfet_01v8     w=36   l=1    nf=4 ad=5.22   as=7.83   pd=37.16 ps=55.74
XMTC  clamptail   tailgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=32   l=1    nf=8 ad=4.64   as=5.8    pd=34.32 ps=42.9

* Enable cuts only the transconductor's tail. The clamp amplifier runs
* while the pump is off, so the pump node rests at VTUNE through the dummy
* path and the first pulse after enable shares no charge with C2.
* 4 um drops about 5 mV at the 45 uA tail
XMEN  tailsource  EN          VSS         VSS         sky130_fd_pr__nfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58
XMOP  mirror      EN          VDD         VDD         sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
* NB density at L=1, so gm follows the bias core
XMIP  pump        VSP         tail        VSS         sky130_fd_pr__nfet_01v8     w=4.5  l=1         ad=1.305  as=1.305  pd=9.58  ps=9.58
XMIN  mirror      VSN         tail        VSS         sky130_fd_pr__nfet_01v8     w=4.5  l=1         ad=1.305  as=1.305  pd=9.58  ps=9.58
* short mirror to settle within the hold
XMPD  mirror      mirror      VDD         VDD         sky130_fd_pr__pfet_01v8     w=5.66 l=0.5       ad=1.6414 as=1.6414 pd=11.9  ps=11.9
XMPO  pump        mirror      VDD         VDD         sky130_fd_pr__pfet_01v8     w=5.66 l=0.5       ad=1.6414 as=1.6414 pd=11.9  ps=11.9

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
XMSN  pump        PUL         VTUNE       VSS         sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMSP  pump        PULB        VTUNE       VDD         sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMDN  pump        PULB        dummy       VSS         sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDP  pump        PUL         dummy       VDD         sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* half-size dummies take back the switch charge
XMHN  VTUNE       PULB        VTUNE       VSS         sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMHP  VTUNE       PUL         VTUNE       VDD         sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Clamp amplifier
* ------------------------------------------------------------------------------
* Symmetrical OTA holding the dummy node at VTUNE. The pump sinks or sources
* up to 45 uA there between pulses, so the output branches idle at about
* 160 uA and the pair runs in weak inversion for gm. The steering and dummy
* switches are matched, so the pump node carries the same switch drop before
* and during the pulse.
XMAI  ampin       VTUNE       clamptail   VSS         sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=8 ad=5.8    as=7.25   pd=42.32 ps=52.9
XMAF  ampfb       dummy       clamptail   VSS         sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=8 ad=5.8    as=7.25   pd=42.32 ps=52.9
XMAD  ampin       ampin       VDD         VDD         sky130_fd_pr__pfet_01v8     w=8    l=0.5  nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XMAE  ampfb       ampfb       VDD         VDD         sky130_fd_pr__pfet_01v8     w=8    l=0.5  nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XMAG  sinkgate    ampfb       VDD         VDD         sky130_fd_pr__pfet_01v8     w=8    l=0.5  nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16
XMNG  sinkgate    sinkgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=2    l=0.5       ad=0.58   as=0.58   pd=4.58  ps=4.58

* 9:1 and 7:1 rather than equal ratios, to cancel the offset from the
* drain voltages of the two output mirrors
XMAO  dummy       ampin       VDD         VDD         sky130_fd_pr__pfet_01v8     w=72   l=0.5  nf=18 ad=10.44 as=11.6   pd=77.22 ps=85.8
XMCK  dummy       sinkgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=14   l=0.5  nf=4 ad=2.03   as=3.045  pd=15.16 ps=22.74

* 4 pF makes the dummy node the dominant pole and carries it through each
* hold. 1 pF left 15 mV of offset.
XCD   dummy       VSS                     sky130_fd_pr__cap_mim_m3_1  w=45   l=45

.ends sscp
