# Crossings

Made by `make crossings` on 2026-12-22, commit 97cbdd4, with `signoff sim benches/blocks.toml BENCH --corner CORNER` on the netlists that signoff/albis.toml simulates. The corners are defined in benches/blocks.toml. Each section holds what signoff printed for one testbench: its figures at each crossing and whether the specification's rows that use them were met there. An exit status of 1 means that a row was missed.

## ac

```
== ss_cold_bcs
ac ss_cold_bcs: gain_db=5.8463, gain=1.9603, f3db=3.0907e+07, f3db_mhz=30.907
row gain, met on the schematic: 1.960272 (at least 1.94, at most 2.06) at ss_cold_bcs
row bandwidth, met on the schematic: 30.90705 MHz (at least 8) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_cold
ac ff_cold: gain_db=5.8464, gain=1.9603, f3db=3.0974e+07, f3db_mhz=30.974
row gain, met on the schematic: 1.960288 (at least 1.94, at most 2.06) at ff_cold
row bandwidth, met on the schematic: 30.9738 MHz (at least 8) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_cold_wcs
ac ff_cold_wcs: gain_db=6.1143, gain=2.0217, f3db=2.0017e+07, f3db_mhz=20.017
row gain, met on the schematic: 2.021685 (at least 1.94, at most 2.06) at ff_cold_wcs
row bandwidth, met on the schematic: 20.01682 MHz (at least 8) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== ff_hot_low
ac ff_hot_low: gain_db=5.8756, gain=1.9669, f3db=2.6136e+07, f3db_mhz=26.136
row gain, met on the schematic: 1.966892 (at least 1.94, at most 2.06) at ff_hot_low
row bandwidth, met on the schematic: 26.136 MHz (at least 8) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== sf_cold
ac sf_cold: gain_db=6.1142, gain=2.0217, f3db=2.0271e+07, f3db_mhz=20.271
row gain, met on the schematic: 2.021679 (at least 1.94, at most 2.06) at sf_cold
row bandwidth, met on the schematic: 20.27072 MHz (at least 8) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== sf_hot
ac sf_hot: gain_db=5.8757, gain=1.9669, f3db=2.6312e+07, f3db_mhz=26.312
row gain, met on the schematic: 1.966921 (at least 1.94, at most 2.06) at sf_hot
row bandwidth, met on the schematic: 26.3124 MHz (at least 8) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== fs_cold
ac fs_cold: gain_db=6.1142, gain=2.0217, f3db=1.9749e+07, f3db_mhz=19.749
row gain, met on the schematic: 2.021673 (at least 1.94, at most 2.06) at fs_cold
row bandwidth, met on the schematic: 19.7494 MHz (at least 8) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
== exit 0
== fs_hot
ac fs_hot: gain_db=5.8757, gain=1.9669, f3db=2.5525e+07, f3db_mhz=25.525
row gain, met on the schematic: 1.966912 (at least 1.94, at most 2.06) at fs_hot
row bandwidth, met on the schematic: 25.52451 MHz (at least 8) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.ac/spec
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
block_fda ss_cold_bcs: iq=-0.00097913, vop=1.2, von=1.2, vdiff0=-2.6527e-07, vdiffmax=0.34361, iq_ma=0.97913, vocm=1.2, vocm_error_mv=-0.0245, vdiff_offset_mv=-0.00026527, vdiff_peak=0.34362, tset3=1.6073e-06, released=1.505e-06, settle_release_us=0.10229, tset4=1.1885e-05, settle_ramp_us=11.885, gain_100k=0.98152..0.98152, f3db=3.2439e+07, f3db_mhz=32.439, fc_dm=2.603e+07, ph_dm=-115.97, fc_cm=6.8899e+06, ph_cm=-120.5, loop_dm_db=88.819, pm_dm_deg=64.029, fc_dm_mhz=26.03, loop_cm_db=122.55, pm_cm_deg=59.502, fc_cm_mhz=6.8899
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_cold
block_fda ff_cold: iq=-0.0010236, vop=1.2, von=1.2, vdiff0=-1.5047e-07, vdiffmax=0.34361, iq_ma=1.0236, vocm=1.2, vocm_error_mv=-0.014, vdiff_offset_mv=-0.00015048, vdiff_peak=0.34362, tset3=1.6206e-06, released=1.505e-06, settle_release_us=0.11564, tset4=9.2647e-06, settle_ramp_us=9.2647, gain_100k=0.98153..0.98153, f3db=3.2572e+07, f3db_mhz=32.572, fc_dm=2.7003e+07, ph_dm=-114.92, fc_cm=7.0614e+06, ph_cm=-120.91, loop_dm_db=89.55, pm_dm_deg=65.078, fc_dm_mhz=27.003, loop_cm_db=123.5, pm_cm_deg=59.094, fc_cm_mhz=7.0614
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_cold_wcs
block_fda ff_cold_wcs: iq=-0.0010234, vop=1.2, von=1.2, vdiff0=1.3566e-07, vdiffmax=0.35408, iq_ma=1.0234, vocm=1.2, vocm_error_mv=-0.015, vdiff_offset_mv=0.00013566, vdiff_peak=0.35408, tset3=1.5939e-06, released=1.505e-06, settle_release_us=0.088948, tset4=1.0436e-05, settle_ramp_us=10.436, gain_100k=1.012..1.012, f3db=2.2529e+07, f3db_mhz=22.529, fc_dm=2.3111e+07, ph_dm=-104.5, fc_cm=5.8722e+06, ph_cm=-115.37, loop_dm_db=88.685, pm_dm_deg=75.499, fc_dm_mhz=23.111, loop_cm_db=121.28, pm_cm_deg=64.633, fc_cm_mhz=5.8722
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== ff_hot_low
block_fda ff_hot_low: iq=-0.0010042, vop=1.2, von=1.2, vdiff0=-3.0515e-07, vdiffmax=0.3447, iq_ma=1.0042, vocm=1.2, vocm_error_mv=-0.0355, vdiff_offset_mv=-0.00030515, vdiff_peak=0.3447, tset3=1.6269e-06, released=1.505e-06, settle_release_us=0.12193, tset4=1.1258e-05, settle_ramp_us=11.258, gain_100k=0.98481..0.98481, f3db=2.7833e+07, f3db_mhz=27.833, fc_dm=2.0919e+07, ph_dm=-115.37, fc_cm=5.7787e+06, ph_cm=-120.4, loop_dm_db=83.899, pm_dm_deg=64.629, fc_dm_mhz=20.919, loop_cm_db=116.52, pm_cm_deg=59.596, fc_cm_mhz=5.7787
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== sf_cold
block_fda sf_cold: iq=-0.00098692, vop=1.2, von=1.2, vdiff0=2.1268e-07, vdiffmax=0.35407, iq_ma=0.98693, vocm=1.2, vocm_error_mv=-0.023, vdiff_offset_mv=0.00021268, vdiff_peak=0.35407, tset3=1.5819e-06, released=1.505e-06, settle_release_us=0.076923, tset4=1.2011e-05, settle_ramp_us=12.011, gain_100k=1.012..1.012, f3db=2.2617e+07, f3db_mhz=22.617, fc_dm=2.2527e+07, ph_dm=-105.97, fc_cm=5.8762e+06, ph_cm=-115.61, loop_dm_db=88.469, pm_dm_deg=74.032, fc_dm_mhz=22.527, loop_cm_db=120.84, pm_cm_deg=64.389, fc_cm_mhz=5.8762
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== sf_hot
block_fda sf_hot: iq=-0.001017, vop=1.2, von=1.2, vdiff0=-1.9865e-07, vdiffmax=0.34473, iq_ma=1.017, vocm=1.2, vocm_error_mv=-0.023, vdiff_offset_mv=-0.00019865, vdiff_peak=0.34473, tset3=1.6331e-06, released=1.505e-06, settle_release_us=0.1281, tset4=1.044e-05, settle_ramp_us=10.44, gain_100k=0.98482..0.98482, f3db=2.8138e+07, f3db_mhz=28.138, fc_dm=2.1148e+07, ph_dm=-115.39, fc_cm=5.7113e+06, ph_cm=-119.88, loop_dm_db=84.357, pm_dm_deg=64.607, fc_dm_mhz=21.148, loop_cm_db=116.46, pm_cm_deg=60.115, fc_cm_mhz=5.7113
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== fs_cold
block_fda fs_cold: iq=-0.00098861, vop=1.2, von=1.2, vdiff0=2.203e-07, vdiffmax=0.35404, iq_ma=0.98861, vocm=1.2, vocm_error_mv=-0.024, vdiff_offset_mv=0.0002203, vdiff_peak=0.35404, tset3=1.5846e-06, released=1.505e-06, settle_release_us=0.079591, tset4=1.2079e-05, settle_ramp_us=12.079, gain_100k=1.012..1.012, f3db=2.2305e+07, f3db_mhz=22.305, fc_dm=2.2449e+07, ph_dm=-105.12, fc_cm=5.7886e+06, ph_cm=-115.18, loop_dm_db=88.319, pm_dm_deg=74.876, fc_dm_mhz=22.449, loop_cm_db=120.98, pm_cm_deg=64.818, fc_cm_mhz=5.7886
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
== fs_hot
block_fda fs_hot: iq=-0.0010189, vop=1.2, von=1.2, vdiff0=-1.9337e-07, vdiffmax=0.34467, iq_ma=1.0189, vocm=1.2, vocm_error_mv=-0.0225, vdiff_offset_mv=-0.00019337, vdiff_peak=0.34467, tset3=1.6334e-06, released=1.505e-06, settle_release_us=0.12836, tset4=1.0423e-05, settle_ramp_us=10.423, gain_100k=0.98482..0.98482, f3db=2.7728e+07, f3db_mhz=27.728, fc_dm=2.1044e+07, ph_dm=-114.49, fc_cm=5.615e+06, ph_cm=-119.27, loop_dm_db=84.263, pm_dm_deg=65.507, fc_dm_mhz=21.044, loop_cm_db=116.67, pm_cm_deg=60.727, fc_cm_mhz=5.615
Not a sign-off. Schematic of albis_fda_rnet; runs in build/signoff/albis_blocks.sim.block_fda/spec
== exit 0
```

## block_ni

```
== ss_cold_bcs
block_ni ss_cold_bcs: iq_p=-0.00064932, iq_n=-0.00071895, base_p=0.85078, base_n=1.5488, top_p=1.5498, bottom_n=0.84983, gain_p=1.9972..6.0083, gain_n=1.9972..6.0083, f3db_p=5.2243e+07, f3db_n=5.4493e+07, fc_p=3.0458e+07, phase_p=-114.95, fc_n=2.9767e+07, phase_n=-118.86, iq_p_ma=0.64932, iq_n_ma=0.71895, error_p_mv=0.7831, error_n_mv=-1.194, step_p_v=0.69898, step_n_v=0.69898, f3db_p_mhz=52.243, f3db_n_mhz=54.493, pm_p_deg=65.052, fc_p_mhz=30.458, pm_n_deg=61.14, fc_n_mhz=29.767
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_cold
block_ni ff_cold: iq_p=-0.0006842, iq_n=-0.00076251, base_p=0.85063, base_n=1.5487, top_p=1.5496, bottom_n=0.84969, gain_p=1.9972..6.0083, gain_n=1.9972..6.0084, f3db_p=5.48e+07, f3db_n=5.7428e+07, fc_p=3.2252e+07, phase_p=-114.62, fc_n=3.1882e+07, phase_n=-117.46, iq_p_ma=0.6842, iq_n_ma=0.76251, error_p_mv=0.6274, error_n_mv=-1.347, step_p_v=0.69896, step_n_v=0.69896, f3db_p_mhz=54.8, f3db_n_mhz=57.428, pm_p_deg=65.377, fc_p_mhz=32.252, pm_n_deg=62.54, fc_n_mhz=31.882
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_cold_wcs
block_ni ff_cold_wcs: iq_p=-0.00068719, iq_n=-0.00075312, base_p=0.85045, base_n=1.5488, top_p=1.5493, bottom_n=0.84997, gain_p=1.9977..6.0105, gain_n=1.9977..6.0106, f3db_p=3.9566e+07, f3db_n=4.1693e+07, fc_p=2.7305e+07, phase_p=-106.59, fc_n=2.705e+07, phase_n=-108.81, iq_p_ma=0.68719, iq_n_ma=0.75312, error_p_mv=0.4493, error_n_mv=-1.169, step_p_v=0.69886, step_n_v=0.69886, f3db_p_mhz=39.566, f3db_n_mhz=41.693, pm_p_deg=73.41, fc_p_mhz=27.305, pm_n_deg=71.187, fc_n_mhz=27.05
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== ff_hot_low
block_ni ff_hot_low: iq_p=-0.00068672, iq_n=-0.00078697, base_p=0.85066, base_n=1.5487, top_p=1.5496, bottom_n=0.84974, gain_p=1.9972..6.0085, gain_n=1.9972..6.0086, f3db_p=4.2859e+07, f3db_n=4.4748e+07, fc_p=2.4918e+07, phase_p=-115.82, fc_n=2.5066e+07, phase_n=-116.7, iq_p_ma=0.68672, iq_n_ma=0.78697, error_p_mv=0.6584, error_n_mv=-1.29, step_p_v=0.69896, step_n_v=0.69897, f3db_p_mhz=42.859, f3db_n_mhz=44.748, pm_p_deg=64.18, fc_p_mhz=24.918, pm_n_deg=63.301, fc_n_mhz=25.066
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== sf_cold
block_ni sf_cold: iq_p=-0.00065768, iq_n=-0.00071718, base_p=0.85059, base_n=1.549, top_p=1.5495, bottom_n=0.85008, gain_p=1.9977..6.0105, gain_n=1.9977..6.0105, f3db_p=3.9477e+07, f3db_n=4.1854e+07, fc_p=2.6569e+07, phase_p=-107.62, fc_n=2.6157e+07, phase_n=-110.57, iq_p_ma=0.65768, iq_n_ma=0.71718, error_p_mv=0.5898, error_n_mv=-1.031, step_p_v=0.6989, step_n_v=0.69889, f3db_p_mhz=39.477, f3db_n_mhz=41.854, pm_p_deg=72.384, fc_p_mhz=26.569, pm_n_deg=69.432, fc_n_mhz=26.157
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== sf_hot
block_ni sf_hot: iq_p=-0.00070066, iq_n=-0.00080216, base_p=0.85058, base_n=1.5486, top_p=1.5495, bottom_n=0.84967, gain_p=1.9972..6.0086, gain_n=1.9972..6.0086, f3db_p=4.2706e+07, f3db_n=4.4553e+07, fc_p=2.4828e+07, phase_p=-115.78, fc_n=2.5034e+07, phase_n=-116.45, iq_p_ma=0.70066, iq_n_ma=0.80216, error_p_mv=0.5822, error_n_mv=-1.357, step_p_v=0.69896, step_n_v=0.69898, f3db_p_mhz=42.706, f3db_n_mhz=44.553, pm_p_deg=64.216, fc_p_mhz=24.828, pm_n_deg=63.553, fc_n_mhz=25.034
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== fs_cold
block_ni fs_cold: iq_p=-0.00065755, iq_n=-0.00071816, base_p=0.85057, base_n=1.549, top_p=1.5494, bottom_n=0.8501, gain_p=1.9977..6.0105, gain_n=1.9977..6.0105, f3db_p=3.7846e+07, f3db_n=4.0166e+07, fc_p=2.6071e+07, phase_p=-106.73, fc_n=2.5629e+07, phase_n=-109.77, iq_p_ma=0.65755, iq_n_ma=0.71816, error_p_mv=0.575, error_n_mv=-1.047, step_p_v=0.69886, step_n_v=0.69885, f3db_p_mhz=37.846, f3db_n_mhz=40.166, pm_p_deg=73.269, fc_p_mhz=26.071, pm_n_deg=70.23, fc_n_mhz=25.629
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
== fs_hot
block_ni fs_hot: iq_p=-0.00070133, iq_n=-0.00080376, base_p=0.85056, base_n=1.5486, top_p=1.5495, bottom_n=0.84968, gain_p=1.9972..6.0085, gain_n=1.9972..6.0086, f3db_p=4.1369e+07, f3db_n=4.3053e+07, fc_p=2.4396e+07, phase_p=-114.88, fc_n=2.4549e+07, phase_n=-115.64, iq_p_ma=0.70132, iq_n_ma=0.80376, error_p_mv=0.5645, error_n_mv=-1.378, step_p_v=0.69893, step_n_v=0.69894, f3db_p_mhz=41.369, f3db_n_mhz=43.053, pm_p_deg=65.123, fc_p_mhz=24.396, pm_n_deg=64.36, fc_n_mhz=24.549
Not a sign-off. Schematic of albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.block_ni/spec
== exit 0
```

## loop_fda

```
== ss_cold_bcs
loop_fda ss_cold_bcs: fc_dm=2.5898e+07, phase_dm=-115.64, pm_dm_deg=64.361, fc_dm_mhz=25.898, fc_cm=6.7765e+06, phase_cm=-120.96, pm_cm_deg=59.044, fc_cm_mhz=6.7765
row pm_fda, met on the schematic: 64.3612 deg (at least 50) at ss_cold_bcs
row pm_cm, met on the schematic: 59.0437 deg (at least 50) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_cold
loop_fda ff_cold: fc_dm=2.685e+07, phase_dm=-114.63, pm_dm_deg=65.367, fc_dm_mhz=26.85, fc_cm=6.9446e+06, phase_cm=-121.38, pm_cm_deg=58.624, fc_cm_mhz=6.9446
row pm_fda, met on the schematic: 65.3669 deg (at least 50) at ff_cold
row pm_cm, met on the schematic: 58.6243 deg (at least 50) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_cold_wcs
loop_fda ff_cold_wcs: fc_dm=2.2842e+07, phase_dm=-104.63, pm_dm_deg=75.368, fc_dm_mhz=22.842, fc_cm=5.7503e+06, phase_cm=-116.09, pm_cm_deg=63.914, fc_cm_mhz=5.7503
row pm_fda, met on the schematic: 75.3677 deg (at least 50) at ff_cold_wcs
row pm_cm, met on the schematic: 63.9136 deg (at least 50) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== ff_hot_low
loop_fda ff_hot_low: fc_dm=2.0854e+07, phase_dm=-115.15, pm_dm_deg=64.849, fc_dm_mhz=20.854, fc_cm=5.6988e+06, phase_cm=-120.85, pm_cm_deg=59.154, fc_cm_mhz=5.6988
row pm_fda, met on the schematic: 64.8492 deg (at least 50) at ff_hot_low
row pm_cm, met on the schematic: 59.1539 deg (at least 50) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== sf_cold
loop_fda sf_cold: fc_dm=2.2279e+07, phase_dm=-106.06, pm_dm_deg=73.941, fc_dm_mhz=22.279, fc_cm=5.7545e+06, phase_cm=-116.31, pm_cm_deg=63.69, fc_cm_mhz=5.7545
row pm_fda, met on the schematic: 73.941 deg (at least 50) at sf_cold
row pm_cm, met on the schematic: 63.69 deg (at least 50) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== sf_hot
loop_fda sf_hot: fc_dm=2.1082e+07, phase_dm=-115.17, pm_dm_deg=64.828, fc_dm_mhz=21.082, fc_cm=5.6322e+06, phase_cm=-120.33, pm_cm_deg=59.667, fc_cm_mhz=5.6322
row pm_fda, met on the schematic: 64.8278 deg (at least 50) at sf_hot
row pm_cm, met on the schematic: 59.6669 deg (at least 50) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== fs_cold
loop_fda fs_cold: fc_dm=2.2198e+07, phase_dm=-105.23, pm_dm_deg=74.773, fc_dm_mhz=22.198, fc_cm=5.6688e+06, phase_cm=-115.9, pm_cm_deg=64.1, fc_cm_mhz=5.6688
row pm_fda, met on the schematic: 74.7726 deg (at least 50) at fs_cold
row pm_cm, met on the schematic: 64.1002 deg (at least 50) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
== fs_hot
loop_fda fs_hot: fc_dm=2.0975e+07, phase_dm=-114.28, pm_dm_deg=65.723, fc_dm_mhz=20.975, fc_cm=5.5414e+06, phase_cm=-119.75, pm_cm_deg=60.255, fc_cm_mhz=5.5414
row pm_fda, met on the schematic: 65.7226 deg (at least 50) at fs_hot
row pm_cm, met on the schematic: 60.2547 deg (at least 50) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_fda/spec
== exit 0
```

## loop_ni

```
== ss_cold_bcs
loop_ni ss_cold_bcs: fc_p=3.0453e+07, phase_p=-117.23, pm_p_deg=62.767, fc_p_mhz=30.453, fc_n=2.9766e+07, phase_n=-121.09, pm_n_deg=58.905, fc_n_mhz=29.766
row pm_nip, met on the schematic: 62.7668 deg (at least 50) at ss_cold_bcs
row pm_nin, met on the schematic: 58.9051 deg (at least 50) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_cold
loop_ni ff_cold: fc_p=3.2234e+07, phase_p=-116.99, pm_p_deg=63.006, fc_p_mhz=32.234, fc_n=3.1865e+07, phase_n=-119.8, pm_n_deg=60.198, fc_n_mhz=31.865
row pm_nip, met on the schematic: 63.0064 deg (at least 50) at ff_cold
row pm_nin, met on the schematic: 60.1983 deg (at least 50) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_cold_wcs
loop_ni ff_cold_wcs: fc_p=2.7231e+07, phase_p=-109.32, pm_p_deg=70.684, fc_p_mhz=27.231, fc_n=2.6973e+07, phase_n=-111.51, pm_n_deg=68.49, fc_n_mhz=26.973
row pm_nip, met on the schematic: 70.6838 deg (at least 50) at ff_cold_wcs
row pm_nin, met on the schematic: 68.4902 deg (at least 50) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== ff_hot_low
loop_ni ff_hot_low: fc_p=2.4934e+07, phase_p=-117.86, pm_p_deg=62.136, fc_p_mhz=24.934, fc_n=2.508e+07, phase_n=-118.76, pm_n_deg=61.244, fc_n_mhz=25.08
row pm_nip, met on the schematic: 62.1361 deg (at least 50) at ff_hot_low
row pm_nin, met on the schematic: 61.2441 deg (at least 50) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== sf_cold
loop_ni sf_cold: fc_p=2.6507e+07, phase_p=-110.32, pm_p_deg=69.683, fc_p_mhz=26.507, fc_n=2.6094e+07, phase_n=-113.22, pm_n_deg=66.776, fc_n_mhz=26.094
row pm_nip, met on the schematic: 69.6834 deg (at least 50) at sf_cold
row pm_nin, met on the schematic: 66.7757 deg (at least 50) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== sf_hot
loop_ni sf_hot: fc_p=2.4846e+07, phase_p=-117.81, pm_p_deg=62.186, fc_p_mhz=24.846, fc_n=2.505e+07, phase_n=-118.5, pm_n_deg=61.504, fc_n_mhz=25.05
row pm_nip, met on the schematic: 62.1858 deg (at least 50) at sf_hot
row pm_nin, met on the schematic: 61.5038 deg (at least 50) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== fs_cold
loop_ni fs_cold: fc_p=2.6013e+07, phase_p=-109.37, pm_p_deg=70.634, fc_p_mhz=26.013, fc_n=2.5571e+07, phase_n=-112.36, pm_n_deg=67.641, fc_n_mhz=25.571
row pm_nip, met on the schematic: 70.6338 deg (at least 50) at fs_cold
row pm_nin, met on the schematic: 67.6411 deg (at least 50) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
== fs_hot
loop_ni fs_hot: fc_p=2.4414e+07, phase_p=-116.85, pm_p_deg=63.154, fc_p_mhz=24.414, fc_n=2.4565e+07, phase_n=-117.62, pm_n_deg=62.378, fc_n_mhz=24.565
row pm_nip, met on the schematic: 63.1544 deg (at least 50) at fs_hot
row pm_nin, met on the schematic: 62.3784 deg (at least 50) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.loop_ni/spec
== exit 0
```

## pulse

```
== ss_cold_bcs
pulse ss_cold_bcs: power_w=0.0071922, power_mw=7.1922, vdiff_base=-0.69763, vdiff_max=-0.011369, vdiff_peak=0.68626, outp_base=0.85093, outn_base=1.5486
row function_typ, met on the schematic: 0.6862633 V (at least 0.679, at most 0.721) at ss_cold_bcs
row function, met on the schematic: 0.6862633 V (at least 0.679, at most 0.721) at ss_cold_bcs
row power, met on the schematic: 7.192177 mW (at most 16) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_cold
pulse ff_cold: power_w=0.0090758, power_mw=9.0758, vdiff_base=-0.69764, vdiff_max=-0.011392, vdiff_peak=0.68624, outp_base=0.85079, outn_base=1.5484
row function_typ, met on the schematic: 0.6862444 V (at least 0.679, at most 0.721) at ff_cold
row function, met on the schematic: 0.6862444 V (at least 0.679, at most 0.721) at ff_cold
row power, met on the schematic: 9.075844 mW (at most 16) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_cold_wcs
pulse ff_cold_wcs: power_w=0.0090522, power_mw=9.0522, vdiff_base=-0.69806, vdiff_max=0.0090443, vdiff_peak=0.70711, outp_base=0.85058, outn_base=1.5486
row function_typ, met on the schematic: 0.7071062 V (at least 0.679, at most 0.721) at ff_cold_wcs
row function, met on the schematic: 0.7071062 V (at least 0.679, at most 0.721) at ff_cold_wcs
row power, met on the schematic: 9.052161 mW (at most 16) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== ff_hot_low
pulse ff_hot_low: power_w=0.0075847, power_mw=7.5847, vdiff_base=-0.69767, vdiff_max=-0.0091932, vdiff_peak=0.68848, outp_base=0.85078, outn_base=1.5484
row function_typ, met on the schematic: 0.6884773 V (at least 0.679, at most 0.721) at ff_hot_low
row function, met on the schematic: 0.6884773 V (at least 0.679, at most 0.721) at ff_hot_low
row power, met on the schematic: 7.584725 mW (at most 16) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== sf_cold
pulse sf_cold: power_w=0.0072357, power_mw=7.2358, vdiff_base=-0.69806, vdiff_max=0.0091207, vdiff_peak=0.70718, outp_base=0.8507, outn_base=1.5488
row function_typ, met on the schematic: 0.7071799 V (at least 0.679, at most 0.721) at sf_cold
row function, met on the schematic: 0.7071799 V (at least 0.679, at most 0.721) at sf_cold
row power, met on the schematic: 7.23575 mW (at most 16) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== sf_hot
pulse sf_hot: power_w=0.0092532, power_mw=9.2532, vdiff_base=-0.69768, vdiff_max=-0.0092072, vdiff_peak=0.68847, outp_base=0.85073, outn_base=1.5484
row function_typ, met on the schematic: 0.6884716 V (at least 0.679, at most 0.721) at sf_hot
row function, met on the schematic: 0.6884716 V (at least 0.679, at most 0.721) at sf_hot
row power, met on the schematic: 9.253243 mW (at most 16) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== fs_cold
pulse fs_cold: power_w=0.0072434, power_mw=7.2434, vdiff_base=-0.69806, vdiff_max=0.0090217, vdiff_peak=0.70708, outp_base=0.85069, outn_base=1.5487
row function_typ, met on the schematic: 0.7070796 V (at least 0.679, at most 0.721) at fs_cold
row function, met on the schematic: 0.7070796 V (at least 0.679, at most 0.721) at fs_cold
row power, met on the schematic: 7.243421 mW (at most 16) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
== fs_hot
pulse fs_hot: power_w=0.0092684, power_mw=9.2684, vdiff_base=-0.69768, vdiff_max=-0.0092862, vdiff_peak=0.68839, outp_base=0.85071, outn_base=1.5484
row function_typ, met on the schematic: 0.6883898 V (at least 0.679, at most 0.721) at fs_hot
row function, met on the schematic: 0.6883898 V (at least 0.679, at most 0.721) at fs_hot
row power, met on the schematic: 9.268408 mW (at most 16) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.pulse/spec
== exit 0
```

## startup

```
== ss_cold_bcs
startup ss_cold_bcs: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=9.6281, held=1.0018e-06, released=1.6982e-06, held_outp=2.8963, held_outn=2.9042, vdd_high=3, settle_high_us=0.86989, release_us=0.17356, vdd_overload=3, settle_overload_us=0.79019, settle_us=0.79019..9.6281
row startup, met on the schematic: 9.62811 us (at most 20) at ss_cold_bcs; 3 values from 0.79019 to 9.6281
row release, met on the schematic: 0.1735632 us (at most 1.5) at ss_cold_bcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_cold
startup ff_cold: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=10.332, held=1.0018e-06, released=1.6982e-06, held_outp=3.4931, held_outn=3.493, vdd_high=3.6, settle_high_us=0.88406, release_us=0.18772, vdd_overload=3.6, settle_overload_us=0.78899, settle_us=0.78899..10.332
row startup, met on the schematic: 10.3325 us (at most 20) at ff_cold; 3 values from 0.78899 to 10.332
row release, met on the schematic: 0.1877158 us (at most 1.5) at ff_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_cold_wcs
startup ff_cold_wcs: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=7.5945, held=1.0018e-06, released=1.6982e-06, held_outp=3.4931, held_outn=3.493, vdd_high=3.6, settle_high_us=0.91379, release_us=0.21745, vdd_overload=3.6, settle_overload_us=0.79392, settle_us=0.79392..7.5945
row startup, met on the schematic: 7.59453 us (at most 20) at ff_cold_wcs; 3 values from 0.79392 to 7.5945
row release, met on the schematic: 0.2174517 us (at most 1.5) at ff_cold_wcs
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== ff_hot_low
startup ff_hot_low: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=12.303, held=1.0018e-06, released=1.6982e-06, held_outp=2.9134, held_outn=2.9133, vdd_high=3, settle_high_us=0.91116, release_us=0.21483, vdd_overload=3, settle_overload_us=0.79532, settle_us=0.79532..12.303
row startup, met on the schematic: 12.3025 us (at most 20) at ff_hot_low; 3 values from 0.79532 to 12.303
row release, met on the schematic: 0.2148281 us (at most 1.5) at ff_hot_low
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== sf_cold
startup sf_cold: vdd_ramp=3, vdd_settled_v=3..3, settle_ramp_us=9.5881, held=1.0018e-06, released=1.6982e-06, held_outp=2.9053, held_outn=2.9052, vdd_high=3, settle_high_us=0.83462, release_us=0.13828, vdd_overload=3, settle_overload_us=0.79406, settle_us=0.79406..9.5881
row startup, met on the schematic: 9.58813 us (at most 20) at sf_cold; 3 values from 0.79406 to 9.5881
row release, met on the schematic: 0.1382847 us (at most 1.5) at sf_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== sf_hot
startup sf_hot: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.443, held=1.0018e-06, released=1.6982e-06, held_outp=3.5091, held_outn=3.509, vdd_high=3.6, settle_high_us=0.90266, release_us=0.20634, vdd_overload=3.6, settle_overload_us=0.79531, settle_us=0.79531..11.443
row startup, met on the schematic: 11.4425 us (at most 20) at sf_hot; 3 values from 0.79531 to 11.443
row release, met on the schematic: 0.2063377 us (at most 1.5) at sf_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== fs_cold
startup fs_cold: vdd_ramp=3, vdd_settled_v=3, settle_ramp_us=9.5891, held=1.0018e-06, released=1.6982e-06, held_outp=2.8951, held_outn=2.9007, vdd_high=3, settle_high_us=0.83213, release_us=0.13578, vdd_overload=3, settle_overload_us=0.79505, settle_us=0.79505..9.5891
row startup, met on the schematic: 9.58906 us (at most 20) at fs_cold; 3 values from 0.79505 to 9.5891
row release, met on the schematic: 0.1357794 us (at most 1.5) at fs_cold
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
== fs_hot
startup fs_hot: vdd_ramp=3.6, vdd_settled_v=3.6, settle_ramp_us=11.207, held=1.0018e-06, released=1.6982e-06, held_outp=3.5063, held_outn=3.5062, vdd_high=3.6, settle_high_us=0.91114, release_us=0.21482, vdd_overload=3.6, settle_overload_us=0.79267, settle_us=0.79267..11.207
row startup, met on the schematic: 11.2075 us (at most 20) at fs_hot; 3 values from 0.79267 to 11.207
row release, met on the schematic: 0.2148156 us (at most 1.5) at fs_hot
Not a sign-off. Schematic of albis_bias_ref, albis_bias_out, albis_fda_rnet, albis_ni, albis_ni_rnet; runs in build/signoff/albis_blocks.sim.startup/spec
== exit 0
```
