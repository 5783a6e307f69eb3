magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 5 21 1283 203
<< scnmos >>
rect 123 47 153 183
rect 307 47 337 183
rect 675 47 705 183
rect 767 47 797 183
rect 859 47 889 183
rect 951 47 981 183
rect 1043 47 1073 183
rect 1135 47 1165 183
<< scpmoshvt >>
rect 123 303 153 497
rect 491 303 521 497
rect 222 413 422 497
rect 859 413 889 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 307 68
rect 337 47 489 68
rect 615 47 675 68
rect 705 47 767 183
rect 797 47 859 68
rect 889 47 951 68
rect 981 47 1043 68
rect 1073 47 1135 183
rect 1165 47 1225 68
rect 63 68 75 102
rect 109 68 123 102
rect 153 68 167 102
rect 201 68 307 102
rect 337 68 443 102
rect 477 68 489 102
rect 615 68 627 102
rect 661 68 675 102
rect 797 68 811 102
rect 845 68 859 102
rect 889 68 903 102
rect 937 68 951 102
rect 981 68 995 102
rect 1029 68 1043 102
rect 1165 68 1179 102
rect 1213 68 1225 102
rect 63 102 123 183
rect 153 102 307 183
rect 337 102 489 183
rect 615 102 675 183
rect 797 102 859 183
rect 889 102 951 183
rect 981 102 1043 183
rect 1165 102 1225 183
<< pdiff >>
rect 63 303 123 442
rect 153 303 203 413
rect 441 303 491 413
rect 521 303 828 413
rect 153 413 222 442
rect 422 413 491 442
rect 521 413 859 442
rect 889 413 949 442
rect 63 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 222 476
rect 422 442 443 476
rect 477 442 491 476
rect 521 442 535 476
rect 569 442 627 476
rect 661 442 719 476
rect 753 442 811 476
rect 845 442 859 476
rect 889 442 903 476
rect 937 442 949 476
rect 63 476 123 497
rect 153 476 222 497
rect 422 476 491 497
rect 521 476 859 497
rect 889 476 949 497
<< ndiffc >>
rect 75 68 109 102
rect 167 68 201 102
rect 443 68 477 102
rect 627 68 661 102
rect 811 68 845 102
rect 903 68 937 102
rect 995 68 1029 102
rect 1179 68 1213 102
<< pdiffc >>
rect 75 442 109 476
rect 167 442 201 476
rect 443 442 477 476
rect 535 442 569 476
rect 627 442 661 476
rect 719 442 753 476
rect 811 442 845 476
rect 903 442 937 476
<< poly >>
rect 123 21 153 47
rect 307 21 337 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 123 183 153 211
rect 307 183 337 211
rect 675 183 705 211
rect 767 183 797 211
rect 859 183 889 211
rect 951 183 981 211
rect 1043 183 1073 347
rect 1135 183 1165 211
rect 105 211 337 221
rect 473 211 539 221
rect 611 211 705 221
rect 749 211 815 221
rect 859 211 999 221
rect 1117 211 1183 221
rect 105 221 121 255
rect 155 221 337 255
rect 473 221 489 255
rect 523 221 539 255
rect 611 221 627 255
rect 661 221 705 255
rect 749 221 765 255
rect 799 221 815 255
rect 859 221 949 255
rect 983 221 999 255
rect 1117 221 1133 255
rect 1167 221 1183 255
rect 105 255 337 265
rect 473 255 539 265
rect 611 255 705 265
rect 749 255 815 265
rect 859 255 999 265
rect 1117 255 1183 265
rect 123 265 153 303
rect 491 265 521 303
rect 222 313 422 323
rect 859 313 953 323
rect 222 323 305 357
rect 339 323 422 357
rect 859 323 903 357
rect 937 323 953 357
rect 1025 347 1091 357
rect 222 357 422 413
rect 859 357 953 367
rect 1025 357 1041 391
rect 1075 357 1091 391
rect 859 367 889 413
rect 1025 391 1091 401
rect 123 497 153 523
rect 222 497 422 523
rect 491 497 521 523
rect 859 497 889 523
<< polycont >>
rect 121 221 155 255
rect 489 221 523 255
rect 627 221 661 255
rect 765 221 799 255
rect 949 221 983 255
rect 1133 221 1167 255
rect 305 323 339 357
rect 903 323 937 357
rect 1041 357 1075 391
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
rect 1259 -17 1288 17
rect 167 17 201 68
rect 903 17 937 68
rect 75 51 109 68
rect 443 51 477 68
rect 627 51 661 68
rect 811 51 845 68
rect 995 51 1029 68
rect 1179 51 1213 68
rect 351 85 443 102
rect 615 85 627 102
rect 799 85 811 102
rect 1029 85 1041 102
rect 75 102 109 153
rect 167 102 201 119
rect 351 102 477 119
rect 615 102 661 119
rect 799 102 845 119
rect 903 102 937 119
rect 995 102 1041 119
rect 1179 102 1213 153
rect 259 119 385 153
rect 627 119 661 153
rect 29 153 109 187
rect 259 153 293 187
rect 489 153 523 221
rect 627 153 1213 187
rect 29 187 63 357
rect 167 187 201 221
rect 105 221 121 255
rect 155 221 201 255
rect 397 221 431 289
rect 473 221 489 255
rect 523 221 539 255
rect 581 221 627 255
rect 661 221 707 255
rect 749 221 765 255
rect 799 221 891 255
rect 933 221 949 255
rect 983 221 1075 255
rect 1117 221 1133 255
rect 1167 221 1259 255
rect 397 289 937 323
rect 293 323 305 357
rect 339 323 355 357
rect 887 323 903 357
rect 937 323 953 357
rect 29 357 109 391
rect 259 357 293 391
rect 443 357 937 391
rect 1025 357 1041 391
rect 1075 357 1167 391
rect 75 391 109 442
rect 259 391 339 425
rect 443 391 477 442
rect 167 425 201 442
rect 305 425 351 459
rect 535 425 569 442
rect 627 425 661 442
rect 719 425 753 442
rect 811 425 845 442
rect 903 425 949 442
rect 937 442 949 459
rect 75 476 109 493
rect 167 476 201 527
rect 443 476 477 493
rect 535 476 569 527
rect 627 476 661 527
rect 719 476 753 527
rect 811 476 845 527
rect 903 476 937 493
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
rect 1259 527 1288 561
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
rect 581 85 615 119
rect 765 85 799 119
rect 1041 85 1075 119
rect 167 153 201 187
rect 259 187 293 221
rect 397 187 431 221
rect 259 323 293 357
rect 351 425 385 459
rect 949 425 983 459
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
<< metal1 >>
rect 0 -48 1288 -17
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
rect 1259 -17 1288 17
rect 0 17 1288 48
rect 569 79 627 85
rect 753 79 811 85
rect 1029 79 1087 85
rect 569 85 581 88
rect 615 85 627 119
rect 753 85 765 119
rect 799 85 811 88
rect 1029 85 1041 88
rect 1075 85 1087 119
rect 400 88 581 116
rect 799 88 1041 116
rect 400 116 428 122
rect 569 116 581 119
rect 799 116 811 119
rect 1029 116 1041 119
rect 569 119 627 125
rect 753 119 811 125
rect 1029 119 1087 125
rect 170 122 428 147
rect 155 147 428 150
rect 155 150 213 153
rect 400 150 428 181
rect 155 153 167 187
rect 201 153 213 187
rect 247 181 305 187
rect 385 181 443 187
rect 155 187 213 193
rect 247 187 259 221
rect 293 187 305 221
rect 385 187 397 221
rect 431 187 443 221
rect 247 221 305 227
rect 385 221 443 227
rect 262 227 290 317
rect 247 317 305 323
rect 247 323 259 357
rect 293 323 305 357
rect 247 357 305 363
rect 339 419 397 425
rect 937 419 995 425
rect 339 425 351 459
rect 385 425 397 428
rect 937 425 949 428
rect 983 425 995 459
rect 385 428 949 456
rect 385 456 397 459
rect 937 456 949 459
rect 339 459 397 465
rect 937 459 995 465
rect 0 496 1288 527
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
rect 1259 527 1288 561
rect 0 561 1288 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
rlabel locali s 627 51 661 85 0 dyn
rlabel locali s 443 51 477 85 0 fb
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 765 221 799 255 0 FreeSans 200 0 0 0 S
port 3 nsew signal input
flabel locali s 1041 357 1075 391 0 FreeSans 200 0 0 0 SN
port 4 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 CLK
port 5 nsew signal input
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 FCLK
port 6 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 X
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 544
string GENERATOR windo-gen windo_dmux2f_1 from sticks/windo_dmux2f_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
<< end >>
