magic
tech sky130A
magscale 1 2
timestamp 1797387725
<< checkpaint >>
rect -1154 11543 4684 11682
rect -1192 11470 4722 11543
rect -1192 7052 4834 11470
rect -1263 6200 4834 7052
rect -1284 4962 4834 6200
rect -1284 4889 4722 4962
rect -1284 4750 4684 4889
rect -1284 4558 4663 4750
rect -1284 -1260 3554 4558
<< nwell >>
rect 710 6010 2820 10422
<< pwell >>
rect 106 6010 710 10422
rect 2820 6010 3424 10422
<< psubdiff >>
rect 142 10352 226 10386
rect 600 10352 684 10386
rect 142 10302 176 10352
rect 142 6080 176 6130
rect 650 10302 684 10352
rect 650 6080 684 6130
rect 142 6046 226 6080
rect 600 6046 684 6080
rect 2846 10352 2930 10386
rect 3304 10352 3388 10386
rect 2846 10302 2880 10352
rect 2846 6080 2880 6130
rect 3354 10302 3388 10352
rect 3354 6080 3388 6130
rect 2846 6046 2930 6080
rect 3304 6046 3388 6080
<< nsubdiff >>
rect 746 10352 830 10386
rect 1504 10352 1588 10386
rect 746 10302 780 10352
rect 746 6080 780 6130
rect 1554 10302 1588 10352
rect 1554 6080 1588 6130
rect 746 6046 830 6080
rect 1504 6046 1588 6080
rect 1942 10352 2026 10386
rect 2700 10352 2784 10386
rect 1942 10302 1976 10352
rect 1942 6080 1976 6130
rect 2750 10302 2784 10352
rect 2750 6080 2784 6130
rect 1942 6046 2026 6080
rect 2700 6046 2784 6080
<< psubdiffcont >>
rect 226 10352 600 10386
rect 142 6130 176 10302
rect 650 6130 684 10302
rect 226 6046 600 6080
rect 2930 10352 3304 10386
rect 2846 6130 2880 10302
rect 3354 6130 3388 10302
rect 2930 6046 3304 6080
<< nsubdiffcont >>
rect 830 10352 1504 10386
rect 746 6130 780 10302
rect 1554 6130 1588 10302
rect 830 6046 1504 6080
rect 2026 10352 2700 10386
rect 1942 6130 1976 10302
rect 2750 6130 2784 10302
rect 2026 6046 2700 6080
<< locali >>
rect 142 10352 226 10386
rect 600 10352 684 10386
rect 142 10302 176 10352
rect 142 6080 176 6130
rect 650 10302 684 10352
rect 650 6080 684 6130
rect 142 6046 226 6080
rect 600 6046 684 6080
rect 746 10352 830 10386
rect 1504 10352 1588 10386
rect 746 10302 780 10352
rect 746 6080 780 6130
rect 1554 10302 1588 10352
rect 1554 6080 1588 6130
rect 746 6046 830 6080
rect 1504 6046 1588 6080
rect 1942 10352 2026 10386
rect 2700 10352 2784 10386
rect 1942 10302 1976 10352
rect 1942 6080 1976 6130
rect 2750 10302 2784 10352
rect 2750 6080 2784 6130
rect 1942 6046 2026 6080
rect 2700 6046 2784 6080
rect 2846 10352 2930 10386
rect 3304 10352 3388 10386
rect 2846 10302 2880 10352
rect 2846 6080 2880 6130
rect 3354 10302 3388 10352
rect 3354 6080 3388 6130
rect 2846 6046 2930 6080
rect 3304 6046 3388 6080
<< viali >>
rect 142 10125 176 10159
rect 142 9978 176 10012
rect 142 9597 176 9631
rect 142 9450 176 9484
rect 142 9069 176 9103
rect 142 8922 176 8956
rect 142 8541 176 8575
rect 142 8394 176 8428
rect 142 8013 176 8047
rect 142 7866 176 7900
rect 142 7485 176 7519
rect 142 7338 176 7372
rect 142 6957 176 6991
rect 142 6810 176 6844
rect 142 6429 176 6463
rect 142 6282 176 6316
rect 1554 10125 1588 10159
rect 1554 9978 1588 10012
rect 1554 9597 1588 9631
rect 1554 9450 1588 9484
rect 1554 9069 1588 9103
rect 1554 8922 1588 8956
rect 1554 8541 1588 8575
rect 1554 8394 1588 8428
rect 1554 8013 1588 8047
rect 1554 7866 1588 7900
rect 1554 7485 1588 7519
rect 1554 7338 1588 7372
rect 1554 6957 1588 6991
rect 1554 6810 1588 6844
rect 1554 6429 1588 6463
rect 1554 6282 1588 6316
rect 1942 10125 1976 10159
rect 1942 9978 1976 10012
rect 1942 9597 1976 9631
rect 1942 9450 1976 9484
rect 1942 9069 1976 9103
rect 1942 8922 1976 8956
rect 1942 8541 1976 8575
rect 1942 8394 1976 8428
rect 1942 8013 1976 8047
rect 1942 7866 1976 7900
rect 1942 7485 1976 7519
rect 1942 7338 1976 7372
rect 1942 6957 1976 6991
rect 1942 6810 1976 6844
rect 1942 6429 1976 6463
rect 1942 6282 1976 6316
rect 3354 10125 3388 10159
rect 3354 9978 3388 10012
rect 3354 9597 3388 9631
rect 3354 9450 3388 9484
rect 3354 9069 3388 9103
rect 3354 8922 3388 8956
rect 3354 8541 3388 8575
rect 3354 8394 3388 8428
rect 3354 8013 3388 8047
rect 3354 7866 3388 7900
rect 3354 7485 3388 7519
rect 3354 7338 3388 7372
rect 3354 6957 3388 6991
rect 3354 6810 3388 6844
rect 3354 6429 3388 6463
rect 3354 6282 3388 6316
<< metal1 >>
rect 68 10255 146 10283
rect 3384 10255 3462 10283
rect 68 9873 96 10255
rect 3434 10210 3462 10255
rect 3434 10182 3574 10210
rect 127 10116 133 10168
rect 185 10116 191 10168
rect 1539 10116 1545 10168
rect 1597 10116 1603 10168
rect 1927 10116 1933 10168
rect 1985 10116 1991 10168
rect 3339 10116 3345 10168
rect 3397 10116 3403 10168
rect 1847 10089 1899 10095
rect 846 10049 1847 10077
rect 1899 10049 2684 10077
rect 1847 10031 1899 10037
rect 127 9969 133 10021
rect 185 9969 191 10021
rect 1539 9969 1545 10021
rect 1597 9969 1603 10021
rect 1927 9969 1933 10021
rect 1985 9969 1991 10021
rect 3339 9969 3345 10021
rect 3397 9969 3403 10021
rect 1366 9941 1372 9953
rect 846 9913 1372 9941
rect 1366 9901 1372 9913
rect 1424 9901 1430 9953
rect 2100 9901 2106 9953
rect 2158 9941 2164 9953
rect 2158 9913 2684 9941
rect 3434 9918 3574 9946
rect 2158 9901 2164 9913
rect 3434 9873 3462 9918
rect 68 9845 3462 9873
rect 68 9727 146 9755
rect 3384 9727 3462 9755
rect 68 9345 96 9727
rect 3434 9682 3462 9727
rect 3434 9654 3574 9682
rect 127 9588 133 9640
rect 185 9588 191 9640
rect 1539 9588 1545 9640
rect 1597 9588 1603 9640
rect 1927 9588 1933 9640
rect 1985 9588 1991 9640
rect 3339 9588 3345 9640
rect 3397 9588 3403 9640
rect 1847 9561 1899 9567
rect 846 9521 1847 9549
rect 1899 9521 2684 9549
rect 1847 9503 1899 9509
rect 127 9441 133 9493
rect 185 9441 191 9493
rect 1539 9441 1545 9493
rect 1597 9441 1603 9493
rect 1927 9441 1933 9493
rect 1985 9441 1991 9493
rect 3339 9441 3345 9493
rect 3397 9441 3403 9493
rect 1438 9413 1444 9425
rect 846 9385 1444 9413
rect 1438 9373 1444 9385
rect 1496 9373 1502 9425
rect 2028 9373 2034 9425
rect 2086 9413 2092 9425
rect 2086 9385 2684 9413
rect 3434 9390 3574 9418
rect 2086 9373 2092 9385
rect 3434 9345 3462 9390
rect 68 9317 3462 9345
rect 68 9199 146 9227
rect 3384 9199 3462 9227
rect 68 8817 96 9199
rect 3434 9154 3462 9199
rect 3434 9126 3574 9154
rect 127 9060 133 9112
rect 185 9060 191 9112
rect 1539 9060 1545 9112
rect 1597 9060 1603 9112
rect 1927 9060 1933 9112
rect 1985 9060 1991 9112
rect 3339 9060 3345 9112
rect 3397 9060 3403 9112
rect 1775 9033 1827 9039
rect 846 8993 1775 9021
rect 1827 8993 2684 9021
rect 1775 8975 1827 8981
rect 127 8913 133 8965
rect 185 8913 191 8965
rect 1539 8913 1545 8965
rect 1597 8913 1603 8965
rect 1927 8913 1933 8965
rect 1985 8913 1991 8965
rect 3339 8913 3345 8965
rect 3397 8913 3403 8965
rect 1366 8885 1372 8897
rect 846 8857 1372 8885
rect 1366 8845 1372 8857
rect 1424 8845 1430 8897
rect 2100 8845 2106 8897
rect 2158 8885 2164 8897
rect 2158 8857 2684 8885
rect 3434 8862 3574 8890
rect 2158 8845 2164 8857
rect 3434 8817 3462 8862
rect 68 8789 3462 8817
rect 68 8671 146 8699
rect 3384 8671 3462 8699
rect 68 8289 96 8671
rect 3434 8626 3462 8671
rect 3434 8598 3574 8626
rect 127 8532 133 8584
rect 185 8532 191 8584
rect 1539 8532 1545 8584
rect 1597 8532 1603 8584
rect 1927 8532 1933 8584
rect 1985 8532 1991 8584
rect 3339 8532 3345 8584
rect 3397 8532 3403 8584
rect 1775 8505 1827 8511
rect 846 8465 1775 8493
rect 1827 8465 2684 8493
rect 1775 8447 1827 8453
rect 127 8385 133 8437
rect 185 8385 191 8437
rect 1539 8385 1545 8437
rect 1597 8385 1603 8437
rect 1927 8385 1933 8437
rect 1985 8385 1991 8437
rect 3339 8385 3345 8437
rect 3397 8385 3403 8437
rect 1438 8357 1444 8369
rect 846 8329 1444 8357
rect 1438 8317 1444 8329
rect 1496 8317 1502 8369
rect 2028 8317 2034 8369
rect 2086 8357 2092 8369
rect 2086 8329 2684 8357
rect 3434 8334 3574 8362
rect 2086 8317 2092 8329
rect 3434 8289 3462 8334
rect 68 8261 3462 8289
rect 68 8143 146 8171
rect 3384 8143 3462 8171
rect 68 7761 96 8143
rect 3434 8098 3462 8143
rect 3434 8070 3574 8098
rect 127 8004 133 8056
rect 185 8004 191 8056
rect 1539 8004 1545 8056
rect 1597 8004 1603 8056
rect 1927 8004 1933 8056
rect 1985 8004 1991 8056
rect 3339 8004 3345 8056
rect 3397 8004 3403 8056
rect 1703 7977 1755 7983
rect 846 7937 1703 7965
rect 1755 7937 2684 7965
rect 1703 7919 1755 7925
rect 127 7857 133 7909
rect 185 7857 191 7909
rect 1539 7857 1545 7909
rect 1597 7857 1603 7909
rect 1927 7857 1933 7909
rect 1985 7857 1991 7909
rect 3339 7857 3345 7909
rect 3397 7857 3403 7909
rect 1366 7829 1372 7841
rect 846 7801 1372 7829
rect 1366 7789 1372 7801
rect 1424 7789 1430 7841
rect 2100 7789 2106 7841
rect 2158 7829 2164 7841
rect 2158 7801 2684 7829
rect 3434 7806 3574 7834
rect 2158 7789 2164 7801
rect 3434 7761 3462 7806
rect 68 7733 3462 7761
rect 68 7615 146 7643
rect 3384 7615 3462 7643
rect 68 7233 96 7615
rect 3434 7570 3462 7615
rect 3434 7542 3574 7570
rect 127 7476 133 7528
rect 185 7476 191 7528
rect 1539 7476 1545 7528
rect 1597 7476 1603 7528
rect 1927 7476 1933 7528
rect 1985 7476 1991 7528
rect 3339 7476 3345 7528
rect 3397 7476 3403 7528
rect 1703 7449 1755 7455
rect 846 7409 1703 7437
rect 1755 7409 2684 7437
rect 1703 7391 1755 7397
rect 127 7329 133 7381
rect 185 7329 191 7381
rect 1539 7329 1545 7381
rect 1597 7329 1603 7381
rect 1927 7329 1933 7381
rect 1985 7329 1991 7381
rect 3339 7329 3345 7381
rect 3397 7329 3403 7381
rect 1438 7301 1444 7313
rect 846 7273 1444 7301
rect 1438 7261 1444 7273
rect 1496 7261 1502 7313
rect 2028 7261 2034 7313
rect 2086 7301 2092 7313
rect 2086 7273 2684 7301
rect 3434 7278 3574 7306
rect 2086 7261 2092 7273
rect 3434 7233 3462 7278
rect 68 7205 3462 7233
rect 68 7087 146 7115
rect 3384 7087 3462 7115
rect 68 6705 96 7087
rect 3434 7042 3462 7087
rect 3434 7014 3574 7042
rect 127 6948 133 7000
rect 185 6948 191 7000
rect 1539 6948 1545 7000
rect 1597 6948 1603 7000
rect 1927 6948 1933 7000
rect 1985 6948 1991 7000
rect 3339 6948 3345 7000
rect 3397 6948 3403 7000
rect 1631 6921 1683 6927
rect 846 6881 1631 6909
rect 1683 6881 2684 6909
rect 1631 6863 1683 6869
rect 127 6801 133 6853
rect 185 6801 191 6853
rect 1539 6801 1545 6853
rect 1597 6801 1603 6853
rect 1927 6801 1933 6853
rect 1985 6801 1991 6853
rect 3339 6801 3345 6853
rect 3397 6801 3403 6853
rect 1366 6773 1372 6785
rect 846 6745 1372 6773
rect 1366 6733 1372 6745
rect 1424 6733 1430 6785
rect 2100 6733 2106 6785
rect 2158 6773 2164 6785
rect 2158 6745 2684 6773
rect 3434 6750 3574 6778
rect 2158 6733 2164 6745
rect 3434 6705 3462 6750
rect 68 6677 3462 6705
rect 68 6559 146 6587
rect 3384 6559 3462 6587
rect 68 6177 96 6559
rect 3434 6514 3462 6559
rect 3434 6486 3574 6514
rect 127 6420 133 6472
rect 185 6420 191 6472
rect 1539 6420 1545 6472
rect 1597 6420 1603 6472
rect 1927 6420 1933 6472
rect 1985 6420 1991 6472
rect 3339 6420 3345 6472
rect 3397 6420 3403 6472
rect 1631 6393 1683 6399
rect 846 6353 1631 6381
rect 1683 6353 2684 6381
rect 1631 6335 1683 6341
rect 127 6273 133 6325
rect 185 6273 191 6325
rect 1539 6273 1545 6325
rect 1597 6273 1603 6325
rect 1927 6273 1933 6325
rect 1985 6273 1991 6325
rect 3339 6273 3345 6325
rect 3397 6273 3403 6325
rect 1438 6245 1444 6257
rect 846 6217 1444 6245
rect 1438 6205 1444 6217
rect 1496 6205 1502 6257
rect 2028 6205 2034 6257
rect 2086 6245 2092 6257
rect 2086 6217 2684 6245
rect 3434 6222 3574 6250
rect 2086 6205 2092 6217
rect 3434 6177 3462 6222
rect 68 6149 3462 6177
rect 127 5824 133 5876
rect 185 5864 191 5876
rect 2209 5864 2215 5876
rect 185 5836 2215 5864
rect 185 5824 191 5836
rect 2209 5824 2215 5836
rect 2267 5864 2273 5876
rect 3339 5864 3345 5876
rect 2267 5836 3345 5864
rect 2267 5824 2273 5836
rect 3339 5824 3345 5836
rect 3397 5824 3403 5876
rect -3 5734 3 5786
rect 55 5774 61 5786
rect 1539 5774 1545 5786
rect 55 5746 1545 5774
rect 55 5734 61 5746
rect 1539 5734 1545 5746
rect 1597 5774 1603 5786
rect 1927 5774 1933 5786
rect 1597 5746 1933 5774
rect 1597 5734 1603 5746
rect 1927 5734 1933 5746
rect 1985 5734 1991 5786
rect 242 5644 248 5696
rect 300 5684 306 5696
rect 1366 5684 1372 5696
rect 300 5656 1372 5684
rect 300 5644 306 5656
rect 1366 5644 1372 5656
rect 1424 5644 1430 5696
rect 98 5554 104 5606
rect 156 5594 162 5606
rect 1438 5594 1444 5606
rect 156 5566 1444 5594
rect 156 5554 162 5566
rect 1438 5554 1444 5566
rect 1496 5554 1502 5606
rect 386 5464 392 5516
rect 444 5504 450 5516
rect 1625 5504 1631 5516
rect 444 5476 1631 5504
rect 444 5464 450 5476
rect 1625 5464 1631 5476
rect 1683 5464 1689 5516
rect 458 5374 464 5426
rect 516 5414 522 5426
rect 1697 5414 1703 5426
rect 516 5386 1703 5414
rect 516 5374 522 5386
rect 1697 5374 1703 5386
rect 1755 5374 1761 5426
rect 530 5284 536 5336
rect 588 5324 594 5336
rect 1769 5324 1775 5336
rect 588 5296 1775 5324
rect 588 5284 594 5296
rect 1769 5284 1775 5296
rect 1827 5284 1833 5336
rect 602 5194 608 5246
rect 660 5234 666 5246
rect 1841 5234 1847 5246
rect 660 5206 1847 5234
rect 660 5194 666 5206
rect 1841 5194 1847 5206
rect 1899 5194 1905 5246
rect 170 5104 176 5156
rect 228 5144 234 5156
rect 2028 5144 2034 5156
rect 228 5116 2034 5144
rect 228 5104 234 5116
rect 2028 5104 2034 5116
rect 2086 5104 2092 5156
rect 314 5014 320 5066
rect 372 5054 378 5066
rect 2100 5054 2106 5066
rect 372 5026 2106 5054
rect 372 5014 378 5026
rect 2100 5014 2106 5026
rect 2158 5014 2164 5066
rect 314 4761 320 4813
rect 372 4761 378 4813
rect -24 4363 96 4391
rect 242 4233 248 4285
rect 300 4233 306 4285
rect -24 3835 96 3863
rect 170 3705 176 3757
rect 228 3705 234 3757
rect -24 3307 96 3335
rect 98 3177 104 3229
rect 156 3177 162 3229
rect -24 2779 96 2807
rect 602 2121 608 2173
rect 660 2121 666 2173
rect -24 1723 96 1751
rect 530 1593 536 1645
rect 588 1593 594 1645
rect -24 1195 96 1223
rect 458 1065 464 1117
rect 516 1065 522 1117
rect -24 667 96 695
rect 386 537 392 589
rect 444 537 450 589
rect -24 139 96 167
<< via1 >>
rect 133 10159 185 10168
rect 133 10125 142 10159
rect 142 10125 176 10159
rect 176 10125 185 10159
rect 133 10116 185 10125
rect 1545 10159 1597 10168
rect 1545 10125 1554 10159
rect 1554 10125 1588 10159
rect 1588 10125 1597 10159
rect 1545 10116 1597 10125
rect 1933 10159 1985 10168
rect 1933 10125 1942 10159
rect 1942 10125 1976 10159
rect 1976 10125 1985 10159
rect 1933 10116 1985 10125
rect 3345 10159 3397 10168
rect 3345 10125 3354 10159
rect 3354 10125 3388 10159
rect 3388 10125 3397 10159
rect 3345 10116 3397 10125
rect 1847 10037 1899 10089
rect 133 10012 185 10021
rect 133 9978 142 10012
rect 142 9978 176 10012
rect 176 9978 185 10012
rect 133 9969 185 9978
rect 1545 10012 1597 10021
rect 1545 9978 1554 10012
rect 1554 9978 1588 10012
rect 1588 9978 1597 10012
rect 1545 9969 1597 9978
rect 1933 10012 1985 10021
rect 1933 9978 1942 10012
rect 1942 9978 1976 10012
rect 1976 9978 1985 10012
rect 1933 9969 1985 9978
rect 3345 10012 3397 10021
rect 3345 9978 3354 10012
rect 3354 9978 3388 10012
rect 3388 9978 3397 10012
rect 3345 9969 3397 9978
rect 1372 9901 1424 9953
rect 2106 9901 2158 9953
rect 133 9631 185 9640
rect 133 9597 142 9631
rect 142 9597 176 9631
rect 176 9597 185 9631
rect 133 9588 185 9597
rect 1545 9631 1597 9640
rect 1545 9597 1554 9631
rect 1554 9597 1588 9631
rect 1588 9597 1597 9631
rect 1545 9588 1597 9597
rect 1933 9631 1985 9640
rect 1933 9597 1942 9631
rect 1942 9597 1976 9631
rect 1976 9597 1985 9631
rect 1933 9588 1985 9597
rect 3345 9631 3397 9640
rect 3345 9597 3354 9631
rect 3354 9597 3388 9631
rect 3388 9597 3397 9631
rect 3345 9588 3397 9597
rect 1847 9509 1899 9561
rect 133 9484 185 9493
rect 133 9450 142 9484
rect 142 9450 176 9484
rect 176 9450 185 9484
rect 133 9441 185 9450
rect 1545 9484 1597 9493
rect 1545 9450 1554 9484
rect 1554 9450 1588 9484
rect 1588 9450 1597 9484
rect 1545 9441 1597 9450
rect 1933 9484 1985 9493
rect 1933 9450 1942 9484
rect 1942 9450 1976 9484
rect 1976 9450 1985 9484
rect 1933 9441 1985 9450
rect 3345 9484 3397 9493
rect 3345 9450 3354 9484
rect 3354 9450 3388 9484
rect 3388 9450 3397 9484
rect 3345 9441 3397 9450
rect 1444 9373 1496 9425
rect 2034 9373 2086 9425
rect 133 9103 185 9112
rect 133 9069 142 9103
rect 142 9069 176 9103
rect 176 9069 185 9103
rect 133 9060 185 9069
rect 1545 9103 1597 9112
rect 1545 9069 1554 9103
rect 1554 9069 1588 9103
rect 1588 9069 1597 9103
rect 1545 9060 1597 9069
rect 1933 9103 1985 9112
rect 1933 9069 1942 9103
rect 1942 9069 1976 9103
rect 1976 9069 1985 9103
rect 1933 9060 1985 9069
rect 3345 9103 3397 9112
rect 3345 9069 3354 9103
rect 3354 9069 3388 9103
rect 3388 9069 3397 9103
rect 3345 9060 3397 9069
rect 1775 8981 1827 9033
rect 133 8956 185 8965
rect 133 8922 142 8956
rect 142 8922 176 8956
rect 176 8922 185 8956
rect 133 8913 185 8922
rect 1545 8956 1597 8965
rect 1545 8922 1554 8956
rect 1554 8922 1588 8956
rect 1588 8922 1597 8956
rect 1545 8913 1597 8922
rect 1933 8956 1985 8965
rect 1933 8922 1942 8956
rect 1942 8922 1976 8956
rect 1976 8922 1985 8956
rect 1933 8913 1985 8922
rect 3345 8956 3397 8965
rect 3345 8922 3354 8956
rect 3354 8922 3388 8956
rect 3388 8922 3397 8956
rect 3345 8913 3397 8922
rect 1372 8845 1424 8897
rect 2106 8845 2158 8897
rect 133 8575 185 8584
rect 133 8541 142 8575
rect 142 8541 176 8575
rect 176 8541 185 8575
rect 133 8532 185 8541
rect 1545 8575 1597 8584
rect 1545 8541 1554 8575
rect 1554 8541 1588 8575
rect 1588 8541 1597 8575
rect 1545 8532 1597 8541
rect 1933 8575 1985 8584
rect 1933 8541 1942 8575
rect 1942 8541 1976 8575
rect 1976 8541 1985 8575
rect 1933 8532 1985 8541
rect 3345 8575 3397 8584
rect 3345 8541 3354 8575
rect 3354 8541 3388 8575
rect 3388 8541 3397 8575
rect 3345 8532 3397 8541
rect 1775 8453 1827 8505
rect 133 8428 185 8437
rect 133 8394 142 8428
rect 142 8394 176 8428
rect 176 8394 185 8428
rect 133 8385 185 8394
rect 1545 8428 1597 8437
rect 1545 8394 1554 8428
rect 1554 8394 1588 8428
rect 1588 8394 1597 8428
rect 1545 8385 1597 8394
rect 1933 8428 1985 8437
rect 1933 8394 1942 8428
rect 1942 8394 1976 8428
rect 1976 8394 1985 8428
rect 1933 8385 1985 8394
rect 3345 8428 3397 8437
rect 3345 8394 3354 8428
rect 3354 8394 3388 8428
rect 3388 8394 3397 8428
rect 3345 8385 3397 8394
rect 1444 8317 1496 8369
rect 2034 8317 2086 8369
rect 133 8047 185 8056
rect 133 8013 142 8047
rect 142 8013 176 8047
rect 176 8013 185 8047
rect 133 8004 185 8013
rect 1545 8047 1597 8056
rect 1545 8013 1554 8047
rect 1554 8013 1588 8047
rect 1588 8013 1597 8047
rect 1545 8004 1597 8013
rect 1933 8047 1985 8056
rect 1933 8013 1942 8047
rect 1942 8013 1976 8047
rect 1976 8013 1985 8047
rect 1933 8004 1985 8013
rect 3345 8047 3397 8056
rect 3345 8013 3354 8047
rect 3354 8013 3388 8047
rect 3388 8013 3397 8047
rect 3345 8004 3397 8013
rect 1703 7925 1755 7977
rect 133 7900 185 7909
rect 133 7866 142 7900
rect 142 7866 176 7900
rect 176 7866 185 7900
rect 133 7857 185 7866
rect 1545 7900 1597 7909
rect 1545 7866 1554 7900
rect 1554 7866 1588 7900
rect 1588 7866 1597 7900
rect 1545 7857 1597 7866
rect 1933 7900 1985 7909
rect 1933 7866 1942 7900
rect 1942 7866 1976 7900
rect 1976 7866 1985 7900
rect 1933 7857 1985 7866
rect 3345 7900 3397 7909
rect 3345 7866 3354 7900
rect 3354 7866 3388 7900
rect 3388 7866 3397 7900
rect 3345 7857 3397 7866
rect 1372 7789 1424 7841
rect 2106 7789 2158 7841
rect 133 7519 185 7528
rect 133 7485 142 7519
rect 142 7485 176 7519
rect 176 7485 185 7519
rect 133 7476 185 7485
rect 1545 7519 1597 7528
rect 1545 7485 1554 7519
rect 1554 7485 1588 7519
rect 1588 7485 1597 7519
rect 1545 7476 1597 7485
rect 1933 7519 1985 7528
rect 1933 7485 1942 7519
rect 1942 7485 1976 7519
rect 1976 7485 1985 7519
rect 1933 7476 1985 7485
rect 3345 7519 3397 7528
rect 3345 7485 3354 7519
rect 3354 7485 3388 7519
rect 3388 7485 3397 7519
rect 3345 7476 3397 7485
rect 1703 7397 1755 7449
rect 133 7372 185 7381
rect 133 7338 142 7372
rect 142 7338 176 7372
rect 176 7338 185 7372
rect 133 7329 185 7338
rect 1545 7372 1597 7381
rect 1545 7338 1554 7372
rect 1554 7338 1588 7372
rect 1588 7338 1597 7372
rect 1545 7329 1597 7338
rect 1933 7372 1985 7381
rect 1933 7338 1942 7372
rect 1942 7338 1976 7372
rect 1976 7338 1985 7372
rect 1933 7329 1985 7338
rect 3345 7372 3397 7381
rect 3345 7338 3354 7372
rect 3354 7338 3388 7372
rect 3388 7338 3397 7372
rect 3345 7329 3397 7338
rect 1444 7261 1496 7313
rect 2034 7261 2086 7313
rect 133 6991 185 7000
rect 133 6957 142 6991
rect 142 6957 176 6991
rect 176 6957 185 6991
rect 133 6948 185 6957
rect 1545 6991 1597 7000
rect 1545 6957 1554 6991
rect 1554 6957 1588 6991
rect 1588 6957 1597 6991
rect 1545 6948 1597 6957
rect 1933 6991 1985 7000
rect 1933 6957 1942 6991
rect 1942 6957 1976 6991
rect 1976 6957 1985 6991
rect 1933 6948 1985 6957
rect 3345 6991 3397 7000
rect 3345 6957 3354 6991
rect 3354 6957 3388 6991
rect 3388 6957 3397 6991
rect 3345 6948 3397 6957
rect 1631 6869 1683 6921
rect 133 6844 185 6853
rect 133 6810 142 6844
rect 142 6810 176 6844
rect 176 6810 185 6844
rect 133 6801 185 6810
rect 1545 6844 1597 6853
rect 1545 6810 1554 6844
rect 1554 6810 1588 6844
rect 1588 6810 1597 6844
rect 1545 6801 1597 6810
rect 1933 6844 1985 6853
rect 1933 6810 1942 6844
rect 1942 6810 1976 6844
rect 1976 6810 1985 6844
rect 1933 6801 1985 6810
rect 3345 6844 3397 6853
rect 3345 6810 3354 6844
rect 3354 6810 3388 6844
rect 3388 6810 3397 6844
rect 3345 6801 3397 6810
rect 1372 6733 1424 6785
rect 2106 6733 2158 6785
rect 133 6463 185 6472
rect 133 6429 142 6463
rect 142 6429 176 6463
rect 176 6429 185 6463
rect 133 6420 185 6429
rect 1545 6463 1597 6472
rect 1545 6429 1554 6463
rect 1554 6429 1588 6463
rect 1588 6429 1597 6463
rect 1545 6420 1597 6429
rect 1933 6463 1985 6472
rect 1933 6429 1942 6463
rect 1942 6429 1976 6463
rect 1976 6429 1985 6463
rect 1933 6420 1985 6429
rect 3345 6463 3397 6472
rect 3345 6429 3354 6463
rect 3354 6429 3388 6463
rect 3388 6429 3397 6463
rect 3345 6420 3397 6429
rect 1631 6341 1683 6393
rect 133 6316 185 6325
rect 133 6282 142 6316
rect 142 6282 176 6316
rect 176 6282 185 6316
rect 133 6273 185 6282
rect 1545 6316 1597 6325
rect 1545 6282 1554 6316
rect 1554 6282 1588 6316
rect 1588 6282 1597 6316
rect 1545 6273 1597 6282
rect 1933 6316 1985 6325
rect 1933 6282 1942 6316
rect 1942 6282 1976 6316
rect 1976 6282 1985 6316
rect 1933 6273 1985 6282
rect 3345 6316 3397 6325
rect 3345 6282 3354 6316
rect 3354 6282 3388 6316
rect 3388 6282 3397 6316
rect 3345 6273 3397 6282
rect 1444 6205 1496 6257
rect 2034 6205 2086 6257
rect 133 5824 185 5876
rect 2215 5824 2267 5876
rect 3345 5824 3397 5876
rect 3 5734 55 5786
rect 1545 5734 1597 5786
rect 1933 5734 1985 5786
rect 248 5644 300 5696
rect 1372 5644 1424 5696
rect 104 5554 156 5606
rect 1444 5554 1496 5606
rect 392 5464 444 5516
rect 1631 5464 1683 5516
rect 464 5374 516 5426
rect 1703 5374 1755 5426
rect 536 5284 588 5336
rect 1775 5284 1827 5336
rect 608 5194 660 5246
rect 1847 5194 1899 5246
rect 176 5104 228 5156
rect 2034 5104 2086 5156
rect 320 5014 372 5066
rect 2106 5014 2158 5066
rect 320 4761 372 4813
rect 248 4233 300 4285
rect 176 3705 228 3757
rect 104 3177 156 3229
rect 608 2121 660 2173
rect 536 1593 588 1645
rect 464 1065 516 1117
rect 392 537 444 589
<< metal2 >>
rect 127 10168 191 10422
rect 127 10116 133 10168
rect 185 10116 191 10168
rect 127 10021 191 10116
rect 127 9969 133 10021
rect 185 9969 191 10021
rect 127 9640 191 9969
rect 1539 10168 1603 10422
rect 1539 10116 1545 10168
rect 1597 10116 1603 10168
rect 1539 10021 1603 10116
rect 1927 10168 1991 10422
rect 1927 10116 1933 10168
rect 1985 10116 1991 10168
rect 1847 10089 1899 10095
rect 1847 10031 1899 10037
rect 1539 9969 1545 10021
rect 1597 9969 1603 10021
rect 1372 9953 1424 9959
rect 1372 9895 1424 9901
rect 127 9588 133 9640
rect 185 9588 191 9640
rect 127 9493 191 9588
rect 127 9441 133 9493
rect 185 9441 191 9493
rect 127 9112 191 9441
rect 127 9060 133 9112
rect 185 9060 191 9112
rect 127 8965 191 9060
rect 127 8913 133 8965
rect 185 8913 191 8965
rect 127 8584 191 8913
rect 1384 8903 1412 9895
rect 1539 9640 1603 9969
rect 1539 9588 1545 9640
rect 1597 9588 1603 9640
rect 1539 9493 1603 9588
rect 1859 9567 1887 10031
rect 1927 10021 1991 10116
rect 1927 9969 1933 10021
rect 1985 9969 1991 10021
rect 1927 9640 1991 9969
rect 3339 10168 3403 10422
rect 3339 10116 3345 10168
rect 3397 10116 3403 10168
rect 3339 10021 3403 10116
rect 3339 9969 3345 10021
rect 3397 9969 3403 10021
rect 2106 9953 2158 9959
rect 2106 9895 2158 9901
rect 1927 9588 1933 9640
rect 1985 9588 1991 9640
rect 1847 9561 1899 9567
rect 1847 9503 1899 9509
rect 1539 9441 1545 9493
rect 1597 9441 1603 9493
rect 1444 9425 1496 9431
rect 1444 9367 1496 9373
rect 1372 8897 1424 8903
rect 1372 8839 1424 8845
rect 127 8532 133 8584
rect 185 8532 191 8584
rect 127 8437 191 8532
rect 127 8385 133 8437
rect 185 8385 191 8437
rect 127 8056 191 8385
rect 127 8004 133 8056
rect 185 8004 191 8056
rect 127 7909 191 8004
rect 127 7857 133 7909
rect 185 7857 191 7909
rect 127 7528 191 7857
rect 1384 7847 1412 8839
rect 1456 8375 1484 9367
rect 1539 9112 1603 9441
rect 1539 9060 1545 9112
rect 1597 9060 1603 9112
rect 1539 8965 1603 9060
rect 1775 9033 1827 9039
rect 1775 8975 1827 8981
rect 1539 8913 1545 8965
rect 1597 8913 1603 8965
rect 1539 8584 1603 8913
rect 1539 8532 1545 8584
rect 1597 8532 1603 8584
rect 1539 8437 1603 8532
rect 1787 8511 1815 8975
rect 1775 8505 1827 8511
rect 1775 8447 1827 8453
rect 1539 8385 1545 8437
rect 1597 8385 1603 8437
rect 1444 8369 1496 8375
rect 1444 8311 1496 8317
rect 1372 7841 1424 7847
rect 1372 7783 1424 7789
rect 127 7476 133 7528
rect 185 7476 191 7528
rect 127 7381 191 7476
rect 127 7329 133 7381
rect 185 7329 191 7381
rect 127 7000 191 7329
rect 127 6948 133 7000
rect 185 6948 191 7000
rect 127 6853 191 6948
rect 127 6801 133 6853
rect 185 6801 191 6853
rect 127 6472 191 6801
rect 1384 6791 1412 7783
rect 1456 7319 1484 8311
rect 1539 8056 1603 8385
rect 1539 8004 1545 8056
rect 1597 8004 1603 8056
rect 1539 7909 1603 8004
rect 1703 7977 1755 7983
rect 1703 7919 1755 7925
rect 1539 7857 1545 7909
rect 1597 7857 1603 7909
rect 1539 7528 1603 7857
rect 1539 7476 1545 7528
rect 1597 7476 1603 7528
rect 1539 7381 1603 7476
rect 1715 7455 1743 7919
rect 1703 7449 1755 7455
rect 1703 7391 1755 7397
rect 1539 7329 1545 7381
rect 1597 7329 1603 7381
rect 1444 7313 1496 7319
rect 1444 7255 1496 7261
rect 1372 6785 1424 6791
rect 1372 6727 1424 6733
rect 127 6420 133 6472
rect 185 6420 191 6472
rect 127 6325 191 6420
rect 127 6273 133 6325
rect 185 6273 191 6325
rect 127 5876 191 6273
rect 127 5824 133 5876
rect 185 5824 191 5876
rect 127 5818 191 5824
rect -3 5786 61 5792
rect -3 5734 3 5786
rect 55 5734 61 5786
rect -3 4840 61 5734
rect 1384 5702 1412 6727
rect 1456 6263 1484 7255
rect 1539 7000 1603 7329
rect 1539 6948 1545 7000
rect 1597 6948 1603 7000
rect 1539 6853 1603 6948
rect 1631 6921 1683 6927
rect 1631 6863 1683 6869
rect 1539 6801 1545 6853
rect 1597 6801 1603 6853
rect 1539 6472 1603 6801
rect 1539 6420 1545 6472
rect 1597 6420 1603 6472
rect 1539 6325 1603 6420
rect 1643 6399 1671 6863
rect 1631 6393 1683 6399
rect 1631 6335 1683 6341
rect 1539 6273 1545 6325
rect 1597 6273 1603 6325
rect 1444 6257 1496 6263
rect 1444 6199 1496 6205
rect 248 5696 300 5702
rect 248 5638 300 5644
rect 1372 5696 1424 5702
rect 1372 5638 1424 5644
rect 104 5606 156 5612
rect 104 5548 156 5554
rect 116 3235 144 5548
rect 176 5156 228 5162
rect 176 5098 228 5104
rect 188 3763 216 5098
rect 260 4291 288 5638
rect 1456 5612 1484 6199
rect 1539 5786 1603 6273
rect 1539 5734 1545 5786
rect 1597 5734 1603 5786
rect 1539 5728 1603 5734
rect 1444 5606 1496 5612
rect 1444 5548 1496 5554
rect 1643 5522 1671 6335
rect 392 5516 444 5522
rect 392 5458 444 5464
rect 1631 5516 1683 5522
rect 1631 5458 1683 5464
rect 320 5066 372 5072
rect 320 5008 372 5014
rect 332 4819 360 5008
rect 320 4813 372 4819
rect 320 4755 372 4761
rect 248 4285 300 4291
rect 248 4227 300 4233
rect 176 3757 228 3763
rect 176 3699 228 3705
rect 104 3229 156 3235
rect 104 3171 156 3177
rect -3 2200 61 2740
rect 404 595 432 5458
rect 1715 5432 1743 7391
rect 464 5426 516 5432
rect 464 5368 516 5374
rect 1703 5426 1755 5432
rect 1703 5368 1755 5374
rect 476 1123 504 5368
rect 1787 5342 1815 8447
rect 536 5336 588 5342
rect 536 5278 588 5284
rect 1775 5336 1827 5342
rect 1775 5278 1827 5284
rect 548 1651 576 5278
rect 1859 5252 1887 9503
rect 1927 9493 1991 9588
rect 1927 9441 1933 9493
rect 1985 9441 1991 9493
rect 1927 9112 1991 9441
rect 2034 9425 2086 9431
rect 2034 9367 2086 9373
rect 1927 9060 1933 9112
rect 1985 9060 1991 9112
rect 1927 8965 1991 9060
rect 1927 8913 1933 8965
rect 1985 8913 1991 8965
rect 1927 8584 1991 8913
rect 1927 8532 1933 8584
rect 1985 8532 1991 8584
rect 1927 8437 1991 8532
rect 1927 8385 1933 8437
rect 1985 8385 1991 8437
rect 1927 8056 1991 8385
rect 2046 8375 2074 9367
rect 2118 8903 2146 9895
rect 3339 9640 3403 9969
rect 3339 9588 3345 9640
rect 3397 9588 3403 9640
rect 3339 9493 3403 9588
rect 3339 9441 3345 9493
rect 3397 9441 3403 9493
rect 3339 9112 3403 9441
rect 3339 9060 3345 9112
rect 3397 9060 3403 9112
rect 3339 8965 3403 9060
rect 3339 8913 3345 8965
rect 3397 8913 3403 8965
rect 2106 8897 2158 8903
rect 2106 8839 2158 8845
rect 2034 8369 2086 8375
rect 2034 8311 2086 8317
rect 1927 8004 1933 8056
rect 1985 8004 1991 8056
rect 1927 7909 1991 8004
rect 1927 7857 1933 7909
rect 1985 7857 1991 7909
rect 1927 7528 1991 7857
rect 1927 7476 1933 7528
rect 1985 7476 1991 7528
rect 1927 7381 1991 7476
rect 1927 7329 1933 7381
rect 1985 7329 1991 7381
rect 1927 7000 1991 7329
rect 2046 7319 2074 8311
rect 2118 7847 2146 8839
rect 3339 8584 3403 8913
rect 3339 8532 3345 8584
rect 3397 8532 3403 8584
rect 3339 8437 3403 8532
rect 3339 8385 3345 8437
rect 3397 8385 3403 8437
rect 3339 8056 3403 8385
rect 3339 8004 3345 8056
rect 3397 8004 3403 8056
rect 3339 7909 3403 8004
rect 3339 7857 3345 7909
rect 3397 7857 3403 7909
rect 2106 7841 2158 7847
rect 2106 7783 2158 7789
rect 2034 7313 2086 7319
rect 2034 7255 2086 7261
rect 1927 6948 1933 7000
rect 1985 6948 1991 7000
rect 1927 6853 1991 6948
rect 1927 6801 1933 6853
rect 1985 6801 1991 6853
rect 1927 6472 1991 6801
rect 1927 6420 1933 6472
rect 1985 6420 1991 6472
rect 1927 6325 1991 6420
rect 1927 6273 1933 6325
rect 1985 6273 1991 6325
rect 1927 5786 1991 6273
rect 2046 6263 2074 7255
rect 2118 6791 2146 7783
rect 3339 7528 3403 7857
rect 3339 7476 3345 7528
rect 3397 7476 3403 7528
rect 3339 7381 3403 7476
rect 3339 7329 3345 7381
rect 3397 7329 3403 7381
rect 3339 7000 3403 7329
rect 3339 6948 3345 7000
rect 3397 6948 3403 7000
rect 3339 6853 3403 6948
rect 3339 6801 3345 6853
rect 3397 6801 3403 6853
rect 2106 6785 2158 6791
rect 2106 6727 2158 6733
rect 2034 6257 2086 6263
rect 2034 6199 2086 6205
rect 1927 5734 1933 5786
rect 1985 5734 1991 5786
rect 1927 5728 1991 5734
rect 608 5246 660 5252
rect 608 5188 660 5194
rect 1847 5246 1899 5252
rect 1847 5188 1899 5194
rect 620 2179 648 5188
rect 2046 5162 2074 6199
rect 2034 5156 2086 5162
rect 2034 5098 2086 5104
rect 2118 5072 2146 6727
rect 3339 6472 3403 6801
rect 3339 6420 3345 6472
rect 3397 6420 3403 6472
rect 3339 6325 3403 6420
rect 3339 6273 3345 6325
rect 3397 6273 3403 6325
rect 2209 5876 2273 5882
rect 2209 5824 2215 5876
rect 2267 5824 2273 5876
rect 2106 5066 2158 5072
rect 2106 5008 2158 5014
rect 2209 4840 2273 5824
rect 3339 5876 3403 6273
rect 3339 5824 3345 5876
rect 3397 5824 3403 5876
rect 3339 5818 3403 5824
rect 2209 2200 2273 2740
rect 608 2173 660 2179
rect 608 2115 660 2121
rect 536 1645 588 1651
rect 536 1587 588 1593
rect 464 1117 516 1123
rect 464 1059 516 1065
rect 392 589 444 595
rect 392 531 444 537
use predec2to4  xph
timestamp 1797387725
transform 1 0 100 0 1 94
box -124 -94 2194 2206
use predec2to4  xpl
timestamp 1797387725
transform 1 0 100 0 1 2734
box -124 -94 2194 2206
use row_driver  xrowA0
timestamp 1797387725
transform -1 0 1500 0 1 6104
box -124 -40 1394 568
use row_driver  xrowA1
timestamp 1797387725
transform -1 0 1500 0 1 6632
box -124 -40 1394 568
use row_driver  xrowA2
timestamp 1797387725
transform -1 0 1500 0 1 7160
box -124 -40 1394 568
use row_driver  xrowA3
timestamp 1797387725
transform -1 0 1500 0 1 7688
box -124 -40 1394 568
use row_driver  xrowA4
timestamp 1797387725
transform -1 0 1500 0 1 8216
box -124 -40 1394 568
use row_driver  xrowA5
timestamp 1797387725
transform -1 0 1500 0 1 8744
box -124 -40 1394 568
use row_driver  xrowA6
timestamp 1797387725
transform -1 0 1500 0 1 9272
box -124 -40 1394 568
use row_driver  xrowA7
timestamp 1797387725
transform -1 0 1500 0 1 9800
box -124 -40 1394 568
use row_driver  xrowB0
timestamp 1797387725
transform 1 0 2030 0 1 6104
box -124 -40 1394 568
use row_driver  xrowB1
timestamp 1797387725
transform 1 0 2030 0 1 6632
box -124 -40 1394 568
use row_driver  xrowB2
timestamp 1797387725
transform 1 0 2030 0 1 7160
box -124 -40 1394 568
use row_driver  xrowB3
timestamp 1797387725
transform 1 0 2030 0 1 7688
box -124 -40 1394 568
use row_driver  xrowB4
timestamp 1797387725
transform 1 0 2030 0 1 8216
box -124 -40 1394 568
use row_driver  xrowB5
timestamp 1797387725
transform 1 0 2030 0 1 8744
box -124 -40 1394 568
use row_driver  xrowB6
timestamp 1797387725
transform 1 0 2030 0 1 9272
box -124 -40 1394 568
use row_driver  xrowB7
timestamp 1797387725
transform 1 0 2030 0 1 9800
box -124 -40 1394 568
<< labels >>
rlabel metal1 -24 3307 96 3335 0 A0
port 1 nsew
rlabel metal1 -24 2779 96 2807 0 A1
port 2 nsew
rlabel metal1 -24 667 96 695 0 A2
port 3 nsew
rlabel metal1 -24 139 96 167 0 A3
port 4 nsew
rlabel metal1 -24 4363 96 4391 0 AB0
port 5 nsew
rlabel metal1 -24 3835 96 3863 0 AB1
port 6 nsew
rlabel metal1 -24 1723 96 1751 0 AB2
port 7 nsew
rlabel metal1 -24 1195 96 1223 0 AB3
port 8 nsew
rlabel metal1 3434 6222 3574 6250 0 WL0
port 9 nsew
rlabel metal1 3434 6486 3574 6514 0 WL1
port 10 nsew
rlabel metal1 3434 6750 3574 6778 0 WL2
port 11 nsew
rlabel metal1 3434 7014 3574 7042 0 WL3
port 12 nsew
rlabel metal1 3434 7278 3574 7306 0 WL4
port 13 nsew
rlabel metal1 3434 7542 3574 7570 0 WL5
port 14 nsew
rlabel metal1 3434 7806 3574 7834 0 WL6
port 15 nsew
rlabel metal1 3434 8070 3574 8098 0 WL7
port 16 nsew
rlabel metal1 3434 8334 3574 8362 0 WL8
port 17 nsew
rlabel metal1 3434 8598 3574 8626 0 WL9
port 18 nsew
rlabel metal1 3434 8862 3574 8890 0 WL10
port 19 nsew
rlabel metal1 3434 9126 3574 9154 0 WL11
port 20 nsew
rlabel metal1 3434 9390 3574 9418 0 WL12
port 21 nsew
rlabel metal1 3434 9654 3574 9682 0 WL13
port 22 nsew
rlabel metal1 3434 9918 3574 9946 0 WL14
port 23 nsew
rlabel metal1 3434 10182 3574 10210 0 WL15
port 24 nsew
rlabel metal2 1539 10362 1603 10422 0 VDD
port 25 nsew
rlabel metal2 3339 10362 3403 10422 0 VSS
port 26 nsew
<< end >>
