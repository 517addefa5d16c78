Esspel reference buffer bench
* ==============================================================================
* ref_buffer.sp                 Reference edge, delay and duty cycle
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd       vdd       0        {vdd}
Vdd_load  vdd_load  0        {vdd}
Vpd       pd        0        0
Xbias     vdd_load 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* Generator, 156.25 MHz through 50 Ohm with 200 ps edges
* ------------------------------------------------------------------------------
Vgen      gen       0        pulse(0 {vdd} 1n 200p 200p 3n 6.4n)
Rgen      gen       pad      50
* pad, ESD and wire estimate
Cpad      pad       0        0.5p
Rwire     pad       ref_in   10
Cwire_in  ref_in    0        50f

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
Xbuffer   ref_in ref vdd 0 ref_buffer

Xpulser   ref sclk pul pulb vdd_load 0 nb pb pulser
Xpfd      ref 0 up dn vdd_load 0 pfd
* REF/2 divider of the logic, toggled on the falling edge (CTRL_CLK)
Xdivider  ref divd vdd_load 0 0 vdd_load vdd_load ctrl_clk sky130_fd_sc_hd__dfrtn_1
Xtoggle   ctrl_clk 0 0 vdd_load vdd_load divd sky130_fd_sc_hd__inv_1
* distribution wire estimate
Cwire_ref ref       0        30f

.control
set num_threads=1
option method=trap

tran 2p 33n 0 2p

meas tran in_rise   when v(ref_in)=0.9 rise=4
meas tran in_fall   when v(ref_in)=0.9 fall=4
meas tran out_rise  when v(ref)=0.9    rise=4
meas tran out_fall  when v(ref)=0.9    fall=4
meas tran out_next  when v(ref)=0.9    rise=5
meas tran r10       when v(ref)=0.18   rise=4
meas tran r90       when v(ref)=1.62   rise=4
meas tran f90       when v(ref)=1.62   fall=4
meas tran f10       when v(ref)=0.18   fall=4
meas tran i_avg     avg i(Vdd)         from=12.8n to=32n
meas tran ctrl_a    when v(ctrl_clk)=0.9 cross=2
meas tran ctrl_b    when v(ctrl_clk)=0.9 cross=4
meas tran ref_fall  when v(ref)=0.9    fall=2
meas tran ref_rise  when v(ref)=0.9    rise=3

let delay_ps      = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let rise_ps       = (r90 - r10)*1e12
let fall_ps       = (f10 - f90)*1e12
let duty_pct      = 100*(out_fall - out_rise)/(out_next - out_rise)
let i_vdd_ua      = -i_avg*1e6
let ctrl_period_ns = (ctrl_b - ctrl_a)*1e9
* each CTRL_CLK edge, as the delay after the last REF edge of either sense
let ctrl_after_fall_ps = 1e12*((ctrl_a - ref_fall) - 6.4e-9*floor((ctrl_a - ref_fall)/6.4e-9))
let ctrl_after_rise_ps = 1e12*((ctrl_a - ref_rise) - 6.4e-9*floor((ctrl_a - ref_rise)/6.4e-9))
if (delay_ps gt 0) and (delay_fall_ps gt 0) and (rise_ps gt 0) and (fall_ps gt 0)
  echo "delay_ps = $&delay_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "i_vdd_ua = $&i_vdd_ua"
  echo "ctrl_period_ns = $&ctrl_period_ns"
  echo "ctrl_after_fall_ps = $&ctrl_after_fall_ps"
  echo "ctrl_after_rise_ps = $&ctrl_after_rise_ps"
end
.endc
.end
