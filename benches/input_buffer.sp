Input buffer bandwidth from 100 ohm differential, loaded by gain16 and gain8
.include benches/front.spice

.param vicm=0.9

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* 100 ohm differential source, 50 ohm per side
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* gain pins through 1 kohm, both bits high as at code 31
vg4 g4s 0 {vdd}
vg3 g3s 0 {vdd}
rg4 g4s g4 1k
rg3 g3s g3 1k

* load: gain16 into gain8, with the wire estimate of the top level
cwp bufp 0 20f
cwn bufn 0 20f
xg16 vdd 0 bufp bufn g16p g16n g4 ib_g16 pga_gain16
xg8 vdd 0 g16p g16n g8p g8n g3 ib_g8 pga_gain8

.control
set num_threads=1
save sp sn bufp bufn gp gn
op
let gp_v = v(gp)
let gn_v = v(gn)
let out_cm_v = (v(bufp) + v(bufn))/2
print gp_v gn_v out_cm_v

ac dec 40 1e5 1e9
let response = db((v(bufp) - v(bufn))/(v(sp) - v(sn)))
meas ac gain_db find response at=1e6
meas ac peak_db max response
let peaking_db = peak_db - gain_db
let corner_db = gain_db - 3
meas ac bw_hz when response=corner_db fall=1
print peaking_db
.endc
.end
