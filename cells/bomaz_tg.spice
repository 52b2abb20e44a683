* bomaz_tg: transmission gate, a helper subcircuit that several leaves include (not a listed cell).
* a, b: the switched terminals; en/enb: gate drive (on when en = 1); vp/vn: well and substrate ties.
* wn, wp, l: the halves' sizes, set by each instance (the reason for each size stands at the instance).
.subckt bomaz_tg a b en enb vp vn wn=0.5u wp=0.5u l=0.13u
XMN a en b vn sg13_lv_nmos w={wn} l={l}
XMP a enb b vp sg13_lv_pmos w={wp} l={l}
.ends bomaz_tg
