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
* 35 uA tail, 28/8 of the 10 uA leg: keeps the loop above 4 MHz at ff_cold,
* where the pulse and R1 are both short
XMTP  tail        tailgate    tailsource  VSS         sky130_fd_pr__nfet_01v8     w=28   l=1    nf=4 ad=4.06   as=6.09   pd=29.16 ps=43.74
XMTC  clamptail   tailgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=16   l=1    nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74

* Enable cuts only the transconductor's tail. The clamp amplifier runs
* while the pump is off, so the pump node rests at VTUNE through the dummy
* path and the first pulse after enable shares no charge with C2.
* 4 um drops about 4 mV at the 35 uA tail, 3 % of its current
XMEN  tailsource  EN          VSS         VSS         sky130_fd_pr__nfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58
XMOP  mirror      EN          VDD         VDD         sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
* NB density at L=1, so gm follows the bias core
XMIP  pump        VSP         tail        VSS         sky130_fd_pr__nfet_01v8     w=3.5  l=1         ad=1.015  as=1.015  pd=7.58  ps=7.58
XMIN  mirror      VSN         tail        VSS         sky130_fd_pr__nfet_01v8     w=3.5  l=1         ad=1.015  as=1.015  pd=7.58  ps=7.58
* short mirror to settle within the hold
XMPD  mirror      mirror      VDD         VDD         sky130_fd_pr__pfet_01v8     w=4.4  l=0.5       ad=1.276  as=1.276  pd=9.38  ps=9.38
XMPO  pump        mirror      VDD         VDD         sky130_fd_pr__pfet_01v8     w=4.4  l=0.5       ad=1.276  as=1.276  pd=9.38  ps=9.38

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
XMAI  clampmirror VTUNE       clamptail   VSS         sky130_fd_pr__nfet_01v8     w=2    l=0.5       ad=0.58   as=0.58   pd=4.58  ps=4.58
XMAF  dummy       dummy       clamptail   VSS         sky130_fd_pr__nfet_01v8     w=2    l=0.5       ad=0.58   as=0.58   pd=4.58  ps=4.58
XMAD  clampmirror clampmirror VDD         VDD         sky130_fd_pr__pfet_01v8     w=2.5  l=0.5       ad=0.725  as=0.725  pd=5.58  ps=5.58
XMAO  dummy       clampmirror VDD         VDD         sky130_fd_pr__pfet_01v8     w=2.5  l=0.5       ad=0.725  as=0.725  pd=5.58  ps=5.58

.ends sscp
