v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 1570 -400 {lab=VDD}
N -200 200 1240 200 {lab=VSS}
N -200 20 100 20 {lab=IB}
N 100 20 100 70 {lab=IB}
N 100 20 180 20 {lab=IB}
N 180 20 180 100 {lab=IB}
N 140 100 180 100 {lab=IB}
N 180 100 260 100 {lab=IB}
N 100 130 100 200 {lab=VSS}
N 100 100 50 100 {lab=VSS}
N 50 100 50 200 {lab=VSS}
N 300 130 300 200 {lab=VSS}
N 300 100 350 100 {lab=VSS}
N 350 100 350 200 {lab=VSS}
N 300 70 300 -240 {lab=PB}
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
N 820 -330 820 -400 {lab=VDD}
N 820 -300 870 -300 {lab=VDD}
N 870 -300 870 -400 {lab=VDD}
N 720 -300 780 -300 {lab=GP}
N 540 -270 540 -200 {lab=OUTP}
N 820 -270 820 -200 {lab=OUTP}
N 540 -200 820 -200 {lab=OUTP}
N 820 -200 960 -200 {lab=OUTP}
N 540 -200 540 -160 {lab=OUTP}
N 540 -160 540 -110 {lab=OUTP}
N 540 -80 590 -80 {lab=OUTP}
N 590 -80 590 -160 {lab=OUTP}
N 590 -160 540 -160 {lab=OUTP}
N 440 -80 500 -80 {lab=INP}
N 540 -50 540 200 {lab=VSS}
N 1240 -330 1240 -400 {lab=VDD}
N 1240 -300 1290 -300 {lab=VDD}
N 1290 -300 1290 -400 {lab=VDD}
N 1520 -330 1520 -400 {lab=VDD}
N 1520 -300 1570 -300 {lab=VDD}
N 1570 -300 1570 -400 {lab=VDD}
N 1420 -300 1480 -300 {lab=GN}
N 1240 -270 1240 -200 {lab=OUTN}
N 1520 -270 1520 -200 {lab=OUTN}
N 1240 -200 1520 -200 {lab=OUTN}
N 1520 -200 1660 -200 {lab=OUTN}
N 1240 -200 1240 -160 {lab=OUTN}
N 1240 -160 1240 -110 {lab=OUTN}
N 1240 -80 1290 -80 {lab=OUTN}
N 1290 -80 1290 -160 {lab=OUTN}
N 1290 -160 1240 -160 {lab=OUTN}
N 1140 -80 1200 -80 {lab=INN}
N 1240 -50 1240 200 {lab=VSS}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 440 -80 0 1 {name=p3 lab=INP}
C {iopin.sym} 1140 -80 0 1 {name=p4 lab=INN}
C {iopin.sym} 960 -200 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1660 -200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 720 -300 0 1 {name=p7 lab=GP}
C {iopin.sym} 1420 -300 0 1 {name=p8 lab=GN}
C {iopin.sym} -200 20 0 1 {name=p9 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 100 0 1 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
T {IB diode} -60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=M2 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -100 0 0 {name=l1 lab=PB}
T {copy of M1} 370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 1 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.5 V overdrive keeps
the fixed part quiet} 100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=M4 l=2u w=4u ng=1 m=13 model=sg13_hv_pmos spiceprefix=X}
T {fixed part, 13 x 10 uA,
65% of the follower} 610 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -300 0 0 {name=M5 l=2u w=4u ng=1 m=13 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -300 0 0 {name=l2 lab=PB}
T {fixed part, 13 x 10 uA,
65% of the follower} 1310 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M6 l=1.1u w=25.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim part, 76 uA at the natural
level, 28 um2 so that its gate
holds GP back by under 5 mV} 890 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M7 l=1.1u w=25.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {trim part on GN, as M6} 1590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -80 0 0 {name=M8 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, 200 uA, W for noise
and 1.83 V output at tt} 610 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -80 0 0 {name=M9 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, 200 uA, W for noise
and 1.83 V output at tt} 1310 -90 0 0 0.2 0.2 {}
