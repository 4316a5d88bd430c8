* adc10_front offset: trip error of one sample at 0.2, 0.6 and 1.0 V
.include build/spice/adc10_params.spice
.param t_az=1u t_ramp=1.2u t_end=8.2u

Vdd vdda 0 {vdd}
Vhalf half 0 {vdd/2}
Vlsb lsbref 0 {lsb}
Ibias vbp 0 {tail_ua*1u}
Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={tail_w} l={tail_l}

* PHASES
Vaz az 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0)
Vsample sample 0 pwl(0 {vdd} {t_az+50n} {vdd} {t_az+52n} 0)
Vconvert convert 0 pwl(0 0 {t_az+100n} 0 {t_az+102n} {vdd})
Vramp ramp 0 pwl(0 {vstart} {t_ramp} {vstart} {t_end} {vstart+slope*(t_end-t_ramp)})

Vin vin 0 0.2
Xdut vin ramp vbp sample az convert out vdda 0 adc10_front

.option klu
.control
set num_threads=1

* The three conversions run on the same sample, because ngspice keeps its mismatch
* across analyses.
tran 0.5n 1.9u 0 1n
meas tran lsb_v find v(lsbref) at=0
meas tran ramp_low find v(ramp) when v(out)=v(half) rise=1 from=1.15u
let offset_low = (ramp_low - 0.2) / lsb_v
echo "offset_low_lsb = $&offset_low"

alter vin dc = 0.6
tran 0.5n 5.0u 0 1n
meas tran lsb_v find v(lsbref) at=0
meas tran ramp_mid find v(ramp) when v(out)=v(half) rise=1 from=1.15u
let offset_mid = (ramp_mid - 0.6) / lsb_v
echo "offset_mid_lsb = $&offset_mid"

alter vin dc = 1.0
tran 0.5n 8.2u 0 1n
meas tran lsb_v find v(lsbref) at=0
meas tran ramp_high find v(ramp) when v(out)=v(half) rise=1 from=1.15u
let offset_high = (ramp_high - 1.0) / lsb_v
echo "offset_high_lsb = $&offset_high"
.endc
.end
