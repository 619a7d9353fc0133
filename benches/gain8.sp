Gain8 step at 1 MHz, G3 high against low, driven through gain16 and loaded by the fine stage
.include benches/front.spice

.param vicm=0.9
.param bit=0

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* 100 ohm differential source
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* GAIN PINS THROUGH 1 KOHM
* G4 reaches both the offset loop and gain16, as in the chain.
vg4 g4s 0 0
rg4 g4s g4 1k
vg3 g3s 0 {vdd*bit}
rg3 g3s g3 1k
vfine finebits 0 0
rg2 finebits g2 1k
rg1 finebits g1 1k
rg0 finebits g0 1k

* STAGES
xg16 vdd 0 bufp bufn g16p g16n g4 ib_g16 pga_gain16
xg8 vdd 0 g16p g16n g8p g8n g3 ib_g8 pga_gain8
xfine vdd 0 g8p g8n finep finen g2 g1 g0 ib_fine pga_fine
xout vdd 0 finep finen outp outn ib_out pga_output_buffer
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
setplot const
let gains = vector(2)
let bit = 0
while bit < 2
  alterparam bit = $&bit
  reset
  ac lin 1 1e6 1e6
  let stage = db((v(g8p) - v(g8n))/(v(g16p) - v(g16n)))
  set acplot = $curplot
  setplot const
  let gains[bit] = real({$acplot}.stage)
  destroy $acplot
  let bit = bit + 1
end

let gain8_low_db = gains[0]
let gain8_high_db = gains[1]
let step_db = gains[1] - gains[0]
let step_error_db = abs(step_db - 8)
print gain8_low_db gain8_high_db step_db step_error_db
.endc
.end
