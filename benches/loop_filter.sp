Esspel loop filter bench
* ==============================================================================
* loop_filter.sp                Filter values, preset and leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and VMID from the window comparator
* ------------------------------------------------------------------------------
Vdd       vdd       0        {vdd}
Vpd       pd        0        0
Xbias     vdd 0 pd nb pb bias_cgm
Vsense    sense     0        0.9
Xwindow   sense hi lo vmid vdd 0 nb pb window_comp

* ------------------------------------------------------------------------------
* Filter on a probe source for AC and leakage
* ------------------------------------------------------------------------------
Vprobe    vtune     0        dc 0.9 ac 1
Vfb       fb        0        0
Vpreset_off preset_off 0     0
Xfilter   vtune fb preset_off vmid vdd 0 loop_filter

* ------------------------------------------------------------------------------
* Filter released from 0.4 V by the preset
* ------------------------------------------------------------------------------
Vfb_preset fb_preset 0       {vdd}
Vpreset   preset_drive 0     pulse(0 {vdd} 20n 100p 100p 10u 20u)
Rpreset   preset_drive preset 1k
Xpreset   vtune_preset fb_preset preset vmid vdd 0 loop_filter
.ic v(vtune_preset)=0.4 v(xpreset.rtop)=0 v(xpreset.rmid)=0

.control
set num_threads=1
option method=trap

* leakage with the preset off
op
let leakage_na = -i(Vprobe)*1e9
let settle_level = v(vmid) - 0.005
let supply = v(vdd)
set supply = "$&supply"
set settle_level = "$&settle_level"
echo "leakage_na = $&leakage_na"
alter Vprobe dc=0.65
op
let leakage_low_na = -i(Vprobe)*1e9
echo "leakage_low_na = $&leakage_low_na"
alter Vprobe dc=1.15
op
let leakage_high_na = -i(Vprobe)*1e9
echo "leakage_high_na = $&leakage_high_na"
alter Vprobe dc=0.9

* R1 and C2 from the admittance at 50 MHz, C1 from 10 kHz
ac lin 1 50meg 50meg
let y_real = real(-i(Vprobe))
let c2_f = imag(-i(Vprobe))/(2*pi*50e6)
set c2_f = "$&c2_f"
let c2_pf = c2_f*1e12
let r1_sampling_kohm = 1e-3/y_real
echo "r1_sampling_kohm = $&r1_sampling_kohm"
echo "c2_pf = $&c2_pf"
ac lin 1 10k 10k
let c1_pf = (imag(-i(Vprobe))/(2*pi*10e3) - $c2_f)*1e12
echo "c1_pf = $&c1_pf"

alter Vfb dc=$supply
ac lin 1 50meg 50meg
let y_real = real(-i(Vprobe))
let r1_fallback_kohm = 1e-3/y_real
echo "r1_fallback_kohm = $&r1_fallback_kohm"
alter Vfb dc=0

* preset from 0.4 V
tran 0.1n 4u
let settle_at = -1
meas tran settle_at when v(vtune_preset)=$settle_level rise=1
if settle_at gt 0
  let preset_settle_ns = (settle_at - 20e-9)*1e9
  echo "preset_settle_ns = $&preset_settle_ns"
end
.endc
.end
