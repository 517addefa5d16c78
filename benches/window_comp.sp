Esspel window comparator bench
* ==============================================================================
* window_comp.sp                Window trip points, hysteresis and VMID
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd       vdd       0        {vdd}
Vdd_rest  vdd_rest  0        {vdd}
Vpd       pd        0        0
Xbias     vdd_rest 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* VTUNE ramps at 2 mV/us, so the 150 ns input filter lags by 0.3 mV
* ------------------------------------------------------------------------------
Vtune     vtune     0        pwl(0 0.9 175u 1.25 525u 0.55 700u 0.9)

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
Xwindow   vtune hi lo vmid vdd 0 nb pb window_comp

Vfb       fb        0        0
Vpreset   preset    0        0
Xfilter   vtune fb preset vmid vdd_rest 0 loop_filter

* synchronisers of the logic
Xsync_hi  0 hi vdd_rest 0 0 vdd_rest vdd_rest hi_sync sky130_fd_sc_hd__dfrtp_1
Xsync_lo  0 lo vdd_rest 0 0 vdd_rest vdd_rest lo_sync sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
option method=trap

op
let vmid_v   = v(vmid)
let i_vdd_ua = -i(Vdd)*1e6
echo "vmid_v = $&vmid_v"
echo "i_vdd_ua = $&i_vdd_ua"
let half = 0.5*v(vdd)
set half = "$&half"

tran 50n 700u 0 50n
let hi_rise_v = -1
let hi_fall_v = -1
let lo_fall_v = -1
let lo_rise_v = -1
meas tran hi_rise_v find v(vtune) when v(hi)=$half rise=1
meas tran hi_fall_v find v(vtune) when v(hi)=$half fall=1
meas tran lo_fall_v find v(vtune) when v(lo)=$half rise=1
meas tran lo_rise_v find v(vtune) when v(lo)=$half fall=1
if (hi_rise_v gt 0) and (hi_fall_v gt 0) and (lo_fall_v gt 0) and (lo_rise_v gt 0)
  let hi_hysteresis_mv = (hi_rise_v - hi_fall_v)*1e3
  let lo_hysteresis_mv = (lo_rise_v - lo_fall_v)*1e3
  echo "hi_rise_v = $&hi_rise_v"
  echo "hi_fall_v = $&hi_fall_v"
  echo "lo_fall_v = $&lo_fall_v"
  echo "lo_rise_v = $&lo_rise_v"
  echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
  echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
else
  echo "a window comparator did not switch both ways"
  quit 1
end
.endc
.end
