PGA whole-chain transient from power-up at code 0 and at code 31
.include spice/pga.spice
.include benches/frame.spice

* Two power-ups with 20 mV of differential input offset. The first starts at
* code 0, gets a 1 MHz tone of 5 mV peak differential once the loop has
* settled, and changes to code 31. The second starts at code 31 and has no tone.
* The code-0 loop settles with a time constant near 40 us at slow_cold, so the
* code-0 part runs for 200 us and its followers' final currents are read just
* before the code change.
.param ramp=2u
.param offset=20m
.param first=0
.param tone_start={ramp + 180u}
.param code_change={ramp + 200u}
.csparam stop_code0={ramp + 240u}
.csparam stop_code31={ramp + 60u}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sp 0 dc {vicm + offset/2} sin({vicm + offset/2} 2.5m 1e6 {tone_start} 0 0)
vsn sn 0 dc {vicm - offset/2} sin({vicm - offset/2} 2.5m 1e6 {tone_start} 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* gain pins, rising with the supply to the first code, then to code 31 with 1 ns edges
vg4 g4s 0 pwl(0 0 {ramp} {first*vdd} {code_change} {first*vdd} {code_change + 1n} {vdd})
vg3 g3s 0 pwl(0 0 {ramp} {first*vdd} {code_change} {first*vdd} {code_change + 1n} {vdd})
vg2 g2s 0 pwl(0 0 {ramp} {first*vdd} {code_change} {first*vdd} {code_change + 1n} {vdd})
vg1 g1s 0 pwl(0 0 {ramp} {first*vdd} {code_change} {first*vdd} {code_change + 1n} {vdd})
vg0 g0s 0 pwl(0 0 {ramp} {first*vdd} {code_change} {first*vdd} {code_change + 1n} {vdd})

* The input followers' currents are probed by device name, so the input buffer
* must stay a schematic netlist.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option method=gear
foreach first 0 1
  alterparam first = $first
  reset
  * a reset drops device probes, so they are saved after it
  save outp outn g4 vdd xdut.xcore.gp xdut.xcore.gn @n.xdut.xcore.xin.xm8.nsg13_hv_pmos[ids] @n.xdut.xcore.xin.xm9.nsg13_hv_pmos[ids]
  if $first = 0
    tran 50n $&stop_code0 uic
  else
    tran 50n $&stop_code31 uic
  end
  let vout = v(outp) - v(outn)
  let follower_p = @n.xdut.xcore.xin.xm8.nsg13_hv_pmos[ids]
  let follower_n = @n.xdut.xcore.xin.xm9.nsg13_hv_pmos[ids]
  let trim_drive = v(xdut.xcore.gp) - v(xdut.xcore.gn)
  wrdata function.txt vout follower_p follower_n v(g4) v(vdd) trim_drive
  rusage time
end
.endc
.end
