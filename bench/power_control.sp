* Alkrest power control

.include ../circuit/power_control.spice
.include ../circuit/bitcell.spice
.include ../circuit/wl_driver.spice
.include ../circuit/write_driver.spice
.include ../circuit/output_clamp.spice

.param tedge = 100p

* Supply through 1 ohm
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd_pin 1
Vss vss 0 0

.param width1 = 0.1n
.param width2 = 0.3n
.param width3 = 1n
.param width4 = 3n

* Power-down input
* PD is high from the start with the rails collapsed, falls at 400 ns, and gives pulses of 0.1,
* 0.3, 1 and 3 ns at 1000, 1150, 1300 and 1450 ns. Each width is taken at half amplitude with
* 100 ps edges, and each top is held at least 1 ps, so the 0.1 ns pulse is 0.101 ns wide.
Vpd_src pd_src 0 PWL(0 {vdd} 400n {vdd} {400n + tedge} 0
+ 1000n 0 {1000n + tedge} {vdd} {1000n + max(width1, tedge + 1p)} {vdd} {1000n + max(width1, tedge + 1p) + tedge} 0
+ 1150n 0 {1150n + tedge} {vdd} {1150n + max(width2, tedge + 1p)} {vdd} {1150n + max(width2, tedge + 1p) + tedge} 0
+ 1300n 0 {1300n + tedge} {vdd} {1300n + max(width3, tedge + 1p)} {vdd} {1300n + max(width3, tedge + 1p) + tedge} 0
+ 1450n 0 {1450n + tedge} {vdd} {1450n + max(width4, tedge + 1p)} {vdd} {1450n + max(width4, tedge + 1p) + tedge} 0)
Rpd_src pd_src pd 1k

* Device under test
Xpc pd vddc vddl pg pgb vdd_pin vss power_control

* Logic load on VDDC
* 2 kohm draws the logic's 0.9 mA average at 1.8 V and 50 MHz. 20 pF is an upper estimate of
* the supply capacitance of 250 logic cells with fill, the comparator and the drivers.
Rlogic vddc vss 2k
Clogic vddc vss 20p

* Clock-edge current peak on VDDC, 5 mA for 0.3 ns at 850 ns
Ipeak vddc vss PWL(0 0 850n 0 850.1n 5m 850.4n 5m 850.5n 0)

* Plate step on VDDL
* One inverter lifts 23 unit plates (15 cells and the 8-unit DAC plate) into the rest of the line.
Vstep_src step_src 0 PWL(0 {vdd} 800n {vdd} {800n + tedge} 0)
Rstep_src step_src step_in 1k
Xp_step plates step_in vddl vddl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
Xn_step plates step_in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
Cplates plates line 322f
Cline line vss 182f
Rline line vss 1G

* Word-line drivers and write driver, idle
Rwl_in wl_in vss 1k
Rd_in d_in vss 1k
Xwd d_in bl blb vddc vss write_driver
Ractb actb vddc 10k
Ccl cl vss 500f
Rcl cl vss 1G
Xwl1 wl_in wl1 pgb vddc vss wl_driver
Xwl2 wl_in wl2 pgb vddc vss wl_driver
Xwl3 wl_in wl3 pgb vddc vss wl_driver
Xwl4 wl_in wl4 pgb vddc vss wl_driver
Xwl5 wl_in wl5 pgb vddc vss wl_driver
Xwl6 wl_in wl6 pgb vddc vss wl_driver
Xwl7 wl_in wl7 pgb vddc vss wl_driver
Xwl8 wl_in wl8 pgb vddc vss wl_driver
Xwl9 wl_in wl9 pgb vddc vss wl_driver
Xwl10 wl_in wl10 pgb vddc vss wl_driver
Xwl11 wl_in wl11 pgb vddc vss wl_driver
Xwl12 wl_in wl12 pgb vddc vss wl_driver
Xwl13 wl_in wl13 pgb vddc vss wl_driver
Xwl14 wl_in wl14 pgb vddc vss wl_driver
Xwl15 wl_in wl15 pgb vddc vss wl_driver

* Cells on VDD
Xcell1 wl1 bl blb actb cl vdd_pin vddl vss bitcell
Xcell2 wl2 bl blb actb cl vdd_pin vddl vss bitcell
Xcell3 wl3 bl blb actb cl vdd_pin vddl vss bitcell
Xcell4 wl4 bl blb actb cl vdd_pin vddl vss bitcell
Xcell5 wl5 bl blb actb cl vdd_pin vddl vss bitcell
Xcell6 wl6 bl blb actb cl vdd_pin vddl vss bitcell
Xcell7 wl7 bl blb actb cl vdd_pin vddl vss bitcell
Xcell8 wl8 bl blb actb cl vdd_pin vddl vss bitcell
Xcell9 wl9 bl blb actb cl vdd_pin vddl vss bitcell
Xcell10 wl10 bl blb actb cl vdd_pin vddl vss bitcell
Xcell11 wl11 bl blb actb cl vdd_pin vddl vss bitcell
Xcell12 wl12 bl blb actb cl vdd_pin vddl vss bitcell
Xcell13 wl13 bl blb actb cl vdd_pin vddl vss bitcell
Xcell14 wl14 bl blb actb cl vdd_pin vddl vss bitcell
Xcell15 wl15 bl blb actb cl vdd_pin vddl vss bitcell

* Output clamps, inputs from the collapsing logic
Rcode0 code0 vddc 1k
Xclamp0 code0 y0 pg vdd_pin vss output_clamp
Cpad0 y0 vss 50f
Rcode1 code1 vddc 1k
Xclamp1 code1 y1 pg vdd_pin vss output_clamp
Cpad1 y1 vss 50f
Rcode2 code2 vddc 1k
Xclamp2 code2 y2 pg vdd_pin vss output_clamp
Cpad2 y2 vss 50f
Rcode3 code3 vddc 1k
Xclamp3 code3 y3 pg vdd_pin vss output_clamp
Cpad3 y3 vss 50f
Rcode4 code4 vddc 1k
Xclamp4 code4 y4 pg vdd_pin vss output_clamp
Cpad4 y4 vss 50f

* Stored pattern
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd}
+ v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
+ v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
+ v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0
+ v(vddc)=0 v(vddl)=0

.control
save vdd_src vdd_pin i(vsupply) pd pg vddc vddl xpc.ready step_in
echo "power_control: wake from collapsed rails, plate step, load peak, PD pulses of 0.1, 0.3, 1 and 3 ns"
tran 20p 1600n

let vhalf = 0.5 * vdd_src[0]

* Average the power-down supply current with the rails collapsed
meas tran idd_pd avg i(vsupply) from=300n to=400n
let idd_pd_ua = -1e6 * idd_pd

* Time power-good from the PD release
meas tran t_release when v(pd)=$&vhalf fall=1
meas tran t_pg when v(pg)=$&vhalf rise=1
let pg_delay_ns = 1e9 * (t_pg - t_release)

* Read the rail level at the detector trip
meas tran t_ready when v(xpc.ready)=$&vhalf rise=1
meas tran vddc_trip find v(vddc) at=$&t_ready
let vddc_trip_pct = 100 * vddc_trip / vdd_src[0]

* Find the supply droop during wake-up
let t_wake_end = t_release + 100n
meas tran vpin_min min v(vdd_pin) from=$&t_release to=$&t_wake_end
let vdd_droop_mv = 1e3 * (vdd_src[0] - vpin_min)

* Compare VDDL 140 ns after power-good with its settled value
let t_settle = t_pg + 140n
meas tran vddl_140 find v(vddl) at=$&t_settle
meas tran vddl_final find v(vddl) at=790n
let vddl_settle_mv = 1e3 * abs(vddl_140 - vddl_final)

* Check VDDL recovery half a clock period after a plate step
meas tran t_step when v(step_in)=$&vhalf fall=1
let t_step_end = t_step + 10n
meas tran vddl_min min v(vddl) from=$&t_step to=$&t_step_end
meas tran vddl_after find v(vddl) at=$&t_step_end
let vddl_dip_mv = 1e3 * (vddl_final - vddl_min)
let vddl_step_mv = 1e3 * abs(vddl_after - vddl_final)

* Find the VDDC dip under the load peak
meas tran vddc_before find v(vddc) at=849n
meas tran vddc_min min v(vddc) from=849n to=860n
let vddc_dip_mv = 1e3 * (vddc_before - vddc_min)

* Time power-good low after each pulse
* Each pulse has a 150 ns window of its own. The last pulse's measures are dropped first, because
* a failed measure keeps its old value. A missing one then stops the run with an error.
let pg_low_min_ns = 1e9
let pg_low_max_ns = 0
foreach start 1000e-9 1150e-9 1300e-9 1450e-9
  unlet pulse_rise pulse_fall pg_fall pg_back
  let window_end = $start + 150e-9
  meas tran pulse_rise when v(pd)=$&vhalf rise=1 from=$start to=$&window_end
  meas tran pulse_fall when v(pd)=$&vhalf fall=1 from=$start to=$&window_end
  meas tran pg_fall when v(pg)=$&vhalf fall=1 from=$start to=$&window_end
  meas tran pg_back when v(pg)=$&vhalf rise=1 from=$&pg_fall to=$&window_end
  let pulse_ns = 1e9 * (pulse_fall - pulse_rise)
  let pg_low_ns = 1e9 * (pg_back - pg_fall)
  if pg_low_ns < pg_low_min_ns
    let pg_low_min_ns = pg_low_ns
  end
  if pg_low_ns > pg_low_max_ns
    let pg_low_max_ns = pg_low_ns
  end
  echo "power_control: power-good low $&pg_low_ns ns after a $&pulse_ns ns pulse"
end

echo "idd_pd_ua = $&idd_pd_ua"
echo "pg_delay_ns = $&pg_delay_ns"
echo "vddc_trip_pct = $&vddc_trip_pct"
echo "vdd_droop_mv = $&vdd_droop_mv"
echo "vddl_settle_mv = $&vddl_settle_mv"
echo "vddl_dip_mv = $&vddl_dip_mv"
echo "vddl_step_mv = $&vddl_step_mv"
echo "vddc_dip_mv = $&vddc_dip_mv"
echo "pg_low_min_ns = $&pg_low_min_ns"
echo "pg_low_max_ns = $&pg_low_max_ns"
.endc

.end
