# ptat_core layout from the kit's device generators, for Magic in batch mode

set top ptat_core

# Pair rows hold at most this many units, a unit being one MC finger and its MS fingers.
set units_per_row 4

# Other devices: these first, the rest by name, in rows as wide as the pair rows
set device_order {XML XMSC1 XMSC2 XMSC3 XMSC4 XMF1 XMF2 XMF3 XMF4 XMK1 XMK2 XMKD XMK3 XMK4
    XMKB2 XMKBD XMKB3 XMKB4 XMFB2 XMFB3 XMFB4 XMPB1}

# PMOS copies by output net, inside a ring of dummies (-). The inner columns take the
# two-finger stacks, point-symmetric about the centre, and the outer columns single fingers.
set copy_grid {
    {-  Z1 Z3  Z1 -}
    {VF Z2 NSB Z2 VF}
    {VF Z1 Z4  Z1 VF}
    {VF Z1 NS  Z1 VF}
    {VF Z2 B1  Z2 VF}
    {-  Z1 Z3  Z1 -}
}

# Drawing sizes (um)
set segment_gap 0.6
set margin 0.6
set pitch 0.8
set well_gap 3.0
set gate_headroom 0.5

# Schematic
# The unit factors are floating point, because expr keeps 42u as the integer 42 and
# 42/28 would then give 1 um fingers.
proc microns {text} {
    if {![regexp -nocase {^([-+0-9.e]+)([fpnum]?)$} $text -> number unit]} {error "cannot read the size '$text'"}
    return [expr {$number * [dict get {"" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3} [string tolower $unit]]}]
}

set handle [open circuits/ptat_core.spice]
set text [regsub -all {\n\+} [read $handle] " "]
close $handle
if {![regexp -nocase "\n\\.subckt $top (\[^\n\]*?)\n(.*?)\n\\.ends" $text -> ports body]} {error "no $top in the schematic"}
set devices [dict create]
foreach line [split $body \n] {
    set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
    if {![string match -nocase x* [lindex $words 0]]} continue
    set sizes [dict create w 0 l 0 ng 1 m 1]
    foreach word [lsearch -all -inline $words *=*] {dict set sizes {*}[split [string tolower $word] =]}
    set nodes [lrange [lsearch -all -inline -not $words *=*] 1 end]
    dict with sizes {}
    set d [dict create model [lindex $nodes end] nodes [lrange $nodes 0 end-1] w [expr {[microns $w] / $ng}] l [microns $l] ng $ng m $m]
    foreach key {d g s b} net [dict get $d nodes] {dict set d $key $net}
    dict set devices [lindex $words 0] $d
}
set placed [dict map {name d} $devices {lindex 0}]

proc device {name} {dict get $::devices $name}

proc alike {a b keys} {expr {[lmap key $keys {dict get $a $key}] eq [lmap key $keys {dict get $b $key}]}}

# Segments, one generator instance each, with the nets of its strips and gate. An own
# bulk net gets its own well inside a guard ring.
proc segment {d strips gate {bulk ""}} {
    dict create model [dict get $d model] w [dict get $d w] l [dict get $d l] \
        nf [expr {[llength $strips] - 1}] strips $strips gate $gate bulk $bulk
}

proc dummy {d fingers net} {segment $d [lrepeat [expr {$fingers + 1}] $net] $net}

proc device_segment {name fingers} {
    set d [device $name]
    for {set i 0} {$i <= $fingers} {incr i} {lappend strips [dict get $d [expr {$i % 2 ? "s" : "d"}]]}
    segment $d $strips [dict get $d g] [expr {[dict get $d b] in {VSSA VDDA} ? "" : [dict get $d b]}]
}

proc width_of {segments} {
    expr {[tcl::mathop::+ {*}[lmap seg $segments {expr {[dict get [cell_of $seg] cell_width] + $::segment_gap}}]] - $::segment_gap}
}

# Generator cells, named here because the toolkit's name hash loses the first parameters
proc generate {name model parameters} {
    cellname create $name
    pushstack $name
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $parameters]
    select top cell
    return [box values]
}

proc cell_of {seg} {
    global cells
    dict with seg {}
    set guard [expr {$bulk ne ""}]
    set name [string map {. p} [format %s_w%s_l%s_nf%d%s $model $w $l $nf [expr {$guard ? "_ring" : ""}]]]
    if {[dict exists $cells $name]} {return [dict get $cells $name]}
    # The strip vias cover only their bottom fifth and the gate via is our own, above the
    # poly contact, because the kit's full-height and gate vias leave 0.15 um of Metal2 (M2.b).
    set parameters [dict create w $w l $l nf $nf guard $guard topc 1 botc 0 conn_gates 1 \
        viagate 0 viasrc +20 viadrn +20 doports 0]
    # Under 0.5 um the kit's spacing puts the gate contact's Metal1 too near the strips.
    if {$w < 0.5} {dict set parameters gate_to_polycont 0.4}
    # The ring's own spacing leaves no room for our gate via and strip metal.
    if {$guard} {dict set parameters set_y_to_guard 0.7}
    lassign [generate $name $model $parameters] x0 y0 x1 y1
    set kind [expr {[string match *pmos $model] ? "p" : "n"}]
    foreach {part types} [list diff ${kind}diff,${kind}diffc,${kind}mos contact ${kind}diffc poly polycont ring nsc] {
        select top cell
        select area $types
        lassign [select bbox] ${part}_x0 ${part}_y0 ${part}_x1 ${part}_y1
    }
    popstack
    dict set cells $name [dict create cell $name cell_width [expr {$x1 - $x0}] cell_height [expr {$y1 - $y0}] \
        strip_x [expr {$diff_x0 - $x0 + 0.15}] strip_pitch [expr {($diff_x1 - $diff_x0 - 0.3) / $nf}] \
        strip_y [expr {$contact_y0 - $y0}] gate_y [expr {$poly_y1 - $y0}] gate_bottom [expr {$poly_y0 - $y0}] \
        middle_y [expr {($diff_y0 + $diff_y1) / 2.0 - $y0}] ring_left [expr {$ring_x0 - $x0}] ring_right [expr {$ring_x1 - $x0}]]
    return [dict get $cells $name]
}

drc off
load $top
units microns
set cells [dict create]

# Pair rows, cell k being XMCk with XMSk. MC joins V(k-1) to V(k), and its MS fingers
# run from V(k) to Y(k) and back. Two units make a period with MC at both ends, so each
# period is its own common centroid. The rows of a cell share its periods evenly.
foreach name [lsort -dictionary -decreasing [dict keys $devices XMC*]] {
    set cell [string range $name 3 end]
    set conducting [device $name]
    set saturated [device XMS$cell]
    set units [dict get $conducting ng]
    set ratio [expr {[dict get $saturated ng] / $units}]
    lassign [list [dict get $conducting s] [dict get $conducting d] [dict get $saturated d]] low middle high
    if {$ratio % 4 || $ratio * $units != [dict get $saturated ng] || [dict get $saturated s] ne $middle ||
            ![alike $conducting $saturated {model w l g}]} {
        error "XMS$cell must be XMC$cell on its drain, with a multiple of four fingers for each of its fingers"
    }
    set out_and_back [lrepeat [expr {$ratio / 2}] $high $middle]
    set periods [expr {$units / 2}]
    set count [expr {max(1, ($periods + $units_per_row / 2 - 1) / ($units_per_row / 2))}]
    for {set r 0} {$r < $count} {incr r} {
        set share [expr {2 * ($periods / $count + ($r < $periods % $count))}]
        if {$units % 2 && $r == $count / 2} {
            # No strip order with an odd MC count reads the same both ways, so the odd
            # unit's MC finger stands alone in the middle, between two mirrored pieces.
            set right [list $middle {*}[lrange $out_and_back 0 [expr {$ratio / 2 - 1}]]]
            for {set unit 1} {$unit <= $share} {incr unit 2} {
                if {$unit % 4 == 1} {lappend right {*}$out_and_back $low} else {lappend right $middle {*}$out_and_back}
            }
            set pieces [list [lreverse $right] [list $low $middle] $right]
        } else {
            set strips [list $low]
            for {set unit 0} {$unit < $share} {incr unit 2} {lappend strips $middle {*}$out_and_back {*}$out_and_back $low}
            set pieces [list $strips]
        }
        set edge [dummy $conducting 2 VSSA]
        lappend rows [list $edge {*}[lmap strips $pieces {segment $conducting $strips [dict get $conducting g]}] $edge]
        lappend wells psub
    }
    dict incr placed $name $units
    dict incr placed XMS$cell [expr {$units * $ratio}]
}
set width [tcl::mathfunc::max {*}[lmap row $rows {width_of $row}]]

# PMOS copies: a single finger from the supply, or a stack of two
dict for {name d} $devices {
    if {[dict get $d model] ne "sg13_lv_pmos" || [dict get $d s] ne "VDDA" || [dict get $d b] ne "VDDA"} continue
    set copy $d
    set stack [list $name {*}[dict keys [dict filter $devices script {other e} {
        expr {[dict get $e s] eq [dict get $d d] && [dict get $e model] eq [dict get $d model]}
    }]]]
    foreach member $stack {
        if {![alike [device $member] $d {ng w l g}]} {error "$member is not a copy like $name"}
    }
    dict lappend pool [dict get [device [lindex $stack end]] d] $stack
}
set columns [llength [lindex $copy_grid 0]]
foreach line [list [lrepeat $columns -] {*}$copy_grid [lrepeat $columns -]] {
    set segments {}
    foreach out $line column [lsearch -all $line *] {
        set fingers [expr {$column % ($columns - 1) ? 2 : 1}]
        if {$out eq "-"} {lappend segments [dummy $copy $fingers VDDA]; continue}
        set stack [expr {[dict exists $pool $out] ? [lindex [dict get $pool $out] 0] : ""}]
        if {[llength $stack] != $fingers} {error "the copy grid has no $fingers-finger copy into $out left"}
        dict set pool $out [lrange [dict get $pool $out] 1 end]
        foreach name $stack {dict incr placed $name}
        lappend segments [segment $copy [list VDDA {*}[lrepeat [expr {$fingers - 1}] ""] $out] [dict get $copy g]]
    }
    lappend copies $segments
}

# Other devices, cut into pieces where one row can't hold them
set caps [lsort -dictionary [dict keys [dict filter $devices script {name d} {expr {[dict get $d model] eq "cap_cmim"}}]]]
set segments {}
foreach name [list {*}$device_order {*}[lsort -dictionary [dict keys $devices]]] {
    if {[dict get $placed $name] || $name in $caps} continue
    for {set left [dict get [device $name] ng]} {$left > 0} {incr left -$fingers} {
        set fingers $left
        while {$fingers > 1 && [width_of [list [device_segment $name $fingers]]] > $width} {
            set fingers [expr {($fingers + 1) / 2}]
        }
        set seg [device_segment $name $fingers]
        if {$segments ne "" && [width_of [list {*}$segments $seg]] > $width} {
            lappend rows $segments
            lappend wells psub
            set segments {}
        }
        lappend segments $seg
        dict incr placed $name $fingers
    }
}
lappend rows $segments {*}$copies
lappend wells psub {*}[lrepeat [llength $copies] nwell]
foreach name $caps {dict incr placed $name}

# Every device of the schematic must be drawn, finger for finger.
dict for {name have} $placed {
    set want [expr {[dict get $devices $name ng] * [dict get $devices $name m]}]
    if {$have != $want} {lappend missing "$name ($have of $want)"}
}
if {[info exists missing]} {error "not drawn as in the schematic: [join $missing {, }]"}

# Drawing helpers
proc snap {value} {format %.3f [expr {round($value / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    if {$layer ne ""} {paint $layer}
}

proc bar {layer x half y1 y2} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}

proc cut {layer x y {size 0.2}} {bar $layer $x [expr {$size / 2.0}] [expr {$y - $size / 2.0}] [expr {$y + $size / 2.0}]}

# A guarded device's FIXED_BBOX lies on its ring's centre line, and getcell puts that
# corner on the box, so each instance is moved after it to land its whole outline there.
proc place {name x y} {
    rect "" $x $y $x $y
    getcell $name
    move to [snap $x]um [snap $y]um
}

# Metal2 from a strip or gate to the track of its net. A strip of no net gets a patch,
# for the area of its Metal2.
proc stub {net x y tracks} {
    if {$net eq ""} {return [bar metal2 $x 0.15 [expr {$y - 0.3}] [expr {$y + 0.3}]]}
    set ty [dict get $tracks $net]
    bar metal2 $x 0.15 [expr {min($y, $ty - 0.2)}] [expr {max($y, $ty + 0.2)}]
    cut via2 $x $ty
    dict lappend ::tracks [list $net $ty] $x
}

# Tracks for the nets not yet in this channel, one pitch each
proc lay {nets drop} {
    upvar y y
    set tracks {}
    foreach net $nets {
        if {$net eq "" || $net in $drop || [dict exists $tracks $net]} continue
        dict set tracks $net [expr {$y + $::pitch / 2.0}]
        set y [expr {$y + $::pitch}]
    }
    return $tracks
}

# The generators leave the last device cell open for editing.
load $top
select top cell
edit
set tracks [dict create]
set widest [tcl::mathfunc::max {*}[lmap row $rows {width_of $row}]]

# Rows bottom up about one centre line. The channel below a row holds a track for each
# gate net of the row below, the tie of the well below, a gap where the wells differ,
# and a track for each strip net of the row.
set y 0
set gates {}
for {set i 0} {$i <= [llength $rows]} {incr i} {
    set segments [lindex $rows $i]
    set sides [lrange $wells [expr {max($i - 1, 0)}] $i]
    # The channel under the first PMOS row ties the substrate as well, because the tall
    # followers of the last NMOS row would otherwise reach 21.8 um from a tie (LU.b).
    set tie [dict get {psub VSSA nwell VDDA} [lindex $sides 0]]
    set y [expr {$y + $margin}]
    set gate_tracks [lay [lmap gate $gates {lindex $gate 0}] $tie]
    set tie_track [lay [list $tie] {}]
    if {[llength [lsort -unique $sides]] > 1} {
        set well_y [expr {$y + $well_gap / 2.0}]
        set y [expr {$y + $well_gap}]
    }
    set strip_tracks [dict merge $tie_track [lay [concat {*}[lmap seg $segments {dict get $seg strips}]] $tie]]
    foreach gate $gates {stub {*}$gate [dict merge $gate_tracks $tie_track]}
    set gates {}
    set y [expr {$y + $margin}]
    set x [expr {($widest - [width_of $segments]) / 2.0}]
    foreach seg $segments {
        set c [cell_of $seg]
        dict with c {}
        place $cell $x $y
        set strip_bottom [expr {$y + $strip_y}]
        set index 0
        foreach net [dict get $seg strips] {
            set sx [expr {$x + $strip_x + $index * $strip_pitch}]
            # Metal1 below each strip, for the area of a narrow finger's contact
            bar metal1 $sx 0.15 [expr {$strip_bottom - 0.25}] [expr {$strip_bottom + 0.3}]
            stub $net $sx [expr {$strip_bottom + 0.2}] $strip_tracks
            # The guard ring of an own well joins the strip on its bulk net. The bridge
            # covers the strip's Metal1 up to mid diffusion, to leave no M1.b notch.
            if {$net ne "" && $net eq [dict get $seg bulk]} {
                set ring [expr {$x + ($index ? $ring_right : $ring_left)}]
                rect metal1 [expr {min($sx, $ring)}] [expr {$strip_bottom - 0.25}] [expr {max($sx, $ring)}] [expr {$y + $middle_y}]
            }
            incr index
        }
        set nf [dict get $seg nf]
        set step [expr {min($nf, 8)}]
        for {set finger [expr {$step / 2}]} {$finger < $nf} {incr finger $step} {
            set gx [expr {$x + $strip_x + ($finger + 0.5) * $strip_pitch}]
            set gy [expr {$y + $gate_y + 0.2}]
            bar metal1 $gx 0.15 [expr {$y + $gate_bottom}] [expr {$gy + 0.2}]
            cut via1 $gx $gy
            lappend gates [list [dict get $seg gate] $gx [expr {$gy - 0.15}]]
        }
        set x [expr {$x + $cell_width + $segment_gap}]
    }
    set y [expr {$y + [tcl::mathfunc::max 0 {*}[lmap seg $segments {expr {[dict get [cell_of $seg] cell_height] + $gate_headroom}}]]}]

    # The tie under the middle track, with vias up to it clear of the stubs that land there
    dict for {net ty} $tie_track {
        lassign [expr {$net eq "VSSA" ? {psc psd} : {nsc nsd}}] contact diffusion
        rect $diffusion -0.07 [expr {$ty - 0.22}] [expr {$widest + 0.07}] [expr {$ty + 0.22}]
        rect $contact 0 [expr {$ty - 0.15}] $widest [expr {$ty + 0.15}]
        rect metal1 0 [expr {$ty - 0.2}] $widest [expr {$ty + 0.2}]
        set taken [expr {[dict exists $tracks [list $net $ty]] ? [dict get $tracks [list $net $ty]] : {}}]
        for {set tx 1.0} {$tx + 1.0 < $widest} {set tx [expr {$tx + 8.0}]} {
            if {1 in [lmap sx $taken {expr {$sx > $tx - 1.2 && $sx < $tx + 1.8}}]} continue
            rect metal2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.8}] [expr {$ty + 0.2}]
            cut via1 $tx $ty
            cut via2 [expr {$tx + 0.6}] $ty
        }
        dict lappend tracks [list $net $ty] 0.5
    }
}

# NWell over the PMOS rows and their ties
rect nwell -1.0 $well_y [expr {$widest + 1.0}] $y

# MIM capacitors in a row on top, each plate taken down Metal4 to a track of its own
proc drop {net x via_y track_y} {
    cut via4 $x $via_y
    bar metal4 $x 0.3 [expr {$track_y - 0.3}] [expr {$via_y + 0.3}]
    cut via3 $x $track_y
    dict lappend ::tracks [list $net $track_y] $x
}

set cap_bottom [expr {$y + $margin + 2 * [llength $caps] * $pitch + 3.0}]
set y [expr {$y + $margin + $pitch / 2.0}]
set x $margin
foreach name $caps {
    set d [device $name]
    set cell [string map {. p} [format cap_cmim_w%s_l%s [dict get $d w] [dict get $d l]]]
    if {![dict exists $cells $cell]} {
        lassign [generate $cell cap_cmim [dict create w [dict get $d w] l [dict get $d l] doports 0]] x0 y0 x1 y1
        popstack
        dict set cells $cell [expr {$x1 - $x0}]
    }
    place $cell $x $cap_bottom
    lassign [dict get $d nodes] plate bottom

    # bottom plate: a Metal5 tab with a via down to Metal4
    set bx [expr {$x + 2.0}]
    bar metal5 $bx 0.5 [expr {$cap_bottom - 2.0}] [expr {$cap_bottom + 0.1}]
    drop $bottom $bx [expr {$cap_bottom - 1.5}] $y

    # The top plate is brought down outside the bottom plate, by a TopMetal1 tab to
    # TopVia1 on a Metal5 island. The kit's deck accepts the tab crossing the MIM edge.
    set tx [expr {$x + [dict get $cells $cell] - 3.0}]
    bar metal6 $tx 0.82 [expr {$cap_bottom - 2.9}] [expr {$cap_bottom + 1.3}]
    bar metal5 $tx 0.5 [expr {$cap_bottom - 3.0}] [expr {$cap_bottom - 1.4}]
    cut via5 $tx [expr {$cap_bottom - 2.0}] 0.62
    drop $plate $tx [expr {$cap_bottom - 2.75}] [expr {$y + $pitch}]
    set y [expr {$y + 2 * $pitch}]
    set x [expr {$x + [dict get $cells $cell] + 1.0}]
}

# Trunks on Metal4 right of the rows, one for each net, with the port labels. Each
# track on Metal3 runs from its leftmost via to the trunk.
set x [expr {$widest + 2.0}]
foreach net [lsort -dictionary -unique [lmap key [dict keys $tracks] {lindex $key 0}]] {
    set ys {}
    dict for {key vias} [dict filter $tracks key "$net *"] {
        set ty [lindex $key 1]
        rect metal3 [expr {[tcl::mathfunc::min {*}$vias] - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        cut via3 $x $ty
        lappend ys $ty
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 2.5}]
    bar metal4 $x 0.3 $low [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    bar "" $x 0.3 $low [expr {$low + 2.0}]
    label $net c metal4
    if {$net in $ports} {
        select area label
        port make [expr {[lsearch $ports $net] + 1}]
    }
    set x [expr {$x + 1.2}]
}

# Output
file mkdir build/layout
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "ptat_core: %d rows, outline %s um, area %.0f um^2" [llength $rows] [box values] [expr {($x1 - $x0) * ($y1 - $y0)}]]
gds write build/layout/$top.gds
quit -noprompt
