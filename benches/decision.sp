* adc10_front decision: charge and load step on the ramp bus when the comparator fires
.include build/spice/adc10_params.spice
.param t_az=1u t_ramp=1.2u t_end=7.9u

Vdd vdda 0 {vdd}
Vhalf half 0 {vdd/2}
Vrate rate 0 {slope}
Ibias vbp 0 {tail_ua*1u}
Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={tail_w} l={tail_l}

* PHASES
Vaz az 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0)
Vsample sample 0 pwl(0 {vdd} {t_az+50n} {vdd} {t_az+52n} 0)
Vconvert convert 0 pwl(0 0 {t_az+100n} 0 {t_az+102n} {vdd})

* CHANNELS
* Each channel has its own copy of the ramp. On a shared source the other channel's load,
* which moves by tens of fF over the ramp, would swamp the sub-fC charge of a decision.
Vramp_low ramp_low 0 pwl(0 {vstart} {t_ramp} {vstart} {t_end} {vstart+slope*(t_end-t_ramp)})
Vin_low vin_low 0 {vin_min}
Xlow vin_low ramp_low vbp sample az convert out_low vdda 0 adc10_front
Vramp_high ramp_high 0 pwl(0 {vstart} {t_ramp} {vstart} {t_end} {vstart+slope*(t_end-t_ramp)})
Vin_high vin_high 0 {vin_max}
Xhigh vin_high ramp_high vbp sample az convert out_high vdda 0 adc10_front

.option klu
.control
set num_threads=1
tran 0.5n 7.9u 0 1n
meas tran rate_v find v(rate) at=0

* WINDOWS
* The ramp current leaves its baseline about 30 ns before out crosses mid-supply, the
* kick is over 30 ns after it, and the rebound has largely decayed by 150 ns, so the decision
* window runs from -30 to +150 ns. The baselines are the 30 ns before and the 50 ns after
* that window. Later the current drifts with the ramp, because the decided preamplifier's
* tail follows the top plate, which is the channel's own load and not the decision.
* The 0.2 V channel fires 388 to 399 ns into the ramp on the sized slope (sign-off run of
* commit d8391a1).
foreach side low high
  meas tran fire_$side when v(out_$side)=v(half) rise=1 from=1.15u
  let edge = fire_$side - 60n
  set before_start = "$&edge"
  let edge = fire_$side - 30n
  set start = "$&edge"
  let edge = fire_$side + 150n
  set stop = "$&edge"
  let edge = fire_$side + 200n
  set after_stop = "$&edge"

  meas tran before_$side avg i(vramp_$side) from=$before_start to=$start
  meas tran after_$side avg i(vramp_$side) from=$stop to=$after_stop
  meas tran total_$side integ i(vramp_$side) from=$start to=$stop
  meas tran top_$side max i(vramp_$side) from=$start to=$stop
  meas tran bottom_$side min i(vramp_$side) from=$start to=$stop

  let charge_$side = (total_$side - before_$side * 180n) / 1f
  let rise = top_$side - before_$side
  let fall = before_$side - bottom_$side
  let current_$side = (rise + fall + abs(rise - fall)) / 2 / 1n
  let load_$side = (before_$side - after_$side) / rate_v / 1f
end

* FIGURES
* Positive charge flows into the ramp source, and a positive load step means the channel
* loads the bus more after its decision.
echo "decision_charge_low_fc = $&charge_low"
echo "decision_current_low_na = $&current_low"
echo "decision_load_low_ff = $&load_low"
echo "decision_charge_high_fc = $&charge_high"
echo "decision_current_high_na = $&current_high"
echo "decision_load_high_ff = $&load_high"
let worst = (abs(charge_low) + abs(charge_high) + abs(abs(charge_low) - abs(charge_high))) / 2
echo "decision_charge_fc = $&worst"
let worst = (current_low + current_high + abs(current_low - current_high)) / 2
echo "decision_current_na = $&worst"
let worst = (abs(load_low) + abs(load_high) + abs(abs(load_low) - abs(load_high))) / 2
echo "decision_load_ff = $&worst"
.endc
.end
