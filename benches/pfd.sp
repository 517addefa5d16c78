pfd testbench
* ==============================================================================
* pfd.sp                        PFD pulse widths at +/-200 ps
* ==============================================================================

.param tedge = 100p
.param tref  = 6.4n
.param skew  = 200p

Vsupply   vdd       0    {vdd}

Vpd       pd        0    0
Xbias     vdd 0 pd nb pb bias_cgm

* Pump feedback select and a held VTUNE
Vfb       fb        0    0
Vtune     vtune     0    0.9

* ------------------------------------------------------------------------------
* REF leads DIV
* ------------------------------------------------------------------------------
Vref_lead ref_lead_src 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Rref_lead ref_lead_src ref_lead 50
Vdiv_lead div_lead_src 0 PULSE(0 {vdd} {1n+skew} {tedge} {tedge} {tref/2-tedge} {tref})
Rdiv_lead div_lead_src div_lead 50
Xpfd_lead ref_lead div_lead up_lead dn_lead vdd 0 pfd
Xdz_lead  up_lead dn_lead 0 0 0 upo_lead dno_lead flag_lead vdd 0 nb pb dead_zone
Xpump_lead upo_lead dno_lead fb vtune vdd 0 nb pb fll_cp

* ------------------------------------------------------------------------------
* DIV leads REF
* ------------------------------------------------------------------------------
Vref_lag  ref_lag_src  0 PULSE(0 {vdd} {1n+skew} {tedge} {tedge} {tref/2-tedge} {tref})
Rref_lag  ref_lag_src  ref_lag  50
Vdiv_lag  div_lag_src  0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Rdiv_lag  div_lag_src  div_lag  50
Xpfd_lag  ref_lag div_lag up_lag dn_lag vdd 0 pfd
Xdz_lag   up_lag dn_lag 0 0 0 upo_lag dno_lag flag_lag vdd 0 nb pb dead_zone
Xpump_lag  upo_lag dno_lag fb vtune vdd 0 nb pb fll_cp

.control
set num_threads=1
option method=trap
* The third cycle's pulses end within 1 ns of its REF edge at 13.8 ns, and
* 5 ps steps put 20 points on each 100 ps source edge.
tran 5p 15.6n 0 5p

* Third cycle, at half supply
let half = v(vdd)[0]/2
let up_width_lead = -1
let dn_width_lead = -1
let up_width_lag  = -1
let dn_width_lag  = -1
meas tran up_width_lead trig v(up_lead) val=$&half rise=3 targ v(up_lead) val=$&half fall=3
meas tran dn_width_lead trig v(dn_lead) val=$&half rise=3 targ v(dn_lead) val=$&half fall=3
meas tran up_width_lag  trig v(up_lag)  val=$&half rise=3 targ v(up_lag)  val=$&half fall=3
meas tran dn_width_lag  trig v(dn_lag)  val=$&half rise=3 targ v(dn_lag)  val=$&half fall=3
if up_width_lead lt 0 or dn_width_lead lt 0 or up_width_lag lt 0 or dn_width_lag lt 0
  echo "pfd measure failed"
  quit 1
end

let up_width_lead_ps     = up_width_lead*1e12
let dn_width_lead_ps     = dn_width_lead*1e12
let reset_pulse_lead_ps  = dn_width_lead*1e12
let up_width_lag_ps      = up_width_lag*1e12
let dn_width_lag_ps      = dn_width_lag*1e12
let reset_pulse_lag_ps   = up_width_lag*1e12
echo "up_width_lead_ps = $&up_width_lead_ps"
echo "dn_width_lead_ps = $&dn_width_lead_ps"
echo "reset_pulse_lead_ps = $&reset_pulse_lead_ps"
echo "up_width_lag_ps = $&up_width_lag_ps"
echo "dn_width_lag_ps = $&dn_width_lag_ps"
echo "reset_pulse_lag_ps = $&reset_pulse_lag_ps"
.endc

.end
