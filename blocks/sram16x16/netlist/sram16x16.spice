* sram16x16: 16x16 SRAM macro, sg13_lv devices at 1.2 V (written by gen_sram16x16.py)
* BEGIN SOLUTION
.param W_PD=0.40u L_PD=0.13u W_PG=0.20u L_PG=0.13u W_PU=0.15u L_PU=0.13u
.param W_PRE=0.50u W_EQ=0.30u W_WD=1.00u W_SAN=0.50u W_SAP=0.30u W_SAT=1.00u W_ISO=0.50u
.param W_MN=0.50u W_MP=1.00u
.param W_LN=0.30u W_LP=0.60u W_WLN=0.50u W_WLP=1.00u W_BN=1.00u W_BP=2.00u L_L=0.13u L_DLY=0.20u
* END SOLUTION
.subckt bitcell BL BLB WL VDD VSS
XMPD1 q qb VSS VSS sg13_lv_nmos w={W_PD} l={L_PD}
XMPD2 qb q VSS VSS sg13_lv_nmos w={W_PD} l={L_PD}
XMPU1 q qb VDD VDD sg13_lv_pmos w={W_PU} l={L_PU}
XMPU2 qb q VDD VDD sg13_lv_pmos w={W_PU} l={L_PU}
XMPG1 BL WL q VSS sg13_lv_nmos w={W_PG} l={L_PG}
XMPG2 BLB WL qb VSS sg13_lv_nmos w={W_PG} l={L_PG}
.ends bitcell
.subckt colio BL BLB D Q PCHB SAE ISO WDEN VDD VSS
XMPRE1 BL PCHB VDD VDD sg13_lv_pmos w={W_PRE} l={L_L}
XMPRE2 BLB PCHB VDD VDD sg13_lv_pmos w={W_PRE} l={L_L}
XMEQ BL PCHB BLB VDD sg13_lv_pmos w={W_EQ} l={L_L}
XMPDI db D VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNDI db D VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMWD1 BL WDEN w1 VSS sg13_lv_nmos w={W_WD} l={L_L}
XMWD2 w1 db VSS VSS sg13_lv_nmos w={W_WD} l={L_L}
XMWD3 BLB WDEN w2 VSS sg13_lv_nmos w={W_WD} l={L_L}
XMWD4 w2 D VSS VSS sg13_lv_nmos w={W_WD} l={L_L}
XMISO1 BL ISO sa VDD sg13_lv_pmos w={W_ISO} l={L_L}
XMISO2 BLB ISO sab VDD sg13_lv_pmos w={W_ISO} l={L_L}
XMSAP1 sa sab VDD VDD sg13_lv_pmos w={W_SAP} l={L_L}
XMSAP2 sab sa VDD VDD sg13_lv_pmos w={W_SAP} l={L_L}
XMSAN1 sa sab tail VSS sg13_lv_nmos w={W_SAN} l={L_L}
XMSAN2 sab sa tail VSS sg13_lv_nmos w={W_SAN} l={L_L}
XMSAT tail SAE VSS VSS sg13_lv_nmos w={W_SAT} l={L_L}
XMPLQ0 Q sab VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPLQ1 Q qn VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNLQ0 Q sab LQ_s0 VSS sg13_lv_nmos w={W_LP} l={L_L}
XMNLQ1 LQ_s0 qn VSS VSS sg13_lv_nmos w={W_LP} l={L_L}
XMPLN0 qn sa VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPLN1 qn Q VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNLN0 qn sa LN_s0 VSS sg13_lv_nmos w={W_LP} l={L_L}
XMNLN1 LN_s0 Q VSS VSS sg13_lv_nmos w={W_LP} l={L_L}
.ends colio
.subckt colmux BL0 BLB0 BL1 BLB1 DL DLB SEL SELB PCHB VDD VSS
XMPRE0a BL0 PCHB VDD VDD sg13_lv_pmos w={W_PRE} l={L_L}
XMPRE0b BLB0 PCHB VDD VDD sg13_lv_pmos w={W_PRE} l={L_L}
XMEQ0 BL0 PCHB BLB0 VDD sg13_lv_pmos w={W_EQ} l={L_L}
XMTN0a BL0 SELB DL VSS sg13_lv_nmos w={W_MN} l={L_L}
XMTP0a BL0 SEL DL VDD sg13_lv_pmos w={W_MP} l={L_L}
XMTN0b BLB0 SELB DLB VSS sg13_lv_nmos w={W_MN} l={L_L}
XMTP0b BLB0 SEL DLB VDD sg13_lv_pmos w={W_MP} l={L_L}
XMPRE1a BL1 PCHB VDD VDD sg13_lv_pmos w={W_PRE} l={L_L}
XMPRE1b BLB1 PCHB VDD VDD sg13_lv_pmos w={W_PRE} l={L_L}
XMEQ1 BL1 PCHB BLB1 VDD sg13_lv_pmos w={W_EQ} l={L_L}
XMTN1a BL1 SEL DL VSS sg13_lv_nmos w={W_MN} l={L_L}
XMTP1a BL1 SELB DL VDD sg13_lv_pmos w={W_MP} l={L_L}
XMTN1b BLB1 SEL DLB VSS sg13_lv_nmos w={W_MN} l={L_L}
XMTP1b BLB1 SELB DLB VDD sg13_lv_pmos w={W_MP} l={L_L}
.ends colmux
.subckt coldec A4 SEL SELB VDD VSS
XMPS0 SELB A4 VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNS0 SELB A4 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPS1 SEL SELB VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNS1 SEL SELB VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
.ends coldec
.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
XMPA0 a0b A0 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNA0 a0b A0 VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPA1 a1b A1 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNA1 a1b A1 VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPA2 a2b A2 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNA2 a2b A2 VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPA3 a3b A3 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNA3 a3b A3 VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPA00 p00b a0b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPA01 p00b a1b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA00 p00b a0b PA0_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPA01 PA0_s0 a1b VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPA0 p00 p00b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA0 p00 p00b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPB00 p10b a2b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPB01 p10b a3b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB00 p10b a2b PB0_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPB01 PB0_s0 a3b VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPB0 p10 p10b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB0 p10 p10b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPA10 p01b A0 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPA11 p01b a1b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA10 p01b A0 PA1_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPA11 PA1_s0 a1b VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPA1 p01 p01b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA1 p01 p01b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPB10 p11b A2 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPB11 p11b a3b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB10 p11b A2 PB1_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPB11 PB1_s0 a3b VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPB1 p11 p11b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB1 p11 p11b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPA20 p02b a0b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPA21 p02b A1 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA20 p02b a0b PA2_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPA21 PA2_s0 A1 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPA2 p02 p02b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA2 p02 p02b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPB20 p12b a2b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPB21 p12b A3 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB20 p12b a2b PB2_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPB21 PB2_s0 A3 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPB2 p12 p12b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB2 p12 p12b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPA30 p03b A0 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPA31 p03b A1 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA30 p03b A0 PA3_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPA31 PA3_s0 A1 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPA3 p03 p03b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPA3 p03 p03b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPPB30 p13b A2 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPPB31 p13b A3 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB30 p13b A2 PB3_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNPB31 PB3_s0 A3 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPPB3 p13 p13b VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNPB3 p13 p13b VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPR00 wlb0 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR01 wlb0 p00 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR02 wlb0 p10 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR00 wlb0 WLEN R0_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR01 R0_s0 p00 R0_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR02 R0_s1 p10 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW0 WL0 wlb0 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW0 WL0 wlb0 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR10 wlb1 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR11 wlb1 p01 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR12 wlb1 p10 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR10 wlb1 WLEN R1_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR11 R1_s0 p01 R1_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR12 R1_s1 p10 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW1 WL1 wlb1 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW1 WL1 wlb1 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR20 wlb2 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR21 wlb2 p02 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR22 wlb2 p10 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR20 wlb2 WLEN R2_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR21 R2_s0 p02 R2_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR22 R2_s1 p10 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW2 WL2 wlb2 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW2 WL2 wlb2 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR30 wlb3 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR31 wlb3 p03 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR32 wlb3 p10 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR30 wlb3 WLEN R3_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR31 R3_s0 p03 R3_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR32 R3_s1 p10 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW3 WL3 wlb3 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW3 WL3 wlb3 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR40 wlb4 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR41 wlb4 p00 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR42 wlb4 p11 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR40 wlb4 WLEN R4_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR41 R4_s0 p00 R4_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR42 R4_s1 p11 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW4 WL4 wlb4 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW4 WL4 wlb4 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR50 wlb5 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR51 wlb5 p01 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR52 wlb5 p11 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR50 wlb5 WLEN R5_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR51 R5_s0 p01 R5_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR52 R5_s1 p11 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW5 WL5 wlb5 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW5 WL5 wlb5 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR60 wlb6 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR61 wlb6 p02 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR62 wlb6 p11 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR60 wlb6 WLEN R6_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR61 R6_s0 p02 R6_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR62 R6_s1 p11 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW6 WL6 wlb6 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW6 WL6 wlb6 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR70 wlb7 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR71 wlb7 p03 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR72 wlb7 p11 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR70 wlb7 WLEN R7_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR71 R7_s0 p03 R7_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR72 R7_s1 p11 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW7 WL7 wlb7 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW7 WL7 wlb7 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR80 wlb8 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR81 wlb8 p00 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR82 wlb8 p12 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR80 wlb8 WLEN R8_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR81 R8_s0 p00 R8_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR82 R8_s1 p12 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW8 WL8 wlb8 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW8 WL8 wlb8 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR90 wlb9 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR91 wlb9 p01 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR92 wlb9 p12 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR90 wlb9 WLEN R9_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR91 R9_s0 p01 R9_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR92 R9_s1 p12 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW9 WL9 wlb9 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW9 WL9 wlb9 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR100 wlb10 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR101 wlb10 p02 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR102 wlb10 p12 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR100 wlb10 WLEN R10_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR101 R10_s0 p02 R10_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR102 R10_s1 p12 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW10 WL10 wlb10 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW10 WL10 wlb10 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR110 wlb11 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR111 wlb11 p03 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR112 wlb11 p12 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR110 wlb11 WLEN R11_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR111 R11_s0 p03 R11_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR112 R11_s1 p12 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW11 WL11 wlb11 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW11 WL11 wlb11 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR120 wlb12 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR121 wlb12 p00 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR122 wlb12 p13 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR120 wlb12 WLEN R12_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR121 R12_s0 p00 R12_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR122 R12_s1 p13 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW12 WL12 wlb12 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW12 WL12 wlb12 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR130 wlb13 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR131 wlb13 p01 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR132 wlb13 p13 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR130 wlb13 WLEN R13_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR131 R13_s0 p01 R13_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR132 R13_s1 p13 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW13 WL13 wlb13 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW13 WL13 wlb13 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR140 wlb14 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR141 wlb14 p02 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR142 wlb14 p13 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR140 wlb14 WLEN R14_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR141 R14_s0 p02 R14_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR142 R14_s1 p13 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW14 WL14 wlb14 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW14 WL14 wlb14 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
XMPR150 wlb15 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR151 wlb15 p03 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMPR152 wlb15 p13 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR150 wlb15 WLEN R15_s0 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR151 R15_s0 p03 R15_s1 VSS sg13_lv_nmos w={W_BN} l={L_L}
XMNR152 R15_s1 p13 VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPW15 WL15 wlb15 VDD VDD sg13_lv_pmos w={W_WLP} l={L_L}
XMNW15 WL15 wlb15 VSS VSS sg13_lv_nmos w={W_WLN} l={L_L}
.ends rowdec
.subckt ctrl CLK WE PCHB WLEN SAE ISO WDEN VDD VSS
XMPC1 clkb CLK VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNC1 clkb CLK VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPC2 PCHB clkb VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNC2 PCHB clkb VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPC3 w1 clkb VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNC3 w1 clkb VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPC4 wlenb w1 VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNC4 wlenb w1 VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPC6 WLEN wlenb VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNC6 WLEN wlenb VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPD0 d1 WLEN VDD VDD sg13_lv_pmos w={W_LP} l={L_DLY}
XMND0 d1 WLEN VSS VSS sg13_lv_nmos w={W_LN} l={L_DLY}
XMPD1 d2 d1 VDD VDD sg13_lv_pmos w={W_LP} l={L_DLY}
XMND1 d2 d1 VSS VSS sg13_lv_nmos w={W_LN} l={L_DLY}
XMPD2 dlyb d2 VDD VDD sg13_lv_pmos w={W_LP} l={L_DLY}
XMND2 dlyb d2 VSS VSS sg13_lv_nmos w={W_LN} l={L_DLY}
XMPWE web WE VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNWE web WE VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPSEa SE_m dlyb VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMPSEb saen WE SE_m VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNSEa saen dlyb VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMNSEb saen WE VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPS1 saeb saen VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNS1 saeb saen VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPS2 SAE saeb VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNS2 SAE saeb VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPWRa WR_m clkb VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMPWRb wdenb_n web WR_m VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNWRa wdenb_n clkb VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMNWRb wdenb_n web VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPR1 wdenb wdenb_n VDD VDD sg13_lv_pmos w={W_LP} l={L_L}
XMNR1 wdenb wdenb_n VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPR2 WDEN wdenb VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNR2 WDEN wdenb VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
XMPISa IS_m saen VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMPISb ison wdenb_n IS_m VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNISa ison saen VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMNISb ison wdenb_n VSS VSS sg13_lv_nmos w={W_LN} l={L_L}
XMPI1 ISO ison VDD VDD sg13_lv_pmos w={W_BP} l={L_L}
XMNI1 ISO ison VSS VSS sg13_lv_nmos w={W_BN} l={L_L}
.ends ctrl
.subckt sram16x16 VDD VSS CLK WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
Xctl CLK WE pchb wlen sae iso wden VDD VSS ctrl
Xdec A0 A1 A2 A3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS rowdec
Xcdec A4 sel selb VDD VSS coldec
Xmux0 bl0 blb0 bl1 blb1 dl0 dlb0 sel selb pchb VDD VSS colmux
Xcol0 dl0 dlb0 D0 Q0 pchb sae iso wden VDD VSS colio
Xmux1 bl2 blb2 bl3 blb3 dl1 dlb1 sel selb pchb VDD VSS colmux
Xcol1 dl1 dlb1 D1 Q1 pchb sae iso wden VDD VSS colio
Xmux2 bl4 blb4 bl5 blb5 dl2 dlb2 sel selb pchb VDD VSS colmux
Xcol2 dl2 dlb2 D2 Q2 pchb sae iso wden VDD VSS colio
Xmux3 bl6 blb6 bl7 blb7 dl3 dlb3 sel selb pchb VDD VSS colmux
Xcol3 dl3 dlb3 D3 Q3 pchb sae iso wden VDD VSS colio
Xmux4 bl8 blb8 bl9 blb9 dl4 dlb4 sel selb pchb VDD VSS colmux
Xcol4 dl4 dlb4 D4 Q4 pchb sae iso wden VDD VSS colio
Xmux5 bl10 blb10 bl11 blb11 dl5 dlb5 sel selb pchb VDD VSS colmux
Xcol5 dl5 dlb5 D5 Q5 pchb sae iso wden VDD VSS colio
Xmux6 bl12 blb12 bl13 blb13 dl6 dlb6 sel selb pchb VDD VSS colmux
Xcol6 dl6 dlb6 D6 Q6 pchb sae iso wden VDD VSS colio
Xmux7 bl14 blb14 bl15 blb15 dl7 dlb7 sel selb pchb VDD VSS colmux
Xcol7 dl7 dlb7 D7 Q7 pchb sae iso wden VDD VSS colio
Xr0c0 bl0 blb0 wl0 VDD VSS bitcell
Xr0c1 bl1 blb1 wl0 VDD VSS bitcell
Xr0c2 bl2 blb2 wl0 VDD VSS bitcell
Xr0c3 bl3 blb3 wl0 VDD VSS bitcell
Xr0c4 bl4 blb4 wl0 VDD VSS bitcell
Xr0c5 bl5 blb5 wl0 VDD VSS bitcell
Xr0c6 bl6 blb6 wl0 VDD VSS bitcell
Xr0c7 bl7 blb7 wl0 VDD VSS bitcell
Xr0c8 bl8 blb8 wl0 VDD VSS bitcell
Xr0c9 bl9 blb9 wl0 VDD VSS bitcell
Xr0c10 bl10 blb10 wl0 VDD VSS bitcell
Xr0c11 bl11 blb11 wl0 VDD VSS bitcell
Xr0c12 bl12 blb12 wl0 VDD VSS bitcell
Xr0c13 bl13 blb13 wl0 VDD VSS bitcell
Xr0c14 bl14 blb14 wl0 VDD VSS bitcell
Xr0c15 bl15 blb15 wl0 VDD VSS bitcell
Xr1c0 bl0 blb0 wl1 VDD VSS bitcell
Xr1c1 bl1 blb1 wl1 VDD VSS bitcell
Xr1c2 bl2 blb2 wl1 VDD VSS bitcell
Xr1c3 bl3 blb3 wl1 VDD VSS bitcell
Xr1c4 bl4 blb4 wl1 VDD VSS bitcell
Xr1c5 bl5 blb5 wl1 VDD VSS bitcell
Xr1c6 bl6 blb6 wl1 VDD VSS bitcell
Xr1c7 bl7 blb7 wl1 VDD VSS bitcell
Xr1c8 bl8 blb8 wl1 VDD VSS bitcell
Xr1c9 bl9 blb9 wl1 VDD VSS bitcell
Xr1c10 bl10 blb10 wl1 VDD VSS bitcell
Xr1c11 bl11 blb11 wl1 VDD VSS bitcell
Xr1c12 bl12 blb12 wl1 VDD VSS bitcell
Xr1c13 bl13 blb13 wl1 VDD VSS bitcell
Xr1c14 bl14 blb14 wl1 VDD VSS bitcell
Xr1c15 bl15 blb15 wl1 VDD VSS bitcell
Xr2c0 bl0 blb0 wl2 VDD VSS bitcell
Xr2c1 bl1 blb1 wl2 VDD VSS bitcell
Xr2c2 bl2 blb2 wl2 VDD VSS bitcell
Xr2c3 bl3 blb3 wl2 VDD VSS bitcell
Xr2c4 bl4 blb4 wl2 VDD VSS bitcell
Xr2c5 bl5 blb5 wl2 VDD VSS bitcell
Xr2c6 bl6 blb6 wl2 VDD VSS bitcell
Xr2c7 bl7 blb7 wl2 VDD VSS bitcell
Xr2c8 bl8 blb8 wl2 VDD VSS bitcell
Xr2c9 bl9 blb9 wl2 VDD VSS bitcell
Xr2c10 bl10 blb10 wl2 VDD VSS bitcell
Xr2c11 bl11 blb11 wl2 VDD VSS bitcell
Xr2c12 bl12 blb12 wl2 VDD VSS bitcell
Xr2c13 bl13 blb13 wl2 VDD VSS bitcell
Xr2c14 bl14 blb14 wl2 VDD VSS bitcell
Xr2c15 bl15 blb15 wl2 VDD VSS bitcell
Xr3c0 bl0 blb0 wl3 VDD VSS bitcell
Xr3c1 bl1 blb1 wl3 VDD VSS bitcell
Xr3c2 bl2 blb2 wl3 VDD VSS bitcell
Xr3c3 bl3 blb3 wl3 VDD VSS bitcell
Xr3c4 bl4 blb4 wl3 VDD VSS bitcell
Xr3c5 bl5 blb5 wl3 VDD VSS bitcell
Xr3c6 bl6 blb6 wl3 VDD VSS bitcell
Xr3c7 bl7 blb7 wl3 VDD VSS bitcell
Xr3c8 bl8 blb8 wl3 VDD VSS bitcell
Xr3c9 bl9 blb9 wl3 VDD VSS bitcell
Xr3c10 bl10 blb10 wl3 VDD VSS bitcell
Xr3c11 bl11 blb11 wl3 VDD VSS bitcell
Xr3c12 bl12 blb12 wl3 VDD VSS bitcell
Xr3c13 bl13 blb13 wl3 VDD VSS bitcell
Xr3c14 bl14 blb14 wl3 VDD VSS bitcell
Xr3c15 bl15 blb15 wl3 VDD VSS bitcell
Xr4c0 bl0 blb0 wl4 VDD VSS bitcell
Xr4c1 bl1 blb1 wl4 VDD VSS bitcell
Xr4c2 bl2 blb2 wl4 VDD VSS bitcell
Xr4c3 bl3 blb3 wl4 VDD VSS bitcell
Xr4c4 bl4 blb4 wl4 VDD VSS bitcell
Xr4c5 bl5 blb5 wl4 VDD VSS bitcell
Xr4c6 bl6 blb6 wl4 VDD VSS bitcell
Xr4c7 bl7 blb7 wl4 VDD VSS bitcell
Xr4c8 bl8 blb8 wl4 VDD VSS bitcell
Xr4c9 bl9 blb9 wl4 VDD VSS bitcell
Xr4c10 bl10 blb10 wl4 VDD VSS bitcell
Xr4c11 bl11 blb11 wl4 VDD VSS bitcell
Xr4c12 bl12 blb12 wl4 VDD VSS bitcell
Xr4c13 bl13 blb13 wl4 VDD VSS bitcell
Xr4c14 bl14 blb14 wl4 VDD VSS bitcell
Xr4c15 bl15 blb15 wl4 VDD VSS bitcell
Xr5c0 bl0 blb0 wl5 VDD VSS bitcell
Xr5c1 bl1 blb1 wl5 VDD VSS bitcell
Xr5c2 bl2 blb2 wl5 VDD VSS bitcell
Xr5c3 bl3 blb3 wl5 VDD VSS bitcell
Xr5c4 bl4 blb4 wl5 VDD VSS bitcell
Xr5c5 bl5 blb5 wl5 VDD VSS bitcell
Xr5c6 bl6 blb6 wl5 VDD VSS bitcell
Xr5c7 bl7 blb7 wl5 VDD VSS bitcell
Xr5c8 bl8 blb8 wl5 VDD VSS bitcell
Xr5c9 bl9 blb9 wl5 VDD VSS bitcell
Xr5c10 bl10 blb10 wl5 VDD VSS bitcell
Xr5c11 bl11 blb11 wl5 VDD VSS bitcell
Xr5c12 bl12 blb12 wl5 VDD VSS bitcell
Xr5c13 bl13 blb13 wl5 VDD VSS bitcell
Xr5c14 bl14 blb14 wl5 VDD VSS bitcell
Xr5c15 bl15 blb15 wl5 VDD VSS bitcell
Xr6c0 bl0 blb0 wl6 VDD VSS bitcell
Xr6c1 bl1 blb1 wl6 VDD VSS bitcell
Xr6c2 bl2 blb2 wl6 VDD VSS bitcell
Xr6c3 bl3 blb3 wl6 VDD VSS bitcell
Xr6c4 bl4 blb4 wl6 VDD VSS bitcell
Xr6c5 bl5 blb5 wl6 VDD VSS bitcell
Xr6c6 bl6 blb6 wl6 VDD VSS bitcell
Xr6c7 bl7 blb7 wl6 VDD VSS bitcell
Xr6c8 bl8 blb8 wl6 VDD VSS bitcell
Xr6c9 bl9 blb9 wl6 VDD VSS bitcell
Xr6c10 bl10 blb10 wl6 VDD VSS bitcell
Xr6c11 bl11 blb11 wl6 VDD VSS bitcell
Xr6c12 bl12 blb12 wl6 VDD VSS bitcell
Xr6c13 bl13 blb13 wl6 VDD VSS bitcell
Xr6c14 bl14 blb14 wl6 VDD VSS bitcell
Xr6c15 bl15 blb15 wl6 VDD VSS bitcell
Xr7c0 bl0 blb0 wl7 VDD VSS bitcell
Xr7c1 bl1 blb1 wl7 VDD VSS bitcell
Xr7c2 bl2 blb2 wl7 VDD VSS bitcell
Xr7c3 bl3 blb3 wl7 VDD VSS bitcell
Xr7c4 bl4 blb4 wl7 VDD VSS bitcell
Xr7c5 bl5 blb5 wl7 VDD VSS bitcell
Xr7c6 bl6 blb6 wl7 VDD VSS bitcell
Xr7c7 bl7 blb7 wl7 VDD VSS bitcell
Xr7c8 bl8 blb8 wl7 VDD VSS bitcell
Xr7c9 bl9 blb9 wl7 VDD VSS bitcell
Xr7c10 bl10 blb10 wl7 VDD VSS bitcell
Xr7c11 bl11 blb11 wl7 VDD VSS bitcell
Xr7c12 bl12 blb12 wl7 VDD VSS bitcell
Xr7c13 bl13 blb13 wl7 VDD VSS bitcell
Xr7c14 bl14 blb14 wl7 VDD VSS bitcell
Xr7c15 bl15 blb15 wl7 VDD VSS bitcell
Xr8c0 bl0 blb0 wl8 VDD VSS bitcell
Xr8c1 bl1 blb1 wl8 VDD VSS bitcell
Xr8c2 bl2 blb2 wl8 VDD VSS bitcell
Xr8c3 bl3 blb3 wl8 VDD VSS bitcell
Xr8c4 bl4 blb4 wl8 VDD VSS bitcell
Xr8c5 bl5 blb5 wl8 VDD VSS bitcell
Xr8c6 bl6 blb6 wl8 VDD VSS bitcell
Xr8c7 bl7 blb7 wl8 VDD VSS bitcell
Xr8c8 bl8 blb8 wl8 VDD VSS bitcell
Xr8c9 bl9 blb9 wl8 VDD VSS bitcell
Xr8c10 bl10 blb10 wl8 VDD VSS bitcell
Xr8c11 bl11 blb11 wl8 VDD VSS bitcell
Xr8c12 bl12 blb12 wl8 VDD VSS bitcell
Xr8c13 bl13 blb13 wl8 VDD VSS bitcell
Xr8c14 bl14 blb14 wl8 VDD VSS bitcell
Xr8c15 bl15 blb15 wl8 VDD VSS bitcell
Xr9c0 bl0 blb0 wl9 VDD VSS bitcell
Xr9c1 bl1 blb1 wl9 VDD VSS bitcell
Xr9c2 bl2 blb2 wl9 VDD VSS bitcell
Xr9c3 bl3 blb3 wl9 VDD VSS bitcell
Xr9c4 bl4 blb4 wl9 VDD VSS bitcell
Xr9c5 bl5 blb5 wl9 VDD VSS bitcell
Xr9c6 bl6 blb6 wl9 VDD VSS bitcell
Xr9c7 bl7 blb7 wl9 VDD VSS bitcell
Xr9c8 bl8 blb8 wl9 VDD VSS bitcell
Xr9c9 bl9 blb9 wl9 VDD VSS bitcell
Xr9c10 bl10 blb10 wl9 VDD VSS bitcell
Xr9c11 bl11 blb11 wl9 VDD VSS bitcell
Xr9c12 bl12 blb12 wl9 VDD VSS bitcell
Xr9c13 bl13 blb13 wl9 VDD VSS bitcell
Xr9c14 bl14 blb14 wl9 VDD VSS bitcell
Xr9c15 bl15 blb15 wl9 VDD VSS bitcell
Xr10c0 bl0 blb0 wl10 VDD VSS bitcell
Xr10c1 bl1 blb1 wl10 VDD VSS bitcell
Xr10c2 bl2 blb2 wl10 VDD VSS bitcell
Xr10c3 bl3 blb3 wl10 VDD VSS bitcell
Xr10c4 bl4 blb4 wl10 VDD VSS bitcell
Xr10c5 bl5 blb5 wl10 VDD VSS bitcell
Xr10c6 bl6 blb6 wl10 VDD VSS bitcell
Xr10c7 bl7 blb7 wl10 VDD VSS bitcell
Xr10c8 bl8 blb8 wl10 VDD VSS bitcell
Xr10c9 bl9 blb9 wl10 VDD VSS bitcell
Xr10c10 bl10 blb10 wl10 VDD VSS bitcell
Xr10c11 bl11 blb11 wl10 VDD VSS bitcell
Xr10c12 bl12 blb12 wl10 VDD VSS bitcell
Xr10c13 bl13 blb13 wl10 VDD VSS bitcell
Xr10c14 bl14 blb14 wl10 VDD VSS bitcell
Xr10c15 bl15 blb15 wl10 VDD VSS bitcell
Xr11c0 bl0 blb0 wl11 VDD VSS bitcell
Xr11c1 bl1 blb1 wl11 VDD VSS bitcell
Xr11c2 bl2 blb2 wl11 VDD VSS bitcell
Xr11c3 bl3 blb3 wl11 VDD VSS bitcell
Xr11c4 bl4 blb4 wl11 VDD VSS bitcell
Xr11c5 bl5 blb5 wl11 VDD VSS bitcell
Xr11c6 bl6 blb6 wl11 VDD VSS bitcell
Xr11c7 bl7 blb7 wl11 VDD VSS bitcell
Xr11c8 bl8 blb8 wl11 VDD VSS bitcell
Xr11c9 bl9 blb9 wl11 VDD VSS bitcell
Xr11c10 bl10 blb10 wl11 VDD VSS bitcell
Xr11c11 bl11 blb11 wl11 VDD VSS bitcell
Xr11c12 bl12 blb12 wl11 VDD VSS bitcell
Xr11c13 bl13 blb13 wl11 VDD VSS bitcell
Xr11c14 bl14 blb14 wl11 VDD VSS bitcell
Xr11c15 bl15 blb15 wl11 VDD VSS bitcell
Xr12c0 bl0 blb0 wl12 VDD VSS bitcell
Xr12c1 bl1 blb1 wl12 VDD VSS bitcell
Xr12c2 bl2 blb2 wl12 VDD VSS bitcell
Xr12c3 bl3 blb3 wl12 VDD VSS bitcell
Xr12c4 bl4 blb4 wl12 VDD VSS bitcell
Xr12c5 bl5 blb5 wl12 VDD VSS bitcell
Xr12c6 bl6 blb6 wl12 VDD VSS bitcell
Xr12c7 bl7 blb7 wl12 VDD VSS bitcell
Xr12c8 bl8 blb8 wl12 VDD VSS bitcell
Xr12c9 bl9 blb9 wl12 VDD VSS bitcell
Xr12c10 bl10 blb10 wl12 VDD VSS bitcell
Xr12c11 bl11 blb11 wl12 VDD VSS bitcell
Xr12c12 bl12 blb12 wl12 VDD VSS bitcell
Xr12c13 bl13 blb13 wl12 VDD VSS bitcell
Xr12c14 bl14 blb14 wl12 VDD VSS bitcell
Xr12c15 bl15 blb15 wl12 VDD VSS bitcell
Xr13c0 bl0 blb0 wl13 VDD VSS bitcell
Xr13c1 bl1 blb1 wl13 VDD VSS bitcell
Xr13c2 bl2 blb2 wl13 VDD VSS bitcell
Xr13c3 bl3 blb3 wl13 VDD VSS bitcell
Xr13c4 bl4 blb4 wl13 VDD VSS bitcell
Xr13c5 bl5 blb5 wl13 VDD VSS bitcell
Xr13c6 bl6 blb6 wl13 VDD VSS bitcell
Xr13c7 bl7 blb7 wl13 VDD VSS bitcell
Xr13c8 bl8 blb8 wl13 VDD VSS bitcell
Xr13c9 bl9 blb9 wl13 VDD VSS bitcell
Xr13c10 bl10 blb10 wl13 VDD VSS bitcell
Xr13c11 bl11 blb11 wl13 VDD VSS bitcell
Xr13c12 bl12 blb12 wl13 VDD VSS bitcell
Xr13c13 bl13 blb13 wl13 VDD VSS bitcell
Xr13c14 bl14 blb14 wl13 VDD VSS bitcell
Xr13c15 bl15 blb15 wl13 VDD VSS bitcell
Xr14c0 bl0 blb0 wl14 VDD VSS bitcell
Xr14c1 bl1 blb1 wl14 VDD VSS bitcell
Xr14c2 bl2 blb2 wl14 VDD VSS bitcell
Xr14c3 bl3 blb3 wl14 VDD VSS bitcell
Xr14c4 bl4 blb4 wl14 VDD VSS bitcell
Xr14c5 bl5 blb5 wl14 VDD VSS bitcell
Xr14c6 bl6 blb6 wl14 VDD VSS bitcell
Xr14c7 bl7 blb7 wl14 VDD VSS bitcell
Xr14c8 bl8 blb8 wl14 VDD VSS bitcell
Xr14c9 bl9 blb9 wl14 VDD VSS bitcell
Xr14c10 bl10 blb10 wl14 VDD VSS bitcell
Xr14c11 bl11 blb11 wl14 VDD VSS bitcell
Xr14c12 bl12 blb12 wl14 VDD VSS bitcell
Xr14c13 bl13 blb13 wl14 VDD VSS bitcell
Xr14c14 bl14 blb14 wl14 VDD VSS bitcell
Xr14c15 bl15 blb15 wl14 VDD VSS bitcell
Xr15c0 bl0 blb0 wl15 VDD VSS bitcell
Xr15c1 bl1 blb1 wl15 VDD VSS bitcell
Xr15c2 bl2 blb2 wl15 VDD VSS bitcell
Xr15c3 bl3 blb3 wl15 VDD VSS bitcell
Xr15c4 bl4 blb4 wl15 VDD VSS bitcell
Xr15c5 bl5 blb5 wl15 VDD VSS bitcell
Xr15c6 bl6 blb6 wl15 VDD VSS bitcell
Xr15c7 bl7 blb7 wl15 VDD VSS bitcell
Xr15c8 bl8 blb8 wl15 VDD VSS bitcell
Xr15c9 bl9 blb9 wl15 VDD VSS bitcell
Xr15c10 bl10 blb10 wl15 VDD VSS bitcell
Xr15c11 bl11 blb11 wl15 VDD VSS bitcell
Xr15c12 bl12 blb12 wl15 VDD VSS bitcell
Xr15c13 bl13 blb13 wl15 VDD VSS bitcell
Xr15c14 bl14 blb14 wl15 VDD VSS bitcell
Xr15c15 bl15 blb15 wl15 VDD VSS bitcell
.ends sram16x16
