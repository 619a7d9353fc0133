Fine stage steps at 1 MHz over codes 0 to 7 of G2..G0

* GAIN8 AS A SOURCE
* Output impedance per side and common mode of gain8 in the whole chain at chain code 0, tt
* (schematic): 1.35 kohm, and 1.956 V, which is VDD less 1.344 V. Taken from VDD, the common
* mode stays within 45 mV of the chain's own at the other three corners.
.param rsource=1.35k
.param cm_drop=1.344
.param code=0

vdd vdd 0 {vdd}
vcm cm 0 {vdd - cm_drop}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp {rsource}
rsn sn inn {rsource}

* BIAS
ibfine vdd ibfine 10u
ibout vdd ibout 10u

* GAIN PINS THROUGH 1 KOHM
vg2 g2s 0 {vdd*floor(code/4)}
vg1 g1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vg0 g0s 0 {vdd*(code - 2*floor(code/2))}
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k

* STAGE AND ITS LOAD
xfine vdd 0 inp inn outp outn g2 g1 g0 ibfine pga_fine
xout vdd 0 outp outn bufp bufn ibout pga_output_buffer
cloadp bufp 0 2p
cloadn bufn 0 2p

.control
set num_threads=1
setplot const
let gains = vector(8)
let code = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 1 1e6 1e6
  let stage = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  set acplot = $curplot
  setplot const
  let gains[code] = real({$acplot}.stage)
  destroy $acplot
  let code = code + 1
end

* STAGE GAINS
let fine_code0_db = gains[0]
let fine_code1_db = gains[1]
let fine_code2_db = gains[2]
let fine_code3_db = gains[3]
let fine_code4_db = gains[4]
let fine_code5_db = gains[5]
let fine_code6_db = gains[6]
let fine_code7_db = gains[7]
print fine_code0_db fine_code1_db fine_code2_db fine_code3_db
print fine_code4_db fine_code5_db fine_code6_db fine_code7_db

* STEPS
let steps = gains[1,7] - gains[0,6]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let step_error_db = vecmax(abs(steps - 1))
print step_min_db step_max_db step_error_db
.endc
.end
