PGA whole-chain transient from power-up, code 0 then code 31
.include spice/pga.spice
.include benches/frame.spice

* 20 mV differential input offset and a 1 MHz tone of 5 mV peak differential
* that starts once the offset loop has settled. At code 0 the loop is slow (its
* corner is near 2 kHz) and the P trim starts off, so the tone waits 400 us.
.param ramp=2u
.param tone_start=400u
.param code_change=420u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sp 0 dc {vicm + 10m} sin({vicm + 10m} 2.5m 1e6 {tone_start} 0 0)
vsn sn 0 dc {vicm - 10m} sin({vicm - 10m} 2.5m 1e6 {tone_start} 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* code 0, then code 31 with 1 ns edges
vg4 g4s 0 pwl(0 0 {code_change} 0 {code_change + 1n} {vdd})
vg3 g3s 0 pwl(0 0 {code_change} 0 {code_change + 1n} {vdd})
vg2 g2s 0 pwl(0 0 {code_change} 0 {code_change + 1n} {vdd})
vg1 g1s 0 pwl(0 0 {code_change} 0 {code_change + 1n} {vdd})
vg0 g0s 0 pwl(0 0 {code_change} 0 {code_change + 1n} {vdd})

* The input followers' currents are probed by device name, so the input buffer
* must stay a schematic netlist.
.control
set num_threads=1
set wr_singlescale
option method=gear
save outp outn g4 @n.xdut.xcore.xin.xm8.nsg13_hv_pmos[ids] @n.xdut.xcore.xin.xm9.nsg13_hv_pmos[ids]
tran 5n 460u uic
let vout = v(outp) - v(outn)
let follower_p = @n.xdut.xcore.xin.xm8.nsg13_hv_pmos[ids]
let follower_n = @n.xdut.xcore.xin.xm9.nsg13_hv_pmos[ids]
wrdata function.txt vout follower_p follower_n v(g4)
.endc
.end
