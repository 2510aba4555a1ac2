magic
tech sky130A
magscale 1 2
timestamp 1797386755
<< checkpaint >>
rect -1154 11489 4684 11628
rect -1192 11417 4722 11489
rect -1192 7000 4834 11417
rect -1263 6148 4834 7000
rect -1284 4909 4834 6148
rect -1284 4837 4722 4909
rect -1284 4698 4684 4837
rect -1284 4506 4663 4698
rect -1284 -1260 3554 4506
<< nwell >>
rect 710 5958 2820 10368
<< pwell >>
rect 106 5958 710 10368
rect 2820 5958 3424 10368
<< psubdiff >>
rect 142 10298 226 10332
rect 600 10298 684 10332
rect 142 10248 176 10298
rect 142 6028 176 6078
rect 650 10248 684 10298
rect 650 6028 684 6078
rect 142 5994 226 6028
rect 600 5994 684 6028
rect 2846 10298 2930 10332
rect 3304 10298 3388 10332
rect 2846 10248 2880 10298
rect 2846 6028 2880 6078
rect 3354 10248 3388 10298
rect 3354 6028 3388 6078
rect 2846 5994 2930 6028
rect 3304 5994 3388 6028
<< nsubdiff >>
rect 746 10298 830 10332
rect 1504 10298 1588 10332
rect 746 10248 780 10298
rect 746 6028 780 6078
rect 1554 10248 1588 10298
rect 1554 6028 1588 6078
rect 746 5994 830 6028
rect 1504 5994 1588 6028
rect 1942 10298 2026 10332
rect 2700 10298 2784 10332
rect 1942 10248 1976 10298
rect 1942 6028 1976 6078
rect 2750 10248 2784 10298
rect 2750 6028 2784 6078
rect 1942 5994 2026 6028
rect 2700 5994 2784 6028
<< psubdiffcont >>
rect 226 10298 600 10332
rect 142 6078 176 10248
rect 650 6078 684 10248
rect 226 5994 600 6028
rect 2930 10298 3304 10332
rect 2846 6078 2880 10248
rect 3354 6078 3388 10248
rect 2930 5994 3304 6028
<< nsubdiffcont >>
rect 830 10298 1504 10332
rect 746 6078 780 10248
rect 1554 6078 1588 10248
rect 830 5994 1504 6028
rect 2026 10298 2700 10332
rect 1942 6078 1976 10248
rect 2750 6078 2784 10248
rect 2026 5994 2700 6028
<< locali >>
rect 142 10298 226 10332
rect 600 10298 684 10332
rect 142 10248 176 10298
rect 142 6028 176 6078
rect 650 10248 684 10298
rect 650 6028 684 6078
rect 142 5994 226 6028
rect 600 5994 684 6028
rect 746 10298 830 10332
rect 1504 10298 1588 10332
rect 746 10248 780 10298
rect 746 6028 780 6078
rect 1554 10248 1588 10298
rect 1554 6028 1588 6078
rect 746 5994 830 6028
rect 1504 5994 1588 6028
rect 1942 10298 2026 10332
rect 2700 10298 2784 10332
rect 1942 10248 1976 10298
rect 1942 6028 1976 6078
rect 2750 10248 2784 10298
rect 2750 6028 2784 6078
rect 1942 5994 2026 6028
rect 2700 5994 2784 6028
rect 2846 10298 2930 10332
rect 3304 10298 3388 10332
rect 2846 10248 2880 10298
rect 2846 6028 2880 6078
rect 3354 10248 3388 10298
rect 3354 6028 3388 6078
rect 2846 5994 2930 6028
rect 3304 5994 3388 6028
<< viali >>
rect 142 9926 176 9960
rect 142 9398 176 9432
rect 142 8870 176 8904
rect 142 8342 176 8376
rect 142 7814 176 7848
rect 142 7286 176 7320
rect 142 6758 176 6792
rect 142 6230 176 6264
rect 1554 9926 1588 9960
rect 1554 9398 1588 9432
rect 1554 8870 1588 8904
rect 1554 8342 1588 8376
rect 1554 7814 1588 7848
rect 1554 7286 1588 7320
rect 1554 6758 1588 6792
rect 1554 6230 1588 6264
rect 1942 9926 1976 9960
rect 1942 9398 1976 9432
rect 1942 8870 1976 8904
rect 1942 8342 1976 8376
rect 1942 7814 1976 7848
rect 1942 7286 1976 7320
rect 1942 6758 1976 6792
rect 1942 6230 1976 6264
rect 3354 9926 3388 9960
rect 3354 9398 3388 9432
rect 3354 8870 3388 8904
rect 3354 8342 3388 8376
rect 3354 7814 3388 7848
rect 3354 7286 3388 7320
rect 3354 6758 3388 6792
rect 3354 6230 3388 6264
<< metal1 >>
rect 68 10201 146 10229
rect 3384 10201 3462 10229
rect 68 9821 96 10201
rect 3434 10157 3462 10201
rect 3434 10129 3574 10157
rect 1847 10037 1899 10043
rect 846 9997 1847 10025
rect 1899 9997 2684 10025
rect 1847 9979 1899 9985
rect 127 9917 133 9969
rect 185 9917 191 9969
rect 1539 9917 1545 9969
rect 1597 9917 1603 9969
rect 1927 9917 1933 9969
rect 1985 9917 1991 9969
rect 3339 9917 3345 9969
rect 3397 9917 3403 9969
rect 1366 9889 1372 9901
rect 846 9861 1372 9889
rect 1366 9849 1372 9861
rect 1424 9849 1430 9901
rect 2100 9849 2106 9901
rect 2158 9889 2164 9901
rect 2158 9861 2684 9889
rect 3434 9865 3574 9893
rect 2158 9849 2164 9861
rect 3434 9821 3462 9865
rect 68 9793 3462 9821
rect 68 9673 146 9701
rect 3384 9673 3462 9701
rect 68 9293 96 9673
rect 3434 9629 3462 9673
rect 3434 9601 3574 9629
rect 1847 9509 1899 9515
rect 846 9469 1847 9497
rect 1899 9469 2684 9497
rect 1847 9451 1899 9457
rect 127 9389 133 9441
rect 185 9389 191 9441
rect 1539 9389 1545 9441
rect 1597 9389 1603 9441
rect 1927 9389 1933 9441
rect 1985 9389 1991 9441
rect 3339 9389 3345 9441
rect 3397 9389 3403 9441
rect 1438 9361 1444 9373
rect 846 9333 1444 9361
rect 1438 9321 1444 9333
rect 1496 9321 1502 9373
rect 2028 9321 2034 9373
rect 2086 9361 2092 9373
rect 2086 9333 2684 9361
rect 3434 9337 3574 9365
rect 2086 9321 2092 9333
rect 3434 9293 3462 9337
rect 68 9265 3462 9293
rect 68 9145 146 9173
rect 3384 9145 3462 9173
rect 68 8765 96 9145
rect 3434 9101 3462 9145
rect 3434 9073 3574 9101
rect 1775 8981 1827 8987
rect 846 8941 1775 8969
rect 1827 8941 2684 8969
rect 1775 8923 1827 8929
rect 127 8861 133 8913
rect 185 8861 191 8913
rect 1539 8861 1545 8913
rect 1597 8861 1603 8913
rect 1927 8861 1933 8913
rect 1985 8861 1991 8913
rect 3339 8861 3345 8913
rect 3397 8861 3403 8913
rect 1366 8833 1372 8845
rect 846 8805 1372 8833
rect 1366 8793 1372 8805
rect 1424 8793 1430 8845
rect 2100 8793 2106 8845
rect 2158 8833 2164 8845
rect 2158 8805 2684 8833
rect 3434 8809 3574 8837
rect 2158 8793 2164 8805
rect 3434 8765 3462 8809
rect 68 8737 3462 8765
rect 68 8617 146 8645
rect 3384 8617 3462 8645
rect 68 8237 96 8617
rect 3434 8573 3462 8617
rect 3434 8545 3574 8573
rect 1775 8453 1827 8459
rect 846 8413 1775 8441
rect 1827 8413 2684 8441
rect 1775 8395 1827 8401
rect 127 8333 133 8385
rect 185 8333 191 8385
rect 1539 8333 1545 8385
rect 1597 8333 1603 8385
rect 1927 8333 1933 8385
rect 1985 8333 1991 8385
rect 3339 8333 3345 8385
rect 3397 8333 3403 8385
rect 1438 8305 1444 8317
rect 846 8277 1444 8305
rect 1438 8265 1444 8277
rect 1496 8265 1502 8317
rect 2028 8265 2034 8317
rect 2086 8305 2092 8317
rect 2086 8277 2684 8305
rect 3434 8281 3574 8309
rect 2086 8265 2092 8277
rect 3434 8237 3462 8281
rect 68 8209 3462 8237
rect 68 8089 146 8117
rect 3384 8089 3462 8117
rect 68 7709 96 8089
rect 3434 8045 3462 8089
rect 3434 8017 3574 8045
rect 1703 7925 1755 7931
rect 846 7885 1703 7913
rect 1755 7885 2684 7913
rect 1703 7867 1755 7873
rect 127 7805 133 7857
rect 185 7805 191 7857
rect 1539 7805 1545 7857
rect 1597 7805 1603 7857
rect 1927 7805 1933 7857
rect 1985 7805 1991 7857
rect 3339 7805 3345 7857
rect 3397 7805 3403 7857
rect 1366 7777 1372 7789
rect 846 7749 1372 7777
rect 1366 7737 1372 7749
rect 1424 7737 1430 7789
rect 2100 7737 2106 7789
rect 2158 7777 2164 7789
rect 2158 7749 2684 7777
rect 3434 7753 3574 7781
rect 2158 7737 2164 7749
rect 3434 7709 3462 7753
rect 68 7681 3462 7709
rect 68 7561 146 7589
rect 3384 7561 3462 7589
rect 68 7181 96 7561
rect 3434 7517 3462 7561
rect 3434 7489 3574 7517
rect 1703 7397 1755 7403
rect 846 7357 1703 7385
rect 1755 7357 2684 7385
rect 1703 7339 1755 7345
rect 127 7277 133 7329
rect 185 7277 191 7329
rect 1539 7277 1545 7329
rect 1597 7277 1603 7329
rect 1927 7277 1933 7329
rect 1985 7277 1991 7329
rect 3339 7277 3345 7329
rect 3397 7277 3403 7329
rect 1438 7249 1444 7261
rect 846 7221 1444 7249
rect 1438 7209 1444 7221
rect 1496 7209 1502 7261
rect 2028 7209 2034 7261
rect 2086 7249 2092 7261
rect 2086 7221 2684 7249
rect 3434 7225 3574 7253
rect 2086 7209 2092 7221
rect 3434 7181 3462 7225
rect 68 7153 3462 7181
rect 68 7033 146 7061
rect 3384 7033 3462 7061
rect 68 6653 96 7033
rect 3434 6989 3462 7033
rect 3434 6961 3574 6989
rect 1631 6869 1683 6875
rect 846 6829 1631 6857
rect 1683 6829 2684 6857
rect 1631 6811 1683 6817
rect 127 6749 133 6801
rect 185 6749 191 6801
rect 1539 6749 1545 6801
rect 1597 6749 1603 6801
rect 1927 6749 1933 6801
rect 1985 6749 1991 6801
rect 3339 6749 3345 6801
rect 3397 6749 3403 6801
rect 1366 6721 1372 6733
rect 846 6693 1372 6721
rect 1366 6681 1372 6693
rect 1424 6681 1430 6733
rect 2100 6681 2106 6733
rect 2158 6721 2164 6733
rect 2158 6693 2684 6721
rect 3434 6697 3574 6725
rect 2158 6681 2164 6693
rect 3434 6653 3462 6697
rect 68 6625 3462 6653
rect 68 6505 146 6533
rect 3384 6505 3462 6533
rect 68 6125 96 6505
rect 3434 6461 3462 6505
rect 3434 6433 3574 6461
rect 1631 6341 1683 6347
rect 846 6301 1631 6329
rect 1683 6301 2684 6329
rect 1631 6283 1683 6289
rect 127 6221 133 6273
rect 185 6221 191 6273
rect 1539 6221 1545 6273
rect 1597 6221 1603 6273
rect 1927 6221 1933 6273
rect 1985 6221 1991 6273
rect 3339 6221 3345 6273
rect 3397 6221 3403 6273
rect 1438 6193 1444 6205
rect 846 6165 1444 6193
rect 1438 6153 1444 6165
rect 1496 6153 1502 6205
rect 2028 6153 2034 6205
rect 2086 6193 2092 6205
rect 2086 6165 2684 6193
rect 3434 6169 3574 6197
rect 2086 6153 2092 6165
rect 3434 6125 3462 6169
rect 68 6097 3462 6125
rect 127 5772 133 5824
rect 185 5812 191 5824
rect 2209 5812 2215 5824
rect 185 5784 2215 5812
rect 185 5772 191 5784
rect 2209 5772 2215 5784
rect 2267 5812 2273 5824
rect 3339 5812 3345 5824
rect 2267 5784 3345 5812
rect 2267 5772 2273 5784
rect 3339 5772 3345 5784
rect 3397 5772 3403 5824
rect -3 5682 3 5734
rect 55 5722 61 5734
rect 1539 5722 1545 5734
rect 55 5694 1545 5722
rect 55 5682 61 5694
rect 1539 5682 1545 5694
rect 1597 5722 1603 5734
rect 1927 5722 1933 5734
rect 1597 5694 1933 5722
rect 1597 5682 1603 5694
rect 1927 5682 1933 5694
rect 1985 5682 1991 5734
rect 242 5592 248 5644
rect 300 5632 306 5644
rect 1366 5632 1372 5644
rect 300 5604 1372 5632
rect 300 5592 306 5604
rect 1366 5592 1372 5604
rect 1424 5592 1430 5644
rect 98 5502 104 5554
rect 156 5542 162 5554
rect 1438 5542 1444 5554
rect 156 5514 1444 5542
rect 156 5502 162 5514
rect 1438 5502 1444 5514
rect 1496 5502 1502 5554
rect 386 5412 392 5464
rect 444 5452 450 5464
rect 1625 5452 1631 5464
rect 444 5424 1631 5452
rect 444 5412 450 5424
rect 1625 5412 1631 5424
rect 1683 5412 1689 5464
rect 458 5322 464 5374
rect 516 5362 522 5374
rect 1697 5362 1703 5374
rect 516 5334 1703 5362
rect 516 5322 522 5334
rect 1697 5322 1703 5334
rect 1755 5322 1761 5374
rect 530 5232 536 5284
rect 588 5272 594 5284
rect 1769 5272 1775 5284
rect 588 5244 1775 5272
rect 588 5232 594 5244
rect 1769 5232 1775 5244
rect 1827 5232 1833 5284
rect 602 5142 608 5194
rect 660 5182 666 5194
rect 1841 5182 1847 5194
rect 660 5154 1847 5182
rect 660 5142 666 5154
rect 1841 5142 1847 5154
rect 1899 5142 1905 5194
rect 170 5052 176 5104
rect 228 5092 234 5104
rect 2028 5092 2034 5104
rect 228 5064 2034 5092
rect 228 5052 234 5064
rect 2028 5052 2034 5064
rect 2086 5052 2092 5104
rect 314 4962 320 5014
rect 372 5002 378 5014
rect 2100 5002 2106 5014
rect 372 4974 2106 5002
rect 372 4962 378 4974
rect 2100 4962 2106 4974
rect 2158 4962 2164 5014
rect 314 4709 320 4761
rect 372 4709 378 4761
rect -24 4585 96 4613
rect 242 4189 248 4241
rect 300 4189 306 4241
rect -24 4065 96 4093
rect 170 3669 176 3721
rect 228 3669 234 3721
rect -24 3545 96 3573
rect 98 3149 104 3201
rect 156 3149 162 3201
rect -24 3025 96 3053
rect 602 2095 608 2147
rect 660 2095 666 2147
rect -24 1971 96 1999
rect 530 1575 536 1627
rect 588 1575 594 1627
rect -24 1451 96 1479
rect 458 1055 464 1107
rect 516 1055 522 1107
rect -24 931 96 959
rect 386 535 392 587
rect 444 535 450 587
rect -24 411 96 439
<< via1 >>
rect 1847 9985 1899 10037
rect 133 9960 185 9969
rect 133 9926 142 9960
rect 142 9926 176 9960
rect 176 9926 185 9960
rect 133 9917 185 9926
rect 1545 9960 1597 9969
rect 1545 9926 1554 9960
rect 1554 9926 1588 9960
rect 1588 9926 1597 9960
rect 1545 9917 1597 9926
rect 1933 9960 1985 9969
rect 1933 9926 1942 9960
rect 1942 9926 1976 9960
rect 1976 9926 1985 9960
rect 1933 9917 1985 9926
rect 3345 9960 3397 9969
rect 3345 9926 3354 9960
rect 3354 9926 3388 9960
rect 3388 9926 3397 9960
rect 3345 9917 3397 9926
rect 1372 9849 1424 9901
rect 2106 9849 2158 9901
rect 1847 9457 1899 9509
rect 133 9432 185 9441
rect 133 9398 142 9432
rect 142 9398 176 9432
rect 176 9398 185 9432
rect 133 9389 185 9398
rect 1545 9432 1597 9441
rect 1545 9398 1554 9432
rect 1554 9398 1588 9432
rect 1588 9398 1597 9432
rect 1545 9389 1597 9398
rect 1933 9432 1985 9441
rect 1933 9398 1942 9432
rect 1942 9398 1976 9432
rect 1976 9398 1985 9432
rect 1933 9389 1985 9398
rect 3345 9432 3397 9441
rect 3345 9398 3354 9432
rect 3354 9398 3388 9432
rect 3388 9398 3397 9432
rect 3345 9389 3397 9398
rect 1444 9321 1496 9373
rect 2034 9321 2086 9373
rect 1775 8929 1827 8981
rect 133 8904 185 8913
rect 133 8870 142 8904
rect 142 8870 176 8904
rect 176 8870 185 8904
rect 133 8861 185 8870
rect 1545 8904 1597 8913
rect 1545 8870 1554 8904
rect 1554 8870 1588 8904
rect 1588 8870 1597 8904
rect 1545 8861 1597 8870
rect 1933 8904 1985 8913
rect 1933 8870 1942 8904
rect 1942 8870 1976 8904
rect 1976 8870 1985 8904
rect 1933 8861 1985 8870
rect 3345 8904 3397 8913
rect 3345 8870 3354 8904
rect 3354 8870 3388 8904
rect 3388 8870 3397 8904
rect 3345 8861 3397 8870
rect 1372 8793 1424 8845
rect 2106 8793 2158 8845
rect 1775 8401 1827 8453
rect 133 8376 185 8385
rect 133 8342 142 8376
rect 142 8342 176 8376
rect 176 8342 185 8376
rect 133 8333 185 8342
rect 1545 8376 1597 8385
rect 1545 8342 1554 8376
rect 1554 8342 1588 8376
rect 1588 8342 1597 8376
rect 1545 8333 1597 8342
rect 1933 8376 1985 8385
rect 1933 8342 1942 8376
rect 1942 8342 1976 8376
rect 1976 8342 1985 8376
rect 1933 8333 1985 8342
rect 3345 8376 3397 8385
rect 3345 8342 3354 8376
rect 3354 8342 3388 8376
rect 3388 8342 3397 8376
rect 3345 8333 3397 8342
rect 1444 8265 1496 8317
rect 2034 8265 2086 8317
rect 1703 7873 1755 7925
rect 133 7848 185 7857
rect 133 7814 142 7848
rect 142 7814 176 7848
rect 176 7814 185 7848
rect 133 7805 185 7814
rect 1545 7848 1597 7857
rect 1545 7814 1554 7848
rect 1554 7814 1588 7848
rect 1588 7814 1597 7848
rect 1545 7805 1597 7814
rect 1933 7848 1985 7857
rect 1933 7814 1942 7848
rect 1942 7814 1976 7848
rect 1976 7814 1985 7848
rect 1933 7805 1985 7814
rect 3345 7848 3397 7857
rect 3345 7814 3354 7848
rect 3354 7814 3388 7848
rect 3388 7814 3397 7848
rect 3345 7805 3397 7814
rect 1372 7737 1424 7789
rect 2106 7737 2158 7789
rect 1703 7345 1755 7397
rect 133 7320 185 7329
rect 133 7286 142 7320
rect 142 7286 176 7320
rect 176 7286 185 7320
rect 133 7277 185 7286
rect 1545 7320 1597 7329
rect 1545 7286 1554 7320
rect 1554 7286 1588 7320
rect 1588 7286 1597 7320
rect 1545 7277 1597 7286
rect 1933 7320 1985 7329
rect 1933 7286 1942 7320
rect 1942 7286 1976 7320
rect 1976 7286 1985 7320
rect 1933 7277 1985 7286
rect 3345 7320 3397 7329
rect 3345 7286 3354 7320
rect 3354 7286 3388 7320
rect 3388 7286 3397 7320
rect 3345 7277 3397 7286
rect 1444 7209 1496 7261
rect 2034 7209 2086 7261
rect 1631 6817 1683 6869
rect 133 6792 185 6801
rect 133 6758 142 6792
rect 142 6758 176 6792
rect 176 6758 185 6792
rect 133 6749 185 6758
rect 1545 6792 1597 6801
rect 1545 6758 1554 6792
rect 1554 6758 1588 6792
rect 1588 6758 1597 6792
rect 1545 6749 1597 6758
rect 1933 6792 1985 6801
rect 1933 6758 1942 6792
rect 1942 6758 1976 6792
rect 1976 6758 1985 6792
rect 1933 6749 1985 6758
rect 3345 6792 3397 6801
rect 3345 6758 3354 6792
rect 3354 6758 3388 6792
rect 3388 6758 3397 6792
rect 3345 6749 3397 6758
rect 1372 6681 1424 6733
rect 2106 6681 2158 6733
rect 1631 6289 1683 6341
rect 133 6264 185 6273
rect 133 6230 142 6264
rect 142 6230 176 6264
rect 176 6230 185 6264
rect 133 6221 185 6230
rect 1545 6264 1597 6273
rect 1545 6230 1554 6264
rect 1554 6230 1588 6264
rect 1588 6230 1597 6264
rect 1545 6221 1597 6230
rect 1933 6264 1985 6273
rect 1933 6230 1942 6264
rect 1942 6230 1976 6264
rect 1976 6230 1985 6264
rect 1933 6221 1985 6230
rect 3345 6264 3397 6273
rect 3345 6230 3354 6264
rect 3354 6230 3388 6264
rect 3388 6230 3397 6264
rect 3345 6221 3397 6230
rect 1444 6153 1496 6205
rect 2034 6153 2086 6205
rect 133 5772 185 5824
rect 2215 5772 2267 5824
rect 3345 5772 3397 5824
rect 3 5682 55 5734
rect 1545 5682 1597 5734
rect 1933 5682 1985 5734
rect 248 5592 300 5644
rect 1372 5592 1424 5644
rect 104 5502 156 5554
rect 1444 5502 1496 5554
rect 392 5412 444 5464
rect 1631 5412 1683 5464
rect 464 5322 516 5374
rect 1703 5322 1755 5374
rect 536 5232 588 5284
rect 1775 5232 1827 5284
rect 608 5142 660 5194
rect 1847 5142 1899 5194
rect 176 5052 228 5104
rect 2034 5052 2086 5104
rect 320 4962 372 5014
rect 2106 4962 2158 5014
rect 320 4709 372 4761
rect 248 4189 300 4241
rect 176 3669 228 3721
rect 104 3149 156 3201
rect 608 2095 660 2147
rect 536 1575 588 1627
rect 464 1055 516 1107
rect 392 535 444 587
<< metal2 >>
rect 127 9969 191 10368
rect 127 9917 133 9969
rect 185 9917 191 9969
rect 127 9441 191 9917
rect 1539 9969 1603 10368
rect 1847 10037 1899 10043
rect 1847 9979 1899 9985
rect 1539 9917 1545 9969
rect 1597 9917 1603 9969
rect 1372 9901 1424 9907
rect 1372 9843 1424 9849
rect 127 9389 133 9441
rect 185 9389 191 9441
rect 127 8913 191 9389
rect 127 8861 133 8913
rect 185 8861 191 8913
rect 127 8385 191 8861
rect 1384 8851 1412 9843
rect 1539 9441 1603 9917
rect 1859 9515 1887 9979
rect 1927 9969 1991 10368
rect 1927 9917 1933 9969
rect 1985 9917 1991 9969
rect 1847 9509 1899 9515
rect 1847 9451 1899 9457
rect 1539 9389 1545 9441
rect 1597 9389 1603 9441
rect 1444 9373 1496 9379
rect 1444 9315 1496 9321
rect 1372 8845 1424 8851
rect 1372 8787 1424 8793
rect 127 8333 133 8385
rect 185 8333 191 8385
rect 127 7857 191 8333
rect 127 7805 133 7857
rect 185 7805 191 7857
rect 127 7329 191 7805
rect 1384 7795 1412 8787
rect 1456 8323 1484 9315
rect 1539 8913 1603 9389
rect 1775 8981 1827 8987
rect 1775 8923 1827 8929
rect 1539 8861 1545 8913
rect 1597 8861 1603 8913
rect 1539 8385 1603 8861
rect 1787 8459 1815 8923
rect 1775 8453 1827 8459
rect 1775 8395 1827 8401
rect 1539 8333 1545 8385
rect 1597 8333 1603 8385
rect 1444 8317 1496 8323
rect 1444 8259 1496 8265
rect 1372 7789 1424 7795
rect 1372 7731 1424 7737
rect 127 7277 133 7329
rect 185 7277 191 7329
rect 127 6801 191 7277
rect 127 6749 133 6801
rect 185 6749 191 6801
rect 127 6273 191 6749
rect 1384 6739 1412 7731
rect 1456 7267 1484 8259
rect 1539 7857 1603 8333
rect 1703 7925 1755 7931
rect 1703 7867 1755 7873
rect 1539 7805 1545 7857
rect 1597 7805 1603 7857
rect 1539 7329 1603 7805
rect 1715 7403 1743 7867
rect 1703 7397 1755 7403
rect 1703 7339 1755 7345
rect 1539 7277 1545 7329
rect 1597 7277 1603 7329
rect 1444 7261 1496 7267
rect 1444 7203 1496 7209
rect 1372 6733 1424 6739
rect 1372 6675 1424 6681
rect 127 6221 133 6273
rect 185 6221 191 6273
rect 127 5824 191 6221
rect 127 5772 133 5824
rect 185 5772 191 5824
rect 127 5766 191 5772
rect -3 5734 61 5740
rect -3 5682 3 5734
rect 55 5682 61 5734
rect -3 4788 61 5682
rect 1384 5650 1412 6675
rect 1456 6211 1484 7203
rect 1539 6801 1603 7277
rect 1631 6869 1683 6875
rect 1631 6811 1683 6817
rect 1539 6749 1545 6801
rect 1597 6749 1603 6801
rect 1539 6273 1603 6749
rect 1643 6347 1671 6811
rect 1631 6341 1683 6347
rect 1631 6283 1683 6289
rect 1539 6221 1545 6273
rect 1597 6221 1603 6273
rect 1444 6205 1496 6211
rect 1444 6147 1496 6153
rect 248 5644 300 5650
rect 248 5586 300 5592
rect 1372 5644 1424 5650
rect 1372 5586 1424 5592
rect 104 5554 156 5560
rect 104 5496 156 5502
rect 116 3207 144 5496
rect 176 5104 228 5110
rect 176 5046 228 5052
rect 188 3727 216 5046
rect 260 4247 288 5586
rect 1456 5560 1484 6147
rect 1539 5734 1603 6221
rect 1539 5682 1545 5734
rect 1597 5682 1603 5734
rect 1539 5676 1603 5682
rect 1444 5554 1496 5560
rect 1444 5496 1496 5502
rect 1643 5470 1671 6283
rect 392 5464 444 5470
rect 392 5406 444 5412
rect 1631 5464 1683 5470
rect 1631 5406 1683 5412
rect 320 5014 372 5020
rect 320 4956 372 4962
rect 332 4767 360 4956
rect 320 4761 372 4767
rect 320 4703 372 4709
rect 248 4241 300 4247
rect 248 4183 300 4189
rect 176 3721 228 3727
rect 176 3663 228 3669
rect 104 3201 156 3207
rect 104 3143 156 3149
rect -3 2174 61 2714
rect 404 593 432 5406
rect 1715 5380 1743 7339
rect 464 5374 516 5380
rect 464 5316 516 5322
rect 1703 5374 1755 5380
rect 1703 5316 1755 5322
rect 476 1113 504 5316
rect 1787 5290 1815 8395
rect 536 5284 588 5290
rect 536 5226 588 5232
rect 1775 5284 1827 5290
rect 1775 5226 1827 5232
rect 548 1633 576 5226
rect 1859 5200 1887 9451
rect 1927 9441 1991 9917
rect 3339 9969 3403 10368
rect 3339 9917 3345 9969
rect 3397 9917 3403 9969
rect 2106 9901 2158 9907
rect 2106 9843 2158 9849
rect 1927 9389 1933 9441
rect 1985 9389 1991 9441
rect 1927 8913 1991 9389
rect 2034 9373 2086 9379
rect 2034 9315 2086 9321
rect 1927 8861 1933 8913
rect 1985 8861 1991 8913
rect 1927 8385 1991 8861
rect 1927 8333 1933 8385
rect 1985 8333 1991 8385
rect 1927 7857 1991 8333
rect 2046 8323 2074 9315
rect 2118 8851 2146 9843
rect 3339 9441 3403 9917
rect 3339 9389 3345 9441
rect 3397 9389 3403 9441
rect 3339 8913 3403 9389
rect 3339 8861 3345 8913
rect 3397 8861 3403 8913
rect 2106 8845 2158 8851
rect 2106 8787 2158 8793
rect 2034 8317 2086 8323
rect 2034 8259 2086 8265
rect 1927 7805 1933 7857
rect 1985 7805 1991 7857
rect 1927 7329 1991 7805
rect 1927 7277 1933 7329
rect 1985 7277 1991 7329
rect 1927 6801 1991 7277
rect 2046 7267 2074 8259
rect 2118 7795 2146 8787
rect 3339 8385 3403 8861
rect 3339 8333 3345 8385
rect 3397 8333 3403 8385
rect 3339 7857 3403 8333
rect 3339 7805 3345 7857
rect 3397 7805 3403 7857
rect 2106 7789 2158 7795
rect 2106 7731 2158 7737
rect 2034 7261 2086 7267
rect 2034 7203 2086 7209
rect 1927 6749 1933 6801
rect 1985 6749 1991 6801
rect 1927 6273 1991 6749
rect 1927 6221 1933 6273
rect 1985 6221 1991 6273
rect 1927 5734 1991 6221
rect 2046 6211 2074 7203
rect 2118 6739 2146 7731
rect 3339 7329 3403 7805
rect 3339 7277 3345 7329
rect 3397 7277 3403 7329
rect 3339 6801 3403 7277
rect 3339 6749 3345 6801
rect 3397 6749 3403 6801
rect 2106 6733 2158 6739
rect 2106 6675 2158 6681
rect 2034 6205 2086 6211
rect 2034 6147 2086 6153
rect 1927 5682 1933 5734
rect 1985 5682 1991 5734
rect 1927 5676 1991 5682
rect 608 5194 660 5200
rect 608 5136 660 5142
rect 1847 5194 1899 5200
rect 1847 5136 1899 5142
rect 620 2153 648 5136
rect 2046 5110 2074 6147
rect 2034 5104 2086 5110
rect 2034 5046 2086 5052
rect 2118 5020 2146 6675
rect 3339 6273 3403 6749
rect 3339 6221 3345 6273
rect 3397 6221 3403 6273
rect 2209 5824 2273 5830
rect 2209 5772 2215 5824
rect 2267 5772 2273 5824
rect 2106 5014 2158 5020
rect 2106 4956 2158 4962
rect 2209 4788 2273 5772
rect 3339 5824 3403 6221
rect 3339 5772 3345 5824
rect 3397 5772 3403 5824
rect 3339 5766 3403 5772
rect 2209 2174 2273 2714
rect 608 2147 660 2153
rect 608 2089 660 2095
rect 536 1627 588 1633
rect 536 1569 588 1575
rect 464 1107 516 1113
rect 464 1049 516 1055
rect 392 587 444 593
rect 392 529 444 535
use predec2to4  xph
timestamp 1797386755
transform 1 0 100 0 1 97
box -124 -97 2194 2177
use predec2to4  xpl
timestamp 1797386755
transform 1 0 100 0 1 2711
box -124 -97 2194 2177
use row_driver  xrowA0
timestamp 1797386755
transform -1 0 1500 0 1 6051
box -124 -40 1394 568
use row_driver  xrowA1
timestamp 1797386755
transform -1 0 1500 0 1 6579
box -124 -40 1394 568
use row_driver  xrowA2
timestamp 1797386755
transform -1 0 1500 0 1 7107
box -124 -40 1394 568
use row_driver  xrowA3
timestamp 1797386755
transform -1 0 1500 0 1 7635
box -124 -40 1394 568
use row_driver  xrowA4
timestamp 1797386755
transform -1 0 1500 0 1 8163
box -124 -40 1394 568
use row_driver  xrowA5
timestamp 1797386755
transform -1 0 1500 0 1 8691
box -124 -40 1394 568
use row_driver  xrowA6
timestamp 1797386755
transform -1 0 1500 0 1 9219
box -124 -40 1394 568
use row_driver  xrowA7
timestamp 1797386755
transform -1 0 1500 0 1 9747
box -124 -40 1394 568
use row_driver  xrowB0
timestamp 1797386755
transform 1 0 2030 0 1 6051
box -124 -40 1394 568
use row_driver  xrowB1
timestamp 1797386755
transform 1 0 2030 0 1 6579
box -124 -40 1394 568
use row_driver  xrowB2
timestamp 1797386755
transform 1 0 2030 0 1 7107
box -124 -40 1394 568
use row_driver  xrowB3
timestamp 1797386755
transform 1 0 2030 0 1 7635
box -124 -40 1394 568
use row_driver  xrowB4
timestamp 1797386755
transform 1 0 2030 0 1 8163
box -124 -40 1394 568
use row_driver  xrowB5
timestamp 1797386755
transform 1 0 2030 0 1 8691
box -124 -40 1394 568
use row_driver  xrowB6
timestamp 1797386755
transform 1 0 2030 0 1 9219
box -124 -40 1394 568
use row_driver  xrowB7
timestamp 1797386755
transform 1 0 2030 0 1 9747
box -124 -40 1394 568
<< labels >>
rlabel metal1 -24 3025 96 3053 0 A0
port 1 nsew
rlabel metal1 -24 4065 96 4093 0 A1
port 2 nsew
rlabel metal1 -24 411 96 439 0 A2
port 3 nsew
rlabel metal1 -24 1451 96 1479 0 A3
port 4 nsew
rlabel metal1 -24 4585 96 4613 0 AB0
port 5 nsew
rlabel metal1 -24 3545 96 3573 0 AB1
port 6 nsew
rlabel metal1 -24 1971 96 1999 0 AB2
port 7 nsew
rlabel metal1 -24 931 96 959 0 AB3
port 8 nsew
rlabel metal1 3434 6169 3574 6197 0 WL0
port 9 nsew
rlabel metal1 3434 6433 3574 6461 0 WL1
port 10 nsew
rlabel metal1 3434 6697 3574 6725 0 WL2
port 11 nsew
rlabel metal1 3434 6961 3574 6989 0 WL3
port 12 nsew
rlabel metal1 3434 7225 3574 7253 0 WL4
port 13 nsew
rlabel metal1 3434 7489 3574 7517 0 WL5
port 14 nsew
rlabel metal1 3434 7753 3574 7781 0 WL6
port 15 nsew
rlabel metal1 3434 8017 3574 8045 0 WL7
port 16 nsew
rlabel metal1 3434 8281 3574 8309 0 WL8
port 17 nsew
rlabel metal1 3434 8545 3574 8573 0 WL9
port 18 nsew
rlabel metal1 3434 8809 3574 8837 0 WL10
port 19 nsew
rlabel metal1 3434 9073 3574 9101 0 WL11
port 20 nsew
rlabel metal1 3434 9337 3574 9365 0 WL12
port 21 nsew
rlabel metal1 3434 9601 3574 9629 0 WL13
port 22 nsew
rlabel metal1 3434 9865 3574 9893 0 WL14
port 23 nsew
rlabel metal1 3434 10129 3574 10157 0 WL15
port 24 nsew
rlabel metal2 1539 10308 1603 10368 0 VDD
port 25 nsew
rlabel metal2 3339 10308 3403 10368 0 VSS
port 26 nsew
<< end >>
