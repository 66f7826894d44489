* Alkrest cell hold leakage

.include ../circuit/bitcell.spice

* Supplies
Vdd_q1 vdd_q1 0 {vdd}
Vdd_q0 vdd_q0 0 {vdd}
Vss vss 0 0

* Collapsed periphery
* In power-down the word line is held by its clamp and the bit lines, ACTB and VDDL follow
* their collapsed drivers to VSS.
Rwl wl vss 1k
Rbl bl vss 10k
Rblb blb vss 10k
Ractb actb vss 10k
Rvddl vddl vss 1k

* Compute lines
* The line floats in power-down, so give it its other units and a leakage path.
Ccl_q1 cl_q1 vss 500f
Rcl_q1 cl_q1 vss 1G
Ccl_q0 cl_q0 vss 500f
Rcl_q0 cl_q0 vss 1G

* Cells storing 1 and 0
Xcell_q1 wl bl blb actb cl_q1 vdd_q1 vddl vss bitcell
Xcell_q0 wl bl blb actb cl_q0 vdd_q0 vddl vss bitcell

.ic v(xcell_q1.q)={vdd} v(xcell_q1.qb)=0 v(xcell_q0.q)=0 v(xcell_q0.qb)={vdd}

.control
save i(vdd_q1) i(vdd_q0) vdd_q1 v(xcell_q1.q) v(xcell_q1.qb) v(xcell_q0.q) v(xcell_q0.qb)
echo "cell_leakage: hold transient"
tran 0.1n 200n

* Average the supply current over the last quarter
meas tran idd_q1 avg i(vdd_q1) from=150n to=200n
meas tran idd_q0 avg i(vdd_q0) from=150n to=200n
let leak_q1_na = -1e9 * idd_q1
let leak_q0_na = -1e9 * idd_q0

* Check both cells kept their values
let last = length(time) - 1
let vhigh = 0.9 * v(vdd_q1)[last]
let vlow = 0.1 * v(vdd_q1)[last]
let kept_q1 = (v(xcell_q1.q)[last] gt vhigh) & (v(xcell_q1.qb)[last] lt vlow)
let kept_q0 = (v(xcell_q0.q)[last] lt vlow) & (v(xcell_q0.qb)[last] gt vhigh)

echo "leak_q1_na = $&leak_q1_na"
echo "leak_q0_na = $&leak_q0_na"
if kept_q1 & kept_q0
  echo "kept = 1"
else
  echo "cell_leakage: a cell lost its value"
end
.endc

.end
