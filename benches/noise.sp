PGA input-referred noise at 10 MHz, code 31
.include spice/pga.spice
.include benches/frame.spice
.include benches/codes.spice

* One differential source for .noise, split around the input common mode;
* the two 50 ohm resistors of the frame are the source's noise.
vdd vdd 0 {vdd}
vdiff d 0 dc 0 ac 1
vcm cm 0 {vicm}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 ibias pga

.control
set num_threads=1
alterparam code = 31
reset
noise v(outp,outn) vdiff lin 1 10e6 10e6
setplot noise1
let irn_v_rthz = inoise_spectrum
let onoise_v_rthz = onoise_spectrum
echo "irn_v_rthz = $&irn_v_rthz"
echo "onoise_v_rthz = $&onoise_v_rthz"

* spectrum for the datasheet; a swept noise run leaves its integrated plot
* current, so its density curves are the plot before it
noise v(outp,outn) vdiff dec 10 1e3 1e9
setplot noise2
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
