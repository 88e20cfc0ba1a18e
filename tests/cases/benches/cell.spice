* small cell with one link on each of N and NB
.subckt cell BL BLb PD PDb WWL VSS
XMN1 N WWL VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMN3 NB WWL VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XR1 PD N NWF1 rsil w=0.5u l=5u
XR2 PDb NB NWF2 rsil
+ w=0.5u l=5u
.ends cell
