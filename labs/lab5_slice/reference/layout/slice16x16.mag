magic
tech sky130A
magscale 1 2
timestamp 1797405780
<< checkpaint >>
rect 3111 6816 11861 7879
rect -4275 5994 16700 6816
rect -10278 -1138 16700 5994
rect -10272 -8926 -7112 -1138
rect -1564 -1632 16700 -1138
rect -1320 -2892 16416 -1632
rect -1320 -2898 16542 -2892
rect -1320 -2992 16548 -2898
rect -1320 -2998 16642 -2992
rect -1320 -3092 16648 -2998
rect -1320 -3098 16742 -3092
rect -1320 -3192 16748 -3098
rect -1320 -3198 16842 -3192
rect -1320 -3292 16848 -3198
rect -1320 -3298 16942 -3292
rect -1320 -3392 16948 -3298
rect -1320 -3398 17042 -3392
rect -1320 -3492 17048 -3398
rect -1320 -3498 17142 -3492
rect -1320 -3592 17148 -3498
rect -1320 -3598 17242 -3592
rect -1320 -6084 17248 -3598
rect -1320 -6090 17342 -6084
rect -1320 -6284 17348 -6090
rect -1320 -6290 17442 -6284
rect -1320 -8862 17448 -6290
rect -1320 -8926 17442 -8862
<< nwell >>
rect -304 4860 15440 5028
rect -304 -204 -136 4860
rect 15272 -204 15440 4860
rect -304 -372 15440 -204
<< psubdiff >>
rect -110 4732 -26 4766
rect 15162 4732 15246 4766
rect -110 4682 -76 4732
rect -110 -76 -76 -26
rect 15212 4682 15246 4732
rect 15212 -76 15246 -26
rect -110 -110 -26 -76
rect 15162 -110 15246 -76
<< nsubdiff >>
rect -237 4927 -153 4961
rect 15289 4927 15373 4961
rect -237 4877 -203 4927
rect 15339 4877 15373 4927
rect -237 -271 -203 -221
rect 15339 -271 15373 -221
rect -237 -305 -153 -271
rect 15289 -305 15373 -271
<< psubdiffcont >>
rect -26 4732 15162 4766
rect -110 -26 -76 4682
rect 15212 -26 15246 4682
rect -26 -110 15162 -76
<< nsubdiffcont >>
rect -153 4927 15289 4961
rect -237 -221 -203 4877
rect 15339 -221 15373 4877
rect -153 -305 15289 -271
<< locali >>
rect -237 4927 -153 4961
rect 15289 4927 15373 4961
rect -237 4877 -203 4927
rect 15339 4877 15373 4927
rect -110 4732 -26 4766
rect 15162 4732 15246 4766
rect -110 4682 -76 4732
rect -110 -76 -76 -26
rect 15212 4682 15246 4732
rect 15212 -76 15246 -26
rect -110 -110 -26 -76
rect 15162 -110 15246 -76
rect -237 -271 -203 -221
rect 15339 -271 15373 -221
rect -237 -305 -153 -271
rect 15289 -305 15373 -271
<< viali >>
rect 381 4927 415 4961
rect 1177 4927 1211 4961
rect 1973 4927 2007 4961
rect 2769 4927 2803 4961
rect 4165 4927 4199 4961
rect 4961 4927 4995 4961
rect 5757 4927 5791 4961
rect 6553 4927 6587 4961
rect 7949 4927 7983 4961
rect 8745 4927 8779 4961
rect 9541 4927 9575 4961
rect 10337 4927 10371 4961
rect 11733 4927 11767 4961
rect 12529 4927 12563 4961
rect 13325 4927 13359 4961
rect 14121 4927 14155 4961
rect -17 4732 17 4766
rect 779 4732 813 4766
rect 1575 4732 1609 4766
rect 2371 4732 2405 4766
rect 3167 4732 3201 4766
rect 3767 4732 3801 4766
rect 4563 4732 4597 4766
rect 5359 4732 5393 4766
rect 6155 4732 6189 4766
rect 6951 4732 6985 4766
rect 7551 4732 7585 4766
rect 8347 4732 8381 4766
rect 9143 4732 9177 4766
rect 9939 4732 9973 4766
rect 10735 4732 10769 4766
rect 11335 4732 11369 4766
rect 12131 4732 12165 4766
rect 12927 4732 12961 4766
rect 13723 4732 13757 4766
rect 14519 4732 14553 4766
rect -17 -110 17 -76
rect 779 -110 813 -76
rect 1575 -110 1609 -76
rect 2371 -110 2405 -76
rect 3167 -110 3201 -76
rect 3767 -110 3801 -76
rect 4563 -110 4597 -76
rect 5359 -110 5393 -76
rect 6155 -110 6189 -76
rect 6951 -110 6985 -76
rect 7551 -110 7585 -76
rect 8347 -110 8381 -76
rect 9143 -110 9177 -76
rect 9939 -110 9973 -76
rect 10735 -110 10769 -76
rect 11335 -110 11369 -76
rect 12131 -110 12165 -76
rect 12927 -110 12961 -76
rect 13723 -110 13757 -76
rect 14519 -110 14553 -76
rect 381 -305 415 -271
rect 1177 -305 1211 -271
rect 1973 -305 2007 -271
rect 2769 -305 2803 -271
rect 4165 -305 4199 -271
rect 4961 -305 4995 -271
rect 5757 -305 5791 -271
rect 6553 -305 6587 -271
rect 7949 -305 7983 -271
rect 8745 -305 8779 -271
rect 9541 -305 9575 -271
rect 10337 -305 10371 -271
rect 11733 -305 11767 -271
rect 12529 -305 12563 -271
rect 13325 -305 13359 -271
rect 14121 -305 14155 -271
<< metal1 >>
rect 4571 6526 10565 6606
rect 4946 5750 4952 5802
rect 5004 5750 5010 5802
rect 5742 5750 5748 5802
rect 5800 5750 5806 5802
rect 6538 5750 6544 5802
rect 6596 5750 6602 5802
rect 7934 5750 7940 5802
rect 7992 5750 7998 5802
rect 8730 5750 8736 5802
rect 8788 5750 8794 5802
rect 9526 5750 9532 5802
rect 9584 5750 9590 5802
rect 10322 5750 10328 5802
rect 10380 5750 10386 5802
rect 366 4918 372 4970
rect 424 4918 430 4970
rect 1162 4918 1168 4970
rect 1220 4918 1226 4970
rect 1958 4918 1964 4970
rect 2016 4918 2022 4970
rect 2754 4918 2760 4970
rect 2812 4918 2818 4970
rect 4150 4918 4156 4970
rect 4208 4918 4214 4970
rect 4946 4918 4952 4970
rect 5004 4918 5010 4970
rect 5742 4918 5748 4970
rect 5800 4918 5806 4970
rect 6538 4918 6544 4970
rect 6596 4918 6602 4970
rect 7934 4918 7940 4970
rect 7992 4918 7998 4970
rect 8730 4918 8736 4970
rect 8788 4918 8794 4970
rect 9526 4918 9532 4970
rect 9584 4918 9590 4970
rect 10322 4918 10328 4970
rect 10380 4918 10386 4970
rect 11718 4918 11724 4970
rect 11776 4918 11782 4970
rect 12514 4918 12520 4970
rect 12572 4918 12578 4970
rect 13310 4918 13316 4970
rect 13368 4918 13374 4970
rect 14106 4918 14112 4970
rect 14164 4918 14170 4970
rect -839 4678 -833 4730
rect -781 4678 -775 4730
rect -32 4723 -26 4775
rect 26 4723 32 4775
rect 764 4723 770 4775
rect 822 4723 828 4775
rect 1560 4723 1566 4775
rect 1618 4723 1624 4775
rect 2356 4723 2362 4775
rect 2414 4723 2420 4775
rect 3152 4723 3158 4775
rect 3210 4723 3216 4775
rect 3752 4723 3758 4775
rect 3810 4723 3816 4775
rect 4548 4723 4554 4775
rect 4606 4723 4612 4775
rect 5344 4723 5350 4775
rect 5402 4723 5408 4775
rect 6140 4723 6146 4775
rect 6198 4723 6204 4775
rect 6936 4723 6942 4775
rect 6994 4723 7000 4775
rect 7536 4723 7542 4775
rect 7594 4723 7600 4775
rect 8332 4723 8338 4775
rect 8390 4723 8396 4775
rect 9128 4723 9134 4775
rect 9186 4723 9192 4775
rect 9924 4723 9930 4775
rect 9982 4723 9988 4775
rect 10720 4723 10726 4775
rect 10778 4723 10784 4775
rect 11320 4723 11326 4775
rect 11378 4723 11384 4775
rect 12116 4723 12122 4775
rect 12174 4723 12180 4775
rect 12912 4723 12918 4775
rect 12970 4723 12976 4775
rect 13708 4723 13714 4775
rect 13766 4723 13772 4775
rect 14504 4723 14510 4775
rect 14562 4723 14568 4775
rect -2947 4578 -2941 4630
rect -2889 4578 -2883 4630
rect -624 4248 10 4294
rect -624 4058 10 4104
rect -624 3720 10 3766
rect -624 3530 10 3576
rect -624 3192 10 3238
rect -624 3002 10 3048
rect -624 2664 10 2710
rect -624 2474 10 2520
rect -624 2136 10 2182
rect -624 1946 10 1992
rect -624 1608 10 1654
rect -624 1418 10 1464
rect -624 1080 10 1126
rect -624 890 10 936
rect -624 552 10 598
rect -624 362 10 408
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
rect 3752 -119 3758 -67
rect 3810 -119 3816 -67
rect 4548 -119 4554 -67
rect 4606 -119 4612 -67
rect 5344 -119 5350 -67
rect 5402 -119 5408 -67
rect 6140 -119 6146 -67
rect 6198 -119 6204 -67
rect 6936 -119 6942 -67
rect 6994 -119 7000 -67
rect 7536 -119 7542 -67
rect 7594 -119 7600 -67
rect 8332 -119 8338 -67
rect 8390 -119 8396 -67
rect 9128 -119 9134 -67
rect 9186 -119 9192 -67
rect 9924 -119 9930 -67
rect 9982 -119 9988 -67
rect 10720 -119 10726 -67
rect 10778 -119 10784 -67
rect 11320 -119 11326 -67
rect 11378 -119 11384 -67
rect 12116 -119 12122 -67
rect 12174 -119 12180 -67
rect 12912 -119 12918 -67
rect 12970 -119 12976 -67
rect 13708 -119 13714 -67
rect 13766 -119 13772 -67
rect 14504 -119 14510 -67
rect 14562 -119 14568 -67
rect 366 -314 372 -262
rect 424 -314 430 -262
rect 1162 -314 1168 -262
rect 1220 -314 1226 -262
rect 1958 -314 1964 -262
rect 2016 -314 2022 -262
rect 2754 -314 2760 -262
rect 2812 -314 2818 -262
rect 4150 -314 4156 -262
rect 4208 -314 4214 -262
rect 4946 -314 4952 -262
rect 5004 -314 5010 -262
rect 5742 -314 5748 -262
rect 5800 -314 5806 -262
rect 6538 -314 6544 -262
rect 6596 -314 6602 -262
rect 7934 -314 7940 -262
rect 7992 -314 7998 -262
rect 8730 -314 8736 -262
rect 8788 -314 8794 -262
rect 9526 -314 9532 -262
rect 9584 -314 9590 -262
rect 10322 -314 10328 -262
rect 10380 -314 10386 -262
rect 11718 -314 11724 -262
rect 11776 -314 11782 -262
rect 12514 -314 12520 -262
rect 12572 -314 12578 -262
rect 13310 -314 13316 -262
rect 13368 -314 13374 -262
rect 14106 -314 14112 -262
rect 14164 -314 14170 -262
rect 15224 -4161 15230 -4158
rect 15116 -4207 15230 -4161
rect 15224 -4210 15230 -4207
rect 15282 -4210 15288 -4158
rect 15324 -4261 15330 -4258
rect 15116 -4307 15330 -4261
rect 15324 -4310 15330 -4307
rect 15382 -4310 15388 -4258
rect 15424 -4361 15430 -4358
rect 15116 -4407 15430 -4361
rect 15424 -4410 15430 -4407
rect 15482 -4410 15488 -4358
rect 15524 -4461 15530 -4458
rect 15116 -4507 15530 -4461
rect 15524 -4510 15530 -4507
rect 15582 -4510 15588 -4458
rect 15624 -4561 15630 -4558
rect 15116 -4607 15630 -4561
rect 15624 -4610 15630 -4607
rect 15682 -4610 15688 -4558
rect 15724 -4661 15730 -4658
rect 15116 -4707 15730 -4661
rect 15724 -4710 15730 -4707
rect 15782 -4710 15788 -4658
rect 15824 -4761 15830 -4758
rect 15116 -4807 15830 -4761
rect 15824 -4810 15830 -4807
rect 15882 -4810 15888 -4758
rect 15924 -4861 15930 -4858
rect 15116 -4907 15930 -4861
rect 15924 -4910 15930 -4907
rect 15982 -4910 15988 -4858
rect 16024 -7353 16030 -7350
rect 15116 -7399 16030 -7353
rect 16024 -7402 16030 -7399
rect 16082 -7402 16088 -7350
rect 16124 -7553 16130 -7550
rect 15116 -7599 16130 -7553
rect 16124 -7602 16130 -7599
rect 16182 -7602 16188 -7550
<< via1 >>
rect 4952 5750 5004 5802
rect 5748 5750 5800 5802
rect 6544 5750 6596 5802
rect 7940 5750 7992 5802
rect 8736 5750 8788 5802
rect 9532 5750 9584 5802
rect 10328 5750 10380 5802
rect 372 4961 424 4970
rect 372 4927 381 4961
rect 381 4927 415 4961
rect 415 4927 424 4961
rect 372 4918 424 4927
rect 1168 4961 1220 4970
rect 1168 4927 1177 4961
rect 1177 4927 1211 4961
rect 1211 4927 1220 4961
rect 1168 4918 1220 4927
rect 1964 4961 2016 4970
rect 1964 4927 1973 4961
rect 1973 4927 2007 4961
rect 2007 4927 2016 4961
rect 1964 4918 2016 4927
rect 2760 4961 2812 4970
rect 2760 4927 2769 4961
rect 2769 4927 2803 4961
rect 2803 4927 2812 4961
rect 2760 4918 2812 4927
rect 4156 4961 4208 4970
rect 4156 4927 4165 4961
rect 4165 4927 4199 4961
rect 4199 4927 4208 4961
rect 4156 4918 4208 4927
rect 4952 4961 5004 4970
rect 4952 4927 4961 4961
rect 4961 4927 4995 4961
rect 4995 4927 5004 4961
rect 4952 4918 5004 4927
rect 5748 4961 5800 4970
rect 5748 4927 5757 4961
rect 5757 4927 5791 4961
rect 5791 4927 5800 4961
rect 5748 4918 5800 4927
rect 6544 4961 6596 4970
rect 6544 4927 6553 4961
rect 6553 4927 6587 4961
rect 6587 4927 6596 4961
rect 6544 4918 6596 4927
rect 7940 4961 7992 4970
rect 7940 4927 7949 4961
rect 7949 4927 7983 4961
rect 7983 4927 7992 4961
rect 7940 4918 7992 4927
rect 8736 4961 8788 4970
rect 8736 4927 8745 4961
rect 8745 4927 8779 4961
rect 8779 4927 8788 4961
rect 8736 4918 8788 4927
rect 9532 4961 9584 4970
rect 9532 4927 9541 4961
rect 9541 4927 9575 4961
rect 9575 4927 9584 4961
rect 9532 4918 9584 4927
rect 10328 4961 10380 4970
rect 10328 4927 10337 4961
rect 10337 4927 10371 4961
rect 10371 4927 10380 4961
rect 10328 4918 10380 4927
rect 11724 4961 11776 4970
rect 11724 4927 11733 4961
rect 11733 4927 11767 4961
rect 11767 4927 11776 4961
rect 11724 4918 11776 4927
rect 12520 4961 12572 4970
rect 12520 4927 12529 4961
rect 12529 4927 12563 4961
rect 12563 4927 12572 4961
rect 12520 4918 12572 4927
rect 13316 4961 13368 4970
rect 13316 4927 13325 4961
rect 13325 4927 13359 4961
rect 13359 4927 13368 4961
rect 13316 4918 13368 4927
rect 14112 4961 14164 4970
rect 14112 4927 14121 4961
rect 14121 4927 14155 4961
rect 14155 4927 14164 4961
rect 14112 4918 14164 4927
rect -833 4678 -781 4730
rect -26 4766 26 4775
rect -26 4732 -17 4766
rect -17 4732 17 4766
rect 17 4732 26 4766
rect -26 4723 26 4732
rect 770 4766 822 4775
rect 770 4732 779 4766
rect 779 4732 813 4766
rect 813 4732 822 4766
rect 770 4723 822 4732
rect 1566 4766 1618 4775
rect 1566 4732 1575 4766
rect 1575 4732 1609 4766
rect 1609 4732 1618 4766
rect 1566 4723 1618 4732
rect 2362 4766 2414 4775
rect 2362 4732 2371 4766
rect 2371 4732 2405 4766
rect 2405 4732 2414 4766
rect 2362 4723 2414 4732
rect 3158 4766 3210 4775
rect 3158 4732 3167 4766
rect 3167 4732 3201 4766
rect 3201 4732 3210 4766
rect 3158 4723 3210 4732
rect 3758 4766 3810 4775
rect 3758 4732 3767 4766
rect 3767 4732 3801 4766
rect 3801 4732 3810 4766
rect 3758 4723 3810 4732
rect 4554 4766 4606 4775
rect 4554 4732 4563 4766
rect 4563 4732 4597 4766
rect 4597 4732 4606 4766
rect 4554 4723 4606 4732
rect 5350 4766 5402 4775
rect 5350 4732 5359 4766
rect 5359 4732 5393 4766
rect 5393 4732 5402 4766
rect 5350 4723 5402 4732
rect 6146 4766 6198 4775
rect 6146 4732 6155 4766
rect 6155 4732 6189 4766
rect 6189 4732 6198 4766
rect 6146 4723 6198 4732
rect 6942 4766 6994 4775
rect 6942 4732 6951 4766
rect 6951 4732 6985 4766
rect 6985 4732 6994 4766
rect 6942 4723 6994 4732
rect 7542 4766 7594 4775
rect 7542 4732 7551 4766
rect 7551 4732 7585 4766
rect 7585 4732 7594 4766
rect 7542 4723 7594 4732
rect 8338 4766 8390 4775
rect 8338 4732 8347 4766
rect 8347 4732 8381 4766
rect 8381 4732 8390 4766
rect 8338 4723 8390 4732
rect 9134 4766 9186 4775
rect 9134 4732 9143 4766
rect 9143 4732 9177 4766
rect 9177 4732 9186 4766
rect 9134 4723 9186 4732
rect 9930 4766 9982 4775
rect 9930 4732 9939 4766
rect 9939 4732 9973 4766
rect 9973 4732 9982 4766
rect 9930 4723 9982 4732
rect 10726 4766 10778 4775
rect 10726 4732 10735 4766
rect 10735 4732 10769 4766
rect 10769 4732 10778 4766
rect 10726 4723 10778 4732
rect 11326 4766 11378 4775
rect 11326 4732 11335 4766
rect 11335 4732 11369 4766
rect 11369 4732 11378 4766
rect 11326 4723 11378 4732
rect 12122 4766 12174 4775
rect 12122 4732 12131 4766
rect 12131 4732 12165 4766
rect 12165 4732 12174 4766
rect 12122 4723 12174 4732
rect 12918 4766 12970 4775
rect 12918 4732 12927 4766
rect 12927 4732 12961 4766
rect 12961 4732 12970 4766
rect 12918 4723 12970 4732
rect 13714 4766 13766 4775
rect 13714 4732 13723 4766
rect 13723 4732 13757 4766
rect 13757 4732 13766 4766
rect 13714 4723 13766 4732
rect 14510 4766 14562 4775
rect 14510 4732 14519 4766
rect 14519 4732 14553 4766
rect 14553 4732 14562 4766
rect 14510 4723 14562 4732
rect -2941 4578 -2889 4630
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
rect 3758 -76 3810 -67
rect 3758 -110 3767 -76
rect 3767 -110 3801 -76
rect 3801 -110 3810 -76
rect 3758 -119 3810 -110
rect 4554 -76 4606 -67
rect 4554 -110 4563 -76
rect 4563 -110 4597 -76
rect 4597 -110 4606 -76
rect 4554 -119 4606 -110
rect 5350 -76 5402 -67
rect 5350 -110 5359 -76
rect 5359 -110 5393 -76
rect 5393 -110 5402 -76
rect 5350 -119 5402 -110
rect 6146 -76 6198 -67
rect 6146 -110 6155 -76
rect 6155 -110 6189 -76
rect 6189 -110 6198 -76
rect 6146 -119 6198 -110
rect 6942 -76 6994 -67
rect 6942 -110 6951 -76
rect 6951 -110 6985 -76
rect 6985 -110 6994 -76
rect 6942 -119 6994 -110
rect 7542 -76 7594 -67
rect 7542 -110 7551 -76
rect 7551 -110 7585 -76
rect 7585 -110 7594 -76
rect 7542 -119 7594 -110
rect 8338 -76 8390 -67
rect 8338 -110 8347 -76
rect 8347 -110 8381 -76
rect 8381 -110 8390 -76
rect 8338 -119 8390 -110
rect 9134 -76 9186 -67
rect 9134 -110 9143 -76
rect 9143 -110 9177 -76
rect 9177 -110 9186 -76
rect 9134 -119 9186 -110
rect 9930 -76 9982 -67
rect 9930 -110 9939 -76
rect 9939 -110 9973 -76
rect 9973 -110 9982 -76
rect 9930 -119 9982 -110
rect 10726 -76 10778 -67
rect 10726 -110 10735 -76
rect 10735 -110 10769 -76
rect 10769 -110 10778 -76
rect 10726 -119 10778 -110
rect 11326 -76 11378 -67
rect 11326 -110 11335 -76
rect 11335 -110 11369 -76
rect 11369 -110 11378 -76
rect 11326 -119 11378 -110
rect 12122 -76 12174 -67
rect 12122 -110 12131 -76
rect 12131 -110 12165 -76
rect 12165 -110 12174 -76
rect 12122 -119 12174 -110
rect 12918 -76 12970 -67
rect 12918 -110 12927 -76
rect 12927 -110 12961 -76
rect 12961 -110 12970 -76
rect 12918 -119 12970 -110
rect 13714 -76 13766 -67
rect 13714 -110 13723 -76
rect 13723 -110 13757 -76
rect 13757 -110 13766 -76
rect 13714 -119 13766 -110
rect 14510 -76 14562 -67
rect 14510 -110 14519 -76
rect 14519 -110 14553 -76
rect 14553 -110 14562 -76
rect 14510 -119 14562 -110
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
rect 4156 -271 4208 -262
rect 4156 -305 4165 -271
rect 4165 -305 4199 -271
rect 4199 -305 4208 -271
rect 4156 -314 4208 -305
rect 4952 -271 5004 -262
rect 4952 -305 4961 -271
rect 4961 -305 4995 -271
rect 4995 -305 5004 -271
rect 4952 -314 5004 -305
rect 5748 -271 5800 -262
rect 5748 -305 5757 -271
rect 5757 -305 5791 -271
rect 5791 -305 5800 -271
rect 5748 -314 5800 -305
rect 6544 -271 6596 -262
rect 6544 -305 6553 -271
rect 6553 -305 6587 -271
rect 6587 -305 6596 -271
rect 6544 -314 6596 -305
rect 7940 -271 7992 -262
rect 7940 -305 7949 -271
rect 7949 -305 7983 -271
rect 7983 -305 7992 -271
rect 7940 -314 7992 -305
rect 8736 -271 8788 -262
rect 8736 -305 8745 -271
rect 8745 -305 8779 -271
rect 8779 -305 8788 -271
rect 8736 -314 8788 -305
rect 9532 -271 9584 -262
rect 9532 -305 9541 -271
rect 9541 -305 9575 -271
rect 9575 -305 9584 -271
rect 9532 -314 9584 -305
rect 10328 -271 10380 -262
rect 10328 -305 10337 -271
rect 10337 -305 10371 -271
rect 10371 -305 10380 -271
rect 10328 -314 10380 -305
rect 11724 -271 11776 -262
rect 11724 -305 11733 -271
rect 11733 -305 11767 -271
rect 11767 -305 11776 -271
rect 11724 -314 11776 -305
rect 12520 -271 12572 -262
rect 12520 -305 12529 -271
rect 12529 -305 12563 -271
rect 12563 -305 12572 -271
rect 12520 -314 12572 -305
rect 13316 -271 13368 -262
rect 13316 -305 13325 -271
rect 13325 -305 13359 -271
rect 13359 -305 13368 -271
rect 13316 -314 13368 -305
rect 14112 -271 14164 -262
rect 14112 -305 14121 -271
rect 14121 -305 14155 -271
rect 14155 -305 14164 -271
rect 14112 -314 14164 -305
rect 15230 -4210 15282 -4158
rect 15330 -4310 15382 -4258
rect 15430 -4410 15482 -4358
rect 15530 -4510 15582 -4458
rect 15630 -4610 15682 -4558
rect 15730 -4710 15782 -4658
rect 15830 -4810 15882 -4758
rect 15930 -4910 15982 -4858
rect 16030 -7402 16082 -7350
rect 16130 -7602 16182 -7550
<< metal2 >>
rect 4371 6559 4423 6619
rect 4952 5802 5004 5808
rect -2947 5534 -2883 5556
rect 372 5543 424 5556
rect 1168 5543 1220 5556
rect 1964 5543 2016 5556
rect 2760 5543 2812 5556
rect 4156 5543 4208 5556
rect 4952 5543 5004 5750
rect 5748 5802 5800 5808
rect 5748 5543 5800 5750
rect 6544 5802 6596 5808
rect 6544 5543 6596 5750
rect 7940 5802 7992 5808
rect 7940 5543 7992 5750
rect 8736 5802 8788 5808
rect 8736 5543 8788 5750
rect 9532 5802 9584 5808
rect 9532 5543 9584 5750
rect 10328 5802 10380 5808
rect 10328 5543 10380 5750
rect 11724 5543 11776 5556
rect 12520 5543 12572 5556
rect 13316 5543 13368 5556
rect 14112 5543 14164 5556
rect -2947 5478 -2943 5534
rect -2887 5478 -2883 5534
rect -2947 5434 -2883 5478
rect -2947 5378 -2943 5434
rect -2887 5378 -2883 5434
rect -2947 4630 -2883 5378
rect 370 5534 426 5543
rect 370 5434 426 5478
rect 370 5369 426 5378
rect 1166 5534 1222 5543
rect 1166 5434 1222 5478
rect 1166 5369 1222 5378
rect 1962 5534 2018 5543
rect 1962 5434 2018 5478
rect 1962 5369 2018 5378
rect 2758 5534 2814 5543
rect 2758 5434 2814 5478
rect 2758 5369 2814 5378
rect 3606 5534 3662 5543
rect 3606 5434 3662 5478
rect 3606 5369 3662 5378
rect 4154 5534 4210 5543
rect 4154 5434 4210 5478
rect 4154 5369 4210 5378
rect 4950 5534 5006 5543
rect 4950 5434 5006 5478
rect 4950 5369 5006 5378
rect 5746 5534 5802 5543
rect 5746 5434 5802 5478
rect 5746 5369 5802 5378
rect 6542 5534 6598 5543
rect 6542 5434 6598 5478
rect 6542 5369 6598 5378
rect 7390 5534 7446 5543
rect 7390 5434 7446 5478
rect 7390 5369 7446 5378
rect 7938 5534 7994 5543
rect 7938 5434 7994 5478
rect 7938 5369 7994 5378
rect 8734 5534 8790 5543
rect 8734 5434 8790 5478
rect 8734 5369 8790 5378
rect 9530 5534 9586 5543
rect 9530 5434 9586 5478
rect 9530 5369 9586 5378
rect 10326 5534 10382 5543
rect 10326 5434 10382 5478
rect 10326 5369 10382 5378
rect 11174 5534 11230 5543
rect 11174 5434 11230 5478
rect 11174 5369 11230 5378
rect 11722 5534 11778 5543
rect 11722 5434 11778 5478
rect 11722 5369 11778 5378
rect 12518 5534 12574 5543
rect 12518 5434 12574 5478
rect 12518 5369 12574 5378
rect 13314 5534 13370 5543
rect 13314 5434 13370 5478
rect 13314 5369 13370 5378
rect 14110 5534 14166 5543
rect 14110 5434 14166 5478
rect 14110 5369 14166 5378
rect 14958 5534 15014 5543
rect 14958 5434 15014 5478
rect 14958 5369 15014 5378
rect -839 5274 -775 5296
rect -26 5283 26 5296
rect -839 5218 -835 5274
rect -779 5218 -775 5274
rect -839 5174 -775 5218
rect -839 5118 -835 5174
rect -779 5118 -775 5174
rect -839 4730 -775 5118
rect -28 5274 28 5283
rect -28 5174 28 5218
rect -28 5109 28 5118
rect -839 4684 -833 4730
rect -781 4684 -775 4730
rect -26 4775 26 5109
rect -833 4672 -781 4678
rect -26 4636 26 4723
rect 372 4970 424 5369
rect 770 5283 822 5296
rect 768 5274 824 5283
rect 768 5174 824 5218
rect 768 5109 824 5118
rect 372 4636 424 4918
rect 770 4775 822 5109
rect 770 4636 822 4723
rect 1168 4970 1220 5369
rect 1566 5283 1618 5296
rect 1564 5274 1620 5283
rect 1564 5174 1620 5218
rect 1564 5109 1620 5118
rect 1168 4636 1220 4918
rect 1566 4775 1618 5109
rect 1566 4636 1618 4723
rect 1964 4970 2016 5369
rect 2362 5283 2414 5296
rect 2360 5274 2416 5283
rect 2360 5174 2416 5218
rect 2360 5109 2416 5118
rect 1964 4636 2016 4918
rect 2362 4775 2414 5109
rect 2362 4636 2414 4723
rect 2760 4970 2812 5369
rect 3158 5283 3210 5296
rect 3758 5283 3810 5296
rect 3156 5274 3212 5283
rect 3156 5174 3212 5218
rect 3156 5109 3212 5118
rect 3756 5274 3812 5283
rect 3756 5174 3812 5218
rect 3756 5109 3812 5118
rect 2760 4636 2812 4918
rect 3158 4775 3210 5109
rect 3158 4636 3210 4723
rect 3758 4775 3810 5109
rect 3758 4636 3810 4723
rect 4156 4970 4208 5369
rect 4554 5283 4606 5296
rect 4552 5274 4608 5283
rect 4552 5174 4608 5218
rect 4552 5109 4608 5118
rect 4156 4636 4208 4918
rect 4554 4775 4606 5109
rect 4554 4636 4606 4723
rect 4952 4970 5004 5369
rect 5350 5283 5402 5296
rect 5348 5274 5404 5283
rect 5348 5174 5404 5218
rect 5348 5109 5404 5118
rect 4952 4636 5004 4918
rect 5350 4775 5402 5109
rect 5350 4636 5402 4723
rect 5748 4970 5800 5369
rect 6146 5283 6198 5296
rect 6144 5274 6200 5283
rect 6144 5174 6200 5218
rect 6144 5109 6200 5118
rect 5748 4636 5800 4918
rect 6146 4775 6198 5109
rect 6146 4636 6198 4723
rect 6544 4970 6596 5369
rect 6942 5283 6994 5296
rect 7542 5283 7594 5296
rect 6940 5274 6996 5283
rect 6940 5174 6996 5218
rect 6940 5109 6996 5118
rect 7540 5274 7596 5283
rect 7540 5174 7596 5218
rect 7540 5109 7596 5118
rect 6544 4636 6596 4918
rect 6942 4775 6994 5109
rect 6942 4636 6994 4723
rect 7542 4775 7594 5109
rect 7542 4636 7594 4723
rect 7940 4970 7992 5369
rect 8338 5283 8390 5296
rect 8336 5274 8392 5283
rect 8336 5174 8392 5218
rect 8336 5109 8392 5118
rect 7940 4636 7992 4918
rect 8338 4775 8390 5109
rect 8338 4636 8390 4723
rect 8736 4970 8788 5369
rect 9134 5283 9186 5296
rect 9132 5274 9188 5283
rect 9132 5174 9188 5218
rect 9132 5109 9188 5118
rect 8736 4636 8788 4918
rect 9134 4775 9186 5109
rect 9134 4636 9186 4723
rect 9532 4970 9584 5369
rect 9930 5283 9982 5296
rect 9928 5274 9984 5283
rect 9928 5174 9984 5218
rect 9928 5109 9984 5118
rect 9532 4636 9584 4918
rect 9930 4775 9982 5109
rect 9930 4636 9982 4723
rect 10328 4970 10380 5369
rect 10726 5283 10778 5296
rect 11326 5283 11378 5296
rect 10724 5274 10780 5283
rect 10724 5174 10780 5218
rect 10724 5109 10780 5118
rect 11324 5274 11380 5283
rect 11324 5174 11380 5218
rect 11324 5109 11380 5118
rect 10328 4636 10380 4918
rect 10726 4775 10778 5109
rect 10726 4636 10778 4723
rect 11326 4775 11378 5109
rect 11326 4636 11378 4723
rect 11724 4970 11776 5369
rect 12122 5283 12174 5296
rect 12120 5274 12176 5283
rect 12120 5174 12176 5218
rect 12120 5109 12176 5118
rect 11724 4636 11776 4918
rect 12122 4775 12174 5109
rect 12122 4636 12174 4723
rect 12520 4970 12572 5369
rect 12918 5283 12970 5296
rect 12916 5274 12972 5283
rect 12916 5174 12972 5218
rect 12916 5109 12972 5118
rect 12520 4636 12572 4918
rect 12918 4775 12970 5109
rect 12918 4636 12970 4723
rect 13316 4970 13368 5369
rect 13714 5283 13766 5296
rect 13712 5274 13768 5283
rect 13712 5174 13768 5218
rect 13712 5109 13768 5118
rect 13316 4636 13368 4918
rect 13714 4775 13766 5109
rect 13714 4636 13766 4723
rect 14112 4970 14164 5369
rect 14510 5283 14562 5296
rect 14508 5274 14564 5283
rect 14508 5174 14564 5218
rect 14508 5109 14564 5118
rect 14112 4636 14164 4918
rect 14510 4775 14562 5109
rect 14510 4636 14562 4723
rect -2947 4584 -2941 4630
rect -2889 4584 -2883 4630
rect -2941 4572 -2889 4578
rect -9012 -7666 -8960 142
rect -8928 -7666 -8876 142
rect -8844 -7666 -8792 142
rect -8760 -7666 -8708 142
rect -8676 -7666 -8624 142
rect -8592 -7666 -8540 142
rect -8508 -7666 -8456 142
rect -8424 -7666 -8372 142
rect -26 -67 26 -61
rect -26 -125 26 -119
rect 770 -67 822 -61
rect 770 -125 822 -119
rect 1566 -67 1618 -61
rect 1566 -125 1618 -119
rect 2362 -67 2414 -61
rect 2362 -125 2414 -119
rect 3158 -67 3210 -61
rect 3158 -125 3210 -119
rect 3758 -67 3810 -61
rect 3758 -125 3810 -119
rect 4554 -67 4606 -61
rect 4554 -125 4606 -119
rect 5350 -67 5402 -61
rect 5350 -125 5402 -119
rect 6146 -67 6198 -61
rect 6146 -125 6198 -119
rect 6942 -67 6994 -61
rect 6942 -125 6994 -119
rect 7542 -67 7594 -61
rect 7542 -125 7594 -119
rect 8338 -67 8390 -61
rect 8338 -125 8390 -119
rect 9134 -67 9186 -61
rect 9134 -125 9186 -119
rect 9930 -67 9982 -61
rect 9930 -125 9982 -119
rect 10726 -67 10778 -61
rect 10726 -125 10778 -119
rect 11326 -67 11378 -61
rect 11326 -125 11378 -119
rect 12122 -67 12174 -61
rect 12122 -125 12174 -119
rect 12918 -67 12970 -61
rect 12918 -125 12970 -119
rect 13714 -67 13766 -61
rect 13714 -125 13766 -119
rect 14510 -67 14562 -61
rect 14510 -125 14562 -119
rect 372 -262 424 -256
rect 372 -320 424 -314
rect 1168 -262 1220 -256
rect 1168 -320 1220 -314
rect 1964 -262 2016 -256
rect 1964 -320 2016 -314
rect 2760 -262 2812 -256
rect 2760 -320 2812 -314
rect 4156 -262 4208 -256
rect 4156 -320 4208 -314
rect 4952 -262 5004 -256
rect 4952 -320 5004 -314
rect 5748 -262 5800 -256
rect 5748 -320 5800 -314
rect 6544 -262 6596 -256
rect 6544 -320 6596 -314
rect 7940 -262 7992 -256
rect 7940 -320 7992 -314
rect 8736 -262 8788 -256
rect 8736 -320 8788 -314
rect 9532 -262 9584 -256
rect 9532 -320 9584 -314
rect 10328 -262 10380 -256
rect 10328 -320 10380 -314
rect 11724 -262 11776 -256
rect 11724 -320 11776 -314
rect 12520 -262 12572 -256
rect 12520 -320 12572 -314
rect 13316 -262 13368 -256
rect 13316 -320 13368 -314
rect 14112 -262 14164 -256
rect 14112 -320 14164 -314
rect 15230 -4158 15282 -4152
rect 994 -7666 1046 -7606
rect 2064 -7666 2116 -7606
rect 2244 -7666 2296 -7606
rect 4778 -7666 4830 -7606
rect 5848 -7666 5900 -7606
rect 6028 -7666 6080 -7606
rect 8562 -7666 8614 -7606
rect 9632 -7666 9684 -7606
rect 9812 -7666 9864 -7606
rect 12346 -7666 12398 -7606
rect 13416 -7666 13468 -7606
rect 13596 -7666 13648 -7606
rect 15230 -7666 15282 -4210
rect 15330 -4258 15382 -4252
rect 15330 -7666 15382 -4310
rect 15430 -4358 15482 -4352
rect 15430 -7666 15482 -4410
rect 15530 -4458 15582 -4452
rect 15530 -7666 15582 -4510
rect 15630 -4558 15682 -4552
rect 15630 -7666 15682 -4610
rect 15730 -4658 15782 -4652
rect 15730 -7666 15782 -4710
rect 15830 -4758 15882 -4752
rect 15830 -7666 15882 -4810
rect 15930 -4858 15982 -4852
rect 15930 -7666 15982 -4910
rect 16030 -7350 16082 -7344
rect 16030 -7666 16082 -7402
rect 16130 -7550 16182 -7544
rect 16130 -7666 16182 -7602
<< via2 >>
rect -2943 5478 -2887 5534
rect -2943 5378 -2887 5434
rect 370 5478 426 5534
rect 370 5378 426 5434
rect 1166 5478 1222 5534
rect 1166 5378 1222 5434
rect 1962 5478 2018 5534
rect 1962 5378 2018 5434
rect 2758 5478 2814 5534
rect 2758 5378 2814 5434
rect 3606 5478 3662 5534
rect 3606 5378 3662 5434
rect 4154 5478 4210 5534
rect 4154 5378 4210 5434
rect 4950 5478 5006 5534
rect 4950 5378 5006 5434
rect 5746 5478 5802 5534
rect 5746 5378 5802 5434
rect 6542 5478 6598 5534
rect 6542 5378 6598 5434
rect 7390 5478 7446 5534
rect 7390 5378 7446 5434
rect 7938 5478 7994 5534
rect 7938 5378 7994 5434
rect 8734 5478 8790 5534
rect 8734 5378 8790 5434
rect 9530 5478 9586 5534
rect 9530 5378 9586 5434
rect 10326 5478 10382 5534
rect 10326 5378 10382 5434
rect 11174 5478 11230 5534
rect 11174 5378 11230 5434
rect 11722 5478 11778 5534
rect 11722 5378 11778 5434
rect 12518 5478 12574 5534
rect 12518 5378 12574 5434
rect 13314 5478 13370 5534
rect 13314 5378 13370 5434
rect 14110 5478 14166 5534
rect 14110 5378 14166 5434
rect 14958 5478 15014 5534
rect 14958 5378 15014 5434
rect -835 5218 -779 5274
rect -835 5118 -779 5174
rect -28 5218 28 5274
rect -28 5118 28 5174
rect 768 5218 824 5274
rect 768 5118 824 5174
rect 1564 5218 1620 5274
rect 1564 5118 1620 5174
rect 2360 5218 2416 5274
rect 2360 5118 2416 5174
rect 3156 5218 3212 5274
rect 3156 5118 3212 5174
rect 3756 5218 3812 5274
rect 3756 5118 3812 5174
rect 4552 5218 4608 5274
rect 4552 5118 4608 5174
rect 5348 5218 5404 5274
rect 5348 5118 5404 5174
rect 6144 5218 6200 5274
rect 6144 5118 6200 5174
rect 6940 5218 6996 5274
rect 6940 5118 6996 5174
rect 7540 5218 7596 5274
rect 7540 5118 7596 5174
rect 8336 5218 8392 5274
rect 8336 5118 8392 5174
rect 9132 5218 9188 5274
rect 9132 5118 9188 5174
rect 9928 5218 9984 5274
rect 9928 5118 9984 5174
rect 10724 5218 10780 5274
rect 10724 5118 10780 5174
rect 11324 5218 11380 5274
rect 11324 5118 11380 5174
rect 12120 5218 12176 5274
rect 12120 5118 12176 5174
rect 12916 5218 12972 5274
rect 12916 5118 12972 5174
rect 13712 5218 13768 5274
rect 13712 5118 13768 5174
rect 14508 5218 14564 5274
rect 14508 5118 14564 5174
<< metal3 >>
rect -3015 5534 15440 5556
rect -3015 5478 -2943 5534
rect -2887 5478 370 5534
rect 426 5478 1166 5534
rect 1222 5478 1962 5534
rect 2018 5478 2758 5534
rect 2814 5478 3606 5534
rect 3662 5478 4154 5534
rect 4210 5478 4950 5534
rect 5006 5478 5746 5534
rect 5802 5478 6542 5534
rect 6598 5478 7390 5534
rect 7446 5478 7938 5534
rect 7994 5478 8734 5534
rect 8790 5478 9530 5534
rect 9586 5478 10326 5534
rect 10382 5478 11174 5534
rect 11230 5478 11722 5534
rect 11778 5478 12518 5534
rect 12574 5478 13314 5534
rect 13370 5478 14110 5534
rect 14166 5478 14958 5534
rect 15014 5478 15440 5534
rect -3015 5434 15440 5478
rect -3015 5378 -2943 5434
rect -2887 5378 370 5434
rect 426 5378 1166 5434
rect 1222 5378 1962 5434
rect 2018 5378 2758 5434
rect 2814 5378 3606 5434
rect 3662 5378 4154 5434
rect 4210 5378 4950 5434
rect 5006 5378 5746 5434
rect 5802 5378 6542 5434
rect 6598 5378 7390 5434
rect 7446 5378 7938 5434
rect 7994 5378 8734 5434
rect 8790 5378 9530 5434
rect 9586 5378 10326 5434
rect 10382 5378 11174 5434
rect 11230 5378 11722 5434
rect 11778 5378 12518 5434
rect 12574 5378 13314 5434
rect 13370 5378 14110 5434
rect 14166 5378 14958 5434
rect 15014 5378 15440 5434
rect -3015 5356 15440 5378
rect -3015 5274 15440 5296
rect -3015 5218 -835 5274
rect -779 5218 -28 5274
rect 28 5218 768 5274
rect 824 5218 1564 5274
rect 1620 5218 2360 5274
rect 2416 5218 3156 5274
rect 3212 5218 3756 5274
rect 3812 5218 4552 5274
rect 4608 5218 5348 5274
rect 5404 5218 6144 5274
rect 6200 5218 6940 5274
rect 6996 5218 7540 5274
rect 7596 5218 8336 5274
rect 8392 5218 9132 5274
rect 9188 5218 9928 5274
rect 9984 5218 10724 5274
rect 10780 5218 11324 5274
rect 11380 5218 12120 5274
rect 12176 5218 12916 5274
rect 12972 5218 13712 5274
rect 13768 5218 14508 5274
rect 14564 5218 15440 5274
rect -3015 5174 15440 5218
rect -3015 5118 -835 5174
rect -779 5118 -28 5174
rect 28 5118 768 5174
rect 824 5118 1564 5174
rect 1620 5118 2360 5174
rect 2416 5118 3156 5174
rect 3212 5118 3756 5174
rect 3812 5118 4552 5174
rect 4608 5118 5348 5174
rect 5404 5118 6144 5174
rect 6200 5118 6940 5174
rect 6996 5118 7540 5174
rect 7596 5118 8336 5174
rect 8392 5118 9132 5174
rect 9188 5118 9928 5174
rect 9984 5118 10724 5174
rect 10780 5118 11324 5174
rect 11380 5118 12120 5174
rect 12176 5118 12916 5174
rect 12972 5118 13712 5174
rect 13768 5118 14508 5174
rect 14564 5118 15440 5174
rect -3015 5096 15440 5118
use decoder4to16  xdec
timestamp 1797405613
transform 1 0 -9106 0 1 62
box 88 60 8502 4672
use colgroup4  xg0
timestamp 1797405780
transform 1 0 0 0 1 0
box -60 -7666 3804 5556
use colgroup4  xg1
timestamp 1797405780
transform 1 0 3784 0 1 0
box -60 -7666 3804 5556
use colgroup4  xg2
timestamp 1797405780
transform 1 0 7568 0 1 0
box -60 -7666 3804 5556
use colgroup4  xg3
timestamp 1797405780
transform 1 0 11352 0 1 0
box -60 -7666 3804 5556
use sleep_header  xhdr
timestamp 1797405780
transform 1 0 4571 0 1 5656
box -200 60 6030 963
<< labels >>
rlabel metal2 15230 -7666 15282 -7606 0 SEL0
port 1 nsew
rlabel metal2 15330 -7666 15382 -7606 0 SELB0
port 2 nsew
rlabel metal2 15430 -7666 15482 -7606 0 SEL1
port 3 nsew
rlabel metal2 15530 -7666 15582 -7606 0 SELB1
port 4 nsew
rlabel metal2 15630 -7666 15682 -7606 0 SEL2
port 5 nsew
rlabel metal2 15730 -7666 15782 -7606 0 SELB2
port 6 nsew
rlabel metal2 15830 -7666 15882 -7606 0 SEL3
port 7 nsew
rlabel metal2 15930 -7666 15982 -7606 0 SELB3
port 8 nsew
rlabel metal2 16030 -7666 16082 -7606 0 WE
port 9 nsew
rlabel metal2 16130 -7666 16182 -7606 0 PCHB
port 10 nsew
rlabel metal2 994 -7666 1046 -7606 0 D0
port 11 nsew
rlabel metal2 2064 -7666 2116 -7606 0 SN0
port 12 nsew
rlabel metal2 2244 -7666 2296 -7606 0 SNB0
port 13 nsew
rlabel metal2 4778 -7666 4830 -7606 0 D1
port 14 nsew
rlabel metal2 5848 -7666 5900 -7606 0 SN1
port 15 nsew
rlabel metal2 6028 -7666 6080 -7606 0 SNB1
port 16 nsew
rlabel metal2 8562 -7666 8614 -7606 0 D2
port 17 nsew
rlabel metal2 9632 -7666 9684 -7606 0 SN2
port 18 nsew
rlabel metal2 9812 -7666 9864 -7606 0 SNB2
port 19 nsew
rlabel metal2 12346 -7666 12398 -7606 0 D3
port 20 nsew
rlabel metal2 13416 -7666 13468 -7606 0 SN3
port 21 nsew
rlabel metal2 13596 -7666 13648 -7606 0 SNB3
port 22 nsew
rlabel metal2 -8424 -7666 -8372 -7606 0 A0
port 23 nsew
rlabel metal2 -8508 -7666 -8456 -7606 0 A1
port 24 nsew
rlabel metal2 -8760 -7666 -8708 -7606 0 A2
port 25 nsew
rlabel metal2 -8844 -7666 -8792 -7606 0 A3
port 26 nsew
rlabel metal2 -8592 -7666 -8540 -7606 0 AB0
port 27 nsew
rlabel metal2 -8676 -7666 -8624 -7606 0 AB1
port 28 nsew
rlabel metal2 -8928 -7666 -8876 -7606 0 AB2
port 29 nsew
rlabel metal2 -9012 -7666 -8960 -7606 0 AB3
port 30 nsew
rlabel metal1 4571 6526 10565 6606 0 VDD
port 31 nsew
rlabel metal2 4371 6559 4423 6619 0 SLEEP
port 32 nsew
rlabel metal3 -3015 5096 -2815 5296 0 VSS
port 33 nsew
rlabel metal3 -3015 5356 -200 5556 0 VVDD
<< end >>
