Headroom of directly cascaded diode-loaded stages in sg13_lv at 1.2 V

* The load of one stage (an NMOS diode from the supply, body at ground) sets
* the common mode that the next stage's input pair sits on; what is left under
* the input device is the room for its tail source and switch. Units run
* 8 uA, as the fine stage's half units do.
* The 1.2 V supply moves with the corner's, so slow_cold gives 1.08 V.
.param vlow={vdd*1.2/3.3}
vlow low 0 {vlow}
xload low low out 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
iout out 0 8u
xinput low out tail 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
itail tail 0 8u

.control
set num_threads=1
op
let supply = v(low)
let output_cm = v(out)
let tail = v(tail)
echo "lv_supply_v = $&supply"
echo "lv_output_cm_v = $&output_cm"
echo "lv_tail_v = $&tail"
.endc
.end
