# dac_array: the kit's device generators in rows, wired over channels of metal3 stubs and metal4 tracks

set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/layout
file mkdir $build
cd $build

# The generators reuse any cell of the same name found on disk, so cells of an
# earlier run are removed first.
foreach stale [glob -nocomplain *.mag *.gds] {file delete $stale}

units microns
drc off
load dac_array -silent

# geometry helpers, all values in um on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Pins that start on metal1 get via1 and via2 on one spot. Metal2 pads are
# 0.5 um tall to meet the minimum area (M2.d).
proc via12 {x y} {
    square metal1 $x $y 0.15
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via1 $x $y 0.1
    square via2 $x $y 0.1
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.1
}

proc place {generator name cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [grid [expr {$cx - ($x1 - $x0) / 2.0}]]um [grid [expr {$cy - ($y1 - $y0) / 2.0}]]um
    select clear
}

# Every device is a slot in a row. A slot returns its width, its height above the
# row's base line and its pins, each a net with a point on metal2 where a metal3
# stub starts. The row's ptap strip lies under the base line.

set pins {}
proc pin {net x y} {
    global pins
    lappend pins [list $net [grid $x] [grid $y]]
}

proc mos_size {l nf w} {
    set pitch [expr {$l + 0.38}]
    return [list [expr {$nf * $pitch + 2.5}] [expr {double($w) / $nf + 1.6}]]
}

# MOS with its drains strapped above the gates, sources below, gates on metal1.
# Options: inner puts the drain on the inner strips of an even device, flip
# brings the gate out on the right and the source on the left, and tie joins
# the source to the row's own supply without a stub (a PMOS on a metal2 bus
# across its slot to the well tap, an NMOS down to the ptap strip).
proc mos {x base type name w l nf drain gate source {options {}}} {
    set pitch [expr {$l + 0.38}]
    set finger [expr {double($w) / $nf}]
    set cx [expr {$x + ($nf * $pitch + 2.5) / 2.0}]
    set cy [expr {$base + 0.8 + $finger / 2.0}]
    place sg13_lv_${type}mos $name $cx $cy w $finger l $l nf $nf guard 0 viagate 0 topc 1 botc 1
    set first [expr {$cx - $nf * $pitch / 2.0}]
    set last [expr {$cx + $nf * $pitch / 2.0}]
    set top [expr {$cy + $finger / 2.0}]
    set bottom [expr {$cy - $finger / 2.0}]
    set parity [expr {"inner" in $options ? 1 : 0}]
    set flip [expr {"flip" in $options}]

    # gates
    set gy [expr {$top + 0.22}]
    if {$flip} {
        set gx [expr {$last + 0.75}]
        rect metal1 [expr {$first + $pitch / 2.0 - 0.1}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    } else {
        set gx [expr {$first - 0.75}]
        rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$last - $pitch / 2.0 + 0.1}] [expr {$gy + 0.105}]
    }
    via12 $gx $gy
    pin $gate $gx $gy

    # The lower gate contacts are strapped too, so that none is a metal1 island under the minimum area.
    rect metal1 [expr {$first + $pitch / 2.0 - 0.2}] [expr {$bottom - 0.4}] [expr {$last - $pitch / 2.0 + 0.2}] [expr {$bottom - 0.115}]

    # drains up, sources down
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2 == $parity} {
            rect metal2 [expr {$sx - 0.1}] $cy [expr {$sx + 0.1}] [expr {$top + 0.8}]
            lappend drains $sx
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$bottom - 0.8}] [expr {$sx + 0.1}] $cy
            lappend sources $sx
        }
    }
    set dx [lindex $drains 0]
    rect metal2 [expr {$dx - 0.1}] [expr {$top + 0.5}] [expr {[lindex $drains end] + 0.1}] [expr {$top + 0.8}]
    via2 $dx [expr {$top + 0.65}]
    pin $drain $dx [expr {$top + 0.65}]
    if {$flip} {
        set sx [expr {$first - 0.75}]
        rect metal2 [expr {$sx - 0.15}] [expr {$bottom - 0.8}] [expr {[lindex $sources end] + 0.1}] [expr {$bottom - 0.5}]
    } else {
        set sx [expr {$last + 0.75}]
        rect metal2 [expr {[lindex $sources 0] - 0.1}] [expr {$bottom - 0.8}] [expr {$sx + 0.15}] [expr {$bottom - 0.5}]
    }
    if {"tie" ni $options} {
        via2 $sx [expr {$bottom - 0.65}]
        pin $source $sx [expr {$bottom - 0.65}]
    } elseif {$type eq "p"} {
        rect metal2 $x [expr {$bottom - 0.8}] [expr {$x + $nf * $pitch + 2.5}] [expr {$bottom - 0.5}]
    } else {
        square via1 $sx [expr {$bottom - 0.65}] 0.1
        rect metal1 [expr {$sx - 0.15}] [expr {$base - 1.0}] [expr {$sx + 0.15}] [expr {$bottom - 0.5}]
    }
}

proc res_size {w l} {
    return [list [expr {$w + 3.2}] [expr {$l + 1.9}]]
}

# poly resistor standing upright, the lower end brought out to the right
proc res {x base model name w l plus minus} {
    set cx [expr {$x + 1.0 + $w / 2.0}]
    set cy [expr {$base + 0.9 + 0.28 + $l / 2.0}]
    place $model $name $cx $cy w $w l $l guard 0 bar 0
    set ty [expr {$cy + $l / 2.0 + 0.28}]
    set by [expr {$cy - $l / 2.0 - 0.28}]
    via2 $cx $ty
    pin $plus $cx $ty
    set bx [expr {$cx + $w / 2.0 + 0.8}]
    rect metal2 $cx [expr {$by - 0.15}] [expr {$bx + 0.15}] [expr {$by + 0.15}]
    via2 $bx $by
    pin $minus $bx $by
}

proc cap_size {side} {
    return [list [expr {$side + 6.6}] [expr {$side + 2.4}]]
}

# MIM capacitor, bottom plate out to the left on metal5, top plate out to the right on TopMetal1
proc cap {x base name side top bottom} {
    set half [expr {$side / 2.0 + 0.6}]
    set cx [expr {$x + 2.0 + $half}]
    set cy [expr {$base + 1.0 + $half}]
    place cap_cmim $name $cx $cy w $side l $side

    set bx [expr {$cx - $half - 1.0}]
    rect metal5 [expr {$bx - 0.3}] [expr {$cy - 0.5}] [expr {$cx - $half + 0.1}] [expr {$cy + 0.5}]
    foreach layer {via4 via3 via2} {square $layer $bx $cy 0.1}
    foreach layer {metal4 metal3 metal2} {rect $layer [expr {$bx - 0.15}] [expr {$cy - 0.25}] [expr {$bx + 0.15}] [expr {$cy + 0.25}]}
    pin $bottom $bx $cy

    set tx [expr {$cx + $half + 1.6}]
    rect metal6 $cx [expr {$cy - 1.0}] [expr {$tx + 1.0}] [expr {$cy + 1.0}]
    square via5 $tx $cy 0.31
    foreach layer {via4 via3 via2} {square $layer $tx $cy 0.1}
    foreach layer {metal4 metal3 metal2} {rect $layer [expr {$tx - 0.15}] [expr {$cy - 0.25}] [expr {$tx + 0.15}] [expr {$cy + 0.25}]}
    pin $top $tx $cy
}

# well tap column for a group of PMOS
proc ntap_size {height} {
    return [list 2.6 [expr {$height + 1.6}]]
}

proc ntap {x base height} {
    set cx [expr {$x + 1.3}]
    set y0 [expr {$base + 0.8}]
    set y1 [expr {$base + 0.8 + $height}]
    rect ntapdiff [expr {$cx - 0.5}] $y0 [expr {$cx + 0.5}] $y1
    rect metal1 [expr {$cx - 0.13}] [expr {$y0 + 0.1}] [expr {$cx + 0.13}] [expr {$y1 + 0.5}]
    rect ntapc [expr {$cx - 0.08}] [expr {$y0 + 0.15}] [expr {$cx + 0.08}] [expr {$y1 - 0.15}]
    via12 $cx [expr {$y1 + 0.4}]
    pin VDD $cx [expr {$y1 + 0.4}]

    # bus for the tied PMOS sources beside it
    rect metal1 [expr {$cx - 0.15}] $base [expr {$cx + 0.15}] [expr {$y0 + 0.2}]
    square via1 $cx [expr {$base + 0.15}] 0.1
    rect metal2 $x $base [expr {$x + 2.6}] [expr {$base + 0.3}]
}

# Slots are given as lists:
#   n|p name W L NF drain gate source
#   rppd|rhigh name W L plus minus
#   cap name side top bottom
#   ntap height
#   gap width
#   at x (the next slot starts at x)
proc slot_size {slot} {
    switch [lindex $slot 0] {
        n - p {return [mos_size [lindex $slot 3] [lindex $slot 4] [lindex $slot 2]]}
        rppd - rhigh {return [res_size [lindex $slot 2] [lindex $slot 3]]}
        cap {return [cap_size [lindex $slot 2]]}
        ntap {return [ntap_size [lindex $slot 1]]}
        gap {return [list [lindex $slot 1] 0]}
        at {return [list 0 0]}
    }
}

proc draw_slot {slot x base} {
    set args [lrange $slot 1 end]
    switch [lindex $slot 0] {
        n {mos $x $base n {*}$args}
        p {mos $x $base p {*}$args}
        rppd {res $x $base rppd {*}$args}
        rhigh {res $x $base rhigh {*}$args}
        cap {cap $x $base {*}$args}
        ntap {ntap $x $base {*}$args}
    }
}

proc width_of {slots} {
    set width 0.0
    foreach slot $slots {
        set width [expr {$width + [lindex [slot_size $slot] 0]}]
    }
    return $width
}

# Each unit row holds two units, P unit i on the left and N unit i + 7 on the
# right, drawn mirrored about a central zone that carries the residue and
# cascode gate spines. The four sink columns hold, by row, master and unit
# sinks in a pattern that is symmetric about the array's centre.

proc latch {i} {
    return [list \
        [list n MDNC$i 2 0.13 1 gc$i CB$i ndc$i flip] \
        [list n MDMC$i 2 0.13 1 ndc$i gb$i VSS {flip tie}] \
        [list n MDMB$i 2 0.13 1 ndb$i gc$i VSS {flip tie}] \
        [list n MDNB$i 2 0.13 1 gb$i C$i ndb$i flip]]
}

proc latch_pmos {i} {
    return [list \
        [list p MDPC$i 2 0.13 1 gc$i CB$i VDD {flip tie}] \
        [list p MDQC$i 2 0.13 1 gc$i gb$i VDD {flip tie}] \
        [list p MDQB$i 2 0.13 1 gb$i gc$i VDD {flip tie}] \
        [list p MDPB$i 2 0.13 1 gb$i C$i VDD {flip tie}]]
}

# The cascodes take their drain on the middle strip, which halves the residue's
# junction area, and bring their gates out on the outer sides of the pair, so
# that each residue stub has its own gate line on one side only.
proc steering {i {side right}} {
    if {$i < 7} {
        set casc [list RESP vcasp]
        set casb [list RESN vcasn]
    } else {
        set casc [list RESN vcasn]
        set casb [list RESP vcasp]
    }
    set flipc [expr {$side eq "left" ? "inner flip" : "inner"}]
    set flipb [expr {$side eq "left" ? "inner" : "inner flip"}]
    return [list \
        [list n MKAC$i 4 2 1 nxc$i vbn VSS] \
        [list n MSWC$i 4 0.13 1 nxc$i gc$i ns$i flip] \
        [list n MCASC$i 6 0.13 2 {*}$casc nxc$i $flipc] \
        [list n MCASB$i 6 0.13 2 {*}$casb nxb$i $flipb] \
        [list n MSWB$i 4 0.13 1 nxb$i gb$i ns$i flip] \
        [list n MKAB$i 4 2 1 nxb$i vbn VSS]]
}

proc master_sink {k} {return [list n MMSINK$k 40 1 5 nms vbn VSS]}
proc master_cascode {k} {return [list n MMCAS$k 6 0.13 2 vbn IREF nms]}
proc unit_sink {i} {return [list n MSINK$i 42 1 5 ns$i vbn VSS]}
proc dummy_sink {name} {return [list n $name 42 1 5 VSS VSS VSS]}

# column positions, from the left half of a unit row
set sink_width [lindex [slot_size [unit_sink 0]] 0]
set column1 [expr {1.5 + [width_of [concat [list [list ntap 2]] [latch_pmos 0] [list [list gap 1.5]] [latch 0] [list [list gap 1.5] [master_cascode 0]]]]}]
set column2 [expr {$column1 + $sink_width}]
set zone_left [expr {$column2 + $sink_width + [width_of [steering 0]] + 0.5}]
set zone_spines {vcasp 1.5 RESP 6.0 RESN 10.0 vcasn 14.5}
set zone_right [expr {$zone_left + 16.0}]
set column3 [expr {$zone_right + [width_of [steering 0]]}]
set column4 [expr {$column3 + $sink_width}]

set rows {}

proc unit_row {r} {
    global rows column1 column3 zone_right
    set left $r
    set right [expr {$r + 7}]
    if {$r % 2 == 0} {
        set sinks_left [list [master_sink [expr {2 * $r + 1}]] [unit_sink $left]]
        set sinks_right [list [unit_sink $right] [master_sink [expr {2 * $r + 2}]]]
    } else {
        set sinks_left [list [unit_sink $left] [master_sink [expr {2 * $r + 1}]]]
        set sinks_right [list [master_sink [expr {2 * $r + 2}]] [unit_sink $right]]
    }
    lappend rows [concat \
        [list [list ntap 2]] [latch_pmos $left] [list [list gap 1.5]] [latch $left] \
        [list [list gap 1.5] [master_cascode [expr {2 * $r + 1}]] [list at $column1]] \
        $sinks_left [lreverse [steering $left left]] \
        [list [list at $zone_right]] [steering $right] $sinks_right \
        [list [master_cascode [expr {2 * $r + 2}]] [list gap 1.5]] [latch $right] \
        [list [list gap 1.5]] [latch_pmos $right] [list [list ntap 2]]]
}

# VCO bias legs, with master elements 0 and 15 placed point-symmetric
proc leg_row {copy} {
    global rows column1 column3
    set legs [list \
        [list n MIBCSW$copy 4 0.13 1 ibcx VDD ibcs] \
        [list n MIBCCAS$copy 6 0.13 2 IBC vcas ibcx] \
        [list n MIBFSW$copy 4 0.13 1 ibfx VDD ibfs] \
        [list n MIBFCAS$copy 6 0.13 2 IBF vcas ibfx]]
    set ibc [list n MIBCSINK$copy 42 1 5 ibcs vbn VSS]
    set ibf [list n MIBFSINK$copy 42 1 5 ibfs vbn VSS]
    if {$copy == 0} {
        set columns [list $ibc [master_sink 0] [dummy_sink MDUML0] $ibf]
        set master [master_cascode 0]
    } else {
        set columns [list $ibf [dummy_sink MDUML1] [master_sink 15] $ibc]
        set master [master_cascode 15]
    }
    lappend rows [concat $legs [list [list at $column1]] [lrange $columns 0 1] \
        [list [list at $column3]] [lrange $columns 2 3] [list $master]]
}

proc dummy_row {name} {
    global rows column1 column3
    lappend rows [list [list at $column1] [dummy_sink ${name}0] [dummy_sink ${name}1] \
        [list at $column3] [dummy_sink ${name}2] [dummy_sink ${name}3]]
}

# bias leg for VCAS
lappend rows [list \
    [list n MVSINK 36 1 5 nvs vbn VSS] \
    [list n MVCAS 6 0.13 2 vbp IREF nvs] \
    [list n MVDIO 0.8 0.2 1 vdio vdio VSS] \
    [list n MVBOOST 2 0.13 1 VDD IREF vcas] \
    [list gap 1.5] \
    [list p MVPD 16 2 2 vbp vbp VDD] \
    [list p MVPO 16 2 2 vcas vbp VDD] \
    [list ntap 8]]

# Resistors. Each subtractor resistor is two 2 um strips in parallel, laid out
# as dummy, INP, INN, INN, INP, dummy right of the zone, so that both share one
# centroid. Parallel strips keep the contact resistance of one 4 um resistor,
# where two halves in series added 17.5 Ohm a side and raised path 2's gain by
# about 2%. The cascode gate dividers sit left of the zone.
set resistors_left [list \
    [list rppd RBIAS 4 14 IREF vbn] \
    [list rppd RVCAS 1 5.5 vcas vrh] \
    [list rhigh RVH 1 3.0 vrh vdio] \
    [list rppd RVP 0.5 5.55 vcas vcasp] \
    [list rhigh RHP 0.5 5.3 rxp vcasp] \
    [list rppd RXP 0.5 27.3 RESN rxp] \
    [list rppd RXN 0.5 27.3 RESP rxn] \
    [list rhigh RHN 0.5 5.3 rxn vcasn] \
    [list rppd RVN 0.5 5.55 vcas vcasn]]
lappend rows [concat [list [list at [expr {$zone_left - [width_of $resistors_left]}]]] $resistors_left \
    [list [list at $zone_right] \
    [list rppd RDUM0 2 15.16 VSS VSS] \
    [list rppd RINPA 2 15.16 INP RESP] \
    [list rppd RINNA 2 15.16 INN RESN] \
    [list rppd RINNB 2 15.16 INN RESN] \
    [list rppd RINPB 2 15.16 INP RESP] \
    [list rppd RDUM1 2 15.16 VSS VSS]]]

set capacitors [list \
    [list cap CVDEC 8 vcas VSS] \
    [list cap CDP 5.66 vcasp VSS] \
    [list cap CDN 5.66 vcasn VSS] \
    [list cap CIDEC 8 IREF VSS]]
lappend rows [concat [list [list at [expr {$zone_left - [width_of $capacitors]}]]] $capacitors]

# sink array: dummy row, legs, seven rows of two units, legs, dummy row
dummy_row MDUMB
leg_row 0
for {set r 0} {$r < 7} {incr r} {
    unit_row $r
}
leg_row 1
dummy_row MDUMT

# Nets met in more than one row run on metal3 spines: the residue and cascode
# gate lines in the central zone, every other one right of the rows.

proc slot_nets {slot} {
    switch [lindex $slot 0] {
        n - p {return [lrange $slot 5 7]}
        rppd - rhigh {return [lrange $slot 4 5]}
        cap {return [lrange $slot 3 4]}
        ntap {return VDD}
        default {return {}}
    }
}

set rows_of [dict create]
set right_edge 0.0
foreach row $rows {
    set x 1.5
    set nets VSS
    foreach slot $row {
        if {[lindex $slot 0] eq "at"} {set x [lindex $slot 1]}
        set x [expr {$x + [lindex [slot_size $slot] 0]}]
        lappend nets {*}[slot_nets $slot]
    }
    set right_edge [expr {max($right_edge, $x + 0.5)}]
    foreach net [lsort -unique $nets] {dict lappend rows_of $net 1}
}

set spines [dict create]
dict for {net offset} $zone_spines {
    dict set spines $net [list [expr {$zone_left + $offset}] 0.5 1e9 -1e9]
}
set x [expr {$right_edge + 2.0}]
foreach net [lsort [dict keys $rows_of]] {
    if {[llength [dict get $rows_of $net]] > 1 && ![dict exists $spines $net]} {
        set width [expr {$net in {VDD VSS} ? 2.0 : 0.5}]
        set x [expr {$x + $width / 2.0}]
        dict set spines $net [list $x $width 1e9 -1e9]
        set x [expr {$x + $width / 2.0 + 1.0}]
    }
}

# The switch gate lines run on metal5, further from the substrate and from the other tracks.
proc track_layer {net} {
    return [expr {[regexp {^g[bc][0-9]+$} $net] ? "metal5" : "metal4"}]
}

proc track_free {ends index lo} {
    return [expr {$index < 0 || $index >= [llength $ends] || [lindex $ends $index] <= $lo - 1.0}]
}

# Two metal5 tracks keep two tracks between them.
proc upper_free {upper index lo} {
    foreach k [list [expr {$index - 2}] [expr {$index - 1}] [expr {$index + 1}] [expr {$index + 2}]] {
        if {![track_free $upper $k $lo]} {return 0}
    }
    return 1
}

# place the rows, each over its ptap strip and under its channel

set left 0.0
set base 2.0
set channels {}
foreach row $rows {
    set pins {}
    set x [expr {$left + 1.5}]
    set height 0.0
    set wells {}
    set well_start {}
    foreach slot $row {
        lassign [slot_size $slot] width tall
        set kind [lindex $slot 0]
        if {$kind eq "at"} {
            set target [expr {$left + [lindex $slot 1]}]
            if {$x > $target + 1e-6} {error "slots overrun x = $target in row [llength $channels]"}
            set x $target
        }
        if {$kind in {p ntap}} {
            if {$well_start eq {}} {set well_start $x}
        } elseif {$well_start ne {}} {
            lappend wells [list $well_start $x]
            set well_start {}
        }
        draw_slot $slot $x $base
        set x [expr {$x + $width}]
        set height [expr {max($height, $tall)}]
    }
    if {$well_start ne {}} {lappend wells [list $well_start $x]}
    set right [expr {$x + 0.5}]

    # nwell over each PMOS group with its tap
    foreach well $wells {
        lassign $well x0 x1
        rect nwell [expr {$x0 + 0.3}] [expr {$base + 0.2}] [expr {$x1 - 0.3}] [expr {$base + $height - 0.3}]
    }

    # substrate strip
    rect ptapdiff $left [expr {$base - 1.3}] $right [expr {$base - 0.5}]
    rect metal1 [expr {$left + 0.1}] [expr {$base - 1.03}] [expr {$right - 0.1}] [expr {$base - 0.77}]
    rect ptapc [expr {$left + 0.2}] [expr {$base - 0.98}] [expr {$right - 0.2}] [expr {$base - 0.82}]
    via12 [expr {$left + 0.75}] [expr {$base - 0.9}]
    pin VSS [expr {$left + 0.75}] [expr {$base - 0.9}]

    # extent of each net's track, out to its spine
    set extent [dict create]
    foreach p $pins {
        lassign $p net px py
        if {![dict exists $extent $net]} {dict set extent $net [list $px $px]}
        lassign [dict get $extent $net] lo hi
        dict set extent $net [list [expr {min($lo, $px)}] [expr {max($hi, $px)}]]
    }
    dict for {net span} $extent {
        if {[dict exists $spines $net]} {
            lassign $span lo hi
            set sx [lindex [dict get $spines $net] 0]
            dict set extent $net [list [expr {min($lo, $sx)}] [expr {max($hi, $sx)}]]
        }
    }

    # Metal4 tracks, shared by nets whose extents do not overlap. The cascode
    # gate lines take the bottom tracks and the residue nets the top ones, with
    # two free tracks between them and one below, so that the gate lines stay
    # several tracks away and no other stub crosses a residue track.
    set residue [expr {[dict exists $extent RESP] || [dict exists $extent RESN]}]
    set gate_lines {}
    set others {}
    foreach item [lsort -real -index 1 [lmap net [dict keys $extent] {
        if {$net in {RESP RESN}} continue
        list $net [lindex [dict get $extent $net] 0]
    }]] {
        if {[lindex $item 0] in {vcasp vcasn}} {lappend gate_lines $item} else {lappend others $item}
    }
    set ends {}
    set upper {}
    set track_of [dict create]
    foreach item [concat $gate_lines $others] {
        set net [lindex $item 0]
        lassign [dict get $extent $net] lo hi
        set quiet [expr {[track_layer $net] eq "metal5"}]
        set index 0
        while {![track_free $ends $index $lo] || ($quiet && ![upper_free $upper $index $lo])} {
            incr index
        }
        while {[llength $ends] <= $index} {lappend ends -1e9}
        lset ends $index $hi
        if {$quiet} {
            while {[llength $upper] <= $index} {lappend upper -1e9}
            lset upper $index $hi
        }
        dict set track_of $net $index
    }
    if {$residue} {
        lappend ends 1e9
        foreach net {RESN {} {} RESP} {
            if {$net ne ""} {dict set track_of $net [llength $ends]}
            lappend ends 1e9
        }
    }

    set tracks [dict create]
    set first [expr {$base + $height + 0.8}]
    dict for {net index} $track_of {
        lassign [dict get $extent $net] lo hi
        set ty [expr {$first + 0.8 * $index}]
        dict set tracks $net [list $ty $lo $hi]
        rect [track_layer $net] [expr {$lo - 0.15}] [expr {$ty - 0.15}] [expr {max($hi + 0.15, $lo + 0.35)}] [expr {$ty + 0.15}]
    }
    foreach p $pins {
        lassign $p net px py
        set ty [lindex [dict get $tracks $net] 0]
        rect metal3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
        square via3 $px $ty 0.1
        if {[track_layer $net] eq "metal5"} {
            rect metal4 [expr {$px - 0.15}] [expr {$ty - 0.25}] [expr {$px + 0.15}] [expr {$ty + 0.25}]
            square via4 $px $ty 0.1
        }
    }
    dict for {net track} $tracks {
        if {[dict exists $spines $net]} {
            set ty [lindex $track 0]
            lassign [dict get $spines $net] sx width ylo yhi
            square via3 $sx $ty 0.1
            dict set spines $net [list $sx $width [expr {min($ylo, $ty)}] [expr {max($yhi, $ty)}]]
        }
    }
    lappend channels $tracks
    set base [expr {$first + 0.8 * [llength $ends] + 1.8}]
}

dict for {net spine} $spines {
    lassign $spine sx width ylo yhi
    if {$yhi < $ylo} continue
    rect metal3 [expr {$sx - $width / 2.0}] [expr {$ylo - 0.15}] [expr {$sx + $width / 2.0}] [expr {$yhi + 0.15}]
}

# ports in the schematic's order, on a spine or else on the net's track

set ports {VDD VSS INP INN RESP RESN IREF}
for {set i 0} {$i < 14} {incr i} {lappend ports C$i}
for {set i 0} {$i < 14} {incr i} {lappend ports CB$i}
lappend ports IBC IBF
set index 1
foreach net $ports {
    if {[dict exists $spines $net]} {
        lassign [dict get $spines $net] sx width ylo yhi
        box values [grid [expr {$sx - 0.1}]]um [grid $yhi]um [grid [expr {$sx + 0.1}]]um [grid $yhi]um
        label $net c metal3
    } else {
        foreach tracks $channels {
            if {[dict exists $tracks $net]} {
                lassign [dict get $tracks $net] ty lo hi
                box values [grid $lo]um [grid $ty]um [grid $lo]um [grid $ty]um
                label $net c metal4
                break
            }
        }
    }
    port make $index
    incr index
}

select top cell
puts "dac_array: [box values] um"
writeall force
save dac_array
gds write dac_array.gds
quit -noprompt
