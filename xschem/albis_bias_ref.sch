v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF input, stacked diodes;
L 4 um mirror (W*L 56 um2), L 1 um cascode} -260 460 0 0 0.3 0.3 {}
T {copy of MN1/MNC1, cascoded so
PBIAS branch tracks IREF over VDD} 240 460 0 0 0.3 0.3 {}
T {PCASC sink, no cascode to keep
headroom at 3.0 V cold} 540 460 0 0 0.3 0.3 {}
T {PMOS mirror input, L 4 um, W*L 64 um2;
gate taken from cascode drain (wide swing)} 180 -120 0 0 0.3 0.3 {}
T {narrow diode, W/L 0.5, puts PCASC low
enough for 0.6 V VSD on the mirrors} 540 -120 0 0 0.3 0.3 {}
T {2 pF to VDD on each gate line, so that VSG
holds through supply bounce and channel kicks;
bottom plates on VDD} 840 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNC1 l=1u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN1 l=4u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l5 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MNC2 l=1u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l9 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 280 300 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 330 0 1 {name=l11 sig_type=std_logic lab=NSINK}
C {lab_pin.sym} 320 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN2 l=4u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l13 sig_type=std_logic lab=NSINK}
C {lab_pin.sym} 280 400 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 320 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN3 l=4u w=14u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l17 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 580 400 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l21 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPC1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l25 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 280 100 0 0 {name=l26 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 320 70 0 1 {name=l27 sig_type=std_logic lab=PREF}
C {lab_pin.sym} 320 100 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l29 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 620 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CD1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l33 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 900 30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CD2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l35 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 1200 30 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=IREF}
C {opin.sym} -300 -180 0 0 {name=p2 lab=PBIAS}
C {opin.sym} -300 -160 0 0 {name=p3 lab=PCASC}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
