v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain network} -400 -10 0 0 0.3 0.3 {}
T {Every resistor is a chain of 1 kOhm units, rppd 2 x 7.47 um, so that the ratios hold with the heads} -400 -120 0 0 0.2 0.2 {}
T {R1 4 units, the 1 kOhm source completes it} -60 -85 0 0 0.2 0.2 {}
T {R2 5 units} 360 -85 0 0 0.2 0.2 {}
T {R3 5 units of feedback, gain 1} 780 -85 0 0 0.2 0.2 {}
T {0.75 pF lead, 40% of the 2 pF summing node, bottom plate on OUTN} 1200 -85 0 0 0.2 0.2 {}
T {R3 twin} 1620 -85 0 0 0.2 0.2 {}
T {C3 twin} 2040 -85 0 0 0.2 0.2 {}
T {common-mode sense and reference} -400 250 0 0 0.3 0.3 {}
T {RS 20 units, light load} -60 175 0 0 0.2 0.2 {}
T {0.75 pF, VCMS flat past the CM crossover, bottom plate on OUTP} 360 175 0 0 0.2 0.2 {}
T {R5 twin} 780 175 0 0 0.2 0.2 {}
T {C5 twin} 1200 175 0 0 0.2 0.2 {}
T {RD 20 units} 1620 175 0 0 0.2 0.2 {}
T {R7 twin, VCMREF at the midpoint} 2040 175 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INREF}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=SUMN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=OUTP}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VCMS}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VCMREF}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VBLP}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=VBLN}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1[3:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=IN,R1_1,R1_2,R1_3}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=R1_1,R1_2,R1_3,SUMP}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2[4:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=INREF,R2_1,R2_2,R2_3,R2_4}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=R2_1,R2_2,R2_3,R2_4,SUMN}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3[4:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=OUTN,R3_1,R3_2,R3_3,R3_4}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=R3_1,R3_2,R3_3,R3_4,SUMP}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C3 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1260 30 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R4[4:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 sig_type=std_logic lab=OUTP,R4_1,R4_2,R4_3,R4_4}
C {lab_pin.sym} 1680 30 0 1 {name=l10 sig_type=std_logic lab=R4_1,R4_2,R4_3,R4_4,SUMN}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C4 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2100 30 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R5[19:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=OUTP,R5_1,R5_2,R5_3,R5_4,R5_5,R5_6,R5_7,R5_8,R5_9,R5_10,R5_11,R5_12,R5_13,R5_14,R5_15,R5_16,R5_17,R5_18,R5_19}
C {lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=R5_1,R5_2,R5_3,R5_4,R5_5,R5_6,R5_7,R5_8,R5_9,R5_10,R5_11,R5_12,R5_13,R5_14,R5_15,R5_16,R5_17,R5_18,R5_19,VCMS}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C5 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 420 290 0 1 {name=l16 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=R6[19:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 230 0 1 {name=l17 sig_type=std_logic lab=OUTN,R6_1,R6_2,R6_3,R6_4,R6_5,R6_6,R6_7,R6_8,R6_9,R6_10,R6_11,R6_12,R6_13,R6_14,R6_15,R6_16,R6_17,R6_18,R6_19}
C {lab_pin.sym} 840 290 0 1 {name=l18 sig_type=std_logic lab=R6_1,R6_2,R6_3,R6_4,R6_5,R6_6,R6_7,R6_8,R6_9,R6_10,R6_11,R6_12,R6_13,R6_14,R6_15,R6_16,R6_17,R6_18,R6_19,VCMS}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=C6 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l19 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 1260 290 0 1 {name=l20 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=R7[19:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 1 {name=l21 sig_type=std_logic lab=VBLP,R7_1,R7_2,R7_3,R7_4,R7_5,R7_6,R7_7,R7_8,R7_9,R7_10,R7_11,R7_12,R7_13,R7_14,R7_15,R7_16,R7_17,R7_18,R7_19}
C {lab_pin.sym} 1680 290 0 1 {name=l22 sig_type=std_logic lab=R7_1,R7_2,R7_3,R7_4,R7_5,R7_6,R7_7,R7_8,R7_9,R7_10,R7_11,R7_12,R7_13,R7_14,R7_15,R7_16,R7_17,R7_18,R7_19,VCMREF}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=R8[19:0] w=2e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l23 sig_type=std_logic lab=VCMREF,R8_1,R8_2,R8_3,R8_4,R8_5,R8_6,R8_7,R8_8,R8_9,R8_10,R8_11,R8_12,R8_13,R8_14,R8_15,R8_16,R8_17,R8_18,R8_19}
C {lab_pin.sym} 2100 290 0 1 {name=l24 sig_type=std_logic lab=R8_1,R8_2,R8_3,R8_4,R8_5,R8_6,R8_7,R8_8,R8_9,R8_10,R8_11,R8_12,R8_13,R8_14,R8_15,R8_16,R8_17,R8_18,R8_19,VBLN}
