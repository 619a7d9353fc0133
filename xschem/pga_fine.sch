v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1200 180 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1160 -240 0 1 {name=p3 lab=INP}
C {iopin.sym} -700 -240 0 1 {name=p4 lab=INN}
C {iopin.sym} 3340 -340 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 3340 -380 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -2280 -550 0 1 {name=p7 lab=G2}
C {iopin.sym} -2280 -230 0 1 {name=p8 lab=G1}
C {iopin.sym} -2280 90 0 1 {name=p9 lab=G0}
C {iopin.sym} -2280 530 0 1 {name=p10 lab=IB}
N -1200 -700 3000 -700 {}
N -1200 180 3000 180 {}
N -1040 -380 3340 -380 {}
N -600 -340 3340 -340 {}
T {FIXED PAIR} -1100 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 -480 0 0 {name=MLFN l=2.6u w=13.5u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1040 -480 0 1 {name=l1 lab=VSS}
N -1040 -510 -1040 -700 {}
N -1080 -480 -1100 -480 {}
N -1100 -480 -1100 -700 {}
N -1040 -450 -1040 -380 {}
N -1040 -380 -1040 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -480 0 0 {name=MLFP l=2.6u w=13.5u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -480 0 1 {name=l2 lab=VSS}
T {27 half units, long L for 0.85 V of overdrive} -530 -500 0 0 0.20 0.20 {}
N -600 -510 -600 -700 {}
N -640 -480 -660 -480 {}
N -660 -480 -660 -700 {}
N -600 -450 -600 -340 {}
N -600 -340 -600 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 -240 0 0 {name=MIFP l=1u w=32.4u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1040 -240 0 1 {name=l3 lab=VSS}
T {27 half units of 1.2u/1u at 8 uA} -970 -260 0 0 0.20 0.20 {}
N -1160 -240 -1080 -240 {}
N -1040 -210 -1040 -170 {}
N -1040 -170 -820 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -240 0 0 {name=MIFN l=1u w=32.4u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -240 0 1 {name=l4 lab=VSS}
N -700 -240 -640 -240 {}
N -600 -210 -600 -170 {}
N -820 -170 -600 -170 {}
N -820 -170 -820 -90 {}
C {lab_wire.sym} -820 -130 0 0 {name=l5 lab=CSF}
C {sg13g2_pr/sg13_hv_nmos.sym} -840 -60 0 0 {name=MSWF l=0.6u w=54u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -860 -60 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -820 -60 0 1 {name=l7 lab=VSS}
T {always on, matches the bit tails} -750 -80 0 0 0.20 0.20 {}
N -820 -30 -820 30 {}
C {lab_wire.sym} -820 0 0 0 {name=l8 lab=TDF}
C {sg13g2_pr/sg13_hv_nmos.sym} -840 60 0 0 {name=MTF l=8u w=2u ng=1 m=216 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -860 60 0 0 {name=l9 lab=NB}
T {432 uA, 216 mirror units} -750 40 0 0 0.20 0.20 {}
N -820 60 -820 90 {}
N -820 90 -820 180 {}
T {BIT G2} -220 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -600 0 0 {name=MSG2N l=4u w=1u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -600 0 0 {name=l600 lab=PB}
N -140 -630 -140 -700 {}
N -140 -600 -140 -630 {}
N -140 -570 -140 -510 {}
C {lab_wire.sym} -140 -540 0 0 {name=l601 lab=PDG2N}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -480 0 0 {name=MSSG2N l=0.6u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -480 0 1 {name=l602 lab=VDD}
N -140 -450 -140 -380 {}
N -140 -380 -140 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -240 0 0 {name=MBSG2N l=0.6u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -240 0 1 {name=l603 lab=VSS}
N -180 -480 -200 -480 {}
N -200 -480 -200 -240 {}
N -200 -240 -180 -240 {}
C {lab_wire.sym} -200 -420 0 0 {name=l604 lab=GBG2}
N -140 -210 -140 -90 {}
C {lab_wire.sym} -140 -150 0 0 {name=l605 lab=BSG2N}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -60 0 0 {name=MBCG2N l=1u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -60 0 0 {name=l606 lab=IB}
C {lab_pin.sym} -140 -60 0 1 {name=l607 lab=VSS}
N -140 -30 -140 30 {}
C {lab_wire.sym} -140 0 0 0 {name=l608 lab=BDG2N}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 60 0 0 {name=MBG2N l=8u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 60 0 0 {name=l609 lab=NB}
N -140 60 -140 90 {}
N -140 90 -140 180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -480 0 0 {name=MLG2N l=2.6u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -480 0 0 {name=l610 lab=LGG2}
C {lab_pin.sym} 120 -480 0 1 {name=l611 lab=VSS}
N 120 -510 120 -700 {}
N 120 -450 120 -380 {}
N 120 -380 120 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -240 0 0 {name=MIG2P l=1u w=1.2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l612 lab=INP}
C {lab_pin.sym} 120 -240 0 1 {name=l613 lab=VSS}
T {8 half units} 190 -260 0 0 0.20 0.20 {}
N 120 -210 120 -170 {}
N 120 -170 250 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -480 0 0 {name=MLG2P l=2.6u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -480 0 0 {name=l614 lab=LGG2}
C {lab_pin.sym} 380 -480 0 1 {name=l615 lab=VSS}
T {8 half units} 450 -500 0 0 0.20 0.20 {}
N 380 -510 380 -700 {}
N 380 -450 380 -340 {}
N 380 -340 380 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -240 0 0 {name=MIG2N l=1u w=1.2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -240 0 0 {name=l616 lab=INN}
C {lab_pin.sym} 380 -240 0 1 {name=l617 lab=VSS}
N 380 -210 380 -170 {}
N 250 -170 380 -170 {}
N 250 -170 250 -90 {}
C {lab_wire.sym} 250 -130 0 0 {name=l618 lab=CSG2}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 -60 0 0 {name=MSWG2 l=0.6u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 210 -60 0 0 {name=l619 lab=GTG2}
C {lab_pin.sym} 250 -60 0 1 {name=l620 lab=VSS}
T {about 20 mV drop at slow_cold} 320 -80 0 0 0.20 0.20 {}
N 250 -30 250 30 {}
C {lab_wire.sym} 250 0 0 0 {name=l621 lab=TDG2}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 60 0 0 {name=MTG2 l=8u w=2u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 210 60 0 0 {name=l622 lab=NB}
T {128 uA} 320 40 0 0 0.20 0.20 {}
N 250 60 250 90 {}
N 250 90 250 180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -600 0 0 {name=MSG2P l=4u w=1u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -600 0 0 {name=l623 lab=PB}
T {64 uA source} 710 -620 0 0 0.20 0.20 {}
N 640 -630 640 -700 {}
N 640 -600 640 -630 {}
N 640 -570 640 -510 {}
C {lab_wire.sym} 640 -540 0 0 {name=l624 lab=PDG2P}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -480 0 0 {name=MSSG2P l=0.6u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -480 0 1 {name=l625 lab=VDD}
T {switch, on while high} 710 -500 0 0 0.20 0.20 {}
N 640 -450 640 -340 {}
N 640 -340 640 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -240 0 0 {name=MBSG2P l=0.6u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -240 0 1 {name=l626 lab=VSS}
T {switch, on while low} 710 -260 0 0 0.20 0.20 {}
N 600 -480 580 -480 {}
N 580 -480 580 -240 {}
N 580 -240 600 -240 {}
C {lab_wire.sym} 580 -420 0 0 {name=l627 lab=GBG2}
N 640 -210 640 -90 {}
C {lab_wire.sym} 640 -150 0 0 {name=l628 lab=BSG2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 0 {name=MBCG2P l=1u w=64u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -60 0 0 {name=l629 lab=IB}
C {lab_pin.sym} 640 -60 0 1 {name=l630 lab=VSS}
T {cascode, holds the bleed at the diode Vds} 710 -80 0 0 0.20 0.20 {}
N 640 -30 640 30 {}
C {lab_wire.sym} 640 0 0 0 {name=l631 lab=BDG2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 60 0 0 {name=MBG2P l=8u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 60 0 0 {name=l632 lab=NB}
T {64 uA bleed} 710 40 0 0 0.20 0.20 {}
N 640 60 640 90 {}
N 640 90 640 180 {}
T {BIT G1} 960 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -600 0 0 {name=MSG1N l=4u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -600 0 0 {name=l700 lab=PB}
N 1040 -630 1040 -700 {}
N 1040 -600 1040 -630 {}
N 1040 -570 1040 -510 {}
C {lab_wire.sym} 1040 -540 0 0 {name=l701 lab=PDG1N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -480 0 0 {name=MSSG1N l=0.6u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -480 0 1 {name=l702 lab=VDD}
N 1040 -450 1040 -380 {}
N 1040 -380 1040 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -240 0 0 {name=MBSG1N l=0.6u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -240 0 1 {name=l703 lab=VSS}
N 1000 -480 980 -480 {}
N 980 -480 980 -240 {}
N 980 -240 1000 -240 {}
C {lab_wire.sym} 980 -420 0 0 {name=l704 lab=GBG1}
N 1040 -210 1040 -90 {}
C {lab_wire.sym} 1040 -150 0 0 {name=l705 lab=BSG1N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -60 0 0 {name=MBCG1N l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -60 0 0 {name=l706 lab=IB}
C {lab_pin.sym} 1040 -60 0 1 {name=l707 lab=VSS}
N 1040 -30 1040 30 {}
C {lab_wire.sym} 1040 0 0 0 {name=l708 lab=BDG1N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 60 0 0 {name=MBG1N l=8u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 60 0 0 {name=l709 lab=NB}
N 1040 60 1040 90 {}
N 1040 90 1040 180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -480 0 0 {name=MLG1N l=2.6u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -480 0 0 {name=l710 lab=LGG1}
C {lab_pin.sym} 1300 -480 0 1 {name=l711 lab=VSS}
N 1300 -510 1300 -700 {}
N 1300 -450 1300 -380 {}
N 1300 -380 1300 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -240 0 0 {name=MIG1P l=1u w=1.2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -240 0 0 {name=l712 lab=INP}
C {lab_pin.sym} 1300 -240 0 1 {name=l713 lab=VSS}
T {4 half units} 1370 -260 0 0 0.20 0.20 {}
N 1300 -210 1300 -170 {}
N 1300 -170 1430 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -480 0 0 {name=MLG1P l=2.6u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 0 {name=l714 lab=LGG1}
C {lab_pin.sym} 1560 -480 0 1 {name=l715 lab=VSS}
T {4 half units} 1630 -500 0 0 0.20 0.20 {}
N 1560 -510 1560 -700 {}
N 1560 -450 1560 -340 {}
N 1560 -340 1560 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -240 0 0 {name=MIG1N l=1u w=1.2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -240 0 0 {name=l716 lab=INN}
C {lab_pin.sym} 1560 -240 0 1 {name=l717 lab=VSS}
N 1560 -210 1560 -170 {}
N 1430 -170 1560 -170 {}
N 1430 -170 1430 -90 {}
C {lab_wire.sym} 1430 -130 0 0 {name=l718 lab=CSG1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 -60 0 0 {name=MSWG1 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1390 -60 0 0 {name=l719 lab=GTG1}
C {lab_pin.sym} 1430 -60 0 1 {name=l720 lab=VSS}
T {about 20 mV drop at slow_cold} 1500 -80 0 0 0.20 0.20 {}
N 1430 -30 1430 30 {}
C {lab_wire.sym} 1430 0 0 0 {name=l721 lab=TDG1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 60 0 0 {name=MTG1 l=8u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1390 60 0 0 {name=l722 lab=NB}
T {64 uA} 1500 40 0 0 0.20 0.20 {}
N 1430 60 1430 90 {}
N 1430 90 1430 180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=MSG1P l=4u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l723 lab=PB}
T {32 uA source} 1890 -620 0 0 0.20 0.20 {}
N 1820 -630 1820 -700 {}
N 1820 -600 1820 -630 {}
N 1820 -570 1820 -510 {}
C {lab_wire.sym} 1820 -540 0 0 {name=l724 lab=PDG1P}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -480 0 0 {name=MSSG1P l=0.6u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=l725 lab=VDD}
T {switch, on while high} 1890 -500 0 0 0.20 0.20 {}
N 1820 -450 1820 -340 {}
N 1820 -340 1820 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -240 0 0 {name=MBSG1P l=0.6u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -240 0 1 {name=l726 lab=VSS}
T {switch, on while low} 1890 -260 0 0 0.20 0.20 {}
N 1780 -480 1760 -480 {}
N 1760 -480 1760 -240 {}
N 1760 -240 1780 -240 {}
C {lab_wire.sym} 1760 -420 0 0 {name=l727 lab=GBG1}
N 1820 -210 1820 -90 {}
C {lab_wire.sym} 1820 -150 0 0 {name=l728 lab=BSG1P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=MBCG1P l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -60 0 0 {name=l729 lab=IB}
C {lab_pin.sym} 1820 -60 0 1 {name=l730 lab=VSS}
T {cascode, holds the bleed at the diode Vds} 1890 -80 0 0 0.20 0.20 {}
N 1820 -30 1820 30 {}
C {lab_wire.sym} 1820 0 0 0 {name=l731 lab=BDG1P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 60 0 0 {name=MBG1P l=8u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 60 0 0 {name=l732 lab=NB}
T {32 uA bleed} 1890 40 0 0 0.20 0.20 {}
N 1820 60 1820 90 {}
N 1820 90 1820 180 {}
T {BIT G0} 2140 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=MSG0N l=4u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -600 0 0 {name=l800 lab=PB}
N 2220 -630 2220 -700 {}
N 2220 -600 2220 -630 {}
N 2220 -570 2220 -510 {}
C {lab_wire.sym} 2220 -540 0 0 {name=l801 lab=PDG0N}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -480 0 0 {name=MSSG0N l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -480 0 1 {name=l802 lab=VDD}
N 2220 -450 2220 -380 {}
N 2220 -380 2220 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -240 0 0 {name=MBSG0N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -240 0 1 {name=l803 lab=VSS}
N 2180 -480 2160 -480 {}
N 2160 -480 2160 -240 {}
N 2160 -240 2180 -240 {}
C {lab_wire.sym} 2160 -420 0 0 {name=l804 lab=GBG0}
N 2220 -210 2220 -90 {}
C {lab_wire.sym} 2220 -150 0 0 {name=l805 lab=BSG0N}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -60 0 0 {name=MBCG0N l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -60 0 0 {name=l806 lab=IB}
C {lab_pin.sym} 2220 -60 0 1 {name=l807 lab=VSS}
N 2220 -30 2220 30 {}
C {lab_wire.sym} 2220 0 0 0 {name=l808 lab=BDG0N}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 60 0 0 {name=MBG0N l=8u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 60 0 0 {name=l809 lab=NB}
N 2220 60 2220 90 {}
N 2220 90 2220 180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 -480 0 0 {name=MLG0N l=2.6u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -480 0 0 {name=l810 lab=LGG0}
C {lab_pin.sym} 2480 -480 0 1 {name=l811 lab=VSS}
N 2480 -510 2480 -700 {}
N 2480 -450 2480 -380 {}
N 2480 -380 2480 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 -240 0 0 {name=MIG0P l=1u w=1.2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -240 0 0 {name=l812 lab=INP}
C {lab_pin.sym} 2480 -240 0 1 {name=l813 lab=VSS}
T {2 half units} 2550 -260 0 0 0.20 0.20 {}
N 2480 -210 2480 -170 {}
N 2480 -170 2610 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -480 0 0 {name=MLG0P l=2.6u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -480 0 0 {name=l814 lab=LGG0}
C {lab_pin.sym} 2740 -480 0 1 {name=l815 lab=VSS}
T {2 half units} 2810 -500 0 0 0.20 0.20 {}
N 2740 -510 2740 -700 {}
N 2740 -450 2740 -340 {}
N 2740 -340 2740 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -240 0 0 {name=MIG0N l=1u w=1.2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 -240 0 0 {name=l816 lab=INN}
C {lab_pin.sym} 2740 -240 0 1 {name=l817 lab=VSS}
N 2740 -210 2740 -170 {}
N 2610 -170 2740 -170 {}
N 2610 -170 2610 -90 {}
C {lab_wire.sym} 2610 -130 0 0 {name=l818 lab=CSG0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2590 -60 0 0 {name=MSWG0 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -60 0 0 {name=l819 lab=GTG0}
C {lab_pin.sym} 2610 -60 0 1 {name=l820 lab=VSS}
T {about 20 mV drop at slow_cold} 2680 -80 0 0 0.20 0.20 {}
N 2610 -30 2610 30 {}
C {lab_wire.sym} 2610 0 0 0 {name=l821 lab=TDG0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2590 60 0 0 {name=MTG0 l=8u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 60 0 0 {name=l822 lab=NB}
T {32 uA} 2680 40 0 0 0.20 0.20 {}
N 2610 60 2610 90 {}
N 2610 90 2610 180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -600 0 0 {name=MSG0P l=4u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 -600 0 0 {name=l823 lab=PB}
T {16 uA source} 3070 -620 0 0 0.20 0.20 {}
N 3000 -630 3000 -700 {}
N 3000 -600 3000 -630 {}
N 3000 -570 3000 -510 {}
C {lab_wire.sym} 3000 -540 0 0 {name=l824 lab=PDG0P}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -480 0 0 {name=MSSG0P l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -480 0 1 {name=l825 lab=VDD}
T {switch, on while high} 3070 -500 0 0 0.20 0.20 {}
N 3000 -450 3000 -340 {}
N 3000 -340 3000 -270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -240 0 0 {name=MBSG0P l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -240 0 1 {name=l826 lab=VSS}
T {switch, on while low} 3070 -260 0 0 0.20 0.20 {}
N 2960 -480 2940 -480 {}
N 2940 -480 2940 -240 {}
N 2940 -240 2960 -240 {}
C {lab_wire.sym} 2940 -420 0 0 {name=l827 lab=GBG0}
N 3000 -210 3000 -90 {}
C {lab_wire.sym} 3000 -150 0 0 {name=l828 lab=BSG0P}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -60 0 0 {name=MBCG0P l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -60 0 0 {name=l829 lab=IB}
C {lab_pin.sym} 3000 -60 0 1 {name=l830 lab=VSS}
T {cascode, holds the bleed at the diode Vds} 3070 -80 0 0 0.20 0.20 {}
N 3000 -30 3000 30 {}
C {lab_wire.sym} 3000 0 0 0 {name=l831 lab=BDG0P}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 60 0 0 {name=MBG0P l=8u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 60 0 0 {name=l832 lab=NB}
T {16 uA bleed} 3070 40 0 0 0.20 0.20 {}
N 3000 60 3000 90 {}
N 3000 90 3000 180 {}
T {Every device is built of half units, so k0 = 13.5 is 27 half units and G0 is two. The loads run at about 0.85 V of overdrive at tt and 0.73 V at slow_cold, because at code 31 they carry two thirds of the input current and must not cut off under 0.5 V of output swing.} -1100 260 0 0 0.25 0.25 {}
T {BIT LOGIC} -2280 -780 0 0 0.35 0.35 {}
N -2200 -680 -1540 -680 {}
C {lab_pin.sym} -2200 -680 0 0 {name=l300 lab=VDD}
N -2200 -420 -1840 -420 {}
C {lab_pin.sym} -2200 -420 0 0 {name=l301 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -2160 -620 0 0 {name=MPG20 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {full supply on the gate} -2070 -640 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2160 -480 0 0 {name=MNG20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2280 -550 -2200 -550 {}
N -2140 -650 -2140 -680 {}
N -2140 -620 -2140 -650 {}
N -2140 -590 -2140 -550 {}
N -2140 -550 -2140 -510 {}
N -2180 -620 -2200 -620 {}
N -2200 -620 -2200 -550 {}
N -2200 -550 -2200 -480 {}
N -2200 -480 -2180 -480 {}
N -2140 -450 -2140 -420 {}
N -2140 -480 -2140 -450 {}
N -2140 -550 -1900 -550 {}
C {lab_wire.sym} -2020 -550 0 0 {name=l302 lab=GBG2}
C {sg13g2_pr/sg13_hv_pmos.sym} -1860 -620 0 0 {name=MPG21 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1860 -480 0 0 {name=MNG21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1840 -650 -1840 -680 {}
N -1840 -620 -1840 -650 {}
N -1840 -590 -1840 -550 {}
N -1840 -550 -1840 -510 {}
N -1880 -620 -1900 -620 {}
N -1900 -620 -1900 -550 {}
N -1900 -550 -1900 -480 {}
N -1900 -480 -1880 -480 {}
N -1840 -450 -1840 -420 {}
N -1840 -480 -1840 -450 {}
N -1840 -550 -1600 -550 {}
C {lab_wire.sym} -1720 -550 0 0 {name=l303 lab=GTG2}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 -620 0 0 {name=MPG22 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load gate high} -1470 -640 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1560 -480 0 0 {name=MNG22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 -480 0 1 {name=l304 lab=VSS}
T {low end on the rail} -1470 -500 0 0 0.20 0.20 {}
N -1540 -650 -1540 -680 {}
N -1540 -620 -1540 -650 {}
N -1540 -590 -1540 -550 {}
N -1540 -550 -1540 -510 {}
N -1580 -620 -1600 -620 {}
N -1600 -620 -1600 -550 {}
N -1600 -550 -1600 -480 {}
N -1600 -480 -1580 -480 {}
N -1540 -450 -1540 -420 {}
C {lab_pin.sym} -1540 -420 0 1 {name=l305 lab=RAIL}
N -1540 -550 -1460 -550 {}
C {lab_pin.sym} -1460 -550 0 1 {name=l306 lab=LGG2}
N -2200 -360 -1540 -360 {}
C {lab_pin.sym} -2200 -360 0 0 {name=l310 lab=VDD}
N -2200 -100 -1840 -100 {}
C {lab_pin.sym} -2200 -100 0 0 {name=l311 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -2160 -300 0 0 {name=MPG10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {full supply on the gate} -2070 -320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2160 -160 0 0 {name=MNG10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2280 -230 -2200 -230 {}
N -2140 -330 -2140 -360 {}
N -2140 -300 -2140 -330 {}
N -2140 -270 -2140 -230 {}
N -2140 -230 -2140 -190 {}
N -2180 -300 -2200 -300 {}
N -2200 -300 -2200 -230 {}
N -2200 -230 -2200 -160 {}
N -2200 -160 -2180 -160 {}
N -2140 -130 -2140 -100 {}
N -2140 -160 -2140 -130 {}
N -2140 -230 -1900 -230 {}
C {lab_wire.sym} -2020 -230 0 0 {name=l312 lab=GBG1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1860 -300 0 0 {name=MPG11 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1860 -160 0 0 {name=MNG11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1840 -330 -1840 -360 {}
N -1840 -300 -1840 -330 {}
N -1840 -270 -1840 -230 {}
N -1840 -230 -1840 -190 {}
N -1880 -300 -1900 -300 {}
N -1900 -300 -1900 -230 {}
N -1900 -230 -1900 -160 {}
N -1900 -160 -1880 -160 {}
N -1840 -130 -1840 -100 {}
N -1840 -160 -1840 -130 {}
N -1840 -230 -1600 -230 {}
C {lab_wire.sym} -1720 -230 0 0 {name=l313 lab=GTG1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 -300 0 0 {name=MPG12 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load gate high} -1470 -320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1560 -160 0 0 {name=MNG12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 -160 0 1 {name=l314 lab=VSS}
T {low end on the rail} -1470 -180 0 0 0.20 0.20 {}
N -1540 -330 -1540 -360 {}
N -1540 -300 -1540 -330 {}
N -1540 -270 -1540 -230 {}
N -1540 -230 -1540 -190 {}
N -1580 -300 -1600 -300 {}
N -1600 -300 -1600 -230 {}
N -1600 -230 -1600 -160 {}
N -1600 -160 -1580 -160 {}
N -1540 -130 -1540 -100 {}
C {lab_pin.sym} -1540 -100 0 1 {name=l315 lab=RAIL}
N -1540 -230 -1460 -230 {}
C {lab_pin.sym} -1460 -230 0 1 {name=l316 lab=LGG1}
N -2200 -40 -1540 -40 {}
C {lab_pin.sym} -2200 -40 0 0 {name=l320 lab=VDD}
N -2200 220 -1840 220 {}
C {lab_pin.sym} -2200 220 0 0 {name=l321 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -2160 20 0 0 {name=MPG00 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {full supply on the gate} -2070 0 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2160 160 0 0 {name=MNG00 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2280 90 -2200 90 {}
N -2140 -10 -2140 -40 {}
N -2140 20 -2140 -10 {}
N -2140 50 -2140 90 {}
N -2140 90 -2140 130 {}
N -2180 20 -2200 20 {}
N -2200 20 -2200 90 {}
N -2200 90 -2200 160 {}
N -2200 160 -2180 160 {}
N -2140 190 -2140 220 {}
N -2140 160 -2140 190 {}
N -2140 90 -1900 90 {}
C {lab_wire.sym} -2020 90 0 0 {name=l322 lab=GBG0}
C {sg13g2_pr/sg13_hv_pmos.sym} -1860 20 0 0 {name=MPG01 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1860 160 0 0 {name=MNG01 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1840 -10 -1840 -40 {}
N -1840 20 -1840 -10 {}
N -1840 50 -1840 90 {}
N -1840 90 -1840 130 {}
N -1880 20 -1900 20 {}
N -1900 20 -1900 90 {}
N -1900 90 -1900 160 {}
N -1900 160 -1880 160 {}
N -1840 190 -1840 220 {}
N -1840 160 -1840 190 {}
N -1840 90 -1600 90 {}
C {lab_wire.sym} -1720 90 0 0 {name=l323 lab=GTG0}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 20 0 0 {name=MPG02 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load gate high} -1470 0 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1560 160 0 0 {name=MNG02 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 160 0 1 {name=l324 lab=VSS}
T {low end on the rail} -1470 140 0 0 0.20 0.20 {}
N -1540 -10 -1540 -40 {}
N -1540 20 -1540 -10 {}
N -1540 50 -1540 90 {}
N -1540 90 -1540 130 {}
N -1580 20 -1600 20 {}
N -1600 20 -1600 90 {}
N -1600 90 -1600 160 {}
N -1600 160 -1580 160 {}
N -1540 190 -1540 220 {}
C {lab_pin.sym} -1540 220 0 1 {name=l325 lab=RAIL}
N -1540 90 -1460 90 {}
C {lab_pin.sym} -1460 90 0 1 {name=l326 lab=LGG0}
T {BIAS} -2280 260 0 0 0.35 0.35 {}
N -1760 340 -1400 340 {}
C {lab_pin.sym} -1760 340 0 0 {name=l400 lab=VDD}
N -2200 840 -1400 840 {}
C {lab_pin.sym} -2200 840 0 0 {name=l401 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -2160 600 0 0 {name=MBC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2140 600 0 1 {name=l402 lab=VSS}
T {cascode bias, same density as the cascodes} -2070 580 0 0 0.20 0.20 {}
N -2140 570 -2140 530 {}
N -2180 600 -2200 600 {}
N -2200 600 -2200 530 {}
N -2200 530 -2140 530 {}
N -2280 530 -2200 530 {}
N -2140 530 -1800 530 {}
N -1800 530 -1800 600 {}
N -1800 600 -1760 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2160 740 0 0 {name=MBD l=8u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {10 uA; L of 8u, so the tails hold their share as the supply moves their drains} -2230 720 0 1 0.20 0.20 {}
N -2140 630 -2140 670 {}
N -2140 670 -2140 710 {}
N -2180 740 -2200 740 {}
N -2200 740 -2200 670 {}
N -2200 670 -2140 670 {}
N -2140 670 -1820 670 {}
C {lab_wire.sym} -1960 670 0 0 {name=l403 lab=NB}
N -1820 670 -1820 740 {}
N -1820 740 -1760 740 {}
N -2140 740 -2140 770 {}
N -2140 770 -2140 840 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1740 420 0 0 {name=MPD l=4u w=1u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
T {pmos reference diode} -1650 400 0 0 0.20 0.20 {}
N -1720 390 -1720 340 {}
N -1720 420 -1720 390 {}
N -1760 420 -1780 420 {}
N -1780 420 -1780 490 {}
N -1780 490 -1720 490 {}
N -1720 450 -1720 490 {}
N -1720 490 -1720 570 {}
N -1720 490 -1480 490 {}
C {lab_wire.sym} -1560 490 0 0 {name=l404 lab=PB}
N -1480 490 -1480 420 {}
N -1480 420 -1440 420 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1740 600 0 0 {name=MFC l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1720 600 0 1 {name=l405 lab=VSS}
T {cascode} -1650 580 0 0 0.20 0.20 {}
N -1720 630 -1720 710 {}
C {lab_wire.sym} -1720 680 0 0 {name=l406 lab=FD}
C {sg13g2_pr/sg13_hv_nmos.sym} -1740 740 0 0 {name=MFD l=8u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
T {feeds the pmos reference, 24 uA, four times the area for matching} -1650 720 0 0 0.20 0.20 {}
N -1720 740 -1720 770 {}
N -1720 770 -1720 840 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 420 0 0 {name=MRS l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA} -1330 400 0 0 0.20 0.20 {}
N -1400 390 -1400 340 {}
N -1400 420 -1400 390 {}
N -1400 450 -1400 680 {}
C {lab_wire.sym} -1400 580 0 0 {name=l407 lab=RAIL}
N -1400 680 -1400 710 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 740 0 0 {name=MRD l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off-load rail near 1 V} -1330 720 0 0 0.20 0.20 {}
N -1440 740 -1460 740 {}
N -1460 740 -1460 680 {}
N -1460 680 -1400 680 {}
N -1400 740 -1400 770 {}
N -1400 770 -1400 840 {}
