v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=pd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=iref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=i1p}
C {iopin.sym} -200 200 0 0 {name=p6 lab=i1n}
C {iopin.sym} -200 240 0 0 {name=p7 lab=i2p}
C {iopin.sym} -200 280 0 0 {name=p8 lab=i2n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_D sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=vdd}
T {long L, low leakage} 40 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l_M2_D sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 140 0 0 {name=l_M2_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 170 0 1 {name=l_M2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {long L, low leakage} 40 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l_M3_D sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 280 0 0 {name=l_M3_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 310 0 1 {name=l_M3_S sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 280 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {low density, sets feeder VDS} 40 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M4 l=7u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l_M4_D sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 420 0 0 {name=l_M4_G sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 450 0 1 {name=l_M4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {4 units of 8.75 um2} 40 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M5 l=7u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l_M5_D sig_type=std_logic lab=feed_low}
C {lab_pin.sym} -20 560 0 0 {name=l_M5_G sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 590 0 1 {name=l_M5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l_M5_B sig_type=std_logic lab=vss}
T {16 units, 5 uA} 40 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M6 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l_M6_D sig_type=std_logic lab=feed_high}
C {lab_pin.sym} -20 700 0 0 {name=l_M6_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 730 0 1 {name=l_M6_S sig_type=std_logic lab=feed_low}
C {lab_pin.sym} 20 700 0 1 {name=l_M6_B sig_type=std_logic lab=vss}
T {16 cascode fingers} 40 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l_M7_D sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 840 0 0 {name=l_M7_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 870 0 1 {name=l_M7_S sig_type=std_logic lab=feed_high}
C {lab_pin.sym} 20 840 0 1 {name=l_M7_B sig_type=std_logic lab=vss}
T {pd series switch} 40 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M8 l=3u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l_M8_D sig_type=std_logic lab=pdiode_mid}
C {lab_pin.sym} -20 980 0 0 {name=l_M8_G sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 950 0 1 {name=l_M8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 980 0 1 {name=l_M8_B sig_type=std_logic lab=vdd}
T {16 units of 4.5 um2} 40 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M9 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l_M9_D sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1120 0 0 {name=l_M9_G sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 20 1090 0 1 {name=l_M9_S sig_type=std_logic lab=pdiode_mid}
C {lab_pin.sym} 20 1120 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {16 cascode fingers} 40 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l_M10_D sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1260 0 0 {name=l_M10_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1230 0 1 {name=l_M10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1260 0 1 {name=l_M10_B sig_type=std_logic lab=vdd}
T {pull-up in pd} 40 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l_M11_D sig_type=std_logic lab=pbias_mid}
C {lab_pin.sym} 400 0 0 0 {name=l_M11_G sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 440 -30 0 1 {name=l_M11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l_M11_B sig_type=std_logic lab=vdd}
T {weak, its VSD sets the sources' VSD} 460 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=M12 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l_M12_D sig_type=std_logic lab=pbias_top}
C {lab_pin.sym} 400 140 0 0 {name=l_M12_G sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 440 110 0 1 {name=l_M12_S sig_type=std_logic lab=pbias_mid}
C {lab_pin.sym} 440 140 0 1 {name=l_M12_B sig_type=std_logic lab=vdd}
T {4 cascode fingers} 460 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l_M13_D sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 400 280 0 0 {name=l_M13_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 310 0 1 {name=l_M13_S sig_type=std_logic lab=pbias_top}
C {lab_pin.sym} 440 280 0 1 {name=l_M13_B sig_type=std_logic lab=vss}
T {pd series switch} 460 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l_M14_D sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 400 420 0 0 {name=l_M14_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 450 0 1 {name=l_M14_S sig_type=std_logic lab=pbias_high}
C {lab_pin.sym} 440 420 0 1 {name=l_M14_B sig_type=std_logic lab=vss}
T {pd series switch} 460 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 560 0 0 {name=M15 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l_M15_D sig_type=std_logic lab=pbias_high}
C {lab_pin.sym} 400 560 0 0 {name=l_M15_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 440 590 0 1 {name=l_M15_S sig_type=std_logic lab=pbias_low}
C {lab_pin.sym} 440 560 0 1 {name=l_M15_B sig_type=std_logic lab=vss}
T {4 cascode fingers} 460 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=M16 l=7u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l_M16_D sig_type=std_logic lab=pbias_low}
C {lab_pin.sym} 400 700 0 0 {name=l_M16_G sig_type=std_logic lab=ngate}
C {lab_pin.sym} 440 730 0 1 {name=l_M16_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 700 0 1 {name=l_M16_B sig_type=std_logic lab=vss}
T {4 units, 1.25 uA} 460 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l_M17_D sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 400 840 0 0 {name=l_M17_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 870 0 1 {name=l_M17_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 840 0 1 {name=l_M17_B sig_type=std_logic lab=vss}
T {pull-down in pd} 460 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 980 0 0 {name=M18 l=3u w=24u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l_M18_D sig_type=std_logic lab=nline_mid}
C {lab_pin.sym} 400 980 0 0 {name=l_M18_G sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 440 950 0 1 {name=l_M18_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 980 0 1 {name=l_M18_B sig_type=std_logic lab=vdd}
T {16 units, 5 uA} 460 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1120 0 0 {name=M19 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1150 0 1 {name=l_M19_D sig_type=std_logic lab=nline_high}
C {lab_pin.sym} 400 1120 0 0 {name=l_M19_G sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 440 1090 0 1 {name=l_M19_S sig_type=std_logic lab=nline_mid}
C {lab_pin.sym} 440 1120 0 1 {name=l_M19_B sig_type=std_logic lab=vdd}
T {16 cascode fingers} 460 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1260 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l_M20_D sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 400 1260 0 0 {name=l_M20_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 1290 0 1 {name=l_M20_S sig_type=std_logic lab=nline_high}
C {lab_pin.sym} 440 1260 0 1 {name=l_M20_B sig_type=std_logic lab=vss}
T {pd series switch, NMOS half} 460 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l_M33_D sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 820 0 0 0 {name=l_M33_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 -30 0 1 {name=l_M33_S sig_type=std_logic lab=nline_high}
C {lab_pin.sym} 860 0 0 1 {name=l_M33_B sig_type=std_logic lab=vdd}
T {PMOS half, ncasc near 0.65 V cold} 880 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=M21 l=1u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 1 {name=l_M21_D sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 820 140 0 0 {name=l_M21_G sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 860 170 0 1 {name=l_M21_S sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 860 140 0 1 {name=l_M21_B sig_type=std_logic lab=vss}
T {copy of the iref stack device} 880 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 280 0 0 {name=M22 l=7u w=20u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l_M22_D sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 820 280 0 0 {name=l_M22_G sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 860 310 0 1 {name=l_M22_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 280 0 1 {name=l_M22_B sig_type=std_logic lab=vss}
T {16 units of 8.75 um2} 880 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l_M23_D sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 820 420 0 0 {name=l_M23_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 450 0 1 {name=l_M23_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 420 0 1 {name=l_M23_B sig_type=std_logic lab=vss}
T {pull-down in pd} 880 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 560 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l_M24_D sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 820 560 0 0 {name=l_M24_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 590 0 1 {name=l_M24_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l_M24_B sig_type=std_logic lab=vss}
T {pull-down in pd} 880 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 700 0 0 {name=M25 l=7u w=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l_M25_D sig_type=std_logic lab=i1n_mid}
C {lab_pin.sym} 820 700 0 0 {name=l_M25_G sig_type=std_logic lab=ngate_filtered}
C {lab_pin.sym} 860 730 0 1 {name=l_M25_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 700 0 1 {name=l_M25_B sig_type=std_logic lab=vss}
T {64 unit fingers, 20 uA} 880 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=M26 l=1u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l_M26_D sig_type=std_logic lab=i1n}
C {lab_pin.sym} 820 840 0 0 {name=l_M26_G sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 860 870 0 1 {name=l_M26_S sig_type=std_logic lab=i1n_mid}
C {lab_pin.sym} 860 840 0 1 {name=l_M26_B sig_type=std_logic lab=vss}
T {64 cascode fingers} 880 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 980 0 0 {name=M27 l=7u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 950 0 1 {name=l_M27_D sig_type=std_logic lab=i2n_mid}
C {lab_pin.sym} 820 980 0 0 {name=l_M27_G sig_type=std_logic lab=ngate_filtered}
C {lab_pin.sym} 860 1010 0 1 {name=l_M27_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 980 0 1 {name=l_M27_B sig_type=std_logic lab=vss}
T {one unit, 2% sigma} 880 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1120 0 0 {name=M28 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 1 {name=l_M28_D sig_type=std_logic lab=i2n}
C {lab_pin.sym} 820 1120 0 0 {name=l_M28_G sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 860 1150 0 1 {name=l_M28_S sig_type=std_logic lab=i2n_mid}
C {lab_pin.sym} 860 1120 0 1 {name=l_M28_B sig_type=std_logic lab=vss}
T {one cascode finger} 880 1156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1260 0 0 {name=M29 l=3u w=96u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l_M29_D sig_type=std_logic lab=i1p_mid}
C {lab_pin.sym} 820 1260 0 0 {name=l_M29_G sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 860 1230 0 1 {name=l_M29_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1260 0 1 {name=l_M29_B sig_type=std_logic lab=vdd}
T {64 unit fingers, 20 uA} 880 1296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M30 l=0.5u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l_M30_D sig_type=std_logic lab=i1p}
C {lab_pin.sym} 1240 0 0 0 {name=l_M30_G sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1280 -30 0 1 {name=l_M30_S sig_type=std_logic lab=i1p_mid}
C {lab_pin.sym} 1280 0 0 1 {name=l_M30_B sig_type=std_logic lab=vdd}
T {64 cascode fingers} 1300 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 140 0 0 {name=M31 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l_M31_D sig_type=std_logic lab=i2p_mid}
C {lab_pin.sym} 1240 140 0 0 {name=l_M31_G sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 1280 110 0 1 {name=l_M31_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 140 0 1 {name=l_M31_B sig_type=std_logic lab=vdd}
T {one unit, 1.4% sigma} 1300 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 280 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l_M32_D sig_type=std_logic lab=i2p}
C {lab_pin.sym} 1240 280 0 0 {name=l_M32_G sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1280 250 0 1 {name=l_M32_S sig_type=std_logic lab=i2p_mid}
C {lab_pin.sym} 1280 280 0 1 {name=l_M32_B sig_type=std_logic lab=vdd}
T {one cascode finger} 1300 316 0 0 0.2 0.2 {}
T {POWER-DOWN INVERTER} -20 -60 0 0 0.3 0.3 {layer=4}
T {NMOS DIODE ON IREF} -20 220 0 0 0.3 0.3 {layer=4}
T {FEEDER OF THE PMOS DIODE} -20 500 0 0 0.3 0.3 {layer=4}
T {PMOS DIODE} -20 920 0 0 0.3 0.3 {layer=4}
T {PMOS CASCODE BIAS} 400 -60 0 0 0.3 0.3 {layer=4}
T {NMOS OUTPUT LINE FROM A PMOS COPY} 400 920 0 0 0.3 0.3 {layer=4}
T {I1 AND I2 SINKS} 820 640 0 0 0.3 0.3 {layer=4}
T {I1 AND I2 SOURCES} 820 1200 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rhigh.sym} 1260 420 0 0 {name=R1 w=0.5u l=1000u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 390 0 0 {name=l_R1_P sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1260 450 0 0 {name=l_R1_M sig_type=std_logic lab=pgate_filtered}
T {3 MOhm, 9 us with the unit gates} 1300 456 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 560 0 0 {name=R2 w=0.5u l=340u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 530 0 0 {name=l_R2_P sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 1260 590 0 0 {name=l_R2_M sig_type=std_logic lab=ngate_filtered}
T {1 MOhm, 5 us with the sink gates} 1300 596 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 700 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 730 0 1 {name=l_M34_D sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 1240 700 0 0 {name=l_M34_G sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1280 670 0 1 {name=l_M34_S sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1280 700 0 1 {name=l_M34_B sig_type=std_logic lab=vdd}
T {bypass, long L for a low VT} 1300 736 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=M35 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l_M35_D sig_type=std_logic lab=pgate_filtered}
C {lab_pin.sym} 1240 840 0 0 {name=l_M35_G sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1280 870 0 1 {name=l_M35_S sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1280 840 0 1 {name=l_M35_B sig_type=std_logic lab=vss}
T {bypass, long L for a low VT} 1300 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 980 0 0 {name=M36 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 950 0 1 {name=l_M36_D sig_type=std_logic lab=ngate_filtered}
C {lab_pin.sym} 1240 980 0 0 {name=l_M36_G sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1280 1010 0 1 {name=l_M36_S sig_type=std_logic lab=ngate_out}
C {lab_pin.sym} 1280 980 0 1 {name=l_M36_B sig_type=std_logic lab=vss}
T {bypass of the sink line} 1300 1016 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M37 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l_M37_D sig_type=std_logic lab=timer_gate}
C {lab_pin.sym} 1660 0 0 0 {name=l_M37_G sig_type=std_logic lab=timer_gate}
C {lab_pin.sym} 1700 -30 0 1 {name=l_M37_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l_M37_B sig_type=std_logic lab=vdd}
T {one PMOS unit, diode} 1720 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 140 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 110 0 1 {name=l_M38_D sig_type=std_logic lab=timer_gate}
C {lab_pin.sym} 1660 140 0 0 {name=l_M38_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1700 170 0 1 {name=l_M38_S sig_type=std_logic lab=timer_low}
C {lab_pin.sym} 1700 140 0 1 {name=l_M38_B sig_type=std_logic lab=vss}
T {pd series switch} 1720 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 280 0 0 {name=M39 l=7u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l_M39_D sig_type=std_logic lab=timer_low}
C {lab_pin.sym} 1660 280 0 0 {name=l_M39_G sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1700 310 0 1 {name=l_M39_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 280 0 1 {name=l_M39_B sig_type=std_logic lab=vss}
T {one unit, 0.31 uA, alive in pd} 1720 316 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 420 0 0 {name=M40 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l_M40_D sig_type=std_logic lab=wake_timer}
C {lab_pin.sym} 1660 420 0 0 {name=l_M40_G sig_type=std_logic lab=timer_gate}
C {lab_pin.sym} 1700 390 0 1 {name=l_M40_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 420 0 1 {name=l_M40_B sig_type=std_logic lab=vdd}
T {copy, charges C1 up to vdd} 1720 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 1 {name=l_M41_D sig_type=std_logic lab=wake_timer}
C {lab_pin.sym} 1660 560 0 0 {name=l_M41_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1700 590 0 1 {name=l_M41_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 560 0 1 {name=l_M41_B sig_type=std_logic lab=vss}
T {holds the timer low in pd} 1720 596 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1 model=cap_cmim w=17.1u l=17.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l_C1_c0 sig_type=std_logic lab=wake_timer}
C {lab_pin.sym} 2100 30 0 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {0.44 pF, opens the bypass about 0.7 us after pd falls} 2140 36 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 140 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_M42_D sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2080 140 0 0 {name=l_M42_G sig_type=std_logic lab=wake_timer}
C {lab_pin.sym} 2120 110 0 1 {name=l_M42_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 140 0 1 {name=l_M42_B sig_type=std_logic lab=vdd}
T {minimum L, so the operating point converges} 2140 176 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 280 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l_M43_D sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2080 280 0 0 {name=l_M43_G sig_type=std_logic lab=wake_timer}
C {lab_pin.sym} 2120 310 0 1 {name=l_M43_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 280 0 1 {name=l_M43_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l_M44_D sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 2080 420 0 0 {name=l_M44_G sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2120 390 0 1 {name=l_M44_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 420 0 1 {name=l_M44_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 560 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l_M45_D sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 2080 560 0 0 {name=l_M45_G sig_type=std_logic lab=bypass}
C {lab_pin.sym} 2120 590 0 1 {name=l_M45_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l_M45_B sig_type=std_logic lab=vss}
T {WAKE TIMER} 1660 -60 0 0 0.3 0.3 {layer=4}
