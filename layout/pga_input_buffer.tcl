# SIZES
# Widths and lengths in um; counts are unit devices or fingers.
set follower {60 0.5 6}             ;# total width, l, fingers per side
set source {4 2}                    ;# fixed source unit, w l
set source_units 13                 ;# per side
set trim {25.7 1.1 4}               ;# total width, l, fingers per side
set reference_n {1 4}               ;# NMOS mirror unit, w l
set reference_units 10

set ports {VDD VSS INP INN OUTP OUTN GP GN IB}
set near {OUTP OUTN INP INN}

source layout/rows.tcl

# followers, each in a well on its own source
lassign $follower wf lf nf
foreach side {P N} in {INP INN} out {OUTP OUTN} number {8 9} {
    device XM$number p [expr {double($wf) / $nf}] $lf $nf VSS $in $out
    well XM$number $out
}

# fixed and trim sources
lassign $source ws ls
lassign $trim wt lt nt
device XM3 p $ws $ls 1 PB PB VDD
device XM4 p $ws $ls $source_units OUTP PB VDD
device XM5 p $ws $ls $source_units OUTN PB VDD
device XM6 p [expr {double($wt) / $nt}] $lt $nt OUTP GP VDD
device XM7 p [expr {double($wt) / $nt}] $lt $nt OUTN GN VDD

# reference
lassign $reference_n wn ln
device XM1 n $wn $ln $reference_units IB IB VSS
device XM2 n $wn $ln $reference_units PB IB VSS

# FLOORPLAN
# Followers in pairs, P NN PP NN PP NN P, so that every well holds one side and both sides share
# the row's centre.
set followers [list XM8]
for {set k 0} {$k < $nf - 1} {incr k} {
    lappend followers {*}[lrepeat 2 [expr {$k % 2 ? "XM8" : "XM9"}]]
}
lappend followers XM8

set rows {}
lappend rows [list row p $followers]
lappend rows [list row p [centroid [unit_counts {XM4 XM3 XM5 XM6 XM7}]]]
lappend rows [list row n [centroid [unit_counts {XM1 XM2}]]]

draw pga_input_buffer
quit -noprompt
