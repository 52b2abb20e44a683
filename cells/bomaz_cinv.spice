* bomaz_cinv: the cascode CMOS inverter core that the integrators and the bias replica share
* (a helper subcircuit the leaves include; not a listed cell).
* in: gate of both input devices (the summing node); out: drain of both cascodes.
* vbn, vbp: cascode gate biases from bomaz_bias; vdd, vss: supply (vdda) and ground.
* Sizes are parameters; the reason for each size stands at the instance that sets it.
*   wni/lni: input NMOS; wpi/lpi: input PMOS; wnc/lnc, wpc/lpc: the cascodes.
*   (No parameter is called ln: ngspice reads that as its logarithm.)
.subckt bomaz_cinv in out vbn vbp vdd vss wni=1u lni=1u wpi=2u lpi=1u wnc=1u lnc=0.5u wpc=2u lpc=0.5u
XMP1 sp in vdd vdd sg13_lv_pmos w={wpi} l={lpi}
XMP2 out vbp sp vdd sg13_lv_pmos w={wpc} l={lpc}
XMN2 out vbn sn vss sg13_lv_nmos w={wnc} l={lnc}
XMN1 sn in vss vss sg13_lv_nmos w={wni} l={lni}
.ends bomaz_cinv
