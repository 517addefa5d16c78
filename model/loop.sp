Esspel behavioural loop model
* ==============================================================================
* loop.sp                       Behavioural sub-sampling loop
* ==============================================================================
.include loop_parameters.sp
.include loop_detector.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param t_ref     = 6.4n
.param f_ref     = {1/t_ref}
.param f_nominal = {32*f_ref}
.param t_first   = 1n
.param t_track   = 0.2n
.param t_edge    = 20p

* Sampling instants fall at t_first + k*t_ref, where SCLK falls and PUL rises
Vsclk  sclk  0  PULSE(0 1 {t_first-t_track-t_edge/2} {t_edge} {t_edge} {t_track-t_edge} {t_ref})
Vpul   pul   0  PULSE(0 1 {t_first-t_edge/2} {t_edge} {t_edge} {tp-t_edge} {t_ref})
Vref   ref   0  PULSE(0 1 {t_first-t_edge/2} {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref})

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
* The temperature node holds degrees C as volts, the capacitance node the bank offset in fF
Vtemp  temperature 0  {temperature}
Vcap   capacitance 0  {bank_offset}
Nvco   vtune capacitance temperature theta  vco_fit
.model vco_fit vco_phase f_centre={f_centre} v_centre={v_centre}
+      v_low={v_low} v_high={v_high} kv_low={kv_low} kv_high={kv_high}
+      v_min={v_min} v_max={v_max} f_nominal={f_nominal}
+      t_fit={t_fit} f_t1={f_t1} f_t2={f_t2} kv_t1={kv_t1} kv_t2={kv_t2} c_tank={c_tank}

Bphase phase_ps 0  V = V(theta)/(2*pi*f_nominal)*1e12

* ------------------------------------------------------------------------------
* Sampling detector and pump
* ------------------------------------------------------------------------------
* Bdetector (loop_detector.sp) gives the measured charge per cycle in fC
* against the phase. It is held from the sampling instant and delivered
* evenly over the pulse, whose area is exactly tp.
Strack sense hold sclk 0  track_switch
Chold  hold  0  1p
.model track_switch sw vt=0.5 vh=0 ron=10 roff=1e12

Bsscp  0 vtune  I = {1e-15*sscp_enable/tp}*V(hold)*V(pul)

* Charge count of the sampling pump in fC
Bsscp_count 0 sscp_charge  I = {sscp_enable/tp}*V(hold)*V(pul)
Csscp_count sscp_charge 0  1

* ------------------------------------------------------------------------------
* Divided edges and PFD
* ------------------------------------------------------------------------------
* The divided clock is taken from the total phase, so its edges carry theta/32
Bdiv   divide 0  V = 0.5+0.5*sin(2*pi*f_ref*(time-t_first-divider_delay
+      -d_t1*(V(temperature)-t_fit)-d_t2*(V(temperature)-t_fit)^2)+V(theta)/32)
Vdzen  dzen   0  {dz_enable}

Ain    [ref divide dzen] [ref_d divide_d dzen_d]  to_digital
Aone   one  logic_high
Aup    one ref_d    null reset up   up_b    flip_flop
Adown  one divide_d null reset down down_b  flip_flop
Areset [up down] reset  reset_gate

.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model logic_high d_pullup(load=1f)
.model flip_flop  d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay={pfd_reset} fall_delay=1p)

* ------------------------------------------------------------------------------
* Dead zone on the difference pulses
* ------------------------------------------------------------------------------
* Both edges are delayed by the width, so the AND keeps only the part of a
* pulse beyond it
Aup_only     [up ~down]                    up_only      fast_and
Adown_only   [down ~up]                    down_only    fast_and
Aup_late     up_only                       up_late      dead_zone_delay
Adown_late   down_only                     down_late    dead_zone_delay
Aup_pass     [up_only up_late dzen_d]      up_pass      fast_and
Adown_pass   [down_only down_late dzen_d]  down_pass    fast_and
Aup_bypass   [up ~dzen_d]                  up_bypass    fast_and
Adown_bypass [down ~dzen_d]                down_bypass  fast_and
Aupo         [up_pass up_bypass]           upo          fast_or
Adno         [down_pass down_bypass]       dno          fast_or

.model fast_and        d_and(rise_delay=1p fall_delay=1p)
.model fast_or         d_or(rise_delay=1p fall_delay=1p)
.model dead_zone_delay d_buffer(rise_delay={dz_width} fall_delay={dz_width})

* ------------------------------------------------------------------------------
* Helper pump
* ------------------------------------------------------------------------------
Aout   [upo dno] [upo_a dno_a]  to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

Bfll   0 vtune  I = {icp}*(V(upo_a)-V(dno_a))

* Charge count of the helper pump in fC
Bcount 0 fll_charge  I = 1e15*{icp}*(V(upo_a)+V(dno_a))
Ccount fll_charge 0  1

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
R1     vtune  filter  {r1}
C1     filter 0       {c1}
C2     vtune  0       {c2}

.ic V(theta)={theta_start} V(vtune)={vtune_start} V(filter)={vtune_start} V(hold)=0 V(fll_charge)=0
+   V(sscp_charge)=0
.tran 0.1n {stop_time} 0 20p uic

.control
pre_osdi vco_phase.osdi
set num_threads=1
* ngspice merges breakpoints closer than minbreak, by default ten times
* 1e-11 of the 20 ps step limit, 2e-21 s. Past 2^-16 s (15.26 us) one unit in
* the last place of the time is 3.39e-21 s, so edges that share an instant
* could stay apart, as in cosim.sp.
option method=trap minbreak=1e-15
run
linearize v(phase_ps) v(vtune) v(fll_charge) v(sscp_charge)
set wr_singlescale
wrdata phase_error.txt v(phase_ps)
wrdata loop_state.txt v(vtune) v(fll_charge) v(sscp_charge)
.endc
.end
