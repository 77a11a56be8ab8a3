Crossings
=========

``make crossings`` (``benches/crossings.py``) runs the short benches at every extreme of the
specification's range, every process of the kit (tt, ss, ff, sf, fs) at 1.62 V and 1.98 V,
-40 C and 110 C, with resistors and capacitors both low and both high, and at the typical corner.
It uses one thread a run and eight workers, and takes about ten minutes. Benches that reach the core
through puf_slice simulate its extraction. puf_bias, puf_rows and puf_latch are schematics.

The targets are the specification's limits, with the gain held to 65 mV (1.3 times its limit)
also with both references 30 mV high, the pair's Vds at least 50 mV above its Vdsat, and the
drop across the row and column switches at most 100 mV. The net conductance G of a side has a
budget at each point, the G at which A = (gm/G)(1 - exp(-G T / C)) with T = 80 ns still reaches
13, from the pair's gm and the side's C of the same operating point. A figure that misses is marked (miss). Each section is written by one run of the
generator and names its commit. The section before the repairs comes from an earlier version
of the generator, which held G to 3 uS and printed no gm, C or budget. Edit the generator, not
this file.

Before the repairs
------------------

Run of ``python3 benches/crossings.py --title "Before the repairs"`` on commit 3d81ce9, 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Point
     - 5 mV out (mV)
     - +30 mV refs (mV)
     - pair margin (mV)
     - switch drop (mV)
     - G (uS)
     - tail Vds (mV)
     - sense CM (mV)
     - wrong bits
     - load G (uS)
     - memory (uV)
   * - tt
     - 115.4
     - 114.8
     - 335.9
     - 187.5 (miss)
     - 1.389
     - 339.3
     - 1138
     - 0
     - 1.215
     - 2.246
   * - tt_1v62_m40c_low
     - 110.1
     - 105.7
     - 194.2
     - 101.7 (miss)
     - 2.413
     - 298.4
     - 828.5
     - 0
     - 1.388
     - 1.395
   * - tt_1v62_m40c_high
     - 126.2
     - 124.4
     - 290
     - 98.13
     - 1.614
     - 252.5
     - 846.1
     - 0
     - 1.163
     - 2.063
   * - tt_1v62_110c_low
     - 75.06
     - 70.69
     - 25.86 (miss)
     - 281.7 (miss)
     - 1.766
     - 403.4
     - 1088
     - 0
     - 1.391
     - 2.531
   * - tt_1v62_110c_high
     - 86.86
     - 85.46
     - 137.5
     - 279.7 (miss)
     - 1.277
     - 365.8
     - 1110
     - 0
     - 1.183
     - 3.583
   * - tt_1v98_m40c_low
     - 137.9
     - 137.2
     - 532.9
     - 117.6 (miss)
     - 1.803
     - 308.3
     - 1189
     - 0
     - 1.394
     - 1.358
   * - tt_1v98_m40c_high
     - 142.2
     - 141.9
     - 630.6
     - 114.6 (miss)
     - 1.359
     - 258.4
     - 1206
     - 0
     - 1.167
     - 0.7641
   * - tt_1v98_110c_low
     - 91.53
     - 91.06
     - 324.6
     - 301.8 (miss)
     - 1.567
     - 454
     - 1448
     - 0
     - 1.399
     - 2.343
   * - tt_1v98_110c_high
     - 94.01
     - 93.78
     - 470
     - 299.9 (miss)
     - 1.231
     - 379.1
     - 1470
     - 0
     - 1.188
     - 0.4673
   * - ss_1v62_m40c_low
     - 65.88
     - 57.31 (miss)
     - 92.71
     - 83.56
     - 4.084 (miss)
     - 311.1
     - 741.9
     - 0
     - 1.386
     - 1.262
   * - ss_1v62_m40c_high
     - 96.71
     - 92.65
     - 193.1
     - 78.08
     - 2.226
     - 266.7
     - 759.5
     - 0
     - 1.163
     - 2.104
   * - ss_1v62_110c_low
     - 59.38 (miss)
     - 54.33 (miss)
     - -40.55 (miss)
     - 261.2 (miss)
     - 1.882
     - 368.1
     - 1003
     - 0
     - 1.255
     - 2.557
   * - ss_1v62_110c_high
     - 73.7
     - 69.52
     - 27.44 (miss)
     - 258 (miss)
     - 1.277
     - 379.5
     - 1024
     - 0
     - 1.07
     - 3.662
   * - ss_1v98_m40c_low
     - 116.4
     - 115.1
     - 427
     - 98.52
     - 2.119
     - 329.5
     - 1102
     - 0
     - 1.393
     - 1.484
   * - ss_1v98_m40c_high
     - 124.4
     - 123.7
     - 533.1
     - 93.77
     - 1.548
     - 275.8
     - 1119
     - 0
     - 1.168
     - 2.161
   * - ss_1v98_110c_low
     - 84.14
     - 83.09
     - 189.9
     - 283.6 (miss)
     - 1.48
     - 486.9
     - 1362
     - 0
     - 1.263
     - 2.552
   * - ss_1v98_110c_high
     - 89.31
     - 88.88
     - 346.1
     - 281 (miss)
     - 1.133
     - 408.5
     - 1384
     - 0
     - 1.076
     - 3.523
   * - ff_1v62_m40c_low
     - 138.5
     - 136.6
     - 289.7
     - 120.1 (miss)
     - 1.888
     - 284.9
     - 914.4
     - 0
     - 1.393
     - 1.332
   * - ff_1v62_m40c_high
     - 146
     - 145.2
     - 379.9
     - 118.1 (miss)
     - 1.381
     - 240.3
     - 932
     - 0
     - 1.167
     - 1.881
   * - ff_1v62_110c_low
     - 79.84
     - 78.29
     - 124.2
     - 295.2 (miss)
     - 2.048
     - 406.9
     - 1174
     - 0
     - 1.833
     - 2.28
   * - ff_1v62_110c_high
     - 84.31
     - 83.86
     - 251
     - 293.8 (miss)
     - 1.612
     - 347.3
     - 1197
     - 0
     - 1.548
     - 3.117
   * - ff_1v98_m40c_low
     - 153.5
     - 153.2
     - 631.4
     - 134.9 (miss)
     - 1.667
     - 291.3
     - 1274
     - 0
     - 1.398
     - 0.1396
   * - ff_1v98_m40c_high
     - 155.3
     - 155.3
     - 722.6
     - 133.2 (miss)
     - 1.283
     - 244.5
     - 1292
     - 0
     - 1.171
     - 1.183
   * - ff_1v98_110c_low
     - 86.93
     - 86.73
     - 452.6
     - 312.1 (miss)
     - 1.966
     - 426.7
     - 1534
     - 0
     - 1.842
     - 0.1635
   * - ff_1v98_110c_high
     - 87.76
     - 87.68
     - 588.8
     - 310.6 (miss)
     - 1.589
     - 355.8
     - 1556
     - 0
     - 1.554
     - 1.487
   * - sf_1v62_m40c_low
     - 53.54 (miss)
     - 45.61 (miss)
     - 112.3
     - 31.43
     - 5.891 (miss)
     - 307
     - 687.6
     - 0
     - 1.391
     - 0.8462
   * - sf_1v62_m40c_high
     - 83.22
     - 78.43
     - 209.4
     - 25.67
     - 3.205 (miss)
     - 262.7
     - 705
     - 0
     - 1.166
     - 1.455
   * - sf_1v62_110c_low
     - 47.52 (miss)
     - 40.54 (miss)
     - 24.55 (miss)
     - 115.5 (miss)
     - 3.875 (miss)
     - 430
     - 947.9
     - 0
     - 1.224
     - 1.665
   * - sf_1v62_110c_high
     - 75.05
     - 72.34
     - 155.3
     - 108.2 (miss)
     - 1.867
     - 379.4
     - 970.1
     - 0
     - 1.042
     - 2.701
   * - sf_1v98_m40c_low
     - 105.2
     - 103.6
     - 463.9
     - 34.24
     - 2.852
     - 319
     - 1048
     - 0
     - 1.398
     - 0.2413
   * - sf_1v98_m40c_high
     - 113.7
     - 112.8
     - 563.7
     - 28.21
     - 2.121
     - 269.7
     - 1065
     - 0
     - 1.171
     - 1.007
   * - sf_1v98_110c_low
     - 85.29
     - 84.31
     - 347.1
     - 128.4 (miss)
     - 1.901
     - 465.9
     - 1308
     - 0
     - 1.231
     - 0.03213
   * - sf_1v98_110c_high
     - 90.99
     - 90.53
     - 496.7
     - 121.6 (miss)
     - 1.375
     - 391
     - 1330
     - 0
     - 1.047
     - 1.51
   * - fs_1v62_m40c_low
     - 136.3
     - 134.1
     - 159.8
     - 294.8 (miss)
     - 1.591
     - 283.6
     - 973.2
     - 0
     - 1.394
     - 1.802
   * - fs_1v62_m40c_high
     - 142
     - 141.2
     - 251.3
     - 295.1 (miss)
     - 1.229
     - 238.8
     - 991.2
     - 0
     - 1.171
     - 2.543
   * - fs_1v62_110c_low
     - 50.46 (miss)
     - 47.75 (miss)
     - 8.525 (miss)
     - 489 (miss)
     - 2.97
     - 369.5
     - 1240
     - 0
     - 2.808
     - 2.752
   * - fs_1v62_110c_high
     - 56.9 (miss)
     - 55.86 (miss)
     - 104.9
     - 487.3 (miss)
     - 2.463
     - 343.7
     - 1260
     - 0
     - 2.316
     - 3.892
   * - fs_1v98_m40c_low
     - 147.6
     - 147.3
     - 491.1
     - 316.3 (miss)
     - 1.542
     - 295.5
     - 1333
     - 0
     - 1.401
     - 1.69
   * - fs_1v98_m40c_high
     - 148.6
     - 148.6
     - 586.5
     - 316.4 (miss)
     - 1.212
     - 245.4
     - 1351
     - 0
     - 1.175
     - 2.358
   * - fs_1v98_110c_low
     - 60.5 (miss)
     - 60.2 (miss)
     - 285.6
     - 507.4 (miss)
     - 2.875
     - 435.8
     - 1595
     - 0
     - 2.825
     - 2.614
   * - fs_1v98_110c_high
     - 61.73 (miss)
     - 61.6 (miss)
     - 427.2
     - 506.2 (miss)
     - 2.437
     - 362.9
     - 1616
     - 0
     - 2.327
     - 3.541

Worst point of each figure against its target:

- 5 mV out (mV): 47.52 at sf_1v62_110c_low, at least 65, missed
- +30 mV refs (mV): 40.54 at sf_1v62_110c_low, at least 65, missed
- pair margin (mV): -40.55 at ss_1v62_110c_low, at least 50, missed
- switch drop (mV): 507.4 at fs_1v98_110c_low, at most 100, missed
- G (uS): 5.891 at sf_1v62_m40c_low, at most 3.0, missed
- wrong bits: 0 at tt, at most 0, met
- load G (uS): 1.042 at sf_1v62_110c_high, at least 0.5, met
- memory (uV): 3.892 at fs_1v62_110c_high, at most 100, met

Figures that miss their target or did not run: 56.

After the repairs
-----------------

Run of ``python3 benches/crossings.py --title "After the repairs"`` on commit 588773c, 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Point
     - 5 mV out (mV)
     - +30 mV refs (mV)
     - pair margin (mV)
     - switch drop (mV)
     - G (uS)
     - G budget (uS)
     - G / budget
     - gm (uS)
     - C (fF)
     - tail Vds (mV)
     - sense CM (mV)
     - wrong bits
     - load G (uS)
     - memory (uV)
   * - tt
     - 117.3
     - 116.9
     - 425
     - 187.8 (miss)
     - 1.368
     - 3.717
     - 0.3681
     - 54.34
     - 135.2
     - 253.2
     - 1138
     - 0
     - 1.215
     - 2.256
   * - tt_1v62_m40c_low
     - 117.2
     - 114.3
     - 249.9
     - 102.7 (miss)
     - 2.206
     - 5.02
     - 0.4394
     - 68.23
     - 128.2
     - 247
     - 830.9
     - 0
     - 1.388
     - 1.459
   * - tt_1v62_m40c_high
     - 126.4
     - 124.7
     - 294.9
     - 99.17
     - 1.59
     - 4.341
     - 0.3663
     - 60.68
     - 130.5
     - 249.4
     - 848.1
     - 0
     - 1.163
     - 2.126
   * - tt_1v62_110c_low
     - 88.32
     - 87.44
     - 196
     - 281.3 (miss)
     - 1.597
     - 2.827
     - 0.5647
     - 46.58
     - 145.4
     - 244.4
     - 1088
     - 0
     - 1.391
     - 2.584
   * - tt_1v62_110c_high
     - 90.83
     - 90.35
     - 258.7
     - 280.2 (miss)
     - 1.245
     - 2.344
     - 0.5313
     - 42.35
     - 147.5
     - 250.6
     - 1111
     - 0
     - 1.183
     - 3.581
   * - tt_1v98_m40c_low
     - 138.8
     - 138.2
     - 588.8
     - 118.7 (miss)
     - 1.768
     - 5.247
     - 0.3369
     - 70.73
     - 125.8
     - 255.8
     - 1191
     - 0
     - 1.394
     - 1.178
   * - tt_1v98_m40c_high
     - 141.7
     - 141.4
     - 634.5
     - 115.8 (miss)
     - 1.35
     - 4.52
     - 0.2986
     - 62.45
     - 127.9
     - 256.1
     - 1208
     - 0
     - 1.167
     - 0.7093
   * - tt_1v98_110c_low
     - 94.47
     - 94.35
     - 529
     - 301.5 (miss)
     - 1.549
     - 3.055
     - 0.507
     - 48.71
     - 144.7
     - 256.2
     - 1447
     - 0
     - 1.399
     - 0.4944
   * - tt_1v98_110c_high
     - 95.17
     - 95.09
     - 594
     - 300.4 (miss)
     - 1.225
     - 2.511
     - 0.4879
     - 43.79
     - 146.8
     - 259.3
     - 1471
     - 0
     - 1.188
     - 0.625
   * - ss_1v62_m40c_low
     - 85.13
     - 79.81
     - 169.1
     - 84.35
     - 3.092
     - 4.453
     - 0.6943
     - 61.95
     - 130.8
     - 242.3
     - 744.5
     - 0
     - 1.386
     - 1.438
   * - ss_1v62_m40c_high
     - 99.93
     - 96.53
     - 216.5
     - 78.87
     - 2.105
     - 3.863
     - 0.5449
     - 55.77
     - 133.9
     - 246.6
     - 761.7
     - 0
     - 1.163
     - 2.188
   * - ss_1v62_110c_low
     - 79.56
     - 77.59
     - 107.5
     - 260.9 (miss)
     - 1.544
     - 2.269
     - 0.6803
     - 41.2
     - 144.2
     - 236.8
     - 1002
     - 0
     - 1.255
     - 2.686
   * - ss_1v62_110c_high
     - 84.86
     - 83.87
     - 172.3
     - 258.6 (miss)
     - 1.164
     - 1.903
     - 0.6115
     - 38.28
     - 146.5
     - 246.2
     - 1025
     - 0
     - 1.07
     - 3.761
   * - ss_1v98_m40c_low
     - 119.4
     - 118.5
     - 506.8
     - 99.51
     - 2.023
     - 4.783
     - 0.4229
     - 65.49
     - 128.2
     - 254.9
     - 1104
     - 0
     - 1.393
     - 1.549
   * - ss_1v98_m40c_high
     - 124.5
     - 123.9
     - 555.7
     - 94.73
     - 1.524
     - 4.112
     - 0.3706
     - 58.18
     - 131
     - 255.8
     - 1122
     - 0
     - 1.168
     - 2.24
   * - ss_1v98_110c_low
     - 89.8
     - 89.55
     - 435.2
     - 283.6 (miss)
     - 1.434
     - 2.611
     - 0.5493
     - 44.22
     - 143.2
     - 253.8
     - 1362
     - 0
     - 1.263
     - 1.776
   * - ss_1v98_110c_high
     - 91.51
     - 91.32
     - 503.7
     - 281.6 (miss)
     - 1.122
     - 2.138
     - 0.5249
     - 40.22
     - 145.6
     - 257.9
     - 1385
     - 0
     - 1.076
     - 0.7182
   * - ff_1v62_m40c_low
     - 140.5
     - 139.1
     - 327.9
     - 121.2 (miss)
     - 1.833
     - 5.516
     - 0.3323
     - 73.95
     - 126.4
     - 249.5
     - 916.6
     - 0
     - 1.393
     - 1.367
   * - ff_1v62_m40c_high
     - 145.2
     - 144.4
     - 370.7
     - 119.3 (miss)
     - 1.375
     - 4.759
     - 0.2889
     - 65.21
     - 128.2
     - 250.8
     - 934
     - 0
     - 1.167
     - 1.947
   * - ff_1v62_110c_low
     - 85.03
     - 84.69
     - 287.3
     - 294.2 (miss)
     - 1.984
     - 3.269
     - 0.6069
     - 51.29
     - 148.3
     - 248.8
     - 1173
     - 0
     - 1.833
     - 2.109
   * - ff_1v62_110c_high
     - 85.82
     - 85.62
     - 347.9
     - 293.9 (miss)
     - 1.599
     - 2.698
     - 0.5928
     - 45.96
     - 149.9
     - 253.3
     - 1197
     - 0
     - 1.548
     - 2.229
   * - ff_1v98_m40c_low
     - 153.4
     - 153.2
     - 669
     - 136.1 (miss)
     - 1.652
     - 5.681
     - 0.2907
     - 75.83
     - 124.7
     - 256
     - 1277
     - 0
     - 1.398
     - 0.5917
   * - ff_1v98_m40c_high
     - 154.5
     - 154.5
     - 712.4
     - 134.4 (miss)
     - 1.278
     - 4.889
     - 0.2615
     - 66.58
     - 126.6
     - 256
     - 1294
     - 0
     - 1.171
     - 1.073
   * - ff_1v98_110c_low
     - 88.47
     - 88.46
     - 624.4
     - 311.2 (miss)
     - 1.957
     - 3.434
     - 0.57
     - 52.88
     - 147.8
     - 257.8
     - 1532
     - 0
     - 1.842
     - 0.6548
   * - ff_1v98_110c_high
     - 88.38
     - 88.39
     - 686.5
     - 310.8 (miss)
     - 1.586
     - 2.822
     - 0.5618
     - 47.08
     - 149.4
     - 260.3
     - 1556
     - 0
     - 1.554
     - 0.7804
   * - sf_1v62_m40c_low
     - 70.37
     - 64.45 (miss)
     - 177.7
     - 31.39
     - 4.459
     - 4.934
     - 0.9038
     - 67.48
     - 131.3
     - 248.3
     - 690.3
     - 0
     - 1.391
     - 0.9755
   * - sf_1v62_m40c_high
     - 85.64
     - 81.35
     - 224.6
     - 25.66
     - 3.066
     - 4.261
     - 0.7194
     - 60.26
     - 135.5
     - 251.3
     - 707.5
     - 0
     - 1.166
     - 1.527
   * - sf_1v62_110c_low
     - 76.34
     - 74.28
     - 218.2
     - 115.6 (miss)
     - 2.223
     - 2.831
     - 0.7852
     - 47.27
     - 150.2
     - 249.4
     - 948.2
     - 0
     - 1.224
     - 1.495
   * - sf_1v62_110c_high
     - 82.97
     - 81.84
     - 286.8
     - 108.7 (miss)
     - 1.582
     - 2.314
     - 0.6836
     - 42.85
     - 152.9
     - 255
     - 971.7
     - 0
     - 1.042
     - 0.9286
   * - sf_1v98_m40c_low
     - 108.3
     - 107
     - 529.8
     - 34.24
     - 2.709
     - 5.23
     - 0.518
     - 70.87
     - 130.7
     - 258.2
     - 1050
     - 0
     - 1.398
     - 0.5359
   * - sf_1v98_m40c_high
     - 113.4
     - 112.5
     - 578.3
     - 28.23
     - 2.093
     - 4.474
     - 0.4677
     - 62.56
     - 134.7
     - 258.7
     - 1068
     - 0
     - 1.171
     - 0.8719
   * - sf_1v98_110c_low
     - 90.47
     - 90.03
     - 560
     - 128.5 (miss)
     - 1.742
     - 3.058
     - 0.5698
     - 49.25
     - 148.7
     - 260
     - 1308
     - 0
     - 1.231
     - 0.6313
   * - sf_1v98_110c_high
     - 92.66
     - 92.38
     - 629.6
     - 122.1 (miss)
     - 1.325
     - 2.487
     - 0.5327
     - 44.19
     - 151.2
     - 263.1
     - 1332
     - 0
     - 1.047
     - 0.7436
   * - fs_1v62_m40c_low
     - 138.8
     - 137.5
     - 205.4
     - 296 (miss)
     - 1.57
     - 4.938
     - 0.318
     - 67.05
     - 125.2
     - 241.2
     - 975
     - 0
     - 1.394
     - 1.837
   * - fs_1v62_m40c_high
     - 141.4
     - 140.6
     - 246.7
     - 296.2 (miss)
     - 1.228
     - 4.292
     - 0.2861
     - 59.82
     - 127.2
     - 244.3
     - 992.6
     - 0
     - 1.171
     - 2.582
   * - fs_1v62_110c_low
     - 58.7 (miss)
     - 58.03 (miss)
     - 142.6
     - 482.9 (miss)
     - 2.883
     - 2.559
     - 1.127 (miss)
     - 45.29
     - 154.4
     - 236.8
     - 1230
     - 0
     - 2.808
     - 2.808
   * - fs_1v62_110c_high
     - 60.1 (miss)
     - 59.73 (miss)
     - 202.9
     - 482.9 (miss)
     - 2.439
     - 2.119
     - 1.151 (miss)
     - 41.49
     - 155.4
     - 244.7
     - 1254
     - 0
     - 2.316
     - 3.935
   * - fs_1v98_m40c_low
     - 147.7
     - 147.6
     - 537.4
     - 317.5 (miss)
     - 1.537
     - 5.191
     - 0.2962
     - 69.98
     - 124.7
     - 251.6
     - 1335
     - 0
     - 1.401
     - 1.732
   * - fs_1v98_m40c_high
     - 148.1
     - 148.1
     - 580.7
     - 317.5 (miss)
     - 1.211
     - 4.479
     - 0.2704
     - 61.89
     - 126.7
     - 252
     - 1352
     - 0
     - 1.175
     - 2.441
   * - fs_1v98_110c_low
     - 62.88 (miss)
     - 62.82 (miss)
     - 468.3
     - 502.8 (miss)
     - 2.862
     - 2.863
     - 0.9997
     - 48.05
     - 153.7
     - 253
     - 1587
     - 0
     - 2.825
     - 2.081
   * - fs_1v98_110c_high
     - 63.05 (miss)
     - 63.01 (miss)
     - 532.6
     - 503 (miss)
     - 2.43
     - 2.335
     - 1.04 (miss)
     - 43.32
     - 154.8
     - 256.4
     - 1611
     - 0
     - 2.327
     - 1.32

Worst point of each figure against its target:

- 5 mV out (mV): 58.7 at fs_1v62_110c_low, at least 65, missed
- +30 mV refs (mV): 58.03 at fs_1v62_110c_low, at least 65, missed
- pair margin (mV): 107.5 at ss_1v62_110c_low, at least 50, met
- switch drop (mV): 503 at fs_1v98_110c_high, at most 100, missed
- G / budget: 1.151 at fs_1v62_110c_high, at most 1.0, missed
- wrong bits: 0 at tt, at most 0, met
- load G (uS): 1.042 at sf_1v62_110c_high, at least 0.5, met
- memory (uV): 3.935 at fs_1v62_110c_high, at most 100, met

Figures that miss their target or did not run: 44.

After the bias margins
----------------------

Run of ``python3 benches/crossings.py --title "After the bias margins"`` on commit 883e522 with uncommitted changes to ip, benches or signoff, 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Point
     - 5 mV out (mV)
     - +30 mV refs (mV)
     - pair margin (mV)
     - switch drop (mV)
     - G (uS)
     - G budget (uS)
     - G / budget
     - gm (uS)
     - C (fF)
     - tail Vds (mV)
     - sense CM (mV)
     - bias margin (mV)
     - bias device
     - wrong bits
     - load G (uS)
     - memory (uV)
   * - tt
     - 117.2
     - 116.7
     - 408.7
     - 186.9 (miss)
     - 1.376
     - 3.725
     - 0.3694
     - 54.42
     - 135.1
     - 267.5
     - 1136
     - 130.1
     - xmts
     - 0
     - 1.215
     - 2.276
   * - tt_1v62_m40c_low
     - 115.7
     - 112.5
     - 237.2
     - 102.3 (miss)
     - 2.254
     - 5.02
     - 0.449
     - 68.24
     - 128.2
     - 258.1
     - 829.7
     - 136.8
     - xmts
     - 0
     - 1.388
     - 1.452
   * - tt_1v62_m40c_high
     - 125.5
     - 123.7
     - 282.3
     - 98.72
     - 1.615
     - 4.346
     - 0.3716
     - 60.72
     - 130.5
     - 260.7
     - 847
     - 153.3
     - xmts
     - 0
     - 1.163
     - 2.121
   * - tt_1v62_110c_low
     - 87.77
     - 86.67
     - 174.4
     - 279.7 (miss)
     - 1.612
     - 2.822
     - 0.5714
     - 46.51
     - 145.2
     - 262
     - 1085
     - 88.01
     - xmts
     - 0
     - 1.391
     - 2.588
   * - tt_1v62_110c_high
     - 90.67
     - 90.07
     - 237.4
     - 278.8 (miss)
     - 1.252
     - 2.347
     - 0.5337
     - 42.35
     - 147.3
     - 268.9
     - 1109
     - 114.7
     - xmts
     - 0
     - 1.183
     - 3.6
   * - tt_1v98_m40c_low
     - 138.6
     - 138
     - 575.7
     - 118.2 (miss)
     - 1.781
     - 5.259
     - 0.3386
     - 70.86
     - 125.7
     - 267.4
     - 1190
     - 145.9
     - xmts
     - 0
     - 1.394
     - 1.29
   * - tt_1v98_m40c_high
     - 141.6
     - 141.3
     - 621.6
     - 115.3 (miss)
     - 1.357
     - 4.531
     - 0.2995
     - 62.59
     - 127.9
     - 267.7
     - 1207
     - 160.3
     - xmts
     - 0
     - 1.167
     - 1.137
   * - tt_1v98_110c_low
     - 94.61
     - 94.44
     - 506.8
     - 300 (miss)
     - 1.555
     - 3.068
     - 0.5067
     - 48.82
     - 144.5
     - 275
     - 1445
     - 100.8
     - xmts
     - 0
     - 1.399
     - 0.38
   * - tt_1v98_110c_high
     - 95.43
     - 95.33
     - 572.2
     - 299 (miss)
     - 1.228
     - 2.524
     - 0.4867
     - 43.89
     - 146.7
     - 278.3
     - 1469
     - 123.9
     - xmts
     - 0
     - 1.188
     - 0.6595
   * - ss_1v62_m40c_low
     - 82.2
     - 76.37
     - 155.4
     - 84.03
     - 3.228
     - 4.439
     - 0.7273
     - 61.78
     - 130.7
     - 253.8
     - 743.4
     - 125.8
     - xmtail
     - 0
     - 1.386
     - 1.413
   * - ss_1v62_m40c_high
     - 98.04
     - 94.29
     - 202.6
     - 78.53
     - 2.171
     - 3.858
     - 0.5627
     - 55.71
     - 133.8
     - 258.7
     - 760.6
     - 147.9
     - xmts
     - 0
     - 1.163
     - 2.165
   * - ss_1v62_110c_low
     - 77.98
     - 75.5
     - 85.74
     - 259.4 (miss)
     - 1.578
     - 2.235
     - 0.7061
     - 40.87
     - 144.1
     - 253.8
     - 999.5
     - 74.99
     - xmts
     - 0
     - 1.255
     - 2.673
   * - ss_1v62_110c_high
     - 84.15
     - 82.92
     - 149.8
     - 257.4 (miss)
     - 1.177
     - 1.889
     - 0.6229
     - 38.14
     - 146.4
     - 265.1
     - 1023
     - 106.7
     - xmts
     - 0
     - 1.07
     - 3.812
   * - ss_1v98_m40c_low
     - 118.9
     - 117.9
     - 492.4
     - 99.11
     - 2.045
     - 4.79
     - 0.4269
     - 65.57
     - 128.2
     - 267.4
     - 1103
     - 142
     - xmts
     - 0
     - 1.393
     - 1.546
   * - ss_1v98_m40c_high
     - 124.2
     - 123.6
     - 541.4
     - 94.31
     - 1.538
     - 4.12
     - 0.3732
     - 58.27
     - 131
     - 268.5
     - 1120
     - 157.6
     - xmts
     - 0
     - 1.168
     - 2.244
   * - ss_1v98_110c_low
     - 89.75
     - 89.43
     - 411.8
     - 282.2 (miss)
     - 1.442
     - 2.617
     - 0.5509
     - 44.25
     - 143
     - 273.3
     - 1359
     - 94.22
     - xmts
     - 0
     - 1.263
     - 2.172
   * - ss_1v98_110c_high
     - 91.59
     - 91.33
     - 480.4
     - 280.3 (miss)
     - 1.127
     - 2.145
     - 0.5252
     - 40.25
     - 145.4
     - 278
     - 1383
     - 119.5
     - xmts
     - 0
     - 1.076
     - 1.512
   * - ff_1v62_m40c_low
     - 139.8
     - 138.2
     - 315.8
     - 120.7 (miss)
     - 1.854
     - 5.524
     - 0.3356
     - 74.06
     - 126.3
     - 260.2
     - 915.3
     - 142.6
     - xmts
     - 0
     - 1.393
     - 1.367
   * - ff_1v62_m40c_high
     - 144.9
     - 144.1
     - 358.9
     - 118.8 (miss)
     - 1.386
     - 4.769
     - 0.2906
     - 65.33
     - 128.1
     - 261.5
     - 932.9
     - 157.4
     - xmts
     - 0
     - 1.167
     - 1.949
   * - ff_1v62_110c_low
     - 84.96
     - 84.52
     - 265.6
     - 292.4 (miss)
     - 1.994
     - 3.281
     - 0.6077
     - 51.38
     - 148.1
     - 266.7
     - 1170
     - 97.16
     - xmts
     - 0
     - 1.833
     - 2.21
   * - ff_1v62_110c_high
     - 85.94
     - 85.68
     - 327.1
     - 292.3 (miss)
     - 1.604
     - 2.712
     - 0.5913
     - 46.07
     - 149.7
     - 271.1
     - 1194
     - 120.9
     - xmts
     - 0
     - 1.548
     - 2.679
   * - ff_1v98_m40c_low
     - 153.4
     - 153.2
     - 656.6
     - 135.5 (miss)
     - 1.659
     - 5.697
     - 0.2912
     - 76.02
     - 124.6
     - 267.1
     - 1275
     - 149.3
     - xmts
     - 0
     - 1.398
     - 0.4729
   * - ff_1v98_m40c_high
     - 154.7
     - 154.7
     - 700.4
     - 133.9 (miss)
     - 1.283
     - 4.904
     - 0.2615
     - 66.76
     - 126.5
     - 266.9
     - 1293
     - 162.7
     - xmts
     - 0
     - 1.171
     - 1.037
   * - ff_1v98_110c_low
     - 88.71
     - 88.67
     - 602.7
     - 309.6 (miss)
     - 1.962
     - 3.454
     - 0.568
     - 53.06
     - 147.6
     - 276.1
     - 1529
     - 106.4
     - xmts
     - 0
     - 1.842
     - 0.6838
   * - ff_1v98_110c_high
     - 88.69
     - 88.67
     - 665.8
     - 309.3 (miss)
     - 1.588
     - 2.842
     - 0.5589
     - 47.24
     - 149.2
     - 278.4
     - 1554
     - 128
     - xmts
     - 0
     - 1.554
     - 0.8141
   * - sf_1v62_m40c_low
     - 67.52
     - 61.2 (miss)
     - 165.1
     - 31.41
     - 4.668
     - 4.925
     - 0.9478
     - 67.37
     - 131.1
     - 258.9
     - 689.2
     - 109.8
     - xmtail
     - 0
     - 1.391
     - 0.9507
   * - sf_1v62_m40c_high
     - 83.62
     - 78.97
     - 211.9
     - 25.67
     - 3.169
     - 4.261
     - 0.7436
     - 60.25
     - 135.3
     - 262.1
     - 706.5
     - 154.7
     - xmts
     - 0
     - 1.166
     - 1.502
   * - sf_1v62_110c_low
     - 74.63
     - 72.28
     - 196.8
     - 115 (miss)
     - 2.311
     - 2.826
     - 0.8179
     - 47.2
     - 150.1
     - 266.6
     - 946
     - 92.96
     - xmts
     - 0
     - 1.224
     - 1.713
   * - sf_1v62_110c_high
     - 82.11
     - 80.83
     - 265.8
     - 108.2 (miss)
     - 1.622
     - 2.315
     - 0.7009
     - 42.84
     - 152.8
     - 272.8
     - 969.7
     - 118.9
     - xmts
     - 0
     - 1.042
     - 1.527
   * - sf_1v98_m40c_low
     - 107.7
     - 106.4
     - 516.6
     - 34.26
     - 2.739
     - 5.24
     - 0.5226
     - 70.99
     - 130.6
     - 269.4
     - 1049
     - 147.9
     - xmts
     - 0
     - 1.398
     - 0.5133
   * - sf_1v98_m40c_high
     - 113.1
     - 112.2
     - 565.2
     - 28.24
     - 2.112
     - 4.486
     - 0.4709
     - 62.67
     - 134.6
     - 270
     - 1066
     - 162.5
     - xmts
     - 0
     - 1.171
     - 0.881
   * - sf_1v98_110c_low
     - 90.16
     - 89.67
     - 538
     - 127.8 (miss)
     - 1.766
     - 3.07
     - 0.5753
     - 49.35
     - 148.5
     - 278.3
     - 1306
     - 104.5
     - xmts
     - 0
     - 1.231
     - 0.6583
   * - sf_1v98_110c_high
     - 92.56
     - 92.24
     - 608.3
     - 121.4 (miss)
     - 1.339
     - 2.498
     - 0.5359
     - 44.28
     - 151.1
     - 281.5
     - 1330
     - 127.5
     - xmts
     - 0
     - 1.047
     - 0.7767
   * - fs_1v62_m40c_low
     - 138.4
     - 136.9
     - 192.4
     - 295.1 (miss)
     - 1.577
     - 4.937
     - 0.3194
     - 67.02
     - 125
     - 252.5
     - 973.5
     - 131.3
     - xmts
     - 0
     - 1.394
     - 1.837
   * - fs_1v62_m40c_high
     - 141.3
     - 140.4
     - 233.7
     - 295.4 (miss)
     - 1.231
     - 4.296
     - 0.2866
     - 59.85
     - 127.1
     - 255.9
     - 991.2
     - 148.6
     - xmts
     - 0
     - 1.171
     - 2.583
   * - fs_1v62_110c_low
     - 58.34 (miss)
     - 57.41 (miss)
     - 116.6
     - 479.4 (miss)
     - 2.891
     - 2.552
     - 1.133 (miss)
     - 45.17
     - 154
     - 255.7
     - 1225
     - 68.35
     - xmin_ref
     - 0
     - 2.808
     - 2.816
   * - fs_1v62_110c_high
     - 60.11 (miss)
     - 59.62 (miss)
     - 177.5
     - 479.9 (miss)
     - 2.438
     - 2.128
     - 1.146 (miss)
     - 41.53
     - 155.2
     - 264.7
     - 1249
     - 72.29
     - xmin_ref
     - 0
     - 2.316
     - 3.946
   * - fs_1v98_m40c_low
     - 148
     - 147.8
     - 523.9
     - 316.6 (miss)
     - 1.54
     - 5.205
     - 0.2959
     - 70.14
     - 124.5
     - 263.7
     - 1333
     - 142.2
     - xmts
     - 0
     - 1.401
     - 1.732
   * - fs_1v98_m40c_high
     - 148.5
     - 148.4
     - 567.4
     - 316.6 (miss)
     - 1.213
     - 4.493
     - 0.2699
     - 62.03
     - 126.6
     - 264.1
     - 1351
     - 156.7
     - xmts
     - 0
     - 1.175
     - 2.442
   * - fs_1v98_110c_low
     - 63.03 (miss)
     - 62.93 (miss)
     - 444.4
     - 500.7 (miss)
     - 2.862
     - 2.88
     - 0.9937
     - 48.18
     - 153.5
     - 272.6
     - 1584
     - 63.56
     - xmin_ref
     - 0
     - 2.825
     - 2.381
   * - fs_1v98_110c_high
     - 63.25 (miss)
     - 63.18 (miss)
     - 509.4
     - 501.1 (miss)
     - 2.427
     - 2.352
     - 1.032 (miss)
     - 43.44
     - 154.7
     - 276.2
     - 1608
     - 68.11
     - xmin_ref
     - 0
     - 2.327
     - 2.185

Worst point of each figure against its target:

- 5 mV out (mV): 58.34 at fs_1v62_110c_low, at least 65, missed
- +30 mV refs (mV): 57.41 at fs_1v62_110c_low, at least 65, missed
- pair margin (mV): 85.74 at ss_1v62_110c_low, at least 50, met
- switch drop (mV): 501.1 at fs_1v98_110c_high, at most 100, missed
- G / budget: 1.146 at fs_1v62_110c_high, at most 1.0, missed
- bias margin (mV): 63.56 at fs_1v98_110c_low, at least 50, met
- wrong bits: 0 at tt, at most 0, met
- load G (uS): 1.042 at sf_1v62_110c_high, at least 0.5, met
- memory (uV): 3.946 at fs_1v62_110c_high, at most 100, met

Figures that miss their target or did not run: 44.

After the power-down
--------------------

Run of ``python3 benches/crossings.py --title "After the power-down"`` on commit ef5664b with uncommitted changes to ip, benches or signoff, 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Point
     - 5 mV out (mV)
     - +30 mV refs (mV)
     - pair margin (mV)
     - switch drop (mV)
     - G (uS)
     - G budget (uS)
     - G / budget
     - gm (uS)
     - C (fF)
     - tail Vds (mV)
     - sense CM (mV)
     - bias margin (mV)
     - bias device
     - wrong bits
     - load G (uS)
     - memory (uV)
   * - tt
     - 117.2
     - 116.7
     - 408.8
     - 186.8 (miss)
     - 1.376
     - 3.725
     - 0.3694
     - 54.42
     - 135.1
     - 267.5
     - 1136
     - 130.1
     - xmts
     - 0
     - 1.215
     - 2.276
   * - tt_1v62_m40c_low
     - 115.7
     - 112.5
     - 237.3
     - 102.2 (miss)
     - 2.254
     - 5.02
     - 0.449
     - 68.24
     - 128.2
     - 258.1
     - 829.7
     - 136.8
     - xmts
     - 0
     - 1.388
     - 1.452
   * - tt_1v62_m40c_high
     - 125.5
     - 123.7
     - 282.4
     - 98.6
     - 1.615
     - 4.346
     - 0.3716
     - 60.72
     - 130.5
     - 260.7
     - 847
     - 153.3
     - xmts
     - 0
     - 1.163
     - 2.121
   * - tt_1v62_110c_low
     - 87.77
     - 86.67
     - 174.4
     - 279.6 (miss)
     - 1.612
     - 2.822
     - 0.5714
     - 46.51
     - 145.2
     - 262
     - 1085
     - 88.01
     - xmts
     - 0
     - 1.391
     - 2.586
   * - tt_1v62_110c_high
     - 90.67
     - 90.07
     - 237.4
     - 278.7 (miss)
     - 1.252
     - 2.346
     - 0.5337
     - 42.34
     - 147.3
     - 268.9
     - 1109
     - 114.7
     - xmts
     - 0
     - 1.183
     - 3.603
   * - tt_1v98_m40c_low
     - 138.6
     - 138
     - 575.8
     - 118.1 (miss)
     - 1.781
     - 5.259
     - 0.3386
     - 70.86
     - 125.7
     - 267.4
     - 1190
     - 145.9
     - xmts
     - 0
     - 1.394
     - 1.29
   * - tt_1v98_m40c_high
     - 141.6
     - 141.3
     - 621.7
     - 115.1 (miss)
     - 1.357
     - 4.531
     - 0.2995
     - 62.59
     - 127.9
     - 267.7
     - 1207
     - 160.3
     - xmts
     - 0
     - 1.167
     - 1.137
   * - tt_1v98_110c_low
     - 94.61
     - 94.44
     - 506.8
     - 299.9 (miss)
     - 1.555
     - 3.068
     - 0.5067
     - 48.82
     - 144.5
     - 275
     - 1445
     - 100.8
     - xmts
     - 0
     - 1.399
     - 0.3774
   * - tt_1v98_110c_high
     - 95.43
     - 95.33
     - 572.3
     - 298.9 (miss)
     - 1.228
     - 2.524
     - 0.4867
     - 43.89
     - 146.7
     - 278.2
     - 1469
     - 123.9
     - xmts
     - 0
     - 1.188
     - 0.6072
   * - ss_1v62_m40c_low
     - 82.2
     - 76.37
     - 155.5
     - 83.99
     - 3.228
     - 4.439
     - 0.7273
     - 61.78
     - 130.7
     - 253.8
     - 743.4
     - 125.9
     - xmtail
     - 0
     - 1.386
     - 1.413
   * - ss_1v62_m40c_high
     - 98.04
     - 94.29
     - 202.7
     - 78.47
     - 2.171
     - 3.858
     - 0.5627
     - 55.71
     - 133.8
     - 258.7
     - 760.6
     - 147.9
     - xmts
     - 0
     - 1.163
     - 2.165
   * - ss_1v62_110c_low
     - 77.98
     - 75.5
     - 85.75
     - 259.3 (miss)
     - 1.578
     - 2.235
     - 0.7061
     - 40.87
     - 144.1
     - 253.8
     - 999.5
     - 74.98
     - xmts
     - 0
     - 1.255
     - 2.673
   * - ss_1v62_110c_high
     - 84.16
     - 82.92
     - 149.8
     - 257.2 (miss)
     - 1.177
     - 1.889
     - 0.6229
     - 38.14
     - 146.4
     - 265.1
     - 1023
     - 106.7
     - xmts
     - 0
     - 1.07
     - 3.812
   * - ss_1v98_m40c_low
     - 118.9
     - 117.9
     - 492.5
     - 99.02
     - 2.045
     - 4.79
     - 0.4269
     - 65.57
     - 128.2
     - 267.4
     - 1103
     - 142
     - xmts
     - 0
     - 1.393
     - 1.548
   * - ss_1v98_m40c_high
     - 124.2
     - 123.6
     - 541.5
     - 94.2
     - 1.538
     - 4.12
     - 0.3733
     - 58.27
     - 131
     - 268.5
     - 1120
     - 157.6
     - xmts
     - 0
     - 1.168
     - 2.244
   * - ss_1v98_110c_low
     - 89.75
     - 89.43
     - 411.8
     - 282.1 (miss)
     - 1.442
     - 2.617
     - 0.5509
     - 44.25
     - 143
     - 273.3
     - 1359
     - 94.22
     - xmts
     - 0
     - 1.263
     - 2.172
   * - ss_1v98_110c_high
     - 91.61
     - 91.33
     - 480.4
     - 280.2 (miss)
     - 1.127
     - 2.145
     - 0.5253
     - 40.25
     - 145.4
     - 278
     - 1383
     - 119.5
     - xmts
     - 0
     - 1.076
     - 1.512
   * - ff_1v62_m40c_low
     - 139.8
     - 138.2
     - 315.8
     - 120.6 (miss)
     - 1.854
     - 5.524
     - 0.3356
     - 74.06
     - 126.3
     - 260.2
     - 915.3
     - 142.6
     - xmts
     - 0
     - 1.393
     - 1.367
   * - ff_1v62_m40c_high
     - 144.9
     - 144.1
     - 358.9
     - 118.6 (miss)
     - 1.386
     - 4.769
     - 0.2906
     - 65.33
     - 128.1
     - 261.5
     - 932.9
     - 157.4
     - xmts
     - 0
     - 1.167
     - 1.95
   * - ff_1v62_110c_low
     - 84.96
     - 84.52
     - 265.7
     - 292.3 (miss)
     - 1.994
     - 3.281
     - 0.6077
     - 51.38
     - 148.1
     - 266.7
     - 1170
     - 97.15
     - xmts
     - 0
     - 1.833
     - 2.207
   * - ff_1v62_110c_high
     - 85.93
     - 85.68
     - 327.1
     - 292.2 (miss)
     - 1.604
     - 2.712
     - 0.5913
     - 46.07
     - 149.7
     - 271.1
     - 1194
     - 120.9
     - xmts
     - 0
     - 1.548
     - 2.679
   * - ff_1v98_m40c_low
     - 153.4
     - 153.2
     - 656.7
     - 135.3 (miss)
     - 1.659
     - 5.697
     - 0.2912
     - 76.02
     - 124.6
     - 267.1
     - 1275
     - 149.3
     - xmts
     - 0
     - 1.398
     - 0.4713
   * - ff_1v98_m40c_high
     - 154.7
     - 154.7
     - 700.4
     - 133.7 (miss)
     - 1.283
     - 4.904
     - 0.2615
     - 66.76
     - 126.5
     - 266.9
     - 1293
     - 162.7
     - xmts
     - 0
     - 1.171
     - 1.033
   * - ff_1v98_110c_low
     - 88.71
     - 88.67
     - 602.8
     - 309.5 (miss)
     - 1.962
     - 3.454
     - 0.568
     - 53.06
     - 147.6
     - 276.1
     - 1530
     - 106.4
     - xmts
     - 0
     - 1.842
     - 0.681
   * - ff_1v98_110c_high
     - 88.69
     - 88.67
     - 665.8
     - 309.2 (miss)
     - 1.588
     - 2.841
     - 0.5589
     - 47.24
     - 149.2
     - 278.4
     - 1554
     - 127.9
     - xmts
     - 0
     - 1.554
     - 0.8113
   * - sf_1v62_m40c_low
     - 67.52
     - 61.2 (miss)
     - 165.1
     - 31.41
     - 4.668
     - 4.925
     - 0.9478
     - 67.37
     - 131.1
     - 258.9
     - 689.2
     - 109.9
     - xmtail
     - 0
     - 1.391
     - 0.9507
   * - sf_1v62_m40c_high
     - 83.62
     - 78.97
     - 212
     - 25.66
     - 3.169
     - 4.261
     - 0.7436
     - 60.25
     - 135.3
     - 262.1
     - 706.5
     - 154.7
     - xmts
     - 0
     - 1.166
     - 1.502
   * - sf_1v62_110c_low
     - 74.63
     - 72.28
     - 196.9
     - 115 (miss)
     - 2.311
     - 2.826
     - 0.8179
     - 47.2
     - 150.1
     - 266.6
     - 946
     - 92.95
     - xmts
     - 0
     - 1.224
     - 1.713
   * - sf_1v62_110c_high
     - 82.12
     - 80.83
     - 265.9
     - 108.1 (miss)
     - 1.622
     - 2.315
     - 0.7009
     - 42.84
     - 152.8
     - 272.8
     - 969.7
     - 118.9
     - xmts
     - 0
     - 1.042
     - 1.527
   * - sf_1v98_m40c_low
     - 107.7
     - 106.4
     - 516.7
     - 34.24
     - 2.739
     - 5.24
     - 0.5226
     - 70.99
     - 130.6
     - 269.4
     - 1049
     - 147.9
     - xmts
     - 0
     - 1.398
     - 0.5133
   * - sf_1v98_m40c_high
     - 113.1
     - 112.2
     - 565.3
     - 28.22
     - 2.112
     - 4.486
     - 0.4709
     - 62.67
     - 134.6
     - 270
     - 1066
     - 162.5
     - xmts
     - 0
     - 1.171
     - 0.881
   * - sf_1v98_110c_low
     - 90.16
     - 89.67
     - 538.1
     - 127.7 (miss)
     - 1.766
     - 3.069
     - 0.5753
     - 49.35
     - 148.5
     - 278.3
     - 1306
     - 104.4
     - xmts
     - 0
     - 1.231
     - 0.6555
   * - sf_1v98_110c_high
     - 92.56
     - 92.24
     - 608.3
     - 121.3 (miss)
     - 1.339
     - 2.498
     - 0.536
     - 44.28
     - 151.1
     - 281.5
     - 1330
     - 127.5
     - xmts
     - 0
     - 1.047
     - 0.7713
   * - fs_1v62_m40c_low
     - 138.4
     - 136.9
     - 192.4
     - 295 (miss)
     - 1.577
     - 4.937
     - 0.3194
     - 67.02
     - 125
     - 252.5
     - 973.5
     - 131.3
     - xmts
     - 0
     - 1.394
     - 1.837
   * - fs_1v62_m40c_high
     - 141.3
     - 140.4
     - 233.8
     - 295.2 (miss)
     - 1.231
     - 4.296
     - 0.2866
     - 59.85
     - 127.1
     - 255.9
     - 991.2
     - 148.6
     - xmts
     - 0
     - 1.171
     - 2.583
   * - fs_1v62_110c_low
     - 58.34 (miss)
     - 57.41 (miss)
     - 116.6
     - 479.4 (miss)
     - 2.891
     - 2.552
     - 1.133 (miss)
     - 45.17
     - 154
     - 255.7
     - 1225
     - 68.43
     - xmin_ref
     - 0
     - 2.808
     - 2.816
   * - fs_1v62_110c_high
     - 60.11 (miss)
     - 59.62 (miss)
     - 177.6
     - 479.8 (miss)
     - 2.438
     - 2.128
     - 1.146 (miss)
     - 41.53
     - 155.2
     - 264.6
     - 1249
     - 72.38
     - xmin_ref
     - 0
     - 2.316
     - 3.946
   * - fs_1v98_m40c_low
     - 148
     - 147.8
     - 523.9
     - 316.4 (miss)
     - 1.54
     - 5.205
     - 0.2959
     - 70.14
     - 124.5
     - 263.6
     - 1333
     - 142.2
     - xmts
     - 0
     - 1.401
     - 1.734
   * - fs_1v98_m40c_high
     - 148.5
     - 148.4
     - 567.4
     - 316.4 (miss)
     - 1.213
     - 4.493
     - 0.2699
     - 62.03
     - 126.6
     - 264.1
     - 1351
     - 156.7
     - xmts
     - 0
     - 1.175
     - 2.442
   * - fs_1v98_110c_low
     - 63.03 (miss)
     - 62.93 (miss)
     - 444.4
     - 500.6 (miss)
     - 2.862
     - 2.88
     - 0.9937
     - 48.18
     - 153.5
     - 272.6
     - 1584
     - 63.64
     - xmin_ref
     - 0
     - 2.825
     - 2.377
   * - fs_1v98_110c_high
     - 63.25 (miss)
     - 63.18 (miss)
     - 509.4
     - 501 (miss)
     - 2.427
     - 2.352
     - 1.032 (miss)
     - 43.44
     - 154.7
     - 276.2
     - 1608
     - 68.19
     - xmin_ref
     - 0
     - 2.327
     - 2.182

Worst point of each figure against its target:

- 5 mV out (mV): 58.34 at fs_1v62_110c_low, at least 65, missed
- +30 mV refs (mV): 57.41 at fs_1v62_110c_low, at least 65, missed
- pair margin (mV): 85.75 at ss_1v62_110c_low, at least 50, met
- switch drop (mV): 501 at fs_1v98_110c_high, at most 100, missed
- G / budget: 1.146 at fs_1v62_110c_high, at most 1.0, missed
- bias margin (mV): 63.64 at fs_1v98_110c_low, at least 50, met
- wrong bits: 0 at tt, at most 0, met
- load G (uS): 1.042 at sf_1v62_110c_high, at least 0.5, met
- memory (uV): 3.946 at fs_1v62_110c_high, at most 100, met

Figures that miss their target or did not run: 44.
