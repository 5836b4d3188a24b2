[adc]
bits = 10
thermometer_bits = 9
sensitivities = [1, 2, 3, 4]
conversion_ns = 300.0
