.include $ROOT/build/sequencer_gates.spice

.subckt tapram_macro clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ready vdd vdd_sequencer vss

* SEQUENCER AS KIT CELLS
xsequencer clk sleep_n addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 we re pgood q_row3 q_row2 q_row1 q_row0 q_tog q_act q_wsel q_uread q_din_q15 q_din_q14 q_din_q13 q_din_q12 q_din_q11 q_din_q10 q_din_q9 q_din_q8 q_din_q7 q_din_q6 q_din_q5 q_din_q4 q_din_q3 q_din_q2 q_din_q1 q_din_q0 q_hdr_en q_iso q_ready vdd_sequencer vss tapram_sequencer_gates

* KIT OUTPUT BUFFERS
xbuf_row3 q_row3 vss vss vdd vdd row3 sky130_fd_sc_hd__buf_2
xbuf_row2 q_row2 vss vss vdd vdd row2 sky130_fd_sc_hd__buf_2
xbuf_row1 q_row1 vss vss vdd vdd row1 sky130_fd_sc_hd__buf_2
xbuf_row0 q_row0 vss vss vdd vdd row0 sky130_fd_sc_hd__buf_2
xbuf_tog q_tog vss vss vdd vdd tog sky130_fd_sc_hd__buf_2
xbuf_act q_act vss vss vdd vdd act sky130_fd_sc_hd__buf_2
xbuf_wsel q_wsel vss vss vdd vdd wsel sky130_fd_sc_hd__buf_2
xbuf_uread q_uread vss vss vdd vdd uread sky130_fd_sc_hd__buf_2
xbuf_din_q15 q_din_q15 vss vss vdd vdd din_q15 sky130_fd_sc_hd__buf_2
xbuf_din_q14 q_din_q14 vss vss vdd vdd din_q14 sky130_fd_sc_hd__buf_2
xbuf_din_q13 q_din_q13 vss vss vdd vdd din_q13 sky130_fd_sc_hd__buf_2
xbuf_din_q12 q_din_q12 vss vss vdd vdd din_q12 sky130_fd_sc_hd__buf_2
xbuf_din_q11 q_din_q11 vss vss vdd vdd din_q11 sky130_fd_sc_hd__buf_2
xbuf_din_q10 q_din_q10 vss vss vdd vdd din_q10 sky130_fd_sc_hd__buf_2
xbuf_din_q9 q_din_q9 vss vss vdd vdd din_q9 sky130_fd_sc_hd__buf_2
xbuf_din_q8 q_din_q8 vss vss vdd vdd din_q8 sky130_fd_sc_hd__buf_2
xbuf_din_q7 q_din_q7 vss vss vdd vdd din_q7 sky130_fd_sc_hd__buf_2
xbuf_din_q6 q_din_q6 vss vss vdd vdd din_q6 sky130_fd_sc_hd__buf_2
xbuf_din_q5 q_din_q5 vss vss vdd vdd din_q5 sky130_fd_sc_hd__buf_2
xbuf_din_q4 q_din_q4 vss vss vdd vdd din_q4 sky130_fd_sc_hd__buf_2
xbuf_din_q3 q_din_q3 vss vss vdd vdd din_q3 sky130_fd_sc_hd__buf_2
xbuf_din_q2 q_din_q2 vss vss vdd vdd din_q2 sky130_fd_sc_hd__buf_2
xbuf_din_q1 q_din_q1 vss vss vdd vdd din_q1 sky130_fd_sc_hd__buf_2
xbuf_din_q0 q_din_q0 vss vss vdd vdd din_q0 sky130_fd_sc_hd__buf_2
xbuf_hdr_en q_hdr_en vss vss vdd vdd hdr_en sky130_fd_sc_hd__buf_2
xbuf_iso q_iso vss vss vdd vdd iso sky130_fd_sc_hd__buf_2
xbuf_ready q_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

* MACRO
xcore clk row0 row1 row2 row3 tog act wsel uread din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 hdr_en iso vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pgood vdd vss tapram_core
.ends
