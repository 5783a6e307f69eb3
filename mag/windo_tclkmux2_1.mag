magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 4546 582
<< pwell >>
rect 5 21 4503 203
<< scnmos >>
rect 123 47 153 131
rect 767 47 797 177
rect 859 47 889 177
rect 1319 47 1349 131
rect 1779 47 1809 131
rect 1871 47 1901 131
rect 2239 47 2269 131
rect 2331 47 2361 131
rect 2607 47 2637 131
rect 2791 47 2821 131
rect 3251 47 3281 131
rect 3895 47 3925 131
rect 3987 47 4017 131
rect 4355 47 4385 131
<< scpmoshvt >>
rect 307 329 337 497
rect 399 329 429 497
rect 491 329 521 497
rect 1043 371 1073 497
rect 1135 371 1165 497
rect 1595 371 1625 497
rect 1779 371 1809 497
rect 1871 371 1901 497
rect 1963 371 1993 497
rect 2607 371 2637 497
rect 2791 371 2821 497
rect 2883 371 2913 497
rect 2975 371 3005 497
rect 3435 371 3465 497
rect 3527 371 3557 497
rect 3803 371 3833 497
rect 3895 371 3925 497
rect 3987 371 4017 497
rect 4079 371 4109 497
rect 123 413 153 497
rect 767 413 797 497
rect 1319 413 1349 497
rect 2239 413 2269 497
rect 2331 413 2361 497
rect 3251 413 3281 497
rect 4355 413 4385 497
<< ndiff >>
rect 63 47 123 68
rect 153 47 213 68
rect 707 47 767 68
rect 797 47 859 68
rect 889 47 949 68
rect 1259 47 1319 68
rect 1349 47 1409 68
rect 1719 47 1779 68
rect 1809 47 1871 68
rect 1901 47 1961 68
rect 2179 47 2239 68
rect 2269 47 2331 68
rect 2361 47 2421 68
rect 2547 47 2607 68
rect 2637 47 2791 68
rect 2821 47 3251 68
rect 3281 47 3895 68
rect 3925 47 3987 68
rect 4017 47 4077 68
rect 4295 47 4355 68
rect 4385 47 4445 68
rect 63 68 75 102
rect 109 68 123 102
rect 153 68 167 102
rect 201 68 213 102
rect 707 68 719 102
rect 753 68 767 102
rect 797 68 811 102
rect 845 68 859 102
rect 889 68 903 102
rect 937 68 949 102
rect 1259 68 1271 102
rect 1305 68 1319 102
rect 1349 68 1363 102
rect 1397 68 1409 102
rect 1719 68 1731 102
rect 1765 68 1779 102
rect 1809 68 1823 102
rect 1857 68 1871 102
rect 1901 68 1915 102
rect 1949 68 1961 102
rect 2179 68 2191 102
rect 2225 68 2239 102
rect 2269 68 2283 102
rect 2317 68 2331 102
rect 2361 68 2375 102
rect 2409 68 2421 102
rect 2547 68 2559 102
rect 2593 68 2607 102
rect 2637 68 2651 102
rect 2685 68 2791 102
rect 2821 68 2835 102
rect 2869 68 3251 102
rect 3281 68 3295 102
rect 3329 68 3895 102
rect 3925 68 3939 102
rect 3973 68 3987 102
rect 4017 68 4031 102
rect 4065 68 4077 102
rect 4295 68 4307 102
rect 4341 68 4355 102
rect 4385 68 4399 102
rect 4433 68 4445 102
rect 63 102 123 131
rect 153 102 213 131
rect 707 102 767 177
rect 797 102 859 177
rect 889 102 949 177
rect 1259 102 1319 131
rect 1349 102 1409 131
rect 1719 102 1779 131
rect 1809 102 1871 131
rect 1901 102 1961 131
rect 2179 102 2239 131
rect 2269 102 2331 131
rect 2361 102 2421 131
rect 2547 102 2607 131
rect 2637 102 2791 131
rect 2821 102 3251 131
rect 3281 102 3895 131
rect 3925 102 3987 131
rect 4017 102 4077 131
rect 4295 102 4355 131
rect 4385 102 4445 131
<< pdiff >>
rect 184 329 307 413
rect 337 329 399 442
rect 429 329 491 442
rect 521 329 581 442
rect 983 371 1043 442
rect 1073 371 1135 442
rect 1165 371 1288 413
rect 1535 371 1595 442
rect 1625 371 1779 442
rect 1809 371 1871 442
rect 1901 371 1963 442
rect 1993 371 2053 442
rect 2547 371 2607 442
rect 2637 371 2791 442
rect 2821 371 2883 442
rect 2913 371 2975 442
rect 3005 371 3065 442
rect 3312 371 3435 413
rect 3465 371 3527 442
rect 3557 371 3617 442
rect 3743 371 3803 442
rect 3833 371 3895 442
rect 3925 371 3987 442
rect 4017 371 4079 442
rect 4109 371 4169 442
rect 63 413 123 442
rect 153 413 307 442
rect 707 413 767 442
rect 797 413 857 442
rect 1165 413 1319 442
rect 1349 413 1409 442
rect 2179 413 2239 442
rect 2269 413 2331 442
rect 2361 413 2421 442
rect 3191 413 3251 442
rect 3281 413 3435 442
rect 4295 413 4355 442
rect 4385 413 4445 442
rect 63 442 75 476
rect 109 442 123 476
rect 153 442 167 476
rect 201 442 307 476
rect 337 442 351 476
rect 385 442 399 476
rect 429 442 443 476
rect 477 442 491 476
rect 521 442 535 476
rect 569 442 581 476
rect 707 442 719 476
rect 753 442 767 476
rect 797 442 811 476
rect 845 442 857 476
rect 983 442 995 476
rect 1029 442 1043 476
rect 1073 442 1087 476
rect 1121 442 1135 476
rect 1165 442 1179 476
rect 1213 442 1319 476
rect 1349 442 1363 476
rect 1397 442 1409 476
rect 1535 442 1547 476
rect 1581 442 1595 476
rect 1625 442 1639 476
rect 1673 442 1779 476
rect 1809 442 1823 476
rect 1857 442 1871 476
rect 1901 442 1915 476
rect 1949 442 1963 476
rect 1993 442 2007 476
rect 2041 442 2053 476
rect 2179 442 2191 476
rect 2225 442 2239 476
rect 2269 442 2283 476
rect 2317 442 2331 476
rect 2361 442 2375 476
rect 2409 442 2421 476
rect 2547 442 2559 476
rect 2593 442 2607 476
rect 2637 442 2651 476
rect 2685 442 2791 476
rect 2821 442 2835 476
rect 2869 442 2883 476
rect 2913 442 2927 476
rect 2961 442 2975 476
rect 3005 442 3019 476
rect 3053 442 3065 476
rect 3191 442 3203 476
rect 3237 442 3251 476
rect 3281 442 3295 476
rect 3329 442 3435 476
rect 3465 442 3479 476
rect 3513 442 3527 476
rect 3557 442 3571 476
rect 3605 442 3617 476
rect 3743 442 3755 476
rect 3789 442 3803 476
rect 3833 442 3847 476
rect 3881 442 3895 476
rect 3925 442 3939 476
rect 3973 442 3987 476
rect 4017 442 4031 476
rect 4065 442 4079 476
rect 4109 442 4123 476
rect 4157 442 4169 476
rect 4295 442 4307 476
rect 4341 442 4355 476
rect 4385 442 4399 476
rect 4433 442 4445 476
rect 63 476 123 497
rect 153 476 307 497
rect 337 476 399 497
rect 429 476 491 497
rect 521 476 581 497
rect 707 476 767 497
rect 797 476 857 497
rect 983 476 1043 497
rect 1073 476 1135 497
rect 1165 476 1319 497
rect 1349 476 1409 497
rect 1535 476 1595 497
rect 1625 476 1779 497
rect 1809 476 1871 497
rect 1901 476 1963 497
rect 1993 476 2053 497
rect 2179 476 2239 497
rect 2269 476 2331 497
rect 2361 476 2421 497
rect 2547 476 2607 497
rect 2637 476 2791 497
rect 2821 476 2883 497
rect 2913 476 2975 497
rect 3005 476 3065 497
rect 3191 476 3251 497
rect 3281 476 3435 497
rect 3465 476 3527 497
rect 3557 476 3617 497
rect 3743 476 3803 497
rect 3833 476 3895 497
rect 3925 476 3987 497
rect 4017 476 4079 497
rect 4109 476 4169 497
rect 4295 476 4355 497
rect 4385 476 4445 497
<< ndiffc >>
rect 75 68 109 102
rect 167 68 201 102
rect 719 68 753 102
rect 811 68 845 102
rect 903 68 937 102
rect 1271 68 1305 102
rect 1363 68 1397 102
rect 1731 68 1765 102
rect 1823 68 1857 102
rect 1915 68 1949 102
rect 2191 68 2225 102
rect 2283 68 2317 102
rect 2375 68 2409 102
rect 2559 68 2593 102
rect 2651 68 2685 102
rect 2835 68 2869 102
rect 3295 68 3329 102
rect 3939 68 3973 102
rect 4031 68 4065 102
rect 4307 68 4341 102
rect 4399 68 4433 102
<< pdiffc >>
rect 75 442 109 476
rect 167 442 201 476
rect 351 442 385 476
rect 443 442 477 476
rect 535 442 569 476
rect 719 442 753 476
rect 811 442 845 476
rect 995 442 1029 476
rect 1087 442 1121 476
rect 1179 442 1213 476
rect 1363 442 1397 476
rect 1547 442 1581 476
rect 1639 442 1673 476
rect 1823 442 1857 476
rect 1915 442 1949 476
rect 2007 442 2041 476
rect 2191 442 2225 476
rect 2283 442 2317 476
rect 2375 442 2409 476
rect 2559 442 2593 476
rect 2651 442 2685 476
rect 2835 442 2869 476
rect 2927 442 2961 476
rect 3019 442 3053 476
rect 3203 442 3237 476
rect 3295 442 3329 476
rect 3479 442 3513 476
rect 3571 442 3605 476
rect 3755 442 3789 476
rect 3847 442 3881 476
rect 3939 442 3973 476
rect 4031 442 4065 476
rect 4123 442 4157 476
rect 4307 442 4341 476
rect 4399 442 4433 476
<< poly >>
rect 123 21 153 47
rect 767 21 797 47
rect 859 21 889 47
rect 1319 21 1349 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 2239 21 2269 47
rect 2331 21 2361 47
rect 2607 21 2637 47
rect 2791 21 2821 47
rect 3251 21 3281 47
rect 3895 21 3925 47
rect 3987 21 4017 47
rect 4355 21 4385 47
rect 123 131 153 211
rect 1319 131 1349 211
rect 1779 131 1809 211
rect 1871 131 1901 211
rect 2239 131 2269 211
rect 2331 131 2361 211
rect 2607 131 2637 211
rect 2791 131 2821 211
rect 3251 131 3281 211
rect 3895 131 3925 211
rect 3987 131 4017 211
rect 4355 131 4385 211
rect 767 177 797 211
rect 859 177 889 211
rect 105 211 171 221
rect 289 211 521 221
rect 749 211 889 221
rect 1301 211 1367 221
rect 1577 211 1809 221
rect 1853 211 1993 221
rect 2221 211 2637 221
rect 2773 211 2913 221
rect 2957 211 3281 221
rect 3785 211 3925 221
rect 3969 211 4385 221
rect 105 221 121 255
rect 155 221 171 255
rect 289 221 305 255
rect 339 221 521 255
rect 749 221 765 255
rect 799 221 889 255
rect 1301 221 1317 255
rect 1351 221 1367 255
rect 1577 221 1593 255
rect 1627 221 1809 255
rect 1853 221 1869 255
rect 1903 221 1993 255
rect 2221 221 2237 255
rect 2271 221 2637 255
rect 2773 221 2789 255
rect 2823 221 2913 255
rect 2957 221 2973 255
rect 3007 221 3281 255
rect 3785 221 3801 255
rect 3835 221 3925 255
rect 3969 221 3985 255
rect 4019 221 4385 255
rect 105 255 171 265
rect 289 255 521 265
rect 749 255 889 265
rect 1301 255 1367 265
rect 1577 255 1809 265
rect 1853 255 1993 265
rect 2221 255 2637 265
rect 2773 255 2913 265
rect 2957 255 3281 265
rect 3785 255 3925 265
rect 3969 255 4385 265
rect 123 265 153 413
rect 307 265 337 329
rect 399 265 429 329
rect 491 265 521 329
rect 767 265 797 413
rect 1319 265 1349 413
rect 1595 265 1625 371
rect 1779 265 1809 371
rect 1871 265 1901 371
rect 1963 265 1993 371
rect 2239 265 2269 413
rect 2331 265 2361 413
rect 2607 265 2637 371
rect 2791 265 2821 371
rect 2883 265 2913 371
rect 2975 265 3005 371
rect 3251 265 3281 413
rect 3803 265 3833 371
rect 3895 265 3925 371
rect 3987 265 4017 371
rect 4079 265 4109 371
rect 4355 265 4385 413
rect 1025 279 1165 289
rect 3417 279 3557 289
rect 1025 289 1041 323
rect 1075 289 1165 323
rect 3417 289 3433 323
rect 3467 289 3557 323
rect 1025 323 1165 333
rect 3417 323 3557 333
rect 1043 333 1073 371
rect 1135 333 1165 371
rect 3435 333 3465 371
rect 3527 333 3557 371
rect 123 497 153 523
rect 307 497 337 523
rect 399 497 429 523
rect 491 497 521 523
rect 767 497 797 523
rect 1043 497 1073 523
rect 1135 497 1165 523
rect 1319 497 1349 523
rect 1595 497 1625 523
rect 1779 497 1809 523
rect 1871 497 1901 523
rect 1963 497 1993 523
rect 2239 497 2269 523
rect 2331 497 2361 523
rect 2607 497 2637 523
rect 2791 497 2821 523
rect 2883 497 2913 523
rect 2975 497 3005 523
rect 3251 497 3281 523
rect 3435 497 3465 523
rect 3527 497 3557 523
rect 3803 497 3833 523
rect 3895 497 3925 523
rect 3987 497 4017 523
rect 4079 497 4109 523
rect 4355 497 4385 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 765 221 799 255
rect 1317 221 1351 255
rect 1593 221 1627 255
rect 1869 221 1903 255
rect 2237 221 2271 255
rect 2789 221 2823 255
rect 2973 221 3007 255
rect 3801 221 3835 255
rect 3985 221 4019 255
rect 1041 289 1075 323
rect 3433 289 3467 323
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
rect 4479 -17 4508 17
rect 811 17 845 68
rect 2283 17 2317 68
rect 4399 17 4433 68
rect 75 51 109 68
rect 167 51 339 68
rect 719 51 753 68
rect 903 51 937 68
rect 1271 51 1305 68
rect 1363 51 1397 68
rect 1639 51 1765 68
rect 1823 51 1857 68
rect 1915 51 1949 68
rect 2191 51 2225 68
rect 2375 51 2409 68
rect 2559 51 2593 68
rect 2651 51 2685 68
rect 2835 51 3191 68
rect 3295 51 3329 68
rect 3525 51 3835 85
rect 3939 51 3973 68
rect 4031 51 4065 68
rect 4307 51 4341 68
rect 201 68 339 85
rect 1639 68 1731 85
rect 2869 68 3191 85
rect 305 85 431 119
rect 707 85 719 102
rect 937 85 949 102
rect 1167 85 1271 102
rect 1397 85 1409 102
rect 1501 85 1673 119
rect 2099 85 2191 102
rect 2685 85 2743 102
rect 3157 85 3203 119
rect 3329 85 3341 102
rect 3433 85 3559 119
rect 3801 85 3835 153
rect 3927 85 3939 102
rect 4157 85 4203 119
rect 75 102 109 153
rect 167 102 201 119
rect 707 102 753 119
rect 811 102 845 119
rect 903 102 949 119
rect 1167 102 1305 119
rect 1363 102 1409 119
rect 1731 102 1765 119
rect 1823 102 1857 153
rect 1915 102 1949 153
rect 2099 102 2225 119
rect 2283 102 2317 119
rect 2375 102 2409 153
rect 2559 102 2593 153
rect 2651 102 2743 119
rect 2835 102 2869 119
rect 3295 102 3341 119
rect 3927 102 3973 119
rect 4031 102 4065 153
rect 4307 102 4341 221
rect 4399 102 4433 119
rect 397 119 431 255
rect 1501 119 1535 221
rect 2099 119 2133 221
rect 3433 119 3467 153
rect 4169 119 4203 255
rect 29 153 109 187
rect 799 153 1317 187
rect 1777 153 1857 187
rect 2375 153 2421 187
rect 2547 153 2593 187
rect 2651 153 2961 187
rect 3053 153 3467 187
rect 3801 153 3927 187
rect 4019 153 4065 187
rect 29 187 63 357
rect 167 187 213 221
rect 523 187 661 221
rect 1317 187 1351 221
rect 1777 187 1811 289
rect 2651 187 2685 221
rect 2927 187 2961 221
rect 3617 187 3697 221
rect 3893 187 3927 221
rect 105 221 121 255
rect 155 221 201 255
rect 289 221 305 255
rect 339 221 355 255
rect 627 221 765 255
rect 799 221 815 255
rect 857 221 1213 255
rect 1301 221 1317 255
rect 1351 221 1367 255
rect 1455 221 1535 255
rect 1577 221 1593 255
rect 1627 221 1719 255
rect 1853 221 1869 255
rect 1903 221 2133 255
rect 2221 221 2237 255
rect 2271 221 2287 255
rect 2329 221 2685 255
rect 2773 221 2789 255
rect 2823 221 2839 255
rect 2927 221 2973 255
rect 3007 221 3023 255
rect 3145 221 3651 255
rect 3789 221 3801 255
rect 3835 221 3851 255
rect 3893 221 3985 255
rect 4019 221 4035 255
rect 4341 221 4433 255
rect 259 255 339 289
rect 397 255 523 289
rect 857 255 891 289
rect 1179 255 1213 289
rect 1455 255 1489 289
rect 2099 255 2133 289
rect 2271 255 2363 289
rect 2789 255 2823 289
rect 4123 255 4203 289
rect 4399 255 4433 442
rect 259 289 293 323
rect 397 289 431 323
rect 489 289 523 323
rect 627 289 891 323
rect 983 289 1041 323
rect 1075 289 1091 323
rect 1179 289 1363 323
rect 1397 289 1489 323
rect 1777 289 2041 323
rect 2099 289 2179 323
rect 2455 289 2789 323
rect 2915 289 3433 323
rect 3467 289 3483 323
rect 3605 289 3835 323
rect 4123 289 4157 323
rect 351 323 431 357
rect 489 323 569 357
rect 627 323 661 425
rect 1593 323 1673 357
rect 2145 323 2179 357
rect 3801 323 3835 357
rect 3973 323 4157 357
rect 29 357 167 391
rect 351 357 385 442
rect 535 357 569 391
rect 753 357 857 391
rect 1087 357 1133 391
rect 1639 357 1949 391
rect 2007 357 2041 442
rect 2145 357 2225 391
rect 2317 357 2605 391
rect 2697 357 2973 391
rect 3237 357 3513 391
rect 3801 357 3881 391
rect 3939 357 3973 442
rect 167 391 201 442
rect 719 391 753 442
rect 1087 391 1121 442
rect 1271 391 1305 425
rect 1501 391 1581 425
rect 2191 391 2225 442
rect 2559 391 2593 442
rect 2697 391 2731 425
rect 2927 391 2961 442
rect 3479 391 3513 442
rect 3663 391 3697 459
rect 3847 391 3881 442
rect 75 425 109 442
rect 443 425 477 442
rect 535 425 569 442
rect 811 425 845 442
rect 995 425 1029 442
rect 1179 425 1305 442
rect 1363 425 1397 442
rect 1547 425 1581 442
rect 1639 425 1685 442
rect 1811 425 1857 442
rect 1915 425 1949 442
rect 2283 425 2317 442
rect 2375 425 2421 442
rect 2651 425 2731 442
rect 2823 425 2869 442
rect 3019 425 3065 442
rect 3203 425 3237 442
rect 3295 425 3341 442
rect 3571 425 3605 442
rect 3755 425 3789 442
rect 4031 425 4065 442
rect 4123 425 4157 442
rect 4307 425 4341 442
rect 1213 442 1305 459
rect 1673 442 1685 459
rect 1811 442 1823 459
rect 2409 442 2421 459
rect 2685 442 2731 459
rect 2823 442 2835 459
rect 3053 442 3065 459
rect 3329 442 3341 459
rect 3663 459 3755 476
rect 75 476 109 527
rect 167 476 201 493
rect 351 476 385 493
rect 443 476 477 493
rect 535 476 569 493
rect 719 476 753 493
rect 811 476 845 527
rect 995 476 1029 493
rect 1087 476 1121 493
rect 1179 476 1213 493
rect 1363 476 1397 527
rect 1547 476 1581 493
rect 1639 476 1673 493
rect 1823 476 1857 493
rect 1915 476 1949 493
rect 2007 476 2041 493
rect 2191 476 2225 493
rect 2283 476 2317 527
rect 2375 476 2409 493
rect 2559 476 2593 493
rect 2651 476 2685 493
rect 2835 476 2869 493
rect 2927 476 2961 493
rect 3019 476 3053 493
rect 3203 476 3237 527
rect 3295 476 3329 493
rect 3479 476 3513 493
rect 3571 476 3605 493
rect 3663 476 3789 493
rect 3847 476 3881 493
rect 3939 476 3973 493
rect 4031 476 4065 493
rect 4123 476 4157 493
rect 4307 476 4341 527
rect 4399 476 4433 493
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
rect 4479 527 4508 561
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
rect 673 85 707 119
rect 949 85 983 119
rect 1133 85 1167 119
rect 1409 85 1443 119
rect 2743 85 2777 119
rect 3203 85 3237 119
rect 3341 85 3375 119
rect 3893 85 3927 119
rect 4123 85 4157 119
rect 765 153 799 187
rect 1317 153 1351 187
rect 1915 153 1949 187
rect 2421 153 2455 187
rect 2513 153 2547 187
rect 3019 153 3053 187
rect 3663 153 3697 187
rect 3985 153 4019 187
rect 213 187 247 221
rect 489 187 523 221
rect 3111 221 3145 255
rect 3755 221 3789 255
rect 4307 221 4341 255
rect 1685 255 1719 289
rect 2237 255 2271 289
rect 949 289 983 323
rect 1363 289 1397 323
rect 1593 289 1627 323
rect 2421 289 2455 323
rect 2789 289 2823 323
rect 2881 289 2915 323
rect 3571 289 3605 323
rect 259 323 293 357
rect 2007 323 2041 357
rect 3939 323 3973 357
rect 167 357 201 391
rect 719 357 753 391
rect 857 357 891 391
rect 1133 357 1167 391
rect 1271 357 1305 391
rect 1501 357 1535 391
rect 2283 357 2317 391
rect 2605 357 2639 391
rect 2973 357 3007 391
rect 3203 357 3237 391
rect 3663 357 3697 391
rect 443 391 477 425
rect 535 391 569 425
rect 995 391 1029 425
rect 1915 391 1949 425
rect 3571 391 3605 425
rect 4031 391 4065 425
rect 4123 391 4157 425
rect 627 425 661 459
rect 1685 425 1719 459
rect 1777 425 1811 459
rect 2421 425 2455 459
rect 2789 425 2823 459
rect 3065 425 3099 459
rect 3341 425 3375 459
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
<< metal1 >>
rect 0 -48 4508 -17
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
rect 4479 -17 4508 17
rect 0 17 4508 48
rect 661 79 719 85
rect 937 79 995 85
rect 1121 79 1179 85
rect 1397 79 1455 85
rect 2731 79 2789 85
rect 3191 79 3249 85
rect 3329 79 3387 85
rect 3881 79 3939 85
rect 4111 79 4169 85
rect 661 85 673 119
rect 707 85 719 88
rect 937 85 949 88
rect 983 85 995 119
rect 1121 85 1133 119
rect 1167 85 1179 119
rect 1397 85 1409 88
rect 1443 85 1455 119
rect 2731 85 2743 119
rect 2777 85 2789 88
rect 3191 85 3203 119
rect 3237 85 3249 119
rect 3329 85 3341 119
rect 3375 85 3387 119
rect 3881 85 3893 119
rect 3927 85 3939 88
rect 4111 85 4123 88
rect 4157 85 4169 119
rect 707 88 949 116
rect 1228 88 1409 116
rect 1504 88 2682 116
rect 2777 88 3142 116
rect 3927 88 4123 116
rect 707 116 719 119
rect 937 116 949 119
rect 1228 116 1256 224
rect 1397 116 1409 119
rect 1504 116 1532 156
rect 2654 116 2682 156
rect 2777 116 2789 119
rect 3114 116 3142 215
rect 3927 116 3939 119
rect 4111 116 4123 119
rect 661 119 719 125
rect 937 119 995 125
rect 1121 119 1179 125
rect 1397 119 1455 125
rect 2731 119 2789 125
rect 3191 119 3249 125
rect 3329 119 3387 125
rect 3881 119 3939 125
rect 4111 119 4169 125
rect 952 125 980 283
rect 1136 125 1164 351
rect 3206 125 3234 351
rect 3344 125 3372 394
rect 753 147 811 153
rect 1305 147 1363 153
rect 1903 147 1961 153
rect 2409 147 2467 153
rect 2501 147 2559 153
rect 3007 147 3065 153
rect 3651 147 3709 153
rect 3973 147 4031 153
rect 753 153 765 187
rect 799 153 811 187
rect 1305 153 1317 187
rect 1351 153 1363 156
rect 1903 153 1915 187
rect 1949 153 1961 187
rect 2409 153 2421 187
rect 2455 153 2467 187
rect 2501 153 2513 187
rect 2547 153 2559 187
rect 3007 153 3019 156
rect 3053 153 3065 187
rect 3651 153 3663 156
rect 3697 153 3709 156
rect 3973 153 3985 156
rect 4019 153 4031 187
rect 1351 156 1532 184
rect 2654 156 3019 184
rect 3620 156 3663 187
rect 3697 156 3985 184
rect 201 181 259 187
rect 477 181 535 187
rect 1351 184 1363 187
rect 3007 184 3019 187
rect 3697 184 3709 187
rect 3973 184 3985 187
rect 201 187 213 221
rect 247 187 259 190
rect 477 187 489 190
rect 523 187 535 190
rect 753 187 811 190
rect 1305 187 1363 193
rect 1903 187 1961 190
rect 2409 187 2467 193
rect 2501 187 2559 193
rect 3007 187 3065 193
rect 3620 187 3709 193
rect 3973 187 4031 193
rect 247 190 489 218
rect 523 190 811 193
rect 1596 190 1961 193
rect 523 193 796 218
rect 1596 193 1946 218
rect 2424 193 2452 283
rect 2516 193 2544 428
rect 3620 193 3648 224
rect 3099 215 3157 221
rect 3743 215 3801 221
rect 4295 215 4353 221
rect 247 218 259 221
rect 477 218 489 221
rect 523 218 535 221
rect 1596 218 1624 224
rect 201 221 259 227
rect 477 221 535 227
rect 3099 221 3111 224
rect 3145 221 3157 255
rect 3743 221 3755 255
rect 3789 221 3801 224
rect 4295 221 4307 224
rect 4341 221 4353 255
rect 1228 224 1624 252
rect 3068 224 3111 255
rect 3574 224 3648 252
rect 3789 224 4307 252
rect 1673 249 1731 255
rect 2225 249 2283 255
rect 1274 252 1302 351
rect 3574 252 3602 283
rect 3789 252 3801 255
rect 4295 252 4307 255
rect 1673 255 1685 289
rect 1719 255 1731 258
rect 2225 255 2237 258
rect 2271 255 2283 289
rect 3068 255 3157 258
rect 3743 255 3801 261
rect 4295 255 4353 261
rect 1719 258 2237 286
rect 2792 258 2912 283
rect 3022 258 3157 261
rect 3022 261 3096 286
rect 937 283 995 289
rect 1351 283 1409 289
rect 1581 283 1639 289
rect 2409 283 2467 289
rect 2777 283 2927 286
rect 3559 283 3617 289
rect 1719 286 1731 289
rect 2225 286 2237 289
rect 2777 286 2835 289
rect 2869 286 2927 289
rect 3022 286 3050 292
rect 937 289 949 292
rect 983 289 995 323
rect 1351 289 1363 323
rect 1397 289 1409 292
rect 1581 289 1593 292
rect 1627 289 1639 323
rect 1673 289 1731 295
rect 2225 289 2283 295
rect 2409 289 2421 323
rect 2455 289 2467 323
rect 2777 289 2789 323
rect 2823 289 2835 323
rect 2869 289 2881 323
rect 2915 289 2927 323
rect 3559 289 3571 323
rect 3605 289 3617 323
rect 860 292 949 320
rect 1397 292 1593 320
rect 2976 292 3050 320
rect 247 317 305 323
rect 1995 317 2053 323
rect 3927 317 3985 323
rect 860 320 888 351
rect 937 320 949 323
rect 1397 320 1409 323
rect 1581 320 1593 323
rect 2976 320 3004 351
rect 247 323 259 357
rect 293 323 305 326
rect 937 323 995 329
rect 1351 323 1409 329
rect 1581 323 1639 329
rect 1995 323 2007 326
rect 2041 323 2053 357
rect 2409 323 2467 329
rect 2777 323 2835 329
rect 2869 323 2927 329
rect 3559 323 3617 329
rect 3927 323 3939 326
rect 3973 323 3985 326
rect 293 326 750 351
rect 1826 326 2007 354
rect 3666 326 3939 351
rect 3973 326 4154 354
rect 2424 329 2452 419
rect 155 351 213 357
rect 293 351 765 354
rect 845 351 903 357
rect 1121 351 1179 357
rect 1259 351 1317 357
rect 1489 351 1547 357
rect 2271 351 2329 357
rect 2593 351 2651 357
rect 2961 351 3019 357
rect 3191 351 3249 357
rect 3651 351 3939 354
rect 293 354 305 357
rect 707 354 765 357
rect 1826 354 1854 360
rect 1995 354 2007 357
rect 3651 354 3709 357
rect 3927 354 3939 357
rect 3973 354 3985 357
rect 4126 354 4154 385
rect 155 357 167 391
rect 201 357 213 391
rect 247 357 305 363
rect 707 357 719 391
rect 753 357 765 391
rect 845 357 857 391
rect 891 357 903 391
rect 1121 357 1133 391
rect 1167 357 1179 391
rect 1259 357 1271 391
rect 1305 357 1317 391
rect 1489 357 1501 391
rect 1535 357 1547 360
rect 1995 357 2053 363
rect 2271 357 2283 391
rect 2317 357 2329 391
rect 2593 357 2605 391
rect 2639 357 2651 360
rect 2961 357 2973 391
rect 3007 357 3019 391
rect 3191 357 3203 360
rect 3237 357 3249 391
rect 3651 357 3663 391
rect 3697 357 3709 391
rect 3927 357 3985 363
rect 1535 360 1854 388
rect 2639 360 2912 388
rect 3114 360 3203 388
rect 431 385 489 391
rect 523 385 581 391
rect 983 385 1041 391
rect 1903 385 1961 391
rect 3559 385 3617 391
rect 4019 385 4077 391
rect 4111 385 4169 391
rect 1535 388 1547 391
rect 1780 388 1808 419
rect 2639 388 2651 391
rect 2884 388 2912 428
rect 3114 388 3142 419
rect 3191 388 3203 391
rect 155 391 213 394
rect 431 391 443 394
rect 477 391 489 425
rect 523 391 535 425
rect 569 391 581 425
rect 707 391 765 397
rect 845 391 903 397
rect 983 391 995 425
rect 1029 391 1041 425
rect 1121 391 1179 397
rect 1259 391 1317 397
rect 1489 391 1547 397
rect 1903 391 1915 425
rect 1949 391 1961 394
rect 2271 391 2329 394
rect 2593 391 2651 397
rect 2961 391 3019 397
rect 3191 391 3249 397
rect 3559 391 3571 394
rect 3605 391 3617 425
rect 3651 391 3709 397
rect 4019 391 4031 425
rect 4065 391 4077 425
rect 4111 391 4123 425
rect 4157 391 4169 425
rect 155 394 443 397
rect 1949 394 2329 397
rect 3344 394 3571 419
rect 170 397 443 422
rect 1274 397 1302 428
rect 1949 397 2314 422
rect 615 419 673 425
rect 1673 419 1731 425
rect 1765 419 1823 425
rect 2409 419 2467 425
rect 2777 419 2835 425
rect 3053 419 3142 425
rect 3329 419 3571 422
rect 431 422 443 425
rect 1949 422 1961 425
rect 3329 422 3387 425
rect 3559 422 3571 425
rect 431 425 489 431
rect 523 425 581 428
rect 615 425 627 428
rect 661 425 673 459
rect 983 425 1041 428
rect 1673 425 1685 428
rect 1719 425 1731 459
rect 1765 425 1777 459
rect 1811 425 1823 459
rect 1903 425 1961 431
rect 2409 425 2421 459
rect 2455 425 2467 459
rect 2777 425 2789 428
rect 2823 425 2835 459
rect 3053 425 3065 428
rect 3099 425 3142 456
rect 3329 425 3341 459
rect 3375 425 3387 459
rect 3559 425 3617 428
rect 4019 425 4077 428
rect 4111 425 4169 431
rect 523 428 627 431
rect 983 428 1685 431
rect 2516 428 2789 456
rect 2884 428 3065 456
rect 3559 428 4077 431
rect 538 431 627 456
rect 998 431 1685 456
rect 3574 431 4062 456
rect 615 456 627 459
rect 1673 456 1685 459
rect 2777 456 2789 459
rect 3053 456 3065 459
rect 3099 456 3111 459
rect 615 459 673 465
rect 1673 459 1731 465
rect 1765 459 1823 465
rect 2409 459 2467 465
rect 2777 459 2835 465
rect 3053 459 3111 465
rect 3329 459 3387 465
rect 0 496 4508 527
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
rect 4479 527 4508 561
rect 0 561 4508 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
rlabel locali s 1363 51 1397 85 0 ft1_m
rlabel locali s 3295 51 3329 85 0 ft2_m0
rlabel locali s 2651 51 2685 85 0 ft2_m1
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 CTRL1
port 1 nsew signal input
flabel locali s 2237 221 2271 255 0 FreeSans 200 0 0 0 CTRL2
port 2 nsew signal input
flabel locali s 305 85 339 119 0 FreeSans 200 0 0 0 CLK
port 3 nsew signal input
flabel locali s 1133 85 1167 119 0 FreeSans 200 0 0 0 TAP1
port 4 nsew signal input
flabel locali s 2513 153 2547 187 0 FreeSans 200 0 0 0 TAP2
port 5 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 DLY
port 10 nsew signal output
flabel locali s 1501 357 1535 391 0 FreeSans 200 0 0 0 FT1
port 11 nsew signal output
flabel locali s 3893 85 3927 119 0 FreeSans 200 0 0 0 FT2
port 12 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4508 544
string GENERATOR windo-gen windo_tclkmux2_1 from sticks/windo_tclkmux2_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 4508 544
string MASKHINTS_NSDM 0 -38 4508 203
string MASKHINTS_PSDM 0 271 4508 582
<< end >>
