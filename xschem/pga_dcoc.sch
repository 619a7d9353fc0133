v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -640 2370 -640 {lab=VDD}
N -240 360 2370 360 {lab=VSS}
N 420 -590 420 -640 {lab=VDD}
N 420 -560 370 -560 {lab=VDD}
N 370 -560 370 -640 {lab=VDD}
N 940 -590 940 -640 {lab=VDD}
N 940 -560 990 -560 {lab=VDD}
N 990 -560 990 -640 {lab=VDD}
N 460 -560 500 -560 {lab=DIODE}
N 500 -560 900 -560 {lab=DIODE}
N 420 -530 420 -480 {lab=DIODE}
N 420 -480 420 -430 {lab=DIODE}
N 420 -480 500 -480 {lab=DIODE}
N 500 -480 500 -560 {lab=DIODE}
N 940 -530 940 -480 {lab=INT}
N 940 -480 940 -430 {lab=INT}
N -240 -400 380 -400 {lab=SENSEP}
N -240 -330 880 -330 {lab=SENSEN}
N 880 -330 880 -400 {lab=SENSEN}
N 880 -400 900 -400 {lab=SENSEN}
N 420 -400 470 -400 {lab=VSS}
N 940 -400 990 -400 {lab=VSS}
N 420 -370 420 -310 {lab=SP}
N 940 -370 940 -310 {lab=SN}
N 420 -250 420 -220 {lab=DP}
N 420 -220 420 -190 {lab=DP}
N 940 -250 940 -220 {lab=DN}
N 940 -220 940 -190 {lab=DN}
N 640 -190 640 -220 {lab=DP}
N 640 -220 420 -220 {lab=DP}
N 760 -190 760 -220 {lab=DN}
N 760 -220 940 -220 {lab=DN}
N 680 -160 700 -160 {lab=FAST}
N 700 -160 720 -160 {lab=FAST}
N 700 -160 700 -100 {lab=FAST}
N 640 -160 590 -160 {lab=VSS}
N 760 -160 810 -160 {lab=VSS}
N 420 -130 420 -60 {lab=TAIL}
N 940 -130 940 -60 {lab=TAIL}
N 640 -130 640 -60 {lab=TAIL}
N 760 -130 760 -60 {lab=TAIL}
N 420 -60 580 -60 {lab=TAIL}
N 580 -60 640 -60 {lab=TAIL}
N 640 -60 760 -60 {lab=TAIL}
N 760 -60 820 -60 {lab=TAIL}
N 820 -60 940 -60 {lab=TAIL}
N 580 170 580 -60 {lab=TAIL}
N 820 30 820 -60 {lab=TAIL}
N 820 90 820 170 {lab=TAILX}
N -240 140 300 140 {lab=IB}
N 300 140 300 170 {lab=IB}
N 300 140 380 140 {lab=IB}
N 380 140 380 200 {lab=IB}
N 340 200 380 200 {lab=IB}
N 380 200 540 200 {lab=IB}
N 300 230 300 360 {lab=VSS}
N 300 200 250 200 {lab=VSS}
N 250 200 250 360 {lab=VSS}
N 580 230 580 360 {lab=VSS}
N 580 200 630 200 {lab=VSS}
N 630 200 630 360 {lab=VSS}
N 820 230 820 360 {lab=VSS}
N 820 200 870 200 {lab=VSS}
N 820 60 870 60 {lab=VSS}
N 870 60 870 200 {lab=VSS}
N 870 200 870 360 {lab=VSS}
N -240 -150 40 -150 {lab=G4}
N 40 -220 40 -150 {lab=G4}
N 40 -150 40 -80 {lab=G4}
N 40 -220 80 -220 {lab=G4}
N 40 -80 80 -80 {lab=G4}
N 120 -190 120 -150 {lab=FAST}
N 120 -150 120 -110 {lab=FAST}
N 120 -150 200 -150 {lab=FAST}
N 120 -250 120 -280 {lab=VDD}
N 120 -220 170 -220 {lab=VDD}
N 170 -220 170 -280 {lab=VDD}
N 170 -280 120 -280 {lab=VDD}
N 120 -50 120 -20 {lab=VSS}
N 120 -80 170 -80 {lab=VSS}
N 170 -80 170 -20 {lab=VSS}
N 170 -20 120 -20 {lab=VSS}
N 940 -480 1340 -480 {lab=INT}
N 1340 -480 1450 -480 {lab=INT}
N 1340 -480 1340 -450 {lab=INT}
N 1340 -390 1340 -220 {lab=GN}
N 1510 -480 1620 -480 {lab=GP}
N 1620 -480 1760 -480 {lab=GP}
N 1620 -480 1620 -450 {lab=GP}
N 1620 -390 1620 -220 {lab=GN}
N 1340 -220 1620 -220 {lab=GN}
N 1620 -220 1860 -220 {lab=GN}
N 1860 -220 2000 -220 {lab=GN}
N 2000 -220 2100 -220 {lab=GN}
N 1860 -420 1860 -640 {lab=VDD}
N 1860 -360 1860 -220 {lab=GN}
N 2000 -480 2000 -420 {lab=REPLICA}
N 2000 -360 2000 -220 {lab=GN}
N 2000 -480 2320 -480 {lab=REPLICA}
N 2320 -590 2320 -640 {lab=VDD}
N 2320 -560 2370 -560 {lab=VDD}
N 2370 -560 2370 -640 {lab=VDD}
N 2280 -560 2260 -560 {lab=REPLICA}
N 2260 -560 2260 -500 {lab=REPLICA}
N 2260 -500 2320 -500 {lab=REPLICA}
N 2320 -530 2320 -500 {lab=REPLICA}
N 2320 -500 2320 -480 {lab=REPLICA}
N 2320 -480 2320 170 {lab=REPLICA}
N 2320 230 2320 360 {lab=VSS}
N 2320 200 2370 200 {lab=VSS}
N 2370 200 2370 360 {lab=VSS}
C {iopin.sym} -240 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -240 -400 0 1 {name=p3 lab=SENSEP}
C {iopin.sym} -240 -330 0 1 {name=p4 lab=SENSEN}
C {iopin.sym} 1760 -480 0 0 {name=p5 lab=GP}
C {iopin.sym} 2100 -220 0 0 {name=p6 lab=GN}
C {iopin.sym} -240 -150 0 1 {name=p7 lab=G4}
C {iopin.sym} -240 140 0 1 {name=p8 lab=IB}
T {PAIR AND MIRROR} 300 -720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -560 0 1 {name=M5 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 490 -480 0 0 {name=l1 lab=DIODE}
T {1 uA at 0.4 V overdrive, 3 uA at 0.75 V
while G4 is low, area for offset} 1050 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -560 0 0 {name=M6 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1120 -480 0 0 {name=l2 lab=INT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -400 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 420 -350 0 0 {name=l4 lab=SP}
T {100 um2 for 1 mV of pair offset} 1050 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -400 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 990 -400 0 1 {name=l5 lab=VSS}
C {lab_wire.sym} 940 -350 0 0 {name=l6 lab=SN}
C {sg13g2_pr/rhigh.sym} 420 -280 0 0 {name=R1 w=2e-6 l=240e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 540 -220 0 0 {name=l7 lab=DP}
T {167 kohm, always in} 1050 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 -280 0 0 {name=R2 w=2e-6 l=240e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 880 -220 0 0 {name=l8 lab=DN}
C {sg13g2_pr/rhigh.sym} 420 -160 0 0 {name=R3 w=2e-6 l=560e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 520 -60 0 0 {name=l9 lab=TAIL}
T {389 kohm, bypassed while G4 is low} 1050 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 -160 0 0 {name=R4 w=2e-6 l=560e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {555 kohm at G4 high give 1.3 uS, not 1/R,
because the pair's body effect scales the
degeneration. 2 um wide for matching.} 1050 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -160 0 1 {name=M7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -100 0 0 {name=l10 lab=FAST}
C {lab_pin.sym} 590 -160 0 0 {name=l11 lab=VSS}
T {bypass, 1.4 kohm against 389 kohm} 580 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -160 0 0 {name=M8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 810 -160 0 1 {name=l12 lab=VSS}
T {TAIL} 240 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 1 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
T {IB diode, 1 uA units} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 200 0 0 {name=M2 l=4u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {2 uA, always on} 650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M9 l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l13 lab=IB}
T {4 uA more while G4 is low,
gate stays on IB} 900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 60 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l14 lab=FAST}
C {lab_wire.sym} 820 130 0 0 {name=l15 lab=TAILX}
T {drain switch} 900 50 0 0 0.2 0.2 {}
T {While G4 is low the tail is three times larger
and the degeneration 0.3 of its length, so Gm
is three times higher while I_tail R_s, which
sets the linear range, stays near its value.} 1050 40 0 0 0.2 0.2 {}
T {MODE} -60 -300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=M11 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 200 -150 0 1 {name=l17 lab=FAST}
T {FAST is high while G4 is low} 220 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -80 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -20 0 0 {name=l18 lab=VSS}
T {full supply on the gate} 220 -90 0 0 0.2 0.2 {}
T {INTEGRATOR AND GP FILTER} 1300 -720 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -420 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=3 spiceprefix=X}
T {C_I, 15 pF, returned to GN so
that the trims start balanced} 1300 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1480 -480 3 1 {name=R5 w=2e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {5 kohm, GP pole near 8 MHz} 1420 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 -420 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF, so R5 adds little noise at 10 MHz.
C_I and C2 make the 20 pF of the
dominant pole.} 1580 -190 0 0 0.2 0.2 {}
T {GN REFERENCE} 1840 -720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -560 0 0 {name=M13 l=18u w=7u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 2140 -480 0 0 {name=l19 lab=REPLICA}
T {24 copies of M5 at 24 times its
current, the natural level at 9 kohm} 2400 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=M14 l=4u w=1u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=l20 lab=IB}
T {25 uA, slews C_GN by 1.2 V
in about 2 us} 2400 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 -390 0 0 {name=R6 w=1e-6 l=18.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {26 kohm} 2140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -390 2 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=8 spiceprefix=X}
T {C_GN, 40 pF, twice C_I and C2} 1880 -560 0 0 0.2 0.2 {}
T {The OTA current returns through C_I into GN.
GN stays low-impedance up to about 1 MHz, so
unequal trim gains at an input offset leave
the loop's phase alone.} 1300 -100 0 0 0.2 0.2 {}
