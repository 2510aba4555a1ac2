magic
tech sky130A
magscale 1 2
timestamp 1797387725
<< checkpaint >>
rect -1384 -1354 3454 3466
<< nwell >>
rect -124 -94 1290 2206
<< pwell >>
rect 1290 -94 2194 2206
<< pmoslvt >>
rect 0 1954 1000 2024
rect 0 1812 600 1882
rect 0 1676 600 1746
rect 0 1426 1000 1496
rect 0 1284 600 1354
rect 0 1148 600 1218
rect 0 898 1000 968
rect 0 756 600 826
rect 0 620 600 690
rect 0 370 1000 440
rect 0 228 600 298
rect 0 92 600 162
<< nmoslvt >>
rect 1570 1974 2070 2004
rect 1570 1832 1870 1862
rect 1570 1696 1870 1726
rect 1570 1446 2070 1476
rect 1570 1304 1870 1334
rect 1570 1168 1870 1198
rect 1570 918 2070 948
rect 1570 776 1870 806
rect 1570 640 1870 670
rect 1570 390 2070 420
rect 1570 248 1870 278
rect 1570 112 1870 142
<< ndiff >>
rect 1570 2070 2070 2082
rect 1570 2036 1582 2070
rect 2058 2036 2070 2070
rect 1570 2004 2070 2036
rect 1570 1943 2070 1974
rect 1570 1909 1582 1943
rect 2058 1909 2070 1943
rect 1570 1877 2070 1909
rect 1570 1862 1870 1877
rect 1570 1726 1870 1832
rect 1570 1660 1870 1696
rect 1570 1626 1582 1660
rect 1858 1626 1870 1660
rect 1570 1614 1870 1626
rect 1570 1542 2070 1554
rect 1570 1508 1582 1542
rect 2058 1508 2070 1542
rect 1570 1476 2070 1508
rect 1570 1415 2070 1446
rect 1570 1381 1582 1415
rect 2058 1381 2070 1415
rect 1570 1349 2070 1381
rect 1570 1334 1870 1349
rect 1570 1198 1870 1304
rect 1570 1132 1870 1168
rect 1570 1098 1582 1132
rect 1858 1098 1870 1132
rect 1570 1086 1870 1098
rect 1570 1014 2070 1026
rect 1570 980 1582 1014
rect 2058 980 2070 1014
rect 1570 948 2070 980
rect 1570 887 2070 918
rect 1570 853 1582 887
rect 2058 853 2070 887
rect 1570 821 2070 853
rect 1570 806 1870 821
rect 1570 670 1870 776
rect 1570 604 1870 640
rect 1570 570 1582 604
rect 1858 570 1870 604
rect 1570 558 1870 570
rect 1570 486 2070 498
rect 1570 452 1582 486
rect 2058 452 2070 486
rect 1570 420 2070 452
rect 1570 359 2070 390
rect 1570 325 1582 359
rect 2058 325 2070 359
rect 1570 293 2070 325
rect 1570 278 1870 293
rect 1570 142 1870 248
rect 1570 76 1870 112
rect 1570 42 1582 76
rect 1858 42 1870 76
rect 1570 30 1870 42
<< pdiff >>
rect 0 2070 1000 2082
rect 0 2036 12 2070
rect 988 2036 1000 2070
rect 0 2024 1000 2036
rect 0 1943 1000 1954
rect 0 1909 12 1943
rect 988 1909 1000 1943
rect 0 1897 1000 1909
rect 0 1882 600 1897
rect 0 1796 600 1812
rect 0 1762 12 1796
rect 588 1762 600 1796
rect 0 1746 600 1762
rect 0 1660 600 1676
rect 0 1626 12 1660
rect 588 1626 600 1660
rect 0 1614 600 1626
rect 0 1542 1000 1554
rect 0 1508 12 1542
rect 988 1508 1000 1542
rect 0 1496 1000 1508
rect 0 1415 1000 1426
rect 0 1381 12 1415
rect 988 1381 1000 1415
rect 0 1369 1000 1381
rect 0 1354 600 1369
rect 0 1268 600 1284
rect 0 1234 12 1268
rect 588 1234 600 1268
rect 0 1218 600 1234
rect 0 1132 600 1148
rect 0 1098 12 1132
rect 588 1098 600 1132
rect 0 1086 600 1098
rect 0 1014 1000 1026
rect 0 980 12 1014
rect 988 980 1000 1014
rect 0 968 1000 980
rect 0 887 1000 898
rect 0 853 12 887
rect 988 853 1000 887
rect 0 841 1000 853
rect 0 826 600 841
rect 0 740 600 756
rect 0 706 12 740
rect 588 706 600 740
rect 0 690 600 706
rect 0 604 600 620
rect 0 570 12 604
rect 588 570 600 604
rect 0 558 600 570
rect 0 486 1000 498
rect 0 452 12 486
rect 988 452 1000 486
rect 0 440 1000 452
rect 0 359 1000 370
rect 0 325 12 359
rect 988 325 1000 359
rect 0 313 1000 325
rect 0 298 600 313
rect 0 212 600 228
rect 0 178 12 212
rect 588 178 600 212
rect 0 162 600 178
rect 0 76 600 92
rect 0 42 12 76
rect 588 42 600 76
rect 0 30 600 42
<< ndiffc >>
rect 1582 2036 2058 2070
rect 1582 1909 2058 1943
rect 1582 1626 1858 1660
rect 1582 1508 2058 1542
rect 1582 1381 2058 1415
rect 1582 1098 1858 1132
rect 1582 980 2058 1014
rect 1582 853 2058 887
rect 1582 570 1858 604
rect 1582 452 2058 486
rect 1582 325 2058 359
rect 1582 42 1858 76
<< pdiffc >>
rect 12 2036 988 2070
rect 12 1909 988 1943
rect 12 1762 588 1796
rect 12 1626 588 1660
rect 12 1508 988 1542
rect 12 1381 988 1415
rect 12 1234 588 1268
rect 12 1098 588 1132
rect 12 980 988 1014
rect 12 853 988 887
rect 12 706 588 740
rect 12 570 588 604
rect 12 452 988 486
rect 12 325 988 359
rect 12 178 588 212
rect 12 42 588 76
<< psubdiff >>
rect 1316 2136 1400 2170
rect 2074 2136 2158 2170
rect 1316 2086 1350 2136
rect 2124 2086 2158 2136
rect 1316 -24 1350 26
rect 2124 -24 2158 26
rect 1316 -58 1400 -24
rect 2074 -58 2158 -24
<< nsubdiff >>
rect -88 2136 -4 2170
rect 1170 2136 1254 2170
rect -88 2086 -54 2136
rect 1220 2086 1254 2136
rect -88 -24 -54 26
rect 1220 -24 1254 26
rect -88 -58 -4 -24
rect 1170 -58 1254 -24
<< psubdiffcont >>
rect 1400 2136 2074 2170
rect 1316 26 1350 2086
rect 2124 26 2158 2086
rect 1400 -58 2074 -24
<< nsubdiffcont >>
rect -4 2136 1170 2170
rect -88 26 -54 2086
rect 1220 26 1254 2086
rect -4 -58 1170 -24
<< poly >>
rect -26 1954 0 2024
rect 1000 2006 1097 2024
rect 1000 1972 1047 2006
rect 1081 1972 1097 2006
rect 1000 1954 1097 1972
rect -26 1812 0 1882
rect 600 1864 1187 1882
rect 600 1830 1137 1864
rect 1171 1830 1187 1864
rect 600 1812 1187 1830
rect -26 1676 0 1746
rect 600 1728 1187 1746
rect 600 1694 1137 1728
rect 1171 1694 1187 1728
rect 600 1676 1187 1694
rect -26 1426 0 1496
rect 1000 1478 1097 1496
rect 1000 1444 1047 1478
rect 1081 1444 1097 1478
rect 1000 1426 1097 1444
rect -26 1284 0 1354
rect 600 1336 1187 1354
rect 600 1302 1137 1336
rect 1171 1302 1187 1336
rect 600 1284 1187 1302
rect -26 1148 0 1218
rect 600 1200 1187 1218
rect 600 1166 1137 1200
rect 1171 1166 1187 1200
rect 600 1148 1187 1166
rect -26 898 0 968
rect 1000 950 1097 968
rect 1000 916 1047 950
rect 1081 916 1097 950
rect 1000 898 1097 916
rect -26 756 0 826
rect 600 808 1187 826
rect 600 774 1137 808
rect 1171 774 1187 808
rect 600 756 1187 774
rect -26 620 0 690
rect 600 672 1187 690
rect 600 638 1137 672
rect 1171 638 1187 672
rect 600 620 1187 638
rect -26 370 0 440
rect 1000 422 1097 440
rect 1000 388 1047 422
rect 1081 388 1097 422
rect 1000 370 1097 388
rect -26 228 0 298
rect 600 280 1187 298
rect 600 246 1137 280
rect 1171 246 1187 280
rect 600 228 1187 246
rect -26 92 0 162
rect 600 144 1187 162
rect 600 110 1137 144
rect 1171 110 1187 144
rect 600 92 1187 110
rect 1473 2006 1539 2022
rect 1473 1972 1489 2006
rect 1523 2004 1539 2006
rect 1523 1974 1570 2004
rect 2070 1974 2096 2004
rect 1523 1972 1539 1974
rect 1473 1956 1539 1972
rect 1383 1864 1449 1880
rect 1383 1830 1399 1864
rect 1433 1862 1449 1864
rect 1433 1832 1570 1862
rect 1870 1832 1896 1862
rect 1433 1830 1449 1832
rect 1383 1814 1449 1830
rect 1383 1728 1449 1744
rect 1383 1694 1399 1728
rect 1433 1726 1449 1728
rect 1433 1696 1570 1726
rect 1870 1696 1896 1726
rect 1433 1694 1449 1696
rect 1383 1678 1449 1694
rect 1473 1478 1539 1494
rect 1473 1444 1489 1478
rect 1523 1476 1539 1478
rect 1523 1446 1570 1476
rect 2070 1446 2096 1476
rect 1523 1444 1539 1446
rect 1473 1428 1539 1444
rect 1383 1336 1449 1352
rect 1383 1302 1399 1336
rect 1433 1334 1449 1336
rect 1433 1304 1570 1334
rect 1870 1304 1896 1334
rect 1433 1302 1449 1304
rect 1383 1286 1449 1302
rect 1383 1200 1449 1216
rect 1383 1166 1399 1200
rect 1433 1198 1449 1200
rect 1433 1168 1570 1198
rect 1870 1168 1896 1198
rect 1433 1166 1449 1168
rect 1383 1150 1449 1166
rect 1473 950 1539 966
rect 1473 916 1489 950
rect 1523 948 1539 950
rect 1523 918 1570 948
rect 2070 918 2096 948
rect 1523 916 1539 918
rect 1473 900 1539 916
rect 1383 808 1449 824
rect 1383 774 1399 808
rect 1433 806 1449 808
rect 1433 776 1570 806
rect 1870 776 1896 806
rect 1433 774 1449 776
rect 1383 758 1449 774
rect 1383 672 1449 688
rect 1383 638 1399 672
rect 1433 670 1449 672
rect 1433 640 1570 670
rect 1870 640 1896 670
rect 1433 638 1449 640
rect 1383 622 1449 638
rect 1473 422 1539 438
rect 1473 388 1489 422
rect 1523 420 1539 422
rect 1523 390 1570 420
rect 2070 390 2096 420
rect 1523 388 1539 390
rect 1473 372 1539 388
rect 1383 280 1449 296
rect 1383 246 1399 280
rect 1433 278 1449 280
rect 1433 248 1570 278
rect 1870 248 1896 278
rect 1433 246 1449 248
rect 1383 230 1449 246
rect 1383 144 1449 160
rect 1383 110 1399 144
rect 1433 142 1449 144
rect 1433 112 1570 142
rect 1870 112 1896 142
rect 1433 110 1449 112
rect 1383 94 1449 110
<< polycont >>
rect 1047 1972 1081 2006
rect 1137 1830 1171 1864
rect 1137 1694 1171 1728
rect 1047 1444 1081 1478
rect 1137 1302 1171 1336
rect 1137 1166 1171 1200
rect 1047 916 1081 950
rect 1137 774 1171 808
rect 1137 638 1171 672
rect 1047 388 1081 422
rect 1137 246 1171 280
rect 1137 110 1171 144
rect 1489 1972 1523 2006
rect 1399 1830 1433 1864
rect 1399 1694 1433 1728
rect 1489 1444 1523 1478
rect 1399 1302 1433 1336
rect 1399 1166 1433 1200
rect 1489 916 1523 950
rect 1399 774 1433 808
rect 1399 638 1433 672
rect 1489 388 1523 422
rect 1399 246 1433 280
rect 1399 110 1433 144
<< locali >>
rect -88 2136 -4 2170
rect 1170 2136 1254 2170
rect -88 2086 -54 2136
rect 1220 2086 1254 2136
rect -4 2036 12 2070
rect 988 2036 1004 2070
rect 1047 2006 1081 2022
rect -54 1909 12 1943
rect 988 1909 1004 1943
rect 1047 1796 1081 1972
rect 1137 1864 1171 1880
rect 1137 1814 1171 1830
rect -4 1762 12 1796
rect 588 1762 1047 1796
rect 1137 1728 1171 1744
rect 1137 1678 1171 1694
rect -54 1626 12 1660
rect 588 1626 604 1660
rect -4 1508 12 1542
rect 988 1508 1004 1542
rect 1047 1478 1081 1494
rect -54 1381 12 1415
rect 988 1381 1004 1415
rect 1047 1268 1081 1444
rect 1137 1336 1171 1352
rect 1137 1286 1171 1302
rect -4 1234 12 1268
rect 588 1234 1047 1268
rect 1137 1200 1171 1216
rect 1137 1150 1171 1166
rect -54 1098 12 1132
rect 588 1098 604 1132
rect -4 980 12 1014
rect 988 980 1004 1014
rect 1047 950 1081 966
rect -54 853 12 887
rect 988 853 1004 887
rect 1047 740 1081 916
rect 1137 808 1171 824
rect 1137 758 1171 774
rect -4 706 12 740
rect 588 706 1047 740
rect 1137 672 1171 688
rect 1137 622 1171 638
rect -54 570 12 604
rect 588 570 604 604
rect -4 452 12 486
rect 988 452 1004 486
rect 1047 422 1081 438
rect -54 325 12 359
rect 988 325 1004 359
rect 1047 212 1081 388
rect 1137 280 1171 296
rect 1137 230 1171 246
rect -4 178 12 212
rect 588 178 1047 212
rect 1137 144 1171 160
rect 1137 94 1171 110
rect -54 42 12 76
rect 588 42 604 76
rect -88 -24 -54 26
rect 1220 -24 1254 26
rect -88 -58 -4 -24
rect 1170 -58 1254 -24
rect 1316 2136 1400 2170
rect 2074 2136 2158 2170
rect 1316 2086 1350 2136
rect 2124 2086 2158 2136
rect 1566 2036 1582 2070
rect 2058 2036 2074 2070
rect 1489 2006 1523 2022
rect 1399 1864 1433 1880
rect 1399 1814 1433 1830
rect 1489 1796 1523 1972
rect 1566 1909 1582 1943
rect 2058 1909 2124 1943
rect 1399 1728 1433 1744
rect 1399 1678 1433 1694
rect 1489 1660 1523 1762
rect 1489 1626 1582 1660
rect 1858 1626 1874 1660
rect 1566 1508 1582 1542
rect 2058 1508 2074 1542
rect 1489 1478 1523 1494
rect 1399 1336 1433 1352
rect 1399 1286 1433 1302
rect 1489 1268 1523 1444
rect 1566 1381 1582 1415
rect 2058 1381 2124 1415
rect 1399 1200 1433 1216
rect 1399 1150 1433 1166
rect 1489 1132 1523 1234
rect 1489 1098 1582 1132
rect 1858 1098 1874 1132
rect 1566 980 1582 1014
rect 2058 980 2074 1014
rect 1489 950 1523 966
rect 1399 808 1433 824
rect 1399 758 1433 774
rect 1489 740 1523 916
rect 1566 853 1582 887
rect 2058 853 2124 887
rect 1399 672 1433 688
rect 1399 622 1433 638
rect 1489 604 1523 706
rect 1489 570 1582 604
rect 1858 570 1874 604
rect 1566 452 1582 486
rect 2058 452 2074 486
rect 1489 422 1523 438
rect 1399 280 1433 296
rect 1399 230 1433 246
rect 1489 212 1523 388
rect 1566 325 1582 359
rect 2058 325 2124 359
rect 1399 144 1433 160
rect 1399 94 1433 110
rect 1489 76 1523 178
rect 1489 42 1582 76
rect 1858 42 1874 76
rect 1316 -24 1350 26
rect 2124 -24 2158 26
rect 1316 -58 1400 -24
rect 2074 -58 2158 -24
<< viali >>
rect 15 2036 49 2070
rect 87 2036 121 2070
rect 159 2036 193 2070
rect 231 2036 265 2070
rect 303 2036 337 2070
rect 375 2036 409 2070
rect 447 2036 481 2070
rect 519 2036 553 2070
rect 591 2036 625 2070
rect 663 2036 697 2070
rect 735 2036 769 2070
rect 807 2036 841 2070
rect 879 2036 913 2070
rect 951 2036 985 2070
rect -88 1909 -54 1943
rect 15 1909 49 1943
rect 87 1909 121 1943
rect 159 1909 193 1943
rect 231 1909 265 1943
rect 303 1909 337 1943
rect 375 1909 409 1943
rect 447 1909 481 1943
rect 519 1909 553 1943
rect 591 1909 625 1943
rect 663 1909 697 1943
rect 735 1909 769 1943
rect 807 1909 841 1943
rect 879 1909 913 1943
rect 951 1909 985 1943
rect 1137 1830 1171 1864
rect -88 1762 -54 1796
rect 1047 1762 1081 1796
rect 1137 1694 1171 1728
rect 15 1508 49 1542
rect 87 1508 121 1542
rect 159 1508 193 1542
rect 231 1508 265 1542
rect 303 1508 337 1542
rect 375 1508 409 1542
rect 447 1508 481 1542
rect 519 1508 553 1542
rect 591 1508 625 1542
rect 663 1508 697 1542
rect 735 1508 769 1542
rect 807 1508 841 1542
rect 879 1508 913 1542
rect 951 1508 985 1542
rect -88 1381 -54 1415
rect 15 1381 49 1415
rect 87 1381 121 1415
rect 159 1381 193 1415
rect 231 1381 265 1415
rect 303 1381 337 1415
rect 375 1381 409 1415
rect 447 1381 481 1415
rect 519 1381 553 1415
rect 591 1381 625 1415
rect 663 1381 697 1415
rect 735 1381 769 1415
rect 807 1381 841 1415
rect 879 1381 913 1415
rect 951 1381 985 1415
rect 1137 1302 1171 1336
rect -88 1234 -54 1268
rect 1047 1234 1081 1268
rect 1137 1166 1171 1200
rect 15 980 49 1014
rect 87 980 121 1014
rect 159 980 193 1014
rect 231 980 265 1014
rect 303 980 337 1014
rect 375 980 409 1014
rect 447 980 481 1014
rect 519 980 553 1014
rect 591 980 625 1014
rect 663 980 697 1014
rect 735 980 769 1014
rect 807 980 841 1014
rect 879 980 913 1014
rect 951 980 985 1014
rect -88 853 -54 887
rect 15 853 49 887
rect 87 853 121 887
rect 159 853 193 887
rect 231 853 265 887
rect 303 853 337 887
rect 375 853 409 887
rect 447 853 481 887
rect 519 853 553 887
rect 591 853 625 887
rect 663 853 697 887
rect 735 853 769 887
rect 807 853 841 887
rect 879 853 913 887
rect 951 853 985 887
rect 1137 774 1171 808
rect -88 706 -54 740
rect 1047 706 1081 740
rect 1137 638 1171 672
rect 15 452 49 486
rect 87 452 121 486
rect 159 452 193 486
rect 231 452 265 486
rect 303 452 337 486
rect 375 452 409 486
rect 447 452 481 486
rect 519 452 553 486
rect 591 452 625 486
rect 663 452 697 486
rect 735 452 769 486
rect 807 452 841 486
rect 879 452 913 486
rect 951 452 985 486
rect -88 325 -54 359
rect 15 325 49 359
rect 87 325 121 359
rect 159 325 193 359
rect 231 325 265 359
rect 303 325 337 359
rect 375 325 409 359
rect 447 325 481 359
rect 519 325 553 359
rect 591 325 625 359
rect 663 325 697 359
rect 735 325 769 359
rect 807 325 841 359
rect 879 325 913 359
rect 951 325 985 359
rect 1137 246 1171 280
rect -88 178 -54 212
rect 1047 178 1081 212
rect 1137 110 1171 144
rect 1587 2036 1621 2070
rect 1659 2036 1693 2070
rect 1731 2036 1765 2070
rect 1803 2036 1837 2070
rect 1875 2036 1909 2070
rect 1947 2036 1981 2070
rect 2019 2036 2053 2070
rect 1399 1830 1433 1864
rect 1587 1909 1621 1943
rect 1659 1909 1693 1943
rect 1731 1909 1765 1943
rect 1803 1909 1837 1943
rect 1875 1909 1909 1943
rect 1947 1909 1981 1943
rect 2019 1909 2053 1943
rect 2124 1909 2158 1943
rect 1489 1762 1523 1796
rect 1399 1694 1433 1728
rect 2124 1762 2158 1796
rect 1587 1508 1621 1542
rect 1659 1508 1693 1542
rect 1731 1508 1765 1542
rect 1803 1508 1837 1542
rect 1875 1508 1909 1542
rect 1947 1508 1981 1542
rect 2019 1508 2053 1542
rect 1399 1302 1433 1336
rect 1587 1381 1621 1415
rect 1659 1381 1693 1415
rect 1731 1381 1765 1415
rect 1803 1381 1837 1415
rect 1875 1381 1909 1415
rect 1947 1381 1981 1415
rect 2019 1381 2053 1415
rect 2124 1381 2158 1415
rect 1489 1234 1523 1268
rect 1399 1166 1433 1200
rect 2124 1234 2158 1268
rect 1587 980 1621 1014
rect 1659 980 1693 1014
rect 1731 980 1765 1014
rect 1803 980 1837 1014
rect 1875 980 1909 1014
rect 1947 980 1981 1014
rect 2019 980 2053 1014
rect 1399 774 1433 808
rect 1587 853 1621 887
rect 1659 853 1693 887
rect 1731 853 1765 887
rect 1803 853 1837 887
rect 1875 853 1909 887
rect 1947 853 1981 887
rect 2019 853 2053 887
rect 2124 853 2158 887
rect 1489 706 1523 740
rect 1399 638 1433 672
rect 2124 706 2158 740
rect 1587 452 1621 486
rect 1659 452 1693 486
rect 1731 452 1765 486
rect 1803 452 1837 486
rect 1875 452 1909 486
rect 1947 452 1981 486
rect 2019 452 2053 486
rect 1399 246 1433 280
rect 1587 325 1621 359
rect 1659 325 1693 359
rect 1731 325 1765 359
rect 1803 325 1837 359
rect 1875 325 1909 359
rect 1947 325 1981 359
rect 2019 325 2053 359
rect 2124 325 2158 359
rect 1489 178 1523 212
rect 1399 110 1433 144
rect 2124 178 2158 212
<< metal1 >>
rect 3 2070 997 2076
rect 3 2036 15 2070
rect 49 2036 87 2070
rect 121 2036 159 2070
rect 193 2036 231 2070
rect 265 2036 303 2070
rect 337 2036 375 2070
rect 409 2036 447 2070
rect 481 2036 519 2070
rect 553 2036 591 2070
rect 625 2036 663 2070
rect 697 2036 735 2070
rect 769 2036 807 2070
rect 841 2036 879 2070
rect 913 2036 951 2070
rect 985 2067 997 2070
rect 1575 2070 2065 2076
rect 1575 2067 1587 2070
rect 985 2039 1587 2067
rect 985 2036 997 2039
rect 3 2030 997 2036
rect 1575 2036 1587 2039
rect 1621 2036 1659 2070
rect 1693 2036 1731 2070
rect 1765 2036 1803 2070
rect 1837 2036 1875 2070
rect 1909 2036 1947 2070
rect 1981 2036 2019 2070
rect 2053 2036 2065 2070
rect 1575 2030 2065 2036
rect -103 1900 -97 1952
rect -45 1949 -39 1952
rect 2109 1949 2115 1952
rect -45 1943 997 1949
rect -45 1909 15 1943
rect 49 1909 87 1943
rect 121 1909 159 1943
rect 193 1909 231 1943
rect 265 1909 303 1943
rect 337 1909 375 1943
rect 409 1909 447 1943
rect 481 1909 519 1943
rect 553 1909 591 1943
rect 625 1909 663 1943
rect 697 1909 735 1943
rect 769 1909 807 1943
rect 841 1909 879 1943
rect 913 1909 951 1943
rect 985 1909 997 1943
rect -45 1903 997 1909
rect 1575 1943 2115 1949
rect 1575 1909 1587 1943
rect 1621 1909 1659 1943
rect 1693 1909 1731 1943
rect 1765 1909 1803 1943
rect 1837 1909 1875 1943
rect 1909 1909 1947 1943
rect 1981 1909 2019 1943
rect 2053 1909 2115 1943
rect 1575 1903 2115 1909
rect -45 1900 -39 1903
rect 2109 1900 2115 1903
rect 2167 1900 2173 1952
rect 646 1821 652 1873
rect 704 1861 710 1873
rect 1125 1864 1183 1870
rect 1125 1861 1137 1864
rect 704 1833 1137 1861
rect 704 1821 710 1833
rect 1125 1830 1137 1833
rect 1171 1861 1183 1864
rect 1387 1864 1445 1870
rect 1387 1861 1399 1864
rect 1171 1833 1399 1861
rect 1171 1830 1183 1833
rect 1125 1824 1183 1830
rect 1387 1830 1399 1833
rect 1433 1830 1445 1864
rect 1387 1824 1445 1830
rect -103 1753 -97 1805
rect -45 1753 -39 1805
rect 1035 1796 1093 1802
rect 1035 1762 1047 1796
rect 1081 1793 1093 1796
rect 1477 1796 1535 1802
rect 1477 1793 1489 1796
rect 1081 1765 1489 1793
rect 1081 1762 1093 1765
rect 1035 1756 1093 1762
rect 1477 1762 1489 1765
rect 1523 1762 1535 1796
rect 1477 1756 1535 1762
rect 2109 1753 2115 1805
rect 2167 1753 2173 1805
rect 574 1685 580 1737
rect 632 1725 638 1737
rect 1125 1728 1183 1734
rect 1125 1725 1137 1728
rect 632 1697 1137 1725
rect 632 1685 638 1697
rect 1125 1694 1137 1697
rect 1171 1725 1183 1728
rect 1387 1728 1445 1734
rect 1387 1725 1399 1728
rect 1171 1697 1399 1725
rect 1171 1694 1183 1697
rect 1125 1688 1183 1694
rect 1387 1694 1399 1697
rect 1433 1694 1445 1728
rect 1387 1688 1445 1694
rect 718 1657 724 1669
rect -124 1629 724 1657
rect 718 1617 724 1629
rect 776 1617 782 1669
rect 3 1542 997 1548
rect 3 1508 15 1542
rect 49 1508 87 1542
rect 121 1508 159 1542
rect 193 1508 231 1542
rect 265 1508 303 1542
rect 337 1508 375 1542
rect 409 1508 447 1542
rect 481 1508 519 1542
rect 553 1508 591 1542
rect 625 1508 663 1542
rect 697 1508 735 1542
rect 769 1508 807 1542
rect 841 1508 879 1542
rect 913 1508 951 1542
rect 985 1539 997 1542
rect 1575 1542 2065 1548
rect 1575 1539 1587 1542
rect 985 1511 1587 1539
rect 985 1508 997 1511
rect 3 1502 997 1508
rect 1575 1508 1587 1511
rect 1621 1508 1659 1542
rect 1693 1508 1731 1542
rect 1765 1508 1803 1542
rect 1837 1508 1875 1542
rect 1909 1508 1947 1542
rect 1981 1508 2019 1542
rect 2053 1508 2065 1542
rect 1575 1502 2065 1508
rect -103 1372 -97 1424
rect -45 1421 -39 1424
rect 2109 1421 2115 1424
rect -45 1415 997 1421
rect -45 1381 15 1415
rect 49 1381 87 1415
rect 121 1381 159 1415
rect 193 1381 231 1415
rect 265 1381 303 1415
rect 337 1381 375 1415
rect 409 1381 447 1415
rect 481 1381 519 1415
rect 553 1381 591 1415
rect 625 1381 663 1415
rect 697 1381 735 1415
rect 769 1381 807 1415
rect 841 1381 879 1415
rect 913 1381 951 1415
rect 985 1381 997 1415
rect -45 1375 997 1381
rect 1575 1415 2115 1421
rect 1575 1381 1587 1415
rect 1621 1381 1659 1415
rect 1693 1381 1731 1415
rect 1765 1381 1803 1415
rect 1837 1381 1875 1415
rect 1909 1381 1947 1415
rect 1981 1381 2019 1415
rect 2053 1381 2115 1415
rect 1575 1375 2115 1381
rect -45 1372 -39 1375
rect 2109 1372 2115 1375
rect 2167 1372 2173 1424
rect 718 1293 724 1345
rect 776 1333 782 1345
rect 1125 1336 1183 1342
rect 1125 1333 1137 1336
rect 776 1305 1137 1333
rect 776 1293 782 1305
rect 1125 1302 1137 1305
rect 1171 1333 1183 1336
rect 1387 1336 1445 1342
rect 1387 1333 1399 1336
rect 1171 1305 1399 1333
rect 1171 1302 1183 1305
rect 1125 1296 1183 1302
rect 1387 1302 1399 1305
rect 1433 1302 1445 1336
rect 1387 1296 1445 1302
rect -103 1225 -97 1277
rect -45 1225 -39 1277
rect 1035 1268 1093 1274
rect 1035 1234 1047 1268
rect 1081 1265 1093 1268
rect 1477 1268 1535 1274
rect 1477 1265 1489 1268
rect 1081 1237 1489 1265
rect 1081 1234 1093 1237
rect 1035 1228 1093 1234
rect 1477 1234 1489 1237
rect 1523 1234 1535 1268
rect 1477 1228 1535 1234
rect 2109 1225 2115 1277
rect 2167 1225 2173 1277
rect 574 1157 580 1209
rect 632 1197 638 1209
rect 1125 1200 1183 1206
rect 1125 1197 1137 1200
rect 632 1169 1137 1197
rect 632 1157 638 1169
rect 1125 1166 1137 1169
rect 1171 1197 1183 1200
rect 1387 1200 1445 1206
rect 1387 1197 1399 1200
rect 1171 1169 1399 1197
rect 1171 1166 1183 1169
rect 1125 1160 1183 1166
rect 1387 1166 1399 1169
rect 1433 1166 1445 1200
rect 1387 1160 1445 1166
rect 790 1129 796 1141
rect -124 1101 796 1129
rect 790 1089 796 1101
rect 848 1089 854 1141
rect 3 1014 997 1020
rect 3 980 15 1014
rect 49 980 87 1014
rect 121 980 159 1014
rect 193 980 231 1014
rect 265 980 303 1014
rect 337 980 375 1014
rect 409 980 447 1014
rect 481 980 519 1014
rect 553 980 591 1014
rect 625 980 663 1014
rect 697 980 735 1014
rect 769 980 807 1014
rect 841 980 879 1014
rect 913 980 951 1014
rect 985 1011 997 1014
rect 1575 1014 2065 1020
rect 1575 1011 1587 1014
rect 985 983 1587 1011
rect 985 980 997 983
rect 3 974 997 980
rect 1575 980 1587 983
rect 1621 980 1659 1014
rect 1693 980 1731 1014
rect 1765 980 1803 1014
rect 1837 980 1875 1014
rect 1909 980 1947 1014
rect 1981 980 2019 1014
rect 2053 980 2065 1014
rect 1575 974 2065 980
rect -103 844 -97 896
rect -45 893 -39 896
rect 2109 893 2115 896
rect -45 887 997 893
rect -45 853 15 887
rect 49 853 87 887
rect 121 853 159 887
rect 193 853 231 887
rect 265 853 303 887
rect 337 853 375 887
rect 409 853 447 887
rect 481 853 519 887
rect 553 853 591 887
rect 625 853 663 887
rect 697 853 735 887
rect 769 853 807 887
rect 841 853 879 887
rect 913 853 951 887
rect 985 853 997 887
rect -45 847 997 853
rect 1575 887 2115 893
rect 1575 853 1587 887
rect 1621 853 1659 887
rect 1693 853 1731 887
rect 1765 853 1803 887
rect 1837 853 1875 887
rect 1909 853 1947 887
rect 1981 853 2019 887
rect 2053 853 2115 887
rect 1575 847 2115 853
rect -45 844 -39 847
rect 2109 844 2115 847
rect 2167 844 2173 896
rect 646 765 652 817
rect 704 805 710 817
rect 1125 808 1183 814
rect 1125 805 1137 808
rect 704 777 1137 805
rect 704 765 710 777
rect 1125 774 1137 777
rect 1171 805 1183 808
rect 1387 808 1445 814
rect 1387 805 1399 808
rect 1171 777 1399 805
rect 1171 774 1183 777
rect 1125 768 1183 774
rect 1387 774 1399 777
rect 1433 774 1445 808
rect 1387 768 1445 774
rect -103 697 -97 749
rect -45 697 -39 749
rect 1035 740 1093 746
rect 1035 706 1047 740
rect 1081 737 1093 740
rect 1477 740 1535 746
rect 1477 737 1489 740
rect 1081 709 1489 737
rect 1081 706 1093 709
rect 1035 700 1093 706
rect 1477 706 1489 709
rect 1523 706 1535 740
rect 1477 700 1535 706
rect 2109 697 2115 749
rect 2167 697 2173 749
rect 790 629 796 681
rect 848 669 854 681
rect 1125 672 1183 678
rect 1125 669 1137 672
rect 848 641 1137 669
rect 848 629 854 641
rect 1125 638 1137 641
rect 1171 669 1183 672
rect 1387 672 1445 678
rect 1387 669 1399 672
rect 1171 641 1399 669
rect 1171 638 1183 641
rect 1125 632 1183 638
rect 1387 638 1399 641
rect 1433 638 1445 672
rect 1387 632 1445 638
rect 646 601 652 613
rect -124 573 652 601
rect 646 561 652 573
rect 704 561 710 613
rect 3 486 997 492
rect 3 452 15 486
rect 49 452 87 486
rect 121 452 159 486
rect 193 452 231 486
rect 265 452 303 486
rect 337 452 375 486
rect 409 452 447 486
rect 481 452 519 486
rect 553 452 591 486
rect 625 452 663 486
rect 697 452 735 486
rect 769 452 807 486
rect 841 452 879 486
rect 913 452 951 486
rect 985 483 997 486
rect 1575 486 2065 492
rect 1575 483 1587 486
rect 985 455 1587 483
rect 985 452 997 455
rect 3 446 997 452
rect 1575 452 1587 455
rect 1621 452 1659 486
rect 1693 452 1731 486
rect 1765 452 1803 486
rect 1837 452 1875 486
rect 1909 452 1947 486
rect 1981 452 2019 486
rect 2053 452 2065 486
rect 1575 446 2065 452
rect -103 316 -97 368
rect -45 365 -39 368
rect 2109 365 2115 368
rect -45 359 997 365
rect -45 325 15 359
rect 49 325 87 359
rect 121 325 159 359
rect 193 325 231 359
rect 265 325 303 359
rect 337 325 375 359
rect 409 325 447 359
rect 481 325 519 359
rect 553 325 591 359
rect 625 325 663 359
rect 697 325 735 359
rect 769 325 807 359
rect 841 325 879 359
rect 913 325 951 359
rect 985 325 997 359
rect -45 319 997 325
rect 1575 359 2115 365
rect 1575 325 1587 359
rect 1621 325 1659 359
rect 1693 325 1731 359
rect 1765 325 1803 359
rect 1837 325 1875 359
rect 1909 325 1947 359
rect 1981 325 2019 359
rect 2053 325 2115 359
rect 1575 319 2115 325
rect -45 316 -39 319
rect 2109 316 2115 319
rect 2167 316 2173 368
rect 718 237 724 289
rect 776 277 782 289
rect 1125 280 1183 286
rect 1125 277 1137 280
rect 776 249 1137 277
rect 776 237 782 249
rect 1125 246 1137 249
rect 1171 277 1183 280
rect 1387 280 1445 286
rect 1387 277 1399 280
rect 1171 249 1399 277
rect 1171 246 1183 249
rect 1125 240 1183 246
rect 1387 246 1399 249
rect 1433 246 1445 280
rect 1387 240 1445 246
rect -103 169 -97 221
rect -45 169 -39 221
rect 1035 212 1093 218
rect 1035 178 1047 212
rect 1081 209 1093 212
rect 1477 212 1535 218
rect 1477 209 1489 212
rect 1081 181 1489 209
rect 1081 178 1093 181
rect 1035 172 1093 178
rect 1477 178 1489 181
rect 1523 178 1535 212
rect 1477 172 1535 178
rect 2109 169 2115 221
rect 2167 169 2173 221
rect 790 101 796 153
rect 848 141 854 153
rect 1125 144 1183 150
rect 1125 141 1137 144
rect 848 113 1137 141
rect 848 101 854 113
rect 1125 110 1137 113
rect 1171 141 1183 144
rect 1387 144 1445 150
rect 1387 141 1399 144
rect 1171 113 1399 141
rect 1171 110 1183 113
rect 1125 104 1183 110
rect 1387 110 1399 113
rect 1433 110 1445 144
rect 1387 104 1445 110
rect 574 73 580 85
rect -124 45 580 73
rect 574 33 580 45
rect 632 33 638 85
<< via1 >>
rect -97 1943 -45 1952
rect -97 1909 -88 1943
rect -88 1909 -54 1943
rect -54 1909 -45 1943
rect -97 1900 -45 1909
rect 2115 1943 2167 1952
rect 2115 1909 2124 1943
rect 2124 1909 2158 1943
rect 2158 1909 2167 1943
rect 2115 1900 2167 1909
rect 652 1821 704 1873
rect -97 1796 -45 1805
rect -97 1762 -88 1796
rect -88 1762 -54 1796
rect -54 1762 -45 1796
rect -97 1753 -45 1762
rect 2115 1796 2167 1805
rect 2115 1762 2124 1796
rect 2124 1762 2158 1796
rect 2158 1762 2167 1796
rect 2115 1753 2167 1762
rect 580 1685 632 1737
rect 724 1617 776 1669
rect -97 1415 -45 1424
rect -97 1381 -88 1415
rect -88 1381 -54 1415
rect -54 1381 -45 1415
rect -97 1372 -45 1381
rect 2115 1415 2167 1424
rect 2115 1381 2124 1415
rect 2124 1381 2158 1415
rect 2158 1381 2167 1415
rect 2115 1372 2167 1381
rect 724 1293 776 1345
rect -97 1268 -45 1277
rect -97 1234 -88 1268
rect -88 1234 -54 1268
rect -54 1234 -45 1268
rect -97 1225 -45 1234
rect 2115 1268 2167 1277
rect 2115 1234 2124 1268
rect 2124 1234 2158 1268
rect 2158 1234 2167 1268
rect 2115 1225 2167 1234
rect 580 1157 632 1209
rect 796 1089 848 1141
rect -97 887 -45 896
rect -97 853 -88 887
rect -88 853 -54 887
rect -54 853 -45 887
rect -97 844 -45 853
rect 2115 887 2167 896
rect 2115 853 2124 887
rect 2124 853 2158 887
rect 2158 853 2167 887
rect 2115 844 2167 853
rect 652 765 704 817
rect -97 740 -45 749
rect -97 706 -88 740
rect -88 706 -54 740
rect -54 706 -45 740
rect -97 697 -45 706
rect 2115 740 2167 749
rect 2115 706 2124 740
rect 2124 706 2158 740
rect 2158 706 2167 740
rect 2115 697 2167 706
rect 796 629 848 681
rect 652 561 704 613
rect -97 359 -45 368
rect -97 325 -88 359
rect -88 325 -54 359
rect -54 325 -45 359
rect -97 316 -45 325
rect 2115 359 2167 368
rect 2115 325 2124 359
rect 2124 325 2158 359
rect 2158 325 2167 359
rect 2115 316 2167 325
rect 724 237 776 289
rect -97 212 -45 221
rect -97 178 -88 212
rect -88 178 -54 212
rect -54 178 -45 212
rect -97 169 -45 178
rect 2115 212 2167 221
rect 2115 178 2124 212
rect 2124 178 2158 212
rect 2158 178 2167 212
rect 2115 169 2167 178
rect 796 101 848 153
rect 580 33 632 85
<< metal2 >>
rect -103 1952 -39 2206
rect -103 1900 -97 1952
rect -45 1900 -39 1952
rect -103 1805 -39 1900
rect 2109 1952 2173 2206
rect 2109 1900 2115 1952
rect 2167 1900 2173 1952
rect -103 1753 -97 1805
rect -45 1753 -39 1805
rect -103 1424 -39 1753
rect 592 1743 620 1879
rect 652 1873 704 1879
rect 652 1815 704 1821
rect 580 1737 632 1743
rect 580 1679 632 1685
rect -103 1372 -97 1424
rect -45 1372 -39 1424
rect -103 1277 -39 1372
rect -103 1225 -97 1277
rect -45 1225 -39 1277
rect -103 896 -39 1225
rect 592 1215 620 1679
rect 580 1209 632 1215
rect 580 1151 632 1157
rect -103 844 -97 896
rect -45 844 -39 896
rect -103 749 -39 844
rect -103 697 -97 749
rect -45 697 -39 749
rect -103 368 -39 697
rect -103 316 -97 368
rect -45 316 -39 368
rect -103 221 -39 316
rect -103 169 -97 221
rect -45 169 -39 221
rect -103 -94 -39 169
rect 592 91 620 1151
rect 664 823 692 1815
rect 736 1675 764 1879
rect 724 1669 776 1675
rect 724 1611 776 1617
rect 736 1351 764 1611
rect 724 1345 776 1351
rect 724 1287 776 1293
rect 652 817 704 823
rect 652 759 704 765
rect 664 619 692 759
rect 652 613 704 619
rect 652 555 704 561
rect 580 85 632 91
rect 580 27 632 33
rect 664 27 692 555
rect 736 295 764 1287
rect 808 1147 836 1879
rect 2109 1805 2173 1900
rect 2109 1753 2115 1805
rect 2167 1753 2173 1805
rect 2109 1424 2173 1753
rect 2109 1372 2115 1424
rect 2167 1372 2173 1424
rect 2109 1277 2173 1372
rect 2109 1225 2115 1277
rect 2167 1225 2173 1277
rect 796 1141 848 1147
rect 796 1083 848 1089
rect 808 687 836 1083
rect 2109 896 2173 1225
rect 2109 844 2115 896
rect 2167 844 2173 896
rect 2109 749 2173 844
rect 2109 697 2115 749
rect 2167 697 2173 749
rect 796 681 848 687
rect 796 623 848 629
rect 724 289 776 295
rect 724 231 776 237
rect 736 27 764 231
rect 808 159 836 623
rect 2109 368 2173 697
rect 2109 316 2115 368
rect 2167 316 2173 368
rect 2109 221 2173 316
rect 2109 169 2115 221
rect 2167 169 2173 221
rect 796 153 848 159
rect 796 95 848 101
rect 808 27 836 95
rect 2109 -94 2173 169
<< labels >>
rlabel metal1 -124 573 -84 601 0 X0
port 1 nsew
rlabel metal1 -124 45 -84 73 0 X1
port 2 nsew
rlabel metal1 -124 1629 -84 1657 0 XB0
port 3 nsew
rlabel metal1 -124 1101 -84 1129 0 XB1
port 4 nsew
rlabel metal1 1154 455 1194 483 0 P0
port 5 nsew
rlabel metal1 1154 983 1194 1011 0 P1
port 6 nsew
rlabel metal1 1154 1511 1194 1539 0 P2
port 7 nsew
rlabel metal1 1154 2039 1194 2067 0 P3
port 8 nsew
rlabel metal2 -103 2146 -39 2206 0 VDD
port 9 nsew
rlabel metal2 2109 2146 2173 2206 0 VSS
port 10 nsew
<< end >>
