ALBIS start-up and recovery
.include ../spice/albis.spice
.include fixture.spice
.option method=gear reltol=1e-4

* Every source starts at 0 V, so at -40 C most nodes float in the first operating
* point. 1 TOhm to ground on each node lets it converge, and draws 4 pA at most.
.option rshunt=1e12

* case switches: supply ramp, outputs held at VDD, pulse of twice full scale
.param ramp=1 force=0 overload=0 tpulse=2u lift=0.2

* The supply comes through a series diode, so the source can't sink the current
* that the driven pins push back into VDD. The diode is held at 27 C and the
* source is lifted by its drop at the converter's current, found from an
* operating point, so that VDD settles at the corner's supply.
.model dsupply d(is=1u n=1)
vsupply vdd_source 0 pwl(0 {(1 - ramp) * (vdd + lift)} 10u {vdd + lift})
dsupply vdd_source vdd dsupply temp=27

* board decoupling on VDD, without which ngspice stalls in the diode as a hold
* starts at some crossings
cdecouple vdd 0 100n

iref 0 iref pwl(0 {(1 - ramp) * 10u} 10u 10u)
bfe fe 0 v = {vfe} + {1.4 * overload} * crrc4(time - {tpulse})
xdut in inref vblp vbln iref outp outn vdd 0 outp_f outn_f outp_f outn_f outp outn albis_core

* outputs held at VDD for 0.5 us from 1 us
.include hold.spice

.control
save v(outp) v(outn) v(vblp_set) v(vbln_set) v(vdd) v(vdd_source) v(holding)
set settled = 0

* lift the source by the diode's drop, twice since the current follows VDD
alterparam ramp=0
reset
op
let drop = v(vdd_source) - v(vdd)
set lift = "$&drop"
alterparam lift = $lift
reset
op
let drop = v(vdd_source) - v(vdd)
set lift = "$&drop"
alterparam lift = $lift
echo "startup: source lifted by $lift V"

* supply and IREF ramp from 0 in 10 us
* The ramp starts from rest, every node at 0 V and the pins driven from the first
* step, since the operating point with the pins up and the supply off fails to
* converge at tt with every leaf drawn.
alterparam ramp=1
reset
tran 5n 30u uic
meas tran vdd_ramp avg v(vdd) from=29u to=30u
let vdd_settled_v = vdd_ramp
print vdd_settled_v
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let count = length(error)
let late = vecmax((error gt 0.03) * vector(count))
if late lt count - 1
  if abs(vdd_ramp - vdd) le 0.02
    let settle_ramp_us = time[late + 1] * 1e6
    print settle_ramp_us
    set settle_ramp = "$&settle_ramp_us"
    let settled = $settled + 1
    set settled = "$&settled"
  end
end

* outputs held at VDD, from the hold's start and from its release
alterparam ramp=0
alterparam force=1
reset
tran 5n 15u
meas tran held when v(holding)=1e-3 rise=1
meas tran released when v(holding)=1e-3 fall=1
let middle = (held + released) / 2
meas tran held_outp find v(outp) at=middle
meas tran held_outn find v(outn) at=middle
meas tran vdd_high avg v(vdd) from=14u to=15u
let vdd_settled_v = vdd_high
print vdd_settled_v
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let count = length(error)
let late = vecmax((error gt 0.03) * vector(count))
if late lt count - 1
  if abs(vdd_high - vdd) le 0.02
    let settle_high_us = (time[late + 1] - held) * 1e6
    let release_us = (time[late + 1] - released) * 1e6
    print settle_high_us release_us
    set settle_high = "$&settle_high_us"
    let settled = $settled + 1
    set settled = "$&settled"
  end
end

* pulse of twice full scale
alterparam force=0
alterparam overload=1
reset
tran 5n 15u
meas tran vdd_overload avg v(vdd) from=14u to=15u
let vdd_settled_v = vdd_overload
print vdd_settled_v
let error_p = abs(v(outp) - v(vblp_set))
let error_n = abs(v(outn) - v(vbln_set))
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let count = length(error)
let late = vecmax((error gt 0.03) * vector(count))
if late lt count - 1
  if abs(vdd_overload - vdd) le 0.02
    let settle_overload_us = (time[late + 1] - 2e-6) * 1e6
    print settle_overload_us
    set settle_overload = "$&settle_overload_us"
    let settled = $settled + 1
    set settled = "$&settled"
  end
end

* A case that never settles, or settles away from the corner's supply, leaves
* settle_us unprinted, so the row fails.
if $settled eq 3
  echo "settle_us = $settle_ramp"
  echo "settle_us = $settle_high"
  echo "settle_us = $settle_overload"
else
  echo "startup: $settled of 3 cases settled at the corner's supply"
end
.endc
