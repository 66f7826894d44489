# Alkrest logic synthesis

yosys -import
yosys logger -nowarn "Latch inferred.*"

set liberty $::env(LOGIC_LIBERTY)
set build $::env(LOGIC_BUILD)
set rtl $::env(LOGIC_RTL)

# Read the design
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS $rtl
hierarchy -check -top alkrest_ctrl

# Map to kit cells
# The state encoding is part of the glitch analysis, so FSM recoding stays off.
synth -top alkrest_ctrl -flatten -nofsm
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Tie constants and buffer aliased nets
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
yosys rename -enumerate

# Report and write
tee -o $build/alkrest_ctrl_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $build/alkrest_ctrl.v
write_json $build/alkrest_ctrl.json
