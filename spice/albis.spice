* ALBIS converter

* One channel with its own bias outputs. Every amplifier output pin has a port
* of its own, and each parent joins the pin to its net, so that the loop benches
* can put their probes between them.
.subckt albis_channel IN INREF VBLP VBLN PBIAS PCASC OUTP OUTN VDD VSS OUTP_F OUTN_F FDA_OUTP FDA_OUTN NIP_OUT NIN_OUT

* bias outputs
xbias PBIAS PCASC IB_FDA IB_NIP IB_NIN VDD VSS albis_bias_out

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
.ends albis_channel

* Converter with the channel's amplifier output pins brought out
.subckt albis_core IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS OUTP_F OUTN_F FDA_OUTP FDA_OUTN NIP_OUT NIN_OUT

* bias reference
xref IREF PBIAS PCASC VDD VSS albis_bias_ref

* channel
xchannel IN INREF VBLP VBLN PBIAS PCASC OUTP OUTN VDD VSS OUTP_F OUTN_F FDA_OUTP FDA_OUTN NIP_OUT NIN_OUT albis_channel

* wiring between blocks
xw1 PBIAS VSS cparasitic C=100f
xw2 PCASC VSS cparasitic C=100f
.ends albis_core

.subckt albis IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS
xcore IN INREF VBLP VBLN IREF OUTP OUTN VDD VSS outp_f outn_f outp_f outn_f OUTP OUTN albis_core
.ends albis

* Four channels on one bias reference. The baseline pins are routed on chip as
* a star from the pad, one branch a channel, and each branch ends at a port of
* its own. The branches are metal wire with no device in them, so a bench that
* needs their resistance puts it outside these ports, on the pad's side.
.subckt albis_quad_core IN1 IN2 IN3 IN4 INREF1 INREF2 INREF3 INREF4 VBLP1 VBLP2 VBLP3 VBLP4
+ VBLN1 VBLN2 VBLN3 VBLN4 IREF OUTP1 OUTP2 OUTP3 OUTP4 OUTN1 OUTN2 OUTN3 OUTN4 VDD VSS

* bias reference
xref IREF PBIAS PCASC VDD VSS albis_bias_ref

* channels
xchannel1 IN1 INREF1 VBLP1 VBLN1 PBIAS PCASC OUTP1 OUTN1 VDD VSS outp_f1 outn_f1 outp_f1 outn_f1 OUTP1 OUTN1 albis_channel
xchannel2 IN2 INREF2 VBLP2 VBLN2 PBIAS PCASC OUTP2 OUTN2 VDD VSS outp_f2 outn_f2 outp_f2 outn_f2 OUTP2 OUTN2 albis_channel
xchannel3 IN3 INREF3 VBLP3 VBLN3 PBIAS PCASC OUTP3 OUTN3 VDD VSS outp_f3 outn_f3 outp_f3 outn_f3 OUTP3 OUTN3 albis_channel
xchannel4 IN4 INREF4 VBLP4 VBLN4 PBIAS PCASC OUTP4 OUTN4 VDD VSS outp_f4 outn_f4 outp_f4 outn_f4 OUTP4 OUTN4 albis_channel

* bias lines along the four channels
xw1 PBIAS VSS cparasitic C=100f
xw2 PBIAS VSS cparasitic C=100f
xw3 PBIAS VSS cparasitic C=100f
xw4 PBIAS VSS cparasitic C=100f
xw5 PCASC VSS cparasitic C=100f
xw6 PCASC VSS cparasitic C=100f
xw7 PCASC VSS cparasitic C=100f
xw8 PCASC VSS cparasitic C=100f
.ends albis_quad_core

* Four channels with the star's branches joined at the pads
.subckt albis_quad IN1 IN2 IN3 IN4 INREF1 INREF2 INREF3 INREF4 VBLP VBLN IREF
+ OUTP1 OUTP2 OUTP3 OUTP4 OUTN1 OUTN2 OUTN3 OUTN4 VDD VSS
xcore IN1 IN2 IN3 IN4 INREF1 INREF2 INREF3 INREF4 VBLP VBLP VBLP VBLP VBLN VBLN VBLN VBLN IREF
+ OUTP1 OUTP2 OUTP3 OUTP4 OUTN1 OUTN2 OUTN3 OUTN4 VDD VSS albis_quad_core
.ends albis_quad
