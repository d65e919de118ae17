.include $ROOT/build/sequencer_gates.spice

* The synthesized sequencer runs beside the macro as a shadow of the one in Icarus. It sees the
* same inputs through bridges of its own and drives kit buffer inputs, so its supply current is
* its own. Joined to the macro's analog nodes, the two needed about 20 Newton iterations a time point.
.subckt tapram_sequencer_shadow clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re pgood vdd_sequencer vss
abridge_sense [clk sleep_n addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 we re pgood] [d_clk d_sleep_n d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_we d_re d_pgood] tapram_to_digital
abridge_drive [d_clk d_sleep_n d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_we d_re d_pgood] [a_clk a_sleep_n a_addr3 a_addr2 a_addr1 a_addr0 a_din15 a_din14 a_din13 a_din12 a_din11 a_din10 a_din9 a_din8 a_din7 a_din6 a_din5 a_din4 a_din3 a_din2 a_din1 a_din0 a_we a_re a_pgood] tapram_to_analog
xsequencer a_clk a_sleep_n a_addr3 a_addr2 a_addr1 a_addr0 a_din15 a_din14 a_din13 a_din12 a_din11 a_din10 a_din9 a_din8 a_din7 a_din6 a_din5 a_din4 a_din3 a_din2 a_din1 a_din0 a_we a_re a_pgood o_row3 o_row2 o_row1 o_row0 o_tog o_act o_wsel o_uread o_din_q15 o_din_q14 o_din_q13 o_din_q12 o_din_q11 o_din_q10 o_din_q9 o_din_q8 o_din_q7 o_din_q6 o_din_q5 o_din_q4 o_din_q3 o_din_q2 o_din_q1 o_din_q0 o_hdr_en o_iso o_ready vdd_sequencer vss tapram_sequencer_gates
c_row3 o_row3 vss 2f
c_row2 o_row2 vss 2f
c_row1 o_row1 vss 2f
c_row0 o_row0 vss 2f
c_tog o_tog vss 2f
c_act o_act vss 2f
c_wsel o_wsel vss 2f
c_uread o_uread vss 2f
c_din_q15 o_din_q15 vss 2f
c_din_q14 o_din_q14 vss 2f
c_din_q13 o_din_q13 vss 2f
c_din_q12 o_din_q12 vss 2f
c_din_q11 o_din_q11 vss 2f
c_din_q10 o_din_q10 vss 2f
c_din_q9 o_din_q9 vss 2f
c_din_q8 o_din_q8 vss 2f
c_din_q7 o_din_q7 vss 2f
c_din_q6 o_din_q6 vss 2f
c_din_q5 o_din_q5 vss 2f
c_din_q4 o_din_q4 vss 2f
c_din_q3 o_din_q3 vss 2f
c_din_q2 o_din_q2 vss 2f
c_din_q1 o_din_q1 vss 2f
c_din_q0 o_din_q0 vss 2f
c_hdr_en o_hdr_en vss 2f
c_iso o_iso vss 2f
c_ready o_ready vss 2f
.ends
