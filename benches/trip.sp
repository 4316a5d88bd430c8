* adc10_front trip curve: nine inputs from 0.2 to 1.0 V on one bench ramp
.include build/spice/adc10_params.spice
.param t_az=1u t_ramp=1.2u t_end=7.9u

Vdd vdda 0 {vdd}
Vhalf half 0 {vdd/2}
Vlsb lsbref 0 {lsb}
Ibias vbp 0 {tail_ua*1u}
Xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w={tail_w} l={tail_l}

* PHASES
* az falls first, then sample, then the bottom plates move onto the ramp, which starts
* 100 ns later at vstart and rises at the sized slope.
Vaz az 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0)
Vsample sample 0 pwl(0 {vdd} {t_az+50n} {vdd} {t_az+52n} 0)
Vconvert convert 0 pwl(0 0 {t_az+100n} 0 {t_az+102n} {vdd})
Vramp ramp 0 pwl(0 {vstart} {t_ramp} {vstart} {t_end} {vstart+slope*(t_end-t_ramp)})

* CHANNELS
Vin0 vin0 0 {vin_min+0*(vin_max-vin_min)/8}
Xdut0 vin0 ramp vbp sample az convert out0 vdda 0 adc10_front
Vin1 vin1 0 {vin_min+1*(vin_max-vin_min)/8}
Xdut1 vin1 ramp vbp sample az convert out1 vdda 0 adc10_front
Vin2 vin2 0 {vin_min+2*(vin_max-vin_min)/8}
Xdut2 vin2 ramp vbp sample az convert out2 vdda 0 adc10_front
Vin3 vin3 0 {vin_min+3*(vin_max-vin_min)/8}
Xdut3 vin3 ramp vbp sample az convert out3 vdda 0 adc10_front
Vin4 vin4 0 {vin_min+4*(vin_max-vin_min)/8}
Xdut4 vin4 ramp vbp sample az convert out4 vdda 0 adc10_front
Vin5 vin5 0 {vin_min+5*(vin_max-vin_min)/8}
Xdut5 vin5 ramp vbp sample az convert out5 vdda 0 adc10_front
Vin6 vin6 0 {vin_min+6*(vin_max-vin_min)/8}
Xdut6 vin6 ramp vbp sample az convert out6 vdda 0 adc10_front
Vin7 vin7 0 {vin_min+7*(vin_max-vin_min)/8}
Xdut7 vin7 ramp vbp sample az convert out7 vdda 0 adc10_front
Vin8 vin8 0 {vin_min+8*(vin_max-vin_min)/8}
Xdut8 vin8 ramp vbp sample az convert out8 vdda 0 adc10_front

.option klu
.control
set num_threads=1
tran 0.5n 7.9u 0 1n
meas tran lsb_v find v(lsbref) at=0
meas tran cross_0 when v(out0)=v(half) rise=1 from=1.15u
meas tran ramp_0 find v(ramp) when v(out0)=v(half) rise=1 from=1.15u
meas tran input_0 find v(vin0) at=0
meas tran cross_1 when v(out1)=v(half) rise=1 from=1.15u
meas tran ramp_1 find v(ramp) when v(out1)=v(half) rise=1 from=1.15u
meas tran input_1 find v(vin1) at=0
meas tran cross_2 when v(out2)=v(half) rise=1 from=1.15u
meas tran ramp_2 find v(ramp) when v(out2)=v(half) rise=1 from=1.15u
meas tran input_2 find v(vin2) at=0
meas tran cross_3 when v(out3)=v(half) rise=1 from=1.15u
meas tran ramp_3 find v(ramp) when v(out3)=v(half) rise=1 from=1.15u
meas tran input_3 find v(vin3) at=0
meas tran cross_4 when v(out4)=v(half) rise=1 from=1.15u
meas tran ramp_4 find v(ramp) when v(out4)=v(half) rise=1 from=1.15u
meas tran input_4 find v(vin4) at=0
meas tran cross_5 when v(out5)=v(half) rise=1 from=1.15u
meas tran ramp_5 find v(ramp) when v(out5)=v(half) rise=1 from=1.15u
meas tran input_5 find v(vin5) at=0
meas tran cross_6 when v(out6)=v(half) rise=1 from=1.15u
meas tran ramp_6 find v(ramp) when v(out6)=v(half) rise=1 from=1.15u
meas tran input_6 find v(vin6) at=0
meas tran cross_7 when v(out7)=v(half) rise=1 from=1.15u
meas tran ramp_7 find v(ramp) when v(out7)=v(half) rise=1 from=1.15u
meas tran input_7 find v(vin7) at=0
meas tran cross_8 when v(out8)=v(half) rise=1 from=1.15u
meas tran ramp_8 find v(ramp) when v(out8)=v(half) rise=1 from=1.15u
meas tran input_8 find v(vin8) at=0
let trip_0 = (ramp_0 - input_0) / lsb_v
echo "trip_error_0_lsb = $&trip_0"
let trip_1 = (ramp_1 - input_1) / lsb_v
echo "trip_error_1_lsb = $&trip_1"
let trip_2 = (ramp_2 - input_2) / lsb_v
echo "trip_error_2_lsb = $&trip_2"
let trip_3 = (ramp_3 - input_3) / lsb_v
echo "trip_error_3_lsb = $&trip_3"
let trip_4 = (ramp_4 - input_4) / lsb_v
echo "trip_error_4_lsb = $&trip_4"
let trip_5 = (ramp_5 - input_5) / lsb_v
echo "trip_error_5_lsb = $&trip_5"
let trip_6 = (ramp_6 - input_6) / lsb_v
echo "trip_error_6_lsb = $&trip_6"
let trip_7 = (ramp_7 - input_7) / lsb_v
echo "trip_error_7_lsb = $&trip_7"
let trip_8 = (ramp_8 - input_8) / lsb_v
echo "trip_error_8_lsb = $&trip_8"
.endc
.end
