cml_buffer testbench
* ==============================================================================
* cml_buffer.sp                 Output buffer swing, duty and tank load
* ==============================================================================

.param fin   = 5e9
.param vpeak = 0.675
.param vcm   = 0.9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vbias      vdd_bias   0          {vdd}
Vbuffer    vdd_buf    0          {vdd}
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
* Buffer with the specification's 150 fF a side
* ------------------------------------------------------------------------------
Xbuffer    tank_p tank_n out_p out_n vdd_buf 0 pb cml_buffer
Cload_p    out_p      0          150f
Cload_n    out_n      0          150f

.control
set num_threads=1
option method=trap

* 5.0 GHz, 200 steps a cycle
tran 1p 8n 0 1p
let out_diff   = v(out_p) - v(out_n)
let i_tank_p   = (v(tank_p_src) - v(tank_p))/25
let i_tank_n   = (v(tank_n_src) - v(tank_n))/25
let slope_p    = deriv(v(tank_p))
let slope_n    = deriv(v(tank_n))
let charge_p   = i_tank_p*slope_p
let charge_n   = i_tank_n*slope_n
let square_p   = slope_p*slope_p
let square_n   = slope_n*slope_n

* swing and duty
meas tran out_max max out_diff from=4n to=8n
meas tran out_min min out_diff from=4n to=8n
let swing_mv = (out_max - out_min)*1e3
echo "swing_mv = $&swing_mv"
let rise1    = -1
let rise9    = -1
let fall1    = -1
meas tran rise1 when out_diff=0 rise=1 td=4n
meas tran rise9 when out_diff=0 rise=9 td=4n
meas tran fall1 when out_diff=0 fall=1 td=$&rise1
if (rise1 gt 0) and (rise9 gt 0) and (fall1 gt 0)
  let out_duty_pct = 100*(fall1 - rise1)/((rise9 - rise1)/8)
  echo "out_duty_pct = $&out_duty_pct"
end

* supply current over 20 cycles
meas tran i_buf avg i(Vbuffer) from=4n to=8n
let i_vdd_ma = -i_buf*1e3
echo "i_vdd_ma = $&i_vdd_ma"

* Input capacitance is the part of the tank current in phase with dv/dt,
* fitted by least squares over 20 cycles.
meas tran charge_p_int integ charge_p from=4n to=8n
meas tran charge_n_int integ charge_n from=4n to=8n
meas tran square_p_int integ square_p from=4n to=8n
meas tran square_n_int integ square_n from=4n to=8n
let cin_p_ff = 1e15*charge_p_int/square_p_int
let cin_n_ff = 1e15*charge_n_int/square_n_int
let cin_ff   = cin_p_ff
if cin_n_ff gt cin_p_ff
  let cin_ff = cin_n_ff
end
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"
echo "cin_ff = $&cin_ff"
.endc
.end
