# SIZES
# Widths and lengths in um. Bit lists run G2 G1 G0; mirror counts are unit devices.
set w_input 1.2                     ;# input and load units, w l
set l_input 1
set w_load 0.5
set l_load 2.6
set input_fixed {32.4 27}           ;# total width, fingers
set load_fixed {13.5 27}
set bit_units {8 4 2}               ;# input and load units per side

set mirror_n {2 8}                  ;# NMOS mirror unit, w l
set mirror_p {1 4}                  ;# PMOS mirror unit, w l
set tail_fixed 216
set bit_tails {64 32 16}
set bit_sources {64 32 16}          ;# per side
set bit_bleeds {32 16 8}            ;# per side
set reference_n 5                   ;# NB diode
set feeder_n 3                      ;# PB feeder
set reference_p 6                   ;# PB diode
set rail_source 1

set l_switch 0.6
set w_tail_switch_fixed 54
set bit_tail_switch {16 8 4}
set bit_bleed_switch {1.7 0.9 0.5}
set bit_source_switch {3.2 1.6 1}
set l_cascode 1
set bit_cascode {64 32 16}
set w_bias_cascode 10
set w_feeder_cascode 6
set rail_diode {0.5 8}
set inverter {2 1 0.6}              ;# PMOS w, NMOS w, l

set finger_max 5                    ;# widest finger of a split device
set pmos_rows 16                    ;# unit rows of the mirror arrays
set nmos_rows 32

set ports {VDD VSS INP INN OUTP OUTN G2 G1 G0 IB}

# Spines nearest the rows, for the nets that the signal sees: the source drains are in series
# with the outputs through their switches.
set near {PDG2P PDG2N PDG1P PDG1N PDG0P PDG0N OUTP OUTN INP INN}

# RULES
set grid 0.005
set unit_gap 0.30                   ;# diffusion to diffusion in a row
set pitch 0.56                      ;# routing tracks
set track_w 0.26
set stub_w 0.20
set via_w 0.20

# DEVICES
# name kind w_unit l units drain gate source
set devices {}
proc device {name kind w l units d g s} {
    lappend ::devices $name
    set ::dev($name) [list $kind $w $l $units $d $g $s]
}

# A single device is split into fingers of at most finger_max, each on the 10 nm grid.
proc fingered {name kind w l d g s} {
    set n [expr {max(1, int(ceil($w / $::finger_max - 1e-9)))}]
    device $name $kind [expr {double($w) / $n}] $l $n $d $g $s
}

# pairs and loads
foreach side {P N} in {INP INN} drain {OUTN OUTP} out {OUTP OUTN} {
    device MIF$side n [expr {[lindex $input_fixed 0] / [lindex $input_fixed 1]}] $l_input \
        [lindex $input_fixed 1] $drain $in CSF
    device MLF$side n [expr {[lindex $load_fixed 0] / [lindex $load_fixed 1]}] $l_load \
        [lindex $load_fixed 1] VDD VDD $out
    foreach bit {G2 G1 G0} units $bit_units {
        device MI$bit$side n $w_input $l_input $units $drain $in CS$bit
        device ML$bit$side n $w_load $l_load $units VDD LG$bit $out
    }
}

# tails and switches
lassign $mirror_n wn ln
lassign $mirror_p wp lp
device MTF n $wn $ln $tail_fixed TDF NB VSS
fingered MSWF n $w_tail_switch_fixed $l_switch CSF VDD TDF
foreach bit {G2 G1 G0} tails $bit_tails sw $bit_tail_switch {
    device MT$bit n $wn $ln $tails TD$bit NB VSS
    fingered MSW$bit n $sw $l_switch CS$bit GT$bit TD$bit
}

# sources, bleeds and inverters per bit
lassign $inverter wip win li
foreach bit {G2 G1 G0} sources $bit_sources bleeds $bit_bleeds \
        bsw $bit_bleed_switch ssw $bit_source_switch casc $bit_cascode {
    foreach side {P N} out {OUTP OUTN} {
        device MS$bit$side p $wp $lp $sources PD$bit$side PB VDD
        fingered MSS$bit$side p $ssw $l_switch $out GB$bit PD$bit$side
        fingered MBS$bit$side n $bsw $l_switch $out GB$bit BS$bit$side
        fingered MBC$bit$side n $casc $l_cascode BS$bit$side IB BD$bit$side
        device MB$bit$side n $wn $ln $bleeds BD$bit$side NB VSS
    }
    fingered MPI${bit}0 p $wip $li GB$bit $bit VDD
    fingered MNI${bit}0 n $win $li GB$bit $bit VSS
    fingered MPI${bit}1 p $wip $li GT$bit GB$bit VDD
    fingered MNI${bit}1 n $win $li GT$bit GB$bit VSS
    fingered MPI${bit}2 p $wip $li LG$bit GT$bit VDD
    fingered MNI${bit}2 n $win $li LG$bit GT$bit RAIL
}

# bias
fingered MBC n $w_bias_cascode $l_cascode IB IB NB
device MBD n $wn $ln $reference_n NB NB VSS
fingered MFC n $w_feeder_cascode $l_cascode PB IB FD
device MFD n $wn $ln $feeder_n FD NB VSS
device MPD p $wp $lp $reference_p PB PB VDD
device MRS p $wp $lp $rail_source RAIL PB VDD
device MRD n [lindex $rail_diode 0] [lindex $rail_diode 1] 1 RAIL RAIL VSS

# ARRANGEMENTS
# Each takes a dict of names and counts and returns a list with one name per place.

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

# Columns of an array: each device fills whole columns, its last one topped up with dummies.
proc columns {names rows} {
    set counts {}
    foreach name $names {
        dict set counts $name [expr {int(ceil([lindex $::dev($name) 3] / double($rows)))}]
    }
    return [centroid $counts]
}

# FLOORPLAN
# Rows from top to bottom: {row KIND NAMES} with one name per unit, or
# {array KIND ROWS COLUMNS} with one name per column.
set pmos_mirror {}
set nmos_mirror {MTF MTG2 MTG1 MTG0}
foreach bit {G2 G1 G0} {
    lappend pmos_mirror MS${bit}P MS${bit}N
    lappend nmos_mirror MB${bit}P MB${bit}N
}
lappend pmos_mirror MPD
lappend nmos_mirror MBD MFD

set pmos_switches {}
set pmos_inverters {}
set nmos_switches {}
set nmos_inverters {}
set cascodes {}
foreach bit {G2 G1 G0} {
    lappend pmos_switches MSS${bit}P MSS${bit}N
    lappend nmos_switches MBS${bit}P MBS${bit}N
    lappend pmos_inverters MPI${bit}0 MPI${bit}1 MPI${bit}2
    lappend nmos_inverters MNI${bit}0 MNI${bit}1 MNI${bit}2
    lappend cascodes MBC${bit}P MBC${bit}N
}
lappend cascodes MBC MFC MRD

set rows {}
lappend rows [list array p $pmos_rows [columns $pmos_mirror $pmos_rows]]
lappend rows [list row p [in_order [concat $pmos_switches MRS $pmos_inverters]]]
lappend rows [list row n [in_order [concat $nmos_switches $nmos_inverters]]]
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MLF$side MLG2$side MLG1$side MLG0$side]]]]}
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MIF$side MIG2$side MIG1$side MIG0$side]]]]}
lappend rows [list row n [in_order {MSWG2 MSWG1 MSWF MSWG0}]]
lappend rows [list row n [in_order $cascodes]]
lappend rows [list array n $nmos_rows [columns $nmos_mirror $nmos_rows]]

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
        load pga_fine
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
load pga_fine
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
        foreach u $units {
            lassign $u k w l d g s
            set dx [expr {$l + 2 * [reach $w] + 0.3}]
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
        # array: unit rows bottom up, a dummy row at top and bottom, dummy columns at the ends
        lassign $row form kind rows_used names
        set names [concat [list ""] $names [list ""]]
        lassign $::dev([lindex $names 1]) k w l
        set w [finger [lindex $names 1]]
        set dx [expr {$l + 2 * [reach $w] + 0.3 + $unit_gap}]
        set row_pitch [expr {$w + 0.85}]
        set levels {}
        set yl [expr {$y - 0.5}]
        set ties [list $yl]
        set yl [expr {$yl - 0.75 - ($w / 2.0 + 0.275)}]
        for {set j [expr {$rows_used + 1}]} {$j >= 0} {incr j -1} {
            lappend levels $yl
            if {$j > 0 && $j % 6 == 0} {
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

        # fill the columns of each device from the bottom
        set left [dict create]
        foreach name $names {if {$name ne ""} {dict set left $name [lindex $::dev($name) 3]}}
        set x [expr {$x0 + $dx / 2 - $unit_gap / 2}]
        set strap_x {}
        foreach name $names {
            set xd [expr {$x - $l / 2.0 - [reach $w]}]
            set xs [expr {$x + $l / 2.0 + [reach $w]}]
            set used 0
            if {$name ne ""} {
                set used [expr {min($rows_used, [dict get $left $name])}]
                dict incr left $name -$used
                lassign $::dev($name) k unit_w unit_l n d g s
                if {[finger $name] != $w || $unit_l != $l} {error "$name: an array holds one unit size"}
            }
            for {set j 0} {$j < $rows_used + 2} {incr j} {
                set yc [lindex $levels $j]
                set yd [expr {$yc - 0.095}]
                set yg [expr {$yc + $w / 2.0 + 0.125}]
                place $kind $w $l $x $yc
                stack $xs $yd
                if {$j >= 1 && $j <= $used} {
                    stack $xd $yd
                    stack $x $yg
                } else {
                    rect m2 $xd [expr {$yd - 0.1}] $xs [expr {$yd + 0.1}]
                    rect m2 [expr {$x + $l / 2.0 - 0.2}] [expr {$yg - 0.145}] [expr {$xs + 0.1}] [expr {$yg + 0.145}]
                    rect m2 [expr {$xs - 0.1}] $yd [expr {$xs + 0.1}] [expr {$yg + 0.145}]
                }
            }
            lappend terminals [list m4 $xs $row_top $supply]
            lappend strap_x $xs
            if {$used > 0} {
                set ytop [lindex $levels $used]
                lappend terminals [list m4 $xd [expr {$ytop - 0.095 + 0.3}] $d] \
                    [list m4 $x [expr {$ytop + $w / 2.0 + 0.125 + 0.3}] $g]
            }
            set x [expr {$x + $dx}]
        }
        set x_end [expr {$x - $dx / 2 + $unit_gap / 2}]

        # ties inside the array, stacked up to the supply straps
        foreach yt [lrange $ties 0 end-1] {
            tie $kind [expr {$x0 - 0.8}] [expr {$x_end + 0.8}] $yt $strap_x
            foreach xt $strap_x {stack $xt $yt}
        }
        set ytap $ybottom
    }

    # tie below the row, joined to the supply track at both ends
    set tx1 [expr {$x0 - 0.8}]
    set tx2 [expr {$x_end + 0.8}]
    set ends [list [expr {$tx1 + 0.3}] [expr {$tx2 - 0.3}]]
    tie $kind $tx1 $tx2 $ytap $ends
    foreach xt $ends {lappend terminals [list m2 $xt [expr {$ytap + 0.15}] $supply]}
    if {$kind eq "p"} {lappend nwell [list [expr {$tx1 - 0.8}] [expr {$ytap - 0.9}] [expr {$tx2 + 0.8}] [expr {$row_top + 0.9}]]}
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

    # The well edge needs room before the first NMOS row.
    set y [expr {$y - 0.3}]
    if {$kind eq "p" && [lindex $rows [expr {$r + 1}] 1] ne "p"} {set y [expr {$y - 3.0}]}
}

# n-well over the PMOS rows
set wx1 [tcl::mathfunc::min {*}[lmap w $nwell {lindex $w 0}]]
set wy1 [tcl::mathfunc::min {*}[lmap w $nwell {lindex $w 1}]]
set wx2 [tcl::mathfunc::max {*}[lmap w $nwell {lindex $w 2}]]
set wy2 [tcl::mathfunc::max {*}[lmap w $nwell {lindex $w 3}]]
rect nwell $wx1 $wy1 $wx2 $wy2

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

# OUTPUT
file mkdir build/layout
gds write build/layout/pga_fine.gds
quit -noprompt
