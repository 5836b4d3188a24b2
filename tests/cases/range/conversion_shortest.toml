[adc]
bits = 10
thermometer_bits = 3
sensitivities = [1, 2, 3, 4]
conversion_ns = 121.0
