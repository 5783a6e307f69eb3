magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2246 582
<< pwell >>
rect 5 21 2203 203
<< scnmos >>
rect 123 47 153 131
rect 675 47 705 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1135 47 1165 131
rect 1687 47 1717 147
rect 1779 47 1809 147
rect 2055 47 2085 131
<< scpmoshvt >>
rect 1687 303 1717 497
rect 1779 303 1809 497
rect 307 367 337 497
rect 1503 367 1533 497
rect 123 413 153 497
rect 431 413 581 497
rect 1259 413 1409 497
rect 2055 413 2085 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 213 68
rect 615 47 675 68
rect 705 47 767 131
rect 797 47 859 131
rect 889 47 951 68
rect 981 47 1043 131
rect 1073 47 1135 131
rect 1165 47 1225 68
rect 1627 47 1687 68
rect 1717 47 1779 147
rect 1809 47 2055 68
rect 2085 47 2145 68
rect 63 68 75 102
rect 109 68 123 102
rect 153 68 167 102
rect 201 68 213 102
rect 615 68 627 102
rect 661 68 675 102
rect 889 68 903 102
rect 937 68 951 102
rect 1165 68 1179 102
rect 1213 68 1225 102
rect 1627 68 1639 102
rect 1673 68 1687 102
rect 1809 68 1823 102
rect 1857 68 2007 102
rect 2041 68 2055 102
rect 2085 68 2099 102
rect 2133 68 2145 102
rect 63 102 123 131
rect 153 102 213 131
rect 615 102 675 131
rect 889 102 951 131
rect 1165 102 1225 131
rect 1627 102 1687 147
rect 1809 102 2055 131
rect 2085 102 2145 131
rect 1809 131 2024 147
<< pdiff >>
rect 1564 303 1687 367
rect 1717 303 1779 442
rect 1809 303 2024 413
rect 184 367 307 413
rect 337 367 387 413
rect 1453 367 1503 413
rect 1533 367 1687 442
rect 63 413 123 442
rect 153 413 307 442
rect 337 413 431 442
rect 581 413 1259 442
rect 1409 413 1503 442
rect 1809 413 2055 442
rect 2085 413 2145 442
rect 63 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 259 476
rect 293 442 307 476
rect 337 442 351 476
rect 385 442 431 476
rect 581 442 627 476
rect 661 442 719 476
rect 753 442 811 476
rect 845 442 903 476
rect 937 442 995 476
rect 1029 442 1087 476
rect 1121 442 1179 476
rect 1213 442 1259 476
rect 1409 442 1455 476
rect 1489 442 1503 476
rect 1533 442 1547 476
rect 1581 442 1639 476
rect 1673 442 1687 476
rect 1717 442 1731 476
rect 1765 442 1779 476
rect 1809 442 1823 476
rect 1857 442 2007 476
rect 2041 442 2055 476
rect 2085 442 2099 476
rect 2133 442 2145 476
rect 63 476 123 497
rect 153 476 307 497
rect 337 476 431 497
rect 581 476 1259 497
rect 1409 476 1503 497
rect 1533 476 1687 497
rect 1717 476 1779 497
rect 1809 476 2055 497
rect 2085 476 2145 497
<< ndiffc >>
rect 75 68 109 102
rect 167 68 201 102
rect 627 68 661 102
rect 903 68 937 102
rect 1179 68 1213 102
rect 1639 68 1673 102
rect 1823 68 1857 102
rect 2007 68 2041 102
rect 2099 68 2133 102
<< pdiffc >>
rect 75 442 109 476
rect 167 442 201 476
rect 259 442 293 476
rect 351 442 385 476
rect 627 442 661 476
rect 719 442 753 476
rect 811 442 845 476
rect 903 442 937 476
rect 995 442 1029 476
rect 1087 442 1121 476
rect 1179 442 1213 476
rect 1455 442 1489 476
rect 1547 442 1581 476
rect 1639 442 1673 476
rect 1731 442 1765 476
rect 1823 442 1857 476
rect 2007 442 2041 476
rect 2099 442 2133 476
<< poly >>
rect 123 21 153 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 1687 21 1717 47
rect 1779 21 1809 47
rect 2055 21 2085 47
rect 123 131 153 211
rect 675 131 705 211
rect 767 131 797 313
rect 859 131 889 211
rect 951 131 981 211
rect 1043 131 1073 211
rect 1135 131 1165 313
rect 2055 131 2085 211
rect 1687 147 1717 211
rect 1779 147 1809 211
rect 105 211 171 221
rect 289 211 355 221
rect 657 211 723 221
rect 841 211 981 221
rect 1025 211 1091 221
rect 1485 211 1551 221
rect 1669 211 1735 221
rect 1779 211 2103 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 255
rect 339 221 355 255
rect 657 221 673 255
rect 707 221 723 255
rect 841 221 857 255
rect 891 221 981 255
rect 1025 221 1041 255
rect 1075 221 1091 255
rect 1485 221 1501 255
rect 1535 221 1551 255
rect 1669 221 1685 255
rect 1719 221 1735 255
rect 1779 221 2053 255
rect 2087 221 2103 255
rect 105 255 171 265
rect 289 255 355 265
rect 657 255 723 265
rect 841 255 981 265
rect 1025 255 1091 265
rect 1485 255 1551 265
rect 1669 255 1735 265
rect 1779 255 2103 265
rect 123 265 153 413
rect 307 265 337 367
rect 1503 265 1533 367
rect 1687 265 1717 303
rect 1779 265 1809 303
rect 2055 265 2085 413
rect 431 279 581 289
rect 1259 279 1409 289
rect 431 289 489 323
rect 523 289 581 323
rect 1259 289 1317 323
rect 1351 289 1409 323
rect 749 313 815 323
rect 1117 313 1183 323
rect 431 323 581 413
rect 749 323 765 357
rect 799 323 815 357
rect 1117 323 1133 357
rect 1167 323 1183 357
rect 1259 323 1409 413
rect 749 357 815 367
rect 1117 357 1183 367
rect 123 497 153 523
rect 307 497 337 523
rect 431 497 581 523
rect 1259 497 1409 523
rect 1503 497 1533 523
rect 1687 497 1717 523
rect 1779 497 1809 523
rect 2055 497 2085 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 673 221 707 255
rect 857 221 891 255
rect 1041 221 1075 255
rect 1501 221 1535 255
rect 1685 221 1719 255
rect 2053 221 2087 255
rect 489 289 523 323
rect 1317 289 1351 323
rect 765 323 799 357
rect 1133 323 1167 357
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
rect 2179 -17 2208 17
rect 167 17 201 68
rect 903 17 937 68
rect 1823 17 1857 68
rect 2007 17 2041 68
rect 75 51 109 68
rect 627 51 661 68
rect 1179 51 1213 68
rect 1639 51 1673 68
rect 2099 51 2133 68
rect 535 85 627 102
rect 661 85 753 102
rect 1213 85 1271 102
rect 1673 85 1765 102
rect 75 102 109 153
rect 167 102 201 119
rect 535 102 753 119
rect 903 102 937 119
rect 1179 102 1271 119
rect 1639 102 1765 119
rect 1823 102 1857 119
rect 2007 102 2041 119
rect 2099 102 2133 153
rect 443 119 569 153
rect 719 119 753 153
rect 1731 119 1765 153
rect 29 153 109 187
rect 213 153 477 187
rect 719 153 1673 187
rect 1731 153 1857 187
rect 2099 153 2179 187
rect 29 187 63 289
rect 167 187 247 221
rect 1639 187 1673 221
rect 1823 187 1857 357
rect 2145 187 2179 289
rect 105 221 121 255
rect 155 221 247 255
rect 289 221 305 255
rect 339 221 615 255
rect 657 221 673 255
rect 707 221 799 255
rect 841 221 857 255
rect 891 221 907 255
rect 949 221 1041 255
rect 1075 221 1091 255
rect 1167 221 1213 255
rect 1485 221 1501 255
rect 1535 221 1551 255
rect 1639 221 1685 255
rect 1719 221 1735 255
rect 1961 221 2053 255
rect 2087 221 2103 255
rect 167 255 247 289
rect 857 255 891 323
rect 1179 255 1259 289
rect 1501 255 1535 357
rect 1961 255 1995 357
rect 167 289 385 323
rect 473 289 489 323
rect 523 289 539 323
rect 1225 289 1259 357
rect 1301 289 1317 323
rect 1351 289 1409 323
rect 29 323 63 357
rect 351 323 385 442
rect 477 323 523 357
rect 749 323 765 357
rect 799 323 815 357
rect 1117 323 1133 357
rect 1167 323 1183 357
rect 2145 323 2179 357
rect 29 357 109 391
rect 673 357 799 391
rect 1041 357 1167 391
rect 1225 357 1535 391
rect 1731 357 1857 391
rect 1915 357 1995 391
rect 2099 357 2179 391
rect 75 391 109 442
rect 1731 391 1765 442
rect 1915 391 1949 425
rect 2099 391 2133 442
rect 167 425 201 442
rect 259 425 293 442
rect 627 425 661 442
rect 719 425 753 442
rect 811 425 845 442
rect 903 425 937 442
rect 995 425 1029 442
rect 1087 425 1121 442
rect 1179 425 1213 442
rect 1305 425 1409 459
rect 1443 425 1489 442
rect 1547 425 1581 442
rect 1639 425 1673 442
rect 1823 425 1857 442
rect 2007 425 2041 442
rect 1443 442 1455 459
rect 75 476 109 493
rect 167 476 201 527
rect 259 476 293 527
rect 351 476 385 493
rect 627 476 661 527
rect 719 476 753 527
rect 811 476 845 527
rect 903 476 937 527
rect 995 476 1029 527
rect 1087 476 1121 527
rect 1179 476 1213 527
rect 1455 476 1489 493
rect 1547 476 1581 527
rect 1639 476 1673 527
rect 1731 476 1765 493
rect 1823 476 1857 527
rect 2007 476 2041 527
rect 2099 476 2133 493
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
rect 2179 527 2208 561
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
rect 1271 85 1305 119
rect 581 187 615 221
rect 1133 221 1167 255
rect 29 289 63 323
rect 1409 289 1443 323
rect 2145 289 2179 323
rect 443 323 477 357
rect 1271 425 1305 459
rect 1409 425 1443 459
rect 1915 425 1949 459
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
<< metal1 >>
rect 0 -48 2208 -17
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
rect 2179 -17 2208 17
rect 0 17 2208 48
rect 1259 79 1317 85
rect 1259 85 1271 119
rect 1305 85 1317 119
rect 1259 119 1317 125
rect 1274 125 1302 419
rect 584 156 1164 181
rect 569 181 1164 184
rect 569 184 627 187
rect 1136 184 1164 215
rect 569 187 581 221
rect 615 187 627 221
rect 1121 215 1179 221
rect 569 221 627 227
rect 1121 221 1133 255
rect 1167 221 1179 255
rect 1121 255 1179 261
rect 17 283 75 289
rect 1397 283 1455 289
rect 2133 283 2191 289
rect 17 289 29 323
rect 63 289 75 292
rect 1397 289 1409 323
rect 1443 289 1455 292
rect 2133 289 2145 292
rect 2179 289 2191 323
rect 63 292 198 320
rect 1443 292 2145 320
rect 431 317 489 323
rect 63 320 75 323
rect 170 320 198 326
rect 1443 320 1455 323
rect 2133 320 2145 323
rect 17 323 75 329
rect 431 323 443 326
rect 477 323 489 357
rect 1397 323 1455 329
rect 2133 323 2191 329
rect 170 326 443 354
rect 431 354 443 357
rect 431 357 489 363
rect 1259 419 1317 425
rect 1397 419 1455 425
rect 1903 419 1961 425
rect 1259 425 1271 459
rect 1305 425 1317 459
rect 1397 425 1409 459
rect 1443 425 1455 428
rect 1903 425 1915 428
rect 1949 425 1961 459
rect 1443 428 1915 456
rect 1443 456 1455 459
rect 1903 456 1915 459
rect 1259 459 1317 465
rect 1397 459 1455 465
rect 1903 459 1961 465
rect 0 496 2208 527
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
rect 2179 527 2208 561
rect 0 561 2208 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
rlabel locali s 627 51 661 85 0 dyn1
rlabel locali s 1179 51 1213 85 0 dyn2
rlabel locali s 75 51 109 85 0 fb1
rlabel locali s 2099 51 2133 85 0 fb2
flabel locali s 673 221 707 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 765 357 799 391 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 1133 357 1167 391 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 D
port 4 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 CLK
port 5 nsew signal input
flabel locali s 857 221 891 255 0 FreeSans 200 0 0 0 FCLK
port 6 nsew signal input
flabel locali s 1685 85 1719 119 0 FreeSans 200 0 0 0 X
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2208 544
string GENERATOR windo-gen windo_cdlao22_1 from sticks/windo_cdlao22_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 2208 544
string MASKHINTS_NSDM 0 -38 2208 203
string MASKHINTS_PSDM 0 271 2208 582
<< end >>
