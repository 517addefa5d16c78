Esspel behavioural loop closed by the control logic
* ==============================================================================
* cosim.sp                      Behavioural loop closed by the logic
* ==============================================================================
.include cosim_parameters.sp
.include cosim_events.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* t_ref and t_first come with the parameters
.param f_ref     = {1/t_ref}
.param f_nominal = {32*f_ref}
.param t_track   = 0.2n
.param t_edge    = 20p

* Sampling instants fall at t_first + k*t_ref, where SCLK falls and PUL rises
Vsclk  sclk  0  PULSE(0 1 {t_first-t_track-t_edge/2} {t_edge} {t_edge} {t_track-t_edge} {t_ref})
Vpul   pul   0  PULSE(0 1 {t_first-t_edge/2} {t_edge} {t_edge} {tp-t_edge} {t_ref})
Vref   ref   0  PULSE(0 1 {t_first-t_edge/2} {t_edge} {t_edge} {t_ref/2-t_edge} {t_ref})

* ------------------------------------------------------------------------------
* Oscillator and banks
* ------------------------------------------------------------------------------
* Bank offset in fF from the codes the logic drives against the centre codes,
* plus the case's own offset and drift. The host counts the units of the
* coarse and fine thermometers.
Bcoarse code_coarse 0  V = 32*V(a_c5) + 16*V(a_c4) + 8*V(a_c3) + 4*V(a_c2) + 2*V(a_c1) + V(a_c0)
Bfine   code_fine   0  V = 32*V(a_f5) + 16*V(a_f4) + 8*V(a_f3) + 4*V(a_f2) + 2*V(a_f1) + V(a_f0)
Bcset   coarse_set  0  V = {coarse_step}*(V(code_coarse)-{coarse_centre})
Bfset   fine_set    0  V = {fine_step}*(V(code_fine)-{fine_centre})

* Bank settling. Each bank's lag node follows its settled offset with the
* closing time constant while the offset lies above it, else the opening
* one, and the lagging share of the difference is taken off the offset.
* A share above one moves the tank the other way first. The lag nodes start
* at zero, which costs nothing: with time constants of at most a few tens of
* ns they have settled long before band search's first move.
Bclag   0 coarse_lag   I = 1m*(V(coarse_set)-V(coarse_lag))
+                        / (V(coarse_set) > V(coarse_lag) ? {coarse_close_ns} : {coarse_open_ns})
Cclag   coarse_lag 0   1p
Bflag   0 fine_lag     I = 1m*(V(fine_set)-V(fine_lag))
+                        / (V(fine_set) > V(fine_lag) ? {fine_close_ns} : {fine_open_ns})
Cflag   fine_lag 0     1p
Bcap    capacitance 0  V = V(coarse_set) + V(fine_set) + {offset} + V(drift)
+   - (V(coarse_set) > V(coarse_lag) ? {coarse_close_share} : {coarse_open_share})*(V(coarse_set)-V(coarse_lag))
+   - (V(fine_set) > V(fine_lag) ? {fine_close_share} : {fine_open_share})*(V(fine_set)-V(fine_lag))

* The temperature node holds degrees C as volts
Nvco   vtune capacitance temperature theta  vco_fit
.model vco_fit vco_phase f_centre={f_centre} v_centre={v_centre}
+      v_low={v_low} v_high={v_high} kv_low={kv_low} kv_high={kv_high}
+      v_min={v_min} v_max={v_max} f_nominal={f_nominal}
+      t_fit={t_fit} f_t1={f_t1} f_t2={f_t2} kv_t1={kv_t1} kv_t2={kv_t2} c_tank={c_tank}

Bphase phase_ps 0  V = V(theta)/(2*pi*f_nominal)*1e12

* ------------------------------------------------------------------------------
* Sampling detector and pump
* ------------------------------------------------------------------------------
* Bdetector (cosim_detector.sp) gives the measured charge per cycle in fC
* against the phase. It is held from the sampling instant and delivered
* evenly over the pulse.
.include cosim_detector.sp
Strack sense hold sclk 0  hold_switch
Chold  hold  0  10f
* The hold is 10 fF behind 1 kOhm, and abstol is 1 nA. With 1 pF behind
* 10 Ohm the last bit of an excess phase of thousands of radians stepped the
* switch current past the default abstol, and the time step collapsed in
* every track window.
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e14

Bsscp  0 vtune  I = {1e-15/tp}*V(a_en)*V(hold)*V(pul)

* ------------------------------------------------------------------------------
* Divider with reset
* ------------------------------------------------------------------------------
* The phase and the time (in us) are held while DRST is high, and the divided
* phase counts from the release. The output starts low and rises half a
* divided period later, as a reset divide-by-2 chain does.
Bnow   now         0  V = time*1e6
Stime  now  now_held   a_drst 0  release_switch
Sphase theta theta_held a_drst 0  release_switch
* An off resistance of 1e12 let the held time creep after the release, which
* moved the divided edge late by (t/1 us)^2/2 ps, 5 ns after 100 us
.model release_switch sw vt=0.5 vh=0 ron=10 roff=1e18
Cnow   now_held    0  1p
Cphase theta_held  0  1p

* The shift node (ns as volts) adds to the divider delay. The skew node (ns)
* delays the divided edge at the logic alone, as a skew between the PFD's
* and the logic's copies of DIV.
Bdphase divided_phase 0  V = 2*pi*f_nominal/32*((V(now)-V(now_held))*1e-6-{divider_delay}-V(shift)*1e-9
+                          - {d_t1}*(V(temperature)-{t_fit}) - {d_t2}*(V(temperature)-{t_fit})^2)
+                          + (V(theta)-V(theta_held))/32
Bskew  skew_phase 0  V = V(divided_phase) - 2*pi*f_nominal/32*V(skew)*1e-9
Bdiv   divide       0  V = u(0.5-V(a_drst))*u(V(divided_phase))*(0.5-0.5*sin(V(divided_phase)))
Bdivl  divide_logic 0  V = u(0.5-V(a_drst))*u(V(skew_phase))*(0.5-0.5*sin(V(skew_phase)))

* ------------------------------------------------------------------------------
* Window comparators with hysteresis
* ------------------------------------------------------------------------------
* The comparators watch an RC-isolated copy of VTUNE, as in the block
Rcopy  vtune  vtune_copy  {copy_r}
Ccopy  vtune_copy  0      {copy_c}
Aabove_high   [vtune_copy]  [above_high]          high_threshold
Akeep_high    [vtune_copy]  [above_high_release]  high_release
Aabove_low    [vtune_copy]  [above_low]           low_threshold
Akeep_low     [vtune_copy]  [above_low_release]   low_release
Ahigh  zero zero above_high ~above_high_release  hi  hi_b  latch
Alow   zero zero ~above_low above_low_release    lo  lo_b  latch
Azero  zero  logic_low

.model high_threshold adc_bridge(in_low={v_high} in_high={v_high} rise_delay=1p fall_delay=1p)
.model high_release   adc_bridge(in_low={v_high-hysteresis} in_high={v_high-hysteresis} rise_delay=1p fall_delay=1p)
.model low_threshold  adc_bridge(in_low={v_low} in_high={v_low} rise_delay=1p fall_delay=1p)
.model low_release    adc_bridge(in_low={v_low+hysteresis} in_high={v_low+hysteresis} rise_delay=1p fall_delay=1p)
.model latch          d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model logic_low      d_pulldown(load=1f)

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
Asense [rst_n ref divide_logic] [d_rst_n d_ref d_div_logic]  to_digital
Alogic [d_rst_n d_ref d_div_logic hi lo flag]
+ [d_en d_fb d_preset d_drst d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_dzen d_dzwide d_dzclr]
+ control_logic
Adrive
+ [d_en d_fb d_preset d_drst d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [a_en a_fb a_preset a_drst a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0]
+ to_analog

.model control_logic d_cosim simulation="ivlng" sim_args=["cosim.vvp"] delay=1e-12
.model to_digital    adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model to_analog     dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* ------------------------------------------------------------------------------
* PFD
* ------------------------------------------------------------------------------
Adiv   [divide] [d_div]  to_digital
Aone   one  logic_high
Aup    one d_ref null reset up   up_b    flip_flop
Adown  one d_div null reset down down_b  flip_flop
Areset [up down] reset  reset_gate

.model logic_high d_pullup(load=1f)
.model flip_flop  d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay={pfd_reset} fall_delay=1p)

* ------------------------------------------------------------------------------
* Dead zone on the difference pulses, with a latched flag
* ------------------------------------------------------------------------------
* Both edges are delayed by the width, so the AND keeps only the part of a
* pulse beyond it
Aup_only      [up ~down]                     up_only       fast_and
Adown_only    [down ~up]                     down_only     fast_and
Aup_narrow    up_only                        up_narrow     narrow_delay
Adown_narrow  down_only                      down_narrow   narrow_delay
Aup_wide      up_only                        up_wide       wide_delay
Adown_wide    down_only                      down_wide     wide_delay
Aup_take_n    [up_narrow ~d_dzwide]          up_take_n     fast_and
Adown_take_n  [down_narrow ~d_dzwide]        down_take_n   fast_and
Aup_take_w    [up_wide d_dzwide]             up_take_w     fast_and
Adown_take_w  [down_wide d_dzwide]           down_take_w   fast_and
Aup_late      [up_take_n up_take_w]          up_late       fast_or
Adown_late    [down_take_n down_take_w]      down_late     fast_or
Aup_pass      [up_only up_late d_dzen]       up_pass       fast_and
Adown_pass    [down_only down_late d_dzen]   down_pass     fast_and
Aup_bypass    [up ~d_dzen]                   up_bypass     fast_and
Adown_bypass  [down ~d_dzen]                 down_bypass   fast_and
Aupo          [up_pass up_bypass]            upo           fast_or
Adno          [down_pass down_bypass]        dno           fast_or
Apassed       [up_pass down_pass]            passed        fast_or
* DZCLR dominates, as in the block. The set is gated off before the clear
* rises and is let through only after it falls, so the latch never sees both.
Aflag_set     [passed ~d_dzclr]              flag_set      slow_set
Aflag_clear   d_dzclr                        flag_clear    late_clear
Aflag  zero zero flag_set flag_clear  flag flag_b  latch

.model fast_and     d_and(rise_delay=1p fall_delay=1p)
.model fast_or      d_or(rise_delay=1p fall_delay=1p)
.model slow_set     d_and(rise_delay=3p fall_delay=1p)
.model late_clear   d_buffer(rise_delay=2p fall_delay=1p)
.model narrow_delay d_buffer(rise_delay={dz_narrow} fall_delay={dz_narrow})
.model wide_delay   d_buffer(rise_delay={dz_wide} fall_delay={dz_wide})

* ------------------------------------------------------------------------------
* Helper pump, two current settings
* ------------------------------------------------------------------------------
Apump  [upo dno] [upo_a dno_a]  to_analog
* Each branch fades out over the last 0.1 V before its rail, as the pump's
* compliance does
Bfll   0 vtune  I = ({icp_sampling}+({icp_fallback}-{icp_sampling})*V(a_fb))
+                 * (V(upo_a)*min(max((1.8-V(vtune))/0.1, 0), 1) - V(dno_a)*min(max(V(vtune)/0.1, 0), 1))

* ------------------------------------------------------------------------------
* Filter, R1 raised in fallback, VTUNE preset
* ------------------------------------------------------------------------------
R1     vtune   raised  {r1}
R1b    raised  filter  {r1_fallback-r1}
* Opened by FB, so the control is taken inverted
Sr1    raised  filter  0 a_fb  sampling_switch
C1     filter  0       {c1}
C2     vtune   0       {c2}
Vmid   vmid    0       {v_centre}
Spre   vtune   vmid    a_preset 0  preset_switch

.model sampling_switch sw vt=-0.5 vh=0 ron=1 roff=1e12
.model preset_switch   sw vt=0.5 vh=0 ron=100 roff=1e12

* Only the recorded nodes are kept, which holds a 120 us run to 150 MB from 1.5 GB
.save v(vtune) v(phase_ps) v(capacitance)
.ic V(theta)=0 V(vtune)={v_centre} V(vtune_copy)={v_centre} V(filter)={v_centre} V(raised)={v_centre} V(hold)=0
.tran {record_step} {stop_time} 0 100p uic

.control
pre_osdi vco_phase.osdi
set num_threads=1
* ngspice merges breakpoints closer than minbreak, by default ten times
* 1e-11 of the 100 ps step limit, 1e-20 s. Past 2^-14 s (61.04 us) one unit
* in the last place of the time is 1.36e-20 s, so the edges of SCLK, PUL and
* REF that share an instant, each summed from its own delay, could stay apart
* and the step collapsed between them.
option method=trap klu abstol=1e-9 minbreak=1e-15
* A run that spends its budget of time points stops there and says how far
* it got, so a collapsing time step fails the case instead of hanging it.
* esspel/cosim.py writes the count in place of step_budget.
stop after $&step_budget
run
let points  = length(time)
let reached = time[points-1]
echo "points $&points reached $&reached" > run_end.txt
linearize v(vtune) v(phase_ps) v(capacitance)
set wr_singlescale
set wr_vecnames
wrdata loop_records.txt v(vtune) v(phase_ps) v(capacitance)
.endc
.end
