# cap_array layout, run in Magic (sky130A) from build/layout by make layout

set root [file normalize [file join [file dirname [info script]] ..]]
set keys {x0 x1 x2a x2b x3a x3b y0 y1 y2a y2b y3a y3b a b c d e dm}
set pctsc {x0 y0}
foreach {k side_um} [exec python3 [file join $root scripts gen_cap_array.py] --trims] {
    set trim($k) $side_um
}

# geometry (um), with the kit's rule that a value meets in brackets

# rules that several shapes share
set m4_space 0.3                            ;# [met4.2]
# to metal 3 joined to a plate or plane over 3 um wide [met3.3c, met3.3d]
set wide_space 0.4
# unrelated metal 3 from capm, as Magic checks it [capm.11]
set capm_m3_space 1.34
# Magic's via sizes: the cut with its enclosures [via.1a, via2.1a, via3.1]
set via_size {via1 0.26 via2 0.28 via3 0.32}
# metal that a via 2 or 3 lands on past an edge, the via in its middle [met3.4, met4.3]
set land 0.6

# unit, half sides
# The plate reaches out to wide_space short of where capm.11 lets unrelated
# metal 3 begin (capm.3 asks only 0.14 um). The row gaps then stay short,
# because a spine that crosses a gap over bare substrate adds to its top
# plate's Ct.
set capm 2.7
set capm_clear $wide_space
set plate [expr {$capm + $capm_m3_space - $capm_clear}]
set contact 1.0
set contact_m4 0.005                        ;# [met4.3 - via3.4, as Magic draws it]
set spine 0.25                              ;# a 0.5 um spine [met4.1]

# rows
# A row gap is as wide as a boundary between runs of two signal nets needs,
# where it holds a metal 3 and a metal 4 vss strip.
set row_strip_w 0.4                         ;# holds a via 3 [met4.3, via3.5]
set shield_gap [expr {2 * $capm_clear + $row_strip_w}]
# A spine ends as far into the gap as the strip allows, so that an end unit
# sees about what a unit inside the run does.
set spine_out [expr {($shield_gap - $row_strip_w) / 2 - $m4_space}]
# a join across a bottom channel runs in the middle of a gap [met4.1, met4.2]
set bridge_w 0.3

# vss rail, metal 3 under a metal 4 cover, and the top tracks beyond it
set rail_w 0.4                              ;# a via 2 and a via 3 [met3.4, met4.3]
set rail0 $capm_clear
set rail1 [expr {$rail0 + $rail_w}]
set cover_space 0.4                         ;# [met4.2]
set top0 [expr {$rail1 + $cover_space}]
set top_w 0.36                              ;# [met4.1]
set pctsc_clear 1.5
# A track's guard reaches vss through the rail's cover. Those of ports and
# trims stand alone and are wide enough for a via 3.
set guard_w 0.3                             ;# [met4.1]
set pad_w 0.4                               ;# [met4.3]
set guard_space 0.3                         ;# [met4.2]

# bottom tracks
# Stubs leave the plate on a ledge as far out as capm.11 keeps other metal 3,
# and a track is a plate's metal as well, so tracks keep wide_space.
set ledge $capm_clear
set bot_w 0.4                               ;# holds a via 2 [met3.4]
set bot0 [expr {$ledge + $wide_space}]
set bot_pitch [expr {$bot_w + $wide_space}]
set bottom_channel_gap [expr {$bot_w + 2 * $wide_space}]
set edge_margin 1.0

# south: buses on metal 2 under the metal 3 plane, vss strips between
# A hole keeps hole_clear off its island, and neighbouring buses leave
# wide_space of plane between their holes. An island under a via is wide
# enough in x for met3.6 and narrow in y.
set plane_clear 1.5                         ;# off the plates and buses [capm.11]
set bus_w 0.4                               ;# [met2.1]
set strip_w 0.3                             ;# [met2.1]
set island_x 0.6                            ;# [met3.6]
set island_y 0.4
set hole_clear 0.4                          ;# [met3.3c]
set bus_space [expr {($island_y + 2 * $hole_clear + $wide_space - $bus_w - $strip_w) / 2}]
set strip_inset 0.3
set guard_join 0.5
set port_guard 1.0
# a trim's capm, its vss guard ring on metal 4 this far out
set ring_gap 0.5
set trim_contact 1.0

# north: buses and vss strips on metal 1 under the metal 2 plane
set bus0 1.5
set bottom_bus_w 0.4                        ;# [met1.1]
set m1_strip_w 0.3                          ;# [met1.1]
set bus_pitch 1.3                           ;# 0.3 um between bus and strip [met1.2]
set m1_inset 0.2
# a bottom track meets its bus on a metal 2 island in a hole of the plane
set junction_w 0.5                          ;# [met2.6]
set junction_clear 0.3                      ;# [met2.3b]
set label_h 0.5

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
# a join across the top-plate channel ("top") or across the bottom-plate
# channel ("bottom")
# A short PCTSC run at the north end of a column whose top side faces a longer
# run of its own capacitor joins it, which saves a track and a longer bus. A
# short PCTSC run whose bottom side faces a longer run of its own joins it
# across the bottom channel where only vss lies south of it in both columns.
# The join runs on metal 4 in the gap below its southern unit, clear of the
# plates: over them it added to the capacitance between the PCTSC's own
# plates, a ratio error that no trim takes up.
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
# whether a run of another net than n or vss lies south of row r in either
# column, so that its bottom track passes there
proc bottom_below {c other n r} {
    global column_runs
    foreach k [list $c $other] {
        foreach run $column_runs($k) {
            if {[lindex $run 0] ni [list $n vss] && [lindex $run 2] > $r} {return 1}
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
            set down [expr {$c - $dir($c)}]
            if {$up >= 0 && $up < $side} {
                lassign [run_at $up $r0] m a0 a1
                if {$m eq $n && $a1 > $r1 && ![track_above $c $up $r0]} {set mode [list top $up]}
            }
            if {$mode eq "track" && $down >= 0 && $down < $side} {
                lassign [run_at $down $r1] m a0 a1
                if {$m eq $n && $a1 - $a0 > $r1 - $r0 && ![bottom_below $c $down $n $r1]} {
                    set mode [list bottom $down]
                }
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
# Each channel is as wide as its slots need, or wider where the generator
# says so: mirror channels alike (a top channel mirrors onto a bottom one),
# and a triangle's three columns balanced, so that every capacitor's
# centroid lies on the array's centre as drawn, not only on the grid.
# an edge column (the dummy ring) may face the edge with either side
proc outer {c} {
    global dir top_group bottom_group
    expr {$dir($c) > 0 ? $bottom_group($c) : $top_group($c)}
}
for {set c 0} {$c < $side - 1} {incr c} {
    set east [expr {$c + 1}]
    if {$dir($c) > 0} {
        set need($c) [expr {$top_group($c) + $top_group($east)}]
    } else {
        set need($c) [expr {$bottom_group($c) + $bottom_channel_gap + $bottom_group($east)}]
    }
}
set needs {}
for {set c 0} {$c < $side - 1} {incr c} {lappend needs [format %.3f $need($c)]}
set c 0
foreach w [exec python3 [file join $root scripts gen_cap_array.py] --channels {*}$needs] {
    set channel($c) $w
    incr c
}
set side_margin [expr {max([outer 0], [outer [expr {$side - 1}]]) + $edge_margin}]
set x [expr {$side_margin + $plate}]
for {set c 0} {$c < $side} {incr c} {
    set xc($c) $x
    if {$c == $side - 1} break
    set east [expr {$c + 1}]
    if {$dir($c) < 0} {
        # the shared vss track in the middle of the room the slots leave
        set west_end [expr {$x + $plate + $bottom_group($c)}]
        set east_end [expr {$x + $plate + $channel($c) - $bottom_group($east)}]
        set mid_bottom($c) [expr {($west_end + $east_end) / 2}]
        set mid_bottom($east) $mid_bottom($c)
    }
    set x [expr {$x + 2 * $plate + $channel($c)}]
}
set width [expr {$x + $plate + $side_margin}]

# rows, one pitch for every column
# Every row gap is as wide as the shields between two signal runs need,
# because nearly every gap of the core has such a boundary in some column.
set row_pitch [expr {2 * $plate + $shield_gap}]
proc yc {c r} { global side row_pitch; expr {($side - 1 - $r) * $row_pitch} }
# the middle of the gap below row r
proc gap_y {c r} { global plate shield_gap; expr {[yc $c $r] - $plate - $shield_gap / 2} }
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
set header1 [expr {$south - $plane_clear}]
set header0 [expr {$header1 - $land}]
set plane0 [expr {$north + $plane_clear}]

drc off
file delete -force cap_array.mag cap_array.gds
load cap_array
snap internal

# units
set centres {}
for {set c 0} {$c < $side} {incr c} {
    for {set r 0} {$r < $side} {incr r} {
        set y [yc $c $r]
        lappend centres [format "%s %.3f %.3f" [lindex [lindex $grid $r] $c] $xc($c) $y]
        square m3 $xc($c) $y [expr {2 * $plate}]
        rect m3 [bx $c 0] [expr {$y - $plate}] [bx $c $ledge] [expr {$y + $plate}]
        square mimcap $xc($c) $y [expr {2 * $capm}]
        square mimcc $xc($c) $y [expr {2 * $contact}]
        square m4 $xc($c) $y [expr {2 * ($contact + $contact_m4)}]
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
    rect m3 [tx $c $rail0] $header0 [tx $c $rail1] [expr {$plane0 + $land}]
    via via2 [tx $c [expr {($rail0 + $rail1) / 2}]] [expr {$plane0 + $land / 2}]
    set runs $column_runs($c)

    # rail cover on metal 4, open where an exit crosses, via 3 between units
    set exits $rail_gaps($c)
    set y_top [expr {$plane0 + $land}]
    for {set r 0} {$r < $side} {incr r} {
        set y [yc $c $r]
        if {$r in $exits} {
            rect m4 [tx $c $rail0] [expr {$y + $spine + $m4_space}] [tx $c $rail1] $y_top
            set y_top [expr {$y - $spine - $m4_space}]
        }
        if {$r < $side - 1} {via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] [gap_y $c $r]}
    }
    rect m4 [tx $c $rail0] $header0 [tx $c $rail1] $y_top
    via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] [expr {$header0 + $land / 2}]
    lappend south_guards [list [tx $c $rail0] [tx $c $rail1] $header0]
    via via3 [tx $c [expr {($rail0 + $rail1) / 2}]] [expr {$plane0 - $land / 2}]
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
            bottom {
                # spine to spine in the gap below its southern unit
                set yb [gap_y $c $r1]
                rect m4 $xc($c) [expr {$yb - $bridge_w / 2}] $xc($other) [expr {$yb + $bridge_w / 2}]
                foreach k [list $c $other] {
                    rect m4 [expr {$xc($k) - $spine}] [expr {$yb - $bridge_w / 2}] [expr {$xc($k) + $spine}] [expr {$y - $plate}]
                }
            }
        }
    }
    foreach a [lrange $runs 0 end-1] b [lrange $runs 1 end] {
        set r [lindex $a 2]
        if {"vss" in [list [lindex $a 0] [lindex $b 0]]} continue
        set y [gap_y $c $r]
        rect m4 [expr {$xc($c) - $plate}] [expr {$y - $row_strip_w / 2}] [expr {$xc($c) + $plate}] [expr {$y + $row_strip_w / 2}]
        rect m3 [bx $c $ledge] [expr {$y - $row_strip_w / 2}] [tx $c $rail1] [expr {$y + $row_strip_w / 2}]
        via via3 $xc($c) $y
    }
    foreach slot $bottom_slot($c) {
        lassign $slot k n r guard
        set xb [bottom_track $c $k]
        if {[lindex $guard 0] eq "near"} {
            set y0 [expr {[yc $c $r] + $spine + $wide_space}]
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
    global keys xc side pctsc pctsc_clear m4_space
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
        set margin [expr {$own ? [trim_reach $k] + $m4_space : 2 * $pctsc_clear}]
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
set y [expr {$header0 - $land}]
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
set trim_y [expr {$bus_end - $plane_clear - $reach}]
set bottom_edge [expr {$trim_y - $reach - $plane_clear}]

rect m3 0 $bottom_edge $width $header1
foreach y $strips {
    rect m2 $strip_inset [expr {$y - $strip_w}] [expr {$width - $strip_inset}] $y
    via via2 [expr {$strip_inset + $land / 2}] [expr {$y - $strip_w / 2}]
    via via2 [expr {$width - $strip_inset - $land / 2}] [expr {$y - $strip_w / 2}]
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
        rect m4 [expr {$xt - $top_w / 2}] [expr {$top_bus($n) - $island_y / 2}] [expr {$xt + $top_w / 2}] $y0
        land $xt $top_bus($n)
        lappend bus_x($n) $xt
    } else {
        rect m4 [expr {$xt - $top_w / 2}] $bottom_edge [expr {$xt + $top_w / 2}] $y0
        lappend lines [list $n $xt [expr {$bus_end + $guard_join}] $guard_w]
    }
}
foreach {k xp bus} $top_ports {
    if {$bus} {
        rect m4 [expr {$xp - $top_w / 2}] $bottom_edge [expr {$xp + $top_w / 2}] [expr {$top_bus($k) + $island_y / 2}]
        land $xp $top_bus($k)
        set xs [concat $bus_x($k) $xp]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - $island_x / 2}] [expr {$top_bus($k) - $bus_w / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $island_x / 2}] [expr {$top_bus($k) + $bus_w / 2}]
        lappend lines [list $k $xp [expr {$top_bus($k) + $port_guard}] $pad_w]
    }
    box [format %.3fum [expr {$xp - $top_w / 2}]] [format %.3fum $bottom_edge] \
        [format %.3fum [expr {$xp + $top_w / 2}]] [format %.3fum [expr {$bottom_edge + $label_h}]]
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
        if {abs($xo - $x) < [trim_reach $n] + $top_w / 2 + $guard_space + $pad_w + $m4_space} {
            error "the trim of $n has no room beside the line of $m"
        }
    }
    # a track's guards go on from the channel's
    if {$n ni $pctsc} {
        foreach s {-1 1} {
            set xg [expr {$x + $s * $d}]
            rect m4 [expr {$xg - $g / 2}] $bottom_edge [expr {$xg + $g / 2}] $ytop
            if {$g >= $pad_w} {via via3 $xg [expr {$bottom_edge + $pad_w}]}
        }
        continue
    }
    set half [expr {[trim_reach $n] - $pad_w}]
    set out [expr {$half + $pad_w}]
    set y0 [expr {$trim_y - $half}]
    set y1 [expr {$trim_y + $half}]
    square mimcap $x $trim_y $trim($n)
    square mimcc $x $trim_y $trim_contact
    square m4 $x $trim_y [expr {$trim_contact + 2 * $contact_m4}]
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
    set sx [expr {$island_x / 2 + $hole_clear}]
    set sy [expr {$island_y / 2 + $hole_clear}]
    box [format %.3fum [expr {$x - $sx}]] [format %.3fum [expr {$y - $sy}]] \
        [format %.3fum [expr {$x + $sx}]] [format %.3fum [expr {$y + $sy}]]
    erase m3
}
foreach h $holes {
    lassign $h x y
    rect m3 [expr {$x - $island_x / 2}] [expr {$y - $island_y / 2}] [expr {$x + $island_x / 2}] [expr {$y + $island_y / 2}]
}
box 0um [format %.3fum $header0] [format %.3fum $edge_margin] [format %.3fum $header1]
label vss w m3
lappend report [format "%-6s west  metal3 y = %8.2f um" vss [expr {($header0 + $header1) / 2}]]

# north: vss plane (metal 2) over bottom-plate buses (metal 1), ports on metal 3
set bottom_ports [ports $bottom_tracks]
set order [bus_order $bottom_ports]
set i 0
foreach k $order {
    set bottom_bus($k) [expr {$plane0 + $bus0 + $i * $bus_pitch}]
    incr i
}
set top_edge [expr {$plane0 + $bus0 + [llength $order] * $bus_pitch + $edge_margin}]
rect m2 0 $plane0 $width $top_edge
for {set i -1} {$i < [llength $order]} {incr i} {
    set y [expr {$plane0 + $bus0 + ($i + 0.5) * $bus_pitch}]
    rect m1 $m1_inset [expr {$y - $m1_strip_w / 2}] [expr {$width - $m1_inset}] [expr {$y + $m1_strip_w / 2}]
    via via1 [expr {$m1_inset + $land / 2}] $y
    via via1 [expr {$width - $m1_inset - $land / 2}] $y
}
proc junction {x y} {
    global junction_w junction_clear
    set s [expr {$junction_w / 2 + $junction_clear}]
    box [format %.3fum [expr {$x - $s}]] [format %.3fum [expr {$y - $s}]] \
        [format %.3fum [expr {$x + $s}]] [format %.3fum [expr {$y + $s}]]
    erase m2
    square m2 $x $y $junction_w
    via via2 $x $y
    via via1 $x $y
}
foreach t $bottom_tracks {
    lassign $t n xb y0 guard
    if {$guard ne ""} {
        # a PCTSC track's shield goes on as far as the track does
        set y1 [expr {[info exists bottom_bus($guard)] ? $bottom_bus($guard) + $bottom_bus_w / 2 : $top_edge}]
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] $y1
        via via2 $xb [expr {$plane0 + $land / 2}]
    } elseif {$n eq "vss"} {
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] [expr {$plane0 + $land}]
        via via2 $xb [expr {$plane0 + $land / 2}]
    } elseif {[info exists bottom_bus($n)]} {
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] [expr {$bottom_bus($n) + $bottom_bus_w / 2}]
        junction $xb $bottom_bus($n)
        lappend bottom_x($n) $xb
    } else {
        rect m3 [expr {$xb - $bot_w / 2}] $y0 [expr {$xb + $bot_w / 2}] $top_edge
    }
}
foreach {k xp bus} $bottom_ports {
    if {$bus} {
        rect m3 [expr {$xp - $bot_w / 2}] [expr {$bottom_bus($k) - $bottom_bus_w / 2}] [expr {$xp + $bot_w / 2}] $top_edge
        junction $xp $bottom_bus($k)
        set xs [concat $bottom_x($k) $xp]
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - $junction_w / 2}] [expr {$bottom_bus($k) - $bottom_bus_w / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $junction_w / 2}] [expr {$bottom_bus($k) + $bottom_bus_w / 2}]
    }
    box [format %.3fum [expr {$xp - $bot_w / 2}]] [format %.3fum [expr {$top_edge - $label_h}]] \
        [format %.3fum [expr {$xp + $bot_w / 2}]] [format %.3fum $top_edge]
    label ${k}_b n m3
    lappend report [format "%-6s north metal3 x = %8.2f um" ${k}_b $xp]
}

# vias last, so that no metal painted later covers them
foreach v $vias {
    lassign $v type x y
    square $type $x $y [dict get $via_size $type]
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
set f [open unit_centres.txt w]
puts $f "# cap_array: every unit's centre as drawn, capacitor (dum for a dummy), x and y in um"
puts $f [join $centres "\n"]
close $f
quit -noprompt
