* Receive-baseband PGA with its AGC loop

* The logic runs in Icarus behind d_cosim. Its model, agc_logic, comes from the
* testbench, since only the testbench knows where the compiled RTL lies.
.subckt pga_agc VDD VDDD VSS INP INN OUTP OUTN IBIAS CLK RST_N AGC_EN
+ MAN4 MAN3 MAN2 MAN1 MAN0 CODE4 CODE3 CODE2 CODE1 CODE0

* PGA AND DETECTOR
xcore VDD VSS INP INN OUTP OUTN g4 g3 g2 g1 g0 IBIAS OUTP OUTN ib_det pga_core
xdetector VDD VDDD VSS OUTP OUTN clr hi lo ib_det pga_detector

* GAIN PINS
* Each code bit reaches its gain pin through a level shifter and 1 kohm of pin resistance.
xup4 VDD VDDD VSS CODE4 up4 pga_level_up
xup3 VDD VDDD VSS CODE3 up3 pga_level_up
xup2 VDD VDDD VSS CODE2 up2 pga_level_up
xup1 VDD VDDD VSS CODE1 up1 pga_level_up
xup0 VDD VDDD VSS CODE0 up0 pga_level_up
xr4 up4 g4 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
xr3 up3 g3 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
xr2 up2 g2 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
xr1 up1 g1 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0
xr0 up0 g0 VSS rppd w=1e-6 l=3.6e-6 m=1 b=0

* LOGIC INPUTS
* Every digital net passes two standard-cell inverters on VDDD at transistor level
* between a pin or an analog block and the bridges.
xclk_a clk_b CLK VDDD VSS sg13g2_inv_1
xclk_b clk_c clk_b VDDD VSS sg13g2_inv_1
xrst_a rst_b RST_N VDDD VSS sg13g2_inv_1
xrst_b rst_c rst_b VDDD VSS sg13g2_inv_1
xen_a en_b AGC_EN VDDD VSS sg13g2_inv_1
xen_b en_c en_b VDDD VSS sg13g2_inv_1
xman4_a man4_b MAN4 VDDD VSS sg13g2_inv_1
xman4_b man4_c man4_b VDDD VSS sg13g2_inv_1
xman3_a man3_b MAN3 VDDD VSS sg13g2_inv_1
xman3_b man3_c man3_b VDDD VSS sg13g2_inv_1
xman2_a man2_b MAN2 VDDD VSS sg13g2_inv_1
xman2_b man2_c man2_b VDDD VSS sg13g2_inv_1
xman1_a man1_b MAN1 VDDD VSS sg13g2_inv_1
xman1_b man1_c man1_b VDDD VSS sg13g2_inv_1
xman0_a man0_b MAN0 VDDD VSS sg13g2_inv_1
xman0_b man0_c man0_b VDDD VSS sg13g2_inv_1
xhi_a hi_b hi VDDD VSS sg13g2_inv_1
xhi_b hi_c hi_b VDDD VSS sg13g2_inv_1
xlo_a lo_b lo VDDD VSS sg13g2_inv_1
xlo_b lo_c lo_b VDDD VSS sg13g2_inv_1

* LOGIC
* The bridges switch at VDDD/2 with no band between their levels, since a band
* would put unknown states on the clock and count each edge twice.
abridge_in [clk_c rst_c en_c man4_c man3_c man2_c man1_c man0_c hi_c lo_c]
+ [clk_d rst_d en_d man4_d man3_d man2_d man1_d man0_d hi_d lo_d] agc_to_digital
alogic [clk_d rst_d en_d man4_d man3_d man2_d man1_d man0_d hi_d lo_d]
+ [clr_d code4_d code3_d code2_d code1_d code0_d] agc_logic
abridge_out [clr_d code4_d code3_d code2_d code1_d code0_d]
+ [clr_a code4_a code3_a code2_a code1_a code0_a] agc_to_analog
.model agc_to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model agc_to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* LOGIC OUTPUTS
xclr_a clr_b clr_a VDDD VSS sg13g2_inv_1
xclr_b clr clr_b VDDD VSS sg13g2_inv_1
xcode4_a code4_b code4_a VDDD VSS sg13g2_inv_1
xcode4_b CODE4 code4_b VDDD VSS sg13g2_inv_1
xcode3_a code3_b code3_a VDDD VSS sg13g2_inv_1
xcode3_b CODE3 code3_b VDDD VSS sg13g2_inv_1
xcode2_a code2_b code2_a VDDD VSS sg13g2_inv_1
xcode2_b CODE2 code2_b VDDD VSS sg13g2_inv_1
xcode1_a code1_b code1_a VDDD VSS sg13g2_inv_1
xcode1_b CODE1 code1_b VDDD VSS sg13g2_inv_1
xcode0_a code0_b code0_a VDDD VSS sg13g2_inv_1
xcode0_b CODE0 code0_b VDDD VSS sg13g2_inv_1
.ends pga_agc
