* Alkrest plate settling

.include ../circuit/line.spice
.include ../circuit/act_driver.spice

.param tedge=100p
.param ton=5n
.param toff=25n

* Supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 1
Vvddl vddl_source 0 {vdd}
Rvddl vddl_source VDDL 1
Vref vref_source 0 {vref}

* Activation from the logic, on at ton and off at toff
Vact act_source 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Ract act_source ACT_ON 1k

* Driver and the drawn line, cell 0 storing 1
* The other cells' activations stay off and the DAC's plates stay at reset, so cell 0's unit sees the
* line's whole load.
Xdriver ACT_ON ACTB VDD 0 act_driver
Xline WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL
+ ACTB VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ BL BLB 0 0 0 0 VDD 0 CL RL vref_source VDD VDDL VDD 0 line
Rwl WL 0 1k
Rbl BL 0 1k
Rblb BLB VDD 1k

* Released precharge, a leak to VREF on each line for the operating point
Rhold CL vref_source 1G
Rhold_replica RL vref_source 1G

.ic v(xline.xcell0_q)={vdd} v(xline.xcell0_qb)=0

* Edge times as nodes, for the control block
Vton ton_node 0 {ton}
Rton ton_node 0 1meg
Vtoff toff_node 0 {toff}
Rtoff toff_node 0 1meg

.control
save v(cl) v(actb) v(act_on) v(vdd) v(ton_node) v(toff_node)
echo "plate_settle: one cell lifts and drops its plate onto the line"
tran 5p 45n

let vhalf = 0.5 * v(vdd)[0]
meas tran t_on find v(ton_node) at=1n
meas tran t_off find v(toff_node) at=1n

* Read the line before, after the rise and after the fall
let before_time = t_on - 0.1n
let high_time = t_off - 0.1n
let last = length(time) - 1
meas tran cl_before find v(cl) at=$&before_time
meas tran cl_high find v(cl) at=$&high_time
let cl_low = v(cl)[last]
let step = cl_high - cl_before
let step_mv = 1e3 * step

* Time from the driver output to the last exit from the 0.05 LSB band
* The step that one unit gives the line is one LSB.
let band = 0.05 * step
let rise_level = cl_high - band
let fall_level = cl_low + band
meas tran t_actb_fall when v(actb)=$&vhalf fall=1
meas tran t_actb_rise when v(actb)=$&vhalf rise=1
meas tran t_act_rise when v(act_on)=$&vhalf rise=1
meas tran t_act_fall when v(act_on)=$&vhalf fall=1
meas tran t_rise_in when v(cl)=$&rise_level rise=LAST from=$&t_on to=$&high_time
meas tran t_fall_in when v(cl)=$&fall_level fall=LAST from=$&t_off
let rise_ns = 1e9 * (t_rise_in - t_actb_fall)
let fall_ns = 1e9 * (t_fall_in - t_actb_rise)
let driver_rise_ns = 1e9 * (t_actb_fall - t_act_rise)
let driver_fall_ns = 1e9 * (t_actb_rise - t_act_fall)
let plate_settle_ns = rise_ns
if fall_ns gt rise_ns
  let plate_settle_ns = fall_ns
end
let return_mv = 1e3 * (cl_low - cl_before)

echo "step_mv = $&step_mv"
echo "return_mv = $&return_mv"
echo "driver_rise_ns = $&driver_rise_ns"
echo "driver_fall_ns = $&driver_fall_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
if (rise_ns gt 0) & (fall_ns gt 0) & (step gt 0)
  echo "plate_settle_ns = $&plate_settle_ns"
else
  echo "plate_settle: the line step or a settling time was not found"
end
.endc

.end
