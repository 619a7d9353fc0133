* pga_gain16, pga_gain8 and pga_fine block testbench

.include build/xschem/pga_gain16.spice
.include build/xschem/pga_gain8.spice
.include build/xschem/pga_fine.spice

.param vicm=1.9      $ input buffer output common mode
.param cwire=20f
.param cload=0.15p   $ output buffer input
.csparam vddc={vdd}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
V16 vdd vdd16 0
V8 vdd vdd8 0
VFINE vdd vddfine 0
IB16 vdd ib16 10u
IB8 vdd ib8 10u
IBFINE vdd ibfine 10u

* SOURCE, 300 OHM PER SIDE
VCM cm 0 {vicm}
VD vd 0 dc 0 ac 1
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp inp 300 noisy=0
RSN sn inn 300 noisy=0

* GAIN PINS THROUGH 1 KOHM
VG4 g4s 0 0
VG3 g3s 0 0
VG2 g2s 0 0
VG1 g1s 0 0
VG0 g0s 0 0
RG4 g4s g4 1k
RG3 g3s g3 1k
RG2 g2s g2 1k
RG1 g1s g1 1k
RG0 g0s g0 1k

* STAGES
XG16 vdd16 0 inp inn a1p a1n g4 ib16 pga_gain16
XG8 vdd8 0 a1p a1n a2p a2n g3 ib8 pga_gain8
XFINE vddfine 0 a2p a2n outp outn g2 g1 g0 ibfine pga_fine

* WIRE AND OUTPUT LOADS
CWIP inp 0 {cwire}
CWIN inn 0 {cwire}
CW1P a1p 0 {cwire}
CW1N a1n 0 {cwire}
CW2P a2p 0 {cwire}
CW2N a2n 0 {cwire}
CLP outp 0 {cload}
CLN outn 0 {cload}

.control
set num_threads=1
option reltol=1e-4 method=gear

* 32 CODES AT 1 MHZ
setplot const
let chain = vector(32)
let stage16 = vector(32)
let stage8 = vector(32)
let stagefine = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let vg = vddc*b4
  alter vg4 dc = vg
  let vg = vddc*b3
  alter vg3 dc = vg
  let vg = vddc*b2
  alter vg2 dc = vg
  let vg = vddc*b1
  alter vg1 dc = vg
  let vg = vddc*b0
  alter vg0 dc = vg
  op
  set opplot = $curplot
  ac lin 1 1e6 1e6
  let a_chain = db(v(outp) - v(outn))
  let a_16 = db((v(a1p) - v(a1n))/(v(inp) - v(inn)))
  let a_8 = db((v(a2p) - v(a2n))/(v(a1p) - v(a1n)))
  let a_fine = db((v(outp) - v(outn))/(v(a2p) - v(a2n)))
  set acplot = $curplot
  setplot const
  let chain[code] = real({$acplot}.a_chain)
  let stage16[code] = real({$acplot}.a_16)
  let stage8[code] = real({$acplot}.a_8)
  let stagefine[code] = real({$acplot}.a_fine)
  destroy $acplot
  destroy $opplot
  let code = code + 1
end

* STAGE GAINS
setplot const
let gain16_low_db = stage16[0]
let gain16_high_db = stage16[16]
let gain8_low_db = stage8[0]
let gain8_high_db = stage8[8]
let fine_code0_db = stagefine[0]
let fine_code1_db = stagefine[1]
let fine_code2_db = stagefine[2]
let fine_code3_db = stagefine[3]
let fine_code4_db = stagefine[4]
let fine_code5_db = stagefine[5]
let fine_code6_db = stagefine[6]
let fine_code7_db = stagefine[7]
print gain16_low_db gain16_high_db gain8_low_db gain8_high_db
print fine_code0_db fine_code1_db fine_code2_db fine_code3_db
print fine_code4_db fine_code5_db fine_code6_db fine_code7_db

* STEPS AND CODE ERRORS
let relative = chain - chain[0]
let steps = relative[1,31] - relative[0,30]
let nominal = vector(32)
let code_error = relative - nominal
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let step_error_db = vecmax(abs(steps - 1))
let gain_error_min_db = vecmin(code_error)
let gain_error_max_db = vecmax(code_error)
let code31_error_db = code_error[31]
let gain_code0_db = chain[0]
print step_min_db step_max_db step_error_db
print gain_error_min_db gain_error_max_db code31_error_db gain_code0_db

* OPERATING POINT, CODE 0
alter vg4 dc = 0
alter vg3 dc = 0
alter vg2 dc = 0
alter vg1 dc = 0
alter vg0 dc = 0
op
let idd_code0_a = -(i(v16) + i(v8) + i(vfine))
let headroom_code0_v = v(xg16.csf)
foreach node xg8.csf xfine.csf
  let headroom_code0_v = (headroom_code0_v + v($node) - abs(headroom_code0_v - v($node)))/2
end
let out_cm_code0_v = (v(outp) + v(outn))/2
print idd_code0_a headroom_code0_v out_cm_code0_v

* OPERATING POINT, CODE 31
alter vg4 dc = vddc
alter vg3 dc = vddc
alter vg2 dc = vddc
alter vg1 dc = vddc
alter vg0 dc = vddc
op
let idd_a = -(i(v16) + i(v8) + i(vfine))
let headroom_v = v(xg16.csf)
foreach node xg16.csg xg8.csf xg8.csg xfine.csf xfine.csg2 xfine.csg1 xfine.csg0
  let headroom_v = (headroom_v + v($node) - abs(headroom_v - v($node)))/2
end
let out_cm_v = (v(outp) + v(outn))/2
let a1_cm_v = (v(a1p) + v(a1n))/2
let a2_cm_v = (v(a2p) + v(a2n))/2
let out_offset_v = v(outp) - v(outn)
print idd_a headroom_v out_cm_v a1_cm_v a2_cm_v out_offset_v

* BANDWIDTH, CODE 31
ac dec 40 1e5 2e9
let a_chain = db(v(outp) - v(outn))
meas ac ref_db find a_chain at=1e6
let a_drop = a_chain - ref_db + 3
meas ac bw_hz when a_drop=0 fall=1
meas ac peak_db max a_chain
let peaking_db = peak_db - ref_db
print bw_hz peaking_db

* NOISE AT THE GAIN16 INPUT, CODE 31
* The source resistors are noiseless, so that the figure is gain16's own.
destroy all
noise v(a1p, a1n) vd dec 10 1e6 1e8
setplot noise1
let irn_10meg_v_rthz = inoise_spectrum[10]
print irn_10meg_v_rthz
.endc

.end
