v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 1 {name=p3 lab=vddd}
C {iopin.sym} -400 420 0 1 {name=p4 lab=iref}
C {iopin.sym} -400 380 0 1 {name=p5 lab=hit}
C {iopin.sym} 2600 300 0 0 {name=p6 lab=hit_seen}
C {iopin.sym} 2600 1200 0 0 {name=p7 lab=cmp}
C {iopin.sym} -400 120 0 1 {name=p8 lab=pd}
C {iopin.sym} -400 160 0 1 {name=p9 lab=arm}
C {iopin.sym} -400 200 0 1 {name=p10 lab=run}
C {iopin.sym} -400 240 0 1 {name=p11 lab=reset}
C {iopin.sym} -400 280 0 1 {name=p12 lab=phi1}
C {iopin.sym} -400 320 0 1 {name=p13 lab=phi2}
C {bias.sym} 0 0 0 1 {name=xbias}
C {mirror.sym} 0 500 0 1 {name=xmirror}
C {steering.sym} 700 440 0 0 {name=xsteering}
C {integrator.sym} 1500 610 0 0 {name=xintegrator}
C {comparator.sym} 2200 920 0 0 {name=xcomparator}
C {sg13g2_pr/cap_cpara.sym} 1600 1150 0 0 {name=Cw1 model=cparasitic C=15f spiceprefix=X}
T {route to comparator} 1640 1186 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1150 0 0 {name=Cw2 model=cparasitic C=15f spiceprefix=X}
T {route to comparator} 1840 1186 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 280 0 0 {name=Cw3 model=cparasitic C=30f spiceprefix=X}
T {vcm runs to three cells} 340 316 0 0 0.2 0.2 {}
N 100 10 140 10 {}
N 100 30 160 30 {}
N 300 250 300 230 {}
N 100 510 140 510 {}
N 100 530 160 530 {}
N -400 420 240 420 {}
N 240 420 240 570 {}
N 240 570 100 570 {}
N 100 590 600 590 {}
N 100 610 600 610 {}
N 100 630 600 630 {}
N 100 650 600 650 {}
N 600 450 560 450 {}
N 600 470 500 470 {}
N 600 490 530 490 {}
N -400 380 440 380 {}
N 440 380 440 530 {}
N 440 530 600 530 {}
N 600 730 580 730 {}
N 580 730 580 780 {}
N 580 780 840 780 {}
N 840 780 840 300 {}
N 840 300 2600 300 {}
N 600 710 560 710 {}
N 560 710 560 800 {}
N 560 800 1400 800 {}
N 600 690 540 690 {}
N 540 690 540 830 {}
N 540 830 1200 830 {}
N 1200 830 1200 780 {}
N 1200 780 1400 780 {}
N 1400 620 1360 620 {}
N 1400 640 1330 640 {}
N 1400 820 1230 820 {}
N 1230 820 1230 860 {}
N 1230 860 1230 1070 {}
N 1230 1070 1600 1070 {}
N 1600 1070 2000 1070 {}
N 2000 1070 2000 1010 {}
N 2000 1010 2100 1010 {}
N 1400 840 1250 840 {}
N 1250 840 1250 880 {}
N 1250 880 1250 1030 {}
N 1250 1030 1800 1030 {}
N 1800 1030 2100 1030 {}
N 1400 860 1230 860 {}
N 1400 880 1250 880 {}
N 1400 900 1320 900 {}
N 1320 900 1320 920 {}
N 1320 920 1400 920 {}
N 2100 930 2060 930 {}
N 2100 950 2030 950 {}
N 2100 1050 2080 1050 {}
N 2080 1050 2080 1200 {}
N 2080 1200 2600 1200 {}
N 1600 1120 1600 1070 {}
N 1800 1120 1800 1030 {}
C {vdd.sym} 140 10 0 0 {name=l1 lab=vdd global=false}
C {gnd.sym} 160 30 0 0 {name=l2 lab=vss global=false}
C {lab_pin.sym} 100 50 0 1 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 100 70 0 1 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 90 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 110 0 1 {name=l6 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 100 130 0 1 {name=l7 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 100 150 0 1 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 230 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {gnd.sym} 300 310 0 0 {name=l10 lab=vss global=false}
C {vdd.sym} 140 510 0 0 {name=l11 lab=vdd global=false}
C {gnd.sym} 160 530 0 0 {name=l12 lab=vss global=false}
C {lab_pin.sym} 100 550 0 1 {name=l13 sig_type=std_logic lab=pd}
C {lab_wire.sym} 200 590 0 1 {name=l14 sig_type=std_logic lab=i1p}
C {lab_wire.sym} 200 610 0 1 {name=l15 sig_type=std_logic lab=i1n}
C {lab_wire.sym} 200 630 0 1 {name=l16 sig_type=std_logic lab=i2p}
C {lab_wire.sym} 200 650 0 1 {name=l17 sig_type=std_logic lab=i2n}
C {vdd.sym} 560 450 0 0 {name=l18 lab=vdd global=false}
C {vdd.sym} 500 470 0 0 {name=l19 lab=vddd global=false}
C {gnd.sym} 530 490 0 0 {name=l20 lab=vss global=false}
C {lab_pin.sym} 600 510 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 600 550 0 0 {name=l22 sig_type=std_logic lab=arm}
C {lab_pin.sym} 600 570 0 0 {name=l23 sig_type=std_logic lab=run}
C {lab_pin.sym} 600 670 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 1000 800 0 1 {name=l25 sig_type=std_logic lab=sumn}
C {lab_wire.sym} 1000 830 0 1 {name=l26 sig_type=std_logic lab=sump}
C {vdd.sym} 1360 620 0 0 {name=l27 lab=vdd global=false}
C {gnd.sym} 1330 640 0 0 {name=l28 lab=vss global=false}
C {lab_pin.sym} 1400 660 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1400 680 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1400 700 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 720 0 0 {name=l32 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1400 740 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1400 760 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1400 940 0 0 {name=l35 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1400 960 0 0 {name=l36 sig_type=std_logic lab=phi1_gated}
C {lab_pin.sym} 1400 980 0 0 {name=l37 sig_type=std_logic lab=phi2_gated}
C {lab_wire.sym} 1390 900 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {lab_wire.sym} 1660 1070 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_wire.sym} 1660 1030 0 1 {name=l40 sig_type=std_logic lab=outn}
C {vdd.sym} 2060 930 0 0 {name=l41 lab=vdd global=false}
C {gnd.sym} 2030 950 0 0 {name=l42 lab=vss global=false}
C {lab_pin.sym} 2100 970 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2100 990 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {gnd.sym} 1600 1180 0 0 {name=l45 lab=vss global=false}
C {gnd.sym} 1800 1180 0 0 {name=l46 lab=vss global=false}
T {BIAS} -80 -60 0 0 0.3 0.3 {layer=4}
T {CURRENT SOURCES} -80 440 0 0 0.3 0.3 {layer=4}
T {STEERING} 620 380 0 0 0.3 0.3 {layer=4}
T {INTEGRATOR} 1420 550 0 0 0.3 0.3 {layer=4}
T {COMPARATOR} 2120 860 0 0 0.3 0.3 {layer=4}
T {WIRE LOADS} 1560 1240 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 600 750 0 0 {name=l90 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 770 0 0 {name=l91 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 600 790 0 0 {name=l92 sig_type=std_logic lab=phi1_gated}
C {lab_pin.sym} 600 810 0 0 {name=l93 sig_type=std_logic lab=phi2_gated}
