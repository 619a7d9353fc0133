PGA bandwidth at code 31
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

.control
set num_threads=1
set wr_singlescale
alterparam code = 31
reset
ac dec 40 1e5 1e9
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata bandwidth.txt vout vin
.endc
.end
