v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -250 0 1 {name=p2 lab=VDDD}
C {iopin.sym} -200 170 0 1 {name=p3 lab=VSS}
C {iopin.sym} -200 0 0 1 {name=p4 lab=A}
C {iopin.sym} 1660 -50 0 0 {name=p5 lab=Y}
N -200 -400 1540 -400 {lab=VDD}
N -200 -250 660 -250 {lab=VDDD}
N -200 170 1540 170 {lab=VSS}
N 20 -130 20 -250 {lab=VDDD}
N 20 -100 60 -100 {lab=VDDD}
N 60 -100 60 -250 {lab=VDDD}
N 20 130 20 170 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 60 100 60 170 {lab=VSS}
N -60 -100 -60 0 {lab=A}
N -60 0 -60 100 {lab=A}
N -60 -100 -20 -100 {lab=A}
N -60 100 -20 100 {lab=A}
N 20 -70 20 0 {lab=AI}
N 20 0 20 70 {lab=AI}
N -200 0 -60 0 {lab=A}
N 20 0 240 0 {lab=AI}
N 320 -130 320 -250 {lab=VDDD}
N 320 -100 360 -100 {lab=VDDD}
N 360 -100 360 -250 {lab=VDDD}
N 320 130 320 170 {lab=VSS}
N 320 100 360 100 {lab=VSS}
N 360 100 360 170 {lab=VSS}
N 240 -100 240 0 {lab=AI}
N 240 0 240 100 {lab=AI}
N 240 -100 280 -100 {lab=AI}
N 240 100 280 100 {lab=AI}
N 320 -70 320 0 {lab=AT}
N 320 0 320 70 {lab=AT}
N 320 0 400 0 {lab=AT}
N 620 -130 620 -250 {lab=VDDD}
N 620 -100 660 -100 {lab=VDDD}
N 660 -100 660 -250 {lab=VDDD}
N 620 130 620 170 {lab=VSS}
N 620 100 660 100 {lab=VSS}
N 660 100 660 170 {lab=VSS}
N 540 -100 540 0 {lab=A}
N 540 0 540 100 {lab=A}
N 540 -100 580 -100 {lab=A}
N 540 100 580 100 {lab=A}
N 620 -70 620 0 {lab=AB}
N 620 0 620 70 {lab=AB}
N 620 0 900 0 {lab=AB}
N 900 0 900 100 {lab=AB}
N 900 100 940 100 {lab=AB}
N 980 -330 980 -400 {lab=VDD}
N 980 -300 940 -300 {lab=VDD}
N 940 -300 940 -400 {lab=VDD}
N 1180 -330 1180 -400 {lab=VDD}
N 1180 -300 1220 -300 {lab=VDD}
N 1220 -300 1220 -400 {lab=VDD}
N 980 -270 980 -200 {lab=Q}
N 980 -200 980 70 {lab=Q}
N 980 -200 1140 -200 {lab=Q}
N 1140 -200 1140 -300 {lab=Q}
N 1180 -270 1180 -220 {lab=QB}
N 1180 -220 1180 -50 {lab=QB}
N 1180 -50 1180 70 {lab=QB}
N 1020 -220 1180 -220 {lab=QB}
N 1020 -220 1020 -300 {lab=QB}
N 980 130 980 170 {lab=VSS}
N 980 100 1020 100 {lab=VSS}
N 1020 100 1020 170 {lab=VSS}
N 1180 130 1180 170 {lab=VSS}
N 1180 100 1220 100 {lab=VSS}
N 1220 100 1220 170 {lab=VSS}
N 1180 -50 1420 -50 {lab=QB}
N 1420 -150 1420 -50 {lab=QB}
N 1420 -50 1420 50 {lab=QB}
N 1420 -150 1460 -150 {lab=QB}
N 1420 50 1460 50 {lab=QB}
N 1500 -180 1500 -400 {lab=VDD}
N 1500 -150 1540 -150 {lab=VDD}
N 1540 -150 1540 -400 {lab=VDD}
N 1500 80 1500 170 {lab=VSS}
N 1500 50 1540 50 {lab=VSS}
N 1540 50 1540 170 {lab=VSS}
N 1500 -120 1500 -50 {lab=Y}
N 1500 -50 1500 20 {lab=Y}
N 1500 -50 1660 -50 {lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPI l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 130 0 0 0 {name=l6 lab=AI}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPT l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNT l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 1 {name=l1 lab=AT}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNB l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l2 lab=A}
C {lab_wire.sym} 760 0 0 0 {name=l7 lab=AB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 1 {name=MP1 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -300 0 0 {name=MP2 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 980 -100 0 0 {name=l3 lab=Q}
C {lab_wire.sym} 1300 -50 0 0 {name=l4 lab=QB}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=MN1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 100 0 0 {name=MN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 100 0 0 {name=l5 lab=AT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -150 0 0 {name=MPO l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 50 0 0 {name=MNO l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {COMPLEMENT ON VDDD} -180 -350 0 0 0.35 0.35 {}
T {LATCH ON VDD} 880 -500 0 0 0.35 0.35 {}
T {OUTPUT} 1400 -500 0 0 0.35 0.35 {}
T {as sg13g2_inv_1} 80 -230 0 0 0.2 0.2 {}
T {as sg13g2_inv_1} 80 190 0 0 0.2 0.2 {}
T {fast rise,
MN2 turns on at once} 380 -230 0 0 0.2 0.2 {}
T {weak, so MN2 lets go
only once MN1 has
flipped the latch} 380 190 0 0 0.2 0.2 {}
T {fast rise,
MN1 turns on at once} 680 -230 0 0 0.2 0.2 {}
T {weak, so MN1 lets go
only once MN2 has
flipped the latch} 680 190 0 0 0.2 0.2 {}
T {weak, so that 1.08 V on
the NMOS flips it, full
supply on the gate} 700 -370 0 0 0.2 0.2 {}
T {copy of MP1} 1240 -320 0 0 0.2 0.2 {}
T {1.08 V of gate drive at slow_cold,
3.6 times the 1.1 um at which
the latch just flips at slow_cold_high,
L 0.6 um for VDD on the drain} 940 190 0 0 0.2 0.2 {}
T {copy of MN1} 1240 110 0 0 0.2 0.2 {}
T {as the gain stages'
bit inverters} 1560 -190 0 0 0.2 0.2 {}
