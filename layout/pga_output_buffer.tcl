# SIZES
# Widths and lengths in um; counts are unit devices or fingers.
set follower {300 0.4 20}           ;# total width, l, fingers per side
set group 4                         ;# follower fingers in one well
set source {10 1 2}                 ;# total width, l, fingers of one source
set source_units 15                 ;# per side
set hold_units 2                    ;# per side, into the drain diode
set drain_diode {20 1 4}            ;# total width, l, fingers per side
set reference_n {4 2}               ;# NMOS mirror unit, w l
set reference_units 2

set ports {VDD VSS INP INN OUTP OUTN IB}
set near {OUTP OUTN INP INN}

source layout/rows.tcl

# followers, each in wells on its own source
lassign $follower wf lf nf
lassign $drain_diode wd ld nd
foreach in {INP INN} out {OUTP OUTN} drain {DP DN} number {1 2} {
    device XMS$number p [expr {double($wf) / $nf}] $lf $nf $drain $in $out
    well XMS$number $out
    device XMD$number n [expr {double($wd) / $nd}] $ld $nd $drain $drain VSS
}

# sources
lassign $source ws ls fs
set wu [expr {double($ws) / $fs}]
device XMP1 p $wu $ls $fs PB PB VDD
device XMP2 p $wu $ls [expr {$source_units * $fs}] OUTP PB VDD
device XMP3 p $wu $ls [expr {$source_units * $fs}] OUTN PB VDD
device XMP4 p $wu $ls [expr {$hold_units * $fs}] DP PB VDD
device XMP5 p $wu $ls [expr {$hold_units * $fs}] DN PB VDD

# reference
lassign $reference_n wn ln
device XMN1 n $wn $ln 1 IB IB VSS
device XMN2 n $wn $ln $reference_units PB IB VSS

# FLOORPLAN
# Followers in wells of one group each, half groups at the ends, so that both sides share the
# row's centre.
set half [expr {$group / 2}]
set followers [lrepeat $half XMS1]
for {set k 0} {$k < 2 * $nf / $group - 1} {incr k} {
    lappend followers {*}[lrepeat $group [expr {$k % 2 ? "XMS1" : "XMS2"}]]
}
lappend followers {*}[lrepeat $half XMS1]

set rows {}
lappend rows [list row p $followers]
lappend rows [list row p [centroid [unit_counts {XMP2 XMP4 XMP1 XMP5 XMP3}]]]
lappend rows [list row n [centroid [unit_counts {XMD1 XMD2}]]]
lappend rows [list row n [centroid [unit_counts {XMN2 XMN1}]]]

draw pga_output_buffer
quit -noprompt
