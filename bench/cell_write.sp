* Alkrest cell write

.include ../circuit/bitcell.spice
.include ../circuit/wl_driver.spice
.include ../circuit/write_driver.spice

.param tclk = {1e-6 / fclk_mhz}
.param tedge = 100p

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Word-line input, high in the low half of each of the first two clock cycles
Vwl_src wl_src 0 PWL(0 0 {tclk/2} 0 {tclk/2 + tedge} {vdd} {tclk - tedge} {vdd} {tclk} 0
+ {1.5*tclk} 0 {1.5*tclk + tedge} {vdd} {2*tclk - tedge} {vdd} {2*tclk} 0)
Rwl_src wl_src wl_in 1k

* Data input, 1 in the first cycle and 0 in the second, changed just after each rising edge
Vd_src d_src 0 PWL(0 0 0.3n 0 {0.3n + tedge} {vdd} {tclk + 0.3n} {vdd} {tclk + 0.3n + tedge} 0)
Rd_src d_src d_in 1k

* Power-good complement, low while awake
Rpgb pgb vss 1k

* Idle word line
Ridle idle_in vss 1k

* Drivers
Xwl wl_in wl pgb vdd vss wl_driver
Xwl_idle idle_in wl_idle pgb vdd vss wl_driver
Xwd d_in bl blb vdd vss write_driver

* Compute line and activation, idle
Ccl cl vss 500f
Rcl cl vss 1G
Ractb actb vdd 1k

* Written cell
Xcell wl bl blb actb cl vdd vdd vss bitcell

* Idle cells on the same bit lines, half storing each value
Xidle1 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle2 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle3 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle4 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle5 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle6 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle7 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle8 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle9 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle10 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle11 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle12 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle13 wl_idle bl blb actb cl vdd vdd vss bitcell
Xidle14 wl_idle bl blb actb cl vdd vdd vss bitcell

.ic v(xcell.q)=0 v(xcell.qb)={vdd}
+ v(xidle1.q)=0 v(xidle1.qb)={vdd} v(xidle2.q)={vdd} v(xidle2.qb)=0
+ v(xidle3.q)=0 v(xidle3.qb)={vdd} v(xidle4.q)={vdd} v(xidle4.qb)=0
+ v(xidle5.q)=0 v(xidle5.qb)={vdd} v(xidle6.q)={vdd} v(xidle6.qb)=0
+ v(xidle7.q)=0 v(xidle7.qb)={vdd} v(xidle8.q)={vdd} v(xidle8.qb)=0
+ v(xidle9.q)=0 v(xidle9.qb)={vdd} v(xidle10.q)={vdd} v(xidle10.qb)=0
+ v(xidle11.q)=0 v(xidle11.qb)={vdd} v(xidle12.q)={vdd} v(xidle12.qb)=0
+ v(xidle13.q)=0 v(xidle13.qb)={vdd} v(xidle14.q)={vdd} v(xidle14.qb)=0

* Clock period as a node, for the control block
Vtclk tclk_node 0 {tclk}

.control
save vdd wl tclk_node xcell.q
echo "cell_write: writing 1 then 0"
tran 10p 45n

let vhalf = 0.5 * vdd[0]
let tclk = tclk_node[0]

* Time the word-line rise and the cell flip of each write
meas tran t_wl1 when v(wl)=$&vhalf rise=1
meas tran t_q1 when v(xcell.q)=$&vhalf rise=1
meas tran t_wl0 when v(wl)=$&vhalf rise=2
meas tran t_q0 when v(xcell.q)=$&vhalf fall=1
let write1_ns = 1e9 * (t_q1 - t_wl1)
let write0_ns = 1e9 * (t_q0 - t_wl0)
let write_ns = max(write1_ns, write0_ns)

* Check each value held after its word line closed
meas tran q_after1 find v(xcell.q) at=22n
meas tran q_after0 find v(xcell.q) at=45n
let ok1 = (q_after1 gt 0.9 * vdd[0]) & (write1_ns gt 0) & (write1_ns lt 0.5e9 * tclk)
let ok0 = (q_after0 lt 0.1 * vdd[0]) & (write0_ns gt 0) & (write0_ns lt 0.5e9 * tclk)

echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
if ok1 & ok0
  echo "write_ns = $&write_ns"
  echo "written = 1"
else
  echo "cell_write: a write did not complete within its word-line pulse"
end
.endc

.end
