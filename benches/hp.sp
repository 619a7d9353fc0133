PGA offset-loop high-pass corner and peaking over the 32 codes
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* Differential input offset, +20 mV and then -20 mV. The loop's correction
* leaves the two trims with unequal gains, and the OTA current that returns
* through GN then reaches the loop differentially.
.param offset=20m
vdd vdd 0 {vdd}
vsp sp 0 dc {vicm + offset/2} ac 0.5
vsn sn 0 dc {vicm - offset/2} ac 0.5 180
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* Offset and gain pins are set with alter and not alterparam, because a reset reloads the
* whole netlist and its models.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option noopiter gminfactor=2
let supply = @vdd[dc]
let common = (@vsp[dc] + @vsn[dc])/2
foreach offset 20m -20m
  alter vsp dc = common + $offset/2
  alter vsn dc = common - $offset/2
  let code = 0
  while code < 32
    alter vg4 dc = supply*floor(code/16)
    alter vg3 dc = supply*(floor(code/8) - 2*floor(code/16))
    alter vg2 dc = supply*(floor(code/4) - 2*floor(code/8))
    alter vg1 dc = supply*(floor(code/2) - 2*floor(code/4))
    alter vg0 dc = supply*(code - 2*floor(code/2))
    ac dec 20 10 1e9
    let vout = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    wrdata hp_codes.txt vout vin
    let code = code + 1
  end
end
.endc
.end
