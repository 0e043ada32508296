# A small grid for tests/test_tables_safe.py: four lengths around the kit's L bin edge at 0.5 um, coarse bias axes.
[grid]
w_um = 6.0
nf = 1
l_um = [0.42, 0.5, 0.6, 0.8]
vgs_step_v = 0.3
vgs_max_v = 1.8
vds_v = [0.1, 0.6, 1.2, 1.8]
vsb_v = [0.0, 0.3, 0.6, 0.9]
