v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outputs: same mirror as MP1 of albis_bias_ref (W*L 64 um2, L 4 um for hot carriers);
cascodes L 1 um for output resistance} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP2 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l33 sig_type=std_logic lab=PFDA}
C {lab_pin.sym} -20 0 0 0 {name=l34 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPC2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l37 sig_type=std_logic lab=IB_FDA}
C {lab_pin.sym} -20 100 0 0 {name=l38 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 20 70 0 1 {name=l39 sig_type=std_logic lab=PFDA}
C {lab_pin.sym} 20 100 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP3 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l43 sig_type=std_logic lab=PNIP}
C {lab_pin.sym} 280 0 0 0 {name=l44 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 320 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPC3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l47 sig_type=std_logic lab=IB_NIP}
C {lab_pin.sym} 280 100 0 0 {name=l48 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 320 70 0 1 {name=l49 sig_type=std_logic lab=PNIP}
C {lab_pin.sym} 320 100 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP4 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l53 sig_type=std_logic lab=PNIN}
C {lab_pin.sym} 580 0 0 0 {name=l54 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 620 -30 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MPC4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l57 sig_type=std_logic lab=IB_NIN}
C {lab_pin.sym} 580 100 0 0 {name=l58 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 620 70 0 1 {name=l59 sig_type=std_logic lab=PNIN}
C {lab_pin.sym} 620 100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PBIAS}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=PCASC}
C {opin.sym} -300 -160 0 0 {name=p3 lab=IB_FDA}
C {opin.sym} -300 -140 0 0 {name=p4 lab=IB_NIP}
C {opin.sym} -300 -120 0 0 {name=p5 lab=IB_NIN}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VSS}
