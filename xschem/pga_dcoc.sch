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
C {iopin.sym} -200 -360 0 0 {name=p7 lab=G4}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=IB}
T {PAIR AND MIRROR} 0 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M5 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=DIODE}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=DIODE}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VDD}
T {1 uA at 0.4 V overdrive, 3 uA at 0.75 V while G4 is low, area for offset} 290 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M6 l=18u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l6 lab=DIODE}
C {lab_pin.sym} 620 -370 0 1 {name=l7 lab=INT}
C {lab_pin.sym} 620 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M3 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=DIODE}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=SENSEP}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=SP}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSS}
T {100 um2 for 1 mV of pair offset} 290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M4 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l13 lab=INT}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=SENSEN}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=SN}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 220 -20 0 0 {name=R1 w=2e-6 l=240e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -50 0 1 {name=l17 lab=SP}
C {lab_pin.sym} 220 10 0 1 {name=l18 lab=DP}
T {167 kohm, always in} 310 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 -20 0 0 {name=R2 w=2e-6 l=240e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -50 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 620 10 0 1 {name=l20 lab=DN}
C {sg13g2_pr/rhigh.sym} 220 140 0 0 {name=R3 w=2e-6 l=560e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 110 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 220 170 0 1 {name=l22 lab=TAIL}
T {389 kohm, bypassed while G4 is low} 310 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 140 0 0 {name=R4 w=2e-6 l=560e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 110 0 1 {name=l23 lab=DN}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=TAIL}
T {555 kohm at G4 high give 1.3 uS, not 1/R, because the pair's body effect scales the degeneration. 2 um wide for matching.} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 140 0 0 {name=M7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 980 140 0 0 {name=l26 lab=FAST}
C {lab_pin.sym} 1020 170 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1020 140 0 1 {name=l28 lab=VSS}
T {bypass, 1.4 kohm against 389 kohm} 1090 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 140 0 0 {name=M8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 1380 140 0 0 {name=l30 lab=FAST}
C {lab_pin.sym} 1420 170 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1420 140 0 1 {name=l32 lab=VSS}
T {TAIL} 0 320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M1 l=4u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=IB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {IB diode, 1 uA units} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M2 l=4u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VSS}
T {2 uA, always on} 490 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M9 l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=TAILX}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
T {4 uA more while G4 is low, gate stays on IB} 890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 780 560 0 0 {name=l46 lab=FAST}
C {lab_pin.sym} 820 590 0 1 {name=l47 lab=TAILX}
C {lab_pin.sym} 820 560 0 1 {name=l48 lab=VSS}
T {drain switch} 890 540 0 0 0.2 0.2 {}
T {While G4 is low the tail is three times larger and the degeneration 0.3 of its length, so Gm is three times higher while I_tail R_s, which sets the linear range, stays near its value.} 0 640 0 0 0.2 0.2 {}
T {MODE} 0 720 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M11 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=G4}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=FAST}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=VDD}
T {FAST is high while G4 is low} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=FAST}
C {lab_pin.sym} -20 960 0 0 {name=l54 lab=G4}
C {lab_pin.sym} 20 990 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l56 lab=VSS}
T {full supply on the gate} 90 940 0 0 0.2 0.2 {}
T {INTEGRATOR AND GP FILTER} 1800 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 1 {name=l57 lab=INT}
C {lab_pin.sym} 1800 -370 0 1 {name=l58 lab=GN}
T {C_I, 15 pF, returned to GN so that the trims start balanced} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -200 0 0 {name=R5 w=2e-6 l=7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l59 lab=INT}
C {lab_pin.sym} 1800 -170 0 1 {name=l60 lab=GP}
T {5 kohm, GP pole near 8 MHz} 1890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l61 lab=GP}
C {lab_pin.sym} 1800 30 0 1 {name=l62 lab=GN}
T {5 pF, so R5 adds little noise at 10 MHz. C_I and C2 make the 20 pF of the dominant pole.} 1890 -20 0 0 0.2 0.2 {}
T {GN REFERENCE} 1800 320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=M13 l=18u w=7u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l64 lab=REPLICA}
C {lab_pin.sym} 1820 430 0 1 {name=l65 lab=REPLICA}
C {lab_pin.sym} 1820 400 0 1 {name=l66 lab=VDD}
T {24 copies of M5 at 24 times its current, the natural level at 9 kohm} 1890 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 560 0 0 {name=M14 l=4u w=1u ng=1 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l67 lab=REPLICA}
C {lab_pin.sym} 1780 560 0 0 {name=l68 lab=IB}
C {lab_pin.sym} 1820 590 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 560 0 1 {name=l70 lab=VSS}
T {25 uA, slews C_GN by 1.2 V in about 2 us} 1890 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 720 0 0 {name=R6 w=1e-6 l=18.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 690 0 1 {name=l71 lab=REPLICA}
C {lab_pin.sym} 1800 750 0 1 {name=l72 lab=GN}
T {26 kohm} 1890 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 880 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1800 850 0 1 {name=l73 lab=GN}
C {lab_pin.sym} 1800 910 0 1 {name=l74 lab=VDD}
T {C_GN, 40 pF, twice C_I and C2} 1890 860 0 0 0.2 0.2 {}
T {The OTA current returns through C_I into GN. GN stays low-impedance up to about 1 MHz, so unequal trim gains at an input offset leave the loop's phase alone.} 1800 960 0 0 0.2 0.2 {}
