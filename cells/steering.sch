v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -1240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 -1000 0 1 {name=p2 lab=vddd}
C {iopin.sym} -500 -360 0 1 {name=p3 lab=vss}
C {iopin.sym} -500 -1190 0 1 {name=p4 lab=pd}
C {iopin.sym} -500 -670 0 1 {name=p5 lab=hit}
C {iopin.sym} -500 100 0 1 {name=p6 lab=arm}
C {iopin.sym} -500 -1140 0 1 {name=p7 lab=run}
C {iopin.sym} -500 -260 0 1 {name=p8 lab=i1p}
C {iopin.sym} -500 600 0 1 {name=p9 lab=i1n}
C {iopin.sym} -500 -300 0 1 {name=p10 lab=i2p}
C {iopin.sym} -500 640 0 1 {name=p11 lab=i2n}
C {iopin.sym} -500 -1090 0 1 {name=p12 lab=vcm}
C {iopin.sym} 6350 130 0 0 {name=p13 lab=sump}
C {iopin.sym} 6350 190 0 0 {name=p14 lab=sumn}
C {iopin.sym} 6350 -670 0 0 {name=p15 lab=hit_seen}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -880 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L, fast input} 20 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -460 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, so a short hit keeps its width} 20 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -880 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the flop clocks} 320 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -460 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the flop clocks} 320 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -80 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size logic} 20 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 280 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 20 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -80 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pull-up} 320 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 40 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pull-up} 320 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 280 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 320 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 560 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -80 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size logic} 920 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 920 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 -80 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size logic} 1170 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 280 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 1170 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -880 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 10 fF bridge input} 3620 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -460 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives 10 fF bridge input} 3620 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -80 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pull-up} 1520 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 40 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pull-up} 1520 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 280 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 1520 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 280 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 1760 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -80 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pull-up} 2420 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 40 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR series pull-up} 2420 76 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 280 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 2420 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 280 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 2660 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 -80 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size logic} 2070 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 280 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 2070 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2930 -80 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size logic} 2970 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2930 280 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 2970 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 300 0 1 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, fast make} 4380 336 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 500 0 1 {name=M50 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, slow break} 4380 550 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 300 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, fast make} 3520 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 500 0 0 {name=M52 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, slow break} 3520 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 -160 0 1 {name=M53 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, slow break} 4380 -124 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 40 0 1 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, fast make} 4380 90 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -160 0 0 {name=M55 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, slow break} 3520 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 40 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, fast make} 3520 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 300 0 1 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, fast make} 5780 336 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 500 0 1 {name=M58 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, slow break} 5780 550 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 300 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, fast make} 4920 336 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 500 0 0 {name=M60 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, slow break} 4920 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -160 0 0 {name=M61 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, slow break} 4920 -124 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 40 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, fast make} 4920 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5820 -160 0 1 {name=M63 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, slow break} 5780 -124 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 40 0 1 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, fast make} 5780 90 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -60 0 1 {name=M65 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA, low VSG, small charge} 4080 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -60 0 0 {name=M66 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of the sum switch} 3820 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 400 0 1 {name=M67 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA, low VGS, small charge} 4080 450 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 400 0 0 {name=M68 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of the sum switch} 3820 436 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5180 -60 0 0 {name=M69 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 uA, small charge} 5220 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 -60 0 1 {name=M70 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of the sum switch} 5480 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 400 0 1 {name=M71 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 uA, small charge} 5480 450 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 400 0 0 {name=M72 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of the sum switch} 5220 436 0 0 0.2 0.2 {}
N -40 -880 -40 -670 {}
N -40 -670 -40 -460 {}
N 0 -850 0 -670 {}
N 0 -670 0 -490 {}
N 0 -910 0 -1000 {}
N 0 -880 0 -910 {}
N 0 -430 0 -360 {}
N 0 -460 0 -430 {}
N -500 -670 -40 -670 {}
N 260 -880 260 -670 {}
N 260 -670 260 -460 {}
N 300 -850 300 -670 {}
N 300 -670 300 -490 {}
N 300 -910 300 -1000 {}
N 300 -880 300 -910 {}
N 300 -430 300 -360 {}
N 300 -460 300 -430 {}
N 0 -670 130 -670 {}
N 130 -670 260 -670 {}
N 300 -670 430 -670 {}
N 430 -670 560 -670 {}
N 3560 -880 3560 -670 {}
N 3560 -670 3560 -460 {}
N 3600 -850 3600 -670 {}
N 3600 -670 3600 -490 {}
N 3600 -910 3600 -1000 {}
N 3600 -880 3600 -910 {}
N 3600 -430 3600 -360 {}
N 3600 -460 3600 -430 {}
N 3600 -670 6350 -670 {}
N -500 -1000 3700 -1000 {}
N -500 -360 3700 -360 {}
N -40 -80 -40 100 {}
N -40 100 -40 280 {}
N 0 -50 0 100 {}
N 0 100 0 250 {}
N 0 -110 0 -200 {}
N 0 -80 0 -110 {}
N 0 310 0 380 {}
N 0 280 0 310 {}
N -500 100 -40 100 {}
N 300 -110 300 -200 {}
N 300 310 300 380 {}
N 540 310 540 380 {}
N 300 -80 300 -110 {}
N 300 40 400 40 {}
N 300 280 300 310 {}
N 540 280 540 310 {}
N 0 100 220 100 {}
N 260 -80 220 -80 {}
N 220 -80 220 100 {}
N 220 100 220 280 {}
N 220 280 260 280 {}
N 300 -50 300 10 {}
N 300 70 300 180 {}
N 300 180 300 250 {}
N 300 180 540 180 {}
N 540 180 540 250 {}
N 540 180 640 180 {}
N 860 -80 860 100 {}
N 860 100 860 280 {}
N 900 -50 900 100 {}
N 900 100 900 250 {}
N 900 -110 900 -200 {}
N 900 -80 900 -110 {}
N 900 310 900 380 {}
N 900 280 900 310 {}
N 860 100 830 100 {}
N 1110 -80 1110 100 {}
N 1110 100 1110 280 {}
N 1150 -50 1150 100 {}
N 1150 100 1150 250 {}
N 1150 -110 1150 -200 {}
N 1150 -80 1150 -110 {}
N 1150 310 1150 380 {}
N 1150 280 1150 310 {}
N 900 100 1110 100 {}
N 1150 100 1230 100 {}
N 1500 -110 1500 -200 {}
N 1500 310 1500 380 {}
N 1740 310 1740 380 {}
N 1500 -80 1500 -110 {}
N 1500 40 1600 40 {}
N 1500 280 1500 310 {}
N 1740 280 1740 310 {}
N 1500 -50 1500 10 {}
N 1500 70 1500 180 {}
N 1500 180 1500 250 {}
N 1500 180 1740 180 {}
N 1740 180 1740 250 {}
N 2010 -80 2010 180 {}
N 2010 180 2010 280 {}
N 2050 -50 2050 180 {}
N 2050 180 2050 250 {}
N 2050 -110 2050 -200 {}
N 2050 -80 2050 -110 {}
N 2050 310 2050 380 {}
N 2050 280 2050 310 {}
N 1740 180 2010 180 {}
N 2050 180 2130 180 {}
N 2400 -110 2400 -200 {}
N 2400 310 2400 380 {}
N 2640 310 2640 380 {}
N 2400 -80 2400 -110 {}
N 2400 40 2500 40 {}
N 2400 280 2400 310 {}
N 2640 280 2640 310 {}
N 2400 -50 2400 10 {}
N 2400 70 2400 180 {}
N 2400 180 2400 250 {}
N 2400 180 2640 180 {}
N 2640 180 2640 250 {}
N 2910 -80 2910 180 {}
N 2910 180 2910 280 {}
N 2950 -50 2950 180 {}
N 2950 180 2950 250 {}
N 2950 -110 2950 -200 {}
N 2950 -80 2950 -110 {}
N 2950 310 2950 380 {}
N 2950 280 2950 310 {}
N 2640 180 2910 180 {}
N 2950 180 3030 180 {}
N -240 -200 3100 -200 {}
N -240 380 3100 380 {}
N 3800 -60 3900 -60 {}
N 3800 400 3900 400 {}
N 4100 -60 4000 -60 {}
N 4100 400 4000 400 {}
N 3460 -160 3460 -60 {}
N 3460 -60 3460 40 {}
N 3500 -130 3500 -60 {}
N 3500 -60 3500 10 {}
N 3500 -160 3500 -190 {}
N 3500 40 3500 70 {}
N 3460 -60 3430 -60 {}
N 3500 -60 3760 -60 {}
N 3460 300 3460 400 {}
N 3460 400 3460 500 {}
N 3500 330 3500 400 {}
N 3500 400 3500 470 {}
N 3500 300 3500 270 {}
N 3500 500 3500 530 {}
N 3460 400 3430 400 {}
N 3500 400 3760 400 {}
N 4440 -160 4440 -60 {}
N 4440 -60 4440 40 {}
N 4400 -130 4400 -60 {}
N 4400 -60 4400 10 {}
N 4400 -160 4400 -190 {}
N 4400 40 4400 70 {}
N 4440 -60 4470 -60 {}
N 4400 -60 4140 -60 {}
N 4440 300 4440 400 {}
N 4440 400 4440 500 {}
N 4400 330 4400 400 {}
N 4400 400 4400 470 {}
N 4400 300 4400 270 {}
N 4400 500 4400 530 {}
N 4440 400 4470 400 {}
N 4400 400 4140 400 {}
N 3800 -90 3800 -130 {}
N 3800 -130 3950 -130 {}
N 3950 -130 4100 -130 {}
N 4100 -130 4100 -90 {}
N 3800 430 3800 470 {}
N 3800 470 3950 470 {}
N 3950 470 4100 470 {}
N 4100 470 4100 430 {}
N 3950 -130 3950 -260 {}
N 3950 470 3950 600 {}
N 3800 -30 3800 20 {}
N 3800 370 3800 320 {}
N 4100 -30 4100 130 {}
N 4100 370 4100 190 {}
N 5200 -60 5300 -60 {}
N 5200 400 5300 400 {}
N 5500 -60 5400 -60 {}
N 5500 400 5400 400 {}
N 4860 -160 4860 -60 {}
N 4860 -60 4860 40 {}
N 4900 -130 4900 -60 {}
N 4900 -60 4900 10 {}
N 4900 -160 4900 -190 {}
N 4900 40 4900 70 {}
N 4860 -60 4830 -60 {}
N 4900 -60 5160 -60 {}
N 4860 300 4860 400 {}
N 4860 400 4860 500 {}
N 4900 330 4900 400 {}
N 4900 400 4900 470 {}
N 4900 300 4900 270 {}
N 4900 500 4900 530 {}
N 4860 400 4830 400 {}
N 4900 400 5160 400 {}
N 5840 -160 5840 -60 {}
N 5840 -60 5840 40 {}
N 5800 -130 5800 -60 {}
N 5800 -60 5800 10 {}
N 5800 -160 5800 -190 {}
N 5800 40 5800 70 {}
N 5840 -60 5870 -60 {}
N 5800 -60 5540 -60 {}
N 5840 300 5840 400 {}
N 5840 400 5840 500 {}
N 5800 330 5800 400 {}
N 5800 400 5800 470 {}
N 5800 300 5800 270 {}
N 5800 500 5800 530 {}
N 5840 400 5870 400 {}
N 5800 400 5540 400 {}
N 5200 -90 5200 -130 {}
N 5200 -130 5350 -130 {}
N 5350 -130 5500 -130 {}
N 5500 -130 5500 -90 {}
N 5200 430 5200 470 {}
N 5200 470 5350 470 {}
N 5350 470 5500 470 {}
N 5500 470 5500 430 {}
N 5350 -130 5350 -300 {}
N 5350 470 5350 640 {}
N 5200 -30 5200 190 {}
N 5200 370 5200 320 {}
N 5500 -30 5500 20 {}
N 5500 370 5500 130 {}
N 4100 130 5500 130 {}
N 5500 130 5950 130 {}
N 5950 130 6350 130 {}
N 4100 190 5200 190 {}
N 5200 190 6150 190 {}
N 6150 190 6350 190 {}
N -500 -300 5350 -300 {}
N -500 -260 3950 -260 {}
N -500 600 3950 600 {}
N -500 640 5350 640 {}
C {lab_wire.sym} 90 -670 0 0 {name=l1 sig_type=std_logic lab=hit_b}
C {lab_wire.sym} 400 -670 0 0 {name=l3 sig_type=std_logic lab=hit_buf}
C {vdd.sym} 400 40 0 0 {name=l27 lab=vddd global=false}
C {lab_wire.sym} 120 100 0 1 {name=l28 sig_type=std_logic lab=arm_b}
C {lab_pin.sym} 260 40 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 500 280 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_wire.sym} 300 -20 0 0 {name=l31 sig_type=std_logic lab=enable_mid}
C {lab_pin.sym} 640 180 0 1 {name=l32 sig_type=std_logic lab=enable}
C {lab_pin.sym} 830 100 0 0 {name=l33 sig_type=std_logic lab=run}
C {lab_wire.sym} 1010 100 0 1 {name=l34 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 1230 100 0 1 {name=l35 sig_type=std_logic lab=run_buf}
C {lab_pin.sym} 1460 -80 0 0 {name=l36 sig_type=std_logic lab=latch_b}
C {vdd.sym} 1600 40 0 0 {name=l37 lab=vddd global=false}
C {lab_pin.sym} 1460 40 0 0 {name=l38 sig_type=std_logic lab=run_buf}
C {lab_pin.sym} 1460 280 0 0 {name=l39 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 1700 280 0 0 {name=l40 sig_type=std_logic lab=run_buf}
C {lab_wire.sym} 1500 -20 0 0 {name=l41 sig_type=std_logic lab=charge_mid}
C {lab_wire.sym} 1900 180 0 1 {name=l42 sig_type=std_logic lab=charge}
C {lab_pin.sym} 2130 180 0 1 {name=l43 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 2360 -80 0 0 {name=l44 sig_type=std_logic lab=latch_b}
C {vdd.sym} 2500 40 0 0 {name=l45 lab=vddd global=false}
C {lab_pin.sym} 2360 40 0 0 {name=l46 sig_type=std_logic lab=run_b}
C {lab_pin.sym} 2360 280 0 0 {name=l47 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 2600 280 0 0 {name=l48 sig_type=std_logic lab=run_b}
C {lab_wire.sym} 2400 -20 0 0 {name=l49 sig_type=std_logic lab=rundown_mid}
C {lab_wire.sym} 2800 180 0 1 {name=l50 sig_type=std_logic lab=rundown}
C {lab_pin.sym} 3030 180 0 1 {name=l51 sig_type=std_logic lab=rundown_b}
C {vdd.sym} -240 -200 0 0 {name=l52 lab=vddd global=false}
C {gnd.sym} -240 380 0 0 {name=l53 lab=vss global=false}
C {vdd.sym} 3900 -60 0 0 {name=l54 lab=vdd global=false}
C {gnd.sym} 3900 400 0 0 {name=l55 lab=vss global=false}
C {vdd.sym} 4000 -60 0 0 {name=l56 lab=vdd global=false}
C {gnd.sym} 4000 400 0 0 {name=l57 lab=vss global=false}
C {vdd.sym} 3500 -190 0 0 {name=l58 lab=vddd global=false}
C {gnd.sym} 3500 70 0 0 {name=l59 lab=vss global=false}
C {lab_pin.sym} 3430 -60 0 0 {name=l60 sig_type=std_logic lab=charge_b}
C {lab_wire.sym} 3630 -60 0 0 {name=l61 sig_type=std_logic lab=p1_dump}
C {vdd.sym} 3500 270 0 0 {name=l62 lab=vddd global=false}
C {gnd.sym} 3500 530 0 0 {name=l63 lab=vss global=false}
C {lab_pin.sym} 3430 400 0 0 {name=l64 sig_type=std_logic lab=charge}
C {lab_wire.sym} 3630 400 0 0 {name=l65 sig_type=std_logic lab=n1_dump}
C {vdd.sym} 4400 -190 0 0 {name=l66 lab=vddd global=false}
C {gnd.sym} 4400 70 0 0 {name=l67 lab=vss global=false}
C {lab_pin.sym} 4470 -60 0 1 {name=l68 sig_type=std_logic lab=charge}
C {lab_wire.sym} 4270 -60 0 0 {name=l69 sig_type=std_logic lab=p1_sum}
C {vdd.sym} 4400 270 0 0 {name=l70 lab=vddd global=false}
C {gnd.sym} 4400 530 0 0 {name=l71 lab=vss global=false}
C {lab_pin.sym} 4470 400 0 1 {name=l72 sig_type=std_logic lab=charge_b}
C {lab_wire.sym} 4270 400 0 0 {name=l73 sig_type=std_logic lab=n1_sum}
C {lab_wire.sym} 3950 -160 1 1 {name=l74 sig_type=std_logic lab=i1p}
C {lab_wire.sym} 3950 500 1 0 {name=l75 sig_type=std_logic lab=i1n}
C {lab_pin.sym} 3800 20 0 1 {name=l76 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3800 320 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {vdd.sym} 5300 -60 0 0 {name=l78 lab=vdd global=false}
C {gnd.sym} 5300 400 0 0 {name=l79 lab=vss global=false}
C {vdd.sym} 5400 -60 0 0 {name=l80 lab=vdd global=false}
C {gnd.sym} 5400 400 0 0 {name=l81 lab=vss global=false}
C {vdd.sym} 4900 -190 0 0 {name=l82 lab=vddd global=false}
C {gnd.sym} 4900 70 0 0 {name=l83 lab=vss global=false}
C {lab_pin.sym} 4830 -60 0 0 {name=l84 sig_type=std_logic lab=rundown}
C {lab_wire.sym} 5030 -60 0 0 {name=l85 sig_type=std_logic lab=p2_sum}
C {vdd.sym} 4900 270 0 0 {name=l86 lab=vddd global=false}
C {gnd.sym} 4900 530 0 0 {name=l87 lab=vss global=false}
C {lab_pin.sym} 4830 400 0 0 {name=l88 sig_type=std_logic lab=rundown}
C {lab_wire.sym} 5030 400 0 0 {name=l89 sig_type=std_logic lab=n2_dump}
C {vdd.sym} 5800 -190 0 0 {name=l90 lab=vddd global=false}
C {gnd.sym} 5800 70 0 0 {name=l91 lab=vss global=false}
C {lab_pin.sym} 5870 -60 0 1 {name=l92 sig_type=std_logic lab=rundown_b}
C {lab_wire.sym} 5670 -60 0 0 {name=l93 sig_type=std_logic lab=p2_dump}
C {vdd.sym} 5800 270 0 0 {name=l94 lab=vddd global=false}
C {gnd.sym} 5800 530 0 0 {name=l95 lab=vss global=false}
C {lab_pin.sym} 5870 400 0 1 {name=l96 sig_type=std_logic lab=rundown_b}
C {lab_wire.sym} 5670 400 0 0 {name=l97 sig_type=std_logic lab=n2_sum}
C {lab_wire.sym} 5350 -160 1 1 {name=l98 sig_type=std_logic lab=i2p}
C {lab_wire.sym} 5350 500 1 0 {name=l99 sig_type=std_logic lab=i2n}
C {lab_pin.sym} 5200 320 0 1 {name=l100 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5500 20 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 4200 130 0 1 {name=l102 sig_type=std_logic lab=sump}
C {lab_wire.sym} 4200 190 0 1 {name=l103 sig_type=std_logic lab=sumn}
T {ARM AND POWER-DOWN} 20 -180 0 0 0.3 0.3 {layer=4}
T {RUN RECEIVER} 920 -180 0 0 0.3 0.3 {layer=4}
T {CHARGE AND RUNDOWN} 1520 -180 0 0 0.3 0.3 {layer=4}
T {SWITCH DRIVERS} 3560 -230 0 0 0.3 0.3 {layer=4}
T {I1 SWITCHES} 3760 -230 0 0 0.3 0.3 {layer=4}
T {I2 SWITCHES} 5160 -350 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-up} 140 1236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-up} 340 1236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1340 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2-stack} 140 1376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1460 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2-stack} 140 1496 0 0 0.2 0.2 {}
C {vdd.sym} 120 1170 0 0 {name=lh1 lab=vddd global=false}
C {vdd.sym} 320 1170 0 0 {name=lh2 lab=vddd global=false}
N 120 1200 120 1170 {}
N 320 1200 320 1170 {}
N 120 1230 120 1310 {}
N 320 1230 320 1270 {}
N 120 1270 480 1270 {}
N 120 1370 120 1430 {}
C {lab_pin.sym} 120 1340 0 1 {name=lh3 sig_type=std_logic lab=vss}
N 120 1460 120 1490 {}
C {gnd.sym} 120 1490 0 0 {name=lh4 lab=vss global=false}
N 80 1200 80 1340 {}
C {iopin.sym} -200 1300 0 1 {name=p16 lab=phi1}
N -200 1300 80 1300 {}
C {lab_pin.sym} 280 1200 0 0 {name=lh5 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 80 1460 0 0 {name=lh6 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the phase inverter} 540 1236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1460 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 540 1496 0 0 0.2 0.2 {}
C {vdd.sym} 520 1170 0 0 {name=lh7 lab=vddd global=false}
N 520 1200 520 1170 {}
N 480 1200 480 1460 {}
N 520 1230 520 1430 {}
N 520 1460 520 1490 {}
C {gnd.sym} 520 1490 0 0 {name=lh8 lab=vss global=false}
C {iopin.sym} 800 1330 0 0 {name=p18 lab=phi1_gated}
N 520 1330 800 1330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-up} 140 1836 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 pull-up} 340 1836 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1940 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2-stack} 140 1976 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2060 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2-stack} 140 2096 0 0 0.2 0.2 {}
C {vdd.sym} 120 1770 0 0 {name=lh9 lab=vddd global=false}
C {vdd.sym} 320 1770 0 0 {name=lh10 lab=vddd global=false}
N 120 1800 120 1770 {}
N 320 1800 320 1770 {}
N 120 1830 120 1910 {}
N 320 1830 320 1870 {}
N 120 1870 480 1870 {}
N 120 1970 120 2030 {}
C {lab_pin.sym} 120 1940 0 1 {name=lh11 sig_type=std_logic lab=vss}
N 120 2060 120 2090 {}
C {gnd.sym} 120 2090 0 0 {name=lh12 lab=vss global=false}
N 80 1800 80 1940 {}
C {iopin.sym} -200 1900 0 1 {name=p17 lab=phi2}
N -200 1900 80 1900 {}
C {lab_pin.sym} 280 1800 0 0 {name=lh13 sig_type=std_logic lab=latch_b}
C {lab_pin.sym} 80 2060 0 0 {name=lh14 sig_type=std_logic lab=latch_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the phase inverter} 540 1836 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2060 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size logic} 540 2096 0 0 0.2 0.2 {}
C {vdd.sym} 520 1770 0 0 {name=lh15 lab=vddd global=false}
N 520 1800 520 1770 {}
N 480 1800 480 2060 {}
N 520 1830 520 2030 {}
N 520 2060 520 2090 {}
C {gnd.sym} 520 2090 0 0 {name=lh16 lab=vss global=false}
C {iopin.sym} 800 1930 0 0 {name=p19 lab=phi2_gated}
N 520 1930 800 1930 {}
T {CMFB PHASE HOLD} -20 1050 0 0 0.3 0.3 {layer=4}
T {phases pass only while the latch is clear, so they stop at the hit} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=M85 l=0.25u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off, M65 less M69 junction on sumn} 1340 1236 0 0 0.2 0.2 {}
N 1320 1230 1320 1290 {}
C {lab_pin.sym} 1320 1290 0 1 {name=lh17 sig_type=std_logic lab=sumn}
N 1320 1170 1320 1110 {}
C {lab_pin.sym} 1320 1110 0 1 {name=lh18 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 1200 0 1 {name=lh19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1200 0 0 {name=lh20 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1460 0 0 {name=M86 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off, M67 less M71 junction on sump} 1340 1496 0 0 0.2 0.2 {}
N 1320 1430 1320 1370 {}
C {lab_pin.sym} 1320 1370 0 1 {name=lh21 sig_type=std_logic lab=sump}
N 1320 1490 1320 1550 {}
C {lab_pin.sym} 1320 1550 0 1 {name=lh22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 1460 0 1 {name=lh23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1460 0 0 {name=lh24 sig_type=std_logic lab=vss}
T {LEAKAGE TWINS} 1280 1050 0 0 0.3 0.3 {layer=4}
T {each summing node gets the same PMOS and NMOS drain area} 1280 1090 0 0 0.2 0.2 {}
C {lab_wire.sym} 220 1270 0 0 {name=lw0a sig_type=std_logic lab=phi1_nand}
C {lab_wire.sym} 120 1400 0 1 {name=lw0b sig_type=std_logic lab=phi1_mid}
C {lab_wire.sym} 220 1870 0 0 {name=lw1a sig_type=std_logic lab=phi2_nand}
C {lab_wire.sym} 120 2000 0 1 {name=lw1b sig_type=std_logic lab=phi2_mid}
N 560 -670 560 -740 {}
N 750 -700 750 -740 {}
C {lab_pin.sym} 750 -740 0 1 {name=l901 sig_type=std_logic lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -670 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {master pass} 740 -634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -670 0 1 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {master pass} 760 -634 0 1 0.2 0.2 {}
N 720 -700 780 -700 {}
N 720 -640 780 -640 {}
N 720 -670 740 -670 {}
C {lab_pin.sym} 740 -670 0 1 {name=l902 sig_type=std_logic lab=vddd}
N 780 -670 760 -670 {}
C {lab_pin.sym} 760 -670 0 0 {name=l903 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -670 0 0 {name=l904 sig_type=std_logic lab=hit_buf}
C {lab_pin.sym} 820 -670 0 1 {name=l905 sig_type=std_logic lab=hit_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -670 0 0 {name=MA8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak hold} 940 -634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -670 0 1 {name=MA7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak hold} 960 -634 0 1 0.2 0.2 {}
N 920 -700 980 -700 {}
N 920 -640 980 -640 {}
N 920 -670 940 -670 {}
C {lab_pin.sym} 940 -670 0 1 {name=l906 sig_type=std_logic lab=vddd}
N 980 -670 960 -670 {}
C {lab_pin.sym} 960 -670 0 0 {name=l907 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -670 0 0 {name=l908 sig_type=std_logic lab=hit_b}
C {lab_pin.sym} 1020 -670 0 1 {name=l909 sig_type=std_logic lab=hit_buf}
N 780 -640 920 -640 {}
C {lab_wire.sym} 850 -640 0 0 {name=l910 sig_type=std_logic lab=m}
N 980 -640 1120 -640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -880 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size} 1180 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -460 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} 1180 -424 0 0 0.2 0.2 {}
N 1160 -910 1160 -1000 {}
N 1160 -880 1160 -910 {}
N 1160 -850 1160 -490 {}
N 1160 -460 1160 -430 {}
N 1160 -430 1160 -360 {}
N 1120 -880 1120 -460 {}
N 1160 -670 1320 -670 {}
C {lab_wire.sym} 1240 -670 0 0 {name=l911 sig_type=std_logic lab=m_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -880 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the slave} 1380 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -460 0 0 {name=MA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min size} 1380 -424 0 0 0.2 0.2 {}
N 1360 -910 1360 -1000 {}
N 1360 -880 1360 -910 {}
N 1360 -850 1360 -490 {}
N 1360 -460 1360 -430 {}
N 1360 -430 1360 -360 {}
N 1320 -880 1320 -460 {}
C {lab_wire.sym} 950 -700 0 0 {name=l912 sig_type=std_logic lab=m_f}
C {lab_wire.sym} 1360 -760 0 1 {name=l913 sig_type=std_logic lab=m_f}
N 1360 -700 1540 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -670 0 0 {name=MA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast slave pass} 1560 -634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -670 0 1 {name=MA9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast slave pass} 1580 -634 0 1 0.2 0.2 {}
N 1540 -700 1600 -700 {}
N 1540 -640 1600 -640 {}
N 1540 -670 1560 -670 {}
C {lab_pin.sym} 1560 -670 0 1 {name=l914 sig_type=std_logic lab=vddd}
N 1600 -670 1580 -670 {}
C {lab_pin.sym} 1580 -670 0 0 {name=l915 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -670 0 0 {name=l916 sig_type=std_logic lab=hit_b}
C {lab_pin.sym} 1640 -670 0 1 {name=l917 sig_type=std_logic lab=hit_buf}
N 1600 -640 1760 -640 {}
C {lab_wire.sym} 1680 -640 0 0 {name=l918 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -880 0 0 {name=MA11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size} 1820 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -880 0 1 {name=MA12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min size} 1900 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -580 0 0 {name=MA13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall} 1820 -544 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -460 0 0 {name=MA14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall} 1820 -424 0 0 0.2 0.2 {}
N 1800 -910 1800 -1000 {}
N 1800 -880 1800 -910 {}
N 1840 -910 1840 -1000 {}
N 1840 -880 1840 -910 {}
N 1800 -850 1800 -810 {}
N 1800 -810 1840 -810 {}
N 1840 -810 1840 -850 {}
N 1800 -810 1800 -610 {}
C {lab_wire.sym} 1800 -760 0 0 {name=l919 sig_type=std_logic lab=y}
N 1800 -550 1800 -490 {}
C {lab_wire.sym} 1800 -520 0 0 {name=l920 sig_type=std_logic lab=y_mid}
N 1800 -580 1820 -580 {}
C {lab_pin.sym} 1820 -580 0 1 {name=l921 sig_type=std_logic lab=vss}
N 1800 -460 1800 -430 {}
N 1800 -430 1800 -360 {}
N 1760 -880 1760 -580 {}
C {lab_pin.sym} 1880 -880 0 1 {name=l922 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1760 -460 0 0 {name=l923 sig_type=std_logic lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -880 0 0 {name=MA15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak hold} 2040 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -460 0 0 {name=MA16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak hold} 2040 -424 0 0 0.2 0.2 {}
N 2020 -910 2020 -1000 {}
N 2020 -880 2020 -910 {}
N 2020 -850 2020 -490 {}
N 2020 -460 2020 -430 {}
N 2020 -430 2020 -360 {}
N 1980 -880 1980 -460 {}
N 1800 -700 1980 -700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -670 0 0 {name=MA18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold pass} 2200 -634 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -670 0 1 {name=MA17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pass} 2220 -634 0 1 0.2 0.2 {}
N 2180 -700 2240 -700 {}
N 2180 -640 2240 -640 {}
N 2180 -670 2200 -670 {}
C {lab_pin.sym} 2200 -670 0 1 {name=l924 sig_type=std_logic lab=vddd}
N 2240 -670 2220 -670 {}
C {lab_pin.sym} 2220 -670 0 0 {name=l925 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -670 0 0 {name=l926 sig_type=std_logic lab=hit_buf}
C {lab_pin.sym} 2280 -670 0 1 {name=l927 sig_type=std_logic lab=hit_b}
N 2020 -700 2180 -700 {}
C {lab_wire.sym} 2100 -700 0 0 {name=l928 sig_type=std_logic lab=s_f}
C {lab_wire.sym} 2210 -640 0 0 {name=l929 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -880 0 0 {name=MA19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {quick rise into the buffer} 2480 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -460 0 0 {name=MA20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quick rise into the buffer} 2480 -424 0 0 0.2 0.2 {}
N 2460 -910 2460 -1000 {}
N 2460 -880 2460 -910 {}
N 2460 -850 2460 -490 {}
N 2460 -460 2460 -430 {}
N 2460 -430 2460 -360 {}
N 2420 -880 2420 -460 {}
C {lab_wire.sym} 2420 -760 0 0 {name=l930 sig_type=std_logic lab=y}
C {lab_wire.sym} 2460 -760 0 1 {name=l931 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -880 0 0 {name=MA21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives ten gates} 2680 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -460 0 0 {name=MA22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives ten gates} 2680 -424 0 0 0.2 0.2 {}
N 2660 -910 2660 -1000 {}
N 2660 -880 2660 -910 {}
N 2660 -850 2660 -490 {}
N 2660 -460 2660 -430 {}
N 2660 -430 2660 -360 {}
N 2620 -880 2620 -460 {}
N 2460 -670 2620 -670 {}
N 2660 -670 3560 -670 {}
C {lab_wire.sym} 3300 -670 0 0 {name=l932 sig_type=std_logic lab=latch_b}
T {HIT CAPTURE FLOP} 640 -1060 0 0 0.3 0.3 {layer=4}
