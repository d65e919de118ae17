* GATES
.subckt tapram_dec_inv a y vvdd vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Input a is the top of the NMOS stack, b the bottom (the slower input).
.subckt tapram_dec_nand2 a b y vvdd vdd vss wn=0.84 wp=0.84
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vvdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tapram_decoder a0 a1 a2 a3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss

* ADDRESS COMPLEMENTS
XIA0 a0 ab0 vvdd vdd vss tapram_dec_inv wn=0.42 wp=0.84  ; fans out to two predecoder NAND2s
XIA1 a1 ab1 vvdd vdd vss tapram_dec_inv wn=0.42 wp=0.84
XIA2 a2 ab2 vvdd vdd vss tapram_dec_inv wn=0.42 wp=0.84
XIA3 a3 ab3 vvdd vdd vss tapram_dec_inv wn=0.42 wp=0.84

* PREDECODERS
XPpl0 ab0 ab1 pln0 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84  ; 2x min stack, so the stack matches a min inverter
XIpl0 pln0 pl0 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68  ; four row gates and 56 um of line
XPpl1 a0 ab1 pln1 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIpl1 pln1 pl1 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XPpl2 ab0 a1 pln2 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIpl2 pln2 pl2 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XPpl3 a0 a1 pln3 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIpl3 pln3 pl3 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XPph0 ab2 ab3 phn0 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIph0 phn0 ph0 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XPph1 a2 ab3 phn1 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIph1 phn1 ph1 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XPph2 ab2 a3 phn2 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIph2 phn2 ph2 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XPph3 a2 a3 phn3 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIph3 phn3 ph3 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68

* ROW GATES
XR0 pl0 ph0 rn0 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR0 rn0 dec0 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68  ; two word-line driver NAND2s
XR1 pl1 ph0 rn1 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR1 rn1 dec1 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR2 pl2 ph0 rn2 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR2 rn2 dec2 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR3 pl3 ph0 rn3 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR3 rn3 dec3 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR4 pl0 ph1 rn4 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR4 rn4 dec4 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR5 pl1 ph1 rn5 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR5 rn5 dec5 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR6 pl2 ph1 rn6 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR6 rn6 dec6 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR7 pl3 ph1 rn7 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR7 rn7 dec7 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR8 pl0 ph2 rn8 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR8 rn8 dec8 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR9 pl1 ph2 rn9 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR9 rn9 dec9 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR10 pl2 ph2 rn10 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR10 rn10 dec10 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR11 pl3 ph2 rn11 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR11 rn11 dec11 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR12 pl0 ph3 rn12 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR12 rn12 dec12 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR13 pl1 ph3 rn13 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR13 rn13 dec13 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR14 pl2 ph3 rn14 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR14 rn14 dec14 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XR15 pl3 ph3 rn15 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XIR15 rn15 dec15 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68

* WIRES
Cwa0 a0 vss 2f
Cwa1 a1 vss 2f
Cwa2 a2 vss 2f
Cwa3 a3 vss 2f
Cwab0 ab0 vss 4f
Cwab1 ab1 vss 4f
Cwab2 ab2 vss 4f
Cwab3 ab3 vss 4f
Cwpl0 pl0 vss 11.2f
Cwpl1 pl1 vss 11.2f
Cwpl2 pl2 vss 11.2f
Cwpl3 pl3 vss 11.2f
Cwph0 ph0 vss 11.2f
Cwph1 ph1 vss 11.2f
Cwph2 ph2 vss 11.2f
Cwph3 ph3 vss 11.2f
Cwdec0 dec0 vss 2f
Cwdec1 dec1 vss 2f
Cwdec2 dec2 vss 2f
Cwdec3 dec3 vss 2f
Cwdec4 dec4 vss 2f
Cwdec5 dec5 vss 2f
Cwdec6 dec6 vss 2f
Cwdec7 dec7 vss 2f
Cwdec8 dec8 vss 2f
Cwdec9 dec9 vss 2f
Cwdec10 dec10 vss 2f
Cwdec11 dec11 vss 2f
Cwdec12 dec12 vss 2f
Cwdec13 dec13 vss 2f
Cwdec14 dec14 vss 2f
Cwdec15 dec15 vss 2f

* DUMMY DECODE ROW
* tog takes the slowest decode path, always on the bottom (slower) NAND2 input, and
* each stage carries the fanout and wire of its real counterpart, so dtog (= !tog)
* settles no earlier than the last dec line.
XDI tog dn1 vvdd vdd vss tapram_dec_inv wn=0.42 wp=0.84
XDL0 vvdd tog dl0 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84  ; tog carries an address line's two predecoder inputs
XDL00 vvdd tog dl00 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
Cwtog tog vss 2f
XDL1 vvdd dn1 dl1 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
Cwdn1 dn1 vss 4f
XDP vvdd dn1 dn2 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDPI dn2 dn3 vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XDL2 vvdd dn3 dl2 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDL3 vvdd dn3 dl3 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDL4 vvdd dn3 dl4 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
Cwdn3 dn3 vss 11.2f
* Six spare row-gate inputs keep dtog behind the slowest row at every corner. Gates, not a
* fixed capacitor, so the extra delay tracks the real fanout over process and temperature.
XDM0 vvdd dn3 dm0 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDM1 vvdd dn3 dm1 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDM2 vvdd dn3 dm2 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDM3 vvdd dn3 dm3 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDM4 vvdd dn3 dm4 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDM5 vvdd dn3 dm5 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDR vvdd dn3 dn4 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
XDRI dn4 dtog vvdd vdd vss tapram_dec_inv wn=0.84 wp=1.68
XDL5 vvdd dtog dl5 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84  ; stands in for the two word-line driver NAND2s
XDL6 vvdd dtog dl6 vvdd vdd vss tapram_dec_nand2 wn=0.84 wp=0.84
Cwdtog dtog vss 2f
.ends tapram_decoder
