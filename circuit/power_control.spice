* Alkrest power control

.subckt power_control PD VDDC VDDL PG PGB VDD VSS

* PD input inverter
Xp_pdb pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hvt, always-on leakage
Xn_pdb pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Stretch latch, qn side
* A PD pulse of 0.1 ns must flip this latch, so PD pulls qn low and, one gate later, pulls q
* high directly. Both nodes are kept small.
Xn_qn_pd qn PD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast set from a 0.1 ns pulse
Xn_qn_q qn q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum hold
Xp_qn_pd qn_mid PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xp_qn_q qn q qn_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack

* Stretch latch, q side
Xn_q_r q r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, reset is not timed
Xn_q_qn q qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum hold
Xp_q_r q_mid r VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xp_q_qn q qn q_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xp_q_set q pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ direct set while PD is high

* Stretched power-down
Xp_pdsb pdsb q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hvt, always-on leakage
Xn_pdsb pdsb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xp_pds pds pdsb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the stage 1 gates, 80 fF
Xn_pds pds pdsb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the stage 1 gates, 80 fF

* Minimum-width timer
* The timer charges only while the latch is set and is cleared with it, so a long PD leaves
* it charged and releases at once, and a short pulse holds the latch for the whole timer.
* A short pulse is a release too, so power-good must be back within 55 ns, while 2 ns is the
* least that resets every flop. An RC from poly and MIM sets it, because a starved MOS current
* spreads 3.6 to 1 over the corners and the supply range.
Xp_t_sw t_top pdsb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch only, 15 kohm against 240 kohm
Xr_timer t_top timer VSS sky130_fd_pr__res_high_po w=0.35 l=240 $ 240 kohm, RC near 13 ns, trip near 0.6 RC
Xn_t_clr timer pdsb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 53 fF well within a pulse's stretch
Xc_timer timer VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, PG low 8 to 18.5 ns over the corners, the middle of 2 to 55 ns

* Timer threshold
Xp_tdb tdb timer VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xn_tdb tdb timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Latch reset, timer done and PD low
Xn_r_tdb r tdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xn_r_pd r PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xp_r_pd r_mid PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xp_r_tdb r tdb r_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack

* Stage 1 headers
Xh1_c VDDC pds VDD VDD sky130_fd_pr__pfet_01v8_hvt w=30 l=0.18 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 20 pF and 1 mA to the trip level in under 20 ns at ss_cold
Xh1_l VDDL pds VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 3.4 pF line rail to the trip level in about 15 ns at ss_cold

* Rail discharge in power-down
Xdis_c VDDC pds VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 uA, weak against stage 1
Xdis_l VDDL pds VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 20 uA, weak against stage 1

* Rail detector
* The lvt sense device against a long NMOS trips at 55 to 78 % of VDD over the corners, which
* stays below the level that stage 1 alone reaches with the logic load.
Xp_det_s nrdy VDDC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold sets the trip near VDD less 0.5 V
Xp_det_pd nrdy pdsb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds not-ready in power-down
Xn_det_s nrdy VDDC det_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, raises the trip point
Xn_det_pd det_mid pdsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cuts the sense path in power-down

* Ready inverter
Xp_rdy ready nrdy VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ hvt, always-on leakage
Xn_rdy ready nrdy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Stage 2 gate drivers
* The pull-down is weak on purpose. It ramps the large gates over a few ns to limit the inrush
* from the detector's trip level to VDD, while the pull-up turns them off quickly.
Xp_g2c g2_c ready VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns 1.3 pF off in about 4 ns at ss_cold
Xn_g2c g2_c ready VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramps 1.3 pF down in about 5 ns at ss_cold
Xp_g2l g2_l ready VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns 0.45 pF off in about 3 ns at ss_cold
Xn_g2l g2_l ready VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ramps 0.45 pF down in about 5 ns at ss_cold

* Stage 2 headers, VDDC
Xh2_c1 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c2 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c3 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c4 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c5 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c6 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c7 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c8 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c9 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c10 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c11 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold
Xh2_c12 VDDC g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 12 of 50 um, 10 ohm at ss_cold

* Stage 2 headers, VDDL
Xh2_l1 VDDL g2_l VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 4 of 50 um, 30 ohm, 0.1 ns with the decoupling
Xh2_l2 VDDL g2_l VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 4 of 50 um, 30 ohm, 0.1 ns with the decoupling
Xh2_l3 VDDL g2_l VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 4 of 50 um, 30 ohm, 0.1 ns with the decoupling
Xh2_l4 VDDL g2_l VDD VDD sky130_fd_pr__pfet_01v8_hvt w=50 l=0.18 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ 4 of 50 um, 30 ohm, 0.1 ns with the decoupling

* Stage 2 on
* G2 must be near VSS before power-good, so this inverter trips low.
Xp_g2on g2_on g2_c VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, low trip point
Xn_g2on g2_on g2_c VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, low trip point

* Power-good complement
Xp_pgb_pd PGB pdsb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF of word-line clamps and wire in 1 ns
Xp_pgb_on PGB g2_on VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 fF of word-line clamps and wire in 1 ns
Xn_pgb_on PGB g2_on pgb_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xn_pgb_pd pgb_mid pdsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack

* Power-good
Xp_pg PG PGB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five clamps, the reset synchroniser and wire
Xn_pg PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five clamps, the reset synchroniser and wire

* VDDL decoupling
Xc_vddl1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 4 of 0.81 pF, a 23-plate step dips VDDL by about 25 mV
Xc_vddl2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 4 of 0.81 pF, a 23-plate step dips VDDL by about 25 mV
Xc_vddl3 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 4 of 0.81 pF, a 23-plate step dips VDDL by about 25 mV
Xc_vddl4 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 4 of 0.81 pF, a 23-plate step dips VDDL by about 25 mV

* Wire estimates
Cw_vddc VDDC VSS 100f $ rail along the column
Cw_vddl VDDL VSS 100f $ rail along the column
Cw_g2c g2_c VSS 20f $ gate strap over 600 um of header
Cw_g2l g2_l VSS 10f $ gate strap over 200 um of header
Cw_pds pds VSS 5f $ stage 1 gates and discharge
Cw_pg PG VSS 20f $ to the clamps and the logic
Cw_pgb PGB VSS 10f $ along the word-line drivers
Cw_pd PD VSS 2f $ pin stub

.ends power_control
