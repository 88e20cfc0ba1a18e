* Cells of efuse_column_4 from the committed netlists, with one change each (first line of the bit cell)
* efuse_bitcell with a second link on N, a netlist that the link rewrite must refuse
* The link bodies NWF1 and NWF2 are the floating NWell islands under R1 and R2.
.subckt efuse_bitcell BL BLb PD PDb WWL RWL VSS
XMN1 N WWL VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XMN2 BL RWL N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN3 NB WWL VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8
XMN4 BLb RWL NB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR1 PD N NWF1 rsil w=0.5u l=5u
XR2 PDb NB NWF2 rsil w=0.5u l=5u
XR3 N PD NWF3 rsil w=0.5u l=5u
.ends efuse_bitcell
* bl_column
* MP1 and MP2 are the normal loads and MP3 and MP4 the weaker test loads.
.subckt bl_column BL BLb PRECHARGE LOADb_NORMAL LOADb_TEST VDD VSS
XMN1 BL PRECHARGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 BLb PRECHARGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 BL LOADb_NORMAL VDD VDD sg13_lv_pmos w=1.7u l=0.5u ng=1
XMP2 BLb LOADb_NORMAL VDD VDD sg13_lv_pmos w=1.7u l=0.5u ng=1
XMP3 BL LOADb_TEST VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1
XMP4 BLb LOADb_TEST VDD VDD sg13_lv_pmos w=0.6u l=1.5u ng=1
.ends bl_column
* sa_dff
* A lower BL draws less current in MP2, so SET rises when BL is above BLb and DOUT becomes 1.
* SET and RESET rest low while SAENb is high, and the NOR latch holds DOUT.
.subckt sa_dff BL BLb SAENb DOUT VDD VSS
XMP1 TAIL SAENb VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
XMP2 P BL TAIL VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMP3 Q BLb TAIL VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMP4 RESET SET P VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP5 SET RESET Q VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 RESET SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 SET RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 P SAENb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN4 Q SAENb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN5 RESET SAENb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN6 SET SAENb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP6 NOR1 RESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP7 DOUT DOUTb NOR1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP8 NOR2 SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP9 DOUTb DOUT NOR2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN7 DOUT RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN8 DOUT DOUTb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN9 DOUTb SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN10 DOUTb DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends sa_dff
* efuse_column_4
* Row 0 sits next to bl_column, so the last row is the cell farthest from the loads.
.subckt efuse_column_4 PD PDb WWL[0] WWL[1] WWL[2] WWL[3] RWL[0] RWL[1] RWL[2] RWL[3] PRECHARGE LOADb_NORMAL LOADb_TEST SAENb DOUT VDD VSS
Xrow0 BL BLb PD PDb WWL[0] RWL[0] VSS efuse_bitcell
Xrow1 BL BLb PD PDb WWL[1] RWL[1] VSS efuse_bitcell
Xrow2 BL BLb PD PDb WWL[2] RWL[2] VSS efuse_bitcell
Xrow3 BL BLb PD PDb WWL[3] RWL[3] VSS efuse_bitcell
Xload BL BLb PRECHARGE LOADb_NORMAL LOADb_TEST VDD VSS bl_column
Xsense BL BLb SAENb DOUT VDD VSS sa_dff
.ends efuse_column_4
