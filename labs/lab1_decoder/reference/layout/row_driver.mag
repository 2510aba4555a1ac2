magic
tech sky130A
magscale 1 2
timestamp 1797386467
<< checkpaint >>
rect -1384 -1260 2713 1804
<< nwell >>
rect -124 0 849 544
<< pwell >>
rect 849 0 1453 544
<< pmoslvt >>
rect 0 373 500 443
rect 0 237 300 307
rect 0 101 300 171
<< nmoslvt >>
rect 1129 393 1329 423
rect 1129 257 1297 287
rect 1129 121 1297 151
<< ndiff >>
rect 1129 493 1329 505
rect 1129 459 1141 493
rect 1317 459 1329 493
rect 1129 423 1329 459
rect 1129 357 1329 393
rect 1129 323 1141 357
rect 1285 323 1329 357
rect 1129 302 1329 323
rect 1129 287 1297 302
rect 1129 151 1297 257
rect 1129 85 1297 121
rect 1129 51 1141 85
rect 1285 51 1297 85
rect 1129 39 1297 51
<< pdiff >>
rect 0 493 500 505
rect 0 459 12 493
rect 488 459 500 493
rect 0 443 500 459
rect 0 357 500 373
rect 0 323 12 357
rect 288 323 500 357
rect 0 322 500 323
rect 0 307 300 322
rect 0 221 300 237
rect 0 187 12 221
rect 288 187 300 221
rect 0 171 300 187
rect 0 85 300 101
rect 0 51 12 85
rect 288 51 300 85
rect 0 39 300 51
<< ndiffc >>
rect 1141 459 1317 493
rect 1141 323 1285 357
rect 1141 51 1285 85
<< pdiffc >>
rect 12 459 488 493
rect 12 323 288 357
rect 12 187 288 221
rect 12 51 288 85
<< poly >>
rect -26 373 0 443
rect 500 425 656 443
rect 500 391 606 425
rect 640 391 656 425
rect 500 373 656 391
rect 1032 425 1098 441
rect 1032 391 1048 425
rect 1082 423 1098 425
rect 1082 393 1129 423
rect 1329 393 1355 423
rect 1082 391 1098 393
rect 1032 375 1098 391
rect -26 237 0 307
rect 300 289 746 307
rect 300 255 696 289
rect 730 255 746 289
rect 300 237 746 255
rect 942 289 1008 305
rect 942 255 958 289
rect 992 287 1008 289
rect 992 257 1129 287
rect 1297 257 1323 287
rect 992 255 1008 257
rect 942 239 1008 255
rect -26 101 0 171
rect 300 153 746 171
rect 300 119 696 153
rect 730 119 746 153
rect 300 101 746 119
rect 942 153 1008 169
rect 942 119 958 153
rect 992 151 1008 153
rect 992 121 1129 151
rect 1297 121 1323 151
rect 992 119 1008 121
rect 942 103 1008 119
<< polycont >>
rect 606 391 640 425
rect 1048 391 1082 425
rect 696 255 730 289
rect 958 255 992 289
rect 696 119 730 153
rect 958 119 992 153
<< locali >>
rect -4 459 12 493
rect 488 459 504 493
rect 1125 459 1141 493
rect 1317 459 1333 493
rect 606 425 640 441
rect -88 323 12 357
rect 288 323 304 357
rect 606 221 640 391
rect 1048 425 1082 441
rect 696 289 730 305
rect 696 239 730 255
rect 958 289 992 305
rect 958 239 992 255
rect -4 187 12 221
rect 288 187 606 221
rect 1048 221 1082 391
rect 1125 323 1141 357
rect 1285 323 1417 357
rect 696 153 730 169
rect 696 103 730 119
rect 958 153 992 169
rect 958 103 992 119
rect 1048 85 1082 187
rect -88 51 12 85
rect 288 51 304 85
rect 1048 51 1141 85
rect 1285 51 1301 85
<< viali >>
rect 17 459 51 493
rect 89 459 123 493
rect 161 459 195 493
rect 233 459 267 493
rect 305 459 339 493
rect 377 459 411 493
rect 449 459 483 493
rect 1176 459 1210 493
rect 1248 459 1282 493
rect 696 255 730 289
rect 958 255 992 289
rect 606 187 640 221
rect 1048 187 1082 221
rect 696 119 730 153
rect 958 119 992 153
<< metal1 >>
rect 5 493 495 499
rect 5 459 17 493
rect 51 459 89 493
rect 123 459 161 493
rect 195 459 233 493
rect 267 459 305 493
rect 339 459 377 493
rect 411 459 449 493
rect 483 490 495 493
rect 1164 493 1294 499
rect 1164 490 1176 493
rect 483 462 1176 490
rect 483 459 495 462
rect 5 453 495 459
rect 1164 459 1176 462
rect 1210 459 1248 493
rect 1282 490 1294 493
rect 1282 462 1453 490
rect 1282 459 1294 462
rect 1164 453 1294 459
rect 684 289 742 295
rect 684 255 696 289
rect 730 286 742 289
rect 946 289 1004 295
rect 946 286 958 289
rect 730 258 958 286
rect 730 255 742 258
rect 684 249 742 255
rect 946 255 958 258
rect 992 255 1004 289
rect 946 249 1004 255
rect 594 221 652 227
rect 594 187 606 221
rect 640 218 652 221
rect 1036 221 1094 227
rect 1036 218 1048 221
rect 640 190 1048 218
rect 640 187 652 190
rect 594 181 652 187
rect 1036 187 1048 190
rect 1082 187 1094 221
rect 1036 181 1094 187
rect 684 153 742 159
rect 684 119 696 153
rect 730 150 742 153
rect 946 153 1004 159
rect 946 150 958 153
rect 730 122 958 150
rect 730 119 742 122
rect 684 113 742 119
rect 946 119 958 122
rect 992 119 1004 153
rect 946 113 1004 119
<< labels >>
rlabel metal1 844 122 884 150 0 P
port 1 nsew
rlabel metal1 844 258 884 286 0 Q
port 2 nsew
rlabel metal1 1413 462 1453 490 0 WL
port 3 nsew
rlabel locali -40 51 0 85 0 VDD
port 4 nsew
rlabel locali 1377 323 1417 357 0 VSS
port 5 nsew
<< end >>
