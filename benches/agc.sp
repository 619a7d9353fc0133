PGA with its AGC loop closed on a 1 MHz tone
.include spice/pga.spice
.include spice/pga_agc.spice

* Power-up in reset, which holds code 31, with 20 mV of differential input offset.
* The tone starts once the offset loop has settled, the clock 0.5 us later, reset is
* released after 10 cycles in manual mode at code 31, and AGC_EN rises 2 us after the
* tone. The tone's level puts the code-31 output about 1.5 codes above VHI. Most of
* the run's time goes into the clock edges, so the clock is held low until shortly
* before the loop is enabled.
.param ramp=2u
.param offset=20m
.param tone=12.7m
.param clock_start=6.5u
.param release=7u
.param tone_start=6u
.param enable=8u
.param period=50n
.csparam stop=30u

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
ibias vdd ibias 10u

* INPUT, 100 OHM DIFFERENTIAL
vsp sp 0 dc {vicm + offset/2} sin({vicm + offset/2} {tone/2} 1e6 {tone_start} 0 0)
vsn sn 0 dc {vicm - offset/2} sin({vicm - offset/2} {tone/2} 1e6 {tone_start} 0 180)
rsp sp inp 50
rsn sn inn 50
.param vicm=0.9

* CLOCK AND CONTROL AT VDDD THROUGH 100 OHM
* The clock is a smooth square wave with 2.9 ns edges (10 to 90%), since every corner
* of a pulse source is a breakpoint, and the time step grows back from each one over
* about ten points.
bclk clks 0 v={time < clock_start ? 0 : vddd/2*(1 + tanh(6*sin(2*pi*(time - clock_start)/period - pi/2))/tanh(6))}
vrst rsts 0 pwl(0 0 {release} 0 {release + 1n} {vddd})
ven ens 0 pwl(0 0 {enable} 0 {enable + 1n} {vddd})
vman mans 0 {vddd}
rclk clks clk 100
rrst rsts rst_n 100
ren ens agc_en 100
rman4 mans man4 100
rman3 mans man3 100
rman2 mans man2 100
rman1 mans man1 100
rman0 mans man0 100

* DEVICE UNDER TEST AND LOADS
xdut vdd vddd 0 inp inn outp outn ibias clk rst_n agc_en man4 man3 man2 man1 man0
+ code4 code3 code2 code1 code0 pga_agc
cloadp outp 0 2p
cloadn outn 0 2p
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

* compiled RTL of the logic and its wrapper
.model agc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pga_agc.vvp"]

.control
set num_threads=1
set wr_singlescale
* A-devices would cut trtol to 1 for the whole circuit and the time step by seven
set xtrtol=7
option method=gear reltol=1e-3
save outp outn code4 code3 code2 code1 code0 agc_en xdut.clr xdut.hi xdut.lo i(vdd) i(vddd)
* the detector's devices on VDD, for its supply current
save @n.xdut.xdetector.xmbp.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmcp1.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmthp.nsg13_hv_pmos[ids]
+ @n.xdut.xdetector.xmrhp.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmthn.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmrhn.nsg13_hv_pmos[ids]
+ @n.xdut.xdetector.xmtlp.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmrlp.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmtln.nsg13_hv_pmos[ids]
+ @n.xdut.xdetector.xmrln.nsg13_hv_pmos[ids] @n.xdut.xdetector.xmfp.nsg13_hv_nmos[ids] @n.xdut.xdetector.xmfp5.nsg13_hv_nmos[ids]
+ @n.xdut.xdetector.xmfp8.nsg13_hv_nmos[ids] @n.xdut.xdetector.xmfn.nsg13_hv_nmos[ids] @n.xdut.xdetector.xmfn5.nsg13_hv_nmos[ids]
+ @n.xdut.xdetector.xmfn8.nsg13_hv_nmos[ids]
tran 10n $&stop uic
let vout = v(outp) - v(outn)
let detector_idd = abs(@n.xdut.xdetector.xmbp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xdetector.xmcp1.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xdetector.xmthp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xdetector.xmrhp.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xdetector.xmthn.nsg13_hv_pmos[ids]) + abs(@n.xdut.xdetector.xmrhn.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xdetector.xmtlp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xdetector.xmrlp.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xdetector.xmtln.nsg13_hv_pmos[ids]) + abs(@n.xdut.xdetector.xmrln.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xdetector.xmfp.nsg13_hv_nmos[ids]) + abs(@n.xdut.xdetector.xmfp5.nsg13_hv_nmos[ids])
+ + abs(@n.xdut.xdetector.xmfp8.nsg13_hv_nmos[ids]) + abs(@n.xdut.xdetector.xmfn.nsg13_hv_nmos[ids])
+ + abs(@n.xdut.xdetector.xmfn5.nsg13_hv_nmos[ids]) + abs(@n.xdut.xdetector.xmfn8.nsg13_hv_nmos[ids])
wrdata agc.txt vout v(code4) v(code3) v(code2) v(code1) v(code0) v(agc_en) v(xdut.clr) v(xdut.hi) v(xdut.lo) i(vdd) i(vddd) detector_idd
rusage time
.endc
.end
