Esspel pulser bench
* ==============================================================================
* pulser.sp                     Pump pulse width and sample clock delay
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDD   vdd   0     {vdd}
VPD   pd    0     0
XBIAS vdd   0     pd    nb    pb    bias_cgm

* ------------------------------------------------------------------------------
* Reference, 156.25 MHz with 100 ps edges
* ------------------------------------------------------------------------------
VREF  refsrc 0    PULSE(0 {vdd} 1n 100p 100p 3.1n 6.4n)
RREF  refsrc ref  50

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
XPUL  ref   sclk  pul   pulb  vdd   0     nb    pb    pulser
XSSPD tp    tn    sclk  vsp   vsn   vdd   0     pb    sspd
XSSCP vsp   vsn   pul   pulb  vdd   vtune vdd   0     nb    pb    sscp

VTP   tp    0     0.9
VTN   tn    0     0.9
VTUNE vtune 0     0.9

.control
set num_threads=1
option method=trap

* corner temperature
tran 5p 14n
meas tran t_pul_rise when v(pul)=0.5*vdd rise=1 from=7n
meas tran t_pul_fall when v(pul)=0.5*vdd fall=1 from=7n
meas tran t_ref_rise when v(ref)=0.5*vdd rise=1 from=7n
meas tran t_sclk_fall when v(sclk)=0.5*vdd fall=1 from=7n
if t_pul_fall > t_pul_rise & t_sclk_fall > t_ref_rise
  let tp_ps = (t_pul_fall - t_pul_rise)*1e12
  let sclk_delay_ps = (t_sclk_fall - t_ref_rise)*1e12
  let pul_start_ps = (t_pul_rise - t_sclk_fall)*1e12
  echo "tp_ps = $&tp_ps"
  echo "sclk_delay_ps = $&sclk_delay_ps"
  echo "pul_start_ps = $&pul_start_ps"
  set tp_corner = "$&tp_ps"
end

* temperature ends
option temp=-40
tran 5p 14n
meas tran c_rise when v(pul)=0.5*vdd rise=1 from=7n
meas tran c_fall when v(pul)=0.5*vdd fall=1 from=7n
if c_fall > c_rise
  let tp_cold_ps = (c_fall - c_rise)*1e12
  echo "tp_cold_ps = $&tp_cold_ps"
  let tp_cold_shift_pct = 100*abs(tp_cold_ps/$tp_corner - 1)
  echo "tp_cold_shift_pct = $&tp_cold_shift_pct"
end

option temp=125
tran 5p 14n
meas tran h_rise when v(pul)=0.5*vdd rise=1 from=7n
meas tran h_fall when v(pul)=0.5*vdd fall=1 from=7n
if h_fall > h_rise
  let tp_hot_ps = (h_fall - h_rise)*1e12
  echo "tp_hot_ps = $&tp_hot_ps"
  let tp_hot_shift_pct = 100*abs(tp_hot_ps/$tp_corner - 1)
  echo "tp_hot_shift_pct = $&tp_hot_shift_pct"
end
.endc
.end
