Esspel FLL charge pump bench
* ==============================================================================
* fll_cp.sp                     Pump currents, compliance and idle charge
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd       vdd       0        {vdd}
Vdd_bias  vdd_bias  0        {vdd}
Vpd       pd        0        0
Xbias     vdd_bias 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* Controls from the dead zone, 50 ps edges through 1 kOhm
* ------------------------------------------------------------------------------
Vup       up_drive  0        0
Vdn       dn_drive  0        0
Vfb       fb        0        0
Rup       up_drive  upo      1k
Rdn       dn_drive  dno      1k

* ------------------------------------------------------------------------------
* Pump into a held VTUNE
* ------------------------------------------------------------------------------
Vtune     vtune     0        0.9
Xpump     upo dno fb vtune vdd 0 nb pb fll_cp

* ------------------------------------------------------------------------------
* Locked case, UPO and DNO together for 300 ps each reference cycle
* ------------------------------------------------------------------------------
Vdd_pulse vdd_pulse 0        {vdd}
Vup_pulse up_pulse_drive 0   pulse(0 {vdd} 2n 50p 50p 250p 6.4n)
Vdn_pulse dn_pulse_drive 0   pulse(0 {vdd} 2n 50p 50p 250p 6.4n)
Rup_pulse up_pulse_drive upo_pulse 1k
Rdn_pulse dn_pulse_drive dno_pulse 1k
Vtune_pulse vtune_pulse 0    0.9
Xpump_pulse upo_pulse dno_pulse fb vtune_pulse vdd_pulse 0 nb pb fll_cp

.control
set num_threads=1
option method=trap
set suffix = _ua
set sep = _
set pct = _pct
set fc = _fc
set mv = _mv

op
let supply = v(vdd)
set supply = "$&supply"

* currents at the compliance ends and the centre
foreach fallback 1 0
  if $fallback
    set setting = fb
    alter Vfb dc = $supply
  else
    set setting = sm
    alter Vfb dc = 0
  end
  foreach label 035 090 145
    let level = $label/100
    alter Vtune dc = $&level
    alter Vup dc = $supply
    alter Vdn dc = 0
    op
    let i_up = i(Vtune)*1e6
    set i_up = "$&i_up"
    echo "i_up_$setting$sep$label$suffix = $&i_up"
    alter Vup dc = 0
    alter Vdn dc = $supply
    op
    let i_dn = -i(Vtune)*1e6
    echo "i_dn_$setting$sep$label$suffix = $&i_dn"
    if $label eq 090
      let mismatch = 200*($i_up - i_dn)/($i_up + i_dn)
      echo "mismatch_$setting$pct = $&mismatch"
    end
  end

  * idle: both currents in the clamp branch
  alter Vdn dc = 0
  alter Vtune dc = 0.9
  op
  let q_idle = i(Vtune)*6.4e-9*1e15
  let i_vdd = -i(Vdd)*1e6
  echo "q_idle_$setting$fc = $&q_idle"
  echo "i_vdd_$setting$suffix = $&i_vdd"

  * net charge of a locked cycle and clamp error
  tran 5p 40n 0 5p
  meas tran q_cycle_$setting integ i(Vtune_pulse) from=27.6n to=34n
  meas tran clamp_high_$setting max v(xpump_pulse.clamp) from=20n to=40n
  meas tran clamp_low_$setting min v(xpump_pulse.clamp) from=20n to=40n
  let q_locked = q_cycle_$setting*1e15
  let clamp_error = 1e3*max(abs(clamp_high_$setting - 0.9), abs(clamp_low_$setting - 0.9))
  echo "q_locked_$setting$fc = $&q_locked"
  echo "clamp_error_$setting$mv = $&clamp_error"
end
.endc
.end
