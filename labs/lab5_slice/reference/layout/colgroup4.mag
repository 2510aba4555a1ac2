magic
tech sky130A
magscale 1 2
timestamp 1797396689
<< checkpaint >>
rect 2324 5916 4944 6816
rect -1293 5910 4944 5916
rect -1293 800 5064 5910
rect -1296 -1254 5064 800
rect -1296 -2801 4944 -1254
rect -1296 -4114 5044 -2801
rect -1320 -7334 5044 -4114
rect -1296 -8466 5044 -7334
rect -1260 -8699 5044 -8466
rect -652 -8702 3556 -8699
rect -646 -8708 3556 -8702
rect -266 -8766 3556 -8708
<< metal1 >>
rect 3164 4598 3608 4650
rect 3660 4598 3804 4650
rect 3164 4518 3804 4570
rect 3164 4248 3804 4294
rect 3164 4058 3804 4104
rect 3164 3720 3804 3766
rect 3164 3530 3804 3576
rect 3164 3192 3804 3238
rect 3164 3002 3804 3048
rect 3164 2664 3804 2710
rect 3164 2474 3804 2520
rect 3164 2136 3804 2182
rect 3164 1946 3804 1992
rect 3164 1608 3804 1654
rect 3164 1418 3804 1464
rect 3164 1080 3804 1126
rect 3164 890 3804 936
rect 3164 552 3804 598
rect 3164 362 3804 408
rect 3164 86 3804 138
rect 3164 6 3608 58
rect 3660 6 3804 58
rect 3242 -1688 3248 -1685
rect 3164 -1734 3248 -1688
rect 3242 -1737 3248 -1734
rect 3300 -1737 3306 -1685
rect 3442 -2304 3448 -2298
rect 3164 -2344 3448 -2304
rect 3442 -2350 3448 -2344
rect 3500 -2350 3506 -2298
rect 3342 -3434 3348 -3428
rect 3164 -3474 3348 -3434
rect 3342 -3480 3348 -3474
rect 3400 -3480 3406 -3428
rect 236 -4061 242 -4058
rect 0 -4107 242 -4061
rect 236 -4110 242 -4107
rect 294 -4061 300 -4058
rect 294 -4107 3784 -4061
rect 294 -4110 300 -4107
rect 652 -4161 658 -4158
rect 0 -4207 658 -4161
rect 652 -4210 658 -4207
rect 710 -4161 716 -4158
rect 710 -4207 3784 -4161
rect 710 -4210 716 -4207
rect 1292 -4261 1298 -4258
rect 0 -4307 1298 -4261
rect 1292 -4310 1298 -4307
rect 1350 -4261 1356 -4258
rect 1350 -4307 3784 -4261
rect 1350 -4310 1356 -4307
rect 876 -4361 882 -4358
rect 0 -4407 882 -4361
rect 876 -4410 882 -4407
rect 934 -4361 940 -4358
rect 934 -4407 3784 -4361
rect 934 -4410 940 -4407
rect 1828 -4461 1834 -4458
rect 0 -4507 1834 -4461
rect 1828 -4510 1834 -4507
rect 1886 -4461 1892 -4458
rect 1886 -4507 3784 -4461
rect 1886 -4510 1892 -4507
rect 2244 -4561 2250 -4558
rect 0 -4607 2250 -4561
rect 2244 -4610 2250 -4607
rect 2302 -4561 2308 -4558
rect 2302 -4607 3784 -4561
rect 2302 -4610 2308 -4607
rect 2884 -4661 2890 -4658
rect 0 -4707 2890 -4661
rect 2884 -4710 2890 -4707
rect 2942 -4661 2948 -4658
rect 2942 -4707 3784 -4661
rect 2942 -4710 2948 -4707
rect 2468 -4761 2474 -4758
rect 0 -4807 2474 -4761
rect 2468 -4810 2474 -4807
rect 2526 -4761 2532 -4758
rect 2526 -4807 3784 -4761
rect 2526 -4810 2532 -4807
rect 408 -4910 414 -4858
rect 466 -4861 472 -4858
rect 3242 -4861 3248 -4858
rect 466 -4907 3248 -4861
rect 466 -4910 472 -4907
rect 3242 -4910 3248 -4907
rect 3300 -4910 3306 -4858
rect 1259 -5010 1265 -4958
rect 1317 -4961 1323 -4958
rect 2058 -4961 2064 -4958
rect 1317 -5007 2064 -4961
rect 1317 -5010 1323 -5007
rect 2058 -5010 2064 -5007
rect 2116 -4961 2122 -4958
rect 2453 -4961 2459 -4958
rect 2116 -5007 2459 -4961
rect 2116 -5010 2122 -5007
rect 2453 -5010 2459 -5007
rect 2511 -4961 2517 -4958
rect 3342 -4961 3348 -4958
rect 2511 -5007 3348 -4961
rect 2511 -5010 2517 -5007
rect 3342 -5010 3348 -5007
rect 3400 -5010 3406 -4958
rect 1861 -5110 1867 -5058
rect 1919 -5061 1925 -5058
rect 2238 -5061 2244 -5058
rect 1919 -5107 2244 -5061
rect 1919 -5110 1925 -5107
rect 2238 -5110 2244 -5107
rect 2296 -5061 2302 -5058
rect 3055 -5061 3061 -5058
rect 2296 -5107 3061 -5061
rect 2296 -5110 2302 -5107
rect 3055 -5110 3061 -5107
rect 3113 -5061 3119 -5058
rect 3442 -5061 3448 -5058
rect 3113 -5107 3448 -5061
rect 3113 -5110 3119 -5107
rect 3442 -5110 3448 -5107
rect 3500 -5110 3506 -5058
rect 3242 -5244 3248 -5241
rect 3164 -5290 3248 -5244
rect 3242 -5293 3248 -5290
rect 3300 -5293 3306 -5241
rect 988 -5875 994 -5823
rect 1046 -5826 1052 -5823
rect 1046 -5872 1557 -5826
rect 1046 -5875 1052 -5872
rect 1754 -7293 1800 -7082
rect 0 -7339 3784 -7293
rect 608 -7393 614 -7390
rect 0 -7439 614 -7393
rect 608 -7442 614 -7439
rect 666 -7393 672 -7390
rect 666 -7439 3784 -7393
rect 666 -7442 672 -7439
<< via1 >>
rect 3608 4598 3660 4650
rect 3608 6 3660 58
rect 3248 -1737 3300 -1685
rect 3448 -2350 3500 -2298
rect 3348 -3480 3400 -3428
rect 242 -4110 294 -4058
rect 658 -4210 710 -4158
rect 1298 -4310 1350 -4258
rect 882 -4410 934 -4358
rect 1834 -4510 1886 -4458
rect 2250 -4610 2302 -4558
rect 2890 -4710 2942 -4658
rect 2474 -4810 2526 -4758
rect 414 -4910 466 -4858
rect 3248 -4910 3300 -4858
rect 1265 -5010 1317 -4958
rect 2064 -5010 2116 -4958
rect 2459 -5010 2511 -4958
rect 3348 -5010 3400 -4958
rect 1867 -5110 1919 -5058
rect 2244 -5110 2296 -5058
rect 3061 -5110 3113 -5058
rect 3448 -5110 3500 -5058
rect 3248 -5293 3300 -5241
rect 994 -5875 1046 -5823
rect 614 -7442 666 -7390
<< metal2 >>
rect 3584 4650 3684 5556
rect 3584 4598 3608 4650
rect 3660 4598 3684 4650
rect 3584 58 3684 4598
rect -26 -460 26 20
rect 71 -460 123 20
rect 372 -460 424 20
rect 673 -460 725 20
rect 770 -460 822 20
rect 867 -460 919 20
rect 1168 -460 1220 20
rect 1469 -460 1521 20
rect 1566 -460 1618 20
rect 1663 -460 1715 20
rect 1964 -460 2016 20
rect 2265 -460 2317 20
rect 2362 -460 2414 20
rect 2459 -460 2511 20
rect 2760 -460 2812 20
rect 3061 -460 3113 20
rect 3158 -460 3210 20
rect 3584 6 3608 58
rect 3660 6 3684 58
rect 3248 -1685 3300 -1679
rect -26 -5214 26 -3774
rect 242 -4058 294 -3914
rect 242 -4116 294 -4110
rect 658 -4158 710 -3914
rect 658 -4216 710 -4210
rect 882 -4358 934 -3914
rect 1298 -4258 1350 -3914
rect 1298 -4316 1350 -4310
rect 882 -4416 934 -4410
rect 1834 -4458 1886 -3914
rect 1834 -4516 1886 -4510
rect 2250 -4558 2302 -3914
rect 2250 -4616 2302 -4610
rect 2474 -4758 2526 -3914
rect 2890 -4658 2942 -3914
rect 2890 -4716 2942 -4710
rect 2474 -4816 2526 -4810
rect 414 -4858 466 -4852
rect 414 -5194 466 -4910
rect 1265 -4958 1317 -4952
rect 1265 -5194 1317 -5010
rect 2064 -4958 2116 -4952
rect 1867 -5058 1919 -5052
rect 1867 -5194 1919 -5110
rect 212 -5396 268 -5387
rect 212 -5496 268 -5452
rect 212 -5561 268 -5552
rect 1564 -5396 1620 -5387
rect 1564 -5496 1620 -5452
rect 1564 -5561 1620 -5552
rect 994 -5823 1046 -5817
rect -28 -5896 28 -5887
rect -28 -5996 28 -5952
rect -28 -6061 28 -6052
rect 832 -5896 888 -5887
rect 832 -5996 888 -5952
rect 832 -6061 888 -6052
rect 614 -7390 666 -7186
rect 614 -7448 666 -7442
rect 994 -7506 1046 -5875
rect 1166 -5896 1222 -5887
rect 1166 -5996 1222 -5952
rect 1166 -6061 1222 -6052
rect 1962 -5896 2018 -5887
rect 1962 -5996 2018 -5952
rect 1962 -6061 2018 -6052
rect 2064 -7506 2116 -5010
rect 2459 -4958 2511 -4952
rect 2244 -5058 2296 -5052
rect 2244 -7506 2296 -5110
rect 2459 -5194 2511 -5010
rect 3061 -5058 3113 -5052
rect 3061 -5194 3113 -5110
rect 3158 -5214 3210 -3774
rect 3248 -4858 3300 -1737
rect 3448 -2298 3500 -2292
rect 3248 -5241 3300 -4910
rect 3348 -3428 3400 -3422
rect 3348 -4958 3400 -3480
rect 3348 -5016 3400 -5010
rect 3448 -5058 3500 -2350
rect 3448 -5116 3500 -5110
rect 3248 -5299 3300 -5293
rect 2758 -5396 2814 -5387
rect 2758 -5496 2814 -5452
rect 2758 -5561 2814 -5552
rect 3584 -5396 3684 6
rect 3584 -5452 3606 -5396
rect 3662 -5452 3684 -5396
rect 3584 -5496 3684 -5452
rect 3584 -5552 3606 -5496
rect 3662 -5552 3684 -5496
rect 3584 -5574 3684 -5552
rect 2360 -5896 2416 -5887
rect 2360 -5996 2416 -5952
rect 2360 -6061 2416 -6052
rect 3156 -5896 3212 -5887
rect 3156 -5996 3212 -5952
rect 3156 -6061 3212 -6052
<< via2 >>
rect 212 -5452 268 -5396
rect 212 -5552 268 -5496
rect 1564 -5452 1620 -5396
rect 1564 -5552 1620 -5496
rect -28 -5952 28 -5896
rect -28 -6052 28 -5996
rect 832 -5952 888 -5896
rect 832 -6052 888 -5996
rect 1166 -5952 1222 -5896
rect 1166 -6052 1222 -5996
rect 1962 -5952 2018 -5896
rect 1962 -6052 2018 -5996
rect 2758 -5452 2814 -5396
rect 2758 -5552 2814 -5496
rect 3606 -5452 3662 -5396
rect 3606 -5552 3662 -5496
rect 2360 -5952 2416 -5896
rect 2360 -6052 2416 -5996
rect 3156 -5952 3212 -5896
rect 3156 -6052 3212 -5996
<< metal3 >>
rect -60 -5396 3784 -5374
rect -60 -5452 212 -5396
rect 268 -5452 1564 -5396
rect 1620 -5452 2758 -5396
rect 2814 -5452 3606 -5396
rect 3662 -5452 3784 -5396
rect -60 -5496 3784 -5452
rect -60 -5552 212 -5496
rect 268 -5552 1564 -5496
rect 1620 -5552 2758 -5496
rect 2814 -5552 3606 -5496
rect 3662 -5552 3784 -5496
rect -60 -5574 3784 -5552
rect -60 -5896 3784 -5874
rect -60 -5952 -28 -5896
rect 28 -5952 832 -5896
rect 888 -5952 1166 -5896
rect 1222 -5952 1962 -5896
rect 2018 -5952 2360 -5896
rect 2416 -5952 3156 -5896
rect 3212 -5952 3784 -5896
rect -60 -5996 3784 -5952
rect -60 -6052 -28 -5996
rect 28 -6052 832 -5996
rect 888 -6052 1166 -5996
rect 1222 -6052 1962 -5996
rect 2018 -6052 2360 -5996
rect 2416 -6052 3156 -5996
rect 3212 -6052 3784 -5996
rect -60 -6074 3784 -6052
use ctrl_buf  cbuf
timestamp 1797396689
transform 1 0 0 0 1 -7206
box -36 0 896 2032
use bitcol16  col0
timestamp 1797396689
transform 1 0 0 0 1 0
box -33 0 829 4656
use bitcol16  col1
timestamp 1797396689
transform -1 0 1592 0 1 0
box -33 0 829 4656
use bitcol16  col2
timestamp 1797396689
transform 1 0 1592 0 1 0
box -33 0 829 4656
use bitcol16  col3
timestamp 1797396689
transform -1 0 3184 0 1 0
box -33 0 829 4656
use colmux4  mux
timestamp 1797392440
transform 1 0 0 0 1 -3974
box -36 0 3220 2170
use precharge  pch0
timestamp 1797390772
transform 1 0 0 0 -1 -460
box -36 0 832 1344
use precharge  pch1
timestamp 1797390772
transform -1 0 1592 0 -1 -460
box -36 0 832 1344
use precharge  pch2
timestamp 1797390772
transform 1 0 1592 0 -1 -460
box -36 0 832 1344
use precharge  pch3
timestamp 1797390772
transform -1 0 3184 0 -1 -460
box -36 0 832 1344
use precharge  pchd
timestamp 1797390772
transform 1 0 2388 0 1 -6518
box -36 0 832 1344
use write_driver  wd
timestamp 1797391277
transform 1 0 1194 0 1 -7162
box -36 0 832 1988
<< end >>
