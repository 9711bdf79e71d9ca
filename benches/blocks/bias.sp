ALBIS bias distribution testbench
.option method=gear reltol=1e-4

* supply and reference, both ramped from 0 in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 10u)
xref iref pbias pcasc vdd 0 albis_bias_ref
xout pbias pcasc ib_fda ib_nip ib_nin vdd 0 albis_bias_out

* amplifier inputs, each behind an ammeter
vfda ib_fda load_fda 0
vnip ib_nip load_nip 0
vnin ib_nin load_nin 0
xload_fda load_fda load_fda 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_nip load_nip load_nip 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_nin load_nin load_nin 0 0 sg13_hv_nmos w=10u l=2u ng=1

* second copy with IB_NIN on a swept source, for output and supply sweeps
vdd_dc vdd_dc 0 {vdd}
iref_dc vdd_dc iref_dc 10u
xref_dc iref_dc pbias_dc pcasc_dc vdd_dc 0 albis_bias_ref
xout_dc pbias_dc pcasc_dc ib_fda_dc ib_nip_dc ib_nin_dc vdd_dc 0 albis_bias_out
vfda_dc ib_fda_dc load_fda_dc 0
xload_fda_dc load_fda_dc load_fda_dc 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_nip_dc ib_nip_dc ib_nip_dc 0 0 sg13_hv_nmos w=10u l=2u ng=1
vpin ib_nin_dc 0 1.0

.control
set noaskquit

* start-up and supply current, start-up times counted from the start of the ramp
save i(vfda) i(vnip) i(vnin) i(vdd)
tran 10n 40u
meas tran ib_fda avg i(vfda) from=35u to=40u
meas tran ib_nip avg i(vnip) from=35u to=40u
meas tran ib_nin avg i(vnin) from=35u to=40u
meas tran idd_neg avg i(vdd) from=35u to=40u
let idd = -idd_neg
let err_fda = abs(i(vfda) / ib_fda - 1)
let err_nip = abs(i(vnip) / ib_nip - 1)
let err_nin = abs(i(vnin) / ib_nin - 1)
meas tran tstart_fda when err_fda=0.01 cross=last
meas tran tstart_nip when err_nip=0.01 cross=last
meas tran tstart_nin when err_nin=0.01 cross=last
echo "ib_fda = $&ib_fda"
echo "ib_nip = $&ib_nip"
echo "ib_nin = $&ib_nin"
echo "idd = $&idd"
echo "tstart_fda = $&tstart_fda"
echo "tstart_nip = $&tstart_nip"
echo "tstart_nin = $&tstart_nin"

* output pin from 0.4 to 1.5 V
save i(vpin) i(vfda_dc)
dc vpin 0.4 1.5 0.01
let ib_low = i(vpin)[0]
let ib_high = i(vpin)[length(i(vpin)) - 1]
let dib_pin_pct = 100 * (ib_high - ib_low) / ib_low
echo "ib_pin_0v4 = $&ib_low"
echo "ib_pin_1v5 = $&ib_high"
echo "dib_pin_pct = $&dib_pin_pct"

* supply from 3.0 to 3.6 V
dc vdd_dc 3.0 3.6 0.01
let ib_3v0 = i(vfda_dc)[0]
let ib_3v6 = i(vfda_dc)[length(i(vfda_dc)) - 1]
let dib_vdd_pct = 100 * (ib_3v6 - ib_3v0) / ib_3v0
echo "ib_vdd_3v0 = $&ib_3v0"
echo "ib_vdd_3v6 = $&ib_3v6"
echo "dib_vdd_pct = $&dib_vdd_pct"

.endc
.end
