magic
tech sky130A
magscale 1 2
timestamp 1797392440
<< checkpaint >>
rect -1286 3396 4470 3430
rect -1296 -1226 4480 3396
rect -1018 -1260 4202 -1226
<< nwell >>
rect -36 500 3220 1566
<< pwell >>
rect -36 1566 3220 2136
rect -36 34 3220 500
<< pmoslvt >>
rect 120 1310 620 1380
rect 120 1174 620 1244
rect 120 926 620 996
rect 120 790 620 860
rect 972 1310 1472 1380
rect 972 1174 1472 1244
rect 972 926 1472 996
rect 972 790 1472 860
rect 1712 1310 2212 1380
rect 1712 1174 2212 1244
rect 1712 926 2212 996
rect 1712 790 2212 860
rect 2564 1310 3064 1380
rect 2564 1174 3064 1244
rect 2564 926 3064 996
rect 2564 790 3064 860
<< nmoslvt >>
rect 120 1920 204 1950
rect 1388 1920 1472 1950
rect 1712 1920 1796 1950
rect 2980 1920 3064 1950
rect 120 220 204 250
rect 1388 220 1472 250
rect 1712 220 1796 250
rect 2980 220 3064 250
<< ndiff >>
rect 120 2000 204 2012
rect 120 1966 132 2000
rect 192 1966 204 2000
rect 120 1950 204 1966
rect 120 1904 204 1920
rect 120 1870 132 1904
rect 192 1870 204 1904
rect 120 1858 204 1870
rect 1388 2000 1472 2012
rect 1388 1966 1400 2000
rect 1460 1966 1472 2000
rect 1388 1950 1472 1966
rect 1388 1904 1472 1920
rect 1388 1870 1400 1904
rect 1460 1870 1472 1904
rect 1388 1858 1472 1870
rect 1712 2000 1796 2012
rect 1712 1966 1724 2000
rect 1784 1966 1796 2000
rect 1712 1950 1796 1966
rect 1712 1904 1796 1920
rect 1712 1870 1724 1904
rect 1784 1870 1796 1904
rect 1712 1858 1796 1870
rect 2980 2000 3064 2012
rect 2980 1966 2992 2000
rect 3052 1966 3064 2000
rect 2980 1950 3064 1966
rect 2980 1904 3064 1920
rect 2980 1870 2992 1904
rect 3052 1870 3064 1904
rect 2980 1858 3064 1870
rect 120 300 204 312
rect 120 266 132 300
rect 192 266 204 300
rect 120 250 204 266
rect 120 204 204 220
rect 120 170 132 204
rect 192 170 204 204
rect 120 158 204 170
rect 1388 300 1472 312
rect 1388 266 1400 300
rect 1460 266 1472 300
rect 1388 250 1472 266
rect 1388 204 1472 220
rect 1388 170 1400 204
rect 1460 170 1472 204
rect 1388 158 1472 170
rect 1712 300 1796 312
rect 1712 266 1724 300
rect 1784 266 1796 300
rect 1712 250 1796 266
rect 1712 204 1796 220
rect 1712 170 1724 204
rect 1784 170 1796 204
rect 1712 158 1796 170
rect 2980 300 3064 312
rect 2980 266 2992 300
rect 3052 266 3064 300
rect 2980 250 3064 266
rect 2980 204 3064 220
rect 2980 170 2992 204
rect 3052 170 3064 204
rect 2980 158 3064 170
<< pdiff >>
rect 120 1430 620 1442
rect 120 1396 132 1430
rect 608 1396 620 1430
rect 120 1380 620 1396
rect 120 1294 620 1310
rect 120 1260 132 1294
rect 608 1260 620 1294
rect 120 1244 620 1260
rect 120 1158 620 1174
rect 120 1124 132 1158
rect 608 1124 620 1158
rect 120 1112 620 1124
rect 120 1046 620 1058
rect 120 1012 132 1046
rect 608 1012 620 1046
rect 120 996 620 1012
rect 120 910 620 926
rect 120 876 132 910
rect 608 876 620 910
rect 120 860 620 876
rect 120 774 620 790
rect 120 740 132 774
rect 608 740 620 774
rect 120 728 620 740
rect 972 1430 1472 1442
rect 972 1396 984 1430
rect 1460 1396 1472 1430
rect 972 1380 1472 1396
rect 972 1294 1472 1310
rect 972 1260 984 1294
rect 1460 1260 1472 1294
rect 972 1244 1472 1260
rect 972 1158 1472 1174
rect 972 1124 984 1158
rect 1460 1124 1472 1158
rect 972 1112 1472 1124
rect 972 1046 1472 1058
rect 972 1012 984 1046
rect 1460 1012 1472 1046
rect 972 996 1472 1012
rect 972 910 1472 926
rect 972 876 984 910
rect 1460 876 1472 910
rect 972 860 1472 876
rect 972 774 1472 790
rect 972 740 984 774
rect 1460 740 1472 774
rect 972 728 1472 740
rect 1712 1430 2212 1442
rect 1712 1396 1724 1430
rect 2200 1396 2212 1430
rect 1712 1380 2212 1396
rect 1712 1294 2212 1310
rect 1712 1260 1724 1294
rect 2200 1260 2212 1294
rect 1712 1244 2212 1260
rect 1712 1158 2212 1174
rect 1712 1124 1724 1158
rect 2200 1124 2212 1158
rect 1712 1112 2212 1124
rect 1712 1046 2212 1058
rect 1712 1012 1724 1046
rect 2200 1012 2212 1046
rect 1712 996 2212 1012
rect 1712 910 2212 926
rect 1712 876 1724 910
rect 2200 876 2212 910
rect 1712 860 2212 876
rect 1712 774 2212 790
rect 1712 740 1724 774
rect 2200 740 2212 774
rect 1712 728 2212 740
rect 2564 1430 3064 1442
rect 2564 1396 2576 1430
rect 3052 1396 3064 1430
rect 2564 1380 3064 1396
rect 2564 1294 3064 1310
rect 2564 1260 2576 1294
rect 3052 1260 3064 1294
rect 2564 1244 3064 1260
rect 2564 1158 3064 1174
rect 2564 1124 2576 1158
rect 3052 1124 3064 1158
rect 2564 1112 3064 1124
rect 2564 1046 3064 1058
rect 2564 1012 2576 1046
rect 3052 1012 3064 1046
rect 2564 996 3064 1012
rect 2564 910 3064 926
rect 2564 876 2576 910
rect 3052 876 3064 910
rect 2564 860 3064 876
rect 2564 774 3064 790
rect 2564 740 2576 774
rect 3052 740 3064 774
rect 2564 728 3064 740
<< ndiffc >>
rect 132 1966 192 2000
rect 132 1870 192 1904
rect 1400 1966 1460 2000
rect 1400 1870 1460 1904
rect 1724 1966 1784 2000
rect 1724 1870 1784 1904
rect 2992 1966 3052 2000
rect 2992 1870 3052 1904
rect 132 266 192 300
rect 132 170 192 204
rect 1400 266 1460 300
rect 1400 170 1460 204
rect 1724 266 1784 300
rect 1724 170 1784 204
rect 2992 266 3052 300
rect 2992 170 3052 204
<< pdiffc >>
rect 132 1396 608 1430
rect 132 1260 608 1294
rect 132 1124 608 1158
rect 132 1012 608 1046
rect 132 876 608 910
rect 132 740 608 774
rect 984 1396 1460 1430
rect 984 1260 1460 1294
rect 984 1124 1460 1158
rect 984 1012 1460 1046
rect 984 876 1460 910
rect 984 740 1460 774
rect 1724 1396 2200 1430
rect 1724 1260 2200 1294
rect 1724 1124 2200 1158
rect 1724 1012 2200 1046
rect 1724 876 2200 910
rect 1724 740 2200 774
rect 2576 1396 3052 1430
rect 2576 1260 3052 1294
rect 2576 1124 3052 1158
rect 2576 1012 3052 1046
rect 2576 876 3052 910
rect 2576 740 3052 774
<< psubdiff >>
rect 0 2066 84 2100
rect 712 2066 880 2100
rect 1508 2066 1676 2100
rect 2304 2066 2472 2100
rect 3100 2066 3184 2100
rect 0 2016 34 2066
rect 762 2016 830 2066
rect 0 1804 34 1854
rect 1558 2016 1626 2066
rect 762 1804 830 1854
rect 2354 2016 2422 2066
rect 1558 1804 1626 1854
rect 3150 2016 3184 2066
rect 2354 1804 2422 1854
rect 3150 1804 3184 1854
rect 0 1770 84 1804
rect 712 1770 880 1804
rect 1508 1770 1676 1804
rect 2304 1770 2472 1804
rect 3100 1770 3184 1804
rect 0 366 84 400
rect 712 366 880 400
rect 1508 366 1676 400
rect 2304 366 2472 400
rect 3100 366 3184 400
rect 0 316 34 366
rect 762 316 830 366
rect 0 104 34 154
rect 1558 316 1626 366
rect 762 104 830 154
rect 2354 316 2422 366
rect 1558 104 1626 154
rect 3150 316 3184 366
rect 2354 104 2422 154
rect 3150 104 3184 154
rect 0 70 84 104
rect 712 70 880 104
rect 1508 70 1676 104
rect 2304 70 2472 104
rect 3100 70 3184 104
<< nsubdiff >>
rect 0 1496 84 1530
rect 712 1496 880 1530
rect 1508 1496 1676 1530
rect 2304 1496 2472 1530
rect 3100 1496 3184 1530
rect 0 1446 34 1496
rect 762 1446 830 1496
rect 0 674 34 724
rect 1558 1446 1626 1496
rect 762 674 830 724
rect 2354 1446 2422 1496
rect 1558 674 1626 724
rect 3150 1446 3184 1496
rect 2354 674 2422 724
rect 3150 674 3184 724
rect 0 640 84 674
rect 712 640 880 674
rect 1508 640 1676 674
rect 2304 640 2472 674
rect 3100 640 3184 674
<< psubdiffcont >>
rect 84 2066 712 2100
rect 880 2066 1508 2100
rect 1676 2066 2304 2100
rect 2472 2066 3100 2100
rect 0 1854 34 2016
rect 762 1854 830 2016
rect 1558 1854 1626 2016
rect 2354 1854 2422 2016
rect 3150 1854 3184 2016
rect 84 1770 712 1804
rect 880 1770 1508 1804
rect 1676 1770 2304 1804
rect 2472 1770 3100 1804
rect 84 366 712 400
rect 880 366 1508 400
rect 1676 366 2304 400
rect 2472 366 3100 400
rect 0 154 34 316
rect 762 154 830 316
rect 1558 154 1626 316
rect 2354 154 2422 316
rect 3150 154 3184 316
rect 84 70 712 104
rect 880 70 1508 104
rect 1676 70 2304 104
rect 2472 70 3100 104
<< nsubdiffcont >>
rect 84 1496 712 1530
rect 880 1496 1508 1530
rect 1676 1496 2304 1530
rect 2472 1496 3100 1530
rect 0 724 34 1446
rect 762 724 830 1446
rect 1558 724 1626 1446
rect 2354 724 2422 1446
rect 3150 724 3184 1446
rect 84 640 712 674
rect 880 640 1508 674
rect 1676 640 2304 674
rect 2472 640 3100 674
<< poly >>
rect 94 1920 120 1950
rect 204 1920 301 1950
rect 235 1907 301 1920
rect 235 1873 251 1907
rect 285 1873 301 1907
rect 235 1857 301 1873
rect 1291 1920 1388 1950
rect 1472 1920 1498 1950
rect 1291 1907 1357 1920
rect 1291 1873 1307 1907
rect 1341 1873 1357 1907
rect 1291 1857 1357 1873
rect 1686 1920 1712 1950
rect 1796 1920 1893 1950
rect 1827 1907 1893 1920
rect 1827 1873 1843 1907
rect 1877 1873 1893 1907
rect 1827 1857 1893 1873
rect 2883 1920 2980 1950
rect 3064 1920 3090 1950
rect 2883 1907 2949 1920
rect 2883 1873 2899 1907
rect 2933 1873 2949 1907
rect 2883 1857 2949 1873
rect 94 1310 120 1380
rect 620 1310 676 1380
rect 642 1244 676 1310
rect 94 1174 120 1244
rect 620 1174 676 1244
rect 642 996 676 1174
rect 94 926 120 996
rect 620 926 676 996
rect 642 860 676 926
rect 94 790 120 860
rect 620 858 684 860
rect 620 842 717 858
rect 620 808 667 842
rect 701 808 717 842
rect 620 792 717 808
rect 620 790 684 792
rect 916 1310 972 1380
rect 1472 1310 1498 1380
rect 916 1244 950 1310
rect 916 1174 972 1244
rect 1472 1174 1498 1244
rect 916 996 950 1174
rect 916 926 972 996
rect 1472 926 1498 996
rect 916 860 950 926
rect 908 858 972 860
rect 875 842 972 858
rect 875 808 891 842
rect 925 808 972 842
rect 875 792 972 808
rect 908 790 972 792
rect 1472 790 1498 860
rect 1686 1310 1712 1380
rect 2212 1310 2268 1380
rect 2234 1244 2268 1310
rect 1686 1174 1712 1244
rect 2212 1174 2268 1244
rect 2234 996 2268 1174
rect 1686 926 1712 996
rect 2212 926 2268 996
rect 2234 860 2268 926
rect 1686 790 1712 860
rect 2212 858 2276 860
rect 2212 842 2309 858
rect 2212 808 2259 842
rect 2293 808 2309 842
rect 2212 792 2309 808
rect 2212 790 2276 792
rect 2508 1310 2564 1380
rect 3064 1310 3090 1380
rect 2508 1244 2542 1310
rect 2508 1174 2564 1244
rect 3064 1174 3090 1244
rect 2508 996 2542 1174
rect 2508 926 2564 996
rect 3064 926 3090 996
rect 2508 860 2542 926
rect 2500 858 2564 860
rect 2467 842 2564 858
rect 2467 808 2483 842
rect 2517 808 2564 842
rect 2467 792 2564 808
rect 2500 790 2564 792
rect 3064 790 3090 860
rect 235 252 301 268
rect 235 250 251 252
rect 94 220 120 250
rect 204 220 251 250
rect 235 218 251 220
rect 285 218 301 252
rect 235 202 301 218
rect 1291 252 1357 268
rect 1291 218 1307 252
rect 1341 250 1357 252
rect 1341 220 1388 250
rect 1472 220 1498 250
rect 1341 218 1357 220
rect 1291 202 1357 218
rect 1827 252 1893 268
rect 1827 250 1843 252
rect 1686 220 1712 250
rect 1796 220 1843 250
rect 1827 218 1843 220
rect 1877 218 1893 252
rect 1827 202 1893 218
rect 2883 252 2949 268
rect 2883 218 2899 252
rect 2933 250 2949 252
rect 2933 220 2980 250
rect 3064 220 3090 250
rect 2933 218 2949 220
rect 2883 202 2949 218
<< polycont >>
rect 251 1873 285 1907
rect 1307 1873 1341 1907
rect 1843 1873 1877 1907
rect 2899 1873 2933 1907
rect 667 808 701 842
rect 891 808 925 842
rect 2259 808 2293 842
rect 2483 808 2517 842
rect 251 218 285 252
rect 1307 218 1341 252
rect 1843 218 1877 252
rect 2899 218 2933 252
<< locali >>
rect 0 2066 84 2100
rect 712 2066 880 2100
rect 1508 2066 1676 2100
rect 2304 2066 2472 2100
rect 3100 2066 3184 2100
rect 0 2016 34 2066
rect 762 2016 830 2066
rect 116 1966 132 2000
rect 192 1966 208 2000
rect 251 1907 285 1923
rect 116 1870 132 1904
rect 192 1870 208 1904
rect 251 1857 285 1873
rect 1558 2016 1626 2066
rect 1384 1966 1400 2000
rect 1460 1966 1476 2000
rect 0 1804 34 1854
rect 1307 1907 1341 1923
rect 1307 1857 1341 1873
rect 1384 1870 1400 1904
rect 1460 1870 1476 1904
rect 2354 2016 2422 2066
rect 1708 1966 1724 2000
rect 1784 1966 1800 2000
rect 1843 1907 1877 1923
rect 1708 1870 1724 1904
rect 1784 1870 1800 1904
rect 762 1804 830 1854
rect 1843 1857 1877 1873
rect 3150 2016 3184 2066
rect 2976 1966 2992 2000
rect 3052 1966 3068 2000
rect 1558 1804 1626 1854
rect 2899 1907 2933 1923
rect 2899 1857 2933 1873
rect 2976 1870 2992 1904
rect 3052 1870 3068 1904
rect 2354 1804 2422 1854
rect 3150 1804 3184 1854
rect 0 1770 84 1804
rect 712 1770 880 1804
rect 1508 1770 1676 1804
rect 2304 1770 2472 1804
rect 3100 1770 3184 1804
rect 0 1496 84 1530
rect 712 1496 880 1530
rect 1508 1496 1676 1530
rect 2304 1496 2472 1530
rect 3100 1496 3184 1530
rect 0 1446 34 1496
rect 762 1446 830 1496
rect 116 1396 132 1430
rect 608 1396 624 1430
rect 116 1260 132 1294
rect 608 1260 624 1294
rect 116 1124 132 1158
rect 608 1124 624 1158
rect 116 1012 132 1046
rect 608 1012 624 1046
rect 116 876 132 910
rect 608 876 624 910
rect 667 842 701 858
rect 667 792 701 808
rect 116 740 132 774
rect 608 740 624 774
rect 0 674 34 724
rect 1558 1446 1626 1496
rect 968 1396 984 1430
rect 1460 1396 1476 1430
rect 968 1260 984 1294
rect 1460 1260 1476 1294
rect 968 1124 984 1158
rect 1460 1124 1476 1158
rect 968 1012 984 1046
rect 1460 1012 1476 1046
rect 968 876 984 910
rect 1460 876 1476 910
rect 891 842 925 858
rect 891 792 925 808
rect 968 740 984 774
rect 1460 740 1476 774
rect 762 674 830 724
rect 2354 1446 2422 1496
rect 1708 1396 1724 1430
rect 2200 1396 2216 1430
rect 1708 1260 1724 1294
rect 2200 1260 2216 1294
rect 1708 1124 1724 1158
rect 2200 1124 2216 1158
rect 1708 1012 1724 1046
rect 2200 1012 2216 1046
rect 1708 876 1724 910
rect 2200 876 2216 910
rect 2259 842 2293 858
rect 2259 792 2293 808
rect 1708 740 1724 774
rect 2200 740 2216 774
rect 1558 674 1626 724
rect 3150 1446 3184 1496
rect 2560 1396 2576 1430
rect 3052 1396 3068 1430
rect 2560 1260 2576 1294
rect 3052 1260 3068 1294
rect 2560 1124 2576 1158
rect 3052 1124 3068 1158
rect 2560 1012 2576 1046
rect 3052 1012 3068 1046
rect 2560 876 2576 910
rect 3052 876 3068 910
rect 2483 842 2517 858
rect 2483 792 2517 808
rect 2560 740 2576 774
rect 3052 740 3068 774
rect 2354 674 2422 724
rect 3150 674 3184 724
rect 0 640 84 674
rect 712 640 880 674
rect 1508 640 1676 674
rect 2304 640 2472 674
rect 3100 640 3184 674
rect 0 366 84 400
rect 712 366 880 400
rect 1508 366 1676 400
rect 2304 366 2472 400
rect 3100 366 3184 400
rect 0 316 34 366
rect 762 316 830 366
rect 116 266 132 300
rect 192 266 208 300
rect 1558 316 1626 366
rect 251 252 285 268
rect 116 170 132 204
rect 192 170 208 204
rect 251 202 285 218
rect 0 104 34 154
rect 1307 252 1341 268
rect 1384 266 1400 300
rect 1460 266 1476 300
rect 2354 316 2422 366
rect 1307 202 1341 218
rect 1708 266 1724 300
rect 1784 266 1800 300
rect 3150 316 3184 366
rect 1384 170 1400 204
rect 1460 170 1476 204
rect 762 104 830 154
rect 1843 252 1877 268
rect 1708 170 1724 204
rect 1784 170 1800 204
rect 1843 202 1877 218
rect 1558 104 1626 154
rect 2899 252 2933 268
rect 2976 266 2992 300
rect 3052 266 3068 300
rect 2899 202 2933 218
rect 2976 170 2992 204
rect 3052 170 3068 204
rect 2354 104 2422 154
rect 3150 104 3184 154
rect 0 70 84 104
rect 712 70 880 104
rect 1508 70 1676 104
rect 2304 70 2472 104
rect 3100 70 3184 104
<< viali >>
rect 145 1966 179 2000
rect 0 1858 34 1892
rect 145 1870 179 1904
rect 251 1873 285 1907
rect 1413 1966 1447 2000
rect 762 1858 830 1892
rect 1307 1873 1341 1907
rect 1413 1870 1447 1904
rect 1737 1966 1771 2000
rect 1558 1858 1626 1892
rect 1737 1870 1771 1904
rect 1843 1873 1877 1907
rect 3005 1966 3039 2000
rect 2354 1858 2422 1892
rect 2899 1873 2933 1907
rect 3005 1870 3039 1904
rect 3150 1858 3184 1892
rect 381 1496 415 1530
rect 1177 1496 1211 1530
rect 1973 1496 2007 1530
rect 2769 1496 2803 1530
rect 137 1396 171 1430
rect 209 1396 243 1430
rect 281 1396 315 1430
rect 353 1396 387 1430
rect 425 1396 459 1430
rect 497 1396 531 1430
rect 569 1396 603 1430
rect 473 1260 507 1294
rect 137 1124 171 1158
rect 209 1124 243 1158
rect 281 1124 315 1158
rect 353 1124 387 1158
rect 425 1124 459 1158
rect 497 1124 531 1158
rect 569 1124 603 1158
rect 137 1012 171 1046
rect 209 1012 243 1046
rect 281 1012 315 1046
rect 353 1012 387 1046
rect 425 1012 459 1046
rect 497 1012 531 1046
rect 569 1012 603 1046
rect 163 876 197 910
rect 667 808 701 842
rect 137 740 171 774
rect 209 740 243 774
rect 281 740 315 774
rect 353 740 387 774
rect 425 740 459 774
rect 497 740 531 774
rect 569 740 603 774
rect 989 1396 1023 1430
rect 1061 1396 1095 1430
rect 1133 1396 1167 1430
rect 1205 1396 1239 1430
rect 1277 1396 1311 1430
rect 1349 1396 1383 1430
rect 1421 1396 1455 1430
rect 1085 1260 1119 1294
rect 989 1124 1023 1158
rect 1061 1124 1095 1158
rect 1133 1124 1167 1158
rect 1205 1124 1239 1158
rect 1277 1124 1311 1158
rect 1349 1124 1383 1158
rect 1421 1124 1455 1158
rect 989 1012 1023 1046
rect 1061 1012 1095 1046
rect 1133 1012 1167 1046
rect 1205 1012 1239 1046
rect 1277 1012 1311 1046
rect 1349 1012 1383 1046
rect 1421 1012 1455 1046
rect 1395 876 1429 910
rect 891 808 925 842
rect 989 740 1023 774
rect 1061 740 1095 774
rect 1133 740 1167 774
rect 1205 740 1239 774
rect 1277 740 1311 774
rect 1349 740 1383 774
rect 1421 740 1455 774
rect 1729 1396 1763 1430
rect 1801 1396 1835 1430
rect 1873 1396 1907 1430
rect 1945 1396 1979 1430
rect 2017 1396 2051 1430
rect 2089 1396 2123 1430
rect 2161 1396 2195 1430
rect 2065 1260 2099 1294
rect 1729 1124 1763 1158
rect 1801 1124 1835 1158
rect 1873 1124 1907 1158
rect 1945 1124 1979 1158
rect 2017 1124 2051 1158
rect 2089 1124 2123 1158
rect 2161 1124 2195 1158
rect 1729 1012 1763 1046
rect 1801 1012 1835 1046
rect 1873 1012 1907 1046
rect 1945 1012 1979 1046
rect 2017 1012 2051 1046
rect 2089 1012 2123 1046
rect 2161 1012 2195 1046
rect 1755 876 1789 910
rect 2259 808 2293 842
rect 1729 740 1763 774
rect 1801 740 1835 774
rect 1873 740 1907 774
rect 1945 740 1979 774
rect 2017 740 2051 774
rect 2089 740 2123 774
rect 2161 740 2195 774
rect 2581 1396 2615 1430
rect 2653 1396 2687 1430
rect 2725 1396 2759 1430
rect 2797 1396 2831 1430
rect 2869 1396 2903 1430
rect 2941 1396 2975 1430
rect 3013 1396 3047 1430
rect 2677 1260 2711 1294
rect 2581 1124 2615 1158
rect 2653 1124 2687 1158
rect 2725 1124 2759 1158
rect 2797 1124 2831 1158
rect 2869 1124 2903 1158
rect 2941 1124 2975 1158
rect 3013 1124 3047 1158
rect 2581 1012 2615 1046
rect 2653 1012 2687 1046
rect 2725 1012 2759 1046
rect 2797 1012 2831 1046
rect 2869 1012 2903 1046
rect 2941 1012 2975 1046
rect 3013 1012 3047 1046
rect 2987 876 3021 910
rect 2483 808 2517 842
rect 2581 740 2615 774
rect 2653 740 2687 774
rect 2725 740 2759 774
rect 2797 740 2831 774
rect 2869 740 2903 774
rect 2941 740 2975 774
rect 3013 740 3047 774
rect 381 640 415 674
rect 1177 640 1211 674
rect 1973 640 2007 674
rect 2769 640 2803 674
rect 0 242 34 276
rect 145 266 179 300
rect 251 218 285 252
rect 145 170 179 204
rect 762 242 830 276
rect 1413 266 1447 300
rect 1307 218 1341 252
rect 1558 242 1626 276
rect 1737 266 1771 300
rect 1413 170 1447 204
rect 1843 218 1877 252
rect 1737 170 1771 204
rect 2354 242 2422 276
rect 3005 266 3039 300
rect 2899 218 2933 252
rect 3150 242 3184 276
rect 3005 170 3039 204
<< metal1 >>
rect 673 2009 725 2015
rect 133 2000 673 2006
rect 133 1966 145 2000
rect 179 1966 673 2000
rect 133 1960 673 1966
rect 673 1951 725 1957
rect 867 2009 919 2015
rect 2265 2009 2317 2015
rect 919 2000 1459 2006
rect 919 1966 1413 2000
rect 1447 1966 1459 2000
rect 919 1960 1459 1966
rect 1725 2000 2265 2006
rect 1725 1966 1737 2000
rect 1771 1966 2265 2000
rect 1725 1960 2265 1966
rect 867 1951 919 1957
rect 2265 1951 2317 1957
rect 2459 2009 2511 2015
rect 2511 2000 3051 2006
rect 2511 1966 3005 2000
rect 3039 1966 3051 2000
rect 2511 1960 3051 1966
rect 2459 1951 2511 1957
rect 242 1916 294 1922
rect -26 1901 26 1907
rect 133 1904 191 1910
rect 26 1892 46 1901
rect 34 1858 46 1892
rect 133 1870 145 1904
rect 179 1870 191 1904
rect 133 1864 191 1870
rect 1298 1916 1350 1922
rect 1834 1916 1886 1922
rect 770 1901 822 1907
rect 26 1849 46 1858
rect -26 1843 26 1849
rect 139 1682 185 1864
rect 242 1858 294 1864
rect 750 1892 770 1901
rect 822 1892 842 1901
rect 750 1858 762 1892
rect 830 1858 842 1892
rect 1401 1904 1459 1910
rect 1401 1870 1413 1904
rect 1447 1870 1459 1904
rect 1566 1901 1618 1907
rect 1725 1904 1783 1910
rect 1401 1864 1459 1870
rect 1546 1892 1566 1901
rect 1618 1892 1638 1901
rect 1298 1858 1350 1864
rect 750 1849 770 1858
rect 822 1849 842 1858
rect 770 1843 822 1849
rect 1407 1682 1453 1864
rect 1546 1858 1558 1892
rect 1626 1858 1638 1892
rect 1725 1870 1737 1904
rect 1771 1870 1783 1904
rect 1725 1864 1783 1870
rect 2890 1916 2942 1922
rect 2362 1901 2414 1907
rect 1546 1849 1566 1858
rect 1618 1849 1638 1858
rect 1566 1843 1618 1849
rect 139 1676 516 1682
rect 139 1670 464 1676
rect 0 1630 464 1670
rect 139 1624 464 1630
rect 1076 1676 1453 1682
rect 516 1630 1076 1670
rect 139 1618 516 1624
rect 1128 1670 1453 1676
rect 1731 1682 1777 1864
rect 1834 1858 1886 1864
rect 2342 1892 2362 1901
rect 2414 1892 2434 1901
rect 2342 1858 2354 1892
rect 2422 1858 2434 1892
rect 2993 1904 3051 1910
rect 2993 1870 3005 1904
rect 3039 1870 3051 1904
rect 3158 1901 3210 1907
rect 2993 1864 3051 1870
rect 3138 1892 3158 1901
rect 2890 1858 2942 1864
rect 2342 1849 2362 1858
rect 2414 1849 2434 1858
rect 2362 1843 2414 1849
rect 2999 1682 3045 1864
rect 3138 1858 3150 1892
rect 3138 1849 3158 1858
rect 3158 1843 3210 1849
rect 1731 1676 2108 1682
rect 1731 1670 2056 1676
rect 1128 1630 2056 1670
rect 1128 1624 1453 1630
rect 1076 1618 1453 1624
rect 1731 1624 2056 1630
rect 2668 1676 3045 1682
rect 2108 1630 2668 1670
rect 1731 1618 2108 1624
rect 2720 1670 3045 1676
rect 2720 1630 3184 1670
rect 2720 1624 3045 1630
rect 2668 1618 3045 1624
rect 372 1539 424 1545
rect 372 1481 424 1487
rect 1168 1539 1220 1545
rect 1168 1481 1220 1487
rect 1964 1539 2016 1545
rect 1964 1481 2016 1487
rect 2760 1539 2812 1545
rect 2760 1481 2812 1487
rect 673 1439 725 1445
rect 125 1430 673 1436
rect 125 1396 137 1430
rect 171 1396 209 1430
rect 243 1396 281 1430
rect 315 1396 353 1430
rect 387 1396 425 1430
rect 459 1396 497 1430
rect 531 1396 569 1430
rect 603 1396 673 1430
rect 125 1390 673 1396
rect 673 1381 725 1387
rect 867 1439 919 1445
rect 2265 1439 2317 1445
rect 919 1430 1467 1436
rect 919 1396 989 1430
rect 1023 1396 1061 1430
rect 1095 1396 1133 1430
rect 1167 1396 1205 1430
rect 1239 1396 1277 1430
rect 1311 1396 1349 1430
rect 1383 1396 1421 1430
rect 1455 1396 1467 1430
rect 919 1390 1467 1396
rect 1717 1430 2265 1436
rect 1717 1396 1729 1430
rect 1763 1396 1801 1430
rect 1835 1396 1873 1430
rect 1907 1396 1945 1430
rect 1979 1396 2017 1430
rect 2051 1396 2089 1430
rect 2123 1396 2161 1430
rect 2195 1396 2265 1430
rect 1717 1390 2265 1396
rect 867 1381 919 1387
rect 2265 1381 2317 1387
rect 2459 1439 2511 1445
rect 2511 1430 3059 1436
rect 2511 1396 2581 1430
rect 2615 1396 2653 1430
rect 2687 1396 2725 1430
rect 2759 1396 2797 1430
rect 2831 1396 2869 1430
rect 2903 1396 2941 1430
rect 2975 1396 3013 1430
rect 3047 1396 3059 1430
rect 2511 1390 3059 1396
rect 2459 1381 2511 1387
rect 464 1303 516 1309
rect 464 1245 516 1251
rect 1076 1303 1128 1309
rect 1076 1245 1128 1251
rect 2056 1303 2108 1309
rect 2056 1245 2108 1251
rect 2668 1303 2720 1309
rect 2668 1245 2720 1251
rect 673 1167 725 1173
rect 125 1158 673 1164
rect 125 1124 137 1158
rect 171 1124 209 1158
rect 243 1124 281 1158
rect 315 1124 353 1158
rect 387 1124 425 1158
rect 459 1124 497 1158
rect 531 1124 569 1158
rect 603 1124 673 1158
rect 125 1118 673 1124
rect 673 1109 725 1115
rect 867 1167 919 1173
rect 2265 1167 2317 1173
rect 919 1158 1467 1164
rect 919 1124 989 1158
rect 1023 1124 1061 1158
rect 1095 1124 1133 1158
rect 1167 1124 1205 1158
rect 1239 1124 1277 1158
rect 1311 1124 1349 1158
rect 1383 1124 1421 1158
rect 1455 1124 1467 1158
rect 919 1118 1467 1124
rect 1717 1158 2265 1164
rect 1717 1124 1729 1158
rect 1763 1124 1801 1158
rect 1835 1124 1873 1158
rect 1907 1124 1945 1158
rect 1979 1124 2017 1158
rect 2051 1124 2089 1158
rect 2123 1124 2161 1158
rect 2195 1124 2265 1158
rect 1717 1118 2265 1124
rect 867 1109 919 1115
rect 2265 1109 2317 1115
rect 2459 1167 2511 1173
rect 2511 1158 3059 1164
rect 2511 1124 2581 1158
rect 2615 1124 2653 1158
rect 2687 1124 2725 1158
rect 2759 1124 2797 1158
rect 2831 1124 2869 1158
rect 2903 1124 2941 1158
rect 2975 1124 3013 1158
rect 3047 1124 3059 1158
rect 2511 1118 3059 1124
rect 2459 1109 2511 1115
rect 71 1055 123 1061
rect 1469 1055 1521 1061
rect 123 1046 615 1052
rect 123 1012 137 1046
rect 171 1012 209 1046
rect 243 1012 281 1046
rect 315 1012 353 1046
rect 387 1012 425 1046
rect 459 1012 497 1046
rect 531 1012 569 1046
rect 603 1012 615 1046
rect 123 1006 615 1012
rect 977 1046 1469 1052
rect 977 1012 989 1046
rect 1023 1012 1061 1046
rect 1095 1012 1133 1046
rect 1167 1012 1205 1046
rect 1239 1012 1277 1046
rect 1311 1012 1349 1046
rect 1383 1012 1421 1046
rect 1455 1012 1469 1046
rect 977 1006 1469 1012
rect 71 997 123 1003
rect 1469 997 1521 1003
rect 1663 1055 1715 1061
rect 3061 1055 3113 1061
rect 1715 1046 2207 1052
rect 1715 1012 1729 1046
rect 1763 1012 1801 1046
rect 1835 1012 1873 1046
rect 1907 1012 1945 1046
rect 1979 1012 2017 1046
rect 2051 1012 2089 1046
rect 2123 1012 2161 1046
rect 2195 1012 2207 1046
rect 1715 1006 2207 1012
rect 2569 1046 3061 1052
rect 2569 1012 2581 1046
rect 2615 1012 2653 1046
rect 2687 1012 2725 1046
rect 2759 1012 2797 1046
rect 2831 1012 2869 1046
rect 2903 1012 2941 1046
rect 2975 1012 3013 1046
rect 3047 1012 3061 1046
rect 2569 1006 3061 1012
rect 1663 997 1715 1003
rect 3061 997 3113 1003
rect 154 919 206 925
rect 154 861 206 867
rect 1386 919 1438 925
rect 1386 861 1438 867
rect 1746 919 1798 925
rect 1746 861 1798 867
rect 2978 919 3030 925
rect 2978 861 3030 867
rect 658 851 710 857
rect 658 793 710 799
rect 882 851 934 857
rect 882 793 934 799
rect 2250 851 2302 857
rect 2250 793 2302 799
rect 2474 851 2526 857
rect 2474 793 2526 799
rect 71 783 123 789
rect 1469 783 1521 789
rect 123 774 615 780
rect 123 740 137 774
rect 171 740 209 774
rect 243 740 281 774
rect 315 740 353 774
rect 387 740 425 774
rect 459 740 497 774
rect 531 740 569 774
rect 603 740 615 774
rect 123 734 615 740
rect 977 774 1469 780
rect 977 740 989 774
rect 1023 740 1061 774
rect 1095 740 1133 774
rect 1167 740 1205 774
rect 1239 740 1277 774
rect 1311 740 1349 774
rect 1383 740 1421 774
rect 1455 740 1469 774
rect 977 734 1469 740
rect 71 725 123 731
rect 1469 725 1521 731
rect 1663 783 1715 789
rect 3061 783 3113 789
rect 1715 774 2207 780
rect 1715 740 1729 774
rect 1763 740 1801 774
rect 1835 740 1873 774
rect 1907 740 1945 774
rect 1979 740 2017 774
rect 2051 740 2089 774
rect 2123 740 2161 774
rect 2195 740 2207 774
rect 1715 734 2207 740
rect 2569 774 3061 780
rect 2569 740 2581 774
rect 2615 740 2653 774
rect 2687 740 2725 774
rect 2759 740 2797 774
rect 2831 740 2869 774
rect 2903 740 2941 774
rect 2975 740 3013 774
rect 3047 740 3061 774
rect 2569 734 3061 740
rect 1663 725 1715 731
rect 3061 725 3113 731
rect 372 683 424 689
rect 372 625 424 631
rect 1168 683 1220 689
rect 1168 625 1220 631
rect 1964 683 2016 689
rect 1964 625 2016 631
rect 2760 683 2812 689
rect 2760 625 2812 631
rect 139 546 206 552
rect 139 540 154 546
rect 0 500 154 540
rect 139 494 154 500
rect 1386 546 1453 552
rect 206 500 1386 540
rect 139 488 206 494
rect 1438 540 1453 546
rect 1731 546 1798 552
rect 1731 540 1746 546
rect 1438 500 1746 540
rect 1438 494 1453 500
rect 1386 488 1453 494
rect 139 306 185 488
rect 1407 306 1453 488
rect 1731 494 1746 500
rect 2978 546 3045 552
rect 1798 500 2978 540
rect 1731 488 1798 494
rect 3030 540 3045 546
rect 3030 500 3184 540
rect 3030 494 3045 500
rect 2978 488 3045 494
rect 1731 306 1777 488
rect 2999 306 3045 488
rect 133 300 191 306
rect -26 285 26 291
rect 26 276 46 285
rect 34 242 46 276
rect 133 266 145 300
rect 179 266 191 300
rect 1401 300 1459 306
rect 770 285 822 291
rect 750 276 770 285
rect 822 276 842 285
rect 133 260 191 266
rect 242 261 294 267
rect 26 233 46 242
rect -26 227 26 233
rect 71 213 123 219
rect 750 242 762 276
rect 830 242 842 276
rect 750 233 770 242
rect 822 233 842 242
rect 1298 261 1350 267
rect 1401 266 1413 300
rect 1447 266 1459 300
rect 1725 300 1783 306
rect 1566 285 1618 291
rect 1401 260 1459 266
rect 1546 276 1566 285
rect 1618 276 1638 285
rect 770 227 822 233
rect 123 204 191 210
rect 123 170 145 204
rect 179 170 191 204
rect 242 203 294 209
rect 1546 242 1558 276
rect 1626 242 1638 276
rect 1725 266 1737 300
rect 1771 266 1783 300
rect 2993 300 3051 306
rect 2362 285 2414 291
rect 2342 276 2362 285
rect 2414 276 2434 285
rect 1725 260 1783 266
rect 1834 261 1886 267
rect 1546 233 1566 242
rect 1618 233 1638 242
rect 1566 227 1618 233
rect 1469 213 1521 219
rect 1298 203 1350 209
rect 1401 204 1469 210
rect 123 164 191 170
rect 1401 170 1413 204
rect 1447 170 1469 204
rect 1401 164 1469 170
rect 71 155 123 161
rect 1469 155 1521 161
rect 1663 213 1715 219
rect 2342 242 2354 276
rect 2422 242 2434 276
rect 2342 233 2362 242
rect 2414 233 2434 242
rect 2890 261 2942 267
rect 2993 266 3005 300
rect 3039 266 3051 300
rect 3158 285 3210 291
rect 2993 260 3051 266
rect 3138 276 3158 285
rect 2362 227 2414 233
rect 1715 204 1783 210
rect 1715 170 1737 204
rect 1771 170 1783 204
rect 1834 203 1886 209
rect 3138 242 3150 276
rect 3138 233 3158 242
rect 3158 227 3210 233
rect 3061 213 3113 219
rect 2890 203 2942 209
rect 2993 204 3061 210
rect 1715 164 1783 170
rect 2993 170 3005 204
rect 3039 170 3061 204
rect 2993 164 3061 170
rect 1663 155 1715 161
rect 3061 155 3113 161
<< via1 >>
rect 673 1957 725 2009
rect 867 1957 919 2009
rect 2265 1957 2317 2009
rect 2459 1957 2511 2009
rect -26 1892 26 1901
rect -26 1858 0 1892
rect 0 1858 26 1892
rect 242 1907 294 1916
rect 1298 1907 1350 1916
rect 242 1873 251 1907
rect 251 1873 285 1907
rect 285 1873 294 1907
rect 242 1864 294 1873
rect -26 1849 26 1858
rect 770 1892 822 1901
rect 770 1858 822 1892
rect 1298 1873 1307 1907
rect 1307 1873 1341 1907
rect 1341 1873 1350 1907
rect 1298 1864 1350 1873
rect 1566 1892 1618 1901
rect 770 1849 822 1858
rect 1566 1858 1618 1892
rect 1834 1907 1886 1916
rect 2890 1907 2942 1916
rect 1834 1873 1843 1907
rect 1843 1873 1877 1907
rect 1877 1873 1886 1907
rect 1834 1864 1886 1873
rect 1566 1849 1618 1858
rect 464 1624 516 1676
rect 1076 1624 1128 1676
rect 2362 1892 2414 1901
rect 2362 1858 2414 1892
rect 2890 1873 2899 1907
rect 2899 1873 2933 1907
rect 2933 1873 2942 1907
rect 2890 1864 2942 1873
rect 3158 1892 3210 1901
rect 2362 1849 2414 1858
rect 3158 1858 3184 1892
rect 3184 1858 3210 1892
rect 3158 1849 3210 1858
rect 2056 1624 2108 1676
rect 2668 1624 2720 1676
rect 372 1530 424 1539
rect 372 1496 381 1530
rect 381 1496 415 1530
rect 415 1496 424 1530
rect 372 1487 424 1496
rect 1168 1530 1220 1539
rect 1168 1496 1177 1530
rect 1177 1496 1211 1530
rect 1211 1496 1220 1530
rect 1168 1487 1220 1496
rect 1964 1530 2016 1539
rect 1964 1496 1973 1530
rect 1973 1496 2007 1530
rect 2007 1496 2016 1530
rect 1964 1487 2016 1496
rect 2760 1530 2812 1539
rect 2760 1496 2769 1530
rect 2769 1496 2803 1530
rect 2803 1496 2812 1530
rect 2760 1487 2812 1496
rect 673 1387 725 1439
rect 867 1387 919 1439
rect 2265 1387 2317 1439
rect 2459 1387 2511 1439
rect 464 1294 516 1303
rect 464 1260 473 1294
rect 473 1260 507 1294
rect 507 1260 516 1294
rect 464 1251 516 1260
rect 1076 1294 1128 1303
rect 1076 1260 1085 1294
rect 1085 1260 1119 1294
rect 1119 1260 1128 1294
rect 1076 1251 1128 1260
rect 2056 1294 2108 1303
rect 2056 1260 2065 1294
rect 2065 1260 2099 1294
rect 2099 1260 2108 1294
rect 2056 1251 2108 1260
rect 2668 1294 2720 1303
rect 2668 1260 2677 1294
rect 2677 1260 2711 1294
rect 2711 1260 2720 1294
rect 2668 1251 2720 1260
rect 673 1115 725 1167
rect 867 1115 919 1167
rect 2265 1115 2317 1167
rect 2459 1115 2511 1167
rect 71 1003 123 1055
rect 1469 1003 1521 1055
rect 1663 1003 1715 1055
rect 3061 1003 3113 1055
rect 154 910 206 919
rect 154 876 163 910
rect 163 876 197 910
rect 197 876 206 910
rect 154 867 206 876
rect 1386 910 1438 919
rect 1386 876 1395 910
rect 1395 876 1429 910
rect 1429 876 1438 910
rect 1386 867 1438 876
rect 1746 910 1798 919
rect 1746 876 1755 910
rect 1755 876 1789 910
rect 1789 876 1798 910
rect 1746 867 1798 876
rect 2978 910 3030 919
rect 2978 876 2987 910
rect 2987 876 3021 910
rect 3021 876 3030 910
rect 2978 867 3030 876
rect 658 842 710 851
rect 658 808 667 842
rect 667 808 701 842
rect 701 808 710 842
rect 658 799 710 808
rect 882 842 934 851
rect 882 808 891 842
rect 891 808 925 842
rect 925 808 934 842
rect 882 799 934 808
rect 2250 842 2302 851
rect 2250 808 2259 842
rect 2259 808 2293 842
rect 2293 808 2302 842
rect 2250 799 2302 808
rect 2474 842 2526 851
rect 2474 808 2483 842
rect 2483 808 2517 842
rect 2517 808 2526 842
rect 2474 799 2526 808
rect 71 731 123 783
rect 1469 731 1521 783
rect 1663 731 1715 783
rect 3061 731 3113 783
rect 372 674 424 683
rect 372 640 381 674
rect 381 640 415 674
rect 415 640 424 674
rect 372 631 424 640
rect 1168 674 1220 683
rect 1168 640 1177 674
rect 1177 640 1211 674
rect 1211 640 1220 674
rect 1168 631 1220 640
rect 1964 674 2016 683
rect 1964 640 1973 674
rect 1973 640 2007 674
rect 2007 640 2016 674
rect 1964 631 2016 640
rect 2760 674 2812 683
rect 2760 640 2769 674
rect 2769 640 2803 674
rect 2803 640 2812 674
rect 2760 631 2812 640
rect 154 494 206 546
rect 1386 494 1438 546
rect 1746 494 1798 546
rect 2978 494 3030 546
rect -26 276 26 285
rect -26 242 0 276
rect 0 242 26 276
rect 770 276 822 285
rect -26 233 26 242
rect 242 252 294 261
rect 71 161 123 213
rect 242 218 251 252
rect 251 218 285 252
rect 285 218 294 252
rect 770 242 822 276
rect 770 233 822 242
rect 1298 252 1350 261
rect 1566 276 1618 285
rect 242 209 294 218
rect 1298 218 1307 252
rect 1307 218 1341 252
rect 1341 218 1350 252
rect 1566 242 1618 276
rect 2362 276 2414 285
rect 1566 233 1618 242
rect 1834 252 1886 261
rect 1298 209 1350 218
rect 1469 161 1521 213
rect 1663 161 1715 213
rect 1834 218 1843 252
rect 1843 218 1877 252
rect 1877 218 1886 252
rect 2362 242 2414 276
rect 2362 233 2414 242
rect 2890 252 2942 261
rect 3158 276 3210 285
rect 1834 209 1886 218
rect 2890 218 2899 252
rect 2899 218 2933 252
rect 2933 218 2942 252
rect 3158 242 3184 276
rect 3184 242 3210 276
rect 3158 233 3210 242
rect 2890 209 2942 218
rect 3061 161 3113 213
<< metal2 >>
rect -26 1901 26 2170
rect -26 285 26 1849
rect -26 130 26 233
rect 71 1055 123 2170
rect 71 783 123 1003
rect 242 1916 294 1922
rect 71 213 123 731
rect 154 919 206 925
rect 154 546 206 867
rect 154 488 206 494
rect 71 155 123 161
rect 242 261 294 1864
rect 372 1539 424 2170
rect 673 2009 725 2170
rect 372 683 424 1487
rect 464 1676 516 1682
rect 464 1303 516 1624
rect 464 1245 516 1251
rect 673 1439 725 1957
rect 673 1167 725 1387
rect 673 1109 725 1115
rect 770 1901 822 2170
rect 372 625 424 631
rect 658 851 710 857
rect 242 0 294 209
rect 658 0 710 799
rect 770 285 822 1849
rect 867 2009 919 2170
rect 867 1439 919 1957
rect 867 1167 919 1387
rect 1076 1676 1128 1682
rect 1076 1303 1128 1624
rect 1076 1245 1128 1251
rect 1168 1539 1220 2170
rect 867 1109 919 1115
rect 770 130 822 233
rect 882 851 934 857
rect 882 0 934 799
rect 1168 683 1220 1487
rect 1168 625 1220 631
rect 1298 1916 1350 1922
rect 1298 261 1350 1864
rect 1469 1055 1521 2170
rect 1386 919 1438 925
rect 1386 546 1438 867
rect 1386 488 1438 494
rect 1469 783 1521 1003
rect 1298 0 1350 209
rect 1469 213 1521 731
rect 1469 155 1521 161
rect 1566 1901 1618 2170
rect 1566 285 1618 1849
rect 1566 130 1618 233
rect 1663 1055 1715 2170
rect 1663 783 1715 1003
rect 1834 1916 1886 1922
rect 1663 213 1715 731
rect 1746 919 1798 925
rect 1746 546 1798 867
rect 1746 488 1798 494
rect 1663 155 1715 161
rect 1834 261 1886 1864
rect 1964 1539 2016 2170
rect 2265 2009 2317 2170
rect 1964 683 2016 1487
rect 2056 1676 2108 1682
rect 2056 1303 2108 1624
rect 2056 1245 2108 1251
rect 2265 1439 2317 1957
rect 2265 1167 2317 1387
rect 2265 1109 2317 1115
rect 2362 1901 2414 2170
rect 1964 625 2016 631
rect 2250 851 2302 857
rect 1834 0 1886 209
rect 2250 0 2302 799
rect 2362 285 2414 1849
rect 2459 2009 2511 2170
rect 2459 1439 2511 1957
rect 2459 1167 2511 1387
rect 2668 1676 2720 1682
rect 2668 1303 2720 1624
rect 2668 1245 2720 1251
rect 2760 1539 2812 2170
rect 2459 1109 2511 1115
rect 2362 130 2414 233
rect 2474 851 2526 857
rect 2474 0 2526 799
rect 2760 683 2812 1487
rect 2760 625 2812 631
rect 2890 1916 2942 1922
rect 2890 261 2942 1864
rect 3061 1055 3113 2170
rect 2978 919 3030 925
rect 2978 546 3030 867
rect 2978 488 3030 494
rect 3061 783 3113 1003
rect 2890 0 2942 209
rect 3061 213 3113 731
rect 3061 155 3113 161
rect 3158 1901 3210 2170
rect 3158 285 3210 1849
rect 3158 130 3210 233
<< labels >>
rlabel metal2 71 2110 123 2170 0 BL0
port 1 nsew
rlabel metal2 673 2110 725 2170 0 BLB0
port 2 nsew
rlabel metal2 242 0 294 60 0 SEL0
port 3 nsew
rlabel metal2 658 0 710 60 0 SELB0
port 4 nsew
rlabel metal2 1469 2110 1521 2170 0 BL1
port 5 nsew
rlabel metal2 867 2110 919 2170 0 BLB1
port 6 nsew
rlabel metal2 1298 0 1350 60 0 SEL1
port 7 nsew
rlabel metal2 882 0 934 60 0 SELB1
port 8 nsew
rlabel metal2 1663 2110 1715 2170 0 BL2
port 9 nsew
rlabel metal2 2265 2110 2317 2170 0 BLB2
port 10 nsew
rlabel metal2 1834 0 1886 60 0 SEL2
port 11 nsew
rlabel metal2 2250 0 2302 60 0 SELB2
port 12 nsew
rlabel metal2 3061 2110 3113 2170 0 BL3
port 13 nsew
rlabel metal2 2459 2110 2511 2170 0 BLB3
port 14 nsew
rlabel metal2 2890 0 2942 60 0 SEL3
port 15 nsew
rlabel metal2 2474 0 2526 60 0 SELB3
port 16 nsew
rlabel metal1 0 500 3184 540 0 SN
port 17 nsew
rlabel metal1 0 1630 3184 1670 0 SNB
port 18 nsew
rlabel metal2 372 2110 424 2170 0 VDD
port 19 nsew
rlabel metal2 -26 2110 26 2170 0 VSS
port 20 nsew
<< properties >>
string FIXED_BBOX 0 0 6368 4340
<< end >>
