magic
tech sky130A
magscale 1 2
timestamp 1797387725
<< checkpaint >>
rect -1384 1788 2050 1828
rect -1384 -1260 2654 1788
rect -1384 -1300 2050 -1260
<< nwell >>
rect -124 -40 790 568
<< pwell >>
rect 790 0 1394 528
<< pmoslvt >>
rect 0 370 500 440
rect 0 228 300 298
rect 0 92 300 162
<< nmoslvt >>
rect 1070 390 1270 420
rect 1070 248 1238 278
rect 1070 112 1238 142
<< ndiff >>
rect 1070 486 1270 498
rect 1070 452 1082 486
rect 1258 452 1270 486
rect 1070 420 1270 452
rect 1070 359 1270 390
rect 1070 325 1082 359
rect 1258 325 1270 359
rect 1070 293 1270 325
rect 1070 278 1238 293
rect 1070 142 1238 248
rect 1070 76 1238 112
rect 1070 42 1082 76
rect 1226 42 1238 76
rect 1070 30 1238 42
<< pdiff >>
rect 0 486 500 498
rect 0 452 12 486
rect 488 452 500 486
rect 0 440 500 452
rect 0 359 500 370
rect 0 325 12 359
rect 488 325 500 359
rect 0 313 500 325
rect 0 298 300 313
rect 0 212 300 228
rect 0 178 12 212
rect 288 178 300 212
rect 0 162 300 178
rect 0 76 300 92
rect 0 42 12 76
rect 288 42 300 76
rect 0 30 300 42
<< ndiffc >>
rect 1082 452 1258 486
rect 1082 325 1258 359
rect 1082 42 1226 76
<< pdiffc >>
rect 12 452 488 486
rect 12 325 488 359
rect 12 178 288 212
rect 12 42 288 76
<< poly >>
rect -26 370 0 440
rect 500 422 597 440
rect 500 388 547 422
rect 581 388 597 422
rect 500 370 597 388
rect 973 422 1039 438
rect 973 388 989 422
rect 1023 420 1039 422
rect 1023 390 1070 420
rect 1270 390 1296 420
rect 1023 388 1039 390
rect 973 372 1039 388
rect -26 228 0 298
rect 300 280 687 298
rect 300 246 637 280
rect 671 246 687 280
rect 300 228 687 246
rect 883 280 949 296
rect 883 246 899 280
rect 933 278 949 280
rect 933 248 1070 278
rect 1238 248 1264 278
rect 933 246 949 248
rect 883 230 949 246
rect -26 92 0 162
rect 300 144 687 162
rect 300 110 637 144
rect 671 110 687 144
rect 300 92 687 110
rect 883 144 949 160
rect 883 110 899 144
rect 933 142 949 144
rect 933 112 1070 142
rect 1238 112 1264 142
rect 933 110 949 112
rect 883 94 949 110
<< polycont >>
rect 547 388 581 422
rect 989 388 1023 422
rect 637 246 671 280
rect 899 246 933 280
rect 637 110 671 144
rect 899 110 933 144
<< locali >>
rect -4 452 12 486
rect 488 452 504 486
rect 1066 452 1082 486
rect 1258 452 1274 486
rect 547 422 581 438
rect -88 325 12 359
rect 488 325 504 359
rect 547 212 581 388
rect 989 422 1023 438
rect 637 280 671 296
rect 637 230 671 246
rect 899 280 933 296
rect 899 230 933 246
rect -4 178 12 212
rect 288 178 547 212
rect 989 212 1023 388
rect 1066 325 1082 359
rect 1258 325 1358 359
rect 637 144 671 160
rect 637 94 671 110
rect 899 144 933 160
rect 899 94 933 110
rect 989 76 1023 178
rect -88 42 12 76
rect 288 42 304 76
rect 989 42 1082 76
rect 1226 42 1242 76
<< viali >>
rect 17 452 51 486
rect 89 452 123 486
rect 161 452 195 486
rect 233 452 267 486
rect 305 452 339 486
rect 377 452 411 486
rect 449 452 483 486
rect 1117 452 1151 486
rect 1189 452 1223 486
rect 17 325 51 359
rect 89 325 123 359
rect 161 325 195 359
rect 233 325 267 359
rect 305 325 339 359
rect 377 325 411 359
rect 449 325 483 359
rect 637 246 671 280
rect 899 246 933 280
rect 547 178 581 212
rect 1117 325 1151 359
rect 1189 325 1223 359
rect 989 178 1023 212
rect 637 110 671 144
rect 899 110 933 144
<< metal1 >>
rect 5 486 495 492
rect 5 452 17 486
rect 51 452 89 486
rect 123 452 161 486
rect 195 452 233 486
rect 267 452 305 486
rect 339 452 377 486
rect 411 452 449 486
rect 483 483 495 486
rect 1105 486 1235 492
rect 1105 483 1117 486
rect 483 455 1117 483
rect 483 452 495 455
rect 5 446 495 452
rect 1105 452 1117 455
rect 1151 452 1189 486
rect 1223 483 1235 486
rect 1223 455 1394 483
rect 1223 452 1235 455
rect 1105 446 1235 452
rect -71 359 495 365
rect -71 325 17 359
rect 51 325 89 359
rect 123 325 161 359
rect 195 325 233 359
rect 267 325 305 359
rect 339 325 377 359
rect 411 325 449 359
rect 483 325 495 359
rect -71 319 495 325
rect 1105 359 1341 365
rect 1105 325 1117 359
rect 1151 325 1189 359
rect 1223 325 1341 359
rect 1105 319 1341 325
rect 625 280 683 286
rect 625 246 637 280
rect 671 277 683 280
rect 887 280 945 286
rect 887 277 899 280
rect 671 249 899 277
rect 671 246 683 249
rect 625 240 683 246
rect 887 246 899 249
rect 933 246 945 280
rect 887 240 945 246
rect 535 212 593 218
rect 535 178 547 212
rect 581 209 593 212
rect 977 212 1035 218
rect 977 209 989 212
rect 581 181 989 209
rect 581 178 593 181
rect 535 172 593 178
rect 977 178 989 181
rect 1023 178 1035 212
rect 977 172 1035 178
rect 625 144 683 150
rect 625 110 637 144
rect 671 141 683 144
rect 887 144 945 150
rect 887 141 899 144
rect 671 113 899 141
rect 671 110 683 113
rect 625 104 683 110
rect 887 110 899 113
rect 933 110 945 144
rect 887 104 945 110
<< labels >>
rlabel metal1 785 113 825 141 0 P
port 1 nsew
rlabel metal1 785 249 825 277 0 Q
port 2 nsew
rlabel metal1 1354 455 1394 483 0 WL
port 3 nsew
rlabel locali -40 42 0 76 0 VDD
port 4 nsew
rlabel locali 1318 325 1358 359 0 VSS
port 5 nsew
<< end >>
