v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -520 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=GP}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=GN}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB diode} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M2 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {copy of M1} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
T {0.5 V overdrive keeps the fixed part quiet} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M4 l=2u w=4u ng=1 m=13 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=VDD}
T {fixed part, 13 x 10 uA, 65% of the follower} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M5 l=2u w=4u ng=1 m=13 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=VDD}
T {fixed part, 13 x 10 uA, 65% of the follower} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M6 l=1.1u w=25.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=GP}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=VDD}
T {trim part, 76 uA at the natural level, 28 um2 so that its gate holds GP back by under 5 mV} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M7 l=1.1u w=25.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=VDD}
T {trim part on GN, as M6} 890 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M8 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 380 100 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 420 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l32 lab=OUTP}
T {follower, 200 uA, W for noise and 1.83 V output at tt} 490 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=M9 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 820 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l36 lab=OUTN}
T {follower, 200 uA, W for noise and 1.83 V output at tt} 890 80 0 0 0.2 0.2 {}
