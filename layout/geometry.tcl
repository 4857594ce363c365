# geometry helpers, all in um

proc internal {v} { expr {round($v * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc square {layer x y a} { rect $layer [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}] }

proc mcon_at {x y} { square li $x $y 0.085; square m1 $x $y 0.145; square mcon $x $y 0.085 }
proc via1_at {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2_at {x y} { square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14 }
proc via3_at {x y} { square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16 }
proc via4_at {x y} { square m4 $x $y 0.6; square m5 $x $y 0.8; square via4 $x $y 0.6 }

proc name_net {net layer x y {index 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    if {$index} { port make $index }
}

# devices: a kit generator call, placed by its origin

proc place {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set cell [instance list celldef $name]
    set fixed [cellname list property $cell FIXED_BBOX]
    select cell $name
    set b [box values]
    move to [expr {[internal $x] + [lindex $fixed 0] + [lindex $b 0]}] \
        [expr {[internal $y] + [lindex $fixed 1] + [lindex $b 1]}]
    select clear
    return $fixed
}
