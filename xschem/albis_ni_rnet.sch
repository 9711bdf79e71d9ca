v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=REF}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1[3:0] w=4e-6 l=15.16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=OUT,R1_1,R1_2,R1_3}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=R1_1,R1_2,R1_3,INN}
T {R1 RF 4 kOhm, four 1 kOhm units 4 um wide for matching} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2[3:0] w=4e-6 l=15.16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l3 sig_type=std_logic lab=INN,R2_1,R2_2,R2_3}
C {lab_pin.sym} 900 30 0 1 {name=l4 sig_type=std_logic lab=R2_1,R2_2,R2_3,REF}
T {R2 RG, as R1, interdigitated with it} 840 50 0 0 0.2 0.2 {}
T {No lead capacitor across RF: the loop keeps 63 deg PM or more at every corner without one} 1800 0 0 0 0.2 0.2 {}
