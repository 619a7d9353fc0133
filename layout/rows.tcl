# RULES
set grid 0.005
set unit_gap 0.30                   ;# diffusion to diffusion in a row
set column_gap 1.30                 ;# between an array's columns
set pitch 0.56                      ;# routing tracks
set track_w 0.26
set stub_w 0.20
set via_w 0.20
set well_gap 4.9                    ;# extra diffusion gap between wells on different nets

# DEVICES
# name kind w_unit l units drain gate source
set devices {}
proc device {name kind w l units d g s} {
    lappend ::devices $name
    set ::dev($name) [list $kind $w $l $units $d $g $s]
}

# A PMOS device in an n-well of its own, tied to the given net. Consecutive units on the same
# net share one well, and the row leaves room between wells on different nets.
proc well {name net} {set ::well($name) $net}

proc well_net {name supply} {
    expr {[info exists ::well($name)] ? $::well($name) : $supply}
}

proc own_wells {row} {
    if {[lindex $row 0] ne "row"} {return 0}
    foreach name [lindex $row 2] {if {[info exists ::well($name)]} {return 1}}
    return 0
}

# A single device is split into fingers of at most finger_max, each on the 10 nm grid.
proc fingered {name kind w l d g s} {
    set n [expr {max(1, int(ceil(double($w) / $::finger_max - 1e-9)))}]
    device $name $kind [expr {double($w) / $n}] $l $n $d $g $s
}

# ARRANGEMENTS
# Rows take a dict of names and counts and return a list with one name per place.

# Spread evenly: each step takes the name furthest behind its share.
proc spread {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set placed [dict map {name n} $counts {expr 0}]
    set sequence {}
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        dict for {name n} $counts {
            set lag [expr {$n * ($k + 1.0) / $total - [dict get $placed $name]}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    return $sequence
}

# Mirror-symmetric about the centre, so that every name has its centroid there. Units left
# over from odd counts go in the middle, which is exact for one odd count only.
proc centroid {counts} {
    set half [dict filter [dict map {name n} $counts {expr {$n / 2}}] value {[1-9]*}]
    set middle {}
    dict for {name n} $counts {if {$n % 2} {lappend middle $name}}
    set left [spread $half]
    return [concat $left $middle [lreverse $left]]
}

proc unit_counts {names} {
    set counts {}
    foreach name $names {dict set counts $name [lindex $::dev($name) 3]}
    return $counts
}

proc in_order {names} {
    set sequence {}
    dict for {name n} [unit_counts $names] {lappend sequence {*}[lrepeat $n $name]}
    return $sequence
}

# Centred array: one list of names per column, bottom up, with "" for a dummy. Groups run from
# the array's edge inwards and each fills columns of its own, column by column. The left half
# takes half of every device's units and the right half is the left turned by 180 degrees, so
# every device has its centroid at the array's centre. A unit left over from an odd count goes
# in a centre column, nested about its middle row.
proc centred {groups rows} {
    if {$rows % 2} {error "a centred array needs an even number of rows"}
    set half {}
    set odd {}
    foreach group $groups {
        set sequence {}
        foreach name $group {
            set n [lindex $::dev($name) 3]
            lappend sequence {*}[lrepeat [expr {$n / 2}] $name]
            if {$n % 2} {lappend odd $name}
        }

        # spread over the group's columns, each column's block centred
        set count [llength $sequence]
        set columns [expr {int(ceil($count / double($rows)))}]
        for {set c 0} {$c < $columns} {incr c} {
            set from [expr {$count * $c / $columns}]
            set to [expr {$count * ($c + 1) / $columns}]
            set column [lrepeat $rows ""]
            set start [expr {($rows - ($to - $from)) / 2}]
            for {set k $from} {$k < $to} {incr k} {
                lset column [expr {$start + $k - $from}] [lindex $sequence $k]
            }
            lappend half $column
        }
    }

    set grid $half
    if {[llength $odd]} {
        if {[llength $odd] > $rows} {error "more odd counts than rows"}
        set column [lrepeat $rows ""]
        set k 0
        foreach name $odd {
            set offset [expr {($k + 1) / 2}]
            lset column [expr {$k % 2 ? $rows / 2 + $offset - 1 : $rows / 2 - $offset - 1}] $name
            incr k
        }
        lappend grid $column
    }
    foreach column [lreverse $half] {lappend grid [lreverse $column]}
    return $grid
}

# DRAWING HELPERS
proc snap {v} {format %.3f [expr {round($v / $::grid) * $::grid}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y} {
    set h [expr {$::via_w / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# From a unit's metal 2 pad up to a metal 4 strap.
proc stack {x y} {
    square via2 $x $y
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    square via3 $x $y
}

# Finger widths go on the 10 nm grid, so that the generator keeps both edges on the 5 nm one.
proc finger {name} {
    lassign $::dev($name) kind w l units
    set f [expr {round($w / 0.01) * 0.01}]
    if {abs($f - $w) > 0.005 * $w} {error "$name: finger of $f um is more than 0.5% from $w um"}
    return [format %.2f $f]
}

# One generated cell per kind and size, with vias to metal 2 on every terminal.
proc unit_cell {kind w l} {
    set name unit_${kind}_[string map {. p} [snap $w]]_[string map {. p} [snap $l]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set params [dict create w [snap $w] l [snap $l] nf 1 m 1 guard 0 topc 1 botc 0 doports 0]
        if {$kind eq "p"} {
            sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] $params]
        } else {
            sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] $params]
        }
        load $::cell
    }
    return $name
}

# Gate edge to contact centre; the generator moves the contacts out on units narrower than
# a contact with its diffusion surround.
proc reach {w} {expr {$w < 0.3 ? 0.22 : 0.19}}

proc place {kind w l x y} {
    set cell [unit_cell $kind $w $l]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# Substrate or well tie along a row, tied up to metal 2 at the given places.
proc tie {kind x1 x2 y places} {
    set diffusion [expr {$kind eq "p" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$kind eq "p" ? "hvnsc" : "hvpsc"}]
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.15}] [expr {$x2 - 0.02}] [expr {$y + 0.15}]
    foreach x $places {
        square via1 $x $y
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    }
}

# ROWS
# Each row has its gate channel above it, then the units, the tie and the source and drain
# channel below. Every terminal drops a stub to its net's metal 3 track: metal 2 from a row,
# metal 4 from an array's column straps.
proc draw {cell} {
    global rows pitch track_w stub_w unit_gap column_gap near ports
    set ::cell $cell
    load $cell
    set tracks [dict create]
    set y 0.0
    set x0 0.0
    set nwell {}

    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        lassign $row form kind
        set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
        set terminals {}
        set gate_nets {}
        set sd_nets [list $supply]

        if {$form eq "row"} {
            # units, with a dummy at either end
            set names [lindex $row 2]
            set units {}
            foreach name [concat [lindex $names 0] $names [lindex $names end]] \
                    role [concat dummy [lrepeat [llength $names] unit] dummy] {
                lassign $::dev($name) k w l n d g s
                if {$role eq "dummy"} {lassign [list $supply $supply $supply] d g s}
                lappend units [list $k [finger $name] $l $d $g $s]
            }

            # A dummy in a well of its own has every terminal on the well's net, because on a
            # supply its junctions would either conduct into the well or load it.
            set wells [lmap name [concat [lindex $names 0] $names [lindex $names end]] {well_net $name $supply}]
            foreach end {0 end} {
                set body [lindex $wells $end]
                if {$body ne $supply} {lset units $end [lreplace [lindex $units $end] 3 5 $body $body $body]}
            }
            set top 0
            foreach u $units {
                lassign $u k w l d g s
                set top [expr {max($top, $w / 2.0 + 0.275)}]
                if {$g ni $gate_nets} {lappend gate_nets $g}
                foreach net [list $d $s] {if {$net ni $sd_nets} {lappend sd_nets $net}}
            }

            # gate channel
            set gate_y {}
            foreach net $gate_nets {
                set y [expr {$y - $pitch}]
                dict set gate_y $net $y
            }
            set yc [expr {$y - $track_w / 2 - 0.25 - $top}]
            set row_top [expr {$yc + $top}]

            set x $x0
            set islands {}
            foreach u $units body $wells {
                lassign $u k w l d g s
                set dx [expr {$l + 2 * [reach $w] + 0.3}]
                if {[llength $islands] && [lindex $islands end 0] ne $body} {
                    set x [expr {$x + $::well_gap}]
                }
                if {![llength $islands] || [lindex $islands end 0] ne $body} {
                    lappend islands [list $body $x $x]
                }
                lset islands end 2 [expr {$x + $dx}]
                set x [expr {$x + $dx / 2}]
                place $k $w $l $x $yc
                set yd [expr {$yc - 0.095}]
                set xd [expr {$x - $l / 2.0 - [reach $w]}]
                set xs [expr {$x + $l / 2.0 + [reach $w]}]
                lappend terminals [list m2 $xd $yd $d] [list up $x [expr {$yc + $w / 2.0 + 0.125}] $g] \
                    [list m2 $xs $yd $s]

                # The generator's contact metal of a narrow unit is under the minimum area.
                if {$w < 1.0} {
                    foreach xt [list $xd $xs] {
                        rect m1 [expr {$xt - 0.15}] [expr {$yd - 0.4}] [expr {$xt + 0.15}] [expr {$yd + 0.05}]
                    }
                }
                set x [expr {$x + $dx / 2 + $unit_gap}]
            }
            set x_end [expr {$x - $unit_gap}]
            set ytap [expr {$yc - $top - 0.65}]
        } else {
            # array: columns of unit rows bottom up, a dummy row at top and bottom and a dummy
            # column at either end
            lassign $row form kind grid
            set rows_used [llength [lindex $grid 0]]
            set blank [lrepeat $rows_used ""]
            set grid [concat [list $blank] $grid [list $blank]]
            set first [lsearch -inline -not -exact [concat {*}$grid] ""]
            lassign $::dev($first) k w l
            set w [finger $first]
            set dx [expr {$l + 2 * [reach $w] + 0.3 + $column_gap}]
            set row_pitch [expr {$w + 0.85}]

            # Ties sit every six rows counted from the middle, so that the rows lie symmetric
            # about the array's centre.
            set levels {}
            set yl [expr {$y - 0.5}]
            set ties [list $yl]
            set yl [expr {$yl - 0.75 - ($w / 2.0 + 0.275)}]
            for {set j [expr {$rows_used + 1}]} {$j >= 0} {incr j -1} {
                lappend levels $yl
                if {$j > 1 && $j <= $rows_used && (2 * ($j - 1) - $rows_used) % 12 == 0} {
                    set yl [expr {$yl - $row_pitch / 2 - 0.45}]
                    lappend ties $yl
                    set yl [expr {$yl - $row_pitch / 2 - 0.45}]
                } else {
                    set yl [expr {$yl - $row_pitch}]
                }
            }
            set levels [lreverse $levels]
            set ybottom [expr {[lindex $levels 0] - ($w / 2.0 + 0.275) - 0.65}]
            lappend ties $ybottom
            set row_top [expr {[lindex $ties 0] + 0.3}]

            set x [expr {$x0 + $dx / 2 - $column_gap / 2}]
            set xc [expr {$x + $dx * ([llength $grid] - 1) / 2.0}]
            set strap_x {}
            set places [dict create]
            foreach column $grid {
                set xd [expr {$x - $l / 2.0 - [reach $w]}]
                set xs [expr {$x + $l / 2.0 + [reach $w]}]

                # A diode's drain joins the gate strap. Other drains take the strap over the drain
                # contacts or one a track to either side of the gate.
                set gate ""
                set straps [dict create]
                set free [list $xd [expr {$x - $pitch}] [expr {$x + $pitch}]]
                foreach name $column {
                    if {$name eq ""} continue
                    lassign $::dev($name) k unit_w unit_l n d g s
                    if {[finger $name] != $w || $unit_l != $l} {error "$name: an array holds one unit size"}
                    if {$gate eq ""} {set gate $g}
                    if {$g ne $gate} {error "$name: a column holds one gate net"}
                    if {[dict exists $straps $d]} continue
                    if {$d eq $g} {
                        dict set straps $d $x
                    } else {
                        if {![llength $free]} {error "$name: a column holds three drain nets"}
                        dict set straps $d [lindex $free 0]
                        set free [lrange $free 1 end]
                    }
                }

                set tops [dict create]
                for {set j 0} {$j < $rows_used + 2} {incr j} {
                    set yc [lindex $levels $j]
                    set yd [expr {$yc - 0.095}]
                    set yg [expr {$yc + $w / 2.0 + 0.125}]
                    set name [expr {$j >= 1 && $j <= $rows_used ? [lindex $column [expr {$j - 1}]] : ""}]
                    place $kind $w $l $x $yc
                    stack $xs $yd
                    if {$name ne ""} {
                        set d [lindex $::dev($name) 4]
                        set sx [dict get $straps $d]
                        square via2 $xd $yd
                        rect m3 [expr {min($xd, $sx) - 0.13}] [expr {$yd - 0.13}] [expr {max($xd, $sx) + 0.13}] [expr {$yd + 0.13}]
                        rect m3 [expr {$xd - 0.13}] [expr {$yd - 0.3}] [expr {$xd + 0.13}] [expr {$yd + 0.3}]
                        rect m3 [expr {$sx - 0.13}] [expr {$yd - 0.3}] [expr {$sx + 0.13}] [expr {$yd + 0.3}]
                        if {$sx == $x} {rect m3 [expr {$x - 0.13}] [expr {$yd - 0.13}] [expr {$x + 0.13}] $yg}
                        square via3 $sx $yd
                        stack $x $yg
                        dict set tops $d $yd
                        dict set tops $gate $yd
                        dict lappend places $name [list $x $yc]
                    } else {
                        rect m2 $xd [expr {$yd - 0.1}] $xs [expr {$yd + 0.1}]
                        rect m2 [expr {$x + $l / 2.0 - 0.2}] [expr {$yg - 0.145}] [expr {$xs + 0.1}] [expr {$yg + 0.145}]
                        rect m2 [expr {$xs - 0.1}] $yd [expr {$xs + 0.1}] [expr {$yg + 0.145}]
                    }
                }
                lappend terminals [list m4 $xs $row_top $supply]
                lappend strap_x $xs
                dict for {net sx} $straps {
                    if {$net ne $gate} {lappend terminals [list m4 $sx [expr {[dict get $tops $net] + 0.3}] $net]}
                }
                if {$gate ne ""} {
                    lappend terminals [list m4 $x [expr {[dict get $tops $gate] + $w / 2.0 + 0.22 + 0.3}] $gate]
                }
                set x [expr {$x + $dx}]
            }
            set x_end [expr {$x - $dx / 2 + $column_gap / 2}]

            # centroid of each device against the array's centre
            set yc [expr {([lindex $levels 1] + [lindex $levels $rows_used]) / 2}]
            dict for {name list} $places {
                set n [llength $list]
                set sx 0.0
                set sy 0.0
                foreach p $list {
                    set sx [expr {$sx + [lindex $p 0]}]
                    set sy [expr {$sy + [lindex $p 1]}]
                }
                puts [format "centroid %-8s %4d units  dx %7.3f um  dy %7.3f um" $name $n \
                    [expr {$sx / $n - $xc}] [expr {$sy / $n - $yc}]]
            }

            # ties inside the array, stacked up to the supply straps
            foreach yt [lrange $ties 0 end-1] {
                tie $kind [expr {$x0 - 0.8}] [expr {$x_end + 0.8}] $yt $strap_x
                foreach xt $strap_x {stack $xt $yt}
            }
            set ytap $ybottom
        }

        # tie below the row, joined to the supply track at both ends
        if {[own_wells $row]} {
            # one tie and one n-well for each group of units on a net
            foreach island $islands {
                lassign $island net a b
                set tx1 [expr {$a - 0.8}]
                set tx2 [expr {$b + 0.8}]
                set ends [list [expr {$tx1 + 0.3}] [expr {$tx2 - 0.3}]]
                tie $kind $tx1 $tx2 $ytap $ends
                foreach xt $ends {lappend terminals [list m2 $xt [expr {$ytap + 0.15}] $net]}
                rect nwell [expr {$tx1 - 0.8}] [expr {$ytap - 0.9}] [expr {$tx2 + 0.8}] [expr {$row_top + 0.9}]
            }
        } else {
            set tx1 [expr {$x0 - 0.8}]
            set tx2 [expr {$x_end + 0.8}]
            set ends [list [expr {$tx1 + 0.3}] [expr {$tx2 - 0.3}]]
            tie $kind $tx1 $tx2 $ytap $ends
            foreach xt $ends {lappend terminals [list m2 $xt [expr {$ytap + 0.15}] $supply]}
            if {$kind eq "p"} {lappend nwell [list [expr {$tx1 - 0.8}] [expr {$ytap - 0.9}] [expr {$tx2 + 0.8}] [expr {$row_top + 0.9}]]}
        }
        foreach t $terminals {
            set net [lindex $t 3]
            if {[lindex $t 0] ne "up" && $net ni $sd_nets} {lappend sd_nets $net}
        }

        # source and drain channel
        set y [expr {$ytap - 0.7 + $pitch}]
        # Output tracks go first, each a free track away from the next.
        set sd_y {}
        set outputs [lmap net $sd_nets {expr {$net in {OUTP OUTN} ? $net : [continue]}}]
        foreach net [concat $outputs [lmap net $sd_nets {expr {$net in $outputs ? [continue] : $net}}]] {
            set y [expr {$y - $pitch}]
            dict set sd_y $net $y
            if {$net in $outputs} {set y [expr {$y - $pitch}]}
        }

        # stubs and vias
        set spans [dict create]
        foreach t $terminals {
            lassign $t how xt yt net
            set h [expr {$stub_w / 2}]
            if {$how eq "up"} {
                set ytrack [dict get $gate_y $net]
                rect m2 [expr {$xt - $h}] $yt [expr {$xt + $h}] [expr {$ytrack + 0.15}]
                square via2 $xt $ytrack
            } elseif {$how eq "m2"} {
                set ytrack [dict get $sd_y $net]
                rect m2 [expr {$xt - $h}] [expr {$ytrack - 0.15}] [expr {$xt + $h}] $yt
                square via2 $xt $ytrack
            } else {
                set ytrack [dict get $sd_y $net]
                rect m4 [expr {$xt - 0.13}] [expr {$ytrack - 0.15}] [expr {$xt + 0.13}] $yt
                square via3 $xt $ytrack
            }
            set key "$net $ytrack"
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] a b
                dict set spans $key [list [expr {min($a, $xt)}] [expr {max($b, $xt)}]]
            } else {
                dict set spans $key [list $xt $xt]
            }
        }
        dict for {key span} $spans {dict lappend tracks [lindex $key 0] [list [lindex $key 1] {*}$span]}

        # The well edge needs room before the first NMOS row, and between wells on different nets.
        set y [expr {$y - 0.3}]
        set next [lindex $rows [expr {$r + 1}]]
        if {$kind eq "p" && ([lindex $next 1] ne "p" || [own_wells $row] || [own_wells $next])} {set y [expr {$y - 3.0}]}
    }

    # n-well over the PMOS rows on the supply
    if {[llength $nwell]} {
        set wx1 [tcl::mathfunc::min {*}[lmap w $nwell {lindex $w 0}]]
        set wy1 [tcl::mathfunc::min {*}[lmap w $nwell {lindex $w 1}]]
        set wx2 [tcl::mathfunc::max {*}[lmap w $nwell {lindex $w 2}]]
        set wy2 [tcl::mathfunc::max {*}[lmap w $nwell {lindex $w 3}]]
        rect nwell $wx1 $wy1 $wx2 $wy2
    }

    # SPINES
    # Nets that reach more than one channel, and every port, get a metal 4 spine left of the rows.
    set spine_nets {}
    foreach net [concat $near $ports] {
        if {$net ni $spine_nets && ([dict exists $tracks $net] || $net in $ports)} {lappend spine_nets $net}
    }
    dict for {net list} $tracks {
        if {[llength $list] > 1 && $net ni $spine_nets} {lappend spine_nets $net}
    }

    # Spines whose spans do not overlap share a column, the nearest one free.
    set spine_x [dict create]
    set taken {}
    foreach net $spine_nets {
        set ys [lmap t [dict get $tracks $net] {lindex $t 0}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 0.65}]
        set bottom [expr {min([tcl::mathfunc::min {*}$ys] - 0.65, $top - 2.5)}]
        for {set k 0} {1} {incr k} {
            set free 1
            foreach span [lindex $taken $k] {
                if {$bottom < [lindex $span 1] && $top > [lindex $span 0]} {set free 0}
            }
            if {$free} break
        }
        while {[llength $taken] <= $k} {lappend taken {}}
        lset taken $k [concat [lindex $taken $k] [list [list $bottom $top]]]
        dict set spine_x $net [expr {$x0 - 2.0 - $k * $pitch}]
    }

    set h [expr {$track_w / 2}]
    dict for {net list} $tracks {
        set ys {}
        foreach t $list {
            lassign $t yt a b
            if {[dict exists $spine_x $net]} {
                set xs [dict get $spine_x $net]
                set a [expr {min($a, $xs)}]
                square via3 $xs $yt
            }
            set b [expr {max($b, $a + 0.6)}]
            rect m3 [expr {$a - 0.15}] [expr {$yt - $h}] [expr {$b + 0.15}] [expr {$yt + $h}]
            lappend ys $yt
        }
        if {[dict exists $spine_x $net]} {
            set xs [dict get $spine_x $net]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            set y1 [expr {min([tcl::mathfunc::min {*}$ys] - 0.15, $y2 - 2.0)}]
            rect m4 [expr {$xs - $h}] $y1 [expr {$xs + $h}] $y2
            if {$net in $ports} {
                box values [snap [expr {$xs - $h}]]um [snap [expr {$y2 - 1.0}]]um [snap [expr {$xs + $h}]]um [snap $y2]um
                label $net c m4
                port make [expr {[lsearch $ports $net] + 1}]
            }
        }
    }


    file mkdir build/layout
    gds write build/layout/$cell.gds
}
