# ptat_core layout from the kit's device generators, for Magic in batch mode

set schematic circuits/ptat_core.spice
set out_dir build/layout
set top ptat_core
set ground VSSA
set supply VDDA

# Pair rows hold at most this many units, a unit being one MC finger and its MS fingers.
set units_per_row 4
set edge_fingers 2

# Other devices: these first, the rest by name, in rows as wide as the pair rows
set device_order {XML XMSC1 XMSC2 XMSC3 XMSC4 XMF1 XMF2 XMF3 XMF4 XMK1 XMK2 XMKD XMK3 XMK4
    XMKB2 XMKBD XMKB3 XMKB4 XMFB2 XMFB3 XMFB4 XMPB1}

# PMOS copies by output net, inside a ring of dummies. The inner columns take the
# two-finger stacks, point-symmetric about the centre, and the outer columns take single
# fingers. A dummy is -.
set copy_grid {
    {-  Z1 Z3  Z1 -}
    {VF Z2 NSB Z2 VF}
    {VF Z1 Z4  Z1 VF}
    {VF Z1 NS  Z1 VF}
    {VF Z2 B1  Z2 VF}
    {-  Z1 Z3  Z1 -}
}

# Drawing sizes (um)
set grid 0.005
set segment_gap 0.6
set margin 0.6
set track_width 0.4
set track_pitch 0.8
set stub_width 0.3
set gate_headroom 0.5
set well_gap 3.0
set tap_height 0.3
set tap_step 8.0
set trunk_width 0.6
set trunk_pitch 1.2
set trunk_clearance 2.0
set cap_gap 1.0

# Schematic

proc microns {text} {
    if {![regexp -nocase {^([-+0-9.e]+)([fpnum]?)$} $text -> number unit]} {
        error "cannot read the size '$text'"
    }
    return [expr {$number * [dict get {"" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3} [string tolower $unit]]}]
}

proc read_devices {path cell} {
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {dict set devices "" [lrange $words 2 end]}
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set sizes [dict create w 0 l 0 ng 1 m 1]
            foreach word [lsearch -all -inline -glob $words *=*] {
                lassign [split $word =] key value
                dict set sizes [string tolower $key] $value
            }
            set plain [lsearch -all -inline -not -glob $words *=*]
            set d [dict create model [lindex $plain end] nodes [lrange $plain 1 end-1] \
                w [expr {[microns [dict get $sizes w]] / [dict get $sizes ng]}] \
                l [microns [dict get $sizes l]] ng [dict get $sizes ng] m [dict get $sizes m]]
            foreach key {d g s b} net [dict get $d nodes] {dict set d $key $net}
            dict set devices [lindex $words 0] $d
        }
    }
    if {[dict size $devices] < 2} {error "$path: no devices in $cell"}
    return $devices
}

set devices [read_devices $schematic $top]
set ports [dict get $devices ""]
dict unset devices ""
set placed [dict create]

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {error "$name is not in the schematic"}
    return [dict get $devices $name]
}

# Segments: one generator instance each, with the net of every strip and of the gate.
# A segment with a bulk net of its own gets its own well inside a guard ring.

proc segment {model w l strips gate {bulk ""}} {
    return [dict create model $model w $w l $l nf [expr {[llength $strips] - 1}] strips $strips \
        gate $gate bulk $bulk]
}

proc dummy {d fingers net} {
    return [segment [dict get $d model] [dict get $d w] [dict get $d l] [lrepeat [expr {$fingers + 1}] $net] $net]
}

proc device_segment {name fingers} {
    global ground supply
    set d [device $name]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend strips [dict get $d [expr {$i % 2 ? "s" : "d"}]]}
    set bulk [expr {[dict get $d b] in [list $ground $supply] ? "" : [dict get $d b]}]
    return [segment [dict get $d model] [dict get $d w] [dict get $d l] $strips [dict get $d g] $bulk]
}

# Strip nets along fingers that each join two nets: every finger leaves by its other end.
proc walk {start fingers} {
    set strips [list $start]
    foreach ends $fingers {
        set here [lindex $strips end]
        lassign $ends one other
        if {$here eq $one} {lappend strips $other} elseif {$here eq $other} {lappend strips $one} else {
            error "a finger from $one to $other cannot follow the strip $here"
        }
    }
    return $strips
}

# Pair rows: MC joins V(k-1) to V(k), and its MS fingers run from V(k) to Y(k) and back.
# Two units make a period with MC at both ends, so each period is its own common centroid.
proc pair_row {cell units} {
    global edge_fingers ground placed
    set conducting [device XMC$cell]
    set saturated [device XMS$cell]
    set ratio [expr {[dict get $saturated ng] / [dict get $conducting ng]}]
    if {$ratio * [dict get $conducting ng] != [dict get $saturated ng] || $ratio % 4} {
        error "XMS$cell must have a multiple of four fingers for each finger of XMC$cell"
    }
    foreach key {model w l g} {
        if {[dict get $conducting $key] ne [dict get $saturated $key]} {error "XMC$cell and XMS$cell differ in $key"}
    }
    lassign [list [dict get $conducting s] [dict get $conducting d] [dict get $saturated d]] low middle high
    if {[dict get $saturated s] ne $middle} {error "XMS$cell does not start at the drain of XMC$cell"}
    set c [list [list $low $middle]]
    set s [lrepeat $ratio [list $middle $high]]
    if {$units % 2 == 0} {
        set fingers {}
        for {set unit 0} {$unit < $units} {incr unit 2} {lappend fingers {*}$c {*}$s {*}$s {*}$c}
        set pieces [list [walk $low $fingers]]
    } else {
        # No strip walk with an odd MC count reads the same both ways, so the odd unit's
        # MC finger stands alone in the middle, between two mirrored pieces.
        set fingers [lrange $s [expr {$ratio / 2}] end]
        for {set unit 1} {$unit < $units} {incr unit 2} {
            if {$unit % 4 == 1} {lappend fingers {*}$s {*}$c} else {lappend fingers {*}$c {*}$s}
        }
        set right [walk $middle $fingers]
        set pieces [list [lreverse $right] [list $low $middle] $right]
    }
    dict incr placed XMC$cell $units
    dict incr placed XMS$cell [expr {$units * $ratio}]
    set edge [dummy $conducting $edge_fingers $ground]
    set segments [list $edge]
    foreach strips $pieces {
        lappend segments [segment [dict get $conducting model] [dict get $conducting w] [dict get $conducting l] $strips [dict get $conducting g]]
    }
    return [dict create well psub segments [list {*}$segments $edge]]
}

# Cell k is XMCk with XMSk. The rows of a cell share its periods evenly, and an odd unit
# goes to its middle row.
proc pair_rows {} {
    global devices units_per_row
    set rows {}
    foreach name [lsort -dictionary -decreasing [dict keys $devices XMC*]] {
        set cell [string range $name 3 end]
        set units [dict get [device $name] ng]
        set periods [expr {$units / 2}]
        set count [expr {max(1, ($periods + $units_per_row / 2 - 1) / ($units_per_row / 2))}]
        for {set r 0} {$r < $count} {incr r} {
            set share [expr {2 * ($periods / $count + ($r < $periods % $count))}]
            if {$units % 2 && $r == $count / 2} {incr share}
            lappend rows [pair_row $cell $share]
        }
    }
    return $rows
}

# PMOS copies: a single finger from the supply, or a stack of two
proc copy_rows {} {
    global devices copy_grid supply placed
    set pool [dict create]
    dict for {name d} $devices {
        if {[dict get $d model] ne "sg13_lv_pmos" || [dict get $d s] ne $supply || [dict get $d b] ne $supply} continue
        set unit $d
        set stack [list $name {*}[dict keys [dict filter $devices script {other e} {
            expr {[dict get $e s] eq [dict get $d d] && [dict get $e model] eq [dict get $d model]}
        }]]]
        set out [dict get [device [lindex $stack end]] d]
        foreach member $stack {
            foreach key {ng w l g} {
                if {[dict get [device $member] $key] ne [dict get $d $key]} {error "$member is not a copy like $name"}
            }
        }
        dict lappend pool $out [list $stack [list $supply {*}[lrepeat [expr {[llength $stack] - 1}] ""] $out]]
    }
    if {![info exists unit]} {return {}}
    set columns [llength [lindex $copy_grid 0]]
    set rows {}
    foreach line [list [lrepeat $columns -] {*}$copy_grid [lrepeat $columns -]] {
        set segments {}
        set column 0
        foreach out $line {
            set fingers [expr {$column == 0 || $column == $columns - 1 ? 1 : 2}]
            incr column
            if {$out eq "-"} {
                lappend segments [dummy $unit $fingers $supply]
                continue
            }
            lassign [expr {[dict exists $pool $out] ? [lindex [dict get $pool $out] 0] : ""}] stack strips
            if {[llength $stack] != $fingers} {error "the copy grid has no $fingers-finger copy into $out left"}
            dict set pool $out [lrange [dict get $pool $out] 1 end]
            foreach name $stack {dict incr placed $name}
            lappend segments [segment [dict get $unit model] [dict get $unit w] [dict get $unit l] $strips [dict get $unit g]]
        }
        lappend rows [dict create well nwell segments $segments]
    }
    return $rows
}

# Rows of whatever is left, in the order asked for, with a device cut into pieces where
# one row can't hold it
proc device_rows {names width} {
    global segment_gap placed
    set rows {}
    set segments {}
    set used 0
    foreach name $names {
        set left [dict get [device $name] ng]
        while {$left > 0} {
            set fingers $left
            while {$fingers > 1 && [dict get [cell_of [device_segment $name $fingers]] width] > $width} {
                set fingers [expr {($fingers + 1) / 2}]
            }
            set seg [device_segment $name $fingers]
            set size [dict get [cell_of $seg] width]
            if {$segments ne "" && $used + $segment_gap + $size > $width} {
                lappend rows [dict create well psub segments $segments]
                set segments {}
                set used 0
            }
            lappend segments $seg
            dict incr placed $name $fingers
            set used [expr {$used + ($used > 0 ? $segment_gap : 0) + $size}]
            incr left -$fingers
        }
    }
    if {$segments ne ""} {lappend rows [dict create well psub segments $segments]}
    return $rows
}

proc row_width {r} {
    global segment_gap
    set width [expr {-$segment_gap}]
    foreach seg [dict get $r segments] {set width [expr {$width + [dict get [cell_of $seg] width] + $segment_gap}]}
    return $width
}

# Drawing helpers

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A cut of the given size: the stubs, tracks and trunks around it are wide enough to enclose it.
proc cut {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A guard ring's fixed outline, not its well, lands on the box, so the cell is moved after.
proc place {name x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $name
    move to [snap $x]um [snap $y]um
}

# Each track on Metal3 runs from its leftmost stub to its net's trunk.
set tracks [dict create]
proc track {net y x} {
    global tracks
    set key [list $net $y]
    if {[dict exists $tracks $key]} {set x [expr {min($x, [dict get $tracks $key])}]}
    dict set tracks $key $x
}

proc bbox_of {types} {
    select top cell
    select area $types
    return [select bbox]
}

# Generator cells, one for each size, with the places that the wiring needs
set cells [dict create]
proc cell_of {seg} {
    global cells
    set model [dict get $seg model]
    set guard [expr {[dict get $seg bulk] ne ""}]
    set key [list $model [dict get $seg w] [dict get $seg l] [dict get $seg nf] $guard]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set parameters [dict merge [sg13g2::${model}_defaults] [dict create \
        w [dict get $seg w] l [dict get $seg l] nf [dict get $seg nf] guard $guard topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc +20 viadrn +20 doports 0]]
    # Under 0.5 um the kit's spacing puts the gate contact's Metal1 too near the strips.
    if {[dict get $seg w] < 0.5} {dict set parameters gate_to_polycont 0.4}
    # The ring's own spacing leaves no room for our gate via and strip metal.
    if {$guard} {dict set parameters set_y_to_guard 0.7}
    # Cells are named here, because the toolkit's name hash loses the first parameters.
    set name [string map {. p} [format %s_w%s_l%s_nf%d%s $model [dict get $seg w] [dict get $seg l] \
        [dict get $seg nf] [expr {$guard ? "_ring" : ""}]]]
    cellname create $name
    pushstack $name
    sg13g2::${model}_draw $parameters
    popstack
    set kind [expr {[string match *pmos $model] ? "p" : "n"}]
    pushstack $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set diffusion [bbox_of ${kind}diff,${kind}diffc,${kind}mos]
    set contact [bbox_of ${kind}diffc]
    set poly [bbox_of polycont]
    set ring [bbox_of nsc]
    popstack
    set info [dict create name $name width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        strip_x [expr {[lindex $diffusion 0] - $x0 + 0.15}] \
        pitch [expr {([lindex $diffusion 2] - [lindex $diffusion 0] - 0.3) / [dict get $seg nf]}] \
        strip_y [expr {[lindex $contact 1] - $y0}] gate_y [expr {[lindex $poly 3] - $y0}] \
        gate_bottom [expr {[lindex $poly 1] - $y0}] \
        middle_y [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2.0 - $y0}] \
        ring_left [expr {[lindex $ring 0] - $x0}] ring_right [expr {[lindex $ring 2] - $x0}]]
    dict set cells $key $info
    return $info
}

# Rows, bottom up
drc off
load $top
units microns

set rows [pair_rows]
set width [tcl::mathfunc::max {*}[lmap r $rows {row_width $r}]]
set copies [copy_rows]
set rest {}
set caps {}
foreach name [list {*}$device_order {*}[lsort -dictionary [dict keys $devices]]] {
    if {[dict exists $placed $name] || $name in $rest || $name in $caps} continue
    if {[dict get [device $name] model] eq "cap_cmim"} {lappend caps $name} else {lappend rest $name}
}
lappend rows {*}[device_rows $rest $width] {*}$copies
foreach name $caps {dict incr placed $name}

# Every device of the schematic must be drawn, finger for finger.
set missing {}
dict for {name d} $devices {
    set have [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$have != [dict get $d ng] * [dict get $d m]} {lappend missing "$name ($have of [expr {[dict get $d ng] * [dict get $d m]}])"}
}
if {$missing ne ""} {error "not drawn as in the schematic: [join $missing {, }]"}

set nrows [llength $rows]
set row_width [lmap r $rows {row_width $r}]
set row_height [lmap r $rows {tcl::mathfunc::max {*}[lmap seg [dict get $r segments] {
    expr {[dict get [cell_of $seg] height] + $gate_headroom}
}]}]
set widest [tcl::mathfunc::max {*}$row_width]

# The generators leave the last device cell open for editing.
load $top
select top cell
edit

proc uniq {items drop} {
    set kept {}
    foreach item $items {
        if {$item ne "" && $item ni $drop && $item ni $kept} {lappend kept $item}
    }
    return $kept
}

# Channels, bottom up: a track for each gate net of the row below, the tie of the well on
# both sides or a gap between wells, then a track for each strip net of the row above
set y 0
set channels {}
set row_y {}
for {set i 0} {$i <= $nrows} {incr i} {
    set below [expr {$i > 0 ? [dict get [lindex $rows $i-1] segments] : {}}]
    set above [expr {$i < $nrows ? [dict get [lindex $rows $i] segments] : {}}]
    set wells [lsort -unique [lmap j [list [expr {max($i - 1, 0)}] [expr {min($i, $nrows - 1)}]] {dict get [lindex $rows $j] well}]]
    set tie [expr {[llength $wells] == 1 ? [dict get [list psub $ground nwell $supply] $wells] : ""}]
    set ch [dict create tie $tie gates {} strips {}]
    set y [expr {$y + $margin}]
    foreach net [uniq [lmap seg $below {dict get $seg gate}] $tie] {
        dict set ch gates $net [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    if {$tie ne ""} {
        dict set ch tie_y [expr {$y + $track_pitch / 2.0}]
        dict set ch gates $tie [dict get $ch tie_y]
        dict set ch strips $tie [dict get $ch tie_y]
        set y [expr {$y + $track_pitch}]
    } else {
        dict set ch well_y [expr {$y + $well_gap / 2.0}]
        set y [expr {$y + $well_gap}]
    }
    foreach net [uniq [concat {*}[lmap seg $above {dict get $seg strips}]] $tie] {
        dict set ch strips $net [expr {$y + $track_pitch / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    lappend channels $ch
    set y [expr {$y + $margin}]
    if {$i < $nrows} {
        lappend row_y $y
        set y [expr {$y + [lindex $row_height $i]}]
    }
}
set height $y

# Rows about one centre line, each strip and gate with a stub down or up to its track
set stubs {}
for {set i 0} {$i < $nrows} {incr i} {
    set x [expr {($widest - [lindex $row_width $i]) / 2.0}]
    set y0 [lindex $row_y $i]
    set below [lindex $channels $i]
    set above [lindex $channels $i+1]
    foreach seg [dict get [lindex $rows $i] segments] {
        set c [cell_of $seg]
        place [dict get $c name] $x $y0
        set nf [dict get $seg nf]
        set pitch [dict get $c pitch]
        set strip_bottom [expr {$y0 + [dict get $c strip_y]}]
        set index 0
        foreach net [dict get $seg strips] {
            set sx [expr {$x + [dict get $c strip_x] + $index * $pitch}]
            # Metal1 below each strip, for the area of a narrow finger's contact
            rect metal1 [expr {$sx - 0.15}] [expr {$strip_bottom - 0.25}] [expr {$sx + 0.15}] [expr {$strip_bottom + 0.3}]
            # A strip of no net gets a patch, for the area of its Metal2.
            set ty [expr {$net eq "" ? "" : [dict get $below strips $net]}]
            lappend stubs [list $net $sx [expr {$strip_bottom + 0.2}] $ty]
            # The guard ring of an own well joins the strip on its bulk net.
            if {$net ne "" && $net eq [dict get $seg bulk]} {
                set ring [expr {$x + [dict get $c [expr {$index ? "ring_right" : "ring_left"}]]}]
                rect metal1 [expr {min($sx, $ring)}] [expr {$strip_bottom - 0.25}] [expr {max($sx, $ring)}] [expr {$y0 + [dict get $c middle_y]}]
            }
            incr index
        }
        set step [expr {min($nf, 8)}]
        for {set finger [expr {$step / 2}]} {$finger < $nf} {incr finger $step} {
            set gx [expr {$x + [dict get $c strip_x] + ($finger + 0.5) * $pitch}]
            set gy [expr {$y0 + [dict get $c gate_y] + 0.2}]
            rect metal1 [expr {$gx - 0.15}] [expr {$y0 + [dict get $c gate_bottom]}] [expr {$gx + 0.15}] [expr {$gy + 0.2}]
            cut via1 $gx $gy
            lappend stubs [list [dict get $seg gate] $gx [expr {$gy - 0.15}] [dict get $above gates [dict get $seg gate]]]
        }
        set x [expr {$x + [dict get $c width] + $segment_gap}]
    }
}

# Stubs on Metal2, each ending on its track with a via
set landed [dict create]
foreach stub $stubs {
    lassign $stub net sx sy ty
    set h [expr {$stub_width / 2.0}]
    if {$ty eq ""} {
        rect metal2 [expr {$sx - $h}] [expr {$sy - 0.3}] [expr {$sx + $h}] [expr {$sy + 0.3}]
        continue
    }
    rect metal2 [expr {$sx - $h}] [expr {min($sy, $ty - 0.2)}] [expr {$sx + $h}] [expr {max($sy, $ty + 0.2)}]
    cut via2 $sx $ty
    track $net $ty $sx
    dict lappend landed $ty $sx
}

# Ties under the middle track, with vias up to it clear of the stubs that land there
foreach ch $channels {
    if {[dict get $ch tie] eq ""} continue
    set ty [dict get $ch tie_y]
    set h [expr {$tap_height / 2.0}]
    lassign [expr {[dict get $ch tie] eq $ground ? {psc psd} : {nsc nsd}}] contact diffusion
    rect $diffusion -0.07 [expr {$ty - $h - 0.07}] [expr {$widest + 0.07}] [expr {$ty + $h + 0.07}]
    rect $contact 0 [expr {$ty - $h}] $widest [expr {$ty + $h}]
    rect metal1 0 [expr {$ty - $h - 0.05}] $widest [expr {$ty + $h + 0.05}]
    set taken [expr {[dict exists $landed $ty] ? [dict get $landed $ty] : {}}]
    for {set tx 1.0} {$tx + 1.0 < $widest} {set tx [expr {$tx + $tap_step}]} {
        set clear 1
        foreach sx $taken {if {$sx > $tx - 1.2 && $sx < $tx + 1.8} {set clear 0}}
        if {!$clear} continue
        rect metal2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.8}] [expr {$ty + 0.2}]
        cut via1 $tx $ty
        cut via2 [expr {$tx + 0.6}] $ty
    }
    track [dict get $ch tie] $ty 0.5
}

# NWell over the PMOS rows and their ties
set first [lsearch [lmap r $rows {dict get $r well}] nwell]
if {$first >= 0} {
    set ch [lindex $channels $first]
    rect nwell -1.0 [expr {[dict exists $ch well_y] ? [dict get $ch well_y] : 0}] [expr {$widest + 1.0}] $height
}

# MIM capacitors in a row on top, each plate taken down to a track of its own
set y [expr {$height + $margin}]
set cap_bottom [expr {$y + 2 * [llength $caps] * $track_pitch + 3.0}]
set x $margin
foreach name $caps {
    set d [device $name]
    set cell [string map {. p} [format cap_cmim_w%s_l%s [dict get $d w] [dict get $d l]]]
    if {![dict exists $cells $cell]} {
        cellname create $cell
        pushstack $cell
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w [dict get $d w] l [dict get $d l] doports 0]]
        select top cell
        lassign [box values] x0 y0 x1 y1
        popstack
        dict set cells $cell [expr {$x1 - $x0}]
    }
    set size [dict get $cells $cell]
    place $cell $x $cap_bottom
    lassign [dict get $d nodes] plate bottom
    set bottom_y [expr {$y + $track_pitch / 2.0}]
    set plate_y [expr {$bottom_y + $track_pitch}]
    set y [expr {$y + 2 * $track_pitch}]

    # bottom plate: a Metal5 tab with a via down to Metal4
    set bx [expr {$x + 2.0}]
    rect metal5 [expr {$bx - 0.5}] [expr {$cap_bottom - 2.0}] [expr {$bx + 0.5}] [expr {$cap_bottom + 0.1}]
    cut via4 $bx [expr {$cap_bottom - 1.5}]
    rect metal4 [expr {$bx - 0.3}] [expr {$bottom_y - 0.3}] [expr {$bx + 0.3}] [expr {$cap_bottom - 1.2}]
    cut via3 $bx $bottom_y
    track $bottom $bottom_y $bx

    # top plate: a TopMetal1 tab past the bottom plate, down through a Metal5 island
    set tx [expr {$x + $size - 3.0}]
    rect metal6 [expr {$tx - 0.82}] [expr {$cap_bottom - 2.9}] [expr {$tx + 0.82}] [expr {$cap_bottom + 1.3}]
    rect metal5 [expr {$tx - 0.5}] [expr {$cap_bottom - 3.0}] [expr {$tx + 0.5}] [expr {$cap_bottom - 1.4}]
    cut via5 $tx [expr {$cap_bottom - 2.0}] 0.62
    cut via4 $tx [expr {$cap_bottom - 2.75}]
    rect metal4 [expr {$tx - 0.3}] [expr {$plate_y - 0.3}] [expr {$tx + 0.3}] [expr {$cap_bottom - 2.45}]
    cut via3 $tx $plate_y
    track $plate $plate_y $tx
    set x [expr {$x + $size + $cap_gap}]
}

# Trunks on Metal4 to the right of the rows, one for each net, with the port labels
set trunk_x [dict create]
set x [expr {$widest + $trunk_clearance}]
foreach net [lsort -dictionary -unique [lmap key [dict keys $tracks] {lindex $key 0}]] {
    dict set trunk_x $net $x
    set x [expr {$x + $trunk_pitch}]
}
set reach [dict create]
dict for {key left} $tracks {
    lassign $key net ty
    set tx [dict get $trunk_x $net]
    rect metal3 [expr {$left - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$tx + 0.2}] [expr {$ty + $track_width / 2.0}]
    cut via3 $tx $ty
    dict lappend reach $net $ty
}
dict for {net ys} $reach {
    set tx [dict get $trunk_x $net]
    set h [expr {$trunk_width / 2.0}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 2.5}]
    rect metal4 [expr {$tx - $h}] $low [expr {$tx + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    box [snap [expr {$tx - $h}]]um [snap $low]um [snap [expr {$tx + $h}]]um [snap [expr {$low + 2.0}]]um
    label $net c metal4
    if {$net in $ports} {
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# Output
file mkdir $out_dir
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "ptat_core: %d rows, outline %s um, area %.0f um^2" $nrows [box values] [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write $out_dir/$top.gds
quit -noprompt
