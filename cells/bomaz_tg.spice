* ------------------------------------------------------------------------------------------
* bomaz_tg.spice   Transmission gate, sized at each instance
* ------------------------------------------------------------------------------------------
.subckt bomaz_tg a b en enb vp vn wn=0.5u wp=0.5u l=0.13u
XMN  a en  b vn sg13_lv_nmos w={wn} l={l}
XMP  a enb b vp sg13_lv_pmos w={wp} l={l}
.ends bomaz_tg
