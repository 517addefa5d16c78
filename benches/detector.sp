Esspel detector bench
* ==============================================================================
* detector.sp                   Sampling detector gain and offset
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* the bias has its own supply, so i_vdd_ua holds the detector path alone
VDD   vdd   0     {vdd}
VDDB  vddb  0     {vdd}
VPD   pd    0     0
XBIAS vddb  0     pd    nb    pb    bias_cgm

* ------------------------------------------------------------------------------
* Reference and tank
* ------------------------------------------------------------------------------
VREF  refsrc 0    PULSE(0 {vdd} 1n 100p 100p 3.1n 6.4n)
RREF  refsrc ref  50

* 1.35 V differential peak at 5.0 GHz, phase set in the control block
VTP   tpsrc 0     SIN(0.9  0.675 5e9 0 0 0)
VTN   tnsrc 0     SIN(0.9 -0.675 5e9 0 0 0)
RTP   tpsrc tp    20
RTN   tnsrc tn    20

* ------------------------------------------------------------------------------
* Detector path
* ------------------------------------------------------------------------------
XPUL  ref   sclk  pul   pulb  vdd   0     nb    pb    pulser
XSSPD tp    tn    sclk  vsp   vsn   vdd   0     pb    sspd
XSSCP vsp   vsn   pul   pulb  en    vtune vdd   0     nb    pb    sscp

VEN   en    0     {vdd}
VTUNE vtune 0     0.9

.control
set num_threads=1
option method=trap
save v(xsscp.dummy) v(vdd) v(ref) v(sclk) v(pul) v(tp) v(tn) v(vsp) v(vsn) v(xsscp.pump) v(xsscp.steer) i(vtune) i(vdd)

* Results live in the const plot, so they survive each new transient.
setplot const
let t_ref1      = 0
let t_delay     = 0
let levels      = vector(3)
let levels[0]   = 0.9
let levels[1]   = 0.65
let levels[2]   = 1.15
let amplitudes  = vector(3)
let amplitudes[0] = 1.0
let amplitudes[1] = 1.25
let amplitudes[2] = 1.5
let charge      = vector(10)
let held        = vector(10)
let pulse       = vector(10)
let supply      = vector(10)
let actual      = vector(10)
let run_charge  = vector(20)
let run_held    = vector(20)
let run_pulse   = vector(20)
let run_supply  = vector(20)
let run_actual  = vector(20)
let run_lead    = vector(20)
let run_dummy   = vector(20)
let run_delay   = vector(20)
let null_ps     = vector(1)
let pump_worst  = 0
let clamp_worst = 0
let nulls       = 0
let valid       = 0
let points      = 0
let settle      = 2
let job         = 0
let level       = 0
let volts       = 0.9
let amplitude   = 1.35
let first       = 0
let slide       = 0
let count       = 0
let base        = 0
let point       = 0

* SIN settings as vectors, since alter keeps their full precision
let tank_p      = vector(6)
let tank_n      = vector(6)
let tank_p[0]   = 0.9
let tank_n[0]   = 0.9
let tank_p[3]   = 0
let tank_n[3]   = 0
let tank_p[4]   = 0
let tank_n[4]   = 0

* ------------------------------------------------------------------------------
* Sampling instant
* ------------------------------------------------------------------------------
* The second REF cycle gives the sampling edge's delay after REF, which places
* the tank phase of every later run.
tran 4p 7.8n
let t_ref  = -1
let t_fall = -1
meas tran t_ref when v(ref)=0.5*vdd rise=1 from=7n
meas tran t_fall when v(sclk)=0.5*vdd fall=1 from=t_ref
if t_fall > t_ref & t_ref > 7n
  let t_ref1[0]   = t_ref - 6.4n
  let t_delay[0]  = t_fall - t_ref
else
  echo "no sampling edge"
  quit 1
end
destroy all
let delay_ps = t_delay*1e12
echo "sampling edge $&delay_ps ps after REF"

* ------------------------------------------------------------------------------
* Sliding runs
* ------------------------------------------------------------------------------
* Each run sets the tank a little below 5 GHz, so its rising zero crossing
* slides later by a set step in every REF cycle, and measures one point a
* cycle after the settling cycles. The sampler tracks the tank anew in every
* cycle. Offsets run from the sampling instant (the cycle's REF edge plus the
* delay found above) to the rising zero crossing of TP - TN, so a larger
* offset means a later VCO. The sampling edge itself moves by about a
* picosecond with the tank phase, and that shift belongs to the detector.
* Charge is the net charge into the VTUNE node over one REF cycle, positive
* when it raises VTUNE. The pump node and the clamp's dummy node are read
* against VTUNE where PUL starts to rise. The pulse current is read halfway
* through the pump's own steering gate pulse, which lags PUL by the pump's
* gate driver.
*
* Two settling cycles start each run. The pump carries a little of one cycle
* into the next, so points just past a steep edge of the characteristic read
* up to 0.6 fC (under 2 % of its span) away from runs that held one phase for
* three cycles, at tt, ss_hot and ff_cold.
*
* Jobs 0 to 5 are the gain sweep at VTUNE 0.9, 0.65 and 1.15 V, a coarse run
* from -50 ps in 10 ps steps that finds the detector null (VSP = VSN) and a
* fine run 2 ps either side of it. Jobs 6 to 8 are the characteristic at VTUNE
* 0.9 V and three amplitudes, 20 points from -95 ps in 10 ps steps.
while job < 9
  if job < 6
    let level     = floor(job/2)
    let volts     = levels[level]
    let amplitude = 1.35
    if job = 2*level
      let first = -50p
      let slide = 10p
      let count = 7
      let base  = 0
      let nulls = 0
      let valid = 0
    else
      if nulls = 0
        echo "no detector null within the coarse sweep at $&volts V"
        quit 1
      end
      let first = null_ps*1p - 2p
      let slide = 2p
      let count = 3
      let base  = 7
    end
  else
    let volts     = 0.9
    let amplitude = amplitudes[job - 6]
    let first     = -95p
    let slide     = 10p
    let count     = 20
  end
  alter vtune dc = $&volts

  let frequency = 5e9/(1 + slide/6.4n)
  let t_cross   = t_ref1 + t_delay + settle*6.4n + first
  let degrees   = -360*frequency*t_cross
  let degrees   = degrees - 360*floor(degrees/360)
  let t_end     = t_ref1 + (settle + count - 1)*6.4n + 6n
  let tank_p[1] = amplitude/2
  let tank_p[2] = frequency
  let tank_p[5] = degrees
  let tank_n[1] = -amplitude/2
  let tank_n[2] = frequency
  let tank_n[5] = degrees
  alter @vtp[sin] = tank_p
  alter @vtn[sin] = tank_n
  tran 4p $&t_end

  let point = 0
  while point < count
    let t_guess = t_ref1 + (settle + point)*6.4n - 0.3n
    let t_ref   = -1
    let t_fall  = -1
    meas tran t_ref when v(ref)=0.5*vdd rise=1 from=$&t_guess
    meas tran t_fall when v(sclk)=0.5*vdd fall=1 from=$&t_guess
    if t_fall > t_ref & t_ref > t_guess
      let t_sample = t_ref + t_delay
      let t_start  = t_ref - 0.5n
      let t_stop   = t_ref + 5.9n
      let t_edge   = t_sample - 100p
    else
      echo "no sampling edge in cycle $&point of job $&job"
      quit 1
    end
    let t_on   = -1
    let t_off  = -1
    let t_lead = -1
    let t_zero = -1
    meas tran t_on  when v(pul)=0.5*vdd rise=1 from=$&t_start
    meas tran t_off when v(pul)=0.5*vdd fall=1 from=$&t_start
    meas tran t_lead when v(pul)=0.1*vdd rise=1 from=$&t_start
    let s_on  = -1
    let s_off = -1
    meas tran s_on  when v(xsscp.steer)=0.5*vdd rise=1 from=$&t_start
    meas tran s_off when v(xsscp.steer)=0.5*vdd fall=1 from=$&t_start
    meas tran q_cycle integ i(vtune) from=$&t_start to=$&t_stop
    meas tran i_supply avg i(vdd) from=$&t_start to=$&t_stop
    meas tran t_zero when v(tp)=v(tn) rise=1 from=$&t_edge
    if t_off > t_on & t_lead > t_start & t_off < t_stop & t_zero > t_edge & s_off > s_on & s_on > t_start
      let t_mid = (s_on + s_off)/2
      meas tran v_plus find v(vsp) at=$&t_mid
      meas tran v_minus find v(vsn) at=$&t_mid
      meas tran i_mid find i(vtune) at=$&t_mid
      meas tran v_lead find v(xsscp.pump) at=$&t_lead
      meas tran d_lead find v(xsscp.dummy) at=$&t_lead
      let run_charge[point] = q_cycle
      let run_held[point]   = v_plus - v_minus
      let run_pulse[point]  = i_mid
      let run_supply[point] = -i_supply
      let run_actual[point] = t_zero - t_sample
      let run_lead[point]   = v_lead - volts
      let run_dummy[point]  = d_lead - volts
      let run_delay[point]  = t_fall - t_ref
      if abs(v_lead - volts) > pump_worst
        let pump_worst = abs(v_lead - volts)
      end
      if abs(d_lead - volts) > clamp_worst
        let clamp_worst = abs(d_lead - volts)
      end
    else
      echo "no pump pulse or no tank crossing in cycle $&point of job $&job"
      quit 1
    end
    let point = point + 1
  end
  destroy all

  * Gain sweep points
  if job < 6
    let point = 0
    while point < count
      let k = base + point
      let charge[k] = run_charge[point]
      let held[k]   = run_held[point]
      let pulse[k]  = run_pulse[point]
      let supply[k] = run_supply[point]
      let actual[k] = run_actual[point]
      let valid     = valid + 1
      let offset_ps = actual[k]*1e12
      let charge_fc = charge[k]*1e15
      let held_mv   = held[k]*1e3
      let lead_mv   = run_lead[point]*1e3
      let dummy_mv  = run_dummy[point]*1e3
      let delay_ps  = run_delay[point]*1e12
      echo "$&volts V, offset $&offset_ps ps: charge $&charge_fc fC, held $&held_mv mV, pump $&lead_mv mV, dummy $&dummy_mv mV, delay $&delay_ps ps"
      if k > 0 & k < 7
        if nulls = 0 & held[k-1] > 0 & held[k] <= 0
          let null_ps[0] = (actual[k-1] + (actual[k] - actual[k-1])*held[k-1]/(held[k-1] - held[k]))*1e12
          let nulls = 1
        end
      end
      let point = point + 1
    end
  end

  * A late VCO must send current into VTUNE, so K_loop is positive.
  if job < 6 & job > 2*level
    if valid = 10 & held[7] > 0 & held[9] <= 0
      let lower = 7
      if held[8] > 0
        let lower = 8
      end
      let upper = lower + 1
      let fraction = held[lower]/(held[lower] - held[upper])
      let radians = 2*pi*5e9*(actual[9] - actual[7])
      let k_loop = (charge[9] - charge[7])/radians/6.4n*1e6
      let null_offset = (actual[lower] + fraction*(actual[upper] - actual[lower]))*1e12
      if level = 0
        let q_offset_fc = (charge[lower] + fraction*(charge[upper] - charge[lower]))*1e15
        let gm_us = -(pulse[9] - pulse[7])/(held[9] - held[7])*1e6
        let i_vdd_ua = supply[8]*1e6
        echo "k_loop_ua_per_rad = $&k_loop"
        echo "q_offset_fc = $&q_offset_fc"
        echo "gm_us = $&gm_us"
        echo "i_vdd_ua = $&i_vdd_ua"
        echo "null_offset_ps = $&null_offset"
      end
      if level = 1
        echo "k_loop_065_ua_per_rad = $&k_loop"
        echo "null_offset_065_ps = $&null_offset"
      end
      if level = 2
        echo "k_loop_115_ua_per_rad = $&k_loop"
        echo "null_offset_115_ps = $&null_offset"
      end
    else
      echo "detector null not bracketed by the fine points at $&volts V"
      quit 1
    end
  end

  * Characteristic points
  * characteristic.txt holds the net charge into VTUNE in one reference cycle
  * (positive raises VTUNE) against the tank offset (positive means a late
  * VCO), at three differential peak amplitudes and VTUNE 0.9 V. The offsets
  * stay inside +-100 ps, so the crossing found after t_edge is the one that
  * was set.
  if job = 6
    echo "amplitude_v offset_ps charge_fc" > characteristic.txt
  end
  if job > 5
    let point = 0
    while point < count
      let offset_ps = run_actual[point]*1e12
      let charge_fc = run_charge[point]*1e15
      echo "$&amplitude $&offset_ps $&charge_fc" >> characteristic.txt
      let lead_mv   = run_lead[point]*1e3
      let dummy_mv  = run_dummy[point]*1e3
      let delay_ps  = run_delay[point]*1e12
      echo "$&amplitude V peak, offset $&offset_ps ps: charge $&charge_fc fC, pump $&lead_mv mV, dummy $&dummy_mv mV, delay $&delay_ps ps"
      let points = points + 1
      let point = point + 1
    end
  end
  let job = job + 1
end
echo "characteristic_points = $&points"

* worst over every run with the pump enabled
let pump_offset_mv = pump_worst*1e3
let clamp_offset_mv = clamp_worst*1e3
echo "pump_offset_mv = $&pump_offset_mv"
echo "clamp_offset_mv = $&clamp_offset_mv"

* ------------------------------------------------------------------------------
* Pump disabled
* ------------------------------------------------------------------------------
* third cycle, with the last characteristic point's tank at 5 GHz
let t_cross   = t_ref1 + t_delay + 2*6.4n + 95p
let degrees   = -360*5e9*t_cross
let degrees   = degrees - 360*floor(degrees/360)
let tank_p[2] = 5e9
let tank_p[5] = degrees
let tank_n[2] = 5e9
let tank_n[5] = degrees
alter @vtp[sin] = tank_p
alter @vtn[sin] = tank_n
alter @ven[dc] = 0
tran 4p 20.2n
let t_start = t_ref1 + 2*6.4n - 0.5n
let t_stop  = t_ref1 + 2*6.4n + 5.9n
meas tran q_off_cycle integ i(vtune) from=$&t_start to=$&t_stop
let q_disabled_fc = q_off_cycle*1e15
echo "q_disabled_fc = $&q_disabled_fc"
.endc
.end
