* Receive-baseband PGA, top level

* CORE
* The offset loop's sense inputs are ports of the core, so that the stability
* testbench can break the loop at both of them at once. The top ties them to the
* outputs. IB_DET feeds the AGC's detector and is left open in pga.
.subckt pga_core VDD VSS INP INN OUTP OUTN G4 G3 G2 G1 G0 IBIAS SENSEP SENSEN IB_DET

* bias
xbias VDD VSS IBIAS ib_in ib_dcoc ib_g16 ib_g8 ib_fine ib_out IB_DET pga_bias

* input buffer and offset loop
xin VDD VSS INP INN bufp bufn gp gn ib_in pga_input_buffer
xdcoc VDD VSS SENSEP SENSEN gp gn G4 ib_dcoc pga_dcoc

* gain stages
xg16 VDD VSS bufp bufn g16p g16n G4 ib_g16 pga_gain16
xg8 VDD VSS g16p g16n g8p g8n G3 ib_g8 pga_gain8
xfine VDD VSS g8p g8n finep finen G2 G1 G0 ib_fine pga_fine

* output buffer
xout VDD VSS finep finen OUTP OUTN ib_out pga_output_buffer

* wire loads
* Estimates for routing between blocks: 0.2 fF/um of metal 2 to 3 over the block
* spacing of the floorplan (about 100 um between blocks, 300 um to the loop and
* from the bias block).
* The fine stage's extracted layout holds only the wiring inside it, so every estimate stays.
cw_bufp bufp VSS 20f
cw_bufn bufn VSS 20f
cw_g16p g16p VSS 20f
cw_g16n g16n VSS 20f
cw_g8p g8p VSS 20f
cw_g8n g8n VSS 20f
cw_finep finep VSS 20f
cw_finen finen VSS 20f
cw_gp gp VSS 60f
cw_gn gn VSS 60f
cw_sensep SENSEP VSS 60f
cw_sensen SENSEN VSS 60f
cw_ib_in ib_in VSS 60f
cw_ib_dcoc ib_dcoc VSS 60f
cw_ib_g16 ib_g16 VSS 60f
cw_ib_g8 ib_g8 VSS 60f
cw_ib_fine ib_fine VSS 60f
cw_ib_out ib_out VSS 60f
cw_ib_det IB_DET VSS 60f
.ends pga_core

* TOP
.subckt pga VDD VSS INP INN OUTP OUTN G4 G3 G2 G1 G0 IBIAS
xcore VDD VSS INP INN OUTP OUTN G4 G3 G2 G1 G0 IBIAS OUTP OUTN ib_det pga_core
.ends pga
