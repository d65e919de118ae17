* Clock-to-Q of sky130_fd_sc_hd__dfxtp_1 into a light load, from the kit's Liberty
* (tt_025C_1v80 0.28 ns, ss_n40C_1v60 0.63 ns, ff_n40C_1v95 0.18 ns). The corner is told
* here by its supply alone, so the skewed corners at 1.62 V take the slow figure.

.model tapram_to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tapram_to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model tapram_clock_to_q d_buffer(rise_delay={(vdd < 1.7 ? 0.60 : vdd < 1.9 ? 0.28 : 0.18)*1n}
+ fall_delay={(vdd < 1.7 ? 0.60 : vdd < 1.9 ? 0.28 : 0.18)*1n} input_load=0)

.subckt tapram_macro clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ready pgood vdd vss

* SEQUENCER IN ICARUS
abridge_in [clk sleep_n addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 we re pgood] [d_clk d_sleep_n d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_we d_re d_pgood] tapram_to_digital
asequencer [d_clk d_sleep_n d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_we d_re d_pgood] [s_row3 s_row2 s_row1 s_row0 s_tog s_act s_wsel s_uread s_din_q15 s_din_q14 s_din_q13 s_din_q12 s_din_q11 s_din_q10 s_din_q9 s_din_q8 s_din_q7 s_din_q6 s_din_q5 s_din_q4 s_din_q3 s_din_q2 s_din_q1 s_din_q0 s_hdr_en s_iso s_ready] tapram_sequencer_rtl

* FLOP CLOCK-TO-Q
aq_row3 s_row3 q_row3 tapram_clock_to_q
aq_row2 s_row2 q_row2 tapram_clock_to_q
aq_row1 s_row1 q_row1 tapram_clock_to_q
aq_row0 s_row0 q_row0 tapram_clock_to_q
aq_tog s_tog q_tog tapram_clock_to_q
aq_act s_act q_act tapram_clock_to_q
aq_wsel s_wsel q_wsel tapram_clock_to_q
aq_uread s_uread q_uread tapram_clock_to_q
aq_din_q15 s_din_q15 q_din_q15 tapram_clock_to_q
aq_din_q14 s_din_q14 q_din_q14 tapram_clock_to_q
aq_din_q13 s_din_q13 q_din_q13 tapram_clock_to_q
aq_din_q12 s_din_q12 q_din_q12 tapram_clock_to_q
aq_din_q11 s_din_q11 q_din_q11 tapram_clock_to_q
aq_din_q10 s_din_q10 q_din_q10 tapram_clock_to_q
aq_din_q9 s_din_q9 q_din_q9 tapram_clock_to_q
aq_din_q8 s_din_q8 q_din_q8 tapram_clock_to_q
aq_din_q7 s_din_q7 q_din_q7 tapram_clock_to_q
aq_din_q6 s_din_q6 q_din_q6 tapram_clock_to_q
aq_din_q5 s_din_q5 q_din_q5 tapram_clock_to_q
aq_din_q4 s_din_q4 q_din_q4 tapram_clock_to_q
aq_din_q3 s_din_q3 q_din_q3 tapram_clock_to_q
aq_din_q2 s_din_q2 q_din_q2 tapram_clock_to_q
aq_din_q1 s_din_q1 q_din_q1 tapram_clock_to_q
aq_din_q0 s_din_q0 q_din_q0 tapram_clock_to_q
aq_hdr_en s_hdr_en q_hdr_en tapram_clock_to_q
aq_iso s_iso q_iso tapram_clock_to_q
aq_ready s_ready q_ready tapram_clock_to_q

* KIT OUTPUT BUFFERS
abridge_out [q_row3 q_row2 q_row1 q_row0 q_tog q_act q_wsel q_uread q_din_q15 q_din_q14 q_din_q13 q_din_q12 q_din_q11 q_din_q10 q_din_q9 q_din_q8 q_din_q7 q_din_q6 q_din_q5 q_din_q4 q_din_q3 q_din_q2 q_din_q1 q_din_q0 q_hdr_en q_iso q_ready] [b_row3 b_row2 b_row1 b_row0 b_tog b_act b_wsel b_uread b_din_q15 b_din_q14 b_din_q13 b_din_q12 b_din_q11 b_din_q10 b_din_q9 b_din_q8 b_din_q7 b_din_q6 b_din_q5 b_din_q4 b_din_q3 b_din_q2 b_din_q1 b_din_q0 b_hdr_en b_iso b_ready] tapram_to_analog
xbuf_row3 b_row3 vss vss vdd vdd row3 sky130_fd_sc_hd__buf_2
xbuf_row2 b_row2 vss vss vdd vdd row2 sky130_fd_sc_hd__buf_2
xbuf_row1 b_row1 vss vss vdd vdd row1 sky130_fd_sc_hd__buf_2
xbuf_row0 b_row0 vss vss vdd vdd row0 sky130_fd_sc_hd__buf_2
xbuf_tog b_tog vss vss vdd vdd tog sky130_fd_sc_hd__buf_2
xbuf_act b_act vss vss vdd vdd act sky130_fd_sc_hd__buf_2
xbuf_wsel b_wsel vss vss vdd vdd wsel sky130_fd_sc_hd__buf_2
xbuf_uread b_uread vss vss vdd vdd uread sky130_fd_sc_hd__buf_2
xbuf_din_q15 b_din_q15 vss vss vdd vdd din_q15 sky130_fd_sc_hd__buf_2
xbuf_din_q14 b_din_q14 vss vss vdd vdd din_q14 sky130_fd_sc_hd__buf_2
xbuf_din_q13 b_din_q13 vss vss vdd vdd din_q13 sky130_fd_sc_hd__buf_2
xbuf_din_q12 b_din_q12 vss vss vdd vdd din_q12 sky130_fd_sc_hd__buf_2
xbuf_din_q11 b_din_q11 vss vss vdd vdd din_q11 sky130_fd_sc_hd__buf_2
xbuf_din_q10 b_din_q10 vss vss vdd vdd din_q10 sky130_fd_sc_hd__buf_2
xbuf_din_q9 b_din_q9 vss vss vdd vdd din_q9 sky130_fd_sc_hd__buf_2
xbuf_din_q8 b_din_q8 vss vss vdd vdd din_q8 sky130_fd_sc_hd__buf_2
xbuf_din_q7 b_din_q7 vss vss vdd vdd din_q7 sky130_fd_sc_hd__buf_2
xbuf_din_q6 b_din_q6 vss vss vdd vdd din_q6 sky130_fd_sc_hd__buf_2
xbuf_din_q5 b_din_q5 vss vss vdd vdd din_q5 sky130_fd_sc_hd__buf_2
xbuf_din_q4 b_din_q4 vss vss vdd vdd din_q4 sky130_fd_sc_hd__buf_2
xbuf_din_q3 b_din_q3 vss vss vdd vdd din_q3 sky130_fd_sc_hd__buf_2
xbuf_din_q2 b_din_q2 vss vss vdd vdd din_q2 sky130_fd_sc_hd__buf_2
xbuf_din_q1 b_din_q1 vss vss vdd vdd din_q1 sky130_fd_sc_hd__buf_2
xbuf_din_q0 b_din_q0 vss vss vdd vdd din_q0 sky130_fd_sc_hd__buf_2
xbuf_hdr_en b_hdr_en vss vss vdd vdd hdr_en sky130_fd_sc_hd__buf_2
xbuf_iso b_iso vss vss vdd vdd iso sky130_fd_sc_hd__buf_2
xbuf_ready b_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

* MACRO
xcore clk row0 row1 row2 row3 tog act wsel uread din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 hdr_en iso vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pgood vdd vss tapram_core
.ends
