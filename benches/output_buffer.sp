Output buffer bandwidth into 2 pF per side, driven by the fine stage at code 7

* GAIN8 AS A SOURCE
* Output impedance per side and common mode of gain8 in the whole chain at chain code 0, tt
* (schematic), as in the fine-stage testbench. Gain8 is in the same state at code 7.
.param rsource=1.35k
.param cm_drop=1.344

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vcm cm 0 {vdd - cm_drop}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp {rsource}
rsn sn inn {rsource}

* gain pins through 1 kohm, code 7
vg2 g2s 0 {vdd}
vg1 g1s 0 {vdd}
vg0 g0s 0 {vdd}
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k

* The fine stage is its extracted layout (build/extracted/pga_fine.merged.spice).
xbias vdd 0 ibias ib_in ib_dcoc ib_g16 ib_g8 ib_fine ib_out ib_det pga_bias
xfine vdd 0 inp inn finep finen g2 g1 g0 ib_fine pga_fine
xout vdd 0 finep finen outp outn ib_out pga_output_buffer
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save sp sn finep finen outp outn
op
let in_cm_v = (v(finep) + v(finen))/2
let out_cm_v = (v(outp) + v(outn))/2
print in_cm_v out_cm_v

ac dec 40 1e5 1e9
* The response is taken from the fine stage's input, so that the fine stage's output impedance
* sees the buffer's gate nets, as in the chain. The buffer's own response is printed beside it.
let response = db((v(outp) - v(outn))/(v(sp) - v(sn)))
let follower = db((v(outp) - v(outn))/(v(finep) - v(finen)))
meas ac gain_db find response at=1e6
meas ac peak_db max response
let peaking_db = peak_db - gain_db
let corner_db = gain_db - 3
meas ac bw_hz when response=corner_db fall=1
meas ac follower_db find follower at=1e6
let follower_corner_db = follower_db - 3
meas ac follower_bw_hz when follower=follower_corner_db fall=1
print peaking_db
.endc
.end
