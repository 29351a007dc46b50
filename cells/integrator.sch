v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=pd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vcn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vcp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vcm}
C {iopin.sym} -200 320 0 0 {name=p9 lab=sump}
C {iopin.sym} -200 360 0 0 {name=p10 lab=sumn}
C {iopin.sym} -200 400 0 0 {name=p11 lab=outp}
C {iopin.sym} -200 440 0 0 {name=p12 lab=outn}
C {iopin.sym} -200 480 0 0 {name=p13 lab=capp}
C {iopin.sym} -200 520 0 0 {name=p14 lab=capn}
C {iopin.sym} -200 560 0 0 {name=p15 lab=cmo}
C {iopin.sym} -200 600 0 0 {name=p16 lab=cmi}
C {iopin.sym} -200 640 0 0 {name=p17 lab=reset}
C {iopin.sym} -200 680 0 0 {name=p18 lab=phi1}
C {iopin.sym} -200 720 0 0 {name=p19 lab=phi2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_D sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {weak inversion, L for gain} 40 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l_M2_D sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 140 0 0 {name=l_M2_G sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 170 0 1 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 140 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {weak inversion, L for gain} 40 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l_M3_D sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 280 0 0 {name=l_M3_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 310 0 1 {name=l_M3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {16 vbn units, 80 uA} 40 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M4 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l_M4_D sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 420 0 0 {name=l_M4_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 390 0 1 {name=l_M4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l_M4_B sig_type=std_logic lab=vdd}
T {16 vbp units, 80 uA} 40 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M5 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l_M5_D sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 560 0 0 {name=l_M5_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 530 0 1 {name=l_M5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
T {16 vbp units, 80 uA} 40 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M6 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l_M6_D sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 700 0 0 {name=l_M6_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 670 0 1 {name=l_M6_S sig_type=std_logic lab=foldn}
C {lab_pin.sym} 20 700 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {8 vcp units, 40 uA} 40 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M7 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_M7_D sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 840 0 0 {name=l_M7_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 810 0 1 {name=l_M7_S sig_type=std_logic lab=foldp}
C {lab_pin.sym} 20 840 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
T {8 vcp units, 40 uA} 40 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=M8 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l_M8_D sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 980 0 0 {name=l_M8_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 1010 0 1 {name=l_M8_S sig_type=std_logic lab=botn}
C {lab_pin.sym} 20 980 0 1 {name=l_M8_B sig_type=std_logic lab=vss}
T {8 fingers, L=1u for gain} 40 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M9 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l_M9_D sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1120 0 0 {name=l_M9_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 1150 0 1 {name=l_M9_S sig_type=std_logic lab=botp}
C {lab_pin.sym} 20 1120 0 1 {name=l_M9_B sig_type=std_logic lab=vss}
T {8 fingers, L=1u for gain} 40 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M10 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l_M10_D sig_type=std_logic lab=botn}
C {lab_pin.sym} -20 1260 0 0 {name=l_M10_G sig_type=std_logic lab=cmi}
C {lab_pin.sym} 20 1290 0 1 {name=l_M10_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l_M10_B sig_type=std_logic lab=vss}
T {8 replica fingers, 40 uA at cmref} 40 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M11 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l_M11_D sig_type=std_logic lab=botp}
C {lab_pin.sym} 400 0 0 0 {name=l_M11_G sig_type=std_logic lab=cmi}
C {lab_pin.sym} 440 30 0 1 {name=l_M11_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_M11_B sig_type=std_logic lab=vss}
T {8 replica fingers, 40 uA at cmref} 460 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=M41 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l_M41_D sig_type=std_logic lab=repfold}
C {lab_pin.sym} 400 140 0 0 {name=l_M41_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 110 0 1 {name=l_M41_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 140 0 1 {name=l_M41_B sig_type=std_logic lab=vdd}
T {2 vbp units, as 16 above} 460 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=M42 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l_M42_D sig_type=std_logic lab=cmref}
C {lab_pin.sym} 400 280 0 0 {name=l_M42_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 440 250 0 1 {name=l_M42_S sig_type=std_logic lab=repfold}
C {lab_pin.sym} 440 280 0 1 {name=l_M42_B sig_type=std_logic lab=vdd}
T {1 vcp unit, as 8 above} 460 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=M43 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l_M43_D sig_type=std_logic lab=repfold}
C {lab_pin.sym} 400 420 0 0 {name=l_M43_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 450 0 1 {name=l_M43_S sig_type=std_logic lab=reppair}
C {lab_pin.sym} 440 420 0 1 {name=l_M43_B sig_type=std_logic lab=vss}
T {holds the tail-like VDS} 460 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=M44 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l_M44_D sig_type=std_logic lab=reppair}
C {lab_pin.sym} 400 560 0 0 {name=l_M44_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 590 0 1 {name=l_M44_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 560 0 1 {name=l_M44_B sig_type=std_logic lab=vss}
T {1 vbn unit, half-tail replica} 460 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=M45 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l_M45_D sig_type=std_logic lab=cmref}
C {lab_pin.sym} 400 700 0 0 {name=l_M45_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 730 0 1 {name=l_M45_S sig_type=std_logic lab=repbot}
C {lab_pin.sym} 440 700 0 1 {name=l_M45_B sig_type=std_logic lab=vss}
T {as XM8, one finger} 460 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=M46 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l_M46_D sig_type=std_logic lab=repbot}
C {lab_pin.sym} 400 840 0 0 {name=l_M46_G sig_type=std_logic lab=cmref}
C {lab_pin.sym} 440 870 0 1 {name=l_M46_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 840 0 1 {name=l_M46_B sig_type=std_logic lab=vss}
T {as XM10, one finger} 460 876 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 980 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l_C1_c0 sig_type=std_logic lab=sump}
C {lab_pin.sym} 420 1010 0 0 {name=l_C1_c1 sig_type=std_logic lab=capn}
T {2 pF, bottom plate on output} 460 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1120 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l_C2_c0 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 420 1150 0 0 {name=l_C2_c1 sig_type=std_logic lab=capp}
T {2 pF, bottom plate on output} 460 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1260 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l_M12_D sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 1260 0 0 {name=l_M12_G sig_type=std_logic lab=reset_on}
C {lab_pin.sym} 440 1290 0 1 {name=l_M12_S sig_type=std_logic lab=capn}
C {lab_pin.sym} 440 1260 0 1 {name=l_M12_B sig_type=std_logic lab=vss}
T {long L, tau 5 ns at slow_cold} 460 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M13 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l_M13_D sig_type=std_logic lab=sump}
C {lab_pin.sym} 820 0 0 0 {name=l_M13_G sig_type=std_logic lab=reset_off}
C {lab_pin.sym} 860 -30 0 1 {name=l_M13_S sig_type=std_logic lab=capn}
C {lab_pin.sym} 860 0 0 1 {name=l_M13_B sig_type=std_logic lab=vdd}
T {cancels NMOS charge injection} 880 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l_M14_D sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 140 0 0 {name=l_M14_G sig_type=std_logic lab=reset_on}
C {lab_pin.sym} 860 170 0 1 {name=l_M14_S sig_type=std_logic lab=capp}
C {lab_pin.sym} 860 140 0 1 {name=l_M14_B sig_type=std_logic lab=vss}
T {long L, tau 5 ns at slow_cold} 880 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 280 0 0 {name=M15 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l_M15_D sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 280 0 0 {name=l_M15_G sig_type=std_logic lab=reset_off}
C {lab_pin.sym} 860 250 0 1 {name=l_M15_S sig_type=std_logic lab=capp}
C {lab_pin.sym} 860 280 0 1 {name=l_M15_B sig_type=std_logic lab=vdd}
T {cancels NMOS charge injection} 880 316 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 840 390 0 0 {name=l_C3_c0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 450 0 0 {name=l_C3_c1 sig_type=std_logic lab=cmo}
T {150 fF, about cmi gate load} 880 456 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 560 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 840 530 0 0 {name=l_C4_c0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 590 0 0 {name=l_C4_c1 sig_type=std_logic lab=cmo}
T {150 fF, about cmi gate load} 880 596 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 700 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 840 670 0 0 {name=l_C5_c0 sig_type=std_logic lab=refp_out}
C {lab_pin.sym} 840 730 0 0 {name=l_C5_c1 sig_type=std_logic lab=refp_cm}
T {equal to sense, fast wake-up preset} 880 736 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 840 0 0 {name=C6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 840 810 0 0 {name=l_C6_c0 sig_type=std_logic lab=refn_out}
C {lab_pin.sym} 840 870 0 0 {name=l_C6_c1 sig_type=std_logic lab=refn_cm}
T {equal to sense, fast wake-up preset} 880 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 980 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 950 0 1 {name=l_M16_D sig_type=std_logic lab=refp_out}
C {lab_pin.sym} 820 980 0 0 {name=l_M16_G sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 860 1010 0 1 {name=l_M16_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 980 0 1 {name=l_M16_B sig_type=std_logic lab=vss}
T {small charge, 150 fF settles fast} 880 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1120 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1150 0 1 {name=l_M17_D sig_type=std_logic lab=refp_out}
C {lab_pin.sym} 820 1120 0 0 {name=l_M17_G sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 860 1090 0 1 {name=l_M17_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 1120 0 1 {name=l_M17_B sig_type=std_logic lab=vdd}
T {mid-rail TG half} 880 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1260 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l_M18_D sig_type=std_logic lab=refn_out}
C {lab_pin.sym} 820 1260 0 0 {name=l_M18_G sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 860 1290 0 1 {name=l_M18_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 1260 0 1 {name=l_M18_B sig_type=std_logic lab=vss}
T {small charge, 150 fF settles fast} 880 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l_M19_D sig_type=std_logic lab=refn_out}
C {lab_pin.sym} 1240 0 0 0 {name=l_M19_G sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 1280 -30 0 1 {name=l_M19_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 0 0 1 {name=l_M19_B sig_type=std_logic lab=vdd}
T {mid-rail TG half} 1300 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 110 0 1 {name=l_M20_D sig_type=std_logic lab=refp_cm}
C {lab_pin.sym} 1240 140 0 0 {name=l_M20_G sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 1280 170 0 1 {name=l_M20_S sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1280 140 0 1 {name=l_M20_B sig_type=std_logic lab=vss}
T {cmref is low, NMOS alone} 1300 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 280 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l_M21_D sig_type=std_logic lab=refn_cm}
C {lab_pin.sym} 1240 280 0 0 {name=l_M21_G sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 1280 310 0 1 {name=l_M21_S sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1280 280 0 1 {name=l_M21_B sig_type=std_logic lab=vss}
T {cmref is low, NMOS alone} 1300 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 420 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l_M22_D sig_type=std_logic lab=refp_out}
C {lab_pin.sym} 1240 420 0 0 {name=l_M22_G sig_type=std_logic lab=phi2_on}
C {lab_pin.sym} 1280 450 0 1 {name=l_M22_S sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 420 0 1 {name=l_M22_B sig_type=std_logic lab=vss}
T {small charge, 150 fF settles fast} 1300 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 560 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 590 0 1 {name=l_M23_D sig_type=std_logic lab=refp_out}
C {lab_pin.sym} 1240 560 0 0 {name=l_M23_G sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 1280 530 0 1 {name=l_M23_S sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 560 0 1 {name=l_M23_B sig_type=std_logic lab=vdd}
T {mid-rail TG half} 1300 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 700 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l_M24_D sig_type=std_logic lab=refn_out}
C {lab_pin.sym} 1240 700 0 0 {name=l_M24_G sig_type=std_logic lab=phi2_on}
C {lab_pin.sym} 1280 730 0 1 {name=l_M24_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 700 0 1 {name=l_M24_B sig_type=std_logic lab=vss}
T {small charge, 150 fF settles fast} 1300 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l_M25_D sig_type=std_logic lab=refn_out}
C {lab_pin.sym} 1240 840 0 0 {name=l_M25_G sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 1280 810 0 1 {name=l_M25_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 840 0 1 {name=l_M25_B sig_type=std_logic lab=vdd}
T {mid-rail TG half} 1300 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 980 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 950 0 1 {name=l_M26_D sig_type=std_logic lab=refp_cm}
C {lab_pin.sym} 1240 980 0 0 {name=l_M26_G sig_type=std_logic lab=phi2_on}
C {lab_pin.sym} 1280 1010 0 1 {name=l_M26_S sig_type=std_logic lab=cmo}
C {lab_pin.sym} 1280 980 0 1 {name=l_M26_B sig_type=std_logic lab=vss}
T {cmo near vbn, NMOS alone} 1300 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1120 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1090 0 1 {name=l_M27_D sig_type=std_logic lab=refn_cm}
C {lab_pin.sym} 1240 1120 0 0 {name=l_M27_G sig_type=std_logic lab=phi2_on}
C {lab_pin.sym} 1280 1150 0 1 {name=l_M27_S sig_type=std_logic lab=cmo}
C {lab_pin.sym} 1280 1120 0 1 {name=l_M27_B sig_type=std_logic lab=vss}
T {cmo near vbn, NMOS alone} 1300 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1260 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l_M28_D sig_type=std_logic lab=cmo}
C {lab_pin.sym} 1240 1260 0 0 {name=l_M28_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 1290 0 1 {name=l_M28_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1260 0 1 {name=l_M28_B sig_type=std_logic lab=vss}
T {holds CMFB sinks off in pd} 1300 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l_M29_D sig_type=std_logic lab=reset_off}
C {lab_pin.sym} 1660 0 0 0 {name=l_M29_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 30 0 1 {name=l_M29_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l_M29_B sig_type=std_logic lab=vss}
T {min L inverter} 1720 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 140 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l_M30_D sig_type=std_logic lab=reset_off}
C {lab_pin.sym} 1660 140 0 0 {name=l_M30_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 110 0 1 {name=l_M30_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 140 0 1 {name=l_M30_B sig_type=std_logic lab=vdd}
T {min L inverter} 1720 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l_M31_D sig_type=std_logic lab=reset_on}
C {lab_pin.sym} 1660 280 0 0 {name=l_M31_G sig_type=std_logic lab=reset_off}
C {lab_pin.sym} 1700 310 0 1 {name=l_M31_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 280 0 1 {name=l_M31_B sig_type=std_logic lab=vss}
T {drives reset gates} 1720 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 420 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l_M32_D sig_type=std_logic lab=reset_on}
C {lab_pin.sym} 1660 420 0 0 {name=l_M32_G sig_type=std_logic lab=reset_off}
C {lab_pin.sym} 1700 390 0 1 {name=l_M32_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 420 0 1 {name=l_M32_B sig_type=std_logic lab=vdd}
T {drives reset gates} 1720 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 1 {name=l_M33_D sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 1660 560 0 0 {name=l_M33_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1700 590 0 1 {name=l_M33_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 560 0 1 {name=l_M33_B sig_type=std_logic lab=vss}
T {min L inverter} 1720 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 700 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l_M34_D sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 1660 700 0 0 {name=l_M34_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1700 670 0 1 {name=l_M34_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 700 0 1 {name=l_M34_B sig_type=std_logic lab=vdd}
T {min L inverter} 1720 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l_M35_D sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 1660 840 0 0 {name=l_M35_G sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 1700 870 0 1 {name=l_M35_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 840 0 1 {name=l_M35_B sig_type=std_logic lab=vss}
T {light switch load} 1720 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 980 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l_M36_D sig_type=std_logic lab=phi1_on}
C {lab_pin.sym} 1660 980 0 0 {name=l_M36_G sig_type=std_logic lab=phi1_off}
C {lab_pin.sym} 1700 950 0 1 {name=l_M36_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 980 0 1 {name=l_M36_B sig_type=std_logic lab=vdd}
T {light switch load} 1720 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1120 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=l_M37_D sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 1660 1120 0 0 {name=l_M37_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1700 1150 0 1 {name=l_M37_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=l_M37_B sig_type=std_logic lab=vss}
T {min L inverter} 1720 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1260 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l_M38_D sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 1660 1260 0 0 {name=l_M38_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1700 1230 0 1 {name=l_M38_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1260 0 1 {name=l_M38_B sig_type=std_logic lab=vdd}
T {min L inverter} 1720 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l_M39_D sig_type=std_logic lab=phi2_on}
C {lab_pin.sym} 2080 0 0 0 {name=l_M39_G sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 2120 30 0 1 {name=l_M39_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l_M39_B sig_type=std_logic lab=vss}
T {light switch load} 2140 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 140 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_M40_D sig_type=std_logic lab=phi2_on}
C {lab_pin.sym} 2080 140 0 0 {name=l_M40_G sig_type=std_logic lab=phi2_off}
C {lab_pin.sym} 2120 110 0 1 {name=l_M40_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 140 0 1 {name=l_M40_B sig_type=std_logic lab=vdd}
T {light switch load} 2140 176 0 0 0.2 0.2 {}
T {INPUT PAIR} -20 -60 0 0 0.3 0.3 {layer=4}
T {TAIL} -20 220 0 0 0.3 0.3 {layer=4}
T {TOP SOURCES} -20 360 0 0 0.3 0.3 {layer=4}
T {PMOS CASCODES} -20 640 0 0 0.3 0.3 {layer=4}
T {NMOS CASCODES} -20 920 0 0 0.3 0.3 {layer=4}
T {CMFB CONTROLLED SINKS} -20 1200 0 0 0.3 0.3 {layer=4}
T {CMFB REFERENCE} 400 80 0 0 0.3 0.3 {layer=4}
T {INTEGRATION CAPACITORS} 400 920 0 0 0.3 0.3 {layer=4}
T {RESET SWITCHES} 400 1200 0 0 0.3 0.3 {layer=4}
T {CMFB SENSE CAPACITORS} 820 360 0 0 0.3 0.3 {layer=4}
T {CMFB REFRESH CAPACITORS} 820 640 0 0 0.3 0.3 {layer=4}
T {REFRESH SWITCHES, PHI1} 820 920 0 0 0.3 0.3 {layer=4}
T {REFRESH SWITCHES, PHI2} 1240 360 0 0 0.3 0.3 {layer=4}
T {POWER-DOWN CLAMP} 1240 1200 0 0 0.3 0.3 {layer=4}
T {PHASE DRIVERS} 1660 -60 0 0 0.3 0.3 {layer=4}
