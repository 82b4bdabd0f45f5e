crashbackups stop
drc off
units microns

# drawing
proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# via stack from metal$low to metal$high, upper pads grown by $grow
proc stack {low high x1 y1 x2 y2 {grow 0.06}} {
    for {set m $low} {$m <= $high} {incr m} {
        set g [expr {$m == $low ? 0 : $grow}]
        rect metal$m [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    for {set v $low} {$v < $high} {incr v} {
        rect via$v $x1 $y1 $x2 $y2
    }
}

# metal2 and metal3 joined by a via2 array
proc plate {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {min($x1, $x2) + 0.06}] [expr {min($y1, $y2) + 0.06}] \
        [expr {max($x1, $x2) - 0.06}] [expr {max($y1, $y2) - 0.06}]
}

# New devices are parked apart, because Magic refuses a copy on top of an equal one.
set parked 0
proc place {name device params {ops {}}} {
    incr ::parked
    box [expr {500 + 40 * $::parked}]um 500um [expr {500 + 40 * $::parked}]um 500um
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    foreach op $ops {eval $op}
    return [box values]
}

proc put {name x y} {
    select cell $name
    move to [snap $x]um [snap $y]um
    return [box values]
}

# npn13G2 by its own origin, since Magic's outline of the read cell differs from the GDS one
proc place_npn {name cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select cell $name
    return [box values]
}

proc pin {label} {
    box -1000um -1000um -1000um -1000um
    findlabel $label
    set at [lrange [box values] 0 1]
    if {[lindex $at 0] == -1000} {error "no label $label"}
    return $at
}

proc width {bbox} {return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]}
proc height {bbox} {return [expr {[lindex $bbox 3] - [lindex $bbox 1]}]}

# mos strips, drains at even places
proc strips {name nf} {
    lassign [pin $name/D[expr {$nf == 1 ? "" : 0}]] x0 y0
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x0 + $i * 0.51}]}
    return $xs
}

# head and foot of a column of m rppd units
proc ends {name units} {
    if {$units == 1} {return [list $name/R1 $name/R2]}
    return [list $name/R1_[expr {$units - 1}] $name/R2_0]
}

# rppd contact up to metal$high
proc contact_up {label high {half 1.3}} {
    lassign [pin $label] x y
    rect metal2 [expr {$x - $half - 0.06}] [expr {$y - 0.2}] [expr {$x + $half + 0.06}] [expr {$y + 0.2}]
    stack 2 $high [expr {$x - $half}] [expr {$y - 0.12}] [expr {$x + $half}] [expr {$y + 0.12}]
    return [list $x $y]
}

# rhigh contact up to metal2
proc rhigh_up {label} {
    lassign [pin $label] x y
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    stack 1 2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return [list $x $y]
}

# upper gate bar out past the outer strip on $side (-1 or 1)
proc gate_out {name nf side} {
    set xs [strips $name $nf]
    lassign [pin $name/G] gx gy
    set edge [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
    set xe [expr {$edge + $side * 0.65}]
    set xi [expr {$xe - $side * 0.3}]
    rect metal1 [expr {$side < 0 ? [lindex $xs end] : [lindex $xs 0]}] [expr {$gy - 0.08}] $xe [expr {$gy + 0.08}]
    rect metal1 $xi [expr {$gy - 0.08}] $xe [expr {$gy + 0.22}]
    set xc [expr {$xe - $side * 0.15}]
    stack 1 2 [expr {$xc - 0.1}] [expr {$gy - 0.03}] [expr {$xc + 0.1}] [expr {$gy + 0.17}]
    return [list $xc [expr {$gy + 0.07}]]
}

proc wire {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# npn13G2 cells from gds_steps.py, kept as read
gds readonly true
gds read npn.gds

set rppd_unit {w 3 l 0.645 bar 0}
set mos {l 0.13 conn_gates 1 viagate 0}
set bar_low 2.45
set bar_high 2.85
set arm_low 3.4

# shunt arms from the port: name, kind, rppd units in series, cmim side, switch finger
# width, fingers, gate rhigh length, side of the column that faces the arm's node
set arms {
    a8i pi   1 7.6  2.3   2 5.3  -1
    a8o pi   1 7.6  2.3   2 5.3   1
    a4i pi   2 4.2  1.36  2 9.0  -1
    a4o pi   2 4.2  1.36  2 9.0   1
    a2i pi   4 2.2  3.425 2 5.1  -1
    a2o pi   4 2.2  3.425 2 5.1   1
    a1  step 1 14.0 2.1   2 6.0  -1
    ap5 step 2 8.0  3.0   1 14.0 -1
}

# series branches: name, rppd units in parallel, switch finger width, fingers, gate rhigh length, arms below
set series {
    s8 1 6.6   4 1.0 {a8i a8o}
    s4 2 9.26  4 1.0 {a4i a4o}
    s2 3 8.275 2 2.1 {a2i a2o}
}

# p half, mirrored into the n half below

cellname create half
load half

# arm zone height
set arm_top $arm_low
set dc [place dc rppd {w 0.5 l 9.45 bar 0}]
set arm_top [expr {max($arm_top, $arm_low + [height $dc])}]
foreach {name kind units cap width nf rlength side} $arms {
    set chain [place ${name}_r rppd [concat $rppd_unit m $units]]
    set arm_top [expr {max($arm_top, $arm_low + [height $chain])}]
}
# slot for a shunt gate rhigh beside each chain
set gate_box [place probe_g rhigh {w 0.5 l 1.0 bar 0 vias 0}]
set slot [expr {[width $gate_box] + 0.3}]
select cell probe_g
delete

# arm columns, chains top aligned

set x 0.5
set dc [put dc $x [expr {$arm_top - [height $dc]}]]
set x [expr {[lindex $dc 2] + 0.5}]
set mim_right 0
foreach {name kind units cap width nf rlength side} $arms {
    if {$name in {a4i a2i}} {set x [expr {$x + 1.6}]}
    if {$name eq "a1"} {set x [expr {$x + 0.8}]}
    set ahead 0
    if {$kind eq "step"} {
        set dc_box [place ${name}_dc rhigh {w 0.5 l 2.0 bar 0 vias 0}]
        set ahead [expr {[width $dc_box] + 0.3}]
    }
    if {$side > 0} {set ahead [expr {$ahead + $slot}]}

    # the column widens where its cmim is wider than the chain
    set mim [place ${name}_c cap_cmim [list w $cap l $cap]]
    select cell ${name}_r
    set centre [expr {$x + $ahead + [width [box values]] / 2}]
    set x [expr {$x + max(0, $mim_right + 0.6 + [width $mim] / 2 - $centre)}]
    set left $x
    set x [expr {$x + $ahead - ($side > 0 ? $slot : 0)}]
    if {$side > 0} {
        set slot_x($name) [expr {$x + $slot / 2 - 0.15}]
        set x [expr {$x + $slot}]
    }
    select cell ${name}_r
    set chain [put ${name}_r $x [expr {$arm_top - [height [box values]]}]]
    set arm_x($name) [expr {($x + [lindex $chain 2]) / 2}]
    set x [expr {[lindex $chain 2] + 0.3}]
    if {$side < 0} {
        set slot_x($name) [expr {$x + $slot / 2 - 0.15}]
        set x [expr {$x + $slot}]
    }
    set arm_left($name) $left
    set arm_right($name) $x
    if {$kind eq "step"} {
        lassign [ends ${name}_r $units] top_pin low_pin
        put ${name}_dc $left 0
        put ${name}_dc $left [expr {[lindex [pin $low_pin] 1] - [lindex [pin ${name}_dc/R1] 1]}]
    }

    # cmim over the chain
    set mim [put ${name}_c [expr {$arm_x($name) - [width $mim] / 2}] [expr {$arm_top - [height $mim]}]]
    set mim_low($name) [lindex $mim 1]
    set mim_right [lindex $mim 2]
}
set amp_left [expr {max($x, $mim_right) + 0.5}]

# rf line above the arms
set landing [expr {$arm_top + 0.3}]
set line [expr {$landing + 1.26 + 0.3 + 1.17 + 0.1}]
set line_low [expr {$line - 0.76}]
set line_high [expr {$line + 0.76}]

foreach {name units width nf rlength below} $series {
    lassign $below in out
    set cx [expr {($arm_left($in) + $arm_right($out)) / 2}]
    set sw [place ${name}_m sg13_lv_nmos [concat $mos w $width nf $nf] {{rotate 90}}]
    set sw [put ${name}_m [expr {$cx - [width $sw] / 2}] [expr {$line - [height $sw] / 2}]]
    set half [expr {$width / 2}]

    # drains into the in stub, sources into the out stub
    lassign [pin ${name}_m/D0] dx dy
    set step [expr {$nf == 1 ? -0.51 : [lindex [pin ${name}_m/S1] 1] - $dy}]
    set strip_low [expr {$dy + $nf * $step - 0.1}]
    set strip_high [expr {$dy + 0.1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set y [expr {$dy + $i * $step}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$cx - $half - 0.3}] [expr {$y - 0.1}] [expr {$cx - $half + 0.1}] [expr {$y + 0.1}]
        } else {
            rect metal2 [expr {$cx + $half - 0.1}] [expr {$y - 0.1}] [expr {$cx + $half + 0.3}] [expr {$y + 0.1}]
        }
    }
    set in_x($name) [expr {$arm_x($in) - 0.6}]
    set out_x($name) [expr {$arm_x($out) + 0.6}]
    plate $in_x($name) [expr {min($strip_low, $line_low)}] [expr {$cx - $half - 0.2}] [expr {max($strip_high, $line_high)}]
    plate [expr {$cx + $half + 0.2}] [expr {min($strip_low, $line_low)}] $out_x($name) [expr {max($strip_high, $line_high)}]

    # gate tap up to metal4
    lassign [pin ${name}_m/G] gx gy
    set tap [expr {max($strip_high, $line_high) + 0.6}]
    rect metal1 [expr {$gx - 0.08}] [expr {$dy - 0.255}] [expr {$gx + 0.08}] $tap
    rect metal1 [expr {$gx - 0.15}] [expr {$tap - 0.25}] [expr {$gx + 0.15}] [expr {$tap + 0.25}]
    stack 1 4 [expr {$gx - 0.1}] [expr {$tap - 0.2}] [expr {$gx + 0.1}] [expr {$tap + 0.2}]

    # rppd units above, on risers from the stubs
    set res [place ${name}_r rppd [concat $rppd_unit nx $units] {{rotate 90}}]
    set res [put ${name}_r [expr {$cx - [width $res] / 2}] [expr {$tap + 0.5}]]
    set riser_in [expr {$in_x($name) + 0.5}]
    set riser_out [expr {max($out_x($name) - 0.5, $gx + 0.9)}]
    set res_top 0
    for {set i 0} {$i < $units} {incr i} {
        set tag [expr {$units == 1 ? "" : "_$i"}]
        lassign [pin ${name}_r/R2$tag] lx ly
        rect metal2 [expr {$riser_in - 0.5}] [expr {$ly - 1.3}] [expr {$lx + 0.1}] [expr {$ly + 1.3}]
        plate [expr {$riser_in - 0.5}] [expr {$ly - 1.3}] [expr {$riser_in + 0.5}] [expr {$ly + 1.3}]
        lassign [pin ${name}_r/R1$tag] lx ly
        rect metal2 [expr {$lx - 0.1}] [expr {$ly - 1.3}] [expr {$riser_out + 0.5}] [expr {$ly + 1.3}]
        plate [expr {$riser_out - 0.5}] [expr {$ly - 1.3}] [expr {$riser_out + 0.5}] [expr {$ly + 1.3}]
        set res_top [expr {max($res_top, $ly + 1.3)}]
    }
    rect metal3 [expr {$riser_in - 0.5}] $line [expr {$riser_in + 0.5}] $res_top
    rect metal3 [expr {$riser_out - 0.5}] $line [expr {$riser_out + 0.5}] $res_top
    if {$riser_out + 0.5 > $out_x($name)} {
        plate [expr {$cx + $half + 0.2}] $line_low [expr {$riser_out + 0.5}] $line_high
    }

    # gate rhigh, its far end to the b strap
    set gate [place ${name}_g rhigh [list w 0.5 l $rlength bar 0 vias 0]]
    put ${name}_g [expr {$gx - [width $gate] / 2}] [expr {[lindex $res 3] + 0.3}]
    lassign [rhigh_up ${name}_g/R2] rx ry
    stack 2 4 [expr {$rx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$ry + 0.2}]
    rect metal4 [expr {$gx - 0.2}] $tap [expr {$gx + 0.2}] $ry
    lassign [rhigh_up ${name}_g/R1] rx ry
    wire metal2 0.3 [list $rx $ry $cx $ry]
    stack 2 4 [expr {$cx - 0.2}] [expr {$ry - 0.2}] [expr {$cx + 0.2}] [expr {$ry + 0.2}]
    set strap_x($name) $cx
    set gate_y($name) $ry
    set out_edge($name) [expr {max($out_x($name), $riser_out + 0.5)}]
    select cell ${name}_g
    set top_y($name) [lindex [box values] 3]
}

# node lines
plate 0 $line_low $in_x(s8) $line_high
plate $out_x(s8) $line_low $in_x(s4) $line_high
plate $out_x(s4) $line_low $in_x(s2) $line_high

# the output node leaves the last branch on TopMetal1
set bus [expr {$out_edge(s2) + 0.3}]
plate $out_x(s2) $line_low $bus $line_high
stack 3 6 $bus [expr {$line - 1.3}] [expr {$bus + 3.8}] [expr {$line + 1.3}] 0
set out_arms {a2o a1 ap5}

# arm heads to the line
proc drop {x y} {
    rect metal3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $::line
}
proc landing {x} {
    set y $::landing
    rect metal6 [expr {$x - 1.25}] [expr {$y - 1.5}] [expr {$x + 1.25}] [expr {$y + 1.5}]
    stack 3 6 [expr {$x - 1.05}] $y [expr {$x + 1.05}] [expr {$y + 1.26}] 0
    rect metal3 [expr {$x - 1.05}] $y [expr {$x + 1.05}] $::line
}

lassign [contact_up dc/R1 3 0.12] cx cy
drop $cx [expr {$cy - 0.18}]
lassign [pin dc/R2] cx cy
rect metal2 [expr {$cx - 0.2}] 0 [expr {$cx + 0.2}] $cy
stack 2 3 [expr {$cx - 0.2}] 0.12 [expr {$cx + 0.2}] 0.4

foreach {name kind units cap width nf rlength side} $arms {
    lassign [ends ${name}_r $units] top_pin low_pin
    if {$name in $out_arms} {
        rect metal6 [expr {$arm_x($name) - 1.25}] [expr {$landing - 1.5}] [expr {$arm_x($name) + 1.25}] $line
    } else {
        landing $arm_x($name)
    }

    # cmim bottom plate to the chain
    if {$kind eq "pi"} {
        lassign [contact_up $top_pin 3] cx cy
        drop $cx [expr {$cy - 0.18}]
        lassign [contact_up $low_pin 5] cx cy
    } else {
        lassign [contact_up $top_pin 5] cx cy
    }
    if {$cy < $mim_low($name) + 0.3} {
        rect metal5 [expr {$cx - 0.5}] [expr {$cy - 0.18}] [expr {$cx + 0.5}] [expr {$mim_low($name) + 0.3}]
    }

    # chain units in series
    for {set i 1} {$i < $units} {incr i} {
        lassign [pin ${name}_r/R2_$i] ux uy
        lassign [pin ${name}_r/R1_[expr {$i - 1}]] lx ly
        rect metal2 [expr {$ux - 1.43}] $ly [expr {$ux + 1.43}] $uy
    }

    # chain foot to the switch bar
    lassign [pin $low_pin] cx cy
    rect metal2 [expr {$cx - 0.25}] $bar_low [expr {$cx + 0.25}] $cy

    # dc rhigh to the vss rail
    if {$kind eq "step"} {
        lassign [rhigh_up ${name}_dc/R1] rx ry
        wire metal2 0.3 [list $rx $ry $cx $ry]
        lassign [rhigh_up ${name}_dc/R2] rx ry
        rect metal2 [expr {$rx - 0.2}] 0 [expr {$rx + 0.2}] $ry
        stack 2 3 [expr {$rx - 0.2}] 0.12 [expr {$rx + 0.2}] 0.4
    }
}

# amplifier half

# input cmim on the line
set c1 [place amp_c1 cap_cmim {w 13 l 13}]
set stopper 18
set r1 [place amp_r rppd [list w $stopper l 0.5 bar 0]]
set head [expr {$stopper / 2 - 0.2}]
set column [expr {$amp_left + 2.2 + max([width $c1], [width $r1]) / 2}]
set c1 [put amp_c1 [expr {$column - [width $c1] / 2}] [expr {$line - [height $c1] / 2}]]
rect metal6 [expr {min($bus - 0.3, $arm_x(a2o) - 1.25)}] [expr {$line - 1.5}] $column [expr {$line + 1.5}]

# base rppd under it
set r1 [put amp_r [expr {$column - [width $r1] / 2}] [expr {[lindex $c1 1] - 0.3 - [height $r1]}]]
lassign [contact_up amp_r/R1 5 $head] bpx bpy
rect metal5 [expr {$column - $head - 0.06}] [expr {$bpy - 0.18}] [expr {$column + $head + 0.06}] [expr {[lindex $c1 1] + 0.3}]

# neutralising cmim, its bottom plate and the base node down to the centre
set c5 [place amp_c5 cap_cmim {w 3.3 l 3.3}]
set c5 [put amp_c5 [expr {[lindex $r1 0] + 0.3}] [expr {[lindex $r1 1] - 0.3 - [height $c5]}]]
set cross_a [expr {([lindex $c5 0] + [lindex $c5 2]) / 2}]
set cross_b [expr {[lindex $r1 2] - 2.5}]
set cross_y 1.5
stack 4 5 [expr {$cross_a - 0.3}] [expr {[lindex $c5 1] + 0.1}] [expr {$cross_a + 0.3}] [expr {[lindex $c5 1] + 0.45}]
rect metal4 [expr {$cross_a - 0.3}] $cross_y [expr {$cross_a + 0.3}] [expr {[lindex $c5 1] + 0.45}]
rect metal4 [expr {$cross_b - 0.3}] $cross_y [expr {$cross_b + 0.3}] $bpy

# npn13G2 beside the column, emitters along the centre line
set ox [snap [expr {[lindex $r1 2] + 0.8 + 3.35}]]
set oy 3.93
set q1 [place_npn amp_q npn13G2_10 $ox $oy]
set q_left [expr {$ox - 0.975}]
set q_right [expr {$ox + 17.625}]

# The npn cell's emitter metal2 runs from -0.785 to +0.77 um about its origin, and both it
# and the strips beside it are wider than 0.39 um: they keep 0.24 um apart (M2.e) with 5 nm spare.
set e2_low [expr {$oy - 0.785 - 0.245}]
set e2_high [expr {$oy + 0.77 + 0.245}]

# base strip fed from the rppd foot
rect metal1 $q_left [expr {$oy - 1.55}] $q_right [expr {$oy - 1.02}]
rect via1 [expr {$q_left + 0.2}] [expr {$oy - 1.45}] [expr {$q_right - 0.2}] [expr {$oy - 1.12}]
rect metal2 $q_left [expr {$oy - 1.55}] $q_right $e2_low
lassign [pin amp_r/R2] rx ry
set feed [expr {[lindex $r1 2] - 0.8}]
rect metal2 [expr {$rx - $head - 0.1}] [expr {$ry - 0.2}] [expr {$feed + 0.5}] [expr {$ry + 0.2}]
rect metal2 [expr {$feed - 0.5}] [expr {$oy - 1.55}] [expr {$feed + 0.5}] [expr {$ry + 0.2}]
rect metal2 $feed [expr {$oy - 1.55}] $q_left $e2_low

# emitter to the vss rail
rect via2 [expr {$ox - 0.8}] [expr {$oy - 0.7}] [expr {$ox + 17.45}] [expr {$oy + 0.68}]
rect metal3 [expr {$ox - 0.925}] 0 [expr {$ox + 17.575}] [expr {$oy + 0.74}]

# collector up to the output cmim
rect metal1 [expr {$ox - 0.925}] [expr {$oy + 1.02}] [expr {$ox + 17.575}] [expr {$oy + 1.75}]
rect via1 [expr {$ox - 0.7}] [expr {$oy + 1.15}] [expr {$ox + 17.35}] [expr {$oy + 1.62}]
plate [expr {$ox - 0.925}] $e2_high [expr {$ox + 17.575}] [expr {$oy + 2.5}]
rect metal3 [expr {$ox - 0.925}] [expr {$oy + 0.99}] [expr {$ox + 17.575}] [expr {$oy + 3.9}]
set c3 [place amp_c3 cap_cmim {w 15.03 l 15.03}]
set cx3 [expr {$ox + 8.325}]
set c3 [put amp_c3 [expr {$cx3 - [width $c3] / 2}] [expr {$oy + 4.6}]]
stack 3 6 [expr {$cx3 - 6}] [expr {$oy + 2.6}] [expr {$cx3 + 6}] [expr {$oy + 3.86}] 0
rect metal6 [expr {[lindex $c3 0] + 0.8}] [expr {$oy + 2.4}] [expr {$cx3 + 6.2}] [expr {$oy + 5.8}]

# neutralising cmim to the collector
set c5x [expr {([lindex $c5 0] + [lindex $c5 2]) / 2}]
set c5y [expr {([lindex $c5 1] + [lindex $c5 3]) / 2}]
rect metal6 [expr {$c5x - 0.82}] [expr {$c5y - 0.82}] [expr {$cx3 - 5.0}] [expr {$c5y + 0.82}]
rect metal6 [expr {$cx3 - 6.2}] [expr {$c5y - 0.82}] [expr {$cx3 - 4.0}] [expr {$oy + 2.4}]

set amp_right [expr {$ox + 20.8}]

set half_top 0
foreach {name units width nf rlength below} $series {
    set half_top [expr {max($half_top, $top_y($name) + 0.5)}]
}

# core

cellname create vga_core
load vga_core
box 0um 0um 0um 0um
getcell half
identify half_p
move to 0um 0um
select cell half_p
set hbox [box values]
box 0um -200um 0um -200um
getcell half
identify half_n
upsidedown
move to [lindex $hbox 0]um -[lindex $hbox 3]um

# shunt switches across the centre line
foreach {name kind units cap width nf rlength side} $arms {
    set sw [place ${name}_s sg13_lv_nmos [concat $mos w $width nf $nf]]
    put ${name}_s [expr {$arm_x($name) - [width $sw] / 2}] [expr {-[height $sw] / 2}]
    set xs [strips ${name}_s $nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [lindex $xs $i]
        set end [expr {$i % 2 == 0 ? $bar_high : -$bar_high}]
        rect metal2 [expr {$sx - 0.1}] 0 [expr {$sx + 0.1}] $end
    }
    rect metal2 [expr {[lindex $xs 0] - 0.1}] $bar_low [expr {[lindex $xs end] + 0.1}] $bar_high
    rect metal2 [expr {[lindex $xs 0] - 0.1}] -$bar_low [expr {[lindex $xs end] + 0.1}] -$bar_high

    set gate [place ${name}_g rhigh [list w 0.5 l $rlength bar 0 vias 0]]
    put ${name}_g [expr {$slot_x($name) - [width $gate] / 2}] [expr {-[height $gate] / 2}]
    set toward [expr {$slot_x($name) > $arm_x($name) ? 1 : -1}]
    lassign [gate_out ${name}_s $nf $toward] gx gy
    lassign [pin ${name}_s/G] bx by
    if {$nf == 1} {
        # a single finger's lower gate contact is under the metal1 minimum area
        rect metal1 [expr {[lindex $xs 0] - 0.05}] [expr {0.08 - $by}] [expr {[lindex $xs 1] + 0.05}] [expr {-0.08 - $by}]
    }
    lassign [rhigh_up ${name}_g/R1] rx ry
    wire metal2 0.3 [list $gx $gy $rx $gy $rx $ry]
    lassign [rhigh_up ${name}_g/R2] rx ry
    stack 2 4 [expr {$rx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$ry + 0.2}]
    set bn_y($name) $ry

    # ring tie to the vss rail
    set tie [expr {$slot_x($name) + $toward * 0.75}]
    stack 1 3 [expr {$tie - 0.15}] -0.15 [expr {$tie + 0.15}] 0.15
}

# neutralisation crossing, metal4 one way and metal5 the other
set a $cross_a
set b $cross_b
rect metal4 [expr {$a - 0.3}] -0.9 [expr {$a + 0.3}] $cross_y
rect metal4 [expr {$a - 0.3}] -0.9 [expr {$b + 0.3}] -0.3
rect metal4 [expr {$b - 0.3}] -$cross_y [expr {$b + 0.3}] -0.3
rect metal5 [expr {$a - 0.3}] -$cross_y [expr {$a + 0.3}] 0.9
rect metal5 [expr {$a - 0.3}] 0.3 [expr {$b + 0.3}] 0.9
rect metal5 [expr {$b - 0.3}] 0.3 [expr {$b + 0.3}] $cross_y
stack 4 5 [expr {$a - 0.3}] [expr {-$cross_y - 0.35}] [expr {$a + 0.3}] [expr {-$cross_y}] 0
stack 4 5 [expr {$b - 0.3}] $cross_y [expr {$b + 0.3}] [expr {$cross_y + 0.35}] 0

# bias diode on the centre line
set qx [snap [expr {$amp_right + 3.35}]]
set q3 [place_npn bias_q npn13G2_1 $qx 0]
rect via2 [expr {$qx - 0.8}] -0.4 [expr {$qx + 0.8}] 0.4
rect metal1 [expr {$qx - 0.925}] 1.01 [expr {$qx + 0.925}] 1.6
rect metal1 [expr {$qx - 0.975}] -1.6 [expr {$qx + 0.975}] -1.02
rect via1 [expr {$qx - 0.7}] 1.15 [expr {$qx + 0.7}] 1.5
rect via1 [expr {$qx - 0.7}] -1.5 [expr {$qx + 0.7}] -1.15
# 0.245 um off the emitter metal2, as on the amplifier's npn (M2.e)
rect metal2 [expr {$qx - 0.925}] [expr {0.77 + 0.245}] [expr {$qx + 1.9}] 1.7
rect metal2 [expr {$qx - 0.975}] -1.7 [expr {$qx + 1.9}] [expr {-0.785 - 0.245}]
rect metal2 [expr {$qx + 1.3}] -1.7 [expr {$qx + 1.9}] 1.7

# bias and supply decoupling
# The cmim generator stops at 30 um unless its limits are raised.
set c7 [place bias_c cap_cmim {w 31.62 l 31.62 wmax 40 lmax 40}]
set c7 [put bias_c [expr {[lindex $q3 2] + 1.5}] 0.6]
set c8 [place supply_c cap_cmim {w 31.62 l 31.62 wmax 40 lmax 40}]
set c8 [put supply_c [lindex $c7 0] [expr {-0.6 - [height $c8]}]]
set core_right [expr {[lindex $c7 2] + 0.5}]
rect metal5 [lindex $c7 0] -0.6 [lindex $c7 2] 0.6
stack 3 5 [expr {[lindex $c7 0] + 1.0}] -0.35 [expr {[lindex $c7 2] - 1.0}] 0.35 0
stack 2 6 [expr {$qx + 1.3}] 1.0 [expr {$qx + 2.56}] 2.26 0
rect metal6 [expr {$qx + 1.1}] 0.8 [expr {[lindex $c7 0] + 3.0}] 2.44

# vss rail on the centre line
rect metal3 0 -0.45 $core_right 0.45

# b straps from the top edge
foreach {name units width nf rlength below} $series {
    set bx $strap_x($name)
    rect metal4 [expr {$bx - 0.25}] -$gate_y($name) [expr {$bx + 0.25}] $half_top
}

# bn straps from the bottom edge
set bn_pins {bn4 {a8i a8o} bn3 {a4i a4o} bn2 {a2i a2o} bn1 a1 bn0 ap5}
foreach {port names} $bn_pins {
    foreach name $names {
        set sx $slot_x($name)
        rect metal4 [expr {$sx - 0.25}] -$half_top [expr {$sx + 0.25}] $bn_y($name)
    }
    if {[llength $names] == 2} {
        set x1 $slot_x([lindex $names 0])
        set x2 $slot_x([lindex $names 1])
        stack 3 4 [expr {$x1 - 0.25}] [expr {-$half_top + 0.1}] [expr {$x1 + 0.25}] [expr {-$half_top + 0.6}] 0
        stack 3 4 [expr {$x2 - 0.25}] [expr {-$half_top + 0.1}] [expr {$x2 + 0.25}] [expr {-$half_top + 0.6}] 0
        rect metal3 $x1 [expr {-$half_top + 0.1}] $x2 [expr {-$half_top + 0.6}]
    }
}

# ports
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}
port_label inp metal3 0 [expr {$line - 0.5}] 0.5 [expr {$line + 0.5}]
port_label inn metal3 0 [expr {-$line - 0.5}] 0.5 [expr {-$line + 0.5}]

# amplifier pins
set c3_top [lindex $c3 3]
set pins [list basep metal5 $column [lindex $c1 3] \
              collp metal6 [expr {$cx3 - 5.0}] $c3_top \
              outp metal5 [expr {$cx3 + 5.0}] $c3_top]
foreach {port layer px py} $pins {
    set h [expr {$layer eq "metal6" ? 0.82 : 0.5}]
    foreach sign {1 -1} suffix {p n} {
        set name [string range $port 0 end-1]$suffix
        rect $layer [expr {$px - $h}] [expr {$sign * ($py - 1.0)}] [expr {$px + $h}] [expr {$sign * $half_top}]
        port_label $name $layer [expr {$px - $h}] [expr {$sign * ($half_top - 1.0)}] [expr {$px + $h}] [expr {$sign * $half_top}]
    }
}
port_label bias metal6 [expr {$core_right - 3.0}] 8.0 $core_right 11.0
port_label vdd metal6 [expr {$core_right - 3.0}] -11.0 $core_right -8.0
port_label vss metal3 0 -0.45 0.5 0.45
foreach {name units width nf rlength below} $series port {b4 b3 b2} {
    set bx $strap_x($name)
    port_label $port metal4 [expr {$bx - 0.25}] [expr {$half_top - 0.5}] [expr {$bx + 0.25}] $half_top
}
foreach {port names} $bn_pins {
    set sx $slot_x([lindex $names 0])
    port_label $port metal4 [expr {$sx - 0.25}] -$half_top [expr {$sx + 0.25}] [expr {-$half_top + 0.5}]
}
port makeall

gds write vga_core_magic.gds
quit -noprompt
