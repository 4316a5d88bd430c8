* adc10_array8 and adc10_ramp ports for the conversion bench tests
.subckt adc10_ramp vstart run trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 count0
+ count1 count2 count3 count4 count5 count6 count7 count8 count9 cbus0 cbus1 cbus2 cbus3 cbus4 cbus5
+ cbus6 cbus7 cbus8 cbus9 ramp vbp vddg vddd vss
.ends adc10_ramp
.subckt adc10_array8 vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vstart sample az clear run
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ code5_0 code5_1 code5_2 code5_3 code5_4 code5_5 code5_6 code5_7 code5_8 code5_9
+ code6_0 code6_1 code6_2 code6_3 code6_4 code6_5 code6_6 code6_7 code6_8 code6_9
+ code7_0 code7_1 code7_2 code7_3 code7_4 code7_5 code7_6 code7_7 code7_8 code7_9
+ done0 done1 done2 done3 done4 done5 done6 done7
+ vddg vdda vddd vss
Xramp vstart run trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 count0 count1 count2
+ count3 count4 count5 count6 count7 count8 count9 cbus0 cbus1 cbus2 cbus3 cbus4 cbus5 cbus6 cbus7
+ cbus8 cbus9 ramp vbp vddg vddd vss adc10_ramp
.ends adc10_array8
