[product]
name = "adc10"
kit = "sky130A"
corners = "signoff/adc10-pvt.toml"

[converter]
bits = 10
count_clock_mhz = "fast"
input_min_v = 0.2
input_max_v = 1.0
vstart_v = 0.185
supply_v = 1.8
event_rate_khz = 60.0
channels = [4, 8, 16]

