v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=6.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MB0 IB diode at the density of M3, M4} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MB1 l=4u w=12.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MB1 20 uA into MB2} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MB2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 30 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MB2 1/15 of MT} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MT l=1u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2720 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2720 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MT 300 uA tail, L 1 um, gm/ID 7, 0.55 V to spare at 3.0 V ss -40 C with INP at 1.55 V} 2640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M1 l=0.5u w=212u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=TAIL}
T {M1 150 uA, IC near 3, gm/ID 11 and id/W 0.71 uA/um at L 0.5 um from build/gmid pmos table, 0.28 pF gate, body on TAIL for headroom} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M2 l=0.5u w=212u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 260 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 290 0 1 {name=l23 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 920 260 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {M2 as M1} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=M3 l=4u w=128u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l25 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1780 260 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M3 fold sink 200 uA, gm/ID 5.4 keeps its noise below the pair, W*L 512 um2 for offset} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 260 0 0 {name=M4 l=4u w=128u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l29 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 2680 260 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2720 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M4 as M3} 2640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M5 l=1u w=54u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 sig_type=std_logic lab=XL}
C {lab_pin.sym} -20 520 0 0 {name=l34 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 20 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M5 cascode 45 uA, gm/ID 12.5} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=M6 l=1u w=54u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l37 sig_type=std_logic lab=GN}
C {lab_pin.sym} 880 520 0 0 {name=l38 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 920 550 0 1 {name=l39 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 920 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {M6 as M5} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 520 0 0 {name=M7 l=1u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 520 0 0 {name=l42 sig_type=std_logic lab=XL}
C {lab_pin.sym} 1820 550 0 1 {name=l43 sig_type=std_logic lab=ML}
C {lab_pin.sym} 1820 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {M7 mirror 45 uA, L 1 um, W*L 100 um2 for offset} 1740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 520 0 0 {name=M8 l=1u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 490 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 520 0 0 {name=l46 sig_type=std_logic lab=XL}
C {lab_pin.sym} 2720 550 0 1 {name=l47 sig_type=std_logic lab=MR}
C {lab_pin.sym} 2720 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {M8 as M7} 2640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M9 l=0.5u w=90u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 sig_type=std_logic lab=ML}
C {lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 810 0 1 {name=l51 sig_type=std_logic lab=XL}
C {lab_pin.sym} 20 780 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {M9 cascode, gm/ID 12.5} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=M10 l=0.5u w=90u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l53 sig_type=std_logic lab=MR}
C {lab_pin.sym} 880 780 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 810 0 1 {name=l55 sig_type=std_logic lab=GP}
C {lab_pin.sym} 920 780 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {M10 as M9} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=M11 l=0.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l57 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1780 780 0 0 {name=l58 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1820 810 0 1 {name=l59 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1820 780 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {M11 floating class-AB control, shares the 45 uA branch with M12} 1740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 780 0 0 {name=M12 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 750 0 1 {name=l61 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2680 780 0 0 {name=l62 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2720 810 0 1 {name=l63 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2720 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M12 floating class-AB control} 2640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M13 l=0.5u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l66 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1070 0 1 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 1040 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {M13 output, 250 uA quiescent at gm/ID 8.5, 4 mS with M14 puts the output pole above 100 MHz} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=M14 l=0.5u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 1040 0 0 {name=l70 sig_type=std_logic lab=GN}
C {lab_pin.sym} 920 1070 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1040 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {M14 output, 250 uA quiescent at gm/ID 8} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=M15 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1040 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 1070 0 1 {name=l75 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 1820 1040 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {M15 10 uA, 1/30 of MT} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1040 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1010 0 1 {name=l77 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2680 1040 0 0 {name=l78 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2720 1070 0 1 {name=l79 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2720 1040 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {M16 replica of M12 at 10 uA} 2640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M17 l=0.5u w=1.44u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=AN}
C {lab_pin.sym} -20 1300 0 0 {name=l82 sig_type=std_logic lab=AN}
C {lab_pin.sym} 20 1330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {M17 replica of M14 at 1/25} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=M18 l=4u w=6.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l85 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 880 1300 0 0 {name=l86 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 1330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {M18 10 uA, 1/20 of M3} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1300 0 0 {name=M19 l=0.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l89 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1780 1300 0 0 {name=l90 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1820 1330 0 1 {name=l91 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1820 1300 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {M19 replica of M11 at 10 uA} 1740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1300 0 0 {name=M20 l=0.5u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1300 0 0 {name=l94 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2720 1330 0 1 {name=l95 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2720 1300 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {M20 replica of M13 at 1/25} 2640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M21 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1590 0 1 {name=l99 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 1560 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {M21 10 uA, 1/30 of MT} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=M22 l=1u w=10.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l101 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 880 1560 0 0 {name=l102 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 920 1590 0 1 {name=l103 sig_type=std_logic lab=CN}
C {lab_pin.sym} 920 1560 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {M22 self-cascode bias, 0.4 V on M3 and M4} 840 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1560 0 0 {name=M23 l=4u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l105 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1780 1560 0 0 {name=l106 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1820 1590 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1560 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {M23 triode bottom of M22} 1740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1560 0 0 {name=M24 l=4u w=6.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1530 0 1 {name=l109 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2680 1560 0 0 {name=l110 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2720 1590 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1560 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {M24 10 uA, 1/20 of M3} 2640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M25 l=0.5u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l113 sig_type=std_logic lab=CP}
C {lab_pin.sym} -20 1820 0 0 {name=l114 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1850 0 1 {name=l115 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 1820 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {M25 self-cascode bias, 0.4 V on M7 and M8} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1820 0 0 {name=M26 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1820 0 0 {name=l118 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 1850 0 1 {name=l119 sig_type=std_logic lab=CP}
C {lab_pin.sym} 920 1820 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {M26 triode bottom of M25} 840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1820 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 1 {name=l121 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1800 1850 0 1 {name=l122 sig_type=std_logic lab=OUT}
T {C1 Miller 2.4 pF, GBW gm1/(C1+C2) near 50 MHz, bottom plate on OUT} 1740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1820 0 0 {name=R1 w=2e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1790 0 1 {name=l123 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2700 1850 0 1 {name=l124 sig_type=std_logic lab=GP}
T {R1 860 Ohm, zero in the left half plane for 68 deg PM at tt} 2640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l125 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 0 2110 0 1 {name=l126 sig_type=std_logic lab=OUT}
T {C2 Miller 2.4 pF} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2080 0 0 {name=R2 w=2e-6 l=6.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2050 0 1 {name=l127 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 900 2110 0 1 {name=l128 sig_type=std_logic lab=GN}
T {R2 as R1} 840 2130 0 0 0.2 0.2 {}
