vdin din_src 0 pwl(
+ 0.000000n 0 2.928125n 0 2.978125n 1.2 10.740625n 1.2 10.790625n 0 14.646875n 0
+ 14.696875n 1.2
+ )
