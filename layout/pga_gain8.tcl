# SIZES
# Widths and lengths in um; mirror counts are unit devices.
set w_input 2.3                     ;# input and load units, w l
set l_input 0.6
set w_load 0.4
set l_load 0.6
set input_fixed {26.36 11}          ;# total width, fingers
set load_fixed {4.58 11}
set bit_units 7                     ;# input and load units per side

set mirror_n {2 4}                  ;# NMOS mirror unit, w l
set mirror_p {1 4}                  ;# PMOS mirror unit, w l
set tail_fixed 298
set bit_tails 182
set bit_sources 91                  ;# per side
set bit_bleeds 91                   ;# per side
set reference_n 20                  ;# NB diode
set feeder_n 40                     ;# PB feeder
set reference_p 40                  ;# PB diode
set rail_source 1

set l_switch 0.6
set w_tail_switch_fixed 18.6
set bit_tail_switch 11.4
set bit_bleed_switch 1.1
set bit_source_switch 2.3
set l_cascode 1
set bit_cascode 45.5
set w_bias_cascode 10
set w_feeder_cascode 20
set rail_diode {0.5 8}
set inverter {2 1 0.6}              ;# PMOS w, NMOS w, l

set finger_max 5                    ;# widest finger of a split device
set pmos_rows 24                    ;# unit rows of the mirror arrays
set nmos_rows 32

set ports {VDD VSS INP INN OUTP OUTN G IB}

# Spines nearest the rows, for the nets that the signal sees: the source drains are in series
# with the outputs through their switches.
set near {PDGP PDGN OUTP OUTN INP INN}

source layout/rows.tcl

# The fixed devices are 11.46 units wide, which no single finger width on the 10 nm grid
# divides. Their fingers are a grid step apart, the wider ones under the device's own name,
# so that the total width stays exact.
proc fixed {name kind total fingers l d g s} {
    set narrow [expr {floor($total / $fingers / 0.01 + 1e-9) * 0.01}]
    set wide [expr {round(($total - $fingers * $narrow) / 0.01)}]
    device $name $kind [expr {$narrow + 0.01}] $l $wide $d $g $s
    device ${name}_narrow $kind $narrow $l [expr {$fingers - $wide}] $d $g $s
}

# pairs and loads
foreach side {P N} in {INP INN} drain {OUTN OUTP} out {OUTP OUTN} {
    fixed MIF$side n {*}$input_fixed $l_input $drain $in CSF
    fixed MLF$side n {*}$load_fixed $l_load VDD VDD $out
    device MIG$side n $w_input $l_input $bit_units $drain $in CSG
    device MLG$side n $w_load $l_load $bit_units VDD LGG $out
}

# tails and switches
lassign $mirror_n wn ln
lassign $mirror_p wp lp
device MTF n $wn $ln $tail_fixed TDF NB VSS
fingered MSWF n $w_tail_switch_fixed $l_switch CSF VDD TDF
device MTG n $wn $ln $bit_tails TDG NB VSS
fingered MSWG n $bit_tail_switch $l_switch CSG GTG TDG

# sources, bleeds and inverters
foreach side {P N} out {OUTP OUTN} {
    device MSG$side p $wp $lp $bit_sources PDG$side PB VDD
    fingered MSSG$side p $bit_source_switch $l_switch $out GBG PDG$side
    fingered MBSG$side n $bit_bleed_switch $l_switch $out GBG BSG$side
    fingered MBCG$side n $bit_cascode $l_cascode BSG$side IB BDG$side
    device MBG$side n $wn $ln $bit_bleeds BDG$side NB VSS
}
lassign $inverter wip win li
fingered MPG0 p $wip $li GBG G VDD
fingered MNG0 n $win $li GBG G VSS
fingered MPG1 p $wip $li GTG GBG VDD
fingered MNG1 n $win $li GTG GBG VSS
fingered MPG2 p $wip $li LGG GTG VDD
fingered MNG2 n $win $li LGG GTG RAIL

# bias
fingered MBC n $w_bias_cascode $l_cascode IB IB NB
device MBD n $wn $ln $reference_n NB NB VSS
fingered MFC n $w_feeder_cascode $l_cascode PB IB FD
device MFD n $wn $ln $feeder_n FD NB VSS
device MPD p $wp $lp $reference_p PB PB VDD
device MRS p $wp $lp $rail_source RAIL PB VDD
device MRD n [lindex $rail_diode 0] [lindex $rail_diode 1] 1 RAIL RAIL VSS

# FLOORPLAN
# Rows from top to bottom, as in the fine stage. Mirror groups run from each array's edge
# inwards, with the references and feeder innermost.
set pmos_mirror {MSGP MSGN MPD}
set nmos_mirror {MTF MTG {MBGP MBGN} {MBD MFD}}

set rows {}
lappend rows [list array p [centred $pmos_mirror $pmos_rows]]
lappend rows [list row p [in_order {MSSGP MSSGN MRS MPG0 MPG1 MPG2}]]
lappend rows [list row n [in_order {MBSGP MBSGN MNG0 MNG1 MNG2}]]
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MLF$side MLF${side}_narrow MLG$side]]]]}
foreach side {P N} {lappend rows [list row n [centroid [unit_counts [list MIF$side MIF${side}_narrow MIG$side]]]]}
lappend rows [list row n [in_order {MSWG MSWF}]]
lappend rows [list row n [in_order {MBCGP MBCGN MBC MFC MRD}]]
lappend rows [list array n [centred $nmos_mirror $nmos_rows]]

draw pga_gain8
quit -noprompt
