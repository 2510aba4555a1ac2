magic
tech sky130A
magscale 1 2
timestamp 1797405780
<< checkpaint >>
rect 2324 5916 4944 6816
rect -1293 5910 4944 5916
rect -1293 800 5064 5910
rect -1296 -1254 5064 800
rect -1296 -2901 4944 -1254
rect -1296 -4174 5044 -2901
rect -1320 -7394 5044 -4174
rect -1296 -8526 5044 -7394
rect -1260 -8859 5044 -8526
rect -652 -8862 3556 -8859
rect -646 -8868 3556 -8862
rect -266 -8926 3556 -8868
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
rect 3342 -1688 3348 -1685
rect 3164 -1734 3348 -1688
rect 3342 -1737 3348 -1734
rect 3400 -1737 3406 -1685
rect 3442 -2304 3448 -2298
rect 3164 -2344 3448 -2304
rect 3442 -2350 3448 -2344
rect 3500 -2350 3506 -2298
rect 3242 -3434 3248 -3428
rect 3164 -3474 3248 -3434
rect 3242 -3480 3248 -3474
rect 3300 -3480 3306 -3428
rect 408 -4110 414 -4058
rect 466 -4061 472 -4058
rect 3342 -4061 3348 -4058
rect 466 -4107 3348 -4061
rect 466 -4110 472 -4107
rect 3342 -4110 3348 -4107
rect 3400 -4110 3406 -4058
rect 236 -4161 242 -4158
rect 0 -4207 242 -4161
rect 236 -4210 242 -4207
rect 294 -4161 300 -4158
rect 294 -4207 3784 -4161
rect 294 -4210 300 -4207
rect 652 -4261 658 -4258
rect 0 -4307 658 -4261
rect 652 -4310 658 -4307
rect 710 -4261 716 -4258
rect 710 -4307 3784 -4261
rect 710 -4310 716 -4307
rect 1292 -4361 1298 -4358
rect 0 -4407 1298 -4361
rect 1292 -4410 1298 -4407
rect 1350 -4361 1356 -4358
rect 1350 -4407 3784 -4361
rect 1350 -4410 1356 -4407
rect 876 -4461 882 -4458
rect 0 -4507 882 -4461
rect 876 -4510 882 -4507
rect 934 -4461 940 -4458
rect 934 -4507 3784 -4461
rect 934 -4510 940 -4507
rect 1828 -4561 1834 -4558
rect 0 -4607 1834 -4561
rect 1828 -4610 1834 -4607
rect 1886 -4561 1892 -4558
rect 1886 -4607 3784 -4561
rect 1886 -4610 1892 -4607
rect 2244 -4661 2250 -4658
rect 0 -4707 2250 -4661
rect 2244 -4710 2250 -4707
rect 2302 -4661 2308 -4658
rect 2302 -4707 3784 -4661
rect 2302 -4710 2308 -4707
rect 2884 -4761 2890 -4758
rect 0 -4807 2890 -4761
rect 2884 -4810 2890 -4807
rect 2942 -4761 2948 -4758
rect 2942 -4807 3784 -4761
rect 2942 -4810 2948 -4807
rect 2468 -4861 2474 -4858
rect 0 -4907 2474 -4861
rect 2468 -4910 2474 -4907
rect 2526 -4861 2532 -4858
rect 2526 -4907 3784 -4861
rect 2526 -4910 2532 -4907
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
rect 3242 -4961 3248 -4958
rect 2511 -5007 3248 -4961
rect 2511 -5010 2517 -5007
rect 3242 -5010 3248 -5007
rect 3300 -5010 3306 -4958
rect 1861 -5160 1867 -5108
rect 1919 -5111 1925 -5108
rect 2238 -5111 2244 -5108
rect 1919 -5157 2244 -5111
rect 1919 -5160 1925 -5157
rect 2238 -5160 2244 -5157
rect 2296 -5111 2302 -5108
rect 3055 -5111 3061 -5108
rect 2296 -5157 3061 -5111
rect 2296 -5160 2302 -5157
rect 3055 -5160 3061 -5157
rect 3113 -5111 3119 -5108
rect 3442 -5111 3448 -5108
rect 3113 -5157 3448 -5111
rect 3113 -5160 3119 -5157
rect 3442 -5160 3448 -5157
rect 3500 -5160 3506 -5108
rect 3342 -5304 3348 -5301
rect 3164 -5350 3348 -5304
rect 3342 -5353 3348 -5350
rect 3400 -5353 3406 -5301
rect 988 -5935 994 -5883
rect 1046 -5886 1052 -5883
rect 1046 -5932 1557 -5886
rect 1046 -5935 1052 -5932
rect 1754 -7353 1800 -7142
rect 0 -7399 3784 -7353
rect 608 -7553 614 -7550
rect 0 -7599 614 -7553
rect 608 -7602 614 -7599
rect 666 -7553 672 -7550
rect 666 -7599 3784 -7553
rect 666 -7602 672 -7599
<< via1 >>
rect 3608 4598 3660 4650
rect 3608 6 3660 58
rect 3348 -1737 3400 -1685
rect 3448 -2350 3500 -2298
rect 3248 -3480 3300 -3428
rect 414 -4110 466 -4058
rect 3348 -4110 3400 -4058
rect 242 -4210 294 -4158
rect 658 -4310 710 -4258
rect 1298 -4410 1350 -4358
rect 882 -4510 934 -4458
rect 1834 -4610 1886 -4558
rect 2250 -4710 2302 -4658
rect 2890 -4810 2942 -4758
rect 2474 -4910 2526 -4858
rect 1265 -5010 1317 -4958
rect 2064 -5010 2116 -4958
rect 2459 -5010 2511 -4958
rect 3248 -5010 3300 -4958
rect 1867 -5160 1919 -5108
rect 2244 -5160 2296 -5108
rect 3061 -5160 3113 -5108
rect 3448 -5160 3500 -5108
rect 3348 -5353 3400 -5301
rect 994 -5935 1046 -5883
rect 614 -7602 666 -7550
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
rect 3348 -1685 3400 -1679
rect 3248 -3428 3300 -3422
rect -26 -5274 26 -3774
rect 242 -4158 294 -3914
rect 242 -4216 294 -4210
rect 414 -4058 466 -4052
rect 414 -5254 466 -4110
rect 658 -4258 710 -3914
rect 658 -4316 710 -4310
rect 882 -4458 934 -3914
rect 1298 -4358 1350 -3914
rect 1298 -4416 1350 -4410
rect 882 -4516 934 -4510
rect 1834 -4558 1886 -3914
rect 1834 -4616 1886 -4610
rect 2250 -4658 2302 -3914
rect 2250 -4716 2302 -4710
rect 2474 -4858 2526 -3914
rect 2890 -4758 2942 -3914
rect 2890 -4816 2942 -4810
rect 2474 -4916 2526 -4910
rect 1265 -4958 1317 -4952
rect 1265 -5254 1317 -5010
rect 2064 -4958 2116 -4952
rect 1867 -5108 1919 -5102
rect 1867 -5254 1919 -5160
rect 212 -5456 268 -5447
rect 212 -5556 268 -5512
rect 212 -5621 268 -5612
rect 1564 -5456 1620 -5447
rect 1564 -5556 1620 -5512
rect 1564 -5621 1620 -5612
rect 994 -5883 1046 -5877
rect -28 -5956 28 -5947
rect -28 -6056 28 -6012
rect -28 -6121 28 -6112
rect 832 -5956 888 -5947
rect 832 -6056 888 -6012
rect 832 -6121 888 -6112
rect 614 -7550 666 -7246
rect 614 -7608 666 -7602
rect 994 -7666 1046 -5935
rect 1166 -5956 1222 -5947
rect 1166 -6056 1222 -6012
rect 1166 -6121 1222 -6112
rect 1962 -5956 2018 -5947
rect 1962 -6056 2018 -6012
rect 1962 -6121 2018 -6112
rect 2064 -7666 2116 -5010
rect 2459 -4958 2511 -4952
rect 2244 -5108 2296 -5102
rect 2244 -7666 2296 -5160
rect 2459 -5254 2511 -5010
rect 3061 -5108 3113 -5102
rect 3061 -5254 3113 -5160
rect 3158 -5274 3210 -3774
rect 3248 -4958 3300 -3480
rect 3248 -5016 3300 -5010
rect 3348 -4058 3400 -1737
rect 3348 -5301 3400 -4110
rect 3448 -2298 3500 -2292
rect 3448 -5108 3500 -2350
rect 3448 -5166 3500 -5160
rect 3348 -5359 3400 -5353
rect 2758 -5456 2814 -5447
rect 2758 -5556 2814 -5512
rect 2758 -5621 2814 -5612
rect 3584 -5456 3684 6
rect 3584 -5512 3606 -5456
rect 3662 -5512 3684 -5456
rect 3584 -5556 3684 -5512
rect 3584 -5612 3606 -5556
rect 3662 -5612 3684 -5556
rect 3584 -5634 3684 -5612
rect 2360 -5956 2416 -5947
rect 2360 -6056 2416 -6012
rect 2360 -6121 2416 -6112
rect 3156 -5956 3212 -5947
rect 3156 -6056 3212 -6012
rect 3156 -6121 3212 -6112
<< via2 >>
rect 212 -5512 268 -5456
rect 212 -5612 268 -5556
rect 1564 -5512 1620 -5456
rect 1564 -5612 1620 -5556
rect -28 -6012 28 -5956
rect -28 -6112 28 -6056
rect 832 -6012 888 -5956
rect 832 -6112 888 -6056
rect 1166 -6012 1222 -5956
rect 1166 -6112 1222 -6056
rect 1962 -6012 2018 -5956
rect 1962 -6112 2018 -6056
rect 2758 -5512 2814 -5456
rect 2758 -5612 2814 -5556
rect 3606 -5512 3662 -5456
rect 3606 -5612 3662 -5556
rect 2360 -6012 2416 -5956
rect 2360 -6112 2416 -6056
rect 3156 -6012 3212 -5956
rect 3156 -6112 3212 -6056
<< metal3 >>
rect -60 -5456 3784 -5434
rect -60 -5512 212 -5456
rect 268 -5512 1564 -5456
rect 1620 -5512 2758 -5456
rect 2814 -5512 3606 -5456
rect 3662 -5512 3784 -5456
rect -60 -5556 3784 -5512
rect -60 -5612 212 -5556
rect 268 -5612 1564 -5556
rect 1620 -5612 2758 -5556
rect 2814 -5612 3606 -5556
rect 3662 -5612 3784 -5556
rect -60 -5634 3784 -5612
rect -60 -5956 3784 -5934
rect -60 -6012 -28 -5956
rect 28 -6012 832 -5956
rect 888 -6012 1166 -5956
rect 1222 -6012 1962 -5956
rect 2018 -6012 2360 -5956
rect 2416 -6012 3156 -5956
rect 3212 -6012 3784 -5956
rect -60 -6056 3784 -6012
rect -60 -6112 -28 -6056
rect 28 -6112 832 -6056
rect 888 -6112 1166 -6056
rect 1222 -6112 1962 -6056
rect 2018 -6112 2360 -6056
rect 2416 -6112 3156 -6056
rect 3212 -6112 3784 -6056
rect -60 -6134 3784 -6112
use ctrl_buf  cbuf
timestamp 1797405780
transform 1 0 0 0 1 -7266
box -36 0 896 2032
use bitcol16  col0
timestamp 1797405780
transform 1 0 0 0 1 0
box -33 0 829 4656
use bitcol16  col1
timestamp 1797405780
transform -1 0 1592 0 1 0
box -33 0 829 4656
use bitcol16  col2
timestamp 1797405780
transform 1 0 1592 0 1 0
box -33 0 829 4656
use bitcol16  col3
timestamp 1797405780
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
transform 1 0 2388 0 1 -6578
box -36 0 832 1344
use write_driver  wd
timestamp 1797391277
transform 1 0 1194 0 1 -7222
box -36 0 832 1988
<< end >>
