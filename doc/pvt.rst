Process grid
============

``make pvt`` on commit b1099f9 ran the generator, bow, settle and channel headroom benches on
the schematics at the 41 corners of ``signoff/adc10-pvt.toml`` (the four locked corners and the
37 other points of the grid), then the calibrated conversion of adc10_array8 at the 20 points
that pair 1.71 V with high passives and 1.89 V with low and at the worst point of each
short-bench figure, 25 corners in all. The conversion gives the reset and the generator
current, which the stretch rows ask for at every point, so the same conversion command ran at
the other 16 points as well, with ``--corner`` naming them, on the same commit. A point's name
reads process, temperature, supply and passives. The generator note discusses the figures.

The tables were printed by ``python3 -m menwil.gridtable signoff/adc10-pvt.toml
build/sizing/adc10.json build/pvt/short/spec/values.csv`` and the conversion's values.csv of
both runs joined into one, and are pasted here unchanged. Each heading is the bench's figure
with the row's limit. The last column of the first table is the sizing's trim code at the
point, with its distance from the nearer end of the code range. "none" marks a figure the
bench did not print there.

Short benches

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
     - 0.000264
     - 0.6825
     - 7.554
     - 73.24
     - 111.4
     - 78.22
     - 0.03637
     - 0.003223
     - 0
     - 0.007486
     - 1
     - 190 (37.2 %)
   * - slow_hot
     - 192.3
     - 0.1394
     - 0.0002062
     - 0.9436
     - 7.835
     - 76.27
     - 102.3
     - 64.86
     - 0.09363
     - 0.0413
     - 0
     - 0.03567
     - 0.994
     - 437 (14.5 %)
   * - slow_cold
     - 102.3
     - 0.0941
     - 0.0001833
     - 0.4359
     - 7.231
     - 78.32
     - 114.8
     - 87.81
     - 0.0728
     - 0.008781
     - 0
     - 0.008024
     - 0.9981
     - 281 (45.0 %)
   * - fast_cold
     - 363.6
     - 0.04888
     - 0.0003642
     - 0.7363
     - 7.465
     - 68.08
     - 114.6
     - 80.94
     - 0.02738
     - 0.0005942
     - 0
     - 0.005654
     - 1
     - 74 (14.5 %)
   * - tt_0c_1v71_low
     - 188.1
     - 0.07171
     - 5.235e-05
     - 0.474
     - 7.223
     - 67.49
     - 114.6
     - 81.66
     - 0.02999
     - 0.0003318
     - 0
     - 0.007001
     - 1
     - 92 (18.0 %)
   * - tt_0c_1v71_high
     - 188.1
     - 0.05994
     - 2.761e-05
     - 0.477
     - 7.346
     - 78.61
     - 114.8
     - 87.74
     - 0.06757
     - 0.01017
     - 0
     - 0.004752
     - 0.9986
     - 250 (48.9 %)
   * - tt_0c_1v89_low
     - 332.4
     - 0.07364
     - 0.0005089
     - 0.6799
     - 7.362
     - 67.81
     - 114.6
     - 81.02
     - 0.02924
     - 0.0003046
     - 0
     - 0.006878
     - 1
     - 89 (17.4 %)
   * - tt_0c_1v89_high
     - 332.4
     - 0.0649
     - 0.000467
     - 0.6904
     - 7.503
     - 79.06
     - 114.9
     - 87.18
     - 0.06379
     - 0.008497
     - 0
     - 0.002819
     - 0.9988
     - 244 (47.7 %)
   * - tt_100c_1v71_low
     - 226.1
     - 0.1182
     - 0.000404
     - 0.9694
     - 7.775
     - 66.44
     - 102.1
     - 56.38
     - 0.1007
     - 0.002662
     - 0
     - 0.018
     - 1
     - 180 (35.2 %)
   * - tt_100c_1v71_high
     - 226.1
     - 0.09315
     - 0.0003114
     - 0.9985
     - 7.924
     - 76.58
     - 102.4
     - 64.81
     - 0.04726
     - 0.04022
     - 0
     - 0.02313
     - 0.9954
     - 395 (22.7 %)
   * - tt_100c_1v89_low
     - 257.7
     - 0.1217
     - 0.0003289
     - 1.408
     - 7.871
     - 66.7
     - 102.1
     - 55.67
     - 0.0986
     - 0.002776
     - 0
     - 0.01788
     - 1
     - 176 (34.4 %)
   * - tt_100c_1v89_high
     - 257.7
     - 0.09454
     - 0.0003827
     - 1.449
     - 8.032
     - 76.95
     - 102.4
     - 64.18
     - 0.03908
     - 0.03745
     - 0
     - 0.01752
     - 0.9961
     - 388 (24.1 %)
   * - ss_0c_1v71_low
     - 102.3
     - 0.1195
     - 0.0002632
     - 0.4292
     - 7.116
     - 67.23
     - 114.5
     - 81.74
     - 0.03165
     - 0.0002076
     - 0
     - 0.007305
     - 1
     - 110 (21.5 %)
   * - ss_0c_1v89_low
     - 240.5
     - 0.1286
     - 0.0002087
     - 0.6807
     - 7.256
     - 67.57
     - 114.6
     - 81.06
     - 0.03088
     - 0.0001832
     - 0
     - 0.007178
     - 1
     - 106 (20.7 %)
   * - ss_0c_1v89_high
     - 240.5
     - 0.09495
     - 0.0002615
     - 0.6906
     - 7.393
     - 78.79
     - 114.8
     - 87.22
     - 0.06835
     - 0.00722
     - 0
     - 0.005482
     - 0.9985
     - 275 (46.2 %)
   * - ss_100c_1v71_low
     - 192.3
     - 0.1432
     - 0.0002238
     - 0.918
     - 7.692
     - 66.24
     - 102.1
     - 56.41
     - 0.1054
     - 0.002416
     - 0
     - 0.01816
     - 1
     - 205 (40.1 %)
   * - ss_100c_1v89_low
     - 326.9
     - 0.1473
     - 0.0003941
     - 1.308
     - 7.791
     - 66.52
     - 102.1
     - 55.68
     - 0.1035
     - 0.002336
     - 0
     - 0.01803
     - 1
     - 200 (39.1 %)
   * - ss_100c_1v89_high
     - 326.9
     - 0.1418
     - 0.000402
     - 1.347
     - 7.947
     - 76.64
     - 102.4
     - 64.22
     - 0.05517
     - 0.03738
     - 0
     - 0.02892
     - 0.9948
     - 429 (16.0 %)
   * - ff_0c_1v71_low
     - 276.5
     - 0.0441
     - 0.0004
     - 0.4643
     - 7.331
     - 67.78
     - 114.6
     - 81.55
     - 0.02806
     - 0.0006246
     - 0
     - 0.005749
     - 1
     - 77 (15.1 %)
   * - ff_0c_1v71_high
     - 276.5
     - 0.03883
     - 0.0003581
     - 0.4714
     - 7.459
     - 78.93
     - 114.8
     - 87.64
     - 0.06413
     - 0.01165
     - 0
     - 0.003048
     - 0.9989
     - 225 (44.0 %)
   * - ff_0c_1v89_high
     - 363.6
     - 0.04488
     - 0.0003565
     - 0.7456
     - 7.611
     - 79.36
     - 114.9
     - 87.11
     - 0.06093
     - 0.009862
     - 0
     - 0.001482
     - 0.9991
     - 220 (43.1 %)
   * - ff_100c_1v71_low
     - 156.9
     - 0.062
     - 0.0003662
     - 1.04
     - 7.875
     - 66.62
     - 102.1
     - 56.19
     - 0.09334
     - 0.002244
     - 0
     - 0.0172
     - 1
     - 159 (31.1 %)
   * - ff_100c_1v71_high
     - 156.9
     - 0.04942
     - 0.0002374
     - 1.069
     - 8.034
     - 76.87
     - 102.3
     - 64.6
     - 0.05058
     - 0.03037
     - 0
     - 0.007652
     - 0.9974
     - 358 (29.9 %)
   * - ff_100c_1v89_low
     - 186.5
     - 0.06314
     - 0.0004555
     - 1.472
     - 7.968
     - 66.86
     - 102.1
     - 55.51
     - 0.09091
     - 0.002295
     - 0
     - 0.0169
     - 1
     - 155 (30.3 %)
   * - ff_100c_1v89_high
     - 186.5
     - 0.05537
     - 0.0004179
     - 1.515
     - 8.138
     - 77.22
     - 102.3
     - 63.99
     - 0.05513
     - 0.02839
     - 0
     - 0.003543
     - 0.9979
     - 352 (31.1 %)
   * - sf_0c_1v71_low
     - 120.6
     - 0.02522
     - 0.0004448
     - 0.3834
     - 7.101
     - 67.8
     - 114.7
     - 81.98
     - 0.02948
     - 0.0002664
     - 0
     - 0.006386
     - 1
     - 104 (20.4 %)
   * - sf_0c_1v71_high
     - 120.6
     - 0.01837
     - 0.0003471
     - 0.3894
     - 7.218
     - 78.77
     - 114.9
     - 87.97
     - 0.07634
     - 0.007399
     - 0
     - 0.009152
     - 0.998
     - 274 (46.4 %)
   * - sf_0c_1v89_low
     - 260.3
     - 0.03161
     - 0.0002225
     - 0.5971
     - 7.258
     - 68.11
     - 114.7
     - 81.29
     - 0.02863
     - 0.0002461
     - 0
     - 0.006335
     - 1
     - 101 (19.8 %)
   * - sf_0c_1v89_high
     - 260.3
     - 0.02484
     - 0.0002092
     - 0.6374
     - 7.394
     - 79.22
     - 114.9
     - 87.39
     - 0.07142
     - 0.005914
     - 0
     - 0.006535
     - 0.9984
     - 267 (47.7 %)
   * - sf_100c_1v71_low
     - 217.3
     - 0.03992
     - 0.0002591
     - 0.8574
     - 7.695
     - 66.77
     - 102.2
     - 57.12
     - 0.1016
     - 0.003019
     - 0
     - 0.01818
     - 1
     - 197 (38.6 %)
   * - sf_100c_1v71_high
     - 217.3
     - 0.03488
     - 0.0002397
     - 0.8823
     - 7.839
     - 76.81
     - 102.4
     - 65.42
     - 0.05366
     - 0.03791
     - 0
     - 0.0281
     - 0.9948
     - 427 (16.4 %)
   * - sf_100c_1v89_low
     - 360.7
     - 0.05121
     - 0.0003096
     - 1.223
     - 7.801
     - 67.03
     - 102.2
     - 56.39
     - 0.09918
     - 0.00277
     - 0
     - 0.01807
     - 1
     - 193 (37.8 %)
   * - sf_100c_1v89_high
     - 360.7
     - 0.04335
     - 0.000206
     - 1.259
     - 7.956
     - 77.19
     - 102.4
     - 64.76
     - 0.04349
     - 0.03291
     - 0
     - 0.02157
     - 0.9956
     - 419 (18.0 %)
   * - fs_0c_1v71_low
     - 258.9
     - 0.1373
     - 0.0002754
     - 0.5455
     - 7.37
     - 67.24
     - 114.5
     - 81.29
     - 0.02962
     - 0.0006405
     - 0
     - 0.006788
     - 1
     - 85 (16.6 %)
   * - fs_0c_1v71_high
     - 258.9
     - 0.135
     - 0.000275
     - 0.5485
     - 7.489
     - 78.51
     - 114.7
     - 87.45
     - 0.06157
     - 0.01306
     - 0
     - 0.002598
     - 0.9989
     - 236 (46.2 %)
   * - fs_0c_1v89_low
     - 302.2
     - 0.1362
     - 0.0004386
     - 0.8039
     - 7.472
     - 67.58
     - 114.5
     - 80.65
     - 0.02896
     - 0.0006187
     - 0
     - 0.006686
     - 1
     - 82 (16.0 %)
   * - fs_0c_1v89_high
     - 302.2
     - 0.1345
     - 0.0003558
     - 0.8173
     - 7.617
     - 78.96
     - 114.8
     - 86.9
     - 0.05902
     - 0.01137
     - 0
     - 0.001017
     - 0.9991
     - 232 (45.4 %)
   * - fs_100c_1v71_low
     - 94.23
     - 0.1452
     - 0.0002739
     - 1.127
     - 7.927
     - 65.63
     - 101.9
     - 55.14
     - 0.0923
     - 0.001891
     - 0
     - 0.01706
     - 1
     - 167 (32.7 %)
   * - fs_100c_1v71_high
     - 94.23
     - 0.1411
     - 0.0001638
     - 1.158
     - 8.095
     - 76.02
     - 102.2
     - 63.71
     - 0.05997
     - 0.01969
     - 0
     - 0.001648
     - 0.9982
     - 369 (27.8 %)
   * - fs_100c_1v89_low
     - 124
     - 0.1535
     - 0.0004543
     - 1.587
     - 8.01
     - 65.85
     - 102
     - 54.46
     - 0.08979
     - 0.001901
     - 0
     - 0.01673
     - 1
     - 163 (31.9 %)
   * - fs_100c_1v89_high
     - 124
     - 0.1506
     - 0.0003442
     - 1.633
     - 8.19
     - 76.33
     - 102.2
     - 63.1
     - 0.06337
     - 0.0186
     - 0
     - 0.001745
     - 0.9986
     - 363 (29.0 %)

Conversion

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
     - 978.4
     - 6.115
     - 0.01457
     - 0.04253
     - 12.97
     - 0
     - 235.1
     - 39.63
     - 37.38
     - 0.1957
     - 13.27
     - 0
     - 1
   * - slow_hot
     - 983
     - 6.144
     - 0.01019
     - 0.05261
     - 9.578
     - 0
     - 323.6
     - 32.69
     - 14.48
     - 0
     - 16.28
     - 0
     - 1
   * - slow_cold
     - 980.9
     - 6.131
     - 0.01491
     - 0.07274
     - 10.31
     - 0
     - 325.1
     - 33.81
     - 44.23
     - 0.7828
     - 15.22
     - 0
     - 1
   * - fast_cold
     - 975.7
     - 6.098
     - 0.01311
     - 0.03234
     - 17.66
     - 0
     - 166.2
     - 48.09
     - 14.68
     - 0.1957
     - 11.35
     - 0
     - 1
   * - tt_0c_1v71_low
     - 976.7
     - 6.104
     - 0.01293
     - 0.03757
     - 13.11
     - 0
     - 176.3
     - 45.92
     - 18.4
     - 0.3914
     - 12.42
     - 0
     - 1
   * - tt_0c_1v71_high
     - 979.5
     - 6.122
     - 0.01409
     - 0.06055
     - 10.83
     - 0
     - 315.2
     - 34.37
     - 49.51
     - 0.5871
     - 14.42
     - 0
     - 1
   * - tt_0c_1v89_low
     - 975.4
     - 6.096
     - 0.01131
     - 0.0353
     - 16.42
     - 0
     - 171.1
     - 47.4
     - 17.61
     - 0.1957
     - 11.75
     - 0
     - 1
   * - tt_0c_1v89_high
     - 978.8
     - 6.118
     - 0.01514
     - 0.06276
     - 13.55
     - 0
     - 306.4
     - 35.56
     - 48.14
     - 0.3914
     - 13.85
     - 0
     - 1
   * - tt_100c_1v71_low
     - 977
     - 6.106
     - 0.007634
     - 0.09954
     - 12.61
     - 0
     - 174.8
     - 44.59
     - 35.23
     - 0
     - 12.87
     - 0
     - 1
   * - tt_100c_1v71_high
     - 983
     - 6.144
     - 0.008818
     - 0.0494
     - 11.01
     - 0
     - 316.3
     - 33.33
     - 23.09
     - 0.3914
     - 15.55
     - 0
     - 1
   * - tt_100c_1v89_low
     - 976.2
     - 6.102
     - 0.009147
     - 0.09754
     - 17.04
     - 0
     - 169.3
     - 45.79
     - 34.25
     - 0.1957
     - 12.43
     - 0
     - 1
   * - tt_100c_1v89_high
     - 982.8
     - 6.142
     - 0.01096
     - 0.05516
     - 15.42
     - 0
     - 306.3
     - 34.33
     - 24.85
     - 0.7828
     - 15.14
     - 0
     - 1
   * - ss_0c_1v71_low
     - 977.4
     - 6.109
     - 0.01325
     - 0.03911
     - 12.4
     - 0
     - 182.7
     - 45.2
     - 22.11
     - 0.5871
     - 13.47
     - 0
     - 1
   * - ss_0c_1v89_low
     - 976.5
     - 6.103
     - 0.01129
     - 0.03691
     - 15.81
     - 0
     - 176.1
     - 46.74
     - 21.14
     - 0.3914
     - 12.31
     - 0
     - 1
   * - ss_0c_1v89_high
     - 979.5
     - 6.122
     - 0.01434
     - 0.06797
     - 13.06
     - 0
     - 315
     - 35.02
     - 45.79
     - 0.3914
     - 14.37
     - 0
     - 1
   * - ss_100c_1v71_low
     - 978.4
     - 6.115
     - 0.009258
     - 0.1074
     - 11.38
     - 0
     - 176.1
     - 43.82
     - 40.12
     - 0
     - 13.52
     - 0
     - 1
   * - ss_100c_1v89_low
     - 978.3
     - 6.115
     - 0.01147
     - 0.1042
     - 14.49
     - 0
     - 172.7
     - 45
     - 38.94
     - 0.1957
     - 13.01
     - 0
     - 1
   * - ss_100c_1v89_high
     - 982.2
     - 6.139
     - 0.01175
     - 0.04249
     - 12.53
     - 0
     - 315.5
     - 33.68
     - 16.44
     - 0.3914
     - 15.8
     - 0
     - 1
   * - ff_0c_1v71_low
     - 974.7
     - 6.092
     - 0.01185
     - 0.03301
     - 13.72
     - 0
     - 170.8
     - 46.61
     - 15.46
     - 0.3914
     - 11.76
     - 0
     - 1
   * - ff_0c_1v71_high
     - 978.3
     - 6.115
     - 0.01564
     - 0.04736
     - 11.39
     - 0
     - 305.5
     - 34.91
     - 44.42
     - 0.3914
     - 13.81
     - 0
     - 1
   * - ff_0c_1v89_high
     - 977.5
     - 6.11
     - 0.01432
     - 0.05925
     - 15.15
     - 0
     - 297.2
     - 36.1
     - 43.25
     - 0.1957
     - 13.36
     - 0
     - 1
   * - ff_100c_1v71_low
     - 976.1
     - 6.101
     - 0.005449
     - 0.08964
     - 15.54
     - 0
     - 166.8
     - 45.62
     - 30.92
     - 0.1957
     - 12.22
     - 0
     - 1
   * - ff_100c_1v71_high
     - 982
     - 6.137
     - 0.007092
     - 0.06448
     - 14.14
     - 0
     - 296.6
     - 34.21
     - 30.53
     - 0.5871
     - 14.64
     - 0
     - 1
   * - ff_100c_1v89_low
     - 977.2
     - 6.108
     - 0.006975
     - 0.0878
     - 21.55
     - 0
     - 162.6
     - 46.86
     - 29.94
     - 0.3914
     - 11.88
     - 0
     - 1
   * - ff_100c_1v89_high
     - 980.1
     - 6.126
     - 0.009163
     - 0.06711
     - 20.03
     - 0
     - 287.1
     - 35.25
     - 31.9
     - 0.7828
     - 14.21
     - 0
     - 1
   * - sf_0c_1v71_low
     - 979
     - 6.119
     - 0.0101
     - 0.0347
     - 12.69
     - 0
     - 178.8
     - 45
     - 20.94
     - 0.5871
     - 13.48
     - 0
     - 1
   * - sf_0c_1v71_high
     - 982.1
     - 6.138
     - 0.0123
     - 0.07922
     - 10.52
     - 0
     - 319.3
     - 33.65
     - 45.79
     - 0.5871
     - 15.31
     - 0
     - 1
   * - sf_0c_1v89_low
     - 978
     - 6.113
     - 0.009767
     - 0.0324
     - 16.18
     - 0
     - 173.9
     - 46.51
     - 19.96
     - 0.1957
     - 12.45
     - 0
     - 1
   * - sf_0c_1v89_high
     - 980.5
     - 6.128
     - 0.009528
     - 0.07307
     - 13.33
     - 0
     - 309.9
     - 34.85
     - 47.36
     - 0.3914
     - 14.53
     - 0
     - 1
   * - sf_100c_1v71_low
     - 977.7
     - 6.111
     - 0.008772
     - 0.1033
     - 11.69
     - 0
     - 175.2
     - 43.62
     - 38.75
     - 0.1957
     - 13.57
     - 0
     - 1
   * - sf_100c_1v71_high
     - 983.1
     - 6.144
     - 0.009855
     - 0.04517
     - 9.85
     - 0
     - 316.3
     - 32.57
     - 16.44
     - 0
     - 16.31
     - 0
     - 1
   * - sf_100c_1v89_low
     - 977.6
     - 6.11
     - 0.01142
     - 0.101
     - 14.99
     - 0
     - 171.9
     - 44.85
     - 37.57
     - 0.1957
     - 13.09
     - 0
     - 1
   * - sf_100c_1v89_high
     - 982.1
     - 6.138
     - 0.01189
     - 0.04749
     - 13.05
     - 0
     - 307.8
     - 33.6
     - 18.4
     - 0.3914
     - 15.79
     - 0
     - 1
   * - fs_0c_1v71_low
     - 975.6
     - 6.098
     - 0.01018
     - 0.03558
     - 13.46
     - 0
     - 175.7
     - 46.69
     - 17.03
     - 0.3914
     - 11.64
     - 0
     - 1
   * - fs_0c_1v71_high
     - 978.1
     - 6.113
     - 0.01428
     - 0.04069
     - 11.15
     - 0
     - 312.5
     - 35.02
     - 46.77
     - 0.5871
     - 13.61
     - 0
     - 1
   * - fs_0c_1v89_low
     - 975.7
     - 6.098
     - 0.01078
     - 0.03521
     - 17.09
     - 0
     - 168.1
     - 48.27
     - 16.24
     - 0.1957
     - 11.17
     - 0
     - 1
   * - fs_0c_1v89_high
     - 979.3
     - 6.121
     - 0.014
     - 0.04663
     - 14.55
     - 0
     - 302.7
     - 36.24
     - 45.4
     - 0
     - 13.23
     - 0
     - 1
   * - fs_100c_1v71_low
     - 978.2
     - 6.114
     - 0.002442
     - 0.08507
     - 14.9
     - 0
     - 158.6
     - 46.33
     - 32.29
     - 0.3914
     - 11.9
     - 0
     - 1
   * - fs_100c_1v71_high
     - 980.7
     - 6.129
     - 0.003831
     - 0.06927
     - 13.26
     - 0
     - 283.5
     - 34.8
     - 28.38
     - 0.5871
     - 13.99
     - 0
     - 1
   * - fs_100c_1v89_low
     - 976.4
     - 6.102
     - 0.003613
     - 0.08347
     - 20.05
     - 0
     - 158
     - 47.54
     - 31.51
     - 0.3914
     - 11.44
     - 0
     - 1
   * - fs_100c_1v89_high
     - 979
     - 6.119
     - 0.005129
     - 0.07293
     - 17.84
     - 0
     - 277.8
     - 35.83
     - 29.75
     - 0.7828
     - 13.6
     - 0
     - 1

