tank hold testbench
* ==============================================================================
* tank_hold.sp                  Settled tank amplitude of the oscillator alone
* ==============================================================================
.include circuits/vco.spice
.include benches/coil.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd        vdd        0       {vdd}
Vpd        pd         0       0
Xbias      vdd 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* Oscillator, coil and tank loads
* ------------------------------------------------------------------------------
Xvco       tp tn vtune vdd 0 pb
+ cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cout cout cout cout cout
+ cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout
+ cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout
+ cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout
+ f0  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa
+ fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  f31
+ fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb
+ fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  f62
+ vco
Xcoil      tp tn 0 coil

* The sampler holds while SCLK is low, so its dummy tracks and loads the tank.
Vsclk      sclk       0       0
Xsspd      tp tn sclk vsp vsn vdd 0 pb sspd
Xdiv4      tp tn div_p div_n vdd 0 pb cml_div4
* estimated d2s input
Cest_div_p div_p      0       10f
Cest_div_n div_n      0       10f
Xbuffer    tp tn out_p out_n vdd 0 pb cml_buffer
* output pads, 150 fF a side
Cout_p     out_p      0       150f
Cout_n     out_n      0       150f

* routes to the loads, as in the top level
Cw_sample_p tp        0       5.6f
Cw_sample_n tn        0       5.6f
Cw_divide_p tp        0       8.6f
Cw_divide_n tn        0       8.6f
Cw_buffer_p tp        0       10.7f
Cw_buffer_n tn        0       10.7f

* ------------------------------------------------------------------------------
* Tuning voltage and codes
* ------------------------------------------------------------------------------
* Coarse code 11 (units 0 to 10 closed), the band that the preset picks at ss
* with high passives, and the fine bank at mid code
Vtune      vtune      0       0.9
Vcin       cin        0       {vdd}
Vcout      cout       0       0
Vf0        f0         0       {vdd}
Vfa        fa         0       {vdd}
Vf31       f31        0       0
Vfb        fb         0       0
Vf62       f62        0       0

* ------------------------------------------------------------------------------
* Start and solver
* ------------------------------------------------------------------------------
* Held start about the running common mode, as in the vco bench
.ic v(tp)={0.62*vdd+0.05} v(tn)={0.62*vdd-0.05}
.options method=trap klu gminsteps=0

.control
set num_threads=1
tran 4p 30n 0 4p

* ------------------------------------------------------------------------------
* Peak over 2 ns early and late
* ------------------------------------------------------------------------------
* A tank that dies slowly still crosses zero, so the run lasts 30 ns and the
* late peak is compared with the peak 20 ns before it.
let vd = v(tp) - v(tn)
let early_max = 0
let early_min = 0
let late_max  = 0
let late_min  = 0
meas tran early_max max vd from=6n  to=8n
meas tran early_min min vd from=6n  to=8n
meas tran late_max  max vd from=28n to=30n
meas tran late_min  min vd from=28n to=30n
let amplitude_early_v = (early_max - early_min)/2
let amplitude_late_v  = (late_max - late_min)/2
let amplitude_drift_pct = 100*(amplitude_late_v/amplitude_early_v - 1)
echo "amplitude_early_v = $&amplitude_early_v"
echo "amplitude_late_v = $&amplitude_late_v"
echo "amplitude_drift_pct = $&amplitude_drift_pct"
.endc
.end
