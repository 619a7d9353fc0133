v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=INP}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=INN}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -600 0 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 40 0 0 {name=p7 lab=G}
C {iopin.sym} -600 80 0 0 {name=p8 lab=IB}
T {INPUT PAIRS AND LOADS} -40 -80 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIFP l=0.6u w=26.36u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CSF}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {k0 = 11.462 units of 2.3u at 6.5 uA, gm/Id 10, light load on gain16} 110 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MIFN l=0.6u w=26.36u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=CSF}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MLFP l=0.6u w=4.58u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 1280 0 0 1 {name=l12 lab=VSS}
T {beta 6 dB by width, L as the inputs} 1370 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MLFN l=0.6u w=4.58u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MIGP l=0.6u w=2.3u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=CSG}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=VSS}
T {7 input units} 110 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=MIGN l=0.6u w=2.3u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 820 180 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 860 210 0 1 {name=l23 lab=CSG}
C {lab_pin.sym} 860 180 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 180 0 0 {name=MLGP l=0.6u w=0.4u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1240 180 0 0 {name=l26 lab=LGG}
C {lab_pin.sym} 1280 210 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1280 180 0 1 {name=l28 lab=VSS}
T {7 load units} 1370 160 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 180 0 0 {name=MLGN l=0.6u w=0.4u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2080 180 0 0 {name=l30 lab=LGG}
C {lab_pin.sym} 2120 210 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 2120 180 0 1 {name=l32 lab=VSS}
T {k0 is set from the simulated stage ranges, so it need not be an integer. The fixed devices are k0 units wide and their tail carries 2 k0 I_u.} -40 320 0 0 0.25 0.25 {}
T {TAILS} -40 460 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MSWF l=0.6u w=18.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l33 lab=CSF}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=TDF}
C {lab_pin.sym} 20 540 0 1 {name=l36 lab=VSS}
T {always on, matches the bit tails} 110 520 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 540 0 0 {name=MTF l=4u w=2u ng=1 m=298 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l37 lab=TDF}
C {lab_pin.sym} 820 540 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 860 570 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 860 540 0 1 {name=l40 lab=VSS}
T {149 uA, 298 mirror units} 950 520 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MSWG l=0.6u w=11.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=CSG}
C {lab_pin.sym} -20 720 0 0 {name=l42 lab=GTG}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=TDG}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=VSS}
T {about 20 mV drop at slow_cold} 110 700 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=MTG l=4u w=2u ng=1 m=182 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l45 lab=TDG}
C {lab_pin.sym} 820 720 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 860 750 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 860 720 0 1 {name=l48 lab=VSS}
T {91 uA} 950 700 0 0 0.20 0.20 {}
T {SOURCES AND BLEEDS} -40 1000 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MSGP l=4u w=1u ng=1 m=91 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l49 lab=PDGP}
C {lab_pin.sym} -20 1080 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 20 1050 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 1080 0 1 {name=l52 lab=VDD}
T {45.5 uA source} 110 1060 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=MSSGP l=0.6u w=2.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} -20 1260 0 0 {name=l54 lab=GBG}
C {lab_pin.sym} 20 1230 0 1 {name=l55 lab=PDGP}
C {lab_pin.sym} 20 1260 0 1 {name=l56 lab=VDD}
T {switch, on while high} 110 1240 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MBSGP l=0.6u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} -20 1440 0 0 {name=l58 lab=GBG}
C {lab_pin.sym} 20 1470 0 1 {name=l59 lab=BSGP}
C {lab_pin.sym} 20 1440 0 1 {name=l60 lab=VSS}
T {switch, on while low} 110 1420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1440 0 0 {name=MBCGP l=1u w=45.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l61 lab=BSGP}
C {lab_pin.sym} 400 1440 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 440 1470 0 1 {name=l63 lab=BDGP}
C {lab_pin.sym} 440 1440 0 1 {name=l64 lab=VSS}
T {cascode, holds the bleed at the diode Vds} 530 1420 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1620 0 0 {name=MBGP l=4u w=2u ng=1 m=91 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l65 lab=BDGP}
C {lab_pin.sym} -20 1620 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 20 1650 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1620 0 1 {name=l68 lab=VSS}
T {45.5 uA bleed} 110 1600 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1080 0 0 {name=MSGN l=4u w=1u ng=1 m=91 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1110 0 1 {name=l69 lab=PDGN}
C {lab_pin.sym} 1240 1080 0 0 {name=l70 lab=PB}
C {lab_pin.sym} 1280 1050 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1280 1080 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1260 0 0 {name=MSSGN l=0.6u w=2.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l73 lab=OUTN}
C {lab_pin.sym} 1240 1260 0 0 {name=l74 lab=GBG}
C {lab_pin.sym} 1280 1230 0 1 {name=l75 lab=PDGN}
C {lab_pin.sym} 1280 1260 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1440 0 0 {name=MBSGN l=0.6u w=1.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 1240 1440 0 0 {name=l78 lab=GBG}
C {lab_pin.sym} 1280 1470 0 1 {name=l79 lab=BSGN}
C {lab_pin.sym} 1280 1440 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1440 0 0 {name=MBCGN l=1u w=45.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l81 lab=BSGN}
C {lab_pin.sym} 1660 1440 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 1700 1470 0 1 {name=l83 lab=BDGN}
C {lab_pin.sym} 1700 1440 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1620 0 0 {name=MBGN l=4u w=2u ng=1 m=91 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l85 lab=BDGN}
C {lab_pin.sym} 1240 1620 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 1280 1650 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 1620 0 1 {name=l88 lab=VSS}
T {BIT LOGIC} -40 1900 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MPG0 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l89 lab=GBG}
C {lab_pin.sym} -20 1980 0 0 {name=l90 lab=G}
C {lab_pin.sym} 20 1950 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 1980 0 1 {name=l92 lab=VDD}
T {full supply on the gate} 110 1960 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2160 0 0 {name=MNG0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l93 lab=GBG}
C {lab_pin.sym} -20 2160 0 0 {name=l94 lab=G}
C {lab_pin.sym} 20 2190 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 2160 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1980 0 0 {name=MPG1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2010 0 1 {name=l97 lab=GTG}
C {lab_pin.sym} 820 1980 0 0 {name=l98 lab=GBG}
C {lab_pin.sym} 860 1950 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 860 1980 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2160 0 0 {name=MNG1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2130 0 1 {name=l101 lab=GTG}
C {lab_pin.sym} 820 2160 0 0 {name=l102 lab=GBG}
C {lab_pin.sym} 860 2190 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 860 2160 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1980 0 0 {name=MPG2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2010 0 1 {name=l105 lab=LGG}
C {lab_pin.sym} 1660 1980 0 0 {name=l106 lab=GTG}
C {lab_pin.sym} 1700 1950 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1700 1980 0 1 {name=l108 lab=VDD}
T {load gate high} 1790 1960 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2160 0 0 {name=MNG2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l109 lab=LGG}
C {lab_pin.sym} 1660 2160 0 0 {name=l110 lab=GTG}
C {lab_pin.sym} 1700 2190 0 1 {name=l111 lab=RAIL}
C {lab_pin.sym} 1700 2160 0 1 {name=l112 lab=VSS}
T {low end on the rail} 1790 2140 0 0 0.20 0.20 {}
T {BIAS} -40 2440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MBC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l113 lab=IB}
C {lab_pin.sym} -20 2520 0 0 {name=l114 lab=IB}
C {lab_pin.sym} 20 2550 0 1 {name=l115 lab=NB}
C {lab_pin.sym} 20 2520 0 1 {name=l116 lab=VSS}
T {cascode bias, same density as the cascodes} 110 2500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MBD l=4u w=2u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l117 lab=NB}
C {lab_pin.sym} -20 2700 0 0 {name=l118 lab=NB}
C {lab_pin.sym} 20 2730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=l120 lab=VSS}
T {10 uA, long L for matching} 110 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2520 0 0 {name=MFC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2490 0 1 {name=l121 lab=PB}
C {lab_pin.sym} 820 2520 0 0 {name=l122 lab=IB}
C {lab_pin.sym} 860 2550 0 1 {name=l123 lab=FD}
C {lab_pin.sym} 860 2520 0 1 {name=l124 lab=VSS}
T {cascode} 950 2500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2700 0 0 {name=MFD l=4u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2670 0 1 {name=l125 lab=FD}
C {lab_pin.sym} 820 2700 0 0 {name=l126 lab=NB}
C {lab_pin.sym} 860 2730 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 860 2700 0 1 {name=l128 lab=VSS}
T {feeds the pmos reference} 950 2680 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2520 0 0 {name=MPD l=4u w=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2550 0 1 {name=l129 lab=PB}
C {lab_pin.sym} 1660 2520 0 0 {name=l130 lab=PB}
C {lab_pin.sym} 1700 2490 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1700 2520 0 1 {name=l132 lab=VDD}
T {pmos reference diode} 1790 2500 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=MRS l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l133 lab=RAIL}
C {lab_pin.sym} -20 2880 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 20 2850 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 2880 0 1 {name=l136 lab=VDD}
T {0.5 uA} 110 2860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2880 0 0 {name=MRD l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2850 0 1 {name=l137 lab=RAIL}
C {lab_pin.sym} 820 2880 0 0 {name=l138 lab=RAIL}
C {lab_pin.sym} 860 2910 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 860 2880 0 1 {name=l140 lab=VSS}
T {off-load rail near 1 V} 950 2860 0 0 0.20 0.20 {}
