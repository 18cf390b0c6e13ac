# MEGRA OTA core (ota, cmfb, bias): rows of devices over channel wiring, one cell each
#
# Run by make layout: magic -dnull -noconsole -rcfile <kit magicrc> layout/ota_core.tcl
# Device sizes and terminals come from the schematic netlists in build/netlist, the
# placement and the splitting into units from the tables at the end of this file.
# Every row has a channel below it for sources and drains (Metal2 tracks, with the
# well or substrate tap on its lowest track) and one above it for gates. A net that
# is seen in more than one channel, or is a port, gets a Metal3 trunk in the spine on
# the right, where its tracks end.

set out_dir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/gds"}]
set netlist_dir [file normalize build/netlist]

# wiring pitches in um
set track_pitch 0.7
set trunk_pitch 0.8
set device_gap 0.6
set slot 0.38
# The kit's latch-up rules LU.a and LU.b: every part of a MOS active within 20 um of a
# tie of its well or substrate. Rows keep each part within 19 um, 1 um to spare.
set tie_reach 19.0

# geometry

proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    global drawing offset_x offset_y
    if {!$drawing} return
    set x0 [snap [expr {$x0 + $offset_x}]]
    set x1 [snap [expr {$x1 + $offset_x}]]
    set y0 [snap [expr {$y0 + $offset_y}]]
    set y1 [snap [expr {$y1 + $offset_y}]]
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Metal1 to Metal5 pads and the vias between them, centred on x y
proc stack {x y top} {
    square m1 $x $y 0.15
    for {set level 1} {$level < $top} {incr level} {
        square m[expr {$level + 1}] $x $y 0.2
        square via$level $x $y 0.1
    }
}

# netlist

proc number {text} {
    set text [string tolower $text]
    set scale 1.0
    foreach {suffix factor} {u 1.0 n 1e-3 e-6 1.0} {
        if {[string match *$suffix $text]} {
            set text [string range $text 0 end-[string length $suffix]]
            set scale $factor
            break
        }
    }
    return [expr {$text * $scale}]
}

proc read_netlist {cell} {
    global netlist_dir devices ports
    set devices [dict create]
    set handle [open $netlist_dir/$cell.spice]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\*\.subckt (\S+) (.*)$} $line -> name pins]} { set ports $pins }
        if {![regexp {^X(\S+) (.*)$} $line -> name rest]} continue
        set fields [split [regsub -all { +} [string trim $rest] " "] " "]
        set params [dict create ng 1]
        set nets {}
        set model ""
        foreach field $fields {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set params $key $value
            } elseif {$model eq "" && [regexp {^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)$} $field]} {
                set model $field
            } else {
                lappend nets $field
            }
        }
        if {$model eq ""} { error "$cell: X$name has no model that this script draws" }
        dict set devices $name [dict create model $model nets $nets \
            w [number [dict get $params w]] l [number [dict get $params l]] ng [dict get $params ng]]
    }
    close $handle
}

# devices, drawn with the lower left corner of the active area at x y

# returns {width height terminals}; a terminal is {net x y direction}
proc mos {model x y width length fingers drain gate source} {
    global slot
    if {$model eq "sg13_lv_nmos"} { set diff ndiff; set contact ndc } else { set diff pdiff; set contact pdc }
    set finger [snap [expr {$width / $fingers}]]
    set pitch [expr {$length + $slot}]
    set total [expr {$slot + $fingers * $pitch}]
    set top [expr {$y + $finger}]
    set terminals {}

    rect $diff $x $y [expr {$x + $total}] $top
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [expr {$x + $slot + $i * $pitch}]
        rect poly $gx [expr {$y - 0.18}] [expr {$gx + $length}] [expr {$top + 0.2}]
    }

    # gate bar over the fingers' tops, at least one contact wide
    set bar0 [expr {$x + $slot}]
    set bar1 [expr {$x + $slot + ($fingers - 1) * $pitch + $length}]
    if {$bar1 - $bar0 < 0.3} {
        set middle [expr {($bar0 + $bar1) / 2}]
        set bar0 [expr {$middle - 0.15}]
        set bar1 [expr {$middle + 0.15}]
    }
    rect poly $bar0 [expr {$top + 0.18}] $bar1 [expr {$top + 0.48}]
    rect pc [expr {$bar0 + 0.07}] [expr {$top + 0.25}] [expr {$bar1 - 0.07}] [expr {$top + 0.41}]
    rect m1 [expr {$bar0 + 0.02}] [expr {$top + 0.25}] [expr {$bar1 - 0.02}] [expr {$top + 0.41}]
    lappend terminals [list $gate [expr {($bar0 + $bar1) / 2}] [expr {$top + 0.33}] up]

    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + $k * $pitch + 0.11}]
        rect $contact $sx [expr {$y + 0.07}] [expr {$sx + 0.16}] [expr {$top - 0.07}]
        set net [expr {$k % 2 ? $drain : $source}]
        lappend terminals [list $net [expr {$sx + 0.08}] [expr {$top - 0.02}] down]
    }
    return [list $total [expr {$finger + 0.48}] $terminals]
}

# MIM capacitor: Metal5 bottom plate, TopMetal1 top plate brought out on the right
proc mim {x y width length top bottom} {
    set x1 [expr {$x + 1.2 + $width}]
    set y0 [expr {$y + 2.4}]
    set y1 [expr {$y0 + 1.2 + $length}]

    rect m5 $x $y0 $x1 $y1
    rect mimcap [expr {$x + 0.6}] [expr {$y0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y1 - 0.6}]
    rect mimcc [expr {$x + 0.8}] [expr {$y0 + 0.8}] [expr {$x1 - 0.8}] [expr {$y1 - 0.8}]

    # bottom plate tab and its stack on the left
    rect m5 $x $y [expr {$x + 1.0}] $y0
    stack [expr {$x + 0.5}] [expr {$y + 0.5}] 5

    # top plate down the right edge to a TopVia1 landing
    set tx [expr {$x1 + 1.0}]
    rect m6 [expr {$x1 - 2.6}] [expr {$y0 + 0.8}] [expr {$tx + 0.9}] [expr {$y0 + 2.6}]
    rect m6 [expr {$tx - 0.9}] [expr {$y - 0.3}] [expr {$tx + 0.9}] [expr {$y0 + 2.6}]
    rect m5 [expr {$tx - 0.5}] [expr {$y - 0.1}] [expr {$tx + 0.5}] [expr {$y + 0.9}]
    square via5 $tx [expr {$y + 0.4}] 0.31
    stack $tx [expr {$y + 0.4}] 5

    set terminals [list [list $bottom [expr {$x + 0.5}] [expr {$y + 0.4}] down] \
                       [list $top $tx [expr {$y + 0.3}] down]]
    return [list [expr {$tx + 2.1 - $x}] [expr {$y1 - $y}] $terminals]
}

# rppd in vertical segments of at most 12 um, joined in series on Metal1
proc rppd {x y width length first second} {
    set segments [expr {int(ceil($length / 12.0))}]
    set part [snap [expr {$length / $segments}]]
    set pitch [expr {$width + 0.7}]
    set top [expr {$y + $part + 0.86}]
    for {set i 0} {$i < $segments} {incr i} {
        set sx [expr {$x + $i * $pitch}]
        set sx1 [expr {$sx + $width}]
        rect poly $sx $y $sx1 [expr {$y + 0.43}]
        rect pres $sx [expr {$y + 0.43}] $sx1 [expr {$y + 0.43 + $part}]
        rect poly $sx [expr {$top - 0.43}] $sx1 $top
        rect pc [expr {$sx + 0.07}] [expr {$y + 0.07}] [expr {$sx1 - 0.07}] [expr {$y + 0.23}]
        rect pc [expr {$sx + 0.07}] [expr {$top - 0.23}] [expr {$sx1 - 0.07}] [expr {$top - 0.07}]
        rect m1 [expr {$sx + 0.02}] [expr {$y + 0.05}] [expr {$sx1 - 0.02}] [expr {$y + 0.25}]
        rect m1 [expr {$sx + 0.02}] [expr {$top - 0.25}] [expr {$sx1 - 0.02}] [expr {$top - 0.05}]
        if {$i > 0} {
            set ly [expr {$i % 2 ? $top - 0.25 : $y + 0.05}]
            rect m1 [expr {$sx - 0.75}] $ly [expr {$sx + 0.05}] [expr {$ly + 0.2}]
        }
    }
    set last [expr {$x + ($segments - 1) * $pitch + $width / 2}]
    set terminals [list [list $first [expr {$x + $width / 2}] [expr {$y + 0.15}] down]]
    if {$segments % 2} {
        lappend terminals [list $second $last [expr {$top - 0.15}] up]
    } else {
        lappend terminals [list $second $last [expr {$y + 0.15}] down]
    }
    return [list [expr {$segments * $pitch - 0.7}] [expr {$top - $y}] $terminals]
}

# substrate or well tie, brought down to the supply track like a source
proc tie {kind x y} {
    if {$kind eq "nmos"} { set tap psd; set cut psc; set net VSS } else { set tap nsd; set cut nsc; set net VDDA }
    rect $tap $x $y [expr {$x + 0.4}] [expr {$y + 0.6}]
    rect $cut [expr {$x + 0.12}] [expr {$y + 0.07}] [expr {$x + 0.28}] [expr {$y + 0.53}]
    rect m1 [expr {$x + 0.12}] [expr {$y + 0.02}] [expr {$x + 0.28}] [expr {$y + 0.58}]
    return [list 0.4 0.6 [list [list $net [expr {$x + 0.2}] [expr {$y + 0.58}] down]]]
}

# one item of a row: a unit of a device (NAME.K of COUNT), a dummy or a tie
proc item {entry x y} {
    global devices units
    if {[string match tie* $entry]} { return [tie [lindex $entry 1] $x $y] }
    if {[string match space* $entry]} { return [list [lindex $entry 1] 0 {}] }
    if {[string match dummy* $entry]} {
        lassign $entry - model width length fingers net
        return [mos $model $x $y $width $length $fingers $net $net $net]
    }
    lassign [split $entry .] name
    set device [dict get $devices $name]
    set nets [dict get $device nets]
    set count [dict get $units $name count]
    set width [expr {[dict get $device w] / $count}]
    set fingers [dict get $units $name fingers]
    set length [dict get $device l]
    switch [dict get $device model] {
        cap_cmim { return [mim $x $y $width $length {*}[lrange $nets 0 1]] }
        rppd { return [rppd $x $y $width $length {*}[lrange $nets 0 1]] }
        default {
            lassign $nets drain gate source
            return [mos [dict get $device model] $x $y $width $length $fingers $drain $gate $source]
        }
    }
}

# cell

# units: name -> {count fingers}. Every unit keeps the schematic's finger width, so
# that the drawn devices carry the same narrow-width shifts as the simulated ones.
proc split_device {name count} {
    global devices units
    set fingers [dict get $devices $name ng]
    if {$fingers % $count} { error "X$name: $fingers fingers do not split into $count units" }
    dict set units $name [dict create count $count fingers [expr {$fingers / $count}]]
    set names {}
    for {set k 1} {$k <= $count} {incr k} { lappend names $name.$k }
    return $names
}

# A B B A A B ... over the units of two matched devices
proc interleave {first second count} {
    set a [split_device $first $count]
    set b [split_device $second $count]
    set order {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2} { lappend order [lindex $b $k] [lindex $a $k] } else { lappend order [lindex $a $k] [lindex $b $k] }
    }
    return $order
}

proc whole {args} {
    set names {}
    foreach name $args { lappend names {*}[split_device $name 1] }
    return $names
}

# every device of a model not placed by name, in netlist order
proc rest {model} {
    global devices units
    set names {}
    dict for {name device} $devices {
        if {[dict get $device model] eq $model && ![dict exists $units $name]} { lappend names $name }
    }
    return [whole {*}$names]
}

# Clock and enable nets go next to their own row, then a supply as a shield, then the
# rest, in every channel, and first in the spine. Side by side with VBPC or CMC, a
# clock track kicked them by tens of millivolts each phase.
proc quiet_order {nets} {
    global clocks
    set loud [lmap net $nets {expr {$net in $clocks ? $net : [continue]}}]
    if {$loud eq ""} { return $nets }
    set shield [expr {"VDDA" in $nets && "VSS" ni $nets ? "VDDA" : "VSS"}]
    set rest [lmap net $nets {expr {$net in $clocks || $net eq $shield ? [continue] : $net}}]
    return [concat $loud [list $shield] $rest]
}

# rows: list of {kind items}, kind nmos, pmos or passive, from the bottom up
proc draw_cell {cell rows} {
    global devices units ports drawing offset_x offset_y track_pitch trunk_pitch device_gap tie_reach out_dir


    # pass 1: sizes and terminals of each row, at the row's own origin
    set drawing 0
    set offset_x 0
    set offset_y 0
    set layout {}
    set placed {}
    foreach row $rows {
        lassign $row kind entries
        set gap [expr {$kind eq "passive" ? 1.5 : $device_gap}]
        set x 0
        set height 0
        set terminals {}
        set items {}
        # since_tie: from the last tie's right edge to the next unit's left edge;
        # since_tall: the tallest unit since that tie
        set since_tie 0
        set since_tall 0
        if {$kind ne "passive"} { set entries [concat [list [list tie $kind]] $entries [list [list tie $kind]]] }
        foreach entry $entries {
            set entry_list [list $entry]
            if {$kind ne "passive" && ![string match tie* $entry]} {
                lassign [item $entry $x 0] width tall
                # A tie goes in first after 12 um of units, or where a tie right after this
                # unit would leave the middle between the two ties more than tie_reach from both.
                set span [expr {$since_tie + $width + $gap}]
                set span_tall [expr {max($since_tall, $tall)}]
                if {$since_tie > $gap && ($since_tie - $gap > 12 || hypot($span / 2, $span_tall) > $tie_reach)} {
                    set entry_list [list [list tie $kind] $entry]
                    set span [expr {$gap + $width + $gap}]
                    set span_tall $tall
                }
                if {hypot($span / 2, $span_tall) > $tie_reach} {
                    error "$cell: $entry is too wide for the ties at its sides to reach its middle"
                }
            }
            foreach one $entry_list {
                lassign [item $one $x 0] width tall found
                if {![string match dummy* $one] && ![string match tie* $one] && ![string match space* $one]} { lappend placed [lindex [split $one .] 0] }
                lappend items $one
                lappend terminals {*}$found
                set height [expr {max($height, $tall)}]
                set x [expr {$x + $width + $gap}]
                set since_tie [expr {[string match tie* $one] ? $gap : $since_tie + $width + $gap}]
                set since_tall [expr {[string match tie* $one] ? 0 : max($since_tall, $tall)}]
            }
        }
        lappend layout [list $kind $items [expr {$x - $gap}] $height $terminals]
    }
    foreach name [dict keys $devices] {
        set count [dict get $units $name count]
        if {[llength [lsearch -all -exact $placed $name]] != $count} { error "$cell: X$name placed [llength [lsearch -all -exact $placed $name]] times, not $count" }
    }

    # channels: tracks of each row's source-drain (below) and gate (above) channel
    set channel_nets {}
    foreach row $layout {
        lassign $row kind items width height terminals
        set below {}
        set above {}
        if {$kind eq "nmos"} { lappend below VSS }
        if {$kind eq "pmos"} { lappend below VDDA }
        foreach terminal $terminals {
            lassign $terminal net x y direction
            if {$direction eq "down"} {
                if {$net ni $below} { lappend below $net }
            } elseif {$net ni $above} { lappend above $net }
        }
        lappend channel_nets [lreverse [quiet_order $below]] [quiet_order $above]
    }

    # trunks for nets seen in two channels or more, and for ports
    set seen [dict create]
    foreach nets $channel_nets { foreach net $nets { dict incr seen $net } }
    set spine 0
    foreach row $layout { set spine [expr {max($spine, [lindex $row 2])}] }
    set spine [expr {$spine + 1.5}]
    set trunks [dict create]
    foreach net [quiet_order [dict keys $seen]] {
        if {[dict get $seen $net] > 1 || $net in $ports} {
            dict set trunks $net [expr {$spine + [dict size $trunks] * $trunk_pitch}]
        }
    }
    foreach port $ports {
        if {![dict exists $trunks $port]} { error "$cell: port $port has no device" }
    }

    # pass 2: place rows and channels from the bottom up
    load $cell -silent
    select top cell
    erase *
    set drawing 1
    set y 0
    set index 0
    set track_y [dict create]
    foreach row $layout {
        lassign $row kind items width height terminals
        set below [lindex $channel_nets [expr {2 * $index}]]
        set above [lindex $channel_nets [expr {2 * $index + 1}]]

        set base [expr {$y + 0.4}]
        set row_y [expr {$base + ([llength $below] - 1) * $track_pitch + 0.9}]
        set gate_base [expr {$row_y + $height + 0.6}]
        set tracks [dict create]
        set k 0
        foreach net $below { dict set tracks down,$net [expr {$base + $k * $track_pitch}]; incr k }
        set k 0
        foreach net $above { dict set tracks up,$net [expr {$gate_base + $k * $track_pitch}]; incr k }

        # devices
        set gap [expr {$kind eq "passive" ? 1.5 : $device_gap}]
        set offset_y $row_y
        set x 0
        foreach entry $items {
            lassign [item $entry $x 0] item_width
            set x [expr {$x + $item_width + $gap}]
        }
        set offset_y 0

        if {$kind eq "pmos"} {
            rect nwell -0.6 [expr {$row_y - 0.45}] [expr {$width + 0.6}] [expr {$row_y + max($height - 0.17, 0.84)}]
        }

        # terminals down or up to their tracks
        foreach terminal $terminals {
            lassign $terminal net tx ty direction
            set ty [expr {$ty + $row_y}]
            set target [dict get $tracks $direction,$net]
            if {$direction eq "down"} {
                rect m1 [expr {$tx - 0.08}] [expr {$target - 0.15}] [expr {$tx + 0.08}] $ty
            } else {
                rect m1 [expr {$tx - 0.08}] $ty [expr {$tx + 0.08}] [expr {$target + 0.15}]
            }
            square m1 $tx $target 0.15
            square via1 $tx $target 0.1
            dict lappend track_x $direction,$index,$net $tx
        }

        # tracks, out to the spine where the net has a trunk
        dict for {key ty} $tracks {
            lassign [split $key ,] direction net
            set xs [expr {[dict exists $track_x $direction,$index,$net] ? [dict get $track_x $direction,$index,$net] : {0}}]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            if {[dict exists $trunks $net]} {
                set tx [dict get $trunks $net]
                set x1 [expr {$tx + 0.25}]
                square via2 $tx $ty 0.1
                dict lappend track_y $net $ty
            }
            if {$net ni {VSS VDDA} || [dict exists $track_x $direction,$index,$net]} {
                rect m2 $x0 [expr {$ty - 0.1}] $x1 [expr {$ty + 0.1}]
            } else {
                rect m2 -0.25 [expr {$ty - 0.1}] $x1 [expr {$ty + 0.1}]
            }
        }

        set y [expr {$gate_base + max(0, [llength $above] - 1) * $track_pitch + 0.6}]
        incr index
    }

    # spine
    dict for {net tx} $trunks {
        set ys [dict get $track_y $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        rect m3 [expr {$tx - 0.15}] $y0 [expr {$tx + 0.15}] $y1
        if {$net in $ports} {
            box values [snap [expr {$tx - 0.15}]]um [snap $y0]um [snap [expr {$tx + 0.15}]]um [snap [expr {$y0 + 0.3}]]um
            label $net FreeSans 0.2 0 0 0 c metal3
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }

    select top cell
    save $cell
    gds write $cell
}

proc start_cell {cell args} {
    global units track_x clocks
    set clocks $args
    set units [dict create]
    set track_x [dict create]
    read_netlist $cell
}

file mkdir $out_dir
cd $out_dir

# OTA: sinks, lower cascodes, the pair with its tail, upper cascodes, top sources in two
# rows with the output stage, Miller branches and decoupling. Devices on the high-impedance
# CM control node (MCM, MCD, M3C) and the pair sit at the right, next to the spine.
start_cell ota PHI1 PHI1B
set pair [concat [interleave M1P M1N 2]]
set pair_dummy {dummy sg13_lv_nmos 10 0.25 1 VSS}
set top_sources [interleave M3P M3N 6]
draw_cell ota [list \
    [list nmos [concat [interleave M8P M8N 4] [interleave M6P M6N 2] [whole MB2]]] \
    [list nmos [concat [whole MIN MRN] [interleave M5P M5N 2] [whole MCM]]] \
    [list nmos [concat [split_device MT 4] [list $pair_dummy] $pair [list $pair_dummy]]] \
    [list pmos [concat [whole MIP MRP] [interleave M4P M4N 2] [whole MCD M3CP M3CN]]] \
    [list pmos [concat [lrange $top_sources 0 5] [interleave M7P M7N 4]]] \
    [list pmos [concat [lrange $top_sources 6 11] [whole MB1]]] \
    [list passive [whole RZP CCP CCN RZN]] \
    [list passive [whole CDN CDP CDCP CDCN]] \
]

# CMFB: amplifier and logic on the left, the switched-capacitor switches and the
# capacitors at the right next to the spine, which keeps the plates' wiring short
start_cell cmfb PHI1 PHI1B PHI2 PHI2B FAST FS FSB EN ENB
set cmfb_switches {S9 S10 S11 S12 S13 S1 S3 S2 S4 S5 S7 S6 S8}
draw_cell cmfb [list \
    [list nmos [concat [whole MI1N MI2N MI4N MF4N MF5N S14N MTD MDV MNC1 MNC2 MCR META MEB1 MEA1 MEA2 MEB2 METB] [whole {*}[lmap name $cmfb_switches {string cat $name N}]]]] \
    [list pmos [concat [whole MI1P MI2P MI4P MF4P MF5P MLA MLB MFR MMA MMB] [whole {*}[lmap name $cmfb_switches {string cat $name P}]]]] \
    [list passive [concat [list {space 20}] [whole CSP CRP CRN CSN]]] \
    [list passive [whole RSP RSN]] \
]

# bias: mirrors and cascode references, the core and its start-up at the right next to
# the spine (the weak start-up device charges STU, so its wiring must stay short), the
# enable chain and line boost, resistors and capacitors
start_cell bias EN ENB ENI EDB EDD BOOST BOOSTB ELB ELD LATE LATEB
draw_cell bias [list \
    [list nmos [whole MO2 MO3 MC1 MNA MNB MR1 MRT MB2 MB3 MB5 MN1 MN2 MS3 MS4 MS1]] \
    [list nmos [rest sg13_lv_nmos]] \
    [list pmos [whole MO1 MO4 MC2 MC4 MPA MPB MB1 MB4 MB7 MB9 MP1 MP2 MS2]] \
    [list pmos [rest sg13_lv_pmos]] \
    [list passive [whole RB RBO RD RL]] \
    [list passive [whole CCM CD CL]] \
]

quit -noprompt
