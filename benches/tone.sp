PGA mean output shift under a 1 MHz tone at code 31
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* Input tone amplitude (peak differential) is stepped by the control loop, for
* about 0.05 to 0.5 V peak differential at the output.
.param amp=1m
vdd vdd 0 {vdd}
vsp sp 0 dc {vicm} sin({vicm} {amp/2} 1e6 0 0 0)
vsn sn 0 dc {vicm} sin({vicm} {amp/2} 1e6 0 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* Each step runs 20 us, about ten time constants of the offset loop at code 31,
* so a rectified offset shows in the mean. The last 5 us are analysed.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option method=gear
foreach amp 1.5m 3m 6m 10m 15m
  alterparam code = 31
  alterparam amp = $amp
  reset
  tran 5n 20u 15u 5n
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  wrdata tone_runs.txt vout vin
end
.endc
.end
