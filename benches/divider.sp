divider testbench
* ==============================================================================
* divider.sp                    TSPC divide-by-8 speed, ratio and reset
* ==============================================================================

.param fin   = 1.25e9
.param tedge = 50p
.param trel  = 3.1n
.param vcm   = 1.55
.param vpeak = 0.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vsupply   vdd       0    {vdd}
Vsweep    vdd_sweep 0    {vdd}
Vdivider  vdd_div   0    {vdd}
Vpd       pd        0    0
Xbias     vdd 0 pd nb pb bias_cgm

Vreset    rst       0    PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)

* ------------------------------------------------------------------------------
* Speed sweep, CMOS clock from 100 Ohm with real edges
* ------------------------------------------------------------------------------
Vclock    clock_src 0    PULSE(0 {vdd} 0.5n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rclock    clock_src in_sweep 100
Xsweep    in_sweep rst div_sweep vdd_sweep 0 tspc_div8
Vref_sweep ref_sweep_src 0 PULSE(0 {vdd} 1.3n 100p 100p {4/fin-100p} {8/fin})
Rref_sweep ref_sweep_src ref_sweep 100
Xpfd_sweep ref_sweep div_sweep up_sweep dn_sweep vdd 0 pfd

* ------------------------------------------------------------------------------
* Divider fed through d2s from the CML divide-by-4 levels (estimate)
* ------------------------------------------------------------------------------
Vcml_p    cml_p_src 0    sin({vcm} {vpeak} {fin} 0.5n)
Vcml_n    cml_n_src 0    sin({vcm} {-vpeak} {fin} 0.5n)
Rcml_p    cml_p_src cml_p 100
Rcml_n    cml_n_src cml_n 100
Xconvert  cml_p cml_n in vdd 0 d2s
Xdivider  in rst div vdd_div 0 tspc_div8
Vref      ref_src   0    PULSE(0 {vdd} 1.3n 100p 100p {4/fin-100p} {8/fin})
Rref      ref_src   ref  100
Xpfd      ref div up dn vdd 0 pfd

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------------
* Highest input frequency that still divides by 8
* ------------------------------------------------------------------------------
* The grid runs from 1.0 to 4.0 GHz in 0.2 GHz steps. The top of the grid is
* tried first, then the bottom, and the edge between them is bisected. This
* takes a TSPC divider that stops at one frequency to stop above it too. At
* tt, ss_hot and ff_cold, each also at -40 C, the bisection found the same
* edge as a run of every grid point. The edge measures fail once the divider
* stops, which marks a frequency as failed.
let passed = -1
let failed = 16
let probe  = 15
while probe ge 0
  let f = 1.0e9 + 0.2e9*probe
  alterparam fin = $&f
  reset
  let tstop = 3.2e-9 + 60/f
  let tstep = 1/f/50
  tran $&tstep $&tstop 0 $&tstep
  let half = v(vdd)[0]/2
  let sweep_rise2 = -1
  let sweep_rise4 = -1
  let sweep_rise6 = -1
  meas tran sweep_rise2 when v(div_sweep)=$&half rise=2
  meas tran sweep_rise4 when v(div_sweep)=$&half rise=4
  meas tran sweep_rise6 when v(div_sweep)=$&half rise=6
  let first_half  = (sweep_rise4 - sweep_rise2)*f/2
  let second_half = (sweep_rise6 - sweep_rise4)*f/2
  if sweep_rise2 gt 0 and sweep_rise4 gt sweep_rise2 and sweep_rise6 gt sweep_rise4 and abs(first_half - 8) lt 0.2 and abs(second_half - 8) lt 0.2
    let passed = probe
  else
    let failed = probe
  end
  if passed eq -1 and failed eq 15
    let probe = 0
  else
    if failed - passed gt 1
      let probe = floor((passed + failed)/2)
    else
      let probe = -1
    end
  end
end
let fmax_ghz = 0
if passed ge 0
  let fmax_ghz = 1.0 + 0.2*passed
end
echo "fmax_ghz = $&fmax_ghz"

* ------------------------------------------------------------------------------
* Ratio, reset and current at 1.25 GHz through d2s
* ------------------------------------------------------------------------------
* DIV's sixth rising edge comes at 36.1 to 36.4 ns at tt, ss_hot and ff_cold.
alterparam fin = 1.25e9
reset
tran 16p 40n 0 16p
let half        = v(vdd)[0]/2
let t2          = -1
let t6          = -1
let reset_max   = -1
let first_rise  = -1
let first_clock = -1
let i_divider   = 1
meas tran t2 when v(div)=$&half rise=2
meas tran t6 when v(div)=$&half rise=6
meas tran reset_max max v(div) from=0.2n to=3.1n
meas tran first_rise when v(div)=$&half rise=1
meas tran first_clock when v(in)=$&half rise=1 from=3.15n
if t2 lt 0 or t6 lt t2 or reset_max lt 0 or first_rise lt 0 or first_clock lt 0
  echo "divider measure failed at 1.25 GHz"
  quit 1
end
meas tran i_divider avg i(vdivider) from=$&t2 to=$&t6
let ratio_1g25       = (t6 - t2)*1.25e9/4
let reset_div_max_mv = reset_max*1000
let reset_first_edge = floor((first_rise - first_clock)*1.25e9) + 1
if i_divider gt 0
  echo "divider current measure failed"
  quit 1
end
let i_vdd_ua         = -i_divider*1e6
echo "ratio_1g25 = $&ratio_1g25"
echo "reset_div_max_mv = $&reset_div_max_mv"
echo "reset_first_edge = $&reset_first_edge"
echo "i_vdd_ua = $&i_vdd_ua"
.endc

.end
