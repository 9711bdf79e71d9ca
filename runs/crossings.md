# Crossings

Made by `make crossings` on 2026-12-22, commit 95df94a, with `signoff sim benches/blocks.toml BENCH --corner CORNER` on the netlists that signoff/albis.toml simulates. The corners are defined in benches/blocks.toml. Each section holds what signoff printed for one testbench: its figures at each crossing and whether the specification's rows that use them were met there. An exit status of 1 means that a row was missed.

## ac

```
== ss_cold_bcs
ac ss_cold_bcs: gain_db=5.8561, gain=1.9625, f3db=3.0817e+07, f3db_mhz=30.817
row gain, met: 1.962469 (at least 1.94, at most 2.06) at ss_cold_bcs
row bandwidth, met: 30.81655 MHz (at least 8) at ss_cold_bcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_cold
ac ff_cold: gain_db=5.8561, gain=1.9625, f3db=3.09e+07, f3db_mhz=30.9
row gain, met: 1.962485 (at least 1.94, at most 2.06) at ff_cold
row bandwidth, met: 30.90025 MHz (at least 8) at ff_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_cold_wcs
ac ff_cold_wcs: gain_db=6.1134, gain=2.0215, f3db=2.086e+07, f3db_mhz=20.86
row gain, met: 2.021483 (at least 1.94, at most 2.06) at ff_cold_wcs
row bandwidth, met: 20.85959 MHz (at least 8) at ff_cold_wcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_hot_low
ac ff_hot_low: gain_db=5.8777, gain=1.9674, f3db=2.638e+07, f3db_mhz=26.38
row gain, met: 1.967361 (at least 1.94, at most 2.06) at ff_hot_low
row bandwidth, met: 26.37997 MHz (at least 8) at ff_hot_low
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== sf_cold
ac sf_cold: gain_db=6.1134, gain=2.0215, f3db=2.1059e+07, f3db_mhz=21.059
row gain, met: 2.021477 (at least 1.94, at most 2.06) at sf_cold
row bandwidth, met: 21.05935 MHz (at least 8) at sf_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== sf_hot
ac sf_hot: gain_db=5.8778, gain=1.9674, f3db=2.6633e+07, f3db_mhz=26.633
row gain, met: 1.967393 (at least 1.94, at most 2.06) at sf_hot
row bandwidth, met: 26.63332 MHz (at least 8) at sf_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== fs_cold
ac fs_cold: gain_db=6.1133, gain=2.0215, f3db=2.0603e+07, f3db_mhz=20.603
row gain, met: 2.02147 (at least 1.94, at most 2.06) at fs_cold
row bandwidth, met: 20.60347 MHz (at least 8) at fs_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== fs_hot
ac fs_hot: gain_db=5.8778, gain=1.9674, f3db=2.6062e+07, f3db_mhz=26.062
row gain, met: 1.967382 (at least 1.94, at most 2.06) at fs_hot
row bandwidth, met: 26.06204 MHz (at least 8) at fs_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
```

## block_bias

```
== ss_cold_bcs
block_bias ss_cold_bcs: ib_fda=9.9999e-06, ib_nip=9.9999e-06, ib_nin=9.9999e-06, idd_neg=-6.0054e-05, tstart_fda=9.9512e-06..9.9512e-06, tstart_nip=9.9511e-06..9.9511e-06, tstart_nin=9.951e-06..9.951e-06, idd=6.0054e-05, ib_pin_0v4=1e-05, ib_pin_1v5=9.9999e-06, dib_pin_pct=-0.0010553, ib_vdd_3v0=9.9999e-06, ib_vdd_3v6=1.0001e-05, dib_vdd_pct=0.013596
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== ff_cold
block_bias ff_cold: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0243e-05, tstart_fda=9.9485e-06..9.9485e-06, tstart_nip=9.9485e-06..9.9485e-06, tstart_nin=9.9483e-06..9.9483e-06, idd=6.0243e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0020433, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.015525
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== ff_cold_wcs
block_bias ff_cold_wcs: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0243e-05, tstart_fda=9.9558e-06..9.9558e-06, tstart_nip=9.9557e-06..9.9557e-06, tstart_nin=9.9556e-06, idd=6.0243e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0020433, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.015525
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== ff_hot_low
block_bias ff_hot_low: ib_fda=1.0001e-05..1.0001e-05, ib_nip=1.0001e-05..1.0001e-05, ib_nin=1.0001e-05..1.0001e-05, idd_neg=-6.0091e-05, tstart_fda=9.9663e-06..9.9663e-06, tstart_nip=9.9663e-06..9.9663e-06, tstart_nin=9.9662e-06..9.9662e-06, idd=6.009e-05, ib_pin_0v4=1.0001e-05, ib_pin_1v5=1.0001e-05, dib_pin_pct=-0.001052, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0003e-05, dib_vdd_pct=0.013852
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== sf_cold
block_bias sf_cold: ib_fda=1e-05..1e-05, ib_nip=1e-05..1e-05, ib_nin=1e-05..1e-05, idd_neg=-6.0088e-05, tstart_fda=9.9575e-06..9.9575e-06, tstart_nip=9.9575e-06..9.9575e-06, tstart_nin=9.9574e-06..9.9574e-06, idd=6.0088e-05, ib_pin_0v4=1e-05, ib_pin_1v5=1e-05, dib_pin_pct=-0.0010574, ib_vdd_3v0=1e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.01389
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== sf_hot
block_bias sf_hot: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0159e-05, tstart_fda=9.9653e-06..9.9653e-06, tstart_nip=9.9653e-06..9.9653e-06, tstart_nin=9.9652e-06..9.9652e-06, idd=6.0159e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0010811, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.011678
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== fs_cold
block_bias fs_cold: ib_fda=1e-05..1e-05, ib_nip=1e-05..1e-05, ib_nin=1e-05..1e-05, idd_neg=-6.0089e-05, tstart_fda=9.9583e-06..9.9583e-06, tstart_nip=9.9583e-06..9.9583e-06, tstart_nin=9.9582e-06..9.9582e-06, idd=6.0089e-05, ib_pin_0v4=1.0001e-05, ib_pin_1v5=1e-05, dib_pin_pct=-0.0010545, ib_vdd_3v0=1e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.014706
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== fs_hot
block_bias fs_hot: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0163e-05, tstart_fda=9.9662e-06..9.9662e-06, tstart_nip=9.9661e-06, tstart_nin=9.966e-06..9.966e-06, idd=6.0163e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0010497, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.012292
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
```

## block_fda

```
== ss_cold_bcs
block_fda ss_cold_bcs: iq=-0.00097913, vop=1.2, von=1.2, vdiff0=-2.4755e-07, vdiffmax=0.34424, iq_ma=0.97913, vocm=1.2, vocm_error_mv=-0.0245, vdiff_offset_mv=-0.00024755, vdiff_peak=0.34424, tset3=1.7202e-06, released=1.55e-06, settle_release_us=0.17018, tset4=1.1913e-05, settle_ramp_us=11.913, gain_100k=0.98262..0.98262, f3db=3.1502e+07, f3db_mhz=31.502, fc_dm=2.3067e+07, ph_dm=-123.71, fc_cm=6.6418e+06, ph_cm=-122.63, loop_dm_db=88.773, pm_dm_deg=56.292, fc_dm_mhz=23.067, loop_cm_db=122.48, pm_cm_deg=57.369, fc_cm_mhz=6.6418
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_cold
block_fda ff_cold: iq=-0.0010237, vop=1.2, von=1.2, vdiff0=-1.4033e-07, vdiffmax=0.34425, iq_ma=1.0237, vocm=1.2, vocm_error_mv=-0.014, vdiff_offset_mv=-0.00014033, vdiff_peak=0.34425, tset3=1.7394e-06, released=1.55e-06, settle_release_us=0.18935, tset4=7.1355e-06, settle_ramp_us=7.1355, gain_100k=0.98262, f3db=3.17e+07, f3db_mhz=31.7, fc_dm=2.3715e+07, ph_dm=-123.15, fc_cm=6.7979e+06, ph_cm=-123.09, loop_dm_db=89.496, pm_dm_deg=56.846, fc_dm_mhz=23.715, loop_cm_db=123.43, pm_cm_deg=56.907, fc_cm_mhz=6.7979
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_cold_wcs
block_fda ff_cold_wcs: iq=-0.0010235, vop=1.2, von=1.2, vdiff0=1.3449e-07, vdiffmax=0.3544, iq_ma=1.0235, vocm=1.2, vocm_error_mv=-0.015, vdiff_offset_mv=0.00013449, vdiff_peak=0.3544, tset3=1.7532e-06, released=1.55e-06, settle_release_us=0.20316, tset4=1.0459e-05, settle_ramp_us=10.459, gain_100k=1.0119..1.0119, f3db=2.284e+07, f3db_mhz=22.84, fc_dm=2.0183e+07, ph_dm=-113.27, fc_cm=5.6671e+06, ph_cm=-117.58, loop_dm_db=88.621, pm_dm_deg=66.733, fc_dm_mhz=20.183, loop_cm_db=121.21, pm_cm_deg=62.416, fc_cm_mhz=5.6671
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_hot_low
block_fda ff_hot_low: iq=-0.0010042, vop=1.2, von=1.2, vdiff0=-2.997e-07, vdiffmax=0.34513, iq_ma=1.0042, vocm=1.2, vocm_error_mv=-0.0355, vdiff_offset_mv=-0.0002997, vdiff_peak=0.34513, tset3=1.7379e-06, released=1.55e-06, settle_release_us=0.18789, tset4=1.1287e-05, settle_ramp_us=11.287, gain_100k=0.98505..0.98505, f3db=2.7152e+07, f3db_mhz=27.152, fc_dm=1.88e+07, ph_dm=-123.15, fc_cm=5.5898e+06, ph_cm=-122.28, loop_dm_db=83.868, pm_dm_deg=56.849, fc_dm_mhz=18.8, loop_cm_db=116.47, pm_cm_deg=57.716, fc_cm_mhz=5.5898
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== sf_cold
block_fda sf_cold: iq=-0.00098693, vop=1.2, von=1.2, vdiff0=2.1098e-07, vdiffmax=0.35441, iq_ma=0.98693, vocm=1.2, vocm_error_mv=-0.023, vdiff_offset_mv=0.00021098, vdiff_peak=0.35441, tset3=1.7335e-06, released=1.55e-06, settle_release_us=0.18348, tset4=1.2039e-05, settle_ramp_us=12.039, gain_100k=1.0119..1.0119, f3db=2.2867e+07, f3db_mhz=22.867, fc_dm=1.9762e+07, ph_dm=-114.44, fc_cm=5.6716e+06, ph_cm=-117.81, loop_dm_db=88.406, pm_dm_deg=65.563, fc_dm_mhz=19.762, loop_cm_db=120.76, pm_cm_deg=62.186, fc_cm_mhz=5.6716
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== sf_hot
block_fda sf_hot: iq=-0.001017, vop=1.2, von=1.2, vdiff0=-1.9499e-07, vdiffmax=0.34513, iq_ma=1.017, vocm=1.2, vocm_error_mv=-0.023, vdiff_offset_mv=-0.00019499, vdiff_peak=0.34513, tset3=1.7485e-06, released=1.55e-06, settle_release_us=0.19851, tset4=1.0467e-05, settle_ramp_us=10.467, gain_100k=0.98506..0.98506, f3db=2.7496e+07, f3db_mhz=27.496, fc_dm=1.9024e+07, ph_dm=-123.2, fc_cm=5.5307e+06, ph_cm=-121.78, loop_dm_db=84.324, pm_dm_deg=56.797, fc_dm_mhz=19.024, loop_cm_db=116.4, pm_cm_deg=58.219, fc_cm_mhz=5.5307
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== fs_cold
block_fda fs_cold: iq=-0.00098861, vop=1.2, von=1.2, vdiff0=2.1854e-07, vdiffmax=0.35437, iq_ma=0.98861, vocm=1.2, vocm_error_mv=-0.024, vdiff_offset_mv=0.00021854, vdiff_peak=0.35437, tset3=1.7337e-06, released=1.55e-06, settle_release_us=0.18371, tset4=1.2107e-05, settle_ramp_us=12.107, gain_100k=1.0119..1.0119, f3db=2.2621e+07, f3db_mhz=22.621, fc_dm=1.9757e+07, ph_dm=-113.47, fc_cm=5.5917e+06, ph_cm=-117.36, loop_dm_db=88.258, pm_dm_deg=66.533, fc_dm_mhz=19.757, loop_cm_db=120.91, pm_cm_deg=62.641, fc_cm_mhz=5.5916
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== fs_hot
block_fda fs_hot: iq=-0.0010189, vop=1.2, von=1.2, vdiff0=-1.8983e-07, vdiffmax=0.34512, iq_ma=1.0189, vocm=1.2, vocm_error_mv=-0.0225, vdiff_offset_mv=-0.00018983, vdiff_peak=0.34512, tset3=1.7501e-06, released=1.55e-06, settle_release_us=0.20014, tset4=1.045e-05, settle_ramp_us=10.45, gain_100k=0.98506..0.98506, f3db=2.7245e+07, f3db_mhz=27.245, fc_dm=1.8988e+07, ph_dm=-122.19, fc_cm=5.4442e+06, ph_cm=-121.15, loop_dm_db=84.23, pm_dm_deg=57.812, fc_dm_mhz=18.988, loop_cm_db=116.61, pm_cm_deg=58.847, fc_cm_mhz=5.4442
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
```

## block_ni

```
== ss_cold_bcs
block_ni ss_cold_bcs: iq_p=-0.00064781, iq_n=-0.00073142, base_p=0.85075, base_n=1.5488, top_p=1.5498, bottom_n=0.84978, gain_p=1.9972..6.0083, gain_n=1.9972..6.0084, f3db_p=5.3304e+07, f3db_n=5.5255e+07, fc_p=3.0317e+07, phase_p=-116.85, fc_n=2.9892e+07, phase_n=-119.62, iq_p_ma=0.64781, iq_n_ma=0.73142, error_p_mv=0.7541, error_n_mv=-1.218, step_p_v=0.699, step_n_v=0.699, f3db_p_mhz=53.304, f3db_n_mhz=55.255, pm_p_deg=63.153, fc_p_mhz=30.317, pm_n_deg=60.385, fc_n_mhz=29.892
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_cold
block_ni ff_cold: iq_p=-0.00068385, iq_n=-0.00077762, base_p=0.85058, base_n=1.5486, top_p=1.5496, bottom_n=0.84964, gain_p=1.9972..6.0083, gain_n=1.9972..6.0084, f3db_p=5.5951e+07, f3db_n=5.8264e+07, fc_p=3.2115e+07, phase_p=-116.45, fc_n=3.1993e+07, phase_n=-118.25, iq_p_ma=0.68385, iq_n_ma=0.77762, error_p_mv=0.5814, error_n_mv=-1.386, step_p_v=0.69897, step_n_v=0.69898, f3db_p_mhz=55.952, f3db_n_mhz=58.264, pm_p_deg=63.548, fc_p_mhz=32.115, pm_n_deg=61.748, fc_n_mhz=31.993
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_cold_wcs
block_ni ff_cold_wcs: iq_p=-0.0006878, iq_n=-0.00076744, base_p=0.85041, base_n=1.5488, top_p=1.5493, bottom_n=0.84991, gain_p=1.9977..6.0105, gain_n=1.9977..6.0106, f3db_p=4.0985e+07, f3db_n=4.2678e+07, fc_p=2.7263e+07, phase_p=-108.11, fc_n=2.7188e+07, phase_n=-109.45, iq_p_ma=0.6878, iq_n_ma=0.76744, error_p_mv=0.406, error_n_mv=-1.212, step_p_v=0.69887, step_n_v=0.69888, f3db_p_mhz=40.985, f3db_n_mhz=42.678, pm_p_deg=71.892, fc_p_mhz=27.263, pm_n_deg=70.546, fc_n_mhz=27.188
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_hot_low
block_ni ff_hot_low: iq_p=-0.00068302, iq_n=-0.00078844, base_p=0.8506, base_n=1.5487, top_p=1.5496, bottom_n=0.84964, gain_p=1.9972..6.0084, gain_n=1.9972..6.0085, f3db_p=4.3606e+07, f3db_n=4.5422e+07, fc_p=2.4684e+07, phase_p=-117.75, fc_n=2.4892e+07, phase_n=-118.22, iq_p_ma=0.68302, iq_n_ma=0.78844, error_p_mv=0.6039, error_n_mv=-1.347, step_p_v=0.69899, step_n_v=0.69901, f3db_p_mhz=43.606, f3db_n_mhz=45.422, pm_p_deg=62.253, fc_p_mhz=24.684, pm_n_deg=61.784, fc_n_mhz=24.892
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== sf_cold
block_ni sf_cold: iq_p=-0.00065707, iq_n=-0.00072916, base_p=0.85056, base_n=1.5489, top_p=1.5495, bottom_n=0.85003, gain_p=1.9977..6.0105, gain_n=1.9977..6.0105, f3db_p=4.089e+07, f3db_n=4.2822e+07, fc_p=2.6518e+07, phase_p=-109.19, fc_n=2.6298e+07, phase_n=-111.18, iq_p_ma=0.65707, iq_n_ma=0.72916, error_p_mv=0.5615, error_n_mv=-1.059, step_p_v=0.69891, step_n_v=0.69891, f3db_p_mhz=40.89, f3db_n_mhz=42.822, pm_p_deg=70.81, fc_p_mhz=26.518, pm_n_deg=68.824, fc_n_mhz=26.298
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== sf_hot
block_ni sf_hot: iq_p=-0.00069661, iq_n=-0.00080325, base_p=0.85052, base_n=1.5486, top_p=1.5495, bottom_n=0.84957, gain_p=1.9972..6.0085, gain_n=1.9972..6.0086, f3db_p=4.3511e+07, f3db_n=4.5303e+07, fc_p=2.4617e+07, phase_p=-117.72, fc_n=2.4878e+07, phase_n=-118, iq_p_ma=0.69661, iq_n_ma=0.80325, error_p_mv=0.5227, error_n_mv=-1.418, step_p_v=0.699, step_n_v=0.69902, f3db_p_mhz=43.511, f3db_n_mhz=45.303, pm_p_deg=62.279, fc_p_mhz=24.617, pm_n_deg=61.998, fc_n_mhz=24.878
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== fs_cold
block_ni fs_cold: iq_p=-0.00065741, iq_n=-0.00073084, base_p=0.85054, base_n=1.5489, top_p=1.5494, bottom_n=0.85005, gain_p=1.9977..6.0105, gain_n=1.9977..6.0105, f3db_p=3.9183e+07, f3db_n=4.1024e+07, fc_p=2.6006e+07, phase_p=-108.3, fc_n=2.5755e+07, phase_n=-110.36, iq_p_ma=0.65741, iq_n_ma=0.73084, error_p_mv=0.5441, error_n_mv=-1.078, step_p_v=0.69887, step_n_v=0.69887, f3db_p_mhz=39.183, f3db_n_mhz=41.024, pm_p_deg=71.702, fc_p_mhz=26.006, pm_n_deg=69.64, fc_n_mhz=25.755
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== fs_hot
block_ni fs_hot: iq_p=-0.00069763, iq_n=-0.00080539, base_p=0.8505, base_n=1.5486, top_p=1.5495, bottom_n=0.84958, gain_p=1.9972..6.0085, gain_n=1.9972..6.0086, f3db_p=4.2254e+07, f3db_n=4.3863e+07, fc_p=2.4184e+07, phase_p=-116.79, fc_n=2.4395e+07, phase_n=-117.17, iq_p_ma=0.69763, iq_n_ma=0.80539, error_p_mv=0.5003, error_n_mv=-1.444, step_p_v=0.69896, step_n_v=0.69898, f3db_p_mhz=42.254, f3db_n_mhz=43.863, pm_p_deg=63.207, fc_p_mhz=24.184, pm_n_deg=62.832, fc_n_mhz=24.395
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
```

## loop_fda

```
== ss_cold_bcs
loop_fda ss_cold_bcs: fc_dm=2.2986e+07, phase_dm=-123.28, pm_dm_deg=56.722, fc_dm_mhz=22.986, fc_cm=6.5374e+06, phase_cm=-123.02, pm_cm_deg=56.982, fc_cm_mhz=6.5374
row pm_fda, met: 56.7222 deg (at least 50) at ss_cold_bcs
row pm_cm, met: 56.9822 deg (at least 50) at ss_cold_bcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_cold
loop_fda ff_cold: fc_dm=2.3628e+07, phase_dm=-122.75, pm_dm_deg=57.248, fc_dm_mhz=23.628, fc_cm=6.6854e+06, phase_cm=-123.48, pm_cm_deg=56.522, fc_cm_mhz=6.6854
row pm_fda, met: 57.2476 deg (at least 50) at ff_cold
row pm_cm, met: 56.5215 deg (at least 50) at ff_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_cold_wcs
loop_fda ff_cold_wcs: fc_dm=2.001e+07, phase_dm=-113.22, pm_dm_deg=66.778, fc_dm_mhz=20.01, fc_cm=5.5538e+06, phase_cm=-118.22, pm_cm_deg=61.785, fc_cm_mhz=5.5538
row pm_fda, met: 66.7782 deg (at least 50) at ff_cold_wcs
row pm_cm, met: 61.785 deg (at least 50) at ff_cold_wcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_hot_low
loop_fda ff_hot_low: fc_dm=1.8761e+07, phase_dm=-122.83, pm_dm_deg=57.173, fc_dm_mhz=18.761, fc_cm=5.5159e+06, phase_cm=-122.66, pm_cm_deg=57.337, fc_cm_mhz=5.5159
row pm_fda, met: 57.1733 deg (at least 50) at ff_hot_low
row pm_cm, met: 57.3375 deg (at least 50) at ff_hot_low
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== sf_cold
loop_fda sf_cold: fc_dm=1.9607e+07, phase_dm=-114.36, pm_dm_deg=65.645, fc_dm_mhz=19.607, fc_cm=5.5583e+06, phase_cm=-118.43, pm_cm_deg=61.575, fc_cm_mhz=5.5583
row pm_fda, met: 65.6446 deg (at least 50) at sf_cold
row pm_cm, met: 61.5747 deg (at least 50) at sf_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== sf_hot
loop_fda sf_hot: fc_dm=1.8983e+07, phase_dm=-122.88, pm_dm_deg=57.121, fc_dm_mhz=18.983, fc_cm=5.4574e+06, phase_cm=-122.17, pm_cm_deg=57.834, fc_cm_mhz=5.4574
row pm_fda, met: 57.121 deg (at least 50) at sf_hot
row pm_cm, met: 57.8338 deg (at least 50) at sf_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== fs_cold
loop_fda fs_cold: fc_dm=1.9596e+07, phase_dm=-113.4, pm_dm_deg=66.599, fc_dm_mhz=19.596, fc_cm=5.4823e+06, phase_cm=-118, pm_cm_deg=62.005, fc_cm_mhz=5.4823
row pm_fda, met: 66.5989 deg (at least 50) at fs_cold
row pm_cm, met: 62.005 deg (at least 50) at fs_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== fs_hot
loop_fda fs_hot: fc_dm=1.8943e+07, phase_dm=-121.87, pm_dm_deg=58.128, fc_dm_mhz=18.943, fc_cm=5.3724e+06, phase_cm=-121.55, pm_cm_deg=58.447, fc_cm_mhz=5.3724
row pm_fda, met: 58.1276 deg (at least 50) at fs_hot
row pm_cm, met: 58.4466 deg (at least 50) at fs_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
```

## loop_ni

```
== ss_cold_bcs
loop_ni ss_cold_bcs: fc_p=3.03e+07, phase_p=-119.26, pm_p_deg=60.743, fc_p_mhz=30.3, fc_n=2.9878e+07, phase_n=-121.99, pm_n_deg=58.008, fc_n_mhz=29.878, pm_deg=58.008
row pm_nip, met: 60.7431 deg (at least 50) at ss_cold_bcs
row pm_nin, met: 58.0077 deg (at least 50) at ss_cold_bcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_cold
loop_ni ff_cold: fc_p=3.2081e+07, phase_p=-118.94, pm_p_deg=61.057, fc_p_mhz=32.081, fc_n=3.1957e+07, phase_n=-120.73, pm_n_deg=59.269, fc_n_mhz=31.957, pm_deg=59.269
row pm_nip, met: 61.0567 deg (at least 50) at ff_cold
row pm_nin, met: 59.269 deg (at least 50) at ff_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_cold_wcs
loop_ni ff_cold_wcs: fc_p=2.7182e+07, phase_p=-110.92, pm_p_deg=69.082, fc_p_mhz=27.182, fc_n=2.7103e+07, phase_n=-112.25, pm_n_deg=67.75, fc_n_mhz=27.103, pm_deg=67.75
row pm_nip, met: 69.0823 deg (at least 50) at ff_cold_wcs
row pm_nin, met: 67.7496 deg (at least 50) at ff_cold_wcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_hot_low
loop_ni ff_hot_low: fc_p=2.4694e+07, phase_p=-119.91, pm_p_deg=60.093, fc_p_mhz=24.694, fc_n=2.4899e+07, phase_n=-120.39, pm_n_deg=59.607, fc_n_mhz=24.899, pm_deg=59.607
row pm_nip, met: 60.0935 deg (at least 50) at ff_hot_low
row pm_nin, met: 59.6069 deg (at least 50) at ff_hot_low
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== sf_cold
loop_ni sf_cold: fc_p=2.645e+07, phase_p=-111.98, pm_p_deg=68.022, fc_p_mhz=26.45, fc_n=2.6227e+07, phase_n=-113.94, pm_n_deg=66.063, fc_n_mhz=26.227, pm_deg=66.063
row pm_nip, met: 68.0223 deg (at least 50) at sf_cold
row pm_nin, met: 66.0634 deg (at least 50) at sf_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== sf_hot
loop_ni sf_hot: fc_p=2.4632e+07, phase_p=-119.87, pm_p_deg=60.13, fc_p_mhz=24.632, fc_n=2.4889e+07, phase_n=-120.17, pm_n_deg=59.827, fc_n_mhz=24.889, pm_deg=59.827
row pm_nip, met: 60.1297 deg (at least 50) at sf_hot
row pm_nin, met: 59.8266 deg (at least 50) at sf_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== fs_cold
loop_ni fs_cold: fc_p=2.5944e+07, phase_p=-111.01, pm_p_deg=68.986, fc_p_mhz=25.944, fc_n=2.5691e+07, phase_n=-113.05, pm_n_deg=66.953, fc_n_mhz=25.691, pm_deg=66.953
row pm_nip, met: 68.9855 deg (at least 50) at fs_cold
row pm_nin, met: 66.9531 deg (at least 50) at fs_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== fs_hot
loop_ni fs_hot: fc_p=2.42e+07, phase_p=-118.87, pm_p_deg=61.128, fc_p_mhz=24.2, fc_n=2.4409e+07, phase_n=-119.26, pm_n_deg=60.736, fc_n_mhz=24.409, pm_deg=60.736
row pm_nip, met: 61.1278 deg (at least 50) at fs_hot
row pm_nin, met: 60.7357 deg (at least 50) at fs_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
```

## pulse

```
== ss_cold_bcs
pulse ss_cold_bcs: power_w=0.0072251, power_mw=7.2251, vdiff_base=-0.69764, vdiff_max=-0.010101, vdiff_peak=0.68754, outp_base=0.8509, outn_base=1.5485
row function_typ, met: 0.6875406 V (at least 0.679, at most 0.721) at ss_cold_bcs
row function, met: 0.6875406 V (at least 0.679, at most 0.721) at ss_cold_bcs
row power, met: 7.225055 mW (at most 16) at ss_cold_bcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_cold
pulse ff_cold: power_w=0.0091293, power_mw=9.1293, vdiff_base=-0.69764, vdiff_max=-0.010127, vdiff_peak=0.68752, outp_base=0.85075, outn_base=1.5484
row function_typ, met: 0.687518 V (at least 0.679, at most 0.721) at ff_cold
row function, met: 0.687518 V (at least 0.679, at most 0.721) at ff_cold
row power, met: 9.129268 mW (at most 16) at ff_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_cold_wcs
pulse ff_cold_wcs: power_w=0.0091062, power_mw=9.1062, vdiff_base=-0.69806, vdiff_max=0.009723, vdiff_peak=0.70779, outp_base=0.85054, outn_base=1.5486
row function_typ, met: 0.7077853 V (at least 0.679, at most 0.721) at ff_cold_wcs
row function, met: 0.7077853 V (at least 0.679, at most 0.721) at ff_cold_wcs
row power, met: 9.106186 mW (at most 16) at ff_cold_wcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_hot_low
pulse ff_hot_low: power_w=0.0075781, power_mw=7.5781, vdiff_base=-0.69767, vdiff_max=-0.0082972, vdiff_peak=0.68937, outp_base=0.85072, outn_base=1.5484
row function_typ, met: 0.6893704 V (at least 0.679, at most 0.721) at ff_hot_low
row function, met: 0.6893704 V (at least 0.679, at most 0.721) at ff_hot_low
row power, met: 7.5781 mW (at most 16) at ff_hot_low
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== sf_cold
pulse sf_cold: power_w=0.0072699, power_mw=7.2699, vdiff_base=-0.69806, vdiff_max=0.0098148, vdiff_peak=0.70787, outp_base=0.85067, outn_base=1.5487
row function_typ, met: 0.7078741 V (at least 0.679, at most 0.721) at sf_cold
row function, met: 0.7078741 V (at least 0.679, at most 0.721) at sf_cold
row power, met: 7.269865 mW (at most 16) at sf_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== sf_hot
pulse sf_hot: power_w=0.0092428, power_mw=9.2428, vdiff_base=-0.69768, vdiff_max=-0.0083278, vdiff_peak=0.68935, outp_base=0.85067, outn_base=1.5483
row function_typ, met: 0.6893504 V (at least 0.679, at most 0.721) at sf_hot
row function, met: 0.6893504 V (at least 0.679, at most 0.721) at sf_hot
row power, met: 9.242799 mW (at most 16) at sf_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== fs_cold
pulse fs_cold: power_w=0.0072811, power_mw=7.2811, vdiff_base=-0.69806, vdiff_max=0.0097027, vdiff_peak=0.70776, outp_base=0.85066, outn_base=1.5487
row function_typ, met: 0.7077606 V (at least 0.679, at most 0.721) at fs_cold
row function, met: 0.7077606 V (at least 0.679, at most 0.721) at fs_cold
row power, met: 7.281085 mW (at most 16) at fs_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== fs_hot
pulse fs_hot: power_w=0.0092612, power_mw=9.2612, vdiff_base=-0.69767, vdiff_max=-0.0084205, vdiff_peak=0.68925, outp_base=0.85064, outn_base=1.5483
row function_typ, met: 0.6892542 V (at least 0.679, at most 0.721) at fs_hot
row function, met: 0.6892542 V (at least 0.679, at most 0.721) at fs_hot
row power, met: 9.261216 mW (at most 16) at fs_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
```

## startup

```
== ss_cold_bcs
startup ss_cold_bcs: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=13.092, held=1.0018e-06, released=1.6982e-06, held_outp=2.8963, held_outn=2.9043, vdd_high=3, settle_high_us=0.89093, release_us=0.19459, vdd_overload=3, settle_overload_us=0.79014, settle_us=0.79014..13.092
row startup, met: 13.0925 us (at most 20) at ss_cold_bcs; 3 values from 0.79014 to 13.092
row release, met: 0.1945916 us (at most 1.5) at ss_cold_bcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_cold
startup ff_cold: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.117, held=1.0018e-06, released=1.6982e-06, held_outp=3.4932, held_outn=3.4931, vdd_high=3.6, settle_high_us=0.90009, release_us=0.20374, vdd_overload=3.6, settle_overload_us=0.79011, settle_us=0.79011..11.117
row startup, met: 11.1175 us (at most 20) at ff_cold; 3 values from 0.79011 to 11.117
row release, met: 0.2037371 us (at most 1.5) at ff_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_cold_wcs
startup ff_cold_wcs: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.822, held=1.0018e-06, released=1.6982e-06, held_outp=3.4932, held_outn=3.4931, vdd_high=3.6, settle_high_us=0.90283, release_us=0.20649, vdd_overload=3.6, settle_overload_us=0.79404, settle_us=0.79404..11.822
row startup, met: 11.8225 us (at most 20) at ff_cold_wcs; 3 values from 0.79404 to 11.822
row release, met: 0.206494 us (at most 1.5) at ff_cold_wcs
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_hot_low
startup ff_hot_low: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=12.598, held=1.0018e-06, released=1.6982e-06, held_outp=2.9134, held_outn=2.9133, vdd_high=3, settle_high_us=0.93489, release_us=0.23857, vdd_overload=3, settle_overload_us=0.79528, settle_us=0.79528..12.598
row startup, met: 12.5975 us (at most 20) at ff_hot_low; 3 values from 0.79528 to 12.598
row release, met: 0.2385679 us (at most 1.5) at ff_hot_low
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== sf_cold
startup sf_cold: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=13.447, held=1.0018e-06, released=1.6982e-06, held_outp=2.9054, held_outn=2.9053, vdd_high=3, settle_high_us=0.84692, release_us=0.15059, vdd_overload=3, settle_overload_us=0.79403, settle_us=0.79403..13.447
row startup, met: 13.4475 us (at most 20) at sf_cold; 3 values from 0.79403 to 13.447
row release, met: 0.1505926 us (at most 1.5) at sf_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== sf_hot
startup sf_hot: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.797, held=1.0018e-06, released=1.6982e-06, held_outp=3.509, held_outn=3.509, vdd_high=3.6, settle_high_us=0.93852, release_us=0.24219, vdd_overload=3.6, settle_overload_us=0.79527, settle_us=0.79527..11.797
row startup, met: 11.7975 us (at most 20) at sf_hot; 3 values from 0.79527 to 11.797
row release, met: 0.2421921 us (at most 1.5) at sf_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== fs_cold
startup fs_cold: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=13.422, held=1.0018e-06, released=1.6982e-06, held_outp=2.8953, held_outn=2.9009, vdd_high=3, settle_high_us=0.84542, release_us=0.14909, vdd_overload=3, settle_overload_us=0.79697, settle_us=0.79697..13.422
row startup, met: 13.4216 us (at most 20) at fs_cold; 3 values from 0.79697 to 13.422
row release, met: 0.1490878 us (at most 1.5) at fs_cold
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== fs_hot
startup fs_hot: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.727, held=1.0018e-06, released=1.6982e-06, held_outp=3.5063, held_outn=3.5062, vdd_high=3.6, settle_high_us=0.9497, release_us=0.25337, vdd_overload=3.6, settle_overload_us=0.79426, settle_us=0.79426..11.727
row startup, met: 11.7275 us (at most 20) at fs_hot; 3 values from 0.79426 to 11.727
row release, met: 0.2533696 us (at most 1.5) at fs_hot
Not a sign-off. Configured netlists; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
```
