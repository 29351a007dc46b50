v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 960 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 1270 0 1 {name=p3 lab=pd}
C {iopin.sym} -300 580 0 1 {name=p4 lab=iref}
C {iopin.sym} 3950 380 0 0 {name=p5 lab=i1p}
C {iopin.sym} 3950 540 0 0 {name=p6 lab=i1n}
C {iopin.sym} 3950 340 0 0 {name=p7 lab=i2p}
C {iopin.sym} 3950 580 0 0 {name=p8 lab=i2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M4 l=7u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M5 l=7u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=M6 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M8 l=3u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=M9 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 380 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=M12 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 2 1 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=M15 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M16 l=7u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 560 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 100 0 0 {name=M18 l=3u w=48u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 240 0 0 {name=M19 l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 380 2 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 380 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 660 0 0 {name=M21 l=1u w=256u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 800 0 0 {name=M22 l=7u w=40u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 800 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 800 0 0 {name=M25 l=7u w=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 660 0 0 {name=M26 l=1u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=M27 l=7u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 660 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 100 0 0 {name=M29 l=3u w=96u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 240 0 0 {name=M30 l=0.5u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=M31 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 240 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2100 450 0 0 {name=R1 w=0.5u l=1000u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2100 800 0 0 {name=R2 w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 230 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 230 2 1 {name=M35 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 800 2 1 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M37 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1340 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1480 0 0 {name=M39 l=7u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1200 0 0 {name=M40 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1340 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 1340 0 0 {name=C1 model=cap_cmim w=16.5u l=16.5u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=M42 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1340 0 0 {name=M43 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=M44 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1340 0 0 {name=M45 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low density, sets feeder VDS} 40 696 0 0 0.2 0.2 {}
T {4 units of 8.75 um2} 40 836 0 0 0.2 0.2 {}
T {16 units of 4.5 um2} 440 136 0 0 0.2 0.2 {}
T {16 cascode fingers} 440 276 0 0 0.2 0.2 {}
T {pd series switch} 440 556 0 0 0.2 0.2 {}
T {16 cascode fingers} 440 696 0 0 0.2 0.2 {}
T {16 units, 5 uA} 440 836 0 0 0.2 0.2 {}
T {pull-up in pd} 580 416 0 1 0.2 0.2 {}
T {sets the units' VSD, 50 mV over VDsat at slow_hot} 940 136 0 0 0.2 0.2 {}
T {4 cascode fingers} 940 276 0 0 0.2 0.2 {}
T {pd series switch} 940 416 0 0 0.2 0.2 {}
T {pd series switch} 940 556 0 0 0.2 0.2 {}
T {4 cascode fingers} 940 696 0 0 0.2 0.2 {}
T {4 units, 1.25 uA} 940 836 0 0 0.2 0.2 {}
T {pull-down in pd} 1140 596 0 0 0.2 0.2 {}
T {32 units, 10 uA: sinks up by 500 ns; on the diode line, outside the filter's leakage} 1390 136 0 0 0.2 0.2 {}
T {32 cascode fingers} 1390 276 0 0 0.2 0.2 {}
T {PMOS half, ncasc near 0.65 V cold} 1390 460 0 0 0.2 0.2 {}
T {pd series switch, NMOS half} 1710 416 0 0 0.2 0.2 {}
T {copy of the iref stack device} 1390 696 0 0 0.2 0.2 {}
T {32 units of 8.75 um2} 1390 836 0 0 0.2 0.2 {}
T {pull-down in pd} 1770 636 0 0 0.2 0.2 {}
T {pull-down in pd} 1770 836 0 0 0.2 0.2 {}
T {3 MOhm, 9 us with the unit gates} 2080 456 0 1 0.2 0.2 {}
T {bypass, long L for a low VT} 2390 266 0 0 0.2 0.2 {}
T {bypass, long L for a low VT} 2690 266 0 0 0.2 0.2 {}
T {1 MOhm, 5 us with the sink gates} 2080 836 0 1 0.2 0.2 {}
T {bypass of the sink line} 2890 836 0 0 0.2 0.2 {}
T {64 unit fingers, 20 uA} 3090 136 0 0 0.2 0.2 {}
T {64 cascode fingers} 3090 276 0 0 0.2 0.2 {}
T {one unit, 1.4% sigma} 3440 136 0 0 0.2 0.2 {}
T {one cascode finger} 3440 276 0 0 0.2 0.2 {}
T {64 cascode fingers} 3190 696 0 0 0.2 0.2 {}
T {64 unit fingers, 20 uA} 3190 836 0 0 0.2 0.2 {}
T {one cascode finger} 3540 696 0 0 0.2 0.2 {}
T {one unit, 2% sigma} 3540 836 0 0 0.2 0.2 {}
T {long L, low leakage} 40 1236 0 0 0.2 0.2 {}
T {long L, low leakage} 40 1376 0 0 0.2 0.2 {}
T {one PMOS unit, diode} 440 1236 0 0 0.2 0.2 {}
T {pd series switch} 440 1376 0 0 0.2 0.2 {}
T {one unit, 0.31 uA, alive in pd} 440 1516 0 0 0.2 0.2 {}
T {copy, charges C1 up to vdd} 690 1236 0 0 0.2 0.2 {}
T {holds the timer low in pd} 690 1376 0 0 0.2 0.2 {}
T {0.41 pF, opens the bypass 0.63 to 0.68 us after pd falls} 1290 1376 0 0 0.2 0.2 {}
T {long L: slow edges, so the switch charge goes to the diodes} 1740 1236 0 0 0.2 0.2 {}
T {long L inverter} 1740 1376 0 0 0.2 0.2 {}
T {long L inverter} 2240 1236 0 0 0.2 0.2 {}
T {long L inverter} 2240 1376 0 0 0.2 0.2 {}
T {PMOS DIODE} 300 -60 0 0 0.3 0.3 {layer=4}
T {PMOS CASCODE BIAS} 800 -60 0 0 0.3 0.3 {layer=4}
T {NMOS OUTPUT LINE FROM A PMOS COPY} 1290 -60 0 0 0.3 0.3 {layer=4}
T {GATE FILTERS AND BYPASS} 2040 -60 0 0 0.3 0.3 {layer=4}
T {I1 AND I2 SOURCES} 3030 -60 0 0 0.3 0.3 {layer=4}
T {NMOS DIODE ON IREF} -60 990 0 0 0.3 0.3 {layer=4}
T {FEEDER OF THE PMOS DIODE} 300 990 0 0 0.3 0.3 {layer=4}
T {I1 AND I2 SINKS} 3130 990 0 0 0.3 0.3 {layer=4}
T {POWER-DOWN INVERTER} -60 1080 0 0 0.3 0.3 {layer=4}
T {WAKE TIMER} 360 1080 0 0 0.3 0.3 {layer=4}
N -300 0 3850 0 {}
N -300 960 3850 960 {}
N 20 660 120 660 {}
N 20 800 120 800 {}
N -300 580 -40 580 {}
N -40 580 20 580 {}
N 20 580 20 630 {}
N -20 660 -40 660 {}
N -40 660 -40 580 {}
N 20 690 20 730 {}
N 20 730 20 770 {}
N -20 800 -40 800 {}
N -40 800 -40 730 {}
N -40 730 20 730 {}
N 20 830 20 960 {}
N 420 100 520 100 {}
N 420 240 520 240 {}
N 420 520 520 520 {}
N 420 660 520 660 {}
N 420 800 520 800 {}
N 420 70 420 0 {}
N 420 130 420 210 {}
N 420 270 420 380 {}
N 420 380 420 440 {}
N 420 440 420 490 {}
N 380 100 300 100 {}
N 300 100 300 380 {}
N 300 380 420 380 {}
N 420 550 420 630 {}
N 20 580 320 580 {}
N 320 580 320 660 {}
N 320 660 380 660 {}
N 420 690 420 770 {}
N 20 730 340 730 {}
N 340 730 340 800 {}
N 340 800 380 800 {}
N 420 830 420 960 {}
N 600 380 500 380 {}
N 600 350 600 320 {}
N 600 410 600 440 {}
N 600 440 420 440 {}
N 920 100 1020 100 {}
N 920 240 1020 240 {}
N 920 380 1020 380 {}
N 920 520 1020 520 {}
N 920 660 1020 660 {}
N 920 800 1020 800 {}
N 920 70 920 0 {}
N 920 130 920 210 {}
N 920 270 920 350 {}
N 920 410 920 450 {}
N 920 450 920 490 {}
N 880 100 820 100 {}
N 820 100 820 240 {}
N 880 240 820 240 {}
N 820 240 820 450 {}
N 820 450 920 450 {}
N 920 550 920 630 {}
N 920 690 920 770 {}
N 920 830 920 960 {}
N 1120 560 1220 560 {}
N 1120 530 1120 450 {}
N 1120 450 920 450 {}
N 1120 590 1120 610 {}
N 1370 100 1470 100 {}
N 1370 240 1470 240 {}
N 1370 380 1470 380 {}
N 1650 380 1550 380 {}
N 1370 660 1470 660 {}
N 1370 800 1470 800 {}
N 1370 70 1370 0 {}
N 1370 130 1370 210 {}
N 1370 270 1370 320 {}
N 1370 320 1370 350 {}
N 1370 320 1650 320 {}
N 1650 320 1650 350 {}
N 1370 410 1370 440 {}
N 1370 440 1370 540 {}
N 1370 540 1370 630 {}
N 1650 410 1650 440 {}
N 1650 440 1370 440 {}
N 1330 660 1310 660 {}
N 1310 660 1310 540 {}
N 1310 540 1370 540 {}
N 1370 690 1370 730 {}
N 1370 730 1370 770 {}
N 1330 800 1310 800 {}
N 1310 800 1310 730 {}
N 1310 730 1370 730 {}
N 1370 830 1370 960 {}
N 1750 600 1850 600 {}
N 1370 540 1750 540 {}
N 1750 540 1750 570 {}
N 1750 630 1750 650 {}
N 1750 800 1850 800 {}
N 1750 770 1750 730 {}
N 1750 830 1750 960 {}
N 1370 730 1750 730 {}
N 2370 230 2470 230 {}
N 2670 230 2770 230 {}
N 2040 170 2100 170 {}
N 2100 170 2370 170 {}
N 2370 170 2670 170 {}
N 2100 170 2100 420 {}
N 2370 170 2370 200 {}
N 2670 170 2670 200 {}
N 2370 260 2370 290 {}
N 2370 290 2670 290 {}
N 2670 290 2800 290 {}
N 2800 290 2860 290 {}
N 2670 260 2670 290 {}
N 2100 480 2100 520 {}
N 2100 520 2800 520 {}
N 2800 520 2800 290 {}
N 2870 800 2970 800 {}
N 1750 730 2100 730 {}
N 2100 730 2870 730 {}
N 2100 730 2100 770 {}
N 2870 730 2870 770 {}
N 2100 830 2100 870 {}
N 2100 870 2870 870 {}
N 2870 870 2970 870 {}
N 2870 830 2870 870 {}
N 3070 100 3170 100 {}
N 3070 240 3170 240 {}
N 3070 70 3070 0 {}
N 3070 130 3070 210 {}
N 3070 270 3070 380 {}
N 3070 380 3950 380 {}
N 3420 100 3520 100 {}
N 3420 240 3520 240 {}
N 3420 70 3420 0 {}
N 3420 130 3420 210 {}
N 3420 270 3420 340 {}
N 3420 340 3950 340 {}
N 3170 660 3270 660 {}
N 3170 800 3270 800 {}
N 3170 830 3170 960 {}
N 3170 690 3170 770 {}
N 3170 630 3170 540 {}
N 3170 540 3950 540 {}
N 3520 660 3620 660 {}
N 3520 800 3620 800 {}
N 3520 830 3520 960 {}
N 3520 690 3520 770 {}
N 3520 630 3520 580 {}
N 3520 580 3950 580 {}
N 20 1200 120 1200 {}
N 20 1340 120 1340 {}
N -300 1270 -40 1270 {}
N -20 1200 -40 1200 {}
N -40 1200 -40 1270 {}
N -40 1270 -40 1340 {}
N -40 1340 -20 1340 {}
N 20 1230 20 1270 {}
N 20 1270 20 1310 {}
N 20 1270 120 1270 {}
N 20 1170 20 1140 {}
N 20 1370 20 1400 {}
N 420 1200 520 1200 {}
N 420 1340 520 1340 {}
N 420 1480 520 1480 {}
N 420 1170 420 1140 {}
N 420 1230 420 1270 {}
N 420 1270 420 1310 {}
N 380 1200 360 1200 {}
N 360 1200 360 1270 {}
N 360 1270 420 1270 {}
N 420 1370 420 1450 {}
N 420 1510 420 1540 {}
N 670 1200 770 1200 {}
N 670 1340 770 1340 {}
N 420 1270 600 1270 {}
N 600 1270 600 1200 {}
N 600 1200 630 1200 {}
N 670 1170 670 1140 {}
N 670 1230 670 1270 {}
N 670 1270 670 1310 {}
N 670 1370 670 1400 {}
N 670 1270 1250 1270 {}
N 1250 1270 1660 1270 {}
N 1250 1270 1250 1310 {}
N 1250 1370 1250 1400 {}
N 1720 1200 1820 1200 {}
N 1720 1340 1820 1340 {}
N 1680 1200 1660 1200 {}
N 1660 1200 1660 1270 {}
N 1660 1270 1660 1340 {}
N 1660 1340 1680 1340 {}
N 1720 1170 1720 1140 {}
N 1720 1370 1720 1400 {}
N 1720 1230 1720 1270 {}
N 1720 1270 1720 1310 {}
N 2220 1200 2320 1200 {}
N 2220 1340 2320 1340 {}
N 2180 1200 2160 1200 {}
N 2160 1200 2160 1270 {}
N 2160 1270 2160 1340 {}
N 2160 1340 2180 1340 {}
N 2220 1170 2220 1140 {}
N 2220 1370 2220 1400 {}
N 2220 1230 2220 1270 {}
N 2220 1270 2220 1310 {}
N 1720 1270 2160 1270 {}
N 2220 1270 2400 1270 {}
C {lab_wire.sym} 200 730 0 0 {name=l1 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 420 170 0 1 {name=l2 sig_type=std_logic lab=pdiode_mid}
C {lab_pin.sym} 380 240 0 0 {name=l3 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 380 520 0 0 {name=l4 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 420 590 0 1 {name=l5 sig_type=std_logic lab=feed_high}
C {lab_wire.sym} 420 730 0 1 {name=l6 sig_type=std_logic lab=feed_low}
C {lab_pin.sym} 640 380 0 1 {name=l7 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 460 440 0 0 {name=l8 sig_type=std_logic lab=pgate}
C {lab_wire.sym} 920 170 0 1 {name=l9 sig_type=std_logic lab=pbias_mid}
C {lab_wire.sym} 920 310 0 1 {name=l10 sig_type=std_logic lab=pbias_top}
C {lab_pin.sym} 880 380 0 0 {name=l11 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 880 520 0 0 {name=l12 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 920 590 0 1 {name=l13 sig_type=std_logic lab=pbias_high}
C {lab_wire.sym} 920 730 0 1 {name=l14 sig_type=std_logic lab=pbias_low}
C {lab_pin.sym} 880 660 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 800 0 0 {name=l16 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 1020 450 0 0 {name=l17 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1080 560 0 0 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1330 100 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1330 240 0 0 {name=l20 sig_type=std_logic lab=pcasc}
C {lab_wire.sym} 1370 170 0 1 {name=l21 sig_type=std_logic lab=nline_mid}
C {lab_wire.sym} 1470 320 0 0 {name=l22 sig_type=std_logic lab=nline_high}
C {lab_pin.sym} 1330 380 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1690 380 0 1 {name=l24 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 1470 540 0 0 {name=l25 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1710 600 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1710 800 0 0 {name=l27 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1470 730 0 0 {name=l28 sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 2040 170 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2860 290 0 1 {name=l30 sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 2330 230 0 0 {name=l31 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 2630 230 0 0 {name=l32 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2970 870 0 1 {name=l33 sig_type=std_logic lab=ngate_filtered}
C {lab_pin.sym} 2830 800 0 0 {name=l34 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 3030 100 0 0 {name=l35 sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 3030 240 0 0 {name=l36 sig_type=std_logic lab=pcasc}
C {lab_wire.sym} 3070 170 0 1 {name=l37 sig_type=std_logic lab=i1p_mid}
C {lab_pin.sym} 3380 100 0 0 {name=l38 sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 3380 240 0 0 {name=l39 sig_type=std_logic lab=pcasc}
C {lab_wire.sym} 3420 170 0 1 {name=l40 sig_type=std_logic lab=i2p_mid}
C {lab_pin.sym} 3130 800 0 0 {name=l41 sig_type=std_logic lab=ngate_filtered}
C {lab_pin.sym} 3130 660 0 0 {name=l42 sig_type=std_logic lab=ncasc}
C {lab_wire.sym} 3170 730 0 1 {name=l43 sig_type=std_logic lab=i1n_mid}
C {lab_pin.sym} 3480 800 0 0 {name=l44 sig_type=std_logic lab=ngate_filtered}
C {lab_pin.sym} 3480 660 0 0 {name=l45 sig_type=std_logic lab=ncasc}
C {lab_wire.sym} 3520 730 0 1 {name=l46 sig_type=std_logic lab=i2n_mid}
C {lab_pin.sym} 120 1270 0 1 {name=l47 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 1340 0 0 {name=l48 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 380 1480 0 0 {name=l49 sig_type=std_logic lab=ngate}
C {lab_wire.sym} 420 1410 0 1 {name=l50 sig_type=std_logic lab=timer_low}
C {lab_wire.sym} 500 1270 0 0 {name=l51 sig_type=std_logic lab=timer_gate}
C {lab_pin.sym} 630 1340 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_wire.sym} 860 1270 0 0 {name=l53 sig_type=std_logic lab=wake_timer}
C {lab_wire.sym} 2000 1270 0 0 {name=l54 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2400 1270 0 1 {name=l55 sig_type=std_logic lab=bypass_b}
C {gnd.sym} 120 660 0 0 {name=l56 lab=vss global=false}
C {gnd.sym} 120 800 0 0 {name=l57 lab=vss global=false}
C {vdd.sym} 520 100 0 0 {name=l58 lab=vdd global=false}
C {vdd.sym} 520 240 0 0 {name=l59 lab=vdd global=false}
C {gnd.sym} 520 520 0 0 {name=l60 lab=vss global=false}
C {gnd.sym} 520 660 0 0 {name=l61 lab=vss global=false}
C {gnd.sym} 520 800 0 0 {name=l62 lab=vss global=false}
C {vdd.sym} 500 380 0 0 {name=l63 lab=vdd global=false}
C {vdd.sym} 600 320 0 0 {name=l64 lab=vdd global=false}
C {vdd.sym} 1020 100 0 0 {name=l65 lab=vdd global=false}
C {vdd.sym} 1020 240 0 0 {name=l66 lab=vdd global=false}
C {gnd.sym} 1020 380 0 0 {name=l67 lab=vss global=false}
C {gnd.sym} 1020 520 0 0 {name=l68 lab=vss global=false}
C {gnd.sym} 1020 660 0 0 {name=l69 lab=vss global=false}
C {gnd.sym} 1020 800 0 0 {name=l70 lab=vss global=false}
C {gnd.sym} 1220 560 0 0 {name=l71 lab=vss global=false}
C {gnd.sym} 1120 610 0 0 {name=l72 lab=vss global=false}
C {vdd.sym} 1470 100 0 0 {name=l73 lab=vdd global=false}
C {vdd.sym} 1470 240 0 0 {name=l74 lab=vdd global=false}
C {vdd.sym} 1470 380 0 0 {name=l75 lab=vdd global=false}
C {gnd.sym} 1550 380 0 0 {name=l76 lab=vss global=false}
C {gnd.sym} 1470 660 0 0 {name=l77 lab=vss global=false}
C {gnd.sym} 1470 800 0 0 {name=l78 lab=vss global=false}
C {gnd.sym} 1850 600 0 0 {name=l79 lab=vss global=false}
C {gnd.sym} 1750 650 0 0 {name=l80 lab=vss global=false}
C {gnd.sym} 1850 800 0 0 {name=l81 lab=vss global=false}
C {vdd.sym} 2470 230 0 0 {name=l82 lab=vdd global=false}
C {gnd.sym} 2770 230 0 0 {name=l83 lab=vss global=false}
C {gnd.sym} 2970 800 0 0 {name=l84 lab=vss global=false}
C {vdd.sym} 3170 100 0 0 {name=l85 lab=vdd global=false}
C {vdd.sym} 3170 240 0 0 {name=l86 lab=vdd global=false}
C {vdd.sym} 3520 100 0 0 {name=l87 lab=vdd global=false}
C {vdd.sym} 3520 240 0 0 {name=l88 lab=vdd global=false}
C {gnd.sym} 3270 660 0 0 {name=l89 lab=vss global=false}
C {gnd.sym} 3270 800 0 0 {name=l90 lab=vss global=false}
C {gnd.sym} 3620 660 0 0 {name=l91 lab=vss global=false}
C {gnd.sym} 3620 800 0 0 {name=l92 lab=vss global=false}
C {vdd.sym} 120 1200 0 0 {name=l93 lab=vdd global=false}
C {gnd.sym} 120 1340 0 0 {name=l94 lab=vss global=false}
C {vdd.sym} 20 1140 0 0 {name=l95 lab=vdd global=false}
C {gnd.sym} 20 1400 0 0 {name=l96 lab=vss global=false}
C {vdd.sym} 520 1200 0 0 {name=l97 lab=vdd global=false}
C {gnd.sym} 520 1340 0 0 {name=l98 lab=vss global=false}
C {gnd.sym} 520 1480 0 0 {name=l99 lab=vss global=false}
C {vdd.sym} 420 1140 0 0 {name=l100 lab=vdd global=false}
C {gnd.sym} 420 1540 0 0 {name=l101 lab=vss global=false}
C {vdd.sym} 770 1200 0 0 {name=l102 lab=vdd global=false}
C {gnd.sym} 770 1340 0 0 {name=l103 lab=vss global=false}
C {vdd.sym} 670 1140 0 0 {name=l104 lab=vdd global=false}
C {gnd.sym} 670 1400 0 0 {name=l105 lab=vss global=false}
C {gnd.sym} 1250 1400 0 0 {name=l106 lab=vss global=false}
C {vdd.sym} 1820 1200 0 0 {name=l107 lab=vdd global=false}
C {gnd.sym} 1820 1340 0 0 {name=l108 lab=vss global=false}
C {vdd.sym} 1720 1140 0 0 {name=l109 lab=vdd global=false}
C {gnd.sym} 1720 1400 0 0 {name=l110 lab=vss global=false}
C {vdd.sym} 2320 1200 0 0 {name=l111 lab=vdd global=false}
C {gnd.sym} 2320 1340 0 0 {name=l112 lab=vss global=false}
C {vdd.sym} 2220 1140 0 0 {name=l113 lab=vdd global=false}
C {gnd.sym} 2220 1400 0 0 {name=l114 lab=vss global=false}
