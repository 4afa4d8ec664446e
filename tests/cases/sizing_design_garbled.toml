[supply
vin_min_v = 1.8
