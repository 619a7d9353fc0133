* Input buffer and offset loop for the block testbenches

* The loop senses the buffer's output through a stand-in for the rest of the chain, a gain of 5
* about the chain's output common mode. The inductors close it at DC only, so the trim gates
* settle where the whole chain puts them and carry no signal.
.param sense_cm={vdd - 0.55}

xbias vdd 0 ibias ib_in ib_dcoc ib_g16 ib_g8 ib_fine ib_out ib_det pga_bias
xin vdd 0 inp inn bufp bufn gp gn ib_in pga_input_buffer
xdcoc vdd 0 sensep sensen gp gn g4 ib_dcoc pga_dcoc

esensep closep 0 value={sense_cm + 5*(v(bufp) - v(bufn))}
esensen closen 0 value={sense_cm - 5*(v(bufp) - v(bufn))}
lbreakp closep sensep 1e9
lbreakn closen sensen 1e9
