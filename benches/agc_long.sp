PGA with its AGC loop through longer sequences
.include spice/pga.spice
.include spice/pga_agc.spice

* The same power-up as the agc testbench, then one of five sequences:
*   1  a tone 8 dB above VHI at code 31
*   2  a tone 12 dB above VHI at code 31
*   3  a tone that settles near code 5, 20 dB down at 60 us and back up at 170 us
*   4  a tone in the window, with a blocker 20 dB above it from 30 to 40 us
*   5  a tone in the window, AGC_EN low from 30 to 45 us
* The input envelope is a source of the testbench that scales the tone.
.param case=1
.param ramp=2u
.param offset=20m
.param clock_start=6.5u
.param release=7u
.param tone_start=6u
.param enable=8u
.param period=50n
.param window_level=12.7m
.param level_1={case == 1 ? 27m : case == 2 ? 43m : case == 3 ? 170m : window_level}
.param level_2={case == 3 ? 17m : case == 4 ? 127m : level_1}
.param level_3={case == 4 ? window_level : level_1}
.param change_1={case == 3 ? 60u : 30u}
.param change_2={case == 3 ? 170u : 40u}
.param disable={case == 5 ? 30u : 1}
.param reenable={case == 5 ? 45u : 2}
.csparam stop={case == 1 ? 60u : case == 2 ? 80u : case == 3 ? 220u : case == 4 ? 150u : 70u}

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
ibias vdd ibias 10u

* INPUT, 100 OHM DIFFERENTIAL
venvelope envelope 0 pwl(0 0 {tone_start} 0 {tone_start + 10n} {level_1} {change_1} {level_1}
+ {change_1 + 10n} {level_2} {change_2} {level_2} {change_2 + 10n} {level_3})
bsp sp 0 v={vicm + offset/2 + v(envelope)/2*sin(2*pi*1e6*time)}
bsn sn 0 v={vicm - offset/2 - v(envelope)/2*sin(2*pi*1e6*time)}
rsp sp inp 50
rsn sn inn 50
.param vicm=0.9

* CLOCK AND CONTROL AT VDDD THROUGH 100 OHM
* The clock is a smooth square wave with 2.9 ns edges (10 to 90%), since every corner
* of a pulse source is a breakpoint, and the time step grows back from each one over
* about ten points.
bclk clks 0 v={time < clock_start ? 0 : vddd/2*(1 + tanh(6*sin(2*pi*(time - clock_start)/period - pi/2))/tanh(6))}
vrst rsts 0 pwl(0 0 {release} 0 {release + 1n} {vddd})
ven ens 0 pwl(0 0 {enable} 0 {enable + 1n} {vddd} {disable} {vddd} {disable + 1n} 0
+ {reenable} 0 {reenable + 1n} {vddd})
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
save outp outn code4 code3 code2 code1 code0 agc_en envelope xdut.clr
tran 10n $&stop uic
let vout = v(outp) - v(outn)
wrdata agc_long.txt vout v(code4) v(code3) v(code2) v(code1) v(code0) v(agc_en) v(xdut.clr) v(envelope)
.endc
.end
