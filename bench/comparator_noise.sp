* Alkrest comparator noise estimate

.include ../circuit/comparator.spice

.param period={1000n/fclk_mhz}
.param edge=100p

* Supply
Vsupply vddc 0 {vdd}

* Clock and enable
Vclock clock_source 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
Rclock clock_source clk 1k
Venable enable_source 0 {vdd}
Renable enable_source en 1k

* Inputs at the common mode
Vplus plus_source 0 dc {vref} ac 1
Vminus minus_source 0 {vref}
Rplus plus_source cl 50
Rminus minus_source rl 50

* Line loads, 36 units each
Xline_cl cl 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75
Xline_rl rl 0 sky130_fd_pr__cap_mim_m3_1 w=15.75 l=15.75

* Comparator
Xdut cl rl clk en outp outn vddc 0 comparator

* Integration-state holds, open during the transient
Vhold hold 0 {vdd}
Rhold_x hold xdut.x 1e12
Rhold_y hold xdut.y 1e12

* Temperature in kelvin
Btemperature kelvin 0 v=temper+273.15

* Column loads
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

.control
save v(vddc) v(clk) v(xdut.eval) v(xdut.x) v(xdut.y) v(kelvin)
tran 5p 8n
let half = v(vddc)[0] / 2

* Line capacitance, 36 units of 14.0 fF at typical
let line_capacitance = 504e-15

* Time the integration phase
* Integration ends when x and y have fallen by a PMOS threshold, about 0.45 V, and the PMOS latch
* pair joins the regeneration.
let turn_on = v(vddc)[0] - 0.45
let common = (v(xdut.x) + v(xdut.y)) / 2
let integration_start = -1
let integration_end = -1
meas tran integration_start when v(xdut.eval)=$&half rise=1
meas tran integration_end when common=$&turn_on fall=1

* Hold x and y at the supply, the state at the start of integration
* The pair then carries half the tail current each into p and q, and the NMOS latch pair cascodes it,
* as before regeneration. KLU breaks .noise, so the noise run uses the sparse solver.
alter @vclock[pwl] = [ 0 0 1e-9 0 ]
alter rhold_x resistance = 1
alter rhold_y resistance = 1
option sparse
save all
noise v(xdut.p, xdut.q) vplus dec 10 1e3 1e11
setplot tran1

* Weight the input noise with the integration window
* A boxcar integration over T passes noise with the power response sinc^2(pi f T), whose area is
* 1/(2T). The lower limit of 1 kHz takes the flicker noise that a millisecond of conversions sees.
if integration_start > 0 and integration_end > integration_start
  let window = integration_end - integration_start
  setplot noise1
  let phase = pi * frequency * tran1.window
  let response = (sin(phase) / phase) * (sin(phase) / phase)
  let variance = integ(inoise_spectrum * inoise_spectrum * response)
  let noise_mv = 1e3 * sqrt(vecmax(variance))
  let density_nv = 1e9 * inoise_spectrum[60]
  let density_frequency_mhz = frequency[60] / 1e6
  setplot tran1
  let integration_ns = 1e9 * window
  let ktc_mv = 1e3 * sqrt(2 * 1.380649e-23 * v(kelvin)[0] / line_capacitance)
  let total_mv = sqrt(noise1.noise_mv * noise1.noise_mv + ktc_mv * ktc_mv)
  echo density_frequency_mhz = $&noise1.density_frequency_mhz
  echo input_noise_density_nv = $&noise1.density_nv
  echo integration_ns = $&integration_ns
  echo input_noise_mv = $&noise1.noise_mv
  echo line_ktc_mv = $&ktc_mv
  echo noise_total_mv = $&total_mv
end
.endc

.end
