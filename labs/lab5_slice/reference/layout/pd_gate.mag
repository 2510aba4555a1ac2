magic
tech sky130A
magscale 1 2
timestamp 1797405613
<< checkpaint >>
rect -1476 1788 2690 1828
rect -1476 -1260 3934 1788
rect -1476 -1300 2690 -1260
<< nwell >>
rect -216 -40 1430 568
<< pwell >>
rect 1430 0 2674 528
<< pmoslvt >>
rect 0 370 1140 440
rect 0 228 780 298
rect 0 92 780 162
<< nmoslvt >>
rect 1710 390 2550 420
rect 1710 248 2310 278
rect 1710 112 2310 142
<< ndiff >>
rect 1710 486 2550 498
rect 1710 452 1722 486
rect 2538 452 2550 486
rect 1710 420 2550 452
rect 1710 359 2550 390
rect 1710 325 1722 359
rect 2538 325 2550 359
rect 1710 293 2550 325
rect 1710 278 2310 293
rect 1710 212 2310 248
rect 1710 178 1722 212
rect 2298 178 2310 212
rect 1710 142 2310 178
rect 1710 76 2310 112
rect 1710 42 1722 76
rect 2298 42 2310 76
rect 1710 30 2310 42
<< pdiff >>
rect 0 486 1140 498
rect 0 452 12 486
rect 1128 452 1140 486
rect 0 440 1140 452
rect 0 359 1140 370
rect 0 325 12 359
rect 1128 325 1140 359
rect 0 313 1140 325
rect 0 298 780 313
rect 0 212 780 228
rect 0 178 12 212
rect 768 178 780 212
rect 0 162 780 178
rect 0 76 780 92
rect 0 42 12 76
rect 768 42 780 76
rect 0 30 780 42
<< ndiffc >>
rect 1722 452 2538 486
rect 1722 325 2538 359
rect 1722 178 2298 212
rect 1722 42 2298 76
<< pdiffc >>
rect 12 452 1128 486
rect 12 325 1128 359
rect 12 178 768 212
rect 12 42 768 76
<< poly >>
rect -26 370 0 440
rect 1140 422 1237 440
rect 1140 388 1187 422
rect 1221 388 1237 422
rect 1140 370 1237 388
rect 1613 422 1679 438
rect 1613 388 1629 422
rect 1663 420 1679 422
rect 1663 390 1710 420
rect 2550 390 2576 420
rect 1663 388 1679 390
rect 1613 372 1679 388
rect -26 228 0 298
rect 780 280 1327 298
rect 780 246 1277 280
rect 1311 246 1327 280
rect 780 228 1327 246
rect 1523 280 1589 296
rect 1523 246 1539 280
rect 1573 278 1589 280
rect 1573 248 1710 278
rect 2310 248 2336 278
rect 1573 246 1589 248
rect 1523 230 1589 246
rect -26 92 0 162
rect 780 144 1327 162
rect 780 110 1277 144
rect 1311 110 1327 144
rect 780 92 1327 110
rect 1523 144 1589 160
rect 1523 110 1539 144
rect 1573 142 1589 144
rect 1573 112 1710 142
rect 2310 112 2336 142
rect 1573 110 1589 112
rect 1523 94 1589 110
<< polycont >>
rect 1187 388 1221 422
rect 1629 388 1663 422
rect 1277 246 1311 280
rect 1539 246 1573 280
rect 1277 110 1311 144
rect 1539 110 1573 144
<< locali >>
rect -4 452 12 486
rect 1128 452 1144 486
rect 1706 452 1722 486
rect 2538 452 2554 486
rect 1187 422 1221 438
rect -4 325 12 359
rect 1128 325 1144 359
rect 1187 212 1221 388
rect 1629 422 1663 438
rect 1277 280 1311 296
rect 1277 230 1311 246
rect 1539 280 1573 296
rect 1539 230 1573 246
rect -4 178 12 212
rect 768 178 1187 212
rect 1629 212 1663 388
rect 1706 325 1722 359
rect 2538 325 2638 359
rect 1706 178 1722 212
rect 2298 178 2314 212
rect 1277 144 1311 160
rect 1277 94 1311 110
rect 1539 144 1573 160
rect 1539 94 1573 110
rect 1629 76 1663 178
rect -4 42 12 76
rect 768 42 784 76
rect 1629 42 1722 76
rect 2298 42 2314 76
<< viali >>
rect 13 452 47 486
rect 85 452 119 486
rect 157 452 191 486
rect 229 452 263 486
rect 301 452 335 486
rect 373 452 407 486
rect 445 452 479 486
rect 517 452 551 486
rect 589 452 623 486
rect 661 452 695 486
rect 733 452 767 486
rect 805 452 839 486
rect 877 452 911 486
rect 949 452 983 486
rect 1021 452 1055 486
rect 1093 452 1127 486
rect 1753 452 1787 486
rect 1825 452 1859 486
rect 1897 452 1931 486
rect 1969 452 2003 486
rect 2041 452 2075 486
rect 2113 452 2147 486
rect 2185 452 2219 486
rect 2257 452 2291 486
rect 2329 452 2363 486
rect 2401 452 2435 486
rect 2473 452 2507 486
rect 13 325 47 359
rect 85 325 119 359
rect 157 325 191 359
rect 229 325 263 359
rect 301 325 335 359
rect 373 325 407 359
rect 445 325 479 359
rect 517 325 551 359
rect 589 325 623 359
rect 661 325 695 359
rect 733 325 767 359
rect 805 325 839 359
rect 877 325 911 359
rect 949 325 983 359
rect 1021 325 1055 359
rect 1093 325 1127 359
rect 1277 246 1311 280
rect 1539 246 1573 280
rect 13 178 47 212
rect 85 178 119 212
rect 157 178 191 212
rect 229 178 263 212
rect 301 178 335 212
rect 373 178 407 212
rect 445 178 479 212
rect 517 178 551 212
rect 589 178 623 212
rect 661 178 695 212
rect 733 178 767 212
rect 1187 178 1221 212
rect 1753 325 1787 359
rect 1825 325 1859 359
rect 1897 325 1931 359
rect 1969 325 2003 359
rect 2041 325 2075 359
rect 2113 325 2147 359
rect 2185 325 2219 359
rect 2257 325 2291 359
rect 2329 325 2363 359
rect 2401 325 2435 359
rect 2473 325 2507 359
rect 1629 178 1663 212
rect 1773 178 1807 212
rect 1277 110 1311 144
rect 1539 110 1573 144
rect 13 42 47 76
rect 85 42 119 76
rect 157 42 191 76
rect 229 42 263 76
rect 301 42 335 76
rect 373 42 407 76
rect 445 42 479 76
rect 517 42 551 76
rect 589 42 623 76
rect 661 42 695 76
rect 733 42 767 76
<< metal1 >>
rect 1 486 1139 492
rect 1 452 13 486
rect 47 452 85 486
rect 119 452 157 486
rect 191 452 229 486
rect 263 452 301 486
rect 335 452 373 486
rect 407 452 445 486
rect 479 452 517 486
rect 551 452 589 486
rect 623 452 661 486
rect 695 452 733 486
rect 767 452 805 486
rect 839 452 877 486
rect 911 452 949 486
rect 983 452 1021 486
rect 1055 452 1093 486
rect 1127 483 1139 486
rect 1741 486 2519 492
rect 1741 483 1753 486
rect 1127 455 1753 483
rect 1127 452 1139 455
rect 1 446 1139 452
rect 1741 452 1753 455
rect 1787 452 1825 486
rect 1859 452 1897 486
rect 1931 452 1969 486
rect 2003 452 2041 486
rect 2075 452 2113 486
rect 2147 452 2185 486
rect 2219 452 2257 486
rect 2291 452 2329 486
rect 2363 452 2401 486
rect 2435 452 2473 486
rect 2507 483 2519 486
rect 2507 455 2674 483
rect 2507 452 2519 455
rect 1741 446 2519 452
rect -163 359 1139 365
rect -163 325 13 359
rect 47 325 85 359
rect 119 325 157 359
rect 191 325 229 359
rect 263 325 301 359
rect 335 325 373 359
rect 407 325 445 359
rect 479 325 517 359
rect 551 325 589 359
rect 623 325 661 359
rect 695 325 733 359
rect 767 325 805 359
rect 839 325 877 359
rect 911 325 949 359
rect 983 325 1021 359
rect 1055 325 1093 359
rect 1127 325 1139 359
rect -163 319 1139 325
rect 1741 359 2621 365
rect 1741 325 1753 359
rect 1787 325 1825 359
rect 1859 325 1897 359
rect 1931 325 1969 359
rect 2003 325 2041 359
rect 2075 325 2113 359
rect 2147 325 2185 359
rect 2219 325 2257 359
rect 2291 325 2329 359
rect 2363 325 2401 359
rect 2435 325 2473 359
rect 2507 325 2621 359
rect 1741 319 2621 325
rect 1265 280 1323 286
rect 1265 277 1277 280
rect -87 249 1277 277
rect 1265 246 1277 249
rect 1311 277 1323 280
rect 1527 280 1585 286
rect 1527 277 1539 280
rect 1311 249 1539 277
rect 1311 246 1323 249
rect 1265 240 1323 246
rect 1527 246 1539 249
rect 1573 246 1585 280
rect 1527 240 1585 246
rect 1 212 1233 218
rect 1 178 13 212
rect 47 178 85 212
rect 119 178 157 212
rect 191 178 229 212
rect 263 178 301 212
rect 335 178 373 212
rect 407 178 445 212
rect 479 178 517 212
rect 551 178 589 212
rect 623 178 661 212
rect 695 178 733 212
rect 767 178 1187 212
rect 1221 209 1233 212
rect 1617 212 1675 218
rect 1617 209 1629 212
rect 1221 181 1629 209
rect 1221 178 1233 181
rect 1 172 1233 178
rect 1617 178 1629 181
rect 1663 178 1675 212
rect 1617 172 1675 178
rect 1758 169 1764 221
rect 1816 169 1822 221
rect 1265 144 1323 150
rect 1265 141 1277 144
rect -87 113 1277 141
rect 1265 110 1277 113
rect 1311 141 1323 144
rect 1527 144 1585 150
rect 1527 141 1539 144
rect 1311 113 1539 141
rect 1311 110 1323 113
rect 1265 104 1323 110
rect 1527 110 1539 113
rect 1573 110 1585 144
rect 1527 104 1585 110
rect -183 76 779 82
rect -183 42 13 76
rect 47 42 85 76
rect 119 42 157 76
rect 191 42 229 76
rect 263 42 301 76
rect 335 42 373 76
rect 407 42 445 76
rect 479 42 517 76
rect 551 42 589 76
rect 623 42 661 76
rect 695 42 733 76
rect 767 42 779 76
rect -183 36 779 42
<< via1 >>
rect 1764 212 1816 221
rect 1764 178 1773 212
rect 1773 178 1807 212
rect 1807 178 1816 212
rect 1764 169 1816 178
<< metal2 >>
rect 1764 221 1816 227
rect 1764 163 1816 169
<< labels >>
rlabel metal1 -87 113 -47 141 0 A
port 1 nsew
rlabel metal1 -87 249 -47 277 0 B
port 2 nsew
rlabel metal1 2634 455 2674 483 0 Y
port 3 nsew
rlabel metal1 -183 36 -143 82 0 VDD
port 4 nsew
rlabel locali 2598 325 2638 359 0 VSS
port 5 nsew
<< end >>
