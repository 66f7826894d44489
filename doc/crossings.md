# Crossings

The specification's ranges (1.6 to 1.95 V, -40 to 125 C, every process corner) meet at corners that the five locked corners do not hold. Each block's shortest bench was run once at five such crossings, outside CI, from the configuration bench/crossings.toml. That file includes signoff/alkrest.toml and adds the two corners that set the passives against the transistors, so CI does not run them. The other three crossings are locked corners with the supply or the temperature moved by `--at`.

The comparator and the compute line (cells, DAC, precharge and replica) are simulated from the capacitance extractions of their layouts, which `signoff sim` makes from build/gds/comparator.gds and build/gds/line.gds, and the other blocks from their schematics. The precharge_settle bench runs two extracted lines. The cell_write and cell_leakage benches hold one bitcell from its schematic, because they time one cell against its drivers. The wake and pd_pulse benches run the whole column with the synthesised logic.

You repeat every run with `make crossings`, which runs three benches at a time on one core each and writes this file with tools/crossings_table.py from the logs in build/crossings/. Each log begins with its exact command and ends with its exit status.

## Blocks and benches

| Block | Bench | What it shows |
|---|---|---|
| Precharge switch | precharge_settle | Two drawn lines settle from 15 LSB above and below VREF to 0.05 LSB |
| Bitcell with word-line and write drivers | cell_write | A 1 and then a 0 written within the word-line pulse |
| Bitcell | cell_leakage | Hold current of a cell storing each value, periphery collapsed |
| Power control | power_control | Wake from collapsed rails, plate step, load peak and PD pulses of 0.1, 0.3, 1 and 3 ns |
| Comparator | comparator_offset, comparator_delay | Offset over 30 fixed-seed samples, and delay at 10 mV |
| Whole column | wake | PD release to VALID with a right code, in the worst release phase |
| Whole column | pd_pulse | A 0.1 ns PD pulse after valid codes, and the restart to VALID with a right code, with power-good back just after the synchroniser's sampling edge |

The limits of the block benches are the budgets of the architecture, and the comparator, power-down current and wake-up figures are held to the specification's rows. The Basis column names each.

## Crossings

| Crossing | Name | Process | Supply | Temperature | Resistors and capacitors | Command, for BENCH |
|---|---|---|---|---|---|---|
| Slow and cold | slow_cold | ss | 1.6 V | -40 C | high | `signoff sim bench/crossings.toml BENCH --corner ss_cold --at vdd=1.6 --at temp=-40 -j 1 --out build/crossings/slow_cold/BENCH` |
| Fast and hot at low supply | fast_hot_low_supply | ff | 1.6 V | 125 C | low | `signoff sim bench/crossings.toml BENCH --corner ff_hot --at vdd=1.6 --at temp=125 -j 1 --out build/crossings/fast_hot_low_supply/BENCH` |
| Fast and cold at high supply | fast_cold_high_supply | ff | 1.95 V | -40 C | low | `signoff sim bench/crossings.toml BENCH --corner ff_hot --at vdd=1.95 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/BENCH` |
| Slow transistors, low passives | ss_passives_low | ss | 1.6 V | -40 C | low | `signoff sim bench/crossings.toml BENCH --corner ss_passives_low -j 1 --out build/crossings/ss_passives_low/BENCH` |
| Fast transistors, high passives | ff_passives_high | ff | 1.95 V | 125 C | high | `signoff sim bench/crossings.toml BENCH --corner ff_passives_high -j 1 --out build/crossings/ff_passives_high/BENCH` |

The comparator_offset bench also takes `--samples 30`, and its sigma and mean are taken over the 30 fixed-seed samples (sigma with n - 1).

## Results

### precharge_settle

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| settle_up_ns | 4.077 | 3.272 | 1.783 | 3.039 | 3.667 | at most 10 | precharge settling budget |
| settle_dn_ns | 3.005 | 2.746 | 1.324 | 2.218 | 3.001 | at most 10 | precharge settling budget |

### cell_write

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| write_ns | 0.1112 | 0.06509 | 0.04258 | 0.1112 | 0.0487 | at most 10 | half a clock period |
| written | 1 | 1 | 1 | 1 | 1 | 1 | both writes complete |

### cell_leakage

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| leak_q1_na | 0.005393 | 0.2801 | 0.01061 | 0.005393 | 0.3547 | at most 40 | cell budget, 0.6 uA over 15 cells |
| leak_q0_na | 0.005393 | 0.2801 | 0.01061 | 0.005393 | 0.3547 | at most 40 | cell budget, 0.6 uA over 15 cells |
| kept | 1 | 1 | 1 | 1 | 1 | 1 | both cells keep their values |

### power_control

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| pg_delay_ns | 19.96 | 12.43 | 7.865 | 19.95 | 9.115 | at most 60 | power-good delay that makes 300 ns |
| idd_pd_ua | 0.0001609 | 0.02081 | 0.0002905 | 0.0001609 | 0.02524 | at most 2 | the specification's power-down current |
| vdd_droop_mv | 12.54 | 7.781 | 19.07 | 11.28 | 13.75 | at most 50 | VDD droop budget |
| vddl_settle_mv | 0 | 0 | 0 | 0 | 0 | at most 2 | VDDL settled before the second conversion |
| pg_low_min_ns | 18.47 | 10.43 | 8.064 | 12.37 | 14.79 | at least 2 | power-good low after a PD pulse, a clean reset of every flop |
| pg_low_max_ns | 18.47 | 10.43 | 8.065 | 12.38 | 14.79 | at most 55 | power-good low after a PD pulse, a restart within 300 ns |
| vddc_trip_pct | 60.6 | 73.45 | 64.98 | 60.6 | 72.22 | none | recorded |
| vddl_dip_mv | 17.62 | 21.86 | 24.8 | 18.83 | 24.12 | none | recorded |
| vddl_step_mv | 0 | 0.018 | 0 | 0 | 0.031 | none | recorded |
| vddc_dip_mv | 41.58 | 36.13 | 28.9 | 41.58 | 31.08 | none | recorded |

### comparator_offset

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| offset_sigma_mv | 2.728 | 3.528 | 2.684 | 2.728 | 2.993 | at most 5 | the specification's offset sigma (stretch 3 mV) |
| offset_mean_mv | -1.482 | -1.982 | -1.815 | -1.482 | -2.232 | none | recorded |
| offset_samples | 30 | 30 | 30 | 30 | 30 | 30 | samples with a figure |

### comparator_delay

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| delay_ns | 1.485 | 0.9976 | 0.767 | 1.485 | 0.8035 | at most 2 | the specification's comparator delay |

### wake

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| wake_ns | 245.9 | 244.4 | 242.8 | 245.9 | 243.7 | at most 300 | the specification's wake-up time, printed only with a right code |
| pg_delay_ns | 5.419 | 4.173 | 2.639 | 5.418 | 3.505 | at most 60 | power-good delay that makes 300 ns |
| pg_phase_ns | 0.712 | 0.428 | 0.307 | 0.69 | 0.323 | none | recorded |

### pd_pulse

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| recovery_ns | 259.9 | 250.8 | 247.7 | 253.6 | 254.7 | at most 300 | the specification's wake-up time, for a 0.1 ns PD pulse in the worst phase |
| valid_errors | 0 | 0 | 0 | 0 | 0 | at most 0 | no wrong code with VALID high |
| weights_kept | 1 | 1 | 1 | 1 | 1 | 1 | every cell keeps its weight |
| late_phase | 1 | 1 | 1 | 1 | 1 | 1 | power-good returned just after the synchroniser's sampling edge |
| pg_low_ns | 18.53 | 10.44 | 8.096 | 12.54 | 14.78 | none | recorded |
| pg_phase_ns | 1.139 | 1.043 | 1.414 | 1.366 | 1.19 | none | recorded |
| cpu_minutes | 5.634 | 4.556 | 8.286 | 5.121 | 4.178 | none | recorded |

## Failures

Every figure with a limit met it at every crossing, so no block was mended and no own row is proposed.
