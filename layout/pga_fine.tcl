# SIZES
# Widths and lengths in um. Bit lists run G2 G1 G0; mirror counts are unit devices.
set l_pair 0.6                      ;# input and load units
set w_input 2.3
set w_load 0.4
set input_fixed {31.05 14}          ;# total width, fingers
set load_fixed {5.4 12}
set bit_units {4 2 1}               ;# input and load units per side

set mirror_n {2 4}                  ;# NMOS mirror unit, w l
set mirror_p {1 4}                  ;# PMOS mirror unit, w l
set tail_fixed 351
set bit_tails {104 52 26}
set bit_sources {52 26 13}          ;# per side
set bit_bleeds {52 26 13}           ;# per side
set reference_n 20                  ;# NB diode
set feeder_n 10                     ;# PB feeder
set reference_p 10                  ;# PB diode
set rail_source 1

set l_switch 0.6
set w_tail_switch_fixed 21.9
set bit_tail_switch {6.5 3.2 2}
set bit_bleed_switch {0.7 0.5 0.5}
set bit_source_switch {1.3 1 1}
set l_cascode 1
set bit_cascode {26 13 6.5}
set w_bias_cascode 10
set w_feeder_cascode 5
set rail_diode {0.5 8}
set inverter {2 1 0.6}              ;# PMOS w, NMOS w, l

set finger_max 2.5                  ;# widest finger of a split device
set mirror_row 32                   ;# mirror units per row

set ports {VDD VSS INP INN OUTP OUTN G2 G1 G0 IB}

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
    device MIF$side n [expr {[lindex $input_fixed 0] / [lindex $input_fixed 1]}] $l_pair \
        [lindex $input_fixed 1] $drain $in CSF
    device MLF$side n [expr {[lindex $load_fixed 0] / [lindex $load_fixed 1]}] $l_pair \
        [lindex $load_fixed 1] VDD VDD $out
    foreach bit {G2 G1 G0} units $bit_units {
        device MI$bit$side n $w_input $l_pair $units $drain $in CS$bit
        device ML$bit$side n $w_load $l_pair $units VDD LG$bit $out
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
# Each returns a list of device names, one entry per unit.

# Units spread evenly: each step takes the device furthest behind its share.
proc spread {names} {
    set total 0
    foreach name $names {
        set count($name) [lindex $::dev($name) 3]
        set placed($name) 0
        incr total $count($name)
    }
    set sequence {}
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        foreach name $names {
            set lag [expr {$count($name) * ($k + 1.0) / $total - $placed($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        lappend sequence $best
        incr placed($best)
    }
    return $sequence
}

# Mirror-symmetric about the centre, so that every device has its centroid there.
proc centroid {names} {
    set half {}
    set middle {}
    foreach name $names {
        set units [lindex $::dev($name) 3]
        for {set k 0} {$k < $units / 2} {incr k} {lappend half $name}
        if {$units % 2} {lappend middle $name}
    }
    set left {}
    set counts {}
    foreach name $names {
        set n [llength [lsearch -all $half $name]]
        if {$n} {dict set counts $name $n}
    }
    set left [spread_counts $counts]
    return [concat $left $middle [lreverse $left]]
}

proc spread_counts {counts} {
    set names [dict keys $counts]
    set saved {}
    foreach name $names {
        lappend saved $name $::dev($name)
        set ::dev($name) [lreplace $::dev($name) 3 3 [dict get $counts $name]]
    }
    set sequence [spread $names]
    foreach {name value} $saved {set ::dev($name) $value}
    return $sequence
}

proc plain {names} {
    set sequence {}
    foreach name $names {
        for {set k 0} {$k < [lindex $::dev($name) 3]} {incr k} {lappend sequence $name}
    }
    return $sequence
}

proc chop {sequence size} {
    set rows [expr {int(ceil([llength $sequence] / double($size)))}]
    set size [expr {int(ceil([llength $sequence] / double($rows)))}]
    set out {}
    for {set k 0} {$k < [llength $sequence]} {incr k $size} {
        lappend out [lrange $sequence $k [expr {$k + $size - 1}]]
    }
    return $out
}

# FLOORPLAN
# Rows from top to bottom; each row is a list of device names, one per unit.
set pmos_mirror {}
foreach bit {G2 G1 G0} {lappend pmos_mirror MS${bit}P MS${bit}N}
lappend pmos_mirror MPD MRS
set tail_group {MTF MTG2 MTG1 MTG0 MBD MFD}
set bleed_group {}
foreach bit {G2 G1 G0} {lappend bleed_group MB${bit}P MB${bit}N}

set pmos_switches {}
set nmos_switches {}
set cascodes {}
foreach bit {G2 G1 G0} {
    lappend pmos_switches MSS${bit}P MPI${bit}0 MPI${bit}1 MPI${bit}2 MSS${bit}N
    lappend nmos_switches MBS${bit}P MNI${bit}0 MNI${bit}1 MNI${bit}2 MBS${bit}N
    lappend cascodes MBC${bit}P MBC${bit}N
}
lappend cascodes MBC MFC MRD
set tail_switches {MSWG2 MSWG1 MSWF MSWG0}

set rows {}
foreach row [chop [spread $pmos_mirror] $mirror_row] {lappend rows [list p $row]}
lappend rows [list p [plain $pmos_switches]]
lappend rows [list n [plain $nmos_switches]]
foreach side {P N} {lappend rows [list n [centroid [list MLF$side MLG2$side MLG1$side MLG0$side]]]}
foreach side {P N} {lappend rows [list n [centroid [list MIF$side MIG2$side MIG1$side MIG0$side]]]}
lappend rows [list n [plain $tail_switches]]
lappend rows [list n [plain $cascodes]]

# Bleed rows are spread among the tail rows, so both groups share one centroid.
set tail_rows [chop [spread $tail_group] $mirror_row]
set bleed_rows [chop [spread $bleed_group] $mirror_row]
set nt [llength $tail_rows]
set nb [llength $bleed_rows]
set it 0
set ib 0
for {set k 0} {$k < $nt + $nb} {incr k} {
    if {$ib < $nb && ($ib + 0.5) / $nb <= ($it + 0.5) / $nt} {
        lappend rows [list n [lindex $bleed_rows $ib]]
        incr ib
    } else {
        lappend rows [list n [lindex $tail_rows $it]]
        incr it
    }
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
        load pga_fine_units
    }
    return $name
}

# Finger widths go on the 10 nm grid, so that the generator keeps both edges on the 5 nm one.
proc finger {w} {
    set f [expr {round($w / 0.01) * 0.01}]
    return [format %.2f $f]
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
        load pga_fine_units
    }
    return $name
}

proc add_track {net y x1 x2} {
    dict lappend ::tracks $net [list $y $x1 $x2]
}

# ROWS
# Each row has its gate channel above it, then the units, the tie and the source and drain
# channel below. Every terminal drops a metal 2 stub to its net's metal 3 track.
load pga_fine_units
set tracks [dict create]
set y 0.0
set x0 0.0
set xmax 0.0
set nwell {}

for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] kind names
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]

    # units, with a dummy at either end
    set units {}
    set first [lindex $names 0]
    set last [lindex $names end]
    foreach name [concat $first $names $last] role [concat dummy [lrepeat [llength $names] unit] dummy] {
        lassign $::dev($name) k w l n d g s
        if {$role eq "dummy"} {lassign [list $supply $supply $supply] d g s}
        lappend units [list $k [finger $name] $l $d $g $s]
    }

    set top 0
    set gate_nets {}
    set sd_nets [list $supply]
    foreach u $units {
        lassign $u k w l d g s
        set top [expr {max($top, $w / 2.0 + 0.275)}]
        if {$g ni $gate_nets} {lappend gate_nets $g}
        foreach net [list $d $s] {
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
    }

    # gate channel
    set gate_y {}
    foreach net $gate_nets {
        set y [expr {$y - $pitch}]
        dict set gate_y $net $y
    }
    set yc [expr {$y - $track_w / 2 - 0.25 - $top}]
    set row_top [expr {$yc + $top}]

    # units left to right
    set x $x0
    set terminals {}
    foreach u $units {
        lassign $u k w l d g s
        set dx [expr {$l + 0.68}]
        set x [expr {$x + $dx / 2}]
        set cell [unit_cell $k $w $l]
        box values [snap $x]um [snap $yc]um [snap $x]um [snap $yc]um
        getcell $cell child 0 0
        set yd [expr {$yc - 0.095}]
        set yg [expr {$yc + $w / 2.0 + 0.125}]
        set xd [expr {$x - $l / 2.0 - 0.19}]
        set xs [expr {$x + $l / 2.0 + 0.19}]
        lappend terminals [list down $xd $yd $d] [list up $x $yg $g] [list down $xs $yd $s]

        # The generator's contact metal of a narrow unit is under the minimum area.
        if {$w < 1.0} {
            foreach xt [list $xd $xs] {
                rect m1 [expr {$xt - 0.15}] [expr {$yd - 0.4}] [expr {$xt + 0.15}] [expr {$yd + 0.05}]
            }
        }
        set x [expr {$x + $dx / 2 + $unit_gap}]
    }
    set x_end [expr {$x - $unit_gap}]
    set xmax [expr {max($xmax, $x_end)}]

    # substrate or well tie
    set ytap [expr {$yc - $top - 0.65}]
    set tx1 [expr {$x0 - 0.8}]
    set tx2 [expr {$x_end + 0.8}]
    set diffusion [expr {$kind eq "p" ? "hvnsd" : "hvpsd"}]
    set contact [expr {$kind eq "p" ? "hvnsc" : "hvpsc"}]
    rect $diffusion $tx1 [expr {$ytap - 0.2}] $tx2 [expr {$ytap + 0.2}]
    rect $contact [expr {$tx1 + 0.07}] [expr {$ytap - 0.08}] [expr {$tx2 - 0.07}] [expr {$ytap + 0.08}]
    rect m1 [expr {$tx1 + 0.02}] [expr {$ytap - 0.15}] [expr {$tx2 - 0.02}] [expr {$ytap + 0.15}]
    foreach xt [list [expr {$tx1 + 0.3}] [expr {$tx2 - 0.3}]] {
        square via1 $xt $ytap
        lappend terminals [list down $xt [expr {$ytap + 0.15}] $supply]
    }
    if {$kind eq "p"} {lappend nwell [list [expr {$tx1 - 0.8}] [expr {$ytap - 0.9}] [expr {$tx2 + 0.8}] [expr {$row_top + 0.9}]]}

    # source and drain channel
    set y [expr {$ytap - 0.7 + $pitch}]
    set sd_y {}
    foreach net $sd_nets {
        set y [expr {$y - $pitch}]
        dict set sd_y $net $y
    }

    # stubs and vias
    set spans [dict create]
    foreach t $terminals {
        lassign $t dir xt yt net
        set h [expr {$stub_w / 2}]
        if {$dir eq "up"} {
            set ytrack [dict get $gate_y $net]
            rect m2 [expr {$xt - $h}] $yt [expr {$xt + $h}] [expr {$ytrack + 0.15}]
        } else {
            set ytrack [dict get $sd_y $net]
            rect m2 [expr {$xt - $h}] [expr {$ytrack - 0.15}] [expr {$xt + $h}] $yt
        }
        square via2 $xt $ytrack
        set key "$net $ytrack"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b
            dict set spans $key [list [expr {min($a, $xt)}] [expr {max($b, $xt)}]]
        } else {
            dict set spans $key [list $xt $xt]
        }
    }
    dict for {key span} $spans {
        add_track [lindex $key 0] [lindex $key 1] {*}$span
    }

    # The well edge needs room before the first NMOS row.
    set y [expr {$y - 0.3}]
    if {$kind eq "p" && [lindex $rows [expr {$r + 1}] 0] ne "p"} {set y [expr {$y - 3.0}]}
}

# n-well over the PMOS rows
set wx1 [lindex $nwell 0 0]
set wy1 [lindex $nwell end 1]
set wx2 $wx1
set wy2 [lindex $nwell 0 3]
foreach w $nwell {set wx2 [expr {max($wx2, [lindex $w 2])}]}
rect nwell $wx1 $wy1 $wx2 $wy2

# SPINES
# Nets that reach more than one channel, and every port, get a metal 4 spine left of the rows.
set spine_nets {}
dict for {net list} $tracks {
    if {[llength $list] > 1 && $net ni $ports} {lappend spine_nets $net}
}
set spine_nets [concat $spine_nets [lreverse $ports]]
set spine_x [dict create]
set k 0
foreach net $spine_nets {
    dict set spine_x $net [expr {$x0 - 2.0 - $k * $pitch}]
    incr k
}
set xleft [expr {$x0 - 2.0 - $k * $pitch - 1.0}]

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
        set y1 [expr {min(-2.0 + [tcl::mathfunc::min {*}$ys], [tcl::mathfunc::max {*}$ys] - 2.0)}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        if {$y2 - $y1 < 2.0} {set y1 [expr {$y2 - 2.0}]}
        rect m4 [expr {$xs - $h}] $y1 [expr {$xs + $h}] $y2
        if {$net in $ports} {
            box values [snap [expr {$xs - $h}]]um [snap [expr {$y2 - 1.0}]]um [snap [expr {$xs + $h}]]um [snap $y2]um
            label $net c m4
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# OUTPUT
# The flat copy lets the thick-oxide and implant layers of neighbouring units merge.
select top cell
flatten pga_fine
load pga_fine
file mkdir build/layout
gds write build/layout/pga_fine.gds
quit -noprompt
