gain16 step at 1 MHz, driven through the input buffer and loaded by gain8
.include benches/front.spice

.param vicm=0.9
.param bit=0

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* 100 OHM DIFFERENTIAL SOURCE
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* GAIN PINS THROUGH 1 KOHM
* G4 reaches the offset loop and gain16 from one source, as in the chain. Code 16 or 0.
vg4 g4s 0 {vdd*bit}
rg4 g4s g4 1k
rg3 0 g3 1k
rg2 0 g2 1k
rg1 0 g1 1k
rg0 0 g0 1k

* STAGE AND ITS LOADS
xg16 vdd 0 bufp bufn g16p g16n g4 ib_g16 pga_gain16
xg8 vdd 0 g16p g16n g8p g8n g3 ib_g8 pga_gain8
xfine vdd 0 g8p g8n finep finen g2 g1 g0 ib_fine pga_fine
xout vdd 0 finep finen outp outn ib_out pga_output_buffer
cloadp outp 0 2p
cloadn outn 0 2p

* wire loads of the chain
cw_bufp bufp 0 20f
cw_bufn bufn 0 20f
cw_g16p g16p 0 20f
cw_g16n g16n 0 20f
cw_g8p g8p 0 20f
cw_g8n g8n 0 20f
cw_ib_g16 ib_g16 0 60f

.control
set num_threads=1
setplot const
let gains = vector(2)
let bit = 0
while bit < 2
  alterparam bit = $&bit
  reset
  ac lin 1 1e6 1e6
  let stage = db((v(g16p) - v(g16n))/(v(bufp) - v(bufn)))
  set acplot = $curplot
  setplot const
  let gains[bit] = real({$acplot}.stage)
  destroy $acplot
  let bit = bit + 1
end

let gain16_low_db = gains[0]
let gain16_high_db = gains[1]
let step_db = gains[1] - gains[0]
let step_error_db = abs(step_db - 16)
print gain16_low_db gain16_high_db step_db step_error_db
.endc
.end
