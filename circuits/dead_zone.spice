* ==============================================================================
* dead_zone.spice               Difference-pulse dead zone and flag
* ==============================================================================
.subckt dead_zone UP DN DZEN DZWIDE DZCLR UPO DNO DZFLAG VDD VSS NB PB

* ------------------------------------------------------------------------------
* UP path
* ------------------------------------------------------------------------------
* DN blocks UP only while enabled
Xubk_pa   dn_block_n DN         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xubk_pb   dn_block_n DZEN       VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xubk_na   dn_block_n DN         ubk_mid    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xubk_nb   ubk_mid    DZEN       VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* Difference pulse UP and not DN
Xuon_pa   up_only_n  UP         VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuon_pb   up_only_n  dn_block_n VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuon_na   up_only_n  UP         uon_mid    VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuon_nb   uon_mid    dn_block_n VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* Width delay, slow rise and fast reset
* The source stays on and the reset device sinks its current between pulses.
* A switch in series would add charge sharing or channel charge to the width.
* Both widths are set from PB alone, so NB is left unconnected.
Xusrc     up_slow    PB         VDD        VDD  sky130_fd_pr__pfet_01v8  w=6    l=1          ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 12 uA sets the wide width
Xubyp     up_fast    DZWIDE     VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.3  l=0.15       ad=0.377  as=0.377  pd=3.18   ps=3.18  $ sets the narrow width
Xusw      up_slow    up_only_n  up_fast    VDD  sky130_fd_pr__pfet_01v8  w=1.3  l=0.15       ad=0.377  as=0.377  pd=3.18   ps=3.18
Xurst     up_slow    up_only_n  urst_mid   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xuren     urst_mid   DZEN       VSS        VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xudis     up_slow    DZEN       VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* Late edge
Xult_p    up_late_n  up_slow    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xult_n    up_late_n  up_slow    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* Output, buffered to square up near-threshold pulses for pump and flag
Xuo_pa    uo_mid     up_only_n  VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuo_pb    up_pass    up_late_n  uo_mid     VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xuo_na    up_pass    up_only_n  VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xuo_nb    up_pass    up_late_n  VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xub1_p    up_pass_n  up_pass    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xub1_n    up_pass_n  up_pass    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xub2_p    UPO        up_pass_n  VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xub2_n    UPO        up_pass_n  VSS        VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* DN path
* ------------------------------------------------------------------------------
* UP blocks DN only while enabled
Xdbk_pa   up_block_n UP         VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdbk_pb   up_block_n DZEN       VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdbk_na   up_block_n UP         dbk_mid    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xdbk_nb   dbk_mid    DZEN       VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* Difference pulse DN and not UP
Xdon_pa   dn_only_n  DN         VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdon_pb   dn_only_n  up_block_n VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdon_na   dn_only_n  DN         don_mid    VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdon_nb   don_mid    up_block_n VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* Width delay, slow rise and fast reset
* The source stays on and the reset device sinks its current between pulses.
* A switch in series would add charge sharing or channel charge to the width.
Xdsrc     dn_slow    PB         VDD        VDD  sky130_fd_pr__pfet_01v8  w=6    l=1          ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 12 uA sets the wide width
Xdbyp     dn_fast    DZWIDE     VDD        VDD  sky130_fd_pr__pfet_01v8  w=1.3  l=0.15       ad=0.377  as=0.377  pd=3.18   ps=3.18  $ sets the narrow width
Xdsw      dn_slow    dn_only_n  dn_fast    VDD  sky130_fd_pr__pfet_01v8  w=1.3  l=0.15       ad=0.377  as=0.377  pd=3.18   ps=3.18
Xdrst     dn_slow    dn_only_n  drst_mid   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdren     drst_mid   DZEN       VSS        VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xddis     dn_slow    DZEN       VDD        VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* Late edge
Xdlt_p    dn_late_n  dn_slow    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdlt_n    dn_late_n  dn_slow    VSS        VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58

* Output, buffered to square up near-threshold pulses for pump and flag
Xdo_pa    do_mid     dn_only_n  VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdo_pb    dn_pass    dn_late_n  do_mid     VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdo_na    dn_pass    dn_only_n  VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xdo_nb    dn_pass    dn_late_n  VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xdb1_p    dn_pass_n  dn_pass    VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xdb1_n    dn_pass_n  dn_pass    VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xdb2_p    DNO        dn_pass_n  VDD        VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58
Xdb2_n    DNO        dn_pass_n  VSS        VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Flag latch
* ------------------------------------------------------------------------------
* Set by either output while enabled
Xset_pa   hold_mid   DZFLAG     VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_pb   flag_n     DZEN       hold_mid   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_pc   or_mid     UPO        hold_mid   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_pd   flag_n     DNO        or_mid     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_na   flag_n     DZFLAG     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xset_nb   flag_n     DZEN       set_mid    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_nc   set_mid    UPO        VSS        VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xset_nd   set_mid    DNO        VSS        VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* Clear wins over set
Xclr_pa   clr_mid    DZCLR      VDD        VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xclr_pb   DZFLAG     flag_n     clr_mid    VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
Xclr_na   DZFLAG     DZCLR      VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58
Xclr_nb   DZFLAG     flag_n     VSS        VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15       ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Wire estimates to the pump switches
* ------------------------------------------------------------------------------
Cw_UPO    UPO        VSS        2f
Cw_DNO    DNO        VSS        2f

.ends dead_zone
