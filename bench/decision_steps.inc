* Alkrest decision time steps

* Put a breakpoint every 100 ps from 0.2 ns to 1.5 ns after each falling edge, which holds the
* step under about 50 ps while the comparator regenerates. The solver's own steps of 0.1 to 0.2 ns
* there moved the trip point by several millivolts at sf_cold.
Vdecision_steps decision_steps 0 pwl(0 0 {tclk/2+0.2n} 1m {tclk/2+0.3n} 0m {tclk/2+0.4n} 1m {tclk/2+0.5n} 0m {tclk/2+0.6n} 1m {tclk/2+0.7n} 0m {tclk/2+0.8n} 1m {tclk/2+0.9n} 0m {tclk/2+1.0n} 1m {tclk/2+1.1n} 0m {tclk/2+1.2n} 1m {tclk/2+1.3n} 0m {tclk/2+1.4n} 1m {tclk/2+1.5n} 0m {tclk} 0 r=0)
Rdecision_steps decision_steps 0 1meg
