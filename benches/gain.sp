PGA gain at 1 MHz over the 32 codes
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

.control
set num_threads=1
set appendwrite
set wr_singlescale
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 1e6 1e6
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  wrdata gain_codes.txt vout vin
  let code = code + 1
end
.endc
.end
