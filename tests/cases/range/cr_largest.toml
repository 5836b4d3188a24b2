[bridge]
cr_max_pf = 68.25
cr_step_pf = 9.75
cs_min_pf = 1.5
cs_max_pf = 25.0
cp1_pf = 2.5
cp2_pf = 2.5
