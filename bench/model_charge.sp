* Alkrest model unit charge

.include header.spice
.include cells.spice

.param period={1000n/fclk_mhz}
.param edge=100p
.param unit_step={1n+period}
.param probe_step={1n+2*period}
.param tstop={1n+3*period}

* Supplies and reference
Vsupply supply 0 {vdd}
Rvddl supply vddl 1
Cvddl vddl 0 10p

* Lines held at VREF, each through its own ammeter
Vheld_unit held_unit 0 {vref}
Vheld_probe held_probe 0 {vref}

* Drawn line held at VREF, DAC bit 0 pulled low at its trial
* The unit is the drawn DAC's bit 0, so its charge holds the same fringe to its plate as each cell's unit.
* The cells' activations are off and the precharge is released, and RL floats.
Vdac_low dac_low 0 0
Vs0 s0_source 0 pwl(0 0 {unit_step} 0 {unit_step+edge} {vdd})
Rs3 dac_low s3 1k
Rs2 dac_low s2 1k
Rs1 dac_low s1 1k
Rs0 s0_source s0 1k
Rsh supply sh 1k
Xline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ vddl vddl s3 s2 s1 s0 sh 0 held_unit rl vref vddl vddl vddl 0 line
Vref vref 0 {vref}

* Probe capacitor of the line capacitance deck on a held line
Vprobe probe_source 0 pwl(0 0 {probe_step} 0 {probe_step+edge} {vdd})
Rprobe probe_source probe_plate 100
Xprobe held_probe probe_plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.tran 0.05n {tstop}

.control
save v(xline.xdac_plate0) v(probe_plate) v(s0) i(vheld_unit) i(vheld_probe)
run
rusage time

* Write the plates and the line currents for the measurement script
set wr_singlescale
set wr_vecnames
wrdata charge_waves.txt v(s0) v(xline.xdac_plate0) i(vheld_unit) v(probe_plate) i(vheld_probe)
.endc

.end
