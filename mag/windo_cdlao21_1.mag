magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 4914 582
<< pwell >>
rect 5 21 4871 203
<< scnmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 491 47 521 177
rect 583 47 613 177
rect 767 47 797 131
rect 1503 47 1533 177
rect 1616 47 2616 131
rect 2883 47 2913 173
rect 3159 47 3189 177
rect 4263 47 4293 131
rect 4447 47 4477 177
rect 4539 47 4569 177
rect 4631 47 4661 177
rect 4723 47 4753 177
<< scpmoshvt >>
rect 1503 297 1533 497
rect 3159 307 3189 497
rect 3251 307 3281 497
rect 2699 337 2729 497
rect 2791 337 2821 497
rect 2883 337 2913 497
rect 3435 337 3465 497
rect 1135 371 1165 497
rect 1227 371 1257 497
rect 3619 387 3649 497
rect 3711 387 3741 497
rect 767 413 797 497
rect 891 413 1041 497
rect 3835 413 3985 497
rect 4263 413 4293 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 215 177
rect 245 47 307 177
rect 337 47 399 68
rect 429 47 491 177
rect 521 47 583 177
rect 613 47 767 68
rect 797 47 857 68
rect 1443 47 1503 68
rect 1533 47 1616 68
rect 2616 47 2883 68
rect 2913 47 3159 173
rect 3189 47 3249 68
rect 4203 47 4263 68
rect 4293 47 4447 68
rect 4477 47 4539 177
rect 4569 47 4631 68
rect 4661 47 4723 177
rect 4753 47 4813 68
rect 63 68 75 102
rect 109 68 123 102
rect 337 68 351 102
rect 385 68 399 102
rect 613 68 627 102
rect 661 68 719 102
rect 753 68 767 102
rect 797 68 811 102
rect 845 68 857 102
rect 1443 68 1455 102
rect 1489 68 1503 102
rect 1533 68 1547 102
rect 1581 68 1616 102
rect 2616 68 2651 102
rect 2685 68 2883 102
rect 3189 68 3203 102
rect 3237 68 3249 102
rect 4203 68 4215 102
rect 4249 68 4263 102
rect 4293 68 4307 102
rect 4341 68 4399 102
rect 4433 68 4447 102
rect 4569 68 4583 102
rect 4617 68 4631 102
rect 4753 68 4767 102
rect 4801 68 4813 102
rect 63 102 123 177
rect 337 102 399 177
rect 613 102 767 131
rect 797 102 857 131
rect 1443 102 1503 177
rect 1533 102 1616 131
rect 2616 102 2883 131
rect 3189 102 3249 177
rect 4203 102 4263 131
rect 4293 102 4447 131
rect 4569 102 4631 177
rect 4753 102 4813 177
rect 613 131 736 177
rect 1533 131 1583 177
rect 2668 131 2883 173
rect 4324 131 4447 177
rect 2944 173 3159 177
<< pdiff >>
rect 1443 297 1503 442
rect 1533 297 2668 337
rect 2944 307 3159 337
rect 3189 307 3251 442
rect 3281 307 3404 337
rect 1533 337 2699 442
rect 2729 337 2791 442
rect 2821 337 2883 442
rect 2913 337 3159 442
rect 3281 337 3435 442
rect 3465 337 3588 387
rect 1085 371 1135 413
rect 1165 371 1227 442
rect 1257 371 1317 442
rect 3465 387 3619 442
rect 3649 387 3711 442
rect 3741 387 3791 413
rect 707 413 767 442
rect 797 413 891 442
rect 1041 413 1135 442
rect 3741 413 3835 442
rect 3985 413 4077 442
rect 4203 413 4263 442
rect 4293 413 4353 442
rect 707 442 719 476
rect 753 442 767 476
rect 797 442 811 476
rect 845 442 891 476
rect 1041 442 1087 476
rect 1121 442 1135 476
rect 1165 442 1179 476
rect 1213 442 1227 476
rect 1257 442 1271 476
rect 1305 442 1317 476
rect 1443 442 1455 476
rect 1489 442 1503 476
rect 1533 442 1547 476
rect 1581 442 2651 476
rect 2685 442 2699 476
rect 2729 442 2743 476
rect 2777 442 2791 476
rect 2821 442 2835 476
rect 2869 442 2883 476
rect 2913 442 2927 476
rect 2961 442 3159 476
rect 3189 442 3203 476
rect 3237 442 3251 476
rect 3281 442 3295 476
rect 3329 442 3435 476
rect 3465 442 3479 476
rect 3513 442 3571 476
rect 3605 442 3619 476
rect 3649 442 3663 476
rect 3697 442 3711 476
rect 3741 442 3755 476
rect 3789 442 3835 476
rect 3985 442 4031 476
rect 4065 442 4077 476
rect 4203 442 4215 476
rect 4249 442 4263 476
rect 4293 442 4307 476
rect 4341 442 4353 476
rect 707 476 767 497
rect 797 476 891 497
rect 1041 476 1135 497
rect 1165 476 1227 497
rect 1257 476 1317 497
rect 1443 476 1503 497
rect 1533 476 2699 497
rect 2729 476 2791 497
rect 2821 476 2883 497
rect 2913 476 3159 497
rect 3189 476 3251 497
rect 3281 476 3435 497
rect 3465 476 3619 497
rect 3649 476 3711 497
rect 3741 476 3835 497
rect 3985 476 4077 497
rect 4203 476 4263 497
rect 4293 476 4353 497
<< ndiffc >>
rect 75 68 109 102
rect 351 68 385 102
rect 627 68 661 102
rect 719 68 753 102
rect 811 68 845 102
rect 1455 68 1489 102
rect 1547 68 1581 102
rect 2651 68 2685 102
rect 3203 68 3237 102
rect 4215 68 4249 102
rect 4307 68 4341 102
rect 4399 68 4433 102
rect 4583 68 4617 102
rect 4767 68 4801 102
<< pdiffc >>
rect 719 442 753 476
rect 811 442 845 476
rect 1087 442 1121 476
rect 1179 442 1213 476
rect 1271 442 1305 476
rect 1455 442 1489 476
rect 1547 442 1581 476
rect 2651 442 2685 476
rect 2743 442 2777 476
rect 2835 442 2869 476
rect 2927 442 2961 476
rect 3203 442 3237 476
rect 3295 442 3329 476
rect 3479 442 3513 476
rect 3571 442 3605 476
rect 3663 442 3697 476
rect 3755 442 3789 476
rect 4031 442 4065 476
rect 4215 442 4249 476
rect 4307 442 4341 476
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 767 21 797 47
rect 1503 21 1533 47
rect 1616 21 2616 47
rect 2883 21 2913 47
rect 3159 21 3189 47
rect 4263 21 4293 47
rect 4447 21 4477 47
rect 4539 21 4569 47
rect 4631 21 4661 47
rect 4723 21 4753 47
rect 767 131 797 211
rect 1616 131 2616 187
rect 4263 131 4293 211
rect 2883 173 2913 211
rect 123 177 153 211
rect 215 177 245 347
rect 307 177 337 211
rect 399 177 429 211
rect 491 177 521 211
rect 583 177 613 347
rect 1503 177 1533 211
rect 3159 177 3189 211
rect 4447 177 4477 211
rect 4539 177 4569 347
rect 4631 177 4661 347
rect 4723 177 4753 211
rect 1616 187 2099 221
rect 2133 187 2616 221
rect 105 211 171 221
rect 289 211 429 221
rect 473 211 539 221
rect 749 211 815 221
rect 1117 211 1533 221
rect 2681 211 2747 221
rect 2791 211 2931 221
rect 3141 211 3281 221
rect 3417 211 3483 221
rect 3601 211 3741 221
rect 4245 211 4311 221
rect 4429 211 4495 221
rect 4705 211 4771 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 255
rect 339 221 429 255
rect 473 221 489 255
rect 523 221 539 255
rect 749 221 765 255
rect 799 221 815 255
rect 1117 221 1133 255
rect 1167 221 1533 255
rect 1616 221 2616 231
rect 2681 221 2697 255
rect 2731 221 2747 255
rect 2791 221 2881 255
rect 2915 221 2931 255
rect 3141 221 3157 255
rect 3191 221 3281 255
rect 3417 221 3433 255
rect 3467 221 3483 255
rect 3601 221 3617 255
rect 3651 221 3741 255
rect 4245 221 4261 255
rect 4295 221 4311 255
rect 4429 221 4445 255
rect 4479 221 4495 255
rect 4705 221 4721 255
rect 4755 221 4771 255
rect 105 255 171 265
rect 289 255 429 265
rect 473 255 539 265
rect 749 255 815 265
rect 1117 255 1533 265
rect 2681 255 2747 265
rect 2791 255 2931 265
rect 3141 255 3281 265
rect 3417 255 3483 265
rect 3601 255 3741 265
rect 4245 255 4311 265
rect 4429 255 4495 265
rect 4705 255 4771 265
rect 767 265 797 413
rect 1135 265 1165 371
rect 1227 265 1257 371
rect 1503 265 1533 297
rect 2699 265 2729 337
rect 2791 265 2821 337
rect 2883 265 2913 337
rect 3159 265 3189 307
rect 3251 265 3281 307
rect 3435 265 3465 337
rect 3619 265 3649 387
rect 3711 265 3741 387
rect 4263 265 4293 413
rect 891 279 1041 289
rect 3835 279 3985 289
rect 891 289 949 323
rect 983 289 1041 323
rect 3835 289 3893 323
rect 3927 289 3985 323
rect 891 323 1041 413
rect 3835 323 3985 413
rect 197 347 263 357
rect 565 347 631 357
rect 4521 347 4661 357
rect 197 357 213 391
rect 247 357 263 391
rect 565 357 581 391
rect 615 357 631 391
rect 4521 357 4537 391
rect 4571 357 4661 391
rect 197 391 263 401
rect 565 391 631 401
rect 4521 391 4661 401
rect 767 497 797 523
rect 891 497 1041 523
rect 1135 497 1165 523
rect 1227 497 1257 523
rect 1503 497 1533 523
rect 2699 497 2729 523
rect 2791 497 2821 523
rect 2883 497 2913 523
rect 3159 497 3189 523
rect 3251 497 3281 523
rect 3435 497 3465 523
rect 3619 497 3649 523
rect 3711 497 3741 523
rect 3835 497 3985 523
rect 4263 497 4293 523
<< polycont >>
rect 2099 187 2133 221
rect 121 221 155 255
rect 305 221 339 255
rect 489 221 523 255
rect 765 221 799 255
rect 1133 221 1167 255
rect 2697 221 2731 255
rect 2881 221 2915 255
rect 3157 221 3191 255
rect 3433 221 3467 255
rect 3617 221 3651 255
rect 4261 221 4295 255
rect 4445 221 4479 255
rect 4721 221 4755 255
rect 949 289 983 323
rect 3893 289 3927 323
rect 213 357 247 391
rect 581 357 615 391
rect 4537 357 4571 391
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
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4876 17
rect 75 17 109 68
rect 627 17 661 68
rect 719 17 753 68
rect 1547 17 1581 68
rect 2743 17 2777 221
rect 3203 17 3237 68
rect 3433 17 3467 221
rect 4307 17 4341 68
rect 4399 17 4433 68
rect 4767 17 4801 68
rect 351 51 385 68
rect 811 51 845 68
rect 1455 51 1489 68
rect 1869 51 2685 68
rect 4123 51 4249 68
rect 4583 51 4617 68
rect 1869 68 2651 85
rect 4123 68 4215 85
rect 213 85 259 119
rect 385 85 523 102
rect 845 85 949 102
rect 1443 85 1455 102
rect 3295 85 3341 119
rect 3559 85 3881 119
rect 4123 85 4157 153
rect 4491 85 4583 102
rect 4617 85 4709 102
rect 75 102 109 119
rect 351 102 523 119
rect 627 102 661 119
rect 719 102 753 119
rect 811 102 949 119
rect 1443 102 1489 119
rect 1547 102 1581 119
rect 2651 102 2685 119
rect 3203 102 3237 119
rect 4215 102 4249 119
rect 4307 102 4341 119
rect 4399 102 4433 119
rect 4491 102 4709 119
rect 4767 102 4801 119
rect 489 119 523 153
rect 1961 119 2547 153
rect 3295 119 3329 153
rect 3847 119 3881 153
rect 4675 119 4709 153
rect 29 153 431 187
rect 489 153 615 187
rect 891 153 1995 187
rect 2513 153 2651 187
rect 2869 153 2915 187
rect 3157 153 3329 187
rect 4123 153 4169 187
rect 4261 153 4307 187
rect 4675 153 4847 187
rect 29 187 63 357
rect 397 187 431 221
rect 581 187 661 221
rect 2083 187 2099 221
rect 2133 187 2149 221
rect 2881 187 2915 221
rect 3157 187 3191 221
rect 4261 187 4295 221
rect 4399 187 4525 221
rect 4813 187 4847 357
rect 105 221 121 255
rect 155 221 201 255
rect 293 221 305 255
rect 339 221 355 255
rect 397 221 489 255
rect 523 221 539 255
rect 627 221 765 255
rect 799 221 891 255
rect 1117 221 1133 255
rect 1167 221 2007 255
rect 2099 221 2133 289
rect 2225 221 2559 255
rect 2681 221 2697 255
rect 2731 221 2777 255
rect 2865 221 2881 255
rect 2915 221 2931 255
rect 3141 221 3157 255
rect 3191 221 3207 255
rect 3417 221 3433 255
rect 3467 221 3483 255
rect 3601 221 3617 255
rect 3651 221 3663 255
rect 3755 221 4203 255
rect 4245 221 4261 255
rect 4295 221 4311 255
rect 4399 221 4445 255
rect 4479 221 4721 255
rect 4755 221 4771 255
rect 167 255 201 289
rect 857 255 891 289
rect 949 255 983 289
rect 3755 255 3789 289
rect 4169 255 4203 289
rect 4399 255 4433 289
rect 167 289 339 323
rect 933 289 949 323
rect 983 289 999 323
rect 1041 289 1995 323
rect 2421 289 3789 323
rect 3877 289 3893 323
rect 3927 289 4077 323
rect 4169 289 4433 323
rect 4537 289 4571 357
rect 305 323 339 357
rect 1041 323 1075 357
rect 1961 323 2041 357
rect 2375 323 2455 357
rect 29 357 213 391
rect 247 357 263 391
rect 305 357 581 391
rect 615 357 1075 391
rect 1167 357 1305 391
rect 1443 357 1489 391
rect 1581 357 1673 391
rect 2007 357 2409 391
rect 2559 357 2651 391
rect 2961 357 3237 391
rect 3663 357 3847 391
rect 4031 357 4433 391
rect 4521 357 4537 391
rect 4571 357 4587 391
rect 4675 357 4847 391
rect 1271 391 1305 442
rect 1455 391 1489 442
rect 1639 391 1673 425
rect 1869 391 1903 459
rect 2559 391 2593 425
rect 2835 391 2869 442
rect 3203 391 3237 442
rect 3663 391 3697 442
rect 3847 391 3881 425
rect 4031 391 4065 425
rect 4399 391 4433 425
rect 4675 391 4709 425
rect 707 425 753 442
rect 811 425 845 442
rect 937 425 1041 459
rect 1075 425 1121 442
rect 1179 425 1213 442
rect 1547 425 1581 442
rect 1639 425 1777 459
rect 2513 425 2593 459
rect 2651 425 2685 442
rect 2743 425 2777 442
rect 2927 425 3019 442
rect 3295 425 3329 442
rect 3479 425 3513 442
rect 3571 425 3605 442
rect 3755 425 3789 442
rect 3847 425 4065 442
rect 4203 425 4249 442
rect 4307 425 4341 442
rect 4399 425 4709 459
rect 707 442 719 459
rect 1075 442 1087 459
rect 2961 442 3019 459
rect 3847 442 4031 459
rect 4203 442 4215 459
rect 1869 459 2547 493
rect 719 476 753 493
rect 811 476 845 527
rect 1087 476 1121 493
rect 1179 476 1213 527
rect 1271 476 1305 493
rect 1455 476 1489 493
rect 1547 476 1581 527
rect 2651 476 2685 527
rect 2743 476 2777 493
rect 2835 476 2869 493
rect 2927 476 2961 493
rect 3203 476 3237 493
rect 3295 476 3329 493
rect 3479 476 3513 527
rect 3571 476 3605 527
rect 3663 476 3697 493
rect 3755 476 3789 527
rect 4031 476 4065 493
rect 4215 476 4249 493
rect 4307 476 4341 527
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
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4537 561
rect 4571 527 4629 561
rect 4663 527 4721 561
rect 4755 527 4813 561
rect 4847 527 4876 561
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
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
rect 4077 -17 4111 17
rect 4169 -17 4203 17
rect 4261 -17 4295 17
rect 4353 -17 4387 17
rect 4445 -17 4479 17
rect 4537 -17 4571 17
rect 4629 -17 4663 17
rect 4721 -17 4755 17
rect 4813 -17 4847 17
rect 259 85 293 119
rect 949 85 983 119
rect 1409 85 1443 119
rect 1869 85 1903 119
rect 3341 85 3375 119
rect 3525 85 3559 119
rect 4491 119 4525 153
rect 857 153 891 187
rect 2651 153 2685 187
rect 2835 153 2869 187
rect 3847 153 3881 187
rect 4169 153 4203 187
rect 4307 153 4341 187
rect 259 221 293 255
rect 949 221 983 255
rect 2007 221 2041 255
rect 2191 221 2225 255
rect 2559 221 2593 255
rect 3663 221 3697 255
rect 857 289 891 323
rect 2099 289 2133 323
rect 4077 289 4111 323
rect 1133 357 1167 391
rect 1409 357 1443 391
rect 1547 357 1581 391
rect 1869 357 1903 391
rect 2651 357 2685 391
rect 2835 357 2869 391
rect 2927 357 2961 391
rect 3847 357 3881 391
rect 2743 391 2777 425
rect 3295 391 3329 425
rect 673 425 707 459
rect 903 425 937 459
rect 1041 425 1075 459
rect 1777 425 1811 459
rect 3019 425 3053 459
rect 4169 425 4203 459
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
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 3709 527 3743 561
rect 3801 527 3835 561
rect 3893 527 3927 561
rect 3985 527 4019 561
rect 4077 527 4111 561
rect 4169 527 4203 561
rect 4261 527 4295 561
rect 4353 527 4387 561
rect 4445 527 4479 561
rect 4537 527 4571 561
rect 4629 527 4663 561
rect 4721 527 4755 561
rect 4813 527 4847 561
<< metal1 >>
rect 0 -48 4876 -17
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
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4876 17
rect 0 17 4876 48
rect 247 79 305 85
rect 937 79 995 85
rect 1397 79 1455 85
rect 1857 79 1915 85
rect 3329 79 3387 85
rect 3513 79 3571 85
rect 247 85 259 119
rect 293 85 305 119
rect 937 85 949 88
rect 983 85 995 119
rect 1397 85 1409 119
rect 1443 85 1455 119
rect 1857 85 1869 119
rect 1903 85 1915 119
rect 3329 85 3341 119
rect 3375 85 3387 88
rect 3513 85 3525 88
rect 3559 85 3571 119
rect 722 88 949 116
rect 3375 88 3525 116
rect 4479 113 4537 119
rect 722 116 750 394
rect 937 116 949 119
rect 3375 116 3387 119
rect 3513 116 3525 119
rect 247 119 305 125
rect 937 119 995 125
rect 1397 119 1455 125
rect 1857 119 1915 125
rect 3329 119 3387 125
rect 3513 119 3571 125
rect 4479 119 4491 122
rect 4525 119 4537 153
rect 4310 122 4491 147
rect 262 125 290 215
rect 952 125 980 215
rect 1412 125 1440 351
rect 1872 125 1900 351
rect 845 147 903 153
rect 2639 147 2697 153
rect 2823 147 2881 153
rect 3835 147 3893 153
rect 4157 147 4215 153
rect 4295 147 4491 150
rect 4295 150 4353 153
rect 4479 150 4491 153
rect 845 153 857 187
rect 891 153 903 187
rect 2639 153 2651 187
rect 2685 153 2697 156
rect 2823 153 2835 156
rect 2869 153 2881 187
rect 3835 153 3847 187
rect 3881 153 3893 187
rect 4157 153 4169 187
rect 4203 153 4215 187
rect 4295 153 4307 187
rect 4341 153 4353 187
rect 4479 153 4537 159
rect 2685 156 2835 184
rect 2685 184 2697 187
rect 2823 184 2835 187
rect 845 187 903 193
rect 2639 187 2697 193
rect 2823 187 2881 193
rect 3835 187 3893 193
rect 4157 187 4215 193
rect 4295 187 4353 193
rect 860 193 888 283
rect 3850 193 3878 351
rect 4172 193 4200 292
rect 247 215 305 221
rect 937 215 995 221
rect 1995 215 2053 221
rect 2179 215 2237 221
rect 2547 215 2605 221
rect 3651 215 3709 221
rect 247 221 259 255
rect 293 221 305 255
rect 937 221 949 255
rect 983 221 995 255
rect 1995 221 2007 255
rect 2041 221 2053 224
rect 2179 221 2191 224
rect 2225 221 2237 255
rect 2547 221 2559 255
rect 2593 221 2605 224
rect 3651 221 3663 224
rect 3697 221 3709 255
rect 2041 224 2191 252
rect 2593 224 3663 252
rect 2041 252 2053 255
rect 2179 252 2191 255
rect 2593 252 2605 255
rect 3651 252 3663 255
rect 247 255 305 261
rect 937 255 995 261
rect 1995 255 2053 261
rect 2179 255 2237 261
rect 2547 255 2605 261
rect 3651 255 3709 261
rect 845 283 903 289
rect 2087 283 2145 289
rect 4065 283 4123 289
rect 845 289 857 323
rect 891 289 903 323
rect 2087 289 2099 323
rect 2133 289 2145 323
rect 4065 289 4077 323
rect 4111 289 4123 292
rect 4111 292 4200 320
rect 4111 320 4123 323
rect 4172 320 4200 419
rect 845 323 903 329
rect 2087 323 2145 329
rect 4065 323 4123 329
rect 2654 326 2866 351
rect 860 329 888 394
rect 2102 329 2130 360
rect 1121 351 1179 357
rect 1397 351 1455 357
rect 1535 351 1593 357
rect 1857 351 1915 357
rect 2639 351 2881 354
rect 2915 351 2973 357
rect 3835 351 3893 357
rect 2639 354 2697 357
rect 2823 354 2881 357
rect 1121 357 1133 391
rect 1167 357 1179 391
rect 1397 357 1409 391
rect 1443 357 1455 360
rect 1535 357 1547 360
rect 1581 357 1593 391
rect 1857 357 1869 391
rect 1903 357 1915 391
rect 2639 357 2651 391
rect 2685 357 2697 391
rect 2823 357 2835 391
rect 2869 357 2881 360
rect 2915 357 2927 360
rect 2961 357 2973 391
rect 3835 357 3847 391
rect 3881 357 3893 391
rect 1443 360 1547 388
rect 2010 360 2130 388
rect 2869 360 2927 388
rect 2731 385 2789 391
rect 3283 385 3341 391
rect 1443 388 1455 391
rect 1535 388 1547 391
rect 2010 388 2038 428
rect 2869 388 2881 391
rect 2915 388 2927 391
rect 1121 391 1179 394
rect 1397 391 1455 397
rect 1535 391 1593 397
rect 1857 391 1915 397
rect 2639 391 2697 397
rect 2731 391 2743 425
rect 2777 391 2789 425
rect 2823 391 2881 397
rect 2915 391 2973 397
rect 3283 391 3295 394
rect 3329 391 3341 425
rect 3835 391 3893 397
rect 676 394 750 419
rect 860 394 934 419
rect 1044 394 1179 397
rect 3068 394 3295 419
rect 1044 397 1164 419
rect 661 419 750 422
rect 860 419 949 422
rect 1029 419 1164 422
rect 1765 419 1823 425
rect 3007 419 3295 422
rect 4157 419 4215 425
rect 661 422 719 425
rect 891 422 949 425
rect 1029 422 1087 425
rect 3007 422 3096 425
rect 3283 422 3295 425
rect 661 425 673 459
rect 707 425 719 459
rect 891 425 903 459
rect 937 425 949 459
rect 1029 425 1041 459
rect 1075 425 1087 459
rect 1765 425 1777 459
rect 1811 425 1823 428
rect 2731 425 2789 428
rect 3007 425 3019 428
rect 3053 425 3096 456
rect 3283 425 3341 431
rect 4157 425 4169 459
rect 4203 425 4215 459
rect 1811 428 2038 456
rect 2731 428 3019 431
rect 2746 431 3019 456
rect 1811 456 1823 459
rect 3007 456 3019 459
rect 3053 456 3065 459
rect 661 459 719 465
rect 891 459 949 465
rect 1029 459 1087 465
rect 1765 459 1823 465
rect 3007 459 3065 465
rect 4157 459 4215 465
rect 0 496 4876 527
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
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4537 561
rect 4571 527 4629 561
rect 4663 527 4721 561
rect 4755 527 4813 561
rect 4847 527 4876 561
rect 0 561 4876 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
rlabel locali s 351 51 385 85 0 dyn1
rlabel locali s 4583 51 4617 85 0 dyn2
rlabel locali s 811 51 845 85 0 fb1
rlabel locali s 4215 51 4249 85 0 fb2
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 4537 357 4571 391 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 CLK
port 4 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 FCLK
port 5 nsew signal input
flabel locali s 1869 85 1903 119 0 FreeSans 200 0 0 0 X
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4876 544
string GENERATOR windo-gen windo_cdlao21_1 from sticks/windo_cdlao21_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 4876 544
string MASKHINTS_NSDM 0 -38 4876 203
string MASKHINTS_PSDM 0 271 4876 582
<< end >>
