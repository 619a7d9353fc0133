PGA ratings at the corner's supply, start-up and settled windows, kit check on
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* The tone starts once the followers have settled (within 6 us of the ramp at code 31 at every
* corner). 16 mV peak differential at 10 MHz gives about 0.5 V peak differential at the output
* at code 31. A 1 MHz tone of 200 mV then drives the output into clipping, where a follower
* cuts off. Code 0 settles more slowly and runs without a tone.
.param amp=16m
.param clip=200m
.param ramp=2u
.param tone_start=12u
.param clip_start=14u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp tp 0 dc {vicm} sin({vicm} {amp/2} 10e6 {tone_start} 0 0)
vsn tn 0 dc {vicm} sin({vicm} {amp/2} 10e6 {tone_start} 0 180)
vcp sp tp dc 0 sin(0 {clip/2} 1e6 {clip_start} 0 0)
vcn sn tn dc 0 sin(0 {clip/2} 1e6 {clip_start} 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* The kit's check (SWSOA) reports every device past its rating at every solve, the Newton
* iterations included, which wander far from the circuit's voltages at an operating point.
* Each run therefore starts from zero with uic and follows the supply ramp. A breakpoint
* ends the start-up window, and the marker lines split the check's reports between windows.
.control
set num_threads=1
option method=gear
alterparam swsoa = 1
save vdd outp outn xdut.xcore.finep xdut.xcore.finen xdut.xcore.xfine.rail
+ xdut.xcore.xg16.rail xdut.xcore.xg8.rail

* CODE 31
alterparam code = 31
reset
echo "@@ window code31 startup"
stop when time > 12u
tran 5n 17u uic
delete all
echo "@@ window code31 settled"
stop when time > 14u
resume
delete all
echo "@@ window code31 clipped"
resume
echo "@@ window end"
meas tran rail_fine_startup_31 min xdut.xcore.xfine.rail from=2u to=12u
meas tran rail_fine_settled_31 min xdut.xcore.xfine.rail from=12u to=14u
meas tran rail_g16_settled_31 min xdut.xcore.xg16.rail from=12u to=14u
meas tran rail_g8_settled_31 min xdut.xcore.xg8.rail from=12u to=14u
meas tran finep_startup_31 max xdut.xcore.finep from=2u to=12u
meas tran finen_startup_31 max xdut.xcore.finen from=2u to=12u
meas tran finep_settled_31 max xdut.xcore.finep from=12u to=14u
meas tran finen_settled_31 max xdut.xcore.finen from=12u to=14u
meas tran outp_settled_31 max outp from=12u to=14u
meas tran outn_settled_31 max outn from=12u to=14u
meas tran outp_clipped_31 max outp from=14u to=17u
meas tran outn_clipped_31 max outn from=14u to=17u
print rail_fine_startup_31 rail_fine_settled_31 rail_g16_settled_31 rail_g8_settled_31
print finep_startup_31 finen_startup_31 finep_settled_31 finen_settled_31
print outp_settled_31 outn_settled_31 outp_clipped_31 outn_clipped_31

* CODE 0
alterparam code = 0
alterparam amp = 0
alterparam clip = 0
reset
echo "@@ window code0 startup"
stop when time > 40u
tran 50n 44u uic
delete all
echo "@@ window code0 settled"
resume
echo "@@ window end"
meas tran rail_fine_startup_0 min xdut.xcore.xfine.rail from=2u to=40u
meas tran rail_fine_settled_0 min xdut.xcore.xfine.rail from=40u to=44u
meas tran finep_startup_0 max xdut.xcore.finep from=2u to=40u
meas tran finen_startup_0 max xdut.xcore.finen from=2u to=40u
meas tran finep_settled_0 max xdut.xcore.finep from=40u to=44u
meas tran finen_settled_0 max xdut.xcore.finen from=40u to=44u
meas tran outp_settled_0 max outp from=40u to=44u
print rail_fine_startup_0 rail_fine_settled_0 finep_startup_0 finen_startup_0
print finep_settled_0 finen_settled_0 outp_settled_0
.endc
.end
