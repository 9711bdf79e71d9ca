albis_fda block bench
.include ../frontend.spice
.param amp=0.35 tpulse=10u thold=1u trelease=1.5u
.option method=gear reltol=1e-4

* pulse and ac copy
vdd1 vdd1 0 {vdd}
vfe1 fe1 0 dc {vfe} ac 1
bpulse1 src1 fe1 v={amp}*crrc4(time-{tpulse})
rfe1 src1 in1 1k
vinref1 inref1s 0 {vfe}
rinref1 inref1s inref1 10
vblp1 blp1s 0 0.85
rblp1 blp1s blp1 10
vbln1 bln1s 0 1.55
rbln1 bln1s bln1 10
ib1 0 ib1 10u
xnet1 in1 inref1 sump1 sumn1 outp1 outn1 vcms1 vcmref1 blp1 bln1 0 albis_fda_rnet
xfda1 sump1 sumn1 outp1 outn1 vcms1 vcmref1 ib1 vdd1 0 albis_fda
cload1p outp1 0 0.5p
cload1n outn1 0 0.5p
cwire1p outp1 0 100f
cwire1n outn1 0 100f

* loop copy, probes at the amplifier pins
vdd2 vdd2 0 {vdd}
vfe2 fe2 0 {vfe}
rfe2 fe2 in2 1k
vinref2 inref2s 0 {vfe}
rinref2 inref2s inref2 10
vblp2 blp2s 0 0.85
rblp2 blp2s blp2 10
vbln2 bln2s 0 1.55
rbln2 bln2s bln2 10
ib2 0 ib2 10u
xnet2 in2 inref2 sump2 sumn2 outp2 outn2 vcms2 vcmref2 blp2 bln2 0 albis_fda_rnet
xfda2 sump2 sumn2 pinp2 pinn2 vcms2 vcmref2 ib2 vdd2 0 albis_fda
vprobep outp2 pinp2 dc 0 ac 0
vproben outn2 pinn2 dc 0 ac 0
iprobep 0 outp2 dc 0 ac 0
iproben 0 outn2 dc 0 ac 0
cload2p outp2 0 0.5p
cload2n outn2 0 0.5p
cwire2p outp2 0 100f
cwire2n outn2 0 100f

* release copy, settled, then outputs held at VDD from thold to trelease
vdd3 vdd3 0 {vdd}
vfe3 fe3 0 {vfe}
rfe3 fe3 in3 1k
vinref3 inref3s 0 {vfe}
rinref3 inref3s inref3 10
vblp3 blp3s 0 0.85
rblp3 blp3s blp3 10
vbln3 bln3s 0 1.55
rbln3 bln3s bln3 10
ib3 0 ib3 10u
xnet3 in3 inref3 sump3 sumn3 outp3 outn3 vcms3 vcmref3 blp3 bln3 0 albis_fda_rnet
xfda3 sump3 sumn3 outp3 outn3 vcms3 vcmref3 ib3 vdd3 0 albis_fda
cload3p outp3 0 0.5p
cload3n outn3 0 0.5p
cwire3p outp3 0 100f
cwire3n outn3 0 100f
* The pull is a conductance of 0.1 S with smooth 100 ns edges, since ngspice
* stalled on the edge of a switch at ff_cold_wcs with the networks drawn.
.func edge(x) {x < 0 ? 0 : (x > 1 ? 1 : x * x * (3 - 2 * x))}
.func held(t) {edge((t - thold) / 0.1u) * edge((trelease + 0.1u - t) / 0.1u)}
bhold hold 0 v = held(time)
bhold3p vdd3 outp3 i = 0.1 * held(time) * (v(vdd3) - v(outp3))
bhold3n vdd3 outn3 i = 0.1 * held(time) * (v(vdd3) - v(outn3))

* ramp copy, supply and bias current from zero in 10 us
vdd4 vdd4 0 pwl(0 0 10u {vdd})
vfe4 fe4 0 {vfe}
rfe4 fe4 in4 1k
vinref4 inref4s 0 {vfe}
rinref4 inref4s inref4 10
vblp4 blp4s 0 0.85
rblp4 blp4s blp4 10
vbln4 bln4s 0 1.55
rbln4 bln4s bln4 10
ib4 0 ib4 pwl(0 0 10u 10u)
xnet4 in4 inref4 sump4 sumn4 outp4 outn4 vcms4 vcmref4 blp4 bln4 0 albis_fda_rnet
xfda4 sump4 sumn4 outp4 outn4 vcms4 vcmref4 ib4 vdd4 0 albis_fda
cload4p outp4 0 0.5p
cload4n outn4 0 0.5p
cwire4p outp4 0 100f
cwire4n outn4 0 100f

.control
set num_threads=1
echo "fda: transient"
save i(vdd1) v(outp1) v(outn1) v(outp3) v(outn3) v(outp4) v(outn4) v(hold)
tran 4n 25u

* quiet part before the pulse
meas tran iq avg i(vdd1) from=8u to=9.9u
meas tran vop avg v(outp1) from=8u to=9.9u
meas tran von avg v(outn1) from=8u to=9.9u
let vdiff = v(outp1) - v(outn1)
meas tran vdiff0 avg vdiff from=8u to=9.9u
meas tran vdiffmax max vdiff from=10u to=13u
let iq_ma = -iq*1e3
let vocm = (vop + von)/2
let vocm_error_mv = (vocm - 1.2)*1e3
let vdiff_offset_mv = vdiff0*1e3
let vdiff_peak = vdiffmax - vdiff0
echo "iq_ma = $&iq_ma"
echo "vocm = $&vocm"
echo "vocm_error_mv = $&vocm_error_mv"
echo "vdiff_offset_mv = $&vdiff_offset_mv"
echo "vdiff_peak = $&vdiff_peak"

* settle at the last time either output leaves 1.2 V plus or minus 30 mV
let errp3 = abs(v(outp3) - 1.2)
let errn3 = abs(v(outn3) - 1.2)
let worst3 = (errp3 gt errn3)*errp3 + (errp3 le errn3)*errn3
let last3 = worst3[length(worst3) - 1]
if last3 lt 0.03
  meas tran tset3 when worst3=0.03 fall=last
  meas tran released when v(hold)=0.5 fall=1
  let settle_release_us = (tset3 - released)*1e6
  echo "settle_release_us = $&settle_release_us"
else
  echo "settle_release_us: outputs never settle"
end
let errp4 = abs(v(outp4) - 1.2)
let errn4 = abs(v(outn4) - 1.2)
let worst4 = (errp4 gt errn4)*errp4 + (errp4 le errn4)*errn4
let last4 = worst4[length(worst4) - 1]
if last4 lt 0.03
  meas tran tset4 when worst4=0.03 fall=last
  let settle_ramp_us = tset4*1e6
  echo "settle_ramp_us = $&settle_ramp_us"
else
  echo "settle_ramp_us: outputs never settle"
end

echo "fda: closed-loop ac"
save v(outp1) v(outn1)
ac dec 40 1k 1g
let gain = abs(v(outp1) - v(outn1))
meas ac gain_100k find gain at=100k
let gain_3db = gain_100k/sqrt(2)
meas ac f3db when gain=gain_3db fall=1
let f3db_mhz = f3db/1e6
echo "gain_100k = $&gain_100k"
echo "f3db_mhz = $&f3db_mhz"

echo "fda: loop gain"
save v(pinp2) v(pinn2) v(outp2) v(outn2) i(vprobep) i(vproben)
alter @vprobep[acmag]=1
alter @vproben[acmag]=-1
ac dec 40 1k 1g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=-1
ac dec 40 1k 1g
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
ac dec 40 1k 1g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 1k 1g

* Tian's return ratio from the voltage and current injections, on half-differences
* and half-sums
let vv_dm = (ac2.v(outp2) - ac2.v(outn2))/2
let iv_dm = (ac2.i(vprobep) - ac2.i(vproben))/2
let vi_dm = (ac3.v(outp2) - ac3.v(outn2))/2
let ii_dm = (ac3.i(vprobep) - ac3.i(vproben))/2
let loop_dm = -1/(1 - 1/(2*(iv_dm*vi_dm - vv_dm*ii_dm) + vv_dm + ii_dm))
let vv_cm = (ac4.v(outp2) + ac4.v(outn2))/2
let iv_cm = (ac4.i(vprobep) + ac4.i(vproben))/2
let vi_cm = (ac5.v(outp2) + ac5.v(outn2))/2
let ii_cm = (ac5.i(vprobep) + ac5.i(vproben))/2
let loop_cm = -1/(1 - 1/(2*(iv_cm*vi_cm - vv_cm*ii_cm) + vv_cm + ii_cm))
let mag_dm = db(loop_dm)
let mag_cm = db(loop_cm)
let phase_dm = 180/pi*cph(loop_dm)
let phase_cm = 180/pi*cph(loop_cm)
meas ac fc_dm when mag_dm=0 fall=1
meas ac ph_dm find phase_dm when mag_dm=0 fall=1
meas ac fc_cm when mag_cm=0 fall=1
meas ac ph_cm find phase_cm when mag_cm=0 fall=1
let loop_dm_db = mag_dm[0]
let loop_cm_db = mag_cm[0]
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let fc_dm_mhz = fc_dm/1e6
let fc_cm_mhz = fc_cm/1e6
echo "loop_dm_db = $&loop_dm_db"
echo "pm_dm_deg = $&pm_dm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "loop_cm_db = $&loop_cm_db"
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_cm_mhz = $&fc_cm_mhz"
.endc
.end
