# The small table tests/test_gmid.py builds at the start of its run (nfet, tt, 27 C): four lengths around
# L = 0.55 um that hold the kit's L bin edge at 0.5 um, and the bias axes of the default grid
# (tolerant_fold/gmid/grid.py), so that its off-grid lookups are as accurate as the full tables'.
[grid]
w_um = 6.0
nf = 1
l_um = [0.42, 0.5, 0.6, 0.7]
vgs_step_v = 0.025
vgs_max_v = 1.8
vds_v = [0.05, 0.15, 0.2, 0.25, 0.3, 0.5, 0.75, 1.05, 1.4, 1.8]
vsb_v = [0.0, 0.3, 0.6, 0.9]
