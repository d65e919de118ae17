* GATES
.subckt tapram_tim_inv a y vvdd vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Input a is the top of the NMOS stack (the faster input).
.subckt tapram_tim_nand2 a b y vvdd vdd vss wn=0.84 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tapram_tim_nand3 a b c y vvdd vdd vss wn=1.26 wp=0.84
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Input a is next to the output in the PMOS stack.
.subckt tapram_tim_nor2 a b y vvdd vdd vss wn=0.42 wp=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB mid b vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* y = !(a1 & b1 | a2 & b2)
.subckt tapram_tim_aoi22 a1 b1 a2 b2 y vvdd vdd vss wn=0.84 wp=1.68
XMNA1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNA2 y a2 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA1 y a1 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB1 y b1 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPA2 p1 a2 vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB2 p1 b2 vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tapram_tim_tg a b ng pg vdd vss
XMN a ng b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP a pg b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Delay stages of the write pulse. The long-L device sets the slow edge only, so
* the timer resets in a few hundred ps while clk is high.
.subckt tapram_tim_slow_fall a y vvdd vdd vss lslow=4
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lslow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt tapram_tim_slow_rise a y vvdd vdd vss lslow=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={lslow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Both devices long, so both edges are slow. In a pair every edge passes one long NMOS and
* one long PMOS, and the delay follows both devices over process and temperature.
.subckt tapram_tim_slow a y vvdd vdd vss lslown=1.8 lslowp=0.7
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lslown} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={lslowp} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt tapram_timing clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss

* CLOCK
XCI clk ck_b vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68
XCB ck_b ck vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68

* PRECHARGE
XPI clk pn vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84
XPB pn pre_b vvdd vdd vss tapram_tim_inv wn=1.5 wp=3  ; 17 precharge PMOS gates and 60 um of line

* SKEW GUARD
* dtog is delayed on both edges ahead of the latch. tog may then lead the row bits, and the
* core's clk may lag tog, by up to three times the skew the flow guarantees on those outputs.
XG1 dtog dg1 vvdd vdd vss tapram_tim_slow lslown=1.8 lslowp=0.7  ; with XG2 0.78 ns at ff_hot, 1.0 ns at tt, 1.6 ns at ss_cold
XG2 dg1 dg2 vvdd vdd vss tapram_tim_slow lslown=1.8 lslowp=0.7
XG3 dg2 dg3 vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84  ; square the slow edge
XG4 dg3 dlate vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84

* ADDRESS SETTLED
* dlate is held in a static latch that is open while clk is low. After the rising
* edge the latch holds the old value, so settled rises only when the dummy decode
* row has toggled dtog and the guard has passed it on.
XTI dlate lm ck_b ck vdd vss tapram_tim_tg
XLA lm lb vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84
XLB lb lt vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84
XTF lt lm ck ck_b vdd vss tapram_tim_tg
XDB dlate db vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84
XSX dlate lt db lb settled vvdd vdd vss tapram_tim_aoi22 wn=0.84 wp=1.68

* READ WORD-LINE ENABLE
XRA settled ck act ra vvdd vdd vss tapram_tim_nand3 wn=1.26 wp=0.84
XRB ra sa rb vvdd vdd vss tapram_tim_nor2 wn=0.42 wp=1.68
XRC rb rc vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68
XRD rc rwl_en vvdd vdd vss tapram_tim_inv wn=2 wp=4  ; 16 NAND2 inputs and 56 um of line

* REPLICA DETECTOR
* The pull-down stack opens once the strobe has fired, so the detector draws no
* current while rbl_rep rests near its threshold for the rest of the read phase.
XMDP det rbl_rep vvdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; DC trip 0.53 vvdd at tt, so it fires near 0.4 vvdd on the falling replica
XMDN det rbl_rep dm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS dm sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Extra replica bitline load, 11.4 fF on the replica bitline's 29.9 fF: the pair then strobes
* when a data 1 has fallen about 40 % further, which the 3-sigma spread of the cell's read
* current needs at ss_cold (design note "Strobe too early for a weak data 1").
XCREP rbl_rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5  ; 11.4 fF at tt

* STROBE
XS1 det ck sn vvdd vdd vss tapram_tim_nand2 wn=0.84 wp=0.84
XS2 sn sa vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68
XS3 sa sb vvdd vdd vss tapram_tim_inv wn=2.5 wp=5
XS4 sb sa_en vvdd vdd vss tapram_tim_inv wn=8 wp=16  ; 16 StrongARM clock inputs and the line, about 70 fF, under 100 ps edges

* DOUT LATCH ENABLE
XU1 sa uread un vvdd vdd vss tapram_tim_nand2 wn=0.42 wp=0.42
XU2 un ur_en vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68

* WRITE PHASE
* wphase closes about 1 ns after the write pulse, inside the precharge phase, so a
* write bitline that carried a 0 is back at vdd before the read phase opens. Held
* to the clock edge instead, it rose with precharge off and kicked its neighbour
* read bitline through 3.7 fF of drawn coupling, about 14 % of the swing.
XWD dend wdl vvdd vdd vss tapram_tim_slow_rise lslow=3.2  ; 1.0 ns at tt, 0.56 ns at ff_0c_1v98 (1.6 um gave 0.35 ns at tt): the WWL is below 0.2 V before the WBLs rise (DR2)
XWL wdl wlate vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84  ; one NAND3 input
XW1 ck_b act wlate wpn vvdd vdd vss tapram_tim_nand3 wn=1.26 wp=0.84
XW2 wpn wphase vvdd vdd vss tapram_tim_inv wn=2 wp=4  ; 16 pre-driver inputs and 56 um of line

* WRITE PULSE TIMER
XD1 ck_b d1 vvdd vdd vss tapram_tim_slow_fall lslow=3.2  ; tw 18 ns at ss_cold, 10 ns at ff_hot
XD2 d1 d2 vvdd vdd vss tapram_tim_slow_rise lslow=1.6
XD3 d2 d3 vvdd vdd vss tapram_tim_slow_fall lslow=3.2
XD4 d3 d4 vvdd vdd vss tapram_tim_slow_rise lslow=1.6
XD5 d4 d5 vvdd vdd vss tapram_tim_slow_fall lslow=3.2
XD6 d5 d6 vvdd vdd vss tapram_tim_slow_rise lslow=1.6
XD7 d6 d7 vvdd vdd vss tapram_tim_slow_fall lslow=3.2
XD8 d7 d8 vvdd vdd vss tapram_tim_slow_rise lslow=1.6
XD9 d8 d9 vvdd vdd vss tapram_tim_slow_fall lslow=3.2
XD10 d9 d10 vvdd vdd vss tapram_tim_slow_rise lslow=1.6
XDE d10 dend vvdd vdd vss tapram_tim_inv wn=0.42 wp=0.84

* WRITE WORD-LINE ENABLE
XE1 dend ck_b act en vvdd vdd vss tapram_tim_nand3 wn=1.26 wp=0.84
XE2 en wwl_en vvdd vdd vss tapram_tim_inv wn=2 wp=4  ; 16 NAND2 inputs and 56 um of line

* REPLICA WRITE DATA
* rep_x is high until d3 falls, the first three of ten stages, so each replica
* cell is written to 0 before the rest of the pulse writes its 1.
XX1 d3 ck_b act xn vvdd vdd vss tapram_tim_nand3 wn=1.26 wp=0.84
XX2 xn rep_x vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68
.ends tapram_timing
