PGA supply current at code 31
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

vdd vdd 0 {vdd}
vsp sp 0 {vicm}
vsn sn 0 {vicm}
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* The operating point is only the start: the figure is the mean supply current
* of a transient, because a failed operating point falls back to a transient
* one silently.
.control
set num_threads=1
alterparam code = 31
reset
tran 2n 4u
meas tran idd_mean avg i(vdd) from=2u to=4u
let idd_a = -idd_mean
echo "idd_a = $&idd_a"
.endc
.end
