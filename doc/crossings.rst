Crossings
=========

``make crossings`` (``benches/crossings.py``) runs the short benches at every extreme of the
specification's range, every process of the kit (tt, ss, ff, sf, fs) at 1.62 V and 1.98 V,
-40 C and 110 C, with resistors and capacitors both low and both high, and at the typical corner.
It uses one thread a run and eight workers, and takes about an hour. Benches that reach the core
through puf_slice simulate its extraction. puf_bias, puf_rows and puf_latch are schematics.

The targets are the specification's limits, with the gain held to 65 mV (1.3 times its limit)
also with both references 30 mV high, the pair's Vds at least 50 mV above its Vdsat, the
drop across the row and column switches at most 100 mV, and the net conductance G of a side
at most 3 uS. A figure that misses is marked (miss). Each section is written by one run of the
generator and names its commit. Edit the generator, not this file.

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
