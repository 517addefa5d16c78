* ==============================================================================
* bank_fine.spice               63-unit thermometer MIM bank
* ==============================================================================
.subckt bank_fine TP TN
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ F32 F33 F34 F35 F36 F37 F38 F39 F40 F41 F42 F43 F44 F45 F46 F47
+ F48 F49 F50 F51 F52 F53 F54 F55 F56 F57 F58 F59 F60 F61 F62
+ VDD VSS

* Each unit has one switch, to keep the loop deck short. The plates at the
* switch float and settle on the junction leakage. The switch width sets the
* off-state capacitance, and with it a unit step of about 0.6 fF that stays
* under 2.8 MHz at the high-capacitance corner.

XC0_p   TP    U0A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC0_n   TN    U0B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS0     U0A   F0    U0B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC1_p   TP    U1A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_n   TN    U1B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS1     U1A   F1    U1B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC2_p   TP    U2A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_n   TN    U2B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS2     U2A   F2    U2B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC3_p   TP    U3A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_n   TN    U3B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS3     U3A   F3    U3B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC4_p   TP    U4A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_n   TN    U4B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS4     U4A   F4    U4B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC5_p   TP    U5A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_n   TN    U5B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS5     U5A   F5    U5B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC6_p   TP    U6A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6_n   TN    U6B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS6     U6A   F6    U6B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC7_p   TP    U7A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7_n   TN    U7B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS7     U7A   F7    U7B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC8_p   TP    U8A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC8_n   TN    U8B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS8     U8A   F8    U8B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC9_p   TP    U9A   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC9_n   TN    U9B   sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS9     U9A   F9    U9B   VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC10_p  TP    U10A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC10_n  TN    U10B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS10    U10A  F10   U10B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC11_p  TP    U11A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC11_n  TN    U11B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS11    U11A  F11   U11B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC12_p  TP    U12A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC12_n  TN    U12B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS12    U12A  F12   U12B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC13_p  TP    U13A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC13_n  TN    U13B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS13    U13A  F13   U13B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC14_p  TP    U14A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC14_n  TN    U14B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS14    U14A  F14   U14B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC15_p  TP    U15A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC15_n  TN    U15B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS15    U15A  F15   U15B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC16_p  TP    U16A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC16_n  TN    U16B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS16    U16A  F16   U16B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC17_p  TP    U17A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC17_n  TN    U17B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS17    U17A  F17   U17B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC18_p  TP    U18A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC18_n  TN    U18B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS18    U18A  F18   U18B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC19_p  TP    U19A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC19_n  TN    U19B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS19    U19A  F19   U19B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC20_p  TP    U20A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC20_n  TN    U20B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS20    U20A  F20   U20B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC21_p  TP    U21A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC21_n  TN    U21B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS21    U21A  F21   U21B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC22_p  TP    U22A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC22_n  TN    U22B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS22    U22A  F22   U22B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC23_p  TP    U23A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC23_n  TN    U23B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS23    U23A  F23   U23B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC24_p  TP    U24A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC24_n  TN    U24B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS24    U24A  F24   U24B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC25_p  TP    U25A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC25_n  TN    U25B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS25    U25A  F25   U25B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC26_p  TP    U26A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC26_n  TN    U26B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS26    U26A  F26   U26B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC27_p  TP    U27A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC27_n  TN    U27B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS27    U27A  F27   U27B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC28_p  TP    U28A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC28_n  TN    U28B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS28    U28A  F28   U28B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC29_p  TP    U29A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC29_n  TN    U29B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS29    U29A  F29   U29B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC30_p  TP    U30A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC30_n  TN    U30B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS30    U30A  F30   U30B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC31_p  TP    U31A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC31_n  TN    U31B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS31    U31A  F31   U31B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC32_p  TP    U32A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC32_n  TN    U32B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS32    U32A  F32   U32B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC33_p  TP    U33A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC33_n  TN    U33B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS33    U33A  F33   U33B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC34_p  TP    U34A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC34_n  TN    U34B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS34    U34A  F34   U34B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC35_p  TP    U35A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC35_n  TN    U35B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS35    U35A  F35   U35B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC36_p  TP    U36A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC36_n  TN    U36B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS36    U36A  F36   U36B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC37_p  TP    U37A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC37_n  TN    U37B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS37    U37A  F37   U37B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC38_p  TP    U38A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC38_n  TN    U38B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS38    U38A  F38   U38B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC39_p  TP    U39A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC39_n  TN    U39B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS39    U39A  F39   U39B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC40_p  TP    U40A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC40_n  TN    U40B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS40    U40A  F40   U40B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC41_p  TP    U41A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC41_n  TN    U41B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS41    U41A  F41   U41B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC42_p  TP    U42A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC42_n  TN    U42B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS42    U42A  F42   U42B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC43_p  TP    U43A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC43_n  TN    U43B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS43    U43A  F43   U43B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC44_p  TP    U44A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC44_n  TN    U44B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS44    U44A  F44   U44B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC45_p  TP    U45A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC45_n  TN    U45B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS45    U45A  F45   U45B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC46_p  TP    U46A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC46_n  TN    U46B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS46    U46A  F46   U46B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC47_p  TP    U47A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC47_n  TN    U47B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS47    U47A  F47   U47B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC48_p  TP    U48A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC48_n  TN    U48B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS48    U48A  F48   U48B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC49_p  TP    U49A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC49_n  TN    U49B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS49    U49A  F49   U49B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC50_p  TP    U50A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC50_n  TN    U50B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS50    U50A  F50   U50B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC51_p  TP    U51A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC51_n  TN    U51B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS51    U51A  F51   U51B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC52_p  TP    U52A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC52_n  TN    U52B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS52    U52A  F52   U52B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC53_p  TP    U53A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC53_n  TN    U53B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS53    U53A  F53   U53B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC54_p  TP    U54A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC54_n  TN    U54B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS54    U54A  F54   U54B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC55_p  TP    U55A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC55_n  TN    U55B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS55    U55A  F55   U55B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC56_p  TP    U56A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC56_n  TN    U56B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS56    U56A  F56   U56B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC57_p  TP    U57A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC57_n  TN    U57B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS57    U57A  F57   U57B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC58_p  TP    U58A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC58_n  TN    U58B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS58    U58A  F58   U58B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC59_p  TP    U59A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC59_n  TN    U59B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS59    U59A  F59   U59B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC60_p  TP    U60A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC60_n  TN    U60B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS60    U60A  F60   U60B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC61_p  TP    U61A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC61_n  TN    U61B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS61    U61A  F61   U61B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XC62_p  TP    U62A  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC62_n  TN    U62B  sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS62    U62A  F62   U62B  VSS   sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
.ends
