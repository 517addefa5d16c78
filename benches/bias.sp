bias testbench
* ==============================================================================
* bias.sp                       Bias rails, start-up and temperature
* ==============================================================================

* ------------------------------------------------------------------------------
* Steady bias with rail loads and probe units
* ------------------------------------------------------------------------------
Vdd        vdd        0       {vdd}
Vpd_static pd_static  0       0
Xbias      vdd 0 pd_static nb pb bias_cgm

* estimated mirror gates and wire
Cload_nb   nb         0       1p
Cload_pb   pb         vdd     1p

Vnb_drain  nb_drain   0       0.9
XMnb_probe nb_drain nb 0 0     sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpb_drain  pb_drain   0       0.9
Vpb_source pb_source  0       {vdd}
XMpb_probe pb_drain pb pb_source pb_source sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Release from power-down
* ------------------------------------------------------------------------------
Vdd_pd     vdd_pd     0       {vdd}
Vpd_pulse  pd_drive   0       pulse({vdd} 0 200n 100p 100p 10u 20u)
Rpd        pd_drive   pd_pulse 1k
Xbias_pd   vdd_pd 0 pd_pulse nb_pd pb_pd bias_cgm
Cload_nb_pd nb_pd     0       1p
Cload_pb_pd pb_pd     vdd_pd  1p
Vnb_pd     nb_pd_drain 0      0.9
XMnb_pd    nb_pd_drain nb_pd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Supply ramp with PD low
* ------------------------------------------------------------------------------
Vdd_ramp   vdd_ramp   0       pwl(0 0 200n 0 1200n {vdd})
Vpd_ramp   pd_ramp    0       0
Xbias_ramp vdd_ramp 0 pd_ramp nb_ramp pb_ramp bias_cgm
Cload_nb_ramp nb_ramp 0       1p
Cload_pb_ramp pb_ramp vdd_ramp 1p
Vnb_ramp   nb_ramp_drain 0    0.9
XMnb_ramp  nb_ramp_drain nb_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* operating point
op
let i_nb_ua    = -i(Vnb_drain)*1e6
let i_pb_ua    = i(Vpb_drain)*1e6
let i_vdd_ua   = -i(Vdd)*1e6
let i_vdd_pd_ua = -i(Vdd_pd)*1e6
echo "i_nb_ua = $&i_nb_ua"
echo "i_pb_ua = $&i_pb_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vdd_pd_ua = $&i_vdd_pd_ua"

* start-up
let start_threshold = i_nb_ua*0.9
set start_threshold = "$&start_threshold"
set i_nb_reference = "$&i_nb_ua"
tran 2n 4u
let i_pd_ua   = -i(Vnb_pd)*1e6
let i_ramp_ua = -i(Vnb_ramp)*1e6
let start_pd_s   = -1
let start_ramp_s = -1
meas tran i_pd_end   find i_pd_ua   at=3.9u
meas tran i_ramp_end find i_ramp_ua at=3.9u
meas tran start_pd_s   when i_pd_ua=$start_threshold   rise=1
meas tran start_ramp_s when i_ramp_ua=$start_threshold rise=1
let started_pd   = (abs(i_pd_end/$i_nb_reference - 1) lt 0.02) and (start_pd_s gt 0)
let started_ramp = (abs(i_ramp_end/$i_nb_reference - 1) lt 0.02) and (start_ramp_s gt 0)
echo "started_pd = $&started_pd"
echo "started_ramp = $&started_ramp"
if started_pd
  let start_pd_ns = (start_pd_s - 200e-9)*1e9
  echo "start_pd_ns = $&start_pd_ns"
end
if started_ramp
  let start_ramp_ns = (start_ramp_s - 1200e-9)*1e9
  echo "start_ramp_ns = $&start_ramp_ns"
end

* temperature ends
option temp=-40
op
let i_nb_cold_ua = -i(Vnb_drain)*1e6
echo "i_nb_cold_ua = $&i_nb_cold_ua"
option temp=125
op
let i_nb_hot_ua = -i(Vnb_drain)*1e6
echo "i_nb_hot_ua = $&i_nb_hot_ua"
.endc
.end
