magic
tech sky130A
magscale 1 2
timestamp 1797391277
<< checkpaint >>
rect -1286 3208 2082 3248
rect -1296 -1130 2092 3208
rect -1286 -1260 2082 -1130
<< nwell >>
rect -36 1315 832 1948
<< pwell >>
rect -36 130 832 1315
<< pmoslvt >>
rect 397 1524 467 1824
<< nmoslvt >>
rect 437 934 467 1102
rect 249 368 279 768
rect 329 368 359 768
rect 437 368 467 768
rect 517 368 547 768
<< ndiff >>
rect 375 1090 437 1102
rect 375 946 387 1090
rect 421 946 437 1090
rect 375 934 437 946
rect 467 1090 529 1102
rect 467 946 483 1090
rect 517 946 529 1090
rect 467 934 529 946
rect 187 756 249 768
rect 187 380 199 756
rect 233 380 249 756
rect 187 368 249 380
rect 279 368 329 768
rect 359 756 437 768
rect 359 380 381 756
rect 415 380 437 756
rect 359 368 437 380
rect 467 368 517 768
rect 547 756 609 768
rect 547 380 563 756
rect 597 380 609 756
rect 547 368 609 380
<< pdiff >>
rect 335 1812 397 1824
rect 335 1536 347 1812
rect 381 1536 397 1812
rect 335 1524 397 1536
rect 467 1812 529 1824
rect 467 1536 483 1812
rect 517 1536 529 1812
rect 467 1524 529 1536
<< ndiffc >>
rect 387 946 421 1090
rect 483 946 517 1090
rect 199 380 233 756
rect 381 380 415 756
rect 563 380 597 756
<< pdiffc >>
rect 347 1536 381 1812
rect 483 1536 517 1812
<< psubdiff >>
rect 0 1241 84 1275
rect 712 1241 796 1275
rect 0 1191 34 1241
rect 762 1191 796 1241
rect 0 200 34 250
rect 762 200 796 250
rect 0 166 84 200
rect 712 166 796 200
<< nsubdiff >>
rect 0 1878 84 1912
rect 712 1878 796 1912
rect 0 1828 34 1878
rect 762 1828 796 1878
rect 0 1385 34 1435
rect 762 1385 796 1435
rect 0 1351 84 1385
rect 712 1351 796 1385
<< psubdiffcont >>
rect 84 1241 712 1275
rect 0 250 34 1191
rect 762 250 796 1191
rect 84 166 712 200
<< nsubdiffcont >>
rect 84 1878 712 1912
rect 0 1435 34 1828
rect 762 1435 796 1828
rect 84 1351 712 1385
<< poly >>
rect 397 1824 467 1850
rect 397 1469 467 1524
rect 397 1452 415 1469
rect 399 1435 415 1452
rect 449 1452 467 1469
rect 449 1435 465 1452
rect 399 1419 465 1435
rect 419 1191 485 1207
rect 419 1157 435 1191
rect 469 1157 485 1191
rect 419 1141 485 1157
rect 437 1102 467 1141
rect 311 886 377 902
rect 311 852 327 886
rect 361 852 377 886
rect 311 836 377 852
rect 249 768 279 794
rect 329 768 359 836
rect 437 768 467 934
rect 517 768 547 794
rect 249 300 279 368
rect 329 342 359 368
rect 437 342 467 368
rect 517 300 547 368
rect 231 284 297 300
rect 231 250 247 284
rect 281 250 297 284
rect 231 234 297 250
rect 499 284 565 300
rect 499 250 515 284
rect 549 250 565 284
rect 499 234 565 250
<< polycont >>
rect 415 1435 449 1469
rect 435 1157 469 1191
rect 327 852 361 886
rect 247 250 281 284
rect 515 250 549 284
<< locali >>
rect 0 1878 84 1912
rect 712 1878 796 1912
rect 0 1828 34 1878
rect 347 1812 381 1878
rect 762 1828 796 1878
rect 347 1520 381 1536
rect 483 1812 517 1828
rect 483 1520 517 1536
rect 0 1385 34 1435
rect 323 1469 357 1485
rect 415 1469 449 1485
rect 357 1435 415 1469
rect 323 1419 357 1435
rect 415 1419 449 1435
rect 762 1385 796 1435
rect 0 1351 84 1385
rect 712 1351 796 1385
rect 0 1241 84 1275
rect 712 1241 796 1275
rect 0 1191 34 1241
rect 323 1191 357 1207
rect 435 1191 469 1207
rect 357 1157 435 1191
rect 323 1141 357 1157
rect 435 1141 469 1157
rect 762 1191 796 1241
rect 387 1090 421 1106
rect 387 930 421 946
rect 483 1090 517 1106
rect 327 886 361 902
rect 483 886 517 946
rect 361 852 517 886
rect 327 836 361 852
rect 199 756 233 772
rect 199 364 233 380
rect 381 756 415 772
rect 381 364 415 380
rect 563 756 597 772
rect 563 364 597 380
rect 0 200 34 250
rect 223 284 281 300
rect 515 284 549 300
rect 281 250 515 284
rect 223 234 281 250
rect 515 234 549 250
rect 762 200 796 250
rect 0 166 84 200
rect 712 166 796 200
<< viali >>
rect 93 1878 127 1912
rect 165 1878 199 1912
rect 237 1878 271 1912
rect 309 1878 343 1912
rect 381 1878 415 1912
rect 453 1878 487 1912
rect 525 1878 559 1912
rect 597 1878 631 1912
rect 669 1878 703 1912
rect 483 1657 517 1691
rect 323 1435 357 1469
rect 323 1157 357 1191
rect 0 1001 34 1035
rect 387 1001 421 1035
rect 483 1001 517 1035
rect 762 1001 796 1035
rect 0 691 34 725
rect 0 451 34 485
rect 199 695 233 729
rect 199 623 233 657
rect 199 551 233 585
rect 199 479 233 513
rect 199 407 233 441
rect 381 695 415 729
rect 381 623 415 657
rect 381 551 415 585
rect 381 479 415 513
rect 381 407 415 441
rect 563 695 597 729
rect 563 623 597 657
rect 563 551 597 585
rect 563 479 597 513
rect 563 407 597 441
rect 762 691 796 725
rect 762 451 796 485
rect 223 250 247 284
rect 247 250 257 284
rect 93 166 127 200
rect 165 166 199 200
rect 237 166 271 200
rect 309 166 343 200
rect 381 166 415 200
rect 453 166 487 200
rect 525 166 559 200
rect 597 166 631 200
rect 669 166 703 200
<< metal1 >>
rect 366 1918 372 1921
rect 0 1912 372 1918
rect 424 1918 430 1921
rect 424 1912 796 1918
rect 0 1878 93 1912
rect 127 1878 165 1912
rect 199 1878 237 1912
rect 271 1878 309 1912
rect 343 1878 372 1912
rect 424 1878 453 1912
rect 487 1878 525 1912
rect 559 1878 597 1912
rect 631 1878 669 1912
rect 703 1878 796 1912
rect 0 1872 372 1878
rect 366 1869 372 1872
rect 424 1872 796 1878
rect 424 1869 430 1872
rect 468 1691 532 1703
rect 468 1657 483 1691
rect 517 1657 532 1691
rect 468 1645 532 1657
rect 308 1469 372 1481
rect 308 1435 323 1469
rect 357 1435 372 1469
rect 308 1423 372 1435
rect 317 1203 363 1423
rect 308 1191 372 1203
rect 308 1157 323 1191
rect 357 1157 372 1191
rect 308 1145 372 1157
rect 477 1047 523 1645
rect -15 992 -9 1044
rect 43 992 49 1044
rect 372 1035 436 1047
rect 372 1001 387 1035
rect 421 1001 436 1035
rect 372 989 436 1001
rect 468 1035 532 1047
rect 468 1001 483 1035
rect 517 1001 532 1035
rect 468 989 532 1001
rect 747 992 753 1044
rect 805 992 811 1044
rect 381 741 427 989
rect -15 682 -9 734
rect 43 682 49 734
rect 193 729 239 741
rect 193 695 199 729
rect 233 695 239 729
rect 193 657 239 695
rect 193 623 199 657
rect 233 623 239 657
rect 193 600 239 623
rect 375 729 427 741
rect 375 695 381 729
rect 415 696 427 729
rect 557 729 603 741
rect 415 695 421 696
rect 375 657 421 695
rect 375 623 381 657
rect 415 623 421 657
rect 190 594 242 600
rect 190 536 242 542
rect 375 585 421 623
rect 557 695 563 729
rect 597 695 603 729
rect 557 657 603 695
rect 747 682 753 734
rect 805 682 811 734
rect 557 623 563 657
rect 597 623 603 657
rect 557 600 603 623
rect 375 551 381 585
rect 415 551 421 585
rect 193 513 239 536
rect -15 442 -9 494
rect 43 442 49 494
rect 193 479 199 513
rect 233 479 239 513
rect 193 441 239 479
rect 193 407 199 441
rect 233 407 239 441
rect 193 395 239 407
rect 375 513 421 551
rect 554 594 606 600
rect 554 536 606 542
rect 375 479 381 513
rect 415 479 421 513
rect 375 441 421 479
rect 375 407 381 441
rect 415 407 421 441
rect 208 293 272 296
rect 208 241 214 293
rect 266 241 272 293
rect 208 238 272 241
rect -32 157 -26 209
rect 26 206 32 209
rect 375 206 421 407
rect 557 513 603 536
rect 557 479 563 513
rect 597 479 603 513
rect 557 441 603 479
rect 747 442 753 494
rect 805 442 811 494
rect 557 407 563 441
rect 597 407 603 441
rect 557 395 603 407
rect 764 206 770 209
rect 26 200 770 206
rect 26 166 93 200
rect 127 166 165 200
rect 199 166 237 200
rect 271 166 309 200
rect 343 166 381 200
rect 415 166 453 200
rect 487 166 525 200
rect 559 166 597 200
rect 631 166 669 200
rect 703 166 770 200
rect 26 160 770 166
rect 26 157 32 160
rect 764 157 770 160
rect 822 157 828 209
rect 208 116 214 119
rect 0 70 214 116
rect 208 67 214 70
rect 266 116 272 119
rect 266 70 796 116
rect 266 67 272 70
<< via1 >>
rect 372 1912 424 1921
rect 372 1878 381 1912
rect 381 1878 415 1912
rect 415 1878 424 1912
rect 372 1869 424 1878
rect -9 1035 43 1044
rect -9 1001 0 1035
rect 0 1001 34 1035
rect 34 1001 43 1035
rect -9 992 43 1001
rect 753 1035 805 1044
rect 753 1001 762 1035
rect 762 1001 796 1035
rect 796 1001 805 1035
rect 753 992 805 1001
rect -9 725 43 734
rect -9 691 0 725
rect 0 691 34 725
rect 34 691 43 725
rect -9 682 43 691
rect 190 585 242 594
rect 190 551 199 585
rect 199 551 233 585
rect 233 551 242 585
rect 190 542 242 551
rect 753 725 805 734
rect 753 691 762 725
rect 762 691 796 725
rect 796 691 805 725
rect 753 682 805 691
rect -9 485 43 494
rect -9 451 0 485
rect 0 451 34 485
rect 34 451 43 485
rect -9 442 43 451
rect 554 585 606 594
rect 554 551 563 585
rect 563 551 597 585
rect 597 551 606 585
rect 554 542 606 551
rect 214 284 266 293
rect 214 250 223 284
rect 223 250 257 284
rect 257 250 266 284
rect 214 241 266 250
rect -26 157 26 209
rect 753 485 805 494
rect 753 451 762 485
rect 762 451 796 485
rect 796 451 805 485
rect 753 442 805 451
rect 770 157 822 209
rect 214 67 266 119
<< metal2 >>
rect -26 1050 26 1988
rect -26 1044 43 1050
rect -26 992 -9 1044
rect -26 986 43 992
rect -26 740 26 986
rect -26 734 43 740
rect -26 682 -9 734
rect -26 676 43 682
rect -26 500 26 676
rect 71 594 123 1988
rect 372 1921 424 1988
rect 190 594 242 600
rect 71 542 190 594
rect -26 494 43 500
rect -26 442 -9 494
rect -26 436 43 442
rect -26 209 26 436
rect -26 0 26 157
rect 71 0 123 542
rect 190 536 242 542
rect 214 293 266 299
rect 214 119 266 241
rect 214 61 266 67
rect 372 0 424 1869
rect 554 594 606 600
rect 673 594 725 1988
rect 770 1050 822 1988
rect 753 1044 822 1050
rect 805 992 822 1044
rect 753 986 822 992
rect 770 740 822 986
rect 753 734 822 740
rect 805 682 822 734
rect 753 676 822 682
rect 606 542 725 594
rect 554 536 606 542
rect 673 0 725 542
rect 770 500 822 676
rect 753 494 822 500
rect 805 442 822 494
rect 753 436 822 442
rect 770 209 822 436
rect 770 0 822 157
<< labels >>
rlabel metal1 0 70 796 116 0 WE
port 1 nsew
rlabel metal1 317 1214 363 1412 0 D
port 2 nsew
rlabel metal2 71 0 123 1988 0 BL
port 3 nsew
rlabel metal2 673 0 725 1988 0 BLB
port 4 nsew
rlabel metal2 372 0 424 1988 0 VDD
port 5 nsew
rlabel metal2 -26 0 26 1988 0 VSS
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1592 3976
<< end >>
