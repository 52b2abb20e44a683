* ------------------------------------------------------------------------------------------
* bomaz_cinv.spice   Cascode CMOS inverter core of both integrators
* ------------------------------------------------------------------------------------------
* Sizes are set, with their reasons, at each instance. No parameter is called ln: ngspice
* reads that as its natural logarithm.

.subckt bomaz_cinv in out vbn vbp vdd vss wni=1u lni=1u wpi=2u lpi=1u wnc=1u lnc=0.5u wpc=2u lpc=0.5u
XMP1   sp     in     vdd    vdd    sg13_lv_pmos w={wpi} l={lpi}
XMP2   out    vbp    sp     vdd    sg13_lv_pmos w={wpc} l={lpc}
XMN2   out    vbn    sn     vss    sg13_lv_nmos w={wnc} l={lnc}
XMN1   sn     in     vss    vss    sg13_lv_nmos w={wni} l={lni}
.ends bomaz_cinv
