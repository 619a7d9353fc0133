v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 1790 -400 {lab=VDD}
N -200 100 350 100 {lab=VSS}
N -200 -80 100 -80 {lab=IBIAS}
N 100 -80 100 -30 {lab=IBIAS}
N 100 -80 180 -80 {lab=IBIAS}
N 180 -80 180 0 {lab=IBIAS}
N 140 0 180 0 {lab=IBIAS}
N 180 0 260 0 {lab=IBIAS}
N 100 30 100 100 {lab=VSS}
N 100 0 50 0 {lab=VSS}
N 50 0 50 100 {lab=VSS}
N 300 30 300 100 {lab=VSS}
N 300 0 350 0 {lab=VSS}
N 350 0 350 100 {lab=VSS}
N 300 -30 300 -240 {lab=PB}
N 300 -240 300 -270 {lab=PB}
N 300 -240 380 -240 {lab=PB}
N 380 -240 380 -300 {lab=PB}
N 340 -300 380 -300 {lab=PB}
N 380 -300 500 -300 {lab=PB}
N 300 -330 300 -400 {lab=VDD}
N 300 -300 250 -300 {lab=VDD}
N 250 -300 250 -400 {lab=VDD}
N 540 -330 540 -400 {lab=VDD}
N 540 -300 590 -300 {lab=VDD}
N 590 -300 590 -400 {lab=VDD}
N 540 -270 540 -200 {lab=IB_IN}
N 740 -330 740 -400 {lab=VDD}
N 740 -300 790 -300 {lab=VDD}
N 790 -300 790 -400 {lab=VDD}
N 740 -270 740 -200 {lab=IB_DCOC}
N 940 -330 940 -400 {lab=VDD}
N 940 -300 990 -300 {lab=VDD}
N 990 -300 990 -400 {lab=VDD}
N 940 -270 940 -200 {lab=IB_G16}
N 1140 -330 1140 -400 {lab=VDD}
N 1140 -300 1190 -300 {lab=VDD}
N 1190 -300 1190 -400 {lab=VDD}
N 1140 -270 1140 -200 {lab=IB_G8}
N 1340 -330 1340 -400 {lab=VDD}
N 1340 -300 1390 -300 {lab=VDD}
N 1390 -300 1390 -400 {lab=VDD}
N 1340 -270 1340 -200 {lab=IB_FINE}
N 1540 -330 1540 -400 {lab=VDD}
N 1540 -300 1590 -300 {lab=VDD}
N 1590 -300 1590 -400 {lab=VDD}
N 1540 -270 1540 -200 {lab=IB_OUT}
N 1740 -330 1740 -400 {lab=VDD}
N 1740 -300 1790 -300 {lab=VDD}
N 1790 -300 1790 -400 {lab=VDD}
N 1740 -270 1740 -200 {lab=IB_DET}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 100 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=IBIAS}
C {iopin.sym} 540 -200 0 0 {name=p4 lab=IB_IN}
C {iopin.sym} 740 -200 0 0 {name=p5 lab=IB_DCOC}
C {iopin.sym} 940 -200 0 0 {name=p6 lab=IB_G16}
C {iopin.sym} 1140 -200 0 0 {name=p7 lab=IB_G8}
C {iopin.sym} 1340 -200 0 0 {name=p8 lab=IB_FINE}
C {iopin.sym} 1540 -200 0 0 {name=p9 lab=IB_OUT}
C {iopin.sym} 1740 -200 0 0 {name=p10 lab=IB_DET}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 0 0 1 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
T {input diode, long L for matching} -180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M2 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -130 0 0 {name=l1 lab=PB}
T {copy of M1} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 1 {name=M3 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.4 V overdrive, long L
for output resistance} 100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M4 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of M3, 10 uA} 530 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -300 0 0 {name=M5 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l2 lab=PB}
T {copy of M3, 10 uA} 730 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -300 0 0 {name=M6 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -300 0 0 {name=l3 lab=PB}
T {copy of M3, 10 uA} 930 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -300 0 0 {name=M7 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -300 0 0 {name=l4 lab=PB}
T {copy of M3, 10 uA} 1130 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -300 0 0 {name=M8 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -300 0 0 {name=l5 lab=PB}
T {copy of M3, 10 uA} 1330 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -300 0 0 {name=M9 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -300 0 0 {name=l6 lab=PB}
T {copy of M3, 10 uA} 1530 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -300 0 0 {name=M10 l=4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -300 0 0 {name=l7 lab=PB}
T {copy of M3, 10 uA to the detector} 1730 -170 0 0 0.2 0.2 {}
