# Crossings

Made by `make crossings` on 2026-12-22, commit 81e2dfa, with `signoff sim benches/blocks.toml BENCH --corner CORNER` on the netlists that signoff/albis.toml simulates. The corners are defined in benches/blocks.toml. Each section holds what signoff printed for one testbench: its figures at each crossing and whether the specification's rows that use them were met there. An exit status of 1 means that a row was missed.

## ac

```
== ss_cold_bcs
ac ss_cold_bcs: gain_db=5.8464, gain=1.9603, f3db=3.0759e+07, f3db_mhz=30.759
row gain, met on the schematic: 1.960278 (at least 1.94, at most 2.06) at ss_cold_bcs
row bandwidth, met on the schematic: 30.75855 MHz (at least 8) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_cold
ac ff_cold: gain_db=5.8464, gain=1.9603, f3db=3.0841e+07, f3db_mhz=30.841
row gain, met on the schematic: 1.960295 (at least 1.94, at most 2.06) at ff_cold
row bandwidth, met on the schematic: 30.84129 MHz (at least 8) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_cold_wcs
ac ff_cold_wcs: gain_db=6.1143, gain=2.0217, f3db=2.0745e+07, f3db_mhz=20.745
row gain, met on the schematic: 2.021695 (at least 1.94, at most 2.06) at ff_cold_wcs
row bandwidth, met on the schematic: 20.74483 MHz (at least 8) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_hot_low
ac ff_hot_low: gain_db=5.8756, gain=1.9669, f3db=2.6299e+07, f3db_mhz=26.299
row gain, met on the schematic: 1.966894 (at least 1.94, at most 2.06) at ff_hot_low
row bandwidth, met on the schematic: 26.29934 MHz (at least 8) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== sf_cold
ac sf_cold: gain_db=6.1143, gain=2.0217, f3db=2.0949e+07, f3db_mhz=20.949
row gain, met on the schematic: 2.021688 (at least 1.94, at most 2.06) at sf_cold
row bandwidth, met on the schematic: 20.94878 MHz (at least 8) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== sf_hot
ac sf_hot: gain_db=5.8758, gain=1.9669, f3db=2.6549e+07, f3db_mhz=26.549
row gain, met on the schematic: 1.966926 (at least 1.94, at most 2.06) at sf_hot
row bandwidth, met on the schematic: 26.54948 MHz (at least 8) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== fs_cold
ac fs_cold: gain_db=6.1143, gain=2.0217, f3db=2.0488e+07, f3db_mhz=20.488
row gain, met on the schematic: 2.021682 (at least 1.94, at most 2.06) at fs_cold
row bandwidth, met on the schematic: 20.48831 MHz (at least 8) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== fs_hot
ac fs_hot: gain_db=5.8757, gain=1.9669, f3db=2.5967e+07, f3db_mhz=25.967
row gain, met on the schematic: 1.966915 (at least 1.94, at most 2.06) at fs_hot
row bandwidth, met on the schematic: 25.96675 MHz (at least 8) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
```

## block_bias

```
== ss_cold_bcs
block_bias ss_cold_bcs: ib_fda=9.9999e-06..9.9999e-06, ib_nip=9.9999e-06..9.9999e-06, ib_nin=9.9999e-06..9.9999e-06, idd_neg=-6.0052e-05, tstart_fda=9.9458e-06..9.9458e-06, tstart_nip=9.9458e-06..9.9458e-06, tstart_nin=9.9458e-06..9.9458e-06, idd=6.0052e-05, ib_pin_0v4=1e-05, ib_pin_1v5=9.9999e-06, dib_pin_pct=-0.0010686, ib_vdd_3v0=9.9999e-06, ib_vdd_3v6=1.0001e-05, dib_vdd_pct=0.012923
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== ff_cold
block_bias ff_cold: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0232e-05, tstart_fda=9.9422e-06..9.9422e-06, tstart_nip=9.9422e-06..9.9422e-06, tstart_nin=9.9422e-06..9.9422e-06, idd=6.0232e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0020588, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.014785
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== ff_cold_wcs
block_bias ff_cold_wcs: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0232e-05, tstart_fda=9.9476e-06..9.9476e-06, tstart_nip=9.9476e-06..9.9476e-06, tstart_nin=9.9476e-06..9.9476e-06, idd=6.0232e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0020588, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.014785
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== ff_hot_low
block_bias ff_hot_low: ib_fda=1.0001e-05..1.0001e-05, ib_nip=1.0001e-05..1.0001e-05, ib_nin=1.0001e-05..1.0001e-05, idd_neg=-6.0087e-05, tstart_fda=9.9608e-06..9.9608e-06, tstart_nip=9.9608e-06..9.9608e-06, tstart_nin=9.9608e-06..9.9608e-06, idd=6.0087e-05, ib_pin_0v4=1.0001e-05, ib_pin_1v5=1.0001e-05, dib_pin_pct=-0.001064, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0003e-05, dib_vdd_pct=0.013272
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== sf_cold
block_bias sf_cold: ib_fda=1e-05..1e-05, ib_nip=1e-05..1e-05, ib_nin=1e-05..1e-05, idd_neg=-6.0084e-05, tstart_fda=9.9507e-06..9.9507e-06, tstart_nip=9.9507e-06..9.9507e-06, tstart_nin=9.9507e-06..9.9507e-06, idd=6.0084e-05, ib_pin_0v4=1e-05, ib_pin_1v5=1e-05, dib_pin_pct=-0.0010708, ib_vdd_3v0=1e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.013212
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== sf_hot
block_bias sf_hot: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0152e-05, tstart_fda=9.9588e-06..9.9588e-06, tstart_nip=9.9588e-06..9.9588e-06, tstart_nin=9.9588e-06..9.9588e-06, idd=6.0152e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.0010916, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.011144
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== fs_cold
block_bias fs_cold: ib_fda=1e-05, ib_nip=1e-05, ib_nin=1e-05, idd_neg=-6.0085e-05, tstart_fda=9.9515e-06..9.9515e-06, tstart_nip=9.9515e-06..9.9515e-06, tstart_nin=9.9515e-06..9.9515e-06, idd=6.0085e-05, ib_pin_0v4=1e-05, ib_pin_1v5=1e-05, dib_pin_pct=-0.0010679, ib_vdd_3v0=1e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.013977
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
== fs_hot
block_bias fs_hot: ib_fda=1.0002e-05..1.0002e-05, ib_nip=1.0002e-05..1.0002e-05, ib_nin=1.0002e-05..1.0002e-05, idd_neg=-6.0156e-05, tstart_fda=9.9596e-06..9.9596e-06, tstart_nip=9.9596e-06..9.9596e-06, tstart_nin=9.9596e-06..9.9596e-06, idd=6.0156e-05, ib_pin_0v4=1.0002e-05, ib_pin_1v5=1.0002e-05, dib_pin_pct=-0.00106, ib_vdd_3v0=1.0001e-05, ib_vdd_3v6=1.0002e-05, dib_vdd_pct=0.01172
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out; runs in build/signoff/albis_blocks.sim.block_bias/spec
== exit 0
```

## block_fda

```
== ss_cold_bcs
block_fda ss_cold_bcs: iq=-0.00097913, vop=1.2, von=1.2, vdiff0=-2.6527e-07, vdiffmax=0.34383, iq_ma=0.97913, vocm=1.2, vocm_error_mv=-0.0245, vdiff_offset_mv=-0.00026527, vdiff_peak=0.34383, tset3=1.6135e-06, released=1.505e-06, settle_release_us=0.10849, tset4=1.1915e-05, settle_ramp_us=11.915, gain_100k=0.98153..0.98153, f3db=3.1496e+07, f3db_mhz=31.495, fc_dm=2.3207e+07, ph_dm=-123.13, fc_cm=6.742e+06, ph_cm=-121.01, loop_dm_db=88.76, pm_dm_deg=56.867, fc_dm_mhz=23.207, loop_cm_db=122.47, pm_cm_deg=58.988, fc_cm_mhz=6.742
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_cold
block_fda ff_cold: iq=-0.0010237, vop=1.2, von=1.2, vdiff0=-1.504e-07, vdiffmax=0.34384, iq_ma=1.0237, vocm=1.2, vocm_error_mv=-0.014, vdiff_offset_mv=-0.0001504, vdiff_peak=0.34384, tset3=1.6278e-06, released=1.505e-06, settle_release_us=0.12276, tset4=7.1373e-06, settle_ramp_us=7.1372, gain_100k=0.98153..0.98153, f3db=3.1691e+07, f3db_mhz=31.691, fc_dm=2.3864e+07, ph_dm=-122.59, fc_cm=6.904e+06, ph_cm=-121.47, loop_dm_db=89.485, pm_dm_deg=57.413, fc_dm_mhz=23.864, loop_cm_db=123.42, pm_cm_deg=58.528, fc_cm_mhz=6.904
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_cold_wcs
block_fda ff_cold_wcs: iq=-0.0010235, vop=1.2, von=1.2, vdiff0=1.356e-07, vdiffmax=0.35441, iq_ma=1.0235, vocm=1.2, vocm_error_mv=-0.015, vdiff_offset_mv=0.0001356, vdiff_peak=0.35441, tset3=1.6306e-06, released=1.505e-06, settle_release_us=0.12565, tset4=1.0461e-05, settle_ramp_us=10.461, gain_100k=1.012..1.012, f3db=2.2736e+07, f3db_mhz=22.736, fc_dm=2.0278e+07, ph_dm=-112.73, fc_cm=5.7555e+06, ph_cm=-116.03, loop_dm_db=88.621, pm_dm_deg=67.273, fc_dm_mhz=20.278, loop_cm_db=121.21, pm_cm_deg=63.97, fc_cm_mhz=5.7555
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_hot_low
block_fda ff_hot_low: iq=-0.0010042, vop=1.2, von=1.2, vdiff0=-3.0514e-07, vdiffmax=0.34503, iq_ma=1.0042, vocm=1.2, vocm_error_mv=-0.0355, vdiff_offset_mv=-0.00030514, vdiff_peak=0.34503, tset3=1.634e-06, released=1.505e-06, settle_release_us=0.12903, tset4=1.1288e-05, settle_ramp_us=11.288, gain_100k=0.98482..0.98482, f3db=2.7103e+07, f3db_mhz=27.103, fc_dm=1.888e+07, ph_dm=-122.61, fc_cm=5.6556e+06, ph_cm=-120.81, loop_dm_db=83.862, pm_dm_deg=57.389, fc_dm_mhz=18.88, loop_cm_db=116.46, pm_cm_deg=59.188, fc_cm_mhz=5.6556
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== sf_cold
block_fda sf_cold: iq=-0.00098693, vop=1.2, von=1.2, vdiff0=2.1268e-07, vdiffmax=0.35443, iq_ma=0.98693, vocm=1.2, vocm_error_mv=-0.023, vdiff_offset_mv=0.00021268, vdiff_peak=0.35443, tset3=1.5833e-06, released=1.505e-06, settle_release_us=0.078307, tset4=1.204e-05, settle_ramp_us=12.04, gain_100k=1.012..1.012, f3db=2.2764e+07, f3db_mhz=22.764, fc_dm=1.9851e+07, ph_dm=-113.9, fc_cm=5.7601e+06, ph_cm=-116.26, loop_dm_db=88.406, pm_dm_deg=66.1, fc_dm_mhz=19.851, loop_cm_db=120.76, pm_cm_deg=63.739, fc_cm_mhz=5.7601
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== sf_hot
block_fda sf_hot: iq=-0.001017, vop=1.2, von=1.2, vdiff0=-1.9854e-07, vdiffmax=0.34502, iq_ma=1.017, vocm=1.2, vocm_error_mv=-0.023, vdiff_offset_mv=-0.00019854, vdiff_peak=0.34503, tset3=1.6404e-06, released=1.505e-06, settle_release_us=0.1354, tset4=1.0468e-05, settle_ramp_us=10.468, gain_100k=0.98482..0.98483, f3db=2.7447e+07, f3db_mhz=27.447, fc_dm=1.9107e+07, ph_dm=-122.66, fc_cm=5.594e+06, ph_cm=-120.3, loop_dm_db=84.318, pm_dm_deg=57.343, fc_dm_mhz=19.107, loop_cm_db=116.4, pm_cm_deg=59.696, fc_cm_mhz=5.5941
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== fs_cold
block_fda fs_cold: iq=-0.00098861, vop=1.2, von=1.2, vdiff0=2.203e-07, vdiffmax=0.35439, iq_ma=0.98861, vocm=1.2, vocm_error_mv=-0.024, vdiff_offset_mv=0.0002203, vdiff_peak=0.35439, tset3=1.5864e-06, released=1.505e-06, settle_release_us=0.081383, tset4=1.2108e-05, settle_ramp_us=12.108, gain_100k=1.012..1.012, f3db=2.2515e+07, f3db_mhz=22.515, fc_dm=1.9847e+07, ph_dm=-112.92, fc_cm=5.6767e+06, ph_cm=-115.8, loop_dm_db=88.258, pm_dm_deg=67.075, fc_dm_mhz=19.847, loop_cm_db=120.91, pm_cm_deg=64.198, fc_cm_mhz=5.6767
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== fs_hot
block_fda fs_hot: iq=-0.0010189, vop=1.2, von=1.2, vdiff0=-1.9329e-07, vdiffmax=0.34498, iq_ma=1.0189, vocm=1.2, vocm_error_mv=-0.0225, vdiff_offset_mv=-0.00019329, vdiff_peak=0.34498, tset3=1.6411e-06, released=1.505e-06, settle_release_us=0.13613, tset4=1.0451e-05, settle_ramp_us=10.451, gain_100k=0.98482..0.98482, f3db=2.7188e+07, f3db_mhz=27.188, fc_dm=1.9071e+07, ph_dm=-121.64, fc_cm=5.5059e+06, ph_cm=-119.68, loop_dm_db=84.224, pm_dm_deg=58.363, fc_dm_mhz=19.071, loop_cm_db=116.6, pm_cm_deg=60.321, fc_cm_mhz=5.5059
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
```

## block_ni

```
== ss_cold_bcs
block_ni ss_cold_bcs: iq_p=-0.00064775, iq_n=-0.00073161, base_p=0.85076, base_n=1.5488, top_p=1.5498, bottom_n=0.84978, gain_p=1.9972..6.0083, gain_n=1.9972..6.0083, f3db_p=5.3164e+07, f3db_n=5.513e+07, fc_p=3.0311e+07, phase_p=-116.72, fc_n=2.9886e+07, phase_n=-119.5, iq_p_ma=0.64775, iq_n_ma=0.73161, error_p_mv=0.7574, error_n_mv=-1.221, step_p_v=0.69899, step_n_v=0.699, f3db_p_mhz=53.164, f3db_n_mhz=55.13, pm_p_deg=63.276, fc_p_mhz=30.311, pm_n_deg=60.5, fc_n_mhz=29.886
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_cold
block_ni ff_cold: iq_p=-0.00068378, iq_n=-0.00077782, base_p=0.85058, base_n=1.5486, top_p=1.5495, bottom_n=0.84964, gain_p=1.9972..6.0083, gain_n=1.9972..6.0084, f3db_p=5.5776e+07, f3db_n=5.8102e+07, fc_p=3.2107e+07, phase_p=-116.32, fc_n=3.1985e+07, phase_n=-118.13, iq_p_ma=0.68378, iq_n_ma=0.77782, error_p_mv=0.5847, error_n_mv=-1.39, step_p_v=0.69896, step_n_v=0.69897, f3db_p_mhz=55.776, f3db_n_mhz=58.102, pm_p_deg=63.677, fc_p_mhz=32.107, pm_n_deg=61.871, fc_n_mhz=31.985
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_cold_wcs
block_ni ff_cold_wcs: iq_p=-0.00068779, iq_n=-0.00076746, base_p=0.85041, base_n=1.5488, top_p=1.5493, bottom_n=0.84991, gain_p=1.9977..6.0105, gain_n=1.9977..6.0106, f3db_p=4.0879e+07, f3db_n=4.2562e+07, fc_p=2.7252e+07, phase_p=-108.05, fc_n=2.7177e+07, phase_n=-109.39, iq_p_ma=0.68779, iq_n_ma=0.76746, error_p_mv=0.4065, error_n_mv=-1.212, step_p_v=0.69887, step_n_v=0.69888, f3db_p_mhz=40.879, f3db_n_mhz=42.562, pm_p_deg=71.952, fc_p_mhz=27.252, pm_n_deg=70.606, fc_n_mhz=27.177
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_hot_low
block_ni ff_hot_low: iq_p=-0.00068299, iq_n=-0.00078853, base_p=0.85061, base_n=1.5487, top_p=1.5496, bottom_n=0.84964, gain_p=1.9972..6.0084, gain_n=1.9972..6.0085, f3db_p=4.3523e+07, f3db_n=4.5336e+07, fc_p=2.468e+07, phase_p=-117.66, fc_n=2.4888e+07, phase_n=-118.13, iq_p_ma=0.68299, iq_n_ma=0.78853, error_p_mv=0.6052, error_n_mv=-1.349, step_p_v=0.69899, step_n_v=0.69901, f3db_p_mhz=43.523, f3db_n_mhz=45.336, pm_p_deg=62.339, fc_p_mhz=24.68, pm_n_deg=61.87, fc_n_mhz=24.888
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== sf_cold
block_ni sf_cold: iq_p=-0.00065707, iq_n=-0.00072918, base_p=0.85056, base_n=1.5489, top_p=1.5495, bottom_n=0.85003, gain_p=1.9977..6.0105, gain_n=1.9977..6.0105, f3db_p=4.0789e+07, f3db_n=4.2713e+07, fc_p=2.6509e+07, phase_p=-109.13, fc_n=2.6289e+07, phase_n=-111.12, iq_p_ma=0.65707, iq_n_ma=0.72918, error_p_mv=0.5619, error_n_mv=-1.059, step_p_v=0.69891, step_n_v=0.69891, f3db_p_mhz=40.789, f3db_n_mhz=42.714, pm_p_deg=70.869, fc_p_mhz=26.509, pm_n_deg=68.883, fc_n_mhz=26.289
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== sf_hot
block_ni sf_hot: iq_p=-0.00069657, iq_n=-0.00080333, base_p=0.85052, base_n=1.5486, top_p=1.5495, bottom_n=0.84957, gain_p=1.9972..6.0085, gain_n=1.9972..6.0086, f3db_p=4.3428e+07, f3db_n=4.5217e+07, fc_p=2.4614e+07, phase_p=-117.64, fc_n=2.4875e+07, phase_n=-117.92, iq_p_ma=0.69657, iq_n_ma=0.80333, error_p_mv=0.524, error_n_mv=-1.419, step_p_v=0.69899, step_n_v=0.69901, f3db_p_mhz=43.428, f3db_n_mhz=45.217, pm_p_deg=62.364, fc_p_mhz=24.614, pm_n_deg=62.083, fc_n_mhz=24.875
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== fs_cold
block_ni fs_cold: iq_p=-0.0006574, iq_n=-0.00073086, base_p=0.85054, base_n=1.5489, top_p=1.5494, bottom_n=0.85005, gain_p=1.9977..6.0104, gain_n=1.9977..6.0105, f3db_p=3.9091e+07, f3db_n=4.0925e+07, fc_p=2.5998e+07, phase_p=-108.24, fc_n=2.5747e+07, phase_n=-110.3, iq_p_ma=0.6574, iq_n_ma=0.73086, error_p_mv=0.5445, error_n_mv=-1.078, step_p_v=0.69887, step_n_v=0.69887, f3db_p_mhz=39.091, f3db_n_mhz=40.925, pm_p_deg=71.759, fc_p_mhz=25.998, pm_n_deg=69.697, fc_n_mhz=25.747
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== fs_hot
block_ni fs_hot: iq_p=-0.0006976, iq_n=-0.00080547, base_p=0.8505, base_n=1.5486, top_p=1.5495, bottom_n=0.84958, gain_p=1.9972..6.0085, gain_n=1.9972..6.0086, f3db_p=4.2174e+07, f3db_n=4.3775e+07, fc_p=2.418e+07, phase_p=-116.71, fc_n=2.4392e+07, phase_n=-117.08, iq_p_ma=0.6976, iq_n_ma=0.80547, error_p_mv=0.5015, error_n_mv=-1.445, step_p_v=0.69896, step_n_v=0.69898, f3db_p_mhz=42.175, f3db_n_mhz=43.775, pm_p_deg=63.29, fc_p_mhz=24.18, pm_n_deg=62.916, fc_n_mhz=24.392
Not a sign-off. Schematic of albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
```

## loop_fda

```
== ss_cold_bcs
loop_fda ss_cold_bcs: fc_dm=2.3125e+07, phase_dm=-122.7, pm_dm_deg=57.297, fc_dm_mhz=23.125, fc_cm=6.634e+06, phase_cm=-121.44, pm_cm_deg=58.565, fc_cm_mhz=6.634
row pm_fda, met on the schematic: 57.2967 deg (at least 50) at ss_cold_bcs
row pm_cm, met on the schematic: 58.5647 deg (at least 50) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_cold
loop_fda ff_cold: fc_dm=2.3769e+07, phase_dm=-122.19, pm_dm_deg=57.809, fc_dm_mhz=23.769, fc_cm=6.7899e+06, phase_cm=-121.9, pm_cm_deg=58.102, fc_cm_mhz=6.7899
row pm_fda, met on the schematic: 57.8095 deg (at least 50) at ff_cold
row pm_cm, met on the schematic: 58.1023 deg (at least 50) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_cold_wcs
loop_fda ff_cold_wcs: fc_dm=2.0103e+07, phase_dm=-112.69, pm_dm_deg=67.314, fc_dm_mhz=20.103, fc_cm=5.636e+06, phase_cm=-116.7, pm_cm_deg=63.3, fc_cm_mhz=5.636
row pm_fda, met on the schematic: 67.3141 deg (at least 50) at ff_cold_wcs
row pm_cm, met on the schematic: 63.3 deg (at least 50) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_hot_low
loop_fda ff_hot_low: fc_dm=1.8838e+07, phase_dm=-122.29, pm_dm_deg=57.712, fc_dm_mhz=18.838, fc_cm=5.5798e+06, phase_cm=-121.22, pm_cm_deg=58.777, fc_cm_mhz=5.5798
row pm_fda, met on the schematic: 57.7123 deg (at least 50) at ff_hot_low
row pm_cm, met on the schematic: 58.7769 deg (at least 50) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== sf_cold
loop_fda sf_cold: fc_dm=1.9693e+07, phase_dm=-113.82, pm_dm_deg=66.178, fc_dm_mhz=19.693, fc_cm=5.6408e+06, phase_cm=-116.91, pm_cm_deg=63.088, fc_cm_mhz=5.6408
row pm_fda, met on the schematic: 66.1783 deg (at least 50) at sf_cold
row pm_cm, met on the schematic: 63.0884 deg (at least 50) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== sf_hot
loop_fda sf_hot: fc_dm=1.9064e+07, phase_dm=-122.33, pm_dm_deg=57.667, fc_dm_mhz=19.064, fc_cm=5.5203e+06, phase_cm=-120.73, pm_cm_deg=59.274, fc_cm_mhz=5.5203
row pm_fda, met on the schematic: 57.6668 deg (at least 50) at sf_hot
row pm_cm, met on the schematic: 59.2736 deg (at least 50) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== fs_cold
loop_fda fs_cold: fc_dm=1.9683e+07, phase_dm=-112.86, pm_dm_deg=67.137, fc_dm_mhz=19.683, fc_cm=5.5629e+06, phase_cm=-116.48, pm_cm_deg=63.52, fc_cm_mhz=5.5629
row pm_fda, met on the schematic: 67.1371 deg (at least 50) at fs_cold
row pm_cm, met on the schematic: 63.5202 deg (at least 50) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== fs_hot
loop_fda fs_hot: fc_dm=1.9024e+07, phase_dm=-121.32, pm_dm_deg=58.677, fc_dm_mhz=19.024, fc_cm=5.4336e+06, phase_cm=-120.12, pm_cm_deg=59.885, fc_cm_mhz=5.4336
row pm_fda, met on the schematic: 58.6772 deg (at least 50) at fs_hot
row pm_cm, met on the schematic: 59.8846 deg (at least 50) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
```

## loop_ni

```
== ss_cold_bcs
loop_ni ss_cold_bcs: fc_p=3.0298e+07, phase_p=-119.12, pm_p_deg=60.875, fc_p_mhz=30.298, fc_n=2.9874e+07, phase_n=-121.87, pm_n_deg=58.131, fc_n_mhz=29.874, pm_deg=58.131
row pm_nip, met on the schematic: 60.875 deg (at least 50) at ss_cold_bcs
row pm_nin, met on the schematic: 58.1311 deg (at least 50) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_cold
loop_ni ff_cold: fc_p=3.2076e+07, phase_p=-118.81, pm_p_deg=61.194, fc_p_mhz=32.076, fc_n=3.1952e+07, phase_n=-120.6, pm_n_deg=59.401, fc_n_mhz=31.952, pm_deg=59.401
row pm_nip, met on the schematic: 61.1944 deg (at least 50) at ff_cold
row pm_nin, met on the schematic: 59.4007 deg (at least 50) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_cold_wcs
loop_ni ff_cold_wcs: fc_p=2.717e+07, phase_p=-110.85, pm_p_deg=69.15, fc_p_mhz=27.17, fc_n=2.7091e+07, phase_n=-112.18, pm_n_deg=67.817, fc_n_mhz=27.091, pm_deg=67.817
row pm_nip, met on the schematic: 69.15 deg (at least 50) at ff_cold_wcs
row pm_nin, met on the schematic: 67.8169 deg (at least 50) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_hot_low
loop_ni ff_hot_low: fc_p=2.4693e+07, phase_p=-119.82, pm_p_deg=60.184, fc_p_mhz=24.693, fc_n=2.4897e+07, phase_n=-120.3, pm_n_deg=59.697, fc_n_mhz=24.897, pm_deg=59.697
row pm_nip, met on the schematic: 60.184 deg (at least 50) at ff_hot_low
row pm_nin, met on the schematic: 59.6969 deg (at least 50) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== sf_cold
loop_ni sf_cold: fc_p=2.644e+07, phase_p=-111.91, pm_p_deg=68.088, fc_p_mhz=26.44, fc_n=2.6218e+07, phase_n=-113.87, pm_n_deg=66.129, fc_n_mhz=26.218, pm_deg=66.129
row pm_nip, met on the schematic: 68.0882 deg (at least 50) at sf_cold
row pm_nin, met on the schematic: 66.1287 deg (at least 50) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== sf_hot
loop_ni sf_hot: fc_p=2.463e+07, phase_p=-119.78, pm_p_deg=60.22, fc_p_mhz=24.63, fc_n=2.4887e+07, phase_n=-120.08, pm_n_deg=59.916, fc_n_mhz=24.887, pm_deg=59.916
row pm_nip, met on the schematic: 60.2198 deg (at least 50) at sf_hot
row pm_nin, met on the schematic: 59.9165 deg (at least 50) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== fs_cold
loop_ni fs_cold: fc_p=2.5935e+07, phase_p=-110.95, pm_p_deg=69.049, fc_p_mhz=25.935, fc_n=2.5682e+07, phase_n=-112.98, pm_n_deg=67.016, fc_n_mhz=25.682, pm_deg=67.016
row pm_nip, met on the schematic: 69.0492 deg (at least 50) at fs_cold
row pm_nin, met on the schematic: 67.016 deg (at least 50) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== fs_hot
loop_ni fs_hot: fc_p=2.4198e+07, phase_p=-118.78, pm_p_deg=61.216, fc_p_mhz=24.198, fc_n=2.4407e+07, phase_n=-119.18, pm_n_deg=60.823, fc_n_mhz=24.407, pm_deg=60.823
row pm_nip, met on the schematic: 61.2159 deg (at least 50) at fs_hot
row pm_nin, met on the schematic: 60.8234 deg (at least 50) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
```

## pulse

```
== ss_cold_bcs
pulse ss_cold_bcs: power_w=0.0072255, power_mw=7.2255, vdiff_base=-0.69763, vdiff_max=-0.010894, vdiff_peak=0.68674, outp_base=0.8509, outn_base=1.5485
row function_typ, met on the schematic: 0.6867379 V (at least 0.679, at most 0.721) at ss_cold_bcs
row function, met on the schematic: 0.6867379 V (at least 0.679, at most 0.721) at ss_cold_bcs
row power, met on the schematic: 7.225461 mW (at most 16) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_cold
pulse ff_cold: power_w=0.0091296, power_mw=9.1296, vdiff_base=-0.69764, vdiff_max=-0.010919, vdiff_peak=0.68672, outp_base=0.85075, outn_base=1.5484
row function_typ, met on the schematic: 0.6867172 V (at least 0.679, at most 0.721) at ff_cold
row function, met on the schematic: 0.6867172 V (at least 0.679, at most 0.721) at ff_cold
row power, met on the schematic: 9.129587 mW (at most 16) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_cold_wcs
pulse ff_cold_wcs: power_w=0.0091061, power_mw=9.1061, vdiff_base=-0.69806, vdiff_max=0.0097569, vdiff_peak=0.70782, outp_base=0.85054, outn_base=1.5486
row function_typ, met on the schematic: 0.7078185 V (at least 0.679, at most 0.721) at ff_cold_wcs
row function, met on the schematic: 0.7078185 V (at least 0.679, at most 0.721) at ff_cold_wcs
row power, met on the schematic: 9.106103 mW (at most 16) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_hot_low
pulse ff_hot_low: power_w=0.0075782, power_mw=7.5782, vdiff_base=-0.69766, vdiff_max=-0.0085016, vdiff_peak=0.68916, outp_base=0.85072, outn_base=1.5484
row function_typ, met on the schematic: 0.6891629 V (at least 0.679, at most 0.721) at ff_hot_low
row function, met on the schematic: 0.6891629 V (at least 0.679, at most 0.721) at ff_hot_low
row power, met on the schematic: 7.578195 mW (at most 16) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== sf_cold
pulse sf_cold: power_w=0.0072699, power_mw=7.2699, vdiff_base=-0.69806, vdiff_max=0.0098472, vdiff_peak=0.70791, outp_base=0.85068, outn_base=1.5487
row function_typ, met on the schematic: 0.7079058 V (at least 0.679, at most 0.721) at sf_cold
row function, met on the schematic: 0.7079058 V (at least 0.679, at most 0.721) at sf_cold
row power, met on the schematic: 7.269892 mW (at most 16) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== sf_hot
pulse sf_hot: power_w=0.0092429, power_mw=9.2429, vdiff_base=-0.69768, vdiff_max=-0.0085317, vdiff_peak=0.68914, outp_base=0.85067, outn_base=1.5483
row function_typ, met on the schematic: 0.6891434 V (at least 0.679, at most 0.721) at sf_hot
row function, met on the schematic: 0.6891434 V (at least 0.679, at most 0.721) at sf_hot
row power, met on the schematic: 9.242875 mW (at most 16) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== fs_cold
pulse fs_cold: power_w=0.0072811, power_mw=7.2811, vdiff_base=-0.69806, vdiff_max=0.0097344, vdiff_peak=0.70779, outp_base=0.85066, outn_base=1.5487
row function_typ, met on the schematic: 0.7077916 V (at least 0.679, at most 0.721) at fs_cold
row function, met on the schematic: 0.7077916 V (at least 0.679, at most 0.721) at fs_cold
row power, met on the schematic: 7.281106 mW (at most 16) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== fs_hot
pulse fs_hot: power_w=0.0092613, power_mw=9.2613, vdiff_base=-0.69767, vdiff_max=-0.008625, vdiff_peak=0.68905, outp_base=0.85065, outn_base=1.5483
row function_typ, met on the schematic: 0.6890466 V (at least 0.679, at most 0.721) at fs_hot
row function, met on the schematic: 0.6890466 V (at least 0.679, at most 0.721) at fs_hot
row power, met on the schematic: 9.261282 mW (at most 16) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
```

## startup

```
== ss_cold_bcs
startup ss_cold_bcs: vdd_ramp=3, vdd_settled_v=3..3, settle_ramp_us=9.6347, held=1.0018e-06, released=1.6982e-06, held_outp=2.8963, held_outn=2.9043, vdd_high=3, settle_high_us=0.88304, release_us=0.18671, vdd_overload=3, settle_overload_us=0.79015, settle_us=0.79015..9.6347
row startup, met on the schematic: 9.63473 us (at most 20) at ss_cold_bcs; 3 values from 0.79015 to 9.6347
row release, met on the schematic: 0.186706 us (at most 1.5) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_cold
startup ff_cold: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=7.6079, held=1.0018e-06, released=1.6982e-06, held_outp=3.4932, held_outn=3.4931, vdd_high=3.6, settle_high_us=0.8851, release_us=0.18877, vdd_overload=3.6, settle_overload_us=0.79011, settle_us=0.79012..7.6079
row startup, met on the schematic: 7.60787 us (at most 20) at ff_cold; 3 values from 0.79012 to 7.6079
row release, met on the schematic: 0.1887696 us (at most 1.5) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_cold_wcs
startup ff_cold_wcs: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=7.6364, held=1.0018e-06, released=1.6982e-06, held_outp=3.4932, held_outn=3.4931, vdd_high=3.6, settle_high_us=0.9019, release_us=0.20557, vdd_overload=3.6, settle_overload_us=0.79406, settle_us=0.79406..7.6364
row startup, met on the schematic: 7.63639 us (at most 20) at ff_cold_wcs; 3 values from 0.79406 to 7.6364
row release, met on the schematic: 0.2055743 us (at most 1.5) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_hot_low
startup ff_hot_low: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=12.342, held=1.0018e-06, released=1.6982e-06, held_outp=2.9134, held_outn=2.9133, vdd_high=3, settle_high_us=0.92789, release_us=0.23156, vdd_overload=3, settle_overload_us=0.79528, settle_us=0.79528..12.342
row startup, met on the schematic: 12.3425 us (at most 20) at ff_hot_low; 3 values from 0.79528 to 12.342
row release, met on the schematic: 0.2315575 us (at most 1.5) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== sf_cold
startup sf_cold: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=9.607, held=1.0018e-06, released=1.6982e-06, held_outp=2.9054, held_outn=2.9053, vdd_high=3, settle_high_us=0.84174, release_us=0.14541, vdd_overload=3, settle_overload_us=0.79404, settle_us=0.79404..9.607
row startup, met on the schematic: 9.60699 us (at most 20) at sf_cold; 3 values from 0.79404 to 9.607
row release, met on the schematic: 0.1454129 us (at most 1.5) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== sf_hot
startup sf_hot: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.477, held=1.0018e-06, released=1.6982e-06, held_outp=3.509, held_outn=3.509, vdd_high=3.6, settle_high_us=0.93019, release_us=0.23386, vdd_overload=3.6, settle_overload_us=0.79527, settle_us=0.79527..11.477
row startup, met on the schematic: 11.4775 us (at most 20) at sf_hot; 3 values from 0.79527 to 11.477
row release, met on the schematic: 0.2338632 us (at most 1.5) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== fs_cold
startup fs_cold: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=9.6057, held=1.0018e-06, released=1.6982e-06, held_outp=2.8953, held_outn=2.9009, vdd_high=3, settle_high_us=0.83934, release_us=0.14301, vdd_overload=3, settle_overload_us=0.79694, settle_us=0.79694..9.6057
row startup, met on the schematic: 9.60567 us (at most 20) at fs_cold; 3 values from 0.79694 to 9.6057
row release, met on the schematic: 0.1430059 us (at most 1.5) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== fs_hot
startup fs_hot: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.283, held=1.0018e-06, released=1.6982e-06, held_outp=3.5063, held_outn=3.5062, vdd_high=3.6, settle_high_us=0.93997, release_us=0.24364, vdd_overload=3.6, settle_overload_us=0.79434, settle_us=0.79434..11.283
row startup, met on the schematic: 11.2825 us (at most 20) at fs_hot; 3 values from 0.79434 to 11.283
row release, met on the schematic: 0.243641 us (at most 1.5) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
```
