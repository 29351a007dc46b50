v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 760 0 1 {name=p2 lab=vss}
C {iopin.sym} -800 -460 0 1 {name=p3 lab=pd}
C {iopin.sym} -800 -760 0 1 {name=p4 lab=vbn}
C {iopin.sym} -800 -700 0 1 {name=p5 lab=vbp}
C {iopin.sym} -800 -640 0 1 {name=p6 lab=vcn}
C {iopin.sym} -800 -580 0 1 {name=p7 lab=vcp}
C {iopin.sym} -800 -520 0 1 {name=p8 lab=vcm}
C {iopin.sym} -800 -1150 0 1 {name=p9 lab=sump}
C {iopin.sym} -800 -900 0 1 {name=p10 lab=sumn}
C {iopin.sym} 3360 0 0 0 {name=p11 lab=outp}
C {iopin.sym} 3360 -960 0 0 {name=p12 lab=outn}
C {iopin.sym} 3360 -1050 0 0 {name=p13 lab=capp}
C {iopin.sym} 3360 -1300 0 0 {name=p14 lab=capn}
C {iopin.sym} 3360 -480 0 0 {name=p15 lab=cmo}
C {iopin.sym} 3360 -400 0 0 {name=p16 lab=cmi}
C {iopin.sym} -800 -400 0 1 {name=p17 lab=reset}
C {iopin.sym} -800 -340 0 1 {name=p18 lab=phi1}
C {iopin.sym} -800 -280 0 1 {name=p19 lab=phi2}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -560 0 0 {name=M1 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, L for gain} 860 -524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -560 0 1 {name=M2 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, L for gain} 620 -524 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=M3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 vbn units, 80 uA} 760 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 1 {name=M4 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16 vbp units, 80 uA} 1160 -664 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -700 0 0 {name=M5 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16 vbp units, 80 uA} 320 -664 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 1 {name=M6 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 vcp units, 40 uA} 1160 -524 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -560 0 0 {name=M7 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 vcp units, 40 uA} 320 -524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 1 {name=M8 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 fingers, L=1u for gain} 1160 -364 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -400 0 0 {name=M9 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 fingers, L=1u for gain} 320 -364 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 1 {name=M10 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 replica fingers, 40 uA at cmref} 1160 -214 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -250 0 0 {name=M11 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 replica fingers, 40 uA at cmref} 320 -214 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 250 0 0 {name=M41 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 vbp units, as 16 above} 1520 286 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 370 0 0 {name=M42 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 vcp unit, as 8 above} 1520 406 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 370 0 0 {name=M43 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the tail-like VDS} 1920 406 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 490 0 0 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 vbn unit, half-tail replica} 1920 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 490 0 0 {name=M45 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as XM8, one finger} 1520 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 610 0 1 {name=M46 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as XM10, one finger} 1480 646 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -360 -1225 2 1 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF, bottom plate on output} -320 -1189 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -360 -975 2 1 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
T {2 pF, bottom plate on output} -320 -939 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -1225 2 1 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L, tau 5 ns at slow_cold} -80 -1189 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1225 0 0 {name=M13 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cancels NMOS charge injection} 260 -1189 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -975 2 1 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L, tau 5 ns at slow_cold} -80 -939 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -975 0 0 {name=M15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cancels NMOS charge injection} 260 -939 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -240 2 1 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF, about cmi gate load} 1740 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -720 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF, about cmi gate load} 1740 -684 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 -240 2 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {equal to sense, fast wake-up preset} 1960 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 -720 0 1 {name=C6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {equal to sense, fast wake-up preset} 1960 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -230 2 1 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small charge, 150 fF settles fast} 2580 -194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -230 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mid-rail TG half} 2900 -194 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -730 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small charge, 150 fF settles fast} 2580 -694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -730 2 1 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mid-rail TG half} 2900 -694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -390 2 1 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmref is low, NMOS alone} 2580 -354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -570 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmref is low, NMOS alone} 2580 -534 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -80 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small charge, 150 fF settles fast} 1960 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -80 2 1 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mid-rail TG half} 2280 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -880 2 1 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small charge, 150 fF settles fast} 1960 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -880 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mid-rail TG half} 2280 -844 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -400 2 1 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmo near vbn, NMOS alone} 1960 -364 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -560 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cmo near vbn, NMOS alone} 1960 -524 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -390 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds CMFB sinks off in pd} 3180 -334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 520 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter} -660 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 320 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter} -660 356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 520 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives reset gates} -360 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 320 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives reset gates} -360 356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter} 40 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter} 40 356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light switch load} 340 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light switch load} 340 356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L inverter} 740 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min L inverter} 740 356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light switch load} 1040 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light switch load} 1040 356 0 0 0.2 0.2 {}
N -360 -1255 -360 -1300 {}
N -360 -1195 -360 -1150 {}
N -100 -1255 -100 -1300 {}
N -100 -1195 -100 -1150 {}
N 240 -1255 240 -1300 {}
N 240 -1195 240 -1150 {}
N -140 -1225 -170 -1225 {}
N 200 -1225 170 -1225 {}
N -100 -1225 0 -1225 {}
N 240 -1225 340 -1225 {}
N -360 -1005 -360 -1050 {}
N -360 -945 -360 -900 {}
N -100 -1005 -100 -1050 {}
N -100 -945 -100 -900 {}
N 240 -1005 240 -1050 {}
N 240 -945 240 -900 {}
N -140 -975 -170 -975 {}
N 200 -975 170 -975 {}
N -100 -975 0 -975 {}
N 240 -975 340 -975 {}
N -800 -1150 -360 -1150 {}
N -360 -1150 -100 -1150 {}
N -100 -1150 240 -1150 {}
N 240 -1150 780 -1150 {}
N -800 -900 -360 -900 {}
N -360 -900 -100 -900 {}
N -100 -900 240 -900 {}
N 240 -900 700 -900 {}
N -360 -1300 -100 -1300 {}
N -100 -1300 240 -1300 {}
N 240 -1300 3360 -1300 {}
N -360 -1050 -100 -1050 {}
N -100 -1050 240 -1050 {}
N 240 -1050 3360 -1050 {}
N 300 -700 300 -730 {}
N 1180 -700 1180 -730 {}
N 260 -700 230 -700 {}
N 260 -560 230 -560 {}
N 260 -400 230 -400 {}
N 260 -250 230 -250 {}
N 1220 -700 1250 -700 {}
N 1220 -560 1250 -560 {}
N 1220 -400 1250 -400 {}
N 1220 -250 1250 -250 {}
N 700 -400 670 -400 {}
N 300 -560 400 -560 {}
N 300 -400 400 -400 {}
N 1180 -560 1080 -560 {}
N 1180 -400 1080 -400 {}
N 640 -560 530 -560 {}
N 840 -560 950 -560 {}
N 300 -250 300 -220 {}
N 1180 -250 1180 -220 {}
N 740 -400 740 -370 {}
N 300 -670 300 -630 {}
N 300 -630 300 -590 {}
N 300 -530 300 -460 {}
N 300 -460 300 -430 {}
N 300 -370 300 -280 {}
N 300 -220 300 -150 {}
N 1180 -670 1180 -630 {}
N 1180 -630 1180 -590 {}
N 1180 -530 1180 -500 {}
N 1180 -500 1180 -430 {}
N 1180 -370 1180 -280 {}
N 1180 -220 1180 -150 {}
N 240 -150 1240 -150 {}
N 300 -630 640 -630 {}
N 640 -630 640 -590 {}
N 1180 -630 840 -630 {}
N 840 -630 840 -590 {}
N 640 -530 640 -490 {}
N 640 -490 740 -490 {}
N 740 -490 840 -490 {}
N 840 -490 840 -530 {}
N 740 -490 740 -430 {}
N 700 -900 700 -560 {}
N 700 -560 680 -560 {}
N 780 -1150 780 -560 {}
N 780 -560 800 -560 {}
N 1180 -500 1380 -500 {}
N 1380 -500 1380 -960 {}
N 300 -460 1420 -460 {}
N 1420 -460 1420 0 {}
N 1700 -750 1700 -960 {}
N 1700 -690 1700 -480 {}
N 1700 -270 1700 -480 {}
N 1700 -210 1700 0 {}
N 1940 -910 1940 -960 {}
N 1940 -850 1940 -800 {}
N 2260 -910 2260 -960 {}
N 2260 -850 2260 -800 {}
N 1940 -750 1940 -800 {}
N 1940 -690 1940 -640 {}
N 1940 -590 1940 -640 {}
N 1940 -530 1940 -480 {}
N 2560 -760 2560 -800 {}
N 2560 -700 2560 -670 {}
N 2880 -760 2880 -800 {}
N 2880 -700 2880 -670 {}
N 2560 -670 2880 -670 {}
N 2880 -670 2980 -670 {}
N 2560 -600 2560 -640 {}
N 2560 -540 2560 -510 {}
N 2560 -510 2670 -510 {}
N 1940 -800 2260 -800 {}
N 2260 -800 2560 -800 {}
N 2560 -800 2880 -800 {}
N 1940 -640 2560 -640 {}
N 1900 -880 1870 -880 {}
N 1940 -880 2040 -880 {}
N 2220 -880 2190 -880 {}
N 2260 -880 2360 -880 {}
N 1900 -560 1870 -560 {}
N 1940 -560 2040 -560 {}
N 2520 -730 2490 -730 {}
N 2560 -730 2660 -730 {}
N 2840 -730 2810 -730 {}
N 2880 -730 2980 -730 {}
N 2520 -570 2490 -570 {}
N 2560 -570 2660 -570 {}
N 1940 -110 1940 -160 {}
N 1940 -50 1940 0 {}
N 2260 -110 2260 -160 {}
N 2260 -50 2260 0 {}
N 1940 -270 1940 -320 {}
N 1940 -210 1940 -160 {}
N 1940 -430 1940 -480 {}
N 1940 -370 1940 -320 {}
N 2560 -260 2560 -290 {}
N 2560 -200 2560 -160 {}
N 2880 -260 2880 -290 {}
N 2880 -200 2880 -160 {}
N 2560 -290 2880 -290 {}
N 2880 -290 2980 -290 {}
N 2560 -360 2560 -320 {}
N 2560 -420 2560 -450 {}
N 2560 -450 2670 -450 {}
N 1940 -160 2260 -160 {}
N 2260 -160 2560 -160 {}
N 2560 -160 2880 -160 {}
N 1940 -320 2560 -320 {}
N 1900 -80 1870 -80 {}
N 1940 -80 2040 -80 {}
N 2220 -80 2190 -80 {}
N 2260 -80 2360 -80 {}
N 1900 -400 1870 -400 {}
N 1940 -400 2040 -400 {}
N 2520 -230 2490 -230 {}
N 2560 -230 2660 -230 {}
N 2840 -230 2810 -230 {}
N 2880 -230 2980 -230 {}
N 2520 -390 2490 -390 {}
N 2560 -390 2660 -390 {}
N 1380 -960 1700 -960 {}
N 1700 -960 1940 -960 {}
N 1940 -960 2260 -960 {}
N 2260 -960 3360 -960 {}
N 1420 0 1700 0 {}
N 1700 0 1940 0 {}
N 1940 0 2260 0 {}
N 2260 0 3360 0 {}
N 1700 -480 1940 -480 {}
N 1940 -480 3160 -480 {}
N 3160 -480 3360 -480 {}
N 3160 -420 3160 -480 {}
N 3160 -390 3160 -360 {}
N 3120 -390 3090 -390 {}
N -800 160 2000 160 {}
N -800 760 2000 760 {}
N -720 320 -720 420 {}
N -720 420 -720 520 {}
N -680 350 -680 420 {}
N -680 420 -680 490 {}
N -420 320 -420 420 {}
N -420 420 -420 520 {}
N -380 350 -380 420 {}
N -380 420 -380 490 {}
N -680 320 -680 290 {}
N -680 290 -680 160 {}
N -680 520 -680 550 {}
N -680 550 -680 760 {}
N -380 320 -380 290 {}
N -380 290 -380 160 {}
N -380 520 -380 550 {}
N -380 550 -380 760 {}
N -760 420 -720 420 {}
N -680 420 -420 420 {}
N -380 420 -290 420 {}
N -20 320 -20 420 {}
N -20 420 -20 520 {}
N 20 350 20 420 {}
N 20 420 20 490 {}
N 280 320 280 420 {}
N 280 420 280 520 {}
N 320 350 320 420 {}
N 320 420 320 490 {}
N 20 320 20 290 {}
N 20 290 20 160 {}
N 20 520 20 550 {}
N 20 550 20 760 {}
N 320 320 320 290 {}
N 320 290 320 160 {}
N 320 520 320 550 {}
N 320 550 320 760 {}
N -60 420 -20 420 {}
N 20 420 280 420 {}
N 320 420 410 420 {}
N 680 320 680 420 {}
N 680 420 680 520 {}
N 720 350 720 420 {}
N 720 420 720 490 {}
N 980 320 980 420 {}
N 980 420 980 520 {}
N 1020 350 1020 420 {}
N 1020 420 1020 490 {}
N 720 320 720 290 {}
N 720 290 720 160 {}
N 720 520 720 550 {}
N 720 550 720 760 {}
N 1020 320 1020 290 {}
N 1020 290 1020 160 {}
N 1020 520 1020 550 {}
N 1020 550 1020 760 {}
N 640 420 680 420 {}
N 720 420 980 420 {}
N 1020 420 1110 420 {}
N 1500 220 1500 160 {}
N 1500 640 1500 760 {}
N 1900 520 1900 760 {}
N 1500 250 1500 220 {}
N 1500 370 1600 370 {}
N 1500 490 1600 490 {}
N 1500 610 1500 640 {}
N 1900 370 2000 370 {}
N 1900 490 1900 520 {}
N 1460 250 1430 250 {}
N 1460 370 1430 370 {}
N 1460 490 1430 490 {}
N 1860 370 1830 370 {}
N 1860 490 1830 490 {}
N 1500 280 1500 310 {}
N 1500 310 1500 340 {}
N 1500 310 1900 310 {}
N 1900 310 1900 340 {}
N 1500 400 1500 430 {}
N 1500 430 1500 460 {}
N 1500 430 1660 430 {}
N 1660 430 1660 610 {}
N 1660 610 1540 610 {}
N 1500 520 1500 580 {}
N 1900 400 1900 460 {}
C {lab_pin.sym} -170 -1225 0 0 {name=l1 sig_type=std_logic lab=reset_on}
C {lab_pin.sym} 170 -1225 0 0 {name=l2 sig_type=std_logic lab=reset_off}
C {gnd.sym} 0 -1225 0 0 {name=l3 lab=vss global=false}
C {vdd.sym} 340 -1225 0 0 {name=l4 lab=vdd global=false}
C {lab_pin.sym} -170 -975 0 0 {name=l5 sig_type=std_logic lab=reset_on}
C {lab_pin.sym} 170 -975 0 0 {name=l6 sig_type=std_logic lab=reset_off}
C {gnd.sym} 0 -975 0 0 {name=l7 lab=vss global=false}
C {vdd.sym} 340 -975 0 0 {name=l8 lab=vdd global=false}
C {vdd.sym} 300 -730 0 0 {name=l9 lab=vdd global=false}
C {vdd.sym} 1180 -730 0 0 {name=l10 lab=vdd global=false}
C {lab_pin.sym} 230 -700 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 230 -560 0 0 {name=l12 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 230 -400 0 0 {name=l13 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 230 -250 0 0 {name=l14 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 1250 -700 0 1 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1250 -560 0 1 {name=l16 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1250 -400 0 1 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1250 -250 0 1 {name=l18 sig_type=std_logic lab=cmi}
C {lab_pin.sym} 670 -400 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {vdd.sym} 400 -560 0 0 {name=l20 lab=vdd global=false}
C {gnd.sym} 400 -400 0 0 {name=l21 lab=vss global=false}
C {vdd.sym} 1080 -560 0 0 {name=l22 lab=vdd global=false}
C {gnd.sym} 1080 -400 0 0 {name=l23 lab=vss global=false}
C {gnd.sym} 530 -560 0 0 {name=l24 lab=vss global=false}
C {gnd.sym} 950 -560 0 0 {name=l25 lab=vss global=false}
C {gnd.sym} 740 -370 0 0 {name=l26 lab=vss global=false}
C {gnd.sym} 240 -150 0 0 {name=l27 lab=vss global=false}
C {lab_wire.sym} 450 -630 0 1 {name=l28 sig_type=std_logic lab=foldp}
C {lab_wire.sym} 1030 -630 0 0 {name=l29 sig_type=std_logic lab=foldn}
C {lab_wire.sym} 300 -320 1 0 {name=l30 sig_type=std_logic lab=botp}
C {lab_wire.sym} 1180 -320 1 1 {name=l31 sig_type=std_logic lab=botn}
C {lab_wire.sym} 680 -490 0 0 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2980 -670 0 1 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2670 -510 0 1 {name=l34 sig_type=std_logic lab=cmref}
C {lab_wire.sym} 2100 -800 0 1 {name=l35 sig_type=std_logic lab=refn_out}
C {lab_wire.sym} 2100 -640 0 1 {name=l36 sig_type=std_logic lab=refn_cm}
C {lab_pin.sym} 1870 -880 0 0 {name=l37 sig_type=std_logic lab=phi2_on}
C {gnd.sym} 2040 -880 0 0 {name=l38 lab=vss global=false}
C {lab_pin.sym} 2190 -880 0 0 {name=l39 sig_type=std_logic lab=phi2_off}
C {vdd.sym} 2360 -880 0 0 {name=l40 lab=vdd global=false}
C {lab_pin.sym} 1870 -560 0 0 {name=l41 sig_type=std_logic lab=phi2_on}
C {gnd.sym} 2040 -560 0 0 {name=l42 lab=vss global=false}
C {lab_pin.sym} 2490 -730 0 0 {name=l43 sig_type=std_logic lab=phi1_on}
C {gnd.sym} 2660 -730 0 0 {name=l44 lab=vss global=false}
C {lab_pin.sym} 2810 -730 0 0 {name=l45 sig_type=std_logic lab=phi1_off}
C {vdd.sym} 2980 -730 0 0 {name=l46 lab=vdd global=false}
C {lab_pin.sym} 2490 -570 0 0 {name=l47 sig_type=std_logic lab=phi1_on}
C {gnd.sym} 2660 -570 0 0 {name=l48 lab=vss global=false}
C {lab_pin.sym} 2980 -290 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2670 -450 0 1 {name=l50 sig_type=std_logic lab=cmref}
C {lab_wire.sym} 2100 -160 0 1 {name=l51 sig_type=std_logic lab=refp_out}
C {lab_wire.sym} 2100 -320 0 1 {name=l52 sig_type=std_logic lab=refp_cm}
C {lab_pin.sym} 1870 -80 0 0 {name=l53 sig_type=std_logic lab=phi2_on}
C {gnd.sym} 2040 -80 0 0 {name=l54 lab=vss global=false}
C {lab_pin.sym} 2190 -80 0 0 {name=l55 sig_type=std_logic lab=phi2_off}
C {vdd.sym} 2360 -80 0 0 {name=l56 lab=vdd global=false}
C {lab_pin.sym} 1870 -400 0 0 {name=l57 sig_type=std_logic lab=phi2_on}
C {gnd.sym} 2040 -400 0 0 {name=l58 lab=vss global=false}
C {lab_pin.sym} 2490 -230 0 0 {name=l59 sig_type=std_logic lab=phi1_on}
C {gnd.sym} 2660 -230 0 0 {name=l60 lab=vss global=false}
C {lab_pin.sym} 2810 -230 0 0 {name=l61 sig_type=std_logic lab=phi1_off}
C {vdd.sym} 2980 -230 0 0 {name=l62 lab=vdd global=false}
C {lab_pin.sym} 2490 -390 0 0 {name=l63 sig_type=std_logic lab=phi1_on}
C {gnd.sym} 2660 -390 0 0 {name=l64 lab=vss global=false}
C {gnd.sym} 3160 -360 0 0 {name=l65 lab=vss global=false}
C {lab_pin.sym} 3090 -390 0 0 {name=l66 sig_type=std_logic lab=pd}
C {lab_pin.sym} -760 420 0 0 {name=l67 sig_type=std_logic lab=reset}
C {lab_wire.sym} -510 420 0 0 {name=l68 sig_type=std_logic lab=reset_off}
C {lab_pin.sym} -290 420 0 1 {name=l69 sig_type=std_logic lab=reset_on}
C {lab_pin.sym} -60 420 0 0 {name=l70 sig_type=std_logic lab=phi1}
C {lab_wire.sym} 190 420 0 0 {name=l71 sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 410 420 0 1 {name=l72 sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 640 420 0 0 {name=l73 sig_type=std_logic lab=phi2}
C {lab_wire.sym} 890 420 0 0 {name=l74 sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 1110 420 0 1 {name=l75 sig_type=std_logic lab=phi2_on}
C {vdd.sym} 1600 370 0 0 {name=l76 lab=vdd global=false}
C {gnd.sym} 1600 490 0 0 {name=l77 lab=vss global=false}
C {gnd.sym} 2000 370 0 0 {name=l78 lab=vss global=false}
C {lab_pin.sym} 1430 250 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1430 370 0 0 {name=l80 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1430 490 0 0 {name=l81 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1830 370 0 0 {name=l82 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1830 490 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1660 310 0 1 {name=l84 sig_type=std_logic lab=repfold}
C {lab_wire.sym} 1660 560 1 0 {name=l85 sig_type=std_logic lab=cmref}
C {lab_wire.sym} 1500 575 1 0 {name=l86 sig_type=std_logic lab=repbot}
C {lab_wire.sym} 1900 458 1 0 {name=l87 sig_type=std_logic lab=reppair}
T {INTEGRATION CAPACITORS} -440 -1360 0 0 0.3 0.3 {layer=4}
T {RESET SWITCHES} -140 -1360 0 0 0.3 0.3 {layer=4}
T {TOP SOURCES} -40 -720 0 0 0.3 0.3 {layer=4}
T {PMOS CASCODES} -40 -580 0 0 0.3 0.3 {layer=4}
T {NMOS CASCODES} -40 -420 0 0 0.3 0.3 {layer=4}
T {CMFB CONTROLLED SINKS} -40 -270 0 0 0.3 0.3 {layer=4}
T {INPUT PAIR} 600 -700 0 0 0.3 0.3 {layer=4}
T {TAIL} 720 -340 0 0 0.3 0.3 {layer=4}
T {CMFB SENSE CAPACITORS} 1660 -1020 0 0 0.3 0.3 {layer=4}
T {CMFB REFRESH CAPACITORS} 1980 -760 0 0 0.3 0.3 {layer=4}
T {REFRESH SWITCHES, PHI2} 1900 -1020 0 0 0.3 0.3 {layer=4}
T {REFRESH SWITCHES, PHI1} 2520 -1020 0 0 0.3 0.3 {layer=4}
T {POWER-DOWN CLAMP} 3100 -540 0 0 0.3 0.3 {layer=4}
T {PHASE DRIVERS} -700 110 0 0 0.3 0.3 {layer=4}
T {CMFB REFERENCE} 1460 110 0 0 0.3 0.3 {layer=4}
