vco testbench
* ==============================================================================
* vco.sp                        Oscillator bands, gain, fine step and swing
* ==============================================================================
.include circuits/vco.spice
.include benches/coil.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd        vdd        0       {vdd}
Vdd_vco    vdd_vco    0       {vdd}
Vpd        pd         0       0
Xbias      vdd 0 pd nb pb bias_cgm

* ------------------------------------------------------------------------------
* Oscillator, coil and tank loads
* ------------------------------------------------------------------------------
Xvco       tp tn vtune vdd_vco 0 pb
+ c0   c1   c2   c3   c4   c5   c6   c7   c8   c9   c10  c11  c12  c13  c14  c15
+ c16  c17  c18  c19  c20  c21  c22  c23  c24  c25  c26  c27  c28  c29  c30  c31
+ c32  c33  c34  c35  c36  c37  c38  c39  c40  c41  c42  c43  c44  c45  c46  c47
+ c48  c49  c50  c51  c52  c53  c54  c55  c56  c57  c58  c59  c60  c61  c62
+ f0  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa
+ fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  fa  f31
+ fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb
+ fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  fb  f62
+ vco
Xcoil      tp tn 0 coil

* The sampler holds while SCLK is low, so its dummy tracks and loads the tank.
Vsclk      sclk       0       0
Xsspd      tp tn sclk vsp vsn vdd 0 pb sspd
Xdiv4      tp tn div_p div_n vdd 0 pb cml_div4
* estimated d2s input
Cest_div_p div_p      0       10f
Cest_div_n div_n      0       10f
Xbuffer    tp tn out_p out_n vdd 0 pb cml_buffer
* output pads, 150 fF a side
Cout_p     out_p      0       150f
Cout_n     out_n      0       150f

* routes to the loads, as in the top level
Cw_sample_p tp        0       5.6f
Cw_sample_n tn        0       5.6f
Cw_divide_p tp        0       8.6f
Cw_divide_n tn        0       8.6f
Cw_buffer_p tp        0       10.7f
Cw_buffer_n tn        0       10.7f

* ------------------------------------------------------------------------------
* Tuning voltage and codes
* ------------------------------------------------------------------------------
Vtune      vtune      0       0.9

* coarse bank units, one source each so that the sweep closes one unit a code
Vc0        c0         0       0
Vc1        c1         0       0
Vc2        c2         0       0
Vc3        c3         0       0
Vc4        c4         0       0
Vc5        c5         0       0
Vc6        c6         0       0
Vc7        c7         0       0
Vc8        c8         0       0
Vc9        c9         0       0
Vc10       c10        0       0
Vc11       c11        0       0
Vc12       c12        0       0
Vc13       c13        0       0
Vc14       c14        0       0
Vc15       c15        0       0
Vc16       c16        0       0
Vc17       c17        0       0
Vc18       c18        0       0
Vc19       c19        0       0
Vc20       c20        0       0
Vc21       c21        0       0
Vc22       c22        0       0
Vc23       c23        0       0
Vc24       c24        0       0
Vc25       c25        0       0
Vc26       c26        0       0
Vc27       c27        0       0
Vc28       c28        0       0
Vc29       c29        0       0
Vc30       c30        0       0
Vc31       c31        0       0
Vc32       c32        0       0
Vc33       c33        0       0
Vc34       c34        0       0
Vc35       c35        0       0
Vc36       c36        0       0
Vc37       c37        0       0
Vc38       c38        0       0
Vc39       c39        0       0
Vc40       c40        0       0
Vc41       c41        0       0
Vc42       c42        0       0
Vc43       c43        0       0
Vc44       c44        0       0
Vc45       c45        0       0
Vc46       c46        0       0
Vc47       c47        0       0
Vc48       c48        0       0
Vc49       c49        0       0
Vc50       c50        0       0
Vc51       c51        0       0
Vc52       c52        0       0
Vc53       c53        0       0
Vc54       c54        0       0
Vc55       c55        0       0
Vc56       c56        0       0
Vc57       c57        0       0
Vc58       c58        0       0
Vc59       c59        0       0
Vc60       c60        0       0
Vc61       c61        0       0
Vc62       c62        0       0

* fine bank units: F0, F1 to F30, F31, F32 to F61, F62
Vf0        f0         0       {vdd}
Vfa        fa         0       {vdd}
Vf31       f31        0       0
Vfb        fb         0       0
Vf62       f62        0       0

* ------------------------------------------------------------------------------
* Start and solver
* ------------------------------------------------------------------------------
* Each run starts from the operating point with TP and TN held 0.1 V apart,
* not with uic, because the bias rail filter and the bank plate resistors would
* take tens of nanoseconds to charge from zero. The two are held about the
* tank's running common mode (0.62 of VDD at every corner). From 0.9 V the
* start lifted the common mode by 0.15 V, which kicked every AC-coupled plate
* and varactor gate, and the band edges read 21 to 40 MHz low for 20 ns.
.ic v(tp)={0.62*vdd+0.05} v(tn)={0.62*vdd-0.05}

* Wide bank switches with the gate at VDD stall the first Newton pass of the
* operating point at ff and -40 C, and gmin stepping fails on them as well.
* Going straight to source stepping finds the same point in a tenth of the time.
.options method=trap klu gminsteps=0

.control
set num_threads=1
let vhigh       = @vdd[dc]
let tsettle     = 0.25n
let cycles      = 10
let ncross      = 2*cycles + 1
let band_cycles = 3
let band_cross  = 2*band_cycles + 1
let band_steps  = 25
let gain_cycles = 6
let fread       = 0
let ftank       = 0
let freq        = 0
let tref        = 0
let run_cycles  = 0
let fslow       = 4.0e9
let ffast       = 6.0e9
let edge        = 0
let found       = 0
let fbest       = 0
let fbest_hi    = 0
let code_mid    = -1
let code_hi     = -1
let vtune_push  = -1
let f_push      = vector(2)
echo "* code vtune_v freq_hz" > vco_bands.txt

* ------------------------------------------------------------------------------
* Bands at both window edges
* ------------------------------------------------------------------------------
* Each run takes 25 steps a cycle and the cycles it needs, from the previous
* band's frequencies, to keep the 128 runs inside the bench time. Trap reads a
* tank with step h low by the factor atan(x)/x, x = pi*f*h, so each reading is
* taken back through tan to the tank's frequency and then to what a step of
* 1/(50*ffast) reads. The band edges then keep the footing of the gain and
* fine-step runs, which take 50 steps a cycle.
let code = 0
while code < 64
  if code > 0
    let unit = code - 1
    alter vc$&unit dc = $&vhigh
  end
  let tstep  = 1/(band_steps*ffast)
  let tref   = 1/(50*ffast)
  let tstop  = tsettle + (band_cycles + 0.6)/(0.985*fslow)
  let centre = 0
  let found  = 0
  foreach vt 0.65 1.15
    alter vtune dc = $vt
    tran $&tstep $&tstop
    let vd = v(tp) - v(tn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 cross=1 td=$&tsettle
    meas tran t2 when vd=0 cross=$&band_cross td=$&tsettle
    if t2 > t1 and t1 > 0
      let fread = band_cycles/(t2 - t1)
      let ftank = tan(pi*fread*tstep)/(pi*tstep)
      let freq  = atan(pi*ftank*tref)/(pi*tref)
      echo "band $&code $vt $&freq" >> vco_bands.txt
      let centre = centre + freq/2
      let edge   = freq
      let found  = found + 1
    else
      echo "band $&code $vt failed" >> vco_bands.txt
    end
    destroy
  end
  if found = 2
    let fslow = 2*centre - edge
    let ffast = edge
    if abs(centre - 5.0e9) < abs(fbest - 5.0e9)
      let fbest = centre
      let code_mid = code
    end
    if abs(centre - 5.1e9) < abs(fbest_hi - 5.1e9)
      let fbest_hi = centre
      let code_hi = code
    end
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Gain, swing and current in the band nearest 5.0 GHz
* ------------------------------------------------------------------------------
let unit = 0
while unit < 63
  let level = vhigh*(unit lt code_mid)
  alter vc$&unit dc = $&level
  let unit = unit + 1
end
* The gain and fine-step runs read 6 cycles, because only their differences
* count. The run at 0.9 V reads 10 cycles and gives the swing over its second
* half.
let tstep = 1/(50*1.05*fbest)
let point = vector(5)
let index = 0
foreach vt 0.60 0.70 1.10 1.20 0.90
  let run_cycles = gain_cycles + (cycles - gain_cycles)*(index >= 4)
  let ncross = 2*run_cycles + 1
  let tstop  = tsettle + (run_cycles + 0.6)/(0.98*fbest)
  alter vtune dc = $vt
  tran $&tstep $&tstop
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 cross=1 td=$&tsettle
  meas tran t2 when vd=0 cross=$&ncross td=$&tsettle
  let point[index] = 0
  if t2 > t1 and t1 > 0
    let point[index] = run_cycles/(t2 - t1)
  end
  let index = index + 1
end
let tlate  = (tsettle + tstop)/2
let vd_max = -1
let vd_min = 1
let ivco   = 0
meas tran vd_max max vd from=$&tlate to=$&tstop
meas tran vd_min min vd from=$&tlate to=$&tstop
meas tran ivco avg i(vdd_vco) from=$&tlate to=$&tstop
if point[0] > 0 and point[1] > 0 and point[2] > 0 and point[3] > 0 and point[4] > 0
  let kv_low  = (point[1] - point[0])/0.1/1e6
  let kv_high = (point[3] - point[2])/0.1/1e6
  echo "kv_low_mhz_per_v $&kv_low" >> vco_bands.txt
  echo "kv_high_mhz_per_v $&kv_high" >> vco_bands.txt
  let fmid_ghz = point[4]/1e9
  echo "f_mid_ghz $&fmid_ghz" >> vco_bands.txt
  echo "code_mid $&code_mid" >> vco_bands.txt
end

* VTUNE nearest 5.0 GHz in this band as these runs read it, on the line
* through the window centre and the gain pair on that side of it
if point[0] > 0 and point[1] > 0 and point[2] > 0 and point[3] > 0 and point[4] > 0
  if point[4] < 5.0e9
    let vtune_push = 0.9 + 0.25*(5.0e9 - point[4])/((point[2] + point[3])/2 - point[4])
  else
    let vtune_push = 0.9 - 0.25*(point[4] - 5.0e9)/(point[4] - (point[0] + point[1])/2)
  end
  if vtune_push > 1.15
    let vtune_push = 1.15
  end
  if vtune_push < 0.65
    let vtune_push = 0.65
  end
end
if vd_max > 0 and vd_min < 0
  let amplitude = (vd_max - vd_min)/2
  echo "amplitude_vpk $&amplitude" >> vco_bands.txt
end
if ivco < 0
  let current_ma = -ivco*1e3
  echo "vco_current_ma = $&current_ma"
end
destroy all

* ------------------------------------------------------------------------------
* Fine steps in the band nearest 5.1 GHz
* ------------------------------------------------------------------------------
let unit = 0
while unit < 63
  let level = vhigh*(unit lt code_hi)
  alter vc$&unit dc = $&level
  let unit = unit + 1
end
alter vtune dc = 0.9
let tstep  = 1/(50*1.05*fbest_hi)
let tstop  = tsettle + (gain_cycles + 0.6)/(0.975*fbest_hi)
let ncross = 2*gain_cycles + 1
let fine = vector(6)
let index = 0
foreach units 0 1 31 32 62 63
  let level_f0  = vhigh*($units >= 1)
  let level_fa  = vhigh*($units >= 31)
  let level_f31 = vhigh*($units >= 32)
  let level_fb  = vhigh*($units >= 62)
  let level_f62 = vhigh*($units >= 63)
  alter vf0 dc = $&level_f0
  alter vfa dc = $&level_fa
  alter vf31 dc = $&level_f31
  alter vfb dc = $&level_fb
  alter vf62 dc = $&level_f62
  tran $&tstep $&tstop
  let vd = v(tp) - v(tn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 cross=1 td=$&tsettle
  meas tran t2 when vd=0 cross=$&ncross td=$&tsettle
  let fine[index] = 0
  if t2 > t1 and t1 > 0
    let fine[index] = gain_cycles/(t2 - t1)
  end
  let index = index + 1
  destroy
end
if fine[0] > 0 and fine[1] > 0 and fine[2] > 0 and fine[3] > 0 and fine[4] > 0 and fine[5] > 0
  let step_first  = (fine[0] - fine[1])/1e6
  let step_middle = (fine[2] - fine[3])/1e6
  let step_last   = (fine[4] - fine[5])/1e6
  echo "fine_step_mhz $&step_first $&step_middle $&step_last" >> vco_bands.txt
  echo "code_hi $&code_hi" >> vco_bands.txt
end

* ------------------------------------------------------------------------------
* Largest thin-oxide voltage on the tank
* ------------------------------------------------------------------------------
* Every coarse unit idle (code 0), fine bank at mid code, VTUNE at the low
* edge of the window. The run lasts 15 ns and is read over its last 3 ns,
* because the start lifts the tank's common mode and the plates and varactor
* gates take about 12 ns to come back from it.
let unit = 0
while unit < 63
  alter vc$&unit dc = 0
  let unit = unit + 1
end
alter vf0 dc = $&vhigh
alter vfa dc = $&vhigh
alter vf31 dc = 0
alter vfb dc = 0
alter vf62 dc = 0
alter vtune dc = 0.65
let tstep = 1/(50*6e9)
tran $&tstep 15n 12n

* Coarse units 0 and 62: their plates against the code line cover the switch
* and both plate pull gates, which share that line.
let stress = vector(21)
let index  = 0
foreach unit 0 62
  let stress[index]     = vecmax(abs(v(xvco.xcoarse.a$unit) - v(c$unit)))
  let stress[index + 1] = vecmax(abs(v(xvco.xcoarse.b$unit) - v(c$unit)))
  let stress[index + 2] = vecmax(abs(v(xvco.xcoarse.a$unit) - v(xvco.xcoarse.b$unit)))
  let index = index + 3
end
foreach gate g_ph g_nh g_pl g_nl
  let stress[index] = vecmax(abs(v(xvco.xvaractor.$gate) - v(vtune)))
  let index = index + 1
end

* fine units 0 (closed) and 62 (open)
let stress[10] = vecmax(abs(v(xvco.xfine.u0a) - v(f0)))
let stress[11] = vecmax(abs(v(xvco.xfine.u0b) - v(f0)))
let stress[12] = vecmax(abs(v(xvco.xfine.u0a) - v(xvco.xfine.u0b)))
let stress[13] = vecmax(abs(v(xvco.xfine.u62a) - v(f62)))
let stress[14] = vecmax(abs(v(xvco.xfine.u62b) - v(f62)))
let stress[15] = vecmax(abs(v(xvco.xfine.u62a) - v(xvco.xfine.u62b)))

* cross-coupled pairs and tail
let stress[16] = vecmax(abs(v(tp) - v(tn)))
let stress[17] = vecmax(v(vdd_vco) - v(tp))
let stress[18] = vecmax(v(vdd_vco) - v(tn))
let stress[19] = vecmax(v(tp) - v(xvco.xcore.tail))
let stress[20] = vecmax(v(tn) - v(xvco.xcore.tail))
let device_vmax_v = vecmax(stress)
echo "device_vmax_v = $&device_vmax_v"

* ------------------------------------------------------------------------------
* Supply pushing in the band and at the VTUNE nearest 5.0 GHz
* ------------------------------------------------------------------------------
* The whole deck's supply steps 50 mV either side of the corner's, so that the
* bias, the varactor's gate ladder, the code lines and the tank's loads all
* move with it. The start's hold on TP and TN follows the supply only through
* alterparam and reset, and reset drops every alter, so the codes and VTUNE
* are set again after it. Held at the corner's common mode, the start would
* kick the tank by 31 mV, the opposite way in the two runs.

* The reading waits 20 ns, as the difference of the two runs settles with a
* time constant of about 13 ns at ss_hot, where it read 12 % under its value
* at 40 ns after 10 ns and 4 % under after 20 ns. At 25 steps a cycle the
* readings moved by up to 0.4 MHz with the step, so the runs take 50.
destroy all
let supply       = vhigh
let supply_step  = 0.05
let push_settle  = 20n
let push_cycles  = 10
let push_cross   = 2*push_cycles + 1
let index = 0
if code_mid >= 0 and vtune_push > 0
  foreach side -1 1
    let supply_push = supply + $side*supply_step
    alterparam vdd = $&supply_push
    reset
    let unit = 0
    while unit < 63
      let level = supply_push*(unit lt code_mid)
      alter vc$&unit dc = $&level
      let unit = unit + 1
    end
    alter vtune dc = $&vtune_push
    let tstep = 1/(50*1.05*fbest)
    let tstop = push_settle + (push_cycles + 0.6)/(0.98*fbest)
    tran $&tstep $&tstop $&push_settle
    let vd = v(tp) - v(tn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vd=0 cross=1 td=$&push_settle
    meas tran t2 when vd=0 cross=$&push_cross td=$&push_settle
    let f_push[index] = 0
    if t2 > t1 and t1 > 0
      let f_push[index] = push_cycles/(t2 - t1)/1e9
    end
    let index = index + 1
    destroy
  end
end
let f_low_supply  = f_push[0]
let f_high_supply = f_push[1]
if f_low_supply > 0 and f_high_supply > 0
  let supply_pushing = (f_high_supply - f_low_supply)/(2*supply_step)*1e3
  let supply_low     = supply - supply_step
  let supply_high    = supply + supply_step
  echo "supply pushing at code $&code_mid, VTUNE $&vtune_push V: $&f_low_supply GHz at $&supply_low V, $&f_high_supply GHz at $&supply_high V"
  echo "supply_pushing_mhz_per_v = $&supply_pushing"
else
  echo "supply pushing not read: code $&code_mid, VTUNE $&vtune_push V, $&f_low_supply and $&f_high_supply GHz"
end
.endc
.end
