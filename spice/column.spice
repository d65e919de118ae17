.subckt tapram_column rbl vref sa_en wphase wsel din x q vvdd vdd vss

* STRONGARM LATCH
* input pair 3 x 0.3 um: 6.7 mV sigma of its own, and a third of the bitline's load
XN1 d1 rbl tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 d2 vloc tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.5 um tail: the pair discharges d1 and d2 for about 0.4 ns at ss_cold while its source
* stays up, so the decision is made before the tail pulls the inputs down. A 2 um tail
* decided within the kick itself and lost 79 mV of a 0's signal.
XN0 tail sa_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 x 0.3 um NMOS pair: its threshold mismatch reaches the input almost undivided (0.8 mV
* a mV), so it is sized for 8.8 mV sigma against 29 mV for 1 x 0.15 um
XN3 o1 o2 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 o2 o1 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um PMOS pair: it only restores the winning side, and moves the decision by under 0.05 mV a mV
XP3 o1 o2 vvdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 o2 o1 vvdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLED REFERENCE
* vref is held on a local node while the strobe is high, so the tail's kickback moves both
* inputs instead of the floating bitline alone
XV vloc sa_en vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 x 2 um MIM, 8 fF: with the input gate the node has about 14 fF against the bitline's 18 fF,
* so the reference dips a little further under the kick and the decision sits about 15 mV above
* a 0's bitline at ss_cold. The 1, whose signal spreads with the cells' write levels, keeps
* about 95 mV more margin than the 0.
XCL vloc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* latch reset
* minimum PMOS: restore o1, o2, d1, d2 in the 25 ns low phase, little strobe load
XR1 o1 sa_en vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 o2 sa_en vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 d1 sa_en vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 d2 sa_en vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* o2 low sets q (rbl below vref), o1 low clears it
* minimum PMOS with 0.84 um NMOS stacks: the set side pulls the stack down against the 0.42 um keeper
XSP1 q o2 vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2 q qb vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 q o2 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN2 s1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP3 qb o1 vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4 qb q vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3 qb o1 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN4 s2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WRITE MUX
* minimum sizes: wdata has the whole clock-high phase to settle before wphase rises
XIP1 wsel_b wsel vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 wsel_b wsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wdata_b = !(wsel & din | wsel_b & q)
XMP1 m1 wsel vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 m1 din vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 wdata_b wsel_b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 wdata_b q m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 wdata_b wsel m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 m2 din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 wdata_b wsel_b m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 m3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WRITE PRE-DRIVER
* x = wphase & wdata_b
* 1.68 / 0.84 um output: drives one always-on NAND2 input and 4 fF of wire in well under 1 ns
XDP1 x_b wphase vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 x_b wdata_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN1 x_b wphase s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN2 s3 wdata_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDP3 x x_b vvdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDN3 x x_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LOCAL WIRES
* latch outputs and q run about 10 um inside the 3.5 um column pitch
CO1 o1 vss 2f
CO2 o2 vss 2f
CQ q vss 2f
CX x vss 4f
.ends tapram_column

.subckt tapram_vref_decap vref vss
* four 25 x 25 um MIM plates, about 5 pF, so 16 strobes move vref by under 10 mV
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends tapram_vref_decap
