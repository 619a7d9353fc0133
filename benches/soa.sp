PGA safe operating area at the corner's supply, kit check on
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* A 10 MHz tone of 16 mV peak differential gives about 0.5 V peak differential
* at the output at code 31.
.param amp=16m
.param ramp=2u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsp sp 0 dc {vicm} sin({vicm} {amp/2} 10e6 0 0 0)
vsn sn 0 dc {vicm} sin({vicm} {amp/2} 10e6 0 0 180)
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

* The kit's check (SWSOA) reports every device past its rating at every solve,
* the Newton iterations of an operating point included, which wander far from
* the circuit's voltages. Both runs therefore start from zero with uic and
* follow the supply ramp, so that each solve starts near the last one.
.control
set num_threads=1
option method=gear
alterparam swsoa = 1
alterparam code = 31
reset
tran 5n 10u uic
alterparam code = 0
alterparam amp = 0
reset
tran 50n 8u uic
.endc
.end
