tapram always-on edge at tt: WBL edge, word-line clamp, dout hold through isolation
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.include ../../spice/aon.spice
.temp 25

* WBL LOAD
* 16 write devices (gate at vss, 3 fF storage node) and 60 um of wire
.subckt wbl_load wbl vss
XMW0 wbl vss sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN0 sn0 vss 3f
XMW1 wbl vss sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN1 sn1 vss 3f
XMW2 wbl vss sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN2 sn2 vss 3f
XMW3 wbl vss sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN3 sn3 vss 3f
XMW4 wbl vss sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN4 sn4 vss 3f
XMW5 wbl vss sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN5 sn5 vss 3f
XMW6 wbl vss sn6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN6 sn6 vss 3f
XMW7 wbl vss sn7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN7 sn7 vss 3f
XMW8 wbl vss sn8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN8 sn8 vss 3f
XMW9 wbl vss sn9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN9 sn9 vss 3f
XMW10 wbl vss sn10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN10 sn10 vss 3f
XMW11 wbl vss sn11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN11 sn11 vss 3f
XMW12 wbl vss sn12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN12 sn12 vss 3f
XMW13 wbl vss sn13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN13 sn13 vss 3f
XMW14 wbl vss sn14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN14 sn14 vss 3f
XMW15 wbl vss sn15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSN15 sn15 vss 3f
CWIRE wbl vss 12f
.ends wbl_load

* SUPPLIES
VDD vpwr 0 {vdd}
VSS vss 0 0
* gated rail of the word-line driver, collapsing after iso rises
VRAIL vvdd 0 pwl(0 {vdd} 70n {vdd} 120n 0 280n 0 290n {vdd})

* INPUTS, through 1 kohm with 100 ps edges
VISO iso_src 0 pwl(0 0 60n 0 60.1n {vdd} 300n {vdd} 300.1n 0)
RISO iso_src iso 1k
VX0 x0_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
RX0 x0_src x0 1k
VQ0 q0_src 0 pwl(0 {vdd} 70n {vdd} 120n 0)
RQ0 q0_src q0 1k
VUR ur_src 0 pwl(0 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
RUR ur_src ur_en 1k
* word-line driver input: RWL0 high until 50 ns, then the input collapses with the rail
VWD wd_src 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 120n 0 280n 0 290n {vdd})
RWD wd_src wd 1k
XMDN rwl0 wd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP rwl0 wd vvdd vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CRWL0 rwl0 vss 80f

* DEVICE UNDER TEST
XAON vpwr vss iso x0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep
+ rwl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ q0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss ur_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon
XLwbl0 wbl0 vss wbl_load
XLwbl1 wbl1 vss wbl_load
XLwbl2 wbl2 vss wbl_load
XLwbl3 wbl3 vss wbl_load
XLwbl4 wbl4 vss wbl_load
XLwbl5 wbl5 vss wbl_load
XLwbl6 wbl6 vss wbl_load
XLwbl7 wbl7 vss wbl_load
XLwbl8 wbl8 vss wbl_load
XLwbl9 wbl9 vss wbl_load
XLwbl10 wbl10 vss wbl_load
XLwbl11 wbl11 vss wbl_load
XLwbl12 wbl12 vss wbl_load
XLwbl13 wbl13 vss wbl_load
XLwbl14 wbl14 vss wbl_load
XLwbl15 wbl15 vss wbl_load
XLwbl_rep wbl_rep vss wbl_load
CLdout0 dout0 vss 20f
CLdout1 dout1 vss 20f
CLdout2 dout2 vss 20f
CLdout3 dout3 vss 20f
CLdout4 dout4 vss 20f
CLdout5 dout5 vss 20f
CLdout6 dout6 vss 20f
CLdout7 dout7 vss 20f
CLdout8 dout8 vss 20f
CLdout9 dout9 vss 20f
CLdout10 dout10 vss 20f
CLdout11 dout11 vss 20f
CLdout12 dout12 vss 20f
CLdout13 dout13 vss 20f
CLdout14 dout14 vss 20f
CLdout15 dout15 vss 20f

.control
set num_threads=1
save v(vpwr) v(x0) v(wbl0) v(rwl0) v(dout0) v(dout1) v(iso) v(vvdd)
tran 10p 350n 0 200p
let vs = v(vpwr)[0]
let v10 = 0.1 * vs
let v50 = 0.5 * vs
let v90 = 0.9 * vs
meas tran wfall trig v(wbl0) val=$&v90 fall=1 targ v(wbl0) val=$&v10 fall=1
meas tran wrise trig v(wbl0) val=$&v10 rise=1 targ v(wbl0) val=$&v90 rise=1
meas tran wdelay trig v(x0) val=$&v50 rise=1 targ v(wbl0) val=$&v50 fall=1
meas tran rwl_sleep max v(rwl0) from=62n to=300n
meas tran wbl_sleep min v(wbl0) from=62n to=300n
meas tran dout_one min v(dout0) from=50n to=350n
meas tran dout_zero max v(dout1) from=50n to=350n
let t_wbl_fall_ns = wfall * 1e9
let t_wbl_rise_ns = wrise * 1e9
let t_wbl_delay_ns = wdelay * 1e9
let v_rwl_sleep_mv = rwl_sleep * 1e3
let v_wbl_sleep_drop_mv = (vs - wbl_sleep) * 1e3
let v_dout_one_min = dout_one
let v_dout_zero_max = dout_zero
echo "t_wbl_fall_ns = $&t_wbl_fall_ns"
echo "t_wbl_rise_ns = $&t_wbl_rise_ns"
echo "t_wbl_delay_ns = $&t_wbl_delay_ns"
echo "v_rwl_sleep_mv = $&v_rwl_sleep_mv"
echo "v_wbl_sleep_drop_mv = $&v_wbl_sleep_drop_mv"
echo "v_dout_one_min = $&v_dout_one_min"
echo "v_dout_zero_max = $&v_dout_zero_max"
.endc
.end
