.subckt tapram_cell wwl wbl rwl rbl vss
* L 0.5: 1.1 pA of channel leak into a stored 0 at ff_hot, a seventh of L 0.15, and still writes 0.84 V at ss_cold
XW wbl wwl sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* 0.5 um^2 gate holds SN: 3.2 fF with a written 1 at ss_cold
* The source butts on the cell's substrate tap. mid is one poly space long, and its area is split
* between the two devices.
XS mid sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
* width of the storage device, so the stack keeps one diffusion
XR rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.0882 pd=2.25 ps=1.05
.ends tapram_cell

.subckt tapram_replica wwl wbl rwl rbl vss
XWA wbl wwl sna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSA mida sna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
XWB wbl wwl snb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSB midb snb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
* mirrored pair: one shared drain on rbl, so each select device carries half of a data cell's drain
XRA rbl rwl mida vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XRB rbl rwl midb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
.ends tapram_replica

.subckt tapram_array rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss

* PRECHARGE
* 0.84 um: restores 30 fF from vss in under 1 ns at ss_cold, well inside the 25 ns low phase
XP0 rbl0 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP1 rbl1 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP2 rbl2 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP3 rbl3 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP4 rbl4 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP5 rbl5 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP6 rbl6 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP7 rbl7 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP8 rbl8 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP9 rbl9 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP10 rbl10 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP11 rbl11 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP12 rbl12 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP13 rbl13 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP14 rbl14 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP15 rbl15 pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XPREP rbl_rep pre_b vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2394 as=0.2394 pd=2.25 ps=2.25

* CELLS
XC0_0 wwl0 wbl0 rwl0 rbl0 vss tapram_cell
XC0_1 wwl0 wbl1 rwl0 rbl1 vss tapram_cell
XC0_2 wwl0 wbl2 rwl0 rbl2 vss tapram_cell
XC0_3 wwl0 wbl3 rwl0 rbl3 vss tapram_cell
XC0_4 wwl0 wbl4 rwl0 rbl4 vss tapram_cell
XC0_5 wwl0 wbl5 rwl0 rbl5 vss tapram_cell
XC0_6 wwl0 wbl6 rwl0 rbl6 vss tapram_cell
XC0_7 wwl0 wbl7 rwl0 rbl7 vss tapram_cell
XC0_8 wwl0 wbl8 rwl0 rbl8 vss tapram_cell
XC0_9 wwl0 wbl9 rwl0 rbl9 vss tapram_cell
XC0_10 wwl0 wbl10 rwl0 rbl10 vss tapram_cell
XC0_11 wwl0 wbl11 rwl0 rbl11 vss tapram_cell
XC0_12 wwl0 wbl12 rwl0 rbl12 vss tapram_cell
XC0_13 wwl0 wbl13 rwl0 rbl13 vss tapram_cell
XC0_14 wwl0 wbl14 rwl0 rbl14 vss tapram_cell
XC0_15 wwl0 wbl15 rwl0 rbl15 vss tapram_cell
XREP0 wwl0 wbl_rep rwl0 rbl_rep vss tapram_replica
XC1_0 wwl1 wbl0 rwl1 rbl0 vss tapram_cell
XC1_1 wwl1 wbl1 rwl1 rbl1 vss tapram_cell
XC1_2 wwl1 wbl2 rwl1 rbl2 vss tapram_cell
XC1_3 wwl1 wbl3 rwl1 rbl3 vss tapram_cell
XC1_4 wwl1 wbl4 rwl1 rbl4 vss tapram_cell
XC1_5 wwl1 wbl5 rwl1 rbl5 vss tapram_cell
XC1_6 wwl1 wbl6 rwl1 rbl6 vss tapram_cell
XC1_7 wwl1 wbl7 rwl1 rbl7 vss tapram_cell
XC1_8 wwl1 wbl8 rwl1 rbl8 vss tapram_cell
XC1_9 wwl1 wbl9 rwl1 rbl9 vss tapram_cell
XC1_10 wwl1 wbl10 rwl1 rbl10 vss tapram_cell
XC1_11 wwl1 wbl11 rwl1 rbl11 vss tapram_cell
XC1_12 wwl1 wbl12 rwl1 rbl12 vss tapram_cell
XC1_13 wwl1 wbl13 rwl1 rbl13 vss tapram_cell
XC1_14 wwl1 wbl14 rwl1 rbl14 vss tapram_cell
XC1_15 wwl1 wbl15 rwl1 rbl15 vss tapram_cell
XREP1 wwl1 wbl_rep rwl1 rbl_rep vss tapram_replica
XC2_0 wwl2 wbl0 rwl2 rbl0 vss tapram_cell
XC2_1 wwl2 wbl1 rwl2 rbl1 vss tapram_cell
XC2_2 wwl2 wbl2 rwl2 rbl2 vss tapram_cell
XC2_3 wwl2 wbl3 rwl2 rbl3 vss tapram_cell
XC2_4 wwl2 wbl4 rwl2 rbl4 vss tapram_cell
XC2_5 wwl2 wbl5 rwl2 rbl5 vss tapram_cell
XC2_6 wwl2 wbl6 rwl2 rbl6 vss tapram_cell
XC2_7 wwl2 wbl7 rwl2 rbl7 vss tapram_cell
XC2_8 wwl2 wbl8 rwl2 rbl8 vss tapram_cell
XC2_9 wwl2 wbl9 rwl2 rbl9 vss tapram_cell
XC2_10 wwl2 wbl10 rwl2 rbl10 vss tapram_cell
XC2_11 wwl2 wbl11 rwl2 rbl11 vss tapram_cell
XC2_12 wwl2 wbl12 rwl2 rbl12 vss tapram_cell
XC2_13 wwl2 wbl13 rwl2 rbl13 vss tapram_cell
XC2_14 wwl2 wbl14 rwl2 rbl14 vss tapram_cell
XC2_15 wwl2 wbl15 rwl2 rbl15 vss tapram_cell
XREP2 wwl2 wbl_rep rwl2 rbl_rep vss tapram_replica
XC3_0 wwl3 wbl0 rwl3 rbl0 vss tapram_cell
XC3_1 wwl3 wbl1 rwl3 rbl1 vss tapram_cell
XC3_2 wwl3 wbl2 rwl3 rbl2 vss tapram_cell
XC3_3 wwl3 wbl3 rwl3 rbl3 vss tapram_cell
XC3_4 wwl3 wbl4 rwl3 rbl4 vss tapram_cell
XC3_5 wwl3 wbl5 rwl3 rbl5 vss tapram_cell
XC3_6 wwl3 wbl6 rwl3 rbl6 vss tapram_cell
XC3_7 wwl3 wbl7 rwl3 rbl7 vss tapram_cell
XC3_8 wwl3 wbl8 rwl3 rbl8 vss tapram_cell
XC3_9 wwl3 wbl9 rwl3 rbl9 vss tapram_cell
XC3_10 wwl3 wbl10 rwl3 rbl10 vss tapram_cell
XC3_11 wwl3 wbl11 rwl3 rbl11 vss tapram_cell
XC3_12 wwl3 wbl12 rwl3 rbl12 vss tapram_cell
XC3_13 wwl3 wbl13 rwl3 rbl13 vss tapram_cell
XC3_14 wwl3 wbl14 rwl3 rbl14 vss tapram_cell
XC3_15 wwl3 wbl15 rwl3 rbl15 vss tapram_cell
XREP3 wwl3 wbl_rep rwl3 rbl_rep vss tapram_replica
XC4_0 wwl4 wbl0 rwl4 rbl0 vss tapram_cell
XC4_1 wwl4 wbl1 rwl4 rbl1 vss tapram_cell
XC4_2 wwl4 wbl2 rwl4 rbl2 vss tapram_cell
XC4_3 wwl4 wbl3 rwl4 rbl3 vss tapram_cell
XC4_4 wwl4 wbl4 rwl4 rbl4 vss tapram_cell
XC4_5 wwl4 wbl5 rwl4 rbl5 vss tapram_cell
XC4_6 wwl4 wbl6 rwl4 rbl6 vss tapram_cell
XC4_7 wwl4 wbl7 rwl4 rbl7 vss tapram_cell
XC4_8 wwl4 wbl8 rwl4 rbl8 vss tapram_cell
XC4_9 wwl4 wbl9 rwl4 rbl9 vss tapram_cell
XC4_10 wwl4 wbl10 rwl4 rbl10 vss tapram_cell
XC4_11 wwl4 wbl11 rwl4 rbl11 vss tapram_cell
XC4_12 wwl4 wbl12 rwl4 rbl12 vss tapram_cell
XC4_13 wwl4 wbl13 rwl4 rbl13 vss tapram_cell
XC4_14 wwl4 wbl14 rwl4 rbl14 vss tapram_cell
XC4_15 wwl4 wbl15 rwl4 rbl15 vss tapram_cell
XREP4 wwl4 wbl_rep rwl4 rbl_rep vss tapram_replica
XC5_0 wwl5 wbl0 rwl5 rbl0 vss tapram_cell
XC5_1 wwl5 wbl1 rwl5 rbl1 vss tapram_cell
XC5_2 wwl5 wbl2 rwl5 rbl2 vss tapram_cell
XC5_3 wwl5 wbl3 rwl5 rbl3 vss tapram_cell
XC5_4 wwl5 wbl4 rwl5 rbl4 vss tapram_cell
XC5_5 wwl5 wbl5 rwl5 rbl5 vss tapram_cell
XC5_6 wwl5 wbl6 rwl5 rbl6 vss tapram_cell
XC5_7 wwl5 wbl7 rwl5 rbl7 vss tapram_cell
XC5_8 wwl5 wbl8 rwl5 rbl8 vss tapram_cell
XC5_9 wwl5 wbl9 rwl5 rbl9 vss tapram_cell
XC5_10 wwl5 wbl10 rwl5 rbl10 vss tapram_cell
XC5_11 wwl5 wbl11 rwl5 rbl11 vss tapram_cell
XC5_12 wwl5 wbl12 rwl5 rbl12 vss tapram_cell
XC5_13 wwl5 wbl13 rwl5 rbl13 vss tapram_cell
XC5_14 wwl5 wbl14 rwl5 rbl14 vss tapram_cell
XC5_15 wwl5 wbl15 rwl5 rbl15 vss tapram_cell
XREP5 wwl5 wbl_rep rwl5 rbl_rep vss tapram_replica
XC6_0 wwl6 wbl0 rwl6 rbl0 vss tapram_cell
XC6_1 wwl6 wbl1 rwl6 rbl1 vss tapram_cell
XC6_2 wwl6 wbl2 rwl6 rbl2 vss tapram_cell
XC6_3 wwl6 wbl3 rwl6 rbl3 vss tapram_cell
XC6_4 wwl6 wbl4 rwl6 rbl4 vss tapram_cell
XC6_5 wwl6 wbl5 rwl6 rbl5 vss tapram_cell
XC6_6 wwl6 wbl6 rwl6 rbl6 vss tapram_cell
XC6_7 wwl6 wbl7 rwl6 rbl7 vss tapram_cell
XC6_8 wwl6 wbl8 rwl6 rbl8 vss tapram_cell
XC6_9 wwl6 wbl9 rwl6 rbl9 vss tapram_cell
XC6_10 wwl6 wbl10 rwl6 rbl10 vss tapram_cell
XC6_11 wwl6 wbl11 rwl6 rbl11 vss tapram_cell
XC6_12 wwl6 wbl12 rwl6 rbl12 vss tapram_cell
XC6_13 wwl6 wbl13 rwl6 rbl13 vss tapram_cell
XC6_14 wwl6 wbl14 rwl6 rbl14 vss tapram_cell
XC6_15 wwl6 wbl15 rwl6 rbl15 vss tapram_cell
XREP6 wwl6 wbl_rep rwl6 rbl_rep vss tapram_replica
XC7_0 wwl7 wbl0 rwl7 rbl0 vss tapram_cell
XC7_1 wwl7 wbl1 rwl7 rbl1 vss tapram_cell
XC7_2 wwl7 wbl2 rwl7 rbl2 vss tapram_cell
XC7_3 wwl7 wbl3 rwl7 rbl3 vss tapram_cell
XC7_4 wwl7 wbl4 rwl7 rbl4 vss tapram_cell
XC7_5 wwl7 wbl5 rwl7 rbl5 vss tapram_cell
XC7_6 wwl7 wbl6 rwl7 rbl6 vss tapram_cell
XC7_7 wwl7 wbl7 rwl7 rbl7 vss tapram_cell
XC7_8 wwl7 wbl8 rwl7 rbl8 vss tapram_cell
XC7_9 wwl7 wbl9 rwl7 rbl9 vss tapram_cell
XC7_10 wwl7 wbl10 rwl7 rbl10 vss tapram_cell
XC7_11 wwl7 wbl11 rwl7 rbl11 vss tapram_cell
XC7_12 wwl7 wbl12 rwl7 rbl12 vss tapram_cell
XC7_13 wwl7 wbl13 rwl7 rbl13 vss tapram_cell
XC7_14 wwl7 wbl14 rwl7 rbl14 vss tapram_cell
XC7_15 wwl7 wbl15 rwl7 rbl15 vss tapram_cell
XREP7 wwl7 wbl_rep rwl7 rbl_rep vss tapram_replica
XC8_0 wwl8 wbl0 rwl8 rbl0 vss tapram_cell
XC8_1 wwl8 wbl1 rwl8 rbl1 vss tapram_cell
XC8_2 wwl8 wbl2 rwl8 rbl2 vss tapram_cell
XC8_3 wwl8 wbl3 rwl8 rbl3 vss tapram_cell
XC8_4 wwl8 wbl4 rwl8 rbl4 vss tapram_cell
XC8_5 wwl8 wbl5 rwl8 rbl5 vss tapram_cell
XC8_6 wwl8 wbl6 rwl8 rbl6 vss tapram_cell
XC8_7 wwl8 wbl7 rwl8 rbl7 vss tapram_cell
XC8_8 wwl8 wbl8 rwl8 rbl8 vss tapram_cell
XC8_9 wwl8 wbl9 rwl8 rbl9 vss tapram_cell
XC8_10 wwl8 wbl10 rwl8 rbl10 vss tapram_cell
XC8_11 wwl8 wbl11 rwl8 rbl11 vss tapram_cell
XC8_12 wwl8 wbl12 rwl8 rbl12 vss tapram_cell
XC8_13 wwl8 wbl13 rwl8 rbl13 vss tapram_cell
XC8_14 wwl8 wbl14 rwl8 rbl14 vss tapram_cell
XC8_15 wwl8 wbl15 rwl8 rbl15 vss tapram_cell
XREP8 wwl8 wbl_rep rwl8 rbl_rep vss tapram_replica
XC9_0 wwl9 wbl0 rwl9 rbl0 vss tapram_cell
XC9_1 wwl9 wbl1 rwl9 rbl1 vss tapram_cell
XC9_2 wwl9 wbl2 rwl9 rbl2 vss tapram_cell
XC9_3 wwl9 wbl3 rwl9 rbl3 vss tapram_cell
XC9_4 wwl9 wbl4 rwl9 rbl4 vss tapram_cell
XC9_5 wwl9 wbl5 rwl9 rbl5 vss tapram_cell
XC9_6 wwl9 wbl6 rwl9 rbl6 vss tapram_cell
XC9_7 wwl9 wbl7 rwl9 rbl7 vss tapram_cell
XC9_8 wwl9 wbl8 rwl9 rbl8 vss tapram_cell
XC9_9 wwl9 wbl9 rwl9 rbl9 vss tapram_cell
XC9_10 wwl9 wbl10 rwl9 rbl10 vss tapram_cell
XC9_11 wwl9 wbl11 rwl9 rbl11 vss tapram_cell
XC9_12 wwl9 wbl12 rwl9 rbl12 vss tapram_cell
XC9_13 wwl9 wbl13 rwl9 rbl13 vss tapram_cell
XC9_14 wwl9 wbl14 rwl9 rbl14 vss tapram_cell
XC9_15 wwl9 wbl15 rwl9 rbl15 vss tapram_cell
XREP9 wwl9 wbl_rep rwl9 rbl_rep vss tapram_replica
XC10_0 wwl10 wbl0 rwl10 rbl0 vss tapram_cell
XC10_1 wwl10 wbl1 rwl10 rbl1 vss tapram_cell
XC10_2 wwl10 wbl2 rwl10 rbl2 vss tapram_cell
XC10_3 wwl10 wbl3 rwl10 rbl3 vss tapram_cell
XC10_4 wwl10 wbl4 rwl10 rbl4 vss tapram_cell
XC10_5 wwl10 wbl5 rwl10 rbl5 vss tapram_cell
XC10_6 wwl10 wbl6 rwl10 rbl6 vss tapram_cell
XC10_7 wwl10 wbl7 rwl10 rbl7 vss tapram_cell
XC10_8 wwl10 wbl8 rwl10 rbl8 vss tapram_cell
XC10_9 wwl10 wbl9 rwl10 rbl9 vss tapram_cell
XC10_10 wwl10 wbl10 rwl10 rbl10 vss tapram_cell
XC10_11 wwl10 wbl11 rwl10 rbl11 vss tapram_cell
XC10_12 wwl10 wbl12 rwl10 rbl12 vss tapram_cell
XC10_13 wwl10 wbl13 rwl10 rbl13 vss tapram_cell
XC10_14 wwl10 wbl14 rwl10 rbl14 vss tapram_cell
XC10_15 wwl10 wbl15 rwl10 rbl15 vss tapram_cell
XREP10 wwl10 wbl_rep rwl10 rbl_rep vss tapram_replica
XC11_0 wwl11 wbl0 rwl11 rbl0 vss tapram_cell
XC11_1 wwl11 wbl1 rwl11 rbl1 vss tapram_cell
XC11_2 wwl11 wbl2 rwl11 rbl2 vss tapram_cell
XC11_3 wwl11 wbl3 rwl11 rbl3 vss tapram_cell
XC11_4 wwl11 wbl4 rwl11 rbl4 vss tapram_cell
XC11_5 wwl11 wbl5 rwl11 rbl5 vss tapram_cell
XC11_6 wwl11 wbl6 rwl11 rbl6 vss tapram_cell
XC11_7 wwl11 wbl7 rwl11 rbl7 vss tapram_cell
XC11_8 wwl11 wbl8 rwl11 rbl8 vss tapram_cell
XC11_9 wwl11 wbl9 rwl11 rbl9 vss tapram_cell
XC11_10 wwl11 wbl10 rwl11 rbl10 vss tapram_cell
XC11_11 wwl11 wbl11 rwl11 rbl11 vss tapram_cell
XC11_12 wwl11 wbl12 rwl11 rbl12 vss tapram_cell
XC11_13 wwl11 wbl13 rwl11 rbl13 vss tapram_cell
XC11_14 wwl11 wbl14 rwl11 rbl14 vss tapram_cell
XC11_15 wwl11 wbl15 rwl11 rbl15 vss tapram_cell
XREP11 wwl11 wbl_rep rwl11 rbl_rep vss tapram_replica
XC12_0 wwl12 wbl0 rwl12 rbl0 vss tapram_cell
XC12_1 wwl12 wbl1 rwl12 rbl1 vss tapram_cell
XC12_2 wwl12 wbl2 rwl12 rbl2 vss tapram_cell
XC12_3 wwl12 wbl3 rwl12 rbl3 vss tapram_cell
XC12_4 wwl12 wbl4 rwl12 rbl4 vss tapram_cell
XC12_5 wwl12 wbl5 rwl12 rbl5 vss tapram_cell
XC12_6 wwl12 wbl6 rwl12 rbl6 vss tapram_cell
XC12_7 wwl12 wbl7 rwl12 rbl7 vss tapram_cell
XC12_8 wwl12 wbl8 rwl12 rbl8 vss tapram_cell
XC12_9 wwl12 wbl9 rwl12 rbl9 vss tapram_cell
XC12_10 wwl12 wbl10 rwl12 rbl10 vss tapram_cell
XC12_11 wwl12 wbl11 rwl12 rbl11 vss tapram_cell
XC12_12 wwl12 wbl12 rwl12 rbl12 vss tapram_cell
XC12_13 wwl12 wbl13 rwl12 rbl13 vss tapram_cell
XC12_14 wwl12 wbl14 rwl12 rbl14 vss tapram_cell
XC12_15 wwl12 wbl15 rwl12 rbl15 vss tapram_cell
XREP12 wwl12 wbl_rep rwl12 rbl_rep vss tapram_replica
XC13_0 wwl13 wbl0 rwl13 rbl0 vss tapram_cell
XC13_1 wwl13 wbl1 rwl13 rbl1 vss tapram_cell
XC13_2 wwl13 wbl2 rwl13 rbl2 vss tapram_cell
XC13_3 wwl13 wbl3 rwl13 rbl3 vss tapram_cell
XC13_4 wwl13 wbl4 rwl13 rbl4 vss tapram_cell
XC13_5 wwl13 wbl5 rwl13 rbl5 vss tapram_cell
XC13_6 wwl13 wbl6 rwl13 rbl6 vss tapram_cell
XC13_7 wwl13 wbl7 rwl13 rbl7 vss tapram_cell
XC13_8 wwl13 wbl8 rwl13 rbl8 vss tapram_cell
XC13_9 wwl13 wbl9 rwl13 rbl9 vss tapram_cell
XC13_10 wwl13 wbl10 rwl13 rbl10 vss tapram_cell
XC13_11 wwl13 wbl11 rwl13 rbl11 vss tapram_cell
XC13_12 wwl13 wbl12 rwl13 rbl12 vss tapram_cell
XC13_13 wwl13 wbl13 rwl13 rbl13 vss tapram_cell
XC13_14 wwl13 wbl14 rwl13 rbl14 vss tapram_cell
XC13_15 wwl13 wbl15 rwl13 rbl15 vss tapram_cell
XREP13 wwl13 wbl_rep rwl13 rbl_rep vss tapram_replica
XC14_0 wwl14 wbl0 rwl14 rbl0 vss tapram_cell
XC14_1 wwl14 wbl1 rwl14 rbl1 vss tapram_cell
XC14_2 wwl14 wbl2 rwl14 rbl2 vss tapram_cell
XC14_3 wwl14 wbl3 rwl14 rbl3 vss tapram_cell
XC14_4 wwl14 wbl4 rwl14 rbl4 vss tapram_cell
XC14_5 wwl14 wbl5 rwl14 rbl5 vss tapram_cell
XC14_6 wwl14 wbl6 rwl14 rbl6 vss tapram_cell
XC14_7 wwl14 wbl7 rwl14 rbl7 vss tapram_cell
XC14_8 wwl14 wbl8 rwl14 rbl8 vss tapram_cell
XC14_9 wwl14 wbl9 rwl14 rbl9 vss tapram_cell
XC14_10 wwl14 wbl10 rwl14 rbl10 vss tapram_cell
XC14_11 wwl14 wbl11 rwl14 rbl11 vss tapram_cell
XC14_12 wwl14 wbl12 rwl14 rbl12 vss tapram_cell
XC14_13 wwl14 wbl13 rwl14 rbl13 vss tapram_cell
XC14_14 wwl14 wbl14 rwl14 rbl14 vss tapram_cell
XC14_15 wwl14 wbl15 rwl14 rbl15 vss tapram_cell
XREP14 wwl14 wbl_rep rwl14 rbl_rep vss tapram_replica
XC15_0 wwl15 wbl0 rwl15 rbl0 vss tapram_cell
XC15_1 wwl15 wbl1 rwl15 rbl1 vss tapram_cell
XC15_2 wwl15 wbl2 rwl15 rbl2 vss tapram_cell
XC15_3 wwl15 wbl3 rwl15 rbl3 vss tapram_cell
XC15_4 wwl15 wbl4 rwl15 rbl4 vss tapram_cell
XC15_5 wwl15 wbl5 rwl15 rbl5 vss tapram_cell
XC15_6 wwl15 wbl6 rwl15 rbl6 vss tapram_cell
XC15_7 wwl15 wbl7 rwl15 rbl7 vss tapram_cell
XC15_8 wwl15 wbl8 rwl15 rbl8 vss tapram_cell
XC15_9 wwl15 wbl9 rwl15 rbl9 vss tapram_cell
XC15_10 wwl15 wbl10 rwl15 rbl10 vss tapram_cell
XC15_11 wwl15 wbl11 rwl15 rbl11 vss tapram_cell
XC15_12 wwl15 wbl12 rwl15 rbl12 vss tapram_cell
XC15_13 wwl15 wbl13 rwl15 rbl13 vss tapram_cell
XC15_14 wwl15 wbl14 rwl15 rbl14 vss tapram_cell
XC15_15 wwl15 wbl15 rwl15 rbl15 vss tapram_cell
XREP15 wwl15 wbl_rep rwl15 rbl_rep vss tapram_replica

* DUMMY ROWS
* Edge rows on the bitlines with their word lines at vss, so each bitline carries two more
* drains, and the replica bitline two more shared ones.
XBOT0 vss wbl0 vss rbl0 vss tapram_cell
XBOT1 vss wbl1 vss rbl1 vss tapram_cell
XBOT2 vss wbl2 vss rbl2 vss tapram_cell
XBOT3 vss wbl3 vss rbl3 vss tapram_cell
XBOT4 vss wbl4 vss rbl4 vss tapram_cell
XBOT5 vss wbl5 vss rbl5 vss tapram_cell
XBOT6 vss wbl6 vss rbl6 vss tapram_cell
XBOT7 vss wbl7 vss rbl7 vss tapram_cell
XBOT8 vss wbl8 vss rbl8 vss tapram_cell
XBOT9 vss wbl9 vss rbl9 vss tapram_cell
XBOT10 vss wbl10 vss rbl10 vss tapram_cell
XBOT11 vss wbl11 vss rbl11 vss tapram_cell
XBOT12 vss wbl12 vss rbl12 vss tapram_cell
XBOT13 vss wbl13 vss rbl13 vss tapram_cell
XBOT14 vss wbl14 vss rbl14 vss tapram_cell
XBOT15 vss wbl15 vss rbl15 vss tapram_cell
XBOTREP vss wbl_rep vss rbl_rep vss tapram_replica
XTOP0 vss wbl0 vss rbl0 vss tapram_cell
XTOP1 vss wbl1 vss rbl1 vss tapram_cell
XTOP2 vss wbl2 vss rbl2 vss tapram_cell
XTOP3 vss wbl3 vss rbl3 vss tapram_cell
XTOP4 vss wbl4 vss rbl4 vss tapram_cell
XTOP5 vss wbl5 vss rbl5 vss tapram_cell
XTOP6 vss wbl6 vss rbl6 vss tapram_cell
XTOP7 vss wbl7 vss rbl7 vss tapram_cell
XTOP8 vss wbl8 vss rbl8 vss tapram_cell
XTOP9 vss wbl9 vss rbl9 vss tapram_cell
XTOP10 vss wbl10 vss rbl10 vss tapram_cell
XTOP11 vss wbl11 vss rbl11 vss tapram_cell
XTOP12 vss wbl12 vss rbl12 vss tapram_cell
XTOP13 vss wbl13 vss rbl13 vss tapram_cell
XTOP14 vss wbl14 vss rbl14 vss tapram_cell
XTOP15 vss wbl15 vss rbl15 vss tapram_cell
XTOPREP vss wbl_rep vss rbl_rep vss tapram_replica

* DUMMY COLUMNS
* Edge columns on the word lines with their bitlines at vss, one beside column 0 and one
* outside the replica pair.
XLEFT0 wwl0 vss rwl0 vss vss tapram_cell
XLEFT1 wwl1 vss rwl1 vss vss tapram_cell
XLEFT2 wwl2 vss rwl2 vss vss tapram_cell
XLEFT3 wwl3 vss rwl3 vss vss tapram_cell
XLEFT4 wwl4 vss rwl4 vss vss tapram_cell
XLEFT5 wwl5 vss rwl5 vss vss tapram_cell
XLEFT6 wwl6 vss rwl6 vss vss tapram_cell
XLEFT7 wwl7 vss rwl7 vss vss tapram_cell
XLEFT8 wwl8 vss rwl8 vss vss tapram_cell
XLEFT9 wwl9 vss rwl9 vss vss tapram_cell
XLEFT10 wwl10 vss rwl10 vss vss tapram_cell
XLEFT11 wwl11 vss rwl11 vss vss tapram_cell
XLEFT12 wwl12 vss rwl12 vss vss tapram_cell
XLEFT13 wwl13 vss rwl13 vss vss tapram_cell
XLEFT14 wwl14 vss rwl14 vss vss tapram_cell
XLEFT15 wwl15 vss rwl15 vss vss tapram_cell
XLEFTBOT vss vss vss vss vss tapram_cell
XLEFTTOP vss vss vss vss vss tapram_cell
XRIGHT0 wwl0 vss rwl0 vss vss tapram_cell
XRIGHT1 wwl1 vss rwl1 vss vss tapram_cell
XRIGHT2 wwl2 vss rwl2 vss vss tapram_cell
XRIGHT3 wwl3 vss rwl3 vss vss tapram_cell
XRIGHT4 wwl4 vss rwl4 vss vss tapram_cell
XRIGHT5 wwl5 vss rwl5 vss vss tapram_cell
XRIGHT6 wwl6 vss rwl6 vss vss tapram_cell
XRIGHT7 wwl7 vss rwl7 vss vss tapram_cell
XRIGHT8 wwl8 vss rwl8 vss vss tapram_cell
XRIGHT9 wwl9 vss rwl9 vss vss tapram_cell
XRIGHT10 wwl10 vss rwl10 vss vss tapram_cell
XRIGHT11 wwl11 vss rwl11 vss vss tapram_cell
XRIGHT12 wwl12 vss rwl12 vss vss tapram_cell
XRIGHT13 wwl13 vss rwl13 vss vss tapram_cell
XRIGHT14 wwl14 vss rwl14 vss vss tapram_cell
XRIGHT15 wwl15 vss rwl15 vss vss tapram_cell
XRIGHTBOT vss vss vss vss vss tapram_cell
XRIGHTTOP vss vss vss vss vss tapram_cell
.ends tapram_array
