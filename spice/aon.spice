.subckt tapram_aon vdd vss iso x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ x_rep wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ur_en dout0
+ dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15

* ISOLATION ENABLE
* 0.84/1.68: 17 NAND2 inputs and their wire, about 40 fF
XMI1 iso_b iso vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 iso_b iso vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WBL LAST STAGES
* WBL = NAND(iso_b, x), parked at vdd in sleep. About 20 fF of load (16 write drains
* and 60 um of wire). 0.84 um in the stack gives 0.17 ns fall and 0.30 ns rise at tt.
XMW0a wbl0 x0 wn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0b wn0 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0c wbl0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0d wbl0 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1a wbl1 x1 wn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1b wn1 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1c wbl1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1d wbl1 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2a wbl2 x2 wn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2b wn2 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2c wbl2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2d wbl2 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3a wbl3 x3 wn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3b wn3 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3c wbl3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3d wbl3 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4a wbl4 x4 wn4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4b wn4 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4c wbl4 x4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4d wbl4 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5a wbl5 x5 wn5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5b wn5 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5c wbl5 x5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5d wbl5 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6a wbl6 x6 wn6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6b wn6 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6c wbl6 x6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6d wbl6 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7a wbl7 x7 wn7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7b wn7 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7c wbl7 x7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7d wbl7 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8a wbl8 x8 wn8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8b wn8 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8c wbl8 x8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8d wbl8 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9a wbl9 x9 wn9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9b wn9 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9c wbl9 x9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9d wbl9 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10a wbl10 x10 wn10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10b wn10 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10c wbl10 x10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10d wbl10 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11a wbl11 x11 wn11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11b wn11 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11c wbl11 x11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11d wbl11 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12a wbl12 x12 wn12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12b wn12 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12c wbl12 x12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12d wbl12 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13a wbl13 x13 wn13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13b wn13 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13c wbl13 x13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13d wbl13 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14a wbl14 x14 wn14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14b wn14 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14c wbl14 x14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14d wbl14 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15a wbl15 x15 wn15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15b wn15 iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15c wbl15 x15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15d wbl15 iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW_repa wbl_rep x_rep wn_rep vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW_repb wn_rep iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW_repc wbl_rep x_rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW_repd wbl_rep iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WORD-LINE CLAMPS
* Minimum size: the drivers are idle low when iso rises, so the clamps only hold
* against junction leakage once vvdd has collapsed.
XMCrwl0 rwl0 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl1 rwl1 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl2 rwl2 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl3 rwl3 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl4 rwl4 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl5 rwl5 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl6 rwl6 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl7 rwl7 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl8 rwl8 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl9 rwl9 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl10 rwl10 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl11 rwl11 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl12 rwl12 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl13 rwl13 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl14 rwl14 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCrwl15 rwl15 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl0 wwl0 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl1 wwl1 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl2 wwl2 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl3 wwl3 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl4 wwl4 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl5 wwl5 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl6 wwl6 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl7 wwl7 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl8 wwl8 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl9 wwl9 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl10 wwl10 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl11 wwl11 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl12 wwl12 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl13 wwl13 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl14 wwl14 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCwwl15 wwl15 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ISOLATION CELLS
XISOU ur_en iso vss vss vdd vdd ur_en_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO0 q0 iso vss vss vdd vdd q_iso0 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO1 q1 iso vss vss vdd vdd q_iso1 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO2 q2 iso vss vss vdd vdd q_iso2 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO3 q3 iso vss vss vdd vdd q_iso3 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO4 q4 iso vss vss vdd vdd q_iso4 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO5 q5 iso vss vss vdd vdd q_iso5 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO6 q6 iso vss vss vdd vdd q_iso6 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO7 q7 iso vss vss vdd vdd q_iso7 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO8 q8 iso vss vss vdd vdd q_iso8 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO9 q9 iso vss vss vdd vdd q_iso9 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO10 q10 iso vss vss vdd vdd q_iso10 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO11 q11 iso vss vss vdd vdd q_iso11 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO12 q12 iso vss vss vdd vdd q_iso12 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO13 q13 iso vss vss vdd vdd q_iso13 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO14 q14 iso vss vss vdd vdd q_iso14 sky130_fd_sc_hd__lpflow_inputiso0p_1
XISO15 q15 iso vss vss vdd vdd q_iso15 sky130_fd_sc_hd__lpflow_inputiso0p_1

* DOUT LATCHES
XLAT0 q_iso0 ur_en_iso vss vss vdd vdd held0 sky130_fd_sc_hd__dlxtp_1
XLAT1 q_iso1 ur_en_iso vss vss vdd vdd held1 sky130_fd_sc_hd__dlxtp_1
XLAT2 q_iso2 ur_en_iso vss vss vdd vdd held2 sky130_fd_sc_hd__dlxtp_1
XLAT3 q_iso3 ur_en_iso vss vss vdd vdd held3 sky130_fd_sc_hd__dlxtp_1
XLAT4 q_iso4 ur_en_iso vss vss vdd vdd held4 sky130_fd_sc_hd__dlxtp_1
XLAT5 q_iso5 ur_en_iso vss vss vdd vdd held5 sky130_fd_sc_hd__dlxtp_1
XLAT6 q_iso6 ur_en_iso vss vss vdd vdd held6 sky130_fd_sc_hd__dlxtp_1
XLAT7 q_iso7 ur_en_iso vss vss vdd vdd held7 sky130_fd_sc_hd__dlxtp_1
XLAT8 q_iso8 ur_en_iso vss vss vdd vdd held8 sky130_fd_sc_hd__dlxtp_1
XLAT9 q_iso9 ur_en_iso vss vss vdd vdd held9 sky130_fd_sc_hd__dlxtp_1
XLAT10 q_iso10 ur_en_iso vss vss vdd vdd held10 sky130_fd_sc_hd__dlxtp_1
XLAT11 q_iso11 ur_en_iso vss vss vdd vdd held11 sky130_fd_sc_hd__dlxtp_1
XLAT12 q_iso12 ur_en_iso vss vss vdd vdd held12 sky130_fd_sc_hd__dlxtp_1
XLAT13 q_iso13 ur_en_iso vss vss vdd vdd held13 sky130_fd_sc_hd__dlxtp_1
XLAT14 q_iso14 ur_en_iso vss vss vdd vdd held14 sky130_fd_sc_hd__dlxtp_1
XLAT15 q_iso15 ur_en_iso vss vss vdd vdd held15 sky130_fd_sc_hd__dlxtp_1

* DOUT BUFFERS
XBUF0 held0 vss vss vdd vdd dout0 sky130_fd_sc_hd__buf_2
XBUF1 held1 vss vss vdd vdd dout1 sky130_fd_sc_hd__buf_2
XBUF2 held2 vss vss vdd vdd dout2 sky130_fd_sc_hd__buf_2
XBUF3 held3 vss vss vdd vdd dout3 sky130_fd_sc_hd__buf_2
XBUF4 held4 vss vss vdd vdd dout4 sky130_fd_sc_hd__buf_2
XBUF5 held5 vss vss vdd vdd dout5 sky130_fd_sc_hd__buf_2
XBUF6 held6 vss vss vdd vdd dout6 sky130_fd_sc_hd__buf_2
XBUF7 held7 vss vss vdd vdd dout7 sky130_fd_sc_hd__buf_2
XBUF8 held8 vss vss vdd vdd dout8 sky130_fd_sc_hd__buf_2
XBUF9 held9 vss vss vdd vdd dout9 sky130_fd_sc_hd__buf_2
XBUF10 held10 vss vss vdd vdd dout10 sky130_fd_sc_hd__buf_2
XBUF11 held11 vss vss vdd vdd dout11 sky130_fd_sc_hd__buf_2
XBUF12 held12 vss vss vdd vdd dout12 sky130_fd_sc_hd__buf_2
XBUF13 held13 vss vss vdd vdd dout13 sky130_fd_sc_hd__buf_2
XBUF14 held14 vss vss vdd vdd dout14 sky130_fd_sc_hd__buf_2
XBUF15 held15 vss vss vdd vdd dout15 sky130_fd_sc_hd__buf_2

.ends tapram_aon
