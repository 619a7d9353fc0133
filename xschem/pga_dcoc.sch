v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=SENSEP}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=SENSEN}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=GP}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=GN}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
T {IB diode} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M2 l=4u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=VSS}
T {tail, 2 uA} 390 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=DIODE}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SENSEP}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=SP}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {100 um2 for 1 mV of pair offset} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=INT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SENSEN}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=SN}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {100 um2 for 1 mV of pair offset} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 150 0 0 {name=R1 w=2e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 120 0 1 {name=l17 lab=SP}
C {lab_pin.sym} 220 180 0 1 {name=l18 lab=TAIL}
T {555 kohm sets Gm near 1.7 uS, 2 um wide for matching} 310 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 150 0 0 {name=R2 w=2e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 120 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 620 180 0 1 {name=l20 lab=TAIL}
T {555 kohm sets Gm near 1.7 uS, 2 um wide for matching} 710 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M5 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l22 lab=DIODE}
C {lab_pin.sym} 220 -170 0 1 {name=l23 lab=DIODE}
C {lab_pin.sym} 220 -200 0 1 {name=l24 lab=VDD}
T {1 uA at 0.4 V overdrive, area for offset} 290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M6 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=DIODE}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=INT}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VDD}
T {1 uA at 0.4 V overdrive, area for offset} 690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1000 -170 0 1 {name=l30 lab=INT}
T {C_I, 20 pF, the dominant pole} 1090 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R3 w=1e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l31 lab=INT}
C {lab_pin.sym} 1000 30 0 1 {name=l32 lab=GP}
T {GP pole near 6 MHz} 1090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1000 230 0 1 {name=l34 lab=GP}
T {1 pF beside the trim gate} 1090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R4 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l35 lab=REPLICA}
C {lab_pin.sym} 1400 30 0 1 {name=l36 lab=NET1}
T {GN filter, 10 x 79 kohm} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=R5 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l37 lab=NET1}
C {lab_pin.sym} 1560 30 0 1 {name=l38 lab=NET2}
C {sg13g2_pr/rhigh.sym} 1720 0 0 0 {name=R6 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l39 lab=NET2}
C {lab_pin.sym} 1720 30 0 1 {name=l40 lab=NET3}
C {sg13g2_pr/rhigh.sym} 1880 0 0 0 {name=R7 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l41 lab=NET3}
C {lab_pin.sym} 1880 30 0 1 {name=l42 lab=NET4}
C {sg13g2_pr/rhigh.sym} 2040 0 0 0 {name=R8 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -30 0 1 {name=l43 lab=NET4}
C {lab_pin.sym} 2040 30 0 1 {name=l44 lab=NET5}
C {sg13g2_pr/rhigh.sym} 2200 0 0 0 {name=R9 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l45 lab=NET5}
C {lab_pin.sym} 2200 30 0 1 {name=l46 lab=NET6}
C {sg13g2_pr/rhigh.sym} 2360 0 0 0 {name=R10 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 -30 0 1 {name=l47 lab=NET6}
C {lab_pin.sym} 2360 30 0 1 {name=l48 lab=NET7}
C {sg13g2_pr/rhigh.sym} 2520 0 0 0 {name=R11 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 1 {name=l49 lab=NET7}
C {lab_pin.sym} 2520 30 0 1 {name=l50 lab=NET8}
C {sg13g2_pr/rhigh.sym} 2680 0 0 0 {name=R12 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 -30 0 1 {name=l51 lab=NET8}
C {lab_pin.sym} 2680 30 0 1 {name=l52 lab=NET9}
C {sg13g2_pr/rhigh.sym} 2840 0 0 0 {name=R13 w=1e-6 l=56e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 -30 0 1 {name=l53 lab=NET9}
C {lab_pin.sym} 2840 30 0 1 {name=l54 lab=GN}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1400 230 0 1 {name=l56 lab=GN}
T {5 pF, GN corner near 30 kHz, filters the replica's noise} 1490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M7 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l58 lab=REPLICA}
C {lab_pin.sym} 1420 -370 0 1 {name=l59 lab=REPLICA}
C {lab_pin.sym} 1420 -400 0 1 {name=l60 lab=VDD}
T {replica of M5 at its balanced 1 uA, so GN carries no loop signal} 1490 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=REPLICA}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=VSS}
T {half the tail, 1 uA} 1490 480 0 0 0.2 0.2 {}
