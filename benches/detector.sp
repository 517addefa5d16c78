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
XSSPD tp    tn    sclk  vsp   vsn   vdd   0     sspd
XSSCP vsp   vsn   pul   pulb  en    vtune vdd   0     nb    pb    sscp

VEN   en    0     {vdd}
VTUNE vtune 0     0.9

.control
set num_threads=1
option method=trap
save v(vdd) v(ref) v(sclk) v(pul) v(tp) v(tn) v(vsp) v(vsn) v(xsscp.pump) i(vtune) i(vdd)
set suffix_k = _ua_per_rad
set suffix_n = _ps

* Results live in the const plot, so they survive each new transient.
setplot const
let t_sample = 0
let t_start  = 0
let t_stop   = 0
let t_edge   = 0
let offsets = vector(10)
let charge = vector(10)
let held   = vector(10)
let pulse  = vector(10)
let supply = vector(10)
let actual = vector(10)
let null_ps = vector(1)
let pump_worst = 0
let nulls  = 0
let valid  = 0
let k      = 0

* ------------------------------------------------------------------------------
* Sampling instant
* ------------------------------------------------------------------------------
tran 4p 20.2n
meas tran t_fall when v(sclk)=0.5*vdd fall=1 from=13.5n
meas tran t_ref when v(ref)=0.5*vdd rise=1 from=13.5n
if t_fall > t_ref
  let t_sample[0] = t_fall
  let t_start[0]  = t_ref - 0.5n
  let t_stop[0]   = t_ref + 5.9n
  let t_edge[0]   = t_fall - 100p
else
  echo "no sampling edge"
  quit 1
end
destroy all

* ------------------------------------------------------------------------------
* Gain and null at the centre and both window edges
* ------------------------------------------------------------------------------
* Offsets are the time from the sampling edge to the rising zero crossing of
* TP - TN, so a larger offset means a later VCO. Charge is the net charge into
* the VTUNE node over one reference cycle, positive when it raises VTUNE. The
* coarse points find the detector null (VSP = VSN), and the fine points sit
* 2 ps either side of it. The pump offset is read where PUL starts to rise.
foreach level 090 065 115
  let volts = $level/100
  alter vtune dc = $&volts
  let offsets[0] = -50p
  let offsets[1] = -40p
  let offsets[2] = -30p
  let offsets[3] = -20p
  let offsets[4] = -10p
  let offsets[5] = 0
  let offsets[6] = 10p
  let nulls = 0
  let valid = 0
  let k = 0
  while k < 10
    if k = 7
      if nulls = 0
        echo "no detector null within the coarse sweep at $&volts V"
        quit 1
      end
      let offsets[7] = null_ps*1p - 2p
      let offsets[8] = null_ps*1p
      let offsets[9] = null_ps*1p + 2p
    end
    let t_cross = t_sample + offsets[k]
    let degrees = -360*5e9*t_cross
    let degrees = degrees - 360*floor(degrees/360)
    alter @vtp[sin] = [ 0.9  0.675 5e9 0 0 $&degrees ]
    alter @vtn[sin] = [ 0.9 -0.675 5e9 0 0 $&degrees ]
    tran 4p 20.2n
    let t_on   = -1
    let t_off  = -1
    let t_lead = -1
    let t_zero = -1
    meas tran t_on  when v(pul)=0.5*vdd rise=1 from=t_start
    meas tran t_off when v(pul)=0.5*vdd fall=1 from=t_start
    meas tran t_lead when v(pul)=0.1*vdd rise=1 from=t_start
    meas tran q_cycle integ i(vtune) from=t_start to=t_stop
    meas tran i_supply avg i(vdd) from=t_start to=t_stop
    meas tran t_zero when v(tp)=v(tn) rise=1 from=t_edge
    if t_off > t_on & t_lead > 0 & t_zero > t_edge
      let t_mid = (t_on + t_off)/2
      meas tran v_plus find v(vsp) at=t_mid
      meas tran v_minus find v(vsn) at=t_mid
      meas tran i_mid find i(vtune) at=t_mid
      meas tran v_lead find v(xsscp.pump) at=t_lead
      let charge[k] = q_cycle
      let held[k]   = v_plus - v_minus
      let pulse[k]  = i_mid
      let supply[k] = -i_supply
      let actual[k] = t_zero - t_sample
      let valid = valid + 1
      if abs(v_lead - volts) > pump_worst
        let pump_worst = abs(v_lead - volts)
      end
    else
      echo "no pump pulse or no tank crossing"
      quit 1
    end
    destroy all
    if k > 0 & k < 7
      if nulls = 0 & held[k-1] > 0 & held[k] <= 0
        let null_ps[0] = (actual[k-1] + (actual[k] - actual[k-1])*held[k-1]/(held[k-1] - held[k]))*1e12
        let nulls = 1
      end
    end
    let offset_ps = actual[k]*1e12
    let charge_fc = charge[k]*1e15
    let held_mv = held[k]*1e3
    echo "$&volts V, offset $&offset_ps ps: charge $&charge_fc fC, held $&held_mv mV"
    let k = k + 1
  end

  * A late VCO must send current into VTUNE, so K_loop is positive.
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
    if $level = 90
      let q_offset_fc = (charge[lower] + fraction*(charge[upper] - charge[lower]))*1e15
      let gm_us = -(pulse[9] - pulse[7])/(held[9] - held[7])*1e6
      let i_vdd_ua = supply[8]*1e6
      echo "k_loop_ua_per_rad = $&k_loop"
      echo "q_offset_fc = $&q_offset_fc"
      echo "gm_us = $&gm_us"
      echo "i_vdd_ua = $&i_vdd_ua"
      echo "null_offset_ps = $&null_offset"
    else
      echo "k_loop_$level$suffix_k = $&k_loop"
      echo "null_offset_$level$suffix_n = $&null_offset"
    end
  else
    echo "detector null not bracketed by the fine points at $&volts V"
    quit 1
  end
end
alter vtune dc = 0.9

* ------------------------------------------------------------------------------
* Characteristic over one VCO period
* ------------------------------------------------------------------------------
* characteristic.txt holds the net charge into VTUNE in one reference cycle
* (positive raises VTUNE) against the tank offset of the gain sweep (positive
* means a late VCO), at three differential peak amplitudes and VTUNE 0.9 V.
* The offsets stay inside +-100 ps, so the crossing found after t_edge is the
* one that was set.
let amplitudes = vector(3)
let amplitudes[0] = 1.0
let amplitudes[1] = 1.25
let amplitudes[2] = 1.5
let points = 0
echo "amplitude_v offset_ps charge_fc" > characteristic.txt
let a = 0
while a < 3
  let amplitude = amplitudes[a]
  let positive = amplitude/2
  let negative = -amplitude/2
  let j = 0
  while j < 20
    let t_cross = t_sample - 95p + 10p*j
    let degrees = -360*5e9*t_cross
    let degrees = degrees - 360*floor(degrees/360)
    alter @vtp[sin] = [ 0.9 $&positive 5e9 0 0 $&degrees ]
    alter @vtn[sin] = [ 0.9 $&negative 5e9 0 0 $&degrees ]
    tran 4p 20.2n
    let t_lead = -1
    let t_zero = -1
    meas tran t_lead when v(pul)=0.1*vdd rise=1 from=t_start
    meas tran q_cycle integ i(vtune) from=t_start to=t_stop
    meas tran t_zero when v(tp)=v(tn) rise=1 from=t_edge
    if t_lead > 0 & t_zero > t_edge
      meas tran v_lead find v(xsscp.pump) at=t_lead
      if abs(v_lead - 0.9) > pump_worst
        let pump_worst = abs(v_lead - 0.9)
      end
      let offset_ps = (t_zero - t_sample)*1e12
      let charge_fc = q_cycle*1e15
      echo "$&amplitude $&offset_ps $&charge_fc" >> characteristic.txt
      let points = points + 1
    else
      echo "no pump pulse or no tank crossing in the characteristic"
      quit 1
    end
    destroy all
    let j = j + 1
  end
  let a = a + 1
end
echo "characteristic_points = $&points"

* worst over every run with the pump enabled
let pump_offset_mv = pump_worst*1e3
echo "pump_offset_mv = $&pump_offset_mv"

* ------------------------------------------------------------------------------
* Pump disabled
* ------------------------------------------------------------------------------
alter @ven[dc] = 0
tran 4p 20.2n
meas tran q_off_cycle integ i(vtune) from=t_start to=t_stop
let q_disabled_fc = q_off_cycle*1e15
echo "q_disabled_fc = $&q_disabled_fc"
.endc
.end
