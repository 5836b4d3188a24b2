[adc]
bits = 11
thermometer_bits = 4
sensitivities = [1, 2, 3, 4]
conversion_ns = 300.0
