magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 5 21 271 203
<< scnmos >>
rect 123 47 153 131
<< ndiff >>
rect 63 47 123 68
rect 153 47 213 68
rect 63 68 75 102
rect 109 68 123 102
rect 153 68 167 102
rect 201 68 213 102
rect 63 102 123 131
rect 153 102 213 131
<< ndiffc >>
rect 75 68 109 102
rect 167 68 201 102
<< poly >>
rect 123 21 153 47
rect 123 131 153 211
rect 105 211 171 221
rect 105 221 121 255
rect 155 221 171 255
rect 105 255 171 265
<< polycont >>
rect 121 221 155 255
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 167 17 201 68
rect 75 51 109 68
rect 29 85 75 102
rect 29 102 109 119
rect 167 102 201 119
rect 75 119 109 153
rect 29 153 109 187
rect 105 221 121 255
rect 155 221 171 255
rect 121 255 155 323
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 496 276 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 561 276 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 29 85 63 119 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string GENERATOR windo-gen one_device from magwriter_test.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
