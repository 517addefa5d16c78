* ==============================================================================
* coil.spice                    Tank coil pi model, 1.2 nH, Q 10
* ==============================================================================
.subckt coil TP TN VSS

* series branch, 3.77 Ohm for Q = 10 at 5.0 GHz
Lcoil     TP     mid      1.2n
Rcoil     mid    TN       3.77

* substrate at each end
Cshunt_p  TP     sub_p    20f
Rshunt_p  sub_p  VSS      200
Cshunt_n  TN     sub_n    20f
Rshunt_n  sub_n  VSS      200
.ends
