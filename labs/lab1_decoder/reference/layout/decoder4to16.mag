magic
tech sky130A
magscale 1 2
timestamp 1797386467
<< checkpaint >>
rect -1384 6437 2713 15459
rect -1384 6148 3433 6437
rect -1384 -1260 3454 6148
<< nwell >>
rect -124 5325 849 14199
<< pwell >>
rect 849 5325 1453 14199
<< psubdiff >>
rect 875 14129 959 14163
rect 1333 14129 1417 14163
rect 875 14079 909 14129
rect 875 5395 909 5445
rect 1383 14079 1417 14129
rect 1383 5395 1417 5445
rect 875 5361 959 5395
rect 1333 5361 1417 5395
<< nsubdiff >>
rect -88 14129 -4 14163
rect 729 14129 813 14163
rect -88 14079 -54 14129
rect -88 5395 -54 5445
rect 779 14079 813 14129
rect 779 5395 813 5445
rect -88 5361 -4 5395
rect 729 5361 813 5395
<< psubdiffcont >>
rect 959 14129 1333 14163
rect 875 5445 909 14079
rect 1383 5445 1417 14079
rect 959 5361 1333 5395
<< nsubdiffcont >>
rect -4 14129 729 14163
rect -88 5445 -54 14079
rect 779 5445 813 14079
rect -4 5361 729 5395
<< locali >>
rect -88 14129 -4 14163
rect 729 14129 813 14163
rect -88 14079 -54 14129
rect -88 5395 -54 5445
rect 779 14079 813 14129
rect 779 5395 813 5445
rect -88 5361 -4 5395
rect 729 5361 813 5395
rect 875 14129 959 14163
rect 1333 14129 1417 14163
rect 875 14079 909 14129
rect 875 5395 909 5445
rect 1383 14079 1417 14129
rect 1383 5395 1417 5445
rect 875 5361 959 5395
rect 1333 5361 1417 5395
<< viali >>
rect -88 13757 -54 13791
rect -88 13213 -54 13247
rect -88 12669 -54 12703
rect -88 12125 -54 12159
rect -88 11581 -54 11615
rect -88 11037 -54 11071
rect -88 10493 -54 10527
rect -88 9949 -54 9983
rect -88 9405 -54 9439
rect -88 8861 -54 8895
rect -88 8317 -54 8351
rect -88 7773 -54 7807
rect -88 7229 -54 7263
rect -88 6685 -54 6719
rect -88 6141 -54 6175
rect -88 5597 -54 5631
rect 1383 13757 1417 13791
rect 1383 13213 1417 13247
rect 1383 12669 1417 12703
rect 1383 12125 1417 12159
rect 1383 11581 1417 11615
rect 1383 11037 1417 11071
rect 1383 10493 1417 10527
rect 1383 9949 1417 9983
rect 1383 9405 1417 9439
rect 1383 8861 1417 8895
rect 1383 8317 1417 8351
rect 1383 7773 1417 7807
rect 1383 7229 1417 7263
rect 1383 6685 1417 6719
rect 1383 6141 1417 6175
rect 1383 5597 1417 5631
<< metal1 >>
rect 1333 14032 1453 14060
rect 502 13816 508 13868
rect 560 13856 566 13868
rect 560 13828 713 13856
rect 560 13816 566 13828
rect -103 13748 -97 13800
rect -45 13748 -39 13800
rect 1368 13748 1374 13800
rect 1426 13748 1432 13800
rect 214 13680 220 13732
rect 272 13720 278 13732
rect 272 13692 713 13720
rect 272 13680 278 13692
rect 1333 13488 1453 13516
rect 502 13272 508 13324
rect 560 13312 566 13324
rect 560 13284 713 13312
rect 560 13272 566 13284
rect -103 13204 -97 13256
rect -45 13204 -39 13256
rect 1368 13204 1374 13256
rect 1426 13204 1432 13256
rect 142 13136 148 13188
rect 200 13176 206 13188
rect 200 13148 713 13176
rect 200 13136 206 13148
rect 1333 12944 1453 12972
rect 502 12728 508 12780
rect 560 12768 566 12780
rect 560 12740 713 12768
rect 560 12728 566 12740
rect -103 12660 -97 12712
rect -45 12660 -39 12712
rect 1368 12660 1374 12712
rect 1426 12660 1432 12712
rect 70 12592 76 12644
rect 128 12632 134 12644
rect 128 12604 713 12632
rect 128 12592 134 12604
rect 1333 12400 1453 12428
rect 502 12184 508 12236
rect 560 12224 566 12236
rect 560 12196 713 12224
rect 560 12184 566 12196
rect -103 12116 -97 12168
rect -45 12116 -39 12168
rect 1368 12116 1374 12168
rect 1426 12116 1432 12168
rect -2 12048 4 12100
rect 56 12088 62 12100
rect 56 12060 713 12088
rect 56 12048 62 12060
rect 1333 11856 1453 11884
rect 430 11640 436 11692
rect 488 11680 494 11692
rect 488 11652 713 11680
rect 488 11640 494 11652
rect -103 11572 -97 11624
rect -45 11572 -39 11624
rect 1368 11572 1374 11624
rect 1426 11572 1432 11624
rect 214 11504 220 11556
rect 272 11544 278 11556
rect 272 11516 713 11544
rect 272 11504 278 11516
rect 1333 11312 1453 11340
rect 430 11096 436 11148
rect 488 11136 494 11148
rect 488 11108 713 11136
rect 488 11096 494 11108
rect -103 11028 -97 11080
rect -45 11028 -39 11080
rect 1368 11028 1374 11080
rect 1426 11028 1432 11080
rect 142 10960 148 11012
rect 200 11000 206 11012
rect 200 10972 713 11000
rect 200 10960 206 10972
rect 1333 10768 1453 10796
rect 430 10552 436 10604
rect 488 10592 494 10604
rect 488 10564 713 10592
rect 488 10552 494 10564
rect -103 10484 -97 10536
rect -45 10484 -39 10536
rect 1368 10484 1374 10536
rect 1426 10484 1432 10536
rect 70 10416 76 10468
rect 128 10456 134 10468
rect 128 10428 713 10456
rect 128 10416 134 10428
rect 1333 10224 1453 10252
rect 430 10008 436 10060
rect 488 10048 494 10060
rect 488 10020 713 10048
rect 488 10008 494 10020
rect -103 9940 -97 9992
rect -45 9940 -39 9992
rect 1368 9940 1374 9992
rect 1426 9940 1432 9992
rect -2 9872 4 9924
rect 56 9912 62 9924
rect 56 9884 713 9912
rect 56 9872 62 9884
rect 1333 9680 1453 9708
rect 358 9464 364 9516
rect 416 9504 422 9516
rect 416 9476 713 9504
rect 416 9464 422 9476
rect -103 9396 -97 9448
rect -45 9396 -39 9448
rect 1368 9396 1374 9448
rect 1426 9396 1432 9448
rect 214 9328 220 9380
rect 272 9368 278 9380
rect 272 9340 713 9368
rect 272 9328 278 9340
rect 1333 9136 1453 9164
rect 358 8920 364 8972
rect 416 8960 422 8972
rect 416 8932 713 8960
rect 416 8920 422 8932
rect -103 8852 -97 8904
rect -45 8852 -39 8904
rect 1368 8852 1374 8904
rect 1426 8852 1432 8904
rect 142 8784 148 8836
rect 200 8824 206 8836
rect 200 8796 713 8824
rect 200 8784 206 8796
rect 1333 8592 1453 8620
rect 358 8376 364 8428
rect 416 8416 422 8428
rect 416 8388 713 8416
rect 416 8376 422 8388
rect -103 8308 -97 8360
rect -45 8308 -39 8360
rect 1368 8308 1374 8360
rect 1426 8308 1432 8360
rect 70 8240 76 8292
rect 128 8280 134 8292
rect 128 8252 713 8280
rect 128 8240 134 8252
rect 1333 8048 1453 8076
rect 358 7832 364 7884
rect 416 7872 422 7884
rect 416 7844 713 7872
rect 416 7832 422 7844
rect -103 7764 -97 7816
rect -45 7764 -39 7816
rect 1368 7764 1374 7816
rect 1426 7764 1432 7816
rect -2 7696 4 7748
rect 56 7736 62 7748
rect 56 7708 713 7736
rect 56 7696 62 7708
rect 1333 7504 1453 7532
rect 286 7288 292 7340
rect 344 7328 350 7340
rect 344 7300 713 7328
rect 344 7288 350 7300
rect -103 7220 -97 7272
rect -45 7220 -39 7272
rect 1368 7220 1374 7272
rect 1426 7220 1432 7272
rect 214 7152 220 7204
rect 272 7192 278 7204
rect 272 7164 713 7192
rect 272 7152 278 7164
rect 1333 6960 1453 6988
rect 286 6744 292 6796
rect 344 6784 350 6796
rect 344 6756 713 6784
rect 344 6744 350 6756
rect -103 6676 -97 6728
rect -45 6676 -39 6728
rect 1368 6676 1374 6728
rect 1426 6676 1432 6728
rect 142 6608 148 6660
rect 200 6648 206 6660
rect 200 6620 713 6648
rect 200 6608 206 6620
rect 1333 6416 1453 6444
rect 286 6200 292 6252
rect 344 6240 350 6252
rect 344 6212 713 6240
rect 344 6200 350 6212
rect -103 6132 -97 6184
rect -45 6132 -39 6184
rect 1368 6132 1374 6184
rect 1426 6132 1432 6184
rect 70 6064 76 6116
rect 128 6104 134 6116
rect 128 6076 713 6104
rect 128 6064 134 6076
rect 1333 5872 1453 5900
rect 286 5656 292 5708
rect 344 5696 350 5708
rect 344 5668 713 5696
rect 344 5656 350 5668
rect -103 5588 -97 5640
rect -45 5588 -39 5640
rect 1368 5588 1374 5640
rect 1426 5588 1432 5640
rect -2 5520 4 5572
rect 56 5560 62 5572
rect 56 5532 713 5560
rect 56 5520 62 5532
rect 214 4758 220 4761
rect 200 4712 220 4758
rect 214 4709 220 4712
rect 272 4709 278 4761
rect -124 4585 -4 4613
rect 142 4189 148 4241
rect 200 4189 206 4241
rect -124 4065 -4 4093
rect 70 3669 76 3721
rect 128 3718 134 3721
rect 128 3672 200 3718
rect 128 3669 134 3672
rect -124 3545 -4 3573
rect -2 3149 4 3201
rect 56 3198 62 3201
rect 56 3152 200 3198
rect 56 3149 62 3152
rect -124 3025 -4 3053
rect 502 2144 508 2147
rect 200 2098 508 2144
rect 502 2095 508 2098
rect 560 2095 566 2147
rect -124 1971 -4 1999
rect 430 1624 436 1627
rect 200 1578 436 1624
rect 430 1575 436 1578
rect 488 1575 494 1627
rect -124 1451 -4 1479
rect 358 1104 364 1107
rect 200 1058 364 1104
rect 358 1055 364 1058
rect 416 1055 422 1107
rect -124 931 -4 959
rect 286 584 292 587
rect 200 538 292 584
rect 286 535 292 538
rect 344 535 350 587
rect -124 411 -4 439
<< via1 >>
rect 508 13816 560 13868
rect -97 13791 -45 13800
rect -97 13757 -88 13791
rect -88 13757 -54 13791
rect -54 13757 -45 13791
rect -97 13748 -45 13757
rect 1374 13791 1426 13800
rect 1374 13757 1383 13791
rect 1383 13757 1417 13791
rect 1417 13757 1426 13791
rect 1374 13748 1426 13757
rect 220 13680 272 13732
rect 508 13272 560 13324
rect -97 13247 -45 13256
rect -97 13213 -88 13247
rect -88 13213 -54 13247
rect -54 13213 -45 13247
rect -97 13204 -45 13213
rect 1374 13247 1426 13256
rect 1374 13213 1383 13247
rect 1383 13213 1417 13247
rect 1417 13213 1426 13247
rect 1374 13204 1426 13213
rect 148 13136 200 13188
rect 508 12728 560 12780
rect -97 12703 -45 12712
rect -97 12669 -88 12703
rect -88 12669 -54 12703
rect -54 12669 -45 12703
rect -97 12660 -45 12669
rect 1374 12703 1426 12712
rect 1374 12669 1383 12703
rect 1383 12669 1417 12703
rect 1417 12669 1426 12703
rect 1374 12660 1426 12669
rect 76 12592 128 12644
rect 508 12184 560 12236
rect -97 12159 -45 12168
rect -97 12125 -88 12159
rect -88 12125 -54 12159
rect -54 12125 -45 12159
rect -97 12116 -45 12125
rect 1374 12159 1426 12168
rect 1374 12125 1383 12159
rect 1383 12125 1417 12159
rect 1417 12125 1426 12159
rect 1374 12116 1426 12125
rect 4 12048 56 12100
rect 436 11640 488 11692
rect -97 11615 -45 11624
rect -97 11581 -88 11615
rect -88 11581 -54 11615
rect -54 11581 -45 11615
rect -97 11572 -45 11581
rect 1374 11615 1426 11624
rect 1374 11581 1383 11615
rect 1383 11581 1417 11615
rect 1417 11581 1426 11615
rect 1374 11572 1426 11581
rect 220 11504 272 11556
rect 436 11096 488 11148
rect -97 11071 -45 11080
rect -97 11037 -88 11071
rect -88 11037 -54 11071
rect -54 11037 -45 11071
rect -97 11028 -45 11037
rect 1374 11071 1426 11080
rect 1374 11037 1383 11071
rect 1383 11037 1417 11071
rect 1417 11037 1426 11071
rect 1374 11028 1426 11037
rect 148 10960 200 11012
rect 436 10552 488 10604
rect -97 10527 -45 10536
rect -97 10493 -88 10527
rect -88 10493 -54 10527
rect -54 10493 -45 10527
rect -97 10484 -45 10493
rect 1374 10527 1426 10536
rect 1374 10493 1383 10527
rect 1383 10493 1417 10527
rect 1417 10493 1426 10527
rect 1374 10484 1426 10493
rect 76 10416 128 10468
rect 436 10008 488 10060
rect -97 9983 -45 9992
rect -97 9949 -88 9983
rect -88 9949 -54 9983
rect -54 9949 -45 9983
rect -97 9940 -45 9949
rect 1374 9983 1426 9992
rect 1374 9949 1383 9983
rect 1383 9949 1417 9983
rect 1417 9949 1426 9983
rect 1374 9940 1426 9949
rect 4 9872 56 9924
rect 364 9464 416 9516
rect -97 9439 -45 9448
rect -97 9405 -88 9439
rect -88 9405 -54 9439
rect -54 9405 -45 9439
rect -97 9396 -45 9405
rect 1374 9439 1426 9448
rect 1374 9405 1383 9439
rect 1383 9405 1417 9439
rect 1417 9405 1426 9439
rect 1374 9396 1426 9405
rect 220 9328 272 9380
rect 364 8920 416 8972
rect -97 8895 -45 8904
rect -97 8861 -88 8895
rect -88 8861 -54 8895
rect -54 8861 -45 8895
rect -97 8852 -45 8861
rect 1374 8895 1426 8904
rect 1374 8861 1383 8895
rect 1383 8861 1417 8895
rect 1417 8861 1426 8895
rect 1374 8852 1426 8861
rect 148 8784 200 8836
rect 364 8376 416 8428
rect -97 8351 -45 8360
rect -97 8317 -88 8351
rect -88 8317 -54 8351
rect -54 8317 -45 8351
rect -97 8308 -45 8317
rect 1374 8351 1426 8360
rect 1374 8317 1383 8351
rect 1383 8317 1417 8351
rect 1417 8317 1426 8351
rect 1374 8308 1426 8317
rect 76 8240 128 8292
rect 364 7832 416 7884
rect -97 7807 -45 7816
rect -97 7773 -88 7807
rect -88 7773 -54 7807
rect -54 7773 -45 7807
rect -97 7764 -45 7773
rect 1374 7807 1426 7816
rect 1374 7773 1383 7807
rect 1383 7773 1417 7807
rect 1417 7773 1426 7807
rect 1374 7764 1426 7773
rect 4 7696 56 7748
rect 292 7288 344 7340
rect -97 7263 -45 7272
rect -97 7229 -88 7263
rect -88 7229 -54 7263
rect -54 7229 -45 7263
rect -97 7220 -45 7229
rect 1374 7263 1426 7272
rect 1374 7229 1383 7263
rect 1383 7229 1417 7263
rect 1417 7229 1426 7263
rect 1374 7220 1426 7229
rect 220 7152 272 7204
rect 292 6744 344 6796
rect -97 6719 -45 6728
rect -97 6685 -88 6719
rect -88 6685 -54 6719
rect -54 6685 -45 6719
rect -97 6676 -45 6685
rect 1374 6719 1426 6728
rect 1374 6685 1383 6719
rect 1383 6685 1417 6719
rect 1417 6685 1426 6719
rect 1374 6676 1426 6685
rect 148 6608 200 6660
rect 292 6200 344 6252
rect -97 6175 -45 6184
rect -97 6141 -88 6175
rect -88 6141 -54 6175
rect -54 6141 -45 6175
rect -97 6132 -45 6141
rect 1374 6175 1426 6184
rect 1374 6141 1383 6175
rect 1383 6141 1417 6175
rect 1417 6141 1426 6175
rect 1374 6132 1426 6141
rect 76 6064 128 6116
rect 292 5656 344 5708
rect -97 5631 -45 5640
rect -97 5597 -88 5631
rect -88 5597 -54 5631
rect -54 5597 -45 5631
rect -97 5588 -45 5597
rect 1374 5631 1426 5640
rect 1374 5597 1383 5631
rect 1383 5597 1417 5631
rect 1417 5597 1426 5631
rect 1374 5588 1426 5597
rect 4 5520 56 5572
rect 220 4709 272 4761
rect 148 4189 200 4241
rect 76 3669 128 3721
rect 4 3149 56 3201
rect 508 2095 560 2147
rect 436 1575 488 1627
rect 364 1055 416 1107
rect 292 535 344 587
<< metal2 >>
rect -103 13800 -39 14199
rect -103 13748 -97 13800
rect -45 13748 -39 13800
rect -103 13256 -39 13748
rect -103 13204 -97 13256
rect -45 13204 -39 13256
rect -103 12712 -39 13204
rect -103 12660 -97 12712
rect -45 12660 -39 12712
rect -103 12168 -39 12660
rect -103 12116 -97 12168
rect -45 12116 -39 12168
rect -103 11624 -39 12116
rect 16 12106 44 14099
rect 88 12650 116 14099
rect 160 13194 188 14099
rect 232 13738 260 14099
rect 220 13732 272 13738
rect 220 13674 272 13680
rect 148 13188 200 13194
rect 148 13130 200 13136
rect 76 12644 128 12650
rect 76 12586 128 12592
rect 4 12100 56 12106
rect 4 12042 56 12048
rect -103 11572 -97 11624
rect -45 11572 -39 11624
rect -103 11080 -39 11572
rect -103 11028 -97 11080
rect -45 11028 -39 11080
rect -103 10536 -39 11028
rect -103 10484 -97 10536
rect -45 10484 -39 10536
rect -103 9992 -39 10484
rect -103 9940 -97 9992
rect -45 9940 -39 9992
rect -103 9448 -39 9940
rect 16 9930 44 12042
rect 88 10474 116 12586
rect 160 11018 188 13130
rect 232 11562 260 13674
rect 220 11556 272 11562
rect 220 11498 272 11504
rect 148 11012 200 11018
rect 148 10954 200 10960
rect 76 10468 128 10474
rect 76 10410 128 10416
rect 4 9924 56 9930
rect 4 9866 56 9872
rect -103 9396 -97 9448
rect -45 9396 -39 9448
rect -103 8904 -39 9396
rect -103 8852 -97 8904
rect -45 8852 -39 8904
rect -103 8360 -39 8852
rect -103 8308 -97 8360
rect -45 8308 -39 8360
rect -103 7816 -39 8308
rect -103 7764 -97 7816
rect -45 7764 -39 7816
rect -103 7272 -39 7764
rect 16 7754 44 9866
rect 88 8298 116 10410
rect 160 8842 188 10954
rect 232 9386 260 11498
rect 220 9380 272 9386
rect 220 9322 272 9328
rect 148 8836 200 8842
rect 148 8778 200 8784
rect 76 8292 128 8298
rect 76 8234 128 8240
rect 4 7748 56 7754
rect 4 7690 56 7696
rect -103 7220 -97 7272
rect -45 7220 -39 7272
rect -103 6728 -39 7220
rect -103 6676 -97 6728
rect -45 6676 -39 6728
rect -103 6184 -39 6676
rect -103 6132 -97 6184
rect -45 6132 -39 6184
rect -103 5640 -39 6132
rect -103 5588 -97 5640
rect -45 5588 -39 5640
rect -103 0 -39 5588
rect 16 5578 44 7690
rect 88 6122 116 8234
rect 160 6666 188 8778
rect 232 7210 260 9322
rect 304 7346 332 14099
rect 376 9522 404 14099
rect 448 11698 476 14099
rect 520 13874 548 14099
rect 508 13868 560 13874
rect 508 13810 560 13816
rect 520 13330 548 13810
rect 1368 13800 1432 14199
rect 1368 13748 1374 13800
rect 1426 13748 1432 13800
rect 508 13324 560 13330
rect 508 13266 560 13272
rect 520 12786 548 13266
rect 1368 13256 1432 13748
rect 1368 13204 1374 13256
rect 1426 13204 1432 13256
rect 508 12780 560 12786
rect 508 12722 560 12728
rect 520 12242 548 12722
rect 1368 12712 1432 13204
rect 1368 12660 1374 12712
rect 1426 12660 1432 12712
rect 508 12236 560 12242
rect 508 12178 560 12184
rect 436 11692 488 11698
rect 436 11634 488 11640
rect 448 11154 476 11634
rect 436 11148 488 11154
rect 436 11090 488 11096
rect 448 10610 476 11090
rect 436 10604 488 10610
rect 436 10546 488 10552
rect 448 10066 476 10546
rect 436 10060 488 10066
rect 436 10002 488 10008
rect 364 9516 416 9522
rect 364 9458 416 9464
rect 376 8978 404 9458
rect 364 8972 416 8978
rect 364 8914 416 8920
rect 376 8434 404 8914
rect 364 8428 416 8434
rect 364 8370 416 8376
rect 376 7890 404 8370
rect 364 7884 416 7890
rect 364 7826 416 7832
rect 292 7340 344 7346
rect 292 7282 344 7288
rect 220 7204 272 7210
rect 220 7146 272 7152
rect 148 6660 200 6666
rect 148 6602 200 6608
rect 76 6116 128 6122
rect 76 6058 128 6064
rect 4 5572 56 5578
rect 4 5514 56 5520
rect 16 3207 44 5514
rect 88 3727 116 6058
rect 160 4247 188 6602
rect 232 4767 260 7146
rect 304 6802 332 7282
rect 292 6796 344 6802
rect 292 6738 344 6744
rect 304 6258 332 6738
rect 292 6252 344 6258
rect 292 6194 344 6200
rect 304 5714 332 6194
rect 292 5708 344 5714
rect 292 5650 344 5656
rect 220 4761 272 4767
rect 220 4703 272 4709
rect 148 4241 200 4247
rect 148 4183 200 4189
rect 76 3721 128 3727
rect 76 3663 128 3669
rect 4 3201 56 3207
rect 4 3143 56 3149
rect 304 593 332 5650
rect 376 1113 404 7826
rect 448 1633 476 10002
rect 520 2153 548 12178
rect 1368 12168 1432 12660
rect 1368 12116 1374 12168
rect 1426 12116 1432 12168
rect 1368 11624 1432 12116
rect 1368 11572 1374 11624
rect 1426 11572 1432 11624
rect 1368 11080 1432 11572
rect 1368 11028 1374 11080
rect 1426 11028 1432 11080
rect 1368 10536 1432 11028
rect 1368 10484 1374 10536
rect 1426 10484 1432 10536
rect 1368 9992 1432 10484
rect 1368 9940 1374 9992
rect 1426 9940 1432 9992
rect 1368 9448 1432 9940
rect 1368 9396 1374 9448
rect 1426 9396 1432 9448
rect 1368 8904 1432 9396
rect 1368 8852 1374 8904
rect 1426 8852 1432 8904
rect 1368 8360 1432 8852
rect 1368 8308 1374 8360
rect 1426 8308 1432 8360
rect 1368 7816 1432 8308
rect 1368 7764 1374 7816
rect 1426 7764 1432 7816
rect 1368 7272 1432 7764
rect 1368 7220 1374 7272
rect 1426 7220 1432 7272
rect 1368 6728 1432 7220
rect 1368 6676 1374 6728
rect 1426 6676 1432 6728
rect 1368 6184 1432 6676
rect 1368 6132 1374 6184
rect 1426 6132 1432 6184
rect 1368 5640 1432 6132
rect 1368 5588 1374 5640
rect 1426 5588 1432 5640
rect 1368 5177 1432 5588
rect 1368 5113 2173 5177
rect 2109 4788 2173 5113
rect 2109 2174 2173 2714
rect 508 2147 560 2153
rect 508 2089 560 2095
rect 436 1627 488 1633
rect 436 1569 488 1575
rect 364 1107 416 1113
rect 364 1049 416 1055
rect 292 587 344 593
rect 292 529 344 535
use predec2to4  xph
timestamp 1797386467
transform 1 0 0 0 1 97
box -124 -97 2194 2177
use predec2to4  xpl
timestamp 1797386467
transform 1 0 0 0 1 2711
box -124 -97 2194 2177
use row_driver  xrow0
timestamp 1797386467
transform 1 0 0 0 1 5410
box -124 0 1453 544
use row_driver  xrow1
timestamp 1797386467
transform 1 0 0 0 1 5954
box -124 0 1453 544
use row_driver  xrow2
timestamp 1797386467
transform 1 0 0 0 1 6498
box -124 0 1453 544
use row_driver  xrow3
timestamp 1797386467
transform 1 0 0 0 1 7042
box -124 0 1453 544
use row_driver  xrow4
timestamp 1797386467
transform 1 0 0 0 1 7586
box -124 0 1453 544
use row_driver  xrow5
timestamp 1797386467
transform 1 0 0 0 1 8130
box -124 0 1453 544
use row_driver  xrow6
timestamp 1797386467
transform 1 0 0 0 1 8674
box -124 0 1453 544
use row_driver  xrow7
timestamp 1797386467
transform 1 0 0 0 1 9218
box -124 0 1453 544
use row_driver  xrow8
timestamp 1797386467
transform 1 0 0 0 1 9762
box -124 0 1453 544
use row_driver  xrow9
timestamp 1797386467
transform 1 0 0 0 1 10306
box -124 0 1453 544
use row_driver  xrow10
timestamp 1797386467
transform 1 0 0 0 1 10850
box -124 0 1453 544
use row_driver  xrow11
timestamp 1797386467
transform 1 0 0 0 1 11394
box -124 0 1453 544
use row_driver  xrow12
timestamp 1797386467
transform 1 0 0 0 1 11938
box -124 0 1453 544
use row_driver  xrow13
timestamp 1797386467
transform 1 0 0 0 1 12482
box -124 0 1453 544
use row_driver  xrow14
timestamp 1797386467
transform 1 0 0 0 1 13026
box -124 0 1453 544
use row_driver  xrow15
timestamp 1797386467
transform 1 0 0 0 1 13570
box -124 0 1453 544
<< labels >>
rlabel metal1 -124 3025 -4 3053 0 A0
port 1 nsew
rlabel metal1 -124 4065 -4 4093 0 A1
port 2 nsew
rlabel metal1 -124 411 -4 439 0 A2
port 3 nsew
rlabel metal1 -124 1451 -4 1479 0 A3
port 4 nsew
rlabel metal1 -124 4585 -4 4613 0 AB0
port 5 nsew
rlabel metal1 -124 3545 -4 3573 0 AB1
port 6 nsew
rlabel metal1 -124 1971 -4 1999 0 AB2
port 7 nsew
rlabel metal1 -124 931 -4 959 0 AB3
port 8 nsew
rlabel metal1 1333 5872 1453 5900 0 WL0
port 9 nsew
rlabel metal1 1333 6416 1453 6444 0 WL1
port 10 nsew
rlabel metal1 1333 6960 1453 6988 0 WL2
port 11 nsew
rlabel metal1 1333 7504 1453 7532 0 WL3
port 12 nsew
rlabel metal1 1333 8048 1453 8076 0 WL4
port 13 nsew
rlabel metal1 1333 8592 1453 8620 0 WL5
port 14 nsew
rlabel metal1 1333 9136 1453 9164 0 WL6
port 15 nsew
rlabel metal1 1333 9680 1453 9708 0 WL7
port 16 nsew
rlabel metal1 1333 10224 1453 10252 0 WL8
port 17 nsew
rlabel metal1 1333 10768 1453 10796 0 WL9
port 18 nsew
rlabel metal1 1333 11312 1453 11340 0 WL10
port 19 nsew
rlabel metal1 1333 11856 1453 11884 0 WL11
port 20 nsew
rlabel metal1 1333 12400 1453 12428 0 WL12
port 21 nsew
rlabel metal1 1333 12944 1453 12972 0 WL13
port 22 nsew
rlabel metal1 1333 13488 1453 13516 0 WL14
port 23 nsew
rlabel metal1 1333 14032 1453 14060 0 WL15
port 24 nsew
rlabel metal2 -103 14139 -39 14199 0 VDD
port 25 nsew
rlabel metal2 1368 14139 1432 14199 0 VSS
port 26 nsew
<< end >>
