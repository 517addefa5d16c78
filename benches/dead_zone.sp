dead_zone testbench
* ==============================================================================
* dead_zone.sp                  Dead-zone widths, pass cases and flag
* ==============================================================================

.param err    = 100p
.param dzen   = 1
.param dzwide = 0
.param tedge  = 100p

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vsupply   vdd       0    {vdd}
Vpd       pd        0    0
Xbias     vdd 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* REF and DIV from 50 Ohm
* ------------------------------------------------------------------------------
* One aligned edge sets the PFD state, then REF leads by err (event A) and
* DIV leads by err (event B).
Vref      ref_src   0    PWL(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0
+                            6n 0 {6n+tedge} {vdd} 9n {vdd} {9n+tedge} 0
+                            {13n+err} 0 {13n+err+tedge} {vdd} 17n {vdd} {17n+tedge} 0)
Vdiv      div_src   0    PWL(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0
+                            {6n+err} 0 {6n+err+tedge} {vdd} 9n {vdd} {9n+tedge} 0
+                            13n 0 {13n+tedge} {vdd} 17n {vdd} {17n+tedge} 0)
Rref      ref_src   ref  50
Rdiv      div_src   div  50

* Controls
Vdzen     dzen      0    {dzen*vdd}
Vdzwide   dzwide    0    {dzwide*vdd}
Vdzclr    dzclr     0    PWL(0 {vdd} 4n {vdd} 4.1n 0 10.5n 0 10.6n {vdd} 11.5n {vdd} 11.6n 0
+                            18.5n 0 18.6n {vdd} 19.5n {vdd} 19.6n 0)

* ------------------------------------------------------------------------------
* PFD, dead zone and the real pump into a held VTUNE
* ------------------------------------------------------------------------------
Xpfd      ref div up dn vdd 0 pfd
Xdz       up dn dzen dzwide dzclr upo dno dzflag vdd 0 nb pb dead_zone
Vfb       fb        0    0
Vtune     vtune     0    0.9
Xpump     upo dno fb vtune vdd 0 nb pb fll_cp

.control
set num_threads=1
option method=trap

* The cases sit far from any threshold, so 10 ps steps are enough there.
let tmax         = 10p
let step         = 5p
let half         = 0.9
let flag_a       = -1
let lo           = 0
let hi           = 0
let mid          = 0
let n            = 0
let m            = 0
let this_sign    = 1
let threshold    = vector(4)
let wide_low     = 0
let wide_high    = 0
let case_err     = vector(4)
let case_wide    = vector(4)
let case_pass    = vector(4)
let case_flag    = vector(4)
let case_err[0]  = 20e-12
let case_err[1]  = 90e-12
let case_wide[0] = 0
let case_wide[1] = 0
let case_wide[2] = 1
let case_wide[3] = 1
let crossed      = 0
let flag_clear   = 1
let k            = 0
let up_max       = -1
let dn_max       = -1
let up_wrong     = -1
let dn_wrong     = -1
let flag_b       = -1
let flag_end     = -1
let this_err     = 0
let this_wide    = 0
let up_width     = -1
let upo_width    = -1
let dn_width     = -1
let dno_width    = -1

* ------------------------------------------------------------------------------
* Pass thresholds by bisection, REF leading (UP) and DIV leading (DN)
* ------------------------------------------------------------------------------
* Eight halvings leave 0.8 ps on the narrow width and 8 ps on the wide one.
* Each probe reads the flag 1 ns after the later edge of its event. The
* narrow width takes 5 ps steps and the wide one 10 ps, since 10 ps moved the
* narrow width by about 1 ps at tt.
alterparam dzen = 1
let m = 0
while m lt 4
  let this_wide = floor(m/2)
  let this_sign = 1 - 2*(m - 2*floor(m/2))
  let lo = 0
  let hi = 200e-12 + this_wide*1.8e-9
  let n  = 0
  let step = 5p + this_wide*5p
  alterparam dzwide = $&this_wide
  while n lt 8
    let mid = (lo + hi)/2
    let this_err = this_sign*mid
    let t_flag = 7n + mid
    let t_stop = t_flag + 0.1n
    alterparam err = $&this_err
    reset
    tran $&step $&t_stop 0 $&step
    let half = v(vdd)[0]/2
    let flag_a = -1
    meas tran flag_a find v(dzflag) at=$&t_flag
    if flag_a lt 0
      echo "dead_zone measure failed in bisection $&m"
      quit 1
    end
    if flag_a gt half
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let threshold[m] = (lo + hi)/2
  let m = m + 1
end

let narrow_up_width_ps = threshold[0]*1e12
let narrow_dn_width_ps = threshold[1]*1e12
let wide_up_width_ps   = threshold[2]*1e12
let wide_dn_width_ps   = threshold[3]*1e12
let narrow_width_ps    = narrow_up_width_ps
let wide_low           = threshold[2]
let wide_high          = threshold[3]
if narrow_dn_width_ps lt narrow_up_width_ps
  let narrow_width_ps = narrow_dn_width_ps
end
if threshold[3] lt threshold[2]
  let wide_low  = threshold[3]
  let wide_high = threshold[2]
end
let wide_width_ps      = wide_low*1e12
echo "narrow_up_width_ps = $&narrow_up_width_ps"
echo "narrow_dn_width_ps = $&narrow_dn_width_ps"
echo "wide_up_width_ps = $&wide_up_width_ps"
echo "wide_dn_width_ps = $&wide_dn_width_ps"
echo "narrow_width_ps = $&narrow_width_ps"
echo "wide_width_ps = $&wide_width_ps"

* ------------------------------------------------------------------------------
* Cases just inside and outside each width, both directions
* ------------------------------------------------------------------------------
* Inside cases report whether either direction passed or flagged, outside
* cases whether both did, so one bad direction shows in every case.

let case_err[2]  = 0.8*wide_low
let case_err[3]  = 1.2*wide_high

alterparam dzen = 1
while k lt 4
  let this_err  = case_err[k]
  let this_wide = case_wide[k]
  alterparam err = $&this_err
  alterparam dzwide = $&this_wide
  reset
  tran $&tmax 20.5n 0 $&tmax
  let half     = v(vdd)[0]/2
  let up_max   = -1
  let dn_max   = -1
  let up_wrong = -1
  let dn_wrong = -1
  let flag_a   = -1
  let flag_b   = -1
  let flag_end = -1
  meas tran up_max   max v(upo) from=5.5n  to=10n
  meas tran dn_wrong max v(dno) from=5.5n  to=10n
  meas tran dn_max   max v(dno) from=12.5n to=18n
  meas tran up_wrong max v(upo) from=12.5n to=18n
  meas tran flag_a   find v(dzflag) at=10n
  meas tran flag_b   find v(dzflag) at=18n
  meas tran flag_end find v(dzflag) at=20.4n
  if up_max lt 0 or dn_max lt 0 or up_wrong lt 0 or dn_wrong lt 0 or flag_a lt 0 or flag_b lt 0 or flag_end lt 0
    echo "dead_zone measure failed in case $&k"
    quit 1
  end
  if k eq 0 or k eq 2
    let case_pass[k] = (up_max gt half) or (dn_max gt half)
    let case_flag[k] = (flag_a gt half) or (flag_b gt half)
  else
    let case_pass[k] = (up_max gt half) and (dn_max gt half)
    let case_flag[k] = (flag_a gt half) and (flag_b gt half)
    if flag_end gt half
      let flag_clear = 0
    end
  end
  if up_wrong gt half or dn_wrong gt half
    let crossed = 1
  end
  let k = k + 1
end

let narrow_inside_err_ps  = case_err[0]*1e12
let narrow_outside_err_ps = case_err[1]*1e12
let wide_inside_err_ps    = case_err[2]*1e12
let wide_outside_err_ps   = case_err[3]*1e12
let narrow_inside_pass    = case_pass[0]
let narrow_outside_pass   = case_pass[1]
let wide_inside_pass      = case_pass[2]
let wide_outside_pass     = case_pass[3]
let narrow_inside_flag    = case_flag[0]
let narrow_outside_flag   = case_flag[1]
let wide_inside_flag      = case_flag[2]
let wide_outside_flag     = case_flag[3]
echo "narrow_inside_err_ps = $&narrow_inside_err_ps"
echo "narrow_outside_err_ps = $&narrow_outside_err_ps"
echo "wide_inside_err_ps = $&wide_inside_err_ps"
echo "wide_outside_err_ps = $&wide_outside_err_ps"
echo "narrow_inside_pass = $&narrow_inside_pass"
echo "narrow_outside_pass = $&narrow_outside_pass"
echo "wide_inside_pass = $&wide_inside_pass"
echo "wide_outside_pass = $&wide_outside_pass"
echo "narrow_inside_flag = $&narrow_inside_flag"
echo "narrow_outside_flag = $&narrow_outside_flag"
echo "wide_inside_flag = $&wide_inside_flag"
echo "wide_outside_flag = $&wide_outside_flag"
echo "crossed_pulses = $&crossed"
echo "flag_clear = $&flag_clear"

* ------------------------------------------------------------------------------
* DZEN low passes raw UP and DN
* ------------------------------------------------------------------------------
alterparam dzen = 0
alterparam dzwide = 1
alterparam err = 200e-12
reset
tran 5p 11n 0 5p
let half      = v(vdd)[0]/2
let up_width  = -1
let upo_width = -1
let dn_width  = -1
let dno_width = -1
let flag_a    = -1
meas tran up_width  trig v(up)  val=$&half rise=2 targ v(up)  val=$&half fall=2
meas tran upo_width trig v(upo) val=$&half rise=2 targ v(upo) val=$&half fall=2
meas tran dn_width  trig v(dn)  val=$&half rise=2 targ v(dn)  val=$&half fall=2
meas tran dno_width trig v(dno) val=$&half rise=2 targ v(dno) val=$&half fall=2
meas tran flag_a    find v(dzflag) at=10n
if up_width lt 0 or upo_width lt 0 or dn_width lt 0 or dno_width lt 0 or flag_a lt 0
  echo "dead_zone measure failed with DZEN low"
  quit 1
end
let raw_up_stretch_ps = (upo_width - up_width)*1e12
let raw_dn_stretch_ps = (dno_width - dn_width)*1e12
let raw_flag        = flag_a gt half
echo "raw_up_stretch_ps = $&raw_up_stretch_ps"
echo "raw_dn_stretch_ps = $&raw_dn_stretch_ps"
echo "raw_flag = $&raw_flag"
.endc

.end
