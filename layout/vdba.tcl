set netlist cells/vdba.sp
set gds build/layout/vdba.gds
set lef build/layout/vdba.lef

# PLACEMENT
# Blocks run left to right along the channel. Rows are listed from the
# channel outward, devices left to right. dummy:NAME is a copy of NAME with
# every terminal on its well. Each group of several units in the isec and
# fold arrays has its centroid on the array's centre, which for groups of
# three units takes three rows. The fold array's centre is a dummy, and
# the isec array has one at two opposite corners.
set above {
    ifix   {{MF1 MF2 MF5 MF3 MF4}}
    steer  {{MR1 MR2}}
    loss   {{ML1 ML2}}
    pairs  {{dummy:MA1 MA1 MB1 MA2 MB2 dummy:MB2}}
    cmfb   {{MQ1W MQ1R MQ2R MQ2W}}
    isec   {{MTB5 MTA1 MTB1 MQ1A MLP1 MS1 MLN1 MQ2A MTB2 MTA2 dummy:MTA2}
            {MTA5 MQ2B MS2 MLN2 MTL MS5 MTR MLP2 MS3 MQ1B MTA6}
            {dummy:MTA3 MTA3 MTB3 MQ1C MLP3 MS4 MLN3 MQ2C MTB4 MTA4 MTB6}}
    caps   {{CBP CP CN CBN}}
}
set below {
    sinks  {{MWP4 MWN4 MWP1 MWN1 MWP5 MWN5}
            {MF7 MWN6 MWP2 MWN2 MWP6 MS6}
            {MWN7 MWP7 MWN3 MWP3 MWN8 MWP8}
            {dummy:MKP8 MKP8 MKN8 MKN9 MKP9 dummy:MKP9}}
    fold   {{MQD1 MQE1 MKN1 MKP1 MKN2 MKP2 MKN3}
            {MKN4 MKP3 MQE2 dummy:MKP4 MKP4 MQD2 MKP5}
            {MKP6 MKN5 MKP7 MKN6 MQD3 MKN7 MQE3}}
    mirror {{MG1 MG2 MH1} {MHP MH2 MHN}}
    short  {{MCP MCN MFP MF6 MFN}}
    cross  {{MXP1 MXP2 MXN2 MXN1}}
}

# CHANNEL TRACKS, bottom to top
# Each side has its own tracks, so lanes from above and below never meet.
# A net on both sides is joined by a met4 riser. The z tracks keep an empty
# slot (-) either side, and quiet nets sit between the other signal tracks.
set tracksBelow {
    ZP - VSS NFB - ZN - VDD WP NFS WN NCW FP NCM FN NG XP NH XN NT VCASC
}
set tracksAbove {
    - ZP - VCASC NFS - ZN - WP NH WN NG FP SR FN SL INP NCM INN NCW SA
    VCM SB VCTL SC1 IFIX SC2 ISEC VDD
}

set pitch 0.5   ;# lane pitch on met2
set gap 2.0     ;# between rings that do not abut
set margin 1.0  ;# channel to the nearest ring
set ports {INP INN WP WN ZP ZN VCTL VCM ISEC IFIX VDD VSS}

# NETLIST
set devices [dict create]
set file [open $netlist]
foreach line [split [read $file] \n] {
    set line [string trim [lindex [split $line "\$"] 0]]
    if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
    set nodes {}
    set params [dict create]
    foreach field [regexp -all -inline {\S+} $rest] {
        if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $field
        }
    }
    dict set devices $name [dict create model [lindex $nodes end] \
        nodes [lrange $nodes 0 end-1] w [dict get $params w] l [dict get $params l]]
}
close $file

# DRAWING PRIMITIVES
proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Met1 from a terminal to its lane, then via1 to the lane on met2.
proc drop {net from lane y} {
    global lanes
    set left [expr {min($from, $lane)}]
    set right [expr {max($from, $lane)}]
    rect metal1 [expr {$left - 0.16}] [expr {$y - 0.16}] [expr {$right + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$lane - 0.16}] [expr {$y - 0.16}] [expr {$lane + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$lane - 0.13}] [expr {$y - 0.13}] [expr {$lane + 0.13}] [expr {$y + 0.13}]
    lappend lanes [list $::side:$net $lane $y]
}

proc tap {net x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    drop $net $x $x $y
}

# The kit's generators draw at the origin, so every size is a cell of its
# own, placed by its centre and flattened at the end.
proc instance {model params x y} {
    set name [string map {. p} [join [concat $model [dict values $params]] _]]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        box values 0 0 0 0
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
        popstack
    }
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
}

# Ring contact centres of the kit's generator, nf=1 with guard ring.
proc shape {device} {
    set w [dict get $device w]
    set l [dict get $device l]
    set gate [expr {[string match *pfet* [dict get $device model]] ? 0.32 : 0.275}]
    dict create w $w l $l gate [expr {$w / 2.0 + $gate}] \
        rx [expr {$l / 2.0 + 0.715}] ry [expr {$w / 2.0 + $gate + 0.51}]
}

proc lookup {entry} {
    global devices
    set dummy [regexp {^dummy:(.*)$} $entry -> name]
    if {!$dummy} {set name $entry}
    if {![dict exists $devices $name]} {error "$name is not in the netlist"}
    set device [dict get $devices $name]
    dict set device dummy $dummy
    dict set device name $entry
    return $device
}

proc same {a b} {
    expr {[dict get $a model] eq [dict get $b model] && [dict get $a w] == [dict get $b w]
          && [dict get $a l] == [dict get $b l] && [lindex [dict get $a nodes] 3] eq [lindex [dict get $b nodes] 3]}
}

# One transistor at (x, y), wired to lanes. Row k of K, channel on side dir.
proc transistor {device x y k rows dir} {
    set s [shape $device]
    set l [dict get $s l]
    set rx [dict get $s rx]
    lassign [dict get $device nodes] drain gate source body
    set model [dict get $device model]

    instance $model [list w [dict get $s w] l $l nf 1 guard 1] $x $y

    set xs [expr {$x - $l / 2.0 - 0.145}]
    set xd [expr {$x + $l / 2.0 + 0.145}]
    set yg [expr {$y + $dir * [dict get $s gate]}]

    # Source to guard ring on li. Every source also gets its own lane,
    # because the li ring is far too resistive to carry an array's current.
    if {[dict get $device dummy] || $source eq $body} {
        rect locali [expr {$x - $rx - 0.085}] [expr {$y - 0.1}] [expr {$xs + 0.085}] [expr {$y + 0.1}]
    }

    if {[dict get $device dummy]} {
        foreach end {1 -1} {
            set edge [expr {$y + $end * [dict get $s w] / 2.0}]
            set top [expr {$y + $end * ([dict get $s gate] + 0.115)}]
            rect metal1 [expr {$xs - 0.115}] [expr {min($edge, $top)}] [expr {$xd + 0.115}] [expr {max($edge, $top)}]
        }
        return
    }

    drop $source $xs [expr {$xs + $::pitch * $k}] $y
    drop $drain $xd [expr {$xd - $::pitch * $k}] $y
    set xg [expr {$x + $::pitch * ($k - ($rows - 1) / 2.0)}]
    drop $gate $xg $xg $yg
}

# MIM capacitor whose plates drop on met4 to their tracks. The top plate is
# contacted by a narrow strip, because Magic counts met4 over met3 inside the
# capacitor as wiring on top of the device.
proc capacitor {device x y dir} {
    global tabs
    lassign [dict get $device nodes] top bottom
    set w [dict get $device w]
    set l [dict get $device l]
    instance sky130_fd_pr__cap_mim_m3_1 [list w $w l $l ccov 5] $x $y
    lappend tabs [list $::side:$top [expr {$x - 0.93}] [expr {$x - 0.53}] [expr {$y + $dir * ($l / 2.0 - 0.25)}]]
    lappend tabs [list $::side:$bottom [expr {$x + $w / 2.0 + 0.43}] [expr {$x + $w / 2.0 + 0.91}] \
        [expr {$y + $dir * ($l / 2.0 + 0.1)}]]
}

# PLACE AND WIRE
load vdba_drawn
set lanes {}
set tabs {}
set placed {}
set track [dict create]
set index 0
foreach side {below above} {
    foreach net [set tracks[string totitle $side]] {
        if {$net ne "-"} {dict set track $side:$net [expr {0.8 * $index + 0.4}]}
        incr index
    }
}
set channel [expr {0.8 * $index}]

foreach {side dir edge} [list above 1 $channel below -1 0.0] {
    set cursor 0.0
    foreach {block rows} [set $side] {
        set right $cursor
        if {$block eq "caps"} {
            # bottom plates on met3 reach w/2 + 0.93 either side, l/2 + 0.2 up and down
            foreach name [lindex $rows 0] {
                set device [lookup $name]
                set half [expr {[dict get $device w] / 2.0 + 0.93}]
                set x [expr {$right + $half}]
                capacitor $device $x [expr {$edge + $dir * ($margin + [dict get $device l] / 2.0 + 0.2)}] [expr {-$dir}]
                lappend placed $name
                set right [expr {$x + $half + 1.2}]
            }
            set cursor [expr {$right + 1.8}]
            continue
        }
        set k 0
        foreach row $rows {
            set members [lmap name $row {lookup $name}]
            set ry [dict get [shape [lindex $members 0]] ry]
            if {$k == 0} {
                set y [expr {$edge + $dir * ($margin + 0.265 + $ry)}]
            } else {
                set y [expr {$y + $dir * ($previousRy + $ry)}]
            }
            set x $cursor
            set left {}
            foreach device $members {
                set rx [dict get [shape $device] rx]
                if {$left eq {}} {
                    set x [expr {$x + 0.265 + $rx}]
                } elseif {[same $left $device]} {
                    set x [expr {$x + $leftRx + $rx}]
                } else {
                    set x [expr {$x + $leftRx + $gap + $rx}]
                }
                # supply rings tapped at the start of every island of the nearest row
                set body [lindex [dict get $device nodes] 3]
                if {$k == 0 && $body in {VDD VSS} && ($left eq {} || ![same $left $device])} {
                    tap $body [expr {$x - $rx}] [expr {$y - $dir * $ry}]
                }
                transistor $device $x $y $k [llength $rows] [expr {-$dir}]
                if {![dict get $device dummy]} {lappend placed [dict get $device name]}
                set left $device
                set leftRx $rx
                set right [expr {max($right, $x + $rx + 0.265)}]
            }
            set previousRy $ry
            incr k
        }
        set cursor [expr {$right + 3.0}]
    }
}

# every device of the netlist exactly once
set missing [lsort [lmap name [dict keys $devices] {expr {$name in $placed ? [continue] : $name}}]]
if {[llength $missing] || [llength $placed] != [llength [lsort -unique $placed]]} {
    error "placement does not match the netlist, missing: $missing"
}

# LANES
set extent [dict create]
proc reach {key x} {
    global extent
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] low high
        dict set extent $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

set spans {}
foreach lane $lanes {
    lassign $lane key x y
    if {![dict exists $track $key]} {error "no track for $key"}
    set ty [dict get $track $key]
    set net [lindex [split $key :] 1]
    lappend spans [list $net $x [expr {min($y, $ty) - 0.18}] [expr {max($y, $ty) + 0.18}]]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    rect metal2 [expr {$x - 0.175}] [expr {$ty - 0.23}] [expr {$x + 0.175}] [expr {$ty + 0.23}]
    rect metal3 [expr {$x - 0.17}] [expr {$ty - 0.17}] [expr {$x + 0.17}] [expr {$ty + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    reach $key $x
}

# Lanes of different nets must keep one pitch where they overlap.
proc clear {spans spacing} {
    set spans [lsort -real -index 1 $spans]
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] net x low high
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $j] other ox olow ohigh
            if {$ox - $x > $spacing - 0.001} break
            if {$net ne $other && $olow < $high && $low < $ohigh} {
                error "$net and $other collide at x=$x"
            }
        }
    }
}
clear $spans $pitch

# MET4: CAPACITOR TABS AND RISERS
set upper {}
foreach tab $tabs {
    lassign $tab key x1 x2 y
    set ty [dict get $track $key]
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal4 $x1 [expr {min($y, $ty - 0.2)}] $x2 [expr {max($y, $ty + 0.2)}]
    rect via3 [expr {$xc - 0.16}] [expr {$ty - 0.16}] [expr {$xc + 0.16}] [expr {$ty + 0.16}]
    lappend upper [list [lindex [split $key :] 1] $xc [expr {min($y, $ty) - 1.0}] [expr {max($y, $ty) + 1.0}]]
    reach $key $xc
}

# A riser stands where both tracks of its net already run, clear of the tabs.
foreach net $tracksBelow {
    if {$net eq "-" || $net ni $tracksAbove} continue
    lassign [dict get $extent below:$net] low1 high1
    lassign [dict get $extent above:$net] low2 high2
    set y1 [dict get $track below:$net]
    set y2 [dict get $track above:$net]
    set x [expr {(max($low1, $low2) + min($high1, $high2)) / 2.0}]
    for {set step 0} {1} {incr step} {
        set candidate [expr {$x + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 1.0}]
        set taken 0
        foreach item $upper {
            lassign $item other ox olow ohigh
            if {abs($ox - $candidate) < 1.2 && $olow < $y2 + 1.0 && $y1 - 1.0 < $ohigh} {set taken 1}
        }
        if {!$taken} break
    }
    set x $candidate
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach ty [list $y1 $y2] {
        rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    }
    lappend upper [list $net $x $y1 $y2]
    reach below:$net $x
    reach above:$net $x
}

# TRACKS
dict for {key y} $track {
    if {![dict exists $extent $key]} {error "track $key has no lane"}
    lassign [dict get $extent $key] low high
    rect metal3 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
}

# PORTS
set index 1
foreach net $ports {
    set key [expr {[dict exists $track above:$net] ? "above:$net" : "below:$net"}]
    lassign [dict get $extent $key] low high
    set y [dict get $track $key]
    box values [grid [expr {$low - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$low + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

flatten vdba
load vdba
select top cell
file mkdir [file dirname $gds]
gds write $gds
lef write $lef
quit -noprompt
