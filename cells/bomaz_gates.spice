* ------------------------------------------------------------------------------------------
* bomaz_gates.spice   Static CMOS gates for the vddd cells
* ------------------------------------------------------------------------------------------
* inverter
.subckt bomaz_inv a y vdd vss wn=0.15u wp=0.3u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l}
XMN y a vss vss sg13_lv_nmos w={wn} l={l}
.ends bomaz_inv

* 2-input NAND (a nearest the output)
.subckt bomaz_nand2 a b y vdd vss wn=0.3u wp=0.3u l=0.13u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l={l}
XMPB y b vdd vdd sg13_lv_pmos w={wp} l={l}
XMNA y a n1 vss sg13_lv_nmos w={wn} l={l}
XMNB n1 b vss vss sg13_lv_nmos w={wn} l={l}
.ends bomaz_nand2

* 2-input NOR (a nearest the output)
.subckt bomaz_nor2 a b y vdd vss wn=0.15u wp=0.6u l=0.13u
XMPB p1 b vdd vdd sg13_lv_pmos w={wp} l={l}
XMPA y a p1 vdd sg13_lv_pmos w={wp} l={l}
XMNA y a vss vss sg13_lv_nmos w={wn} l={l}
XMNB y b vss vss sg13_lv_nmos w={wn} l={l}
.ends bomaz_nor2

* 3-input NOR (a nearest the output)
.subckt bomaz_nor3 a b c y vdd vss wn=0.15u wp=0.9u l=0.13u
XMPC p2 c vdd vdd sg13_lv_pmos w={wp} l={l}
XMPB p1 b p2 vdd sg13_lv_pmos w={wp} l={l}
XMPA y a p1 vdd sg13_lv_pmos w={wp} l={l}
XMNA y a vss vss sg13_lv_nmos w={wn} l={l}
XMNB y b vss vss sg13_lv_nmos w={wn} l={l}
XMNC y c vss vss sg13_lv_nmos w={wn} l={l}
.ends bomaz_nor3
