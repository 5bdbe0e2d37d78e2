* Awakey array tile

.subckt awakey_tile VDD VSS VSSP PWSB0 PWSB1 PWSB2 WL0 WL1 WL2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8
+ BL9 BL10 BL11 IN_LOW0 IN_LOW1 IN_LOW2 IN_LOW3 IN_LOW4 IN_LOW5 IN_LOW6 IN_LOW7 IN_LOW8 IN_LOW9
+ IN_LOW10 IN_LOW11 HDRB_0_0 PUB_0_0 HT_0_0 FB_0_0_0 FB_0_0_1 FB_0_0_2 FB_0_0_3 HDRB_0_1 PUB_0_1
+ HT_0_1 FB_0_1_0 FB_0_1_1 FB_0_1_2 FB_0_1_3 HDRB_0_2 PUB_0_2 HT_0_2 FB_0_2_0 FB_0_2_1 FB_0_2_2
+ FB_0_2_3 HDRB_1_0 PUB_1_0 HT_1_0 FB_1_0_0 FB_1_0_1 FB_1_0_2 FB_1_0_3 HDRB_1_1 PUB_1_1 HT_1_1
+ FB_1_1_0 FB_1_1_1 FB_1_1_2 FB_1_1_3 HDRB_1_2 PUB_1_2 HT_1_2 FB_1_2_0 FB_1_2_1 FB_1_2_2 FB_1_2_3
+ HDRB_2_0 PUB_2_0 HT_2_0 FB_2_0_0 FB_2_0_1 FB_2_0_2 FB_2_0_3 HDRB_2_1 PUB_2_1 HT_2_1 FB_2_1_0
+ FB_2_1_1 FB_2_1_2 FB_2_1_3 HDRB_2_2 PUB_2_2 HT_2_2 FB_2_2_0 FB_2_2_1 FB_2_2_2 FB_2_2_3

* three rows by three header groups, odd rows and odd groups mirrored as the array places them
XG_0_0 VDD VSS VSSP PWSB0 WL0 BL0 BL1 BL2 BL3 IN_LOW0 IN_LOW1 IN_LOW2
+ IN_LOW3 HDRB_0_0 PUB_0_0 HT_0_0 FB_0_0_0 FB_0_0_1 FB_0_0_2 FB_0_0_3 awakey_group
XG_0_1 VDD VSS VSSP PWSB0 WL0 BL4 BL5 BL6 BL7 IN_LOW4 IN_LOW5 IN_LOW6
+ IN_LOW7 HDRB_0_1 PUB_0_1 HT_0_1 FB_0_1_0 FB_0_1_1 FB_0_1_2 FB_0_1_3 awakey_group
XG_0_2 VDD VSS VSSP PWSB0 WL0 BL8 BL9 BL10 BL11 IN_LOW8 IN_LOW9 IN_LOW10
+ IN_LOW11 HDRB_0_2 PUB_0_2 HT_0_2 FB_0_2_0 FB_0_2_1 FB_0_2_2 FB_0_2_3 awakey_group
XG_1_0 VDD VSS VSSP PWSB1 WL1 BL0 BL1 BL2 BL3 IN_LOW0 IN_LOW1 IN_LOW2
+ IN_LOW3 HDRB_1_0 PUB_1_0 HT_1_0 FB_1_0_0 FB_1_0_1 FB_1_0_2 FB_1_0_3 awakey_group
XG_1_1 VDD VSS VSSP PWSB1 WL1 BL4 BL5 BL6 BL7 IN_LOW4 IN_LOW5 IN_LOW6
+ IN_LOW7 HDRB_1_1 PUB_1_1 HT_1_1 FB_1_1_0 FB_1_1_1 FB_1_1_2 FB_1_1_3 awakey_group
XG_1_2 VDD VSS VSSP PWSB1 WL1 BL8 BL9 BL10 BL11 IN_LOW8 IN_LOW9 IN_LOW10
+ IN_LOW11 HDRB_1_2 PUB_1_2 HT_1_2 FB_1_2_0 FB_1_2_1 FB_1_2_2 FB_1_2_3 awakey_group
XG_2_0 VDD VSS VSSP PWSB2 WL2 BL0 BL1 BL2 BL3 IN_LOW0 IN_LOW1 IN_LOW2
+ IN_LOW3 HDRB_2_0 PUB_2_0 HT_2_0 FB_2_0_0 FB_2_0_1 FB_2_0_2 FB_2_0_3 awakey_group
XG_2_1 VDD VSS VSSP PWSB2 WL2 BL4 BL5 BL6 BL7 IN_LOW4 IN_LOW5 IN_LOW6
+ IN_LOW7 HDRB_2_1 PUB_2_1 HT_2_1 FB_2_1_0 FB_2_1_1 FB_2_1_2 FB_2_1_3 awakey_group
XG_2_2 VDD VSS VSSP PWSB2 WL2 BL8 BL9 BL10 BL11 IN_LOW8 IN_LOW9 IN_LOW10
+ IN_LOW11 HDRB_2_2 PUB_2_2 HT_2_2 FB_2_2_0 FB_2_2_1 FB_2_2_2 FB_2_2_3 awakey_group
.ends awakey_tile
