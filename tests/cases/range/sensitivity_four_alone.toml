[adc]
bits = 10
thermometer_bits = 3
sensitivities = [4]
conversion_ns = 300.0
