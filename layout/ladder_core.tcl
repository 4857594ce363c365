# run from the project root; the cells go under build/layout/ladder_core, the gds beside ota.gds
source layout/geometry.tcl
units internal
snap internal
file mkdir build/layout/ladder_core
cd build/layout/ladder_core
foreach old [glob -nocomplain *.mag ../ladder_core.gds] { file delete $old }
load ladder_core -silent
cellname delete (UNNAMED)
tech unlock *

# a single-finger MOS with its gate contact below. The generator moves the diffusion up
# by the missing top contact row.
proc mos {name model x y w l} {
    global dev
    set fixed [place $name $model $x $y w $w l $l nf 1 topc 0 botc 1]
    set pfet [string match *pfet* $model]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set reach [expr {$pfet ? 0.32 : 0.275}]
    dict set dev $name [dict create x $x y [expr {$y + $shift}] oy $y w $w l $l \
        pitch [expr {$l + 0.29}] reach $reach ring [lmap value $fixed { expr {$value / 200.0} }]]
}

proc dev_get {name key} { global dev; return [dict get $dev $name $key] }
proc strip_x {name j} { expr {[dev_get $name x] + ($j - 0.5) * [dev_get $name pitch]} }
proc diff_top {name} { expr {[dev_get $name y] + [dev_get $name w] / 2.0} }
proc pad_bottom {name} { expr {[dev_get $name y] - [dev_get $name w] / 2.0 - [dev_get $name reach]} }
proc ring_east {name} { expr {[dev_get $name x] + [lindex [dev_get $name ring] 2]} }

# grid: 13 um columns, rows as close as the unit's metal3 to unrelated mim spacing allows
set pitch_x 13.0
set pitch_y 11.6
set ring_y 38.5
set top_y [expr {$ring_y + 6 * $pitch_y}]
proc row_y {i} { global ring_y pitch_y; expr {$ring_y + ($i + 1) * $pitch_y} }

# unit outline about its origin: bottom plate, top plate metal4, bottom plate strip on metal4
set m3_half 5.93
set m3_half_y 5.2
set top_left -5.535
set top_right 4.075
set top_half_y 4.805
set top_centre -0.73

# channel under each array, from the ring down to the switch row
set y_drop 31.7
set y_track1 30.3
set y_mid 29.3
set y_track2 28.3
set y_under 27.3
set y_r_jog 26.3
set y_l_jog 25.3
set y_bar 23.5
set y_device 21.2

# column drops pass the ring beside each unit's bottom-plate strip, 0.4 um from the wide top plates
set x_gap_a 4.75
set x_gap_b 6.65

# lines along the row, the vss rail above the phase bus, the bus
set line_nets {vdd vcmi vcmo inp inn u1p u1n u2p u2n outp outn}
set y 18.3
foreach net $line_nets {
    set y_line($net) $y
    set y [expr {$y - 1.0}]
}
# 1.5 um apart, since the 0.9 um pitch put 45 fF between neighbours. Each phase keeps its own
# group beside it: a line of the other group beside it coupled 0.3 V into it as it held low.
set bus_nets {p1 p1d p1db p2 p2d p2db}
set y 6.0
foreach net $bus_nets {
    set y_bus($net) $y
    set y [expr {$y - 1.5}]
}
set y_bottom -2.0
set y_shield_bottom -1.95
set y_shield_top 7.5
set y_rail_bottom 6.6
set y_vss_landing 7.05

# integrators with their ring x, the left half of the columns (capacitor, half, units) and
# the phase set. Each right half repeats the left one mirrored, with the halves swapped.
set integrators {
    1 6.0 {ci1 p 5 cin p 5 ci1 n 5 c21 n 4 ci1 p 5 cd1 p 3 ci1 n 5 cc13 n 2 ci1 p 5 ci1 n 5} a
    2 292.0 {ci2 p 4 c12 p 2 ci2 n 5 ci2 p 5 c32 n 2 ci2 n 5} b
    3 474.0 {ci3 p 4 c23 p 4 ci3 n 4 cd3 n 2 ci3 p 4 cc31 p 2 ci3 n 4 ci3 p 5} a
}
set phases(a) {ca p1 cad p1d cadb p1db cb p2 cbd p2d cbdb p2db}
set phases(b) {ca p2 cad p2d cadb p2db cb p1 cbd p1d cbdb p1db}

# top and bottom nets of the plate capacitors, la lb g of the branches, per half
set plate(ci1) {p {g1n u1p} n {g1p u1n}}
set plate(cc13) {p {g1n outn} n {g1p outp}}
set plate(ci2) {p {g2n u2p} n {g2p u2n}}
set plate(ci3) {p {g3n outp} n {g3p outn}}
set plate(cc31) {p {g3n u1n} n {g3p u1p}}
set branch(cin) {p {inn vcmo g1n} n {inp vcmo g1p}}
set branch(cd1) {p {vcmo u1n g1n} n {vcmo u1p g1p}}
set branch(c21) {p {u2p vcmo g1n} n {u2n vcmo g1p}}
set branch(c12) {p {u1n vcmo g2n} n {u1p vcmo g2p}}
set branch(c32) {p {outp vcmo g2n} n {outn vcmo g2p}}
set branch(c23) {p {u2n vcmo g3n} n {u2p vcmo g3p}}
set branch(cd3) {p {vcmo outn g3n} n {vcmo outp g3p}}

set unit_count 0
proc unit {x y} {
    global unit_count
    place cu[incr unit_count] sky130_fd_pr__cap_mim_m3_1 $x $y w 10 l 10
}

# one switch tile under a branch column: xsa xsb xtan xtbn, then xtap xtbp in their well
proc tile {name xc la lb phase_map} {
    global y_device y_bar y_line y_bus y_vss_landing
    set a [expr {$xc - 5.0}]
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    mos ${name}_sa $n $a $y_device 1 0.15
    mos ${name}_sb $n [expr {$a + 2.4}] $y_device 1 0.15
    mos ${name}_tan $n [expr {$a + 3.98}] $y_device 1 0.15
    mos ${name}_tbn $n [expr {$a + 5.56}] $y_device 1 0.15
    mos ${name}_tap $p [expr {$a + 8.07}] $y_device 2 0.35
    mos ${name}_tbp $p [expr {$a + 9.85}] $y_device 2 0.35

    # xsa stands apart so that its summing-node strip keeps 2 um from the xsb gate, and li
    # closes the nfet ring across the gap
    foreach y [list [expr {$y_device - 1.13}] [expr {$y_device + 1.13}]] {
        hbar li [expr {$a + 0.79}] [expr {$a + 1.61}] $y 0.17
    }
    rect pwell [expr {$a + 1.0}] [expr {$y_device - 1.395}] [expr {$a + 1.4}] [expr {$y_device + 1.395}]

    # gates down to the phase bus
    foreach {device gate} {sa ca sb cb tan cad tbn cbd tap cadb tbp cbdb} {
        set d ${name}_$device
        set y_phase $y_bus([dict get $phase_map $gate])
        vbar m1 [dev_get $d x] $y_phase [pad_bottom $d] 0.29
        via1_at [dev_get $d x] $y_phase
    }

    # sources down to their lines
    foreach {device j net} [list sb 1 vcmi tan 0 $la tbn 1 $lb tap 0 $la tbp 1 $lb] {
        set d ${name}_$device
        set x [strip_x $d $j]
        via1_at $x [dev_get $d y]
        vbar m2 $x $y_line($net) [dev_get $d y] 0.3
        via2_at $x $y_line($net)
    }

    # r, l and g strips up to the bars over the row
    foreach {device j} {sa 0 sa 1 sb 0 tan 1 tbn 0 tap 1 tbp 0} {
        set d ${name}_$device
        vbar m1 [strip_x $d $j] [expr {[diff_top $d] - 0.1}] [expr {$y_bar + 0.15}] 0.23
    }
    hbar m1 [expr {[strip_x ${name}_sa 1] - 0.115}] [expr {[strip_x ${name}_sb 0] + 0.115}] $y_bar 0.3
    hbar m1 [expr {[strip_x ${name}_tan 1] - 0.115}] [expr {[strip_x ${name}_tbp 0] + 0.115}] $y_bar 0.3
    set x_g [strip_x ${name}_sa 0]
    via1_at $x_g $y_bar
    via2_at $x_g $y_bar
    via3_at $x_g $y_bar
    square m3 $x_g $y_bar 0.25
    foreach x [list [expr {$xc - 4.21}] [expr {$xc + 3.2}]] {
        via1_at $x $y_bar
        via2_at $x $y_bar
    }

    # the nfet ring to the vss rail, the pfet ring and its well to vdd
    foreach {device net} {tbn vss tbp vdd} {
        set d ${name}_$device
        set x [ring_east $d]
        set y [dev_get $d y]
        set y_end [expr {$net eq "vss" ? $y_vss_landing : $y_line(vdd)}]
        mcon_at $x $y
        via1_at $x $y
        vbar m2 $x $y_end $y 0.3
        via2_at $x $y_end
    }
    return $x_g
}

set block_right 0.0
set ports {}
foreach {index x_ring left phase_set} $integrators {
    set columns {}
    foreach {cap half count} $left { lappend columns [list $cap $half $count] }
    set n_left [llength $columns]
    for {set k [expr {$n_left - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $columns $k] cap half count
        lappend columns [list $cap [expr {$half eq "p" ? "n" : "p"}] $count]
    }
    set n_columns [llength $columns]
    set x_right [expr {$x_ring + ($n_columns + 1) * $pitch_x}]
    set x_mid [expr {$x_ring + ($n_left + 0.5) * $pitch_x}]
    set block_right [expr {$x_right + $m3_half}]
    set g_a g${index}n
    set g_b g${index}p

    # dummy ring, its bottom plates on one metal3 ring and its tops on metal4 at the top and
    # sides. The column drops fence the bottom row's tops in on metal4, so a metal5 bar joins them.
    for {set k -1} {$k <= $n_columns} {incr k} {
        set x [expr {$x_ring + ($k + 1) * $pitch_x}]
        unit $x $ring_y
        unit $x $top_y
        if {$k == -1 || $k == $n_columns} {
            for {set i 0} {$i < 5} {incr i} { unit $x [row_y $i] }
        }
        rect m4 [expr {$x + $top_centre - 0.65}] [expr {$ring_y + $top_half_y - 1.0}] \
            [expr {$x + $top_centre + 0.65}] [expr {$ring_y + 6.2}]
        via4_at [expr {$x + $top_centre}] [expr {$ring_y + 5.6}]
    }
    foreach y [list $ring_y $top_y] {
        rect m3 [expr {$x_ring - $m3_half}] [expr {$y - $m3_half_y}] [expr {$x_right + $m3_half}] [expr {$y + $m3_half_y}]
    }
    rect m4 [expr {$x_ring + $top_left}] [expr {$top_y - $top_half_y}] [expr {$x_right + 5.91}] [expr {$top_y + $top_half_y}]
    rect m5 [expr {$x_ring + $top_centre - 0.8}] [expr {$ring_y + 4.8}] [expr {$x_right + $top_centre + 0.8}] [expr {$ring_y + 6.4}]
    foreach x [list $x_ring $x_right] {
        rect m3 [expr {$x - $m3_half}] [expr {$ring_y - $m3_half_y}] [expr {$x + $m3_half}] [expr {$top_y + $m3_half_y}]
        rect m4 [expr {$x + $top_left}] [expr {$ring_y - $top_half_y}] [expr {$x + 5.91}] [expr {$top_y + $top_half_y}]

        # ring to the vss rail
        rect m3 [expr {$x - 1.0}] [expr {$y_drop - 0.21}] [expr {$x + 1.0}] [expr {$ring_y - $m3_half_y}]
        via3_at $x $y_drop
        vbar m4 $x $y_vss_landing $y_drop 0.6
        via3_at $x $y_vss_landing
    }

    # columns: units, plates joined along the column, drops through the ring's gaps
    set track(1,left) {}
    set track(2,left) {}
    set track(1,right) {}
    set track(2,right) {}
    for {set k 0} {$k < $n_columns} {incr k} {
        lassign [lindex $columns $k] cap half count
        set xc [expr {$x_ring + ($k + 1) * $pitch_x}]
        set side [expr {$k < $n_left ? "left" : "right"}]
        for {set i 0} {$i < 5} {incr i} { unit $xc [row_y $i] }
        set y_first [row_y 0]
        set y_last [row_y [expr {$count - 1}]]
        rect m3 [expr {$xc - $m3_half}] [expr {$y_first - $m3_half_y}] [expr {$xc + $m3_half}] [expr {$y_last + $m3_half_y}]
        rect m4 [expr {$xc + $top_left}] [expr {$y_first - $top_half_y}] [expr {$xc + $top_right}] [expr {$y_last + $top_half_y}]
        if {$count < 5} {
            set y_dummy [row_y $count]
            rect m3 [expr {$xc - $m3_half}] [expr {$y_dummy - $m3_half_y}] [expr {$xc + $m3_half}] $top_y
            rect m4 [expr {$xc + $top_left}] [expr {$y_dummy - $top_half_y}] [expr {$xc + $top_right}] $top_y
        }

        set x_top [expr {$xc + $x_gap_a}]
        set x_bottom [expr {$xc + $x_gap_b}]
        rect m4 [expr {$xc + 4.0}] [expr {$y_first - 1.0}] [expr {$xc + 5.0}] [expr {$y_first + 1.0}]
        rect m4 [expr {$xc + 5.8}] [expr {$y_first - 1.0}] [expr {$xc + 6.95}] [expr {$y_first + 1.0}]
        vbar m4 $x_bottom [expr {$y_drop - 0.21}] [expr {$y_first + 1.0}] 0.6

        if {[info exists plate($cap)]} {
            lassign [dict get $plate($cap) $half] top bottom

            # top plates to the summing-node track, crossing the other half's track on metal3
            set on_first [expr {($side eq "left") == ($top eq $g_a)}]
            if {$on_first} {
                vbar m4 $x_top $y_track1 [expr {$y_first + 1.0}] 0.5
                lappend track(1,$side) $x_top
            } else {
                vbar m4 $x_top [expr {$y_drop - 0.21}] [expr {$y_first + 1.0}] 0.5
                via3_at $x_top $y_drop
                vbar m3 $x_top $y_mid $y_drop 0.4
                via3_at $x_top $y_mid
                vbar m4 $x_top $y_track2 $y_mid 0.5
                lappend track(2,$side) $x_top
            }

            # bottom plates down to their line, under both tracks on metal3
            via3_at $x_bottom $y_drop
            vbar m3 $x_bottom $y_under $y_drop 0.4
            via3_at $x_bottom $y_under
            set port_column [expr {$k == $n_left - 1 || $k == $n_left}]
            set y_end [expr {$port_column ? $y_bottom : $y_line($bottom)}]
            vbar m4 $x_bottom $y_end $y_under 0.5
            via3_at $x_bottom $y_line($bottom)
            if {$port_column} { lappend ports $bottom m4 $x_bottom [expr {$y_bottom + 0.3}] }
        } else {
            lassign [dict get $branch($cap) $half] la lb g
            vbar m4 $x_top [expr {$y_drop - 0.21}] [expr {$y_first + 1.0}] 0.5

            # r and l down on metal3 under the tracks into the tile
            via3_at $x_top $y_drop
            via3_at $x_bottom $y_drop
            set x_r [expr {$xc - 4.21}]
            set x_l [expr {$xc + 3.2}]
            vbar m3 $x_top $y_r_jog $y_drop 0.4
            hbar m3 [expr {$x_r - 0.2}] [expr {$x_top + 0.2}] $y_r_jog 0.4
            vbar m3 $x_r $y_bar $y_r_jog 0.4
            vbar m3 $x_bottom $y_l_jog $y_drop 0.4
            hbar m3 [expr {$x_l - 0.2}] [expr {$x_bottom + 0.2}] $y_l_jog 0.4
            vbar m3 $x_l $y_bar $y_l_jog 0.4

            set x_g [tile s${index}_$k $xc $la $lb $phases($phase_set)]
            set on_second [expr {($side eq "left") == ($g eq $g_b)}]
            if {$on_second} {
                vbar m4 $x_g $y_bar $y_track2 0.5
                lappend track(2,$side) $x_g
            } else {
                vbar m4 $x_g $y_bar $y_under 0.5
                via3_at $x_g $y_under
                vbar m3 $x_g $y_under $y_mid 0.4
                via3_at $x_g $y_mid
                vbar m4 $x_g $y_mid $y_track1 0.5
                lappend track(1,$side) $x_g
            }
        }
    }

    # summing-node tracks, turned over once near the centre so that each node runs half its
    # length on each track. g_a takes track 1 on the left and g_b track 2.
    set x_turn_a [expr {$x_mid + 2.0}]
    set x_turn_b1 [expr {$x_mid + 1.0}]
    set x_turn_b2 [expr {$x_mid + 3.0}]
    set x_port_b [expr {$x_mid - 1.0}]
    set x_port_a [expr {$x_mid + 5.0}]
    lappend track(1,left) $x_turn_a
    lappend track(2,left) $x_turn_b1 $x_port_b
    lappend track(1,right) $x_turn_b2
    lappend track(2,right) $x_turn_a $x_port_a
    foreach key {1,left 2,left 1,right 2,right} {
        set xs [lsort -real $track($key)]
        set y [expr {[string index $key 0] == 1 ? $y_track1 : $y_track2}]
        hbar m4 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $y 0.5
    }
    vbar m4 $x_turn_a $y_track2 $y_track1 0.5
    vbar m4 $x_turn_b1 $y_track2 $y_mid 0.5
    via3_at $x_turn_b1 $y_mid
    hbar m3 [expr {$x_turn_b1 - 0.2}] [expr {$x_turn_b2 + 0.2}] $y_mid 0.4
    via3_at $x_turn_b2 $y_mid
    vbar m4 $x_turn_b2 $y_mid $y_track1 0.5

    # summing-node ports straight down, each over its own vss shield across the phase bus
    foreach x [list $x_port_b $x_port_a] {
        vbar m4 $x $y_bottom $y_track2 0.5
        rect m3 [expr {$x - 1.3}] $y_shield_bottom [expr {$x + 1.3}] $y_rail_bottom
    }
    lappend ports $g_b m4 $x_port_b [expr {$y_bottom + 0.3}] $g_a m4 $x_port_a [expr {$y_bottom + 0.3}]
}

# lines, vss rail and phase bus along the whole block; a plate over the whole bus put
# 110 fF more on each phase and slowed its edges past 3 ns
foreach net $line_nets { hbar m3 0.0 $block_right $y_line($net) 0.5 }
rect m3 0.0 $y_rail_bottom $block_right $y_shield_top
foreach net $bus_nets { hbar m2 0.0 $block_right $y_bus($net) 0.4 }

# ports in the subcircuit's order
set pins [list inp m3 0.3 $y_line(inp) inn m3 0.3 $y_line(inn)]
foreach net {g1p g1n u1p u1n g2p g2n u2p u2n g3p g3n outp outn} {
    set i [lsearch -exact $ports $net]
    lappend pins $net m4 [lindex $ports [expr {$i + 2}]] [lindex $ports [expr {$i + 3}]]
}
foreach net $bus_nets { lappend pins $net m2 0.3 $y_bus($net) }
lappend pins vcmo m3 0.3 $y_line(vcmo) vcmi m3 0.3 $y_line(vcmi) vdd m3 0.3 $y_line(vdd) \
    vss m3 0.3 $y_vss_landing
set index 0
foreach {net layer x y} $pins { name_net $net $layer $x $y [incr index] }

select top cell
writeall force
gds write ../ladder_core.gds
quit -noprompt
