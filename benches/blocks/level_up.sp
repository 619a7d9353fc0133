* pga_level_up block testbench

.include build/xschem/pga_level_up.spice

.param cwire=50f   $ gain stage's bit wiring
.csparam vddc={vdd}
.csparam vdddc={vddd}

* SUPPLIES
VDD vdd 0 {vdd}
VDUT vdd vdd_dut 0
VDDD vddd 0 {vddd}
VDUTD vddd vddd_dut 0

* DATA DRIVER
* The source goes high at 10 ns and low at 60 ns, so A falls and then rises, 50 ns apart as at 20 MHz.
VS s 0 pulse(0 {vddd} 10n 1n 1n 49n 200n)
RS s in 1k
XDRV a_drv in vddd 0 sg13g2_inv_1
VA a_drv a 0

* DEVICE UNDER TEST
XDUT vdd_dut vddd_dut 0 a y pga_level_up

* GAIN PIN
* The pin resistance leads to the gain stage's bit inverter, which drives the next inverter of the bit logic.
RPIN y g 1k
CW g 0 {cwire}
XPB gb g vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1
XNB gb g 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XPT gt gb vdd vdd sg13_hv_pmos w=2u l=0.6u ng=1 m=1
XNT gt gb 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1

.control
set num_threads=1
option reltol=1e-4 method=gear
save v(a) v(g) v(xdut.q) v(xdut.qb) v(xdut.ai) v(xdut.ab) v(xdut.at) i(vdut) i(vdutd) i(va)
tran 10p 110n

* DELAYS, A TO THE GAIN PIN
let a_half = vdddc/2
let g_half = vddc/2
meas tran fall_delay trig v(a) val=a_half fall=1 targ v(g) val=g_half fall=1
meas tran rise_delay trig v(a) val=a_half rise=1 targ v(g) val=g_half rise=1
let fall_delay_ns = fall_delay*1e9
let rise_delay_ns = rise_delay*1e9

* LEVELS AND STATIC CURRENT
* Each window closes a state, 35 to 48 ns after its edge, where only leakage is left.
meas tran pin_low avg v(g) from=45n to=58n
meas tran pin_high avg v(g) from=95n to=108n
meas tran idd_low avg i(vdut) from=45n to=58n
meas tran idd_high avg i(vdut) from=95n to=108n
meas tran iddd_low avg i(vdutd) from=45n to=58n
meas tran iddd_high avg i(vdutd) from=95n to=108n
let pin_low_v = pin_low
let pin_high_drop_v = vddc - pin_high

* LATCH NODES BEYOND THE RAILS
meas tran q_min min v(xdut.q)
meas tran qb_min min v(xdut.qb)
meas tran q_max max v(xdut.q)
meas tran qb_max max v(xdut.qb)
let latch_under_v = -min(q_min, qb_min)
let latch_over_v = max(q_max, qb_max) - vddc

* VDDD NODES BEYOND THE RAILS
meas tran ai_min min v(xdut.ai)
meas tran ab_min min v(xdut.ab)
meas tran at_min min v(xdut.at)
meas tran ai_max max v(xdut.ai)
meas tran ab_max max v(xdut.ab)
meas tran at_max max v(xdut.at)
let vddd_under_v = -min(ai_min, min(ab_min, at_min))
let vddd_over_v = max(ai_max, max(ab_max, at_max)) - vdddc

* CHARGE PER TRANSITION
meas tran qdd_fall integ i(vdut) from=5n to=45n
meas tran qdd_rise integ i(vdut) from=55n to=95n
meas tran qddd_fall integ i(vdutd) from=5n to=45n
meas tran qddd_rise integ i(vdutd) from=55n to=95n
let qdd_fall_fc = qdd_fall*1e15
let qdd_rise_fc = qdd_rise*1e15
let qddd_fall_fc = qddd_fall*1e15
let qddd_rise_fc = qddd_rise*1e15
meas tran qa_rise integ i(va) from=55n to=95n
let qa_rise_fc = qa_rise*1e15

echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"
echo "pin_low_v = $&pin_low_v"
echo "pin_high_drop_v = $&pin_high_drop_v"
echo "latch_under_v = $&latch_under_v"
echo "latch_over_v = $&latch_over_v"
echo "vddd_under_v = $&vddd_under_v"
echo "vddd_over_v = $&vddd_over_v"
echo "idd_high_a = $&idd_high"
echo "idd_low_a = $&idd_low"
echo "iddd_high_a = $&iddd_high"
echo "iddd_low_a = $&iddd_low"
echo "qdd_rise_fc = $&qdd_rise_fc"
echo "qdd_fall_fc = $&qdd_fall_fc"
echo "qddd_rise_fc = $&qddd_rise_fc"
echo "qddd_fall_fc = $&qddd_fall_fc"
echo "qa_rise_fc = $&qa_rise_fc"
.endc
.end
