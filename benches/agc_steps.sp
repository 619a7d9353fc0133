PGA settling after single and coarse code steps under a tone near the AGC window
.include spice/pga.spice
.include benches/frame.spice

* Each run powers up at code_a with 20 mV of differential input offset and a 1 MHz tone
* that puts the output near 0.3 V peak differential, steps to code_b at t_step and back
* at t_back. The low codes leave the offset loop settling for tens of microseconds, so
* the first step waits 80 us. The pairs cover low and high codes, the G3 and G4 flips, and the coarse
* steps of 4 codes that the AGC takes on an early VHI hit.
.func bit(c, n) = floor(c/2^n) - 2*floor(c/2^(n+1))
.param ramp=2u
.param offset=20m
.param pair=102
.param code_a={floor(pair/100)}
.param code_b={pair - 100*floor(pair/100)}
.param level=0.3
.param t_step=80u
.param t_back=110u
.csparam stop=140u
.param tone={level*10^(-(code_a + 0.4)/20)}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sp 0 dc {vicm + offset/2} sin({vicm + offset/2} {tone/2} 1e6 0 0 0)
vsn sn 0 dc {vicm - offset/2} sin({vicm - offset/2} {tone/2} 1e6 0 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* GAIN PINS WITH 1 NS EDGES
vg4 g4s 0 pwl(0 0 {ramp} {vdd*bit(code_a, 4)} {t_step} {vdd*bit(code_a, 4)} {t_step + 1n} {vdd*bit(code_b, 4)}
+ {t_back} {vdd*bit(code_b, 4)} {t_back + 1n} {vdd*bit(code_a, 4)})
vg3 g3s 0 pwl(0 0 {ramp} {vdd*bit(code_a, 3)} {t_step} {vdd*bit(code_a, 3)} {t_step + 1n} {vdd*bit(code_b, 3)}
+ {t_back} {vdd*bit(code_b, 3)} {t_back + 1n} {vdd*bit(code_a, 3)})
vg2 g2s 0 pwl(0 0 {ramp} {vdd*bit(code_a, 2)} {t_step} {vdd*bit(code_a, 2)} {t_step + 1n} {vdd*bit(code_b, 2)}
+ {t_back} {vdd*bit(code_b, 2)} {t_back + 1n} {vdd*bit(code_a, 2)})
vg1 g1s 0 pwl(0 0 {ramp} {vdd*bit(code_a, 1)} {t_step} {vdd*bit(code_a, 1)} {t_step + 1n} {vdd*bit(code_b, 1)}
+ {t_back} {vdd*bit(code_b, 1)} {t_back + 1n} {vdd*bit(code_a, 1)})
vg0 g0s 0 pwl(0 0 {ramp} {vdd*bit(code_a, 0)} {t_step} {vdd*bit(code_a, 0)} {t_step + 1n} {vdd*bit(code_b, 0)}
+ {t_back} {vdd*bit(code_b, 0)} {t_back + 1n} {vdd*bit(code_a, 0)})

.control
set num_threads=1
set appendwrite
set wr_singlescale
option method=gear
save outp outn g4 g3 g2 g1 g0
* each pair as 100 code_a + code_b
foreach pair 102 708 1516 2829 3127 1713
  alterparam pair = $pair
  reset
  save outp outn g4 g3 g2 g1 g0
  tran 20n $&stop uic
  let vout = v(outp) - v(outn)
  wrdata agc_steps.txt vout v(g4) v(g3) v(g2) v(g1) v(g0)
end
.endc
.end
