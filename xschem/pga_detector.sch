v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -1300 -200 -1300 {lab=VDD}
N -200 -1300 20 -1300 {lab=VDD}
N 20 -1300 320 -1300 {lab=VDD}
N 320 -1300 1220 -1300 {lab=VDD}
N 1220 -1300 1420 -1300 {lab=VDD}
N 1420 -1300 1620 -1300 {lab=VDD}
N 1620 -1300 2020 -1300 {lab=VDD}
N 2020 -1300 2220 -1300 {lab=VDD}
N 2220 -1300 2420 -1300 {lab=VDD}
N 2420 -1300 2820 -1300 {lab=VDD}
N 2820 -1300 3100 -1300 {lab=VDD}
N 3100 -1300 3380 -1300 {lab=VDD}
N 3380 -1300 3660 -1300 {lab=VDD}
N 3660 -1300 3940 -1300 {lab=VDD}
N 3940 -1300 4220 -1300 {lab=VDD}
N 4220 -1300 4500 -1300 {lab=VDD}
N 4500 -1300 4780 -1300 {lab=VDD}
N 4780 -1300 4900 -1300 {lab=VDD}
N -400 500 -100 500 {lab=VSS}
N -100 500 60 500 {lab=VSS}
N 60 500 260 500 {lab=VSS}
N 260 500 1000 500 {lab=VSS}
N 1000 500 1220 500 {lab=VSS}
N 1220 500 1420 500 {lab=VSS}
N 1420 500 1620 500 {lab=VSS}
N 1620 500 1800 500 {lab=VSS}
N 1800 500 2020 500 {lab=VSS}
N 2020 500 2220 500 {lab=VSS}
N 2220 500 2420 500 {lab=VSS}
N 2420 500 4900 500 {lab=VSS}
N -400 -200 -100 -200 {lab=IB}
N -100 -200 -100 20 {lab=IB}
N -100 20 -100 50 {lab=IB}
N -100 20 -160 20 {lab=IB}
N -160 20 -160 80 {lab=IB}
N -160 80 -140 80 {lab=IB}
N -100 110 -100 500 {lab=VSS}
N -100 -200 60 -200 {lab=IB}
N 60 -200 60 50 {lab=IB}
N 60 110 60 500 {lab=VSS}
N 60 -200 260 -200 {lab=IB}
N 260 -200 260 -140 {lab=IB}
N 260 -80 260 -20 {lab=VBS}
N 260 -20 260 50 {lab=VBS}
N 260 110 260 500 {lab=VSS}
N 20 -1130 20 -1300 {lab=VDD}
N 20 -1070 20 -1020 {lab=VBP}
N 20 -1020 -40 -1020 {lab=VBP}
N -40 -1020 -40 -1100 {lab=VBP}
N -40 -1100 -20 -1100 {lab=VBP}
N 20 -1020 20 -870 {lab=VBP}
N -200 -1090 -200 -1300 {lab=VDD}
N -200 -1030 -200 -980 {lab=VBP}
N -200 -980 -120 -980 {lab=VBP}
N -120 -980 -40 -980 {lab=VBP}
N -40 -980 -40 -1020 {lab=VBP}
N 320 -1130 320 -1300 {lab=VDD}
N 320 -1070 320 -1040 {lab=VX}
N 320 -1040 260 -1040 {lab=VX}
N 260 -1040 260 -1100 {lab=VX}
N 260 -1100 280 -1100 {lab=VX}
N 320 -1040 320 -990 {lab=VX}
N 320 -930 320 -900 {lab=VCP}
N 320 -900 260 -900 {lab=VCP}
N 260 -900 260 -960 {lab=VCP}
N 260 -960 280 -960 {lab=VCP}
N 320 -900 320 -860 {lab=VCP}
N 320 -860 320 -810 {lab=VCP}
N 760 -1100 1000 -1100 {lab=INP}
N 1000 -1100 1000 -1060 {lab=INP}
N 1000 -1000 1000 -980 {lab=TP1}
N 1000 -920 1000 -900 {lab=TP2}
N 1000 -840 1000 -820 {lab=TP3}
N 1000 -760 1000 -740 {lab=TP4}
N 1000 -680 1000 -660 {lab=TP5}
N 1000 -600 1000 -580 {lab=TP6}
N 1000 -520 1000 -500 {lab=TP7}
N 1000 -440 1000 -420 {lab=TP8A}
N 1000 -360 1000 -340 {lab=TP8}
N 1000 -280 1000 -260 {lab=TP9}
N 1000 -200 1000 -180 {lab=TP10}
N 1000 -120 1000 -100 {lab=TP11}
N 1000 -40 1000 -20 {lab=TP12}
N 1000 40 1000 60 {lab=TP13}
N 1000 120 1000 150 {lab=TP14}
N 1000 210 1000 500 {lab=VSS}
N 1220 -730 1220 -1300 {lab=VDD}
N 1000 -1100 1140 -1100 {lab=INP}
N 1140 -1100 1140 -700 {lab=INP}
N 1140 -700 1180 -700 {lab=INP}
N 1220 -670 1220 -620 {lab=FP}
N 1220 -620 1220 -230 {lab=FP}
N 1220 -170 1220 500 {lab=VSS}
N 1420 -630 1420 -1300 {lab=VDD}
N 1000 -680 1340 -680 {lab=TP5}
N 1340 -680 1340 -600 {lab=TP5}
N 1340 -600 1380 -600 {lab=TP5}
N 1420 -570 1420 -520 {lab=FP5}
N 1420 -520 1420 -230 {lab=FP5}
N 1420 -170 1420 500 {lab=VSS}
N 1620 -530 1620 -1300 {lab=VDD}
N 1000 -360 1540 -360 {lab=TP8}
N 1540 -360 1540 -500 {lab=TP8}
N 1540 -500 1580 -500 {lab=TP8}
N 1620 -470 1620 -420 {lab=FP8}
N 1620 -420 1620 -230 {lab=FP8}
N 1620 -170 1620 500 {lab=VSS}
N 1560 -1100 1800 -1100 {lab=INN}
N 1800 -1100 1800 -1060 {lab=INN}
N 1800 -1000 1800 -980 {lab=TN1}
N 1800 -920 1800 -900 {lab=TN2}
N 1800 -840 1800 -820 {lab=TN3}
N 1800 -760 1800 -740 {lab=TN4}
N 1800 -680 1800 -660 {lab=TN5}
N 1800 -600 1800 -580 {lab=TN6}
N 1800 -520 1800 -500 {lab=TN7}
N 1800 -440 1800 -420 {lab=TN8A}
N 1800 -360 1800 -340 {lab=TN8}
N 1800 -280 1800 -260 {lab=TN9}
N 1800 -200 1800 -180 {lab=TN10}
N 1800 -120 1800 -100 {lab=TN11}
N 1800 -40 1800 -20 {lab=TN12}
N 1800 40 1800 60 {lab=TN13}
N 1800 120 1800 150 {lab=TN14}
N 1800 210 1800 500 {lab=VSS}
N 2020 -730 2020 -1300 {lab=VDD}
N 1800 -1100 1940 -1100 {lab=INN}
N 1940 -1100 1940 -700 {lab=INN}
N 1940 -700 1980 -700 {lab=INN}
N 2020 -670 2020 -620 {lab=FN}
N 2020 -620 2020 -230 {lab=FN}
N 2020 -170 2020 500 {lab=VSS}
N 2220 -630 2220 -1300 {lab=VDD}
N 1800 -680 2140 -680 {lab=TN5}
N 2140 -680 2140 -600 {lab=TN5}
N 2140 -600 2180 -600 {lab=TN5}
N 2220 -570 2220 -520 {lab=FN5}
N 2220 -520 2220 -230 {lab=FN5}
N 2220 -170 2220 500 {lab=VSS}
N 2420 -530 2420 -1300 {lab=VDD}
N 1800 -360 2340 -360 {lab=TN8}
N 2340 -360 2340 -500 {lab=TN8}
N 2340 -500 2380 -500 {lab=TN8}
N 2420 -470 2420 -420 {lab=FN8}
N 2420 -420 2420 -230 {lab=FN8}
N 2420 -170 2420 500 {lab=VSS}
N 2820 -1190 2820 -1300 {lab=VDD}
N 2820 -1130 2820 -1040 {lab=CSHP}
N 2740 -1010 2740 -1040 {lab=CSHP}
N 2740 -1040 2780 -1040 {lab=CSHP}
N 2780 -1040 2820 -1040 {lab=CSHP}
N 2820 -1040 2900 -1040 {lab=CSHP}
N 2900 -1040 2900 -1010 {lab=CSHP}
N 2740 -950 2740 -880 {lab=NAHP}
N 2740 -880 2740 -850 {lab=NAHP}
N 2740 -880 2700 -880 {lab=NAHP}
N 2700 -880 2700 -820 {lab=NAHP}
N 2900 -950 2900 -880 {lab=NBHP}
N 2900 -880 2900 -850 {lab=NBHP}
N 2900 -880 2940 -880 {lab=NBHP}
N 2940 -880 2940 -820 {lab=NBHP}
N 2700 -820 2700 -620 {lab=NAHP}
N 3100 -1190 3100 -1300 {lab=VDD}
N 3100 -1130 3100 -1090 {lab=RHP}
N 3100 -1030 3100 -700 {lab=DHP}
N 3100 -700 3100 -670 {lab=DHP}
N 3100 -670 3100 -650 {lab=DHP}
N 3100 -670 3040 -670 {lab=DHP}
N 3040 -670 3040 -620 {lab=DHP}
N 3040 -620 3060 -620 {lab=DHP}
N 2740 -650 2740 -700 {lab=DHP}
N 2740 -700 2920 -700 {lab=DHP}
N 2920 -700 3100 -700 {lab=DHP}
N 3100 -700 3140 -700 {lab=DHP}
N 3140 -700 3140 -520 {lab=DHP}
N 3380 -1190 3380 -1300 {lab=VDD}
N 3380 -1130 3380 -1040 {lab=CSHN}
N 3300 -1010 3300 -1040 {lab=CSHN}
N 3300 -1040 3340 -1040 {lab=CSHN}
N 3340 -1040 3380 -1040 {lab=CSHN}
N 3380 -1040 3460 -1040 {lab=CSHN}
N 3460 -1040 3460 -1010 {lab=CSHN}
N 3300 -950 3300 -880 {lab=NAHN}
N 3300 -880 3300 -850 {lab=NAHN}
N 3300 -880 3260 -880 {lab=NAHN}
N 3260 -880 3260 -820 {lab=NAHN}
N 3460 -950 3460 -880 {lab=NBHN}
N 3460 -880 3460 -850 {lab=NBHN}
N 3460 -880 3500 -880 {lab=NBHN}
N 3500 -880 3500 -820 {lab=NBHN}
N 3260 -820 3260 -620 {lab=NAHN}
N 3660 -1190 3660 -1300 {lab=VDD}
N 3660 -1130 3660 -1090 {lab=RHN}
N 3660 -1030 3660 -700 {lab=DHN}
N 3660 -700 3660 -670 {lab=DHN}
N 3660 -670 3660 -650 {lab=DHN}
N 3660 -670 3600 -670 {lab=DHN}
N 3600 -670 3600 -620 {lab=DHN}
N 3600 -620 3620 -620 {lab=DHN}
N 3300 -650 3300 -700 {lab=DHN}
N 3300 -700 3480 -700 {lab=DHN}
N 3480 -700 3660 -700 {lab=DHN}
N 3660 -700 3700 -700 {lab=DHN}
N 3700 -700 3700 -520 {lab=DHN}
N 3940 -1190 3940 -1300 {lab=VDD}
N 3940 -1130 3940 -1040 {lab=CSLP}
N 3860 -1010 3860 -1040 {lab=CSLP}
N 3860 -1040 3900 -1040 {lab=CSLP}
N 3900 -1040 3940 -1040 {lab=CSLP}
N 3940 -1040 4020 -1040 {lab=CSLP}
N 4020 -1040 4020 -1010 {lab=CSLP}
N 3860 -950 3860 -880 {lab=NALP}
N 3860 -880 3860 -850 {lab=NALP}
N 3860 -880 3820 -880 {lab=NALP}
N 3820 -880 3820 -820 {lab=NALP}
N 4020 -950 4020 -880 {lab=NBLP}
N 4020 -880 4020 -850 {lab=NBLP}
N 4020 -880 4060 -880 {lab=NBLP}
N 4060 -880 4060 -820 {lab=NBLP}
N 3820 -820 3820 -620 {lab=NALP}
N 4220 -1190 4220 -1300 {lab=VDD}
N 4220 -1130 4220 -1090 {lab=RLP}
N 4220 -1030 4220 -700 {lab=DLP}
N 4220 -700 4220 -670 {lab=DLP}
N 4220 -670 4220 -650 {lab=DLP}
N 4220 -670 4160 -670 {lab=DLP}
N 4160 -670 4160 -620 {lab=DLP}
N 4160 -620 4180 -620 {lab=DLP}
N 3860 -650 3860 -700 {lab=DLP}
N 3860 -700 4040 -700 {lab=DLP}
N 4040 -700 4220 -700 {lab=DLP}
N 4220 -700 4260 -700 {lab=DLP}
N 4260 -700 4260 -520 {lab=DLP}
N 4500 -1190 4500 -1300 {lab=VDD}
N 4500 -1130 4500 -1040 {lab=CSLN}
N 4420 -1010 4420 -1040 {lab=CSLN}
N 4420 -1040 4460 -1040 {lab=CSLN}
N 4460 -1040 4500 -1040 {lab=CSLN}
N 4500 -1040 4580 -1040 {lab=CSLN}
N 4580 -1040 4580 -1010 {lab=CSLN}
N 4420 -950 4420 -880 {lab=NALN}
N 4420 -880 4420 -850 {lab=NALN}
N 4420 -880 4380 -880 {lab=NALN}
N 4380 -880 4380 -820 {lab=NALN}
N 4580 -950 4580 -880 {lab=NBLN}
N 4580 -880 4580 -850 {lab=NBLN}
N 4580 -880 4620 -880 {lab=NBLN}
N 4620 -880 4620 -820 {lab=NBLN}
N 4380 -820 4380 -620 {lab=NALN}
N 4780 -1190 4780 -1300 {lab=VDD}
N 4780 -1130 4780 -1090 {lab=RLN}
N 4780 -1030 4780 -700 {lab=DLN}
N 4780 -700 4780 -670 {lab=DLN}
N 4780 -670 4780 -650 {lab=DLN}
N 4780 -670 4720 -670 {lab=DLN}
N 4720 -670 4720 -620 {lab=DLN}
N 4720 -620 4740 -620 {lab=DLN}
N 4420 -650 4420 -700 {lab=DLN}
N 4420 -700 4600 -700 {lab=DLN}
N 4600 -700 4780 -700 {lab=DLN}
N 4780 -700 4820 -700 {lab=DLN}
N 4820 -700 4820 -520 {lab=DLN}
N 5420 -880 5540 -880 {lab=SH}
N 5540 -940 5560 -940 {lab=SH}
N 5540 -940 5540 -880 {lab=SH}
N 5540 -880 5540 -820 {lab=SH}
N 5540 -820 5560 -820 {lab=SH}
N 5420 -910 5420 -880 {lab=SH}
N 5600 -910 5600 -880 {lab=SHX}
N 5600 -880 5600 -850 {lab=SHX}
N 5820 -910 5820 -870 {lab=QHM}
N 5820 -810 5820 -760 {lab=QBH}
N 5820 -760 5820 -730 {lab=QBH}
N 5820 -760 5960 -760 {lab=QBH}
N 5960 -760 5960 -730 {lab=QBH}
N 5600 -880 5740 -880 {lab=SHX}
N 5740 -880 5740 -940 {lab=SHX}
N 5740 -940 5780 -940 {lab=SHX}
N 5740 -940 5740 -880 {lab=SHX}
N 5740 -880 5740 -700 {lab=SHX}
N 5740 -700 5780 -700 {lab=SHX}
N 6180 -910 6180 -870 {lab=RHM}
N 6180 -810 6180 -760 {lab=HI}
N 6180 -760 6180 -730 {lab=HI}
N 6180 -760 6320 -760 {lab=HI}
N 6320 -760 6320 -730 {lab=HI}
N 5960 -760 6100 -760 {lab=QBH}
N 6100 -760 6100 -840 {lab=QBH}
N 6100 -840 6140 -840 {lab=QBH}
N 6100 -760 6100 -640 {lab=QBH}
N 6100 -640 6280 -640 {lab=QBH}
N 6280 -640 6280 -700 {lab=QBH}
N 6320 -760 6400 -760 {lab=HI}
N 6400 -760 6400 -580 {lab=HI}
N 6400 -580 5920 -580 {lab=HI}
N 5920 -580 5700 -580 {lab=HI}
N 5700 -580 5700 -840 {lab=HI}
N 5700 -840 5780 -840 {lab=HI}
N 5920 -580 5920 -700 {lab=HI}
N 6400 -760 6500 -760 {lab=HI}
N 5420 20 5540 20 {lab=SL}
N 5540 -40 5560 -40 {lab=SL}
N 5540 -40 5540 20 {lab=SL}
N 5540 20 5540 80 {lab=SL}
N 5540 80 5560 80 {lab=SL}
N 5420 -10 5420 20 {lab=SL}
N 5600 -10 5600 20 {lab=SLX}
N 5600 20 5600 50 {lab=SLX}
N 5820 -10 5820 30 {lab=QLM}
N 5820 90 5820 140 {lab=QBL}
N 5820 140 5820 170 {lab=QBL}
N 5820 140 5960 140 {lab=QBL}
N 5960 140 5960 170 {lab=QBL}
N 5600 20 5740 20 {lab=SLX}
N 5740 20 5740 -40 {lab=SLX}
N 5740 -40 5780 -40 {lab=SLX}
N 5740 -40 5740 20 {lab=SLX}
N 5740 20 5740 200 {lab=SLX}
N 5740 200 5780 200 {lab=SLX}
N 6180 -10 6180 30 {lab=RLM}
N 6180 90 6180 140 {lab=LO}
N 6180 140 6180 170 {lab=LO}
N 6180 140 6320 140 {lab=LO}
N 6320 140 6320 170 {lab=LO}
N 5960 140 6100 140 {lab=QBL}
N 6100 140 6100 60 {lab=QBL}
N 6100 60 6140 60 {lab=QBL}
N 6100 140 6100 260 {lab=QBL}
N 6100 260 6280 260 {lab=QBL}
N 6280 260 6280 200 {lab=QBL}
N 6320 140 6400 140 {lab=LO}
N 6400 140 6400 320 {lab=LO}
N 6400 320 5920 320 {lab=LO}
N 5920 320 5700 320 {lab=LO}
N 5700 320 5700 60 {lab=LO}
N 5700 60 5780 60 {lab=LO}
N 5920 320 5920 200 {lab=LO}
N 6400 140 6500 140 {lab=LO}
C {iopin.sym} -400 -1300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 5300 -900 0 1 {name=p2 lab=VDDD}
C {iopin.sym} -400 500 0 1 {name=p3 lab=VSS}
C {iopin.sym} 760 -1100 0 1 {name=p4 lab=INP}
C {iopin.sym} 1560 -1100 0 1 {name=p5 lab=INN}
C {iopin.sym} 5300 -100 0 1 {name=p6 lab=CLR}
C {iopin.sym} 6500 -760 0 0 {name=p7 lab=HI}
C {iopin.sym} 6500 140 0 0 {name=p8 lab=LO}
C {iopin.sym} -400 -200 0 1 {name=p9 lab=IB}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 80 0 0 {name=MIB l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 80 0 1 {name=l1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 60 80 0 0 {name=CIB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 260 -110 0 0 {name=RF w=0.5e-6 l=75e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 80 0 0 {name=CBS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 260 -20 0 0 {name=l2 lab=VBS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1100 0 0 {name=MBP l=8u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1100 0 1 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -840 0 0 {name=MBPS l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -840 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -20 -840 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 20 -810 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -1060 0 0 {name=CBP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} -120 -980 0 0 {name=l7 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1100 0 0 {name=MCP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -960 0 0 {name=MCP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -960 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -780 0 0 {name=MCPS l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -780 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 280 -780 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 320 -750 0 1 {name=l12 lab=VSS}
C {lab_wire.sym} 320 -860 0 0 {name=l13 lab=VCP}
C {sg13g2_pr/rppd.sym} 1000 -1030 0 0 {name=RP1 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -950 0 0 {name=RP2 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -870 0 0 {name=RP3 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -790 0 0 {name=RP4 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -710 0 0 {name=RP5 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -630 0 0 {name=RP6 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -550 0 0 {name=RP7 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -470 0 0 {name=RP8 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -390 0 0 {name=RPX w=1e-6 l=0.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -310 0 0 {name=RP9 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -230 0 0 {name=RP10 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RP11 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 -70 0 0 {name=RP12 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 10 0 0 {name=RP13 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 90 0 0 {name=RP14 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 180 0 0 {name=MSP l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 180 0 0 {name=l14 lab=VBS}
C {lab_pin.sym} 1000 180 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -700 0 0 {name=MFP l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -700 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MFSP l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1220 -200 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 1220 -620 0 0 {name=l19 lab=FP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -600 0 0 {name=MFP5 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -600 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=MFSP5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 1420 -200 0 1 {name=l22 lab=VSS}
C {lab_wire.sym} 1420 -520 0 0 {name=l23 lab=FP5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -500 0 0 {name=MFP8 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -500 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MFSP8 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 1620 -200 0 1 {name=l26 lab=VSS}
C {lab_wire.sym} 1620 -420 0 0 {name=l27 lab=FP8}
C {sg13g2_pr/rppd.sym} 1800 -1030 0 0 {name=RN1 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -950 0 0 {name=RN2 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -870 0 0 {name=RN3 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -790 0 0 {name=RN4 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -710 0 0 {name=RN5 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -630 0 0 {name=RN6 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -550 0 0 {name=RN7 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -470 0 0 {name=RN8 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -390 0 0 {name=RNX w=1e-6 l=0.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -310 0 0 {name=RN9 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -230 0 0 {name=RN10 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -150 0 0 {name=RN11 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -70 0 0 {name=RN12 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 10 0 0 {name=RN13 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 90 0 0 {name=RN14 w=0.5e-6 l=9.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 180 0 0 {name=MSN l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 180 0 0 {name=l28 lab=VBS}
C {lab_pin.sym} 1800 180 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -700 0 0 {name=MFN l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -700 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MFSN l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 2020 -200 0 1 {name=l32 lab=VSS}
C {lab_wire.sym} 2020 -620 0 0 {name=l33 lab=FN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -600 0 0 {name=MFN5 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -600 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -200 0 0 {name=MFSN5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 2220 -200 0 1 {name=l36 lab=VSS}
C {lab_wire.sym} 2220 -520 0 0 {name=l37 lab=FN5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -500 0 0 {name=MFN8 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -500 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MFSN8 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l39 lab=IB}
C {lab_pin.sym} 2420 -200 0 1 {name=l40 lab=VSS}
C {lab_wire.sym} 2420 -420 0 0 {name=l41 lab=FN8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1160 0 0 {name=MTHP l=8u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -1160 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 2820 -1160 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -980 0 0 {name=MAHP l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -980 0 1 {name=MBHP l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -980 0 0 {name=l44 lab=FP8}
C {lab_pin.sym} 2940 -980 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 2740 -980 0 1 {name=l46 lab=CSHP}
C {lab_pin.sym} 2900 -980 0 0 {name=l47 lab=CSHP}
C {lab_wire.sym} 2780 -1040 0 0 {name=l48 lab=CSHP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -820 0 0 {name=MLHPA l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 -820 0 1 {name=MLHPB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -820 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2900 -820 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2740 -790 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2900 -790 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -620 0 0 {name=MOHP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -620 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2740 -590 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -1160 0 0 {name=MRHP l=8u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -1160 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 3100 -1160 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -1060 0 0 {name=MKHP l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -1060 0 0 {name=l57 lab=VCP}
C {lab_pin.sym} 3100 -1060 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -620 0 0 {name=MDHP l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -620 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 3100 -590 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 -520 0 0 {name=MSHP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -520 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 3180 -490 0 1 {name=l62 lab=VSS}
C {lab_wire.sym} 2920 -700 0 0 {name=l63 lab=DHP}
C {lab_pin.sym} 3180 -550 0 1 {name=l64 lab=SH}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -1160 0 0 {name=MTHN l=8u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -1160 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 3380 -1160 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -980 0 0 {name=MAHN l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -980 0 1 {name=MBHN l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -980 0 0 {name=l67 lab=FN8}
C {lab_pin.sym} 3500 -980 0 1 {name=l68 lab=FP}
C {lab_pin.sym} 3300 -980 0 1 {name=l69 lab=CSHN}
C {lab_pin.sym} 3460 -980 0 0 {name=l70 lab=CSHN}
C {lab_wire.sym} 3340 -1040 0 0 {name=l71 lab=CSHN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -820 0 0 {name=MLHNA l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -820 0 1 {name=MLHNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -820 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 3460 -820 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 3300 -790 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 3460 -790 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -620 0 0 {name=MOHN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 -620 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 3300 -590 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -1160 0 0 {name=MRHN l=8u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1160 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 3660 -1160 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -1060 0 0 {name=MKHN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1060 0 0 {name=l80 lab=VCP}
C {lab_pin.sym} 3660 -1060 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 -620 0 0 {name=MDHN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -620 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 3660 -590 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 -520 0 0 {name=MSHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 -520 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 3740 -490 0 1 {name=l85 lab=VSS}
C {lab_wire.sym} 3480 -700 0 0 {name=l86 lab=DHN}
C {lab_pin.sym} 3740 -550 0 1 {name=l87 lab=SH}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 -1160 0 0 {name=MTLP l=8u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 -1160 0 0 {name=l88 lab=VBP}
C {lab_pin.sym} 3940 -1160 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 -980 0 0 {name=MALP l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -980 0 1 {name=MBLP l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -980 0 0 {name=l90 lab=FP5}
C {lab_pin.sym} 4060 -980 0 1 {name=l91 lab=FN}
C {lab_pin.sym} 3860 -980 0 1 {name=l92 lab=CSLP}
C {lab_pin.sym} 4020 -980 0 0 {name=l93 lab=CSLP}
C {lab_wire.sym} 3900 -1040 0 0 {name=l94 lab=CSLP}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -820 0 0 {name=MLLPA l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 -820 0 1 {name=MLLPB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -820 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 4020 -820 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 3860 -790 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 4020 -790 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -620 0 0 {name=MOLP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -620 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3860 -590 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -1160 0 0 {name=MRLP l=8u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -1160 0 0 {name=l101 lab=VBP}
C {lab_pin.sym} 4220 -1160 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -1060 0 0 {name=MKLP l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -1060 0 0 {name=l103 lab=VCP}
C {lab_pin.sym} 4220 -1060 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -620 0 0 {name=MDLP l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -620 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 4220 -590 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 -520 0 0 {name=MSLP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -520 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 4300 -490 0 1 {name=l108 lab=VSS}
C {lab_wire.sym} 4040 -700 0 0 {name=l109 lab=DLP}
C {lab_pin.sym} 4300 -550 0 1 {name=l110 lab=SL}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -1160 0 0 {name=MTLN l=8u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -1160 0 0 {name=l111 lab=VBP}
C {lab_pin.sym} 4500 -1160 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -980 0 0 {name=MALN l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -980 0 1 {name=MBLN l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 -980 0 0 {name=l113 lab=FN5}
C {lab_pin.sym} 4620 -980 0 1 {name=l114 lab=FP}
C {lab_pin.sym} 4420 -980 0 1 {name=l115 lab=CSLN}
C {lab_pin.sym} 4580 -980 0 0 {name=l116 lab=CSLN}
C {lab_wire.sym} 4460 -1040 0 0 {name=l117 lab=CSLN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -820 0 0 {name=MLLNA l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -820 0 1 {name=MLLNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -820 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 4580 -820 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 4420 -790 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 4580 -790 0 1 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -620 0 0 {name=MOLN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -620 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 4420 -590 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -1160 0 0 {name=MRLN l=8u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4740 -1160 0 0 {name=l124 lab=VBP}
C {lab_pin.sym} 4780 -1160 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4760 -1060 0 0 {name=MKLN l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4740 -1060 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 4780 -1060 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 -620 0 0 {name=MDLN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -620 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 4780 -590 0 1 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 -520 0 0 {name=MSLN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4860 -520 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 4860 -490 0 1 {name=l131 lab=VSS}
C {lab_wire.sym} 4600 -700 0 0 {name=l132 lab=DLN}
C {lab_pin.sym} 4860 -550 0 1 {name=l133 lab=SL}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -940 0 0 {name=MPUH l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -940 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 5420 -940 0 1 {name=l135 lab=VDDD}
C {lab_pin.sym} 5420 -970 0 1 {name=l136 lab=VDDD}
C {lab_pin.sym} 5420 -910 0 1 {name=l137 lab=SH}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -940 0 0 {name=MIPH l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 -820 0 0 {name=MINH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5600 -940 0 1 {name=l138 lab=VDDD}
C {lab_pin.sym} 5600 -970 0 1 {name=l139 lab=VDDD}
C {lab_pin.sym} 5600 -820 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 5600 -790 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -940 0 0 {name=MQHP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -840 0 0 {name=MQHP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -700 0 0 {name=MQHN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5940 -700 0 0 {name=MQHN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -970 0 1 {name=l142 lab=VDDD}
C {lab_pin.sym} 5820 -940 0 1 {name=l143 lab=VDDD}
C {lab_pin.sym} 5820 -840 0 1 {name=l144 lab=VDDD}
C {lab_pin.sym} 5820 -700 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 5820 -670 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 5960 -700 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 5960 -670 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6160 -940 0 0 {name=MRHP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6160 -840 0 0 {name=MRHP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6160 -700 0 0 {name=MRHN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -700 0 0 {name=MRHN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -970 0 1 {name=l149 lab=VDDD}
C {lab_pin.sym} 6180 -940 0 1 {name=l150 lab=VDDD}
C {lab_pin.sym} 6180 -840 0 1 {name=l151 lab=VDDD}
C {lab_pin.sym} 6180 -700 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 6180 -670 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 6320 -700 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 6320 -670 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 6140 -940 0 0 {name=l156 lab=CLR}
C {lab_pin.sym} 6140 -700 0 0 {name=l157 lab=CLR}
C {lab_pin.sym} 6500 -760 0 1 {name=l158 lab=HI}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -40 0 0 {name=MPUL l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 -40 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 5420 -40 0 1 {name=l160 lab=VDDD}
C {lab_pin.sym} 5420 -70 0 1 {name=l161 lab=VDDD}
C {lab_pin.sym} 5420 -10 0 1 {name=l162 lab=SL}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -40 0 0 {name=MIPL l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 80 0 0 {name=MINL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5600 -40 0 1 {name=l163 lab=VDDD}
C {lab_pin.sym} 5600 -70 0 1 {name=l164 lab=VDDD}
C {lab_pin.sym} 5600 80 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 5600 110 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -40 0 0 {name=MQLP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 60 0 0 {name=MQLP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 200 0 0 {name=MQLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5940 200 0 0 {name=MQLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -70 0 1 {name=l167 lab=VDDD}
C {lab_pin.sym} 5820 -40 0 1 {name=l168 lab=VDDD}
C {lab_pin.sym} 5820 60 0 1 {name=l169 lab=VDDD}
C {lab_pin.sym} 5820 200 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 5820 230 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 5960 200 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 5960 230 0 1 {name=l173 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 6160 -40 0 0 {name=MRLP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6160 60 0 0 {name=MRLP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6160 200 0 0 {name=MRLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 200 0 0 {name=MRLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 -70 0 1 {name=l174 lab=VDDD}
C {lab_pin.sym} 6180 -40 0 1 {name=l175 lab=VDDD}
C {lab_pin.sym} 6180 60 0 1 {name=l176 lab=VDDD}
C {lab_pin.sym} 6180 200 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 6180 230 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 6320 200 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 6320 230 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 6140 -40 0 0 {name=l181 lab=CLR}
C {lab_pin.sym} 6140 200 0 0 {name=l182 lab=CLR}
C {lab_pin.sym} 6500 140 0 1 {name=l183 lab=LO}
C {lab_pin.sym} 5300 -900 0 1 {name=l184 lab=VDDD}
C {lab_pin.sym} 5300 -100 0 1 {name=l185 lab=CLR}
T {BIAS} -380 -1380 0 0 0.35 0.35 {}
T {IB ends here, long L
so the strings copy it} 10 60 0 0 0.2 0.2 {}
T {1 pF on the
mirror gates} 120 60 0 0 0.2 0.2 {}
T {100 kohm, with CBS it keeps
the kicks off the strings} 320 -130 0 0 0.2 0.2 {}
T {1 pF} 320 60 0 0 0.2 0.2 {}
T {two 5 uA units for the
tails and references} 130 -1120 0 0 0.2 0.2 {}
T {1 pF} -360 -1010 0 0 0.2 0.2 {}
T {VCP two diodes
below VDD} 430 -1120 0 0 0.2 0.2 {}
T {STRING AND FOLLOWERS, INP} 840 -1380 0 0 0.35 0.35 {}
T {unit, 47 mV at 10 uA} 1060 -1050 0 0 0.2 0.2 {}
T {+0.6 % on VHI evens out
the delay at 10 MHz} 1060 -410 0 0 0.2 0.2 {}
T {copy of MIB} 1110 160 0 0 0.2 0.2 {}
T {six matched followers,
bootstrapped at the pin} 1330 -720 0 0 0.2 0.2 {}
T {10 uA} 1330 -220 0 0 0.2 0.2 {}
T {STRING AND FOLLOWERS, INN} 1640 -1380 0 0 0.35 0.35 {}
T {unit, 47 mV at 10 uA} 1860 -1050 0 0 0.2 0.2 {}
T {+0.6 % on VHI evens out
the delay at 10 MHz} 1860 -410 0 0 0.2 0.2 {}
T {copy of MIB} 1910 160 0 0 0.2 0.2 {}
T {six matched followers,
bootstrapped at the pin} 2130 -720 0 0 0.2 0.2 {}
T {10 uA} 2130 -220 0 0 0.2 0.2 {}
T {COMPARATOR HP} 2640 -1380 0 0 0.35 0.35 {}
T {30 uA in six units} 2930 -1180 0 0 0.2 0.2 {}
T {pair 60u/0.5u for 1 mV of
offset, body at CS} 2660 -1270 0 0 0.2 0.2 {}
T {0.5 V overdrive,
matched copy} 2550 -840 0 0 0.2 0.2 {}
T {copy of the A current} 2850 -640 0 0 0.2 0.2 {}
T {15 uA, half the tail} 3210 -1180 0 0 0.2 0.2 {}
T {cascode, MR under 3 V} 3210 -1080 0 0 0.2 0.2 {}
T {clamp, D under 1.4 V} 3210 -640 0 0 0.2 0.2 {}
T {sets the latch} 3290 -540 0 0 0.2 0.2 {}
T {COMPARATOR HN} 3200 -1380 0 0 0.35 0.35 {}
T {COMPARATOR LP} 3760 -1380 0 0 0.35 0.35 {}
T {COMPARATOR LN} 4320 -1380 0 0 0.35 0.35 {}
T {LATCH HI} 5300 -1060 0 0 0.35 0.35 {}
T {weak pull-up} 5530 -960 0 0 0.2 0.2 {}
T {reset wins while CLR is high} 6140 -1050 0 0 0.2 0.2 {}
T {LATCH LO} 5300 -160 0 0 0.35 0.35 {}
