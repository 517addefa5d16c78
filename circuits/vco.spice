* ==============================================================================
* vco.spice                     LC oscillator, core, varactor and banks
* ==============================================================================
.subckt vco TP TN VTUNE VDD VSS PB
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ C32 C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47
+ C48 C49 C50 C51 C52 C53 C54 C55 C56 C57 C58 C59 C60 C61 C62
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62

* The rails stand before the code lines: past the hundredth port ngspice maps
* an instance node that shares a .param's name (vdd) to the parameter, and the
* oscillator then runs without its supply.

xcore     TP TN VDD VSS PB                          vco_core
xvaractor TP TN VTUNE VB VDD VSS                    varactor
xcoarse   TP TN
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31
+ C32 C33 C34 C35 C36 C37 C38 C39 C40 C41 C42 C43 C44 C45 C46 C47
+ C48 C49 C50 C51 C52 C53 C54 C55 C56 C57 C58 C59 C60 C61 C62
+ VDD VSS bank_coarse
xfine     TP TN
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62
+ VDD VSS bank_fine

* ------------------------------------------------------------------------------
* Tank routes (wire estimates)
* ------------------------------------------------------------------------------
* Floorplan: the core sits under the coil pads, the coarse bank (about
* 100 x 40 um) to its left, the fine bank (about 35 x 65 um) to its right and
* the varactor below. Each side of the tank runs on a 2 um met3 strap at
* 0.107 fF/um to substrate (12.37 aF/um2 area, 40.99 aF/um fringe each edge):
* 40 um to each bank and 60 um along it, 20 um to the varactor.
Cw_coarse_p    TP     VSS   10.7f  $ 100 um
Cw_coarse_n    TN     VSS   10.7f  $ 100 um
Cw_fine_p      TP     VSS   10.7f  $ 100 um
Cw_fine_n      TN     VSS   10.7f  $ 100 um
Cw_varactor_p  TP     VSS   2.1f   $ 20 um
Cw_varactor_n  TN     VSS   2.1f   $ 20 um
.ends
