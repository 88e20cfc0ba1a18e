* small cell with two links on N
.subckt cell PD WWL VSS
XMN1 N WWL VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XR1 PD N NWF1 rsil w=0.5u l=5u
XR3 N PD NWF3 rsil w=0.5u l=5u
.ends cell
