* input staircase: 2 us a level; large steps, and small ones inside, at and just beyond the dead zone
vin source 0 pwl(0 0.5 2u 0.5 2.01u 2.5 4u 2.5 4.01u 2.45 6u 2.45 6.01u 2.43 8u 2.43 8.01u 2.35
+ 10u 2.35 10.01u 1.5 12u 1.5 12.01u 1.58 14u 1.58 14.01u 1.62 16u 1.62 16.01u 0.5 18u 0.5 18.01u 0.53
+ 20u 0.53 20.01u 0.56 22u 0.56 22.01u 1.0 24u 1.0 24.01u 2.0 26u 2.0 26.01u 0.5 28u 0.5)
