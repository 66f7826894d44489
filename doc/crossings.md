# Crossings

The specification's ranges (1.6 to 1.95 V, -40 to 125 C, every process corner) meet at corners that the five locked corners do not hold. Each block's shortest bench was run once at five such crossings, outside CI, from the configuration bench/crossings.toml. That file includes signoff/alkrest.toml and adds the two corners that set the passives against the transistors, so CI does not run them. The other three crossings are locked corners with the supply or the temperature moved by `--at`.

Every figure here comes from the schematics with their estimated wire loads, because each run passes `--schematic`. The comparator's schematic holds no wire loads, since its layout carries them. Its clock buffers and tail were made smaller after these runs, to save energy, so its rows here are of the earlier comparator, and the crossings were not run on its extraction. The wake bench runs the whole column with the synthesised logic.

You repeat every run with `make crossings`, which runs three benches at a time on one core each and writes this file with tools/crossings_table.py from the logs in build/crossings/. Each log begins with its exact command and ends with its exit status.

## Blocks and benches

| Block | Bench | What it shows |
|---|---|---|
| Precharge switch | precharge_settle | CL and a second line settle from 15 LSB above and below VREF to 0.05 LSB |
| Bitcell with word-line and write drivers | cell_write | A 1 and then a 0 written within the word-line pulse |
| Bitcell | cell_leakage | Hold current of a cell storing each value, periphery collapsed |
| Power control | power_control | Wake from collapsed rails, plate step, load peak and a 0.1 ns PD pulse |
| Comparator | comparator_offset, comparator_delay | Offset over 30 fixed-seed samples, and delay at 10 mV |
| Whole column | wake | PD release to VALID with a right code, in the worst release phase |

The limits of the block benches are the budgets of the architecture, and the comparator, power-down current and wake-up figures are held to the specification's rows. The Basis column names each.

## Crossings

| Crossing | Name | Process | Supply | Temperature | Resistors and capacitors | Command, for BENCH |
|---|---|---|---|---|---|---|
| Slow and cold | slow_cold | ss | 1.6 V | -40 C | high | `signoff sim bench/crossings.toml BENCH --corner ss_cold --at vdd=1.6 --at temp=-40 --schematic -j 1 --out build/crossings/slow_cold/BENCH` |
| Fast and hot at low supply | fast_hot_low_supply | ff | 1.6 V | 125 C | low | `signoff sim bench/crossings.toml BENCH --corner ff_hot --at vdd=1.6 --at temp=125 --schematic -j 1 --out build/crossings/fast_hot_low_supply/BENCH` |
| Fast and cold at high supply | fast_cold_high_supply | ff | 1.95 V | -40 C | low | `signoff sim bench/crossings.toml BENCH --corner ff_hot --at vdd=1.95 --at temp=-40 --schematic -j 1 --out build/crossings/fast_cold_high_supply/BENCH` |
| Slow transistors, low passives | ss_passives_low | ss | 1.6 V | -40 C | low | `signoff sim bench/crossings.toml BENCH --corner ss_passives_low --schematic -j 1 --out build/crossings/ss_passives_low/BENCH` |
| Fast transistors, high passives | ff_passives_high | ff | 1.95 V | 125 C | high | `signoff sim bench/crossings.toml BENCH --corner ff_passives_high --schematic -j 1 --out build/crossings/ff_passives_high/BENCH` |

The comparator_offset bench also takes `--samples 30`, and its sigma and mean are taken over the 30 fixed-seed samples (sigma with n - 1).

## Results

### precharge_settle

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| settle_up_ns | 4.063 | 3.421 | 2.067 | 3.262 | 3.641 | at most 10 | precharge settling budget |
| settle_dn_ns | 1.969 | 2.222 | 0.9609 | 1.59 | 2.252 | at most 10 | precharge settling budget |

### cell_write

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| write_ns | 0.1147 | 0.06661 | 0.04398 | 0.1147 | 0.04978 | at most 10 | half a clock period |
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
| pg_delay_ns | 19.95 | 12.44 | 7.866 | 19.95 | 9.117 | at most 60 | power-good delay that makes 300 ns |
| idd_pd_ua | 0.0001609 | 0.02081 | 0.0002905 | 0.0001609 | 0.02524 | at most 2 | the specification's power-down current |
| vdd_droop_mv | 12.55 | 7.782 | 19.07 | 11.29 | 13.75 | at most 50 | VDD droop budget |
| vddl_settle_mv | 0 | 0 | 0 | 0 | 0 | at most 2 | VDDL settled before the second conversion |
| pg_low_ns | 113 | 69.04 | 54.12 | 73.69 | 100 | at least 40 | two clock periods after a PD pulse |
| vddc_trip_pct | 60.6 | 73.45 | 64.99 | 60.6 | 72.22 | none | recorded |
| vddl_dip_mv | 17.62 | 21.86 | 24.8 | 18.83 | 24.12 | none | recorded |
| vddl_step_mv | 0 | 0.018 | 0 | 0 | 0.031 | none | recorded |
| vddc_dip_mv | 41.57 | 36.13 | 28.9 | 41.57 | 31.08 | none | recorded |

### comparator_offset

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| offset_sigma_mv | 2.578 | 2.495 | 2.227 | 2.593 | 2.306 | at most 5 | the specification's offset sigma (stretch 3 mV) |
| offset_mean_mv | -0.2654 | -0.2821 | -0.4987 | -0.2487 | -0.2987 | none | recorded |
| offset_samples | 30 | 30 | 30 | 30 | 30 | 30 | samples with a figure |

### comparator_delay

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| delay_ns | 0.7297 | 0.5233 | 0.3852 | 0.7298 | 0.419 | at most 2 | the specification's comparator delay |

### wake

| Figure | slow_cold | fast_hot_low_supply | fast_cold_high_supply | ss_passives_low | ff_passives_high | Limit | Basis |
|---|---|---|---|---|---|---|---|
| wake_ns | 245.8 | 244.4 | 242.7 | 245.8 | 243.6 | at most 300 | the specification's wake-up time, printed only with a right code |
| pg_delay_ns | 5.432 | 4.185 | 2.652 | 5.421 | 3.514 | at most 60 | power-good delay that makes 300 ns |
| pg_phase_ns | 0.79 | 0.46 | 0.36 | 0.702 | 0.347 | none | recorded |

## Failures

Every figure with a limit met it at every crossing, so no block was mended and no own row is proposed.
