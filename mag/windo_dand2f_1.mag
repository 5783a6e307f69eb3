magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 5 21 915 203
<< scnmos >>
rect 123 47 153 131
rect 583 47 613 177
rect 675 47 705 177
rect 767 47 797 177
<< scpmoshvt >>
rect 123 303 153 497
rect 491 337 521 497
rect 247 413 397 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 213 68
rect 523 47 583 68
rect 613 47 675 177
rect 705 47 767 177
rect 797 47 857 68
rect 63 68 75 102
rect 109 68 123 102
rect 153 68 167 102
rect 201 68 213 102
rect 523 68 535 102
rect 569 68 583 102
rect 797 68 811 102
rect 845 68 857 102
rect 63 102 123 131
rect 153 102 213 131
rect 523 102 583 177
rect 797 102 857 177
<< pdiff >>
rect 63 303 123 442
rect 153 303 203 413
rect 441 337 491 413
rect 521 337 581 442
rect 153 413 247 442
rect 397 413 491 442
rect 63 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 247 476
rect 397 442 443 476
rect 477 442 491 476
rect 521 442 535 476
rect 569 442 581 476
rect 63 476 123 497
rect 153 476 247 497
rect 397 476 491 497
rect 521 476 581 497
<< ndiffc >>
rect 75 68 109 102
rect 167 68 201 102
rect 535 68 569 102
rect 811 68 845 102
<< pdiffc >>
rect 75 442 109 476
rect 167 442 201 476
rect 443 442 477 476
rect 535 442 569 476
<< poly >>
rect 123 21 153 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 123 131 153 211
rect 583 177 613 211
rect 675 177 705 347
rect 767 177 797 211
rect 105 211 171 221
rect 427 211 521 221
rect 565 211 631 221
rect 749 211 815 221
rect 105 221 121 255
rect 155 221 171 255
rect 427 221 443 255
rect 477 221 521 255
rect 565 221 581 255
rect 615 221 631 255
rect 749 221 765 255
rect 799 221 815 255
rect 105 255 171 265
rect 427 255 521 265
rect 565 255 631 265
rect 749 255 815 265
rect 123 265 153 303
rect 491 265 521 337
rect 247 313 397 323
rect 247 323 305 357
rect 339 323 397 357
rect 657 347 723 357
rect 247 357 397 413
rect 657 357 673 391
rect 707 357 723 391
rect 657 391 723 401
rect 123 497 153 523
rect 247 497 397 523
rect 491 497 521 523
<< polycont >>
rect 121 221 155 255
rect 443 221 477 255
rect 581 221 615 255
rect 765 221 799 255
rect 305 323 339 357
rect 673 357 707 391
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
rect 891 -17 920 17
rect 167 17 201 68
rect 811 17 845 68
rect 75 51 109 68
rect 535 51 569 68
rect 305 85 535 102
rect 569 85 661 102
rect 75 102 109 153
rect 167 102 201 119
rect 305 102 661 119
rect 811 102 845 119
rect 305 119 339 153
rect 627 119 661 153
rect 29 153 109 187
rect 213 153 339 187
rect 397 153 431 221
rect 489 153 569 187
rect 627 153 707 187
rect 29 187 63 289
rect 213 187 247 221
rect 535 187 569 221
rect 673 187 707 289
rect 105 221 121 255
rect 155 221 247 255
rect 397 221 443 255
rect 477 221 493 255
rect 535 221 581 255
rect 615 221 631 255
rect 749 221 765 255
rect 799 221 891 255
rect 201 289 339 323
rect 443 289 707 323
rect 29 323 63 357
rect 289 323 305 357
rect 339 323 355 357
rect 443 323 477 442
rect 29 357 109 391
rect 657 357 673 391
rect 707 357 723 391
rect 75 391 109 442
rect 673 391 707 459
rect 167 425 201 442
rect 535 425 569 442
rect 75 476 109 493
rect 167 476 201 527
rect 443 476 477 493
rect 535 476 569 527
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
rect 891 527 920 561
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
rect 29 289 63 323
rect 167 289 201 323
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
<< metal1 >>
rect 0 -48 920 -17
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
rect 891 -17 920 17
rect 0 17 920 48
rect 17 283 75 289
rect 155 283 213 289
rect 17 289 29 323
rect 63 289 75 292
rect 155 289 167 292
rect 201 289 213 323
rect 63 292 167 320
rect 63 320 75 323
rect 155 320 167 323
rect 17 323 75 329
rect 155 323 213 329
rect 0 496 920 527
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
rect 891 527 920 561
rect 0 561 920 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
rlabel locali s 535 51 569 85 0 dyn
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 673 357 707 391 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 CLK
port 3 nsew signal input
flabel locali s 765 221 799 255 0 FreeSans 200 0 0 0 FCLK
port 4 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 544
string GENERATOR windo-gen windo_dand2f_1 from sticks/windo_dand2f_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
<< end >>
