v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias from IB} -400 -10 0 0 0.3 0.3 {}
T {IB diode, 10 uA, two 12.5 um fingers in the row of its copies} -60 -85 0 0 0.2 0.2 {}
T {3 x MB1, 30 uA into MB3} 360 -85 0 0 0.2 0.2 {}
T {VBP diode, 5 uA per 10 um finger, gm/ID 7} 780 -85 0 0 0.2 0.2 {}
T {2 fingers, 10 uA} 1200 -85 0 0 0.2 0.2 {}
T {47 kOhm, 0.47 V keeps the sinks saturated} 1620 -85 0 0 0.2 0.2 {}
T {MC1 density, 1 uA/um, L 0.5 copies its VGS} 2040 -85 0 0 0.2 0.2 {}
T {MB1 copy, 10 uA} 2460 -85 0 0 0.2 0.2 {}
T {47 kOhm, 0.47 V keeps the loads saturated} 2880 -85 0 0 0.2 0.2 {}
T {MC3 density, 0.5 uA/um, L 0.5 copies its VGS} 3300 -85 0 0 0.2 0.2 {}
T {fixed-sink and class-AB bias} -400 250 0 0 0.3 0.3 {}
T {4 fingers, 20 uA} -60 175 0 0 0.2 0.2 {}
T {holds MB14 at the VDS of ML1} 360 175 0 0 0.2 0.2 {}
T {holds MB16 at the VDS of MF1} 780 175 0 0 0.2 0.2 {}
T {4 x 12.5 um, MF1 is 6 of them} 1200 175 0 0 0.2 0.2 {}
T {MB1 copy, 10 uA stack} 1620 175 0 0 0.2 0.2 {}
T {MO1 / 15 for 150 uA} 2040 175 0 0 0.2 0.2 {}
T {MA1 / 5 for 50 uA} 2460 175 0 0 0.2 0.2 {}
T {2 fingers, 10 uA stack} 2880 175 0 0 0.2 0.2 {}
T {MA2 / 5} 3300 175 0 0 0.2 0.2 {}
T {MO2 / 15} 3720 175 0 0 0.2 0.2 {}
T {input pair and CMFB} -400 510 0 0 0.3 0.3 {}
T {40 fingers, 200 uA, plain tail for input range} -60 435 0 0 0.2 0.2 {}
T {W/L 2000 at 100 uA, id/W 0.07 uA/um, gm/ID 20 (IC near 1, build/gmid)
L 0.7 since the 3 nm L mismatch gives 1.3 mV at L 0.5} 360 435 0 0 0.2 0.2 {}
T {MI1 twin, 1.9 pF gate} 780 435 0 0 0.2 0.2 {}
T {32 fingers, 160 uA} 1200 435 0 0 0.2 0.2 {}
T {WL 60 um2, low gm keeps CM crossover near 6 MHz} 1620 435 0 0 0.2 0.2 {}
T {MM1 twin} 2040 435 0 0 0.2 0.2 {}
T {MF3 / 2, gm/ID 7} 2460 435 0 0 0.2 0.2 {}
T {holds MM3 at the VDS of MF3} 2880 435 0 0 0.2 0.2 {}
T {MM3 twin} 3300 435 0 0 0.2 0.2 {}
T {MM5 twin} 3720 435 0 0 0.2 0.2 {}
T {P half} -400 770 0 0 0.3 0.3 {}
T {fixed sink, 31 uA, stays below the 100 uA load} -60 695 0 0 0.2 0.2 {}
T {CMFB sink, 165 uA, gm/ID 7, WL 450 um2} 360 695 0 0 0.2 0.2 {}
T {trim sink, 10 uA at mid range, trims both ways} 780 695 0 0 0.2 0.2 {}
T {gm/ID 16, folding pole near 200 MHz} 1200 695 0 0 0.2 0.2 {}
T {class-AB pair, 50 uA} 1620 695 0 0 0.2 0.2 {}
T {class-AB pair, 50 uA} 2040 695 0 0 0.2 0.2 {}
T {gm/ID 12} 2460 695 0 0 0.2 0.2 {}
T {20 fingers, 100 uA, WL 400 um2} 2880 695 0 0 0.2 0.2 {}
T {150 uA quiescent, gm/ID 9} 3300 695 0 0 0.2 0.2 {}
T {150 uA quiescent, gm/ID 11} 3720 695 0 0 0.2 0.2 {}
T {N half} -400 1030 0 0 0.3 0.3 {}
T {MF1 twin} -60 955 0 0 0.2 0.2 {}
T {MF3 twin} 360 955 0 0 0.2 0.2 {}
T {MF5 twin} 780 955 0 0 0.2 0.2 {}
T {MC1 twin} 1200 955 0 0 0.2 0.2 {}
T {MA1 twin} 1620 955 0 0 0.2 0.2 {}
T {MA2 twin} 2040 955 0 0 0.2 0.2 {}
T {MC3 twin} 2460 955 0 0 0.2 0.2 {}
T {ML1 twin} 2880 955 0 0 0.2 0.2 {}
T {MO1 twin} 3300 955 0 0 0.2 0.2 {}
T {MO2 twin} 3720 955 0 0 0.2 0.2 {}
T {Miller compensation} -400 1290 0 0 0.3 0.3 {}
T {2.9 pF, 2 per side give GBW near 57 MHz, bottom plate on the output} -60 1215 0 0 0.2 0.2 {}
T {1 kOhm, near 1/gm of MO1} 360 1215 0 0 0.2 0.2 {}
T {CC1 twin} 780 1215 0 0 0.2 0.2 {}
T {RZ1 twin} 1200 1215 0 0 0.2 0.2 {}
T {CC1 twin} 1620 1215 0 0 0.2 0.2 {}
T {RZ1 twin} 2040 1215 0 0 0.2 0.2 {}
T {CC1 twin} 2460 1215 0 0 0.2 0.2 {}
T {RZ1 twin} 2880 1215 0 0 0.2 0.2 {}
T {common-mode servo} -400 1550 0 0 0.3 0.3 {}
T {MW8 copy, less the 6 uA of MW9} -60 1475 0 0 0.2 0.2 {}
T {WL 200 um2, sets the CM offset} 360 1475 0 0 0.2 0.2 {}
T {MS1 twin} 780 1475 0 0 0.2 0.2 {}
T {long, gm well below MS1} 1200 1475 0 0 0.2 0.2 {}
T {MS3 twin} 1620 1475 0 0 0.2 0.2 {}
T {4 pF, servo crossover near 400 kHz} 2040 1475 0 0 0.2 0.2 {}
T {servo window} -400 2070 0 0 0.3 0.3 {}
T {5 uA window tail} -60 1995 0 0 0.2 0.2 {}
T {IC near 2, steers within about 50 mV} 360 1995 0 0 0.2 0.2 {}
T {MW1 twin} 780 1995 0 0 0.2 0.2 {}
T {strong inversion for a sharp minimum} 1200 1995 0 0 0.2 0.2 {}
T {MW3 twin} 1620 1995 0 0 0.2 0.2 {}
T {series pair passes the lesser current} 2040 1995 0 0 0.2 0.2 {}
T {MW6 twin} 2460 1995 0 0 0.2 0.2 {}
T {MS5 is 8 of it, 8 uA at balance} 2880 1995 0 0 0.2 0.2 {}
T {MB1 copy, takes 6 uA of the tail} 3300 1995 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VCMS}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VCMREF}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=4u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MB2 l=4u w=75u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MB3 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MB4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RB1 w=1e-6 l=182.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l17 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1680 30 0 1 {name=l18 sig_type=std_logic lab=BNC1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MB5 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 sig_type=std_logic lab=BNC1}
C {lab_pin.sym} 2080 0 0 0 {name=l20 sig_type=std_logic lab=BNC1}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MB6 l=4u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l23 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2500 0 0 0 {name=l24 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2540 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=RB2 w=1e-6 l=182.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 -30 0 1 {name=l27 sig_type=std_logic lab=BPC1}
C {lab_pin.sym} 2940 30 0 1 {name=l28 sig_type=std_logic lab=VBPC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 0 0 0 {name=MB7 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 30 0 1 {name=l29 sig_type=std_logic lab=BPC1}
C {lab_pin.sym} 3340 0 0 0 {name=l30 sig_type=std_logic lab=BPC1}
C {lab_pin.sym} 3380 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MB14 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=FDP}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MB17 l=0.5u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l37 sig_type=std_logic lab=FD}
C {lab_pin.sym} 400 260 0 0 {name=l38 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 440 230 0 1 {name=l39 sig_type=std_logic lab=FDP}
C {lab_pin.sym} 440 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MB15 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l41 sig_type=std_logic lab=FD}
C {lab_pin.sym} 820 260 0 0 {name=l42 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 860 290 0 1 {name=l43 sig_type=std_logic lab=FDX}
C {lab_pin.sym} 860 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MB16 l=4u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l45 sig_type=std_logic lab=FDX}
C {lab_pin.sym} 1240 260 0 0 {name=l46 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1280 290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MB8 l=4u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l49 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1660 260 0 0 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1700 290 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MB9 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l53 sig_type=std_logic lab=ABP1}
C {lab_pin.sym} 2080 260 0 0 {name=l54 sig_type=std_logic lab=ABP1}
C {lab_pin.sym} 2120 230 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 260 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 260 0 0 {name=MB10 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 290 0 1 {name=l57 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 2500 260 0 0 {name=l58 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 2540 230 0 1 {name=l59 sig_type=std_logic lab=ABP1}
C {lab_pin.sym} 2540 260 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 260 0 0 {name=MB11 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 290 0 1 {name=l61 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2920 260 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2960 230 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 260 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 260 0 0 {name=MB12 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 230 0 1 {name=l65 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 3340 260 0 0 {name=l66 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 3380 290 0 1 {name=l67 sig_type=std_logic lab=ABN1}
C {lab_pin.sym} 3380 260 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 260 0 0 {name=MB13 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 230 0 1 {name=l69 sig_type=std_logic lab=ABN1}
C {lab_pin.sym} 3760 260 0 0 {name=l70 sig_type=std_logic lab=ABN1}
C {lab_pin.sym} 3800 290 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 260 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MT1 l=2u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l73 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 520 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 490 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MI1 l=0.7u w=1400u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=l77 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 400 520 0 0 {name=l78 sig_type=std_logic lab=INP}
C {lab_pin.sym} 440 490 0 1 {name=l79 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 520 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MI2 l=0.7u w=1400u ng=70 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l81 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 820 520 0 0 {name=l82 sig_type=std_logic lab=INN}
C {lab_pin.sym} 860 490 0 1 {name=l83 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 520 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MT2 l=2u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=l85 sig_type=std_logic lab=CMTAIL}
C {lab_pin.sym} 1240 520 0 0 {name=l86 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 490 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MM1 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l89 sig_type=std_logic lab=CMCTL}
C {lab_pin.sym} 1660 520 0 0 {name=l90 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 1700 490 0 1 {name=l91 sig_type=std_logic lab=CMTAIL}
C {lab_pin.sym} 1700 520 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MM2 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l93 sig_type=std_logic lab=CMDUM}
C {lab_pin.sym} 2080 520 0 0 {name=l94 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2120 490 0 1 {name=l95 sig_type=std_logic lab=CMTAIL}
C {lab_pin.sym} 2120 520 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 520 0 0 {name=MM3 l=3u w=75u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l97 sig_type=std_logic lab=CMX1}
C {lab_pin.sym} 2500 520 0 0 {name=l98 sig_type=std_logic lab=CMCTL}
C {lab_pin.sym} 2540 550 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 520 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 520 0 0 {name=MM5 l=0.5u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 490 0 1 {name=l101 sig_type=std_logic lab=CMCTL}
C {lab_pin.sym} 2920 520 0 0 {name=l102 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2960 550 0 1 {name=l103 sig_type=std_logic lab=CMX1}
C {lab_pin.sym} 2960 520 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 520 0 0 {name=MM4 l=3u w=75u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 490 0 1 {name=l105 sig_type=std_logic lab=CMX2}
C {lab_pin.sym} 3340 520 0 0 {name=l106 sig_type=std_logic lab=CMDUM}
C {lab_pin.sym} 3380 550 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 520 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 520 0 0 {name=MM6 l=0.5u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 490 0 1 {name=l109 sig_type=std_logic lab=CMDUM}
C {lab_pin.sym} 3760 520 0 0 {name=l110 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 3800 550 0 1 {name=l111 sig_type=std_logic lab=CMX2}
C {lab_pin.sym} 3800 520 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MF1 l=4u w=75u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l113 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -20 780 0 0 {name=l114 sig_type=std_logic lab=FD}
C {lab_pin.sym} 20 810 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MF3 l=3u w=150u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l117 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 400 780 0 0 {name=l118 sig_type=std_logic lab=CMCTL}
C {lab_pin.sym} 440 810 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 780 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MF5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l121 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 820 780 0 0 {name=l122 sig_type=std_logic lab=SV}
C {lab_pin.sym} 860 810 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MC1 l=0.5u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l125 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 1240 780 0 0 {name=l126 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1280 810 0 1 {name=l127 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 1280 780 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MA1 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l129 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 1660 780 0 0 {name=l130 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1700 750 0 1 {name=l131 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 1700 780 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MA2 l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l133 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 2080 780 0 0 {name=l134 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2120 810 0 1 {name=l135 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 2120 780 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 780 0 0 {name=MC3 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 810 0 1 {name=l137 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 2500 780 0 0 {name=l138 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2540 750 0 1 {name=l139 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 2540 780 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 780 0 0 {name=ML1 l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 810 0 1 {name=l141 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 2920 780 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2960 750 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 780 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 780 0 0 {name=MO1 l=1u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 810 0 1 {name=l145 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3340 780 0 0 {name=l146 sig_type=std_logic lab=GPP}
C {lab_pin.sym} 3380 750 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 780 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 780 0 0 {name=MO2 l=1u w=150u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 750 0 1 {name=l149 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3760 780 0 0 {name=l150 sig_type=std_logic lab=GNP}
C {lab_pin.sym} 3800 810 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 780 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MF2 l=4u w=75u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l153 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} -20 1040 0 0 {name=l154 sig_type=std_logic lab=FD}
C {lab_pin.sym} 20 1070 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1040 0 0 {name=MF4 l=3u w=150u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l157 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 400 1040 0 0 {name=l158 sig_type=std_logic lab=CMCTL}
C {lab_pin.sym} 440 1070 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MF6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l161 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 820 1040 0 0 {name=l162 sig_type=std_logic lab=SV}
C {lab_pin.sym} 860 1070 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MC2 l=0.5u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l165 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 1240 1040 0 0 {name=l166 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1280 1070 0 1 {name=l167 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1280 1040 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1040 0 0 {name=MA3 l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l169 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 1660 1040 0 0 {name=l170 sig_type=std_logic lab=VABP}
C {lab_pin.sym} 1700 1010 0 1 {name=l171 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 1700 1040 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MA4 l=1u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l173 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 2080 1040 0 0 {name=l174 sig_type=std_logic lab=VABN}
C {lab_pin.sym} 2120 1070 0 1 {name=l175 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 2120 1040 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1040 0 0 {name=MC4 l=0.5u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1070 0 1 {name=l177 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 2500 1040 0 0 {name=l178 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2540 1010 0 1 {name=l179 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 2540 1040 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1040 0 0 {name=ML2 l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1070 0 1 {name=l181 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 2920 1040 0 0 {name=l182 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2960 1010 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 1040 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1040 0 0 {name=MO3 l=1u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1070 0 1 {name=l185 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3340 1040 0 0 {name=l186 sig_type=std_logic lab=GPN}
C {lab_pin.sym} 3380 1010 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 1040 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 1040 0 0 {name=MO4 l=1u w=150u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1010 0 1 {name=l189 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3760 1040 0 0 {name=l190 sig_type=std_logic lab=GNN}
C {lab_pin.sym} 3800 1070 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 1040 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CC1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l193 sig_type=std_logic lab=ZP1}
C {lab_pin.sym} 0 1330 0 1 {name=l194 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 420 1300 0 0 {name=RZ1 w=1e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1270 0 1 {name=l195 sig_type=std_logic lab=ZP1}
C {lab_pin.sym} 420 1330 0 1 {name=l196 sig_type=std_logic lab=GPP}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=CC2 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l197 sig_type=std_logic lab=ZP2}
C {lab_pin.sym} 840 1330 0 1 {name=l198 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 1260 1300 0 0 {name=RZ2 w=1e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1270 0 1 {name=l199 sig_type=std_logic lab=ZP2}
C {lab_pin.sym} 1260 1330 0 1 {name=l200 sig_type=std_logic lab=GNP}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=CC3 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=l201 sig_type=std_logic lab=ZN1}
C {lab_pin.sym} 1680 1330 0 1 {name=l202 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=RZ3 w=1e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1270 0 1 {name=l203 sig_type=std_logic lab=ZN1}
C {lab_pin.sym} 2100 1330 0 1 {name=l204 sig_type=std_logic lab=GPN}
C {sg13g2_pr/cap_cmim.sym} 2520 1300 0 0 {name=CC4 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l205 sig_type=std_logic lab=ZN2}
C {lab_pin.sym} 2520 1330 0 1 {name=l206 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 2940 1300 0 0 {name=RZ4 w=1e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1270 0 1 {name=l207 sig_type=std_logic lab=ZN2}
C {lab_pin.sym} 2940 1330 0 1 {name=l208 sig_type=std_logic lab=GNN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MS5 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l209 sig_type=std_logic lab=SVTAIL}
C {lab_pin.sym} -20 1560 0 0 {name=l210 sig_type=std_logic lab=WMID}
C {lab_pin.sym} 20 1530 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1560 0 0 {name=MS1 l=4u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=l213 sig_type=std_logic lab=SV}
C {lab_pin.sym} 400 1560 0 0 {name=l214 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 440 1530 0 1 {name=l215 sig_type=std_logic lab=SVTAIL}
C {lab_pin.sym} 440 1560 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MS2 l=4u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l217 sig_type=std_logic lab=SVD}
C {lab_pin.sym} 820 1560 0 0 {name=l218 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 860 1530 0 1 {name=l219 sig_type=std_logic lab=SVTAIL}
C {lab_pin.sym} 860 1560 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=MS3 l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l221 sig_type=std_logic lab=SVD}
C {lab_pin.sym} 1240 1560 0 0 {name=l222 sig_type=std_logic lab=SVD}
C {lab_pin.sym} 1280 1590 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1560 0 0 {name=MS4 l=20u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l225 sig_type=std_logic lab=SV}
C {lab_pin.sym} 1660 1560 0 0 {name=l226 sig_type=std_logic lab=SVD}
C {lab_pin.sym} 1700 1590 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1560 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 1560 0 0 {name=CS1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l229 sig_type=std_logic lab=SV}
C {lab_pin.sym} 2100 1590 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MW5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=lw0a sig_type=std_logic lab=WTAIL}
C {lab_pin.sym} -20 2080 0 0 {name=lw0b sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2050 0 1 {name=lw0c sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=lw0d sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2080 0 0 {name=MW1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 1 {name=lw1a sig_type=std_logic lab=WD1}
C {lab_pin.sym} 400 2080 0 0 {name=lw1b sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 440 2050 0 1 {name=lw1c sig_type=std_logic lab=WTAIL}
C {lab_pin.sym} 440 2080 0 1 {name=lw1d sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2080 0 0 {name=MW2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2110 0 1 {name=lw2a sig_type=std_logic lab=WD2}
C {lab_pin.sym} 820 2080 0 0 {name=lw2b sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 860 2050 0 1 {name=lw2c sig_type=std_logic lab=WTAIL}
C {lab_pin.sym} 860 2080 0 1 {name=lw2d sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2080 0 0 {name=MW3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 1 {name=lw3a sig_type=std_logic lab=WD1}
C {lab_pin.sym} 1240 2080 0 0 {name=lw3b sig_type=std_logic lab=WD1}
C {lab_pin.sym} 1280 2110 0 1 {name=lw3c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2080 0 1 {name=lw3d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2080 0 0 {name=MW4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=lw4a sig_type=std_logic lab=WD2}
C {lab_pin.sym} 1660 2080 0 0 {name=lw4b sig_type=std_logic lab=WD2}
C {lab_pin.sym} 1700 2110 0 1 {name=lw4c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2080 0 1 {name=lw4d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2080 0 0 {name=MW6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=lw5a sig_type=std_logic lab=WMID}
C {lab_pin.sym} 2080 2080 0 0 {name=lw5b sig_type=std_logic lab=WD1}
C {lab_pin.sym} 2120 2110 0 1 {name=lw5c sig_type=std_logic lab=WX}
C {lab_pin.sym} 2120 2080 0 1 {name=lw5d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2080 0 0 {name=MW7 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2050 0 1 {name=lw6a sig_type=std_logic lab=WX}
C {lab_pin.sym} 2500 2080 0 0 {name=lw6b sig_type=std_logic lab=WD2}
C {lab_pin.sym} 2540 2110 0 1 {name=lw6c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 2080 0 1 {name=lw6d sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2080 0 0 {name=MW8 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2110 0 1 {name=lw7a sig_type=std_logic lab=WMID}
C {lab_pin.sym} 2920 2080 0 0 {name=lw7b sig_type=std_logic lab=WMID}
C {lab_pin.sym} 2960 2050 0 1 {name=lw7c sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 2080 0 1 {name=lw7d sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 2080 0 0 {name=MW9 l=4u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 2050 0 1 {name=lw8a sig_type=std_logic lab=SVTAIL}
C {lab_pin.sym} 3340 2080 0 0 {name=lw8b sig_type=std_logic lab=IB}
C {lab_pin.sym} 3380 2110 0 1 {name=lw8c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 2080 0 1 {name=lw8d sig_type=std_logic lab=VSS}
