# Margin and error probability against fuse resistance

`make model-sweep` read the tables that the model bench wrote at the five corners in the CI run of 2026-12-24 at 18741a1 (extracted column, schematic drivers, MODEL_RUNS set to that run's build/signoff/hulotp/spec/model/{corner}) and took about 4.5 minutes on one thread. The table below is its output, build/model/sweep.txt. Without MODEL_RUNS it reads build/signoff/hulotp/spec/model/{corner} of a signoff run, and it starts no simulation of its own. Every figure below comes from the model.

The curve is doc/model_margin.png. margin_mv is the smaller distance of the two DLINE levels from the trip point without mismatch, and log10p is log10 of the error probability of the worse bit with the trip, level and noise spreads. Below about 20 kOhm the 1 sets the margin at sf_cold, so that column stays at 515 mV. A log10p of 0 means a probability that rounds to 1.

```
r_kohm                 tt_mv         tt_log10p        ss_cold_mv    ss_cold_log10p         ff_hot_mv     ff_hot_log10p        sf_cold_mv    sf_cold_log10p         fs_hot_mv     fs_hot_log10p
1                      578.6             -1517             532.5             -1298             635.0             -1702             515.0             -1302             490.4             -1060
1.259                  578.3             -1516             532.2             -1297             634.7             -1700             515.0             -1302             490.3             -1059
1.585                  577.9             -1514             532.0             -1295             634.3             -1697             515.0             -1302             490.1             -1059
1.995                  577.5             -1511             531.6             -1293             633.8             -1694             515.0             -1302             489.8             -1057
2.512                  576.9             -1508             531.2             -1291             633.1             -1690             515.0             -1302             489.5             -1056
3.162                  576.2             -1504             530.7             -1288             632.3             -1685             515.0             -1302             489.1             -1054
3.981                  575.3             -1498             530.0             -1284             631.3             -1679             515.0             -1302             488.7             -1052
5.012                  574.2             -1492             529.1             -1279             630.0             -1671             515.0             -1302             488.1             -1049
6.31                   572.8             -1483             528.1             -1273             628.3             -1661             515.0             -1302             487.3             -1045
7.943                  571.0             -1472             526.7             -1265             626.2             -1646             515.0             -1302             486.3             -1040
10                     568.7             -1458             525.0             -1254             623.5             -1630             515.0             -1302             485.0             -1034
12.59                  565.7             -1440             522.8             -1240             620.2             -1609             515.0             -1302             483.3             -1025
15.85                  561.9             -1416             519.5             -1214             615.9             -1581             515.0             -1302             480.7             -1012
19.95                  556.9             -1383             514.5             -1179             610.3             -1543             515.0             -1302             476.6            -988.7
25.12                  549.6             -1331             506.0             -1099             602.2             -1487             515.0             -1259             469.8            -950.5
31.62                  537.7             -1246             490.0            -925.9             590.0             -1404             508.1             -1117             458.1            -875.2
39.81                  518.3             -1099             460.7              -620             570.6             -1273             482.7            -835.6             438.6            -754.9
50.12                  486.8            -865.6             409.9            -324.4             540.3             -1082             440.3            -507.2             407.7            -592.6
63.1                   438.8            -606.4             328.4            -109.8             495.4            -840.5             374.1            -243.8             362.5            -400.9
79.43                  371.4              -351              10.6           -0.3651             433.5            -583.4             270.6            -29.64             300.9            -228.8
100                    281.9              -160            -381.3        -5.434e-24             354.0            -351.1            -110.4         -0.001135             221.2            -101.8
125.9                  166.8            -37.36            -535.9                 0             258.3            -171.1            -420.9        -1.548e-53             121.3            -24.25
158.5                 -171.7        -1.324e-10            -539.0                 0             150.8            -56.68            -514.1                 0            -143.0         -4.23e-07
199.5                 -484.0       -2.726e-125            -539.0                 0              35.0            -3.727            -515.0                 0            -425.1       -1.012e-106
251.2                 -606.6                 0            -539.0                 0            -192.4        -1.696e-28            -515.0                 0            -558.1                 0
316.2                 -611.0                 0            -539.0                 0            -468.2       -2.143e-225            -515.0                 0            -578.9                 0
398.1                 -611.0                 0            -539.0                 0            -638.6                 0            -515.0                 0            -580.6                 0
501.2                 -611.0                 0            -539.0                 0            -669.8                 0            -515.0                 0            -580.8                 0
631                   -611.0                 0            -539.0                 0            -671.9                 0            -515.0                 0            -580.8                 0
794.3                 -611.0                 0            -539.0                 0            -672.1                 0            -515.0                 0            -580.8                 0
1000                  -611.0                 0            -539.0                 0            -672.2                 0            -515.0                 0            -580.8                 0
r_max_kohm             132.1                                70.7                                 191                               81.81                               133.1                  
```

The largest resistance that reads with an error probability of 1e-9 is 70.7 kOhm at ss_cold and at least 81.8 kOhm at the other corners. The read rows take blown fuses at 10 kOhm, and the stretch row takes 30 kOhm, where log10p is below -870 at every corner.
