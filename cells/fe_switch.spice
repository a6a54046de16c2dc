.subckt fe_switch VDD VSS VREF VCM CLK TP TN PE0 PE1 PE2 PE3 PE4 PE5 PE6 PG4 PG2 PG1 PR2 NE0 NE1 NE2 NE3 NE4 NE5 NE6 NG4 NG2 NG1 NR2 PD ND K2PI K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO FUP_E0 FDN_E0 FUPB_E0 FDNB_E0 FMID_E0 FUP_E1 FDN_E1 FUPB_E1 FDNB_E1 FMID_E1 FUP_E2 FDN_E2 FUPB_E2 FDNB_E2 FMID_E2 FUP_E3 FDN_E3 FUPB_E3 FDNB_E3 FMID_E3 FUP_E4 FDN_E4 FUPB_E4 FDNB_E4 FMID_E4 FUP_E5 FDN_E5 FUPB_E5 FDNB_E5 FMID_E5 FUP_E6 FDN_E6 FUPB_E6 FDNB_E6 FMID_E6 FUP_G4 FDN_G4 FUPB_G4 FDNB_G4 FMID_G4 FUP_G2 FDN_G2 FUPB_G2 FDNB_G2 FMID_G2 FUP_G1 FDN_G1 FUPB_G1 FDNB_G1 FMID_G1 FUP_R2 FDN_R2 FUPB_R2 FDNB_R2 FMID_R2 FMID_D KFE_K2 KSH_K2 KSHB_K2 KFE_K1A KSH_K1A KSHB_K1A KFE_K1B KSH_K1B KSHB_K1B

* BOTTOM-PLATE SWITCHES
* UP takes the p side to VREF and the n side to VSS, DN the opposite.
* The VREF switches sit in their own n-well at VREF. With the well at VDD their threshold rose
* with the supply, and at ss, -40 C and 1.98 V the D2 step was still short by two units at its strobe.
* e0, 8 units
xpe0_ref VREF FUPB_E0 PE0 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ at 2.5 um and more the step outruns the pairs' FE gates at ss_cold
xpe0_gnd PE0 FDN_E0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe0_mid VCM FMID_E0 PE0 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ body effect at 0.6 V, twice the ground switch
xne0_ref VREF FDNB_E0 NE0 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne0_gnd NE0 FUP_E0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne0_mid VCM FMID_E0 NE0 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e1, 8 units
xpe1_ref VREF FUPB_E1 PE1 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe1_gnd PE1 FDN_E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe1_mid VCM FMID_E1 PE1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne1_ref VREF FDNB_E1 NE1 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne1_gnd NE1 FUP_E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne1_mid VCM FMID_E1 NE1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e2, 8 units
xpe2_ref VREF FUPB_E2 PE2 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe2_gnd PE2 FDN_E2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe2_mid VCM FMID_E2 PE2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne2_ref VREF FDNB_E2 NE2 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne2_gnd NE2 FUP_E2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne2_mid VCM FMID_E2 NE2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e3, 8 units
xpe3_ref VREF FUPB_E3 PE3 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe3_gnd PE3 FDN_E3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe3_mid VCM FMID_E3 PE3 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne3_ref VREF FDNB_E3 NE3 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne3_gnd NE3 FUP_E3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne3_mid VCM FMID_E3 NE3 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e4, 8 units
xpe4_ref VREF FUPB_E4 PE4 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe4_gnd PE4 FDN_E4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe4_mid VCM FMID_E4 PE4 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne4_ref VREF FDNB_E4 NE4 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne4_gnd NE4 FUP_E4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne4_mid VCM FMID_E4 NE4 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e5, 8 units
xpe5_ref VREF FUPB_E5 PE5 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe5_gnd PE5 FDN_E5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe5_mid VCM FMID_E5 PE5 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne5_ref VREF FDNB_E5 NE5 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne5_gnd NE5 FUP_E5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne5_mid VCM FMID_E5 NE5 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* e6, 8 units
xpe6_ref VREF FUPB_E6 PE6 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe6_gnd PE6 FDN_E6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpe6_mid VCM FMID_E6 PE6 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne6_ref VREF FDNB_E6 NE6 VREF sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne6_gnd NE6 FUP_E6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xne6_mid VCM FMID_E6 NE6 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* g4, 4 units
xpg4_ref VREF FUPB_G4 PG4 VREF sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg4_gnd PG4 FDN_G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg4_mid VCM FMID_G4 PG4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xng4_ref VREF FDNB_G4 NG4 VREF sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng4_gnd NG4 FUP_G4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng4_mid VCM FMID_G4 NG4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* g2, 2 units
xpg2_ref VREF FUPB_G2 PG2 VREF sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpg2_gnd PG2 FDN_G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2_mid VCM FMID_G2 PG2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng2_ref VREF FDNB_G2 NG2 VREF sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xng2_gnd NG2 FUP_G2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng2_mid VCM FMID_G2 NG2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g1, 1 units
xpg1_ref VREF FUPB_G1 PG1 VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1_gnd PG1 FDN_G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1_mid VCM FMID_G1 PG1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng1_ref VREF FDNB_G1 NG1 VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng1_gnd NG1 FUP_G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng1_mid VCM FMID_G1 NG1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* r2, 2 units
xpr2_ref VREF FUPB_R2 PR2 VREF sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpr2_gnd PR2 FDN_R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr2_mid VCM FMID_R2 PR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2_ref VREF FDNB_R2 NR2 VREF sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnr2_gnd NR2 FUP_R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnr2_mid VCM FMID_R2 NR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy unit
xpd_mid VCM FMID_D PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd_mid VCM FMID_D ND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COUPLING PAIRS ON THE FRONT END
* K2 lands straight, K1a and K1b crossed. Each join is a latch, en = kfe & (~CLK | en), set at
* the falling edge and held until kfe falls. No second logic output takes part, so output delay
* or skew cannot open a pair inside its join.
xclkb_n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_p CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* k2: joins at the fall of k0, leaves when kfe falls
xk2_oai_pb KFEB_K2 KFE_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_oai_pa1 k2_oai_m KFEP_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk2_oai_pa2 KFEB_K2 CLKB k2_oai_m VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk2_oai_na1 KFEB_K2 KFEP_K2 k2_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_oai_na2 KFEB_K2 CLKB k2_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_oai_nb k2_oai_s KFE_K2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* The pair follows every FE step through these gates. With 4 um the inner plate lagged TN by 130 mV
* 3.5 ns after D1 at ss_cold, and the residue crept by 50 mV, input-referred, before D2.
xk2_pin K2PI KFEB_K2 TP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xk2_nin K2NI KFEB_K2 TN VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xk2_pos_n KFEP_K2 KFEB_K2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_pos_p KFEP_K2 KFEB_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xk2_pinn K2PI KFEP_K2 TP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ TP swings down to 0.85 V on a full-scale input
xk2_ninn K2NI KFEP_K2 TN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* k2: outer plates shorted from k3, so the pair injects its difference and no common mode
xk2_shn K2PO KSH_K2 K2NO VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ outers float at 0.65 to 1.45 V, so a full gate; the injection settles in 1 ns
xk2_shp K2PO KSHB_K2 K2NO VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* k1a: joins at the fall of k0, leaves when kfe falls
xk1a_oai_pb KFEB_K1A KFE_K1A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_oai_pa1 k1a_oai_m KFEP_K1A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1a_oai_pa2 KFEB_K1A CLKB k1a_oai_m VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1a_oai_na1 KFEB_K1A KFEP_K1A k1a_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_oai_na2 KFEB_K1A CLKB k1a_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_oai_nb k1a_oai_s KFE_K1A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_pin K1API KFEB_K1A TN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1a_nin K1ANI KFEB_K1A TP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1a_pos_n KFEP_K1A KFEB_K1A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_pos_p KFEP_K1A KFEB_K1A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xk1a_pinn K1API KFEP_K1A TN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk1a_ninn K1ANI KFEP_K1A TP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* k1a: outer plates shorted from k3, so the pair injects its difference and no common mode
xk1a_shn K1APO KSH_K1A K1ANO VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xk1a_shp K1APO KSHB_K1A K1ANO VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* k1b: joins at the fall of k0, leaves when kfe falls
xk1b_oai_pb KFEB_K1B KFE_K1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_oai_pa1 k1b_oai_m KFEP_K1B VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1b_oai_pa2 KFEB_K1B CLKB k1b_oai_m VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1b_oai_na1 KFEB_K1B KFEP_K1B k1b_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_oai_na2 KFEB_K1B CLKB k1b_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_oai_nb k1b_oai_s KFE_K1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_pin K1BPI KFEB_K1B TN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1b_nin K1BNI KFEB_K1B TP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1b_pos_n KFEP_K1B KFEB_K1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_pos_p KFEP_K1B KFEB_K1B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xk1b_pinn K1BPI KFEP_K1B TN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk1b_ninn K1BNI KFEP_K1B TP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* k1b: outer plates shorted from k3, so the pair injects its difference and no common mode
xk1b_shn K1BPO KSH_K1B K1BNO VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xk1b_shp K1BPO KSHB_K1B K1BNO VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends fe_switch
