magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 5 21 1099 203
<< scnmos >>
rect 123 47 153 147
rect 399 47 429 157
rect 583 47 613 183
rect 675 47 705 183
rect 951 47 981 131
<< scpmoshvt >>
rect 123 303 153 497
rect 215 303 245 497
rect 314 413 514 497
rect 951 413 981 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 399 68
rect 429 47 583 68
rect 613 47 675 68
rect 705 47 765 68
rect 891 47 951 68
rect 981 47 1041 68
rect 63 68 75 102
rect 109 68 123 102
rect 153 68 167 102
rect 201 68 259 102
rect 293 68 399 102
rect 429 68 535 102
rect 569 68 583 102
rect 613 68 627 102
rect 661 68 675 102
rect 705 68 719 102
rect 753 68 765 102
rect 891 68 903 102
rect 937 68 951 102
rect 981 68 995 102
rect 1029 68 1041 102
rect 63 102 123 147
rect 153 102 399 147
rect 429 102 583 157
rect 613 102 675 183
rect 705 102 765 183
rect 891 102 951 131
rect 981 102 1041 131
rect 184 147 399 157
rect 533 157 583 183
<< pdiff >>
rect 63 303 123 442
rect 153 303 215 442
rect 245 303 295 413
rect 245 413 314 442
rect 514 413 951 442
rect 981 413 1041 442
rect 63 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 215 476
rect 245 442 259 476
rect 293 442 314 476
rect 514 442 535 476
rect 569 442 627 476
rect 661 442 719 476
rect 753 442 903 476
rect 937 442 951 476
rect 981 442 995 476
rect 1029 442 1041 476
rect 63 476 123 497
rect 153 476 215 497
rect 245 476 314 497
rect 514 476 951 497
rect 981 476 1041 497
<< ndiffc >>
rect 75 68 109 102
rect 167 68 201 102
rect 259 68 293 102
rect 535 68 569 102
rect 627 68 661 102
rect 719 68 753 102
rect 903 68 937 102
rect 995 68 1029 102
<< pdiffc >>
rect 75 442 109 476
rect 167 442 201 476
rect 259 442 293 476
rect 535 442 569 476
rect 627 442 661 476
rect 719 442 753 476
rect 903 442 937 476
rect 995 442 1029 476
<< poly >>
rect 123 21 153 47
rect 399 21 429 47
rect 583 21 613 47
rect 675 21 705 47
rect 951 21 981 47
rect 951 131 981 211
rect 123 147 153 211
rect 399 157 429 211
rect 583 183 613 211
rect 675 183 705 313
rect 105 211 171 221
rect 215 211 309 221
rect 381 211 447 221
rect 565 211 631 221
rect 933 211 999 221
rect 105 221 121 255
rect 155 221 171 255
rect 215 221 259 255
rect 293 221 309 255
rect 381 221 397 255
rect 431 221 447 255
rect 565 221 581 255
rect 615 221 631 255
rect 933 221 949 255
rect 983 221 999 255
rect 105 255 171 265
rect 215 255 309 265
rect 381 255 447 265
rect 565 255 631 265
rect 933 255 999 265
rect 123 265 153 303
rect 215 265 245 303
rect 951 265 981 413
rect 314 313 514 323
rect 657 313 723 323
rect 314 323 397 357
rect 431 323 514 357
rect 657 323 673 357
rect 707 323 723 357
rect 314 357 514 413
rect 657 357 723 367
rect 123 497 153 523
rect 215 497 245 523
rect 314 497 514 523
rect 951 497 981 523
<< polycont >>
rect 121 221 155 255
rect 259 221 293 255
rect 397 221 431 255
rect 581 221 615 255
rect 949 221 983 255
rect 397 323 431 357
rect 673 323 707 357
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
rect 1075 -17 1104 17
rect 167 17 201 68
rect 259 17 293 68
rect 903 17 937 68
rect 75 51 109 68
rect 535 51 569 68
rect 627 51 661 68
rect 719 51 753 68
rect 995 51 1029 68
rect 385 85 431 119
rect 523 85 535 102
rect 753 85 765 102
rect 75 102 109 153
rect 167 102 201 119
rect 259 102 293 119
rect 523 102 569 119
rect 627 102 661 153
rect 719 102 765 119
rect 903 102 937 119
rect 995 102 1029 153
rect 29 153 109 187
rect 167 153 799 187
rect 995 153 1075 187
rect 29 187 63 357
rect 167 187 201 221
rect 765 187 845 221
rect 1041 187 1075 289
rect 105 221 121 255
rect 155 221 201 255
rect 243 221 259 255
rect 293 221 305 255
rect 381 221 397 255
rect 431 221 523 255
rect 565 221 581 255
rect 615 221 707 255
rect 811 221 949 255
rect 983 221 999 255
rect 167 255 201 289
rect 167 289 293 323
rect 259 323 293 442
rect 381 323 397 357
rect 431 323 581 357
rect 657 323 673 357
rect 707 323 723 357
rect 1041 323 1075 357
rect 29 357 109 391
rect 673 357 799 391
rect 995 357 1075 391
rect 75 391 109 442
rect 995 391 1029 442
rect 167 425 201 442
rect 535 425 569 442
rect 627 425 661 442
rect 719 425 753 442
rect 903 425 937 442
rect 75 476 109 493
rect 167 476 201 527
rect 259 476 293 493
rect 535 476 569 527
rect 627 476 661 527
rect 719 476 753 527
rect 903 476 937 527
rect 995 476 1029 493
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
rect 1075 527 1104 561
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
rect 351 85 385 119
rect 489 85 523 119
rect 765 85 799 119
rect 305 221 339 255
rect 1041 289 1075 323
rect 581 323 615 357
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
<< metal1 >>
rect 0 -48 1104 -17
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
rect 1075 -17 1104 17
rect 0 17 1104 48
rect 339 79 397 85
rect 477 79 535 85
rect 753 79 811 85
rect 339 85 351 119
rect 385 85 397 119
rect 477 85 489 119
rect 523 85 535 88
rect 753 85 765 88
rect 799 85 811 119
rect 523 88 765 116
rect 523 116 535 119
rect 753 116 765 119
rect 339 119 397 125
rect 477 119 535 125
rect 753 119 811 125
rect 354 125 382 156
rect 308 156 382 184
rect 308 184 336 215
rect 293 215 351 221
rect 293 221 305 255
rect 339 221 351 255
rect 293 255 351 261
rect 1029 283 1087 289
rect 1029 289 1041 292
rect 1075 289 1087 323
rect 584 292 1041 317
rect 569 317 1041 320
rect 569 320 627 323
rect 1029 320 1041 323
rect 569 323 581 357
rect 615 323 627 357
rect 1029 323 1087 329
rect 569 357 627 363
rect 0 496 1104 527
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
rect 1075 527 1104 561
rect 0 561 1104 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
rlabel locali s 627 51 661 85 0 dyn
rlabel locali s 995 51 1029 85 0 fb
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 673 357 707 391 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 CLK
port 3 nsew signal input
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 FCLK
port 4 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 544
string GENERATOR windo-gen windo_dor2f_1 from sticks/windo_dor2f_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1104 544
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
<< end >>
