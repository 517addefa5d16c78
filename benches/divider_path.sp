divider path delay for the loop model
* ==============================================================================
* divider_path.sp               d2s delay and TSPC latency in one short run
* ==============================================================================

.param fin     = 5e9
.param vpeak   = 0.675
.param vcm     = 0.9
.param fdiv    = 1.25e9
.param cml_cm  = 1.55
.param cml_pk  = 0.2
.param tedge   = 50p
.param trel    = 3.1n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vbias      vdd_bias   0          {vdd}
Vdivider   vdd_div    0          {vdd}
Vconvert   vdd_d2s    0          {vdd}
Vload      vdd_load   0          {vdd}
Vsupply    vdd        0          {vdd}
Vcounter   vdd_count  0          {vdd}
Vpd        pd         0          0
Xbias      vdd_bias 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* d2s delay: the cml_div4 bench's path from the tank drive
* ------------------------------------------------------------------------------
* 1.35 V differential peak from 25 Ohm a side, the real divider and the
* running TSPC load
Vtank_p    tank_p_src 0          sin({vcm} {vpeak} {fin})
Vtank_n    tank_n_src 0          sin({vcm} {-vpeak} {fin})
Rtank_p    tank_p_src tank_p     25
Rtank_n    tank_n_src tank_n     25
Xdivider   tank_p tank_n div_p div_n vdd_div 0 pb cml_div4
Xconvert   div_p div_n div4 vdd_d2s 0 d2s
Vrun       rst_load   0          0
Xload      div4 rst_load div32 vdd_load 0 tspc_div8

* A matched divider can rest at its metastable point in the operating point,
* so both masters start from a set state.
.ic v(xdivider.master1_p)={vdd} v(xdivider.master1_n)={vdd-0.4}
.ic v(xdivider.master2_p)={vdd} v(xdivider.master2_n)={vdd-0.4}

* ------------------------------------------------------------------------------
* TSPC latency: the divider bench's path from the CML levels (estimate)
* ------------------------------------------------------------------------------
Vcml_p     cml_p_src  0          sin({cml_cm} {cml_pk} {fdiv} 0.5n)
Vcml_n     cml_n_src  0          sin({cml_cm} {-cml_pk} {fdiv} 0.5n)
Rcml_p     cml_p_src  cml_p      100
Rcml_n     cml_n_src  cml_n      100
Xlevels    cml_p cml_n in vdd 0 d2s
Vreset     rst        0          PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)
Xcounter   in rst div vdd_count 0 tspc_div8
Vref       ref_src    0          PULSE(0 {vdd} 1.3n 100p 100p {4/fdiv-100p} {8/fdiv})
Rref       ref_src    ref        100
Xpfd       ref div up dn vdd 0 pfd

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------------
* TSPC latency, at the divider bench's 16 ps steps
* ------------------------------------------------------------------------------
* Both runs end soon after their edges (3.8 to 4.4 ns and 6.2 to 6.7 ns at tt,
* ss_hot and ff_cold), since the benches' longer runs add nothing to them.
tran 16p 4.8n 0 16p
let half        = v(vdd)[0]/2
let first_rise  = -1
let first_clock = -1
meas tran first_rise when v(div)=$&half rise=1
meas tran first_clock when v(in)=$&half rise=1 from=3.15n
if first_clock lt 0 or first_rise lt first_clock
  echo "divider path: latency measure failed"
  quit 1
end
echo "first_rise = $&first_rise"
echo "first_clock = $&first_clock"

* ------------------------------------------------------------------------------
* d2s delay, at the cml_div4 bench's 200 steps a tank cycle
* ------------------------------------------------------------------------------
tran 1p 6.8n 0 1p
let vmid        = mean(v(vdd_d2s))/2
let div_diff    = v(div_p) - v(div_n)
let div_rise    = -1
let out_rise    = -1
meas tran div_rise when div_diff=0 rise=1 td=6n
meas tran out_rise when v(div4)=$&vmid rise=1 td=$&div_rise
if div_rise lt 0 or out_rise lt div_rise
  echo "divider path: d2s measure failed"
  quit 1
end
let d2s_delay_ps = (out_rise - div_rise)*1e12
echo "d2s_delay_ps = $&d2s_delay_ps"
.endc
.end
