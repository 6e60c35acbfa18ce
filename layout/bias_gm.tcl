# DEVICE UNITS
# Every matched device is drawn as separate equal units: kit device, finger W, L, fingers.
array set unit_size {
    REF   {nfet_01v8_lvt 2 1 4}
    PAIR  {pfet_01v8 20 4 1}
    MIRR  {pfet_01v8 20 1 2}
    TRIM  {nfet_01v8 1 4 1}
}
# Devices drawn once: kit device, W, L, fingers.
array set mos_size {
    MI1P    {pfet_01v8 1 0.15 1}
    MI2P    {pfet_01v8 1 0.15 1}
    MSE     {pfet_01v8 1 0.15 1}
    MSI     {pfet_01v8 0.42 4 1}
    MUP1    {pfet_01v8 1 0.15 1}
    MUP2    {pfet_01v8 1 0.15 1}
    MI1N    {nfet_01v8 0.5 0.15 1}
    MI2N    {nfet_01v8 0.5 0.15 1}
    MSR     {nfet_01v8 0.5 0.15 1}
    MSL1    {nfet_01v8 0.42 16 1}
    MSL2    {nfet_01v8 0.42 16 1}
    MSL3    {nfet_01v8 0.42 16 1}
    MDN1    {nfet_01v8 0.5 0.15 1}
    MDN2    {nfet_01v8 0.5 0.15 1}
    MDCG    {nfet_01v8 0.5 0.15 1}
    MDAMP   {nfet_01v8 0.5 0.15 1}
    MDCP    {nfet_01v8 0.5 0.15 1}
    MDCN    {nfet_01v8 0.5 0.15 1}
    MSB     {nfet_01v8 4 0.15 1}
    MS0     {nfet_01v8 4 0.15 1}
    MS1     {nfet_01v8 4 0.15 1}
    MRCP    {nfet_01v8_lvt 5.7 0.15 1}
    MRCN    {nfet_01v8_lvt 2 0.25 1}
}
# Terminal nets: drain, gate, source.
array set mos_nets {
    MN1     {VBN VBN VSS}
    MN2     {VBP VBN NR}
    MP1     {VBN VBP VDD}
    MP2     {VBP VBP VDD}
    MP3     {VBM VBP VDD}
    MSC     {SU VBP VDD}
    MPD     {VBT VBT VDD}
    MOCS    {IB_CS VBT VDD}
    MOCG    {IB_CG VBT VDD}
    MOAMP   {IB_AMP VBT VDD}
    MOCP    {VCAS_P VBT VDD}
    MOCN    {VCAS_N VBT VDD}
    MNM     {VBM VBM VSS}
    MLB     {LB VBM VSS}
    ML0     {L0 VBM VSS}
    ML1     {L1 VBM VSS}
    MI1P    {ENB EN VDD}
    MI2P    {ENP ENB VDD}
    MSE     {SI ENB VDD}
    MSI     {VBN SU SI}
    MUP1    {VBP ENP VDD}
    MUP2    {VBT ENP VDD}
    MI1N    {ENB EN VSS}
    MI2N    {ENP ENB VSS}
    MSR     {SU ENB VSS}
    MSL1    {SU ENP SL1}
    MSL2    {SL1 ENP SL2}
    MSL3    {SL2 ENP VSS}
    MDN1    {VBN ENB VSS}
    MDN2    {VBM ENB VSS}
    MDCG    {IB_CG ENB VSS}
    MDAMP   {IB_AMP ENB VSS}
    MDCP    {VCAS_P ENB VSS}
    MDCN    {VCAS_N ENB VSS}
    MSB     {VBT ENP LB}
    MS0     {VBT TRIM0 L0}
    MS1     {VBT TRIM1 L1}
    MRCP    {VCAS_P VCAS_P SCP}
    MRCN    {VCAS_N VCAS_N SCN}
}
# Resistors are res_high_po: W, L.
array set res_size {
    RREF    {5.73 4.93}
    RREF2   {5.73 4.93}
    RREF3   {5.73 4.93}
    RREF4   {5.73 4.93}
    RDUML   {5.73 4.93}
    RDUMR   {5.73 4.93}
    RRCN    {0.69 5.0}
}
set rrcp {RRCP RRCP2 RRCP3 RRCP4 RRCP5 RRCP6 RRCP7 RRCP8}
foreach name $rrcp {set res_size($name) {1.41 11.89}}
# MIMs are cap_mim_m3_1: unit W, L, units.
array set mim_size {
    CCG     {30 30 3}
    CAMP    {30 30 3}
    CCP     {30 30 3}
    CCN     {30 30 3}
    CSU     {20 20 1}
}

# DRAWING HELPERS
drc off
snap internal
cellname create bias_gm
load bias_gm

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

# via1 with both metals grown north and south, for columns at the 0.44 um pitch of L = 0.15
proc via1_narrow {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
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

# first free drop anywhere between xlo and xhi
proc drop_any {net chan y xlo xhi} {
    for {set x $xlo} {$x <= $xhi} {set x [expr {$x + 3.0}]} {
        if {![catch {drop $net $chan $x $y $x [expr {min($x + 3.0, $xhi)}]} xd]} {return $xd}
    }
    error "no room for a drop of $net between x = $xlo and $xhi"
}

# TRANSISTORS
# The kit's w is the finger width. Even columns are the source, odd ones the drain.
# Gate contacts alternate top and bottom below L = 0.26, so both gate bars are
# joined on the right, and the gate leaves on m2 above the top bar.
# Below 0.9 um of finger the source and drain tracks cannot be stacked in the
# diffusion, so they leave sideways at mid height: source left, drain right.
proc mos {name size x ybase} {
    global geo
    lassign $size device wf l nf
    set wf [expr {double($wf)}]
    set box [place $name sky130_fd_pr__$device $x $ybase \
        [list w $wf l $l nf $nf viagb 100]]
    lassign $box x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2}]
    set cx [expr {$x1 + $hw}]
    set cy [expr {($y1 + $y2) / 2}]
    set p [expr {2 * ($hw - 0.57) / $nf}]
    set col0 [expr {$cx - $hw + 0.57}]
    set top [expr {$cy + $wf / 2}]
    set bottom [expr {$cy - $wf / 2}]
    set split [expr {$wf < 0.9}]
    set lift 0
    if {$split} {
        set hb 0.36
        set D [expr {$bottom + 0.18}]
        set S $D
    } elseif {$wf < 1.6} {
        set hb 0.36
        set lift 0.05
        set D [expr {$top - 0.2}]
        set S [expr {$bottom + 0.2}]
    } else {
        set hb [expr {min(1.0, ($wf - 0.6) / 2)}]
        set D [expr {$top - 0.1 - $hb / 2}]
        set S [expr {$bottom + 0.1 + $hb / 2}]
    }
    set geo($name) [dict create x1 $x1 x2 $x2 cx $cx hw $hw nf $nf p $p col0 $col0 \
        top $top bottom $bottom hb $hb rail $y1 split $split lift $lift \
        G [expr {$top + 0.37 + $lift}] D $D S $S]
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
    via1 [expr {$last + 0.445}] [expr {$top + 0.275 + $lift}]

    # m2 tracks, longer on a narrow device to carry drops beside it
    if {$hw < 1.3} {set extend [expr {max($extend, 0.45)}]}
    set xl [expr {$x1 - $extend}]
    set xr [expr {$x2 + $extend}]
    rect m2 $xl [expr {$top + 0.095 + $lift}] $xr [expr {$top + 0.645 + $lift}]
    if {$split} {
        via1_narrow $col0 $S
        via1_narrow $last $D
        rect m2 [expr {$x1 - 0.5}] [expr {$S - 0.18}] [expr {$col0 + 0.13}] [expr {$S + 0.18}]
        rect m2 [expr {$last - 0.13}] [expr {$D - 0.18}] [expr {$x2 + 0.5}] [expr {$D + 0.18}]
        return
    }
    rect m2 $xl [expr {$D - $hb / 2}] $xr [expr {$D + $hb / 2}]
    rect m2 $xl [expr {$S - $hb / 2}] $xr [expr {$S + $hb / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$col0 + $k * $p}]
        if {$k % 2} {set yk $D} else {set yk $S}
        via1 $xk $yk 0.26 [expr {$hb - 0.1}]
    }
}

# shorted dummy: one m1 plate down to the ring's strip, VSS or VDD
proc mos_dummy {name} {
    global geo
    dict with geo($name) {}
    rect m1 [expr {$x1 + 0.2}] [expr {$rail - 0.115}] [expr {$x2 - 0.2}] [expr {$top + 0.39}]
}

# drops from one terminal, spread over the device
proc mos_drop {name term net chan {count 1}} {
    global geo
    dict with geo($name) {}
    if {$split} {
        set xd [dict get [list S [expr {$x1 - 0.3}] D [expr {$x2 + 0.3}] G $cx] $term]
        return [drop $net $chan $xd [set $term]]
    }
    set offset [dict get {S -0.8 D 0 G 0.8} $term]
    if {![info exists margin]} {set margin 0.05}
    if {$hw < 1.3} {
        set offset [dict get {S -0.9 D 0 G 0.9} $term]
        set margin 0.3
    }
    set span [expr {2 * $hw}]
    for {set i 0} {$i < $count} {incr i} {
        set xd [expr {$x1 + ($i + 0.5) * $span / $count + $offset}]
        drop $net $chan $xd [set $term] [expr {$x1 - $margin}] [expr {$x2 + $margin}]
    }
}

# all three terminals of a device to one channel
proc mos_connect {name device chan} {
    global mos_nets
    lassign $mos_nets($device) drain gate source
    mos_wire $name
    mos_drop $name G $gate $chan
    mos_drop $name S $source $chan
    mos_drop $name D $drain $chan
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

# row rail: ring strips on one m1 line to the row's trunk
set rails {}
proc rail {yrail x2 trunk} {
    global rails
    rect m1 [expr {$trunk - 0.2}] [expr {$yrail - 0.115}] $x2 [expr {$yrail + 0.115}]
    lappend rails [list $yrail $trunk]
}

# NMOS rings in a PMOS row: their own strip, dropped to a VSS bus
proc ring_tie {first last chan} {
    global geo
    set yrail [dict get $geo($first) rail]
    set x1 [dict get $geo($first) x1]
    set x2 [dict get $geo($last) x2]
    rect m1 $x1 [expr {$yrail - 0.115}] $x2 [expr {$yrail + 0.115}]
    set xd [drop_any VSS $chan $yrail [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]
    via1 $xd $yrail 0.26 0.26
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

# UNIT ORDER
# Spreads each device's units evenly over a sequence of the given length.
proc interleave {counts length} {
    set placed [dict map {device count} $counts {expr 0}]
    set order {}
    for {set i 0} {$i < $length} {incr i} {
        set best {}
        set lead -1e9
        dict for {device count} $counts {
            set ahead [expr {$count * ($i + 1.0) / $length - [dict get $placed $device]}]
            if {$ahead > $lead} {set lead $ahead; set best $device}
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# A row of units with a dummy at each end; returns the next free x and the row's top.
proc unit_row {units size x ybase gap} {
    global geo unit_row_names
    set top $ybase
    set names {}
    set x0 $x
    foreach device [concat DUM $units DUM] {
        set name ${device}_[incr ::unit_index]
        lassign [mos $name $size $x $ybase] x1 y1 x2 y2
        dict set geo($name) extend -0.05
        dict set geo($name) margin -0.15
        lappend names $name
        set x [expr {$x2 + $gap}]
        set top [expr {max($top, $y2)}]
    }
    set unit_row_names $names

    # one n-well over the whole row, so that units stand at the implants' spacing
    if {[string match pfet* [lindex $size 0]]} {
        rect nwell [expr {$x0 - 0.265}] [expr {$ybase - 0.265}] [expr {$x2 + 0.265}] [expr {$top + 0.265}]
    }
    return [list $x $top]
}
set unit_index 0

# FLOORPLAN
# Trunks and the links between channels are in a margin left of the rows.
set trunk_vdd -4.2
set trunk_vss -3.0
set link_slots {}
for {set k 0} {$k < 8} {incr k} {lappend link_slots [expr {-2.0 + 0.8 * $k}]}
set x0 [expr {[lindex $link_slots end] + 1.5}]
set unit_gap 0.8
set y 0

channel C0b {VSS NR}

# reference pair: two rows of MN1 (A) and MN2 (B) units, symmetric about the centre;
# R_REF beside them in units of the core's loads
set half {MN2 MN2 MN1 MN2 MN2}
set ref_units [concat $half [lreverse $half]]
set ref_a [expr {$y + 1.0}]
lassign [unit_row $ref_units $unit_size(REF) $x0 $ref_a $unit_gap] x top
set ref_a_units $unit_row_names
set x [expr {$x + 1.0}]
foreach name {RDUML RREF RREF2 RREF3 RREF4 RDUMR} {
    lassign [res $name $x $ref_a] x1 y1 x2 y2
    set x [expr {$x2 + 1.0}]
    set top [expr {max($top, $y2)}]
}
set ref_a_right $x
set y $top

channel C_r1 {VBN VBP VSS NR}

set ref_b [expr {$y + 1.0}]
lassign [unit_row $ref_units $unit_size(REF) $x0 $ref_b $unit_gap] x top
set ref_b_units $unit_row_names
set ref_b_right $x
set y $top

channel C_r2 {VDD EN ENB ENP SU SI VBN VBP VBM VBT VSS}

# PMOS pair, start-up current source and MP3: MP1 and MP2 in ABBA order
set pair_units {MP3 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 MSC}
set row_p [expr {$y + 1.0}]
lassign [unit_row $pair_units $unit_size(PAIR) $x0 $row_p $unit_gap] x top
set pair_names $unit_row_names

# enable logic and switches beside it: PMOS on the row's rail, then NMOS on a VSS strip
# of their own
set x [expr {$x + 1.7}]
set logic {MI1P MI2P MSE MSI MUP1 MUP2 MI1N MI2N MSR MDN1 MDN2}
foreach name $logic {
    lassign [mos $name $mos_size($name) $x $row_p] x1 y1 x2 y2
    if {$name eq "MUP2"} {set row_p_right [expr {$x2 + 0.1}]}
    set x [expr {$x2 + 2.0}]
    set top [expr {max($top, $y2)}]
}

# start-up pull-down above the logic, in the height of the pair units: MSL3, MSL2 and MSL1
# left to right, so that each drain meets the next source. MSL3 starts over MSI, whose
# source and gate drops are the only pair in the logic far enough apart for its VSS drop.
set x [expr {[dict get $geo(MSI) x1] + 1.5}]
set stack_base [expr {$row_p + 4.0}]
foreach name {MSL3 MSL2 MSL1} {
    lassign [mos $name $mos_size($name) $x $stack_base] x1 y1 x2 y2
    set x [expr {$x2 + 2.0}]
    set top [expr {max($top, $y2)}]
}
set y $top

channel C_p {VBM LB L0 L1 VSS}

# trim mirror: five rows of 17, point symmetric about the centre unit (an MNM), with
# three pairs of filler dummies at row ends; rows 1 and 2 meet in one channel, and the
# others each use the channel on their far side, so that the rows stand symmetric
set body [interleave {MLB 26 MNM 7 ML1 4 ML0 2} 39]
set half {}
for {set i 0} {$i < 42} {incr i} {
    if {$i in {0 17 34}} {
        lappend half DUM
    } else {
        set body [lassign $body device]
        lappend half $device
    }
}
set trim_seq [concat $half MNM [lreverse $half]]
set trim_rows {}
for {set r 0} {$r < 5} {incr r} {
    set units [lrange $trim_seq [expr {17 * $r}] [expr {17 * $r + 16}]]
    set base [expr {$y + 1.0}]
    lassign [unit_row $units $unit_size(TRIM) $x0 $base $unit_gap] x top
    set names $unit_row_names
    if {$r == 4} {
        set x [expr {$x + 1.5}]
        foreach name {MSB MS0 MS1} {
            lassign [mos $name $mos_size($name) $x $base] x1 y1 x2 y2
            set x [expr {$x2 + 1.6}]
            set top [expr {max($top, $y2)}]
        }
    }
    lappend trim_rows [list $base $x $names]
    set y $top
    switch $r {
        0 - 3 {set y [expr {$y + 0.5}]}
        1 - 2 {channel C_t$r {VBM LB L0 L1 VSS}}
        4 {channel C_t4 {VBM LB L0 L1 ENP TRIM0 TRIM1 VBT VSS SU}}
    }
}

# output mirror: four rows of 21, point symmetric, so that every leg's centroid is MPD's;
# both of its channels hold the same buses, so that the rows stand symmetric too
set mirror_nets {VDD VBT IB_CS IB_CG IB_AMP VCAS_P VCAS_N ENB VSS SCP SCN}
set half [interleave {MOCS 20 MOAMP 10 MOCG 5 MOCN 4 MOCP 1} 40]
set half [linsert $half 5 MPD]
set half [linsert $half 36 MPD]
set mirror_seq [concat $half [lreverse $half]]
set mirror_rows {}
foreach r {0 1 2 3} {
    set units [lrange $mirror_seq [expr {21 * $r}] [expr {21 * $r + 20}]]
    set base [expr {$y + 1.0}]
    lassign [unit_row $units $unit_size(MIRR) $x0 $base $unit_gap] x top
    set names $unit_row_names
    set extra {}
    if {$r == 3} {set extra [concat {MDCG MDAMP MDCP MDCN MRCP} [lrange $rrcp 0 3] {MRCN RRCN}]}
    set x [expr {$x + 0.5}]
    foreach name $extra {
        if {[string match R* $name]} {
            lassign [res $name $x $base] x1 y1 x2 y2
            set x [expr {$x2 + 3.0}]
            if {$name eq "RRCP4"} {
                # the second half of the chain folds back above the first
                set upper [expr {$y2 + 1.5}]
                foreach below {RRCP4 RRCP3 RRCP2 RRCP} above [lrange $rrcp 4 end] {
                    lassign [res $above [dict get $geo($below) x1] $upper] ux1 uy1 ux2 uy2
                    lappend extra $above
                }
                set top [expr {max($top, $uy2)}]
            }
        } else {
            lassign [mos $name $mos_size($name) $x $base] x1 y1 x2 y2
            set x [expr {$x2 + 1.6}]
        }
        set top [expr {max($top, $y2)}]
    }
    if {$r == 0} {
        # start-up capacitor beside the mirror, to the channel below it
        mim_columns CSU 1 [expr {$x + 3.5}] [expr {$base + 0.5}] C_t4 C_t4
        set top [expr {max($top, [lindex $columns end 1 0 3])}]
    }
    lappend mirror_rows [list $base $x $names $extra]
    set y $top
    switch $r {
        0 {channel C_o1 $mirror_nets}
        1 {set y [expr {$y + 1.5}]}
        2 {channel C_o3 $mirror_nets}
        3 {channel C_o4 {VSS IB_CG IB_AMP VCAS_P VCAS_N}}
    }
}

# line decaps above the mirror
set mim_base [expr {$y + 3.0}]
set x $x0
foreach name {CCG CAMP CCP CCN} {
    set x [mim_columns $name 3 $x $mim_base C_o4 C_o4]
}

# WIRING
# reference pair: both rows meet in C_r1, with the A row's sources down to C0b
foreach name $ref_a_units {
    if {[string match DUM* $name]} {mos_dummy $name; continue}
    lassign $mos_nets([regsub {_[0-9]+$} $name {}]) drain gate source
    mos_wire $name
    mos_drop $name G $gate C_r1
    mos_drop $name D $drain C_r1
    mos_drop $name S $source C0b
}
rail $ref_a $ref_a_right $trunk_vss
foreach name $ref_b_units {
    if {[string match DUM* $name]} {mos_dummy $name; continue}
    lassign $mos_nets([regsub {_[0-9]+$} $name {}]) drain gate source
    mos_wire $name
    mos_drop $name G $gate C_r1
    mos_drop $name D $drain C_r1
    mos_drop $name S $source C_r1
}
rail $ref_b $ref_b_right $trunk_vss

# R_REF: NR at the bottom of RREF, ends joined in turn on m2, VSS at the bottom of RREF4
foreach name {RREF RREF2 RREF3 RREF4} {res_wire $name}
foreach name {RDUML RDUMR} {res_dummy $name}
foreach {left right end net} {RREF RREF2 T NR1 RREF2 RREF3 B NR2 RREF3 RREF4 T NR3} {
    set yk [dict get $geo($left) $end]
    rect m2 [dict get $geo($left) x2] [expr {$yk - 0.7}] [dict get $geo($right) x1] [expr {$yk + 0.7}]
    tag $net m2 [dict get $geo($left) x2] [expr {$yk - 0.7}] [dict get $geo($right) x1] [expr {$yk + 0.7}]
}
res_drop RREF B NR C0b
res_drop RREF4 B VSS C0b

# PMOS pair row, all down to C_r2
foreach name $pair_names {
    if {[string match DUM* $name]} {mos_dummy $name; continue}
    mos_connect $name [regsub {_[0-9]+$} $name {}] C_r2
}
foreach name $logic {mos_connect $name $name C_r2}
ring_tie MI1N MDN2 C_r2

# pull-down stack: the inner nets are m2 joins, the ends and gates drop over the logic
foreach name {MSL3 MSL2 MSL1} {
    mos_wire $name
    drop_any ENP C_r2 [dict get $geo($name) G] \
        [expr {[dict get $geo($name) x1] + 0.5}] [expr {[dict get $geo($name) x2] - 0.5}]
}
foreach {left right net} {MSL3 MSL2 SL2 MSL2 MSL1 SL1} {
    set yk [dict get $geo($left) D]
    set box [list [dict get $geo($left) x2] [expr {$yk - 0.18}] [dict get $geo($right) x1] [expr {$yk + 0.18}]]
    rect m2 {*}$box
    tag $net m2 {*}$box
}
mos_drop MSL3 S VSS C_r2
mos_drop MSL1 D SU C_r2
ring_tie MSL3 MSL1 C_r2
rail $row_p $row_p_right $trunk_vdd

# trim mirror
foreach row $trim_rows chan {C_p C_t1 C_t1 C_t2 C_t4} {
    lassign $row base right names
    foreach name $names {
        if {[string match DUM* $name]} {mos_dummy $name; continue}
        mos_connect $name [regsub {_[0-9]+$} $name {}] $chan
    }
    rail $base $right $trunk_vss
}
foreach name {MSB MS0 MS1} {mos_connect $name $name C_t4}

# output mirror: rows 0 and 1 meet in C_o1, rows 2 and 3 in C_o3
foreach row $mirror_rows chan {C_o1 C_o1 C_o3 C_o3} {
    lassign $row base right names extra
    foreach name $names {
        if {[string match DUM* $name]} {mos_dummy $name; continue}
        mos_connect $name [regsub {_[0-9]+$} $name {}] $chan
    }
    set rail_end [expr {[dict get $geo([lindex $names end]) x2] + 0.1}]
    rail $base $rail_end $trunk_vdd
    foreach name $extra {
        if {[string match R* $name]} continue
        mos_connect $name $name C_o3
    }
    if {$extra ne ""} {ring_tie [lindex $extra 0] [lindex $extra end] C_o3}
}

# replica resistors: top ends drop beside the body, the RRCP segments are joined in turn
foreach name [concat $rrcp RRCN] {res_wire $name 0.1 1.2}
# the joins carry the schematic's names of the chain nets, SCP1 to SCP7
set join 0
foreach first [lrange $rrcp 0 end-1] second [lrange $rrcp 1 end] end {B T B {} T B T} {
    set net SCP[incr join]
    if {$first eq "RRCP4"} {
        set xc [dict get $geo($first) cx]
        set box [list [expr {$xc - 0.7}] [expr {[dict get $geo($first) T] - 0.7}] [expr {$xc + 0.7}] \
            [expr {[dict get $geo($second) B] + 0.7}]]
    } else {
        set yk [dict get $geo($first) $end]
        set xa [expr {min([dict get $geo($first) x2], [dict get $geo($second) x2])}]
        set xb [expr {max([dict get $geo($first) x1], [dict get $geo($second) x1])}]
        set box [list $xa [expr {$yk - 0.7}] $xb [expr {$yk + 0.7}]]
    }
    rect m2 {*}$box
    tag $net m2 {*}$box
}
foreach {name end net chan} {RRCP T SCP C_o3 RRCP8 B VSS C_o4 RRCN T VSS C_o3} {
    drop $net $chan [expr {[dict get $geo($name) x2] + 0.9}] [dict get $geo($name) $end]
}
res_drop RRCN B SCN C_o3

# MIM columns
# Bottom plates (m3) are bridged and dropped to VSS. Top plates (m4) are bridged at the
# centre and leave below the column, 2.6 um clear of the MIM (capm.11). Both reach their
# drops along m3 strips under the column, so that a drop can move clear of the rows' own.
foreach column $columns {
    lassign $column name boxes chan_gate chan_plate
    set plate [dict get {CCG IB_CG CAMP IB_AMP CCP VCAS_P CCN VCAS_N CSU SU} $name]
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
    set xm [expr {$xc - 3.0}]
    rect m3 [expr {$xg - 0.5}] [expr {$by1 - 1.0}] [expr {$xm - 0.5}] [expr {$by1 + 0.5}]
    drop_any VSS $chan_gate [expr {$by1 - 0.7}] $xg [expr {$xm - 1.0}]
    rect m4 [expr {$xc - 1.0}] [expr {$by1 - 3.0}] [expr {$xc + 1.0}] [expr {$by1 + 1.0}]
    via3 $xc [expr {$by1 - 2.6}]
    rect m3 $xm [expr {$by1 - 2.76}] [expr {$bx2 - 2.0}] [expr {$by1 - 2.44}]
    drop_any $plate $chan_plate [expr {$by1 - 2.6}] [expr {$xm + 0.2}] [expr {$bx2 - 2.2}]
}

# TRUNKS
set vss_ys [lmap key [array names busy *,VSS] {set busy($key)}]
set vdd_ys [lmap key [array names busy *,VDD] {set busy($key)}]
foreach rail_entry $rails {
    lassign $rail_entry yrail trunk
    via1 $trunk $yrail 0.26 0.26
    via2 $trunk $yrail
    if {$trunk == $trunk_vss} {lappend vss_ys $yrail} else {lappend vdd_ys $yrail}
}
foreach trunk [list $trunk_vss $trunk_vdd] ys [list $vss_ys $vdd_ys] {
    rect m3 [expr {$trunk - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$trunk + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach key [array names busy *,VSS] {via2 $trunk_vss $busy($key)}
foreach key [array names busy *,VDD] {via2 $trunk_vdd $busy($key)}

# LINKS
# A net with buses in several channels gets one m3 link in the left margin through them all.
set port_nets {EN TRIM0 TRIM1 IB_CS IB_CG IB_AMP VCAS_P VCAS_N}
array set net_chans {}
foreach entry $drops {
    lassign $entry net ox oy1 oy2 chan
    if {$net in {VSS VDD}} continue
    if {![info exists net_chans($net)] || $chan ni $net_chans($net)} {lappend net_chans($net) $chan}
}
set links {}
foreach net [lsort [array names net_chans]] {
    if {[llength $net_chans($net)] < 2} continue
    set ys [lmap chan $net_chans($net) {set busy($chan,$net)}]
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    set slot {}
    foreach xs $link_slots {
        set free 1
        foreach other $links {
            lassign $other ox olo ohi
            if {abs($ox - $xs) < 0.1 && $olo < $yhi + 1.0 && $ohi > $ylo - 1.0} {set free 0; break}
        }
        if {$free} {set slot $xs; break}
    }
    if {$slot eq ""} {error "no link slot left for $net"}
    lappend links [list $slot $ylo $yhi]
    rect m3 [expr {$slot - 0.19}] [expr {$ylo - 0.165}] [expr {$slot + 0.19}] [expr {$yhi + 0.165}]
    foreach chan $net_chans($net) {
        via2 $slot $busy($chan,$net)
        lappend drops [list $net $slot $busy($chan,$net) $busy($chan,$net) $chan]
    }
}

# BUSES
# Each bus spans only its own drops, and reaches the left edge where it carries a port or a supply.
foreach key [array names busy] {
    lassign [split $key ,] chan net
    set xs {}
    foreach other $drops {
        if {[lindex $other 0] eq $net && [lindex $other 4] eq $chan} {lappend xs [lindex $other 1]}
    }
    if {$xs eq {} && $net ni $port_nets} continue
    if {$net in [concat $port_nets VSS VDD]} {lappend xs [expr {$bus_left + 0.3}]}
    if {[llength $xs] < 2} {error "bus $net in $chan has nothing to join"}
    set yb $busy($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yb - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yb + 0.25}]
}

# PORTS
foreach {net chan} {EN C_r2 TRIM0 C_t4 TRIM1 C_t4 IB_CS C_o3 IB_CG C_o3 IB_AMP C_o3
                    VCAS_P C_o3 VCAS_N C_o3} {
    set yb $busy($chan,$net)
    tag $net m2 $bus_left [expr {$yb - 0.25}] [expr {$bus_left + 1.0}] [expr {$yb + 0.25}]
}
tag VSS m3 [expr {$trunk_vss - 0.19}] $busy(C0b,VSS) [expr {$trunk_vss + 0.19}] [expr {$busy(C0b,VSS) + 1.0}]
tag VDD m3 [expr {$trunk_vdd - 0.19}] $busy(C_r2,VDD) [expr {$trunk_vdd + 0.19}] [expr {$busy(C_r2,VDD) + 1.0}]

# OUTPUT
set rref_x [expr {([dict get $geo(RDUML) x1] + [dict get $geo(RDUMR) x2]) / 2}]
set rref_y [dict get $geo(RREF) cy]
select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] bx1 by1 bx2 by2
puts [format "bias_gm: %.2f x %.2f um, %.0f um2" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] \
    [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
puts [format "bias_gm: box %.2f %.2f %.2f %.2f um, R_REF row centre at %.2f %.2f um" \
    $bx1 $by1 $bx2 $by2 $rref_x $rref_y]
drc on
drc catchup
drc count total
writeall force
gds write bias_gm.gds
quit -noprompt
