# ADC10
# 10 bits over 0.2 to 1.0 V, 160 MHz Gray count, 1.8 V supply.

[product]
name = "adc10"
kit = "sky130A"

[converter]
bits = 10
count_clock_mhz = 160.0
input_min_v = 0.2
input_max_v = 1.0
vstart_v = 0.19
supply_v = 1.8
event_rate_khz = 60.0
channels = [4, 8, 16]

# FRONT END
# Sizes in um, chosen by hand for the first layout. Each has a one-line reason.

[front]
tail_ua = 5.0
tail_reason = "5 uA keeps the pair in weak inversion and the channel near 15 uW"

[front.hold]
device = "cap_mim_m3_1"
w = 22.0
l = 22.0
reason = "about 1 pF holds the frozen auto-zero noise near 0.14 LSB; the reference capacitor is the same"

[front.pair]
device = "pfet_01v8_ulvt"
w = 5.0
l = 0.5
fingers = 8
reason = "W 40 in weak inversion keeps V_SG at 0.52 V at slow_cold, so the tail keeps 140 mV of headroom"

[front.tail]
device = "pfet_01v8_lvt"
w = 5.0
l = 1.0
fingers = 2
reason = "wide enough for a V_DSsat near 0.12 V at 5 uA"

[front.load]
device = "nfet_01v8"
w = 0.8
l = 4.0
fingers = 1
reason = "a long diode near its zero-temperature point holds V_AZ between 0.87 and 0.92 V over the corners"

[front.source]
device = "pfet_01v8_lvt"
w = 5.0
l = 1.0
fingers = 1
reason = "half the tail, so the second stage sink runs at the load's current density"

[front.az_switch]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 1
reason = "the low threshold conducts at V_AZ near 0.9 V; small to keep its charge below 1 fC"

[front.switch_n]
device = "nfet_01v8"
w = 1.0
l = 0.15
fingers = 1
reason = "n half of the bottom-plate gates, a few kOhm against 1 pF"

[front.switch_p]
device = "pfet_01v8"
w = 2.0
l = 0.15
fingers = 1
reason = "p half of the bottom-plate gates, for inputs up to 1.03 V"

[front.logic_n]
device = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1
reason = "minimum inverter for the switch phases and the output"

[front.logic_p]
device = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1
reason = "twice the n width for a threshold near mid-supply"
