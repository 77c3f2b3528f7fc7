set generated 0
set grid 0.005
set pitch 0.7
set wide {vdd 0.6 vss 0.6}
set order {vss hold in a charge tail bias pb out vdd}
set ports {vdd vss in out}
# nets kept short and spaced, and the widest fold of a device on one
set quiet {a tail charge}
set reach 10.0

# blocks on a quiet net, placed side by side in this order
set joined {{pmos pair damping}}

# placement blocks, matched devices side by side in one
set blocks {
    bias {kind res devices R}
    damping {kind res devices RZ}
    pmos {kind nwell devices {MP3 MP4 MP1 MP2}}
    mirror {kind psub devices {MN6 MN5 MN4}}
    pullup {kind psub devices MN7}
    pair {kind psub devices {MN1 MN2}}
    follower {kind dnwell devices MN3}
    capacitor {kind cap devices C}
}

# outer edge beyond the guard ring centre line
set edges {psub 0.145 nwell 0.475}

# deep n-well margins
set well 1.8
set outer 0.55
set inner 1.03

# capacitor unit spacing
set gap 1.0

proc ongrid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    paint $layer
}

proc square {layer x y half {wide 0} {tall 0}} {
    rect $layer [expr {$x - $half - $wide}] [expr {$y - $half - $tall}] \
        [expr {$x + $half + $wide}] [expr {$y + $half + $tall}]
}

# a gate bar has no room above or below, so its first metal is widened sideways instead
proc via1 {x y {sideways 0}} {
    square via1 $x $y 0.13
    if {$sideways} {
        square m1 $x $y 0.13 0.03 0
    } else {
        square m1 $x $y 0.13 0 0.03
    }
    square m2 $x $y 0.13 0 0.03
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.14 0 0.05
    square m3 $x $y 0.14 0.05 0.025
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.16 0.05 0
    square m4 $x $y 0.16 0.005 0.005
}

# tap ring drawn on its centre line
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    foreach {layer half inset} [list $diffusion 0.145 -0.145 li 0.085 -0.085 $contact 0.085 0.4] {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 + $inset}] [expr {$y2 - $half}] [expr {$x2 - $inset}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 + $inset}] [expr {$x2 + $half}] [expr {$y2 - $inset}]
    }
}

# cell geometry, read back from the cell saved to scratch
proc shapes {cell} {
    global scratch geometry
    if {[dict exists $geometry $cell]} {
        return [dict get $geometry $cell]
    }
    # every cell is saved itself and once, not as a selection, because Magic gives a cell at most one
    # timestamp a second and reports an out-of-date timestamp for a cell saved again within it
    set path [file join $scratch $cell]
    load $cell
    cellname filepath $cell $scratch
    save
    set shapes [dict create]
    set layer ""
    set unit 0.01
    set file [open $path.mag]
    foreach line [split [read $file] \n] {
        # magic leaves the scale out when the cell is on the coarse grid
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
            set unit [expr {0.01 * $up / $down}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    file delete $path.mag
    dict set geometry $cell $shapes
    return $shapes
}

# the kit's generator names a cell by a hash of its parameters, and some pairs of finger and row counts share one
# (nf 11 m 1 and nf 1 m 11), so that the second is drawn over the first; every cell is renamed as it is made
proc generate {device args} {
    global generated
    units internal
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    units microns
    set unique "${cell}_[incr generated]"
    cellname rename $cell $unique
    return $unique
}

proc fixed {cell} {
    return [cellname list property $cell FIXED_BBOX]
}

proc extent {cell} {
    load $cell
    select top cell
    return [box values]
}

# diffusion contact columns and gate pads, every finger row
proc mos_pins {cell} {
    set shapes [shapes $cell]
    set columns {}
    foreach layer {mvndiffc mvpdiffc} {
        if {![dict exists $shapes $layer]} continue
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            lappend columns [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
        }
    }
    set gates {}
    foreach r [dict get $shapes polycont] {
        lassign $r x1 y1 x2 y2
        lappend gates [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
    }
    return [dict create columns $columns gates $gates]
}

# resistor end pads, bottom and top of each segment
proc resistor_pins {cell} {
    set ends {}
    foreach r [dict get [shapes $cell] xpolycontact] {
        lassign $r x1 y1 x2 y2
        lappend ends [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set segments {}
    foreach x [lsort -real -unique [lmap end $ends {lindex $end 0}]] {
        set ys [lsort -real [lmap end $ends {
            if {abs([lindex $end 0] - $x) < 0.001} {lindex $end 1} else continue
        }]]
        lappend segments [list $x [lindex $ys 0] [lindex $ys end]]
    }
    return $segments
}

# the members of list that are in front, first and in that order
proc ahead {front list} {
    set result {}
    foreach item [concat $front $list] {
        if {$item in $list && $item ni $result} {
            lappend result $item
        }
    }
    return $result
}

proc divisors {n} {
    set result {}
    for {set k 1} {$k <= $n} {incr k} {
        if {$n % $k == 0} {
            lappend result $k
        }
    }
    return $result
}

# a mos folded into rows of fingers, with contacts on the chosen ring sides
proc mos_variant {name rows {left 1} {right 1}} {
    global sizes variants blocks
    set key "$name $rows $left $right"
    if {[dict exists $variants $key]} {
        return [dict get $variants $key]
    }
    set first 0
    dict for {block spec} $blocks {
        if {[lindex [dict get $spec devices] 0] eq $name} {
            set first 1
        }
    }
    set size [dict get $sizes $name]
    set nf [dict get $size nf]
    # the generator takes the width of one finger
    set finger [ongrid [expr {[dict get $size w] / double($nf)}]]
    set cell [generate [dict get $size device] w $finger l [dict get $size l] \
        nf [expr {$nf / $rows}] m $rows topc 1 botc 0 glc $left grc $right viagl [expr {100 * $first}]]
    lassign [fixed $cell] x1 y1 x2 y2
    set variant [dict create cell $cell rows $rows width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        pins [mos_pins $cell]]
    dict set variants $key $variant
    return $variant
}

# the most rows that keep a mos within the height; a fold whose middle lies
# over 14 um from the ring breaks the latch-up rule and is taken only if no other will do.
# A mos on a quiet net takes the fewest rows within reach instead, to keep its straps short.
proc fold {name height} {
    global sizes connections quiet reach
    set all [lmap rows [divisors [dict get $sizes $name nf]] {mos_variant $name $rows}]
    set nets [lrange [dict get $connections $name] 0 2]
    if {[llength [lmap net $nets {if {$net in $quiet} {set net} else continue}]]} {
        foreach variant $all {
            if {[dict get $variant width] <= $reach && [dict get $variant height] <= $height + 0.001} {
                return $variant
            }
        }
    }
    set pool [lmap variant $all {
        if {min([dict get $variant width], [dict get $variant height]) <= 28.0} {set variant} else continue
    }]
    if {$pool eq ""} {
        set pool $all
    }
    set best [lindex [lsort -real -index 1 [lmap variant $pool {list $variant [dict get $variant height]}]] 0 0]
    foreach variant $pool {
        if {[dict get $variant height] <= $height + 0.001} {
            set best $variant
        }
    }
    return $best
}

# outer size of a block when folded to the height
proc outline {block height} {
    global blocks edges well outer gap sizes resistors capacitor
    set kind [dict get $blocks $block kind]
    set names [dict get $blocks $block devices]
    switch $kind {
        res {
            lassign [fixed [dict get $resistors $names cell]] x1 y1 x2 y2
            set margin [expr {[dict get $sizes $names segments] % 2 ? 1.2 : 0.145}]
            return [dict create width [expr {$x2 - $x1 + 0.145 + $margin}] \
                height [expr {$y2 - $y1 + 0.29}] choice {}]
        }
        dnwell {
            set margin [expr {2 * ($well + $outer)}]
            set variant [fold $names [expr {$height - $margin}]]
            return [dict create width [expr {[dict get $variant width] + $margin}] \
                height [expr {[dict get $variant height] + $margin}] choice [list $names $variant]]
        }
        cap {
            lassign [dict get $capacitor plate] x1 y1 x2 y2
            set units [dict get $sizes C m]
            set rows 1
            for {set k 1} {$k <= $units} {incr k} {
                if {$k * ($y2 - $y1) + ($k - 1) * $gap <= $height + 0.001} {
                    set rows $k
                }
            }
            set columns [expr {($units + $rows - 1) / $rows}]
            return [dict create width [expr {$columns * ($x2 - $x1) + ($columns - 1) * $gap}] \
                height [expr {$rows * ($y2 - $y1) + ($rows - 1) * $gap}] choice [list rows $rows columns $columns]]
        }
        default {
            set edge [dict get $edges $kind]
            set width [expr {2 * $edge - 0.05}]
            set tall 0.0
            set choice {}
            foreach name $names {
                set variant [fold $name [expr {$height - 2 * $edge}]]
                set width [expr {$width + [dict get $variant width] + 0.05}]
                set tall [expr {max($tall, [dict get $variant height])}]
                lappend choice $name $variant
            }
            return [dict create width $width height [expr {$tall + 2 * $edge}] choice $choice]
        }
    }
}

proc clearance {left right} {
    if {"cap" in [list $left $right]} {
        return 1.0
    }
    if {[lsort [list $left $right]] eq {dnwell nwell}} {
        return 4.0
    }
    return 1.4
}

# nets reaching each block's channel
proc block_nets {block} {
    global blocks sizes
    set nets {}
    foreach name [dict get $blocks $block devices] {
        lappend nets {*}[dict get $sizes $name nets]
    }
    return [lsort -unique $nets]
}

# quiet tracks at minimum width, 1 um from the next
proc track_width {net} {
    global wide quiet
    if {$net in $quiet} {
        return 0.3
    }
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.4}]
}

# the capacitor strip makes vss wide metal, which needs more space
proc track_step {net} {
    global pitch quiet
    if {$net in $quiet} {
        return [expr {[track_width $net] + 1.0}]
    }
    return [expr {[track_width $net] + $pitch - 0.4 + ($net eq "vss" ? 0.1 : 0.0)}]
}

# the wide margin above keeps the next shelf's capacitor plates clear of the tracks
proc channel_height {nets} {
    set height 1.8
    foreach net $nets {
        set height [expr {$height + [track_step $net]}]
    }
    return [expr {max($height, 4.2)}]
}

proc measure {block height} {
    global measures
    set key "$block [ongrid $height]"
    if {![dict exists $measures $key]} {
        set size [outline $block $height]
        dict set size fits [expr {[dict get $size height] <= $height + 0.001}]
        dict set measures $key $size
    }
    return [dict get $measures $key]
}

# blocks added to the right of a shelf, or nothing when one does not fit its height
proc extend {members used last group tall} {
    global blocks
    foreach block $group {
        set size [measure $block $tall]
        if {![dict get $size fits]} {
            return {}
        }
        set kind [dict get $blocks $block kind]
        if {$last ne ""} {
            set used [expr {$used + [clearance $last $kind]}]
        }
        set used [expr {$used + [dict get $size width]}]
        dict set members $block $size
        set last $kind
    }
    return [list $members $used $last]
}

# shelves of blocks, tallest first, each block folded to the height of the first shelf it fits
proc pack {height limit} {
    global blocks joined
    set groups [concat $joined [lmap block [dict keys $blocks] {
        if {$block in [concat {*}$joined]} continue
        list $block
    }]]
    set order [lsort -real -decreasing -index 1 [lmap group $groups {
        list $group [tcl::mathfunc::max {*}[lmap block $group {dict get [measure $block $height] height}]]
    }]]
    set shelves {}
    foreach item $order {
        lassign $item group tall
        set placed 0
        for {set k 0} {$k < [llength $shelves]} {incr k} {
            lassign [lindex $shelves $k] members used last high
            set grown [extend $members $used $last $group $high]
            if {$grown ne "" && [lindex $grown 1] <= $limit + 0.001} {
                lset shelves $k [list {*}$grown $high]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend shelves [list {*}[extend {} 0.0 "" $group $tall] $tall]
        }
    }
    return $shelves
}

proc estimate {shelves} {
    global quiet
    set width 0.0
    set height 0.0
    set seen [dict create]
    foreach shelf $shelves {
        lassign $shelf members used last tall
        set width [expr {max($width, $used)}]
        set nets [lsort -unique [concat {*}[lmap block [dict keys $members] {block_nets $block}]]]
        foreach net $nets {
            dict incr seen $net
        }
        set height [expr {$height + $tall + [channel_height $nets]}]
    }
    set spine [lmap {net count} $seen {if {$count > 1} {set net} else continue}]
    set spaced [lmap net $spine {if {$net in $quiet} {set net} else continue}]
    return [expr {($width + 1.0 + 0.7 * ([llength $spine] + [llength $spaced])) * $height}]
}

# the folding height and shelf width of least area
proc plan {} {
    global blocks sizes edges well outer gap capacitor resistors
    set heights {}
    dict for {block spec} $blocks {
        set kind [dict get $spec kind]
        foreach name [dict get $spec devices] {
            switch $kind {
                res {
                    lassign [fixed [dict get $resistors $name cell]] x1 y1 x2 y2
                    lappend heights [expr {$y2 - $y1 + 0.29}]
                }
                cap {
                    lassign [dict get $capacitor plate] x1 y1 x2 y2
                    for {set k 1} {$k <= [dict get $sizes C m]} {incr k} {
                        lappend heights [expr {$k * ($y2 - $y1) + ($k - 1) * $gap}]
                    }
                }
                default {
                    set margin [expr {$kind eq "dnwell" ? 2 * ($well + $outer) : 2 * [dict get $edges $kind]}]
                    foreach rows [divisors [dict get $sizes $name nf]] {
                        lappend heights [expr {[dict get [mos_variant $name $rows] height] + $margin}]
                    }
                }
            }
        }
    }
    set best {}
    foreach height [lsort -real -unique $heights] {
        set widest 0.0
        set total 0.0
        foreach block [dict keys $blocks] {
            set width [dict get [measure $block $height] width]
            set widest [expr {max($widest, $width)}]
            set total [expr {$total + $width + 4.0}]
        }
        for {set step 0} {$step <= 40} {incr step} {
            set limit [expr {$widest + ($total - $widest) * $step / 40.0}]
            set shelves [pack $height $limit]
            set area [estimate $shelves]
            if {$best eq "" || $area < [lindex $best 0]} {
                set best [list $area $shelves]
            }
        }
    }
    return [lindex $best 1]
}

proc place {name cell x y} {
    global devices
    box values [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    getcell $cell child 0 0 parent [ongrid $x] [ongrid $y]
    identify $name
    lassign [fixed $cell] x1 y1 x2 y2
    dict set devices $name [dict create cell $cell x [ongrid $x] y [ongrid $y] \
        box [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]]
}

proc device_box {name} {
    global devices
    return [dict get $devices $name box]
}

proc terminal {net x y {layer m2} {length 0}} {
    global terminals
    lappend terminals [list $net [ongrid $x] [ongrid $y] $layer $length]
}

# source, drain and gate of a placed mos, every finger row joined by the same second metal
proc wire_mos {name variant} {
    global devices connections
    lassign [dict get $connections $name] drain gate source
    set x [dict get $devices $name x]
    set y [dict get $devices $name y]
    set pins [dict get $variant pins]
    set columns [dict create]
    foreach column [dict get $pins columns] {
        lassign $column cx bottom top
        dict lappend columns [ongrid $cx] $top
    }
    set places [lsort -real [dict keys $columns]]
    set rows [dict create]
    foreach pad [dict get $pins gates] {
        dict lappend rows [ongrid [lindex $pad 1]] $pad
    }
    set levels [lsort -real [dict keys $rows]]
    set pads [lsort -real -index 0 [dict get $rows [lindex $levels 0]]]
    set stem [expr {$x + ([lindex $pads 0 0] + [lindex $pads 0 2]) / 2.0}]
    foreach level $levels {
        set pads [lsort -real -index 0 [dict get $rows $level]]
        lassign [lindex $pads 0] x1 y1 x2 y2
        set left $x1
        set right [lindex $pads end 2]
        set index 0
        foreach cx $places {
            set net [expr {$index % 2 ? $drain : $source}]
            incr index
            if {$net ne $gate} continue
            set below [lindex [lsort -real [lmap top [dict get $columns $cx] {
                if {$top < $y1} {set top} else continue
            }]] end]
            rect m1 [expr {$x + $cx - 0.115}] [expr {$y + $below - 0.1}] [expr {$x + $cx + 0.115}] [expr {$y + $y1 + 0.1}]
            set left [expr {min($left, $cx - 0.115)}]
            set right [expr {max($right, $cx + 0.115)}]
        }
        rect m1 [expr {$x + $left}] [expr {$y + $y1}] [expr {$x + $right}] [expr {$y + $y2 + 0.1}]
        via1 $stem [expr {$y + $y1 + 0.13}] 1
    }
    terminal $gate $stem [expr {$y + [lindex $levels 0] + 0.13}]
    set index 0
    foreach cx $places {
        set net [expr {$index % 2 ? $drain : $source}]
        incr index
        if {$net eq $gate} continue
        set tops [lsort -real [dict get $columns $cx]]
        foreach top $tops {
            via1 [expr {$x + $cx}] [expr {$y + $top - 0.16}]
        }
        terminal $net [expr {$x + $cx}] [expr {$y + [lindex $tops 0] - 0.16}]
    }
}

# guard ring reached through its left side metal
proc wire_ring {name net} {
    lassign [device_box $name] x1 y1 x2 y2
    via1 $x1 [expr {$y2 - 0.6}]
    terminal $net $x1 [expr {$y2 - 0.6}]
}

# the taller of two neighbours contacts their shared ring side
proc contact_sides {choice} {
    set heights [lmap {name variant} $choice {dict get $variant height}]
    set count [llength $heights]
    set index 0
    set result {}
    foreach {name variant} $choice {
        set height [lindex $heights $index]
        set left [expr {$index == 0 || $height > [lindex $heights $index-1] + 0.001}]
        set right [expr {$index == $count - 1 || $height >= [lindex $heights $index+1] - 0.001}]
        incr index
        lappend result $name [mos_variant $name [dict get $variant rows] $left $right]
    }
    return $result
}

# neighbours overlap their guard ring sides, offset to keep the tip implants apart;
# tops are aligned so that the short devices sit next to the channel
proc draw_row {kind choice x top} {
    global edges connections
    set edge [dict get $edges $kind]
    set line [expr {$x + $edge}]
    set offset 0.0
    set low $top
    foreach {name variant} $choice {
        set cell [dict get $variant cell]
        lassign [fixed $cell] x1 y1 x2 y2
        place $name $cell [expr {$line + $offset - $x1}] [expr {$top - $edge - $y2}]
        set line [expr {$line + $offset - $x1 + $x2}]
        set offset 0.05
        set low [expr {min($low, $top - $edge - $y2 + $y1)}]
        wire_mos $name $variant
    }
    if {$kind eq "nwell"} {
        rect nwell $x [expr {$low - $edge}] [expr {$line + $edge}] $top
    }
    set first [lindex $choice 0]
    wire_ring $first [lindex [dict get $connections $first] 3]
}

proc draw_follower {choice x y} {
    global well outer inner
    lassign $choice name variant
    set cell [dict get $variant cell]
    lassign [fixed $cell] x1 y1 x2 y2
    place $name $cell [expr {$x + $outer + $well - $x1}] [expr {$y + $outer + $well - $y1}]
    lassign [device_box $name] x1 y1 x2 y2
    set dx1 [expr {$x1 - $well}]
    set dy1 [expr {$y1 - $well}]
    set dx2 [expr {$x2 + $well}]
    set dy2 [expr {$y2 + $well}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    rect nwell [expr {$dx1 - $outer}] [expr {$dy1 - $outer}] [expr {$dx1 + $inner}] [expr {$dy2 + $outer}]
    rect nwell [expr {$dx2 - $inner}] [expr {$dy1 - $outer}] [expr {$dx2 + $outer}] [expr {$dy2 + $outer}]
    rect nwell [expr {$dx1 - $outer}] [expr {$dy1 - $outer}] [expr {$dx2 + $outer}] [expr {$dy1 + $inner}]
    rect nwell [expr {$dx1 - $outer}] [expr {$dy2 - $inner}] [expr {$dx2 + $outer}] [expr {$dy2 + $outer}]
    set rx1 [expr {$dx1 - 0.03}]
    set ry1 [expr {$dy1 - 0.03}]
    set rx2 [expr {$dx2 + 0.03}]
    set ry2 [expr {$dy2 + 0.03}]
    tap_ring mvnsd mvnsc $rx1 $ry1 $rx2 $ry2
    rect mcon [expr {$rx1 + 0.4}] [expr {$ry2 - 0.085}] [expr {$rx2 - 0.4}] [expr {$ry2 + 0.085}]
    rect m1 [expr {$rx1 + 0.34}] [expr {$ry2 - 0.115}] [expr {$rx2 - 0.34}] [expr {$ry2 + 0.115}]
    via1 [expr {$rx1 + 0.8}] $ry2
    terminal vdd [expr {$rx1 + 0.8}] $ry2
    wire_mos $name $variant
    wire_ring $name out
}

# segments in series, ends at the top next to the channel
proc draw_resistor {name x y} {
    global resistors devices sizes
    lassign [dict get $sizes $name nets] first last body
    set cell [dict get $resistors $name cell]
    lassign [fixed $cell] x1 y1 x2 y2
    set jog [expr {$x + $x2 - $x1 + 1.045}]
    place $name $cell [expr {$x + 0.145 - $x1}] [expr {$y + 0.145 - $y1}]
    set x [dict get $devices $name x]
    set y [dict get $devices $name y]
    set ends [dict get $resistors $name pins]
    set segments [llength $ends]
    for {set k 0} {$k < $segments - 1} {incr k} {
        lassign [lindex $ends $k] xa bottom top
        set xb [lindex $ends [expr {$k + 1}] 0]
        set end [expr {$k % 2 ? $top : $bottom}]
        rect m1 [expr {$x + $xa - 0.125}] [expr {$y + $end - 0.15}] [expr {$x + $xb + 0.125}] [expr {$y + $end + 0.15}]
    }
    lassign [lindex $ends 0] xa bottom top
    via1 [expr {$x + $xa}] [expr {$y + $top}]
    terminal $first [expr {$x + $xa}] [expr {$y + $top}]
    lassign [lindex $ends end] xb bottom top
    # an odd count leaves the last end at the bottom, taken out to the right because
    # the stub of a single segment would otherwise run over its top end
    if {$segments % 2} {
        via1 [expr {$x + $xb}] [expr {$y + $bottom}]
        rect m2 [expr {$x + $xb}] [expr {$y + $bottom - 0.1}] $jog [expr {$y + $bottom + 0.1}]
        terminal $last $jog [expr {$y + $bottom}]
    } else {
        via1 [expr {$x + $xb}] [expr {$y + $top}]
        terminal $last [expr {$x + $xb}] [expr {$y + $top}]
    }
    wire_ring $name $body
}

# hold capacitor units, bottom plates joined in third metal and top plates in fourth
proc draw_capacitor {choice x y} {
    global capacitor sizes gap
    set cell [dict get $capacitor cell]
    lassign [dict get $capacitor plate] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set rows [dict get $choice rows]
    set columns [dict get $choice columns]
    set units [dict get $sizes C m]
    set right [expr {$x + $columns * $width + ($columns - 1) * $gap}]
    set top [expr {$y + $rows * $height + ($rows - 1) * $gap}]
    for {set k 0} {$k < $units} {incr k} {
        set column [expr {$k / $rows}]
        set row [expr {$k % $rows}]
        set ux [expr {$x + $column * ($width + $gap)}]
        set uy [expr {$y + $row * ($height + $gap)}]
        place C$k $cell [expr {$ux - $x1}] [expr {$uy - $y1}]
        set drop [expr {$ux + $width / 2.0}]
        if {$row > 0} {
            rect m3 $ux [expr {$uy - $gap}] [expr {$ux + $width}] $uy
            rect m4 [expr {$drop - 0.5}] [expr {$uy - 2.0}] [expr {$drop + 0.5}] [expr {$uy + 2.0}]
        }
        if {$column > 0} {
            rect m3 [expr {$ux - $gap}] $uy $ux [expr {$uy + $height}]
        }
        if {$row == $rows - 1 || $k == $units - 1} {
            terminal hold $drop [expr {$uy + $height - 2.0}] m4
        }
    }
    terminal vss $x $top m3 [expr {$right - $x}]
}

proc build {} {
    global sizes blocks devices terminals variants measures resistors capacitor order ports quiet env

    # kit cells
    set variants [dict create]
    set resistors [dict create]
    dict for {name size} $sizes {
        if {![dict exists $size segments]} continue
        set segments [dict get $size segments]
        set cell [generate [dict get $size device] \
            l [ongrid [expr {[dict get $size l] / double($segments)}]] nx $segments viagl 100]
        dict set resistors $name [dict create cell $cell pins [resistor_pins $cell]]
    }
    set size [dict get $sizes C]
    set cell [generate [dict get $size device] w [dict get $size w] l [dict get $size l]]
    set capacitor [dict create cell $cell plate [extent $cell]]
    set measures [dict create]
    set shelves [lmap shelf [plan] {
        lassign $shelf members used kind tall
        dict for {block size} $members {
            if {[dict get $blocks $block kind] ni {res dnwell cap}} {
                dict set members $block choice [contact_sides [dict get $size choice]]
            }
        }
        list $members $used $kind $tall
    }]

    cellname create detector
    load detector
    units microns
    set devices [dict create]

    # shelves of blocks, each with its routing channel above
    set y 0.0
    set channels {}
    set right 0.0
    foreach shelf $shelves {
        set terminals {}
        set x 0.0
        set last ""
        set members [lindex $shelf 0]
        set tall [lindex $shelf 3]
        dict for {block size} $members {
            set kind [dict get $blocks $block kind]
            if {$last ne ""} {
                set x [expr {$x + [clearance $last $kind]}]
            }
            set choice [dict get $size choice]
            set base [expr {$y + $tall - [dict get $size height]}]
            switch $kind {
                res {draw_resistor [dict get $blocks $block devices] $x $base}
                dnwell {draw_follower $choice $x $base}
                cap {draw_capacitor $choice $x $base}
                default {draw_row $kind $choice $x [expr {$y + $tall}]}
            }
            set x [expr {$x + [dict get $size width]}]
            set last $kind
        }
        set right [expr {max($right, $x)}]
        # a third metal terminal is a plate up to its own track, which must therefore
        # come first; the quiet tracks come next, so that their stubs cross no other track
        set nets [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
        set filled [lmap terminal $terminals {
            if {[lindex $terminal 3] eq "m3"} {lindex $terminal 0} else continue
        }]
        set nets [ahead [concat $filled $quiet] [lmap net $order {if {$net in $nets} {set net} else continue}]]
        set base [expr {$y + $tall + 0.6}]
        set tracks [dict create]
        set level $base
        foreach net $nets {
            dict set tracks $net [ongrid [expr {$level + [track_width $net] / 2.0}]]
            set level [expr {$level + [track_step $net]}]
        }
        lappend channels [list $tracks $terminals]
        set y [expr {$y + $tall + [channel_height $nets]}]
    }

    # spine joining the channels at the right, quiet nets outermost and spaced
    set spine [dict create]
    set x [expr {$right + 1.0}]
    foreach net [concat [lmap net $order {if {$net in $quiet} continue; set net}] $quiet] {
        set levels {}
        foreach channel $channels {
            set tracks [lindex $channel 0]
            if {[dict exists $tracks $net]} {
                lappend levels [dict get $tracks $net]
            }
        }
        if {[llength $levels] < 2} continue
        if {$net in $quiet} {
            set x [expr {$x + 0.7}]
        }
        set levels [lsort -real $levels]
        rect m2 [expr {$x - 0.15}] [lindex $levels 0] [expr {$x + 0.15}] [lindex $levels end]
        foreach level $levels {
            via2 $x $level
        }
        dict set spine $net $x
        set x [expr {$x + 0.7}]
    }

    # channel tracks and stubs
    set labelled {}
    foreach channel $channels {
        lassign $channel tracks terminals
        set spans [dict create]
        foreach terminal $terminals {
            lassign $terminal net x y layer length
            set t [dict get $tracks $net]
            switch $layer {
                m2 {
                    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $t
                    via2 $x $t
                    dict lappend spans $net [expr {$x - 0.3}] [expr {$x + 0.3}]
                }
                m4 {
                    rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $t
                    via3 $x $t
                    dict lappend spans $net [expr {$x - 0.4}] [expr {$x + 0.4}]
                }
                m3 {
                    rect m3 $x $y [expr {$x + $length}] $t
                    dict lappend spans $net $x [expr {$x + $length}]
                }
            }
        }
        dict for {net xs} $spans {
            if {[dict exists $spine $net]} {
                lappend xs [expr {[dict get $spine $net] + 0.2}]
            }
            set port [expr {$net ni $labelled && ($net in $ports || $net eq "hold")}]
            if {$port && $net in $ports} {
                lappend xs 0.0
            }
            set xs [lsort -real $xs]
            set t [dict get $tracks $net]
            set w [track_width $net]
            set left [lindex $xs 0]
            rect m3 $left [expr {$t - $w / 2.0}] [lindex $xs end] [expr {$t + $w / 2.0}]
            if {$port} {
                lappend labelled $net
                box values [ongrid $left] [ongrid [expr {$t - 0.2}]] [ongrid [expr {$left + 0.2}]] [ongrid [expr {$t + 0.2}]]
                label $net c metal3
            }
        }
    }

    # ports in the configured order
    foreach net $ports {
        if {$net ni $labelled} {
            error "port $net has no track"
        }
        findlabel $net
        port make
    }
    if {"hold" ni $labelled} {
        error "hold has no track"
    }

    select top cell
    puts "detector bbox [box values]"
    gds write $env(GDS)
    if {![file exists $env(GDS)]} {
        error "no GDS written to $env(GDS)"
    }
}

set status [catch {
    file delete $env(GDS)
    set scratch [file normalize [file join [file dirname $env(GDS)] scratch[pid]]]
    file mkdir $scratch
    set geometry [dict create]
    source $env(SIZES)

    # drain gate source body of each transistor, from the topology
    set connections [dict create]
    dict for {name size} $sizes {
        if {[dict exists $size nf]} {
            dict set connections $name [dict get $size nets]
        }
    }
    build
} message]
if {[info exists scratch]} {
    file delete -force $scratch
}
if {$status} {
    puts stderr "layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
