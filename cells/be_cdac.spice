.subckt be_cdac VDD VSS VREF VCM CLK BP BN K2PI K2PO K2NI K2NO K1API K1APO K1ANI K1ANO K1BPI K1BPO K1BNI K1BNO BUP_B8 BDN_B8 BUPB_B8 BDNB_B8 BMID_B8 BUP_B4 BDN_B4 BUPB_B4 BDNB_B4 BMID_B4 BUP_B2 BDN_B2 BUPB_B2 BDNB_B2 BMID_B2 BUP_B1 BDN_B1 BUPB_B1 BDNB_B1 BMID_B1 BUP_BH BDN_BH BUPB_BH BDNB_BH BMID_BH KBE_K2 KBE_K1A KBE_K1B

* BACK-END ARRAY
* One unit is 5.1 fF, so that the 2-unit step moves BP - BN by 9.375 mV against the 1.3 pF that
* the top plates carry with K2, one K1 pair, the pair switches and the parasitics. A 4.59 fF unit
* sized against an estimate of 1.17 pF gave an 8.8 mV step at tt, and every coupling gain fell by
* the same 6%, because the trim sets the stored error to 16 real steps per FE LSB.
xcpb8_0 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_1 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_2 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_3 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_4 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_5 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_6 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_7 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_8 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_9 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_10 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_11 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_12 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_13 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_14 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb8_15 BP PB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_0 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_1 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_2 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_3 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_4 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_5 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_6 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb4_7 BP PB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb2_0 BP PB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb2_1 BP PB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb2_2 BP PB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb2_3 BP PB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb1_0 BP PB1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpb1_1 BP PB1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcpbh_0 BP PBH sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_0 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_1 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_2 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_3 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_4 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_5 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_6 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_7 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_8 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_9 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_10 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_11 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_12 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_13 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_14 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb8_15 BN NB8 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_0 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_1 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_2 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_3 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_4 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_5 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_6 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb4_7 BN NB4 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb2_0 BN NB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb2_1 BN NB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb2_2 BN NB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb2_3 BN NB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb1_0 BN NB1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnb1_1 BN NB1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xcnbh_0 BN NBH sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45

* BOTTOM-PLATE SWITCHES
* b8, 16 units
xpb8_ref VREF BUPB_B8 PB8 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb8_gnd PB8 BDN_B8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb8_mid VCM BMID_B8 PB8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb8_ref VREF BDNB_B8 NB8 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb8_gnd NB8 BUP_B8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb8_mid VCM BMID_B8 NB8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* b4, 8 units
xpb4_ref VREF BUPB_B4 PB4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb4_gnd PB4 BDN_B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb4_mid VCM BMID_B4 PB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb4_ref VREF BDNB_B4 NB4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb4_gnd NB4 BUP_B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb4_mid VCM BMID_B4 NB4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* b2, 4 units
xpb2_ref VREF BUPB_B2 PB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2_gnd PB2 BDN_B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2_mid VCM BMID_B2 PB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2_ref VREF BDNB_B2 NB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2_gnd NB2 BUP_B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2_mid VCM BMID_B2 NB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* b1, 2 units
xpb1_ref VREF BUPB_B1 PB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1_gnd PB1 BDN_B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1_mid VCM BMID_B1 PB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1_ref VREF BDNB_B1 NB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1_gnd NB1 BUP_B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1_mid VCM BMID_B1 NB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bh, 1 units
xpbh_ref VREF BUPB_BH PBH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbh_gnd PBH BDN_BH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbh_mid VCM BMID_BH PBH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbh_ref VREF BDNB_BH NBH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbh_gnd NBH BUP_BH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbh_mid VCM BMID_BH NBH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COUPLING PAIRS ON THE BACK END
* Straight on both pairs. The outer plates are held at VREF while a pair is attached. Each join
* is the latch en = kbe & (~CLK | en), as on the front end.
xclkb_n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_p CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* k2: joins at the fall of k11, leaves when kbe falls
xk2_oai_pb KBEB_K2 KBE_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_oai_pa1 k2_oai_m KBEP_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk2_oai_pa2 KBEB_K2 CLKB k2_oai_m VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk2_oai_na1 KBEB_K2 KBEP_K2 k2_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_oai_na2 KBEB_K2 CLKB k2_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_oai_nb k2_oai_s KBE_K2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_pin K2PI KBEB_K2 BP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ K2 carries half of the integration current, 60 uA, and BP falls to 1.0 V at ss_cold
xk2_nin K2NI KBEB_K2 BN VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xk2_pos_n KBEP_K2 KBEB_K2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk2_pos_p KBEP_K2 KBEB_K2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2_pinn K2PI KBEP_K2 BP VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ BP sits near 1.0 V at 1.62 V, where both halves are weak
xk2_ninn K2NI KBEP_K2 BN VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The outer switches always conduct at VREF, so their lag settles after the window. They are kept
* small, because their drains sit on the floating outer plates and take stored charge at the join.
xk2_pout K2PO KBEB_K2 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2_nout K2NO KBEB_K2 VREF VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* k1a: joins at the fall of k11, leaves when kbe falls
xk1a_oai_pb KBEB_K1A KBE_K1A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_oai_pa1 k1a_oai_m KBEP_K1A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1a_oai_pa2 KBEB_K1A CLKB k1a_oai_m VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1a_oai_na1 KBEB_K1A KBEP_K1A k1a_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_oai_na2 KBEB_K1A CLKB k1a_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_oai_nb k1a_oai_s KBE_K1A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_pin K1API KBEB_K1A BP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1a_nin K1ANI KBEB_K1A BN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1a_pos_n KBEP_K1A KBEB_K1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1a_pos_p KBEP_K1A KBEB_K1A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1a_pinn K1API KBEP_K1A BP VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk1a_ninn K1ANI KBEP_K1A BN VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk1a_pout K1APO KBEB_K1A VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1a_nout K1ANO KBEB_K1A VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* k1b: joins at the fall of k11, leaves when kbe falls
xk1b_oai_pb KBEB_K1B KBE_K1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_oai_pa1 k1b_oai_m KBEP_K1B VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1b_oai_pa2 KBEB_K1B CLKB k1b_oai_m VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xk1b_oai_na1 KBEB_K1B KBEP_K1B k1b_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_oai_na2 KBEB_K1B CLKB k1b_oai_s VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_oai_nb k1b_oai_s KBE_K1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_pin K1BPI KBEB_K1B BP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1b_nin K1BNI KBEB_K1B BN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xk1b_pos_n KBEP_K1B KBEB_K1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1b_pos_p KBEP_K1B KBEB_K1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk1b_pinn K1BPI KBEP_K1B BP VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk1b_ninn K1BNI KBEP_K1B BN VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk1b_pout K1BPO KBEB_K1B VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1b_nout K1BNO KBEB_K1B VREF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_bp BP VSS 15f  $ top-plate bus to integ, be_comp and the pair switches
cw_bn BN VSS 15f
.ends be_cdac
