# ==============================================================================
# cml_div4.tcl                  CML divide-by-4 layout from kit generators
# ==============================================================================
# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Four latch columns side by side, the bias column and its MIM capacitor on
# the right. Inside a column the rows are, from the bottom: tail, clock pair,
# data pair, hold pair and loads. Every row connects on horizontal metal2
# lines at heights of its own, metal3 verticals join the rows, and metal4
# tracks join the columns.
set column    16.0
set height    47.0
set bias_w    10.0
set pitch_row 1.2     ;# device pitch in a matched row, 0.47 um of diffusion gap
set pitch_v   0.8     ;# metal3 vertical pitch

set y_tail  9.5
set y_clock 21.5
set y_data  28.0
set y_hold  35.5
set y_load  43.0

# stage sizes: tail finger width, clock, data and hold half widths
set stage(1) {15 4 4 6}
set stage(2) {12 3 3 5}

# the offset of a device's diffusion from its generated cell's centre, when
# its gate is contacted on one side only
set gate_shift 0.155

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc at {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc hline {layer x1 x2 y w} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vline {layer x y1 y2 w} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# metal1 to metal2, the metal1 pad along a source or drain stripe
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# a generated device with its cell centred on (x, y)
proc device {name generator x y flip args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    set w [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    move to [grid [expr {$x - $w / 2.0}]]um [grid [expr {$y - $h / 2.0}]]um
    if {$flip} { sideways }
    select clear
}

# substrate ring with li, contacts and a metal1 ring on top
proc ring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        hline m1 [expr {$ax - 0.145}] [expr {$bx + 0.145}] $ay 0.29
        hline mcon [expr {$ax + 0.3}] [expr {$bx - 0.3}] $ay 0.17
    }
    foreach x [list $x1 $x2] {
        vline m1 $x [expr {$y1 - 0.145}] [expr {$y2 + 0.145}] 0.29
        vline mcon $x [expr {$y1 + 0.3}] [expr {$y2 - 0.3}] 0.17
    }
}

# ------------------------------------------------------------------------------
# Matched row: dummy, A, B, B, A, dummy
# ------------------------------------------------------------------------------
# Each device is split in two halves placed about the row's centre, so the
# pair shares one centroid. A is gated from the top and B from the bottom,
# so each gate strap crosses only the other device's diffusion. The row
# returns its metal2 lines as {name y x...}: drains of A and B, the common
# source, and the gate stubs of A and B.
proc matched_row {tag xm yc half ring_l ring_r} {
    set hw [expr {$half / 2.0}]
    set gen sky130_fd_pr__nfet_01v8_lvt
    set opts [list w $half l 0.15 nf 1 guard 0 full_metal 1]
    set top [list {*}$opts topc 1 botc 0]
    set bot [list {*}$opts topc 0 botc 1]
    set ya [expr {$yc + $::gate_shift}]
    set yb [expr {$yc - $::gate_shift}]
    set p $::pitch_row

    device ${tag}_dl $gen [expr {$xm - 2.5 * $p}] $ya 0 {*}$top
    device ${tag}_a1 $gen [expr {$xm - 1.5 * $p}] $ya 0 {*}$top
    device ${tag}_b1 $gen [expr {$xm - 0.5 * $p}] $yb 0 {*}$bot
    device ${tag}_b2 $gen [expr {$xm + 0.5 * $p}] $yb 1 {*}$bot
    device ${tag}_a2 $gen [expr {$xm + 1.5 * $p}] $ya 1 {*}$top
    device ${tag}_dr $gen [expr {$xm + 2.5 * $p}] $ya 1 {*}$top

    # stripes: drains outward, sources toward the centre
    set s 0.22
    set drain_a [list [expr {$xm - 1.5 * $p - $s}] [expr {$xm + 1.5 * $p + $s}]]
    set drain_b [list [expr {$xm - 0.5 * $p - $s}] [expr {$xm + 0.5 * $p + $s}]]
    set source  [list [expr {$xm - 1.5 * $p + $s}] [expr {$xm - 0.5 * $p + $s}] \
                      [expr {$xm + 0.5 * $p - $s}] [expr {$xm + 1.5 * $p - $s}]]
    set y_da [expr {$yc + $hw - 0.5}]
    set y_db [expr {$yc - $hw + 0.5}]
    foreach x $drain_a { via1 $x $y_da }
    foreach x $drain_b { via1 $x $y_db }
    foreach x $source  { via1 $x $yc }

    # gate straps on metal1, lifted to metal2 at the row's centre
    set y_ga [expr {$yc + $hw + 0.275}]
    set y_gb [expr {$yc - $hw - 0.275}]
    hline m1 [expr {$xm - 1.5 * $p - 0.145}] [expr {$xm + 1.5 * $p + 0.145}] $y_ga 0.23
    hline m1 [expr {$xm - 0.5 * $p - 0.145}] [expr {$xm + 0.5 * $p + 0.145}] $y_gb 0.23
    via1 $xm [expr {$y_ga + 0.2}]
    via1 $xm [expr {$y_gb - 0.2}]

    # dummies: gate, drain and source tied to the ring
    foreach xd [list [expr {$xm - 2.5 * $p}] [expr {$xm + 2.5 * $p}]] xr [list $ring_l $ring_r] {
        rect m1 [expr {$xd - 0.335}] [expr {$yc - $hw}] [expr {$xd + 0.335}] [expr {$y_ga + 0.115}]
        hline m1 $xr $xd $yc 0.29
    }
    return [list [list da $y_da {*}$drain_a] [list db $y_db {*}$drain_b] [list s $yc {*}$source] \
                 [list ga [expr {$y_ga + 0.2}] $xm] [list gb [expr {$y_gb - 0.2}] $xm]]
}

# ------------------------------------------------------------------------------
# Multi-finger device gated from the top (tail, bias diode)
# ------------------------------------------------------------------------------
# Even stripes are sources and odd stripes drains. Returns the metal2 lines
# {s y x...} {d y x...} {g y x}.
proc finger_row {tag xm yc wf nf} {
    set hw [expr {$wf / 2.0}]
    set p 1.29     ;# the generator's finger pitch at l = 1
    device $tag sky130_fd_pr__nfet_01v8 $xm [expr {$yc + $::gate_shift}] 0 \
        w $wf l 1 nf $nf guard 0 full_metal 1 topc 1 botc 0
    set sources {}
    set drains {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xm + ($i - $nf / 2.0) * $p}]
        if {$i % 2 == 0} { lappend sources $x } else { lappend drains $x }
    }
    set y_s [expr {$yc - $hw + 1.0}]
    set y_d [expr {$yc + $hw - 1.0}]
    foreach x $sources { via1 $x $y_s }
    foreach x $drains  { via1 $x $y_d }
    set y_g [expr {$yc + $hw + 0.275}]
    set reach [expr {($nf - 1) / 2.0 * $p + 0.48}]
    hline m1 [expr {$xm - $reach}] [expr {$xm + $reach}] $y_g 0.23
    via1 $xm [expr {$y_g + 0.2}]
    return [list [list s $y_s {*}$sources] [list d $y_d {*}$drains] [list g [expr {$y_g + 0.2}] $xm]]
}

# ------------------------------------------------------------------------------
# Loads: four high-poly bars between two dummies
# ------------------------------------------------------------------------------
# Bars 1 and 4 load output A, bars 2 and 3 output B. Returns the metal2
# lines {top y x...} {a y x...} {b y x...}.
proc load_row {tag xm yc ring_l ring_r} {
    device $tag sky130_fd_pr__res_high_po_0p35 $xm $yc 0 w 0.35 l 0.7 nx 6 guard 0
    set bars {}
    for {set i 0} {$i < 6} {incr i} { lappend bars [expr {$xm + ($i - 2.5) * 0.83}] }
    set y_top [expr {$yc + 1.35}]
    set y_a   [expr {$yc - 0.8}]
    set y_b   [expr {$yc - 1.8}]
    foreach i {1 2 3 4} { via1 [lindex $bars $i] $y_top }
    foreach i {1 4} { via1 [lindex $bars $i] $y_a }
    foreach i {2 3} { via1 [lindex $bars $i] $y_b }

    # dummy bars: both ends on the ring
    foreach i {0 5} xr [list $ring_l $ring_r] {
        set x [lindex $bars $i]
        vline m1 $x [expr {$yc - 2.34}] [expr {$yc + 2.34}] 0.25
        hline m1 $xr $x $yc 0.29
    }
    return [list [list top $y_top {*}[lrange $bars 1 4]] \
                 [list a $y_a [lindex $bars 1] [lindex $bars 4]] \
                 [list b $y_b [lindex $bars 2] [lindex $bars 3]]]
}

# ------------------------------------------------------------------------------
# Routing to verticals and tracks
# ------------------------------------------------------------------------------
# A metal2 line runs from its vias to its net's vertical, where a via2 drops
# it. Each vertical then spans every height that it joins, and at least
# the metal3 minimum area.
proc join_line {line xv} {
    set y  [lindex $line 1]
    set xs [list {*}[lrange $line 2 end] $xv]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    hline m2 $x1 $x2 $y 0.26
    via2 $xv $y
}

proc vertical {xv ys} {
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.21}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.21}]
    set short [expr {0.7 - ($y2 - $y1)}]
    if {$short > 0} {
        set y1 [expr {$y1 - $short / 2.0}]
        set y2 [expr {$y2 + $short / 2.0}]
    }
    vline m3 $xv $y1 $y2 0.42
}

# a source line across the column, dropped onto both sides of its ring
proc to_ring {line x0 x1} {
    set y [lindex $line 1]
    hline m2 $x0 $x1 $y 0.26
    via1 $x0 $y
    via1 $x1 $y
}

proc line_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no line $name"
}

# ------------------------------------------------------------------------------
# Latch column
# ------------------------------------------------------------------------------
# A drives output A through the data device gated by GA, B likewise, and the
# hold pair is cross-coupled. Global nets leave on the tracks in ::track;
# the returned list holds {net x} for every via3 dropped on a track.
proc latch {k x0 sizes nets} {
    lassign $sizes tail_w clock_w data_w hold_w
    lassign $nets ck ckb ga gb oa ob
    set x1 [expr {$x0 + $::column}]
    set xm [expr {$x0 + $::column / 2.0}]
    ring $x0 0 $x1 $::height

    set roles {ck ckb tail track hold oa ob ga gb nbd}
    foreach role $roles {
        set i [lsearch $roles $role]
        set vx($role) [expr {$xm + ($i - 4.5) * $::pitch_v}]
    }
    set net [dict create ck $ck ckb $ckb ga $ga gb $gb oa $oa ob $ob nbd NBD]

    set tail  [finger_row L${k}_tail $xm $::y_tail $tail_w 10]
    set clock [matched_row L${k}_clock $xm $::y_clock $clock_w $x0 $x1]
    set data  [matched_row L${k}_data  $xm $::y_data  $data_w  $x0 $x1]
    set hold  [matched_row L${k}_hold  $xm $::y_hold  $hold_w  $x0 $x1]
    set load  [load_row    L${k}_load  $xm $::y_load  $x0 $x1]

    to_ring [line_of $tail s] $x0 $x1

    set plan [list \
        $tail  d tail   $tail  g nbd \
        $clock da track $clock db hold  $clock s tail  $clock ga ck   $clock gb ckb \
        $data  da oa    $data  db ob    $data  s track $data  ga ga   $data  gb gb \
        $hold  da oa    $hold  db ob    $hold  s hold  $hold  ga ob   $hold  gb oa \
        $load  a oa     $load  b ob]
    foreach {lines name role} $plan {
        set line [line_of $lines $name]
        join_line $line $vx($role)
        lappend ys($role) [lindex $line 1]
    }

    set drops {}
    foreach role [dict keys $net] {
        set n [dict get $net $role]
        set yt $::track($n)
        via3 $vx($role) $yt
        lappend ys($role) $yt
        lappend drops [list $n $vx($role)]
    }
    foreach role [array names ys] { vertical $vx($role) $ys($role) }
    return $drops
}

# ------------------------------------------------------------------------------
# Bias column: resistor from VDD into the diode, decoupled by the MIM pair
# ------------------------------------------------------------------------------
proc bias {x0} {
    set x1 [expr {$x0 + $::bias_w}]
    ring $x0 0 $x1 $::height

    set diode [finger_row B_diode [expr {$x0 + 4.0}] 8.5 5 4]
    to_ring [line_of $diode s] $x0 $x1

    # resistor bars: bottom head on NBD, top head on VDD
    set xr [expr {$x0 + 8.5}]
    set yr 26.0
    device B_res sky130_fd_pr__res_high_po_0p35 $xr $yr 0 w 0.35 l 9.3 nx 1 guard 0
    set y_low  [expr {$yr - 5.65}]
    set y_high [expr {$yr + 5.65}]
    via1 $xr $y_low
    via2 $xr $y_low
    via1 $xr $y_high
    via2 $xr $y_high

    set ys [list $y_low $::track(NBD)]
    foreach name {d g} {
        set line [line_of $diode $name]
        join_line $line $xr
        lappend ys [lindex $line 1]
    }
    via3 $xr $::track(NBD)
    vertical $xr $ys
    set y_vdd [expr {$::y_load + 1.35}]
    via2 $xr $y_vdd
    vertical $xr [list $y_high $y_vdd]
    return [list [list NBD $xr]]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
# Tracks run beside the rows that they join, so that the verticals stay
# short. The outputs pass over the capacitor to the right edge.
array set track {
    NBD        3.0
    INN       20.7
    INP       22.3
    slave1_p  24.4
    slave1_n  25.4
    master1_p 27.5   master2_p 27.5
    master1_n 28.5   master2_n 28.5
    OUTP      41.0
    OUTN      42.5
}

load cml_div4
snap internal

set drops {}
lappend drops {*}[latch 1 [expr {0 * $column}] $stage(1) {INP INN slave1_p slave1_n master1_p master1_n}]
lappend drops {*}[latch 2 [expr {1 * $column}] $stage(1) {INN INP master1_n master1_p slave1_p slave1_n}]
lappend drops {*}[latch 3 [expr {2 * $column}] $stage(2) {slave1_p slave1_n OUTP OUTN master2_p master2_n}]
lappend drops {*}[latch 4 [expr {3 * $column}] $stage(2) {slave1_n slave1_p master2_n master2_p OUTP OUTN}]
set x_bias [expr {4 * $column}]
lappend drops {*}[bias $x_bias]

# 2 pF on NBD, two 30 x 17 um units. The top plate's lower tab sits on the
# NBD track. The bottom plate is reached only through its own metal4 strip
# on the right, since other metal3 must keep 1.2 um from the plate, so VSS
# runs there under the capacitor on metal4.
set x_cap [expr {$x_bias + $bias_w + 2.0 + 15.93}]
set y_cap [expr {$track(NBD) + 18.5}]
device C_nbd sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap 0 w 30 l 17 nx 1 ny 2
set x_edge [expr {$x_cap + 15.93}]
set x_ring [expr {$x_bias + $bias_w}]
via1 $x_ring 1.5
via2 $x_ring 1.5
via3 $x_ring 1.5
vline m3 $x_ring 1.2 1.8 0.42
hline m4 [expr {$x_ring - 0.3}] $x_edge 1.5 0.6
rect m4 [expr {$x_edge - 0.52}] 1.2 $x_edge [expr {$y_cap - 18.0}]

# tracks from their first to their last drop, tank inputs from the left
# edge and outputs to the right edge
foreach drop $drops {
    lassign $drop n x
    lappend xs($n) $x
}
lappend xs(INP) 0.0
lappend xs(INN) 0.0
lappend xs(OUTP) $x_edge
lappend xs(OUTN) $x_edge
lappend xs(NBD) [expr {$x_cap - 0.5}]
foreach n [array names xs] {
    set x1 [expr {max(0.0, [tcl::mathfunc::min {*}$xs($n)] - 0.31)}]
    set x2 [expr {min($x_edge, [tcl::mathfunc::max {*}$xs($n)] + 0.31)}]
    hline m4 $x1 $x2 $track($n) 0.62
}

# supply rail over the load heads
set y_vdd [expr {$y_load + 1.35}]
hline m2 0 [expr {$x_bias + $bias_w}] $y_vdd 0.26

# ------------------------------------------------------------------------------
# Pins and inner net names
# ------------------------------------------------------------------------------
proc pin {name layer x y index} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} { port make $index }
}

pin INP  m4 0.4 $track(INP) 1
pin INN  m4 0.4 $track(INN) 2
pin OUTP m4 [expr {$x_edge - 0.4}] $track(OUTP) 3
pin OUTN m4 [expr {$x_edge - 0.4}] $track(OUTN) 4
pin VDD  m2 0.4 $y_vdd 5
pin VSS  m1 [expr {$column / 2.0}] 0 6
rect m4 [expr {$x_bias + 4.5}] 45.0 [expr {$x_bias + 5.5}] 46.0
pin PB   m4 [expr {$x_bias + 5.0}] 45.5 7
foreach n {master1_p master1_n slave1_p slave1_n master2_p master2_n} {
    pin $n m4 [expr {[tcl::mathfunc::min {*}$xs($n)]}] $track($n) 0
}

select top cell
save cml_div4
gds write cml_div4.gds
quit -noprompt
