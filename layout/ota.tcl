# run from the project root; every cell and the gds are written under build/layout
source layout/geometry.tcl
units internal
snap internal
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag ota.gds] { file delete $old }
load ota -silent
cellname delete (UNNAMED)
tech unlock *

# a MOS row: fingers of w x l, gate contacts on top (t), bottom (b) or both (tb).
# The offsets below are the generator's own geometry: leaving out one row of gate
# contacts moves the diffusion off the origin, and fingers under 0.26 um alternate
# their contacts at a 0.48 um pitch.
proc mos {name model x y w l nf {pads tb} args} {
    global dev
    set topc [expr {[string first t $pads] >= 0}]
    set botc [expr {[string first b $pads] >= 0}]
    set fixed [place $name $model $x $y w $w l $l nf $nf topc $topc botc $botc {*}$args]
    set pfet [string match *pfet* $model]
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set dy [expr {$topc == $botc ? 0 : ($topc ? -$shift : $shift)}]
    set pitch [expr {$l < 0.26 && $nf > 1 ? 0.48 : $l + 0.29}]
    set reach [expr {$pfet ? 0.32 : 0.275}]
    set half [expr {$l >= 0.33 ? $l / 2.0 - 0.02 : 0.145}]
    dict set dev $name [dict create x $x y [expr {$y + $dy}] oy $y w $w l $l nf $nf \
        pitch $pitch reach $reach half $half \
        ring [lmap value $fixed { expr {$value / 200.0} }]]
}

proc dev_get {name key} { global dev; return [dict get $dev $name $key] }

# strip j (0 to nf) and gate k (1 to nf) centres, diffusion edges, pad centres
proc strip_x {name j} { expr {[dev_get $name x] + ($j - [dev_get $name nf] / 2.0) * [dev_get $name pitch]} }
proc gate_x {name k} { expr {[dev_get $name x] + ($k - ([dev_get $name nf] + 1) / 2.0) * [dev_get $name pitch]} }
proc diff_top {name} { expr {[dev_get $name y] + [dev_get $name w] / 2.0} }
proc diff_bottom {name} { expr {[dev_get $name y] - [dev_get $name w] / 2.0} }
proc pad_top {name} { expr {[diff_top $name] + [dev_get $name reach]} }
proc pad_bottom {name} { expr {[diff_bottom $name] - [dev_get $name reach]} }
proc ring {name side} {
    set f [dev_get $name ring]
    switch $side {
        w { expr {[dev_get $name x] + [lindex $f 0]} }
        s { expr {[dev_get $name oy] + [lindex $f 1]} }
        e { expr {[dev_get $name x] + [lindex $f 2]} }
        n { expr {[dev_get $name oy] + [lindex $f 3]} }
    }
}

set X0 66.0

# first-stage loads: A B R B A over B A R A B in two-finger units, dummy at each end
mos load_bottom sky130_fd_pr__nfet_01v8 $X0 0.88 0.5 8 12 t
mos load_top sky130_fd_pr__nfet_01v8 $X0 2.64 0.5 8 12 b

# input pair in its tail well: ABBA over BAAB, dummy at each end
mos pair_bottom sky130_fd_pr__pfet_01v8_lvt $X0 11.0 5 2 10 tb viagl 80 viagr 80
mos pair_top sky130_fd_pr__pfet_01v8_lvt $X0 18.66 5 2 10 tb viagl 80 viagr 80

# tail halves
mos xpta sky130_fd_pr__pfet_01v8_lvt 46.93 18.84 2 2 4 t
mos xptb sky130_fd_pr__pfet_01v8_lvt [expr {2 * $X0 - 46.93}] 18.84 2 2 4 t

# bias copies of ib: xpns xpb xpb xpn xpn xpn xpn xprep
mos bias sky130_fd_pr__pfet_01v8_lvt 31.05 20.545 2 2 8 b

# both wells on vdd, joined so that they need no spacing
rect nwell [expr {[ring bias e] - 0.3}] [expr {[ring bias s] - 0.265}] [expr {[ring xpta w] + 0.3}] [expr {[ring xpta n] + 0.265}]

# class-AB stacks
mos xps1 sky130_fd_pr__pfet_01v8_lvt 109.0 16.545 10 1 1 b
mos xps2 sky130_fd_pr__pfet_01v8_lvt 113.975 16.545 10 1 2 t
mos stack_bottom sky130_fd_pr__nfet_01v8_lvt 96.0 10.63 2 1 2 t
mos stack_top sky130_fd_pr__nfet_01v8_lvt 96.0 13.89 2 1 2 t

# cmfb mirror: dummy, pc1 pcd pc2 pc2 pcd pc1, dummy
mos mirror sky130_fd_pr__pfet_01v8_lvt $X0 27.655 2 4 14 t

# cmfb nfet and its replica: xncr xncr xncr xnc x6
mos xnc sky130_fd_pr__nfet_01v8 $X0 31.93 2 4 9 t

# output stages with their floating sources, outp on the left
proc mirror_x {side x} { global X0; expr {$side eq "p" ? $x : 2 * $X0 - $x} }
foreach side {p n} {
    set outer [expr {$side eq "p" ? "viagl" : "viagr"}]
    mos xn$side sky130_fd_pr__nfet_01v8_lvt [mirror_x $side 4.2] 1.63 2 1 5 b viagt 90 $outer 80
    mos xfn$side sky130_fd_pr__nfet_01v8_lvt [mirror_x $side 11.755] 1.63 2 1 2 b
    mos xp$side sky130_fd_pr__pfet_01v8_lvt [mirror_x $side 4.2] 10.155 10 1 5 b viagt 100
    mos xfp$side sky130_fd_pr__pfet_01v8_lvt [mirror_x $side 11.755] 10.155 10 1 2 t
    mos xpf$side sky130_fd_pr__pfet_01v8_lvt [mirror_x $side 4.2] 17.465 2 2 2 t
}

# cmfb switches, one finger each: xt3bn xs3bn xs3an xt3an xt3ap xs3ap, mirrored for c4
foreach {side c} {p 3 n 4} {
    foreach {name x model} [list t${c}bn 18.4 n s${c}bn 19.98 n s${c}an 21.56 n t${c}an 23.14 n \
            t${c}ap 25.42 p s${c}ap 27.2 p] {
        if {$model eq "n"} {
            mos x$name sky130_fd_pr__nfet_01v8_lvt [mirror_x $side $x] 70.5 0.42 0.15 1 b
        } else {
            mos x$name sky130_fd_pr__pfet_01v8_lvt [mirror_x $side $x] 70.5 0.42 0.35 1 b
        }
    }
}

# nulling resistors, side by side
place xrza sky130_fd_pr__res_high_po_0p35 [expr {$X0 - 0.74}] 55.145 l 35
place xrzb sky130_fd_pr__res_high_po_0p35 [expr {$X0 + 0.74}] 55.145 l 35

# miller capacitors, top plates facing the resistors
place xcca sky130_fd_pr__cap_mim_m3_1 [expr {$X0 - 18.01}] 50.4 w 30 l 30
select cell xcca
sideways
select clear
place xccb sky130_fd_pr__cap_mim_m3_1 [expr {$X0 + 18.01}] 50.4 w 30 l 30

# dcmfb capacitors: c3, c1 c2 c1 c2 c1 c2, c4
set units {xc3 xc1a xc2a xc1b xc2b xc1c xc2c xc4}
for {set n 0} {$n < 8} {incr n} {
    place [lindex $units $n] sky130_fd_pr__cap_mim_m3_1 [expr {$X0 + 13.0 * ($n - 3.5)}] 84.2 w 10 l 10
}
select cell xc4
sideways
select clear

# wiring helpers on device rows

proc strip_via {name j y} { via1_at [strip_x $name $j] $y }
proc strip {layer name j y1 y2} {
    vbar $layer [strip_x $name $j] $y1 $y2 [expr {$layer eq "li" ? 0.17 : 0.23}]
}

# source strips to their own ring, on li past the padless side
proc tie {name side strips} {
    foreach j $strips {
        if {$side eq "s"} {
            strip li $name $j [ring $name s] [expr {[diff_bottom $name] + 0.1}]
        } else {
            strip li $name $j [expr {[diff_top $name] - 0.1}] [ring $name n]
        }
    }
}

# gate pads k1 to k2 on side t or b joined by one met1 bar, widened by grow
proc gates {name side k1 k2 {grow 0}} {
    set half [dev_get $name half]
    if {$side eq "t"} {
        set y1 [expr {[pad_top $name] - 0.115}]
        set y2 [expr {[pad_top $name] + 0.115 + $grow}]
    } else {
        set y1 [expr {[pad_bottom $name] - 0.115 - $grow}]
        set y2 [expr {[pad_bottom $name] + 0.115}]
    }
    rect m1 [expr {[gate_x $name $k1] - $half}] $y1 [expr {[gate_x $name $k2] + $half}] $y2
}

# a diode strip merged into the gate bar on side t or b
proc diode {name side j} {
    if {$side eq "t"} {
        strip m1 $name $j [expr {[diff_top $name] - 0.2}] [pad_top $name]
    } else {
        strip m1 $name $j [pad_bottom $name] [expr {[diff_bottom $name] + 0.2}]
    }
}

# a dummy gate k tied to its neighbouring strip j through the pad on side t or b
proc dummy {name k j side} {
    set xs [strip_x $name $j]
    set xg [gate_x $name $k]
    set xo [expr {$xs < $xg ? $xs - 0.115 : $xs + 0.115}]
    if {$side eq "t"} {
        rect m1 $xo [expr {[diff_top $name] - 0.3}] $xg [expr {[pad_top $name] + 0.115}]
    } else {
        rect m1 $xo [expr {[pad_bottom $name] - 0.115}] $xg [expr {[diff_bottom $name] + 0.3}]
    }
}

# both outer strips of a two-finger device to a met1 track at x
proc outer_strips {name x} {
    set y [dev_get $name y]
    foreach j {0 2} {
        strip_via $name $j $y
        hbar m2 [strip_x $name $j] $x $y 0.36
    }
    via1_at $x $y
}

# a stub from gate pad k on side t or b out to y
proc stub {name k side y} {
    set p [expr {$side eq "t" ? [pad_top $name] : [pad_bottom $name]}]
    vbar m1 [gate_x $name $k] $p $y [expr {min(0.8, 2 * [dev_get $name half])}]
}

# tracks and bus lines
set an_x 14.1
set ap_x [expr {2 * $X0 - $an_x}]
set x_an_join 53.2
set x_ap_join [expr {2 * $X0 - $x_an_join}]
set y_rz 33.8
set y_vdd 22.45
set y_ib 23.1
set y_vbn2 23.7
set y_vbp2 24.3
set y_vbn 24.9
set y_vbcm 25.55
set y_vss -2.4

# first-stage loads
set load_bottom_nets {vss vss an vss ap vss vbn vss ap vss an vss vss}
set load_top_nets {vss vss ap vss an vss vbn vss an vss ap vss vss}

# the strips are too short for both met2 bars: the via next to the gate bar sits
# on the strip as close as met1 spacing allows, the other on a stub past the ring.
# The bottom row's an bar lies on the output gate feed at -0.5 and shares its via,
# since a via just above that one leaves a met1 notch on the track.
set y_an(load_bottom) [expr {[dev_get load_bottom y] - 1.225}]
set y_ap(load_bottom) [expr {[dev_get load_bottom y] + 0.1}]
set y_an(load_top) [expr {[dev_get load_top y] - 0.1}]
set y_ap(load_top) [expr {[dev_get load_top y] + 1.225}]
foreach name {load_bottom load_top} side {s n} pads {t b} {
    set nets [set ${name}_nets]
    set sources {}
    for {set j 0} {$j <= 12} {incr j} {
        set net [lindex $nets $j]
        switch $net {
            vss { lappend sources $j }
            vbn { diode $name $pads $j }
            default {
                strip m1 $name $j [set y_${net}($name)] [dev_get $name y]
                strip_via $name $j [set y_${net}($name)]
            }
        }
    }
    tie $name $side $sources
    dummy $name 1 0 $pads
    dummy $name 12 12 $pads
    hbar m2 $an_x [strip_x $name [lindex [lsearch -all $nets an] end]] $y_an($name) 0.36
    hbar m2 [strip_x $name [lsearch $nets ap]] $ap_x $y_ap($name) 0.36
    via1_at $an_x $y_an($name)
    via1_at $ap_x $y_ap($name)
}
rect m1 [expr {[gate_x load_bottom 2] - [dev_get load_bottom half]}] [expr {[pad_top load_bottom] - 0.115}] \
    [expr {[gate_x load_bottom 11] + [dev_get load_bottom half]}] [expr {[pad_bottom load_top] + 0.115}]
foreach j {1 3 5 7 9 11} {
    mcon_at [strip_x load_bottom $j] 0
    vbar m1 [strip_x load_bottom $j] $y_vss 0 0.3
    via1_at [strip_x load_bottom $j] $y_vss
}

# input pair: A = xp1 (inp, an), B = xp2 (inn, ap)
set pair_top_nets {tail tail an tail ap tail ap tail an tail tail}
set pair_bottom_nets {tail tail ap tail an tail an tail ap tail tail}
set y_bar(pair_top,an) [expr {[dev_get pair_top y] + 1.84}]
set y_bar(pair_top,tail) [dev_get pair_top y]
set y_bar(pair_top,ap) [expr {[dev_get pair_top y] - 1.86}]
set y_bar(pair_bottom,ap) [expr {[dev_get pair_bottom y] + 1.9}]
set y_bar(pair_bottom,tail) [dev_get pair_bottom y]
set y_bar(pair_bottom,an) [expr {[dev_get pair_bottom y] - 1.9}]
foreach name {pair_top pair_bottom} {
    set nets [set ${name}_nets]
    for {set j 0} {$j <= 10} {incr j} {
        strip_via $name $j $y_bar($name,[lindex $nets $j])
    }
    foreach k {1 10} j {0 10} { dummy $name $k $j [expr {$name eq "pair_top" ? "t" : "b"}] }
    via1_at [ring $name w] $y_bar($name,tail)
    via1_at [ring $name e] $y_bar($name,tail)
    hbar m2 $x_an_join [strip_x $name [lindex [lsearch -all $nets an] end]] $y_bar($name,an) 0.36
    hbar m2 [strip_x $name [lsearch $nets ap]] $x_ap_join $y_bar($name,ap) 0.36
    via2_at $x_an_join $y_bar($name,an)
    via2_at $x_ap_join $y_bar($name,ap)
}
hbar m2 [ring pair_bottom w] [ring pair_bottom e] $y_bar(pair_bottom,tail) 0.36

# gate bars between the rows, the inn side the inp side turned about the pair's centre:
# inner gates on their pad bars, outer gates on a bar over their own row's ring, and
# one m2 jump each across the other net's bar
set y_inp [ring pair_top s]
set y_inn [ring pair_bottom n]
set x_inp_end [expr {$X0 + 12.5}]
set x_inn_end [expr {2 * $X0 - $x_inp_end}]
gates pair_top b 4 7
gates pair_bottom t 4 7
foreach k {2 3 8 9} { stub pair_top $k b $y_inp; stub pair_bottom $k t $y_inn }
hbar m1 [expr {[gate_x pair_top 2] - 0.4}] $x_inp_end $y_inp 0.3
hbar m1 $x_inn_end [expr {[gate_x pair_bottom 9] + 0.4}] $y_inn 0.3
foreach name {pair_bottom pair_top} k {6 5} pad {t b} y [list $y_inp $y_inn] {
    set x [gate_x $name $k]
    set y_pad [expr {$pad eq "t" ? [pad_top $name] : [pad_bottom $name]}]
    via1_at $x $y_pad
    vbar m2 $x $y_pad $y 0.32
    via1_at $x $y
}
rect nwell [expr {[ring pair_top w] - 0.265}] [ring pair_bottom n] [expr {[ring pair_top e] + 0.265}] [ring pair_top s]

# the rows' rings no longer touch, so the bottom row's tail bar joins the top one on m3
foreach x [list [ring pair_top w] [ring pair_top e]] {
    via2_at $x $y_bar(pair_bottom,tail)
    via2_at $x $y_bar(pair_top,tail)
    vbar m3 $x $y_bar(pair_bottom,tail) $y_bar(pair_top,tail) 0.38
}

# tail halves: drains on the pair's tail bar, gates on ib
foreach name {xpta xptb} {
    tie $name s {0 2 4}
    strip_via $name 1 $y_bar(pair_top,tail)
    strip_via $name 3 $y_bar(pair_top,tail)
    gates $name t 1 4
}
hbar m2 [strip_x xpta 1] [strip_x xptb 3] $y_bar(pair_top,tail) 0.36
foreach name {xpta xptb} k {2 3} x {51.8 80.2} {
    vbar m1 [gate_x $name $k] [pad_top $name] $y_ib 0.3
    via1_at [gate_x $name $k] $y_ib
    mcon_at $x [ring $name n]
    vbar m1 $x [ring $name n] $y_vdd 0.3
    via1_at $x $y_vdd
}

# bias row: xpns (vbn2), xpb (ib), xpn (vbn), xprep (vbcm)
tie bias n {1 3 5 7}
gates bias b 1 8
diode bias b 2
foreach j {1 3 5 7} {
    mcon_at [strip_x bias $j] [ring bias n]
    via1_at [strip_x bias $j] $y_vdd
    vbar m1 [strip_x bias $j] [ring bias n] $y_vdd 0.29
}
foreach j {0 2 4 6 8} y [list $y_vbn2 $y_ib $y_vbn $y_vbn $y_vbcm] {
    strip m1 bias $j [expr {[diff_top bias] - 0.2}] $y
    strip_via bias $j $y
}

# vbn reaches the load gates down the pair's centre line on m3, and its bus line runs on as
# far to the right as the bias row reaches on the left, so that the an and ap risers each cross it
set x_vbn_end [expr {2 * $X0 - [strip_x bias 4]}]
hbar m2 [strip_x bias 4] $x_vbn_end $y_vbn 0.36
via2_at $X0 $y_vbn
vbar m3 $X0 [ring load_bottom n] $y_vbn 0.3
via2_at $X0 [ring load_bottom n]
via1_at $X0 [ring load_bottom n]
set x_vbcm 34.0
set x_vbcm_up 31.3
hbar m2 $x_vbcm_up [strip_x bias 8] $y_vbcm 0.36
via1_at $x_vbcm $y_vbcm
via1_at $x_vbcm_up $y_vbcm

# bus lines
hbar m2 0.55 [mirror_x n 0.55] $y_vdd 0.5
hbar m2 [mirror_x p 4.2] [mirror_x n 4.2] $y_ib 0.36
hbar m2 -1.15 [mirror_x n -1.15] $y_vbn2 0.36
hbar m2 [mirror_x p 11.755] [mirror_x n 11.755] $y_vbp2 0.36

# class-AB stacks: xps1 diode on pmid, xps2 in its pmid well, xns1 xnps over xns2
tie xps1 n {1}
gates xps1 b 1 1
rect m1 [expr {[strip_x xps1 0] - 0.115}] [expr {[pad_bottom xps1] - 0.115}] [gate_x xps1 1] [expr {[diff_bottom xps1] + 0.2}]
mcon_at [strip_x xps1 1] [ring xps1 n]
vbar m1 [strip_x xps1 1] [ring xps1 n] $y_vdd 0.29
via1_at [strip_x xps1 1] $y_vdd
tie xps2 s {0 2}
gates xps2 t 1 2
diode xps2 t 1
vbar m1 [strip_x xps2 1] [pad_top xps2] $y_vbp2 0.3
via1_at [strip_x xps2 1] $y_vbp2
vbar m1 [gate_x xps1 1] [expr {[ring xps1 s] - 0.3}] [pad_bottom xps1] 0.3
hbar m1 [expr {[gate_x xps1 1] - 0.15}] [strip_x xps2 0] [expr {[ring xps1 s] - 0.3}] 0.3
mcon_at [strip_x xps2 0] [ring xps2 s]
vbar m1 [strip_x xps2 0] [expr {[ring xps1 s] - 0.45}] [ring xps2 s] 0.29

tie stack_bottom s {1}
gates stack_bottom t 1 2
rect m1 [expr {[strip_x stack_bottom 0] - 0.115}] [expr {[pad_top stack_bottom] - 0.115}] [expr {[strip_x stack_bottom 2] + 0.115}] [expr {[pad_top stack_bottom] + 0.115}]
diode stack_bottom t 0
strip m1 stack_top 0 [pad_top stack_bottom] [expr {[diff_bottom stack_top] + 0.2}]
strip m1 stack_top 2 [pad_top stack_bottom] [expr {[diff_bottom stack_top] + 0.2}]
gates stack_top t 1 2
diode stack_top t 1
vbar m1 [strip_x stack_top 1] [pad_top stack_top] $y_vbn2 0.3
via1_at [strip_x stack_top 1] $y_vbn2
set x_vbp2 98.6
strip m1 stack_bottom 2 [expr {[diff_bottom stack_bottom] - 0.25}] [expr {[diff_bottom stack_bottom] + 0.2}]
hbar m1 [expr {[strip_x stack_bottom 2] - 0.115}] [expr {$x_vbp2 + 0.15}] [expr {[diff_bottom stack_bottom] - 0.25}] 0.3
vbar m1 $x_vbp2 [expr {[diff_bottom stack_bottom] - 0.4}] $y_vbp2 0.3
via1_at $x_vbp2 $y_vbp2
mcon_at 95.0 [ring stack_bottom s]
mcon_at 95.0 [ring load_top n]
vbar m1 95.0 [ring load_top n] [ring stack_bottom s] 0.29

# cmfb mirror: sources and dummies on vdd, cmd drains in the gate bar
set mirror_nets {vdd vdd an vdd cmd vdd ap vdd ap vdd cmd vdd an vdd vdd}
set y_low [expr {[dev_get mirror y] - 0.6}]
set y_high [expr {[dev_get mirror y] + 0.6}]
set sources {}
for {set j 0} {$j <= 14} {incr j} {
    switch [lindex $mirror_nets $j] {
        vdd { lappend sources $j }
        cmd { diode mirror t $j }
        an { strip_via mirror $j [expr {$j < 7 ? $y_low : $y_high}] }
        ap { strip_via mirror $j [expr {$j < 7 ? $y_high : $y_low}] }
    }
}
tie mirror s $sources
dummy mirror 1 0 t
dummy mirror 14 14 t
gates mirror t 2 13

# the an and ap bars swap heights at the centre, an on m2 and ap over it on m3, so that
# each lies half near the bias lines below and half near the cmfb row above; both end
# on their risers at the lower height
set x_twist_an [expr {$X0 - 0.5}]
set x_twist_left [expr {$X0 - 1.5}]
set x_twist_right [expr {$X0 + 1.5}]
hbar m2 [strip_x mirror 2] $x_twist_an $y_low 0.36
vbar m2 $x_twist_an $y_low $y_high 0.36
hbar m2 $x_twist_an [strip_x mirror 12] $y_high 0.36
hbar m2 [strip_x mirror 2] $x_twist_left $y_high 0.36
via2_at $x_twist_left $y_high
hbar m3 $x_twist_left [expr {$x_twist_right + 0.15}] $y_high 0.3
vbar m3 $x_twist_right $y_low $y_high 0.3
via2_at $x_twist_right $y_low
hbar m2 $x_twist_right [strip_x mirror 12] $y_low 0.36
via2_at $x_an_join $y_low
via2_at $x_ap_join $y_low

# first-stage outputs: the pair and mirror bars meet on an m3 riser beside the pair, which
# reaches its track through the nulling resistor's feed, clear of the bias row and the stacks
foreach x [list $x_an_join $x_ap_join] {
    vbar m3 $x $y_bar(pair_bottom,an) $y_rz 0.3
    via2_at $x $y_rz
}
foreach x {39.0 93.0} {
    mcon_at $x [ring mirror s]
    vbar m1 $x $y_vdd [ring mirror s] 0.3
    via1_at $x $y_vdd
}

# cmfb nfet and replica: cmd drains down into the mirror's gate bar
tie xnc s {1 3 5 7 9}
foreach j {4 6 8} { strip m1 xnc $j [pad_top mirror] [expr {[diff_bottom xnc] + 0.2}] }
gates xnc t 1 3
diode xnc t 0
diode xnc t 2
rect m1 [expr {[strip_x xnc 0] - 0.115}] [expr {[pad_top xnc] - 0.115}] [gate_x xnc 1] [expr {[pad_top xnc] + 0.115}]
gates xnc t 4 9
set y_ctrl [pad_top xnc]
vbar m1 $x_vbcm $y_vbcm $y_ctrl 0.3
hbar m1 [expr {$x_vbcm - 0.15}] [strip_x xnc 0] $y_ctrl 0.3
via1_at [expr {[gate_x xnc 4] - 1.0}] $y_ctrl
set x_vss_up 102.5
mcon_at $x_vss_up [ring load_top n]
vbar m1 $x_vss_up [ring load_top n] 31.0 0.3
hbar m1 [ring xnc e] [expr {$x_vss_up + 0.15}] 31.0 0.3
mcon_at [ring xnc e] 31.0

# outputs and floating sources, the n side mirrored
foreach side {p n} {
    set x_out [mirror_x $side -0.2]
    set x_bias [mirror_x $side -1.0]
    set x_b [mirror_x $side 8.95]
    set y_gate -0.5
    set y_vbn2_low -1.1
    set track [expr {$side eq "p" ? $an_x : $ap_x}]

    # push-pull drains to the output track
    foreach name [list xn$side xp$side] {
        foreach j {0 2 4} { strip_via $name $j [dev_get $name y] }
        hbar m2 $x_out [strip_x $name 0] [dev_get $name y] 0.36
        hbar m2 $x_out [strip_x $name 4] [dev_get $name y] 0.36
        via1_at $x_out [dev_get $name y]
    }
    tie xn$side n {1 3 5}
    tie xp$side n {1 3 5}
    vbar m1 $x_out [dev_get xn$side y] 36.5 0.3

    # output nfet gate from below
    gates xn$side b 1 5
    set x_stub [mirror_x $side 7.0]
    vbar m1 $x_stub $y_gate [pad_bottom xn$side] 0.3
    via1_at $x_stub $y_gate
    hbar m2 $x_stub $track $y_gate 0.36
    via1_at $track $y_gate

    # floating nfet: source on the track, drain up to bn, gate from the bias line below
    outer_strips xfn$side $track
    gates xfn$side b 1 2
    set x_g [dev_get xfn$side x]
    vbar m1 $x_g $y_vbn2_low [pad_bottom xfn$side] 0.3
    via1_at $x_g $y_vbn2_low
    hbar m2 $x_bias $x_g $y_vbn2_low 0.36
    vbar m2 $x_bias $y_vbn2_low $y_vbn2 0.36
    via1_at $x_bias $y_vbn2

    # bn: output pfet gates, floating pfet source and well, floating nfet drain
    gates xp$side b 1 5 0.45
    rect m1 [gate_x xp$side 5] 4.45 [strip_x xfp$side 1] 4.75
    if {$side eq "n"} { rect m1 [gate_x xp$side 1] 4.45 [strip_x xfp$side 1] 4.75 }
    strip m1 xfn$side 1 [expr {[diff_top xfn$side] - 0.2}] 4.6
    strip m1 xfp$side 1 4.6 [expr {[diff_bottom xfp$side] + 0.2}]
    mcon_at [strip_x xfp$side 1] [ring xfp$side s]
    tie xfp$side s {1}

    # floating pfet: drain on the track, gate up to vbp2
    outer_strips xfp$side $track
    gates xfp$side t 1 2
    vbar m1 [dev_get xfp$side x] [pad_top xfp$side] $y_vbp2 0.3
    via1_at [dev_get xfp$side x] $y_vbp2

    # floating-source bias pfet: drain to bn down the gap, gate up to ib
    tie xpf$side s {0 2}
    set y_d [dev_get xpf$side y]
    strip_via xpf$side 1 $y_d
    hbar m2 [strip_x xpf$side 1] $x_b $y_d 0.36
    vbar m2 $x_b 4.6 $y_d 0.36
    via1_at $x_b 4.6
    gates xpf$side t 1 2
    vbar m1 [dev_get xpf$side x] [pad_top xpf$side] $y_ib 0.3
    via1_at [dev_get xpf$side x] $y_ib

    # supplies
    set x_vdd [mirror_x $side 0.7]
    vbar m1 $x_vdd [ring xp$side n] $y_vdd 0.3
    via1_at $x_vdd $y_vdd
    mcon_at [mirror_x $side 1.6] [ring xpf$side n]
    hbar m1 $x_vdd [mirror_x $side 1.6] [ring xpf$side n] 0.29
    mcon_at [mirror_x $side 10.2] 0
    foreach x [list [ring xn$side [expr {$side eq "p" ? "w" : "e"}]] [mirror_x $side 10.2]] y {0.8 0.1} {
        vbar m1 $x $y_vss $y 0.3
        via1_at $x $y_vss
    }
}
hbar m2 0.4 [mirror_x n 0.4] $y_vss 0.5
vbar m1 $an_x -0.5 34.5 0.3
vbar m1 $ap_x -0.5 34.5 0.3

# nulling resistors: an and ap below, zp and zn through a via stack to the top plates
foreach name {xrza xrzb} side {p n} {
    set x [mirror_x $side [expr {$X0 - 0.74}]]
    set edge [mirror_x $side [expr {$X0 - 1.48}]]
    set track [expr {$side eq "p" ? $an_x : $ap_x}]
    vbar m1 $x $y_rz 36.0 0.3
    via1_at $x $y_rz
    hbar m2 $x $track $y_rz 0.36
    via1_at $track $y_rz
    foreach y {33.56 35.0 75.29} { mcon_at $edge $y }
    vbar m1 $edge 33.56 35.0 0.29
    via1_at $x 73.6
    via2_at $x 73.6
    via3_at $x 73.6
    square m3 $x 73.6 0.26
    set plate [mirror_x $side [expr {$X0 - 4.0}]]
    hbar m4 $x $plate 73.6 0.5
    vbar m4 $plate 64.8 73.6 0.5
}

# miller capacitor bottom plates from the output tracks
foreach side {p n} {
    set x_out [mirror_x $side -0.2]
    set x_plate [mirror_x $side 33.1]
    via1_at $x_out 36.5
    hbar m2 $x_out $x_plate 36.5 0.36
    via2_at $x_plate 36.5
}

# dcmfb capacitors: c1 and c2 tops on ctrl above, bottoms to senp and senn below
set y_top 91.0
set y_senp 77.4
set y_senn 76.7
set y_vss_top 78.2
for {set n 1} {$n <= 6} {incr n} {
    set u [expr {$X0 + 13.0 * ($n - 3.5)}]
    rect m4 [expr {$u - 3.0}] 88.8 [expr {$u + 3.0}] $y_top
    set y [expr {$n % 2 ? $y_senp : $y_senn}]
    vbar m3 $u [expr {$y - 0.2}] 79.3 0.6
    via2_at $u $y
}
hbar m4 11.5 [mirror_x n 11.5] $y_top 0.6
hbar m2 22.9 [expr {$X0 + 13.0 * 1.5}] $y_senp 0.36
hbar m2 [expr {$X0 - 13.0 * 1.5}] [mirror_x n 22.9] $y_senn 0.36
hbar m1 17.46 [mirror_x n 17.46] $y_vss_top 0.3
foreach x [list [expr {$X0 - 1.48}] [expr {$X0 + 1.48}]] {
    vbar m1 $x 75.29 $y_vss_top 0.29
}

# cmfb bus: clocks, vcmo and vbcm to both switch groups
set y_cks 66.2
set y_cksb 66.8
set y_ckt 67.4
set y_cktb 68.0
set y_vcmo 68.6
set y_bus_vbcm 69.2
foreach net {cks cksb ckt cktb vcmo} {
    hbar m2 17.5 [mirror_x n 17.5] [set y_$net] 0.36
}
hbar m2 17.5 [mirror_x n 17.5] $y_bus_vbcm 0.36
vbar m1 $x_vbcm_up $y_vbcm $y_bus_vbcm 0.3
via1_at $x_vbcm_up $y_bus_vbcm
set y_ctrl_local 72.0
set y_cb 72.6
set y_ca 73.2
set y_vcmo_local 73.8
set x_ctrl 11.8
set x_cb 12.9

# ctrl crosses both tracks and rises on both sides, so that an and ap see it alike
hbar m2 $x_ctrl [mirror_x n $x_ctrl] $y_ctrl 0.36
foreach side {p n} {
    set x [mirror_x $side $x_ctrl]
    via1_at $x $y_ctrl
    vbar m1 $x $y_ctrl $y_ctrl_local 0.3
    via1_at $x $y_ctrl_local
}

# switch groups, the c4 group mirrored: strips up to local lines, gates down to the bus
foreach side {p n} c {3 4} {
    set sw [list t${c}bn {ctrl cb} ckt s${c}bn {cb vbcm} cks s${c}an {vcmo ca} cks \
        t${c}an {ca sen} ckt t${c}ap {sen ca} cktb s${c}ap {ca vcmo} cksb]
    array unset at
    foreach {name nets gate} $sw {
        set name x$name
        foreach j {0 1} {
            set net [lindex $nets [expr {$side eq "p" ? $j : 1 - $j}]]
            set y [dict get [list ctrl $y_ctrl_local cb $y_cb vbcm $y_ca ca $y_ca \
                vcmo $y_vcmo_local sen [expr {$side eq "p" ? $y_senp : $y_senn}]] $net]
            strip m1 $name $j [expr {[diff_top $name] - 0.1}] $y
            strip_via $name $j $y
            lappend at($net) [strip_x $name $j]
        }
        set x [dev_get $name x]
        vbar m1 $x [set y_$gate] [pad_bottom $name] [expr {2 * [dev_get $name half]}]
        via1_at $x [set y_$gate]
    }
    lappend at(ctrl) [mirror_x $side $x_ctrl]
    lappend at(cb) [mirror_x $side $x_cb]
    set x_vbcm_riser [mirror_x $side 20.77]
    set x_vcmo_riser [mirror_x $side 24.2]
    lappend at(vbcm) $x_vbcm_riser
    lappend at(vcmo) $x_vcmo_riser
    foreach net {ctrl cb vbcm ca vcmo} y [list $y_ctrl_local $y_cb $y_ca $y_ca $y_vcmo_local] {
        set xs [lsort -real $at($net)]
        hbar m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y 0.36
    }
    foreach x [list $x_vbcm_riser $x_vcmo_riser] y1 [list $y_bus_vbcm $y_vcmo] y2 [list $y_ca $y_vcmo_local] {
        vbar m1 $x $y1 $y2 0.3
        via1_at $x $y1
        via1_at $x $y2
    }

    # ctrl from the top bar, cb from the c3 or c4 top plate, ca from its bottom plate
    set x [mirror_x $side $x_ctrl]
    via3_at $x $y_top
    square m3 $x $y_top 0.26
    vbar m3 $x $y_ctrl_local $y_top 0.3
    via2_at $x $y_ctrl_local
    set x [mirror_x $side $x_cb]
    set u [mirror_x $side [expr {$X0 - 13.0 * 3.5 + 3.5}]]
    hbar m4 $x [mirror_x $side [expr {$X0 - 13.0 * 3.5 - 5.0}]] 84.2 0.6
    via3_at $x 84.2
    vbar m3 $x $y_cb 84.2 0.3
    via2_at $x $y_cb
    vbar m3 $u $y_ca 79.3 0.6
    via2_at $u $y_ca

    # supplies: nfet rings to the vss line, pfet wells to a vdd riser
    set x [mirror_x $side 17.61]
    mcon_at $x [dev_get xt${c}bn y]
    vbar m1 $x [dev_get xt${c}bn y] $y_vss_top 0.29
    set x [mirror_x $side 28.09]
    set x_vdd [expr {$side eq "p" ? 30.5 : 103.3}]
    mcon_at $x [dev_get xs${c}ap y]
    hbar m1 $x $x_vdd [dev_get xs${c}ap y] 0.29
    vbar m1 $x_vdd $y_vdd [dev_get xs${c}ap y] 0.3
    via1_at $x_vdd $y_vdd
}

# ports in the subcircuit's order, then the inner nets that benches reach
set pins [list \
    inp m1 [expr {$x_inp_end - 0.2}] $y_inp \
    inn m1 [expr {$x_inn_end + 0.2}] $y_inn \
    outp m1 [mirror_x p -0.2] 12.0 \
    outn m1 [mirror_x n -0.2] 12.0 \
    senp m2 40.0 $y_senp \
    senn m2 92.0 $y_senn \
    ib m2 60.0 $y_ib \
    vcmo m2 60.0 $y_vcmo \
    cks m2 60.0 $y_cks \
    cksb m2 60.0 $y_cksb \
    ckt m2 60.0 $y_ckt \
    cktb m2 60.0 $y_cktb \
    vdd m2 60.0 $y_vdd \
    vss m2 60.0 $y_vss]
set index 0
foreach {net layer x y} $pins { name_net $net $layer $x $y [incr index] }

foreach {net layer x y} [list \
    an m2 40.0 $y_rz \
    ap m2 92.0 $y_rz \
    bn m1 [dev_get xpp x] 4.6 \
    bp m1 [dev_get xpn x] 4.6 \
    tail m2 [expr {[ring pair_top w] - 0.6}] $y_bar(pair_top,tail) \
    vbn m1 [gate_x load_bottom 6] [ring load_bottom n] \
    vbn2 m2 60.0 $y_vbn2 \
    vbp2 m2 60.0 $y_vbp2 \
    nmid m1 [gate_x stack_bottom 1] [pad_top stack_bottom] \
    pmid m1 [expr {[gate_x xps1 1] + 1.5}] [expr {[ring xps1 s] - 0.3}] \
    cmd m1 [gate_x mirror 7] [pad_top mirror] \
    ctrl m2 40.0 $y_ctrl \
    vbcm m2 37.0 $y_vbcm \
    zp m4 [mirror_x p [expr {$X0 - 4.0}]] 70.0 \
    zn m4 [mirror_x n [expr {$X0 - 4.0}]] 70.0 \
    c3a m2 25.5 $y_ca \
    c4a m2 [mirror_x n 25.5] $y_ca \
    c3b m2 [expr {$x_cb + 1.0}] $y_cb \
    c4b m2 [mirror_x n [expr {$x_cb + 1.0}]] $y_cb] {
    name_net $net $layer $x $y
}

select top cell
writeall force
gds write ota.gds
quit -noprompt
