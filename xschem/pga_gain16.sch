v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2240 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -2240 640 0 1 {name=p2 lab=VSS}
C {iopin.sym} -2240 40 0 1 {name=p3 lab=INP}
C {iopin.sym} -2240 80 0 1 {name=p4 lab=INN}
C {iopin.sym} 1060 -160 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1060 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -2240 -310 0 1 {name=p7 lab=G}
C {iopin.sym} -2240 250 0 1 {name=p8 lab=IB}
N -2240 -520 -2040 -520 {lab=VDD}
N -2040 -520 -1700 -520 {lab=VDD}
N -1700 -520 -1360 -520 {lab=VDD}
N -1360 -520 -880 -520 {lab=VDD}
N -880 -520 -560 -520 {lab=VDD}
N -560 -520 -200 -520 {lab=VDD}
N -200 -520 -160 -520 {lab=VDD}
N -160 -520 160 -520 {lab=VDD}
N 160 -520 200 -520 {lab=VDD}
N 200 -520 560 -520 {lab=VDD}
N 560 -520 880 -520 {lab=VDD}
N -2240 640 -2040 640 {lab=VSS}
N -2040 640 -1620 640 {lab=VSS}
N -1620 640 -1300 640 {lab=VSS}
N -1300 640 -880 640 {lab=VSS}
N -880 640 0 640 {lab=VSS}
N 0 640 880 640 {lab=VSS}
T {INPUT PAIRS AND LOADS} -540 -640 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 0 0 0 {name=MIFP l=0.6u w=24.38u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -160 0 -80 0 {lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l1 lab=VSS}
T {k0 = 1.875 units of 13u at 26 uA, gm/Id 12, 5.5 nV/rtHz} -540 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 0 0 1 {name=MIFN l=0.6u w=24.38u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -300 0 1 {name=MLFP l=0.8u w=6.16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 -300 80 -300 {lab=VSS}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=VSS}
T {beta 4.3 dB, L 0.7 holds it at slow_cold
fixed loads at L 0.8 track gain8 and fine} 230 -240 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -300 0 0 {name=MLFN l=0.8u w=6.16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -160 -300 -80 -300 {lab=VSS}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 0 0 1 {name=MIGP l=0.6u w=13u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
N -560 0 -640 0 {lab=VSS}
C {lab_pin.sym} -640 0 0 0 {name=l5 lab=VSS}
T {3 input units} -700 -70 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=MIGN l=0.6u w=13u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
N 560 0 640 0 {lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -300 0 0 {name=MLGP l=0.7u w=2.8u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 0 {name=l7 lab=LGG}
N 560 -300 640 -300 {lab=VSS}
C {lab_pin.sym} 640 -300 0 1 {name=l8 lab=VSS}
T {3 load units} 580 -240 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 -300 0 1 {name=MLGN l=0.7u w=2.8u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -300 0 1 {name=l9 lab=LGG}
N -560 -300 -640 -300 {lab=VSS}
C {lab_pin.sym} -640 -300 0 0 {name=l10 lab=VSS}
N -560 -330 -560 -520 {lab=VDD}
N -200 -300 -200 -520 {lab=VDD}
N -160 -330 -160 -520 {lab=VDD}
N 160 -330 160 -520 {lab=VDD}
N 200 -300 200 -520 {lab=VDD}
N 560 -330 560 -520 {lab=VDD}
N -560 -270 -560 -160 {lab=OUTN}
N -560 -160 -560 -30 {lab=OUTN}
N -160 -270 -160 -160 {lab=OUTN}
N -160 -160 -160 -30 {lab=OUTN}
N -880 -160 -560 -160 {lab=OUTN}
N -560 -160 -160 -160 {lab=OUTN}
C {lab_wire.sym} -720 -160 0 0 {name=l11 lab=OUTN}
N 160 -270 160 -160 {lab=OUTP}
N 160 -160 160 -30 {lab=OUTP}
N 560 -270 560 -160 {lab=OUTP}
N 560 -160 560 -30 {lab=OUTP}
N 160 -160 560 -160 {lab=OUTP}
N 560 -160 880 -160 {lab=OUTP}
N 880 -160 1060 -160 {lab=OUTP}
N -520 0 -200 0 {lab=INP}
C {lab_wire.sym} -340 0 0 0 {name=l12 lab=INP}
N 200 0 520 0 {lab=INN}
C {lab_wire.sym} 380 0 0 0 {name=l13 lab=INN}
N -560 30 -560 360 {lab=CSG}
N 560 30 560 360 {lab=CSG}
N -160 30 -160 80 {lab=CSF}
N 160 30 160 80 {lab=CSF}
T {k0 is set from the simulated stage ranges, so it need not be an integer. The fixed devices are k0 units wide and their tail carries 2 k0 I_u.} -880 700 0 0 0.25 0.25 {}
T {TAILS} -300 170 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 160 0 0 {name=MSWF l=0.6u w=12.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 160 0 0 {name=l14 lab=VDD}
N 0 160 80 160 {lab=VSS}
C {lab_pin.sym} 80 160 0 1 {name=l15 lab=VSS}
T {always on, matches the bit tails} 130 140 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 280 0 0 {name=MTF l=4u w=2u ng=1 m=195 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 280 0 0 {name=l16 lab=NB}
N 0 280 0 310 {lab=VSS}
N 0 310 0 330 {lab=VSS}
C {lab_pin.sym} 0 330 0 0 {name=l17 lab=VSS}
T {97.5 uA, 195 mirror units} 130 260 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 440 0 0 {name=MSWG l=0.6u w=19.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 440 0 0 {name=l18 lab=GTG}
N 0 440 80 440 {lab=VSS}
C {lab_pin.sym} 80 440 0 1 {name=l19 lab=VSS}
T {about 20 mV drop at slow_cold} 130 420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 540 0 0 {name=MTG l=4u w=2u ng=1 m=312 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 540 0 0 {name=l20 lab=NB}
N 0 540 0 570 {lab=VSS}
N 0 570 0 640 {lab=VSS}
T {156 uA} 130 520 0 0 0.20 0.20 {}
N -160 80 0 80 {lab=CSF}
N 0 80 160 80 {lab=CSF}
N 0 80 0 130 {lab=CSF}
C {lab_wire.sym} -80 80 0 0 {name=l21 lab=CSF}
N 0 190 0 250 {lab=TDF}
C {lab_wire.sym} 0 220 0 0 {name=l22 lab=TDF}
N -560 360 0 360 {lab=CSG}
N 0 360 560 360 {lab=CSG}
N 0 360 0 410 {lab=CSG}
C {lab_wire.sym} -280 360 0 0 {name=l23 lab=CSG}
N 0 470 0 510 {lab=TDG}
C {lab_wire.sym} 0 490 0 0 {name=l24 lab=TDG}
T {SOURCES AND BLEEDS} 720 -640 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 0 1 {name=MSGP l=4u w=1u ng=1 m=156 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -420 0 1 {name=l25 lab=PB}
N 880 -420 880 -450 {lab=VDD}
N 880 -450 880 -520 {lab=VDD}
T {78 uA source} 980 -440 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -280 0 1 {name=MSSGP l=0.6u w=3.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l26 lab=GBG}
N 880 -280 800 -280 {lab=VDD}
C {lab_pin.sym} 800 -280 0 0 {name=l27 lab=VDD}
T {switch, on while high} 980 -300 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 1 {name=MBSGP l=0.6u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 80 0 1 {name=l28 lab=GBG}
N 880 80 800 80 {lab=VSS}
C {lab_pin.sym} 800 80 0 0 {name=l29 lab=VSS}
T {switch, on while low} 980 60 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 1 {name=MBCGP l=1u w=78u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 240 0 1 {name=l30 lab=IB}
N 880 240 800 240 {lab=VSS}
C {lab_pin.sym} 800 240 0 0 {name=l31 lab=VSS}
T {cascode, holds the bleed at the diode Vds} 980 220 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 1 {name=MBGP l=4u w=2u ng=1 m=156 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 400 0 1 {name=l32 lab=NB}
N 880 400 880 430 {lab=VSS}
N 880 430 880 640 {lab=VSS}
T {78 uA bleed} 980 380 0 0 0.20 0.20 {}
N 880 -390 880 -310 {lab=PDGP}
C {lab_wire.sym} 880 -350 0 0 {name=l33 lab=PDGP}
N 880 -250 880 -160 {lab=OUTP}
N 880 -160 880 50 {lab=OUTP}
N 880 110 880 210 {lab=BSGP}
C {lab_wire.sym} 880 160 0 0 {name=l34 lab=BSGP}
N 880 270 880 370 {lab=BDGP}
C {lab_wire.sym} 880 320 0 0 {name=l35 lab=BDGP}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -420 0 0 {name=MSGN l=4u w=1u ng=1 m=156 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -420 0 0 {name=l36 lab=PB}
N -880 -420 -880 -450 {lab=VDD}
N -880 -450 -880 -520 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -280 0 0 {name=MSSGN l=0.6u w=3.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -280 0 0 {name=l37 lab=GBG}
N -880 -280 -800 -280 {lab=VDD}
C {lab_pin.sym} -800 -280 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 80 0 0 {name=MBSGN l=0.6u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -920 80 0 0 {name=l39 lab=GBG}
N -880 80 -800 80 {lab=VSS}
C {lab_pin.sym} -800 80 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 240 0 0 {name=MBCGN l=1u w=78u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -920 240 0 0 {name=l41 lab=IB}
N -880 240 -800 240 {lab=VSS}
C {lab_pin.sym} -800 240 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 400 0 0 {name=MBGN l=4u w=2u ng=1 m=156 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -920 400 0 0 {name=l43 lab=NB}
N -880 400 -880 430 {lab=VSS}
N -880 430 -880 640 {lab=VSS}
N -880 -390 -880 -310 {lab=PDGN}
C {lab_wire.sym} -880 -350 0 0 {name=l44 lab=PDGN}
N -880 -250 -880 -160 {lab=OUTN}
N -880 -160 -880 50 {lab=OUTN}
N -880 110 -880 210 {lab=BSGN}
C {lab_wire.sym} -880 160 0 0 {name=l45 lab=BSGN}
N -880 270 -880 370 {lab=BDGN}
C {lab_wire.sym} -880 320 0 0 {name=l46 lab=BDGN}
T {BIT LOGIC} -2140 -640 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2060 -400 0 0 {name=MPG0 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2040 -400 -2040 -430 {lab=VDD}
N -2040 -430 -2040 -520 {lab=VDD}
T {full supply on the gate} -1940 -420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2060 -220 0 0 {name=MNG0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2040 -220 -2040 -190 {lab=VSS}
N -2040 -190 -2040 -140 {lab=VSS}
N -2080 -400 -2100 -400 {lab=G}
N -2100 -400 -2100 -310 {lab=G}
N -2100 -310 -2100 -220 {lab=G}
N -2100 -220 -2080 -220 {lab=G}
N -2240 -310 -2100 -310 {lab=G}
N -2040 -370 -2040 -310 {lab=GBG}
N -2040 -310 -2040 -250 {lab=GBG}
N -2040 -310 -1760 -310 {lab=GBG}
C {lab_wire.sym} -1880 -310 0 0 {name=l47 lab=GBG}
C {sg13g2_pr/sg13_hv_pmos.sym} -1720 -400 0 0 {name=MPG1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1700 -400 -1700 -430 {lab=VDD}
N -1700 -430 -1700 -520 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1720 -220 0 0 {name=MNG1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1700 -220 -1700 -190 {lab=VSS}
N -1700 -190 -1700 -140 {lab=VSS}
N -1740 -400 -1760 -400 {lab=GBG}
N -1760 -400 -1760 -310 {lab=GBG}
N -1760 -310 -1760 -220 {lab=GBG}
N -1760 -220 -1740 -220 {lab=GBG}
N -1700 -370 -1700 -310 {lab=GTG}
N -1700 -310 -1700 -250 {lab=GTG}
N -1700 -310 -1420 -310 {lab=GTG}
C {lab_wire.sym} -1540 -310 0 0 {name=l48 lab=GTG}
C {sg13g2_pr/sg13_hv_pmos.sym} -1380 -400 0 0 {name=MPG2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1360 -400 -1360 -430 {lab=VDD}
N -1360 -430 -1360 -520 {lab=VDD}
T {load gate high} -1260 -420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1380 -220 0 0 {name=MNG2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1360 -220 -1280 -220 {lab=VSS}
C {lab_pin.sym} -1280 -220 0 1 {name=l49 lab=VSS}
N -1360 -190 -1360 -140 {lab=RAIL}
C {lab_pin.sym} -1360 -140 0 0 {name=l50 lab=RAIL}
T {low end on the rail} -1220 -240 0 0 0.20 0.20 {}
N -1400 -400 -1420 -400 {lab=GTG}
N -1420 -400 -1420 -310 {lab=GTG}
N -1420 -310 -1420 -220 {lab=GTG}
N -1420 -220 -1400 -220 {lab=GTG}
N -1360 -370 -1360 -310 {lab=LGG}
N -1360 -310 -1360 -250 {lab=LGG}
N -1360 -310 -1260 -310 {lab=LGG}
C {lab_pin.sym} -1260 -310 0 1 {name=l51 lab=LGG}
N -2080 -140 -2040 -140 {lab=VSS}
N -2040 -140 -1700 -140 {lab=VSS}
C {lab_pin.sym} -2080 -140 0 0 {name=l52 lab=VSS}
T {BIAS} -2140 -80 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2060 320 0 0 {name=MBC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2040 320 -1960 320 {lab=VSS}
C {lab_pin.sym} -1960 320 0 1 {name=l53 lab=VSS}
T {cascode bias, same density as the cascodes} -1910 300 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2060 480 0 0 {name=MBD l=4u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
N -2040 480 -2040 510 {lab=VSS}
N -2040 510 -2040 640 {lab=VSS}
T {10 uA, long L for matching} -1940 460 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 320 0 0 {name=MFC l=1u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1620 320 -1540 320 {lab=VSS}
C {lab_pin.sym} -1540 320 0 1 {name=l54 lab=VSS}
T {cascode} -1490 300 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1640 480 0 0 {name=MFD l=4u w=2u ng=1 m=160 model=sg13_hv_nmos spiceprefix=X}
N -1620 480 -1620 510 {lab=VSS}
N -1620 510 -1620 640 {lab=VSS}
T {feeds the pmos reference, 80 uA, four times the area for matching} -1520 460 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1640 100 0 0 {name=MPD l=4u w=1u ng=1 m=160 model=sg13_hv_pmos spiceprefix=X}
N -1620 100 -1620 70 {lab=VDD}
N -1620 70 -1620 0 {lab=VDD}
T {pmos reference diode} -1520 80 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1320 100 0 0 {name=MRS l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1300 100 -1300 70 {lab=VDD}
N -1300 70 -1300 0 {lab=VDD}
T {0.5 uA} -1200 80 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1320 480 0 0 {name=MRD l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1300 480 -1300 510 {lab=VSS}
N -1300 510 -1300 640 {lab=VSS}
T {off-load rail near 1 V} -1200 460 0 0 0.20 0.20 {}
N -2240 250 -2080 250 {lab=IB}
N -2080 250 -2040 250 {lab=IB}
N -2080 250 -2080 320 {lab=IB}
N -2040 250 -2040 290 {lab=IB}
N -2040 250 -1660 250 {lab=IB}
N -1660 250 -1660 320 {lab=IB}
N -2040 350 -2040 380 {lab=NB}
N -2040 380 -2040 420 {lab=NB}
N -2040 420 -2040 450 {lab=NB}
N -2080 480 -2080 420 {lab=NB}
N -2080 420 -2040 420 {lab=NB}
N -2040 380 -1660 380 {lab=NB}
N -1660 380 -1660 480 {lab=NB}
C {lab_wire.sym} -1840 380 0 0 {name=l55 lab=NB}
N -1620 350 -1620 450 {lab=FD}
C {lab_wire.sym} -1620 400 0 1 {name=l56 lab=FD}
N -1620 130 -1620 160 {lab=PB}
N -1620 160 -1620 200 {lab=PB}
N -1620 200 -1620 290 {lab=PB}
N -1660 100 -1660 160 {lab=PB}
N -1660 160 -1620 160 {lab=PB}
N -1620 200 -1360 200 {lab=PB}
N -1360 200 -1360 100 {lab=PB}
N -1360 100 -1340 100 {lab=PB}
C {lab_wire.sym} -1480 200 0 0 {name=l57 lab=PB}
N -1300 130 -1300 200 {lab=RAIL}
N -1300 200 -1300 420 {lab=RAIL}
N -1300 420 -1300 450 {lab=RAIL}
N -1340 480 -1340 420 {lab=RAIL}
N -1340 420 -1300 420 {lab=RAIL}
N -1300 200 -1200 200 {lab=RAIL}
C {lab_pin.sym} -1200 200 0 1 {name=l58 lab=RAIL}
N -1700 0 -1620 0 {lab=VDD}
N -1620 0 -1300 0 {lab=VDD}
C {lab_pin.sym} -1700 0 0 0 {name=l59 lab=VDD}
