magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 4730 582
<< pwell >>
rect 5 21 4687 203
<< scnmos >>
rect 123 47 153 131
rect 767 47 797 177
rect 859 47 889 177
rect 1319 47 1349 131
rect 1779 47 1809 131
rect 1871 47 1901 131
rect 2239 47 2269 131
rect 2515 47 2545 131
rect 2607 47 2637 131
rect 3067 47 3097 131
rect 3619 47 3649 131
rect 4079 47 4109 131
rect 4171 47 4201 131
rect 4539 47 4569 131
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
rect 2515 371 2545 497
rect 2607 371 2637 497
rect 2699 371 2729 497
rect 2791 371 2821 497
rect 3343 371 3373 497
rect 3435 371 3465 497
rect 3895 371 3925 497
rect 4079 371 4109 497
rect 4171 371 4201 497
rect 4263 371 4293 497
rect 123 413 153 497
rect 767 413 797 497
rect 1319 413 1349 497
rect 2239 413 2269 497
rect 3067 413 3097 497
rect 3619 413 3649 497
rect 4539 413 4569 497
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
rect 2269 47 2329 68
rect 2455 47 2515 68
rect 2545 47 2607 68
rect 2637 47 2697 68
rect 3007 47 3067 68
rect 3097 47 3157 68
rect 3559 47 3619 68
rect 3649 47 3709 68
rect 4019 47 4079 68
rect 4109 47 4171 68
rect 4201 47 4261 68
rect 4479 47 4539 68
rect 4569 47 4629 68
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
rect 2317 68 2329 102
rect 2455 68 2467 102
rect 2501 68 2515 102
rect 2545 68 2559 102
rect 2593 68 2607 102
rect 2637 68 2651 102
rect 2685 68 2697 102
rect 3007 68 3019 102
rect 3053 68 3067 102
rect 3097 68 3111 102
rect 3145 68 3157 102
rect 3559 68 3571 102
rect 3605 68 3619 102
rect 3649 68 3663 102
rect 3697 68 3709 102
rect 4019 68 4031 102
rect 4065 68 4079 102
rect 4109 68 4123 102
rect 4157 68 4171 102
rect 4201 68 4215 102
rect 4249 68 4261 102
rect 4479 68 4491 102
rect 4525 68 4539 102
rect 4569 68 4583 102
rect 4617 68 4629 102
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
rect 2269 102 2329 131
rect 2455 102 2515 131
rect 2545 102 2607 131
rect 2637 102 2697 131
rect 3007 102 3067 131
rect 3097 102 3157 131
rect 3559 102 3619 131
rect 3649 102 3709 131
rect 4019 102 4079 131
rect 4109 102 4171 131
rect 4201 102 4261 131
rect 4479 102 4539 131
rect 4569 102 4629 131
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
rect 2455 371 2515 442
rect 2545 371 2607 442
rect 2637 371 2699 442
rect 2729 371 2791 442
rect 2821 371 2881 442
rect 3283 371 3343 442
rect 3373 371 3435 442
rect 3465 371 3588 413
rect 3835 371 3895 442
rect 3925 371 4079 442
rect 4109 371 4171 442
rect 4201 371 4263 442
rect 4293 371 4353 442
rect 63 413 123 442
rect 153 413 307 442
rect 707 413 767 442
rect 797 413 857 442
rect 1165 413 1319 442
rect 1349 413 1409 442
rect 2179 413 2239 442
rect 2269 413 2329 442
rect 3007 413 3067 442
rect 3097 413 3157 442
rect 3465 413 3619 442
rect 3649 413 3709 442
rect 4479 413 4539 442
rect 4569 413 4629 442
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
rect 2317 442 2329 476
rect 2455 442 2467 476
rect 2501 442 2515 476
rect 2545 442 2559 476
rect 2593 442 2607 476
rect 2637 442 2651 476
rect 2685 442 2699 476
rect 2729 442 2743 476
rect 2777 442 2791 476
rect 2821 442 2835 476
rect 2869 442 2881 476
rect 3007 442 3019 476
rect 3053 442 3067 476
rect 3097 442 3111 476
rect 3145 442 3157 476
rect 3283 442 3295 476
rect 3329 442 3343 476
rect 3373 442 3387 476
rect 3421 442 3435 476
rect 3465 442 3479 476
rect 3513 442 3619 476
rect 3649 442 3663 476
rect 3697 442 3709 476
rect 3835 442 3847 476
rect 3881 442 3895 476
rect 3925 442 3939 476
rect 3973 442 4079 476
rect 4109 442 4123 476
rect 4157 442 4171 476
rect 4201 442 4215 476
rect 4249 442 4263 476
rect 4293 442 4307 476
rect 4341 442 4353 476
rect 4479 442 4491 476
rect 4525 442 4539 476
rect 4569 442 4583 476
rect 4617 442 4629 476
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
rect 2269 476 2329 497
rect 2455 476 2515 497
rect 2545 476 2607 497
rect 2637 476 2699 497
rect 2729 476 2791 497
rect 2821 476 2881 497
rect 3007 476 3067 497
rect 3097 476 3157 497
rect 3283 476 3343 497
rect 3373 476 3435 497
rect 3465 476 3619 497
rect 3649 476 3709 497
rect 3835 476 3895 497
rect 3925 476 4079 497
rect 4109 476 4171 497
rect 4201 476 4263 497
rect 4293 476 4353 497
rect 4479 476 4539 497
rect 4569 476 4629 497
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
rect 2467 68 2501 102
rect 2559 68 2593 102
rect 2651 68 2685 102
rect 3019 68 3053 102
rect 3111 68 3145 102
rect 3571 68 3605 102
rect 3663 68 3697 102
rect 4031 68 4065 102
rect 4123 68 4157 102
rect 4215 68 4249 102
rect 4491 68 4525 102
rect 4583 68 4617 102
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
rect 2467 442 2501 476
rect 2559 442 2593 476
rect 2651 442 2685 476
rect 2743 442 2777 476
rect 2835 442 2869 476
rect 3019 442 3053 476
rect 3111 442 3145 476
rect 3295 442 3329 476
rect 3387 442 3421 476
rect 3479 442 3513 476
rect 3663 442 3697 476
rect 3847 442 3881 476
rect 3939 442 3973 476
rect 4123 442 4157 476
rect 4215 442 4249 476
rect 4307 442 4341 476
rect 4491 442 4525 476
rect 4583 442 4617 476
<< poly >>
rect 123 21 153 47
rect 767 21 797 47
rect 859 21 889 47
rect 1319 21 1349 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 2239 21 2269 47
rect 2515 21 2545 47
rect 2607 21 2637 47
rect 3067 21 3097 47
rect 3619 21 3649 47
rect 4079 21 4109 47
rect 4171 21 4201 47
rect 4539 21 4569 47
rect 123 131 153 211
rect 1319 131 1349 211
rect 1779 131 1809 211
rect 1871 131 1901 211
rect 2239 131 2269 211
rect 2515 131 2545 211
rect 2607 131 2637 211
rect 3067 131 3097 211
rect 3619 131 3649 211
rect 4079 131 4109 211
rect 4171 131 4201 211
rect 4539 131 4569 211
rect 767 177 797 211
rect 859 177 889 211
rect 105 211 171 221
rect 289 211 521 221
rect 749 211 889 221
rect 1301 211 1367 221
rect 1577 211 1809 221
rect 1853 211 1993 221
rect 2221 211 2545 221
rect 2589 211 2729 221
rect 2773 211 3097 221
rect 3601 211 3667 221
rect 3877 211 4109 221
rect 4153 211 4293 221
rect 4521 211 4587 221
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
rect 2271 221 2545 255
rect 2589 221 2605 255
rect 2639 221 2729 255
rect 2773 221 2789 255
rect 2823 221 3097 255
rect 3601 221 3617 255
rect 3651 221 3667 255
rect 3877 221 3893 255
rect 3927 221 4109 255
rect 4153 221 4169 255
rect 4203 221 4293 255
rect 4521 221 4537 255
rect 4571 221 4587 255
rect 105 255 171 265
rect 289 255 521 265
rect 749 255 889 265
rect 1301 255 1367 265
rect 1577 255 1809 265
rect 1853 255 1993 265
rect 2221 255 2545 265
rect 2589 255 2729 265
rect 2773 255 3097 265
rect 3601 255 3667 265
rect 3877 255 4109 265
rect 4153 255 4293 265
rect 4521 255 4587 265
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
rect 2515 265 2545 371
rect 2607 265 2637 371
rect 2699 265 2729 371
rect 2791 265 2821 371
rect 3067 265 3097 413
rect 3619 265 3649 413
rect 3895 265 3925 371
rect 4079 265 4109 371
rect 4171 265 4201 371
rect 4263 265 4293 371
rect 4539 265 4569 413
rect 1025 279 1165 289
rect 3325 279 3465 289
rect 1025 289 1041 323
rect 1075 289 1165 323
rect 3325 289 3341 323
rect 3375 289 3465 323
rect 1025 323 1165 333
rect 3325 323 3465 333
rect 1043 333 1073 371
rect 1135 333 1165 371
rect 3343 333 3373 371
rect 3435 333 3465 371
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
rect 2515 497 2545 523
rect 2607 497 2637 523
rect 2699 497 2729 523
rect 2791 497 2821 523
rect 3067 497 3097 523
rect 3343 497 3373 523
rect 3435 497 3465 523
rect 3619 497 3649 523
rect 3895 497 3925 523
rect 4079 497 4109 523
rect 4171 497 4201 523
rect 4263 497 4293 523
rect 4539 497 4569 523
<< polycont >>
rect 121 221 155 255
rect 305 221 339 255
rect 765 221 799 255
rect 1317 221 1351 255
rect 1593 221 1627 255
rect 1869 221 1903 255
rect 2237 221 2271 255
rect 2605 221 2639 255
rect 2789 221 2823 255
rect 3617 221 3651 255
rect 3893 221 3927 255
rect 4169 221 4203 255
rect 4537 221 4571 255
rect 1041 289 1075 323
rect 3341 289 3375 323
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
rect 4663 -17 4692 17
rect 811 17 845 68
rect 2283 17 2317 68
rect 3111 17 3145 68
rect 4583 17 4617 68
rect 75 51 109 68
rect 167 51 431 68
rect 719 51 753 68
rect 903 51 937 68
rect 1087 51 1305 68
rect 1363 51 1581 68
rect 1731 51 1765 68
rect 1823 51 1857 68
rect 1915 51 1949 68
rect 2191 51 2225 68
rect 2467 51 2501 68
rect 2559 51 2593 68
rect 2651 51 2961 68
rect 3019 51 3053 68
rect 3203 51 3605 68
rect 3663 51 3697 68
rect 4031 51 4065 68
rect 4123 51 4157 68
rect 4215 51 4249 68
rect 4491 51 4525 68
rect 201 68 431 85
rect 1087 68 1271 85
rect 1397 68 1581 85
rect 2685 68 2961 85
rect 3203 68 3571 85
rect 397 85 431 255
rect 707 85 719 102
rect 937 85 949 102
rect 1121 85 1167 119
rect 1547 85 1593 119
rect 1685 85 1731 102
rect 1949 85 2007 102
rect 2133 85 2191 102
rect 2421 85 2467 102
rect 2927 85 2961 255
rect 3203 85 3237 153
rect 3697 85 3939 102
rect 4249 85 4261 102
rect 4387 85 4491 102
rect 75 102 109 153
rect 167 102 201 119
rect 707 102 753 119
rect 811 102 845 119
rect 903 102 949 119
rect 1271 102 1305 119
rect 1363 102 1397 119
rect 1685 102 1765 119
rect 1823 102 1857 153
rect 1915 102 2007 119
rect 2133 102 2225 119
rect 2283 102 2317 119
rect 2421 102 2501 119
rect 2559 102 2593 153
rect 2651 102 2685 119
rect 3019 102 3053 187
rect 3111 102 3145 119
rect 3571 102 3605 119
rect 3663 102 3939 119
rect 4031 102 4065 153
rect 4123 102 4157 153
rect 4215 102 4261 119
rect 4387 102 4525 119
rect 4583 102 4617 119
rect 1685 119 1719 153
rect 2421 119 2455 289
rect 2777 119 2823 153
rect 29 153 109 187
rect 213 153 305 187
rect 523 153 1317 187
rect 1455 153 1719 187
rect 1777 153 1857 187
rect 1949 153 2363 187
rect 2513 153 2593 187
rect 2789 153 2823 221
rect 3111 153 3237 187
rect 3295 153 3513 187
rect 3697 153 4031 187
rect 4123 153 4663 187
rect 29 187 63 357
rect 213 187 247 221
rect 719 187 753 221
rect 1317 187 1351 221
rect 1455 187 1489 255
rect 1777 187 1811 357
rect 2329 187 2363 221
rect 2513 187 2547 289
rect 3111 187 3145 255
rect 3295 187 3329 221
rect 3479 187 3513 289
rect 4629 187 4663 357
rect 105 221 121 255
rect 155 221 247 255
rect 289 221 305 255
rect 339 221 355 255
rect 719 221 765 255
rect 799 221 815 255
rect 857 221 1213 255
rect 1301 221 1317 255
rect 1351 221 1367 255
rect 1581 221 1593 255
rect 1627 221 1643 255
rect 1853 221 1869 255
rect 1903 221 1949 255
rect 2041 221 2191 255
rect 2225 221 2237 255
rect 2271 221 2287 255
rect 2589 221 2605 255
rect 2639 221 2685 255
rect 2773 221 2789 255
rect 2823 221 2839 255
rect 3203 221 3329 255
rect 3605 221 3617 255
rect 3651 221 3667 255
rect 3755 221 3893 255
rect 3927 221 4019 255
rect 4153 221 4169 255
rect 4203 221 4215 255
rect 4491 221 4537 255
rect 4571 221 4587 255
rect 397 255 523 289
rect 857 255 891 289
rect 1179 255 1213 289
rect 1409 255 1489 289
rect 1915 255 1949 289
rect 2927 255 3145 289
rect 3387 255 3421 289
rect 3755 255 3789 289
rect 3985 255 4019 289
rect 4491 255 4525 289
rect 397 289 431 323
rect 489 289 569 323
rect 627 289 891 323
rect 1029 289 1041 323
rect 1075 289 1091 323
rect 1179 289 1443 323
rect 1639 289 1685 323
rect 1915 289 2099 323
rect 2513 289 2869 323
rect 3019 289 3053 357
rect 3295 289 3341 323
rect 3375 289 3421 323
rect 3479 289 3789 323
rect 3985 289 4525 323
rect 351 323 431 357
rect 535 323 569 391
rect 627 323 661 357
rect 995 323 1029 357
rect 1363 323 1397 357
rect 1639 323 1673 442
rect 2191 323 2363 357
rect 2559 323 2593 442
rect 2743 323 2777 442
rect 2835 323 2961 357
rect 3203 323 3329 357
rect 29 357 167 391
rect 351 357 385 442
rect 719 357 1029 391
rect 1121 357 1167 391
rect 1455 357 1581 391
rect 1777 357 1857 391
rect 1949 357 2225 391
rect 2329 357 2501 391
rect 2927 357 2961 425
rect 3111 357 3237 391
rect 3479 357 3789 391
rect 3847 357 4111 391
rect 4203 357 4249 391
rect 4307 357 4663 391
rect 167 391 201 442
rect 719 391 753 442
rect 1087 391 1121 442
rect 1271 391 1305 425
rect 1455 391 1489 425
rect 1547 391 1581 442
rect 1823 391 1857 425
rect 1915 391 1949 442
rect 2467 391 2501 425
rect 2651 391 2685 442
rect 3111 391 3145 442
rect 3387 391 3421 442
rect 3479 391 3513 442
rect 3755 391 3789 425
rect 3847 391 3881 442
rect 4077 391 4111 425
rect 4215 391 4249 442
rect 75 425 109 442
rect 443 425 477 442
rect 535 425 569 442
rect 811 425 845 442
rect 983 425 1029 442
rect 1179 425 1305 442
rect 1363 425 1397 442
rect 1811 425 1857 442
rect 2007 425 2053 442
rect 2191 425 2225 442
rect 2283 425 2329 442
rect 2455 425 2501 442
rect 2835 425 2869 442
rect 3019 425 3053 442
rect 3295 425 3329 442
rect 3663 425 3697 442
rect 3939 425 3985 442
rect 4111 425 4157 442
rect 4307 425 4341 442
rect 4491 425 4525 442
rect 4583 425 4629 442
rect 983 442 995 459
rect 1213 442 1305 459
rect 1811 442 1823 459
rect 2041 442 2053 459
rect 2317 442 2329 459
rect 2455 442 2467 459
rect 3973 442 3985 459
rect 4111 442 4123 459
rect 4617 442 4629 459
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
rect 2191 476 2225 527
rect 2283 476 2317 493
rect 2467 476 2501 493
rect 2559 476 2593 493
rect 2651 476 2685 493
rect 2743 476 2777 493
rect 2835 476 2869 493
rect 3019 476 3053 527
rect 3111 476 3145 493
rect 3295 476 3329 493
rect 3387 476 3421 493
rect 3479 476 3513 493
rect 3663 476 3697 527
rect 3847 476 3881 493
rect 3939 476 3973 493
rect 4123 476 4157 493
rect 4215 476 4249 493
rect 4307 476 4341 493
rect 4491 476 4525 527
rect 4583 476 4617 493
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
rect 4663 527 4692 561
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
rect 673 85 707 119
rect 949 85 983 119
rect 1087 85 1121 119
rect 1593 85 1627 119
rect 2007 85 2041 119
rect 2099 85 2133 119
rect 3939 85 3973 119
rect 4261 85 4295 119
rect 4353 85 4387 119
rect 2743 119 2777 153
rect 3571 119 3605 153
rect 305 153 339 187
rect 489 153 523 187
rect 1317 153 1351 187
rect 1915 153 1949 187
rect 3663 153 3697 187
rect 4031 153 4065 187
rect 2651 187 2685 221
rect 3019 187 3053 221
rect 1547 221 1581 255
rect 2007 221 2041 255
rect 2191 221 2225 255
rect 2329 221 2363 255
rect 3387 221 3421 255
rect 3571 221 3605 255
rect 4215 221 4249 255
rect 305 255 339 289
rect 3203 255 3237 289
rect 995 289 1029 323
rect 1685 289 1719 323
rect 2099 289 2133 323
rect 2421 289 2455 323
rect 167 357 201 391
rect 627 357 661 391
rect 1087 357 1121 391
rect 1271 357 1305 391
rect 1363 357 1397 391
rect 1915 357 1949 391
rect 2651 357 2685 391
rect 3019 357 3053 391
rect 3387 357 3421 391
rect 4169 357 4203 391
rect 443 391 477 425
rect 535 391 569 425
rect 2835 391 2869 425
rect 3295 391 3329 425
rect 4307 391 4341 425
rect 949 425 983 459
rect 1455 425 1489 459
rect 1777 425 1811 459
rect 2053 425 2087 459
rect 2329 425 2363 459
rect 2421 425 2455 459
rect 2927 425 2961 459
rect 3755 425 3789 459
rect 3985 425 4019 459
rect 4077 425 4111 459
rect 4629 425 4663 459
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
<< metal1 >>
rect 0 -48 4692 -17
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
rect 4663 -17 4692 17
rect 0 17 4692 48
rect 661 79 719 85
rect 937 79 995 85
rect 1075 79 1133 85
rect 1581 79 1639 85
rect 1995 79 2053 85
rect 2087 79 2145 85
rect 3927 79 3985 85
rect 4249 79 4307 85
rect 4341 79 4399 85
rect 661 85 673 88
rect 707 85 719 88
rect 937 85 949 88
rect 983 85 995 119
rect 1075 85 1087 119
rect 1121 85 1133 119
rect 1581 85 1593 88
rect 1627 85 1639 88
rect 1995 85 2007 88
rect 2041 85 2053 119
rect 2087 85 2099 119
rect 2133 85 2145 119
rect 3927 85 3939 119
rect 3973 85 3985 88
rect 4249 85 4261 88
rect 4295 85 4307 119
rect 4341 85 4353 119
rect 4387 85 4399 119
rect 630 88 673 119
rect 707 88 949 116
rect 1228 88 1593 116
rect 1627 88 2007 116
rect 3574 88 3786 113
rect 3973 88 4261 116
rect 2731 113 2789 119
rect 3559 113 3786 116
rect 707 116 719 119
rect 937 116 949 119
rect 1228 116 1256 258
rect 1581 116 1593 119
rect 1627 116 1639 119
rect 1995 116 2007 119
rect 3559 116 3617 119
rect 3758 116 3786 360
rect 3973 116 3985 119
rect 4249 116 4261 119
rect 630 119 719 125
rect 937 119 995 125
rect 1075 119 1133 125
rect 1581 119 1639 125
rect 1995 119 2053 125
rect 2087 119 2145 125
rect 2731 119 2743 122
rect 2777 119 2789 122
rect 3559 119 3571 153
rect 3605 119 3617 153
rect 3927 119 3985 125
rect 4249 119 4307 125
rect 4341 119 4399 125
rect 2516 122 2743 150
rect 2777 122 3510 150
rect 630 125 658 258
rect 952 125 980 283
rect 1090 125 1118 351
rect 2102 125 2130 283
rect 3942 125 3970 292
rect 4356 125 4384 224
rect 293 147 351 153
rect 477 147 535 153
rect 1305 147 1363 153
rect 1903 147 1961 153
rect 3651 147 3709 153
rect 4019 147 4077 153
rect 2516 150 2544 156
rect 2731 150 2743 153
rect 2777 150 2789 153
rect 3482 150 3510 190
rect 293 153 305 187
rect 339 153 351 156
rect 477 153 489 156
rect 523 153 535 187
rect 1305 153 1317 187
rect 1351 153 1363 156
rect 1903 153 1915 156
rect 1949 153 1961 187
rect 2731 153 2789 159
rect 3559 153 3617 159
rect 3651 153 3663 187
rect 3697 153 3709 187
rect 4019 153 4031 187
rect 4065 153 4077 156
rect 339 156 489 184
rect 1351 156 1915 184
rect 2240 156 2544 184
rect 4065 156 4108 187
rect 2639 181 2697 187
rect 3007 181 3065 187
rect 339 184 351 187
rect 477 184 489 187
rect 1351 184 1363 187
rect 1903 184 1915 187
rect 2240 184 2268 215
rect 293 187 351 193
rect 477 187 535 193
rect 1305 187 1363 193
rect 1903 187 1961 193
rect 2639 187 2651 221
rect 2685 187 2697 190
rect 3007 187 3019 190
rect 3053 187 3065 190
rect 3651 187 3709 193
rect 4019 187 4108 193
rect 2685 190 3019 218
rect 3053 190 3372 215
rect 3482 190 3602 215
rect 3666 193 3694 292
rect 4080 193 4108 224
rect 1535 215 1593 221
rect 1995 215 2053 221
rect 2179 215 2268 221
rect 2317 215 2375 221
rect 3053 215 3433 218
rect 3482 215 3617 218
rect 4203 215 4261 221
rect 2685 218 2697 221
rect 3007 218 3019 221
rect 3053 218 3065 221
rect 3344 218 3433 221
rect 3559 218 3617 221
rect 1535 221 1547 255
rect 1581 221 1593 224
rect 1995 221 2007 224
rect 2041 221 2053 255
rect 2179 221 2191 255
rect 2225 221 2268 252
rect 2317 221 2329 255
rect 2363 221 2375 224
rect 2639 221 2697 227
rect 3007 221 3065 227
rect 3344 221 3387 252
rect 3421 221 3433 255
rect 3559 221 3571 255
rect 3605 221 3617 255
rect 4203 221 4215 255
rect 4249 221 4261 224
rect 1581 224 2007 252
rect 2363 224 2590 252
rect 4080 224 4154 252
rect 4249 224 4568 252
rect 293 249 351 255
rect 3191 249 3249 255
rect 1581 252 1593 255
rect 1995 252 2007 255
rect 2225 252 2237 255
rect 2363 252 2375 255
rect 2562 252 2590 258
rect 3375 252 3387 255
rect 4126 252 4154 292
rect 4249 252 4261 255
rect 4540 252 4568 292
rect 293 255 305 289
rect 339 255 351 258
rect 1535 255 1593 261
rect 1995 255 2053 261
rect 2179 255 2237 261
rect 2317 255 2375 261
rect 3191 255 3203 258
rect 3237 255 3249 289
rect 3375 255 3433 261
rect 3559 255 3617 261
rect 4203 255 4261 261
rect 339 258 658 286
rect 1228 258 1486 286
rect 2562 258 3203 286
rect 952 283 1041 289
rect 1673 283 1731 289
rect 2087 283 2145 289
rect 2409 283 2467 289
rect 339 286 351 289
rect 1274 286 1302 351
rect 1458 286 1486 292
rect 3191 286 3203 289
rect 293 289 351 295
rect 952 289 995 320
rect 1029 289 1041 323
rect 1673 289 1685 292
rect 1719 289 1731 323
rect 2087 289 2099 323
rect 2133 289 2145 323
rect 2409 289 2421 323
rect 2455 289 2467 323
rect 3191 289 3249 295
rect 1458 292 1685 320
rect 3298 292 3694 320
rect 3942 292 4016 320
rect 4126 292 4200 320
rect 4540 292 4614 320
rect 983 320 995 323
rect 1673 320 1685 323
rect 3298 320 3326 326
rect 3988 320 4016 419
rect 4172 320 4200 351
rect 4586 320 4614 394
rect 983 323 1041 329
rect 1673 323 1731 329
rect 2087 323 2145 329
rect 2409 323 2467 326
rect 2409 326 2682 329
rect 3206 326 3326 354
rect 2102 329 2130 360
rect 2424 329 2682 351
rect 155 351 213 357
rect 615 351 673 357
rect 1075 351 1133 357
rect 1259 351 1317 357
rect 1351 351 1409 357
rect 1903 351 1961 357
rect 2424 351 2697 354
rect 3007 351 3065 357
rect 3375 351 3433 357
rect 4157 351 4215 357
rect 2639 354 2697 357
rect 3206 354 3234 360
rect 155 357 167 391
rect 201 357 213 391
rect 615 357 627 360
rect 661 357 673 391
rect 1075 357 1087 391
rect 1121 357 1133 391
rect 1259 357 1271 360
rect 1305 357 1317 391
rect 1351 357 1363 391
rect 1397 357 1409 360
rect 1903 357 1915 360
rect 1949 357 1961 391
rect 2639 357 2651 391
rect 2685 357 2697 391
rect 3007 357 3019 360
rect 3053 357 3065 391
rect 3375 357 3387 391
rect 3421 357 3433 360
rect 4157 357 4169 391
rect 4203 357 4215 391
rect 584 360 627 385
rect 1228 360 1271 391
rect 1397 360 1915 388
rect 2102 360 2222 388
rect 2838 360 3019 385
rect 3160 360 3234 388
rect 3421 360 3786 388
rect 431 385 489 391
rect 523 385 627 391
rect 2823 385 3019 388
rect 3283 385 3341 391
rect 4295 385 4353 391
rect 1397 388 1409 391
rect 1903 388 1915 391
rect 2194 388 2222 394
rect 2823 388 2881 391
rect 3007 388 3019 391
rect 3160 388 3188 428
rect 3421 388 3433 391
rect 155 391 213 394
rect 431 391 443 394
rect 477 391 489 425
rect 523 391 535 425
rect 569 391 673 397
rect 1075 391 1133 397
rect 1228 391 1317 397
rect 1351 391 1409 397
rect 1903 391 1961 397
rect 2639 391 2697 397
rect 2823 391 2835 394
rect 2869 391 2881 425
rect 3007 391 3065 397
rect 3283 391 3295 425
rect 3329 391 3341 425
rect 3375 391 3433 397
rect 4157 391 4215 397
rect 4295 391 4307 425
rect 4341 391 4353 425
rect 155 394 443 397
rect 2194 394 2314 419
rect 2792 394 2835 425
rect 4586 394 4660 419
rect 170 397 443 422
rect 569 397 612 422
rect 1228 397 1256 428
rect 937 419 995 425
rect 1443 419 1501 425
rect 1765 419 1823 425
rect 2041 419 2099 425
rect 2194 419 2375 422
rect 2409 419 2467 425
rect 2915 419 2973 425
rect 3743 419 3801 425
rect 3973 419 4031 425
rect 4065 419 4123 425
rect 4586 419 4675 422
rect 431 422 443 425
rect 569 422 581 425
rect 2286 422 2375 425
rect 4617 422 4675 425
rect 431 425 489 431
rect 523 425 581 431
rect 937 425 949 459
rect 983 425 995 428
rect 1443 425 1455 459
rect 1489 425 1501 428
rect 1765 425 1777 428
rect 1811 425 1823 428
rect 2041 425 2053 428
rect 2087 425 2099 459
rect 2286 425 2329 456
rect 2363 425 2375 459
rect 2409 425 2421 459
rect 2455 425 2467 428
rect 2792 425 2881 428
rect 2915 425 2927 459
rect 2961 425 2973 428
rect 3283 425 3341 428
rect 3743 425 3755 428
rect 3789 425 3801 428
rect 3973 425 3985 428
rect 4019 425 4031 459
rect 4065 425 4077 459
rect 4111 425 4123 428
rect 4295 425 4353 428
rect 4617 425 4629 459
rect 4663 425 4675 459
rect 983 428 1256 456
rect 1489 428 1777 456
rect 1811 428 2053 456
rect 2455 428 2881 431
rect 2961 428 3188 456
rect 3283 428 3755 431
rect 3789 428 3985 456
rect 4111 428 4353 431
rect 2455 431 2820 456
rect 3298 431 3755 456
rect 4111 431 4338 456
rect 983 456 995 459
rect 1489 456 1501 459
rect 1765 456 1777 459
rect 1811 456 1823 459
rect 2041 456 2053 459
rect 2317 456 2329 459
rect 2455 456 2467 459
rect 2961 456 2973 459
rect 3743 456 3755 459
rect 3789 456 3801 459
rect 3973 456 3985 459
rect 4111 456 4123 459
rect 937 459 995 465
rect 1443 459 1501 465
rect 1765 459 1823 465
rect 2041 459 2099 465
rect 2317 459 2375 465
rect 2409 459 2467 465
rect 2915 459 2973 465
rect 3743 459 3801 465
rect 3973 459 4031 465
rect 4065 459 4123 465
rect 4617 459 4675 465
rect 0 496 4692 527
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
rect 4663 527 4692 561
rect 0 561 4692 592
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
rlabel locali s 3663 51 3697 85 0 ft2_m0
rlabel locali s 2559 51 2593 85 0 ft2_m1
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 CTRL1
port 1 nsew signal input
flabel locali s 1593 221 1627 255 0 FreeSans 200 0 0 0 CTRL2
port 2 nsew signal input
flabel locali s 397 85 431 119 0 FreeSans 200 0 0 0 CLK
port 3 nsew signal input
flabel locali s 1133 357 1167 391 0 FreeSans 200 0 0 0 TAP1
port 4 nsew signal input
flabel locali s 2421 85 2455 119 0 FreeSans 200 0 0 0 TAP2
port 5 nsew signal input
flabel locali s 29 153 63 187 0 FreeSans 200 0 0 0 DLY
port 10 nsew signal output
flabel locali s 1777 289 1811 323 0 FreeSans 200 0 0 0 FT1
port 11 nsew signal output
flabel locali s 3893 357 3927 391 0 FreeSans 200 0 0 0 FT2
port 12 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4692 544
string GENERATOR windo-gen windo_tclkmux2_1 from sticks/windo_tclkmux2_1.cpp
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 4692 544
string MASKHINTS_NSDM 0 -38 4692 203
string MASKHINTS_PSDM 0 271 4692 582
<< end >>
