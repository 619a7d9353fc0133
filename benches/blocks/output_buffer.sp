* pga_output_buffer block testbench

.include build/xschem/pga_output_buffer.spice

.param amp=0.1       $ differential peak at the source, transient
.param cload=2.05p   $ 2 pF pin load, 20 fF of wire, the offset loop's sense input

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VDUT vdd vdd_dut 0
IB vdd ib 10u

* INPUT COMMON MODE
* An NMOS diode with its body at VSS, like the fine stage's loads, sets the common mode and follows the
* corners: 1.91 V at tt, 1.60 V at slow_cold, 1.51 V at slow_hot and 2.24 V at fast_hot.
XREP vdd vdd rep 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1
IREP rep 0 30u
ECM cm 0 rep 0 1

* SOURCE, 1 KOHM PER SIDE
VSP sp cm dc 0 ac 0.5 sin(0 {amp/2} 10e6)
VSN sn cm dc 0 ac -0.5 sin(0 {-amp/2} 10e6)
RSP sp inp_r 1k
RSN sn inn_r 1k
VIP inp_r inp 0
VIN inn_r inn 0

* DEVICE UNDER TEST AND LOAD
XDUT vdd_dut 0 inp inn outp outn ib pga_output_buffer
CLP outp 0 {cload}
CLN outn 0 {cload}

.control
set num_threads=1
option reltol=1e-4 method=gear noinit

* OPERATING POINT
op
let vin_cm = v(cm)
let vout_cm = (v(outp) + v(outn))/2
let headroom = v(vdd) - vout_cm
let idd = i(vdut)
print vin_cm vout_cm headroom idd

* SMALL SIGNAL
ac dec 40 1e3 1e9
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db_vec = vdb(outp, outn)
meas ac gain_db find gain_db_vec at=1e6
let gain_lin = db(gain)
meas ac gain_pin_db find gain_lin at=1e6
meas ac gain_max_db max gain_db_vec
let peaking_db = gain_max_db - gain_db
let g3 = gain_db - 3
meas ac bw_hz when gain_db_vec=g3 fall=1
let cin_vec = imag(i(vip)/v(inp))/(2*pi*frequency)
meas ac cin_f find cin_vec at=10e6
print peaking_db

* COMPRESSION AT 10 MHZ
* The fundamental is taken by a DFT over the last three periods, on a uniform resample.
setplot const
let fin = 10e6
let amplitudes = 0.05*1.25^vector(20)
let outputs = 0*amplitudes
let k = 0
while k < length(amplitudes)
  let a = amplitudes[k]
  alterparam amp = $&a
  reset
  tran 0.2n 800n 500n
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let phase = 2*pi*fin*time
  let fundamental = 2*sqrt(mean(vd*cos(phase))^2 + mean(vd*sin(phase))^2)
  set measured = "$&fundamental"
  setplot const
  let outputs[k] = $measured
  let k = k + 1
end
let ratio_db = db(outputs/amplitudes) - db(outputs[0]/amplitudes[0])
print amplitudes outputs ratio_db

* 1 DB POINT
let found = 0
let k = 1
while k < length(amplitudes)
  if found = 0
    if ratio_db[k] < -1
      let fraction = (-1 - ratio_db[k-1])/(ratio_db[k] - ratio_db[k-1])
      let op1db_v = outputs[k-1] + fraction*(outputs[k] - outputs[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  print op1db_v
else
  echo "op1db_v not reached, gain within 1 dB up to the largest input"
end
.endc
.end
