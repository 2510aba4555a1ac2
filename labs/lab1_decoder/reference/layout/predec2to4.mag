magic
tech sky130A
magscale 1 2
timestamp 1797386755
<< checkpaint >>
rect -1384 -1357 3454 3437
<< nwell >>
rect -124 -97 1290 2177
<< pwell >>
rect 1290 -97 2194 2177
<< pmoslvt >>
rect 0 1921 1000 1991
rect 0 1785 600 1855
rect 0 1649 600 1719
rect 0 1401 1000 1471
rect 0 1265 600 1335
rect 0 1129 600 1199
rect 0 881 1000 951
rect 0 745 600 815
rect 0 609 600 679
rect 0 361 1000 431
rect 0 225 600 295
rect 0 89 600 159
<< nmoslvt >>
rect 1570 1941 2070 1971
rect 1570 1805 1870 1835
rect 1570 1669 1870 1699
rect 1570 1421 2070 1451
rect 1570 1285 1870 1315
rect 1570 1149 1870 1179
rect 1570 901 2070 931
rect 1570 765 1870 795
rect 1570 629 1870 659
rect 1570 381 2070 411
rect 1570 245 1870 275
rect 1570 109 1870 139
<< ndiff >>
rect 1570 2041 2070 2053
rect 1570 2007 1582 2041
rect 2058 2007 2070 2041
rect 1570 1971 2070 2007
rect 1570 1905 2070 1941
rect 1570 1871 1582 1905
rect 1858 1871 2070 1905
rect 1570 1850 2070 1871
rect 1570 1835 1870 1850
rect 1570 1699 1870 1805
rect 1570 1633 1870 1669
rect 1570 1599 1582 1633
rect 1858 1599 1870 1633
rect 1570 1587 1870 1599
rect 1570 1521 2070 1533
rect 1570 1487 1582 1521
rect 2058 1487 2070 1521
rect 1570 1451 2070 1487
rect 1570 1385 2070 1421
rect 1570 1351 1582 1385
rect 1858 1351 2070 1385
rect 1570 1330 2070 1351
rect 1570 1315 1870 1330
rect 1570 1179 1870 1285
rect 1570 1113 1870 1149
rect 1570 1079 1582 1113
rect 1858 1079 1870 1113
rect 1570 1067 1870 1079
rect 1570 1001 2070 1013
rect 1570 967 1582 1001
rect 2058 967 2070 1001
rect 1570 931 2070 967
rect 1570 865 2070 901
rect 1570 831 1582 865
rect 1858 831 2070 865
rect 1570 810 2070 831
rect 1570 795 1870 810
rect 1570 659 1870 765
rect 1570 593 1870 629
rect 1570 559 1582 593
rect 1858 559 1870 593
rect 1570 547 1870 559
rect 1570 481 2070 493
rect 1570 447 1582 481
rect 2058 447 2070 481
rect 1570 411 2070 447
rect 1570 345 2070 381
rect 1570 311 1582 345
rect 1858 311 2070 345
rect 1570 290 2070 311
rect 1570 275 1870 290
rect 1570 139 1870 245
rect 1570 73 1870 109
rect 1570 39 1582 73
rect 1858 39 1870 73
rect 1570 27 1870 39
<< pdiff >>
rect 0 2041 1000 2053
rect 0 2007 12 2041
rect 988 2007 1000 2041
rect 0 1991 1000 2007
rect 0 1905 1000 1921
rect 0 1871 12 1905
rect 588 1871 1000 1905
rect 0 1870 1000 1871
rect 0 1855 600 1870
rect 0 1769 600 1785
rect 0 1735 12 1769
rect 588 1735 600 1769
rect 0 1719 600 1735
rect 0 1633 600 1649
rect 0 1599 12 1633
rect 588 1599 600 1633
rect 0 1587 600 1599
rect 0 1521 1000 1533
rect 0 1487 12 1521
rect 988 1487 1000 1521
rect 0 1471 1000 1487
rect 0 1385 1000 1401
rect 0 1351 12 1385
rect 588 1351 1000 1385
rect 0 1350 1000 1351
rect 0 1335 600 1350
rect 0 1249 600 1265
rect 0 1215 12 1249
rect 588 1215 600 1249
rect 0 1199 600 1215
rect 0 1113 600 1129
rect 0 1079 12 1113
rect 588 1079 600 1113
rect 0 1067 600 1079
rect 0 1001 1000 1013
rect 0 967 12 1001
rect 988 967 1000 1001
rect 0 951 1000 967
rect 0 865 1000 881
rect 0 831 12 865
rect 588 831 1000 865
rect 0 830 1000 831
rect 0 815 600 830
rect 0 729 600 745
rect 0 695 12 729
rect 588 695 600 729
rect 0 679 600 695
rect 0 593 600 609
rect 0 559 12 593
rect 588 559 600 593
rect 0 547 600 559
rect 0 481 1000 493
rect 0 447 12 481
rect 988 447 1000 481
rect 0 431 1000 447
rect 0 345 1000 361
rect 0 311 12 345
rect 588 311 1000 345
rect 0 310 1000 311
rect 0 295 600 310
rect 0 209 600 225
rect 0 175 12 209
rect 588 175 600 209
rect 0 159 600 175
rect 0 73 600 89
rect 0 39 12 73
rect 588 39 600 73
rect 0 27 600 39
<< ndiffc >>
rect 1582 2007 2058 2041
rect 1582 1871 1858 1905
rect 1582 1599 1858 1633
rect 1582 1487 2058 1521
rect 1582 1351 1858 1385
rect 1582 1079 1858 1113
rect 1582 967 2058 1001
rect 1582 831 1858 865
rect 1582 559 1858 593
rect 1582 447 2058 481
rect 1582 311 1858 345
rect 1582 39 1858 73
<< pdiffc >>
rect 12 2007 988 2041
rect 12 1871 588 1905
rect 12 1735 588 1769
rect 12 1599 588 1633
rect 12 1487 988 1521
rect 12 1351 588 1385
rect 12 1215 588 1249
rect 12 1079 588 1113
rect 12 967 988 1001
rect 12 831 588 865
rect 12 695 588 729
rect 12 559 588 593
rect 12 447 988 481
rect 12 311 588 345
rect 12 175 588 209
rect 12 39 588 73
<< psubdiff >>
rect 1316 2107 1400 2141
rect 2074 2107 2158 2141
rect 1316 2057 1350 2107
rect 2124 2057 2158 2107
rect 1316 -27 1350 23
rect 2124 -27 2158 23
rect 1316 -61 1400 -27
rect 2074 -61 2158 -27
<< nsubdiff >>
rect -88 2107 -4 2141
rect 1170 2107 1254 2141
rect -88 2057 -54 2107
rect 1220 2057 1254 2107
rect -88 -27 -54 23
rect 1220 -27 1254 23
rect -88 -61 -4 -27
rect 1170 -61 1254 -27
<< psubdiffcont >>
rect 1400 2107 2074 2141
rect 1316 23 1350 2057
rect 2124 23 2158 2057
rect 1400 -61 2074 -27
<< nsubdiffcont >>
rect -4 2107 1170 2141
rect -88 23 -54 2057
rect 1220 23 1254 2057
rect -4 -61 1170 -27
<< poly >>
rect -26 1921 0 1991
rect 1000 1973 1097 1991
rect 1000 1939 1047 1973
rect 1081 1939 1097 1973
rect 1000 1921 1097 1939
rect -26 1785 0 1855
rect 600 1837 1187 1855
rect 600 1803 1137 1837
rect 1171 1803 1187 1837
rect 600 1785 1187 1803
rect -26 1649 0 1719
rect 600 1701 1187 1719
rect 600 1667 1137 1701
rect 1171 1667 1187 1701
rect 600 1649 1187 1667
rect -26 1401 0 1471
rect 1000 1453 1097 1471
rect 1000 1419 1047 1453
rect 1081 1419 1097 1453
rect 1000 1401 1097 1419
rect -26 1265 0 1335
rect 600 1317 1187 1335
rect 600 1283 1137 1317
rect 1171 1283 1187 1317
rect 600 1265 1187 1283
rect -26 1129 0 1199
rect 600 1181 1187 1199
rect 600 1147 1137 1181
rect 1171 1147 1187 1181
rect 600 1129 1187 1147
rect -26 881 0 951
rect 1000 933 1097 951
rect 1000 899 1047 933
rect 1081 899 1097 933
rect 1000 881 1097 899
rect -26 745 0 815
rect 600 797 1187 815
rect 600 763 1137 797
rect 1171 763 1187 797
rect 600 745 1187 763
rect -26 609 0 679
rect 600 661 1187 679
rect 600 627 1137 661
rect 1171 627 1187 661
rect 600 609 1187 627
rect -26 361 0 431
rect 1000 413 1097 431
rect 1000 379 1047 413
rect 1081 379 1097 413
rect 1000 361 1097 379
rect -26 225 0 295
rect 600 277 1187 295
rect 600 243 1137 277
rect 1171 243 1187 277
rect 600 225 1187 243
rect -26 89 0 159
rect 600 141 1187 159
rect 600 107 1137 141
rect 1171 107 1187 141
rect 600 89 1187 107
rect 1473 1973 1539 1989
rect 1473 1939 1489 1973
rect 1523 1971 1539 1973
rect 1523 1941 1570 1971
rect 2070 1941 2096 1971
rect 1523 1939 1539 1941
rect 1473 1923 1539 1939
rect 1383 1837 1449 1853
rect 1383 1803 1399 1837
rect 1433 1835 1449 1837
rect 1433 1805 1570 1835
rect 1870 1805 1896 1835
rect 1433 1803 1449 1805
rect 1383 1787 1449 1803
rect 1383 1701 1449 1717
rect 1383 1667 1399 1701
rect 1433 1699 1449 1701
rect 1433 1669 1570 1699
rect 1870 1669 1896 1699
rect 1433 1667 1449 1669
rect 1383 1651 1449 1667
rect 1473 1453 1539 1469
rect 1473 1419 1489 1453
rect 1523 1451 1539 1453
rect 1523 1421 1570 1451
rect 2070 1421 2096 1451
rect 1523 1419 1539 1421
rect 1473 1403 1539 1419
rect 1383 1317 1449 1333
rect 1383 1283 1399 1317
rect 1433 1315 1449 1317
rect 1433 1285 1570 1315
rect 1870 1285 1896 1315
rect 1433 1283 1449 1285
rect 1383 1267 1449 1283
rect 1383 1181 1449 1197
rect 1383 1147 1399 1181
rect 1433 1179 1449 1181
rect 1433 1149 1570 1179
rect 1870 1149 1896 1179
rect 1433 1147 1449 1149
rect 1383 1131 1449 1147
rect 1473 933 1539 949
rect 1473 899 1489 933
rect 1523 931 1539 933
rect 1523 901 1570 931
rect 2070 901 2096 931
rect 1523 899 1539 901
rect 1473 883 1539 899
rect 1383 797 1449 813
rect 1383 763 1399 797
rect 1433 795 1449 797
rect 1433 765 1570 795
rect 1870 765 1896 795
rect 1433 763 1449 765
rect 1383 747 1449 763
rect 1383 661 1449 677
rect 1383 627 1399 661
rect 1433 659 1449 661
rect 1433 629 1570 659
rect 1870 629 1896 659
rect 1433 627 1449 629
rect 1383 611 1449 627
rect 1473 413 1539 429
rect 1473 379 1489 413
rect 1523 411 1539 413
rect 1523 381 1570 411
rect 2070 381 2096 411
rect 1523 379 1539 381
rect 1473 363 1539 379
rect 1383 277 1449 293
rect 1383 243 1399 277
rect 1433 275 1449 277
rect 1433 245 1570 275
rect 1870 245 1896 275
rect 1433 243 1449 245
rect 1383 227 1449 243
rect 1383 141 1449 157
rect 1383 107 1399 141
rect 1433 139 1449 141
rect 1433 109 1570 139
rect 1870 109 1896 139
rect 1433 107 1449 109
rect 1383 91 1449 107
<< polycont >>
rect 1047 1939 1081 1973
rect 1137 1803 1171 1837
rect 1137 1667 1171 1701
rect 1047 1419 1081 1453
rect 1137 1283 1171 1317
rect 1137 1147 1171 1181
rect 1047 899 1081 933
rect 1137 763 1171 797
rect 1137 627 1171 661
rect 1047 379 1081 413
rect 1137 243 1171 277
rect 1137 107 1171 141
rect 1489 1939 1523 1973
rect 1399 1803 1433 1837
rect 1399 1667 1433 1701
rect 1489 1419 1523 1453
rect 1399 1283 1433 1317
rect 1399 1147 1433 1181
rect 1489 899 1523 933
rect 1399 763 1433 797
rect 1399 627 1433 661
rect 1489 379 1523 413
rect 1399 243 1433 277
rect 1399 107 1433 141
<< locali >>
rect -88 2107 -4 2141
rect 1170 2107 1254 2141
rect -88 2057 -54 2107
rect 1220 2057 1254 2107
rect -4 2007 12 2041
rect 988 2007 1004 2041
rect 1047 1973 1081 1989
rect -54 1871 12 1905
rect 588 1871 604 1905
rect 1047 1769 1081 1939
rect 1137 1837 1171 1853
rect 1137 1787 1171 1803
rect -4 1735 12 1769
rect 588 1735 1047 1769
rect 1137 1701 1171 1717
rect 1137 1651 1171 1667
rect -54 1599 12 1633
rect 588 1599 604 1633
rect -4 1487 12 1521
rect 988 1487 1004 1521
rect 1047 1453 1081 1469
rect -54 1351 12 1385
rect 588 1351 604 1385
rect 1047 1249 1081 1419
rect 1137 1317 1171 1333
rect 1137 1267 1171 1283
rect -4 1215 12 1249
rect 588 1215 1047 1249
rect 1137 1181 1171 1197
rect 1137 1131 1171 1147
rect -54 1079 12 1113
rect 588 1079 604 1113
rect -4 967 12 1001
rect 988 967 1004 1001
rect 1047 933 1081 949
rect -54 831 12 865
rect 588 831 604 865
rect 1047 729 1081 899
rect 1137 797 1171 813
rect 1137 747 1171 763
rect -4 695 12 729
rect 588 695 1047 729
rect 1137 661 1171 677
rect 1137 611 1171 627
rect -54 559 12 593
rect 588 559 604 593
rect -4 447 12 481
rect 988 447 1004 481
rect 1047 413 1081 429
rect -54 311 12 345
rect 588 311 604 345
rect 1047 209 1081 379
rect 1137 277 1171 293
rect 1137 227 1171 243
rect -4 175 12 209
rect 588 175 1047 209
rect 1137 141 1171 157
rect 1137 91 1171 107
rect -54 39 12 73
rect 588 39 604 73
rect -88 -27 -54 23
rect 1220 -27 1254 23
rect -88 -61 -4 -27
rect 1170 -61 1254 -27
rect 1316 2107 1400 2141
rect 2074 2107 2158 2141
rect 1316 2057 1350 2107
rect 2124 2057 2158 2107
rect 1566 2007 1582 2041
rect 2058 2007 2074 2041
rect 1489 1973 1523 1989
rect 1399 1837 1433 1853
rect 1399 1787 1433 1803
rect 1489 1769 1523 1939
rect 1566 1871 1582 1905
rect 1858 1871 2124 1905
rect 1399 1701 1433 1717
rect 1399 1651 1433 1667
rect 1489 1633 1523 1735
rect 1489 1599 1582 1633
rect 1858 1599 1874 1633
rect 1566 1487 1582 1521
rect 2058 1487 2074 1521
rect 1489 1453 1523 1469
rect 1399 1317 1433 1333
rect 1399 1267 1433 1283
rect 1489 1249 1523 1419
rect 1566 1351 1582 1385
rect 1858 1351 2124 1385
rect 1399 1181 1433 1197
rect 1399 1131 1433 1147
rect 1489 1113 1523 1215
rect 1489 1079 1582 1113
rect 1858 1079 1874 1113
rect 1566 967 1582 1001
rect 2058 967 2074 1001
rect 1489 933 1523 949
rect 1399 797 1433 813
rect 1399 747 1433 763
rect 1489 729 1523 899
rect 1566 831 1582 865
rect 1858 831 2124 865
rect 1399 661 1433 677
rect 1399 611 1433 627
rect 1489 593 1523 695
rect 1489 559 1582 593
rect 1858 559 1874 593
rect 1566 447 1582 481
rect 2058 447 2074 481
rect 1489 413 1523 429
rect 1399 277 1433 293
rect 1399 227 1433 243
rect 1489 209 1523 379
rect 1566 311 1582 345
rect 1858 311 2124 345
rect 1399 141 1433 157
rect 1399 91 1433 107
rect 1489 73 1523 175
rect 1489 39 1582 73
rect 1858 39 1874 73
rect 1316 -27 1350 23
rect 2124 -27 2158 23
rect 1316 -61 1400 -27
rect 2074 -61 2158 -27
<< viali >>
rect 15 2007 49 2041
rect 87 2007 121 2041
rect 159 2007 193 2041
rect 231 2007 265 2041
rect 303 2007 337 2041
rect 375 2007 409 2041
rect 447 2007 481 2041
rect 519 2007 553 2041
rect 591 2007 625 2041
rect 663 2007 697 2041
rect 735 2007 769 2041
rect 807 2007 841 2041
rect 879 2007 913 2041
rect 951 2007 985 2041
rect 1137 1803 1171 1837
rect -88 1735 -54 1769
rect 1047 1735 1081 1769
rect 1137 1667 1171 1701
rect 15 1487 49 1521
rect 87 1487 121 1521
rect 159 1487 193 1521
rect 231 1487 265 1521
rect 303 1487 337 1521
rect 375 1487 409 1521
rect 447 1487 481 1521
rect 519 1487 553 1521
rect 591 1487 625 1521
rect 663 1487 697 1521
rect 735 1487 769 1521
rect 807 1487 841 1521
rect 879 1487 913 1521
rect 951 1487 985 1521
rect 1137 1283 1171 1317
rect -88 1215 -54 1249
rect 1047 1215 1081 1249
rect 1137 1147 1171 1181
rect 15 967 49 1001
rect 87 967 121 1001
rect 159 967 193 1001
rect 231 967 265 1001
rect 303 967 337 1001
rect 375 967 409 1001
rect 447 967 481 1001
rect 519 967 553 1001
rect 591 967 625 1001
rect 663 967 697 1001
rect 735 967 769 1001
rect 807 967 841 1001
rect 879 967 913 1001
rect 951 967 985 1001
rect 1137 763 1171 797
rect -88 695 -54 729
rect 1047 695 1081 729
rect 1137 627 1171 661
rect 15 447 49 481
rect 87 447 121 481
rect 159 447 193 481
rect 231 447 265 481
rect 303 447 337 481
rect 375 447 409 481
rect 447 447 481 481
rect 519 447 553 481
rect 591 447 625 481
rect 663 447 697 481
rect 735 447 769 481
rect 807 447 841 481
rect 879 447 913 481
rect 951 447 985 481
rect 1137 243 1171 277
rect -88 175 -54 209
rect 1047 175 1081 209
rect 1137 107 1171 141
rect 1587 2007 1621 2041
rect 1659 2007 1693 2041
rect 1731 2007 1765 2041
rect 1803 2007 1837 2041
rect 1875 2007 1909 2041
rect 1947 2007 1981 2041
rect 2019 2007 2053 2041
rect 1399 1803 1433 1837
rect 1489 1735 1523 1769
rect 1399 1667 1433 1701
rect 2124 1735 2158 1769
rect 1587 1487 1621 1521
rect 1659 1487 1693 1521
rect 1731 1487 1765 1521
rect 1803 1487 1837 1521
rect 1875 1487 1909 1521
rect 1947 1487 1981 1521
rect 2019 1487 2053 1521
rect 1399 1283 1433 1317
rect 1489 1215 1523 1249
rect 1399 1147 1433 1181
rect 2124 1215 2158 1249
rect 1587 967 1621 1001
rect 1659 967 1693 1001
rect 1731 967 1765 1001
rect 1803 967 1837 1001
rect 1875 967 1909 1001
rect 1947 967 1981 1001
rect 2019 967 2053 1001
rect 1399 763 1433 797
rect 1489 695 1523 729
rect 1399 627 1433 661
rect 2124 695 2158 729
rect 1587 447 1621 481
rect 1659 447 1693 481
rect 1731 447 1765 481
rect 1803 447 1837 481
rect 1875 447 1909 481
rect 1947 447 1981 481
rect 2019 447 2053 481
rect 1399 243 1433 277
rect 1489 175 1523 209
rect 1399 107 1433 141
rect 2124 175 2158 209
<< metal1 >>
rect 3 2041 997 2047
rect 3 2007 15 2041
rect 49 2007 87 2041
rect 121 2007 159 2041
rect 193 2007 231 2041
rect 265 2007 303 2041
rect 337 2007 375 2041
rect 409 2007 447 2041
rect 481 2007 519 2041
rect 553 2007 591 2041
rect 625 2007 663 2041
rect 697 2007 735 2041
rect 769 2007 807 2041
rect 841 2007 879 2041
rect 913 2007 951 2041
rect 985 2038 997 2041
rect 1575 2041 2065 2047
rect 1575 2038 1587 2041
rect 985 2010 1587 2038
rect 985 2007 997 2010
rect 3 2001 997 2007
rect 1575 2007 1587 2010
rect 1621 2007 1659 2041
rect 1693 2007 1731 2041
rect 1765 2007 1803 2041
rect 1837 2007 1875 2041
rect 1909 2007 1947 2041
rect 1981 2007 2019 2041
rect 2053 2007 2065 2041
rect 1575 2001 2065 2007
rect 790 1902 796 1914
rect -124 1874 796 1902
rect 790 1862 796 1874
rect 848 1862 854 1914
rect 574 1794 580 1846
rect 632 1834 638 1846
rect 1125 1837 1183 1843
rect 1125 1834 1137 1837
rect 632 1806 1137 1834
rect 632 1794 638 1806
rect 1125 1803 1137 1806
rect 1171 1834 1183 1837
rect 1387 1837 1445 1843
rect 1387 1834 1399 1837
rect 1171 1806 1399 1834
rect 1171 1803 1183 1806
rect 1125 1797 1183 1803
rect 1387 1803 1399 1806
rect 1433 1803 1445 1837
rect 1387 1797 1445 1803
rect -103 1726 -97 1778
rect -45 1726 -39 1778
rect 1035 1769 1093 1775
rect 1035 1735 1047 1769
rect 1081 1766 1093 1769
rect 1477 1769 1535 1775
rect 1477 1766 1489 1769
rect 1081 1738 1489 1766
rect 1081 1735 1093 1738
rect 1035 1729 1093 1735
rect 1477 1735 1489 1738
rect 1523 1735 1535 1769
rect 1477 1729 1535 1735
rect 2109 1726 2115 1778
rect 2167 1726 2173 1778
rect 646 1658 652 1710
rect 704 1698 710 1710
rect 1125 1701 1183 1707
rect 1125 1698 1137 1701
rect 704 1670 1137 1698
rect 704 1658 710 1670
rect 1125 1667 1137 1670
rect 1171 1698 1183 1701
rect 1387 1701 1445 1707
rect 1387 1698 1399 1701
rect 1171 1670 1399 1698
rect 1171 1667 1183 1670
rect 1125 1661 1183 1667
rect 1387 1667 1399 1670
rect 1433 1667 1445 1701
rect 1387 1661 1445 1667
rect 3 1521 997 1527
rect 3 1487 15 1521
rect 49 1487 87 1521
rect 121 1487 159 1521
rect 193 1487 231 1521
rect 265 1487 303 1521
rect 337 1487 375 1521
rect 409 1487 447 1521
rect 481 1487 519 1521
rect 553 1487 591 1521
rect 625 1487 663 1521
rect 697 1487 735 1521
rect 769 1487 807 1521
rect 841 1487 879 1521
rect 913 1487 951 1521
rect 985 1518 997 1521
rect 1575 1521 2065 1527
rect 1575 1518 1587 1521
rect 985 1490 1587 1518
rect 985 1487 997 1490
rect 3 1481 997 1487
rect 1575 1487 1587 1490
rect 1621 1487 1659 1521
rect 1693 1487 1731 1521
rect 1765 1487 1803 1521
rect 1837 1487 1875 1521
rect 1909 1487 1947 1521
rect 1981 1487 2019 1521
rect 2053 1487 2065 1521
rect 1575 1481 2065 1487
rect 646 1382 652 1394
rect -124 1354 652 1382
rect 646 1342 652 1354
rect 704 1342 710 1394
rect 790 1274 796 1326
rect 848 1314 854 1326
rect 1125 1317 1183 1323
rect 1125 1314 1137 1317
rect 848 1286 1137 1314
rect 848 1274 854 1286
rect 1125 1283 1137 1286
rect 1171 1314 1183 1317
rect 1387 1317 1445 1323
rect 1387 1314 1399 1317
rect 1171 1286 1399 1314
rect 1171 1283 1183 1286
rect 1125 1277 1183 1283
rect 1387 1283 1399 1286
rect 1433 1283 1445 1317
rect 1387 1277 1445 1283
rect -103 1206 -97 1258
rect -45 1206 -39 1258
rect 1035 1249 1093 1255
rect 1035 1215 1047 1249
rect 1081 1246 1093 1249
rect 1477 1249 1535 1255
rect 1477 1246 1489 1249
rect 1081 1218 1489 1246
rect 1081 1215 1093 1218
rect 1035 1209 1093 1215
rect 1477 1215 1489 1218
rect 1523 1215 1535 1249
rect 1477 1209 1535 1215
rect 2109 1206 2115 1258
rect 2167 1206 2173 1258
rect 646 1138 652 1190
rect 704 1178 710 1190
rect 1125 1181 1183 1187
rect 1125 1178 1137 1181
rect 704 1150 1137 1178
rect 704 1138 710 1150
rect 1125 1147 1137 1150
rect 1171 1178 1183 1181
rect 1387 1181 1445 1187
rect 1387 1178 1399 1181
rect 1171 1150 1399 1178
rect 1171 1147 1183 1150
rect 1125 1141 1183 1147
rect 1387 1147 1399 1150
rect 1433 1147 1445 1181
rect 1387 1141 1445 1147
rect 3 1001 997 1007
rect 3 967 15 1001
rect 49 967 87 1001
rect 121 967 159 1001
rect 193 967 231 1001
rect 265 967 303 1001
rect 337 967 375 1001
rect 409 967 447 1001
rect 481 967 519 1001
rect 553 967 591 1001
rect 625 967 663 1001
rect 697 967 735 1001
rect 769 967 807 1001
rect 841 967 879 1001
rect 913 967 951 1001
rect 985 998 997 1001
rect 1575 1001 2065 1007
rect 1575 998 1587 1001
rect 985 970 1587 998
rect 985 967 997 970
rect 3 961 997 967
rect 1575 967 1587 970
rect 1621 967 1659 1001
rect 1693 967 1731 1001
rect 1765 967 1803 1001
rect 1837 967 1875 1001
rect 1909 967 1947 1001
rect 1981 967 2019 1001
rect 2053 967 2065 1001
rect 1575 961 2065 967
rect 718 862 724 874
rect -124 834 724 862
rect 718 822 724 834
rect 776 822 782 874
rect 574 754 580 806
rect 632 794 638 806
rect 1125 797 1183 803
rect 1125 794 1137 797
rect 632 766 1137 794
rect 632 754 638 766
rect 1125 763 1137 766
rect 1171 794 1183 797
rect 1387 797 1445 803
rect 1387 794 1399 797
rect 1171 766 1399 794
rect 1171 763 1183 766
rect 1125 757 1183 763
rect 1387 763 1399 766
rect 1433 763 1445 797
rect 1387 757 1445 763
rect -103 686 -97 738
rect -45 686 -39 738
rect 1035 729 1093 735
rect 1035 695 1047 729
rect 1081 726 1093 729
rect 1477 729 1535 735
rect 1477 726 1489 729
rect 1081 698 1489 726
rect 1081 695 1093 698
rect 1035 689 1093 695
rect 1477 695 1489 698
rect 1523 695 1535 729
rect 1477 689 1535 695
rect 2109 686 2115 738
rect 2167 686 2173 738
rect 718 618 724 670
rect 776 658 782 670
rect 1125 661 1183 667
rect 1125 658 1137 661
rect 776 630 1137 658
rect 776 618 782 630
rect 1125 627 1137 630
rect 1171 658 1183 661
rect 1387 661 1445 667
rect 1387 658 1399 661
rect 1171 630 1399 658
rect 1171 627 1183 630
rect 1125 621 1183 627
rect 1387 627 1399 630
rect 1433 627 1445 661
rect 1387 621 1445 627
rect 3 481 997 487
rect 3 447 15 481
rect 49 447 87 481
rect 121 447 159 481
rect 193 447 231 481
rect 265 447 303 481
rect 337 447 375 481
rect 409 447 447 481
rect 481 447 519 481
rect 553 447 591 481
rect 625 447 663 481
rect 697 447 735 481
rect 769 447 807 481
rect 841 447 879 481
rect 913 447 951 481
rect 985 478 997 481
rect 1575 481 2065 487
rect 1575 478 1587 481
rect 985 450 1587 478
rect 985 447 997 450
rect 3 441 997 447
rect 1575 447 1587 450
rect 1621 447 1659 481
rect 1693 447 1731 481
rect 1765 447 1803 481
rect 1837 447 1875 481
rect 1909 447 1947 481
rect 1981 447 2019 481
rect 2053 447 2065 481
rect 1575 441 2065 447
rect 574 342 580 354
rect -124 314 580 342
rect 574 302 580 314
rect 632 302 638 354
rect 790 234 796 286
rect 848 274 854 286
rect 1125 277 1183 283
rect 1125 274 1137 277
rect 848 246 1137 274
rect 848 234 854 246
rect 1125 243 1137 246
rect 1171 274 1183 277
rect 1387 277 1445 283
rect 1387 274 1399 277
rect 1171 246 1399 274
rect 1171 243 1183 246
rect 1125 237 1183 243
rect 1387 243 1399 246
rect 1433 243 1445 277
rect 1387 237 1445 243
rect -103 166 -97 218
rect -45 166 -39 218
rect 1035 209 1093 215
rect 1035 175 1047 209
rect 1081 206 1093 209
rect 1477 209 1535 215
rect 1477 206 1489 209
rect 1081 178 1489 206
rect 1081 175 1093 178
rect 1035 169 1093 175
rect 1477 175 1489 178
rect 1523 175 1535 209
rect 1477 169 1535 175
rect 2109 166 2115 218
rect 2167 166 2173 218
rect 718 98 724 150
rect 776 138 782 150
rect 1125 141 1183 147
rect 1125 138 1137 141
rect 776 110 1137 138
rect 776 98 782 110
rect 1125 107 1137 110
rect 1171 138 1183 141
rect 1387 141 1445 147
rect 1387 138 1399 141
rect 1171 110 1399 138
rect 1171 107 1183 110
rect 1125 101 1183 107
rect 1387 107 1399 110
rect 1433 107 1445 141
rect 1387 101 1445 107
<< via1 >>
rect 796 1862 848 1914
rect 580 1794 632 1846
rect -97 1769 -45 1778
rect -97 1735 -88 1769
rect -88 1735 -54 1769
rect -54 1735 -45 1769
rect -97 1726 -45 1735
rect 2115 1769 2167 1778
rect 2115 1735 2124 1769
rect 2124 1735 2158 1769
rect 2158 1735 2167 1769
rect 2115 1726 2167 1735
rect 652 1658 704 1710
rect 652 1342 704 1394
rect 796 1274 848 1326
rect -97 1249 -45 1258
rect -97 1215 -88 1249
rect -88 1215 -54 1249
rect -54 1215 -45 1249
rect -97 1206 -45 1215
rect 2115 1249 2167 1258
rect 2115 1215 2124 1249
rect 2124 1215 2158 1249
rect 2158 1215 2167 1249
rect 2115 1206 2167 1215
rect 652 1138 704 1190
rect 724 822 776 874
rect 580 754 632 806
rect -97 729 -45 738
rect -97 695 -88 729
rect -88 695 -54 729
rect -54 695 -45 729
rect -97 686 -45 695
rect 2115 729 2167 738
rect 2115 695 2124 729
rect 2124 695 2158 729
rect 2158 695 2167 729
rect 2115 686 2167 695
rect 724 618 776 670
rect 580 302 632 354
rect 796 234 848 286
rect -97 209 -45 218
rect -97 175 -88 209
rect -88 175 -54 209
rect -54 175 -45 209
rect -97 166 -45 175
rect 2115 209 2167 218
rect 2115 175 2124 209
rect 2124 175 2158 209
rect 2158 175 2167 209
rect 2115 166 2167 175
rect 724 98 776 150
<< metal2 >>
rect -103 1778 -39 2177
rect 592 1852 620 1920
rect 580 1846 632 1852
rect 580 1788 632 1794
rect -103 1726 -97 1778
rect -45 1726 -39 1778
rect -103 1258 -39 1726
rect -103 1206 -97 1258
rect -45 1206 -39 1258
rect -103 738 -39 1206
rect 592 812 620 1788
rect 664 1716 692 1920
rect 652 1710 704 1716
rect 652 1652 704 1658
rect 664 1400 692 1652
rect 652 1394 704 1400
rect 652 1336 704 1342
rect 664 1196 692 1336
rect 652 1190 704 1196
rect 652 1132 704 1138
rect 580 806 632 812
rect 580 748 632 754
rect -103 686 -97 738
rect -45 686 -39 738
rect -103 218 -39 686
rect 592 360 620 748
rect 580 354 632 360
rect 580 296 632 302
rect -103 166 -97 218
rect -45 166 -39 218
rect -103 -97 -39 166
rect 592 92 620 296
rect 664 92 692 1132
rect 736 880 764 1920
rect 796 1914 848 1920
rect 796 1856 848 1862
rect 808 1332 836 1856
rect 2109 1778 2173 2177
rect 2109 1726 2115 1778
rect 2167 1726 2173 1778
rect 796 1326 848 1332
rect 796 1268 848 1274
rect 724 874 776 880
rect 724 816 776 822
rect 736 676 764 816
rect 724 670 776 676
rect 724 612 776 618
rect 736 156 764 612
rect 808 292 836 1268
rect 2109 1258 2173 1726
rect 2109 1206 2115 1258
rect 2167 1206 2173 1258
rect 2109 738 2173 1206
rect 2109 686 2115 738
rect 2167 686 2173 738
rect 796 286 848 292
rect 796 228 848 234
rect 724 150 776 156
rect 724 92 776 98
rect 808 92 836 228
rect 2109 218 2173 686
rect 2109 166 2115 218
rect 2167 166 2173 218
rect 2109 -97 2173 166
<< labels >>
rlabel metal1 -124 314 -84 342 0 X0
port 1 nsew
rlabel metal1 -124 1354 -84 1382 0 X1
port 2 nsew
rlabel metal1 -124 1874 -84 1902 0 XB0
port 3 nsew
rlabel metal1 -124 834 -84 862 0 XB1
port 4 nsew
rlabel metal1 1154 450 1194 478 0 P0
port 5 nsew
rlabel metal1 1154 970 1194 998 0 P1
port 6 nsew
rlabel metal1 1154 1490 1194 1518 0 P2
port 7 nsew
rlabel metal1 1154 2010 1194 2038 0 P3
port 8 nsew
rlabel metal2 -103 2117 -39 2177 0 VDD
port 9 nsew
rlabel metal2 2109 2117 2173 2177 0 VSS
port 10 nsew
<< end >>
