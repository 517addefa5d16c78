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
* 45 uA tail, 36/8 of the 10 uA leg. With the pump node held at VTUNE,
* K_loop reads 10.8, 9.9 and 10.5 uA/rad at tt, ss_hot and ff_cold.
XMTP  tail        tailgate    tailsource  VSS         sky130_fd_pr__nfet_01v8     w=36   l=1    nf=4 ad=5.22   as=7.83   pd=37.16 ps=55.74
XMTC  clamptail   tailgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=64   l=1    nf=16 ad=9.28   as=10.44  pd=68.64 ps=77.22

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
* Gate driver
* ------------------------------------------------------------------------------
* Both gates are timed from PUL alone, with a pass gate standing in for an
* inverter on the steering side. The pump node is tied to the dummy node at
* one gate edge and to VTUNE at the other, so any skew between the gates
* moves overlap charge from one to the other. 40 ps of skew put -9.5 fC into
* VTUNE every cycle at ss_hot. PULB is not used.
XMBA  pulbar      PUL         VSS         VSS         sky130_fd_pr__nfet_01v8     w=3    l=0.15       ad=0.87   as=0.87   pd=6.58  ps=6.58
XMBB  pulbar      PUL         VDD         VDD         sky130_fd_pr__pfet_01v8     w=6    l=0.15       ad=1.74   as=1.74   pd=12.58 ps=12.58
* pass gate and inverter sized for equal delay, rising and falling
XMBE  steerbar    VDD         pulbar      VSS         sky130_fd_pr__nfet_01v8     w=1.5  l=0.15       ad=0.435  as=0.435  pd=3.58  ps=3.58
XMBF  steerbar    VSS         pulbar      VDD         sky130_fd_pr__pfet_01v8     w=5    l=0.15       ad=1.45   as=1.45   pd=10.58 ps=10.58
XMCA  holdbar     pulbar      VSS         VSS         sky130_fd_pr__nfet_01v8     w=3.5  l=0.15       ad=1.015  as=1.015  pd=7.58  ps=7.58
XMCB  holdbar     pulbar      VDD         VDD         sky130_fd_pr__pfet_01v8     w=5    l=0.15       ad=1.45   as=1.45   pd=10.58 ps=10.58

* each drives about 0.25 pF of switch gates
XMBC  steer       steerbar    VSS         VSS         sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16 ps=19.74
XMBD  steer       steerbar    VDD         VDD         sky130_fd_pr__pfet_01v8     w=24   l=0.15 nf=8  ad=3.48   as=4.35   pd=26.32 ps=32.9
XMCC  hold        holdbar     VSS         VSS         sky130_fd_pr__nfet_01v8     w=12   l=0.15 nf=4  ad=1.74   as=2.61   pd=13.16 ps=19.74
XMCD  hold        holdbar     VDD         VDD         sky130_fd_pr__pfet_01v8     w=24   l=0.15 nf=8  ad=3.48   as=4.35   pd=26.32 ps=32.9

* The latch pulls the two gates across together at every corner.
XMXA  steer       hold        VSS         VSS         sky130_fd_pr__nfet_01v8     w=6    l=0.15       ad=1.74   as=1.74   pd=12.58 ps=12.58
XMXB  steer       hold        VDD         VDD         sky130_fd_pr__pfet_01v8     w=12   l=0.15       ad=3.48   as=3.48   pd=24.58 ps=24.58
XMXC  hold        steer       VSS         VSS         sky130_fd_pr__nfet_01v8     w=6    l=0.15       ad=1.74   as=1.74   pd=12.58 ps=12.58
XMXD  hold        steer       VDD         VDD         sky130_fd_pr__pfet_01v8     w=12   l=0.15       ad=3.48   as=3.48   pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
* 32 um and 64 um drop about 8 to 13 mV at the 45 uA tail with VTUNE at
* 0.9 V, where the pair is weakest
XMSN  pump        steer       VTUNE       VSS         sky130_fd_pr__nfet_01v8     w=32   l=0.15 nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9
XMSP  pump        hold        VTUNE       VDD         sky130_fd_pr__pfet_01v8     w=64   l=0.15 nf=16 ad=9.28   as=10.44  pd=68.64 ps=77.22
XMDN  pump        hold        dummy       VSS         sky130_fd_pr__nfet_01v8     w=32   l=0.15 nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9
XMDP  pump        steer       dummy       VDD         sky130_fd_pr__pfet_01v8     w=64   l=0.15 nf=16 ad=9.28   as=10.44  pd=68.64 ps=77.22

* half-size dummies take back the switch charge
XMHN  VTUNE       hold        VTUNE       VSS         sky130_fd_pr__nfet_01v8     w=16   l=0.15 nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74
XMHP  VTUNE       steer       VTUNE       VDD         sky130_fd_pr__pfet_01v8     w=32   l=0.15 nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9

* ------------------------------------------------------------------------------
* Clamp amplifier
* ------------------------------------------------------------------------------
* Symmetrical OTA holding the dummy node at VTUNE. The pump sinks or sources
* up to 45 uA there between pulses, so the output branches idle at about
* 340 uA and the pair runs in weak inversion for gm. The pump node sits at
* the dummy node plus the switch drop, so the clamp's 80 uA tail keeps the
* dummy node within about 10 mV and leaves the rest of 20 mV to the switches.
XMAI  ampin       VTUNE       clamptail   VSS         sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=16 ad=11.6   as=13.05  pd=84.64 ps=95.22
XMAF  ampfb       dummy       clamptail   VSS         sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=16 ad=11.6   as=13.05  pd=84.64 ps=95.22
XMAD  ampin       ampin       VDD         VDD         sky130_fd_pr__pfet_01v8     w=16   l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74
XMAE  ampfb       ampfb       VDD         VDD         sky130_fd_pr__pfet_01v8     w=16   l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74
XMAG  sinkgate    ampfb       VDD         VDD         sky130_fd_pr__pfet_01v8     w=16   l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74
XMNG  sinkgate    sinkgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58  ps=9.16

* 9:1 and 7.5:1 rather than equal ratios, to cancel the offset from the
* drain voltages of the two output mirrors and the current the pump sends
* while the sampler tracks
XMAO  dummy       ampin       VDD         VDD         sky130_fd_pr__pfet_01v8     w=144  l=0.5  nf=36 ad=20.88  as=22.04  pd=154.4 ps=163
XMCK  dummy       sinkgate    VSS         VSS         sky130_fd_pr__nfet_01v8     w=33   l=0.5  nf=8  ad=4.785  as=5.981  pd=35.32 ps=44.15

* 4 pF makes the dummy node the dominant pole and carries it through each
* hold. 1 pF left 15 mV of offset.
XCD   dummy       VSS                     sky130_fd_pr__cap_mim_m3_1  w=45   l=45

.ends sscp
