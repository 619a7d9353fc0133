PGA residual output offset at code 31 with 20 mV differential input offset
.include spice/pga.spice
.include benches/frame.spice

* Differential input offset, applied with either sign by the control loop
.param offset=20m
.param ramp=2u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sp 0 {vicm + offset/2}
vsn sn 0 {vicm - offset/2}
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* code 31, pins rising with the supply
vg4 g4s 0 pwl(0 0 {ramp} {vdd})
vg3 g3s 0 pwl(0 0 {ramp} {vdd})
vg2 g2s 0 pwl(0 0 {ramp} {vdd})
vg1 g1s 0 pwl(0 0 {ramp} {vdd})
vg0 g0s 0 pwl(0 0 {ramp} {vdd})

* The run starts from zero with uic, and not from an operating point, which
* could sit on the loop's wrong balance.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option method=gear
foreach offset 20m -20m
  alterparam offset = $offset
  reset
  tran 50n 60u 0 100n uic
  let vout = v(outp) - v(outn)
  wrdata offset_runs.txt vout
end
.endc
.end
