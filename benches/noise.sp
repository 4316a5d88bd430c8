* adc10_front noise: convert state at the trip point and frozen auto-zero term
.include build/spice/adc10_params.spice

Vdd vdda 0 {vdd}
Vlsb lsbref 0 {lsb}
Ibias vbp 0 {tail_ua*1u}
Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={tail_w} l={tail_l}

Vin vin 0 dc {(vin_min+vin_max)/2} ac 1
Vramp ramp 0 dc {(vin_min+vin_max)/2} ac 0
Vaz az 0 dc {vdd}
Vsample sample 0 dc {vdd}
Vconvert convert 0 dc 0

* DC PATHS FOR THE FLOATING PLATES
* 1e10 Ohm puts the plates' high-pass corner near 16 Hz, below the band. Gate and
* junction leakage move the plates by a few mV through it, which the trip search absorbs.
* The resistors carry no noise.
Vtop settop 0 dc 0.9
Vref setref 0 dc 0.9
Rtop settop xdut.top 1e10 noisy=0
Rref setref xdut.ref 1e10 noisy=0

* HELD VOLTAGE
* The error frozen at auto-zero is the charge on the top plate, so the held voltage is
* top minus bottom plate minus the reference side.
Eplate plate 0 xdut.top xdut.bot 1
Eheld held plate xdut.ref 0 -1

Xdut vin ramp vbp sample az convert out vdda 0 adc10_front

.control
set num_threads=1

* AUTO-ZERO STATE
op
set vaz = "$&v(xdut.top)"
set vrefaz = "$&v(xdut.ref)"
let half = v(vdda) / 2
set half = "$&half"
set high = "$&v(vdda)"
set lsb = "$&v(lsbref)"
* Flicker noise below the auto-zero rate is cancelled by the auto-zero itself, so the
* held term is integrated from 25 kHz.
noise v(held) vin dec 20 25k 10G
set held_rms = "$&onoise_total"

* CONVERT STATE AT THE TRIP POINT
alter vaz dc = 0
alter vsample dc = 0
alter vconvert dc = $high
alter vin ac = 0
alter vramp ac = 1
alter vref dc = $vrefaz
let bound = $vaz - 0.05
set low = "$&bound"
let bound = $vaz + 0.05
set high = "$&bound"
repeat 44
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vtop dc = $middle
  op
  if v(xdut.o2) > $half
    set low = "$middle"
  else
    set high = "$middle"
  end
end
op
let offtrip = abs(v(xdut.o2) - $half)
set offtrip = "$&offtrip"
* A search that ends on a rail means the comparator has no trip point inside the window.
if offtrip > 0.1
  echo "Error: no trip point within 50 mV of the auto-zero voltage"
end

ac lin 1 1k 1k
let atten = abs(v(xdut.top))
let gain = abs(v(xdut.o2))
set atten = "$&atten"
set gain = "$&gain"
noise v(xdut.o2) vramp dec 20 100 10G
set convert_rms = "$&onoise_total"

* FIGURES
let convert_lsb = $convert_rms / $gain / $lsb
let held_lsb = $held_rms / $atten / $lsb
let noise_lsb = sqrt(convert_lsb^2 + held_lsb^2)
echo "noise_convert_lsb = $&convert_lsb"
echo "noise_held_lsb = $&held_lsb"
echo "noise_lsb = $&noise_lsb"
echo "attenuation = $atten"
echo "trip_gain = $gain"
echo "trip_o2_error_v = $offtrip"
.endc
.end
