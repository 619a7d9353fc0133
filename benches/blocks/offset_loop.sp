* offset loop block testbench (pga_bias, pga_input_buffer, pga_dcoc)

.include build/xschem/pga_bias.spice
.include build/xschem/pga_input_buffer.spice
.include build/xschem/pga_dcoc.spice

.param sense_cm=2.75   $ output common mode at tt, 2.5 V at slow_cold, 3.1 V at fast_hot
.param gp_shift=0      $ trim gate P against the natural level, 10 turns the trim off
.param g4=1            $ 0 for the OTA's fast mode

* SUPPLY AND BIAS
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VBUF vdd vdd_buf 0
VOTA vdd vdd_ota 0
VBIAS vdd vdd_bias 0
IBIAS vdd ibias dc 10u pwl(0 0 1u 10u)
XBIAS vdd_bias 0 ibias ib_in ib_dcoc ib_g16 ib_g8 ib_fine ib_out ib_det pga_bias
XL16 ib_g16 ib_g16 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=10
XL8 ib_g8 ib_g8 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=10
XLF ib_fine ib_fine 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=10
XLO ib_out ib_out 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=10

* SOURCE, 50 OHM PER SIDE AT 0.9 V
VSP sp 0 dc 0.9 ac 0.5
VSN sn 0 dc 0.9 ac -0.5
RSP sp inp 50
RSN sn inn 50

* INPUT BUFFER AND GAIN16 INPUT LOAD
* The trim gate P is taken from the natural level (GN) plus gp_shift, because without the gain chain
* nothing closes the loop around the integrator.
XBUF vdd_buf 0 inp inn bufp bufn gp_buf gn ib_in pga_input_buffer
CBP bufp 0 0.32p
CBN bufn 0 0.32p
EGP gp_buf 0 vol='min(v(gn)+gp_shift, v(vdd))'

* OTA WITH ITS OUTPUT HELD
VCM cm 0 {sense_cm}
VDIFF sensep cm dc 0
ESENN sensen cm sensep cm -1
VG4 g4 0 {g4*vdd}
XOTA vdd_ota 0 sensep sensen gp_ota gn g4 ib_dcoc pga_dcoc
EHOLD hold 0 xota.diode 0 1
VOUT hold gp_ota 0

.control
set num_threads=1
option reltol=1e-4 method=gear

* OPERATING POINT
op
let out_cm_v = (v(bufp) + v(bufn))/2
let buffer_current_a = i(vbuf)
let ota_bias_current_a = i(vota) + i(vbias)
let trim_level_v = v(gn)
let tail_v = v(xota.tail)
let trim_current_a = @n.xbuf.xm6.nsg13_hv_pmos[ids]
let replica_current_a = @n.xota.xm13.nsg13_hv_pmos[ids]
print out_cm_v buffer_current_a ota_bias_current_a trim_level_v tail_v trim_current_a replica_current_a

* INPUT BUFFER GAIN AND BANDWIDTH
ac dec 40 1e3 1e9
let buffer_db_vec = vdb(bufp, bufn)
meas ac buffer_gain_db find buffer_db_vec at=1e6
let buffer_rel = buffer_db_vec - buffer_gain_db
meas ac buffer_bw_hz when buffer_rel=-3

* INPUT BUFFER NOISE
* The 100 ohm source is removed in quadrature, so the figure is the buffer's own share.
set gain_lin = "$&buffer_gain_db"
noise v(bufp, bufn) vsp lin 1 10e6 10e6 1
setplot noise1
let source_noise = 4*1.380649e-23*(273.15+$temp)*100
let irn_total = onoise_spectrum/10^($gain_lin/20)
let buffer_irn_v_rthz = sqrt(irn_total^2 - source_noise)
print buffer_irn_v_rthz

* OTA TRANSCONDUCTANCE AND LINEAR RANGE
dc vdiff -0.5 0.5 0.005
let vd = v(sensep) - v(sensen)
let iout = -i(vout)
let gm_vec = deriv(iout)/deriv(vd)
meas dc ota_gm_s find gm_vec when vd=0
let gm_rel = gm_vec/ota_gm_s
let inside = vd*(gm_rel ge 0.9)
let ota_linear_range_v = vecmax(inside) - vecmin(inside)
print ota_gm_s ota_linear_range_v
set slow_gm = "$&ota_gm_s"

* the same with G4 low
alterparam g4=0
reset
dc vdiff -0.5 0.5 0.005
let vd = v(sensep) - v(sensen)
let iout = -i(vout)
let gm_vec = deriv(iout)/deriv(vd)
meas dc ota_fast_gm_s find gm_vec when vd=0
let gm_rel = gm_vec/ota_fast_gm_s
let inside = vd*(gm_rel ge 0.9)
let ota_fast_linear_range_v = vecmax(inside) - vecmin(inside)
let ota_fast_gm_ratio = ota_fast_gm_s/$slow_gm
print ota_fast_gm_s ota_fast_linear_range_v ota_fast_gm_ratio
alterparam g4=1
reset

* OTA OUTPUT FLOOR
* The floor is where the output device leaves saturation and the sink current falls by 0.1 uA.
dc vout 0 1.2 0.005
let drop = i(vout)[0] - i(vout)
let shift = v(gp_ota) - v(gn)
meas dc floor_shift_v find shift when drop=1e-7 cross=1
set floor = "$&floor_shift_v"

* TRIM REACH
* The buffer's differential output is shifted with the P trim off (gp_shift large) and with it at the
* OTA floor, and each shift is referred to the input through the buffer gain.
alterparam gp_shift=0
reset
op
let natural_v = v(bufp) - v(bufn)
set natural = "$&natural_v"
alterparam gp_shift=10
reset
op
let reach_off_v = ($natural - v(bufp, bufn))/10^($gain_lin/20)
print reach_off_v
alterparam gp_shift=$floor
reset
op
let reach_on_v = (v(bufp, bufn) - $natural)/10^($gain_lin/20)
print reach_on_v
alterparam gp_shift=0
reset

* POWER-UP
* Only the fixed parts and the GN branch start without the chain, so the N follower's current is timed.
alter vdd dc = 0
alter ibias dc = 0
save all @n.xbuf.xm9.nsg13_hv_pmos[ids]
tran 50n 100u
let in_follower = abs(@n.xbuf.xm9.nsg13_hv_pmos[ids])
let ib_in_current = -i(vbias)
meas tran in_final find in_follower at=99u
let in_ratio = in_follower/in_final
meas tran follower_start_s when in_ratio=0.9 rise=last
print follower_start_s
.endc
.end
