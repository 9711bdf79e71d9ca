ALBIS start-up and recovery
.include ../spice/albis.spice
.include fixture.spice
.option method=gear reltol=1e-4

* Every source starts at 0 V, so at -40 C most nodes float in the first operating
* point. 1 TOhm to ground on each node lets it converge, and draws 4 pA at most.
.option rshunt=1e12

* case switches: supply ramp, outputs forced to VDD, pulse of twice full scale
.param ramp=1 force=0 overload=0 tpulse=2u

* The supply comes through a series diode, so the source can't sink the current
* that the driven pins push back into VDD. The source is 0.2 V high to make up
* for the diode's drop at the converter's current.
.model dsupply d(is=1u n=1)
vsupply vdd_source 0 pwl(0 {(1 - ramp) * (vdd + 0.2)} 10u {vdd + 0.2})
dsupply vdd_source vdd dsupply
iref 0 iref pwl(0 {(1 - ramp) * 10u} 10u 10u)
bfe fe 0 v = {vfe} + {1.4 * overload} * crrc4(time - {tpulse})
xdut in inref vblp vbln iref outp outn vdd 0 outp_f outn_f outp_f outn_f outp outn albis_core

* outputs and FDA outputs held at VDD through 0.1 Ohm, let go from 0.5 to 0.6 us
.func hold(t) {t < 0.5u ? 10 : (t < 0.6u ? 10 * (0.6u - t) / 0.1u : 0)}
bforcep vdd outp i = {force} * hold(time) * (v(vdd) - v(outp))
bforcen vdd outn i = {force} * hold(time) * (v(vdd) - v(outn))
bforcefp vdd outp_f i = {force} * hold(time) * (v(vdd) - v(outp_f))
bforcefn vdd outn_f i = {force} * hold(time) * (v(vdd) - v(outn_f))

.control
save v(outp) v(outn) v(vblp_set) v(vbln_set)
set settled = 0

* supply and IREF ramp from 0 in 10 us
alterparam ramp=1
reset
tran 5n 30u
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let count = length(error)
let late = vecmax((error gt 0.03) * vector(count))
if late lt count - 1
  let settle_ramp_us = time[late + 1] * 1e6
  print settle_ramp_us
  set settle_ramp = "$&settle_ramp_us"
  let settled = $settled + 1
  set settled = "$&settled"
end

* outputs started at VDD
alterparam ramp=0
alterparam force=1
reset
tran 5n 15u
meas tran held_outp find v(outp) at=0.45u
meas tran held_outn find v(outn) at=0.45u
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let count = length(error)
let late = vecmax((error gt 0.03) * vector(count))
if late lt count - 1
  let settle_high_us = time[late + 1] * 1e6
  print settle_high_us
  set settle_high = "$&settle_high_us"
  let settled = $settled + 1
  set settled = "$&settled"
end

* pulse of twice full scale
alterparam force=0
alterparam overload=1
reset
tran 5n 15u
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let count = length(error)
let late = vecmax((error gt 0.03) * vector(count))
if late lt count - 1
  let settle_overload_us = (time[late + 1] - 2e-6) * 1e6
  print settle_overload_us
  set settle_overload = "$&settle_overload_us"
  let settled = $settled + 1
  set settled = "$&settled"
end

* A case that never settles leaves settle_us unprinted, so the row fails.
if $settled eq 3
  echo "settle_us = $settle_ramp"
  echo "settle_us = $settle_high"
  echo "settle_us = $settle_overload"
else
  echo "startup: $settled of 3 cases settled"
end
.endc
