* Alkrest comparator delay

.include ../circuit/comparator.spice

.param period={1000n/fclk_mhz}
.param overdrive=10m
.param edge=100p
.csparam period_s={period}

* Supply
Vsupply vddc 0 {vdd}

* Clock and enable
Vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclock clock_source clk 1k
Venable enable_source 0 {vdd}
Renable enable_source en 1k

* Inputs, sign pattern + + - -
* Change the inputs 2 ns into the reset half. The third and fifth evaluations flip the outputs and the
* fourth and sixth repeat them, so the energy window below holds as many flips as repeats.
Vplus plus_source 0 pulse({vref-overdrive/2} {vref+overdrive/2} 3n {edge} {edge} {2*period-edge} {4*period})
Vminus minus_source 0 pulse({vref+overdrive/2} {vref-overdrive/2} 3n {edge} {edge} {2*period-edge} {4*period})
Rplus plus_source cl 50
Rminus minus_source rl 50

* Line loads, 36 units each
* Draw each line as one 15.75 um square MIM, which has the modelled area of 36 units.
Xline_cl cl 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
Xline_rl rl 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75

* Comparator
Xdut cl rl clk en outp outn vddc 0 comparator

* Column loads
* Load each output as the column loads CMP: three decision latches, the code latch and 6 fF of wire.
* The column gives CMPB a dummy of the same load.
Xload_p1 outp 0 0 0 vddc vddc load_p1_q sky130_fd_sc_hd__dlxtp_1
Xload_p2 outp 0 0 0 vddc vddc load_p2_q sky130_fd_sc_hd__dlxtp_1
Xload_p3 outp 0 0 0 vddc vddc load_p3_q sky130_fd_sc_hd__dlxtp_1
Xload_p4 outp 0 vddc 0 0 vddc vddc load_p4_q sky130_fd_sc_hd__dlrtp_1
Xload_n1 outn 0 0 0 vddc vddc load_n1_q sky130_fd_sc_hd__dlxtp_1
Xload_n2 outn 0 0 0 vddc vddc load_n2_q sky130_fd_sc_hd__dlxtp_1
Xload_n3 outn 0 0 0 vddc vddc load_n3_q sky130_fd_sc_hd__dlxtp_1
Xload_n4 outn 0 vddc 0 0 vddc vddc load_n4_q sky130_fd_sc_hd__dlrtp_1
Cwire_outp outp 0 6f
Cwire_outn outn 0 6f

.tran 5p {6*period+2n}

.control
save v(vddc) v(clk) v(outp) v(outn) i(vsupply)
run
let half = v(vddc)[0] / 2
let period = period_s

* Find the flipping evaluations, the third (to OUTN) and the fifth (to OUTP)
let fall_3 = -1
let fall_5 = -1
meas tran fall_3 when v(clk)=$&half fall=3
meas tran fall_5 when v(clk)=$&half fall=5

* Measure from the clock fall to the rising output
let delay_outn = -1
let delay_outp = -1
meas tran delay_outn trig v(clk) val=$&half fall=3 targ v(outn) val=$&half rise=1 td=$&fall_3
meas tran delay_outp trig v(clk) val=$&half fall=5 targ v(outp) val=$&half rise=1 td=$&fall_5

* Integrate the supply charge over the four periods of evaluations 3 to 6
* Start each period where the clock source starts to rise, when the last decision has long settled.
let window_start = 1n + 2 * period
let window_end = 1n + 6 * period
let charge = 1
meas tran charge integ i(vsupply) from=$&window_start to=$&window_end

* Print the figures only when every event was found
if fall_3 > 0 and fall_5 > 0 and delay_outp > 0 and delay_outn > 0 and charge < 0
  let delay_outp_ns = 1e9 * delay_outp
  let delay_outn_ns = 1e9 * delay_outn
  let delay_ns = delay_outp_ns
  if delay_outn_ns > delay_outp_ns
    let delay_ns = delay_outn_ns
  end
  let energy_fj = -1e15 * v(vddc)[0] * charge / 4
  echo delay_outp_ns = $&delay_outp_ns
  echo delay_outn_ns = $&delay_outn_ns
  echo delay_ns = $&delay_ns
  echo energy_fj = $&energy_fj
end
.endc

.end
