magic
tech sky130A
magscale 1 2
timestamp 1797444941
<< checkpaint >>
rect -342 5678 3526 5745
rect -1236 -1216 4420 5678
rect -732 -1293 3916 -1216
<< nwell >>
rect 24 44 3160 2034
<< pwell >>
rect 24 2058 3160 4418
<< pmoslvt >>
rect 1000 1244 1070 1444
rect 1285 1244 1355 1644
rect 1421 1244 1491 1444
rect 1557 1244 1627 1644
rect 1693 1244 1763 1444
rect 1829 1244 1899 1644
rect 2114 1244 2184 1444
rect 1224 324 1294 724
rect 1360 324 1430 724
rect 1754 324 1824 724
rect 1890 324 1960 724
<< nmoslvt >>
rect 1433 3948 1463 4248
rect 1529 3948 1559 4248
rect 1625 3948 1655 4248
rect 1721 3948 1751 4248
rect 1081 3228 1151 3528
rect 1217 3228 1287 3528
rect 1353 3228 1423 3528
rect 1489 3228 1559 3528
rect 1625 3228 1695 3528
rect 1761 3228 1831 3528
rect 1897 3228 1967 3528
rect 2033 3228 2103 3528
rect 1039 2488 1069 2588
rect 1304 2488 1334 2788
rect 1400 2488 1430 2788
rect 1754 2488 1784 2788
rect 1850 2488 1880 2788
rect 2115 2488 2145 2588
<< ndiff >>
rect 1371 4236 1433 4248
rect 1371 3960 1383 4236
rect 1417 3960 1433 4236
rect 1371 3948 1433 3960
rect 1463 4236 1529 4248
rect 1463 3960 1479 4236
rect 1513 3960 1529 4236
rect 1463 3948 1529 3960
rect 1559 4236 1625 4248
rect 1559 3960 1575 4236
rect 1609 3960 1625 4236
rect 1559 3948 1625 3960
rect 1655 4236 1721 4248
rect 1655 3960 1671 4236
rect 1705 3960 1721 4236
rect 1655 3948 1721 3960
rect 1751 4236 1813 4248
rect 1751 3960 1767 4236
rect 1801 3960 1813 4236
rect 1751 3948 1813 3960
rect 1019 3516 1081 3528
rect 1019 3240 1031 3516
rect 1065 3240 1081 3516
rect 1019 3228 1081 3240
rect 1151 3516 1217 3528
rect 1151 3240 1167 3516
rect 1201 3240 1217 3516
rect 1151 3228 1217 3240
rect 1287 3516 1353 3528
rect 1287 3240 1303 3516
rect 1337 3240 1353 3516
rect 1287 3228 1353 3240
rect 1423 3516 1489 3528
rect 1423 3240 1439 3516
rect 1473 3240 1489 3516
rect 1423 3228 1489 3240
rect 1559 3516 1625 3528
rect 1559 3240 1575 3516
rect 1609 3240 1625 3516
rect 1559 3228 1625 3240
rect 1695 3516 1761 3528
rect 1695 3240 1711 3516
rect 1745 3240 1761 3516
rect 1695 3228 1761 3240
rect 1831 3516 1897 3528
rect 1831 3240 1847 3516
rect 1881 3240 1897 3516
rect 1831 3228 1897 3240
rect 1967 3516 2033 3528
rect 1967 3240 1983 3516
rect 2017 3240 2033 3516
rect 1967 3228 2033 3240
rect 2103 3516 2165 3528
rect 2103 3240 2119 3516
rect 2153 3240 2165 3516
rect 2103 3228 2165 3240
rect 1242 2776 1304 2788
rect 977 2576 1039 2588
rect 977 2500 989 2576
rect 1023 2500 1039 2576
rect 977 2488 1039 2500
rect 1069 2576 1131 2588
rect 1069 2500 1085 2576
rect 1119 2500 1131 2576
rect 1069 2488 1131 2500
rect 1242 2500 1254 2776
rect 1288 2500 1304 2776
rect 1242 2488 1304 2500
rect 1334 2776 1400 2788
rect 1334 2500 1350 2776
rect 1384 2500 1400 2776
rect 1334 2488 1400 2500
rect 1430 2776 1492 2788
rect 1430 2500 1446 2776
rect 1480 2500 1492 2776
rect 1430 2488 1492 2500
rect 1692 2776 1754 2788
rect 1692 2500 1704 2776
rect 1738 2500 1754 2776
rect 1692 2488 1754 2500
rect 1784 2776 1850 2788
rect 1784 2500 1800 2776
rect 1834 2500 1850 2776
rect 1784 2488 1850 2500
rect 1880 2776 1942 2788
rect 1880 2500 1896 2776
rect 1930 2500 1942 2776
rect 1880 2488 1942 2500
rect 2053 2576 2115 2588
rect 2053 2500 2065 2576
rect 2099 2500 2115 2576
rect 2053 2488 2115 2500
rect 2145 2576 2207 2588
rect 2145 2500 2161 2576
rect 2195 2500 2207 2576
rect 2145 2488 2207 2500
<< pdiff >>
rect 1223 1632 1285 1644
rect 938 1432 1000 1444
rect 938 1256 950 1432
rect 984 1256 1000 1432
rect 938 1244 1000 1256
rect 1070 1432 1132 1444
rect 1070 1256 1086 1432
rect 1120 1256 1132 1432
rect 1070 1244 1132 1256
rect 1223 1256 1235 1632
rect 1269 1256 1285 1632
rect 1223 1244 1285 1256
rect 1355 1444 1388 1644
rect 1524 1444 1557 1644
rect 1355 1432 1421 1444
rect 1355 1256 1371 1432
rect 1405 1256 1421 1432
rect 1355 1244 1421 1256
rect 1491 1432 1557 1444
rect 1491 1256 1507 1432
rect 1541 1256 1557 1432
rect 1491 1244 1557 1256
rect 1627 1444 1660 1644
rect 1796 1444 1829 1644
rect 1627 1432 1693 1444
rect 1627 1256 1643 1432
rect 1677 1256 1693 1432
rect 1627 1244 1693 1256
rect 1763 1432 1829 1444
rect 1763 1256 1779 1432
rect 1813 1256 1829 1432
rect 1763 1244 1829 1256
rect 1899 1632 1961 1644
rect 1899 1256 1915 1632
rect 1949 1256 1961 1632
rect 1899 1244 1961 1256
rect 2052 1432 2114 1444
rect 2052 1256 2064 1432
rect 2098 1256 2114 1432
rect 2052 1244 2114 1256
rect 2184 1432 2246 1444
rect 2184 1256 2200 1432
rect 2234 1256 2246 1432
rect 2184 1244 2246 1256
rect 1162 712 1224 724
rect 1162 336 1174 712
rect 1208 336 1224 712
rect 1162 324 1224 336
rect 1294 712 1360 724
rect 1294 336 1310 712
rect 1344 336 1360 712
rect 1294 324 1360 336
rect 1430 712 1492 724
rect 1430 336 1446 712
rect 1480 336 1492 712
rect 1430 324 1492 336
rect 1692 712 1754 724
rect 1692 336 1704 712
rect 1738 336 1754 712
rect 1692 324 1754 336
rect 1824 712 1890 724
rect 1824 336 1840 712
rect 1874 336 1890 712
rect 1824 324 1890 336
rect 1960 712 2022 724
rect 1960 336 1976 712
rect 2010 336 2022 712
rect 1960 324 2022 336
<< ndiffc >>
rect 1383 3960 1417 4236
rect 1479 3960 1513 4236
rect 1575 3960 1609 4236
rect 1671 3960 1705 4236
rect 1767 3960 1801 4236
rect 1031 3240 1065 3516
rect 1167 3240 1201 3516
rect 1303 3240 1337 3516
rect 1439 3240 1473 3516
rect 1575 3240 1609 3516
rect 1711 3240 1745 3516
rect 1847 3240 1881 3516
rect 1983 3240 2017 3516
rect 2119 3240 2153 3516
rect 989 2500 1023 2576
rect 1085 2500 1119 2576
rect 1254 2500 1288 2776
rect 1350 2500 1384 2776
rect 1446 2500 1480 2776
rect 1704 2500 1738 2776
rect 1800 2500 1834 2776
rect 1896 2500 1930 2776
rect 2065 2500 2099 2576
rect 2161 2500 2195 2576
<< pdiffc >>
rect 950 1256 984 1432
rect 1086 1256 1120 1432
rect 1235 1256 1269 1632
rect 1371 1256 1405 1432
rect 1507 1256 1541 1432
rect 1643 1256 1677 1432
rect 1779 1256 1813 1432
rect 1915 1256 1949 1632
rect 2064 1256 2098 1432
rect 2200 1256 2234 1432
rect 1174 336 1208 712
rect 1310 336 1344 712
rect 1446 336 1480 712
rect 1704 336 1738 712
rect 1840 336 1874 712
rect 1976 336 2010 712
<< psubdiff >>
rect 60 4348 144 4382
rect 3040 4348 3124 4382
rect 60 4298 94 4348
rect 3090 4298 3124 4348
rect 60 2128 94 2178
rect 3090 2128 3124 2178
rect 60 2094 144 2128
rect 3040 2094 3124 2128
<< nsubdiff >>
rect 60 1964 144 1998
rect 3040 1964 3124 1998
rect 60 1914 94 1964
rect 3090 1914 3124 1964
rect 60 114 94 164
rect 3090 114 3124 164
rect 60 80 144 114
rect 3040 80 3124 114
<< psubdiffcont >>
rect 144 4348 3040 4382
rect 60 2178 94 4298
rect 3090 2178 3124 4298
rect 144 2094 3040 2128
<< nsubdiffcont >>
rect 144 1964 3040 1998
rect 60 164 94 1914
rect 3090 164 3124 1914
rect 144 80 3040 114
<< poly >>
rect 1433 4248 1463 4274
rect 1529 4248 1559 4274
rect 1625 4248 1655 4274
rect 1721 4248 1751 4274
rect 1433 3933 1463 3948
rect 1529 3933 1559 3948
rect 1625 3933 1655 3948
rect 1721 3933 1751 3948
rect 1433 3893 1751 3933
rect 1572 3831 1612 3893
rect 1559 3815 1625 3831
rect 1559 3781 1575 3815
rect 1609 3781 1625 3815
rect 1559 3765 1625 3781
rect 919 3583 985 3596
rect 2199 3583 2265 3596
rect 919 3580 1559 3583
rect 919 3546 935 3580
rect 969 3546 1559 3580
rect 919 3543 1559 3546
rect 919 3530 985 3543
rect 1081 3528 1151 3543
rect 1217 3528 1287 3543
rect 1353 3528 1423 3543
rect 1489 3528 1559 3543
rect 1625 3580 2265 3583
rect 1625 3546 2215 3580
rect 2249 3546 2265 3580
rect 1625 3543 2265 3546
rect 1625 3528 1695 3543
rect 1761 3528 1831 3543
rect 1897 3528 1967 3543
rect 2033 3528 2103 3543
rect 2199 3530 2265 3543
rect 1081 3202 1151 3228
rect 1217 3202 1287 3228
rect 1353 3202 1423 3228
rect 1489 3202 1559 3228
rect 1625 3202 1695 3228
rect 1761 3202 1831 3228
rect 1897 3202 1967 3228
rect 2033 3202 2103 3228
rect 1304 2788 1334 2814
rect 1400 2788 1430 2814
rect 1754 2788 1784 2814
rect 1850 2788 1880 2814
rect 1039 2588 1069 2614
rect 2115 2588 2145 2614
rect 1039 2473 1069 2488
rect 944 2433 1069 2473
rect 1304 2473 1334 2488
rect 1400 2473 1430 2488
rect 1304 2433 1430 2473
rect 1754 2473 1784 2488
rect 1850 2473 1880 2488
rect 1754 2433 1880 2473
rect 2115 2473 2145 2488
rect 2115 2433 2240 2473
rect 944 2261 984 2433
rect 1347 2371 1387 2433
rect 1334 2355 1400 2371
rect 1334 2321 1350 2355
rect 1384 2321 1400 2355
rect 1334 2305 1400 2321
rect 1797 2261 1837 2433
rect 2200 2371 2240 2433
rect 2187 2355 2253 2371
rect 2187 2321 2203 2355
rect 2237 2321 2253 2355
rect 2187 2305 2253 2321
rect 931 2245 997 2261
rect 931 2211 947 2245
rect 981 2211 997 2245
rect 931 2195 997 2211
rect 1784 2245 1850 2261
rect 1784 2211 1800 2245
rect 1834 2211 1850 2245
rect 1784 2195 1850 2211
rect 1285 1644 1355 1670
rect 1557 1644 1627 1670
rect 1829 1644 1899 1670
rect 1000 1444 1070 1470
rect 1421 1444 1491 1470
rect 1693 1444 1763 1470
rect 2114 1444 2184 1470
rect 1000 1189 1070 1244
rect 1285 1189 1355 1244
rect 1421 1189 1491 1244
rect 1557 1189 1627 1244
rect 1693 1189 1763 1244
rect 1829 1189 1899 1244
rect 2114 1189 2184 1244
rect 1015 1017 1055 1189
rect 1159 1111 1225 1127
rect 1159 1077 1175 1111
rect 1209 1077 1225 1111
rect 1159 1061 1225 1077
rect 1002 1001 1068 1017
rect 1002 967 1018 1001
rect 1052 967 1068 1001
rect 1002 951 1068 967
rect 1172 779 1212 1061
rect 1300 1017 1340 1189
rect 1287 1001 1353 1017
rect 1287 967 1303 1001
rect 1337 967 1353 1001
rect 1287 951 1353 967
rect 1436 907 1476 1189
rect 1572 1017 1612 1189
rect 1708 1127 1748 1189
rect 1695 1111 1761 1127
rect 1695 1077 1711 1111
rect 1745 1077 1761 1111
rect 1695 1061 1761 1077
rect 1844 1017 1884 1189
rect 2129 1017 2169 1189
rect 1559 1001 1625 1017
rect 1559 967 1575 1001
rect 1609 967 1625 1001
rect 1559 951 1625 967
rect 1831 1001 1897 1017
rect 1831 967 1847 1001
rect 1881 967 1897 1001
rect 1831 951 1897 967
rect 2116 1001 2182 1017
rect 2116 967 2132 1001
rect 2166 967 2182 1001
rect 2116 951 2182 967
rect 1423 891 1489 907
rect 1423 857 1439 891
rect 1473 857 1489 891
rect 1423 841 1489 857
rect 1959 891 2025 907
rect 1959 857 1975 891
rect 2009 857 2025 891
rect 1959 841 2025 857
rect 1972 779 2012 841
rect 1172 739 1430 779
rect 1224 724 1294 739
rect 1360 724 1430 739
rect 1754 739 2012 779
rect 1754 724 1824 739
rect 1890 724 1960 739
rect 1224 298 1294 324
rect 1360 298 1430 324
rect 1754 298 1824 324
rect 1890 298 1960 324
<< polycont >>
rect 1575 3781 1609 3815
rect 935 3546 969 3580
rect 2215 3546 2249 3580
rect 1350 2321 1384 2355
rect 2203 2321 2237 2355
rect 947 2211 981 2245
rect 1800 2211 1834 2245
rect 1175 1077 1209 1111
rect 1018 967 1052 1001
rect 1303 967 1337 1001
rect 1711 1077 1745 1111
rect 1575 967 1609 1001
rect 1847 967 1881 1001
rect 2132 967 2166 1001
rect 1439 857 1473 891
rect 1975 857 2009 891
<< locali >>
rect 60 4348 143 4382
rect 3057 4348 3124 4382
rect 60 4298 94 4348
rect 3090 4298 3124 4348
rect 1383 4236 1417 4252
rect 1383 3944 1417 3960
rect 1479 4236 1513 4252
rect 1479 3944 1513 3960
rect 1575 4236 1609 4252
rect 1575 3944 1609 3960
rect 1671 4236 1705 4252
rect 1671 3944 1705 3960
rect 1767 4236 1801 4252
rect 1767 3944 1801 3960
rect 1575 3815 1609 3831
rect 1575 3765 1609 3781
rect 935 3580 969 3596
rect 935 3530 969 3546
rect 2215 3580 2249 3596
rect 1031 3516 1065 3532
rect 1031 3224 1065 3240
rect 1167 3516 1201 3532
rect 1167 3224 1201 3240
rect 1303 3516 1337 3532
rect 1303 3224 1337 3240
rect 1439 3516 1473 3532
rect 1439 3224 1473 3240
rect 1575 3516 1609 3532
rect 1575 3224 1609 3240
rect 1711 3516 1745 3532
rect 1711 3224 1745 3240
rect 1847 3516 1881 3532
rect 1847 3224 1881 3240
rect 1983 3516 2017 3532
rect 1983 3224 2017 3240
rect 2119 3516 2153 3532
rect 2215 3530 2249 3546
rect 2119 3224 2153 3240
rect 1254 2776 1288 2792
rect 989 2576 1023 2592
rect 989 2484 1023 2500
rect 1085 2576 1119 2592
rect 1085 2484 1119 2500
rect 1254 2484 1288 2500
rect 1350 2776 1384 2792
rect 1350 2484 1384 2500
rect 1446 2776 1480 2792
rect 1446 2484 1480 2500
rect 1704 2776 1738 2792
rect 1704 2484 1738 2500
rect 1800 2776 1834 2792
rect 1800 2484 1834 2500
rect 1896 2776 1930 2792
rect 1896 2484 1930 2500
rect 2065 2576 2099 2592
rect 2065 2484 2099 2500
rect 2161 2576 2195 2592
rect 2161 2484 2195 2500
rect 1350 2355 1384 2371
rect 1350 2305 1384 2321
rect 2203 2355 2237 2371
rect 2203 2305 2237 2321
rect 947 2245 981 2261
rect 947 2195 981 2211
rect 1800 2245 1834 2261
rect 1800 2195 1834 2211
rect 60 2128 94 2178
rect 3090 2128 3124 2178
rect 60 2094 143 2128
rect 3057 2094 3124 2128
rect 60 1964 143 1998
rect 3057 1964 3124 1998
rect 60 1914 94 1964
rect 3090 1914 3124 1964
rect 1235 1632 1269 1648
rect 950 1432 984 1448
rect 950 1240 984 1256
rect 1086 1432 1120 1448
rect 1086 1240 1120 1256
rect 1915 1632 1949 1648
rect 1235 1240 1269 1256
rect 1371 1432 1405 1448
rect 1371 1240 1405 1256
rect 1507 1432 1541 1448
rect 1507 1240 1541 1256
rect 1643 1432 1677 1448
rect 1643 1240 1677 1256
rect 1779 1432 1813 1448
rect 1779 1240 1813 1256
rect 1915 1240 1949 1256
rect 2064 1432 2098 1448
rect 2064 1240 2098 1256
rect 2200 1432 2234 1448
rect 2200 1240 2234 1256
rect 1175 1111 1209 1127
rect 1175 1061 1209 1077
rect 1711 1111 1745 1127
rect 1711 1061 1745 1077
rect 1018 1001 1052 1017
rect 1018 951 1052 967
rect 1303 1001 1337 1017
rect 1303 951 1337 967
rect 1575 1001 1609 1017
rect 1575 951 1609 967
rect 1847 1001 1881 1017
rect 1847 951 1881 967
rect 2132 1001 2166 1017
rect 2132 951 2166 967
rect 1439 891 1473 907
rect 1439 841 1473 857
rect 1975 891 2009 907
rect 1975 841 2009 857
rect 1174 712 1208 728
rect 1174 320 1208 336
rect 1310 712 1344 728
rect 1310 320 1344 336
rect 1446 712 1480 728
rect 1446 320 1480 336
rect 1704 712 1738 728
rect 1704 320 1738 336
rect 1840 712 1874 728
rect 1840 320 1874 336
rect 1976 712 2010 728
rect 1976 320 2010 336
rect 60 114 94 164
rect 3090 114 3124 164
rect 60 80 143 114
rect 3057 80 3124 114
<< viali >>
rect 143 4348 144 4382
rect 144 4348 177 4382
rect 503 4348 537 4382
rect 863 4348 897 4382
rect 1223 4348 1257 4382
rect 1583 4348 1617 4382
rect 1943 4348 1977 4382
rect 2303 4348 2337 4382
rect 2663 4348 2697 4382
rect 3023 4348 3040 4382
rect 3040 4348 3057 4382
rect 1383 4189 1417 4223
rect 1383 4117 1417 4151
rect 1383 4045 1417 4079
rect 1383 3973 1417 4007
rect 1479 4189 1513 4223
rect 1479 4117 1513 4151
rect 1479 4045 1513 4079
rect 1479 3973 1513 4007
rect 1575 4189 1609 4223
rect 1575 4117 1609 4151
rect 1575 4045 1609 4079
rect 1575 3973 1609 4007
rect 1671 4189 1705 4223
rect 1671 4117 1705 4151
rect 1671 4045 1705 4079
rect 1671 3973 1705 4007
rect 1767 4189 1801 4223
rect 1767 4117 1801 4151
rect 1767 4045 1801 4079
rect 1767 3973 1801 4007
rect 1575 3781 1609 3815
rect 935 3546 969 3580
rect 2215 3546 2249 3580
rect 1031 3469 1065 3503
rect 1031 3397 1065 3431
rect 1031 3325 1065 3359
rect 1031 3253 1065 3287
rect 1167 3469 1201 3503
rect 1167 3397 1201 3431
rect 1167 3325 1201 3359
rect 1167 3253 1201 3287
rect 1303 3469 1337 3503
rect 1303 3397 1337 3431
rect 1303 3325 1337 3359
rect 1303 3253 1337 3287
rect 1439 3469 1473 3503
rect 1439 3397 1473 3431
rect 1439 3325 1473 3359
rect 1439 3253 1473 3287
rect 1575 3469 1609 3503
rect 1575 3397 1609 3431
rect 1575 3325 1609 3359
rect 1575 3253 1609 3287
rect 1711 3469 1745 3503
rect 1711 3397 1745 3431
rect 1711 3325 1745 3359
rect 1711 3253 1745 3287
rect 1847 3469 1881 3503
rect 1847 3397 1881 3431
rect 1847 3325 1881 3359
rect 1847 3253 1881 3287
rect 1983 3469 2017 3503
rect 1983 3397 2017 3431
rect 1983 3325 2017 3359
rect 1983 3253 2017 3287
rect 2119 3469 2153 3503
rect 2119 3397 2153 3431
rect 2119 3325 2153 3359
rect 2119 3253 2153 3287
rect 1254 2729 1288 2763
rect 1254 2657 1288 2691
rect 989 2521 1023 2555
rect 1085 2521 1119 2555
rect 1254 2585 1288 2619
rect 1254 2513 1288 2547
rect 1350 2729 1384 2763
rect 1350 2657 1384 2691
rect 1350 2585 1384 2619
rect 1350 2513 1384 2547
rect 1446 2729 1480 2763
rect 1446 2657 1480 2691
rect 1446 2585 1480 2619
rect 1446 2513 1480 2547
rect 1704 2729 1738 2763
rect 1704 2657 1738 2691
rect 1704 2585 1738 2619
rect 1704 2513 1738 2547
rect 1800 2729 1834 2763
rect 1800 2657 1834 2691
rect 1800 2585 1834 2619
rect 1800 2513 1834 2547
rect 1896 2729 1930 2763
rect 1896 2657 1930 2691
rect 1896 2585 1930 2619
rect 1896 2513 1930 2547
rect 2065 2521 2099 2555
rect 2161 2521 2195 2555
rect 1350 2321 1384 2355
rect 2203 2321 2237 2355
rect 947 2211 981 2245
rect 1800 2211 1834 2245
rect 143 2094 144 2128
rect 144 2094 177 2128
rect 503 2094 537 2128
rect 863 2094 897 2128
rect 1223 2094 1257 2128
rect 1583 2094 1617 2128
rect 1943 2094 1977 2128
rect 2303 2094 2337 2128
rect 2663 2094 2697 2128
rect 3023 2094 3040 2128
rect 3040 2094 3057 2128
rect 143 1964 144 1998
rect 144 1964 177 1998
rect 503 1964 537 1998
rect 863 1964 897 1998
rect 1223 1964 1257 1998
rect 1583 1964 1617 1998
rect 1943 1964 1977 1998
rect 2303 1964 2337 1998
rect 2663 1964 2697 1998
rect 3023 1964 3040 1998
rect 3040 1964 3057 1998
rect 1235 1571 1269 1605
rect 1235 1499 1269 1533
rect 950 1363 984 1397
rect 950 1291 984 1325
rect 1086 1363 1120 1397
rect 1086 1291 1120 1325
rect 1235 1427 1269 1461
rect 1915 1571 1949 1605
rect 1915 1499 1949 1533
rect 1235 1355 1269 1389
rect 1235 1283 1269 1317
rect 1371 1363 1405 1397
rect 1371 1291 1405 1325
rect 1507 1363 1541 1397
rect 1507 1291 1541 1325
rect 1643 1363 1677 1397
rect 1643 1291 1677 1325
rect 1779 1363 1813 1397
rect 1779 1291 1813 1325
rect 1915 1427 1949 1461
rect 1915 1355 1949 1389
rect 1915 1283 1949 1317
rect 2064 1363 2098 1397
rect 2064 1291 2098 1325
rect 2200 1363 2234 1397
rect 2200 1291 2234 1325
rect 1175 1077 1209 1111
rect 1711 1077 1745 1111
rect 1018 967 1052 1001
rect 1303 967 1337 1001
rect 1575 967 1609 1001
rect 1847 967 1881 1001
rect 2132 967 2166 1001
rect 1439 857 1473 891
rect 1975 857 2009 891
rect 1174 651 1208 685
rect 1174 579 1208 613
rect 1174 507 1208 541
rect 1174 435 1208 469
rect 1174 363 1208 397
rect 1310 651 1344 685
rect 1310 579 1344 613
rect 1310 507 1344 541
rect 1310 435 1344 469
rect 1310 363 1344 397
rect 1446 651 1480 685
rect 1446 579 1480 613
rect 1446 507 1480 541
rect 1446 435 1480 469
rect 1446 363 1480 397
rect 1704 651 1738 685
rect 1704 579 1738 613
rect 1704 507 1738 541
rect 1704 435 1738 469
rect 1704 363 1738 397
rect 1840 651 1874 685
rect 1840 579 1874 613
rect 1840 507 1874 541
rect 1840 435 1874 469
rect 1840 363 1874 397
rect 1976 651 2010 685
rect 1976 579 2010 613
rect 1976 507 2010 541
rect 1976 435 2010 469
rect 1976 363 2010 397
rect 143 80 144 114
rect 144 80 177 114
rect 503 80 537 114
rect 863 80 897 114
rect 1223 80 1257 114
rect 1583 80 1617 114
rect 1943 80 1977 114
rect 2303 80 2337 114
rect 2663 80 2697 114
rect 3023 80 3040 114
rect 3040 80 3057 114
<< metal1 >>
rect 1377 4388 1423 4391
rect 1569 4388 1615 4391
rect 1761 4388 1807 4391
rect 60 4382 3124 4388
rect 60 4348 143 4382
rect 177 4348 503 4382
rect 537 4348 863 4382
rect 897 4348 1223 4382
rect 1257 4348 1583 4382
rect 1617 4348 1943 4382
rect 1977 4348 2303 4382
rect 2337 4348 2663 4382
rect 2697 4348 3023 4382
rect 3057 4348 3124 4382
rect 60 4342 3124 4348
rect 1377 4223 1423 4342
rect 1377 4189 1383 4223
rect 1417 4189 1423 4223
rect 1377 4151 1423 4189
rect 1377 4117 1383 4151
rect 1417 4117 1423 4151
rect 1377 4079 1423 4117
rect 1377 4045 1383 4079
rect 1417 4045 1423 4079
rect 1377 4007 1423 4045
rect 1377 3973 1383 4007
rect 1417 3973 1423 4007
rect 1377 3961 1423 3973
rect 1473 4223 1519 4235
rect 1473 4189 1479 4223
rect 1513 4189 1519 4223
rect 1473 4151 1519 4189
rect 1473 4117 1479 4151
rect 1513 4117 1519 4151
rect 1473 4079 1519 4117
rect 1473 4045 1479 4079
rect 1513 4045 1519 4079
rect 1473 4007 1519 4045
rect 1473 3973 1479 4007
rect 1513 3973 1519 4007
rect 1473 3704 1519 3973
rect 1569 4223 1615 4342
rect 1569 4189 1575 4223
rect 1609 4189 1615 4223
rect 1569 4151 1615 4189
rect 1569 4117 1575 4151
rect 1609 4117 1615 4151
rect 1569 4079 1615 4117
rect 1569 4045 1575 4079
rect 1609 4045 1615 4079
rect 1569 4007 1615 4045
rect 1569 3973 1575 4007
rect 1609 3973 1615 4007
rect 1569 3961 1615 3973
rect 1665 4223 1711 4235
rect 1665 4189 1671 4223
rect 1705 4189 1711 4223
rect 1665 4151 1711 4189
rect 1665 4117 1671 4151
rect 1705 4117 1711 4151
rect 1665 4079 1711 4117
rect 1665 4045 1671 4079
rect 1705 4045 1711 4079
rect 1665 4007 1711 4045
rect 1665 3973 1671 4007
rect 1705 3973 1711 4007
rect 1560 3824 1624 3827
rect 1560 3772 1566 3824
rect 1618 3772 1624 3824
rect 1560 3769 1624 3772
rect 1665 3704 1711 3973
rect 1761 4223 1807 4342
rect 1761 4189 1767 4223
rect 1801 4189 1807 4223
rect 1761 4151 1807 4189
rect 1761 4117 1767 4151
rect 1801 4117 1807 4151
rect 1761 4079 1807 4117
rect 1761 4045 1767 4079
rect 1801 4045 1807 4079
rect 1761 4007 1807 4045
rect 1761 3973 1767 4007
rect 1801 3973 1807 4007
rect 1761 3961 1807 3973
rect 1016 3652 1022 3704
rect 1074 3652 1080 3704
rect 1288 3652 1294 3704
rect 1346 3652 1352 3704
rect 1464 3652 1470 3704
rect 1522 3652 1528 3704
rect 1560 3652 1566 3704
rect 1618 3652 1624 3704
rect 1656 3652 1662 3704
rect 1714 3652 1720 3704
rect 1832 3652 1838 3704
rect 1890 3652 1896 3704
rect 2104 3652 2110 3704
rect 2162 3652 2168 3704
rect 920 3589 984 3592
rect 920 3537 926 3589
rect 978 3537 984 3589
rect 920 3534 984 3537
rect 1025 3503 1071 3652
rect 1025 3469 1031 3503
rect 1065 3469 1071 3503
rect 1025 3431 1071 3469
rect 1025 3397 1031 3431
rect 1065 3397 1071 3431
rect 1025 3359 1071 3397
rect 1025 3325 1031 3359
rect 1065 3325 1071 3359
rect 1025 3287 1071 3325
rect 1025 3253 1031 3287
rect 1065 3253 1071 3287
rect 1025 3241 1071 3253
rect 1161 3503 1207 3515
rect 1161 3469 1167 3503
rect 1201 3469 1207 3503
rect 1161 3431 1207 3469
rect 1161 3397 1167 3431
rect 1201 3397 1207 3431
rect 1161 3359 1207 3397
rect 1161 3325 1167 3359
rect 1201 3325 1207 3359
rect 1161 3287 1207 3325
rect 1161 3253 1167 3287
rect 1201 3253 1207 3287
rect 1161 3144 1207 3253
rect 1297 3503 1343 3652
rect 1297 3469 1303 3503
rect 1337 3469 1343 3503
rect 1297 3431 1343 3469
rect 1297 3397 1303 3431
rect 1337 3397 1343 3431
rect 1297 3359 1343 3397
rect 1297 3325 1303 3359
rect 1337 3325 1343 3359
rect 1297 3287 1343 3325
rect 1297 3253 1303 3287
rect 1337 3253 1343 3287
rect 1297 3241 1343 3253
rect 1433 3503 1479 3515
rect 1433 3469 1439 3503
rect 1473 3469 1479 3503
rect 1433 3431 1479 3469
rect 1433 3397 1439 3431
rect 1473 3397 1479 3431
rect 1433 3359 1479 3397
rect 1433 3325 1439 3359
rect 1473 3325 1479 3359
rect 1433 3287 1479 3325
rect 1433 3253 1439 3287
rect 1473 3253 1479 3287
rect 1433 3144 1479 3253
rect 1569 3503 1615 3652
rect 1569 3469 1575 3503
rect 1609 3469 1615 3503
rect 1569 3431 1615 3469
rect 1569 3397 1575 3431
rect 1609 3397 1615 3431
rect 1569 3359 1615 3397
rect 1569 3325 1575 3359
rect 1609 3325 1615 3359
rect 1569 3287 1615 3325
rect 1569 3253 1575 3287
rect 1609 3253 1615 3287
rect 1569 3241 1615 3253
rect 1705 3503 1751 3515
rect 1705 3469 1711 3503
rect 1745 3469 1751 3503
rect 1705 3431 1751 3469
rect 1705 3397 1711 3431
rect 1745 3397 1751 3431
rect 1705 3359 1751 3397
rect 1705 3325 1711 3359
rect 1745 3325 1751 3359
rect 1705 3287 1751 3325
rect 1705 3253 1711 3287
rect 1745 3253 1751 3287
rect 1705 3144 1751 3253
rect 1841 3503 1887 3652
rect 1841 3469 1847 3503
rect 1881 3469 1887 3503
rect 1841 3431 1887 3469
rect 1841 3397 1847 3431
rect 1881 3397 1887 3431
rect 1841 3359 1887 3397
rect 1841 3325 1847 3359
rect 1881 3325 1887 3359
rect 1841 3287 1887 3325
rect 1841 3253 1847 3287
rect 1881 3253 1887 3287
rect 1841 3241 1887 3253
rect 1977 3503 2023 3515
rect 1977 3469 1983 3503
rect 2017 3469 2023 3503
rect 1977 3431 2023 3469
rect 1977 3397 1983 3431
rect 2017 3397 2023 3431
rect 1977 3359 2023 3397
rect 1977 3325 1983 3359
rect 2017 3325 2023 3359
rect 1977 3287 2023 3325
rect 1977 3253 1983 3287
rect 2017 3253 2023 3287
rect 1977 3144 2023 3253
rect 2113 3503 2159 3652
rect 2200 3589 2264 3592
rect 2200 3537 2206 3589
rect 2258 3537 2264 3589
rect 2200 3534 2264 3537
rect 2113 3469 2119 3503
rect 2153 3469 2159 3503
rect 2113 3431 2159 3469
rect 2113 3397 2119 3431
rect 2153 3397 2159 3431
rect 2113 3359 2159 3397
rect 2113 3325 2119 3359
rect 2153 3325 2159 3359
rect 2113 3287 2159 3325
rect 2113 3253 2119 3287
rect 2153 3253 2159 3287
rect 2113 3241 2159 3253
rect 1152 3092 1158 3144
rect 1210 3092 1245 3144
rect 1297 3092 1430 3144
rect 1489 3092 1495 3144
rect 1689 3092 1695 3144
rect 1754 3092 1887 3144
rect 1939 3092 1974 3144
rect 2026 3092 2032 3144
rect 974 2982 980 3034
rect 1032 2982 1038 3034
rect 983 2555 1029 2982
rect 1248 2763 1294 3092
rect 1335 2872 1341 2924
rect 1393 2872 1399 2924
rect 1248 2729 1254 2763
rect 1288 2729 1294 2763
rect 1248 2691 1294 2729
rect 1248 2657 1254 2691
rect 1288 2657 1294 2691
rect 1248 2619 1294 2657
rect 1248 2585 1254 2619
rect 1288 2585 1294 2619
rect 983 2521 989 2555
rect 1023 2521 1029 2555
rect 983 2509 1029 2521
rect 1079 2555 1125 2567
rect 1079 2521 1085 2555
rect 1119 2521 1125 2555
rect 932 2254 996 2257
rect 932 2202 938 2254
rect 990 2202 996 2254
rect 932 2199 996 2202
rect 1079 2134 1125 2521
rect 1248 2547 1294 2585
rect 1248 2513 1254 2547
rect 1288 2513 1294 2547
rect 1248 2501 1294 2513
rect 1344 2763 1390 2872
rect 1344 2729 1350 2763
rect 1384 2729 1390 2763
rect 1344 2691 1390 2729
rect 1344 2657 1350 2691
rect 1384 2657 1390 2691
rect 1344 2619 1390 2657
rect 1344 2585 1350 2619
rect 1384 2585 1390 2619
rect 1344 2547 1390 2585
rect 1344 2513 1350 2547
rect 1384 2513 1390 2547
rect 1344 2501 1390 2513
rect 1440 2763 1486 3092
rect 1440 2729 1446 2763
rect 1480 2729 1486 2763
rect 1440 2691 1486 2729
rect 1440 2657 1446 2691
rect 1480 2657 1486 2691
rect 1440 2619 1486 2657
rect 1440 2585 1446 2619
rect 1480 2585 1486 2619
rect 1440 2547 1486 2585
rect 1440 2513 1446 2547
rect 1480 2513 1486 2547
rect 1440 2501 1486 2513
rect 1698 2763 1744 3092
rect 1785 2872 1791 2924
rect 1843 2872 1849 2924
rect 1698 2729 1704 2763
rect 1738 2729 1744 2763
rect 1698 2691 1744 2729
rect 1698 2657 1704 2691
rect 1738 2657 1744 2691
rect 1698 2619 1744 2657
rect 1698 2585 1704 2619
rect 1738 2585 1744 2619
rect 1698 2547 1744 2585
rect 1698 2513 1704 2547
rect 1738 2513 1744 2547
rect 1698 2501 1744 2513
rect 1794 2763 1840 2872
rect 1794 2729 1800 2763
rect 1834 2729 1840 2763
rect 1794 2691 1840 2729
rect 1794 2657 1800 2691
rect 1834 2657 1840 2691
rect 1794 2619 1840 2657
rect 1794 2585 1800 2619
rect 1834 2585 1840 2619
rect 1794 2547 1840 2585
rect 1794 2513 1800 2547
rect 1834 2513 1840 2547
rect 1794 2501 1840 2513
rect 1890 2763 1936 3092
rect 2146 2982 2152 3034
rect 2204 2982 2210 3034
rect 1890 2729 1896 2763
rect 1930 2729 1936 2763
rect 1890 2691 1936 2729
rect 1890 2657 1896 2691
rect 1930 2657 1936 2691
rect 1890 2619 1936 2657
rect 1890 2585 1896 2619
rect 1930 2585 1936 2619
rect 1890 2547 1936 2585
rect 1890 2513 1896 2547
rect 1930 2513 1936 2547
rect 1890 2501 1936 2513
rect 2059 2555 2105 2567
rect 2059 2521 2065 2555
rect 2099 2521 2105 2555
rect 1335 2364 1399 2367
rect 1335 2312 1341 2364
rect 1393 2312 1399 2364
rect 1335 2309 1399 2312
rect 1785 2254 1849 2257
rect 1785 2202 1791 2254
rect 1843 2202 1849 2254
rect 1785 2199 1849 2202
rect 2059 2134 2105 2521
rect 2155 2555 2201 2982
rect 2155 2521 2161 2555
rect 2195 2521 2201 2555
rect 2155 2509 2201 2521
rect 2188 2364 2252 2367
rect 2188 2312 2194 2364
rect 2246 2312 2252 2364
rect 2188 2309 2252 2312
rect 60 2128 3124 2134
rect 60 2094 143 2128
rect 177 2094 503 2128
rect 537 2094 863 2128
rect 897 2094 1223 2128
rect 1257 2094 1583 2128
rect 1617 2094 1943 2128
rect 1977 2094 2303 2128
rect 2337 2094 2663 2128
rect 2697 2094 3023 2128
rect 3057 2094 3124 2128
rect 60 2088 3124 2094
rect 1079 2085 1125 2088
rect 2059 2085 2105 2088
rect 944 2004 990 2007
rect 1365 2004 1411 2007
rect 1773 2004 1819 2007
rect 2194 2004 2240 2007
rect 60 1998 3124 2004
rect 60 1964 143 1998
rect 177 1964 503 1998
rect 537 1964 863 1998
rect 897 1964 1223 1998
rect 1257 1964 1583 1998
rect 1617 1964 1943 1998
rect 1977 1964 2303 1998
rect 2337 1964 2663 1998
rect 2697 1964 3023 1998
rect 3057 1964 3124 1998
rect 60 1958 3124 1964
rect 944 1397 990 1958
rect 1071 1838 1077 1890
rect 1129 1838 1135 1890
rect 944 1363 950 1397
rect 984 1363 990 1397
rect 944 1325 990 1363
rect 944 1291 950 1325
rect 984 1291 990 1325
rect 944 1279 990 1291
rect 1080 1397 1126 1838
rect 1220 1728 1226 1780
rect 1278 1728 1284 1780
rect 1080 1363 1086 1397
rect 1120 1363 1126 1397
rect 1080 1325 1126 1363
rect 1080 1291 1086 1325
rect 1120 1291 1126 1325
rect 1080 1279 1126 1291
rect 1229 1605 1275 1728
rect 1229 1571 1235 1605
rect 1269 1571 1275 1605
rect 1229 1533 1275 1571
rect 1229 1499 1235 1533
rect 1269 1499 1275 1533
rect 1229 1461 1275 1499
rect 1229 1427 1235 1461
rect 1269 1427 1275 1461
rect 1229 1389 1275 1427
rect 1229 1355 1235 1389
rect 1269 1355 1275 1389
rect 1229 1317 1275 1355
rect 1229 1283 1235 1317
rect 1269 1283 1275 1317
rect 1229 1271 1275 1283
rect 1365 1397 1411 1958
rect 1492 1728 1498 1780
rect 1550 1728 1556 1780
rect 1628 1728 1634 1780
rect 1686 1728 1692 1780
rect 1365 1363 1371 1397
rect 1405 1363 1411 1397
rect 1365 1325 1411 1363
rect 1365 1291 1371 1325
rect 1405 1291 1411 1325
rect 1365 1279 1411 1291
rect 1501 1397 1547 1728
rect 1501 1363 1507 1397
rect 1541 1363 1547 1397
rect 1501 1325 1547 1363
rect 1501 1291 1507 1325
rect 1541 1291 1547 1325
rect 1501 1279 1547 1291
rect 1637 1397 1683 1728
rect 1637 1363 1643 1397
rect 1677 1363 1683 1397
rect 1637 1325 1683 1363
rect 1637 1291 1643 1325
rect 1677 1291 1683 1325
rect 1637 1279 1683 1291
rect 1773 1397 1819 1958
rect 2049 1838 2055 1890
rect 2107 1838 2113 1890
rect 1900 1728 1906 1780
rect 1958 1728 1964 1780
rect 1773 1363 1779 1397
rect 1813 1363 1819 1397
rect 1773 1325 1819 1363
rect 1773 1291 1779 1325
rect 1813 1291 1819 1325
rect 1773 1279 1819 1291
rect 1909 1605 1955 1728
rect 1909 1571 1915 1605
rect 1949 1571 1955 1605
rect 1909 1533 1955 1571
rect 1909 1499 1915 1533
rect 1949 1499 1955 1533
rect 1909 1461 1955 1499
rect 1909 1427 1915 1461
rect 1949 1427 1955 1461
rect 1909 1389 1955 1427
rect 1909 1355 1915 1389
rect 1949 1355 1955 1389
rect 1909 1317 1955 1355
rect 1909 1283 1915 1317
rect 1949 1283 1955 1317
rect 1909 1271 1955 1283
rect 2058 1397 2104 1838
rect 2058 1363 2064 1397
rect 2098 1363 2104 1397
rect 2058 1325 2104 1363
rect 2058 1291 2064 1325
rect 2098 1291 2104 1325
rect 2058 1279 2104 1291
rect 2194 1397 2240 1958
rect 2194 1363 2200 1397
rect 2234 1363 2240 1397
rect 2194 1325 2240 1363
rect 2194 1291 2200 1325
rect 2234 1291 2240 1325
rect 2194 1279 2240 1291
rect 1160 1120 1224 1123
rect 1160 1068 1166 1120
rect 1218 1068 1224 1120
rect 1160 1065 1224 1068
rect 1696 1120 1760 1123
rect 1696 1068 1702 1120
rect 1754 1068 1760 1120
rect 1696 1065 1760 1068
rect 1003 1010 1067 1013
rect 1003 958 1009 1010
rect 1061 958 1067 1010
rect 1003 955 1067 958
rect 1288 1010 1352 1013
rect 1288 958 1294 1010
rect 1346 958 1352 1010
rect 1288 955 1352 958
rect 1560 1010 1624 1013
rect 1560 958 1566 1010
rect 1618 958 1624 1010
rect 1560 955 1624 958
rect 1832 1010 1896 1013
rect 1832 958 1838 1010
rect 1890 958 1896 1010
rect 1832 955 1896 958
rect 2117 1010 2181 1013
rect 2117 958 2123 1010
rect 2175 958 2181 1010
rect 2117 955 2181 958
rect 1424 900 1488 903
rect 1424 848 1430 900
rect 1482 848 1488 900
rect 1424 845 1488 848
rect 1960 900 2024 903
rect 1960 848 1966 900
rect 2018 848 2024 900
rect 1960 845 2024 848
rect 1168 685 1214 697
rect 1168 651 1174 685
rect 1208 651 1214 685
rect 1168 613 1214 651
rect 1168 579 1174 613
rect 1208 579 1214 613
rect 1168 541 1214 579
rect 1168 507 1174 541
rect 1208 507 1214 541
rect 1168 469 1214 507
rect 1168 435 1174 469
rect 1208 435 1214 469
rect 1168 397 1214 435
rect 1168 363 1174 397
rect 1208 363 1214 397
rect 1168 240 1214 363
rect 1304 685 1350 697
rect 1304 651 1310 685
rect 1344 651 1350 685
rect 1304 613 1350 651
rect 1304 579 1310 613
rect 1344 579 1350 613
rect 1304 541 1350 579
rect 1304 507 1310 541
rect 1344 507 1350 541
rect 1304 469 1350 507
rect 1304 435 1310 469
rect 1344 435 1350 469
rect 1304 397 1350 435
rect 1304 363 1310 397
rect 1344 363 1350 397
rect 1159 188 1165 240
rect 1217 188 1223 240
rect 1304 120 1350 363
rect 1440 685 1486 697
rect 1440 651 1446 685
rect 1480 651 1486 685
rect 1440 613 1486 651
rect 1440 579 1446 613
rect 1480 579 1486 613
rect 1440 541 1486 579
rect 1440 507 1446 541
rect 1480 507 1486 541
rect 1440 469 1486 507
rect 1440 435 1446 469
rect 1480 435 1486 469
rect 1440 397 1486 435
rect 1440 363 1446 397
rect 1480 363 1486 397
rect 1440 240 1486 363
rect 1698 685 1744 697
rect 1698 651 1704 685
rect 1738 651 1744 685
rect 1698 613 1744 651
rect 1698 579 1704 613
rect 1738 579 1744 613
rect 1698 541 1744 579
rect 1698 507 1704 541
rect 1738 507 1744 541
rect 1698 469 1744 507
rect 1698 435 1704 469
rect 1738 435 1744 469
rect 1698 397 1744 435
rect 1698 363 1704 397
rect 1738 363 1744 397
rect 1698 240 1744 363
rect 1834 685 1880 697
rect 1834 651 1840 685
rect 1874 651 1880 685
rect 1834 613 1880 651
rect 1834 579 1840 613
rect 1874 579 1880 613
rect 1834 541 1880 579
rect 1834 507 1840 541
rect 1874 507 1880 541
rect 1834 469 1880 507
rect 1834 435 1840 469
rect 1874 435 1880 469
rect 1834 397 1880 435
rect 1834 363 1840 397
rect 1874 363 1880 397
rect 1431 188 1437 240
rect 1489 188 1495 240
rect 1689 188 1695 240
rect 1747 188 1753 240
rect 1834 120 1880 363
rect 1970 685 2016 697
rect 1970 651 1976 685
rect 2010 651 2016 685
rect 1970 613 2016 651
rect 1970 579 1976 613
rect 2010 579 2016 613
rect 1970 541 2016 579
rect 1970 507 1976 541
rect 2010 507 2016 541
rect 1970 469 2016 507
rect 1970 435 1976 469
rect 2010 435 2016 469
rect 1970 397 2016 435
rect 1970 363 1976 397
rect 2010 363 2016 397
rect 1970 240 2016 363
rect 1961 188 1967 240
rect 2019 188 2025 240
rect 60 114 3124 120
rect 60 80 143 114
rect 177 80 503 114
rect 537 80 863 114
rect 897 80 1223 114
rect 1257 80 1583 114
rect 1617 80 1943 114
rect 1977 80 2303 114
rect 2337 80 2663 114
rect 2697 80 3023 114
rect 3057 80 3124 114
rect 60 74 3124 80
rect 1304 71 1350 74
rect 1834 71 1880 74
<< via1 >>
rect 1566 3815 1618 3824
rect 1566 3781 1575 3815
rect 1575 3781 1609 3815
rect 1609 3781 1618 3815
rect 1566 3772 1618 3781
rect 1022 3652 1074 3704
rect 1294 3652 1346 3704
rect 1470 3652 1522 3704
rect 1566 3652 1618 3704
rect 1662 3652 1714 3704
rect 1838 3652 1890 3704
rect 2110 3652 2162 3704
rect 926 3580 978 3589
rect 926 3546 935 3580
rect 935 3546 969 3580
rect 969 3546 978 3580
rect 926 3537 978 3546
rect 2206 3580 2258 3589
rect 2206 3546 2215 3580
rect 2215 3546 2249 3580
rect 2249 3546 2258 3580
rect 2206 3537 2258 3546
rect 1158 3092 1210 3144
rect 1245 3092 1297 3144
rect 1430 3092 1489 3144
rect 1695 3092 1754 3144
rect 1887 3092 1939 3144
rect 1974 3092 2026 3144
rect 980 2982 1032 3034
rect 1341 2872 1393 2924
rect 938 2245 990 2254
rect 938 2211 947 2245
rect 947 2211 981 2245
rect 981 2211 990 2245
rect 938 2202 990 2211
rect 1791 2872 1843 2924
rect 2152 2982 2204 3034
rect 1341 2355 1393 2364
rect 1341 2321 1350 2355
rect 1350 2321 1384 2355
rect 1384 2321 1393 2355
rect 1341 2312 1393 2321
rect 1791 2245 1843 2254
rect 1791 2211 1800 2245
rect 1800 2211 1834 2245
rect 1834 2211 1843 2245
rect 1791 2202 1843 2211
rect 2194 2355 2246 2364
rect 2194 2321 2203 2355
rect 2203 2321 2237 2355
rect 2237 2321 2246 2355
rect 2194 2312 2246 2321
rect 1077 1838 1129 1890
rect 1226 1728 1278 1780
rect 1498 1728 1550 1780
rect 1634 1728 1686 1780
rect 2055 1838 2107 1890
rect 1906 1728 1958 1780
rect 1166 1111 1218 1120
rect 1166 1077 1175 1111
rect 1175 1077 1209 1111
rect 1209 1077 1218 1111
rect 1166 1068 1218 1077
rect 1702 1111 1754 1120
rect 1702 1077 1711 1111
rect 1711 1077 1745 1111
rect 1745 1077 1754 1111
rect 1702 1068 1754 1077
rect 1009 1001 1061 1010
rect 1009 967 1018 1001
rect 1018 967 1052 1001
rect 1052 967 1061 1001
rect 1009 958 1061 967
rect 1294 1001 1346 1010
rect 1294 967 1303 1001
rect 1303 967 1337 1001
rect 1337 967 1346 1001
rect 1294 958 1346 967
rect 1566 1001 1618 1010
rect 1566 967 1575 1001
rect 1575 967 1609 1001
rect 1609 967 1618 1001
rect 1566 958 1618 967
rect 1838 1001 1890 1010
rect 1838 967 1847 1001
rect 1847 967 1881 1001
rect 1881 967 1890 1001
rect 1838 958 1890 967
rect 2123 1001 2175 1010
rect 2123 967 2132 1001
rect 2132 967 2166 1001
rect 2166 967 2175 1001
rect 2123 958 2175 967
rect 1430 891 1482 900
rect 1430 857 1439 891
rect 1439 857 1473 891
rect 1473 857 1482 891
rect 1430 848 1482 857
rect 1966 891 2018 900
rect 1966 857 1975 891
rect 1975 857 2009 891
rect 2009 857 2018 891
rect 1966 848 2018 857
rect 1165 188 1217 240
rect 1437 188 1489 240
rect 1695 188 1747 240
rect 1967 188 2019 240
<< metal2 >>
rect 1566 3826 1618 3830
rect 1555 3770 1564 3826
rect 1620 3770 1629 3826
rect 1566 3766 1618 3770
rect 1022 3704 1074 3710
rect 1294 3704 1346 3710
rect 1074 3658 1294 3698
rect 1022 3646 1074 3652
rect 1470 3704 1522 3710
rect 1346 3658 1470 3698
rect 1294 3646 1346 3652
rect 1566 3704 1618 3710
rect 1522 3658 1566 3698
rect 1470 3646 1522 3652
rect 1662 3704 1714 3710
rect 1618 3658 1662 3698
rect 1566 3646 1618 3652
rect 1838 3704 1890 3710
rect 1714 3658 1838 3698
rect 1662 3646 1714 3652
rect 2110 3704 2162 3710
rect 1890 3658 2110 3698
rect 1838 3646 1890 3652
rect 2110 3646 2162 3652
rect 926 3591 978 3595
rect 2206 3591 2258 3595
rect 915 3535 924 3591
rect 980 3535 989 3591
rect 2195 3535 2204 3591
rect 2260 3535 2269 3591
rect 926 3531 978 3535
rect 2206 3531 2258 3535
rect 655 3090 664 3146
rect 720 3138 729 3146
rect 1158 3144 1210 3150
rect 720 3098 1158 3138
rect 720 3090 729 3098
rect 1245 3144 1297 3150
rect 1210 3098 1245 3138
rect 1158 3086 1210 3092
rect 1430 3144 1489 3150
rect 1297 3098 1430 3138
rect 1245 3086 1297 3092
rect 1430 3086 1489 3092
rect 1695 3144 1754 3150
rect 1887 3144 1939 3150
rect 1754 3098 1887 3138
rect 1695 3086 1754 3092
rect 1974 3144 2026 3150
rect 1939 3098 1974 3138
rect 1887 3086 1939 3092
rect 2455 3138 2464 3146
rect 2026 3098 2464 3138
rect 1974 3086 2026 3092
rect 2455 3090 2464 3098
rect 2520 3090 2529 3146
rect 525 2980 534 3036
rect 590 3028 599 3036
rect 980 3034 1032 3040
rect 590 2988 980 3028
rect 590 2980 599 2988
rect 980 2976 1032 2982
rect 2152 3034 2204 3040
rect 2585 3028 2594 3036
rect 2204 2988 2594 3028
rect 2152 2976 2204 2982
rect 2585 2980 2594 2988
rect 2650 2980 2659 3036
rect 785 2870 794 2926
rect 850 2918 859 2926
rect 1341 2924 1393 2930
rect 850 2878 1341 2918
rect 850 2870 859 2878
rect 1341 2866 1393 2872
rect 1791 2924 1843 2930
rect 2325 2918 2334 2926
rect 1843 2878 2334 2918
rect 1791 2866 1843 2872
rect 2325 2870 2334 2878
rect 2390 2870 2399 2926
rect 1341 2364 1393 2370
rect 2194 2364 2246 2370
rect 1393 2318 2194 2358
rect 1341 2306 1393 2312
rect 2325 2358 2334 2366
rect 2246 2318 2334 2358
rect 2194 2306 2246 2312
rect 2325 2310 2334 2318
rect 2390 2310 2399 2366
rect 785 2200 794 2256
rect 850 2248 859 2256
rect 938 2254 990 2260
rect 850 2208 938 2248
rect 850 2200 859 2208
rect 1791 2254 1843 2260
rect 990 2208 1791 2248
rect 938 2196 990 2202
rect 1791 2196 1843 2202
rect 655 1836 664 1892
rect 720 1884 729 1892
rect 1077 1890 1129 1896
rect 720 1844 1077 1884
rect 720 1836 729 1844
rect 1077 1832 1129 1838
rect 2055 1890 2107 1896
rect 2455 1884 2464 1892
rect 2107 1844 2464 1884
rect 2055 1832 2107 1838
rect 2455 1836 2464 1844
rect 2520 1836 2529 1892
rect 785 1726 794 1782
rect 850 1774 859 1782
rect 1226 1780 1278 1786
rect 850 1734 1226 1774
rect 850 1726 859 1734
rect 1498 1780 1550 1786
rect 1278 1734 1498 1774
rect 1226 1722 1278 1728
rect 1498 1722 1550 1728
rect 1634 1780 1686 1786
rect 1906 1780 1958 1786
rect 1686 1734 1906 1774
rect 1634 1722 1686 1728
rect 2325 1774 2334 1782
rect 1958 1734 2334 1774
rect 1906 1722 1958 1728
rect 2325 1726 2334 1734
rect 2390 1726 2399 1782
rect 785 1066 794 1122
rect 850 1114 859 1122
rect 1166 1120 1218 1126
rect 850 1074 1166 1114
rect 850 1066 859 1074
rect 1702 1120 1754 1126
rect 1218 1074 1702 1114
rect 1166 1062 1218 1068
rect 1702 1062 1754 1068
rect 1009 1010 1061 1016
rect 1294 1010 1346 1016
rect 1566 1012 1618 1016
rect 1061 964 1294 1004
rect 1009 952 1061 958
rect 1555 1004 1564 1012
rect 1346 964 1564 1004
rect 1294 952 1346 958
rect 1555 956 1564 964
rect 1620 1004 1629 1012
rect 1838 1010 1890 1016
rect 1620 964 1838 1004
rect 1620 956 1629 964
rect 2123 1010 2175 1016
rect 1890 964 2123 1004
rect 1566 952 1618 956
rect 1838 952 1890 958
rect 2123 952 2175 958
rect 1430 900 1482 906
rect 1966 900 2018 906
rect 1482 854 1966 894
rect 1430 842 1482 848
rect 2325 894 2334 902
rect 2018 854 2334 894
rect 1966 842 2018 848
rect 2325 846 2334 854
rect 2390 846 2399 902
rect 525 186 534 242
rect 590 234 599 242
rect 1165 240 1217 246
rect 590 194 1165 234
rect 590 186 599 194
rect 1437 240 1489 246
rect 1217 194 1437 234
rect 1165 182 1217 188
rect 1437 182 1489 188
rect 1695 240 1747 246
rect 1967 240 2019 246
rect 1747 194 1967 234
rect 1695 182 1747 188
rect 2585 234 2594 242
rect 2019 194 2594 234
rect 1967 182 2019 188
rect 2585 186 2594 194
rect 2650 186 2659 242
<< via2 >>
rect 1564 3824 1620 3826
rect 1564 3772 1566 3824
rect 1566 3772 1618 3824
rect 1618 3772 1620 3824
rect 1564 3770 1620 3772
rect 924 3589 980 3591
rect 924 3537 926 3589
rect 926 3537 978 3589
rect 978 3537 980 3589
rect 924 3535 980 3537
rect 2204 3589 2260 3591
rect 2204 3537 2206 3589
rect 2206 3537 2258 3589
rect 2258 3537 2260 3589
rect 2204 3535 2260 3537
rect 664 3090 720 3146
rect 2464 3090 2520 3146
rect 534 2980 590 3036
rect 2594 2980 2650 3036
rect 794 2870 850 2926
rect 2334 2870 2390 2926
rect 2334 2310 2390 2366
rect 794 2200 850 2256
rect 664 1836 720 1892
rect 2464 1836 2520 1892
rect 794 1726 850 1782
rect 2334 1726 2390 1782
rect 794 1066 850 1122
rect 1564 1010 1620 1012
rect 1564 958 1566 1010
rect 1566 958 1618 1010
rect 1618 958 1620 1010
rect 1564 956 1620 958
rect 2334 846 2390 902
rect 534 186 590 242
rect 2594 186 2650 242
<< metal3 >>
rect 918 3591 986 4485
rect 918 3535 924 3591
rect 980 3535 986 3591
rect 918 3530 986 3535
rect 1558 3826 1626 3831
rect 1558 3770 1564 3826
rect 1620 3770 1626 3826
rect 658 3146 726 3151
rect 658 3090 664 3146
rect 720 3090 726 3146
rect 528 3036 596 3041
rect 528 2980 534 3036
rect 590 2980 596 3036
rect 528 242 596 2980
rect 658 1892 726 3090
rect 658 1836 664 1892
rect 720 1836 726 1892
rect 658 1831 726 1836
rect 788 2926 856 2931
rect 788 2870 794 2926
rect 850 2870 856 2926
rect 788 2256 856 2870
rect 788 2200 794 2256
rect 850 2200 856 2256
rect 788 1782 856 2200
rect 788 1726 794 1782
rect 850 1726 856 1782
rect 788 1122 856 1726
rect 788 1066 794 1122
rect 850 1066 856 1122
rect 788 841 856 1066
rect 1558 1012 1626 3770
rect 2198 3591 2266 4485
rect 2198 3535 2204 3591
rect 2260 3535 2266 3591
rect 2198 3530 2266 3535
rect 2458 3146 2526 3151
rect 2458 3090 2464 3146
rect 2520 3090 2526 3146
rect 1558 956 1564 1012
rect 1620 956 1626 1012
rect 528 186 534 242
rect 590 186 596 242
rect 528 -33 596 186
rect 1558 -33 1626 956
rect 2328 2926 2396 2931
rect 2328 2870 2334 2926
rect 2390 2870 2396 2926
rect 2328 2366 2396 2870
rect 2328 2310 2334 2366
rect 2390 2310 2396 2366
rect 2328 1782 2396 2310
rect 2458 1892 2526 3090
rect 2458 1836 2464 1892
rect 2520 1836 2526 1892
rect 2458 1831 2526 1836
rect 2588 3036 2656 3041
rect 2588 2980 2594 3036
rect 2650 2980 2656 3036
rect 2328 1726 2334 1782
rect 2390 1726 2396 1782
rect 2328 902 2396 1726
rect 2328 846 2334 902
rect 2390 846 2396 902
rect 2328 841 2396 846
rect 2588 242 2656 2980
rect 2588 186 2594 242
rect 2650 186 2656 242
rect 2588 -33 2656 186
<< labels >>
rlabel metal3 918 4392 986 4452 0 SN
port 1 nsew
rlabel metal3 2198 4392 2266 4452 0 SNB
port 2 nsew
rlabel metal3 1558 0 1626 60 0 SAE
port 3 nsew
rlabel metal3 528 0 596 60 0 DOUT
port 4 nsew
rlabel metal3 2588 0 2656 60 0 DOUTB
port 5 nsew
rlabel metal1 60 74 3124 120 0 VDD
port 6 nsew
rlabel metal1 60 4342 3124 4388 0 VSS
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 6368 8904
<< end >>
