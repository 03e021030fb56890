* input staircase: 2 us a level; large steps, and small ones inside, at and just beyond the dead zone
* Levels are base + 0.5 to base + 2.5 V, the half's tap range.
vin source 0 pwl(0 {base+0.5} 2u {base+0.5} 2.01u {base+2.5} 4u {base+2.5} 4.01u {base+2.45}
+ 6u {base+2.45} 6.01u {base+2.43} 8u {base+2.43} 8.01u {base+2.35} 10u {base+2.35} 10.01u {base+1.5}
+ 12u {base+1.5} 12.01u {base+1.58} 14u {base+1.58} 14.01u {base+1.62} 16u {base+1.62} 16.01u {base+0.5}
+ 18u {base+0.5} 18.01u {base+0.53} 20u {base+0.53} 20.01u {base+0.56} 22u {base+0.56} 22.01u {base+1.0}
+ 24u {base+1.0} 24.01u {base+2.0} 26u {base+2.0} 26.01u {base+0.5} 28u {base+0.5})
