* GATES
.subckt tapram_wl_inv a y vvdd vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Input a is the top of the NMOS stack (the faster input).
.subckt tapram_wl_nand2 a b y vvdd vdd vss wn=0.84 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tapram_wl_driver dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss
* The enables sit on the top input, because they arrive after dec has settled.

* ROW 0
XRN0 rwl_en dec0 rn0 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84  ; 2x min stack
XRI0 rn0 rwl0 vvdd vdd vss tapram_wl_inv wn=1 wp=2  ; 20 read gates (data, replica pair, dummy columns) and 44 um of line, 0.29 ns rise at ss_cold (extracted core)
XWN0 wwl_en dec0 wwn0 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI0 wwn0 wwl0 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5  ; 20 write gates and 44 um of line, 0.22 ns rise at ss_cold (extracted core), PMOS 2.5x for the rising edge

* ROW 1
XRN1 rwl_en dec1 rn1 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI1 rn1 rwl1 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN1 wwl_en dec1 wwn1 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI1 wwn1 wwl1 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 2
XRN2 rwl_en dec2 rn2 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI2 rn2 rwl2 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN2 wwl_en dec2 wwn2 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI2 wwn2 wwl2 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 3
XRN3 rwl_en dec3 rn3 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI3 rn3 rwl3 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN3 wwl_en dec3 wwn3 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI3 wwn3 wwl3 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 4
XRN4 rwl_en dec4 rn4 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI4 rn4 rwl4 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN4 wwl_en dec4 wwn4 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI4 wwn4 wwl4 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 5
XRN5 rwl_en dec5 rn5 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI5 rn5 rwl5 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN5 wwl_en dec5 wwn5 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI5 wwn5 wwl5 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 6
XRN6 rwl_en dec6 rn6 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI6 rn6 rwl6 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN6 wwl_en dec6 wwn6 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI6 wwn6 wwl6 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 7
XRN7 rwl_en dec7 rn7 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI7 rn7 rwl7 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN7 wwl_en dec7 wwn7 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI7 wwn7 wwl7 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 8
XRN8 rwl_en dec8 rn8 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI8 rn8 rwl8 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN8 wwl_en dec8 wwn8 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI8 wwn8 wwl8 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 9
XRN9 rwl_en dec9 rn9 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI9 rn9 rwl9 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN9 wwl_en dec9 wwn9 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI9 wwn9 wwl9 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 10
XRN10 rwl_en dec10 rn10 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI10 rn10 rwl10 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN10 wwl_en dec10 wwn10 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI10 wwn10 wwl10 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 11
XRN11 rwl_en dec11 rn11 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI11 rn11 rwl11 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN11 wwl_en dec11 wwn11 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI11 wwn11 wwl11 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 12
XRN12 rwl_en dec12 rn12 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI12 rn12 rwl12 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN12 wwl_en dec12 wwn12 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI12 wwn12 wwl12 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 13
XRN13 rwl_en dec13 rn13 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI13 rn13 rwl13 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN13 wwl_en dec13 wwn13 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI13 wwn13 wwl13 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 14
XRN14 rwl_en dec14 rn14 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI14 rn14 rwl14 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN14 wwl_en dec14 wwn14 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI14 wwn14 wwl14 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ROW 15
XRN15 rwl_en dec15 rn15 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XRI15 rn15 rwl15 vvdd vdd vss tapram_wl_inv wn=1 wp=2
XWN15 wwl_en dec15 wwn15 vvdd vdd vss tapram_wl_nand2 wn=0.84 wp=0.84
XWI15 wwn15 wwl15 vvdd vdd vss tapram_wl_inv wn=1 wp=2.5

* ENABLE LINES
Cwrwl_en rwl_en vss 11.2f
Cwwwl_en wwl_en vss 11.2f
.ends tapram_wl_driver
