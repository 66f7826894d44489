* Alkrest model comparator delay

.include header.spice
.include cells.spice

.param period={1000n/fclk_mhz}
.param overdrive=10m
.param edge=100p

* Supply
Vsupply vddc 0 {vdd}

* Clock and enable
Vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rclock clock_source clk 1k
Venable enable_source 0 {vdd}
Renable enable_source en 1k

* Inputs, alternating sign every period
* Change the inputs 2 ns into the reset half, so every evaluation flips the outputs.
Vplus plus_source 0 pulse({vref-overdrive/2} {vref+overdrive/2} 3n {edge} {edge} {period-edge} {2*period})
Vminus minus_source 0 pulse({vref+overdrive/2} {vref-overdrive/2} 3n {edge} {edge} {period-edge} {2*period})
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

.tran 5p {4*period+2n}

.control
save v(vddc) v(clk) v(outp) v(outn)
run
rusage time
let half = v(vddc)[0] / 2

* Find the third and fourth evaluations, after the outputs have flipped twice
let fall_3 = -1
let fall_4 = -1
meas tran fall_3 when v(clk)=$&half fall=3
meas tran fall_4 when v(clk)=$&half fall=4

* Measure from the clock fall to the rising output
let delay_outp = -1
let delay_outn = -1
meas tran delay_outp trig v(clk) val=$&half fall=3 targ v(outp) val=$&half rise=1 td=$&fall_3
meas tran delay_outn trig v(clk) val=$&half fall=4 targ v(outn) val=$&half rise=1 td=$&fall_4

* Print the worst delay only when both edges were found
if fall_3 > 0 and fall_4 > 0 and delay_outp > 0 and delay_outn > 0
  let delay_outp_ns = 1e9 * delay_outp
  let delay_outn_ns = 1e9 * delay_outn
  let delay_ns = delay_outp_ns
  if delay_outn_ns > delay_outp_ns
    let delay_ns = delay_outn_ns
  end
  echo delay_outp_ns = $&delay_outp_ns
  echo delay_outn_ns = $&delay_outn_ns
  echo delay_ns = $&delay_ns
end
.endc

.end
