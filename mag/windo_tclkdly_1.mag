magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2982 582
<< pwell >>
rect 5 21 2939 203
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 583 47 613 147
rect 675 47 705 147
rect 951 47 981 131
rect 1043 47 1073 131
rect 1411 47 1441 131
rect 1503 47 1533 131
rect 1779 47 1809 131
rect 1871 47 1901 131
rect 2239 47 2269 131
rect 2331 47 2361 131
rect 2607 47 2637 131
rect 2699 47 2729 131
<< scpmoshvt >>
rect 951 303 981 497
rect 2331 303 2361 497
rect 2607 303 2637 497
rect 123 347 153 497
rect 1779 347 1809 497
rect 1503 369 1533 497
rect 491 377 521 497
rect 675 377 705 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 215 131
rect 245 47 583 68
rect 613 47 675 147
rect 705 47 765 68
rect 891 47 951 68
rect 981 47 1043 131
rect 1073 47 1411 68
rect 1441 47 1503 131
rect 1533 47 1593 68
rect 1719 47 1779 68
rect 1809 47 1871 131
rect 1901 47 2239 68
rect 2269 47 2331 131
rect 2361 47 2421 68
rect 2547 47 2607 68
rect 2637 47 2699 131
rect 2729 47 2789 68
rect 63 68 75 102
rect 109 68 123 102
rect 245 68 259 102
rect 293 68 351 102
rect 385 68 443 102
rect 477 68 535 102
rect 569 68 583 102
rect 705 68 719 102
rect 753 68 765 102
rect 891 68 903 102
rect 937 68 951 102
rect 1073 68 1087 102
rect 1121 68 1179 102
rect 1213 68 1271 102
rect 1305 68 1363 102
rect 1397 68 1411 102
rect 1533 68 1547 102
rect 1581 68 1593 102
rect 1719 68 1731 102
rect 1765 68 1779 102
rect 1901 68 1915 102
rect 1949 68 2007 102
rect 2041 68 2099 102
rect 2133 68 2191 102
rect 2225 68 2239 102
rect 2361 68 2375 102
rect 2409 68 2421 102
rect 2547 68 2559 102
rect 2593 68 2607 102
rect 2729 68 2743 102
rect 2777 68 2789 102
rect 63 102 123 131
rect 245 102 583 131
rect 705 102 765 147
rect 891 102 951 131
rect 1073 102 1411 131
rect 1533 102 1593 131
rect 1719 102 1779 131
rect 1901 102 2239 131
rect 2361 102 2421 131
rect 2547 102 2607 131
rect 2729 102 2789 131
rect 276 131 583 147
<< pdiff >>
rect 891 303 951 442
rect 981 303 1041 442
rect 2271 303 2331 442
rect 2361 303 2421 442
rect 2547 303 2607 442
rect 2637 303 2697 442
rect 63 347 123 442
rect 153 347 213 442
rect 1719 347 1779 442
rect 1809 347 1869 442
rect 1443 369 1503 442
rect 1533 369 1593 442
rect 431 377 491 442
rect 521 377 675 442
rect 705 377 765 442
rect 63 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 213 476
rect 431 442 443 476
rect 477 442 491 476
rect 521 442 535 476
rect 569 442 675 476
rect 705 442 719 476
rect 753 442 765 476
rect 891 442 903 476
rect 937 442 951 476
rect 981 442 995 476
rect 1029 442 1041 476
rect 1443 442 1455 476
rect 1489 442 1503 476
rect 1533 442 1547 476
rect 1581 442 1593 476
rect 1719 442 1731 476
rect 1765 442 1779 476
rect 1809 442 1823 476
rect 1857 442 1869 476
rect 2271 442 2283 476
rect 2317 442 2331 476
rect 2361 442 2375 476
rect 2409 442 2421 476
rect 2547 442 2559 476
rect 2593 442 2607 476
rect 2637 442 2651 476
rect 2685 442 2697 476
rect 63 476 123 497
rect 153 476 213 497
rect 431 476 491 497
rect 521 476 675 497
rect 705 476 765 497
rect 891 476 951 497
rect 981 476 1041 497
rect 1443 476 1503 497
rect 1533 476 1593 497
rect 1719 476 1779 497
rect 1809 476 1869 497
rect 2271 476 2331 497
rect 2361 476 2421 497
rect 2547 476 2607 497
rect 2637 476 2697 497
<< ndiffc >>
rect 75 68 109 102
rect 259 68 293 102
rect 351 68 385 102
rect 443 68 477 102
rect 535 68 569 102
rect 719 68 753 102
rect 903 68 937 102
rect 1087 68 1121 102
rect 1179 68 1213 102
rect 1271 68 1305 102
rect 1363 68 1397 102
rect 1547 68 1581 102
rect 1731 68 1765 102
rect 1915 68 1949 102
rect 2007 68 2041 102
rect 2099 68 2133 102
rect 2191 68 2225 102
rect 2375 68 2409 102
rect 2559 68 2593 102
rect 2743 68 2777 102
<< pdiffc >>
rect 75 442 109 476
rect 167 442 201 476
rect 443 442 477 476
rect 535 442 569 476
rect 719 442 753 476
rect 903 442 937 476
rect 995 442 1029 476
rect 1455 442 1489 476
rect 1547 442 1581 476
rect 1731 442 1765 476
rect 1823 442 1857 476
rect 2283 442 2317 476
rect 2375 442 2409 476
rect 2559 442 2593 476
rect 2651 442 2685 476
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 583 21 613 47
rect 675 21 705 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1411 21 1441 47
rect 1503 21 1533 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 2239 21 2269 47
rect 2331 21 2361 47
rect 2607 21 2637 47
rect 2699 21 2729 47
rect 123 131 153 211
rect 215 131 245 211
rect 951 131 981 211
rect 1043 131 1073 211
rect 1411 131 1441 211
rect 1503 131 1533 211
rect 1779 131 1809 211
rect 1871 131 1901 211
rect 2239 131 2269 211
rect 2331 131 2361 211
rect 2607 131 2637 211
rect 2699 131 2729 211
rect 583 147 613 211
rect 675 147 705 211
rect 105 211 245 221
rect 473 211 705 221
rect 933 211 1073 221
rect 1393 211 1533 221
rect 1761 211 1901 221
rect 2221 211 2729 221
rect 105 221 121 255
rect 155 221 245 255
rect 473 221 489 255
rect 523 221 705 255
rect 933 221 949 255
rect 983 221 1073 255
rect 1393 221 1409 255
rect 1443 221 1533 255
rect 1761 221 1777 255
rect 1811 221 1901 255
rect 2221 221 2237 255
rect 2271 221 2729 255
rect 105 255 245 265
rect 473 255 705 265
rect 933 255 1073 265
rect 1393 255 1533 265
rect 1761 255 1901 265
rect 2221 255 2729 265
rect 123 265 153 347
rect 491 265 521 377
rect 675 265 705 377
rect 951 265 981 303
rect 1503 265 1533 369
rect 1779 265 1809 347
rect 2331 265 2361 303
rect 2607 265 2637 303
rect 123 497 153 523
rect 491 497 521 523
rect 675 497 705 523
rect 951 497 981 523
rect 1503 497 1533 523
rect 1779 497 1809 523
rect 2331 497 2361 523
rect 2607 497 2637 523
<< polycont >>
rect 121 221 155 255
rect 489 221 523 255
rect 949 221 983 255
rect 1409 221 1443 255
rect 1777 221 1811 255
rect 2237 221 2271 255
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2944 17
rect 259 17 293 68
rect 351 17 385 68
rect 443 17 477 68
rect 535 17 569 68
rect 1087 17 1121 68
rect 1179 17 1213 68
rect 1271 17 1305 68
rect 1363 17 1397 68
rect 1915 17 1949 68
rect 2007 17 2041 68
rect 2099 17 2133 68
rect 2191 17 2225 68
rect 2743 17 2777 68
rect 75 51 109 68
rect 719 51 753 68
rect 903 51 937 68
rect 1547 51 1581 68
rect 1731 51 1765 68
rect 2375 51 2409 68
rect 2559 51 2593 68
rect 937 85 1029 102
rect 1455 85 1547 102
rect 1581 85 1593 102
rect 75 102 109 153
rect 259 102 293 119
rect 351 102 385 119
rect 443 102 477 119
rect 535 102 569 119
rect 719 102 753 153
rect 903 102 1029 119
rect 1087 102 1121 119
rect 1179 102 1213 119
rect 1271 102 1305 119
rect 1363 102 1397 119
rect 1455 102 1593 119
rect 1731 102 1765 153
rect 1915 102 1949 119
rect 2007 102 2041 119
rect 2099 102 2133 119
rect 2191 102 2225 153
rect 2375 102 2409 357
rect 2559 102 2593 153
rect 2743 102 2777 119
rect 995 119 1029 153
rect 1455 119 1489 153
rect 1823 119 1857 221
rect 29 153 109 187
rect 719 153 799 187
rect 995 153 1213 187
rect 1455 153 1581 187
rect 1685 153 1765 187
rect 2191 153 2271 187
rect 2559 153 2639 187
rect 29 187 63 357
rect 765 187 845 221
rect 1179 187 1213 221
rect 1547 187 1581 357
rect 1685 187 1719 289
rect 2237 187 2271 221
rect 2605 187 2685 221
rect 105 221 121 255
rect 155 221 247 255
rect 351 221 489 255
rect 523 221 539 255
rect 811 221 949 255
rect 983 221 1075 255
rect 1351 221 1409 255
rect 1443 221 1459 255
rect 1761 221 1777 255
rect 1811 221 1857 255
rect 2221 221 2237 255
rect 2271 221 2287 255
rect 2651 221 2685 442
rect 305 255 385 289
rect 1041 255 1075 289
rect 1179 255 1213 357
rect 305 289 339 323
rect 627 289 1075 323
rect 1685 289 1857 323
rect 293 323 339 357
rect 581 323 661 357
rect 1823 323 1857 442
rect 29 357 167 391
rect 535 357 615 391
rect 995 357 1213 391
rect 1455 357 1581 391
rect 2283 357 2409 391
rect 167 391 201 442
rect 535 391 569 442
rect 995 391 1029 442
rect 1455 391 1489 442
rect 2283 391 2317 442
rect 75 425 109 442
rect 443 425 477 442
rect 719 425 753 442
rect 903 425 937 442
rect 1547 425 1581 442
rect 1731 425 1765 442
rect 2375 425 2409 442
rect 2559 425 2593 442
rect 75 476 109 527
rect 167 476 201 493
rect 443 476 477 527
rect 535 476 569 493
rect 719 476 753 527
rect 903 476 937 527
rect 995 476 1029 493
rect 1455 476 1489 493
rect 1547 476 1581 527
rect 1731 476 1765 527
rect 1823 476 1857 493
rect 2283 476 2317 493
rect 2375 476 2409 527
rect 2559 476 2593 527
rect 2651 476 2685 493
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2944 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 1593 85 1627 119
rect 1823 85 1857 119
rect 1179 221 1213 255
rect 1317 221 1351 255
rect 259 323 293 357
rect 167 357 201 391
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
<< metal1 >>
rect 0 -48 2944 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2944 17
rect 0 17 2944 48
rect 1581 79 1639 85
rect 1811 79 1869 85
rect 1581 85 1593 119
rect 1627 85 1639 88
rect 1811 85 1823 88
rect 1857 85 1869 119
rect 1627 88 1823 116
rect 1627 116 1639 119
rect 1811 116 1823 119
rect 1581 119 1639 125
rect 1811 119 1869 125
rect 1167 215 1225 221
rect 1305 215 1363 221
rect 1167 221 1179 255
rect 1213 221 1225 224
rect 1305 221 1317 224
rect 1351 221 1363 255
rect 1213 224 1317 252
rect 1213 252 1225 255
rect 1305 252 1317 255
rect 1167 255 1225 261
rect 1305 255 1363 261
rect 247 317 305 323
rect 247 323 259 326
rect 293 323 305 357
rect 216 326 259 351
rect 155 351 259 357
rect 155 357 167 391
rect 201 357 305 363
rect 201 363 244 388
rect 201 388 213 391
rect 155 391 213 397
rect 0 496 2944 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2944 561
rect 0 561 2944 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
rlabel locali s 719 51 753 85 0 n1
rlabel locali s 903 51 937 85 0 n2
rlabel locali s 1547 51 1581 85 0 n3
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 Y1
port 6 nsew signal output
flabel locali s 1685 153 1719 187 0 FreeSans 200 0 0 0 Y2
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2944 544
string GENERATOR windo-gen windo_tclkdly_1 from sticks/windo_tclkdly_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 2944 544
string MASKHINTS_NSDM 0 -38 2944 203
string MASKHINTS_PSDM 0 271 2944 582
<< end >>
