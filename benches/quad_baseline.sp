ALBIS four channels, output baselines
.include ../spice/albis.spice
.option method=gear reltol=1e-4

* 1 TOhm from every node to ground lets the operating point of every mismatch
* sample converge. Where it fails, ngspice falls back to a transient operating
* point that leaves the 1 uF pin capacitors uncharged, and they then charge for
* tens of us through 10 Ohm. The shunts draw a few pA.
.option rshunt=1e12

.param vfe1=1.188 vfe2=1.196 vfe3=1.204 vfe4=1.212 vblp=0.85 vbln=1.55

* supply through the package
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd_bond 1n
rvdd vdd_bond vdd 0.2
rvss vss vss_bond 0.2
lvss vss_bond 0 1n
iref 0 iref 10u

* baseline pins: source, decoupling at the pin, bond wire, one on-chip branch a channel
vblp vblp_set 0 {vblp}
rblp vblp_set vblp_pin 10
cblp vblp_pin vblp_esr 1u
rblp_esr vblp_esr 0 10m
lblp vblp_pin vblp_bond 1n
rblp_bond vblp_bond vblp_pad 0.2
rblp1 vblp_pad vblp1 2
rblp2 vblp_pad vblp2 2
rblp3 vblp_pad vblp3 2
rblp4 vblp_pad vblp4 2
vbln vbln_set 0 {vbln}
rbln vbln_set vbln_pin 10
cbln vbln_pin vbln_esr 1u
rbln_esr vbln_esr 0 10m
lbln vbln_pin vbln_bond 1n
rbln_bond vbln_bond vbln_pad 0.2
rbln1 vbln_pad vbln1 2
rbln2 vbln_pad vbln2 2
rbln3 vbln_pad vbln3 2
rbln4 vbln_pad vbln4 2

* front ends at rest, each behind its 1 kOhm
vfe1 fe1 0 {vfe1}
vfe2 fe2 0 {vfe2}
vfe3 fe3 0 {vfe3}
vfe4 fe4 0 {vfe4}
rfe1 fe1 in1 1k
rfe2 fe2 in2 1k
rfe3 fe3 in3 1k
rfe4 fe4 in4 1k

* each INREF at its own front end's baseline
vinref1 inref_set1 0 {vfe1}
vinref2 inref_set2 0 {vfe2}
vinref3 inref_set3 0 {vfe3}
vinref4 inref_set4 0 {vfe4}
rinref1 inref_set1 inref1 10
rinref2 inref_set2 inref2 10
rinref3 inref_set3 inref3 10
rinref4 inref_set4 inref4 10

xdut in1 in2 in3 in4 inref1 inref2 inref3 inref4 vblp1 vblp2 vblp3 vblp4 vbln1 vbln2 vbln3 vbln4 iref
+ outp1 outp2 outp3 outp4 outn1 outn2 outn3 outn4 vdd vss albis_quad_core

* link loads
cloadp1 outp1 0 5p
cloadn1 outn1 0 5p
rload1 outp1 outn1 100k
cloadp2 outp2 0 5p
cloadn2 outn2 0 5p
rload2 outp2 outn2 100k
cloadp3 outp3 0 5p
cloadn3 outn3 0 5p
rload3 outp3 outn3 100k
cloadp4 outp4 0 5p
cloadn4 outn4 0 5p
rload4 outp4 outn4 100k

* settle for 2 us from the operating point, as the single channel does
.control
save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4)
save v(vblp_set) v(vbln_set) v(vblp_pin) v(vbln_pin)
tran 5n 2u

* pins' drift, which only a start away from the operating point shows
meas tran vblp_start find v(vblp_pin) at=5n
meas tran vblp_end find v(vblp_pin) at=2u
meas tran vbln_start find v(vbln_pin) at=5n
meas tran vbln_end find v(vbln_pin) at=2u
let drift_mv = (abs(vblp_end - vblp_start) + abs(vbln_end - vbln_start)) * 1e3

* set levels
meas tran vblp_level avg v(vblp_set) from=1.5u to=2u
meas tran vbln_level avg v(vbln_set) from=1.5u to=2u

* each channel's outputs against the pins' set values
meas tran outp1_rest avg v(outp1) from=1.5u to=2u
meas tran outn1_rest avg v(outn1) from=1.5u to=2u
meas tran outp2_rest avg v(outp2) from=1.5u to=2u
meas tran outn2_rest avg v(outn2) from=1.5u to=2u
meas tran outp3_rest avg v(outp3) from=1.5u to=2u
meas tran outn3_rest avg v(outn3) from=1.5u to=2u
meas tran outp4_rest avg v(outp4) from=1.5u to=2u
meas tran outn4_rest avg v(outn4) from=1.5u to=2u
let error_p1_mv = (outp1_rest - vblp_level) * 1e3
let error_n1_mv = (outn1_rest - vbln_level) * 1e3
let error_p2_mv = (outp2_rest - vblp_level) * 1e3
let error_n2_mv = (outn2_rest - vbln_level) * 1e3
let error_p3_mv = (outp3_rest - vblp_level) * 1e3
let error_n3_mv = (outn3_rest - vbln_level) * 1e3
let error_p4_mv = (outp4_rest - vblp_level) * 1e3
let error_n4_mv = (outn4_rest - vbln_level) * 1e3

* worst channel, sign kept
let error_p_mv = error_p1_mv
let error_n_mv = error_n1_mv
if abs(error_p2_mv) gt abs(error_p_mv)
  let error_p_mv = error_p2_mv
end
if abs(error_p3_mv) gt abs(error_p_mv)
  let error_p_mv = error_p3_mv
end
if abs(error_p4_mv) gt abs(error_p_mv)
  let error_p_mv = error_p4_mv
end
if abs(error_n2_mv) gt abs(error_n_mv)
  let error_n_mv = error_n2_mv
end
if abs(error_n3_mv) gt abs(error_n_mv)
  let error_n_mv = error_n3_mv
end
if abs(error_n4_mv) gt abs(error_n_mv)
  let error_n_mv = error_n4_mv
end

* A run whose pins still move prints no figure, so its rows fail.
if drift_mv lt 0.1
  print error_p1_mv error_n1_mv error_p2_mv error_n2_mv error_p3_mv error_n3_mv error_p4_mv error_n4_mv
  print error_p_mv error_n_mv
else
  echo "quad_baseline: the baseline pins moved by $&drift_mv mV, so the run did not start from its operating point"
end
.endc
