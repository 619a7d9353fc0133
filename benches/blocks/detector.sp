* pga_detector block testbench

.include build/xschem/pga_detector.spice

.param mode=0        $ 0 for the slow ramps, 1 for the tone bursts
.param f=10e6        $ burst tone
.param a_lp=0.25     $ burst crests, each threshold and polarity
.param a_ln=0.25
.param a_hp=0.40
.param a_hn=0.40
.param ramp_lo=0.15  $ slow ramp, fast up to ramp_lo and then slowly to ramp_hi
.param ramp_hi=0.55
.param t_ramp=6u
.param t_seg=220n    $ one burst segment: CLR, one crest, read-out
.param t_clr=50n     $ one clock cycle at 20 MHz

.func local(t) = t - floor(t/{t_seg})*{t_seg}
.func segment(t) = floor(t/{t_seg})

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDUT vdd vdd_dut 0
VDDD vddd 0 {vddd}
VDDUT vddd vddd_dut 0
IB vdd ib 10u

* OUTPUT COMMON MODE
* A replica of the output buffer follows the corners: an NMOS diode like the fine stage's loads
* for its input, and a twentieth of its PMOS follower, body at source, at the same current density.
* It gives 2.64 V at tt, 2.45 V at slow_cold, 2.25 V at slow_hot and 2.84 V at fast_hot.
XREP vdd vdd rep 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
IREP rep 0 30u
IFOL vdd fol 15u
XFOL fold rep fol fol sg13_hv_pmos w=15u l=0.4u ng=1 m=1
XFOLD fold fold 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
ECM cm 0 fol 0 1

* STIMULUS
* The slow ramps rise to ramp_hi in each polarity in turn, with a CLR between them. A burst
* segment clears the latches and then sends one half-wave crest of one polarity, so that each
* polarity's threshold is found on its own; near its crest the half-wave is the tone exactly.
BRAMP ramp 0 v = (time < 0.4u) ? 0 : (time < 0.5u) ? {ramp_lo}*(time-0.4u)/0.1u
+ : (time < 0.5u+{t_ramp}) ? {ramp_lo}+({ramp_hi}-{ramp_lo})*(time-0.5u)/{t_ramp}
+ : (time < 0.6u+{t_ramp}) ? {ramp_hi}*(0.6u+{t_ramp}-time)/0.1u
+ : (time < 0.8u+{t_ramp}) ? 0
+ : (time < 0.9u+{t_ramp}) ? -{ramp_lo}*(time-0.8u-{t_ramp})/0.1u
+ : (time < 0.9u+2*{t_ramp}) ? -{ramp_lo}-({ramp_hi}-{ramp_lo})*(time-0.9u-{t_ramp})/{t_ramp}
+ : -{ramp_hi}
BBURST burst 0 v = (segment(time) == 0 ? {a_lp} : segment(time) == 1 ? -{a_ln}
+ : segment(time) == 2 ? {a_hp} : segment(time) == 3 ? -{a_hn} : 0)
+ * max(0, sin(2*pi*{f}*(local(time) - 80n)))
+ * ((local(time) > 80n) && (local(time) < 80n + 1/{f}) ? 1 : 0)
BVD vdb 0 v = {mode} == 0 ? v(ramp) : v(burst)
VDAC vd vdb dc 0 ac 1

* SOURCE, 300 OHM AND 2 PF PER SIDE
ESP sp cm vd 0 0.5
ESN sn cm vd 0 -0.5
RSP sp inp_s 300
RSN sn inn_s 300
CLP inp_s 0 2p
CLN inn_s 0 2p
VAP inp_s inp 0
VAN inn_s inn 0

* CLR THROUGH A LOGIC INVERTER
* The first pulse clears the power-up state, the ramps get one between polarities, and every
* burst segment starts with one.
VCLRR clrr 0 pwl(0 {vddd} 10n {vddd} 10.5n 0 60n 0 60.5n {vddd} {0.65u+t_ramp} {vddd}
+ {0.65u+t_ramp+0.5n} 0 {0.7u+t_ramp} 0 {0.7u+t_ramp+0.5n} {vddd})
VCLRS clrs 0 pulse({vddd} 0 10n 0.5n 0.5n {t_clr} {t_seg})
BCLRB clrb 0 v = {mode} == 0 ? v(clrr) : v(clrs)
XCLR clr clrb vddd 0 sg13g2_inv_1

* DEVICE UNDER TEST AND LOGIC LOADS
XDUT vdd_dut vddd_dut 0 inp inn clr hi lo ib pga_detector
XLH hib hi vddd 0 sg13g2_inv_1
XLL lob lo vddd 0 sg13g2_inv_1

.control
set num_threads=1
option reltol=1e-4 method=gear
save inp inn hi lo vddd vdut#branch vddut#branch vap#branch van#branch

* PIN CAPACITANCE AT 10 MHZ
op
let halfvec = v(vddd)/2
set half = "$&halfvec"
ac lin 1 10e6 10e6
let cinp_f = real(imag(i(vap)/v(inp))/(2*pi*real(frequency)))
let cinn_f = real(imag(i(van)/v(inn))/(2*pi*real(frequency)))
let cin_f = cinp_f
if cinn_f > cin_f
  let cin_f = cinn_f
end
print cinp_f cinn_f cin_f

* SLOW RAMPS
* A transient that stops early is run again with shorter steps, and a second stop voids the run.
reset
tran 2n 13u 0 5n
let t_end = time[length(time) - 1]
if t_end < 12.99u
  reset
  tran 1n 13u 0 2n
  let t_end = time[length(time) - 1]
end
if t_end < 12.99u
  echo "Error: the transient stopped at $&t_end s"
  let stop_here = missing_vector
end
let vdiff = v(inp) - v(inn)
meas tran t_hp when v(hi)=$half rise=1 from=0.2u
meas tran t_lp when v(lo)=$half rise=1 from=0.2u
meas tran t_hn when v(hi)=$half rise=1 from=6.9u
meas tran t_ln when v(lo)=$half rise=1 from=6.9u
meas tran s_hp find vdiff at=t_hp
meas tran s_lp find vdiff at=t_lp
meas tran s_hn find vdiff at=t_hn
meas tran s_ln find vdiff at=t_ln
meas tran idd_a avg i(vdut) from=0.15u to=0.35u
meas tran iddd_a avg i(vddut) from=0.15u to=0.35u
meas tran idd_ramp_a max i(vdut) from=0.4u to=13u
let vhi_slow_pos_v = s_hp
let vlo_slow_pos_v = s_lp
let vhi_slow_neg_v = -s_hn
let vlo_slow_neg_v = -s_ln
let vhi_slow_v = vhi_slow_pos_v
if vhi_slow_neg_v < vhi_slow_v
  let vhi_slow_v = vhi_slow_neg_v
end
let vlo_slow_v = vlo_slow_pos_v
if vlo_slow_neg_v < vlo_slow_v
  let vlo_slow_v = vlo_slow_neg_v
end
print idd_a iddd_a idd_ramp_a
print vhi_slow_pos_v vhi_slow_neg_v vlo_slow_pos_v vlo_slow_neg_v vhi_slow_v vlo_slow_v
set slow = ( "$&vlo_slow_pos_v" "$&vlo_slow_neg_v" "$&vhi_slow_pos_v" "$&vhi_slow_neg_v" )

* TONE BURSTS AT 10 MHZ
* Each threshold is bisected between 0.95 and 1.25 times its slow value, to 0.2 %.
setplot const
let slow = vector(4)
let slow[0] = $slow[1]
let slow[1] = $slow[2]
let slow[2] = $slow[3]
let slow[3] = $slow[4]
let low = 0.95*slow
let high = 1.25*slow
let outcome = vector(4)
alterparam mode = 1
let k = 0
while k < 7
  let trial = (low + high)/2
  let a0 = trial[0]
  let a1 = trial[1]
  let a2 = trial[2]
  let a3 = trial[3]
  alterparam a_lp = $&a0
  alterparam a_ln = $&a1
  alterparam a_hp = $&a2
  alterparam a_hn = $&a3
  reset
  tran 0.5n 880n 0 1n
  let t_end = time[length(time) - 1]
  if t_end < 879n
    reset
    tran 0.5n 880n 0 0.25n
    let t_end = time[length(time) - 1]
  end
  if t_end < 879n
    echo "Error: the transient stopped at $&t_end s"
    let stop_here = missing_vector
  end
  linearize v(lo) v(hi)
  let o0 = v(lo)[430]
  let o1 = v(lo)[870]
  let o2 = v(hi)[1310]
  let o3 = v(hi)[1750]
  set read = ( "$&o0" "$&o1" "$&o2" "$&o3" )
  setplot const
  let outcome[0] = $read[1]
  let outcome[1] = $read[2]
  let outcome[2] = $read[3]
  let outcome[3] = $read[4]
  let j = 0
  while j < 4
    if outcome[j] > $half
      let high[j] = trial[j]
    else
      let low[j] = trial[j]
    end
    let j = j + 1
  end
  let k = k + 1
end
let tone = (low + high)/2
let vlo_pos_v = tone[0]
let vlo_neg_v = tone[1]
let vhi_pos_v = tone[2]
let vhi_neg_v = tone[3]
let vhi_v = vhi_pos_v
if vhi_neg_v < vhi_v
  let vhi_v = vhi_neg_v
end
let vlo_v = vlo_pos_v
if vlo_neg_v < vlo_v
  let vlo_v = vlo_neg_v
end
let ratio_pos_db = 20*log10(vhi_pos_v/vlo_pos_v)
let ratio_neg_db = 20*log10(vhi_neg_v/vlo_neg_v)
let ratio_nominal_db = 20*log10(0.40/0.25)
let ratio_db = ratio_pos_db
if abs(ratio_neg_db - ratio_nominal_db) > abs(ratio_pos_db - ratio_nominal_db)
  let ratio_db = ratio_neg_db
end
let ratio_slow_pos_db = 20*log10(slow[2]/slow[0])
let ratio_slow_neg_db = 20*log10(slow[3]/slow[1])
let ratio_slow_db = ratio_slow_pos_db
if abs(ratio_slow_neg_db - ratio_nominal_db) > abs(ratio_slow_pos_db - ratio_nominal_db)
  let ratio_slow_db = ratio_slow_neg_db
end
let nominal = vector(4)
let nominal[0] = 0.25
let nominal[1] = 0.25
let nominal[2] = 0.40
let nominal[3] = 0.40
let level_db = 20*log10(tone/nominal)
let level_slow_db = 20*log10(slow/nominal)
let levels = vector(8)
let levels[0] = level_db[0]
let levels[1] = level_db[1]
let levels[2] = level_db[2]
let levels[3] = level_db[3]
let levels[4] = level_slow_db[0]
let levels[5] = level_slow_db[1]
let levels[6] = level_slow_db[2]
let levels[7] = level_slow_db[3]
let level_max_db = vecmax(levels)
let level_min_db = vecmin(levels)
print vhi_pos_v vhi_neg_v vlo_pos_v vlo_neg_v vhi_v vlo_v
print ratio_pos_db ratio_neg_db ratio_db ratio_slow_pos_db ratio_slow_neg_db ratio_slow_db
print level_max_db level_min_db

* DELAY AT 10 MHZ
* Crests 20 % above each slow threshold. The delay runs from the slow threshold's crossing at
* the pins to the latch output's crossing of half the logic supply.
let over = 1.2*slow
let a0 = over[0]
let a1 = over[1]
let a2 = over[2]
let a3 = over[3]
alterparam a_lp = $&a0
alterparam a_ln = $&a1
alterparam a_hp = $&a2
alterparam a_hn = $&a3
let c0 = slow[0]
let c1 = -slow[1]
let c2 = slow[2]
let c3 = -slow[3]
reset
tran 0.5n 880n 0 1n
let t_end = time[length(time) - 1]
if t_end < 879n
  reset
  tran 0.5n 880n 0 0.25n
  let t_end = time[length(time) - 1]
end
if t_end < 879n
  echo "Error: the transient stopped at $&t_end s"
  let stop_here = missing_vector
end
let vdiff = v(inp) - v(inn)
meas tran x0 when vdiff=$&c0 rise=1 from=0
meas tran x1 when vdiff=$&c1 fall=1 from=220n
meas tran x2 when vdiff=$&c2 rise=1 from=440n
meas tran x3 when vdiff=$&c3 fall=1 from=660n
meas tran y0 when v(lo)=$half rise=1 from=0
meas tran y1 when v(lo)=$half rise=1 from=220n
meas tran y2 when v(hi)=$half rise=1 from=440n
meas tran y3 when v(hi)=$half rise=1 from=660n
meas tran idd_max_a max i(vdut)
meas tran hi_set_v find v(hi) at=655n
meas tran lo_clear_v find v(lo) at=270n
let delays = vector(4)
let delays[0] = 1e9*(y0 - x0)
let delays[1] = 1e9*(y1 - x1)
let delays[2] = 1e9*(y2 - x2)
let delays[3] = 1e9*(y3 - x3)
let delay_lo_ns = vecmax(delays[0,1])
let delay_hi_ns = vecmax(delays[2,3])
let delay_ns = vecmax(delays)
print delay_lo_ns delay_hi_ns delay_ns idd_max_a hi_set_v lo_clear_v
.endc
.end
