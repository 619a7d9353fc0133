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
set feeder_n 12                     ;# PB feeder
set reference_p 24                  ;# PB diode
set rail_source 1

set l_switch 0.6
set w_tail_switch_fixed 54
set bit_tail_switch {16 8 4}
set bit_bleed_switch {1.7 0.9 0.5}
set bit_source_switch {3.2 1.6 1}
set l_cascode 1
set bit_cascode {64 32 16}
set w_bias_cascode 10
set w_feeder_cascode 24
set rail_diode {0.5 8}
set inverter {2 1 0.6}              ;# PMOS w, NMOS w, l

set finger_max 5                    ;# widest finger of a split device
set pmos_rows 16                    ;# unit rows of the mirror arrays
set nmos_rows 32

set ports {VDD VSS INP INN OUTP OUTN G2 G1 G0 IB}

# Spines nearest the rows, for the nets that the signal sees: the source drains are in series
# with the outputs through their switches.
set near {PDG2P PDG2N PDG1P PDG1N PDG0P PDG0N OUTP OUTN INP INN}

source layout/rows.tcl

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

# FLOORPLAN
# Rows from top to bottom: {row KIND NAMES} with one name per unit, or
# {array KIND COLUMNS} with one list of names per column.
# Mirror groups from each array's edge inwards, with the references and feeder innermost.
set pmos_mirror {MSG2P MSG2N MSG1P MSG1N {MSG0P MSG0N} MPD}
set nmos_mirror {MTF MTG2 {MBG2P MBG2N} {MTG1 MBG1P MBG1N} {MTG0 MBG0P MBG0N} {MBD MFD}}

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
lappend rows [list array p [centred $pmos_mirror $pmos_rows]]
lappend rows [list row p [in_order [concat $pmos_switches MRS $pmos_inverters]]]
lappend rows [list row n [in_order [concat $nmos_switches $nmos_inverters]]]
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MLF$side MLG2$side MLG1$side MLG0$side]]]]}
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MIF$side MIG2$side MIG1$side MIG0$side]]]]}
lappend rows [list row n [in_order {MSWG2 MSWG1 MSWF MSWG0}]]
lappend rows [list row n [in_order $cascodes]]
lappend rows [list array n [centred $nmos_mirror $nmos_rows]]

draw pga_fine
quit -noprompt
