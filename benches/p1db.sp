PGA output 1 dB compression at 10 MHz, code 31
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* Input tone amplitude (peak differential) is stepped by the control loop
.param amp=1m
vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} sin({vicm} {amp/2} 10e6 0 0 0)
vsn sn 0 dc {vicm} sin({vicm} {amp/2} 10e6 0 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* Each step runs 4 us, almost two time constants of the offset loop at code 31,
* so a rectified offset shows in the mean. The last microsecond is analysed.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option method=gear
foreach amp 2m 6m 10m 12m 14m 16m 18m 22m 26m 32m 40m 50m 64m 80m
  alterparam code = 31
  alterparam amp = $amp
  reset
  tran 2n 4u 3u 2n
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  wrdata p1db_runs.txt vout vin
end
.endc
.end
