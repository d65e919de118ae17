* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vdd - vref_drop}
rreference vref_source vref 1k

* CLOCK
* 20 MHz, 100 ps edges, first rising edge at 50 ns
vclock clk_source 0 pulse(0 {vdd} 49.95n 100p 100p 24.9n 50n)
rclock clk_source clk 1k

* HOST INPUTS
astimulus [h_sleep_n h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15 h_we h_re] tapram_stimulus
ahost [h_sleep_n h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15 h_we h_re] [s_sleep_n s_addr0 s_addr1 s_addr2 s_addr3 s_din0 s_din1 s_din2 s_din3 s_din4 s_din5 s_din6 s_din7 s_din8 s_din9 s_din10 s_din11 s_din12 s_din13 s_din14 s_din15 s_we s_re] tapram_host_driver
rsleep_n s_sleep_n sleep_n 1k
raddr0 s_addr0 addr0 1k
raddr1 s_addr1 addr1 1k
raddr2 s_addr2 addr2 1k
raddr3 s_addr3 addr3 1k
rdin0 s_din0 din0 1k
rdin1 s_din1 din1 1k
rdin2 s_din2 din2 1k
rdin3 s_din3 din3 1k
rdin4 s_din4 din4 1k
rdin5 s_din5 din5 1k
rdin6 s_din6 din6 1k
rdin7 s_din7 din7 1k
rdin8 s_din8 din8 1k
rdin9 s_din9 din9 1k
rdin10 s_din10 din10 1k
rdin11 s_din11 din11 1k
rdin12 s_din12 din12 1k
rdin13 s_din13 din13 1k
rdin14 s_din14 din14 1k
rdin15 s_din15 din15 1k
rwe s_we we 1k
rre s_re re 1k
.model tapram_host_driver dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* LOADS
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f
cready ready 0 20f
