ALBIS mode change by the baseline pins
.include ../spice/albis.spice
.include frontend.spice
.option method=gear reltol=1e-4

* VBLP ramps from its first level to its second over tramp from tp, and VBLN
* from tn, so equal times move the pins together
.param vblp_from=0.85 vbln_from=1.55 vblp_to=0.5 vbln_to=1.9 tp=2u tn=2u tramp=100n vinref=1.2

vsupply vdd 0 {vdd}
iref 0 iref 10u
vfesrc fe 0 {vfe}
rfe fe in 1k

* pins, each through 10 Ohm
vinref inref_set 0 {vinref}
rinref inref_set inref 10
vblp vblp_set 0 pwl(0 {vblp_from} {tp} {vblp_from} {tp + tramp} {vblp_to})
rblp vblp_set vblp 10
vbln vbln_set 0 pwl(0 {vbln_from} {tn} {vbln_from} {tn + tramp} {vbln_to})
rbln vbln_set vbln 10

xdut in inref vblp vbln iref outp outn vdd 0 albis

* link load
cloadp outp 0 5p
cloadn outn 0 5p
rload outp outn 100k

* time at which both pins reach their second levels, read by the control block
vdone done 0 {max(tp, tn) + tramp}

.control
save v(outp) v(outn) v(vblp_set) v(vbln_set) v(done)
tran 10n 60u

* larger of the two baseline errors against the pins' set values
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
meas tran rest_error_mv find error at=1.9u
let final_error_mv = error[length(error) - 1]
let rest_error_mv = rest_error_mv * 1e3
let final_error_mv = final_error_mv * 1e3
print rest_error_mv final_error_mv

* settling after both pins have moved, within 30 mV; an error that never
* leaves 30 mV after that counts as settled at once, and one still outside at
* the end prints no settling time
let done = v(done)[0]
meas tran worst_after max error from=done
let worst_after_mv = worst_after * 1e3
print worst_after_mv
if final_error_mv > 30
  let settled_by_end = 0
  print settled_by_end
else
  let settled_by_end = 1
  print settled_by_end
  if worst_after < 0.03
    let settle_us = 0
  else
    meas tran settled when error=0.03 fall=last
    let settle_us = (settled - done) * 1e6
  end
  print settle_us
end
write modechange.raw v(outp) v(outn) v(vblp_set) v(vbln_set)
.endc
