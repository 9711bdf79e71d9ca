v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain network} -400 -10 0 0 0.3 0.3 {}
T {4 kOhm, the 1 kOhm source completes R1} -60 -85 0 0 0.2 0.2 {}
T {5 kOhm, 2 um wide for matching} 360 -85 0 0 0.2 0.2 {}
T {5 kOhm feedback, gain 1} 780 -85 0 0 0.2 0.2 {}
T {0.75 pF lead, 40% of the 2 pF summing node} 1200 -85 0 0 0.2 0.2 {}
T {R3 twin} 1620 -85 0 0 0.2 0.2 {}
T {C3 twin} 2040 -85 0 0 0.2 0.2 {}
T {common-mode sense and reference} -400 250 0 0 0.3 0.3 {}
T {RS 20 kOhm, light load} -60 175 0 0 0.2 0.2 {}
T {0.75 pF, VCMS flat past the CM crossover} 360 175 0 0 0.2 0.2 {}
T {R5 twin} 780 175 0 0 0.2 0.2 {}
T {C5 twin} 1200 175 0 0 0.2 0.2 {}
T {RD 20 kOhm} 1620 175 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=30.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2 w=2e-6 l=38.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=INREF}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=SUMN}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3 w=2e-6 l=38.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C3 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 30 0 1 {name=l8 sig_type=std_logic lab=SUMP}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R4 w=2e-6 l=38.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 30 0 1 {name=l10 sig_type=std_logic lab=SUMN}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C4 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2100 30 0 1 {name=l12 sig_type=std_logic lab=SUMN}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R5 w=2e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C5 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 290 0 1 {name=l16 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=R6 w=2e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 230 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 840 290 0 1 {name=l18 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=C6 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 290 0 1 {name=l20 sig_type=std_logic lab=VCMS}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=R7 w=2e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 1 {name=l21 sig_type=std_logic lab=VBLP}
C {lab_pin.sym} 1680 290 0 1 {name=l22 sig_type=std_logic lab=VCMREF}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=R8 w=2e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l23 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2100 290 0 1 {name=l24 sig_type=std_logic lab=VBLN}
C {sg13g2_pr/cap_cpara.sym} 2520 260 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l25 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2520 290 0 1 {name=l26 sig_type=std_logic lab=VSS}
