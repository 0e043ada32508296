[cmfb]
unit_side_um = 4.0
c1_units = 1
c2_units = = 6
