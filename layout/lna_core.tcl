# DEVICE SIZES
# Transistors are nfet_01v8_lvt: total W, L, fingers.
array set mos_size {
    MCS     {550  0.22 80}
    MREP    {47   0.22 8}
    MCG     {113.6 0.25 8}
    MCGR    {20   0.25 2}
    MAMP    {100  0.25 8}
    MAC     {40   0.15 2}
    MAMPR   {20   0.25 2}
    MA      {100  0.15 8}
    MB      {36   0.25 2}
    MBLD1   {36   0.25 2}
    MBLD2   {36   0.25 2}
}
# Resistors are res_high_po: W, L. The generator draws the body 0.16 um short, so
# 0.51 is the least L that keeps the body at its 0.35 um minimum.
array set res_size {
    RLP     {5.73 7.78}
    RLN     {5.73 6.14}
    RBLD1   {5.73 6.14}
    RBLD2   {5.73 6.14}
    RAMP1   {5.73 0.94}
    RAMP2   {5.73 0.94}
    RK      {5.73 6.43}
    RKR     {1.41 10.02}
    RS1     {5.73 0.51}
    RS2     {5.73 0.51}
    RS3     {5.73 0.51}
    RS4     {5.73 0.51}
    RSR     {5.73 0.96}
    RCC     {0.35 60}
    RGCG    {0.35 60}
    RIN     {0.35 60}
}
# MIMs are cap_mim_m3_1: unit W, L, units.
array set mim_size {
    CCC     {30 30 11}
    CGCG    {30 30 2}
    CIN     {30 30 2}
    CEQ     {8.95 8.95 1}
}

# DRAWING HELPERS
drc off
snap internal
cellname create lna_core
load lna_core

proc grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Centres are snapped first, so that an odd centre never rounds a via below its minimum size,
# which the kit's via procedures refuse with only a message.
proc via1 {x y {w 0.26} {h 0.26}} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - $w / 2}]]um [grid [expr {$y - $h / 2}]]um \
        [grid [expr {$x + $w / 2}]]um [grid [expr {$y + $h / 2}]]um
    sky130::via1_draw
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um \
        [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um \
        [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
    sky130::via3_draw
}

proc tag {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net center $layer
}

# kit device with its fixed box's lower left at x y; returns that box in um
proc place {name device x y params} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name {*}$params
    set def [instance list celldef $name]
    set fixed [cellname list property $def FIXED_BBOX]
    if {$fixed eq ""} {
        select cell $name
        set fixed [box values]
        select clear
        return [lmap v $fixed {expr {$v * 0.005}}]
    }
    lassign $fixed x1 y1 x2 y2
    return [list $x $y [expr {$x + ($x2 - $x1) * 0.005}] [expr {$y + ($y2 - $y1) * 0.005}]]
}

# CHANNELS
# Device terminals end on m2 tracks, m3 drops run vertically to m2 buses
# in the channels between rows.
set pitch 1.1
set bus_left -5.0
proc channel {name nets} {
    global y pitch busy
    set y [expr {$y + 0.8}]
    foreach net $nets {
        set busy($name,$net) [expr {$y + 0.25}]
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + 0.5}]
}

# Drops are kept, so that a later drop of another net is moved clear of them.
set drops {}
proc drop {net chan x y {xlo {}} {xhi {}}} {
    global busy drops
    set yb $busy($chan,$net)
    set y1 [expr {min($y, $yb) - 0.4}]
    set y2 [expr {max($y, $yb) + 0.4}]
    if {$xlo eq ""} {set xlo $x; set xhi $x}
    foreach other $drops {
        lassign $other n ox oy1 oy2
        if {$n eq $net && abs($ox - $x) < 0.75 && $oy1 < $y2 && $oy2 > $y1 && $ox >= $xlo && $ox <= $xhi} {
            set x $ox
        }
    }
    foreach shift {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2} {
        set xt [expr {$x + $shift}]
        if {$xt < $xlo || $xt > $xhi} continue
        set free 1
        foreach other $drops {
            lassign $other n ox oy1 oy2
            if {abs($ox - $xt) < 0.75 && ($n ne $net || abs($ox - $xt) > 0.001) && $oy1 < $y2 && $oy2 > $y1} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend drops [list $net $xt $y1 $y2 $chan]
            via2 $xt $y
            via2 $xt $yb
            rect m3 [expr {$xt - 0.19}] [expr {min($y, $yb) - 0.165}] \
                [expr {$xt + 0.19}] [expr {max($y, $yb) + 0.165}]
            return $xt
        }
    }
    error "no room for a drop of $net near x = $x"
}

# TRANSISTORS
# The kit's w is the finger width. Even columns are the source, odd ones the drain.
# Gate contacts alternate top and bottom below L = 0.26, so both gate bars are
# joined on the right, and the gate leaves on m2 above the top bar.
proc mos {name x ybase} {
    global mos_size geo
    lassign $mos_size($name) wtotal l nf
    set wf [expr {$wtotal / double($nf)}]
    set box [place $name sky130_fd_pr__nfet_01v8_lvt $x $ybase \
        [list w $wf l $l nf $nf viagb 100]]
    lassign $box x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2}]
    set cx [expr {$x1 + $hw}]
    set cy [expr {($y1 + $y2) / 2}]
    set p [expr {2 * ($hw - 0.57) / $nf}]
    set col0 [expr {$cx - $hw + 0.57}]
    set top [expr {$cy + $wf / 2}]
    set bottom [expr {$cy - $wf / 2}]
    set hb [expr {min(1.0, ($wf - 0.6) / 2)}]
    set geo($name) [dict create x1 $x1 x2 $x2 cx $cx hw $hw nf $nf p $p col0 $col0 \
        top $top bottom $bottom hb $hb rail $y1 \
        G [expr {$top + 0.37}] D [expr {$top - 0.1 - $hb / 2}] S [expr {$bottom + 0.1 + $hb / 2}]]
    return $box
}

proc mos_wire {name {extend 0.1}} {
    global geo
    dict with geo($name) {}
    set last [expr {$col0 + $nf * $p}]

    # gate bars and their join
    set bar0 [expr {$col0 + $p / 2 - 0.145}]
    rect m1 $bar0 [expr {$top + 0.16}] [expr {$last + 0.56}] [expr {$top + 0.39}]
    rect m1 $bar0 [expr {$bottom - 0.39}] [expr {$last + 0.56}] [expr {$bottom - 0.16}]
    rect m1 [expr {$last + 0.33}] [expr {$bottom - 0.39}] [expr {$last + 0.56}] [expr {$top + 0.39}]
    via1 [expr {$last + 0.445}] [expr {$top + 0.275}]

    # m2 tracks
    set xl [expr {$x1 - $extend}]
    set xr [expr {$x2 + $extend}]
    rect m2 $xl [expr {$top + 0.095}] $xr [expr {$top + 0.645}]
    rect m2 $xl [expr {$top - 0.1 - $hb}] $xr [expr {$top - 0.1}]
    rect m2 $xl [expr {$bottom + 0.1}] $xr [expr {$bottom + 0.1 + $hb}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$col0 + $k * $p}]
        if {$k % 2} {set yk $D} else {set yk $S}
        via1 $xk $yk 0.26 [expr {$hb - 0.1}]
    }
}

# shorted dummy: one m1 plate down to the ring's VSS strip
proc mos_dummy {name} {
    global geo
    dict with geo($name) {}
    rect m1 [expr {$x1 + 0.2}] [expr {$rail - 0.115}] [expr {$x2 - 0.2}] [expr {$top + 0.39}]
}

# drops from one terminal, spread over the device
proc mos_drop {name term net chan {count 1}} {
    global geo
    dict with geo($name) {}
    set offset [dict get {S -0.8 D 0 G 0.8} $term]
    if {$nf == 1} {set offset [dict get {S -0.7 D 0 G 0.7} $term]}
    set span [expr {2 * $hw}]
    for {set i 0} {$i < $count} {incr i} {
        set xd [expr {$x1 + ($i + 0.5) * $span / $count + $offset}]
        drop $net $chan $xd [set $term] [expr {$x1 - 0.05}] [expr {$x2 + 0.05}]
    }
}

# RESISTORS
# The kit draws the body 0.16 um shorter than L, with an end pad 2 um long.
proc res {name x ybase} {
    global res_size geo
    lassign $res_size($name) w l
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set box [place $name $device $x $ybase [list w $w l $l viagb 100]]
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set end [expr {($l - 0.16) / 2 + 1.0775}]
    set geo($name) [dict create x1 $x1 x2 $x2 cx $cx cy $cy w $w \
        T [expr {$cy + $end}] B [expr {$cy - $end}] rail $y1]
    return $box
}

proc res_wire {name {extend 0.1} {right 0}} {
    global geo
    dict with geo($name) {}
    set vw [expr {max(0.26, $w - 0.4)}]
    foreach yk [list $T $B] {
        via1 $cx $yk $vw 1.4
        rect m2 [expr {$x1 - $extend}] [expr {$yk - 0.7}] [expr {$x2 + $extend + $right}] [expr {$yk + 0.7}]
    }
}

proc res_dummy {name} {
    global geo
    dict with geo($name) {}
    rect m1 [expr {$x1 + 0.3}] [expr {$rail - 0.115}] [expr {$x2 - 0.3}] [expr {$T + 1.0}]
}

proc res_drop {name term net chan {offset 0}} {
    global geo
    dict with geo($name) {}
    drop $net $chan [expr {$cx + $offset}] [set $term] [expr {$x1 - 0.05}] [expr {$x2 + 0.05}]
}

# row rail: ring strips on one m1 line to the VSS trunk
set rails {}
proc rail {yrail x2} {
    global rails trunk_vss
    rect m1 [expr {$trunk_vss - 0.2}] [expr {$yrail - 0.115}] $x2 [expr {$yrail + 0.115}]
    lappend rails $yrail
}

# MIM columns of unit capacitors, bottom up from base
set columns {}
proc mim_columns {name rows x base chan_gate chan_plate} {
    global mim_size columns
    lassign $mim_size($name) mw ml count
    for {set first 0} {$first < $count} {incr first $rows} {
        set ybox $base
        set boxes {}
        for {set k $first} {$k < min($first + $rows, $count)} {incr k} {
            set box [place ${name}_$k sky130_fd_pr__cap_mim_m3_1 $x $ybox [list w $mw l $ml]]
            lappend boxes $box
            set ybox [expr {[lindex $box 3] + 2.0}]
        }
        lappend columns [list $name $boxes $chan_gate $chan_plate]
        set x [expr {[lindex $box 2] + 4.0}]
    }
    return $x
}

# FLOORPLAN
set trunk_vdd -4.2
set trunk_vss -3.0
set y 0

# bottom channel
channel C0b {VSS VDD}

# small resistors, under the devices that they serve
set row0 [expr {$y + 1.0}]
set x 0
set top0 $row0
foreach name {RKR RK RSR RS1 RS2 RS3 RS4 RAMP1 RAMP2} {
    lassign [res $name $x $row0] x1 y1 x2 y2
    set x [expr {$x2 + 2.0}]
    set top0 [expr {max($top0, $y2)}]
}
set row0_right $x
set y $top0

channel C01 {VSS RF_IN SR SAR SA DA AMP}

# input devices: each replica next to its main device, the M_CS replica in halves on
# both sides of M_CS, so that the two share a centroid
lassign $mos_size(MREP) wtotal l nf
if {$nf % 2} {error "MREP needs an even finger count for its two halves"}
foreach name {MREP_1 MREP_2} {set mos_size($name) [list [expr {$wtotal / 2.0}] $l [expr {$nf / 2}]]}
set row1 [expr {$y + 1.0}]
set x 0
set top1 $row1
foreach name {MCGR MCG MAMPR MAMP MAC MREP_1 MCS MREP_2} {
    lassign [mos $name $x $row1] x1 y1 x2 y2
    set x [expr {$x2 + 1.2}]
    set top1 [expr {max($top1, $y2)}]
}
set row1_right $x
set y $top1

channel C12 {IB_CS IB_CG IB_AMP G_CS G_CG G_AMP VCAS_N X D_CG VCAS_P}

# cascodes: unit fingers in a mirrored row, dummies at the ends
set units {}
foreach name {MA MB MBLD1 MBLD2} {
    lassign $mos_size($name) wtotal l nf
    if {$nf % 2} {error "$name needs an even finger count for the mirrored row"}
    for {set k 0} {$k < $nf / 2} {incr k} {lappend units $name}
}
set units [concat DUM $units [lreverse $units] DUM]
set row2 [expr {$y + 1.0}]
set x 0
set index 0
set top2 $row2
set cascodes {}
foreach device $units {
    set name ${device}_[incr index]
    if {$device eq "DUM"} {set device MA}
    lassign $mos_size($device) wtotal l nf
    set mos_size($name) [list [expr {$wtotal / double($nf)}] $l 1]
    lassign [mos $name $x $row2] x1 y1 x2 y2
    lappend cascodes $name
    set x [expr {$x2 + 0.9}]
    set top2 [expr {max($top2, $y2)}]
}
set row2_right $x
set y $top2

channel C23 {BLD OUT_N OUT_P VSS}

# loads: equal units, mirrored about the centre, dummies at the ends
set row3 [expr {$y + 1.0}]
set x 0
set loads {RDUML RBLD1 RLP RLN RBLD2 RDUMR}
set res_size(RDUML) $res_size(RLP)
set res_size(RDUMR) $res_size(RLP)
set top3 $row3
foreach name $loads {
    lassign [res $name $x $row3] x1 y1 x2 y2
    set x [expr {$x2 + 1.0}]
    set top3 [expr {max($top3, $y2)}]
}
set row3_right $x

# OUT_N MIM, right of the loads
mim_columns CEQ 1 [expr {$x + 1.0}] [expr {$row3 + 3.0}] C23 C23
lassign [lindex $columns end 1 0] ceq_x1 ceq_y1 ceq_right ceq_top
set top3 [expr {max($top3, $ceq_top)}]
set y $top3

channel C3t {VDD}
set top_all $y

channel Cm {RF_IN G_CG G_AMP}
set mim_top [expr {$y + 5.5}]

# couplings: gate resistors right of the rows and the large coupling's MIM columns beyond
# them; the two small couplings sit above the rows
set rows_right [expr {max($row0_right, $row1_right, $row2_right, $row3_right, $ceq_right + 1.0)}]
set links [expr {$rows_right + 1.0}]
set x [expr {$rows_right + 5.0}]
foreach name {RCC RGCG RIN} {
    lassign [res $name $x $row2] x1 y1 x2 y2
    set x [expr {$x2 + 3.0}]
}
mim_columns CCC 3 $x [expr {$row2 + 2.0}] C12 C01
set x [mim_columns CGCG 2 0 $mim_top Cm Cm]
mim_columns CIN 2 $x $mim_top Cm Cm

# TRUNKS
rect m3 [expr {$trunk_vss - 0.19}] [expr {$busy(C0b,VSS) - 0.3}] [expr {$trunk_vss + 0.19}] [expr {$row3 + 0.5}]
rect m3 [expr {$trunk_vdd - 0.19}] [expr {$busy(C0b,VDD) - 0.3}] [expr {$trunk_vdd + 0.19}] [expr {$busy(C3t,VDD) + 0.3}]
foreach key {C0b,VSS C01,VSS C23,VSS} {via2 $trunk_vss $busy($key)}
foreach key {C0b,VDD C3t,VDD} {via2 $trunk_vdd $busy($key)}

# WIRING
# small resistors
foreach {name top bottom} {RKR SR VSS RK RF_IN VSS RSR SAR VSS RS1 SA VSS RS2 SA VSS RS3 SA VSS
                           RS4 SA VSS RAMP1 AMP VDD RAMP2 AMP VDD} {
    res_wire $name
    res_drop $name T $top C01
    res_drop $name B $bottom C0b
}
rail $row0 $row0_right

# input devices
foreach name {MCGR MCG MAMPR MAMP MAC MREP_1 MCS MREP_2} {mos_wire $name}
set many [expr {max(1, int([dict get $geo(MCS) hw] / 3))}]
mos_drop MCGR D IB_CG C12
mos_drop MCGR G IB_CG C12
mos_drop MCGR S SR C01
mos_drop MCG G G_CG C12
mos_drop MCG S RF_IN C01 2
mos_drop MAMPR D IB_AMP C12
mos_drop MAMPR G IB_AMP C12
mos_drop MAMPR S SAR C01
mos_drop MAMP D DA C01 2
mos_drop MAMP G G_AMP C12
mos_drop MAMP S SA C01 2
mos_drop MAC D AMP C01
mos_drop MAC S DA C01
foreach name {MREP_1 MREP_2} {
    mos_drop $name D IB_CS C12
    mos_drop $name G IB_CS C12
    mos_drop $name S VSS C01
}
mos_drop MCS D X C12 $many
mos_drop MCS G G_CS C12 [expr {max(1, $many / 2)}]
mos_drop MCS S VSS C01 $many
rail $row1 $row1_right

# cascodes
set nets {MA {VCAS_P OUT_P D_CG} MB {VCAS_N OUT_N X}
          MBLD1 {VCAS_N BLD X} MBLD2 {VCAS_N BLD X}}
foreach name $cascodes {
    if {[string match DUM* $name]} {
        mos_dummy $name
        continue
    }
    mos_wire $name 0.15
    lassign [dict get $nets [regsub {_[0-9]+$} $name {}]] gate drain source
    mos_drop $name G $gate C12
    mos_drop $name S $source C12
    mos_drop $name D $drain C23
}
rail $row2 $row2_right

# The boost cascode's gate drop crosses the cascode row's channel, so it comes after the
# cascode gates and shares one of their VCAS_N drops where it can.
mos_drop MAC G VCAS_N C12

# The MCG drain drops come after the MA source drops above them and share them where they
# can; drawn first, they leave the MA drops no room at the C12 bus.
mos_drop MCG D D_CG C12 3

# loads
foreach name $loads {
    if {[string match RDUM* $name]} {
        res_dummy $name
        continue
    }
    res_wire $name
    set net [dict get {RBLD1 BLD RBLD2 BLD RLP OUT_P RLN OUT_N} $name]
    res_drop $name B $net C23 -1.2
    res_drop $name T VDD C3t 1.2
}
rail $row3 $row3_right

# gate resistors, top end down beside the body
foreach {name gate bias} {RCC G_CS IB_CS RGCG G_CG IB_CG RIN G_AMP IB_AMP} {
    res_wire $name 0.1 1.2
    res_drop $name B $gate C12
    set xs [expr {[dict get $geo($name) x2] + 0.9}]
    drop $bias C12 $xs [dict get $geo($name) T]
}
rail $row2 [expr {[dict get $geo(RIN) x2] + 0.1}]

# MIM columns
# Bottom plates (m3) are bridged and dropped to their bus, a gate or VSS. Top plates (m4) are
# bridged at the centre and leave below the column, 2.6 um clear of the MIM (capm.11).
# The bottom plate leaves 2 um in from the left edge, clear of the top plate's drop on the small CEQ.
foreach column $columns {
    lassign $column name boxes chan_gate chan_plate
    set gate [dict get {CCC G_CS CGCG G_CG CIN G_AMP CEQ VSS} $name]
    set plate [dict get {CCC RF_IN CGCG BOOST CIN RF_IN CEQ OUT_N} $name]
    lassign $mim_size($name) mw
    lassign [lindex $boxes 0] bx1 by1 bx2 by2
    set xc [expr {$bx1 + 0.2 + $mw / 2.0}]
    for {set k 1} {$k < [llength $boxes]} {incr k} {
        lassign [lindex $boxes [expr {$k - 1}]] ax1 ay1 ax2 ay2
        lassign [lindex $boxes $k] cx1 cy1 cx2 cy2
        rect m3 [expr {$ax1 + 2.0}] $ay2 [expr {$ax1 + $mw - 2.0}] $cy1
        rect m4 [expr {$xc - 1.0}] [expr {$ay2 - 1.0}] [expr {$xc + 1.0}] [expr {$cy1 + 1.0}]
    }
    set xg [expr {$bx1 + 2.0}]
    rect m3 [expr {$xg - 0.5}] [expr {$by1 - 1.0}] [expr {$xg + 0.5}] [expr {$by1 + 0.5}]
    drop $gate $chan_gate $xg [expr {$by1 - 0.7}]
    rect m4 [expr {$xc - 1.0}] [expr {$by1 - 3.0}] [expr {$xc + 1.0}] [expr {$by1 + 1.0}]
    via3 $xc [expr {$by1 - 2.6}]
    if {$plate eq "BOOST"} {
        rect m3 [expr {$xc - 0.5}] [expr {$by1 - 5.0}] [expr {$xc + 0.5}] [expr {$by1 - 2.4}]
        tag BOOST m3 [expr {$xc - 0.5}] [expr {$by1 - 5.0}] [expr {$xc + 0.5}] [expr {$by1 - 4.0}]
    } else {
        drop $plate $chan_plate $xc [expr {$by1 - 2.6}]
    }
}

# small couplings down to the row channels
set xl $links
foreach {net from to} {G_CG Cm C12 G_AMP Cm C12 RF_IN Cm C01} {
    set xl [expr {[drop $net $to $xl $busy($from,$net) $xl [expr {$xl + 3.0}]] + 1.0}]
    lappend drops [list $net [expr {$xl - 1.0}] $busy($from,$net) $busy($from,$net) $from]
}

# rails to the VSS trunk
foreach yrail $rails {
    via1 $trunk_vss $yrail 0.26 0.26
    via2 $trunk_vss $yrail
}

# BUSES
# Each bus spans only its own drops, and reaches the left edge where it carries a port or a supply.
foreach key [array names busy] {
    lassign [split $key ,] chan net
    set xs {}
    foreach other $drops {
        if {[lindex $other 0] eq $net && [lindex $other 4] eq $chan} {lappend xs [lindex $other 1]}
    }
    if {$net in {RF_IN AMP IB_CS IB_CG IB_AMP VCAS_P VCAS_N OUT_P OUT_N VSS VDD}} {lappend xs [expr {$bus_left + 0.3}]}
    if {[llength $xs] < 2} {error "bus $net in $chan has nothing to join"}
    set yb $busy($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yb - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yb + 0.25}]
}

# PORTS
foreach {net chan} {RF_IN C01 AMP C01 IB_CS C12 IB_CG C12 IB_AMP C12
                    VCAS_P C12 VCAS_N C12 OUT_P C23 OUT_N C23} {
    set yb $busy($chan,$net)
    tag $net m2 $bus_left [expr {$yb - 0.25}] [expr {$bus_left + 1.0}] [expr {$yb + 0.25}]
}
tag VSS m3 [expr {$trunk_vss - 0.19}] $busy(C0b,VSS) [expr {$trunk_vss + 0.19}] [expr {$busy(C0b,VSS) + 1.0}]
tag VDD m3 [expr {$trunk_vdd - 0.19}] $busy(C0b,VDD) [expr {$trunk_vdd + 0.19}] [expr {$busy(C0b,VDD) + 1.0}]

# OUTPUT
select top cell
puts "lna_core: [box width] x [box height] (internal units)"
drc on
drc catchup
drc count total
writeall force
gds write lna_core.gds
quit -noprompt
