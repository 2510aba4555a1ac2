magic
tech sky130A
magscale 1 2
timestamp 1797386755
<< checkpaint >>
rect -1384 1788 2050 1828
rect -1384 -1260 2654 1788
rect -1384 -1300 2050 -1260
<< nwell >>
rect -124 -40 790 568
<< pwell >>
rect 790 0 1394 528
<< pmoslvt >>
rect 0 365 500 435
rect 0 229 300 299
rect 0 93 300 163
<< nmoslvt >>
rect 1070 385 1270 415
rect 1070 249 1238 279
rect 1070 113 1238 143
<< ndiff >>
rect 1070 485 1270 497
rect 1070 451 1082 485
rect 1258 451 1270 485
rect 1070 415 1270 451
rect 1070 349 1270 385
rect 1070 315 1082 349
rect 1226 315 1270 349
rect 1070 294 1270 315
rect 1070 279 1238 294
rect 1070 143 1238 249
rect 1070 77 1238 113
rect 1070 43 1082 77
rect 1226 43 1238 77
rect 1070 31 1238 43
<< pdiff >>
rect 0 485 500 497
rect 0 451 12 485
rect 488 451 500 485
rect 0 435 500 451
rect 0 349 500 365
rect 0 315 12 349
rect 288 315 500 349
rect 0 314 500 315
rect 0 299 300 314
rect 0 213 300 229
rect 0 179 12 213
rect 288 179 300 213
rect 0 163 300 179
rect 0 77 300 93
rect 0 43 12 77
rect 288 43 300 77
rect 0 31 300 43
<< ndiffc >>
rect 1082 451 1258 485
rect 1082 315 1226 349
rect 1082 43 1226 77
<< pdiffc >>
rect 12 451 488 485
rect 12 315 288 349
rect 12 179 288 213
rect 12 43 288 77
<< poly >>
rect -26 365 0 435
rect 500 417 597 435
rect 500 383 547 417
rect 581 383 597 417
rect 500 365 597 383
rect 973 417 1039 433
rect 973 383 989 417
rect 1023 415 1039 417
rect 1023 385 1070 415
rect 1270 385 1296 415
rect 1023 383 1039 385
rect 973 367 1039 383
rect -26 229 0 299
rect 300 281 687 299
rect 300 247 637 281
rect 671 247 687 281
rect 300 229 687 247
rect 883 281 949 297
rect 883 247 899 281
rect 933 279 949 281
rect 933 249 1070 279
rect 1238 249 1264 279
rect 933 247 949 249
rect 883 231 949 247
rect -26 93 0 163
rect 300 145 687 163
rect 300 111 637 145
rect 671 111 687 145
rect 300 93 687 111
rect 883 145 949 161
rect 883 111 899 145
rect 933 143 949 145
rect 933 113 1070 143
rect 1238 113 1264 143
rect 933 111 949 113
rect 883 95 949 111
<< polycont >>
rect 547 383 581 417
rect 989 383 1023 417
rect 637 247 671 281
rect 899 247 933 281
rect 637 111 671 145
rect 899 111 933 145
<< locali >>
rect -4 451 12 485
rect 488 451 504 485
rect 1066 451 1082 485
rect 1258 451 1274 485
rect 547 417 581 433
rect -88 315 12 349
rect 288 315 304 349
rect 547 213 581 383
rect 989 417 1023 433
rect 637 281 671 297
rect 637 231 671 247
rect 899 281 933 297
rect 899 231 933 247
rect -4 179 12 213
rect 288 179 547 213
rect 989 213 1023 383
rect 1066 315 1082 349
rect 1226 315 1358 349
rect 637 145 671 161
rect 637 95 671 111
rect 899 145 933 161
rect 899 95 933 111
rect 989 77 1023 179
rect -88 43 12 77
rect 288 43 304 77
rect 989 43 1082 77
rect 1226 43 1242 77
<< viali >>
rect 17 451 51 485
rect 89 451 123 485
rect 161 451 195 485
rect 233 451 267 485
rect 305 451 339 485
rect 377 451 411 485
rect 449 451 483 485
rect 1117 451 1151 485
rect 1189 451 1223 485
rect 637 247 671 281
rect 899 247 933 281
rect 547 179 581 213
rect 989 179 1023 213
rect 637 111 671 145
rect 899 111 933 145
<< metal1 >>
rect 5 485 495 491
rect 5 451 17 485
rect 51 451 89 485
rect 123 451 161 485
rect 195 451 233 485
rect 267 451 305 485
rect 339 451 377 485
rect 411 451 449 485
rect 483 482 495 485
rect 1105 485 1235 491
rect 1105 482 1117 485
rect 483 454 1117 482
rect 483 451 495 454
rect 5 445 495 451
rect 1105 451 1117 454
rect 1151 451 1189 485
rect 1223 482 1235 485
rect 1223 454 1394 482
rect 1223 451 1235 454
rect 1105 445 1235 451
rect 625 281 683 287
rect 625 247 637 281
rect 671 278 683 281
rect 887 281 945 287
rect 887 278 899 281
rect 671 250 899 278
rect 671 247 683 250
rect 625 241 683 247
rect 887 247 899 250
rect 933 247 945 281
rect 887 241 945 247
rect 535 213 593 219
rect 535 179 547 213
rect 581 210 593 213
rect 977 213 1035 219
rect 977 210 989 213
rect 581 182 989 210
rect 581 179 593 182
rect 535 173 593 179
rect 977 179 989 182
rect 1023 179 1035 213
rect 977 173 1035 179
rect 625 145 683 151
rect 625 111 637 145
rect 671 142 683 145
rect 887 145 945 151
rect 887 142 899 145
rect 671 114 899 142
rect 671 111 683 114
rect 625 105 683 111
rect 887 111 899 114
rect 933 111 945 145
rect 887 105 945 111
<< labels >>
rlabel metal1 785 114 825 142 0 P
port 1 nsew
rlabel metal1 785 250 825 278 0 Q
port 2 nsew
rlabel metal1 1354 454 1394 482 0 WL
port 3 nsew
rlabel locali -40 43 0 77 0 VDD
port 4 nsew
rlabel locali 1318 315 1358 349 0 VSS
port 5 nsew
<< end >>
