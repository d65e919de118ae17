* Inverter with parameters, placed twice, a MIM plate and a kit buffer
.subckt tiny_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt tiny_block a y vdd vss
XI1 a m vdd vss tiny_inv
XI2 m y vdd vss tiny_inv wn=1 wp=2  ; the larger stage
XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
XB1 y vss vss vdd vdd out sky130_fd_sc_hd__buf_2
CW y vss 2f
.ends

.subckt tiny_top a y vdd vss
X1 a y vdd vss tiny_block
X2 a y vdd vss tiny_block
Xcore a y vdd vss tapram_array
.ends
