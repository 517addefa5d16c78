* ==============================================================================
* esspel_top.spice              Esspel analog top level
* ==============================================================================
.subckt esspel_top VDD VSS REF_IN COIL_P COIL_N OUT_P OUT_N
+ PD EN DZEN DZWIDE DZCLR FB PRESET DRST
+ C0 C1 C2 C3 C4 C5
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20
+ F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41
+ F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62
+ HI LO DZFLAG REF DIV

* bias and reference
xbias   VDD VSS PD NB PB                                   bias_cgm
xref    REF_IN REF VDD VSS                                 ref_buffer

* oscillator
xvco    COIL_P COIL_N VTUNE C0 C1 C2 C3 C4 C5
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20
+ F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 F32 F33 F34 F35 F36 F37 F38 F39 F40 F41
+ F42 F43 F44 F45 F46 F47 F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62
+ VDD VSS PB vco

* sampling loop
xpulser REF SCLK PUL PULB VDD VSS NB PB                    pulser
xsspd   COIL_P COIL_N SCLK VSP VSN VDD VSS                 sspd
xsscp   VSP VSN PUL PULB EN VTUNE VDD VSS NB PB            sscp

* frequency-locked helper
xdiv4   COIL_P COIL_N DIV4P DIV4N VDD VSS PB               cml_div4
xd2s    DIV4P DIV4N DIV4 VDD VSS NB                        d2s
xdiv8   DIV4 DRST DIV VDD VSS                              tspc_div8
xpfd    REF DIV UP DN VDD VSS                              pfd
xdz     UP DN DZEN DZWIDE DZCLR UPO DNO DZFLAG VDD VSS NB PB dead_zone
xfllcp  UPO DNO FB VTUNE VDD VSS NB PB                     fll_cp

* filter and window
xfilter VTUNE FB PRESET VMID VDD VSS                       loop_filter
xwindow VTUNE HI LO VMID VDD VSS NB PB                     window_comp

* output
xout    COIL_P COIL_N OUT_P OUT_N VDD VSS PB               cml_buffer
.ends
