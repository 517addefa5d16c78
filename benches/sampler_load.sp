sampler load testbench
* ==============================================================================
* sampler_load.sp               Tank frequency in each reference half
* ==============================================================================
.include circuits/vco.spice
.include benches/coil.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd        vdd        0       {vdd}
Vpd        pd         0       0
Xbias      vdd 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* REF starts high, so the samplers hold at the operating point. With them
* tracking the held start of the tank, source stepping failed at ff_cold.
Vref       refsrc     0       PULSE({vdd} 0 1n 100p 100p 3.1n 6.4n)
Rref       refsrc     ref_in  50
Xref       ref_in ref vdd 0 ref_buffer

* ------------------------------------------------------------------------------
* Oscillator, coil and tank loads
* ------------------------------------------------------------------------------
Xvco       tp tn vtune vdd 0 pb
+ cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin  cin
+ cin  cin  cin  cin  cin  cin  cin  cin  cin  cout cout cout cout cout cout cout
+ cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout
+ cout cout cout cout cout cout cout cout cout cout cout cout cout cout cout
+ f0  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa
+ fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  f31
+ fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb
+ fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  f62
+ vco
Xcoil      tp tn 0 coil

Xdiv4      tp tn div4p div4n vdd 0 pb cml_div4
Xd2s       div4p div4n div4 vdd 0 d2s
Vdrst      drst       0       0
Xdiv8      div4 drst div vdd 0 tspc_div8
Xbuffer    tp tn out_p out_n vdd 0 pb cml_buffer
* output pads, 150 fF a side
Cout_p     out_p      0       150f
Cout_n     out_n      0       150f

* ------------------------------------------------------------------------------
* Sampling path
* ------------------------------------------------------------------------------
Xpulser    ref sclk pul pulb vdd 0 nb pb pulser
Xsspd      tp tn sclk vsp vsn vdd 0 pb sspd
Xsscp      vsp vsn pul pulb en vtune vdd 0 nb pb sscp
Ven        en         0       {vdd}

* ------------------------------------------------------------------------------
* Wire estimates, as in the top level
* ------------------------------------------------------------------------------
Cw_sample_p tp        0       5.6f
Cw_sample_n tn        0       5.6f
Cw_divide_p tp        0       8.6f
Cw_divide_n tn        0       8.6f
Cw_buffer_p tp        0       10.7f
Cw_buffer_n tn        0       10.7f
Cw_sclk     sclk      0       4.7f
Cw_pul      pul       0       5.6f
Cw_pulb     pulb      0       5.6f
Cw_vtune    vtune     0       23f
Cw_nb       nb        0       37f
Cw_pb       pb        0       37f

* ------------------------------------------------------------------------------
* Tuning voltage and codes
* ------------------------------------------------------------------------------
* Coarse code 25 (units 0 to 24 closed) and the fine bank at mid code, which
* tune to about 5.0 GHz at tt
Vtune      vtune      0       0.9
Vcin       cin        0       {vdd}
Vcout      cout       0       0
Vf0        f0         0       {vdd}
Vfa        fa         0       {vdd}
Vf31       f31        0       0
Vfb        fb         0       0
Vf62       f62        0       0

* ------------------------------------------------------------------------------
* Start and solver
* ------------------------------------------------------------------------------
.ic v(tp)={0.62*vdd+0.05} v(tn)={0.62*vdd-0.05}
.options method=trap klu gminsteps=0

.control
set num_threads=1
save v(tp) v(tn) v(sclk) v(ref) v(vdd)
tran 4p 70.4n 0 4p

* ------------------------------------------------------------------------------
* Frequency in each half
* ------------------------------------------------------------------------------
* The tank and pump settle over the first 19.2 ns. Each half from then on is
* read over 12 tank cycles, from the first rising zero crossing 0.4 ns after
* its SCLK edge, which leaves the sampling kicks out and ends before the next
* edge. SCLK is low, and the dummy tracks, while REF is high. Each REF-high
* half is compared with the mean of the REF-low halves either side, so a
* slow drift of the settling tank drops out.
let vd       = v(tp) - v(tn)
let halves   = 6
let cycles   = 12
let low_f    = vector(7)
let high_f   = vector(6)
let half     = 0
let t_from   = 19.2n
let t_edge   = 0
let t_first  = 0
let t_last   = 0
let failed   = 0
while half < 2*halves + 1
  let t_edge  = -1
  let t_first = -1
  let t_last  = -1
  if half - 2*floor(half/2) = 0
    meas tran t_edge when v(sclk)=0.5*vdd rise=1 from=$&t_from
  else
    meas tran t_edge when v(sclk)=0.5*vdd fall=1 from=$&t_from
  end
  let t_start = t_edge + 0.4n
  meas tran t_first when vd=0 rise=1  from=$&t_start
  meas tran t_last  when vd=0 rise=13 from=$&t_start
  if t_edge > t_from & t_last > t_first
    let frequency = cycles/(t_last - t_first)
  else
    let failed    = 1
    let frequency = 0
  end
  if half - 2*floor(half/2) = 0
    let low_f[floor(half/2)] = frequency
  else
    let high_f[floor(half/2)] = frequency
  end
  let t_from = t_edge + 1n
  let half   = half + 1
end

if failed = 0
  let sum = 0
  let k   = 0
  while k < halves
    let sum = sum + high_f[k] - (low_f[k] + low_f[k+1])/2
    let k   = k + 1
  end
  let half_period_df_mhz = sum/halves/1e6
  let f_low_ghz = mean(low_f)/1e9
  echo "f_low_ghz = $&f_low_ghz"
  echo "half_period_df_mhz = $&half_period_df_mhz"
else
  echo "no tank crossing or SCLK edge in a half"
  quit 1
end
.endc
.end
