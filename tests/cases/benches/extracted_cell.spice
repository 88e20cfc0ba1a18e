* cell, extracted by Magic: two links whose N-side terminals are pieces of their nets
.subckt cell PD PDb N NB VSS
X12 n__a_500_1500t0 PD__label2xt0 well_1_72_1_37 rsil l=5u w=0.5u postsim=1
X14 nb PDb__label3xt0 well_16_82_1_37 rsil l=5u w=0.5u postsim=1
Rw0 PDb PDb__label3xt0 17.5771
Rw1 PD PD__label2xt0 17.5771
Rw2 n__a_500_1500t0 N 16.2641
Rw3 nb NB 16.2641
.ends cell
