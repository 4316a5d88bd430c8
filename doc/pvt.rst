Process grid
============

``make pvt`` on commit 37f239e ran the generator, bow, settle and channel headroom benches on
the schematics at the 41 corners of ``signoff/adc10-pvt.toml`` (the four locked corners and the
37 other points of the grid), then the calibrated conversion of adc10_array8 at the 20 points
that pair 1.71 V with high passives and 1.89 V with low and at the worst point of each
short-bench figure, 24 corners in all. The two points with the longest resets that the fourth
review named, sf and ff at 100 C, 1.89 V, high passives, were run by hand with the same
conversion command on the same commit. A point's name reads process, temperature, supply and
passives. The generator note discusses the figures.

The tables were printed by ``python3 -m menwil.gridtable signoff/adc10-pvt.toml
build/sizing/adc10.json build/pvt/short/spec/values.csv build/pvt/conversion/spec/values.csv``
(and, for the last table, with the hand run's values in place of the conversion's), and are
pasted here unchanged. Each heading is the bench's figure with the row's limit. The last column
of the first table is the sizing's trim code at the point, with its distance from the nearer
end of the code range. "none" marks a figure the bench did not print there.

Short benches
-------------

.. list-table::
   :header-rows: 1

   * - Point
     - headroom.margin_mv >= 50
     - headroom.top_min_v >= 0
     - generator.start_error_pct <= 1
     - generator.startup_gate_mv <= 100
     - generator.reference_margin_db >= 6
     - generator.amplifier_margin_deg >= 45
     - generator.source_margin_mv >= 50
     - generator.amplifier_headroom_mv >= 50
     - bow.inl_lsb <= 0.3
     - settle.hold_error_lsb <= 0.1
     - settle.outputs_high_at_clear <= 0
     - settle.first_edge_error_lsb <= 0.1
     - settle.first_width >= 0.5
     - Trim code, sized (margin)
   * - tt
     - 287.2
     - 0.0722
     - 0.0002779
     - 0.6091
     - 16.99
     - 69.03
     - 111.1
     - 75.74
     - 0.05218
     - 0.002019
     - 0
     - 0.01066
     - 1
     - 190 (37.2 %)
   * - slow_hot
     - 192.3
     - 0.1394
     - 5.155e-05
     - 0.7664
     - 16.74
     - 68.56
     - 102.1
     - 67.73
     - 0.216
     - 0.05421
     - 0
     - 0.0888
     - 0.9871
     - 437 (14.5 %)
   * - slow_cold
     - 102.3
     - 0.0941
     - 0.0001571
     - 0.3983
     - 16.99
     - 75.07
     - 114.6
     - 83.63
     - 0.0554
     - 0.003914
     - 0
     - 0.001768
     - 0.9988
     - 281 (45.0 %)
   * - fast_cold
     - 363.6
     - 0.04888
     - 0.0001041
     - 0.6145
     - 17.01
     - 64.83
     - 114.4
     - 77.11
     - 0.03945
     - 0.0002524
     - 0
     - 0.008427
     - 1
     - 74 (14.5 %)
   * - tt_0c_1v71_low
     - 188.1
     - 0.07171
     - 0.0001701
     - 0.3807
     - 17
     - 64.5
     - 114.3
     - 77.29
     - 0.04152
     - 0.000183
     - 0
     - 0.008788
     - 1
     - 92 (18.0 %)
   * - tt_0c_1v71_high
     - 188.1
     - 0.05994
     - 0.0001438
     - 0.3871
     - 17.06
     - 74.99
     - 114.6
     - 83.8
     - 0.05138
     - 0.004942
     - 0
     - 0.0001726
     - 0.9991
     - 250 (48.9 %)
   * - tt_0c_1v89_low
     - 332.4
     - 0.07364
     - 0.0002214
     - 0.6178
     - 17.03
     - 64.75
     - 114.4
     - 76.89
     - 0.04077
     - 0.0001678
     - 0
     - 0.008706
     - 1
     - 89 (17.4 %)
   * - tt_0c_1v89_high
     - 332.4
     - 0.0649
     - 0.0002082
     - 0.6327
     - 17.06
     - 75.03
     - 114.7
     - 83.44
     - 0.0497
     - 0.004401
     - 0
     - 0.001114
     - 0.9992
     - 244 (47.7 %)
   * - tt_100c_1v71_low
     - 226.1
     - 0.1182
     - 0.0002233
     - 0.8029
     - 16.7
     - 58.12
     - 101.9
     - 60.57
     - 0.1326
     - 0.003684
     - 0
     - 0.02315
     - 1
     - 180 (35.2 %)
   * - tt_100c_1v71_high
     - 226.1
     - 0.09315
     - 0.0001543
     - 0.8237
     - 16.76
     - 68.7
     - 102.1
     - 67.96
     - 0.1329
     - 0.05661
     - 0
     - 0.07245
     - 0.989
     - 395 (22.7 %)
   * - tt_100c_1v89_low
     - 257.7
     - 0.1217
     - 8.552e-05
     - 1.138
     - 16.72
     - 58.43
     - 101.9
     - 60.15
     - 0.1307
     - 0.003898
     - 0
     - 0.02319
     - 1
     - 176 (34.4 %)
   * - tt_100c_1v89_high
     - 257.7
     - 0.09454
     - 0.0001707
     - 1.176
     - 16.77
     - 69.03
     - 102.2
     - 67.58
     - 0.1194
     - 0.05488
     - 0
     - 0.06435
     - 0.99
     - 388 (24.1 %)
   * - ss_0c_1v71_low
     - 102.3
     - 0.1195
     - 0.0001705
     - 0.3923
     - 16.86
     - 64.43
     - 114.3
     - 76.06
     - 0.04309
     - 0.0001204
     - 0
     - 0.00904
     - 1
     - 110 (21.5 %)
   * - ss_0c_1v89_low
     - 240.5
     - 0.1286
     - 6.522e-05
     - 0.5571
     - 17.05
     - 64.7
     - 114.3
     - 76.65
     - 0.04233
     - 0.0001089
     - 0
     - 0.008952
     - 1
     - 106 (20.7 %)
   * - ss_0c_1v89_high
     - 240.5
     - 0.09495
     - 2.606e-05
     - 0.5726
     - 17.08
     - 75.12
     - 114.6
     - 83.25
     - 0.05351
     - 0.003445
     - 0
     - 0.0005415
     - 0.9989
     - 275 (46.2 %)
   * - ss_100c_1v71_low
     - 192.3
     - 0.1432
     - 6.885e-05
     - 0.7476
     - 16.69
     - 57.98
     - 101.8
     - 60.27
     - 0.138
     - 0.004126
     - 0
     - 0.02388
     - 1
     - 205 (40.1 %)
   * - ss_100c_1v89_low
     - 326.9
     - 0.1473
     - 0.0002913
     - 1.092
     - 16.7
     - 58.31
     - 101.9
     - 59.84
     - 0.1361
     - 0.004175
     - 0
     - 0.0238
     - 1
     - 200 (39.1 %)
   * - ss_100c_1v89_high
     - 326.9
     - 0.1418
     - 0.0002737
     - 1.123
     - 16.76
     - 68.91
     - 102.1
     - 67.34
     - 0.1441
     - 0.05143
     - 0
     - 0.07963
     - 0.9882
     - 429 (16.0 %)
   * - ff_0c_1v71_low
     - 276.5
     - 0.0441
     - 6.532e-05
     - 0.3976
     - 16.99
     - 64.6
     - 114.4
     - 77.48
     - 0.04015
     - 0.000269
     - 0
     - 0.008506
     - 1
     - 77 (15.1 %)
   * - ff_0c_1v71_high
     - 276.5
     - 0.03883
     - 7.828e-05
     - 0.4043
     - 17.05
     - 74.95
     - 114.6
     - 83.95
     - 0.04888
     - 0.005976
     - 0
     - 0.001383
     - 0.9993
     - 225 (44.0 %)
   * - ff_0c_1v89_high
     - 363.6
     - 0.04488
     - 2.599e-05
     - 0.6103
     - 17.05
     - 74.95
     - 114.7
     - 83.61
     - 0.04754
     - 0.00534
     - 0
     - 0.00219
     - 0.9994
     - 220 (43.1 %)
   * - ff_100c_1v71_low
     - 156.9
     - 0.062
     - 8.569e-05
     - 0.8463
     - 16.72
     - 58.33
     - 101.9
     - 60.79
     - 0.1274
     - 0.002922
     - 0
     - 0.0226
     - 1
     - 159 (31.1 %)
   * - ff_100c_1v71_high
     - 156.9
     - 0.04942
     - 5.131e-05
     - 0.8685
     - 16.77
     - 68.9
     - 102.1
     - 68.12
     - 0.1079
     - 0.05249
     - 0
     - 0.05782
     - 0.9908
     - 358 (29.9 %)
   * - ff_100c_1v89_low
     - 186.5
     - 0.06314
     - 0.000256
     - 1.211
     - 16.73
     - 58.63
     - 101.9
     - 60.4
     - 0.1255
     - 0.003183
     - 0
     - 0.02249
     - 1
     - 155 (30.3 %)
   * - ff_100c_1v89_high
     - 186.5
     - 0.05537
     - 0.0002555
     - 1.243
     - 16.78
     - 69.22
     - 102.2
     - 67.76
     - 0.09639
     - 0.05131
     - 0
     - 0.05069
     - 0.9916
     - 352 (31.1 %)
   * - sf_0c_1v71_low
     - 120.6
     - 0.02522
     - 0.0001185
     - 0.3256
     - 16.5
     - 65.06
     - 114.5
     - 60.82
     - 0.04236
     - 6.784e-05
     - 0
     - 0.008885
     - 1
     - 104 (20.4 %)
   * - sf_0c_1v71_high
     - 120.6
     - 0.01837
     - 2.628e-05
     - 0.3311
     - 16.75
     - 75.7
     - 114.7
     - 83.72
     - 0.05544
     - 0.00308
     - 0
     - 0.001624
     - 0.9988
     - 274 (46.4 %)
   * - sf_0c_1v89_low
     - 260.3
     - 0.03161
     - 5.236e-05
     - 0.5084
     - 17.04
     - 65.33
     - 114.5
     - 76.77
     - 0.04148
     - 5.775e-05
     - 0
     - 0.008866
     - 1
     - 101 (19.8 %)
   * - sf_0c_1v89_high
     - 260.3
     - 0.02484
     - 1.308e-05
     - 0.517
     - 17.09
     - 75.72
     - 114.7
     - 83.32
     - 0.0533
     - 0.002637
     - 0
     - 0.0004551
     - 0.999
     - 267 (47.7 %)
   * - sf_100c_1v71_low
     - 217.3
     - 0.03992
     - 8.638e-05
     - 0.6966
     - 16.66
     - 58.62
     - 102
     - 60.71
     - 0.1345
     - 0.003474
     - 0
     - 0.02321
     - 1
     - 197 (38.6 %)
   * - sf_100c_1v71_high
     - 217.3
     - 0.03488
     - 0.0001724
     - 0.7144
     - 16.72
     - 69.19
     - 102.2
     - 68.08
     - 0.1462
     - 0.05262
     - 0
     - 0.08202
     - 0.9879
     - 427 (16.4 %)
   * - sf_100c_1v89_low
     - 360.7
     - 0.05121
     - 0.0004128
     - 1.027
     - 16.68
     - 58.94
     - 102
     - 60.28
     - 0.1325
     - 0.003302
     - 0
     - 0.02329
     - 1
     - 193 (37.8 %)
   * - sf_100c_1v89_high
     - 360.7
     - 0.04335
     - 0.0002747
     - 1.056
     - 16.74
     - 69.53
     - 102.2
     - 67.68
     - 0.1312
     - 0.0482
     - 0
     - 0.07351
     - 0.9889
     - 419 (18.0 %)
   * - fs_0c_1v71_low
     - 258.9
     - 0.1373
     - 0.0001306
     - 0.4429
     - 16.97
     - 63.97
     - 114.2
     - 77.39
     - 0.04088
     - 0.0004173
     - 0
     - 0.008638
     - 1
     - 85 (16.6 %)
   * - fs_0c_1v71_high
     - 258.9
     - 0.135
     - 0.0001434
     - 0.4501
     - 17.04
     - 74.36
     - 114.5
     - 83.88
     - 0.04892
     - 0.007088
     - 0
     - 0.001048
     - 0.9992
     - 236 (46.2 %)
   * - fs_0c_1v89_low
     - 302.2
     - 0.1362
     - 0.0003896
     - 0.6586
     - 16.99
     - 64.22
     - 114.3
     - 77
     - 0.0402
     - 0.0004137
     - 0
     - 0.008564
     - 1
     - 82 (16.0 %)
   * - fs_0c_1v89_high
     - 302.2
     - 0.1345
     - 0.0003762
     - 0.6698
     - 17.04
     - 74.39
     - 114.6
     - 83.54
     - 0.04813
     - 0.00655
     - 0
     - 0.001919
     - 0.9993
     - 232 (45.4 %)
   * - fs_100c_1v71_low
     - 94.23
     - 0.1452
     - 0.0002564
     - 0.9063
     - 16.73
     - 57.74
     - 101.7
     - 60.25
     - 0.1306
     - 0.002797
     - 0
     - 0.02305
     - 1
     - 167 (32.7 %)
   * - fs_100c_1v71_high
     - 94.23
     - 0.1411
     - 0.0001194
     - 0.9332
     - 16.79
     - 68.35
     - 102
     - 67.67
     - 0.117
     - 0.04173
     - 0
     - 0.06334
     - 0.9901
     - 369 (27.8 %)
   * - fs_100c_1v89_low
     - 124
     - 0.1535
     - 0.0002554
     - 1.276
     - 16.74
     - 58.05
     - 101.8
     - 59.86
     - 0.1288
     - 0.002954
     - 0
     - 0.02298
     - 1
     - 163 (31.9 %)
   * - fs_100c_1v89_high
     - 124
     - 0.1506
     - 0.0002718
     - 1.314
     - 16.8
     - 68.68
     - 102.1
     - 67.31
     - 0.1053
     - 0.04194
     - 0
     - 0.05617
     - 0.9909
     - 363 (29.0 %)


Conversion
----------

.. list-table::
   :header-rows: 1

   * - Point
     - schematic_conversion.fullscale_cycles <= 1024
     - schematic_conversion.fullscale_us <= 6.4
     - schematic_conversion.dnl_lsb <= 0.5
     - schematic_conversion.inl_lsb <= 1
     - schematic_conversion.channel_uw <= 150
     - schematic_conversion.loop_error_lsb <= 1
     - schematic_conversion.reset_ns <= 200
     - schematic_conversion.generator_ua <= 50
     - schematic_conversion.trim_margin_pct >= 3
     - schematic_conversion.trim_model_error_pct <= 3
     - schematic_conversion.low_margin_mv >= 0
     - schematic_conversion.underflow_code <= 0
     - schematic_conversion.underflow_done >= 1
   * - tt
     - 976.1
     - 6.101
     - 0.0118
     - 0.05779
     - 12.95
     - 0
     - 160.5
     - 40.05
     - 37.57
     - 0.3914
     - 12.8
     - 0
     - 1
   * - slow_hot
     - 982
     - 6.137
     - 0.02115
     - 0.1308
     - 9.579
     - 0
     - 213.7
     - 28.03
     - 14.09
     - 0.3914
     - 16.91
     - 0
     - 1
   * - slow_cold
     - 978.5
     - 6.116
     - 0.01081
     - 0.05528
     - 10.3
     - 0
     - 203.8
     - 36.47
     - 44.03
     - 0.9785
     - 14.36
     - 0
     - 1
   * - fast_cold
     - 971.9
     - 6.074
     - 0.01175
     - 0.04313
     - 17.66
     - 0
     - 117.2
     - 50.66
     - 14.87
     - 0.3914
     - 10.68
     - 0
     - 1
   * - tt_0c_1v71_high
     - 977.1
     - 6.107
     - 0.01371
     - 0.04613
     - 10.82
     - 0
     - 203.2
     - 36.74
     - 49.71
     - 0.7828
     - 13.61
     - 0
     - 1
   * - tt_0c_1v89_low
     - 971.9
     - 6.074
     - 0.01291
     - 0.04496
     - 16.43
     - 0
     - 118.7
     - 50.4
     - 17.81
     - 0.3914
     - 11.19
     - 0
     - 1
   * - tt_100c_1v71_high
     - 981.8
     - 6.136
     - 0.01694
     - 0.09733
     - 11.02
     - 0
     - 215.9
     - 28.27
     - 22.7
     - 0
     - 16.27
     - 0
     - 1
   * - tt_100c_1v89_low
     - 975
     - 6.094
     - 0.009574
     - 0.1275
     - 17.05
     - 0
     - 120.4
     - 38.69
     - 34.44
     - 0
     - 12.82
     - 0
     - 1
   * - ss_0c_1v89_low
     - 973.2
     - 6.082
     - 0.01107
     - 0.0462
     - 15.8
     - 0
     - 119.7
     - 50.12
     - 21.33
     - 0.5871
     - 11.75
     - 0
     - 1
   * - ss_100c_1v89_low
     - 977.2
     - 6.108
     - 0.01157
     - 0.1346
     - 14.5
     - 0
     - 124.1
     - 38.41
     - 39.14
     - 0
     - 13.36
     - 0
     - 1
   * - ff_0c_1v71_high
     - 975.8
     - 6.099
     - 0.01277
     - 0.03554
     - 11.38
     - 0
     - 202.2
     - 36.99
     - 44.62
     - 0.5871
     - 13.07
     - 0
     - 1
   * - ff_100c_1v71_high
     - 980.9
     - 6.131
     - 0.01287
     - 0.06757
     - 14.15
     - 0
     - 218.3
     - 28.57
     - 30.14
     - 0.1957
     - 15.44
     - 0
     - 1
   * - ff_100c_1v89_low
     - 975.9
     - 6.099
     - 0.007275
     - 0.1194
     - 21.57
     - 0
     - 121.1
     - 39.03
     - 30.14
     - 0.1957
     - 12.21
     - 0
     - 1
   * - sf_0c_1v71_low
     - 975.6
     - 6.098
     - 0.007168
     - 0.04605
     - 12.68
     - 0
     - 125.5
     - 48.9
     - 21.14
     - 0.7828
     - 12.83
     - 0
     - 1
   * - sf_0c_1v71_high
     - 977.5
     - 6.109
     - 0.01031
     - 0.05729
     - 10.51
     - 0
     - 207.8
     - 36.33
     - 45.4
     - 0.9785
     - 14.37
     - 0
     - 1
   * - sf_0c_1v89_low
     - 974.6
     - 6.091
     - 0.007009
     - 0.04421
     - 16.17
     - 0
     - 121.4
     - 49.96
     - 20.16
     - 0.3914
     - 11.86
     - 0
     - 1
   * - sf_100c_1v71_high
     - 982.1
     - 6.138
     - 0.02039
     - 0.1249
     - 9.859
     - 0
     - 224
     - 27.89
     - 16.05
     - 0.3914
     - 17.02
     - 0
     - 1
   * - sf_100c_1v89_low
     - 976.5
     - 6.103
     - 0.01175
     - 0.131
     - 15
     - 0
     - 130.5
     - 38.26
     - 37.77
     - 0
     - 13.47
     - 0
     - 1
   * - fs_0c_1v71_high
     - 975.7
     - 6.098
     - 0.01075
     - 0.03236
     - 11.14
     - 0
     - 199.7
     - 37
     - 46.97
     - 0.7828
     - 12.89
     - 0
     - 1
   * - fs_0c_1v89_low
     - 972.2
     - 6.076
     - 0.01035
     - 0.04386
     - 17.09
     - 0
     - 114.9
     - 50.71
     - 16.44
     - 0.3914
     - 10.67
     - 0
     - 1
   * - fs_100c_1v71_low
     - 974.2
     - 6.089
     - 0.002737
     - 0.1198
     - 14.91
     - 0
     - 114.2
     - 38.65
     - 32.68
     - 0
     - 12.41
     - 0
     - 1
   * - fs_100c_1v71_high
     - 980.2
     - 6.126
     - 0.01313
     - 0.06958
     - 13.28
     - 0
     - 210
     - 28.78
     - 27.98
     - 0.1957
     - 15.22
     - 0
     - 1
   * - fs_100c_1v89_low
     - 975.3
     - 6.096
     - 0.004228
     - 0.1193
     - 20.07
     - 0
     - 117.7
     - 39.26
     - 31.7
     - 0.1957
     - 12.07
     - 0
     - 1
   * - fs_100c_1v89_high
     - 980.3
     - 6.127
     - 0.01163
     - 0.05883
     - 17.85
     - 0
     - 210.8
     - 29.28
     - 29.55
     - 0.5871
     - 14.93
     - 0
     - 1


Conversion at the named points
-----------------------------

.. list-table::
   :header-rows: 1

   * - Point
     - schematic_conversion.fullscale_cycles <= 1024
     - schematic_conversion.fullscale_us <= 6.4
     - schematic_conversion.dnl_lsb <= 0.5
     - schematic_conversion.inl_lsb <= 1
     - schematic_conversion.channel_uw <= 150
     - schematic_conversion.loop_error_lsb <= 1
     - schematic_conversion.reset_ns <= 200
     - schematic_conversion.generator_ua <= 50
     - schematic_conversion.trim_margin_pct >= 3
     - schematic_conversion.trim_model_error_pct <= 3
     - schematic_conversion.low_margin_mv >= 0
     - schematic_conversion.underflow_code <= 0
     - schematic_conversion.underflow_done >= 1
   * - ff_100c_1v89_high
     - 980.9
     - 6.131
     - 0.01173
     - 0.05951
     - 20.08
     - 0
     - 215.4
     - 29.08
     - 31.7
     - 0.5871
     - 15.27
     - 0
     - 1
   * - sf_100c_1v89_high
     - 982.9
     - 6.143
     - 0.01796
     - 0.1056
     - 13.06
     - 0
     - 223
     - 28.43
     - 18.2
     - 0.1957
     - 16.61
     - 0
     - 1

