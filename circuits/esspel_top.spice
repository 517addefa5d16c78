* ==============================================================================
* esspel_top.spice              Esspel analog top level
* ==============================================================================
.subckt esspel_top VDD VSS REF_IN COIL_P COIL_N OUT_P OUT_N
+ PD EN DZEN DZWIDE DZCLR FB PRESET DRST HI LO DZFLAG REF DIV
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ C32 C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47
+ C48 C49 C50 C51 C52 C53 C54 C55 C56 C57 C58 C59 C60 C61 C62
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62

* Single-bit ports stand before the code lines, as in vco.spice, because
* ngspice maps a node named like a .param wrongly past the hundredth port.

* supply decoupling, bias and reference
xdecap  VDD VSS                                            decap
xbias   VDD VSS PD NB PB                                   bias_cgm
xref    REF_IN REF VDD VSS                                 ref_buffer

* oscillator
xvco    COIL_P COIL_N VTUNE VDD VSS PB
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ C32 C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47
+ C48 C49 C50 C51 C52 C53 C54 C55 C56 C57 C58 C59 C60 C61 C62
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62
+ vco

* sampling loop
xpulser REF SCLK PUL PULB VDD VSS NB PB                    pulser
xsspd   COIL_P COIL_N SCLK VSP VSN VDD VSS PB              sspd
xsscp   VSP VSN PUL PULB EN VTUNE VDD VSS NB PB            sscp

* frequency-locked helper
xdiv4   COIL_P COIL_N DIV4P DIV4N VDD VSS PB               cml_div4
xd2s    DIV4P DIV4N DIV4 VDD VSS                           d2s
xdiv8   DIV4 DRST DIV VDD VSS                              tspc_div8
xpfd    REF DIV UP DN VDD VSS                              pfd
xdz     UP DN DZEN DZWIDE DZCLR UPO DNO DZFLAG VDD VSS NB PB dead_zone
xfllcp  UPO DNO FB VTUNE VDD VSS NB PB                     fll_cp

* filter and window
xfilter VTUNE FB PRESET VMID VDD VSS                       loop_filter
xwindow VTUNE HI LO VMID VDD VSS NB PB                     window_comp

* output
xout    COIL_P COIL_N OUT_P OUT_N VDD VSS PB               cml_buffer

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Floorplan: the tank sits in the middle under the coil pads, the sampler,
* pulser and pump above it, the divide-by-4 and d2s to its right, the output
* buffer below it by the output pads, and the bias, filter and window
* comparator along the left edge. Metal to substrate from the kit's extraction
* figures: 0.107 fF/um for a 2 um met3 strap, 0.093 fF/um for 1 um met2 and
* 0.094 fF/um for 0.5 um met1.
Cw_sample_p    COIL_P    VSS        5.6f   $ sampler, 60 um met2
Cw_sample_n    COIL_N    VSS        5.6f
Cw_divide_p    COIL_P    VSS        8.6f   $ divide-by-4, 80 um met3
Cw_divide_n    COIL_N    VSS        8.6f
Cw_buffer_p    COIL_P    VSS        10.7f  $ output buffer, 100 um met3
Cw_buffer_n    COIL_N    VSS        10.7f
Cw_SCLK        SCLK      VSS        4.7f   $ pulser to sampler, 50 um met1
Cw_PUL         PUL       VSS        5.6f   $ pulser to pump, 60 um met1
Cw_PULB        PULB      VSS        5.6f
Cw_VTUNE       VTUNE     VSS        23f    $ filter, pumps, varactor and window, 250 um met2
Cw_NB          NB        VSS        37f    $ bias to every block, 400 um met2
Cw_PB          PB        VSS        37f
.ends
