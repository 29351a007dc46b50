v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -580 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 780 0 1 {name=p2 lab=vss}
C {iopin.sym} -700 520 0 1 {name=p3 lab=pd}
C {iopin.sym} 3000 -490 0 0 {name=p4 lab=vbn}
C {iopin.sym} 3000 -440 0 0 {name=p5 lab=vbp}
C {iopin.sym} 3000 -390 0 0 {name=p6 lab=vcn}
C {iopin.sym} 3000 -340 0 0 {name=p7 lab=vcp}
C {iopin.sym} 3000 -250 0 0 {name=p8 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -320 0 1 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS diode, 1.25 uA} -20 -284 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -320 0 0 {name=MC2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four of XMC1, K = 4} 320 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -180 0 0 {name=MSR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts XMC2 leakage, 1% of R} 320 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -460 0 1 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS mirror} -20 -424 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -460 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode, 1.25 uA} 320 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -40 0 1 {name=R1 w=1u l=205u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets gm, about 53 kOhm} 340 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -460 0 0 {name=MFN l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four of XMC4, 5 uA} 660 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -320 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode unit} 660 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -180 0 0 {name=MNA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, sets vbn} 660 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -180 0 0 {name=MFP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode unit} 980 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -40 0 0 {name=MFS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, copies a consumer} 980 -4 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -320 0 0 {name=MPC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode unit} 980 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -460 0 0 {name=MPA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, sets vbp} 980 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -460 0 0 {name=MFC l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two of XMC4, 2.5 uA} 1300 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -320 0 0 {name=MCN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode unit} 1300 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -180 0 0 {name=MTN l=4.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode, sets 0.22 V} 1300 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -180 0 0 {name=MFQ l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two of XMC1, 2.5 uA} 1620 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -40 0 0 {name=MSQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts XMFQ leakage in power-down} 1620 -4 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -320 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode unit} 1620 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -460 0 0 {name=MTP l=2.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, sets 0.22 V} 1620 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -460 0 0 {name=MFR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one of XMC4, 1.25 uA} 1940 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -320 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower replica} 1940 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=MNZ l=3u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {flattest over corners, sets vcm} 1940 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -320 0 0 {name=MNF l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source follower, half the density of XMND} 2280 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -460 0 0 {name=MSF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts follower leakage in power-down} 2280 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -180 0 0 {name=MNT l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four of XMC1, 5 uA tail} 2280 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -180 0 1 {name=CV model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF decoupling} 2560 -144 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 360 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets the latch in power-down} 320 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 360 0 1 {name=MKP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, loses to half a unit} 640 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=MDK l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode unit, needs vcn up} 400 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 680 0 0 {name=MDT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, clears the latch} 400 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 360 0 0 {name=MLP l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weaker than XMKP, powers up set} 900 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 680 0 0 {name=MLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L, low trip point} 900 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 360 0 0 {name=MGP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L NOR} 1280 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 480 0 0 {name=MGP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L NOR} 1280 516 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 680 0 0 {name=MGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L NOR} 1280 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 680 0 0 {name=MGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L NOR} 1440 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 680 0 0 {name=MK1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts the core, weak to limit overshoot} 2080 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 680 0 0 {name=MK2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {helps vbp slew down} 2380 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 680 0 0 {name=MK3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {helps vcp slew down} 2680 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 360 0 0 {name=MHP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter} 1680 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 680 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter} 1680 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 360 0 0 {name=MK4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {helps vcn slew up} 1860 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 360 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter} 20 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 680 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter} 20 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 680 0 0 {name=MDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, switch only} 2980 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 360 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, switch only} 2980 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 680 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, switch only} 3220 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 680 0 0 {name=MDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, switch only} 3460 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 360 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, switch only} 3220 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 360 0 0 {name=MDQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, switch only} 3460 396 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 680 0 0 {name=MDR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, switch only} 3700 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 680 0 0 {name=MDM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, switch only} 3940 716 0 0 0.2 0.2 {}
N 0 -490 0 -580 {}
N 300 -490 300 -580 {}
N 0 -290 0 40 {}
N 300 -10 300 40 {}
N 0 -460 0 -490 {}
N 300 -460 300 -490 {}
N 0 -320 0 -290 {}
N 300 -320 400 -320 {}
N 300 -180 400 -180 {}
N 40 -460 200 -460 {}
N 200 -460 260 -460 {}
N 300 -430 300 -400 {}
N 300 -400 300 -350 {}
N 300 -400 200 -400 {}
N 200 -400 200 -460 {}
N 40 -320 100 -320 {}
N 100 -320 260 -320 {}
N 0 -430 0 -390 {}
N 0 -390 0 -350 {}
N 0 -390 100 -390 {}
N 100 -390 100 -320 {}
N 300 -290 300 -210 {}
N 300 -150 300 -70 {}
N 260 -180 230 -180 {}
N 640 -430 640 -350 {}
N 640 -290 640 -210 {}
N 640 -490 640 -580 {}
N 640 -150 640 40 {}
N 640 -460 640 -490 {}
N 640 -320 740 -320 {}
N 640 -180 640 -150 {}
N 600 -460 570 -460 {}
N 640 -390 560 -390 {}
N 560 -390 560 -180 {}
N 560 -180 600 -180 {}
N 960 -430 960 -350 {}
N 960 -290 960 -210 {}
N 960 -150 960 -70 {}
N 960 -490 960 -580 {}
N 960 -10 960 40 {}
N 960 -460 960 -490 {}
N 960 -320 1060 -320 {}
N 960 -180 1060 -180 {}
N 960 -40 960 -10 {}
N 920 -180 890 -180 {}
N 920 -40 890 -40 {}
N 960 -250 870 -250 {}
N 870 -250 870 -460 {}
N 870 -460 920 -460 {}
N 1280 -430 1280 -350 {}
N 1280 -290 1280 -210 {}
N 1280 -490 1280 -580 {}
N 1280 -150 1280 40 {}
N 1280 -460 1280 -490 {}
N 1280 -320 1380 -320 {}
N 1280 -180 1280 -150 {}
N 1240 -460 1210 -460 {}
N 1240 -320 1240 -360 {}
N 1240 -360 1280 -360 {}
N 1240 -180 1240 -320 {}
N 1600 -430 1600 -350 {}
N 1600 -290 1600 -210 {}
N 1600 -150 1600 -70 {}
N 1600 -490 1600 -580 {}
N 1600 -10 1600 40 {}
N 1600 -460 1600 -490 {}
N 1600 -320 1700 -320 {}
N 1600 -180 1700 -180 {}
N 1600 -40 1600 -10 {}
N 1560 -320 1560 -270 {}
N 1560 -270 1600 -270 {}
N 1560 -460 1560 -320 {}
N 1560 -180 1530 -180 {}
N 1560 -40 1530 -40 {}
N 1920 -430 1920 -350 {}
N 1920 -290 1920 -210 {}
N 1920 -490 1920 -580 {}
N 1920 -150 1920 40 {}
N 1920 -460 1920 -490 {}
N 1920 -320 2020 -320 {}
N 1920 -180 1920 -150 {}
N 1880 -460 1850 -460 {}
N 1880 -320 1880 -360 {}
N 1880 -360 1920 -360 {}
N 1880 -180 1880 -220 {}
N 1880 -220 1920 -220 {}
N 2260 -430 2260 -350 {}
N 2260 -290 2260 -210 {}
N 2260 -490 2260 -580 {}
N 2260 -150 2260 40 {}
N 2260 -460 2260 -490 {}
N 2260 -320 2360 -320 {}
N 2260 -180 2260 -150 {}
N 2220 -460 2190 -460 {}
N 2220 -180 2190 -180 {}
N 1920 -390 2200 -390 {}
N 2200 -390 2200 -320 {}
N 2200 -320 2220 -320 {}
N 2260 -250 2600 -250 {}
N 2600 -250 2600 -210 {}
N 2600 -150 2600 40 {}
N 2600 -250 3000 -250 {}
N -700 -580 3000 -580 {}
N -300 40 3000 40 {}
N -40 360 -40 520 {}
N -40 520 -40 680 {}
N 0 390 0 520 {}
N 0 520 0 650 {}
N 0 330 0 260 {}
N 0 710 0 780 {}
N 0 360 0 330 {}
N 0 680 0 710 {}
N -700 520 -40 520 {}
N 0 520 90 520 {}
N 300 330 300 260 {}
N 600 330 600 260 {}
N 380 710 380 780 {}
N 300 360 300 330 {}
N 600 360 600 330 {}
N 380 560 480 560 {}
N 380 680 380 710 {}
N 260 360 230 360 {}
N 340 560 310 560 {}
N 340 680 310 680 {}
N 300 390 300 430 {}
N 300 430 380 430 {}
N 380 430 600 430 {}
N 600 430 600 390 {}
N 380 430 380 530 {}
N 380 590 380 650 {}
N 880 360 880 330 {}
N 880 710 880 780 {}
N 880 680 880 710 {}
N 840 360 840 430 {}
N 840 430 840 680 {}
N 600 430 840 430 {}
N 880 390 880 470 {}
N 880 470 880 650 {}
N 880 470 1140 470 {}
N 1140 470 1140 280 {}
N 1140 280 660 280 {}
N 660 280 660 360 {}
N 660 360 640 360 {}
N 1260 330 1260 260 {}
N 1260 710 1260 780 {}
N 1420 710 1420 780 {}
N 1260 360 1260 330 {}
N 1260 480 1360 480 {}
N 1260 680 1260 710 {}
N 1420 680 1420 710 {}
N 1260 390 1260 450 {}
N 1220 360 1180 360 {}
N 1180 360 1180 470 {}
N 1180 470 1180 680 {}
N 1180 680 1220 680 {}
N 1140 470 1180 470 {}
N 1380 680 1350 680 {}
N 1260 510 1260 580 {}
N 1260 580 1260 650 {}
N 1260 580 1420 580 {}
N 1420 580 1420 650 {}
N 1660 330 1660 260 {}
N 1660 710 1660 780 {}
N 1660 360 1660 330 {}
N 1660 680 1660 710 {}
N 1620 360 1620 580 {}
N 1620 580 1620 680 {}
N 1420 580 1620 580 {}
N 1660 390 1660 520 {}
N 1660 520 1660 650 {}
N 1840 330 1840 260 {}
N 1840 360 1840 330 {}
N 1660 520 1760 520 {}
N 1760 520 1760 360 {}
N 1760 360 1800 360 {}
N 1840 390 1840 440 {}
N 2060 710 2060 780 {}
N 2060 680 2060 710 {}
N 2020 680 1990 680 {}
N 2060 650 2060 600 {}
N 2360 710 2360 780 {}
N 2360 680 2360 710 {}
N 2320 680 2290 680 {}
N 2360 650 2360 600 {}
N 2660 710 2660 780 {}
N 2660 680 2660 710 {}
N 2620 680 2590 680 {}
N 2660 650 2660 600 {}
N 2960 330 2960 260 {}
N 2960 360 2960 330 {}
N 2920 360 2890 360 {}
N 2960 390 2960 440 {}
N 3200 330 3200 260 {}
N 3200 360 3200 330 {}
N 3160 360 3130 360 {}
N 3200 390 3200 440 {}
N 3440 330 3440 260 {}
N 3440 360 3440 330 {}
N 3400 360 3370 360 {}
N 3440 390 3440 440 {}
N 2960 710 2960 780 {}
N 2960 680 2960 710 {}
N 2920 680 2890 680 {}
N 2960 650 2960 600 {}
N 3200 710 3200 780 {}
N 3200 680 3200 710 {}
N 3160 680 3130 680 {}
N 3200 650 3200 600 {}
N 3440 710 3440 780 {}
N 3440 680 3440 710 {}
N 3400 680 3370 680 {}
N 3440 650 3440 600 {}
N 3680 710 3680 780 {}
N 3680 680 3680 710 {}
N 3640 680 3610 680 {}
N 3680 650 3680 600 {}
N 3920 710 3920 780 {}
N 3920 680 3920 710 {}
N 3880 680 3850 680 {}
N 3920 650 3920 600 {}
N -300 260 4100 260 {}
N -700 780 4100 780 {}
C {gnd.sym} 400 -320 0 0 {name=l1 lab=vss global=false}
C {gnd.sym} 400 -180 0 0 {name=l2 lab=vss global=false}
C {lab_wire.sym} 250 -460 0 0 {name=l3 sig_type=std_logic lab=cp}
C {lab_wire.sym} 60 -320 0 1 {name=l4 sig_type=std_logic lab=cn}
C {lab_wire.sym} 300 -250 1 1 {name=l5 sig_type=std_logic lab=cs}
C {lab_wire.sym} 300 -110 1 1 {name=l6 sig_type=std_logic lab=rs}
C {lab_pin.sym} 230 -180 0 0 {name=l7 sig_type=std_logic lab=pdn}
C {gnd.sym} 740 -320 0 0 {name=l8 lab=vss global=false}
C {lab_pin.sym} 570 -460 0 0 {name=l9 sig_type=std_logic lab=cp}
C {lab_pin.sym} 600 -320 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 640 -380 1 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 640 -250 1 1 {name=l12 sig_type=std_logic lab=na}
C {vdd.sym} 1060 -320 0 0 {name=l13 lab=vdd global=false}
C {gnd.sym} 1060 -180 0 0 {name=l14 lab=vss global=false}
C {lab_pin.sym} 920 -320 0 0 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 890 -180 0 0 {name=l16 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 890 -40 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 960 -380 1 1 {name=l18 sig_type=std_logic lab=pa}
C {lab_wire.sym} 960 -240 1 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 960 -100 1 1 {name=l20 sig_type=std_logic lab=fp}
C {gnd.sym} 1380 -320 0 0 {name=l21 lab=vss global=false}
C {lab_pin.sym} 1210 -460 0 0 {name=l22 sig_type=std_logic lab=cp}
C {lab_wire.sym} 1280 -420 1 1 {name=l23 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 1280 -250 1 1 {name=l24 sig_type=std_logic lab=yn}
C {vdd.sym} 1700 -320 0 0 {name=l25 lab=vdd global=false}
C {gnd.sym} 1700 -180 0 0 {name=l26 lab=vss global=false}
C {lab_pin.sym} 1530 -180 0 0 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1530 -40 0 0 {name=l28 sig_type=std_logic lab=pdn}
C {lab_wire.sym} 1600 -380 1 1 {name=l29 sig_type=std_logic lab=yp}
C {lab_wire.sym} 1600 -240 1 1 {name=l30 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 1600 -100 1 1 {name=l31 sig_type=std_logic lab=qs}
C {gnd.sym} 2020 -320 0 0 {name=l32 lab=vss global=false}
C {lab_pin.sym} 1850 -460 0 0 {name=l33 sig_type=std_logic lab=cp}
C {lab_wire.sym} 2060 -390 0 1 {name=l34 sig_type=std_logic lab=vref}
C {lab_wire.sym} 1920 -255 1 1 {name=l35 sig_type=std_logic lab=xz}
C {gnd.sym} 2360 -320 0 0 {name=l36 lab=vss global=false}
C {lab_pin.sym} 2190 -460 0 0 {name=l37 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2190 -180 0 0 {name=l38 sig_type=std_logic lab=cn}
C {lab_wire.sym} 2260 -400 1 1 {name=l39 sig_type=std_logic lab=fd}
C {lab_wire.sym} 2400 -250 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {gnd.sym} -300 40 0 0 {name=l41 lab=vss global=false}
C {lab_pin.sym} 90 520 0 1 {name=l42 sig_type=std_logic lab=pdn}
C {gnd.sym} 480 560 0 0 {name=l43 lab=vss global=false}
C {lab_pin.sym} 230 360 0 0 {name=l44 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 310 560 0 0 {name=l45 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 310 680 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 380 620 1 1 {name=l47 sig_type=std_logic lab=dt}
C {vdd.sym} 880 330 0 0 {name=l48 lab=vdd global=false}
C {lab_wire.sym} 480 430 0 1 {name=l49 sig_type=std_logic lab=st}
C {vdd.sym} 1360 480 0 0 {name=l50 lab=vdd global=false}
C {lab_wire.sym} 1260 420 1 1 {name=l51 sig_type=std_logic lab=kn}
C {lab_wire.sym} 960 470 0 1 {name=l52 sig_type=std_logic lab=stb}
C {lab_pin.sym} 1220 480 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1350 680 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1520 580 0 1 {name=l55 sig_type=std_logic lab=kick}
C {lab_wire.sym} 1710 520 0 1 {name=l56 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 1840 440 0 1 {name=l57 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1990 680 0 0 {name=l58 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2060 600 0 1 {name=l59 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2290 680 0 0 {name=l60 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2360 600 0 1 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2590 680 0 0 {name=l62 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2660 600 0 1 {name=l63 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2890 360 0 0 {name=l64 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 2960 440 0 1 {name=l65 sig_type=std_logic lab=cp}
C {lab_pin.sym} 3130 360 0 0 {name=l66 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 3200 440 0 1 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3370 360 0 0 {name=l68 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 3440 440 0 1 {name=l69 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2890 680 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2960 600 0 1 {name=l71 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3130 680 0 0 {name=l72 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3200 600 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3370 680 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3440 600 0 1 {name=l75 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3610 680 0 0 {name=l76 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3680 600 0 1 {name=l77 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3850 680 0 0 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3920 600 0 1 {name=l79 sig_type=std_logic lab=vcm}
C {vdd.sym} -300 260 0 0 {name=l80 lab=vdd global=false}
T {CORE} 20 -540 0 0 0.3 0.3 {layer=4}
T {NMOS GATE LINE} 660 -540 0 0 0.3 0.3 {layer=4}
T {PMOS GATE LINE} 980 -540 0 0 0.3 0.3 {layer=4}
T {NMOS CASCODE LINE} 1300 -540 0 0 0.3 0.3 {layer=4}
T {PMOS CASCODE LINE} 1620 -540 0 0 0.3 0.3 {layer=4}
T {COMMON-MODE REFERENCE} 1940 -540 0 0 0.3 0.3 {layer=4}
T {START-UP LATCH} 260 200 0 0 0.3 0.3 {layer=4}
T {KICK} 1220 200 0 0 0.3 0.3 {layer=4}
T {POWER-DOWN} 2920 200 0 0 0.3 0.3 {layer=4}
