# cap_array layout, run in Magic (sky130A) from build/layout by make layout

set root [file normalize [file join [file dirname [info script]] ..]]
set keys {x0 x1 x2a x2b x3a x3b y0 y1 y2a y2b y3a y3b a b c d e dm}
set pctsc {x0 y0}
foreach {k side_um} [exec python3 [file join $root scripts gen_cap_array.py] --trims] {
    set trim($k) $side_um
}

# unit and channel geometry (um)
set row_gap 1.2
set shield_gap 2.92
set plate 2.84
set capm 2.7
set contact 1.0
set spine 0.25
# spine overhang
# A spine ends as far into the gap as two ends across a narrow one allow, so
# that an end unit sees about what a unit inside the run does.
set spine_out [expr {($row_gap - 0.3) / 2}]
set rail0 1.2
set rail1 1.6
set top0 2.0
set top_w 0.36
set pctsc_clear 1.5
# guards
# A track's guard reaches vss through the rail's cover. Those of ports and
# trims stand alone and are wide enough for a via 3.
set guard_w 0.3
set pad_w 0.4
set guard_space 0.3
# south buses, metal 2 under the metal 3 plane, vss strips between
# A hole keeps 0.4 um off the plane (met3.3c), and neighbouring buses leave
# 0.4 um of plane between their holes.
set bus_w 0.4
set bus_space 0.45
set strip_w 0.3
# an island under a via: wide enough in x for met3.6, narrow in y
set island_x 0.6
set island_y 0.4
# a trim's capm, its vss guard ring on metal 4 this far out
set ring_gap 0.5
set trim_contact 1.0
set ledge 1.2
set bot0 1.6
set bot_pitch 0.8
set bot_w 0.4

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
proc square {layer x y size} {
    set s [expr {$size / 2.0}]
    rect $layer [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
}
set vias {}
proc via {type x y} {
    global vias
    lappend vias [list $type $x $y]
}

# placement grid from the generator: rows top first
set grid {}
foreach line [split [exec python3 [file join $root scripts gen_cap_array.py] --grid] "\n"] {
    if {$line ne "" && [string index $line 0] ne "#"} {lappend grid $line}
}
set side [llength $grid]
proc net {key} { expr {$key eq "dum" ? "vss" : $key} }

# runs of each column, top first: {net first_row last_row}
# The centre column's top side faces east, and the sides alternate from there.
set centre [expr {($side - 1) / 2}]
for {set c 0} {$c < $side} {incr c} {
    set runs {}
    for {set r 0} {$r < $side} {incr r} {
        set n [net [lindex [lindex $grid $r] $c]]
        if {[llength $runs] && [lindex $runs end 0] eq $n} {
            lset runs end 2 $r
        } else {
            lappend runs [list $n $r $r]
        }
    }
    set column_runs($c) $runs
    set dir($c) [expr {($c - $centre) % 2 == 0 ? 1 : -1}]
}

# top-plate exits: a track south ("track"), the rail's cover (vss, "tie"),
# or a join across the channel ("top")
# A short PCTSC run at the north end of a column whose top side faces a longer
# run of its own capacitor joins it, which saves a track and a longer bus.
proc run_at {c r} {
    global column_runs
    foreach run $column_runs($c) {
        if {[lindex $run 1] <= $r && $r <= [lindex $run 2]} {return $run}
    }
}
# whether a run of another net in either column ends above row r, so that
# its track passes there
proc track_above {c other r} {
    global column_runs
    foreach k [list $c $other] {
        foreach run $column_runs($k) {
            if {[lindex $run 0] ne "vss" && [lindex $run 2] < $r} {return 1}
        }
    }
    return 0
}
for {set c 0} {$c < $side} {incr c} {
    set modes {}
    foreach run $column_runs($c) {
        lassign $run n r0 r1
        set mode track
        if {$n eq "vss"} {
            set mode tie
        } elseif {$n in $pctsc} {
            set up [expr {$c + $dir($c)}]
            if {$up >= 0 && $up < $side} {
                lassign [run_at $up $r0] m a0 a1
                if {$m eq $n && $a1 > $r1 && ![track_above $c $up $r0]} {set mode [list top $up]}
            }
        }
        lappend modes $mode
    }
    set run_mode($c) $modes
}

for {set c 0} {$c < $side} {incr c} {
    set runs $column_runs($c)
    set count [llength $runs]

    # top slots, southern run nearest, a vss guard outside each track
    # A PCTSC track keeps its guards and the rail's cover farther off,
    # because its Ct is in its transfer.
    set top_slots {}
    set offsets {}
    set guards {}
    set edge $rail1
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set n [lindex $runs $i 0]
        if {[lindex $run_mode($c) $i 0] ni {track top}} {
            set top_slots [linsert $top_slots 0 ""]
            continue
        }
        set clear [expr {$n in $pctsc ? $pctsc_clear : $guard_space}]
        set inner [expr {[llength $offsets] ? $clear : max($clear, $top0 - $rail1)}]
        set top_slots [linsert $top_slots 0 [expr {[llength $offsets] + 1}]]
        lappend offsets [expr {$edge + $inner + $top_w / 2}]
        set edge [expr {$edge + $inner + $top_w + $clear}]
        lappend guards [expr {$edge + $guard_w / 2}]
        set edge [expr {$edge + $guard_w}]
    }
    set top_slot($c) $top_slots
    set top_offset($c) $offsets
    set top_guard($c) $guards
    set top_group($c) $edge

    # bottom slots, north run nearest, vss shields beside a PCTSC track
    set slots {}
    set next 1
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $runs $i] n r0 r1
        if {$count > 1 && $i == $count - 1} {
            lappend slots [list mid $n $r1 ""]
        } elseif {$n in $pctsc} {
            lappend slots [list $next vss $r0 "near $n"]
            lappend slots [list [expr {$next + 1}] $n $r1 ""]
            lappend slots [list [expr {$next + 2}] vss $r1 "far $n"]
            incr next 3
        } else {
            lappend slots [list $next $n $r1 ""]
            incr next
        }
    }
    set bottom_slot($c) $slots
    set bottom_group($c) [expr {$bot0 + (max(1, $next - 1) - 1) * $bot_pitch + $bot_w}]
}

# columns and channels, west to east
# an edge column (the dummy ring) may face the edge with either side
proc outer {c} {
    global dir top_group bottom_group
    expr {$dir($c) > 0 ? $bottom_group($c) : $top_group($c)}
}
set x [expr {[outer 0] + 1.0 + $plate}]
for {set c 0} {$c < $side} {incr c} {
    set xc($c) $x
    if {$c == $side - 1} break
    set east [expr {$c + 1}]
    if {$dir($c) > 0} {
        set x [expr {$x + 2 * $plate + $top_group($c) + $top_group($east)}]
    } else {
        set mid_bottom($c) [expr {$x + $plate + $bottom_group($c) + 0.4 + $bot_w / 2}]
        set mid_bottom($east) $mid_bottom($c)
        set x [expr {$x + 2 * $plate + $bottom_group($c) + 1.2 + $bottom_group($east)}]
    }
}
set last [expr {$side - 1}]
set width [expr {$x + $plate + ($dir($last) > 0 ? $top_group($last) : $bottom_group($last)) + 1.0}]
# row positions, each column its own, south rings lined up
# Units of one run sit as close as capm.11 allows (capm to unrelated metal 3),
# so that the spine crosses short gaps. Between runs of two signal nets the
# gap widens to take the metal 3 and metal 4 shields.
for {set c 0} {$c < $side} {incr c} {
    set row_y($c,[expr {$side - 1}]) 0.0
    for {set r [expr {$side - 2}]} {$r >= 0} {incr r -1} {
        set a [net [lindex [lindex $grid $r] $c]]
        set b [net [lindex [lindex $grid [expr {$r + 1}]] $c]]
        set gap_below($c,$r) [expr {$a ne $b && "vss" ni [list $a $b] ? $shield_gap : $row_gap}]
        set row_y($c,$r) [expr {$row_y($c,[expr {$r + 1}]) + 2 * $plate + $gap_below($c,$r)}]
    }
}
proc yc {c r} { global row_y; return $row_y($c,$r) }
# the middle of the gap below row r
proc gap_y {c r} { global row_y plate gap_below; expr {$row_y($c,$r) - $plate - $gap_below($c,$r) / 2} }
# a distance d out from the column's top-side or bottom-side plate edge
proc tx {c d} { global xc dir plate; expr {$xc($c) + $dir($c) * ($plate + $d)} }
proc bx {c d} { global xc dir plate; expr {$xc($c) - $dir($c) * ($plate + $d)} }
proc top_track {c slot} {
    global top_offset
    tx $c [lindex $top_offset($c) [expr {$slot - 1}]]
}
proc top_guard {c slot} {
    global top_guard
    tx $c [lindex $top_guard($c) [expr {$slot - 1}]]
}
proc bottom_track {c slot} {
    global mid_bottom bot0 bot_pitch bot_w
    if {$slot eq "mid"} {return $mid_bottom($c)}
    bx $c [expr {$bot0 + ($slot - 1) * $bot_pitch + $bot_w / 2}]
}

set south [expr {-$plate}]
set north $south
for {set c 0} {$c < $side} {incr c} {set north [expr {max($north, [yc $c 0] + $plate)}]}
set header0 [expr {$south - 2.1}]
set header1 [expr {$south - 1.5}]
set plane0 [expr {$north + 1.5}]

drc off
file delete -force cap_array.mag cap_array.gds
load cap_array
snap internal

# units
for {set c 0} {$c < $side} {incr c} {
    for {set r 0} {$r < $side} {incr r} {
        set y [yc $c $r]
        square m3 $xc($c) $y [expr {2 * $plate}]
        rect m3 [bx $c 0] [expr {$y - $plate}] [bx $c $ledge] [expr {$y + $plate}]
        square mimcap $xc($c) $y [expr {2 * $capm}]
        square mimcc $xc($c) $y [expr {2 * $contact}]
        square m4 $xc($c) $y [expr {2 * $contact + 0.01}]
        rect m4 $xc($c) [expr {$y - $spine}] [tx $c 0] [expr {$y + $spine}]
    }
}

# rows where an exit or a join crosses a column's rail
for {set c 0} {$c < $side} {incr c} {set rail_gaps($c) {}}
for {set c 0} {$c < $side} {incr c} {
    foreach run $column_runs($c) mode $run_mode($c) {
        lassign $run n r0 r1
        lassign $mode kind other
        if {$kind eq "track"} {
            lappend rail_gaps($c) $r1
        } elseif {$kind eq "top"} {
            lappend rail_gaps($c) $r0
            lappend rail_gaps($other) $r0
        }
    }
}

# rails, runs, exits, shields, stubs
# Guards that go on south of the array are drawn with the buses.
set top_tracks {}
set bottom_tracks {}
set south_guards {}
for {set c 0} {$c < $side} {incr c} {
    rect m3 [tx $c $rail0] $header0 [tx $c $rail1] [expr {$plane0 + 0.6}]
    via via2 [tx $c [expr {($rail0 + $rail1) / 2}]] [expr {$plane0 + 0.3}]
    set runs $column_runs($c)

    # rail cover on metal 4, open where an exit crosses, via 3 between units
    set exits $rail_gaps($c)
    set y_top [expr {$plane0 + 0.6}]
    for {set r 0} {$r < $side} {incr r} {
        set y [yc $c $r]
        if {$r in $exits} {
            rect m4 [tx $c $rail0] [expr {$y + $spine + 0.3}] [tx $c $rail1] $y_top
            set y_top [expr {$y - $spine - 0.3}]
        }
        if {$r < $side - 1} {via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] [gap_y $c $r]}
    }
    rect m4 [tx $c $rail0] $header0 [tx $c $rail1] $y_top
    via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] [expr {$header0 + 0.3}]
    lappend south_guards [list [tx $c $rail0] [tx $c $rail1] $header0]
    via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] [expr {$plane0 - 0.3}]
    foreach run $runs slot $top_slot($c) mode $run_mode($c) {
        lassign $run n r0 r1
        lassign $mode kind other
        rect m4 [expr {$xc($c) - $spine}] [expr {[yc $c $r1] - $plate - $spine_out}] \
            [expr {$xc($c) + $spine}] [expr {[yc $c $r0] + $plate + $spine_out}]
        set y [yc $c $r1]
        switch $kind {
            track {
                set xt [top_track $c $slot]
                rect m4 [tx $c 0] [expr {$y - $spine}] [expr {$xt + $dir($c) * $top_w / 2}] [expr {$y + $spine}]
                lappend top_tracks [list $n $xt [expr {$y + $spine}]]
                # the guard: over the exit from the rail's cover, then down
                # the track's outer side
                set clear [expr {$n in $pctsc ? $pctsc_clear : $guard_space}]
                set xg [top_guard $c $slot]
                set yg [expr {$y + $spine + $clear}]
                rect m4 [tx $c $rail0] $yg [expr {$xg + $dir($c) * $guard_w / 2}] [expr {$yg + $guard_w}]
                lappend south_guards [list [expr {$xg - $guard_w / 2}] [expr {$xg + $guard_w / 2}] [expr {$yg + $guard_w}]]
            }
            tie {
                rect m4 [tx $c 0] [expr {$y - $spine}] [tx $c $rail1] [expr {$y + $spine}]
                via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] $y
            }
            top {
                # out to its slot, along it to the other column's row, and across
                set y [yc $c $r0]
                set y2 [yc $other $r0]
                set xt [top_track $c $slot]
                rect m4 [tx $c 0] [expr {$y - $spine}] [expr {$xt + $dir($c) * $top_w / 2}] [expr {$y + $spine}]
                rect m4 [expr {$xt - $top_w / 2}] [expr {min($y, $y2) - $spine}] [expr {$xt + $top_w / 2}] [expr {max($y, $y2) + $spine}]
                rect m4 [expr {$xt - $dir($c) * $top_w / 2}] [expr {$y2 - $spine}] [tx $other 0] [expr {$y2 + $spine}]
            }
        }
    }
    foreach a [lrange $runs 0 end-1] b [lrange $runs 1 end] {
        set r [lindex $a 2]
        if {$gap_below($c,$r) < $shield_gap} continue
        set y [gap_y $c $r]
        rect m4 [expr {$xc($c) - $plate}] [expr {$y - 0.25}] [expr {$xc($c) + $plate}] [expr {$y + 0.25}]
        rect m3 [bx $c 0] [expr {$y - 0.25}] [tx $c $rail1] [expr {$y + 0.25}]
        via via3 $xc($c) $y
    }
    foreach slot $bottom_slot($c) {
        lassign $slot k n r guard
        set xb [bottom_track $c $k]
        if {[lindex $guard 0] eq "near"} {
            set y0 [expr {[yc $c $r] + 0.65}]
        } else {
            set y0 [expr {[yc $c $r] - $spine}]
        }
        lappend bottom_tracks [list $n $xb $y0 [lindex $guard 1]]
        if {$guard ne ""} continue
        foreach run $runs {
            lassign $run rn r0 r1
            if {$rn ne $n || $r1 != $r} continue
            for {set u $r0} {$u <= $r1} {incr u} {
                set y [yc $c $u]
                rect m3 [bx $c $ledge] [expr {$y - $spine}] [expr {$xb - $dir($c) * $bot_w / 2}] [expr {$y + $spine}]
            }
        }
    }
}

# trim reach from its port line, guard ring included
proc trim_reach {k} {
    global trim ring_gap pad_w top_w pctsc_clear
    expr {max($trim($k) / 2 + $ring_gap, $top_w / 2 + $pctsc_clear) + $pad_w}
}

# port positions
# A net with one track leaves straight, the others take the free unit column
# nearest their tracks. With keep_out, the PCTSC are placed first, each far
# enough from the other's trim for its own, and no other port may cross their
# buses or trims.
proc ports {tracks {keep_out 0}} {
    global keys xc side pctsc pctsc_clear
    set used {}
    set out {}
    set spans {}
    set order $keys
    if {$keep_out} {
        set order $pctsc
        foreach k $keys {if {$k ni $pctsc} {lappend order $k}}
    }
    foreach k $order {
        set xs {}
        foreach t $tracks {if {[lindex $t 0] eq $k} {lappend xs [lindex $t 1]}}
        set own [expr {$keep_out && $k in $pctsc}]
        set margin [expr {$own ? [trim_reach $k] + 0.3 : 2 * $pctsc_clear}]
        if {[llength $xs] == 1} {
            lappend out $k [lindex $xs 0] 0
        } else {
            set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
            set best ""
            for {set c 0} {$c < $side} {incr c} {
                if {$c in $used} continue
                set inside 0
                foreach span $spans {
                    lassign $span a b
                    if {$xc($c) > $a - $margin && $xc($c) < $b + $margin} {set inside 1}
                }
                if {$inside} continue
                if {$best eq "" || abs($xc($c) - $mean) < abs($xc($best) - $mean)} {set best $c}
            }
            lappend used $best
            lappend out $k $xc($best) 1
            lappend xs $xc($best)
        }
        if {$own} {
            set reach [trim_reach $k]
            set xp [lindex $out end-1]
            if {[llength $xs] == 1} {
                lappend spans [list [expr {$xp - $reach}] [expr {$xp + $reach}]]
            } else {
                lappend spans [list [expr {min([tcl::mathfunc::min {*}$xs], $xp - $reach)}] \
                    [expr {max([tcl::mathfunc::max {*}$xs], $xp + $reach)}]]
            }
        }
    }
    return $out
}
proc bus_order {portlist {pctsc_first 0}} {
    global pctsc
    set first {}
    set last {}
    foreach {k x bus} $portlist {
        if {!$bus} continue
        if {($k in $pctsc) == $pctsc_first} {lappend first $k} else {lappend last $k}
    }
    return [concat $first $last]
}
set report {}

# south: top-plate buses on metal 2 between vss strips, under a metal 3 plane
# The plane shields a track or port from another net's bus that it crosses.
# A track meets its own bus through a hole in the plane.
set top_ports [ports $top_tracks 1]
set order [bus_order $top_ports 1]
set y [expr {$header0 - 0.6}]
set strips [list $y]
set y [expr {$y - $strip_w}]
foreach k $order {
    set clear [expr {$k in $pctsc ? $pctsc_clear : $bus_space}]
    set top_bus($k) [expr {$y - $clear - $bus_w / 2}]
    set y [expr {$top_bus($k) - $bus_w / 2 - $clear}]
    lappend strips $y
    set y [expr {$y - $strip_w}]
}
set bus_end $y

# trims below the buses, each on its port's line
set reach 0
foreach k $pctsc {set reach [expr {max($reach, [trim_reach $k])}]}
set trim_y [expr {$bus_end - 1.5 - $reach}]
set bottom_edge [expr {$trim_y - $reach - 1.5}]

rect m3 0 $bottom_edge $width $header1
foreach y $strips {
    rect m2 0.3 [expr {$y - $strip_w}] [expr {$width - 0.3}] $y
    via via2 0.6 [expr {$y - $strip_w / 2}]
    via via2 [expr {$width - 0.6}] [expr {$y - $strip_w / 2}]
}
foreach g $south_guards {
    lassign $g x0 x1 y1
    rect m4 $x0 $bus_end $x1 $y1
}

set holes {}
proc land {x y} {
    global holes
    lappend holes [list $x $y]
    via via2 $x $y
    via via3 $x $y
}
# lines of metal 4 that go on past the buses: {net x top}
set lines {}
foreach t $top_tracks {
    lassign $t n xt y0
    if {[info exists top_bus($n)]} {
        rect m4 [expr {$xt - $top_w / 2}] [expr {$top_bus($n) - 0.2}] [expr {$xt + $top_w / 2}] $y0
        land $xt $top_bus($n)
        lappend bus_x($n) $xt
    } else {
        rect m4 [expr {$xt - $top_w / 2}] $bottom_edge [expr {$xt + $top_w / 2}] $y0
        lappend lines [list $n $xt [expr {$bus_end + 0.5}] $guard_w]
    }
}
foreach {k xp bus} $top_ports {
    if {$bus} {
        rect m4 [expr {$xp - $top_w / 2}] $bottom_edge [expr {$xp + $top_w / 2}] [expr {$top_bus($k) + 0.2}]
        land $xp $top_bus($k)
        set xs [concat $bus_x($k) $xp]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$top_bus($k) - $bus_w / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$top_bus($k) + $bus_w / 2}]
        lappend lines [list $k $xp [expr {$top_bus($k) + 1.0}] $pad_w]
    }
    box [format %.3fum [expr {$xp - $top_w / 2}]] [format %.3fum $bottom_edge] \
        [format %.3fum [expr {$xp + $top_w / 2}]] [format %.3fum [expr {$bottom_edge + 0.5}]]
    label ${k}_t s m4
    lappend report [format "%-6s south metal4 x = %8.2f um" ${k}_t $xp]
}

# line guards
# A PCTSC line crosses its trim (capm on the plane, which is its bottom plate)
# inside a guard ring.
foreach line $lines {
    lassign $line n x ytop g
    set clear [expr {$n in $pctsc ? $pctsc_clear : $guard_space}]
    set d [expr {$top_w / 2 + $clear + $g / 2}]
    foreach other $lines {
        lassign $other m xo
        if {$m eq $n || $n ni $pctsc} continue
        if {abs($xo - $x) < [trim_reach $n] + 1.2} {
            error "the trim of $n has no room beside the line of $m"
        }
    }
    # a track's guards go on from the channel's
    if {$n ni $pctsc} {
        foreach s {-1 1} {
            set xg [expr {$x + $s * $d}]
            rect m4 [expr {$xg - $g / 2}] $bottom_edge [expr {$xg + $g / 2}] $ytop
            if {$g >= $pad_w} {via via3 $xg [expr {$bottom_edge + 0.4}]}
        }
        continue
    }
    set half [expr {[trim_reach $n] - $pad_w}]
    set out [expr {$half + $pad_w}]
    set y0 [expr {$trim_y - $half}]
    set y1 [expr {$trim_y + $half}]
    square mimcap $x $trim_y $trim($n)
    square mimcc $x $trim_y $trim_contact
    square m4 $x $trim_y [expr {$trim_contact + 0.01}]
    foreach s {-1 1} {
        set xg [expr {$x + $s * $d}]
        rect m4 [expr {$xg - $g / 2}] $y1 [expr {$xg + $g / 2}] $ytop
        rect m4 [expr {$xg - $g / 2}] $bottom_edge [expr {$xg + $g / 2}] $y0
        rect m4 [expr {$x + $s * $half}] [expr {$trim_y - $out}] [expr {$x + $s * $out}] [expr {$trim_y + $out}]
        foreach yr [list $y0 $y1] {
            set yo [expr {$yr + ($yr > $trim_y ? $pad_w : -$pad_w)}]
            rect m4 [expr {$x + $s * ($d - $g / 2)}] $yr [expr {$x + $s * $out}] $yo
            via via3 [expr {$x + $s * ($half + $pad_w / 2)}] [expr {($yr + $yo) / 2}]
        }
    }
}

# holes in the plane where tracks and ports meet their buses
foreach h $holes {
    lassign $h x y
    set sx [expr {$island_x / 2 + 0.4}]
    set sy [expr {$island_y / 2 + 0.4}]
    box [format %.3fum [expr {$x - $sx}]] [format %.3fum [expr {$y - $sy}]] \
        [format %.3fum [expr {$x + $sx}]] [format %.3fum [expr {$y + $sy}]]
    erase m3
}
foreach h $holes {
    lassign $h x y
    rect m3 [expr {$x - $island_x / 2}] [expr {$y - $island_y / 2}] [expr {$x + $island_x / 2}] [expr {$y + $island_y / 2}]
}
box 0um [format %.3fum $header0] 1um [format %.3fum $header1]
label vss w m3
lappend report [format "%-6s west  metal3 y = %8.2f um" vss [expr {($header0 + $header1) / 2}]]

# north: vss plane (metal 2) over bottom-plate buses (metal 1), ports on metal 3
set bottom_ports [ports $bottom_tracks]
set order [bus_order $bottom_ports]
set i 0
foreach k $order {
    set bottom_bus($k) [expr {$plane0 + 1.5 + $i * 1.3}]
    incr i
}
set top_edge [expr {$plane0 + 2.5 + [llength $order] * 1.3}]
rect m2 0 $plane0 $width $top_edge
for {set i -1} {$i < [llength $order]} {incr i} {
    set y [expr {$plane0 + 2.15 + $i * 1.3}]
    rect m1 0.2 [expr {$y - 0.15}] [expr {$width - 0.2}] [expr {$y + 0.15}]
    via via1 0.5 $y
    via via1 [expr {$width - 0.5}] $y
}
proc junction {x y} {
    box [format %.3fum [expr {$x - 0.55}]] [format %.3fum [expr {$y - 0.55}]] \
        [format %.3fum [expr {$x + 0.55}]] [format %.3fum [expr {$y + 0.55}]]
    erase m2
    square m2 $x $y 0.5
    via via2 $x $y
    via via1 $x $y
}
foreach t $bottom_tracks {
    lassign $t n xb y0 guard
    if {$guard ne ""} {
        # a PCTSC track's shield goes on as far as the track does
        set y1 [expr {[info exists bottom_bus($guard)] ? $bottom_bus($guard) + 0.2 : $top_edge}]
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] $y1
        via via2 $xb [expr {$plane0 + 0.3}]
    } elseif {$n eq "vss"} {
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] [expr {$plane0 + 0.6}]
        via via2 $xb [expr {$plane0 + 0.3}]
    } elseif {[info exists bottom_bus($n)]} {
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] [expr {$bottom_bus($n) + 0.2}]
        junction $xb $bottom_bus($n)
        lappend bottom_x($n) $xb
    } else {
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] $top_edge
    }
}
foreach {k xp bus} $bottom_ports {
    if {$bus} {
        rect m3 [expr {$xp - $bot_w / 2}] [expr {$bottom_bus($k) - 0.2}] [expr {$xp + $bot_w / 2}] $top_edge
        junction $xp $bottom_bus($k)
        set xs [concat $bottom_x($k) $xp]
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$bottom_bus($k) - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$bottom_bus($k) + 0.2}]
    }
    box [format %.3fum [expr {$xp - $bot_w / 2}]] [format %.3fum [expr {$top_edge - 0.5}]] \
        [format %.3fum [expr {$xp + $bot_w / 2}]] [format %.3fum $top_edge]
    label ${k}_b n m3
    lappend report [format "%-6s north metal3 x = %8.2f um" ${k}_b $xp]
}

# vias last, so that no metal painted later covers them
foreach v $vias {
    lassign $v type x y
    square $type $x $y [dict get {via1 0.26 via2 0.28 via3 0.32} $type]
}

# ports in the schematic's order
set index 1
foreach k $keys {
    foreach p {t b} {
        port ${k}_$p index $index
        incr index
    }
}
port vss index $index

save cap_array
gds write cap_array.gds
set f [open ports.txt w]
puts $f [format "cap_array: %.2f x %.2f um; south edge y = %.2f um, north edge y = %.2f um" \
    $width [expr {$top_edge - $bottom_edge}] $bottom_edge $top_edge]
puts $f [join $report "\n"]
close $f
quit -noprompt
