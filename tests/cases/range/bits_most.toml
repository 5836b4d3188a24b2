[adc]
bits = 14
thermometer_bits = 13
sensitivities = [1]
conversion_ns = 300.0

[bridge]
cr_max_pf = 2.5
cr_step_pf = 2.5
cs_min_pf = 1.5
cs_max_pf = 25.0
cp1_pf = 2.5
cp2_pf = 2.5

[budget]
comparator_noise_lsb = 0.2
sampling_noise_lsb = 0.2
dnl_sigma_lsb = 0.125
