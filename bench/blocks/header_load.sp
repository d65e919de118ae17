* Estimated gated periphery on vvdd, idle: about 1,500 transistors of logic and 17 precharged bitlines

.subckt tapram_load_inv a y vvdd vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* local wire, about 10 um
CW y vss 2f
.ends tapram_load_inv

.subckt tapram_load_chain a vvdd vdd vss
X1 a n1 vvdd vdd vss tapram_load_inv
X2 n1 n2 vvdd vdd vss tapram_load_inv
X3 n2 n3 vvdd vdd vss tapram_load_inv
X4 n3 n4 vvdd vdd vss tapram_load_inv
X5 n4 n5 vvdd vdd vss tapram_load_inv
X6 n5 n6 vvdd vdd vss tapram_load_inv
X7 n6 n7 vvdd vdd vss tapram_load_inv
X8 n7 n8 vvdd vdd vss tapram_load_inv
X9 n8 n9 vvdd vdd vss tapram_load_inv
X10 n9 n10 vvdd vdd vss tapram_load_inv
.ends tapram_load_chain

.subckt tapram_load_group vvdd vdd vss
X1 vss vvdd vdd vss tapram_load_chain
X2 vdd vvdd vdd vss tapram_load_chain
X3 vss vvdd vdd vss tapram_load_chain
X4 vdd vvdd vdd vss tapram_load_chain
X5 vss vvdd vdd vss tapram_load_chain
.ends tapram_load_group

* precharge device and a 30 fF bitline
.subckt tapram_load_bitline vvdd vdd vss
XMP bl vss vvdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBL bl vss 30f
.ends tapram_load_bitline

.subckt tapram_header_load vvdd vdd vss
* LOGIC: 15 groups of 5 chains of 10 inverters
XG1 vvdd vdd vss tapram_load_group
XG2 vvdd vdd vss tapram_load_group
XG3 vvdd vdd vss tapram_load_group
XG4 vvdd vdd vss tapram_load_group
XG5 vvdd vdd vss tapram_load_group
XG6 vvdd vdd vss tapram_load_group
XG7 vvdd vdd vss tapram_load_group
XG8 vvdd vdd vss tapram_load_group
XG9 vvdd vdd vss tapram_load_group
XG10 vvdd vdd vss tapram_load_group
XG11 vvdd vdd vss tapram_load_group
XG12 vvdd vdd vss tapram_load_group
XG13 vvdd vdd vss tapram_load_group
XG14 vvdd vdd vss tapram_load_group
XG15 vvdd vdd vss tapram_load_group

* BITLINES: 16 data and the replica
XB1 vvdd vdd vss tapram_load_bitline
XB2 vvdd vdd vss tapram_load_bitline
XB3 vvdd vdd vss tapram_load_bitline
XB4 vvdd vdd vss tapram_load_bitline
XB5 vvdd vdd vss tapram_load_bitline
XB6 vvdd vdd vss tapram_load_bitline
XB7 vvdd vdd vss tapram_load_bitline
XB8 vvdd vdd vss tapram_load_bitline
XB9 vvdd vdd vss tapram_load_bitline
XB10 vvdd vdd vss tapram_load_bitline
XB11 vvdd vdd vss tapram_load_bitline
XB12 vvdd vdd vss tapram_load_bitline
XB13 vvdd vdd vss tapram_load_bitline
XB14 vvdd vdd vss tapram_load_bitline
XB15 vvdd vdd vss tapram_load_bitline
XB16 vvdd vdd vss tapram_load_bitline
XB17 vvdd vdd vss tapram_load_bitline

* RAIL WIRE: about 1 mm of vvdd strap around the periphery
CRAIL vvdd vss 200f
.ends tapram_header_load
