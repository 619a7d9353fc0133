v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -260 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -260 -240 0 0 {name=p3 lab=INP}
C {iopin.sym} -260 -210 0 0 {name=p4 lab=INN}
C {iopin.sym} -260 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -260 -150 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -260 -120 0 0 {name=p7 lab=IB}
T {BIAS MIRROR} 60 -40 0 0 0.3 0.3 {}
T {CURRENT SOURCES} 440 -40 0 0 0.3 0.3 {}
T {FOLLOWERS} 440 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 80 400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l4 lab=VSS}
T {IB terminates here, long L for matching} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN2
l=2u
w=4u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 280 400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l8 lab=VSS}
T {20 uA into the PMOS diode} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MP1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=VDD}
T {unit of the sources} 240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MP2
l=1u
w=10u
ng=2
m=15
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VDD}
T {300 uA, Vdsat near 0.25 V} 440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MP3
l=1u
w=10u
ng=2
m=15
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 820 100 0 1 {name=l20 lab=VDD}
T {300 uA, Vdsat near 0.25 V} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MS1
l=0.4u
w=300u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 520 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=OUTP}
T {gm 3.2 mS at 300 uA, body in own n-well} 440 460 0 0 0.2 0.2 {}
T {L 0.4 um, L 0.6 um peaks 0.6 dB from 1 kohm} 440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MS2
l=0.4u
w=300u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=OUTN}
T {gm 3.2 mS at 300 uA, body in own n-well} 740 460 0 0 0.2 0.2 {}
T {L 0.4 um, L 0.6 um peaks 0.6 dB from 1 kohm} 740 490 0 0 0.2 0.2 {}
