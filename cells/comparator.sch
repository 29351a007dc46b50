v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -640 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -640 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -640 -250 0 1 {name=p3 lab=pd}
C {iopin.sym} -640 -300 0 1 {name=p4 lab=vbn}
C {iopin.sym} -640 0 0 1 {name=p5 lab=inp}
C {iopin.sym} -640 300 0 1 {name=p6 lab=inn}
C {iopin.sym} 2860 0 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.25 x XM2, sets -15 mV threshold} 40 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 um2, 1.4 mV sigma} 660 36 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 150 0 0 {name=MT1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four vbn units, 20 uA} 370 186 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -250 0 1 {name=R1 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kOhm, 0.3 V drop} 60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 -250 0 0 {name=R2 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kOhm, 0.3 V drop} 640 -255 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -90 0 0 {name=CB model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
T {0.45 pF, about 10 MHz noise bandwidth} 390 -54 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -140 2 1 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch only} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -60 0 0 {name=MH2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 0.3 uA of hysteresis} -180 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain stage pair} 1160 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 1 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain stage pair} 1520 36 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 150 0 0 {name=MT2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two vbn units, 10 uA} 1360 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -270 0 1 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 1120 -234 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -270 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 1560 -234 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -300 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches XM5, 5 uA at balance} 2160 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 150 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vbn unit, 5 uA} 2160 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -150 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter, 10 fF load} 2640 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter, 10 fF load} 2640 186 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -350 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter} 1740 -314 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -210 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter} 1740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -300 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns XM11 off} 1960 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 150 0 0 {name=ME l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds out high} 2380 186 0 0 0.2 0.2 {}
N 20 -280 20 -460 {}
N 680 -280 680 -460 {}
N 20 -220 20 -190 {}
N 20 -190 20 -120 {}
N 20 -120 20 -30 {}
N 680 -220 680 -160 {}
N 680 -160 680 -60 {}
N 680 -60 680 -30 {}
N 20 -120 350 -120 {}
N 350 -120 820 -120 {}
N 820 -120 820 100 {}
N 350 -60 680 -60 {}
N 20 30 20 80 {}
N 20 80 350 80 {}
N 350 80 680 80 {}
N 680 80 680 30 {}
N 350 80 350 120 {}
N 350 180 350 400 {}
N 350 150 350 180 {}
N 310 150 280 150 {}
N 20 0 120 0 {}
N 680 0 580 0 {}
N -640 0 -20 0 {}
N -640 300 780 300 {}
N 780 300 780 0 {}
N 780 0 720 0 {}
N 20 -190 -200 -190 {}
N -200 -190 -200 -170 {}
N -200 -110 -200 -90 {}
N -200 -30 -200 400 {}
N -200 -60 -200 -30 {}
N -240 -60 -270 -60 {}
N -240 -140 -270 -140 {}
N -200 -140 -100 -140 {}
N 1140 -300 1140 -460 {}
N 1140 -270 1140 -300 {}
N 1540 -300 1540 -460 {}
N 1540 -270 1540 -300 {}
N 1180 -270 1220 -270 {}
N 1220 -270 1500 -270 {}
N 1220 -270 1220 -160 {}
N 1220 -160 1140 -160 {}
N 1140 -240 1140 -160 {}
N 1140 -160 1140 -30 {}
N 1540 -240 1540 -120 {}
N 1540 -120 1540 -30 {}
N 1140 30 1140 80 {}
N 1140 80 1340 80 {}
N 1340 80 1540 80 {}
N 1540 80 1540 30 {}
N 1340 80 1340 120 {}
N 1340 180 1340 400 {}
N 1340 150 1340 180 {}
N 1300 150 1270 150 {}
N 1140 0 1240 0 {}
N 1540 0 1440 0 {}
N 680 -160 1060 -160 {}
N 1060 -160 1060 0 {}
N 1060 0 1100 0 {}
N 820 100 1620 100 {}
N 1620 100 1620 0 {}
N 1620 0 1580 0 {}
N 1720 -380 1720 -460 {}
N 1720 -350 1720 -380 {}
N 1940 -330 1940 -460 {}
N 1940 -300 1940 -330 {}
N 2140 -330 2140 -460 {}
N 2140 -300 2140 -330 {}
N 2620 -180 2620 -460 {}
N 2620 -150 2620 -180 {}
N 2140 180 2140 400 {}
N 2140 150 2140 180 {}
N 2360 180 2360 400 {}
N 2360 150 2360 180 {}
N 2620 180 2620 400 {}
N 2620 150 2620 180 {}
N 1720 -210 1720 -180 {}
N 1680 -350 1680 -270 {}
N 1680 -270 1680 -210 {}
N 1680 -270 1640 -270 {}
N 1720 -320 1720 -270 {}
N 1720 -270 1720 -240 {}
N 1720 -270 1860 -270 {}
N 1860 -270 1860 -300 {}
N 1860 -300 1900 -300 {}
N 1540 -120 1940 -120 {}
N 1940 -120 2060 -120 {}
N 2060 -120 2060 -300 {}
N 2060 -300 2100 -300 {}
N 1940 -270 1940 -120 {}
N 2140 -270 2140 0 {}
N 2140 0 2140 120 {}
N 2140 0 2360 0 {}
N 2360 0 2580 0 {}
N 2360 0 2360 120 {}
N 2100 150 2070 150 {}
N 2320 150 2290 150 {}
N 2580 -150 2580 0 {}
N 2580 0 2580 150 {}
N 2620 -120 2620 0 {}
N 2620 0 2620 120 {}
N 2620 0 2860 0 {}
N -640 -460 2860 -460 {}
N -640 400 2860 400 {}
C {lab_wire.sym} 120 -120 0 1 {name=l1 sig_type=std_logic lab=a1}
C {lab_wire.sym} 500 -60 0 1 {name=l2 sig_type=std_logic lab=a2}
C {lab_wire.sym} 140 80 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 150 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {gnd.sym} 120 0 0 0 {name=l5 lab=vss global=false}
C {gnd.sym} 580 0 0 0 {name=l6 lab=vss global=false}
C {lab_wire.sym} -200 -90 1 0 {name=l7 sig_type=std_logic lab=h1}
C {lab_pin.sym} -270 -60 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -270 -140 0 0 {name=l9 sig_type=std_logic lab=out}
C {gnd.sym} -100 -140 0 0 {name=l10 lab=vss global=false}
C {lab_wire.sym} 1140 -100 1 0 {name=l11 sig_type=std_logic lab=b1}
C {lab_wire.sym} 1220 80 0 1 {name=l12 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1270 150 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {gnd.sym} 1240 0 0 0 {name=l14 lab=vss global=false}
C {gnd.sym} 1440 0 0 0 {name=l15 lab=vss global=false}
C {gnd.sym} 1720 -180 0 0 {name=l16 lab=vss global=false}
C {lab_pin.sym} 1640 -270 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1780 -270 0 1 {name=l18 sig_type=std_logic lab=pdn}
C {lab_wire.sym} 1820 -120 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_wire.sym} 2220 0 0 1 {name=l20 sig_type=std_logic lab=y}
C {lab_pin.sym} 2070 150 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2290 150 0 0 {name=l22 sig_type=std_logic lab=pd}
T {PREAMPLIFIER} 60 -430 0 0 0.3 0.3 {layer=4}
T {HYSTERESIS} -300 -430 0 0 0.3 0.3 {layer=4}
T {SECOND STAGE} 1170 -430 0 0 0.3 0.3 {layer=4}
T {POWER-DOWN} 1740 -430 0 0 0.3 0.3 {layer=4}
T {OUTPUT} 2170 -430 0 0 0.3 0.3 {layer=4}
