# limpid-sar

limpid-sar is a 9-bit differential SAR ADC for IHP SG13G2 whose sampling is a 4-tap charge-sharing FIR filter. The capacitive DAC is split into 16 banks of 16 unit capacitors per side, and each bank samples the input one 4 MHz clock period after the previous tap. The banks then share charge and convert as one binary array. In 4-tap mode this puts a notch at 1 MHz, so the ripple of a 1 MHz buck converter does not fold to DC at 250 kS/s, and no analog filter stage is added. The converter is built for the sensor hub of a wearable chip.

Each bank samples through a transmission-gate T-switch whose middle node is clamped to vcm while the bank holds. The 512 units, the 16 samplers, the share and eq switches and the gain-compensation capacitors form one drawn core (cdac_core, 234.4 by 160.4 um), which every converter run simulates as extracted. The compensation capacitors give each large bit 4.5 % more capacitance on xp and xn, so that the DAC's steps grow as much as the charge that the top-plate parasitic samples, and the converter keeps one code per 3.516 mV.

```
 vinp ─┬─[T-switch 0]──t0p─┬─[share]─┐             bottom plates ◄── 30 drivers from vref
       ├─[T-switch 1]──t1p─┼─[share]─┼─ xp ──┐            ▲
       └─ ... 16 banks ... ┘         │       ├─ StrongARM ── SR latch ── cmp ──┐
 vinn ─── the same, mirrored ─────────── xn ┘     ▲ trim[4:0] (pins)             │
   vcm ── T-switch clamps; xp, xn to vcm and eq between conversions           │
          gain compensation on xp and xn      MIM trim on xp or xn           │
   └──────── cdac_core (drawn): samplers, 512 units, switches ─────────┘      ▼
 clk 4 MHz ─► sar_sequencer (SystemVerilog): track[15:0], share, eq, cmp_clk, dac controls ─► code[8:0], valid
```

## Modes

| mode[1:0] | Filter | Banks per tap | F_S | First zero |
|---|---|---|---|---|
| 0 | none | [16] | 307.7 kS/s | none |
| 1 | 4-tap | [4 4 4 4] | 250 kS/s | 1 MHz |
| 2 | filter A | [1 1 1 2 1 2 2 1 2 1 1 1] | 166.7 kS/s | 400 kHz |
| 3 | filter B | [4 0 1 1 1 1 1 1 1 1 0 4] | 166.7 kS/s | 258.9 kHz |

## Results

The converter's rows below come from the whole `signoff run` of CI on 2026-12-21 (`.ci/run` in a fresh clone with an empty HOME, commit 84df6ae; an earlier run on af66635, with the same circuits and benches, gave the same figures). Every converter run simulates the drawn core as extracted (capacitance only), with the comparator, the bottom-plate drivers and the standard cells as schematic, so each figure is marked as extracted core. The block benches (comparator_trim, sampler) simulate their blocks as schematic. Nothing here is signed off as a whole: the converter's configuration ends in SIGNOFF OPEN, and every row that fails stands in signoff/pending with its reason. The drawn core's own configuration ends in SIGNOFF PASS.

| Row of the specification | Limit | Figure | Worst at | Run | Source |
|---|---|---|---|---|---|
| offset_after_trim, every corner, 30 samples | within ±3 mV | -1.83 to +1.63 mV over 90 runs (typical -1.23 to +1.23, slow_cold -1.23 to +1.03, fast_hot -1.83 to +1.63) | fast_hot sample 1 | comparator_trim | schematic |
| offset_before_trim (reported, no limit) | none | -8.46 to +4.84 mV over 90 runs | | comparator_trim | schematic |
| converts_every_mode, typical, modes 0 to 3 | at most 1.5 LSB | 0.515 LSB (mode 0), 0.401 LSB (modes 1, 2 and 3) | mode 0 | convert | extracted core |
| fir_rejection_transistors, 4-tap mode | at least 30 dB | 42.14 dB typical, 42.11 dB slow_cold, 44.71 dB fast_hot | slow_cold | fir_notch | extracted core |
| power_4tap, typical | at most 10 µW | 2.763 µW | | power | extracted core |
| core_rejection_4tap, every corner, 4 samples | at least 30 dB | 42.07 to 43.41 dB | slow_cold sample 1 | core_notch | extracted core alone |
| rejection_4tap_1mhz, rejection_filter_b, sndr_no_filter, dnl, inl (8 samples) | 30 dB, 26 dB, 49 dB, 0.7 LSB, 1 LSB | not measured: the model is not built | | model | open |
| rejection_filter_a, sndr_stretch (stretch) | 38 dB, 52 dB | not measured: the model is not built | | model | open |
| model_agreement | at most 1 LSB | not measured: the model is not built | | agreement | open |
| sequencer_bench, sequencer_reset | 0 | not measured: the benches are not built | | logic | open |
| sequencer_setup_slack, sequencer_hold_slack, sequencer_route | 0 ns, 0 ns, 0 | not measured: the OpenROAD flow is not built | | flow | open |

The project's own rows, from the same run:

| Row | Limit | Figure | Worst at | Run | Source |
|---|---|---|---|---|---|
| converter_gain, every corner | within ±1 % | 0.00 % typical, -0.39 % slow_cold, +0.78 % fast_hot | fast_hot | fir_notch | extracted core |
| converter_zero_code, every corner | 253.5 to 257.5 | 256.0, 255.5, 256.0 | | fir_notch | extracted core |
| sampler_on_resistance, slow_cold | at most 10 kΩ | 8.72 kΩ | | sampler | schematic |
| sampler_droop, every corner, 4 samples | at most 0.25 LSB | 0.111 typical, 0.014 slow_cold, 1.114 to 1.122 fast_hot (missed) | fast_hot sample 3 | sampler | schematic |
| sampler_injection | at most 0.25 LSB | 0.219 typical, 0.246 slow_cold, 0.503 fast_hot (missed) | fast_hot | sampler | schematic |
| sampler_tap_spread | at most 6 ns | 5.16, 5.19, 4.92 ns | slow_cold | sampler | schematic |
| sampler_rail_excursion | at most 0.1 V | 0.047, 0.059, 0.048 V | slow_cold | sampler | schematic |
| sampler_mos_voltage | at most 1.32 V | 1.247, 1.139, 1.368 V (missed) | fast_hot | sampler | schematic |

The fir_notch gain comes from two DC inputs of ±0.45 V, so it resolves about 0.4 %. Both planted faults were caught by that run: the trim slip by offset_after_trim, the layout slip by the kit's DRC deck. The operating point of convert, power, and fir_notch at typical and fast_hot converged only by ngspice's transient fallback, which signoff notes and signoff/pending lists.

### Runs outside signoff run

Each of these ran once, outside CI, on the extracted core unless marked schematic.

| Run | Command | Figures |
|---|---|---|
| every mode at slow_cold and fast_hot | `signoff sim signoff/limpid_sar.toml convert --corner slow_cold,fast_hot --at mode=0,1,2,3` | codes 31 to 488 (mode 0) and 30 to 488 (modes 1 to 3) at fast_hot, 33 to 485 and 32 to 485 at slow_cold; gain -0.77 to +0.73 %, line fit 0.38 to 0.62 LSB (design review, Results of the covering runs) |
| ±0.88 V at every corner, 4-tap mode | `signoff sim signoff/limpid_sar.toml convert --corner typical,slow_cold,fast_hot --at mode=1 --at level1=-0.88 --at level8=0.88` | -0.88 and +0.88 V read 6 and 506 at typical, 7 and 505 at slow_cold, 4 and 508 at fast_hot; gain -0.02, -0.44 and +0.74 % |
| -1 dBFS tone near F_S/2, no-filter mode, slow_cold, 64 conversions holding 31 cycles | `signoff sim signoff/limpid_sar.toml tone --corner slow_cold` | SNDR 53.9 dB, third harmonic -61.75 dBc (budget -60 dBc), codes 30 to 482 |
| sampler, comparator and core at the crossings | see the design review, Results of the covering runs | every budget met but the sampler's droop, injection and largest MOS voltage at the fast corners (droop 4.88 LSB at ff, 85 C, 1.08 V, recorded and listed) |

### CPU time of one run of each bench

Measured with `time` around `signoff sim`, one ngspice thread a run, against the ceilings of the limpid-sar architecture (Budgets).

| Bench | CPU time of one run | Ceiling | |
|---|---|---|---|
| comparator_trim (one corner and sample) | 0.24 CPU-minutes (7.3 for 30 runs at fast_hot), schematic | 0.3 | met |
| sampler | 0.3 CPU-minutes, schematic | none in the plan | |
| core_notch | about 3.0 CPU-minutes on the extracted core (36.7 for 12 runs with drc, lvs and extraction) | 1.5 | missed |
| convert, 4-tap mode (eight conversions) | 16.3 CPU-minutes on the extracted core; 6.5 on a schematic core | 4 | missed |
| fir_notch (six conversions) | 13.0 to 13.3 CPU-minutes on the extracted core | 4 | missed |
| tone (64 no-filter conversions) | 115.7 CPU-minutes on the extracted core at slow_cold | none in the plan | |

A converter run spends most of its time evaluating devices: a schematic run of eight 4-tap conversions took 415 s of transient analysis, 362 s of it in matrix load, over 109,562 Newton iterations and 29,190 timepoints, 24 % of them rejected (`rusage all`). The drawn core extracts as 611 MOS, its wide devices finger by finger, against about 300 in the schematic, so the extracted runs cost 2.5 times as much. The misses stand in signoff/pending (converter_cpu_ceiling, core_notch_cpu_ceiling, ci_cpu_budget).

The whole CI run (`/usr/bin/time -v bash .ci/run` in a fresh clone with an empty HOME and shared/ beside it, all installs already present) on commit 84df6ae took 48.4 minutes on this machine's 8 cores, 2906 s of it in `make test`, and 293.5 CPU-minutes (17,524.9 s user and 87.6 s system). The run on af66635, with the same circuits and benches, took 45.1 minutes and 222.7 CPU-minutes. Other runs shared the machine during both, so their CPU times differ with the load, and both are over the 200 CPU-minutes of the plan.

## Running it

You need the sign-off command `signoff`, which is installed on the design machines. It judges every figure against the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Run the main job at the typical corner (the 4-tap converter on transistors, with the extracted core, rejecting a 1 MHz tone):

```
make demo
```

Run the tests as CI does (pytest, then `signoff run` on every configuration in signoff/):

```
make test
```

Both commands build what they need first. `make build` makes the Python environment in build/venv from requirements.txt, compiles the sequencer for ngspice's d_cosim, checks the generated array netlist against its generator and draws the core into build/layout/cdac_core.gds. `make signoff` runs every configuration even after one fails, and exits with the worst status. Each bench also has its own target (`make convert CORNER=slow_cold`).

The project also needs ngspice 45 with its XSPICE code models, Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python), Python 3 with venv, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file (cdac_core, cdac_array, bank_sampler, bp_driver, comparator), the top level sar_adc and the sequencer's d_cosim hookup |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the command benches' scripts, and crossings.toml for the runs outside CI at the crossings |
| layout/ | the klayout.db script that draws the CDAC core |
| limpid/ | Python product code: measurements, the production trim procedure, the array netlist generator |
| signoff/ | the sign-off configurations of the converter and of the drawn core, their locked limits and the list of open items |
| tests/ | pytest files; faults/ holds the planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes, the picture of the drawn core |
