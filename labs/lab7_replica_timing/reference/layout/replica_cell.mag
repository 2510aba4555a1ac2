magic
tech sky130A
magscale 1 2
timestamp 1797452840
<< checkpaint >>
rect -1293 -1321 2089 1585
<< nwell >>
rect 251 -61 545 325
<< pwell >>
rect -33 -61 251 325
rect 545 -61 829 325
<< pmoslvt >>
rect 425 166 509 236
rect 287 28 371 98
<< nmoslvt >>
rect 55 154 139 184
rect 613 206 741 236
rect 55 28 183 58
rect 657 80 741 110
<< ndiff >>
rect 55 281 139 289
rect 55 247 80 281
rect 114 247 139 281
rect 55 184 139 247
rect 613 281 741 289
rect 613 247 682 281
rect 716 247 741 281
rect 613 236 741 247
rect 613 155 741 206
rect 55 143 139 154
rect 55 109 80 143
rect 114 109 139 143
rect 657 121 682 155
rect 716 121 741 155
rect 657 110 741 121
rect 55 58 183 109
rect 55 17 183 28
rect 55 -17 80 17
rect 114 -17 183 17
rect 55 -25 183 -17
rect 657 17 741 80
rect 657 -17 682 17
rect 716 -17 741 17
rect 657 -25 741 -17
<< pdiff >>
rect 425 281 509 289
rect 425 247 450 281
rect 484 247 509 281
rect 425 236 509 247
rect 425 155 509 166
rect 287 143 371 151
rect 287 109 312 143
rect 346 109 371 143
rect 425 121 450 155
rect 484 121 509 155
rect 425 113 509 121
rect 287 98 371 109
rect 287 17 371 28
rect 287 -17 312 17
rect 346 -17 371 17
rect 287 -25 371 -17
<< ndiffc >>
rect 80 247 114 281
rect 682 247 716 281
rect 80 109 114 143
rect 682 121 716 155
rect 80 -17 114 17
rect 682 -17 716 17
<< pdiffc >>
rect 450 247 484 281
rect 312 109 346 143
rect 450 121 484 155
rect 312 -17 346 17
<< poly >>
rect -33 186 33 196
rect -33 152 -17 186
rect 17 184 33 186
rect 296 236 362 242
rect 296 232 425 236
rect 296 198 312 232
rect 346 198 425 232
rect 296 188 425 198
rect 17 154 55 184
rect 139 154 165 184
rect 399 166 425 188
rect 509 206 613 236
rect 741 206 767 236
rect 509 166 535 206
rect 17 152 33 154
rect -33 142 33 152
rect 763 112 829 122
rect 763 110 779 112
rect 261 58 287 98
rect 29 28 55 58
rect 183 28 287 58
rect 371 76 397 98
rect 631 80 657 110
rect 741 80 779 110
rect 371 66 500 76
rect 371 32 450 66
rect 484 32 500 66
rect 371 28 500 32
rect 434 22 500 28
rect 763 78 779 80
rect 813 78 829 112
rect 763 68 829 78
<< polycont >>
rect -17 152 17 186
rect 312 198 346 232
rect 450 32 484 66
rect 779 78 813 112
<< locali >>
rect 80 281 114 297
rect 80 231 114 247
rect 450 281 484 297
rect 666 247 682 281
rect 716 247 779 281
rect -17 186 17 202
rect 296 198 312 232
rect 346 198 362 232
rect 450 231 484 247
rect -17 136 17 152
rect 312 143 346 198
rect 64 109 80 143
rect 114 109 312 143
rect 346 109 362 143
rect 434 121 450 155
rect 484 121 682 155
rect 716 121 732 155
rect 450 66 484 121
rect 779 112 813 128
rect 434 40 450 66
rect 312 32 450 40
rect 484 32 500 66
rect 779 62 813 78
rect 312 17 500 32
rect 17 -17 80 17
rect 114 -17 130 17
rect 346 0 500 17
rect 682 17 716 33
rect 312 -33 346 -17
rect 682 -33 716 -17
<< viali >>
rect 80 247 114 281
rect 450 247 484 281
rect 779 247 813 281
rect -17 152 17 186
rect 779 78 813 112
rect -17 -17 17 17
rect 312 -17 346 17
rect 682 -17 716 17
<< metal1 >>
rect 71 290 123 296
rect 71 232 123 238
rect 366 290 496 296
rect 366 238 372 290
rect 424 281 496 290
rect 424 247 450 281
rect 484 247 496 281
rect 424 238 496 247
rect 764 238 770 290
rect 822 238 828 290
rect 366 232 496 238
rect -29 186 421 192
rect -29 152 -17 186
rect 17 152 421 186
rect -29 146 421 152
rect 375 118 421 146
rect 375 112 825 118
rect 375 78 779 112
rect 813 78 825 112
rect 375 72 825 78
rect 300 26 430 32
rect -32 -26 -26 26
rect 26 -26 32 26
rect 300 17 372 26
rect 300 -17 312 17
rect 346 -17 372 17
rect 300 -26 372 -17
rect 424 -26 430 26
rect 300 -32 430 -26
rect 673 26 725 32
rect 673 -32 725 -26
<< via1 >>
rect 71 281 123 290
rect 71 247 80 281
rect 80 247 114 281
rect 114 247 123 281
rect 71 238 123 247
rect 372 238 424 290
rect 770 281 822 290
rect 770 247 779 281
rect 779 247 813 281
rect 813 247 822 281
rect 770 238 822 247
rect -26 17 26 26
rect -26 -17 -17 17
rect -17 -17 17 17
rect 17 -17 26 17
rect -26 -26 26 -17
rect 372 -26 424 26
rect 673 17 725 26
rect 673 -17 682 17
rect 682 -17 716 17
rect 716 -17 725 17
rect 673 -26 725 -17
<< metal2 >>
rect -26 26 26 296
rect -26 -32 26 -26
rect 71 290 123 296
rect 71 -32 123 238
rect 372 290 424 296
rect 372 26 424 238
rect 372 -32 424 -26
rect 673 26 725 296
rect 673 -32 725 -26
rect 770 290 822 296
rect 770 -32 822 238
<< labels >>
flabel metal2 71 100 123 160 0 FreeSans 2 0 0 0 BL
port 1 nsew signal bidirectional
flabel metal2 673 100 725 160 0 FreeSans 2 0 0 0 BLB
port 2 nsew signal bidirectional
flabel metal1 375 100 421 140 0 FreeSans 2 0 0 0 WL
port 3 nsew signal input
flabel metal2 372 100 424 160 0 FreeSans 2 0 0 0 VDD
port 4 nsew
flabel metal2 -26 100 26 160 0 FreeSans 2 0 0 0 VSS
port 5 nsew ground bidirectional
flabel metal2 770 100 822 160 0 FreeSans 2 0 0 0 VSS
port 5 nsew ground bidirectional
flabel nwell 260 180 280 200 0 FreeSans 2 0 0 0 VDD
port 4 nsew power bidirectional
flabel pwell 0 70 20 90 0 FreeSans 2 0 0 0 VSS
port 5 nsew ground bidirectional
flabel locali 180 109 220 143 0 FreeSans 2 0 0 0 Q
<< properties >>
string FIXED_BBOX 0 0 796 264
<< end >>
