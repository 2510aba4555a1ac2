magic
tech sky130A
magscale 1 2
timestamp 1797444364
<< checkpaint >>
rect -1194 4160 2779 4294
rect -1194 4070 2785 4160
rect -1194 3395 2786 4070
rect -1200 3120 2786 3395
rect -1564 1858 4748 3120
rect -1624 -898 4748 1858
rect -1564 -1632 4748 -898
rect -1189 -1692 4373 -1632
<< nwell >>
rect 176 2056 674 2810
rect 948 2056 1526 2810
rect -304 1164 3488 1332
rect -304 -204 -136 1164
rect 3320 -204 3488 1164
rect -304 -372 3488 -204
<< pmos >>
rect 362 2180 392 2580
rect 458 2180 488 2580
<< pmoslvt >>
rect 1134 2180 1204 2580
rect 1270 2180 1340 2580
<< pdiff >>
rect 300 2568 362 2580
rect 300 2192 312 2568
rect 346 2192 362 2568
rect 300 2180 362 2192
rect 392 2568 458 2580
rect 392 2192 408 2568
rect 442 2192 458 2568
rect 392 2180 458 2192
rect 488 2568 550 2580
rect 488 2192 504 2568
rect 538 2192 550 2568
rect 488 2180 550 2192
rect 1072 2568 1134 2580
rect 1072 2192 1084 2568
rect 1118 2192 1134 2568
rect 1072 2180 1134 2192
rect 1204 2568 1270 2580
rect 1204 2192 1220 2568
rect 1254 2192 1270 2568
rect 1204 2180 1270 2192
rect 1340 2568 1402 2580
rect 1340 2192 1356 2568
rect 1390 2192 1402 2568
rect 1340 2180 1402 2192
<< pdiffc >>
rect 312 2192 346 2568
rect 408 2192 442 2568
rect 504 2192 538 2568
rect 1084 2192 1118 2568
rect 1220 2192 1254 2568
rect 1356 2192 1390 2568
<< psubdiff >>
rect -110 1036 -26 1070
rect 3210 1036 3294 1070
rect -110 986 -76 1036
rect -110 -76 -76 -26
rect 3260 986 3294 1036
rect 3260 -76 3294 -26
rect -110 -110 -26 -76
rect 3210 -110 3294 -76
<< nsubdiff >>
rect 212 2740 296 2774
rect 554 2740 638 2774
rect 212 2690 246 2740
rect 604 2690 638 2740
rect 212 2126 246 2176
rect 604 2126 638 2176
rect 212 2092 296 2126
rect 554 2092 638 2126
rect 984 2740 1068 2774
rect 1406 2740 1490 2774
rect 984 2690 1018 2740
rect 1456 2690 1490 2740
rect 984 2126 1018 2176
rect 1456 2126 1490 2176
rect 984 2092 1068 2126
rect 1406 2092 1490 2126
rect -237 1231 -153 1265
rect 3337 1231 3421 1265
rect -237 1181 -203 1231
rect 3387 1181 3421 1231
rect -237 -271 -203 -221
rect 3387 -271 3421 -221
rect -237 -305 -153 -271
rect 3337 -305 3421 -271
<< psubdiffcont >>
rect -26 1036 3210 1070
rect -110 -26 -76 986
rect 3260 -26 3294 986
rect -26 -110 3210 -76
<< nsubdiffcont >>
rect 296 2740 554 2774
rect 212 2176 246 2690
rect 604 2176 638 2690
rect 296 2092 554 2126
rect 1068 2740 1406 2774
rect 984 2176 1018 2690
rect 1456 2176 1490 2690
rect 1068 2092 1406 2126
rect -153 1231 3337 1265
rect -237 -221 -203 1181
rect 3387 -221 3421 1181
rect -153 -305 3337 -271
<< poly >>
rect 362 2690 488 2706
rect 362 2656 408 2690
rect 442 2656 488 2690
rect 362 2640 488 2656
rect 362 2580 392 2640
rect 458 2580 488 2640
rect 362 2154 392 2180
rect 458 2154 488 2180
rect 1134 2690 1340 2706
rect 1134 2656 1220 2690
rect 1254 2656 1340 2690
rect 1134 2640 1340 2656
rect 1134 2580 1204 2640
rect 1270 2580 1340 2640
rect 1134 2154 1204 2180
rect 1270 2154 1340 2180
<< polycont >>
rect 408 2656 442 2690
rect 1220 2656 1254 2690
<< locali >>
rect 212 2740 296 2774
rect 554 2740 638 2774
rect 212 2690 246 2740
rect 408 2690 442 2706
rect 408 2640 442 2656
rect 604 2690 638 2740
rect 212 2126 246 2176
rect 312 2568 346 2584
rect 312 2126 346 2192
rect 408 2568 442 2584
rect 408 2176 442 2192
rect 504 2568 538 2584
rect 504 2126 538 2192
rect 604 2126 638 2176
rect 212 2092 296 2126
rect 554 2092 638 2126
rect 984 2740 1068 2774
rect 1406 2740 1490 2774
rect 984 2690 1018 2740
rect 1220 2690 1254 2706
rect 1220 2640 1254 2656
rect 1456 2690 1490 2740
rect 1084 2568 1118 2584
rect 1084 2176 1118 2192
rect 1220 2568 1254 2584
rect 1220 2176 1254 2192
rect 1356 2568 1390 2584
rect 1356 2176 1390 2192
rect 984 2126 1018 2176
rect 1456 2126 1490 2176
rect 984 2092 1068 2126
rect 1406 2092 1490 2126
rect -237 1231 -153 1265
rect 3337 1231 3421 1265
rect -237 1181 -203 1231
rect 3387 1181 3421 1231
rect -110 1036 -26 1070
rect 3210 1036 3294 1070
rect -110 986 -76 1036
rect -110 -76 -76 -26
rect 3260 986 3294 1036
rect 3260 -76 3294 -26
rect -110 -110 -26 -76
rect 3210 -110 3294 -76
rect -237 -271 -203 -221
rect 3387 -271 3421 -221
rect -237 -305 -153 -271
rect 3337 -305 3421 -271
<< viali >>
rect 408 2656 442 2690
rect 312 2507 346 2541
rect 312 2435 346 2469
rect 312 2363 346 2397
rect 312 2291 346 2325
rect 312 2219 346 2253
rect 408 2507 442 2541
rect 408 2435 442 2469
rect 408 2363 442 2397
rect 408 2291 442 2325
rect 408 2219 442 2253
rect 504 2507 538 2541
rect 504 2435 538 2469
rect 504 2363 538 2397
rect 504 2291 538 2325
rect 504 2219 538 2253
rect 300 2092 334 2126
rect 372 2092 406 2126
rect 444 2092 478 2126
rect 516 2092 550 2126
rect 1220 2656 1254 2690
rect 1084 2507 1118 2541
rect 1084 2435 1118 2469
rect 1084 2363 1118 2397
rect 1084 2291 1118 2325
rect 1084 2219 1118 2253
rect 1220 2507 1254 2541
rect 1220 2435 1254 2469
rect 1220 2363 1254 2397
rect 1220 2291 1254 2325
rect 1220 2219 1254 2253
rect 1356 2507 1390 2541
rect 1356 2435 1390 2469
rect 1356 2363 1390 2397
rect 1356 2291 1390 2325
rect 1356 2219 1390 2253
rect 1220 2092 1254 2126
rect 381 1231 415 1265
rect 1177 1231 1211 1265
rect 1973 1231 2007 1265
rect 2769 1231 2803 1265
rect -17 1036 17 1070
rect 779 1036 813 1070
rect 1575 1036 1609 1070
rect 2371 1036 2405 1070
rect 3167 1036 3201 1070
rect -17 -110 17 -76
rect 779 -110 813 -76
rect 1575 -110 1609 -76
rect 2371 -110 2405 -76
rect 3167 -110 3201 -76
rect 381 -305 415 -271
rect 1177 -305 1211 -271
rect 1973 -305 2007 -271
rect 2769 -305 2803 -271
<< metal1 >>
rect 1461 2897 1467 2900
rect 1078 2851 1467 2897
rect 393 2647 399 2699
rect 451 2647 457 2699
rect 306 2541 352 2553
rect 306 2507 312 2541
rect 346 2507 352 2541
rect 306 2469 352 2507
rect 306 2435 312 2469
rect 346 2435 352 2469
rect 306 2397 352 2435
rect 402 2541 448 2553
rect 402 2507 408 2541
rect 442 2507 448 2541
rect 402 2469 448 2507
rect 402 2435 408 2469
rect 442 2435 448 2469
rect 402 2412 448 2435
rect 498 2541 544 2553
rect 498 2507 504 2541
rect 538 2507 544 2541
rect 498 2469 544 2507
rect 498 2435 504 2469
rect 538 2435 544 2469
rect 306 2363 312 2397
rect 346 2363 352 2397
rect 306 2325 352 2363
rect 399 2406 451 2412
rect 399 2348 451 2354
rect 498 2397 544 2435
rect 498 2363 504 2397
rect 538 2363 544 2397
rect 306 2291 312 2325
rect 346 2291 352 2325
rect 306 2253 352 2291
rect 306 2219 312 2253
rect 346 2219 352 2253
rect 60 2083 66 2135
rect 118 2132 124 2135
rect 306 2132 352 2219
rect 402 2325 448 2348
rect 402 2291 408 2325
rect 442 2291 448 2325
rect 402 2253 448 2291
rect 402 2219 408 2253
rect 442 2219 448 2253
rect 402 2207 448 2219
rect 498 2325 544 2363
rect 498 2291 504 2325
rect 538 2291 544 2325
rect 498 2253 544 2291
rect 498 2219 504 2253
rect 538 2219 544 2253
rect 498 2132 544 2219
rect 1078 2541 1124 2851
rect 1205 2647 1211 2699
rect 1263 2647 1269 2699
rect 1078 2507 1084 2541
rect 1118 2507 1124 2541
rect 1078 2469 1124 2507
rect 1078 2435 1084 2469
rect 1118 2435 1124 2469
rect 1078 2397 1124 2435
rect 1214 2541 1260 2553
rect 1214 2507 1220 2541
rect 1254 2507 1260 2541
rect 1214 2469 1260 2507
rect 1214 2435 1220 2469
rect 1254 2435 1260 2469
rect 1214 2412 1260 2435
rect 1350 2541 1396 2851
rect 1461 2848 1467 2851
rect 1519 2848 1525 2900
rect 1350 2507 1356 2541
rect 1390 2507 1396 2541
rect 1350 2469 1396 2507
rect 1350 2435 1356 2469
rect 1390 2435 1396 2469
rect 1078 2363 1084 2397
rect 1118 2363 1124 2397
rect 1078 2325 1124 2363
rect 1211 2406 1263 2412
rect 1211 2348 1263 2354
rect 1350 2397 1396 2435
rect 1350 2363 1356 2397
rect 1390 2363 1396 2397
rect 1078 2291 1084 2325
rect 1118 2291 1124 2325
rect 1078 2253 1124 2291
rect 1078 2219 1084 2253
rect 1118 2219 1124 2253
rect 1078 2207 1124 2219
rect 1214 2325 1260 2348
rect 1214 2291 1220 2325
rect 1254 2291 1260 2325
rect 1214 2253 1260 2291
rect 1214 2219 1220 2253
rect 1254 2219 1260 2253
rect 1214 2207 1260 2219
rect 1350 2325 1396 2363
rect 1350 2291 1356 2325
rect 1390 2291 1396 2325
rect 1350 2253 1396 2291
rect 1350 2219 1356 2253
rect 1390 2219 1396 2253
rect 1350 2207 1396 2219
rect 118 2126 638 2132
rect 118 2092 300 2126
rect 334 2092 372 2126
rect 406 2092 444 2126
rect 478 2092 516 2126
rect 550 2092 638 2126
rect 118 2086 638 2092
rect 118 2083 124 2086
rect 1205 2083 1211 2135
rect 1263 2083 1269 2135
rect 366 1222 372 1274
rect 424 1222 430 1274
rect 1162 1222 1168 1274
rect 1220 1222 1226 1274
rect 1958 1222 1964 1274
rect 2016 1222 2022 1274
rect 2754 1222 2760 1274
rect 2812 1222 2818 1274
rect -32 1027 -26 1079
rect 26 1027 32 1079
rect 764 1027 770 1079
rect 822 1027 828 1079
rect 1560 1027 1566 1079
rect 1618 1027 1624 1079
rect 2356 1027 2362 1079
rect 2414 1027 2420 1079
rect 3152 1027 3158 1079
rect 3210 1027 3216 1079
rect -364 552 10 598
rect -364 362 10 408
rect -32 -119 -26 -67
rect 26 -119 32 -67
rect 764 -119 770 -67
rect 822 -119 828 -67
rect 1560 -119 1566 -67
rect 1618 -119 1624 -67
rect 2356 -119 2362 -67
rect 2414 -119 2420 -67
rect 3152 -119 3158 -67
rect 3210 -119 3216 -67
rect 366 -314 372 -262
rect 424 -314 430 -262
rect 1162 -314 1168 -262
rect 1220 -314 1226 -262
rect 1958 -314 1964 -262
rect 2016 -314 2022 -262
rect 2754 -314 2760 -262
rect 2812 -314 2818 -262
<< via1 >>
rect 399 2690 451 2699
rect 399 2656 408 2690
rect 408 2656 442 2690
rect 442 2656 451 2690
rect 399 2647 451 2656
rect 399 2397 451 2406
rect 399 2363 408 2397
rect 408 2363 442 2397
rect 442 2363 451 2397
rect 399 2354 451 2363
rect 66 2083 118 2135
rect 1211 2690 1263 2699
rect 1211 2656 1220 2690
rect 1220 2656 1254 2690
rect 1254 2656 1263 2690
rect 1211 2647 1263 2656
rect 1467 2848 1519 2900
rect 1211 2397 1263 2406
rect 1211 2363 1220 2397
rect 1220 2363 1254 2397
rect 1254 2363 1263 2397
rect 1211 2354 1263 2363
rect 1211 2126 1263 2135
rect 1211 2092 1220 2126
rect 1220 2092 1254 2126
rect 1254 2092 1263 2126
rect 1211 2083 1263 2092
rect 372 1265 424 1274
rect 372 1231 381 1265
rect 381 1231 415 1265
rect 415 1231 424 1265
rect 372 1222 424 1231
rect 1168 1265 1220 1274
rect 1168 1231 1177 1265
rect 1177 1231 1211 1265
rect 1211 1231 1220 1265
rect 1168 1222 1220 1231
rect 1964 1265 2016 1274
rect 1964 1231 1973 1265
rect 1973 1231 2007 1265
rect 2007 1231 2016 1265
rect 1964 1222 2016 1231
rect 2760 1265 2812 1274
rect 2760 1231 2769 1265
rect 2769 1231 2803 1265
rect 2803 1231 2812 1265
rect 2760 1222 2812 1231
rect -26 1070 26 1079
rect -26 1036 -17 1070
rect -17 1036 17 1070
rect 17 1036 26 1070
rect -26 1027 26 1036
rect 770 1070 822 1079
rect 770 1036 779 1070
rect 779 1036 813 1070
rect 813 1036 822 1070
rect 770 1027 822 1036
rect 1566 1070 1618 1079
rect 1566 1036 1575 1070
rect 1575 1036 1609 1070
rect 1609 1036 1618 1070
rect 1566 1027 1618 1036
rect 2362 1070 2414 1079
rect 2362 1036 2371 1070
rect 2371 1036 2405 1070
rect 2405 1036 2414 1070
rect 2362 1027 2414 1036
rect 3158 1070 3210 1079
rect 3158 1036 3167 1070
rect 3167 1036 3201 1070
rect 3201 1036 3210 1070
rect 3158 1027 3210 1036
rect -26 -76 26 -67
rect -26 -110 -17 -76
rect -17 -110 17 -76
rect 17 -110 26 -76
rect -26 -119 26 -110
rect 770 -76 822 -67
rect 770 -110 779 -76
rect 779 -110 813 -76
rect 813 -110 822 -76
rect 770 -119 822 -110
rect 1566 -76 1618 -67
rect 1566 -110 1575 -76
rect 1575 -110 1609 -76
rect 1609 -110 1618 -76
rect 1566 -119 1618 -110
rect 2362 -76 2414 -67
rect 2362 -110 2371 -76
rect 2371 -110 2405 -76
rect 2405 -110 2414 -76
rect 2362 -119 2414 -110
rect 3158 -76 3210 -67
rect 3158 -110 3167 -76
rect 3167 -110 3201 -76
rect 3201 -110 3210 -76
rect 3158 -119 3210 -110
rect 372 -271 424 -262
rect 372 -305 381 -271
rect 381 -305 415 -271
rect 415 -305 424 -271
rect 372 -314 424 -305
rect 1168 -271 1220 -262
rect 1168 -305 1177 -271
rect 1177 -305 1211 -271
rect 1211 -305 1220 -271
rect 1168 -314 1220 -305
rect 1964 -271 2016 -262
rect 1964 -305 1973 -271
rect 1973 -305 2007 -271
rect 2007 -305 2016 -271
rect 1964 -314 2016 -305
rect 2760 -271 2812 -262
rect 2760 -305 2769 -271
rect 2769 -305 2803 -271
rect 2803 -305 2812 -271
rect 2760 -314 2812 -305
<< metal2 >>
rect 66 2135 118 3034
rect 399 2699 451 3034
rect 399 2641 451 2647
rect 1211 2699 1263 3034
rect 1467 2900 1519 3034
rect 1467 2842 1519 2848
rect 1211 2641 1263 2647
rect 66 2077 118 2083
rect 399 2406 451 2412
rect 399 1860 451 2354
rect 1211 2406 1263 2412
rect 1211 2135 1263 2354
rect 1211 1860 1263 2083
rect 372 1847 451 1860
rect 1168 1847 1263 1860
rect 1964 1847 2016 1860
rect 2760 1847 2812 1860
rect 370 1838 453 1847
rect 370 1738 453 1782
rect 370 1673 453 1682
rect 1166 1838 1265 1847
rect 1166 1738 1265 1782
rect 1166 1673 1265 1682
rect 1962 1838 2018 1847
rect 1962 1738 2018 1782
rect 1962 1673 2018 1682
rect 2758 1838 2814 1847
rect 2758 1738 2814 1782
rect 2758 1673 2814 1682
rect -26 1587 26 1600
rect -28 1578 28 1587
rect -28 1478 28 1522
rect -28 1413 28 1422
rect -26 1079 26 1413
rect -26 940 26 1027
rect 372 1274 424 1673
rect 770 1587 822 1600
rect 768 1578 824 1587
rect 768 1478 824 1522
rect 768 1413 824 1422
rect 372 940 424 1222
rect 770 1079 822 1413
rect 770 940 822 1027
rect 1168 1274 1220 1673
rect 1566 1587 1618 1600
rect 1564 1578 1620 1587
rect 1564 1478 1620 1522
rect 1564 1413 1620 1422
rect 1168 940 1220 1222
rect 1566 1079 1618 1413
rect 1566 940 1618 1027
rect 1964 1274 2016 1673
rect 2362 1587 2414 1600
rect 2360 1578 2416 1587
rect 2360 1478 2416 1522
rect 2360 1413 2416 1422
rect 1964 940 2016 1222
rect 2362 1079 2414 1413
rect 2362 940 2414 1027
rect 2760 1274 2812 1673
rect 3158 1587 3210 1600
rect 3156 1578 3212 1587
rect 3156 1478 3212 1522
rect 3156 1413 3212 1422
rect 2760 940 2812 1222
rect 3158 1079 3210 1413
rect 3158 940 3210 1027
rect -26 -67 26 20
rect -26 -125 26 -119
rect 71 -432 123 20
rect 372 -262 424 20
rect 372 -320 424 -314
rect 673 -432 725 20
rect 770 -67 822 20
rect 770 -125 822 -119
rect 867 -432 919 20
rect 1168 -262 1220 20
rect 1168 -320 1220 -314
rect 1469 -432 1521 20
rect 1566 -67 1618 20
rect 1566 -125 1618 -119
rect 1663 -432 1715 20
rect 1964 -262 2016 20
rect 1964 -320 2016 -314
rect 2265 -432 2317 20
rect 2362 -67 2414 20
rect 2362 -125 2414 -119
rect 2459 -432 2511 20
rect 2760 -262 2812 20
rect 2760 -320 2812 -314
rect 3061 -432 3113 20
rect 3158 -67 3210 20
rect 3158 -125 3210 -119
<< via2 >>
rect 370 1782 453 1838
rect 370 1682 453 1738
rect 1166 1782 1265 1838
rect 1166 1682 1265 1738
rect 1962 1782 2018 1838
rect 1962 1682 2018 1738
rect 2758 1782 2814 1838
rect 2758 1682 2814 1738
rect -28 1522 28 1578
rect -28 1422 28 1478
rect 768 1522 824 1578
rect 768 1422 824 1478
rect 1564 1522 1620 1578
rect 1564 1422 1620 1478
rect 2360 1522 2416 1578
rect 2360 1422 2416 1478
rect 3156 1522 3212 1578
rect 3156 1422 3212 1478
<< metal3 >>
rect -304 1838 3488 1860
rect -304 1782 370 1838
rect 453 1782 1166 1838
rect 1265 1782 1962 1838
rect 2018 1782 2758 1838
rect 2814 1782 3488 1838
rect -304 1738 3488 1782
rect -304 1682 370 1738
rect 453 1682 1166 1738
rect 1265 1682 1962 1738
rect 2018 1682 2758 1738
rect 2814 1682 3488 1738
rect -304 1660 3488 1682
rect -304 1578 3488 1600
rect -304 1522 -28 1578
rect 28 1522 768 1578
rect 824 1522 1564 1578
rect 1620 1522 2360 1578
rect 2416 1522 3156 1578
rect 3212 1522 3488 1578
rect -304 1478 3488 1522
rect -304 1422 -28 1478
rect 28 1422 768 1478
rect 824 1422 1564 1478
rect 1620 1422 2360 1478
rect 2416 1422 3156 1478
rect 3212 1422 3488 1478
rect -304 1400 3488 1422
use array_tap  tb0
timestamp 1797405780
transform 1 0 0 0 1 0
box -33 0 829 216
use array_tap  tb1
timestamp 1797405780
transform -1 0 1592 0 1 0
box -33 0 829 216
use array_tap  tb2
timestamp 1797405780
transform 1 0 1592 0 1 0
box -33 0 829 216
use array_tap  tb3
timestamp 1797405780
transform -1 0 3184 0 1 0
box -33 0 829 216
use array_tap  tt0
timestamp 1797405780
transform 1 0 0 0 -1 960
box -33 0 829 216
use array_tap  tt1
timestamp 1797405780
transform -1 0 1592 0 -1 960
box -33 0 829 216
use array_tap  tt2
timestamp 1797405780
transform 1 0 1592 0 -1 960
box -33 0 829 216
use array_tap  tt3
timestamp 1797405780
transform -1 0 3184 0 -1 960
box -33 0 829 216
use bitcell  x0_0
timestamp 1797386726
transform 1 0 0 0 1 216
box -33 -61 829 325
use bitcell  x0_1
timestamp 1797386726
transform -1 0 1592 0 1 216
box -33 -61 829 325
use bitcell  x0_2
timestamp 1797386726
transform 1 0 1592 0 1 216
box -33 -61 829 325
use bitcell  x0_3
timestamp 1797386726
transform -1 0 3184 0 1 216
box -33 -61 829 325
use bitcell  x1_0
timestamp 1797386726
transform 1 0 0 0 -1 744
box -33 -61 829 325
use bitcell  x1_1
timestamp 1797386726
transform -1 0 1592 0 -1 744
box -33 -61 829 325
use bitcell  x1_2
timestamp 1797386726
transform 1 0 1592 0 -1 744
box -33 -61 829 325
use bitcell  x1_3
timestamp 1797386726
transform -1 0 3184 0 -1 744
box -33 -61 829 325
<< labels >>
rlabel metal2 71 -432 123 -372 0 BL0
port 1 nsew
rlabel metal2 673 -432 725 -372 0 BLB0
port 2 nsew
rlabel metal2 1469 -432 1521 -372 0 BL1
port 3 nsew
rlabel metal2 867 -432 919 -372 0 BLB1
port 4 nsew
rlabel metal2 1663 -432 1715 -372 0 BL2
port 5 nsew
rlabel metal2 2265 -432 2317 -372 0 BLB2
port 6 nsew
rlabel metal2 3061 -432 3113 -372 0 BL3
port 7 nsew
rlabel metal2 2459 -432 2511 -372 0 BLB3
port 8 nsew
rlabel metal1 -364 362 -304 408 0 WL0
port 9 nsew
rlabel metal1 -364 552 -304 598 0 WL1
port 10 nsew
rlabel metal3 -304 1400 -104 1600 0 VSS
port 11 nsew
rlabel metal3 3288 1660 3488 1860 0 VVDD
rlabel metal2 66 2974 118 3034 0 VDD
port 12 nsew
rlabel metal2 399 2974 451 3034 0 SLEEP
port 13 nsew
rlabel metal2 1211 2974 1263 3034 0 RETB
port 14 nsew
rlabel metal2 1467 2974 1519 3034 0 VRET
port 15 nsew
<< end >>
