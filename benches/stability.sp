PGA offset-loop stability, loop broken at both sense inputs
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* differential input offset, +20 mV and then -20 mV
.param offset=20m
vdd vdd 0 {vdd}
vsp sp 0 {vicm + offset/2}
vsn sn 0 {vicm - offset/2}
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias sensep sensen ib_det pga_core

* loop break
* The inductors close the loop at DC, so the operating point is the closed
* loop's, and the capacitors inject the differential test signal from 1 mHz up.
* The sweep starts that low because the integrator's own pole, set by the OTA's
* output resistance, lies near 10 Hz.
lbreakp outp sensep 1e9
lbreakn outn sensen 1e9
cinjp injp sensep 1e3
cinjn injn sensen 1e3
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180

* Codes 15 and 16 flank the G4 flip, where the offset OTA changes its Gm. Offset and gain
* pins are set with alter, so that no reset reloads the netlist.
.control
set num_threads=1
set appendwrite
set wr_singlescale
option noopiter gminfactor=2
let supply = @vdd[dc]
let common = (@vsp[dc] + @vsn[dc])/2
foreach offset 20m -20m
  alter vsp dc = common + $offset/2
  alter vsn dc = common - $offset/2
  foreach code 0 15 16 31
    let bits = $code
    alter vg4 dc = supply*floor(bits/16)
    alter vg3 dc = supply*(floor(bits/8) - 2*floor(bits/16))
    alter vg2 dc = supply*(floor(bits/4) - 2*floor(bits/8))
    alter vg1 dc = supply*(floor(bits/2) - 2*floor(bits/4))
    alter vg0 dc = supply*(bits - 2*floor(bits/2))
    ac dec 10 1e-3 1e9
    let returned = v(outp) - v(outn)
    let injected = v(sensep) - v(sensen)
    wrdata loop_gain.txt returned injected
  end
end
.endc
.end
