[adc]
bits = 10
thermometer_bits = 0
sensitivities = [1, 2, 3, 4]
conversion_ns = 300.0
