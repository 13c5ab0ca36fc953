# ptat_core layout from the kit's device generators, for Magic in batch mode

set schematic circuits/ptat_core.spice
set out_dir build/layout
if {[info exists env(CORE_SCHEMATIC)]} {set schematic $env(CORE_SCHEMATIC)}
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
set top ptat_core
set ground VSSA
set supply VDDA

# Pair rows hold at most this many units, a unit being one MC finger and its MS fingers.
set units_per_row 4
set edge_fingers 2

# Compensation dummies: rows, each spread evenly about its centre
set dummy_rows 1

# Other devices: these first, the rest by name, in rows as wide as the pair rows
set device_order {XMF1 XMF2 XMKD XMK1 XMK2 XMK3 XMK4 XMF3 XMF4}

# PMOS copies: the output of each loop-unit stack, or - for a dummy stack, in a ring of
# dummy stacks. Left empty, the grid is filled point-symmetrically with copy_columns
# columns, and the log shows it.
set copy_grid {}
set copy_columns 4

# Drawing sizes (um)
set grid 0.005
set segment_gap 0.6
set margin 0.6
set track_width 0.4
set track_pitch 0.8
set stub_width 0.3
set via_size 0.2
set gate_headroom 0.5
set well_gap 3.0
set tap_height 0.3
set tap_step 8.0
set trunk_width 0.8
set trunk_pitch 1.6
set trunk_clearance 3.0

# Schematic

proc microns {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.e]+)([fpnum]?)$} $text -> number unit]} {
        error "cannot read the size '$text'"
    }
    set value $number
    if {$unit ne ""} {set value [expr {$number * [dict get $scale [string tolower $unit]] * 1e6}]}
    return $value
}

proc read_devices {path cell} {
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {dict set devices "" [lrange $words 2 end]}
            continue
        }
        if {$first eq ".ends"} {set inside 0; continue}
        if {!$inside || [string index $first 0] ne "x"} continue
        set sizes [dict create w 0 l 0 ng 1 m 1]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set sizes [string tolower $key] $value
        }
        lassign [lrange $words 1 5] drain gate source bulk model
        set finger [expr {[microns [dict get $sizes w]] / [dict get $sizes ng]}]
        dict set devices [lindex $words 0] [dict create model $model d $drain g $gate s $source b $bulk \
            w $finger l [microns [dict get $sizes l]] ng [dict get $sizes ng] m [dict get $sizes m]]
    }
    if {[dict size $devices] < 2} {error "$path: no devices in $cell"}
    return $devices
}

# The wire-load estimates are ideal capacitors, which LVS refuses, so the copy that the
# layout is compared with has none.
proc write_lvs_copy {path copy} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {![regexp -nocase {^\s*c\S*\s} $line]} {lappend kept $line}
    }
    set handle [open $copy w]
    puts $handle "* ptat_core without its wire-load estimates, written by layout/ptat_core.tcl"
    puts -nonewline $handle [join $kept \n]
    close $handle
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

proc count {name fingers} {
    global placed
    dict incr placed $name $fingers
}

# Segments: one generator instance each, with the net of every strip and of the gate

proc segment {model w l strips gate} {
    return [dict create model $model w $w l $l nf [expr {[llength $strips] - 1}] strips $strips gate $gate]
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

# One copy of a device as drawn alone, its strips alternating from the end named first
proc device_segment {name {first d} {fingers 0}} {
    set d [device $name]
    if {$fingers == 0} {set fingers [dict get $d ng]}
    set other [dict get {d s s d} $first]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [dict get $d [expr {$i % 2 ? $other : $first}]]
    }
    count $name $fingers
    return [segment [dict get $d model] [dict get $d w] [dict get $d l] $strips [dict get $d g]]
}

proc dummy_segment {model w l fingers net} {
    return [segment $model $w $l [lrepeat [expr {$fingers + 1}] $net] $net]
}

proc row {well segments} {
    return [dict create well $well segments $segments]
}

# Pair rows: MC joins V(k-1) to V(k), and its MS fingers run from V(k) to X(k) and back.
# Two units make a period, MC at both ends, so each period is its own common centroid.
proc pair_row {cell units} {
    global ground edge_fingers
    set conducting [device XMC$cell]
    set saturated [device XMS$cell]
    set ratio [expr {[dict get $saturated ng] / [dict get $conducting ng]}]
    if {$ratio * [dict get $conducting ng] != [dict get $saturated ng] || $ratio % 2} {
        error "XMS$cell must have an even number of fingers for each finger of XMC$cell"
    }
    if {[dict get $conducting w] != [dict get $saturated w] || [dict get $conducting l] != [dict get $saturated l]} {
        error "XMC$cell and XMS$cell need equal fingers"
    }
    set low [dict get $conducting s]
    set middle [dict get $conducting d]
    set high [dict get $saturated d]
    if {[dict get $saturated s] ne $middle} {error "XMS$cell does not start at the drain of XMC$cell"}
    set c [list [list $low $middle]]
    set s [lrepeat $ratio [list $middle $high]]
    set fingers {}
    for {set unit 0} {$unit + 1 < $units} {incr unit 2} {
        lappend fingers {*}$c {*}$s {*}$s {*}$c
    }
    if {$units % 2} {lappend fingers {*}$c {*}$s}
    count XMC$cell $units
    count XMS$cell [expr {$units * $ratio}]
    set w [dict get $conducting w]
    set l [dict get $conducting l]
    set model [dict get $conducting model]
    set edge [dummy_segment $model $w $l $edge_fingers $ground]
    return [row psub [list $edge [segment $model $w $l [walk $low $fingers] [dict get $conducting g]] $edge]]
}

# Even spread: each net's copies sit at the centres of equal shares of the row.
proc spread {counts} {
    set total 0
    dict for {net n} $counts {incr total $n}
    set slots {}
    dict for {net n} $counts {
        for {set i 0} {$i < $n} {incr i} {
            lappend slots [list [expr {($i + 0.5) * $total / $n}] $net]
        }
    }
    set order {}
    foreach slot [lsort -real -index 0 $slots] {lappend order [lindex $slot 1]}
    return $order
}

proc compensation_rows {} {
    global devices dummy_rows ground
    set names [lsort -dictionary [dict keys [dict filter $devices script {name d} {
        expr {[dict get $d d] eq [dict get $d s] && [dict get $d g] eq [dict get $d b]}
    }]]]
    if {$names eq ""} {return {}}
    set rows {}
    for {set r 0} {$r < $dummy_rows} {incr r} {
        set counts [dict create]
        foreach name $names {
            set m [dict get [device $name] m]
            set share [expr {$m / $dummy_rows + ($r < $m % $dummy_rows)}]
            if {$share} {dict set counts $name $share}
        }
        set segments {}
        foreach name [spread $counts] {lappend segments [device_segment $name]}
        set first [lindex $segments 0]
        set edge [dummy_segment [dict get $first model] [dict get $first w] [dict get $first l] 1 $ground]
        lappend rows [row psub [list $edge {*}$segments $edge]]
    }
    return $rows
}

# PMOS stacks: a device from the supply whose drain is the source of the next one
proc copy_rows {} {
    global devices copy_grid copy_columns supply
    set stacks [dict create]
    set model ""
    dict for {name d} $devices {
        if {[dict get $d s] ne $supply || ![string match *pmos [dict get $d model]]} continue
        dict for {other e} $devices {
            if {[dict get $e s] eq [dict get $d d] && [dict get $e g] eq [dict get $d g]} {
                if {[dict get $d ng] != 1 || [dict get $e ng] != 1 || [dict get $d w] != [dict get $e w]} {
                    error "the stack $name $other is not two equal single fingers"
                }
                dict lappend stacks [dict get $e d] [list $name $other]
                set model [dict get $d model]
                set w [dict get $d w]
                set l [dict get $d l]
                set gate [dict get $d g]
            }
        }
    }
    if {$model eq ""} {return {}}
    if {$copy_grid eq ""} {
        set copy_grid [symmetric_grid $stacks $copy_columns]
        puts "copy grid: [join [lmap line $copy_grid {list $line}] { }]"
    }
    set edge [segment $model $w $l [list $supply $supply $supply] $supply]
    set ring [row nwell [lrepeat [expr {[llength [lindex $copy_grid 0]] + 2}] $edge]]
    set rows [list $ring]
    foreach line $copy_grid {
        set segments [list $edge]
        foreach out $line {
            if {$out eq "-"} {
                lappend segments $edge
                continue
            }
            if {![dict exists $stacks $out] || [llength [dict get $stacks $out]] == 0} {
                error "the copy grid asks for more stacks into $out than the schematic has: [stack_counts $stacks]"
            }
            set pool [dict get $stacks $out]
            foreach name [lindex $pool 0] {count $name 1}
            dict set stacks $out [lrange $pool 1 end]
            lappend segments [segment $model $w $l [list $supply "" $out] $gate]
        }
        lappend segments $edge
        lappend rows [row nwell $segments]
    }
    dict for {out pool} $stacks {
        if {[llength $pool]} {error "the copy grid leaves out stacks: [stack_counts $stacks] more"}
    }
    lappend rows $ring
    return $rows
}

# Point symmetry: every place has a partner mirrored through the centre. Each output
# takes whole pairs, the odd ones out share the pairs nearest the centre, and - fills.
proc symmetric_grid {stacks columns} {
    set counts [dict create]
    set total 0
    dict for {out pool} $stacks {
        dict set counts $out [llength $pool]
        incr total [llength $pool]
    }
    set rows [expr {($total + $columns - 1) / $columns}]
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mirror [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
            if {$mirror eq [list $r $c]} {set centre [list $r $c]; continue}
            if {[lsort [list [list $r $c] $mirror]] ne [list [list $r $c] $mirror]} continue
            set distance [expr {abs($r - ($rows - 1) / 2.0) + abs($c - ($columns - 1) / 2.0)}]
            lappend pairs [list $distance $r $c {*}$mirror]
        }
    }
    set whole [dict create]
    set odd {}
    dict for {out n} $counts {
        if {$n / 2} {dict set whole $out [expr {$n / 2}]}
        if {$n % 2} {lappend odd $out}
    }
    while {[llength $odd] < 2 * [llength $pairs] - 2 * [tcl::mathop::+ 0 {*}[dict values $whole]] + ($centre ne "")} {lappend odd -}
    set grid [lrepeat $rows [lrepeat $columns -]]
    set nearest [lsort -real -index 0 $pairs]
    if {$centre ne "" && [llength $odd] % 2} {
        lset grid {*}$centre [lindex $odd end]
        set odd [lrange $odd 0 end-1]
    }
    set rest {}
    foreach pair $nearest {
        lassign $pair distance r c mr mc
        if {[llength $odd]} {
            lset grid $r $c [lindex $odd 0]
            lset grid $mr $mc [lindex $odd 1]
            set odd [lrange $odd 2 end]
        } else {
            lappend rest $pair
        }
    }
    set order [spread $whole]
    foreach pair [lsort -integer -index 1 [lsort -integer -index 2 $rest]] out $order {
        lassign $pair distance r c mr mc
        lset grid $r $c $out
        lset grid $mr $mc $out
    }
    return $grid
}

proc stack_counts {stacks} {
    set counts {}
    dict for {out pool} $stacks {lappend counts "$out [llength $pool]"}
    return [join $counts {, }]
}

# Rows of whatever is left, in the order asked for, with a device cut into pieces where
# one row can't hold it
proc device_rows {well names width} {
    global segment_gap
    set first [expr {$well eq "nwell" ? "s" : "d"}]
    set rows {}
    set segments {}
    set used 0
    foreach name $names {
        set d [device $name]
        set left [expr {[dict get $d ng] * [dict get $d m]}]
        while {$left > 0} {
            set fingers [expr {min($left, [dict get $d ng])}]
            while {$fingers > 1 && [dict get [cell_of [device_segment_size $name $fingers]] width] > $width} {
                set fingers [expr {($fingers + 1) / 2}]
            }
            set size [dict get [cell_of [device_segment_size $name $fingers]] width]
            if {$segments ne "" && $used + $segment_gap + $size > $width} {
                lappend rows [row $well $segments]
                set segments {}
                set used 0
            }
            lappend segments [device_segment $name $first $fingers]
            set used [expr {$used + ($used > 0 ? $segment_gap : 0) + $size}]
            incr left -$fingers
        }
    }
    if {$segments ne ""} {lappend rows [row $well $segments]}
    return $rows
}

proc device_segment_size {name fingers} {
    set d [device $name]
    return [segment [dict get $d model] [dict get $d w] [dict get $d l] [lrepeat [expr {$fingers + 1}] ""] ""]
}

proc row_width {r} {
    global segment_gap
    set width [expr {-$segment_gap}]
    foreach seg [dict get $r segments] {set width [expr {$width + [dict get [cell_of $seg] width] + $segment_gap}]}
    return $width
}

# Pair cells from the schematic: cell k is XMCk with XMSk. The rows of a cell share its
# periods evenly, and an odd unit goes to its middle row.
proc pair_rows {} {
    global devices units_per_row
    set cells {}
    dict for {name d} $devices {
        if {[regexp {^XMC(\d+)$} $name -> k] && [dict exists $devices XMS$k]} {lappend cells $k}
    }
    set rows {}
    foreach cell [lsort -integer -decreasing $cells] {
        set units [dict get [device XMC$cell] ng]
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

# Drawing helpers

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A cut of via_size: the stubs, tracks and trunks around it are wide enough to enclose it.
proc cut {layer x y} {
    global via_size
    set h [expr {$via_size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc widen {name key low high} {
    upvar $name span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] left right
        set low [expr {min($left, $low)}]
        set high [expr {max($right, $high)}]
    }
    dict set span $key [list $low $high]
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
    set key [list $model [dict get $seg w] [dict get $seg l] [dict get $seg nf]]
    if {[dict exists $cells $key]} {return [dict get $cells $key]}
    set parameters [dict merge [sg13g2::${model}_defaults] [dict create \
        w [dict get $seg w] l [dict get $seg l] nf [dict get $seg nf] guard 0 topc 1 botc 0 \
        conn_gates 1 viagate 0 viasrc +20 viadrn +20 doports 0]]
    # Under 0.5 um the kit's spacing puts the gate contact's Metal1 too near the strips.
    if {[dict get $seg w] < 0.5} {dict set parameters gate_to_polycont 0.4}
    # Cells are named here, because the toolkit's name hash loses the first parameters.
    set name [string map {. p} [format %s_w%s_l%s_nf%d $model [dict get $seg w] [dict get $seg l] [dict get $seg nf]]]
    cellname create $name
    pushstack $name
    sg13g2::${model}_draw $parameters
    popstack
    set kind [expr {[string match *pmos $model] ? "p" : "n"}]
    pushstack $name
    select top cell
    set outline [box values]
    set diffusion [bbox_of ${kind}diff,${kind}diffc,${kind}mos]
    set contact [bbox_of ${kind}diffc]
    set poly [bbox_of polycont]
    popstack
    lassign $outline x0 y0 x1 y1
    set nf [dict get $seg nf]
    set pitch [expr {([lindex $diffusion 2] - [lindex $diffusion 0] - 0.3) / $nf}]
    set info [dict create name $name width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        strip_x [expr {[lindex $diffusion 0] - $x0 + 0.15}] pitch $pitch \
        strip_y [expr {[lindex $contact 1] - $y0}] gate_y [expr {[lindex $poly 3] - $y0}] \
        gate_bottom [expr {[lindex $poly 1] - $y0}]]
    dict set cells $key $info
    return $info
}

# Rows, bottom up
drc off
load $top
units microns

set rows [pair_rows]
set width 0
foreach r $rows {set width [expr {max($width, [row_width $r])}]}
lappend rows {*}[compensation_rows]
set copies [copy_rows]
set order $device_order
foreach name [lsort -dictionary [dict keys $devices]] {if {$name ni $order} {lappend order $name}}
set lower {}
set upper {}
foreach name $order {
    if {[dict exists $placed $name]} continue
    if {[string match *pmos [dict get [device $name] model]]} {lappend upper $name} else {lappend lower $name}
}
lappend rows {*}[device_rows psub $lower $width] {*}$copies {*}[device_rows nwell $upper $width]

# Every device of the schematic must be drawn, finger for finger.
set missing {}
dict for {name d} $devices {
    set want [expr {[dict get $d ng] * [dict get $d m]}]
    set have [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$have != $want} {lappend missing "$name ($have of $want)"}
}
if {$missing ne ""} {error "not drawn as in the schematic: [join $missing {, }]"}

# Row sizes
set widest 0
foreach r $rows {
    set height 0
    foreach seg [dict get $r segments] {
        set height [expr {max($height, [dict get [cell_of $seg] height] + $gate_headroom)}]
    }
    lappend row_width [row_width $r]
    lappend row_height $height
    set widest [expr {max($widest, [lindex $row_width end])}]
}

# The generators leave the last device cell open for editing.
load $top
select top cell
edit

# Channels: the gate nets of the row below, the well's tie, then the strip nets of the row above
proc uniq {items drop} {
    set kept {}
    foreach item $items {
        if {$item ne "" && $item ni $drop && $item ni $kept} {lappend kept $item}
    }
    return $kept
}

set nrows [llength $rows]
set channels {}
for {set i 0} {$i <= $nrows} {incr i} {
    set below [expr {$i > 0 ? [lindex $rows [expr {$i - 1}]] : ""}]
    set above [expr {$i < $nrows ? [lindex $rows $i] : ""}]
    set wells [uniq [list [expr {$below ne "" ? [dict get $below well] : ""}] [expr {$above ne "" ? [dict get $above well] : ""}]] {}]
    set tie [expr {[llength $wells] == 1 ? [lindex $wells 0] : ""}]
    set middle [dict get {psub VSSA nwell VDDA {} {}} $tie]
    set gates {}
    if {$below ne ""} {foreach seg [dict get $below segments] {lappend gates [dict get $seg gate]}}
    set strips {}
    if {$above ne ""} {foreach seg [dict get $above segments] {lappend strips {*}[dict get $seg strips]}}
    lappend channels [dict create tie $tie middle $middle lower [uniq $gates $middle] upper [uniq $strips $middle]]
}

# Vertical plan
set y 0
set row_y {}
for {set i 0} {$i <= $nrows} {incr i} {
    set ch [lindex $channels $i]
    set y [expr {$y + $margin}]
    set slots {}
    foreach net [dict get $ch lower] {lappend slots [list track $net]}
    if {[dict get $ch middle] ne ""} {lappend slots [list tie [dict get $ch middle]]} else {lappend slots [list gap ""]}
    foreach net [dict get $ch upper] {lappend slots [list track $net]}
    # A net can have a track on each side of the tie, one for gates and one for strips.
    set side gates
    dict set ch gates {}
    dict set ch strips {}
    foreach slot $slots {
        lassign $slot kind net
        if {$kind eq "gap"} {
            set well_y [expr {$y + $well_gap / 2.0}]
            set y [expr {$y + $well_gap}]
            set side strips
            continue
        }
        set ty [expr {$y + $track_pitch / 2.0}]
        if {$kind eq "tie"} {
            dict set ch tie_y $ty
            dict set ch gates $net $ty
            dict set ch strips $net $ty
            set side strips
        } else {
            dict set ch $side $net $ty
        }
        set y [expr {$y + $track_pitch}]
    }
    if {[dict get $ch tie] eq "" && $i > 0 && $i < $nrows} {dict set ch well_y $well_y}
    lset channels $i $ch
    set y [expr {$y + $margin}]
    if {$i < $nrows} {
        lappend row_y $y
        set y [expr {$y + [lindex $row_height $i]}]
    }
}
set height $y

# Place the rows about one centre line and record every stub
set stubs {}
for {set i 0} {$i < $nrows} {incr i} {
    set r [lindex $rows $i]
    set x [expr {($widest - [lindex $row_width $i]) / 2.0}]
    set y0 [lindex $row_y $i]
    set below [lindex $channels $i]
    set above [lindex $channels [expr {$i + 1}]]
    foreach seg [dict get $r segments] {
        set c [cell_of $seg]
        box [snap $x]um [snap $y0]um [snap $x]um [snap $y0]um
        getcell [dict get $c name]
        set nf [dict get $seg nf]
        set pitch [dict get $c pitch]
        set index 0
        foreach net [dict get $seg strips] {
            set sx [expr {$x + [dict get $c strip_x] + $index * $pitch}]
            set sy [expr {$y0 + [dict get $c strip_y] + 0.2}]
            # Metal1 below each strip, for the area of a narrow finger's contact
            rect metal1 [expr {$sx - 0.15}] [expr {$y0 + [dict get $c strip_y] - 0.25}] [expr {$sx + 0.15}] [expr {$sy + 0.1}]
            if {$net eq ""} {
                # A strip of no net gets a patch, for the area of its Metal2.
                lappend stubs [list "" $sx $sy ""]
            } else {
                lappend stubs [list $net $sx $sy [dict get [dict get $below strips] $net]]
            }
            incr index
        }
        set step [expr {$nf < 8 ? $nf : 8}]
        for {set finger [expr {$step / 2}]} {$finger < $nf} {incr finger $step} {
            set gx [expr {$x + [dict get $c strip_x] + ($finger + 0.5) * $pitch}]
            set gy [expr {$y0 + [dict get $c gate_y] + 0.2}]
            rect metal1 [expr {$gx - 0.15}] [expr {$y0 + [dict get $c gate_bottom]}] [expr {$gx + 0.15}] [expr {$gy + 0.2}]
            rect via1 [expr {$gx - $via_size / 2}] [expr {$gy - $via_size / 2}] [expr {$gx + $via_size / 2}] [expr {$gy + $via_size / 2}]
            lappend stubs [list [dict get $seg gate] $gx [expr {$gy - $via_size / 2 - 0.05}] [dict get [dict get $above gates] [dict get $seg gate]]]
        }
        set x [expr {$x + [dict get $c width] + $segment_gap}]
    }
}

# Stubs on Metal2, each ending on its track with a via
set span [dict create]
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
    widen span [list $net $ty] $sx $sx
    dict lappend landed $ty $sx
}

# Ties under the middle track, with vias up to it clear of the stubs that land there
foreach ch $channels {
    if {[dict get $ch tie] eq ""} continue
    set ty [dict get $ch tie_y]
    set h [expr {$tap_height / 2.0}]
    if {[dict get $ch tie] eq "psub"} {set contact psc; set diffusion psd} else {set contact nsc; set diffusion nsd}
    rect $diffusion -0.07 [expr {$ty - $h - 0.07}] [expr {$widest + 0.07}] [expr {$ty + $h + 0.07}]
    rect $contact 0 [expr {$ty - $h}] $widest [expr {$ty + $h}]
    rect metal1 0 [expr {$ty - $h - 0.05}] $widest [expr {$ty + $h + 0.05}]
    set taken [expr {[dict exists $landed $ty] ? [dict get $landed $ty] : {}}]
    for {set tx 1.0} {$tx + 1.0 < $widest} {set tx [expr {$tx + $tap_step}]} {
        set clear 1
        foreach sx $taken {
            if {$sx > $tx - 1.2 && $sx < $tx + 1.8} {set clear 0}
        }
        if {!$clear} continue
        rect metal2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.8}] [expr {$ty + 0.2}]
        cut via1 $tx $ty
        cut via2 [expr {$tx + 0.6}] $ty
    }
    widen span [list [dict get $ch middle] $ty] 0.5 [expr {$widest - 0.5}]
}

# NWell over the PMOS rows and their ties
set well_low ""
set well_high $height
for {set i 0} {$i < $nrows} {incr i} {
    if {[dict get [lindex $rows $i] well] eq "nwell"} {
        set ch [lindex $channels $i]
        if {$well_low eq ""} {set well_low [expr {[dict exists $ch well_y] ? [dict get $ch well_y] : 0}]}
    }
}
if {$well_low ne ""} {rect nwell -1.0 $well_low [expr {$widest + 1.0}] $well_high}

# Trunks on Metal4, one for each net, to the right of the rows
set nets [lsort -dictionary [uniq [lmap key [dict keys $span] {lindex $key 0}] {}]]
set trunk_x [dict create]
set x [expr {$widest + $trunk_clearance}]
foreach net $nets {
    dict set trunk_x $net $x
    set x [expr {$x + $trunk_pitch}]
}
set reach [dict create]
dict for {key ends} $span {
    lassign $key net ty
    lassign $ends left
    set tx [dict get $trunk_x $net]
    set h [expr {$track_width / 2.0}]
    rect metal3 [expr {$left - 0.2}] [expr {$ty - $h}] [expr {$tx + 0.2}] [expr {$ty + $h}]
    cut via3 $tx $ty
    dict lappend reach $net $ty
}
dict for {net ys} $reach {
    set tx [dict get $trunk_x $net]
    set h [expr {$trunk_width / 2.0}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 2.5}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    rect metal4 [expr {$tx - $h}] $low [expr {$tx + $h}] $high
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
set outline [box values]
puts "ptat_core: [llength $rows] rows, outline $outline um, area [format %.0f [expr {([lindex $outline 2] - [lindex $outline 0]) * ([lindex $outline 3] - [lindex $outline 1])}]] um^2"
gds write $out_dir/$top.gds
write_lvs_copy $schematic $out_dir/$top.spice
quit -noprompt
