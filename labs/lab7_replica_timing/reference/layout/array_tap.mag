magic
tech sky130A
magscale 1 2
timestamp 1797405780
<< checkpaint >>
rect -1293 -1260 2089 1476
<< nwell >>
rect 251 51 545 216
<< pwell >>
rect -33 0 251 216
rect 545 0 829 216
<< psubdiff >>
rect 55 129 160 137
rect 55 95 80 129
rect 114 95 160 129
rect 55 87 160 95
rect 613 129 741 137
rect 613 95 682 129
rect 716 95 741 129
rect 613 87 741 95
<< nsubdiff >>
rect 310 129 486 137
rect 310 95 335 129
rect 369 95 427 129
rect 461 95 486 129
rect 310 87 486 95
<< psubdiffcont >>
rect 80 95 114 129
rect 682 95 716 129
<< nsubdiffcont >>
rect 335 95 369 129
rect 427 95 461 129
<< locali >>
rect 312 145 346 216
rect 312 129 477 145
rect 17 95 80 129
rect 114 95 130 129
rect 312 95 335 129
rect 369 95 427 129
rect 461 95 477 129
rect 666 95 682 129
rect 716 95 779 129
rect 312 79 477 95
<< viali >>
rect -17 95 17 129
rect 779 95 813 129
<< metal1 >>
rect -32 86 -26 138
rect 26 86 770 138
rect 822 86 828 138
rect -32 6 372 58
rect 424 6 828 58
<< via1 >>
rect -26 129 26 138
rect -26 95 -17 129
rect -17 95 17 129
rect 17 95 26 129
rect -26 86 26 95
rect 770 129 822 138
rect 770 95 779 129
rect 779 95 813 129
rect 813 95 822 129
rect 770 86 822 95
rect 372 6 424 58
<< metal2 >>
rect -26 138 26 216
rect -26 0 26 86
rect 71 0 123 216
rect 372 58 424 216
rect 372 0 424 6
rect 673 0 725 216
rect 770 138 822 216
rect 770 0 822 86
<< end >>
