v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=IB_IN}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=IB_DCOC}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=IB_G16}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=IB_G8}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=IB_FINE}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=IB_OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode, long L for matching} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {copy of M1} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M3 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
T {0.4 V overdrive, long L for output resistance} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M4 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=IB_IN}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=VDD}
T {copy of M3, 10 uA} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M5 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=IB_DCOC}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=VDD}
T {copy of M3, 10 uA} 790 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M6 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1020 -70 0 1 {name=l23 lab=IB_G16}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 lab=VDD}
T {copy of M3, 10 uA} 1090 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M7 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=IB_G8}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VDD}
T {copy of M3, 10 uA} 490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=M8 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=IB_FINE}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=VDD}
T {copy of M3, 10 uA} 790 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M9 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1020 130 0 1 {name=l35 lab=IB_OUT}
C {lab_pin.sym} 1020 100 0 1 {name=l36 lab=VDD}
T {copy of M3, 10 uA} 1090 80 0 0 0.2 0.2 {}
