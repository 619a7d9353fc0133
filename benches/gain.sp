PGA gain at 1 MHz over the 32 codes
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* The gain pins are set with alter and not alterparam, because a reset reloads the whole
* netlist and its models and costs more than the operating point itself. Gmin stepping by
* factors of 2 takes about a quarter fewer Newton iterations per operating point here.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option noopiter gminfactor=2
let supply = @vdd[dc]
let code = 0
while code < 32
  alter vg4 dc = supply*floor(code/16)
  alter vg3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vg2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vg1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vg0 dc = supply*(code - 2*floor(code/2))
  ac lin 1 1e6 1e6
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  wrdata gain_codes.txt vout vin
  let code = code + 1
end
.endc
.end
