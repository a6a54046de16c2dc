.subckt tinshade_analog VDD VSS VREF VINP VINN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FCMP BCMP TRK TOPB FUP_E0
+ FDN_E0 FUPB_E0 FDNB_E0 FMID_E0 FUP_E1 FDN_E1 FUPB_E1 FDNB_E1 FMID_E1 FUP_E2 FDN_E2 FUPB_E2 FDNB_E2 FMID_E2
+ FUP_E3 FDN_E3 FUPB_E3 FDNB_E3 FMID_E3 FUP_E4 FDN_E4 FUPB_E4 FDNB_E4 FMID_E4 FUP_E5 FDN_E5 FUPB_E5 FDNB_E5
+ FMID_E5 FUP_E6 FDN_E6 FUPB_E6 FDNB_E6 FMID_E6 FUP_G4 FDN_G4 FUPB_G4 FDNB_G4 FMID_G4 FUP_G2 FDN_G2 FUPB_G2
+ FDNB_G2 FMID_G2 FUP_G1 FDN_G1 FUPB_G1 FDNB_G1 FMID_G1 FUP_R2 FDN_R2 FUPB_R2 FDNB_R2 FMID_R2 FMID_D FEN KFE_K2
+ KSH_K2 KSHB_K2 KBE_K2 KFE_K1A KSH_K1A KSHB_K1A KBE_K1A KFE_K1B
+ KSH_K1B KSHB_K1B KBE_K1B PREB INTG BUP_B8 BDN_B8 BUPB_B8 BDNB_B8 BMID_B8 BUP_B4 BDN_B4 BUPB_B4
+ BDNB_B4 BMID_B4 BUP_B2 BDN_B2 BUPB_B2 BDNB_B2 BMID_B2 BUP_B1 BDN_B1 BUPB_B1 BDNB_B1 BMID_B1 BUP_BH BDN_BH
+ BUPB_BH BDNB_BH BMID_BH BEN

* BIAS, INTEGRATOR AND REFERENCE first and in this order: a mismatch sample draws each device's
* values in the order of the deck, so the warm-up of these three alone (tinshade.coupling.warm_up)
* draws the same values as the converter
xbias VDD VSS CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS bias
xinteg VDD VSS TP TN BP BN PREB INTG CLK NBIAS integ
xvcm VDD VSS VREF CLK VCM vcm_ref

* FRONT END
xsample VDD VSS VINP VINN VREF TRK TOPB TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PD NE0 NE1 NE2 NE3 NE4
+ NE5 NE6 NG4 NG2 NG1 ND fe_sample
xcore TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 PD NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4 NG2 NG1 NR2 ND K2PI
+ K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO VSS fe_core
xswitch VDD VSS VREF VCM CLK TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4
+ NG2 NG1 NR2 PD ND K2PI K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO FUP_E0 FDN_E0 FUPB_E0
+ FDNB_E0 FMID_E0 FUP_E1 FDN_E1 FUPB_E1 FDNB_E1 FMID_E1 FUP_E2 FDN_E2 FUPB_E2 FDNB_E2 FMID_E2 FUP_E3 FDN_E3
+ FUPB_E3 FDNB_E3 FMID_E3 FUP_E4 FDN_E4 FUPB_E4 FDNB_E4 FMID_E4 FUP_E5 FDN_E5 FUPB_E5 FDNB_E5 FMID_E5 FUP_E6
+ FDN_E6 FUPB_E6 FDNB_E6 FMID_E6 FUP_G4 FDN_G4 FUPB_G4 FDNB_G4 FMID_G4 FUP_G2 FDN_G2 FUPB_G2 FDNB_G2 FMID_G2
+ FUP_G1 FDN_G1 FUPB_G1 FDNB_G1 FMID_G1 FUP_R2 FDN_R2 FUPB_R2 FDNB_R2 FMID_R2 FMID_D KFE_K2 KSH_K2
+ KSHB_K2 KFE_K1A KSH_K1A KSHB_K1A KFE_K1B KSH_K1B KSHB_K1B fe_switch
xfecomp VDD VSS TP TN CLK FEN FCMP fe_comp

* BACK END
xbecdac VDD VSS VREF VCM CLK BP BN K2PI K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO BUP_B8
+ BDN_B8 BUPB_B8 BDNB_B8 BMID_B8 BUP_B4 BDN_B4 BUPB_B4 BDNB_B4 BMID_B4 BUP_B2 BDN_B2 BUPB_B2 BDNB_B2 BMID_B2
+ BUP_B1 BDN_B1 BUPB_B1 BDNB_B1 BMID_B1 BUP_BH BDN_BH BUPB_BH BDNB_BH BMID_BH KBE_K2 KBE_K1A
+ KBE_K1B be_cdac
xbecomp VDD VSS BP BN CLK BEN BCMP be_comp

.ends tinshade_analog

.subckt tinshade VDD VSS VREF VINP VINN CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
xanalog VDD VSS VREF VINP VINN CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FCMP BCMP TRK TOPB FUP_E0 FDN_E0 FUPB_E0
+ FDNB_E0 FMID_E0 FUP_E1 FDN_E1 FUPB_E1 FDNB_E1 FMID_E1 FUP_E2 FDN_E2 FUPB_E2 FDNB_E2 FMID_E2 FUP_E3 FDN_E3
+ FUPB_E3 FDNB_E3 FMID_E3 FUP_E4 FDN_E4 FUPB_E4 FDNB_E4 FMID_E4 FUP_E5 FDN_E5 FUPB_E5 FDNB_E5 FMID_E5 FUP_E6
+ FDN_E6 FUPB_E6 FDNB_E6 FMID_E6 FUP_G4 FDN_G4 FUPB_G4 FDNB_G4 FMID_G4 FUP_G2 FDN_G2 FUPB_G2 FDNB_G2 FMID_G2
+ FUP_G1 FDN_G1 FUPB_G1 FDNB_G1 FMID_G1 FUP_R2 FDN_R2 FUPB_R2 FDNB_R2 FMID_R2 FMID_D FEN KFE_K2 KSH_K2
+ KSHB_K2 KBE_K2 KFE_K1A KSH_K1A KSHB_K1A KBE_K1A KFE_K1B KSH_K1B KSHB_K1B
+ KBE_K1B PREB INTG BUP_B8 BDN_B8 BUPB_B8 BDNB_B8 BMID_B8 BUP_B4 BDN_B4 BUPB_B4 BDNB_B4 BMID_B4 BUP_B2
+ BDN_B2 BUPB_B2 BDNB_B2 BMID_B2 BUP_B1 BDN_B1 BUPB_B1 BDNB_B1 BMID_B1 BUP_BH BDN_BH BUPB_BH BDNB_BH BMID_BH
+ BEN tinshade_analog
xctrl VDD VSS CLK RST_N FCMP BCMP TRK TOPB FUP_E0 FDN_E0 FUPB_E0 FDNB_E0 FMID_E0 FUP_E1 FDN_E1 FUPB_E1 FDNB_E1
+ FMID_E1 FUP_E2 FDN_E2 FUPB_E2 FDNB_E2 FMID_E2 FUP_E3 FDN_E3 FUPB_E3 FDNB_E3 FMID_E3 FUP_E4 FDN_E4 FUPB_E4
+ FDNB_E4 FMID_E4 FUP_E5 FDN_E5 FUPB_E5 FDNB_E5 FMID_E5 FUP_E6 FDN_E6 FUPB_E6 FDNB_E6 FMID_E6 FUP_G4 FDN_G4
+ FUPB_G4 FDNB_G4 FMID_G4 FUP_G2 FDN_G2 FUPB_G2 FDNB_G2 FMID_G2 FUP_G1 FDN_G1 FUPB_G1 FDNB_G1 FMID_G1 FUP_R2
+ FDN_R2 FUPB_R2 FDNB_R2 FMID_R2 FMID_D FEN KFE_K2 KSH_K2 KSHB_K2 KBE_K2 KFE_K1A
+ KSH_K1A KSHB_K1A KBE_K1A KFE_K1B KSH_K1B KSHB_K1B KBE_K1B PREB INTG BUP_B8 BDN_B8
+ BUPB_B8 BDNB_B8 BMID_B8 BUP_B4 BDN_B4 BUPB_B4 BDNB_B4 BMID_B4 BUP_B2 BDN_B2 BUPB_B2 BDNB_B2 BMID_B2 BUP_B1
+ BDN_B1 BUPB_B1 BDNB_B1 BMID_B1 BUP_BH BDN_BH BUPB_BH BDNB_BH BMID_BH BEN DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID ctrl_cosim
.ends tinshade
