# SIZES
# Widths and lengths in um. Input and load units are drawn one finger per unit.
set input_unit {13 0.6}             ;# w l
set input_fixed {24.38 2}           ;# total width, fingers
set load_unit {2.8 0.7}
set load_fixed {6.16 0.8 2}         ;# total width, l, fingers
set bit_units 3                     ;# input and load units per side

set mirror_n {2 4}                  ;# NMOS mirror unit, w l
set mirror_p {1 4}                  ;# PMOS mirror unit, w l
set merged_p 2                      ;# PMOS mirror units in one drawn unit
set tail_fixed 195
set bit_tails 312
set bit_sources 156                 ;# per side
set bit_bleeds 156                  ;# per side
set reference_n 20                  ;# NB diode
set feeder_n 160                    ;# PB feeder
set reference_p 160                 ;# PB diode
set rail_source 1

set l_switch 0.6
set w_tail_switch_fixed 12.2
set w_tail_switch 19.5
set w_bleed_switch 1.9
set w_source_switch 3.9
set l_cascode 1
set w_bleed_cascode 78
set w_bias_cascode 10
set w_feeder_cascode 80
set rail_diode {0.5 8}
set inverter {2 1 0.6}              ;# PMOS w, NMOS w, l

set finger_max 5                    ;# widest finger of a split device
set pmos_rows 16                    ;# unit rows of the mirror arrays
set nmos_rows 48

set ports {VDD VSS INP INN OUTP OUTN G IB}

# Spines nearest the rows, for the nets that the signal sees: the source drains are in series
# with the outputs through their switches.
set near {PDGP PDGN OUTP OUTN INP INN}

source layout/rows.tcl

# PAIRS AND LOADS
lassign $input_unit wi li
lassign $load_unit wl ll
lassign $load_fixed wlf llf nlf
foreach side {P N} in {INP INN} drain {OUTN OUTP} out {OUTP OUTN} {
    device MIF$side n [expr {double([lindex $input_fixed 0]) / [lindex $input_fixed 1]}] $li \
        [lindex $input_fixed 1] $drain $in CSF
    device MIG$side n $wi $li $bit_units $drain $in CSG
    device MLF$side n [expr {double($wlf) / $nlf}] $llf $nlf VDD VDD $out
    device MLG$side n $wl $ll $bit_units VDD LGG $out
}

# TAILS AND SWITCHES
lassign $mirror_n wn ln
lassign $mirror_p wp lp
device MTF n $wn $ln $tail_fixed TDF NB VSS
fingered MSWF n $w_tail_switch_fixed $l_switch CSF VDD TDF
device MTG n $wn $ln $bit_tails TDG NB VSS
fingered MSWG n $w_tail_switch $l_switch CSG GTG TDG

# SOURCES AND BLEEDS
# The source and PB diode units are drawn two mirror units wide, which takes about 20 fF of
# wiring off PDGP and PDGN. Those nets hang on the outputs through the closed source switches.
set wpd [expr {$wp * $merged_p}]
foreach side {P N} out {OUTP OUTN} {
    device MSG$side p $wpd $lp [expr {$bit_sources / $merged_p}] PDG$side PB VDD
    fingered MSSG$side p $w_source_switch $l_switch $out GBG PDG$side
    fingered MBSG$side n $w_bleed_switch $l_switch $out GBG BSG$side
    fingered MBCG$side n $w_bleed_cascode $l_cascode BSG$side IB BDG$side
    device MBG$side n $wn $ln $bit_bleeds BDG$side NB VSS
}

# BIT INVERTERS
lassign $inverter wip win lin
fingered MPG0 p $wip $lin GBG G VDD
fingered MNG0 n $win $lin GBG G VSS
fingered MPG1 p $wip $lin GTG GBG VDD
fingered MNG1 n $win $lin GTG GBG VSS
fingered MPG2 p $wip $lin LGG GTG VDD
fingered MNG2 n $win $lin LGG GTG RAIL

# BIAS
fingered MBC n $w_bias_cascode $l_cascode IB IB NB
device MBD n $wn $ln $reference_n NB NB VSS
fingered MFC n $w_feeder_cascode $l_cascode PB IB FD
device MFD n $wn $ln $feeder_n FD NB VSS
device MPD p $wpd $lp [expr {$reference_p / $merged_p}] PB PB VDD
device MRS p $wp $lp $rail_source RAIL PB VDD
device MRD n [lindex $rail_diode 0] [lindex $rail_diode 1] 1 RAIL RAIL VSS

# FLOORPLAN
# Mirror groups from each array's edge inwards, with the references and the feeder innermost.
set pmos_mirror {MSGP MSGN MPD}
set nmos_mirror {MTG MTF {MBGP MBGN} {MBD MFD}}

set rows {}
lappend rows [list array p [centred $pmos_mirror $pmos_rows]]
lappend rows [list row p [in_order {MSSGP MSSGN MRS MPG0 MPG1 MPG2}]]
lappend rows [list row n [in_order {MBSGP MBSGN MNG0 MNG1 MNG2}]]
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MLF$side MLG$side]]]]}
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MIF$side MIG$side]]]]}
lappend rows [list row n [in_order {MSWG MSWF}]]
lappend rows [list row n [in_order {MBCGP MBCGN MBC MFC MRD}]]
lappend rows [list array n [centred $nmos_mirror $nmos_rows]]

draw pga_gain16
quit -noprompt
