magic
tech sky130A
magscale 1 2
timestamp 1797405780
<< checkpaint >>
rect -1286 3252 2146 3292
rect -1296 -1226 2156 3252
rect -1286 -1260 2146 -1226
<< nwell >>
rect -36 758 896 1992
<< pwell >>
rect -36 34 896 740
<< pmoslvt >>
rect 166 1736 766 1806
rect 166 1600 766 1670
rect 166 1464 766 1534
rect 166 1328 766 1398
rect 166 1080 566 1150
rect 166 944 566 1014
<< nmoslvt >>
rect 166 524 566 554
rect 166 428 566 458
rect 166 220 466 250
<< ndiff >>
rect 166 604 566 616
rect 166 570 178 604
rect 554 570 566 604
rect 166 554 566 570
rect 166 508 566 524
rect 166 474 178 508
rect 554 474 566 508
rect 166 458 566 474
rect 166 412 566 428
rect 166 378 178 412
rect 554 378 566 412
rect 166 366 566 378
rect 166 300 466 312
rect 166 266 178 300
rect 454 266 466 300
rect 166 250 466 266
rect 166 204 466 220
rect 166 170 178 204
rect 454 170 466 204
rect 166 158 466 170
<< pdiff >>
rect 166 1856 766 1868
rect 166 1822 178 1856
rect 754 1822 766 1856
rect 166 1806 766 1822
rect 166 1720 766 1736
rect 166 1686 178 1720
rect 754 1686 766 1720
rect 166 1670 766 1686
rect 166 1584 766 1600
rect 166 1550 178 1584
rect 754 1550 766 1584
rect 166 1534 766 1550
rect 166 1448 766 1464
rect 166 1414 178 1448
rect 754 1414 766 1448
rect 166 1398 766 1414
rect 166 1312 766 1328
rect 166 1278 178 1312
rect 754 1278 766 1312
rect 166 1266 766 1278
rect 166 1200 566 1212
rect 166 1166 178 1200
rect 554 1166 566 1200
rect 166 1150 566 1166
rect 166 1064 566 1080
rect 166 1030 178 1064
rect 554 1030 566 1064
rect 166 1014 566 1030
rect 166 928 566 944
rect 166 894 178 928
rect 554 894 566 928
rect 166 882 566 894
<< ndiffc >>
rect 178 570 554 604
rect 178 474 554 508
rect 178 378 554 412
rect 178 266 454 300
rect 178 170 454 204
<< pdiffc >>
rect 178 1822 754 1856
rect 178 1686 754 1720
rect 178 1550 754 1584
rect 178 1414 754 1448
rect 178 1278 754 1312
rect 178 1166 554 1200
rect 178 1030 554 1064
rect 178 894 554 928
<< psubdiff >>
rect 0 670 84 704
rect 776 670 860 704
rect 0 620 34 670
rect 826 620 860 670
rect 0 104 34 154
rect 826 104 860 154
rect 0 70 84 104
rect 776 70 860 104
<< nsubdiff >>
rect 0 1922 84 1956
rect 776 1922 860 1956
rect 0 1872 34 1922
rect 826 1872 860 1922
rect 0 828 34 878
rect 826 828 860 878
rect 0 794 84 828
rect 776 794 860 828
<< psubdiffcont >>
rect 84 670 776 704
rect 0 154 34 620
rect 826 154 860 620
rect 84 70 776 104
<< nsubdiffcont >>
rect 84 1922 776 1956
rect 0 878 34 1872
rect 826 878 860 1872
rect 84 794 776 828
<< poly >>
rect 85 1804 166 1806
rect 67 1788 166 1804
rect 67 1754 83 1788
rect 117 1754 166 1788
rect 67 1738 166 1754
rect 85 1736 166 1738
rect 766 1736 792 1806
rect 85 1670 115 1736
rect 85 1600 166 1670
rect 766 1600 792 1670
rect 85 1534 115 1600
rect 85 1464 166 1534
rect 766 1464 792 1534
rect 85 1398 115 1464
rect 85 1328 166 1398
rect 766 1328 792 1398
rect 140 1080 166 1150
rect 566 1080 655 1150
rect 625 1014 655 1080
rect 140 944 166 1014
rect 566 1012 655 1014
rect 566 996 673 1012
rect 566 962 623 996
rect 657 962 673 996
rect 566 946 673 962
rect 566 944 655 946
rect 85 524 166 554
rect 566 524 592 554
rect 85 476 115 524
rect 67 460 133 476
rect 67 426 83 460
rect 117 458 133 460
rect 117 428 166 458
rect 566 428 592 458
rect 117 426 133 428
rect 67 410 133 426
rect 607 252 673 268
rect 607 250 623 252
rect 140 220 166 250
rect 466 220 623 250
rect 607 218 623 220
rect 657 218 673 252
rect 607 202 673 218
<< polycont >>
rect 83 1754 117 1788
rect 623 962 657 996
rect 83 426 117 460
rect 623 218 657 252
<< locali >>
rect 0 1922 84 1956
rect 776 1922 860 1956
rect 0 1872 34 1922
rect 826 1872 860 1922
rect 162 1822 178 1856
rect 754 1822 770 1856
rect 83 1788 117 1804
rect 83 1738 117 1754
rect 162 1686 178 1720
rect 754 1686 770 1720
rect 162 1550 178 1584
rect 754 1550 770 1584
rect 162 1414 178 1448
rect 754 1414 770 1448
rect 162 1278 178 1312
rect 754 1278 770 1312
rect 162 1166 178 1200
rect 554 1166 570 1200
rect 162 1030 178 1064
rect 554 1030 570 1064
rect 623 996 657 1012
rect 623 946 657 962
rect 162 894 178 928
rect 554 894 570 928
rect 0 828 34 878
rect 826 828 860 878
rect 0 794 84 828
rect 776 794 860 828
rect 0 670 84 704
rect 776 670 860 704
rect 0 620 34 670
rect 826 620 860 670
rect 162 570 178 604
rect 554 570 570 604
rect 83 460 117 476
rect 162 474 178 508
rect 554 474 570 508
rect 83 410 117 426
rect 162 378 178 412
rect 554 378 570 412
rect 162 266 178 300
rect 454 266 470 300
rect 623 252 657 268
rect 162 170 178 204
rect 454 170 470 204
rect 623 202 657 218
rect 0 104 34 154
rect 826 104 860 154
rect 0 70 84 104
rect 776 70 860 104
<< viali >>
rect 89 1922 123 1956
rect 161 1922 195 1956
rect 233 1922 267 1956
rect 305 1922 339 1956
rect 377 1922 411 1956
rect 449 1922 483 1956
rect 521 1922 555 1956
rect 593 1922 627 1956
rect 665 1922 699 1956
rect 737 1922 771 1956
rect 194 1822 228 1856
rect 266 1822 300 1856
rect 338 1822 372 1856
rect 410 1822 444 1856
rect 482 1822 516 1856
rect 554 1822 588 1856
rect 626 1822 660 1856
rect 698 1822 732 1856
rect 83 1754 117 1788
rect 194 1686 228 1720
rect 266 1686 300 1720
rect 338 1686 372 1720
rect 410 1686 444 1720
rect 482 1686 516 1720
rect 554 1686 588 1720
rect 626 1686 660 1720
rect 698 1686 732 1720
rect 194 1550 228 1584
rect 266 1550 300 1584
rect 338 1550 372 1584
rect 410 1550 444 1584
rect 482 1550 516 1584
rect 554 1550 588 1584
rect 626 1550 660 1584
rect 698 1550 732 1584
rect 194 1414 228 1448
rect 266 1414 300 1448
rect 338 1414 372 1448
rect 410 1414 444 1448
rect 482 1414 516 1448
rect 554 1414 588 1448
rect 626 1414 660 1448
rect 698 1414 732 1448
rect 194 1278 228 1312
rect 266 1278 300 1312
rect 338 1278 372 1312
rect 410 1278 444 1312
rect 482 1278 516 1312
rect 554 1278 588 1312
rect 626 1278 660 1312
rect 698 1278 732 1312
rect 195 1166 229 1200
rect 267 1166 301 1200
rect 339 1166 373 1200
rect 411 1166 445 1200
rect 483 1166 517 1200
rect 202 1030 236 1064
rect 274 1030 308 1064
rect 346 1030 380 1064
rect 418 1030 452 1064
rect 490 1030 524 1064
rect 623 962 657 996
rect 195 894 229 928
rect 267 894 301 928
rect 339 894 373 928
rect 411 894 445 928
rect 483 894 517 928
rect 212 570 246 604
rect 284 570 318 604
rect 356 570 390 604
rect 428 570 462 604
rect 500 570 534 604
rect 202 474 236 508
rect 274 474 308 508
rect 346 474 380 508
rect 418 474 452 508
rect 490 474 524 508
rect 83 426 117 460
rect 212 378 246 412
rect 284 378 318 412
rect 356 378 390 412
rect 428 378 462 412
rect 500 378 534 412
rect 181 266 215 300
rect 253 266 287 300
rect 325 266 359 300
rect 397 266 431 300
rect 623 218 657 252
rect 181 170 215 204
rect 253 170 287 204
rect 325 170 359 204
rect 397 170 431 204
rect 89 70 123 104
rect 161 70 195 104
rect 233 70 267 104
rect 305 70 339 104
rect 377 70 411 104
rect 449 70 483 104
rect 521 70 555 104
rect 593 70 627 104
rect 665 70 699 104
rect 737 70 771 104
<< metal1 >>
rect 208 1962 214 1965
rect 40 1956 214 1962
rect 266 1962 272 1965
rect 266 1956 820 1962
rect 40 1922 89 1956
rect 123 1922 161 1956
rect 195 1922 214 1956
rect 267 1922 305 1956
rect 339 1922 377 1956
rect 411 1922 449 1956
rect 483 1922 521 1956
rect 555 1922 593 1956
rect 627 1922 665 1956
rect 699 1922 737 1956
rect 771 1922 820 1956
rect 40 1916 214 1922
rect 208 1913 214 1916
rect 266 1916 820 1922
rect 266 1913 272 1916
rect 208 1862 214 1865
rect 180 1856 214 1862
rect 266 1862 272 1865
rect 266 1856 746 1862
rect 180 1822 194 1856
rect 300 1822 338 1856
rect 372 1822 410 1856
rect 444 1822 482 1856
rect 516 1822 554 1856
rect 588 1822 626 1856
rect 660 1822 698 1856
rect 732 1822 746 1856
rect 180 1816 214 1822
rect 208 1813 214 1816
rect 266 1816 746 1822
rect 266 1813 272 1816
rect 68 1745 74 1797
rect 126 1745 132 1797
rect 408 1726 414 1729
rect 180 1720 414 1726
rect 466 1726 472 1729
rect 466 1720 746 1726
rect 180 1686 194 1720
rect 228 1686 266 1720
rect 300 1686 338 1720
rect 372 1686 410 1720
rect 466 1686 482 1720
rect 516 1686 554 1720
rect 588 1686 626 1720
rect 660 1686 698 1720
rect 732 1686 746 1720
rect 180 1680 414 1686
rect 408 1677 414 1680
rect 466 1680 746 1686
rect 466 1677 472 1680
rect 208 1590 214 1593
rect 180 1584 214 1590
rect 266 1590 272 1593
rect 266 1584 746 1590
rect 180 1550 194 1584
rect 300 1550 338 1584
rect 372 1550 410 1584
rect 444 1550 482 1584
rect 516 1550 554 1584
rect 588 1550 626 1584
rect 660 1550 698 1584
rect 732 1550 746 1584
rect 180 1544 214 1550
rect 208 1541 214 1544
rect 266 1544 746 1550
rect 266 1541 272 1544
rect 408 1454 414 1457
rect 180 1448 414 1454
rect 466 1454 472 1457
rect 466 1448 746 1454
rect 180 1414 194 1448
rect 228 1414 266 1448
rect 300 1414 338 1448
rect 372 1414 410 1448
rect 466 1414 482 1448
rect 516 1414 554 1448
rect 588 1414 626 1448
rect 660 1414 698 1448
rect 732 1414 746 1448
rect 180 1408 414 1414
rect 408 1405 414 1408
rect 466 1408 746 1414
rect 466 1405 472 1408
rect 208 1318 214 1321
rect 180 1312 214 1318
rect 266 1318 272 1321
rect 266 1312 746 1318
rect 180 1278 194 1312
rect 300 1278 338 1312
rect 372 1278 410 1312
rect 444 1278 482 1312
rect 516 1278 554 1312
rect 588 1278 626 1312
rect 660 1278 698 1312
rect 732 1278 746 1312
rect 180 1272 214 1278
rect 208 1269 214 1272
rect 266 1272 746 1278
rect 266 1269 272 1272
rect 68 1157 74 1209
rect 126 1206 132 1209
rect 126 1200 546 1206
rect 126 1166 195 1200
rect 229 1166 267 1200
rect 301 1166 339 1200
rect 373 1166 411 1200
rect 445 1166 483 1200
rect 517 1166 546 1200
rect 126 1160 546 1166
rect 126 1157 132 1160
rect 208 1070 214 1073
rect 180 1064 214 1070
rect 266 1070 272 1073
rect 266 1064 546 1070
rect 180 1030 202 1064
rect 266 1030 274 1064
rect 308 1030 346 1064
rect 380 1030 418 1064
rect 452 1030 490 1064
rect 524 1030 546 1064
rect 180 1024 214 1030
rect 208 1021 214 1024
rect 266 1024 546 1030
rect 266 1021 272 1024
rect 608 953 614 1005
rect 666 953 672 1005
rect 68 885 74 937
rect 126 934 132 937
rect 126 928 546 934
rect 126 894 195 928
rect 229 894 267 928
rect 301 894 339 928
rect 373 894 411 928
rect 445 894 483 928
rect 517 894 546 928
rect 126 888 546 894
rect 126 885 132 888
rect 828 610 834 613
rect 180 604 834 610
rect 180 570 212 604
rect 246 570 284 604
rect 318 570 356 604
rect 390 570 428 604
rect 462 570 500 604
rect 534 570 834 604
rect 180 564 834 570
rect 828 561 834 564
rect 886 561 892 613
rect 408 514 414 517
rect 180 508 414 514
rect 466 514 472 517
rect 466 508 546 514
rect 180 474 202 508
rect 236 474 274 508
rect 308 474 346 508
rect 380 474 414 508
rect 466 474 490 508
rect 524 474 546 508
rect 68 417 74 469
rect 126 417 132 469
rect 180 468 414 474
rect 408 465 414 468
rect 466 468 546 474
rect 466 465 472 468
rect 828 418 834 421
rect 180 412 834 418
rect 180 378 212 412
rect 246 378 284 412
rect 318 378 356 412
rect 390 378 428 412
rect 462 378 500 412
rect 534 378 834 412
rect 180 372 834 378
rect 828 369 834 372
rect 886 369 892 421
rect 68 257 74 309
rect 126 306 132 309
rect 126 300 446 306
rect 126 266 181 300
rect 215 266 253 300
rect 287 266 325 300
rect 359 266 397 300
rect 431 266 446 300
rect 126 260 446 266
rect 126 257 132 260
rect -32 161 -26 213
rect 26 210 32 213
rect 26 204 446 210
rect 608 209 614 261
rect 666 209 672 261
rect 26 170 181 204
rect 215 170 253 204
rect 287 170 325 204
rect 359 170 397 204
rect 431 170 446 204
rect 26 164 446 170
rect 26 161 32 164
rect -32 61 -26 113
rect 26 110 32 113
rect 828 110 834 113
rect 26 104 834 110
rect 26 70 89 104
rect 123 70 161 104
rect 195 70 233 104
rect 267 70 305 104
rect 339 70 377 104
rect 411 70 449 104
rect 483 70 521 104
rect 555 70 593 104
rect 627 70 665 104
rect 699 70 737 104
rect 771 70 834 104
rect 26 64 834 70
rect 26 61 32 64
rect 828 61 834 64
rect 886 61 892 113
<< via1 >>
rect 214 1956 266 1965
rect 214 1922 233 1956
rect 233 1922 266 1956
rect 214 1913 266 1922
rect 214 1856 266 1865
rect 214 1822 228 1856
rect 228 1822 266 1856
rect 214 1813 266 1822
rect 74 1788 126 1797
rect 74 1754 83 1788
rect 83 1754 117 1788
rect 117 1754 126 1788
rect 74 1745 126 1754
rect 414 1720 466 1729
rect 414 1686 444 1720
rect 444 1686 466 1720
rect 414 1677 466 1686
rect 214 1584 266 1593
rect 214 1550 228 1584
rect 228 1550 266 1584
rect 214 1541 266 1550
rect 414 1448 466 1457
rect 414 1414 444 1448
rect 444 1414 466 1448
rect 414 1405 466 1414
rect 214 1312 266 1321
rect 214 1278 228 1312
rect 228 1278 266 1312
rect 214 1269 266 1278
rect 74 1157 126 1209
rect 214 1064 266 1073
rect 214 1030 236 1064
rect 236 1030 266 1064
rect 214 1021 266 1030
rect 614 996 666 1005
rect 614 962 623 996
rect 623 962 657 996
rect 657 962 666 996
rect 614 953 666 962
rect 74 885 126 937
rect 834 561 886 613
rect 414 508 466 517
rect 414 474 418 508
rect 418 474 452 508
rect 452 474 466 508
rect 74 460 126 469
rect 74 426 83 460
rect 83 426 117 460
rect 117 426 126 460
rect 74 417 126 426
rect 414 465 466 474
rect 834 369 886 421
rect 74 257 126 309
rect -26 161 26 213
rect 614 252 666 261
rect 614 218 623 252
rect 623 218 657 252
rect 657 218 666 252
rect 614 209 666 218
rect -26 61 26 113
rect 834 61 886 113
<< metal2 >>
rect -26 213 26 2032
rect 214 1965 266 2032
rect 214 1865 266 1913
rect 74 1797 126 1803
rect 74 1209 126 1745
rect 74 937 126 1157
rect 74 469 126 885
rect 74 309 126 417
rect 74 251 126 257
rect 214 1593 266 1813
rect 214 1321 266 1541
rect 214 1073 266 1269
rect -26 113 26 161
rect -26 0 26 61
rect 214 0 266 1021
rect 414 1729 466 2032
rect 414 1457 466 1677
rect 414 517 466 1405
rect 414 459 466 465
rect 614 1005 666 1011
rect 614 261 666 953
rect 614 0 666 209
rect 834 613 886 2032
rect 834 421 886 561
rect 834 113 886 369
rect 834 0 886 61
<< labels >>
rlabel metal2 614 0 666 60 0 A
port 1 nsew
rlabel metal2 414 1972 466 2032 0 Y
port 2 nsew
rlabel metal2 214 1972 266 2032 0 VDD
port 3 nsew
rlabel metal2 -26 1972 26 2032 0 VSS
port 4 nsew
<< end >>
