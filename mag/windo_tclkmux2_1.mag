magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 4546 582
<< pwell >>
rect 5 21 4503 203
<< scnmos >>
rect 215 47 245 177
rect 307 47 337 177
rect 583 47 613 131
rect 1503 47 1533 131
rect 1779 47 1809 131
rect 1963 47 1993 131
rect 2423 47 2453 177
rect 2515 47 2545 177
rect 2791 47 2821 131
rect 3343 47 3373 131
rect 3527 47 3557 131
rect 3987 47 4017 131
rect 4171 47 4201 131
<< scpmoshvt >>
rect 215 329 245 497
rect 767 329 797 497
rect 859 329 889 497
rect 951 329 981 497
rect 2423 329 2453 497
rect 1227 371 1257 497
rect 1319 371 1349 497
rect 1779 371 1809 497
rect 1963 371 1993 497
rect 2055 371 2085 497
rect 2147 371 2177 497
rect 2975 371 3005 497
rect 3067 371 3097 497
rect 3343 371 3373 497
rect 3527 371 3557 497
rect 3619 371 3649 497
rect 3711 371 3741 497
rect 3987 371 4017 497
rect 4171 371 4201 497
rect 4263 371 4293 497
rect 4355 371 4385 497
rect 583 413 613 497
rect 1503 413 1533 497
rect 2791 413 2821 497
<< ndiff >>
rect 155 47 215 68
rect 245 47 307 68
rect 337 47 397 68
rect 523 47 583 68
rect 613 47 673 68
rect 1443 47 1503 68
rect 1533 47 1593 68
rect 1719 47 1779 68
rect 1809 47 1963 68
rect 1993 47 2053 68
rect 2363 47 2423 68
rect 2453 47 2515 68
rect 2545 47 2605 68
rect 2731 47 2791 68
rect 2821 47 2881 68
rect 3283 47 3343 68
rect 3373 47 3527 68
rect 3557 47 3617 68
rect 3927 47 3987 68
rect 4017 47 4171 68
rect 4201 47 4261 68
rect 155 68 167 102
rect 201 68 215 102
rect 245 68 259 102
rect 293 68 307 102
rect 337 68 351 102
rect 385 68 397 102
rect 523 68 535 102
rect 569 68 583 102
rect 613 68 627 102
rect 661 68 673 102
rect 1443 68 1455 102
rect 1489 68 1503 102
rect 1533 68 1547 102
rect 1581 68 1593 102
rect 1719 68 1731 102
rect 1765 68 1779 102
rect 1809 68 1823 102
rect 1857 68 1963 102
rect 1993 68 2007 102
rect 2041 68 2053 102
rect 2363 68 2375 102
rect 2409 68 2423 102
rect 2453 68 2467 102
rect 2501 68 2515 102
rect 2545 68 2559 102
rect 2593 68 2605 102
rect 2731 68 2743 102
rect 2777 68 2791 102
rect 2821 68 2835 102
rect 2869 68 2881 102
rect 3283 68 3295 102
rect 3329 68 3343 102
rect 3373 68 3387 102
rect 3421 68 3527 102
rect 3557 68 3571 102
rect 3605 68 3617 102
rect 3927 68 3939 102
rect 3973 68 3987 102
rect 4017 68 4031 102
rect 4065 68 4171 102
rect 4201 68 4215 102
rect 4249 68 4261 102
rect 155 102 215 177
rect 245 102 307 177
rect 337 102 397 177
rect 523 102 583 131
rect 613 102 673 131
rect 1443 102 1503 131
rect 1533 102 1593 131
rect 1719 102 1779 131
rect 1809 102 1963 131
rect 1993 102 2053 131
rect 2363 102 2423 177
rect 2453 102 2515 177
rect 2545 102 2605 177
rect 2731 102 2791 131
rect 2821 102 2881 131
rect 3283 102 3343 131
rect 3373 102 3527 131
rect 3557 102 3617 131
rect 3927 102 3987 131
rect 4017 102 4171 131
rect 4201 102 4261 131
<< pdiff >>
rect 155 329 215 442
rect 245 329 305 442
rect 644 329 767 413
rect 797 329 859 442
rect 889 329 951 442
rect 981 329 1041 442
rect 2363 329 2423 442
rect 2453 329 2513 442
rect 1167 371 1227 442
rect 1257 371 1319 442
rect 1349 371 1472 413
rect 1719 371 1779 442
rect 1809 371 1963 442
rect 1993 371 2055 442
rect 2085 371 2147 442
rect 2177 371 2237 442
rect 2852 371 2975 413
rect 3005 371 3067 442
rect 3097 371 3157 442
rect 3283 371 3343 442
rect 3373 371 3527 442
rect 3557 371 3619 442
rect 3649 371 3711 442
rect 3741 371 3801 442
rect 3927 371 3987 442
rect 4017 371 4171 442
rect 4201 371 4263 442
rect 4293 371 4355 442
rect 4385 371 4445 442
rect 523 413 583 442
rect 613 413 767 442
rect 1349 413 1503 442
rect 1533 413 1593 442
rect 2731 413 2791 442
rect 2821 413 2975 442
rect 155 442 167 476
rect 201 442 215 476
rect 245 442 259 476
rect 293 442 305 476
rect 523 442 535 476
rect 569 442 583 476
rect 613 442 627 476
rect 661 442 767 476
rect 797 442 811 476
rect 845 442 859 476
rect 889 442 903 476
rect 937 442 951 476
rect 981 442 995 476
rect 1029 442 1041 476
rect 1167 442 1179 476
rect 1213 442 1227 476
rect 1257 442 1271 476
rect 1305 442 1319 476
rect 1349 442 1363 476
rect 1397 442 1503 476
rect 1533 442 1547 476
rect 1581 442 1593 476
rect 1719 442 1731 476
rect 1765 442 1779 476
rect 1809 442 1823 476
rect 1857 442 1963 476
rect 1993 442 2007 476
rect 2041 442 2055 476
rect 2085 442 2099 476
rect 2133 442 2147 476
rect 2177 442 2191 476
rect 2225 442 2237 476
rect 2363 442 2375 476
rect 2409 442 2423 476
rect 2453 442 2467 476
rect 2501 442 2513 476
rect 2731 442 2743 476
rect 2777 442 2791 476
rect 2821 442 2835 476
rect 2869 442 2975 476
rect 3005 442 3019 476
rect 3053 442 3067 476
rect 3097 442 3111 476
rect 3145 442 3157 476
rect 3283 442 3295 476
rect 3329 442 3343 476
rect 3373 442 3387 476
rect 3421 442 3527 476
rect 3557 442 3571 476
rect 3605 442 3619 476
rect 3649 442 3663 476
rect 3697 442 3711 476
rect 3741 442 3755 476
rect 3789 442 3801 476
rect 3927 442 3939 476
rect 3973 442 3987 476
rect 4017 442 4031 476
rect 4065 442 4171 476
rect 4201 442 4215 476
rect 4249 442 4263 476
rect 4293 442 4307 476
rect 4341 442 4355 476
rect 4385 442 4399 476
rect 4433 442 4445 476
rect 155 476 215 497
rect 245 476 305 497
rect 523 476 583 497
rect 613 476 767 497
rect 797 476 859 497
rect 889 476 951 497
rect 981 476 1041 497
rect 1167 476 1227 497
rect 1257 476 1319 497
rect 1349 476 1503 497
rect 1533 476 1593 497
rect 1719 476 1779 497
rect 1809 476 1963 497
rect 1993 476 2055 497
rect 2085 476 2147 497
rect 2177 476 2237 497
rect 2363 476 2423 497
rect 2453 476 2513 497
rect 2731 476 2791 497
rect 2821 476 2975 497
rect 3005 476 3067 497
rect 3097 476 3157 497
rect 3283 476 3343 497
rect 3373 476 3527 497
rect 3557 476 3619 497
rect 3649 476 3711 497
rect 3741 476 3801 497
rect 3927 476 3987 497
rect 4017 476 4171 497
rect 4201 476 4263 497
rect 4293 476 4355 497
rect 4385 476 4445 497
<< ndiffc >>
rect 167 68 201 102
rect 259 68 293 102
rect 351 68 385 102
rect 535 68 569 102
rect 627 68 661 102
rect 1455 68 1489 102
rect 1547 68 1581 102
rect 1731 68 1765 102
rect 1823 68 1857 102
rect 2007 68 2041 102
rect 2375 68 2409 102
rect 2467 68 2501 102
rect 2559 68 2593 102
rect 2743 68 2777 102
rect 2835 68 2869 102
rect 3295 68 3329 102
rect 3387 68 3421 102
rect 3571 68 3605 102
rect 3939 68 3973 102
rect 4031 68 4065 102
rect 4215 68 4249 102
<< pdiffc >>
rect 167 442 201 476
rect 259 442 293 476
rect 535 442 569 476
rect 627 442 661 476
rect 811 442 845 476
rect 903 442 937 476
rect 995 442 1029 476
rect 1179 442 1213 476
rect 1271 442 1305 476
rect 1363 442 1397 476
rect 1547 442 1581 476
rect 1731 442 1765 476
rect 1823 442 1857 476
rect 2007 442 2041 476
rect 2099 442 2133 476
rect 2191 442 2225 476
rect 2375 442 2409 476
rect 2467 442 2501 476
rect 2743 442 2777 476
rect 2835 442 2869 476
rect 3019 442 3053 476
rect 3111 442 3145 476
rect 3295 442 3329 476
rect 3387 442 3421 476
rect 3571 442 3605 476
rect 3663 442 3697 476
rect 3755 442 3789 476
rect 3939 442 3973 476
rect 4031 442 4065 476
rect 4215 442 4249 476
rect 4307 442 4341 476
rect 4399 442 4433 476
<< poly >>
rect 215 21 245 47
rect 307 21 337 47
rect 583 21 613 47
rect 1503 21 1533 47
rect 1779 21 1809 47
rect 1963 21 1993 47
rect 2423 21 2453 47
rect 2515 21 2545 47
rect 2791 21 2821 47
rect 3343 21 3373 47
rect 3527 21 3557 47
rect 3987 21 4017 47
rect 4171 21 4201 47
rect 583 131 613 211
rect 1503 131 1533 211
rect 1779 131 1809 211
rect 1963 131 1993 211
rect 2791 131 2821 211
rect 3343 131 3373 211
rect 3527 131 3557 211
rect 3987 131 4017 211
rect 4171 131 4201 211
rect 215 177 245 211
rect 307 177 337 211
rect 2423 177 2453 211
rect 2515 177 2545 211
rect 197 211 337 221
rect 565 211 631 221
rect 749 211 981 221
rect 1485 211 1551 221
rect 1761 211 1827 221
rect 1945 211 2085 221
rect 2405 211 2545 221
rect 2773 211 2839 221
rect 3325 211 3391 221
rect 3509 211 3649 221
rect 3969 211 4035 221
rect 4153 211 4293 221
rect 197 221 213 255
rect 247 221 337 255
rect 565 221 581 255
rect 615 221 631 255
rect 749 221 765 255
rect 799 221 981 255
rect 1485 221 1501 255
rect 1535 221 1551 255
rect 1761 221 1777 255
rect 1811 221 1827 255
rect 1945 221 1961 255
rect 1995 221 2085 255
rect 2405 221 2421 255
rect 2455 221 2545 255
rect 2773 221 2789 255
rect 2823 221 2839 255
rect 3325 221 3341 255
rect 3375 221 3391 255
rect 3509 221 3525 255
rect 3559 221 3649 255
rect 3969 221 3985 255
rect 4019 221 4035 255
rect 4153 221 4169 255
rect 4203 221 4293 255
rect 197 255 337 265
rect 565 255 631 265
rect 749 255 981 265
rect 1485 255 1551 265
rect 1761 255 1827 265
rect 1945 255 2085 265
rect 2405 255 2545 265
rect 2773 255 2839 265
rect 3325 255 3391 265
rect 3509 255 3649 265
rect 3969 255 4035 265
rect 4153 255 4293 265
rect 215 265 245 329
rect 583 265 613 413
rect 767 265 797 329
rect 859 265 889 329
rect 951 265 981 329
rect 1503 265 1533 413
rect 1779 265 1809 371
rect 1963 265 1993 371
rect 2055 265 2085 371
rect 2423 265 2453 329
rect 2791 265 2821 413
rect 3343 265 3373 371
rect 3527 265 3557 371
rect 3619 265 3649 371
rect 3987 265 4017 371
rect 4171 265 4201 371
rect 4263 265 4293 371
rect 1209 279 1349 289
rect 2129 279 2195 289
rect 2957 279 3097 289
rect 3693 279 3759 289
rect 4337 279 4403 289
rect 1209 289 1225 323
rect 1259 289 1349 323
rect 2129 289 2145 323
rect 2179 289 2195 323
rect 2957 289 2973 323
rect 3007 289 3097 323
rect 3693 289 3709 323
rect 3743 289 3759 323
rect 4337 289 4353 323
rect 4387 289 4403 323
rect 1209 323 1349 333
rect 2129 323 2195 333
rect 2957 323 3097 333
rect 3693 323 3759 333
rect 4337 323 4403 333
rect 1227 333 1257 371
rect 1319 333 1349 371
rect 2147 333 2177 371
rect 2975 333 3005 371
rect 3067 333 3097 371
rect 3711 333 3741 371
rect 4355 333 4385 371
rect 215 497 245 523
rect 583 497 613 523
rect 767 497 797 523
rect 859 497 889 523
rect 951 497 981 523
rect 1227 497 1257 523
rect 1319 497 1349 523
rect 1503 497 1533 523
rect 1779 497 1809 523
rect 1963 497 1993 523
rect 2055 497 2085 523
rect 2147 497 2177 523
rect 2423 497 2453 523
rect 2791 497 2821 523
rect 2975 497 3005 523
rect 3067 497 3097 523
rect 3343 497 3373 523
rect 3527 497 3557 523
rect 3619 497 3649 523
rect 3711 497 3741 523
rect 3987 497 4017 523
rect 4171 497 4201 523
rect 4263 497 4293 523
rect 4355 497 4385 523
<< polycont >>
rect 213 221 247 255
rect 581 221 615 255
rect 765 221 799 255
rect 1501 221 1535 255
rect 1777 221 1811 255
rect 1961 221 1995 255
rect 2421 221 2455 255
rect 2789 221 2823 255
rect 3341 221 3375 255
rect 3525 221 3559 255
rect 3985 221 4019 255
rect 4169 221 4203 255
rect 1225 289 1259 323
rect 2145 289 2179 323
rect 2973 289 3007 323
rect 3709 289 3743 323
rect 4353 289 4387 323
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
rect 259 17 293 68
rect 2467 17 2501 68
rect 167 51 201 68
rect 351 51 385 68
rect 535 51 569 68
rect 627 51 661 68
rect 1455 51 1489 68
rect 1547 51 1581 68
rect 1731 51 1765 68
rect 1823 51 1857 68
rect 2007 51 2133 68
rect 2375 51 2409 68
rect 2559 51 2593 68
rect 2743 51 2777 68
rect 2835 51 2869 68
rect 3295 51 3329 68
rect 3387 51 3421 68
rect 3571 51 3743 68
rect 3939 51 3973 68
rect 4031 51 4065 68
rect 4215 51 4249 68
rect 2041 68 2133 85
rect 3605 68 3743 85
rect 489 85 535 102
rect 661 85 937 102
rect 1317 85 1455 102
rect 1581 85 1673 102
rect 1857 85 1903 102
rect 2099 85 2133 187
rect 2869 85 3053 102
rect 3157 85 3295 102
rect 3421 85 3513 102
rect 3709 85 3743 119
rect 3847 85 3939 102
rect 4065 85 4111 102
rect 167 102 201 119
rect 259 102 293 119
rect 351 102 385 119
rect 489 102 569 119
rect 627 102 937 119
rect 1317 102 1489 119
rect 1547 102 1673 119
rect 1731 102 1765 153
rect 1823 102 1903 119
rect 2007 102 2041 119
rect 2375 102 2409 119
rect 2467 102 2501 119
rect 2559 102 2593 119
rect 2743 102 2777 153
rect 2835 102 3053 119
rect 3157 102 3329 119
rect 3387 102 3513 119
rect 3571 102 3605 119
rect 3847 102 3973 119
rect 4031 102 4111 119
rect 4215 102 4249 119
rect 535 119 569 153
rect 903 119 1041 153
rect 1075 119 1167 153
rect 1271 119 1351 153
rect 1639 119 1673 153
rect 1823 119 1857 153
rect 2271 119 2317 153
rect 2927 119 2961 153
rect 3019 119 3053 153
rect 3157 119 3191 153
rect 3479 119 3513 153
rect 3847 119 3881 187
rect 4077 119 4111 289
rect 75 153 109 357
rect 489 153 569 187
rect 1133 153 1167 187
rect 1271 153 1305 221
rect 1639 153 1765 187
rect 1823 153 1903 187
rect 2283 153 2317 187
rect 2651 153 2777 187
rect 2881 153 2961 187
rect 3019 153 3099 187
rect 3157 153 3237 187
rect 3479 153 3651 187
rect 4353 153 4445 187
rect 489 187 523 289
rect 765 187 799 221
rect 903 187 1167 221
rect 1869 187 1903 289
rect 2283 187 2547 221
rect 2605 187 2685 221
rect 2881 187 2915 289
rect 3065 187 3099 289
rect 3203 187 3237 221
rect 3617 187 3881 221
rect 4215 187 4387 221
rect 197 221 213 255
rect 247 221 293 255
rect 565 221 581 255
rect 615 221 627 255
rect 749 221 765 255
rect 799 221 815 255
rect 903 221 937 442
rect 1443 221 1501 255
rect 1535 221 1551 255
rect 1731 221 1777 255
rect 1811 221 1827 255
rect 1945 221 1961 255
rect 1995 221 2041 255
rect 2405 221 2421 255
rect 2455 221 2471 255
rect 2605 221 2639 323
rect 2777 221 2789 255
rect 2823 221 2839 255
rect 3203 221 3283 255
rect 3325 221 3341 255
rect 3375 221 3391 255
rect 3513 221 3525 255
rect 3559 221 3575 255
rect 3617 221 3651 357
rect 3847 221 3881 289
rect 3969 221 3985 255
rect 4019 221 4035 255
rect 4153 221 4169 255
rect 4203 221 4249 255
rect 259 255 351 289
rect 1167 255 1213 289
rect 1731 255 1765 323
rect 2191 255 2237 289
rect 2973 255 3007 289
rect 3249 255 3283 289
rect 489 289 765 323
rect 1133 289 1225 323
rect 1259 289 1275 323
rect 1455 289 1627 323
rect 1869 289 2041 323
rect 2129 289 2145 323
rect 2179 289 2225 323
rect 2743 289 2915 323
rect 2957 289 2973 323
rect 3007 289 3023 323
rect 3065 289 3145 323
rect 3249 289 3375 323
rect 3693 289 3709 323
rect 3743 289 3759 323
rect 3847 289 3939 323
rect 4077 289 4295 323
rect 4337 289 4353 323
rect 4387 289 4403 323
rect 765 323 799 357
rect 1133 323 1489 357
rect 1869 323 1903 357
rect 2007 323 2087 357
rect 2283 323 2513 357
rect 2547 323 2639 357
rect 2881 323 2915 357
rect 3111 323 3145 442
rect 3341 323 3559 357
rect 4077 323 4111 357
rect 4261 323 4295 357
rect 75 357 201 391
rect 765 357 845 391
rect 1823 357 1903 391
rect 2053 357 2133 391
rect 2283 357 2317 391
rect 2835 357 2915 391
rect 3525 357 3559 425
rect 3651 357 3697 391
rect 4031 357 4111 391
rect 4261 357 4341 391
rect 167 391 201 442
rect 811 391 845 442
rect 1823 391 1857 442
rect 2099 391 2133 442
rect 2835 391 2869 442
rect 3663 391 3697 442
rect 4031 391 4065 442
rect 4307 391 4341 442
rect 259 425 293 442
rect 535 425 569 442
rect 627 425 661 442
rect 995 425 1029 442
rect 1179 425 1213 442
rect 1271 425 1305 442
rect 1363 425 1397 442
rect 1547 425 1581 442
rect 1639 425 1673 459
rect 1731 425 1765 442
rect 1961 425 2041 442
rect 2191 425 2225 442
rect 2375 425 2409 442
rect 2467 425 2501 442
rect 2743 425 2777 442
rect 3019 425 3053 442
rect 3295 425 3329 442
rect 3387 425 3421 442
rect 3525 425 3605 442
rect 3755 425 3789 442
rect 3939 425 3973 442
rect 4169 425 4249 442
rect 4399 425 4433 442
rect 1961 442 2007 459
rect 3525 442 3571 459
rect 4169 442 4215 459
rect 1639 459 1731 476
rect 167 476 201 493
rect 259 476 293 527
rect 535 476 569 527
rect 627 476 661 493
rect 811 476 845 493
rect 903 476 937 493
rect 995 476 1029 493
rect 1179 476 1213 493
rect 1271 476 1305 493
rect 1363 476 1397 493
rect 1547 476 1581 527
rect 1639 476 1765 493
rect 1823 476 1857 493
rect 2007 476 2041 493
rect 2099 476 2133 493
rect 2191 476 2225 493
rect 2375 476 2409 493
rect 2467 476 2501 527
rect 2743 476 2777 527
rect 2835 476 2869 493
rect 3019 476 3053 493
rect 3111 476 3145 493
rect 3295 476 3329 493
rect 3387 476 3421 493
rect 3571 476 3605 493
rect 3663 476 3697 493
rect 3755 476 3789 493
rect 3939 476 3973 493
rect 4031 476 4065 493
rect 4215 476 4249 493
rect 4307 476 4341 493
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
rect 75 119 109 153
rect 167 119 201 153
rect 351 119 385 153
rect 1041 119 1075 153
rect 1547 119 1581 153
rect 2237 119 2271 153
rect 2375 119 2409 153
rect 2559 119 2593 153
rect 3709 119 3743 153
rect 4215 119 4249 153
rect 765 153 799 187
rect 4445 153 4479 187
rect 2007 187 2041 221
rect 2099 187 2133 221
rect 3341 187 3375 221
rect 3985 187 4019 221
rect 627 221 661 255
rect 1271 221 1305 255
rect 1409 221 1443 255
rect 2513 221 2547 255
rect 2743 221 2777 255
rect 2973 221 3007 255
rect 3479 221 3513 255
rect 351 255 385 289
rect 1133 255 1167 289
rect 1593 255 1627 289
rect 2237 255 2271 289
rect 3709 255 3743 289
rect 4353 255 4387 289
rect 765 289 799 323
rect 3939 289 3973 323
rect 1731 323 1765 357
rect 2513 323 2547 357
rect 2743 323 2777 357
rect 3617 357 3651 391
rect 627 391 661 425
rect 995 391 1029 425
rect 1179 391 1213 425
rect 1271 391 1305 425
rect 1363 391 1397 425
rect 1639 391 1673 425
rect 1961 391 1995 425
rect 2191 391 2225 425
rect 2283 391 2317 425
rect 2375 391 2409 425
rect 3019 391 3053 425
rect 3295 391 3329 425
rect 3387 391 3421 425
rect 3755 391 3789 425
rect 3939 391 3973 425
rect 4169 391 4203 425
rect 4399 391 4433 425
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
rect 1596 88 1854 107
rect 2010 88 2268 107
rect 3206 88 3602 116
rect 980 104 1044 107
rect 3924 104 3988 110
rect 4292 104 4356 110
rect 63 107 121 119
rect 155 107 213 119
rect 339 107 397 119
rect 980 107 1087 110
rect 1535 107 1854 116
rect 2010 107 2283 116
rect 2363 107 2421 119
rect 2547 107 2605 119
rect 3697 107 3755 119
rect 4203 107 4261 119
rect 980 110 986 162
rect 1038 110 1087 119
rect 3924 110 3930 162
rect 3982 110 3988 122
rect 4292 110 4298 162
rect 4350 110 4356 122
rect 1535 116 1624 119
rect 1826 116 1854 122
rect 2010 116 2038 175
rect 2225 116 2283 119
rect 3206 116 3234 156
rect 3574 116 3602 122
rect 63 119 75 153
rect 109 119 121 122
rect 155 119 167 122
rect 201 119 213 122
rect 339 119 351 122
rect 385 119 397 122
rect 1038 119 1041 153
rect 1075 119 1087 122
rect 1535 119 1547 122
rect 1581 119 1624 150
rect 2225 119 2237 153
rect 2271 119 2283 153
rect 2363 119 2375 153
rect 2409 119 2421 122
rect 2547 119 2559 122
rect 2593 119 2605 122
rect 3697 119 3709 122
rect 3743 119 3755 122
rect 4203 119 4215 153
rect 4249 119 4261 153
rect 109 122 167 150
rect 201 122 351 150
rect 385 122 796 141
rect 1075 122 1118 150
rect 1504 122 1547 153
rect 1826 122 1900 150
rect 2409 122 2559 150
rect 2593 122 3004 150
rect 3574 122 3709 150
rect 3743 122 3832 150
rect 3982 122 4016 162
rect 4350 122 4384 162
rect 385 141 811 150
rect 4433 141 4491 153
rect 109 150 121 153
rect 155 150 167 153
rect 201 150 213 153
rect 339 150 351 153
rect 385 150 397 153
rect 753 150 811 153
rect 1075 150 1087 153
rect 1581 150 1593 153
rect 1872 150 1900 258
rect 2409 150 2421 153
rect 2547 150 2559 153
rect 2593 150 2605 153
rect 2976 150 3004 209
rect 3697 150 3709 153
rect 3743 150 3755 153
rect 3804 150 3832 379
rect 63 153 121 165
rect 155 153 213 165
rect 339 153 397 165
rect 753 153 765 187
rect 799 153 811 156
rect 1038 153 1087 162
rect 1504 153 1593 165
rect 2225 153 2283 165
rect 2363 153 2421 165
rect 2547 153 2605 165
rect 3697 153 3755 165
rect 4203 153 4261 165
rect 4433 153 4445 187
rect 4479 153 4491 187
rect 799 156 888 184
rect 3160 156 3234 172
rect 980 162 1087 165
rect 3924 162 4016 168
rect 4292 162 4384 168
rect 980 165 1044 168
rect 1504 165 1532 326
rect 2378 165 2406 258
rect 4218 165 4246 258
rect 3973 168 4016 175
rect 4356 168 4384 243
rect 1716 172 1780 178
rect 3142 172 3234 178
rect 1995 175 2053 187
rect 2087 175 2145 187
rect 3329 175 3387 187
rect 3973 175 4031 187
rect 1716 178 1722 190
rect 1774 178 1780 230
rect 3142 178 3148 230
rect 3200 178 3234 184
rect 799 184 811 187
rect 860 184 888 190
rect 3200 184 3206 230
rect 753 187 811 199
rect 1995 187 2007 221
rect 2041 187 2053 221
rect 2087 187 2099 221
rect 2133 187 2145 221
rect 3329 187 3341 221
rect 3375 187 3387 206
rect 3973 187 3985 221
rect 4019 187 4031 221
rect 4433 187 4491 199
rect 860 190 934 218
rect 1366 190 1394 209
rect 1688 190 1722 224
rect 4448 199 4476 240
rect 3375 206 3436 212
rect 615 209 673 221
rect 1259 209 1317 221
rect 1366 209 1455 221
rect 2501 209 2559 221
rect 2731 209 2789 221
rect 2961 209 3019 221
rect 3467 209 3525 221
rect 3375 212 3378 221
rect 3430 212 3436 264
rect 906 218 934 224
rect 615 221 627 224
rect 661 221 673 240
rect 1259 221 1271 255
rect 1305 221 1317 255
rect 1366 221 1409 240
rect 1443 221 1455 255
rect 1995 221 2053 233
rect 2087 221 2145 233
rect 2501 221 2513 255
rect 2547 221 2559 224
rect 2731 221 2743 224
rect 2777 221 2789 224
rect 2961 221 2973 255
rect 3007 221 3019 224
rect 3329 221 3378 233
rect 3467 221 3479 255
rect 3513 221 3525 224
rect 3973 221 4031 233
rect 446 224 627 252
rect 906 224 1164 243
rect 1642 224 1722 230
rect 2547 224 2743 252
rect 2777 224 2866 252
rect 3007 224 3050 255
rect 3513 224 3556 255
rect 3666 224 3694 240
rect 1642 230 1780 236
rect 3142 230 3206 236
rect 2102 233 2130 376
rect 3344 233 3378 252
rect 1642 236 1716 243
rect 661 240 722 246
rect 1348 240 1409 246
rect 3648 240 3712 243
rect 4430 240 4494 246
rect 339 243 397 255
rect 906 243 1179 252
rect 1581 243 1716 252
rect 2225 243 2283 255
rect 3648 243 3755 246
rect 4341 243 4399 255
rect 661 246 664 255
rect 716 246 722 298
rect 1348 246 1354 298
rect 1406 246 1409 255
rect 3648 246 3654 298
rect 3706 246 3755 255
rect 4430 246 4436 298
rect 4488 246 4494 298
rect 446 252 474 258
rect 615 252 627 255
rect 1121 252 1179 255
rect 1581 252 1670 255
rect 2547 252 2559 255
rect 2731 252 2743 255
rect 2777 252 2789 255
rect 2838 252 2866 292
rect 3372 252 3378 264
rect 339 255 351 289
rect 385 255 397 258
rect 615 255 664 267
rect 1121 255 1133 289
rect 1167 255 1179 289
rect 1259 255 1317 267
rect 1406 255 1455 267
rect 1581 255 1593 289
rect 1627 255 1670 286
rect 2225 255 2237 289
rect 2271 255 2283 258
rect 2501 255 2559 267
rect 2731 255 2789 267
rect 2961 255 3050 258
rect 3467 255 3556 274
rect 3706 255 3709 289
rect 3743 255 3755 289
rect 4341 255 4353 289
rect 4387 255 4399 289
rect 385 258 474 286
rect 1872 258 1946 286
rect 2271 258 2406 280
rect 2961 258 3096 267
rect 4218 258 4292 286
rect 3372 264 3436 270
rect 630 267 664 286
rect 1274 267 1302 379
rect 1406 267 1412 298
rect 3022 267 3096 286
rect 1762 274 1826 280
rect 3234 274 3298 280
rect 3464 274 3556 280
rect 753 277 811 289
rect 3927 277 3985 289
rect 1762 280 1768 311
rect 1820 280 1826 332
rect 2271 280 2274 289
rect 2326 280 2406 286
rect 3234 280 3240 292
rect 3292 280 3298 332
rect 3464 280 3470 332
rect 3522 280 3556 320
rect 385 286 397 289
rect 658 286 664 298
rect 1627 286 1639 289
rect 1918 286 1946 379
rect 2326 286 2332 332
rect 2378 286 2406 379
rect 3068 286 3096 292
rect 4264 286 4292 376
rect 339 289 397 301
rect 753 289 765 323
rect 799 289 811 292
rect 1121 289 1179 301
rect 1581 289 1639 301
rect 2225 289 2274 301
rect 3706 289 3755 298
rect 3927 289 3939 323
rect 3973 289 3985 292
rect 4341 289 4399 301
rect 799 292 842 323
rect 2838 292 2912 308
rect 3068 292 3240 320
rect 3973 292 4108 320
rect 658 298 722 304
rect 1348 298 1412 304
rect 3648 298 3755 301
rect 4430 298 4494 304
rect 2268 301 2274 332
rect 3648 301 3712 304
rect 520 308 584 314
rect 2682 308 2746 311
rect 2838 308 2976 314
rect 1719 311 1768 323
rect 2501 311 2559 323
rect 2682 311 2789 314
rect 520 314 526 366
rect 578 314 584 366
rect 2682 314 2688 326
rect 2740 314 2789 323
rect 2838 314 2918 320
rect 2970 314 2976 366
rect 2884 320 2918 354
rect 3234 320 3240 332
rect 3522 320 3528 332
rect 3973 320 3985 323
rect 4080 320 4108 326
rect 753 323 842 335
rect 1719 323 1731 357
rect 1765 323 1768 332
rect 2501 323 2513 357
rect 2547 323 2559 357
rect 2740 323 2743 357
rect 2777 323 2789 357
rect 3927 323 3985 335
rect 1458 326 1532 354
rect 2654 326 2688 354
rect 4080 326 4154 354
rect 1765 332 1826 338
rect 2268 332 2332 338
rect 3234 332 3298 338
rect 3464 332 3528 338
rect 814 335 842 360
rect 1765 338 1808 357
rect 3605 345 3663 357
rect 1458 354 1486 376
rect 2682 354 2688 366
rect 2912 354 2918 366
rect 4126 354 4154 379
rect 1719 357 1808 369
rect 2501 357 2559 369
rect 2740 357 2789 366
rect 3605 357 3617 391
rect 3651 357 3663 391
rect 814 360 1026 376
rect 520 366 584 372
rect 2682 366 2789 369
rect 2912 366 2976 372
rect 1780 369 1808 388
rect 2516 369 2559 394
rect 2682 369 2746 372
rect 538 372 584 394
rect 814 376 1090 382
rect 1118 376 1182 379
rect 1394 376 1486 379
rect 1578 376 1642 379
rect 2038 376 2130 382
rect 3878 376 3942 379
rect 4246 376 4310 382
rect 615 379 673 391
rect 1118 379 1225 382
rect 1259 379 1317 391
rect 1351 379 1486 382
rect 1578 379 1685 382
rect 1918 379 2007 391
rect 2179 379 2237 391
rect 2271 379 2329 391
rect 2363 379 2421 391
rect 3007 379 3065 391
rect 3283 379 3341 391
rect 3375 379 3433 391
rect 3743 379 3832 391
rect 3878 379 3985 382
rect 4126 379 4215 391
rect 4387 379 4445 391
rect 814 382 1032 388
rect 1084 382 1090 434
rect 1118 382 1124 434
rect 1176 382 1225 391
rect 1351 382 1400 391
rect 1452 382 1486 422
rect 1578 382 1584 434
rect 1636 382 1685 391
rect 2038 382 2044 434
rect 2096 382 2130 394
rect 3878 382 3884 434
rect 3936 382 3985 391
rect 4246 382 4252 434
rect 4304 382 4310 394
rect 983 388 1032 391
rect 615 391 627 394
rect 661 391 673 425
rect 983 391 995 425
rect 1029 391 1032 425
rect 1176 391 1179 425
rect 1213 391 1225 425
rect 1259 391 1271 425
rect 1305 391 1317 425
rect 1351 391 1363 425
rect 1397 391 1400 425
rect 1636 391 1639 425
rect 1673 391 1685 425
rect 1918 391 1961 422
rect 1995 391 2007 425
rect 2179 391 2191 394
rect 2225 391 2237 394
rect 2271 391 2283 394
rect 2317 391 2329 425
rect 2363 391 2375 425
rect 2409 391 2421 425
rect 3007 391 3019 425
rect 3053 391 3065 394
rect 3283 391 3295 394
rect 3329 391 3341 425
rect 3375 391 3387 425
rect 3421 391 3433 394
rect 3605 391 3663 394
rect 3743 391 3755 425
rect 3789 391 3832 422
rect 3936 391 3939 425
rect 3973 391 3985 394
rect 4126 391 4169 422
rect 4203 391 4215 425
rect 4387 391 4399 394
rect 4433 391 4445 425
rect 538 394 627 422
rect 2096 394 2191 422
rect 2225 394 2283 422
rect 2516 394 2590 422
rect 3053 394 3295 422
rect 3421 394 3663 403
rect 3973 394 4016 422
rect 4304 394 4399 422
rect 3421 403 3648 422
rect 615 422 627 425
rect 1452 422 1458 434
rect 1949 422 1961 425
rect 2096 422 2102 434
rect 2179 422 2191 425
rect 2225 422 2237 425
rect 2271 422 2283 425
rect 2562 422 2590 428
rect 3053 422 3065 425
rect 3283 422 3295 425
rect 3421 422 3433 425
rect 3789 422 3801 425
rect 3973 422 3985 425
rect 4157 422 4169 425
rect 4304 422 4310 434
rect 4387 422 4399 425
rect 615 425 673 437
rect 983 425 1032 434
rect 1176 425 1225 434
rect 1259 425 1317 437
rect 1351 425 1400 434
rect 1636 425 1685 434
rect 1949 425 2007 437
rect 2179 425 2237 437
rect 2271 425 2329 437
rect 2363 425 2421 437
rect 3007 425 3065 428
rect 3283 425 3341 437
rect 3375 425 3433 437
rect 3743 425 3801 437
rect 3936 425 3985 434
rect 4157 425 4215 437
rect 4387 425 4445 437
rect 2562 428 3065 437
rect 983 434 1090 437
rect 1118 434 1225 437
rect 1351 434 1458 437
rect 1578 434 1685 437
rect 2038 434 2102 440
rect 3878 434 3985 437
rect 4246 434 4310 440
rect 1026 437 1090 440
rect 1118 437 1182 440
rect 1394 437 1458 440
rect 1578 437 1642 440
rect 2562 437 3050 456
rect 3878 437 3942 440
rect 1136 440 1164 456
rect 1596 440 1624 456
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
<< via1 >>
rect 986 110 1038 162
rect 3930 110 3982 162
rect 4298 110 4350 162
rect 1722 178 1774 230
rect 3148 178 3200 230
rect 3378 212 3430 264
rect 664 246 716 298
rect 1354 246 1406 298
rect 3654 246 3706 298
rect 4436 246 4488 298
rect 1768 280 1820 332
rect 2274 280 2326 332
rect 3240 280 3292 332
rect 3470 280 3522 332
rect 526 314 578 366
rect 2688 314 2740 366
rect 2918 314 2970 366
rect 1032 382 1084 434
rect 1124 382 1176 434
rect 1400 382 1452 434
rect 1584 382 1636 434
rect 2044 382 2096 434
rect 3884 382 3936 434
rect 4252 382 4304 434
<< metal2 >>
rect 2424 20 3924 48
rect 2424 48 2452 54
rect 3896 48 3924 54
rect 1596 54 2452 82
rect 3896 54 3970 82
rect 1596 82 1624 224
rect 3924 82 3970 104
rect 3068 88 3280 116
rect 980 104 1044 110
rect 3924 104 3988 110
rect 4292 104 4356 110
rect 980 110 986 122
rect 1038 110 1044 162
rect 3924 110 3930 162
rect 3982 110 3988 122
rect 4292 110 4298 122
rect 4350 110 4356 162
rect 3068 116 3096 122
rect 3252 116 3280 122
rect 538 122 986 150
rect 2516 122 3096 150
rect 3252 122 3832 150
rect 3982 122 4298 150
rect 538 150 566 308
rect 980 150 986 162
rect 2516 150 2544 156
rect 3804 150 3832 258
rect 3982 150 3988 162
rect 4292 150 4298 162
rect 1734 156 2544 172
rect 980 162 1044 168
rect 3924 162 3988 168
rect 4292 162 4356 168
rect 1716 172 2544 178
rect 3142 172 3206 178
rect 1716 178 1722 230
rect 1774 178 2544 184
rect 3142 178 3148 224
rect 3200 178 3206 230
rect 1774 184 1780 230
rect 3390 190 3602 206
rect 3372 206 3602 212
rect 3372 212 3378 264
rect 3430 212 3602 218
rect 3430 218 3436 264
rect 3574 218 3602 258
rect 1504 224 1624 252
rect 2608 224 3148 230
rect 1716 230 1780 236
rect 2608 230 3206 236
rect 2608 236 3188 252
rect 658 240 722 246
rect 1348 240 1412 246
rect 3648 240 3712 246
rect 4430 240 4494 246
rect 658 246 664 298
rect 716 246 722 258
rect 1348 246 1354 258
rect 1406 246 1412 258
rect 3648 246 3654 258
rect 3706 246 3712 298
rect 4430 246 4436 258
rect 4488 246 4494 298
rect 1504 252 1532 258
rect 2608 252 2636 258
rect 716 258 1354 286
rect 1406 258 1532 286
rect 2010 258 2222 286
rect 2562 258 2636 286
rect 3574 258 3654 286
rect 3804 258 4436 286
rect 3372 264 3436 270
rect 1762 274 1826 280
rect 2268 274 2332 280
rect 3234 274 3298 280
rect 3464 274 3528 280
rect 1762 280 1768 332
rect 1820 280 1826 292
rect 2268 280 2274 292
rect 2326 280 2332 332
rect 3234 280 3240 332
rect 3292 280 3298 292
rect 3464 280 3470 326
rect 3522 280 3528 332
rect 716 286 722 298
rect 1348 286 1354 298
rect 1406 286 1412 298
rect 2010 286 2038 292
rect 2194 286 2222 292
rect 2562 286 2590 394
rect 3574 286 3602 394
rect 3648 286 3654 298
rect 4430 286 4436 298
rect 1820 292 2038 320
rect 2194 292 2274 320
rect 3292 292 3326 326
rect 658 298 722 304
rect 1348 298 1412 304
rect 3648 298 3712 304
rect 4430 298 4494 304
rect 520 308 584 314
rect 2682 308 2746 314
rect 2912 308 2976 314
rect 520 314 526 366
rect 578 314 584 366
rect 2682 314 2688 366
rect 2740 314 2746 366
rect 2912 314 2918 366
rect 2970 314 2976 326
rect 1820 320 1826 332
rect 2268 320 2274 332
rect 2970 326 3142 354
rect 3292 326 3470 332
rect 1762 332 1826 338
rect 2268 332 2332 338
rect 3234 332 3528 338
rect 3298 338 3510 354
rect 2970 354 2976 366
rect 3114 354 3142 394
rect 520 366 584 372
rect 2682 366 2746 372
rect 2912 366 2976 372
rect 2700 372 2728 428
rect 1026 376 1090 382
rect 1118 376 1182 382
rect 1394 376 1458 382
rect 1578 376 1642 382
rect 2038 376 2102 382
rect 3878 376 3942 382
rect 4246 376 4310 382
rect 1026 382 1032 434
rect 1084 382 1090 434
rect 1118 382 1124 434
rect 1176 382 1182 394
rect 1394 382 1400 394
rect 1452 382 1458 434
rect 1578 382 1584 434
rect 1636 382 1642 394
rect 2038 382 2044 394
rect 2096 382 2102 394
rect 3878 382 3884 434
rect 3936 382 3942 394
rect 4246 382 4252 394
rect 4304 382 4310 434
rect 1176 394 1400 422
rect 1636 394 2044 422
rect 2096 394 2590 422
rect 3114 394 3602 422
rect 3936 394 4252 422
rect 1176 422 1182 434
rect 1394 422 1400 434
rect 1636 422 1642 434
rect 2038 422 2044 434
rect 2096 422 2102 434
rect 3936 422 3942 434
rect 4246 422 4252 434
rect 2700 428 2820 456
rect 1026 434 1090 440
rect 1118 434 1182 440
rect 1394 434 1458 440
rect 1578 434 1642 440
rect 2038 434 2102 440
rect 3878 434 3942 440
rect 4246 434 4310 440
rect 1044 440 1072 496
rect 1596 440 1624 496
rect 3878 440 3924 462
rect 2792 456 2820 462
rect 2792 462 3050 490
rect 3666 462 3924 490
rect 3022 490 3050 496
rect 3666 490 3694 496
rect 1044 496 1624 524
rect 3022 496 3694 524
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell s 29 25 63 59 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
rlabel locali s 1547 51 1581 85 0 ft1_m
rlabel locali s 2835 51 2869 85 0 ft2_m0
rlabel locali s 3387 51 3421 85 0 ft2_m1
flabel locali s 213 221 247 255 0 FreeSans 200 0 0 0 CTRL1
port 1 nsew signal input
flabel locali s 1961 221 1995 255 0 FreeSans 200 0 0 0 CTRL2
port 2 nsew signal input
flabel locali s 489 85 523 119 0 FreeSans 200 0 0 0 CLK
port 3 nsew signal input
flabel locali s 1409 85 1443 119 0 FreeSans 200 0 0 0 TAP1
port 4 nsew signal input
flabel locali s 3249 85 3283 119 0 FreeSans 200 0 0 0 TAP2
port 5 nsew signal input
flabel locali s 673 85 707 119 0 FreeSans 200 0 0 0 DLY
port 10 nsew signal output
flabel locali s 1869 85 1903 119 0 FreeSans 200 0 0 0 FT1
port 11 nsew signal output
flabel locali s 4077 85 4111 119 0 FreeSans 200 0 0 0 FT2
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
