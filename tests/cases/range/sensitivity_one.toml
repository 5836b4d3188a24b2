[adc]
bits = 10
thermometer_bits = 3
sensitivities = [1]
conversion_ns = 300.0
