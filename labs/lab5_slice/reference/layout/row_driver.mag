magic
tech sky130A
magscale 1 2
timestamp 1797405613
<< checkpaint >>
rect -1384 1788 2526 1828
rect -1384 -1260 3350 1788
rect -1384 -1300 2526 -1260
<< nwell >>
rect -124 -40 1266 568
<< pwell >>
rect 1266 0 2090 528
<< pmoslvt >>
rect 0 370 800 440
rect 0 228 400 298
rect 0 92 168 162
<< nmoslvt >>
rect 1546 390 1966 420
rect 1546 248 1856 278
rect 1546 112 1856 142
<< ndiff >>
rect 1546 486 1966 498
rect 1546 452 1558 486
rect 1954 452 1966 486
rect 1546 420 1966 452
rect 1546 359 1966 390
rect 1546 325 1558 359
rect 1954 325 1966 359
rect 1546 293 1966 325
rect 1546 278 1856 293
rect 1546 212 1856 248
rect 1546 178 1558 212
rect 1844 178 1856 212
rect 1546 142 1856 178
rect 1546 76 1856 112
rect 1546 42 1558 76
rect 1844 42 1856 76
rect 1546 30 1856 42
<< pdiff >>
rect 0 486 800 498
rect 0 452 12 486
rect 788 452 800 486
rect 0 440 800 452
rect 0 359 800 370
rect 0 325 12 359
rect 788 325 800 359
rect 0 313 800 325
rect 0 298 400 313
rect 0 212 400 228
rect 0 178 12 212
rect 156 178 400 212
rect 0 177 400 178
rect 0 162 168 177
rect 0 76 168 92
rect 0 42 12 76
rect 156 42 168 76
rect 0 30 168 42
<< ndiffc >>
rect 1558 452 1954 486
rect 1558 325 1954 359
rect 1558 178 1844 212
rect 1558 42 1844 76
<< pdiffc >>
rect 12 452 788 486
rect 12 325 788 359
rect 12 178 156 212
rect 12 42 156 76
<< poly >>
rect -26 370 0 440
rect 800 422 897 440
rect 800 388 847 422
rect 881 388 897 422
rect 800 370 897 388
rect 1449 422 1515 438
rect 1449 388 1465 422
rect 1499 420 1515 422
rect 1499 390 1546 420
rect 1966 390 1992 420
rect 1499 388 1515 390
rect 1449 372 1515 388
rect -26 228 0 298
rect 400 280 987 298
rect 400 246 937 280
rect 971 246 987 280
rect 400 228 987 246
rect 1359 280 1425 296
rect 1359 246 1375 280
rect 1409 278 1425 280
rect 1409 248 1546 278
rect 1856 248 1882 278
rect 1409 246 1425 248
rect 1359 230 1425 246
rect -26 92 0 162
rect 168 144 987 162
rect 168 110 937 144
rect 971 110 987 144
rect 168 92 987 110
rect 1359 144 1425 160
rect 1359 110 1375 144
rect 1409 142 1425 144
rect 1409 112 1546 142
rect 1856 112 1882 142
rect 1409 110 1425 112
rect 1359 94 1425 110
<< polycont >>
rect 847 388 881 422
rect 1465 388 1499 422
rect 937 246 971 280
rect 1375 246 1409 280
rect 937 110 971 144
rect 1375 110 1409 144
<< locali >>
rect -4 452 12 486
rect 788 452 804 486
rect 1542 452 1558 486
rect 1954 452 1970 486
rect 847 422 881 438
rect -88 325 12 359
rect 788 325 804 359
rect 847 212 881 388
rect 1465 422 1499 438
rect 937 280 971 296
rect 937 230 971 246
rect 1375 280 1409 296
rect 1375 230 1409 246
rect -4 178 12 212
rect 156 178 847 212
rect 1465 212 1499 388
rect 1542 325 1558 359
rect 1954 325 2054 359
rect 1542 178 1558 212
rect 1844 178 1860 212
rect 937 144 971 160
rect 937 94 971 110
rect 1375 144 1409 160
rect 1375 94 1409 110
rect 1465 76 1499 178
rect -88 42 12 76
rect 156 42 172 76
rect 1465 42 1558 76
rect 1844 42 1860 76
<< viali >>
rect 23 452 57 486
rect 95 452 129 486
rect 167 452 201 486
rect 239 452 273 486
rect 311 452 345 486
rect 383 452 417 486
rect 455 452 489 486
rect 527 452 561 486
rect 599 452 633 486
rect 671 452 705 486
rect 743 452 777 486
rect 1559 452 1593 486
rect 1631 452 1665 486
rect 1703 452 1737 486
rect 1775 452 1809 486
rect 1847 452 1881 486
rect 1919 452 1953 486
rect 23 325 57 359
rect 95 325 129 359
rect 167 325 201 359
rect 239 325 273 359
rect 311 325 345 359
rect 383 325 417 359
rect 455 325 489 359
rect 527 325 561 359
rect 599 325 633 359
rect 671 325 705 359
rect 743 325 777 359
rect 937 246 971 280
rect 1375 246 1409 280
rect 31 178 65 212
rect 103 178 137 212
rect 847 178 881 212
rect 1559 325 1593 359
rect 1631 325 1665 359
rect 1703 325 1737 359
rect 1775 325 1809 359
rect 1847 325 1881 359
rect 1919 325 1953 359
rect 1465 178 1499 212
rect 1609 178 1643 212
rect 937 110 971 144
rect 1375 110 1409 144
<< metal1 >>
rect 11 486 789 492
rect 11 452 23 486
rect 57 452 95 486
rect 129 452 167 486
rect 201 452 239 486
rect 273 452 311 486
rect 345 452 383 486
rect 417 452 455 486
rect 489 452 527 486
rect 561 452 599 486
rect 633 452 671 486
rect 705 452 743 486
rect 777 483 789 486
rect 1547 486 1965 492
rect 1547 483 1559 486
rect 777 455 1559 483
rect 777 452 789 455
rect 11 446 789 452
rect 1547 452 1559 455
rect 1593 452 1631 486
rect 1665 452 1703 486
rect 1737 452 1775 486
rect 1809 452 1847 486
rect 1881 452 1919 486
rect 1953 483 1965 486
rect 1953 455 2090 483
rect 1953 452 1965 455
rect 1547 446 1965 452
rect -71 359 789 365
rect -71 325 23 359
rect 57 325 95 359
rect 129 325 167 359
rect 201 325 239 359
rect 273 325 311 359
rect 345 325 383 359
rect 417 325 455 359
rect 489 325 527 359
rect 561 325 599 359
rect 633 325 671 359
rect 705 325 743 359
rect 777 325 789 359
rect -71 319 789 325
rect 1547 359 2037 365
rect 1547 325 1559 359
rect 1593 325 1631 359
rect 1665 325 1703 359
rect 1737 325 1775 359
rect 1809 325 1847 359
rect 1881 325 1919 359
rect 1953 325 2037 359
rect 1547 319 2037 325
rect 925 280 983 286
rect 925 246 937 280
rect 971 277 983 280
rect 1363 280 1421 286
rect 1363 277 1375 280
rect 971 249 1375 277
rect 971 246 983 249
rect 925 240 983 246
rect 1363 246 1375 249
rect 1409 246 1421 280
rect 1363 240 1421 246
rect 19 212 893 218
rect 19 178 31 212
rect 65 178 103 212
rect 137 178 847 212
rect 881 209 893 212
rect 1453 212 1511 218
rect 1453 209 1465 212
rect 881 181 1465 209
rect 881 178 893 181
rect 19 172 893 178
rect 1453 178 1465 181
rect 1499 178 1511 212
rect 1453 172 1511 178
rect 1594 169 1600 221
rect 1652 169 1658 221
rect 925 144 983 150
rect 925 110 937 144
rect 971 141 983 144
rect 1363 144 1421 150
rect 1363 141 1375 144
rect 971 113 1375 141
rect 971 110 983 113
rect 925 104 983 110
rect 1363 110 1375 113
rect 1409 110 1421 144
rect 1363 104 1421 110
<< via1 >>
rect 1600 212 1652 221
rect 1600 178 1609 212
rect 1609 178 1643 212
rect 1643 178 1652 212
rect 1600 169 1652 178
<< metal2 >>
rect 1600 221 1652 227
rect 1600 163 1652 169
<< labels >>
rlabel metal1 954 113 994 141 0 P
port 1 nsew
rlabel metal1 954 249 994 277 0 Q
port 2 nsew
rlabel metal2 1612 175 1640 215 0 F
port 3 nsew
rlabel metal1 2050 455 2090 483 0 WL
port 4 nsew
rlabel locali -40 42 0 76 0 VDD
port 5 nsew
rlabel locali 2014 325 2054 359 0 VSS
port 6 nsew
<< end >>
