* ALBIS converter

* Converter with every amplifier output pin brought out on a port of its own.
* albis joins each pin to its net; the loop benches put their probes between them.
.subckt albis_core IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS OUTP_F OUTN_F FDA_OUTP FDA_OUTN NIP_OUT NIN_OUT

* bias
xbias IREF IB_FDA IB_NIP IB_NIN VDD VSS albis_bias

* unity-gain fully differential stage
xfda SUMP SUMN FDA_OUTP FDA_OUTN VCMS VCMREF IB_FDA VDD VSS albis_fda
xfdanet IN INREF SUMP SUMN OUTP_F OUTN_F VCMS VCMREF VBLP VBLN VSS albis_fda_rnet

* gain-2 stage on OUTP, referred to VBLN
xnip OUTP_F INN_P NIP_OUT IB_NIP VDD VSS albis_ni
xnipnet OUTP INN_P VBLN VSS albis_ni_rnet

* gain-2 stage on OUTN, referred to VBLP
xnin OUTN_F INN_N NIN_OUT IB_NIN VDD VSS albis_ni
xninnet OUTN INN_N VBLP VSS albis_ni_rnet

* wiring between blocks
xw1 IB_FDA VSS cparasitic C=100f
xw2 IB_NIP VSS cparasitic C=100f
xw3 IB_NIN VSS cparasitic C=100f
xw4 SUMP VSS cparasitic C=100f
xw5 SUMN VSS cparasitic C=100f
xw6 OUTP_F VSS cparasitic C=100f
xw7 OUTN_F VSS cparasitic C=100f
xw8 VCMS VSS cparasitic C=100f
xw9 VCMREF VSS cparasitic C=100f
xw10 INN_P VSS cparasitic C=100f
xw11 INN_N VSS cparasitic C=100f
xw12 OUTP VSS cparasitic C=100f
xw13 OUTN VSS cparasitic C=100f
xw14 VBLP VSS cparasitic C=100f
xw15 VBLN VSS cparasitic C=100f
.ends albis_core

.subckt albis IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS
xcore IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS outp_f outn_f outp_f outn_f OUTP OUTN albis_core
.ends albis
