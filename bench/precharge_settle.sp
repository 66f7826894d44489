* Alkrest precharge settling

.include ../circuit/line.spice

.param lsb={vdd/36}
.param tclk={1e-6/fclk_mhz}
.param start={2n}

* Supplies and reference
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vref vref_source 0 {vref}
Rref vref_source VREF 50

* Precharge pulse, the high half of cycle 0
Vpre pre_source 0 pulse(0 {vdd} {start} 100p 100p {tclk/2} {10*tclk})
Rpre pre_source PRE 1k

* Two drawn lines, one from 15 LSB above VREF and one from 15 LSB below
* Every activation is off and the DAC's plates are at reset, as during precharge.
Xup 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD 0 0 0 0 VDD PRE CLUP RLUP VREF VDD VDD VDD 0 line
Xdn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD 0 0 0 0 VDD PRE CLDN RLDN VREF VDD VDD VDD 0 line

.ic v(CLUP)={vref+15*lsb} v(RLUP)={vref-15*lsb} v(CLDN)={vref-15*lsb} v(RLDN)={vref+15*lsb}
.tran 10p {start+tclk}

* Settling to 0.05 LSB
.meas tran err_up_mv find par('1000*(v(CLUP)-v(VREF))') at={start+10n}
.meas tran err_dn_mv find par('1000*(v(CLDN)-v(VREF))') at={start+10n}
.meas tran err_up_lsb param='err_up_mv/(1000*lsb)'
.meas tran err_dn_lsb param='err_dn_mv/(1000*lsb)'
.meas tran settle_up when v(CLUP)={vref+0.05*lsb} fall=1
.meas tran settle_dn when v(CLDN)={vref-0.05*lsb} rise=1
.meas tran settle_up_ns param='(settle_up-start)*1e9'
.meas tran settle_dn_ns param='(settle_dn-start)*1e9'

.end
