v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 1090 -400 {lab=VDD}
N -200 200 1040 200 {lab=VSS}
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
N 540 -270 540 -200 {lab=OUTP}
N 540 -200 700 -200 {lab=OUTP}
N 540 -200 540 -160 {lab=OUTP}
N 540 -160 540 -110 {lab=OUTP}
N 540 -80 590 -80 {lab=OUTP}
N 590 -80 590 -160 {lab=OUTP}
N 590 -160 540 -160 {lab=OUTP}
N 440 -80 500 -80 {lab=INP}
N 540 -50 540 20 {lab=DP}
N 540 20 540 40 {lab=DP}
N 480 20 540 20 {lab=DP}
N 480 20 480 70 {lab=DP}
N 480 70 500 70 {lab=DP}
N 540 100 540 200 {lab=VSS}
N 540 70 580 70 {lab=VSS}
N 1040 -330 1040 -400 {lab=VDD}
N 1040 -300 1090 -300 {lab=VDD}
N 1090 -300 1090 -400 {lab=VDD}
N 1040 -270 1040 -200 {lab=OUTN}
N 1040 -200 1200 -200 {lab=OUTN}
N 1040 -200 1040 -160 {lab=OUTN}
N 1040 -160 1040 -110 {lab=OUTN}
N 1040 -80 1090 -80 {lab=OUTN}
N 1090 -80 1090 -160 {lab=OUTN}
N 1090 -160 1040 -160 {lab=OUTN}
N 940 -80 1000 -80 {lab=INN}
N 1040 -50 1040 20 {lab=DN}
N 1040 20 1040 40 {lab=DN}
N 980 20 1040 20 {lab=DN}
N 980 20 980 70 {lab=DN}
N 980 70 1000 70 {lab=DN}
N 1040 100 1040 200 {lab=VSS}
N 1040 70 1080 70 {lab=VSS}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 440 -80 0 1 {name=p3 lab=INP}
C {iopin.sym} 940 -80 0 1 {name=p4 lab=INN}
C {iopin.sym} 700 -200 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1200 -200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -200 20 0 1 {name=p7 lab=IB}
T {BIAS MIRROR} 0 -460 0 0 0.3 0.3 {}
T {CURRENT SOURCES} 480 -460 0 0 0.3 0.3 {}
T {FOLLOWERS} 360 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 100 0 1 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IB terminates here,
long L for matching} -100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=MN2 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 300 -100 0 0 {name=l1 lab=PB}
T {20 uA into the
PMOS diode} 370 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 1 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of the sources} 100 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -300 0 0 {name=MP2 l=1u w=10u ng=2 m=15 model=sg13_hv_pmos spiceprefix=X}
T {300 uA, Vdsat near 0.25 V} 610 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -300 0 0 {name=MP3 l=1u w=10u ng=2 m=15 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -300 0 0 {name=l2 lab=PB}
T {300 uA, Vdsat near 0.25 V} 1110 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -80 0 0 {name=MS1 l=0.4u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm 3.2 mS at 300 uA, body in own n-well} 610 -110 0 0 0.2 0.2 {}
T {L 0.4 um, L 0.6 um peaks 0.6 dB from 1 kohm} 610 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -80 0 0 {name=MS2 l=0.4u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm 3.2 mS at 300 uA, body in own n-well} 1110 -110 0 0 0.2 0.2 {}
T {L 0.4 um, L 0.6 um peaks 0.6 dB from 1 kohm} 1110 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 70 0 0 {name=MD1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l3 lab=VSS}
T {drain diode, 1.10 to 1.26 V at 340 uA,
keeps the follower under 3.0 V} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 70 0 0 {name=MD2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 70 0 1 {name=l4 lab=VSS}
T {drain diode, 1.10 to 1.26 V at 340 uA,
keeps the follower under 3.0 V} 1100 50 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 20 0 0 {name=l7 lab=DP}
C {lab_wire.sym} 980 20 0 0 {name=l8 lab=DN}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=MP4 l=1u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
N 900 -330 900 -400 {lab=VDD}
N 900 -300 940 -300 {lab=VDD}
N 940 -300 940 -400 {lab=VDD}
C {lab_pin.sym} 860 -300 0 0 {name=l5 lab=PB}
N 900 -270 900 -230 {lab=DP}
C {lab_pin.sym} 900 -230 0 1 {name=l6 lab=DP}
T {40 uA holds the diode on
when the follower cuts off} 910 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -300 0 0 {name=MP5 l=1u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1280 -330 1280 -360 {lab=VDD}
C {lab_pin.sym} 1280 -360 0 1 {name=l9 lab=VDD}
N 1280 -300 1320 -300 {lab=VDD}
C {lab_pin.sym} 1320 -300 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1240 -300 0 0 {name=l11 lab=PB}
N 1280 -270 1280 -230 {lab=DN}
C {lab_pin.sym} 1280 -230 0 1 {name=l12 lab=DN}
T {40 uA holds the diode on
when the follower cuts off} 1290 -260 0 0 0.2 0.2 {}
