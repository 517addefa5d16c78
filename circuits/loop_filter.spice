* ==============================================================================
* loop_filter.spice             Loop filter with fallback and preset switches
* ==============================================================================
.subckt loop_filter VTUNE FB PRESET VMID VDD VSS

* ------------------------------------------------------------------------------
* Capacitors and zero resistor
* ------------------------------------------------------------------------------
* R1 sits below C1, so its switches work at ground instead of at VTUNE,
* where no 1.8 V switch conducts well. Same poly as the bias core, so gm*R1
* holds over process.
XC1A  VTUNE rtop        sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XC1B  VTUNE rtop        sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XC1C  VTUNE rtop        sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XC1D  VTUNE rtop        sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XC2   VTUNE VSS         sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

XRA   rtop  rmid  VSS   sky130_fd_pr__res_high_po_0p35 l=8.9
XRB   rmid  VSS   VSS   sky130_fd_pr__res_high_po_0p35 l=19.14

* ------------------------------------------------------------------------------
* Sampling-mode short across RB
* ------------------------------------------------------------------------------
XMFI  fbb   FB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMFJ  fbb   FB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMFS  rmid  fbb   VSS   VSS   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Preset to VMID
* ------------------------------------------------------------------------------
XMPI  presetb PRESET VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPJ  presetb PRESET VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Only the nfet conducts near VMID, about 1 kOhm at tt and 6 kOhm at ss cold.
* Off, both gates sit 0.65 V or more beyond their sources, so leakage is fA.
XMPN  VTUNE PRESET  VMID VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMPP  VTUNE presetb VMID VDD  sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58

* grounds C1 during the preset so it does not charge through R1
XMPG  rtop  PRESET  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends loop_filter
