ALBIS recovery from outputs held at VDD
.include ../spice/albis.spice
.include fixture.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 {vfe}
xdut in inref vblp vbln iref outp outn vdd 0 outp_f outn_f outp_f outn_f outp outn albis_core

* outputs held at VDD for thold from 1 us
.include hold.spice
.param force=1

.control
save v(outp) v(outn) v(vblp_set) v(vbln_set) v(holding)
tran 5n 8u
meas tran released when v(holding)=1e-3 fall=1
meas tran rest_p find v(outp) at=0.95u
meas tran rest_n find v(outn) at=0.95u
let probe = released + 1u
meas tran late_p find v(outp) at=probe
meas tran late_n find v(outn) at=probe
meas tran vblp_level find v(vblp_set) at=probe
meas tran vbln_level find v(vbln_set) at=probe

* baseline errors before the hold and 1 us after its release
let rest_p_mv = (rest_p - vblp_level) * 1e3
let rest_n_mv = (rest_n - vbln_level) * 1e3
let error_p_mv = (late_p - vblp_level) * 1e3
let error_n_mv = (late_n - vbln_level) * 1e3
let error_mv = (abs(error_p_mv) + abs(error_n_mv) + abs(abs(error_p_mv) - abs(error_n_mv))) / 2
print rest_p_mv rest_n_mv error_p_mv error_n_mv error_mv
.endc
