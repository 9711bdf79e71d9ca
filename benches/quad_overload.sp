ALBIS four channels, three neighbours overloaded, quiet channel's baseline
.include ../spice/albis.spice
.option method=gear reltol=1e-4

* 1 TOhm from every node to ground lets the operating point converge, as in
* quad_pulse.sp, so that the pin capacitors start charged.
.option rshunt=1e12

* Channels 1 to 3 are driven over from tstart, with edges of tedge and a flat
* top of tover. over=1.8 takes a front end on the lowest supply from its 1.2 V
* baseline to its 3.0 V rail, 2.6 times its 0.7 V full scale. The release is the
* end of the falling edge. cdec is the decoupling capacitor at each baseline pin.
* Positive mode: VBLP 0.85 V, VBLN 1.55 V.
.param over=1.8 tover=3u tedge=50n tstart=0.6u cdec=1u
.param vfe1=1.188 vfe2=1.196 vfe3=1.204 vfe4=1.212 vblp=0.85 vbln=1.55

* the level and times that the control section needs, from the last value of
* each parameter;
* the run ends 0.1 us past the reading 5 us after release
.csparam tonset={tstart}
.csparam over_level={over}
.csparam vdd_v={vdd}
.csparam trelease={tstart + 2 * tedge + tover}
.csparam tend={tstart + 2 * tedge + tover + 5.1u}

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
cblp vblp_pin vblp_esr {cdec}
rblp_esr vblp_esr 0 10m
lblp vblp_pin vblp_bond 1n
rblp_bond vblp_bond vblp_pad 0.2
rblp1 vblp_pad vblp1 2
rblp2 vblp_pad vblp2 2
rblp3 vblp_pad vblp3 2
rblp4 vblp_pad vblp4 2
vbln vbln_set 0 {vbln}
rbln vbln_set vbln_pin 10
cbln vbln_pin vbln_esr {cdec}
rbln_esr vbln_esr 0 10m
lbln vbln_pin vbln_bond 1n
rbln_bond vbln_bond vbln_pad 0.2
rbln1 vbln_pad vbln1 2
rbln2 vbln_pad vbln2 2
rbln3 vbln_pad vbln3 2
rbln4 vbln_pad vbln4 2

* the overload's shape, 0 to 1, flat-topped; channels 1 to 3 rise by over times
* it from their baselines, channel 4 stays quiet
vshape shape 0 PULSE(0 1 {tstart} {tedge} {tedge} {tover} 1)
bfe1 fe1 0 v = {vfe1} + {over} * v(shape)
bfe2 fe2 0 v = {vfe2} + {over} * v(shape)
bfe3 fe3 0 v = {vfe3} + {over} * v(shape)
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

.control
save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp4) v(outn4)
save v(vblp_pad) v(vbln_pad) v(vblp_pin) v(vbln_pin) v(shape) v(fe1)
tran 5n $&tend

* rest levels over the 0.5 us before the overload
let rest_from = tonset - 0.5u
let rest_to = tonset - 10n
let vdiff1 = v(outp1) - v(outn1)
let vdiff4 = v(outp4) - v(outn4)
meas tran rest4 avg vdiff4 from=rest_from to=rest_to
meas tran rest_p1 avg v(outp1) from=rest_from to=rest_to
meas tran rest_n1 avg v(outn1) from=rest_from to=rest_to
meas tran rest_blp avg v(vblp_pad) from=rest_from to=rest_to
meas tran rest_bln avg v(vbln_pad) from=rest_from to=rest_to

* channel 1 in the middle of its overload, and its room to the nearer rail
* (the board's VDD or ground), which is some mV once an output is railed
let mid = tonset + (trelease - tonset) / 2
meas tran outp1_over find v(outp1) at=mid
meas tran outn1_over find v(outn1) at=mid
let outp1_over_v = outp1_over
let outn1_over_v = outn1_over
let room_top = vdd_v - outp1_over
let room1_mv = (room_top + outn1_over - abs(room_top - outn1_over)) / 2 * 1e3
print outp1_over_v outn1_over_v room1_mv
let over_v = over_level
print over_v

* quiet channel 4: largest excursion from its rest level from the overload's
* start to the end of the run, in % of 1.4 V and in mV
meas tran high4 max vdiff4 from=tonset to=tend
meas tran low4 min vdiff4 from=tonset to=tend
let up4 = high4 - rest4
let down4 = rest4 - low4
let excursion_mv = 1e3 * (up4 + down4 + abs(up4 - down4)) / 2
let excursion_pct = excursion_mv / 1e3 * 100 / 1.4
print excursion_pct excursion_mv

* its error, sign kept, 1 us and 5 us after release
let t1 = trelease + 1u
let t5 = trelease + 5u
meas tran late1 find vdiff4 at=t1
meas tran late5 find vdiff4 at=t5
let error_1us_mv = (late1 - rest4) * 1e3
let error_5us_mv = (late5 - rest4) * 1e3
let error_1us_pct = error_1us_mv / 1e3 * 100 / 1.4
let error_5us_pct = error_5us_mv / 1e3 * 100 / 1.4
print error_1us_pct error_1us_mv error_5us_pct error_5us_mv

* the baseline pads' largest move from rest, sign kept, in mV
meas tran high_blp max v(vblp_pad) from=tonset to=tend
meas tran low_blp min v(vblp_pad) from=tonset to=tend
meas tran high_bln max v(vbln_pad) from=tonset to=tend
meas tran low_bln min v(vbln_pad) from=tonset to=tend
let vblp_move_mv = (high_blp - rest_blp) * 1e3
if rest_blp - low_blp gt high_blp - rest_blp
  let vblp_move_mv = (low_blp - rest_blp) * 1e3
end
let vbln_move_mv = (high_bln - rest_bln) * 1e3
if rest_bln - low_bln gt high_bln - rest_bln
  let vbln_move_mv = (low_bln - rest_bln) * 1e3
end
print vblp_move_mv vbln_move_mv

* channel 1's recovery: the time after release from which OUTP and OUTN both
* stay within 30 mV of their rest levels. The crossing is looked for only where
* it must exist, so that no measure fails.
let dp1 = abs(v(outp1) - rest_p1)
let dn1 = abs(v(outn1) - rest_n1)
let off1 = (dp1 + dn1 + abs(dp1 - dn1)) / 2
let tlast = tend - 10n
meas tran off1_release find off1 at=trelease
meas tran off1_late max off1 from=trelease to=tend
meas tran off1_end find off1 at=tlast
if off1_end ge 0.03
  let off1_end_mv = off1_end * 1e3
  echo "quad_overload: channel 1 did not recover: OUTP or OUTN is still $&off1_end_mv mV from its rest level at the end of the run"
else
  if off1_late lt 0.03
    let recovery1_us = 0
  else
    meas tran back1 when off1=0.03 fall=last from=trelease to=tend
    let recovery1_us = (back1 - trelease) * 1e6
  end
  print recovery1_us
end

write quad_overload.raw v(outp1) v(outn1) v(outp2) v(outn2) v(outp4) v(outn4) v(vblp_pad) v(vbln_pad) v(vblp_pin) v(vbln_pin) v(shape) v(fe1)
.endc
