ALBIS non-inverting stage bench
.option method=gear reltol=1e-4
.include ../frontend.spice
.param amp=0.35 tstart=1u

* Power each stage from its own supply
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vss vss 0 0

* Drive the OUTP stage, reference VBLN
vrefp refp_set 0 1.55
rrefp refp_set refp 10
bpulsep srcp acp v = {vfe} + {amp}*crrc4(time-{tstart})
vacp acp 0 dc 0 ac 0
rinp srcp inpp 100
iibp 0 ibp 10u
xdutp inpp innp outp_amp ibp vddp vss albis_ni
vprobep outp outp_amp dc 0 ac 0
iprobep 0 outp dc 0 ac 0
xnetp outp innp refp vss albis_ni_rnet
cloadp outp vss 5p
cwirep outp vss 100f

* Drive the OUTN stage, reference VBLP
vrefn refn_set 0 0.85
rrefn refn_set refn 10
bpulsen srcn acn v = {vfe} - {amp}*crrc4(time-{tstart})
vacn acn 0 dc 0 ac 0
rinn srcn inpn 100
iibn 0 ibn 10u
xdutn inpn innn outn_amp ibn vddn vss albis_ni
vproben outn outn_amp dc 0 ac 0
iproben 0 outn dc 0 ac 0
xnetn outn innn refn vss albis_ni_rnet
cloadn outn vss 5p
cwiren outn vss 100f

* Load between the outputs
rload outp outn 100k

.control
* Run the pulse after a quiet microsecond
save outp outn i(vddp) i(vddn)
tran 1n 3u
meas tran iq_p avg i(vddp) from=0.5u to=0.95u
meas tran iq_n avg i(vddn) from=0.5u to=0.95u
meas tran base_p avg v(outp) from=0.8u to=0.95u
meas tran base_n avg v(outn) from=0.8u to=0.95u
meas tran top_p max v(outp) from=1u to=2.5u
meas tran bottom_n min v(outn) from=1u to=2.5u
let iq_p_ma = -1000*iq_p
let iq_n_ma = -1000*iq_n
let error_p_mv = 1000*(base_p - 0.85)
let error_n_mv = 1000*(base_n - 1.55)
let step_p_v = top_p - base_p
let step_n_v = base_n - bottom_n

* Sweep the closed loop, the two INP pins in opposite phase
save outp outn
alter @vacp[acmag]=1
alter @vacn[acmag]=1
alter @vacn[acphase]=180
ac dec 40 1e4 1e9
let gain_p_db = db(v(outp))
let gain_n_db = db(v(outn))
meas ac gain_p find gain_p_db at=100k
meas ac gain_n find gain_n_db at=100k
let corner_p_db = gain_p - 3
let corner_n_db = gain_n - 3
meas ac f3db_p when gain_p_db=corner_p_db fall=1
meas ac f3db_n when gain_n_db=corner_n_db fall=1
let gain_p_lin = 10^(gain_p/20)
let gain_n_lin = 10^(gain_n/20)
let f3db_p_mhz = f3db_p/1e6
let f3db_n_mhz = f3db_n/1e6
alter @vacp[acmag]=0
alter @vacn[acmag]=0

* Break the OUTP loop, voltage then current injection
save outp i(vprobep)
alter @vprobep[acmag]=1
ac dec 40 1e4 1e9
alter @vprobep[acmag]=0
alter @iprobep[acmag]=1
ac dec 40 1e4 1e9
* Combine both injections into Tian's return ratio
let loop = -1/(1 - 1/(2*(ac2.i(vprobep)*ac3.v(outp) - ac2.v(outp)*ac3.i(vprobep)) + ac2.v(outp) + ac3.i(vprobep)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_p when loop_db=0
meas ac phase_p find loop_deg at=fc_p
let pm_p_deg = 180 + phase_p
let fc_p_mhz = fc_p/1e6
alter @iprobep[acmag]=0

* Break the OUTN loop
save outn i(vproben)
alter @vproben[acmag]=1
ac dec 40 1e4 1e9
alter @vproben[acmag]=0
alter @iproben[acmag]=1
ac dec 40 1e4 1e9
let loop = -1/(1 - 1/(2*(ac4.i(vproben)*ac5.v(outn) - ac4.v(outn)*ac5.i(vproben)) + ac4.v(outn) + ac5.i(vproben)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_n when loop_db=0
meas ac phase_n find loop_deg at=fc_n
let pm_n_deg = 180 + phase_n
let fc_n_mhz = fc_n/1e6

* Print the figures
setplot tran1
echo "iq_p_ma = $&iq_p_ma"
echo "iq_n_ma = $&iq_n_ma"
echo "error_p_mv = $&error_p_mv"
echo "error_n_mv = $&error_n_mv"
echo "step_p_v = $&step_p_v"
echo "step_n_v = $&step_n_v"
setplot ac1
echo "gain_p = $&gain_p_lin"
echo "gain_n = $&gain_n_lin"
echo "f3db_p_mhz = $&f3db_p_mhz"
echo "f3db_n_mhz = $&f3db_n_mhz"
setplot ac3
echo "pm_p_deg = $&pm_p_deg"
echo "fc_p_mhz = $&fc_p_mhz"
setplot ac5
echo "pm_n_deg = $&pm_n_deg"
echo "fc_n_mhz = $&fc_n_mhz"
.endc
.end
