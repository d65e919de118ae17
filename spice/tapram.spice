.subckt tapram_core clk row0 row1 row2 row3 tog act wsel uread din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 hdr_en iso vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pgood vdd vss

* POWER
xheader hdr_en vvdd pgood vdd vss tapram_header

* ROW PATH
xdecoder row0 row1 row2 row3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* ARRAY
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array

* COLUMNS
xcolumn0 rbl0 vref sa_en wphase wsel din0 x0 q0 vvdd vdd vss tapram_column
xcolumn1 rbl1 vref sa_en wphase wsel din1 x1 q1 vvdd vdd vss tapram_column
xcolumn2 rbl2 vref sa_en wphase wsel din2 x2 q2 vvdd vdd vss tapram_column
xcolumn3 rbl3 vref sa_en wphase wsel din3 x3 q3 vvdd vdd vss tapram_column
xcolumn4 rbl4 vref sa_en wphase wsel din4 x4 q4 vvdd vdd vss tapram_column
xcolumn5 rbl5 vref sa_en wphase wsel din5 x5 q5 vvdd vdd vss tapram_column
xcolumn6 rbl6 vref sa_en wphase wsel din6 x6 q6 vvdd vdd vss tapram_column
xcolumn7 rbl7 vref sa_en wphase wsel din7 x7 q7 vvdd vdd vss tapram_column
xcolumn8 rbl8 vref sa_en wphase wsel din8 x8 q8 vvdd vdd vss tapram_column
xcolumn9 rbl9 vref sa_en wphase wsel din9 x9 q9 vvdd vdd vss tapram_column
xcolumn10 rbl10 vref sa_en wphase wsel din10 x10 q10 vvdd vdd vss tapram_column
xcolumn11 rbl11 vref sa_en wphase wsel din11 x11 q11 vvdd vdd vss tapram_column
xcolumn12 rbl12 vref sa_en wphase wsel din12 x12 q12 vvdd vdd vss tapram_column
xcolumn13 rbl13 vref sa_en wphase wsel din13 x13 q13 vvdd vdd vss tapram_column
xcolumn14 rbl14 vref sa_en wphase wsel din14 x14 q14 vvdd vdd vss tapram_column
xcolumn15 rbl15 vref sa_en wphase wsel din15 x15 q15 vvdd vdd vss tapram_column
xdecap vref vss tapram_vref_decap

* ALWAYS-ON EDGE
xedge vdd vss iso x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ur_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon
.ends
