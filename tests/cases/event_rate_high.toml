# ADC10
# 10 bits over 0.2 to 1.0 V, 160 MHz Gray count, 1.8 V supply.

[product]
name = "adc10"
kit = "sky130A"
corners = "signoff/adc10-pvt.toml"

[converter]
bits = 10
count_clock_mhz = 160.0
input_min_v = 0.2
input_max_v = 1.0
vstart_v = 0.150
supply_v = 1.8
event_rate_khz = 200.0
channels = [4, 8, 16]

# FRONT END
# Device kinds of the channel's front end. The sizing step computes the sizes of the hold
# capacitor and the comparator; the switches and the logic have fixed sizes, each with its reason.

[front.hold]
device = "cap_mim_m3_1"
reason = "hold capacitor and comparator input capacitor; the reference capacitor is the same"

[front.pair]
device = "pfet_01v8_lvt"
reason = "the low threshold keeps V_SG near 0.5 V at slow_cold; n-well on vdda"

[front.tail]
device = "pfet_01v8_lvt"
reason = "mirrors the generator's bias line"

[front.load]
device = "nfet_01v8"
reason = "a long diode holds V_AZ at 0.8 V or more at every corner"

[front.source]
device = "pfet_01v8_lvt"
reason = "second-stage current source, half a tail"

[front.az_switch]
device = "pfet_01v8_lvt"
w = 1.0
l = 0.35
reason = "the low threshold conducts at V_AZ near 0.9 V; small to keep its charge near 1 fC"

[front.switch_n]
device = "nfet_01v8_lvt"
w = 1.0
l = 0.15
reason = "n half of the bottom-plate gates; the low threshold still conducts near 1 V at slow_cold"

[front.switch_p]
device = "pfet_01v8_lvt"
w = 2.0
l = 0.35
reason = "p half of the bottom-plate gates; a regular pfet leaves a gap near 0.9 V at slow_cold"

[front.logic_n]
device = "nfet_01v8"
w = 0.42
l = 0.15
reason = "minimum inverter for the switch phases and the output"

[front.logic_p]
device = "pfet_01v8"
w = 0.84
l = 0.15
reason = "twice the n width for a threshold near mid-supply"

# SHARED GENERATOR

[generator]
reference_ua = 5.0      # I_ref = V_EB/R at tt, in each of the reference's two branches
trim_bits = 9           # trim[8:0]
channel_bus_ff = 150.0  # ramp-bus load of one channel, the most the decision bench saw on the extracted front end
bus_wire_pf = 0.5       # ramp-bus wiring along a 16-channel row

# BUDGETS
# Targets the sizing step designs to; the specification's limits are in signoff/adc10.limits.toml.

[budget]
noise_lsb = 0.2          # comparator noise, convert-state and held, at slow_hot
offset_lsb = 1.0         # channel offset sigma after auto-zero, at tt
delay_ns = 60.0          # comparator time constant a_1 at slow_hot; with 4 tau of the ramp buffer it sets the lead
v_az_min = 0.8           # V; the top plate stays above 0 V when a 1.0 V input moves to V_start
reset_noise_lsb = 0.05   # kT/C of C_ramp, sampled at each reset
ramp_inl_lsb = 0.3       # bow from the ramp source's output resistance
trim_step_pct = 0.6      # largest trim step anywhere in the span
trim_margin_pct = 3.0    # the chosen code lies this far inside both ends of the span
vstart_error_mv = 2.0    # V_start buffer error, 3 sigma
amplifier_offset_mv = 15.0 # offset of the ramp amplifier, 3 sigma; it moves the whole ramp
bus_error_lsb = 0.1      # ramp bus error from decisions of the other channels
generator_ua = 50.0      # generator current at tt; the buffers follow I_ref, so it rises at fast_cold
spare_cycles = 16        # count cycles kept free in the full-scale budget
hold_cycles = 32       # the kick of the bottom plates settles to 0.1 LSB and the comparators recover
reset_cycles = 32
sample_ns = 1000.0       # sample and auto-zero time the system gives each event
