ALBIS output baselines
.include ../spice/albis.spice
.include fixture.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 {vfe}
xdut in inref vblp vbln iref outp outn vdd 0 albis

* Start from the operating point and settle for 2 us, since an operating point
* that failed into a transient one can leave the class-AB loops unsettled.
.control
save v(outp) v(outn) v(vblp_set) v(vbln_set)
tran 5n 2u
meas tran outp_rest avg v(outp) from=1.5u to=2u
meas tran outn_rest avg v(outn) from=1.5u to=2u
meas tran vblp_level avg v(vblp_set) from=1.5u to=2u
meas tran vbln_level avg v(vbln_set) from=1.5u to=2u
let error_p_mv = (outp_rest - vblp_level) * 1e3
let error_n_mv = (outn_rest - vbln_level) * 1e3
print error_p_mv error_n_mv
.endc
