cml_div4 testbench
* ==============================================================================
* cml_div4.sp                   Tank divider, d2s and input load
* ==============================================================================

.param fin   = 5e9
.param vpeak = 0.675
.param vcm   = 0.9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vbias      vdd_bias   0          {vdd}
Vdivider   vdd_div    0          {vdd}
Vconvert   vdd_d2s    0          {vdd}
Vload      vdd_load   0          {vdd}
Vpd        pd         0          0
Xbias      vdd_bias 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* Tank drive, 1.35 V differential peak from 25 Ohm a side
* ------------------------------------------------------------------------------
Vtank_p    tank_p_src 0          sin({vcm} {vpeak} {fin})
Vtank_n    tank_n_src 0          sin({vcm} {-vpeak} {fin})
Rtank_p    tank_p_src tank_p     25
Rtank_n    tank_n_src tank_n     25

* ------------------------------------------------------------------------------
* Divider, converter and the real TSPC load
* ------------------------------------------------------------------------------
Xdivider   tank_p tank_n div_p div_n vdd_div 0 pb cml_div4
Xconvert   div_p div_n div4 vdd_d2s 0 d2s
Vreset     rst        0          0
Xload      div4 rst div32 vdd_load 0 tspc_div8

* A matched divider can rest at its metastable point in the operating point,
* so both masters start from a set state.
.ic v(xdivider.master1_p)={vdd} v(xdivider.master1_n)={vdd-0.4}
.ic v(xdivider.master2_p)={vdd} v(xdivider.master2_n)={vdd-0.4}

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------------
* Tank frequency at 5.0 GHz, 200 steps a cycle
* ------------------------------------------------------------------------------
tran 1p 12n 0 1p
let vmid       = mean(v(vdd_d2s))/2
let i_tank_p   = (v(tank_p_src) - v(tank_p))/25
let i_tank_n   = (v(tank_n_src) - v(tank_n))/25
let slope_p    = deriv(v(tank_p))
let slope_n    = deriv(v(tank_n))
let charge_p   = i_tank_p*slope_p
let charge_n   = i_tank_n*slope_n
let square_p   = slope_p*slope_p
let square_n   = slope_n*slope_n
let div_diff   = v(div_p) - v(div_n)

* ratio and duty
let rise1      = -1
let rise5      = -1
let fall1      = -1
let div_rise   = -1
let out_rise   = -1
meas tran rise1    when v(div4)=$&vmid rise=1 td=6n
meas tran rise5    when v(div4)=$&vmid rise=5 td=6n
meas tran fall1    when v(div4)=$&vmid fall=1 td=$&rise1
meas tran div_rise when div_diff=0 rise=1 td=6n
meas tran out_rise when v(div4)=$&vmid rise=1 td=$&div_rise
let out_period     = (rise5 - rise1)/4
let divides_by_4   = (rise1 gt 0) and (rise5 gt 0) and (abs(out_period*5e9/4 - 1) lt 0.01)
echo "divides_by_4 = $&divides_by_4"
if (fall1 gt 0) and divides_by_4
  let out_duty_pct = 100*(fall1 - rise1)/out_period
  echo "out_duty_pct = $&out_duty_pct"
end
if (div_rise gt 0) and (out_rise gt 0)
  let d2s_delay_ps = (out_rise - div_rise)*1e12
  echo "d2s_delay_ps = $&d2s_delay_ps"
end

* supply current over 24 tank cycles
meas tran i_div avg i(Vdivider) from=7.2n to=12n
meas tran i_d2s avg i(Vconvert) from=7.2n to=12n
let i_div4_ma = -i_div*1e3
let i_d2s_ma  = -i_d2s*1e3
let i_vdd_ma  = i_div4_ma + i_d2s_ma
echo "i_div4_ma = $&i_div4_ma"
echo "i_d2s_ma = $&i_d2s_ma"
echo "i_vdd_ma = $&i_vdd_ma"

* Input capacitance is the part of the tank current in phase with dv/dt,
* fitted by least squares over 24 cycles.
meas tran charge_p_int integ charge_p from=7.2n to=12n
meas tran charge_n_int integ charge_n from=7.2n to=12n
meas tran square_p_int integ square_p from=7.2n to=12n
meas tran square_n_int integ square_n from=7.2n to=12n
let cin_p_ff = 1e15*charge_p_int/square_p_int
let cin_n_ff = 1e15*charge_n_int/square_n_int
let cin_ff   = cin_p_ff
if cin_n_ff gt cin_p_ff
  let cin_ff = cin_n_ff
end
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"
echo "cin_ff = $&cin_ff"

* ------------------------------------------------------------------------------
* Frequency sweeps, 50 steps a cycle
* ------------------------------------------------------------------------------
* A frequency passes when four output cycles last 16 tank cycles within 1%
* and both stages swing at least 300 mV differential. Stage 2 alone keeps
* dividing a weak stage 1 output far above the useful range, so stage 1 is
* checked too. Loop state is kept in shell variables because every tran
* opens a new plot.
set f_hz     = 5e9
set fmax_hz  = 0
set sweeping = 1
repeat 31
  if $sweeping = 1
    alterparam fin = $f_hz
    reset
    let tstep = 1/$f_hz/50
    let tstop = 3e-9 + 40/$f_hz
    set tstop_s = "$&tstop"
    tran $&tstep $&tstop 0 $&tstep
    let div_diff  = v(div_p) - v(div_n)
    let half_diff = v(xdivider.slave1_p) - v(xdivider.slave1_n)
    let t1         = -1
    let t5         = -1
    let swing      = 0
    let half_swing = 0
    meas tran t1         when div_diff=0 rise=1 td=3n
    meas tran t5         when div_diff=0 rise=5 td=3n
    meas tran swing      pp div_diff from=3n to=$tstop_s
    meas tran half_swing pp half_diff from=3n to=$tstop_s
    let pass = (t1 gt 0) and (t5 gt 0) and (abs((t5 - t1)*$f_hz/16 - 1) lt 0.01) and (swing gt 0.3) and (half_swing gt 0.3)
    if pass
      set fmax_hz = $f_hz
      let f_next  = $f_hz + 0.5e9
      set f_hz    = "$&f_next"
    else
      set sweeping = 0
    end
  end
end
let fmax_ghz = $fmax_hz/1e9
echo "fmax_ghz = $&fmax_ghz"

set f_hz     = 4.5e9
set fmin_hz  = 5e9
set sweeping = 1
set low_edge = 0
repeat 9
  if $sweeping = 1
    alterparam fin = $f_hz
    reset
    let tstep  = 1/$f_hz/50
    let tstart = 20/$f_hz
    let tstop  = 60/$f_hz
    set tstart_s = "$&tstart"
    set tstop_s  = "$&tstop"
    tran $&tstep $&tstop 0 $&tstep
    let div_diff  = v(div_p) - v(div_n)
    let half_diff = v(xdivider.slave1_p) - v(xdivider.slave1_n)
    let t1         = -1
    let t5         = -1
    let swing      = 0
    let half_swing = 0
    meas tran t1         when div_diff=0 rise=1 td=$tstart_s
    meas tran t5         when div_diff=0 rise=5 td=$tstart_s
    meas tran swing      pp div_diff from=$tstart_s to=$tstop_s
    meas tran half_swing pp half_diff from=$tstart_s to=$tstop_s
    let pass = (t1 gt 0) and (t5 gt 0) and (abs((t5 - t1)*$f_hz/16 - 1) lt 0.01) and (swing gt 0.3) and (half_swing gt 0.3)
    if pass
      set fmin_hz = $f_hz
      let f_next  = $f_hz - 0.5e9
      set f_hz    = "$&f_next"
    else
      set sweeping = 0
      set low_edge = 1
    end
  end
end
* fmin_ghz is the lowest frequency that passed, and low_edge_found says
* whether the sweep also met one that failed below it
let fmin_ghz = $fmin_hz/1e9
echo "fmin_ghz = $&fmin_ghz"
echo "low_edge_found = $low_edge"
.endc
.end
