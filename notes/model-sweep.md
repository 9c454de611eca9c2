# Margin and error probability against fuse resistance

`make model-sweep MODEL_RUNS='/work/runs/model/final/{corner}/spec/model/{corner}'` read the tables that the model bench wrote at the five corners (signoff sim runs at commit a5d68c4, extracted column, schematic drivers) and took about 4.5 minutes on one thread. Without MODEL_RUNS it reads build/signoff/hulotp/spec/model/{corner} of a signoff run, and it starts no simulation of its own. Every figure below comes from the model.

The curve is doc/model_margin.png. margin_mv is the smaller distance of the two DLINE levels from the trip point without mismatch, and log10p is log10 of the error probability of the worse bit with the trip, level and noise spreads. Below about 20 kOhm the 1 sets the margin at sf_cold, so that column stays at 515 mV. A log10p of 0 means a probability that rounds to 1.

```
r_kohm                 tt_mv         tt_log10p        ss_cold_mv    ss_cold_log10p         ff_hot_mv     ff_hot_log10p        sf_cold_mv    sf_cold_log10p         fs_hot_mv     fs_hot_log10p
1                      578.6             -1515             532.5             -1296             635.1             -1699             515.0             -1300             490.4             -1058
1.259                  578.3             -1513             532.2             -1295             634.8             -1697             515.0             -1300             490.3             -1057
1.585                  577.9             -1511             532.0             -1293             634.4             -1695             515.0             -1300             490.1             -1056
1.995                  577.5             -1508             531.6             -1292             633.9             -1692             515.0             -1300             489.8             -1055
2.512                  576.9             -1505             531.2             -1289             633.2             -1688             515.0             -1300             489.5             -1053
3.162                  576.2             -1501             530.7             -1286             632.4             -1683             515.0             -1300             489.2             -1052
3.981                  575.3             -1496             530.0             -1282             631.4             -1677             515.0             -1300             488.7             -1049
5.012                  574.2             -1489             529.1             -1278             630.1             -1669             515.0             -1300             488.1             -1046
6.31                   572.8             -1481             528.1             -1272             628.5             -1659             515.0             -1300             487.3             -1043
7.943                  571.0             -1470             526.7             -1264             626.4             -1644             515.0             -1300             486.3             -1038
10                     568.7             -1455             525.0             -1254             623.7             -1628             515.0             -1300             485.1             -1032
12.59                  565.7             -1438             522.8             -1241             620.4             -1607             515.0             -1300             483.4             -1023
15.85                  561.9             -1414             519.7             -1218             616.2             -1580             515.0             -1300             480.9             -1011
19.95                  557.0             -1383             514.9             -1186             610.7             -1543             515.0             -1300             477.0            -989.2
25.12                  550.0             -1335             507.2             -1119             602.8             -1488             515.0             -1269             470.8            -955.1
31.62                  538.8             -1255             492.8            -970.5             591.2             -1410             509.9             -1147             460.2            -890.4
39.81                  520.6             -1120             466.7            -704.3             572.9             -1286             486.9            -900.8             442.1            -782.1
50.12                  491.2              -908             421.4            -379.2             544.1             -1099             448.4            -580.1             413.4              -623
63.1                   446.0            -638.6             348.5              -152             501.4            -867.9             388.1            -290.8             370.9            -437.5
79.43                  382.3            -392.4             105.6            -1.119             441.9            -610.5             298.1            -97.97             312.5            -261.3
100                    298.1            -196.5            -365.1        -6.947e-18             365.3            -370.8             -61.7          -0.04193             236.9            -122.4
125.9                  191.5            -62.05            -535.8                 0             272.6              -194            -413.3        -3.429e-43             142.9            -37.68
158.5                 -120.0        -4.256e-05            -539.0                 0             167.6            -68.82            -514.1                 0             -80.8         -0.004769
199.5                 -472.1        -1.485e-98            -539.0                 0              55.3            -8.361            -515.0                 0            -406.8        -5.702e-79
251.2                 -606.4                 0            -539.0                 0            -143.0         -1.29e-14            -515.0                 0            -555.9                 0
316.2                 -611.0                 0            -539.0                 0            -447.1       -9.883e-175            -515.0                 0            -578.7                 0
398.1                 -611.0                 0            -539.0                 0            -635.7                 0            -515.0                 0            -580.6                 0
501.2                 -611.0                 0            -539.0                 0            -669.6                 0            -515.0                 0            -580.8                 0
631                   -611.0                 0            -539.0                 0            -671.9                 0            -515.0                 0            -580.8                 0
794.3                 -611.0                 0            -539.0                 0            -672.1                 0            -515.0                 0            -580.8                 0
1000                  -611.0                 0            -539.0                 0            -672.2                 0            -515.0                 0            -580.8                 0
r_max_kohm             138.4                               74.31                               198.6                               85.84                               140.1                  
```

The largest resistance that reads with an error probability of 1e-9 is 74 kOhm at ss_cold and at least 86 kOhm at the other corners. The read rows take blown fuses at 10 kOhm, and the stretch row takes 30 kOhm, where log10p is below -900 at every corner.
