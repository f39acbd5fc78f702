# fagbolo-integrator

A column readout IP for an uncooled microbolometer imager on IHP SG13G2. Each column integrates the bolometer
current, less a skimming current, for a fixed time on a switched MIM capacitor, and hands the result to the next
stage through a sample-and-hold. The amplifier is auto-zeroed through a second, weaker input pair whose store
never touches the integrator's output. Two ranges (4 pF and 12 pF) differ by the capacitor ratio alone. The
analog part runs from 3.0 to 3.6 V on sg13_hv devices, and a small SystemVerilog sequencer runs from 1.2 V.
Its main figure is its own output noise.

```
 row driver: VDET = VREF - 1.0 V pulse          fbi_skim: 30 uA reference, 3:1 degenerated PMOS mirror,
   |                                                      SEL steers 10 uA to COL or to ISK_DUMP
 R_bolo 100 k                                           |
   |                                                    |
   +---- COL (2 pF line) ------+------------------------+---- C_A 4 pF ------------------+
          |                    |                        +---- RST ------------------------+
  VREF -- CREF                 |                        +---- RNG -- CB -- C_B 8 pF ------+
                               |                                   (PARK ties CB to OUT)  |
                               +-- INN  fbi_ota  OUT ---------------------------------+---+-- TRK -- C_h 1 pF
                      VREF ------- INP       AZN --- C_az 48 pF to VREF                        |
                                     (nulling pair reads AZN against VREF)           PMOS follower -- OUT_H
 fbi_bias: beta multiplier, start-up, OTA and follower bias, VREF 1.20 V, supply sense and bias-good
 fbi_seq (4 MHz, 1.2 V) drives CREF, AZ, RST, SEL, TRK, RNG and FILT through seven fbi_lvlshift to 3.3 V,
 and waits for BGOOD from fbi_bias
```

The held output is V(OUT_H) in hold minus V(OUT_H) just before RST opens, and equals
(I_bolo - I_skim) t_pix / C_int with t_pix = 32 us. A line takes 275 clock cycles at 4 MHz (68.75 us), most of
them auto-zero, so the store settles within the line.

## Results

Every figure below comes from `signoff run signoff/fbi_column.toml` as `.ci/run` calls it, at the three corners
of the specification (tt_3v3_27, ss_3v0_m40, ff_3v6_85), with every block as transistors. The sequencer's RTL
acts in the func and startup runs; ratio, offset, inl, ripple and the model's column run play its output edges
back from an Icarus run of the same RTL, which a test holds to it. The drawn core (OTA, switches and capacitor
bank with their wiring), the bias block and the level shifters are simulated from their extracted netlists, and
the skim source and the sample-and-hold from their schematics; the last column says so, and names the rows that
judge the real-number model, the RTL or the routed sequencer instead. Mismatch rows give the range of 20 samples
at tt (for the offset, mean minus and plus 3 sigma). The table is made by `python3 tools/results_table.py` from
the `.ci/run` of commit 27bb8b0 on a clean clone (6 cores).

| Row | Limit | Unit | tt_3v3_27 | ss_3v0_m40 | ff_3v6_85 | Netlist |
|---|---|---|---|---|---|---|
| func_typ | max 5 | % | 2.943 |  |  | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| func | max 10 | % | 2.943 | 3.141 | 2.739 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| inl_4p | max 0.2 | % | 0.00651 | 0.005348 | 0.009826 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| inl_12p | max 0.2 | % | 0.01585 | 0.01858 | 0.01061 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| gain_4p | reported | mV/nA | 7.759 | 7.034 | 8.642 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| gain_12p | reported | mV/nA | 2.587 | 2.347 | 2.881 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| range_ratio | min 2.97, max 3.03 |  | 2.997 to 3 |  |  | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| offset | min -10, max 10 | mV | -2.748 to 2.559 |  |  | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| noise_4p | max 650 | uV | 500.8 | 389.6 | 629.2 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| noise_4p_typ_stretch | max 520 (stretch) | uV | 500.8 |  |  | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| ripple | max 2 | mV | 0.8206 | 0.6628 | 1.049 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| supply | max 90 | uA | 85.91 |  |  | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| pm_integrate | min 60 | deg | 68.79 | 69.95 | 66.38 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| pm_autozero | min 60 | deg | 96.37 | 96.88 | 95.71 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| startup | max 20 | us | 10.18 | 15.29 | 6.061 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| reset_az_stretch | max 2 (stretch) | us | 36.24 | 36.24 | 36.24 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| model | max 2 | % | 0.0592 | 0.0483 | 0.0751 | model against the column (drawn blocks extracted) |
| seq_bench | max 0 |  | 0 |  |  | RTL and model |
| seq_reset | max 0 |  | 0 |  |  | RTL |
| flow_route | max 0 |  | 0 |  |  | routed sequencer |
| flow_slack_slow | min 0 | ns | 0.3258 |  |  | routed sequencer |
| flow_slack_fast | min 0 | ns | 0.1077 |  |  | routed sequencer |
| zcol_4p_10k | max 2500 | ohm | 2795 | 3111 | 2524 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| zcol_4p_100k | max 2500 | ohm | 2888 | 3267 | 2571 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| zcol_12p_10k | max 2500 | ohm | 2802 | 3109 | 2519 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| zcol_12p_100k | max 2500 | ohm | 2826 | 3149 | 2532 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| noise_4p_sink | max 650 | uV | 555.9 | 492.5 | 671 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| gm_integrate | min 10 | dB | 11.89 | 11.49 | 12.35 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| first_valid_line | min -1, max 1 | mV | -0.09099 | -0.1348 | -0.03743 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| first_line_time | reported | us | 619.9 | 725.6 | 555.1 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| bgood_vref | max 1 | % | 0.0001169 | 4.593e-05 | 0.3121 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| bgood_bias | max 1 | % | 0.06969 | 0.09019 | 0.4455 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| bgood_time | reported | us | 260.3 | 366.1 | 195.5 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| pm_integrate_extremes | min 60 | deg | 66.18 to 70.55 | 68.82 to 73.49 | 63.24 to 67.27 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| pm_reset | min 45 | deg | 65.19 | 66.59 | 62.59 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| iref_level | min 0.3 | V | 0.9285 | 0.377 | 1.482 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| iref_level_ripple | min 0.3 | V | 0.8845 | 0.3329 | 1.438 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| range_ratio_corners | min 2.97, max 3.03 |  |  | 2.997 | 3 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| offset_6mv | min -6, max 6 | mV | -2.748 to 2.559 |  |  | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| offset_settled | min -0.1, max 0.1 | mV | 0.01677 | 0.008588 | -0.0004988 | fbi_core, fbi_ota, fbi_bias, fbi_lvlshift extracted, rest schematic |
| model_range_ratio | min 2.97, max 3.03 |  | 2.999 | 2.998 | 3 | model, parameters from block decks (drawn blocks extracted) |

Rows with limits are the specification's (locked in `signoff/fbi_column.limits.toml`). The project adds its own:
`gm_integrate` (gain margin at least 10 dB), `pm_integrate_extremes` (the integrating phase margin at -40 and
85 C and at 3.0 and 3.6 V with each corner's devices, whose cells give the range over the four),
`pm_reset` (phase margin in reset, at least 45 degrees),
`iref_level` and `iref_level_ripple` (IREF pin at least 0.3 V for a real sink, without and with 50 mV of supply ripple), `noise_4p_sink` (the noise estimate with the reference
sink at its physical noise floor for the pin's level, at most 650 uV), `range_ratio_corners` (nominal ratio at
ss and ff), `model_range_ratio` (the model's range ratio from block decks, which the planted bank fault moves),
`first_valid_line` (from a supply ramp, the first line that VALID marks within 1 mV of steady state),
`first_line_time` (reported), `bgood_vref` and `bgood_bias` (VREF and the OTA bias within 1 % of their final values when bias-good rises, on a 10 us and a 1 ms supply ramp), `bgood_time` (reported), `offset_6mv` (the offset's mean and 3 sigma within 6 mV), `offset_settled` (the
third zero line after the operating point within 0.1 mV of the steady state of its run) and `zcol_*` (COL's
impedance at most R_bolo / 40). The stretch row `reset_az_stretch` is missed by design: the auto-zero window is
34 us so that the store settles within the line. Two sets of rows are unmet and stand in `signoff/pending`,
which CI prints: the `zcol_*` rows, out of reach, with the analysis in the design notes (COL impedance) and each
of three attempts in `doc/attempts`; and `noise_4p_sink` at ff, after three attempts recorded in the design
notes (The noise budget and the reference sink). The same list holds one open finding of the project's own,
`reliability:hv_rated_length`: some hv devices are shorter than the length at which the kit's process
specification rates them for 3.3 V (design notes, Device lengths against the 3.3 V rating). The drawn blocks have their own configurations
(`signoff/fbi_ota.toml`, `fbi_switches.toml`, `fbi_capbank.toml`, `fbi_core.toml`, `fbi_bias.toml`,
`fbi_lvlshift.toml`), each with DRC, LVS and one row on the block alone; `fbi_bias.toml` also holds the filter bypass off and bias-good high over 20 mismatch samples (`bypass_off`, `sense_margin`). The plots in `doc/plots` (`make plots`)
come from the same run and from the GDS.

Noise is an estimate from .noise of the frozen integrate and auto-zero phases (budget/noise.py), because
ngspice's transient carries no device noise. The offset is read in periodic steady state: the bench runs four
zero lines and takes the steady state that the last three settle to, with their settling ratio fitted in the
same run.

## Use

A new user needs the machine's EDA tools (ngspice 45 with the kit's OSDI models, Icarus Verilog, Magic,
KLayout with its Python module, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`) and the IHP
SG13G2 kit under `$PDK_ROOT`. The sign-off tool `signoff` is required: it runs the benches at the corners of the
specification and judges every figure, and only a run whose last line is `SIGNOFF PASS` is signed off.

Run the whole column with its sequencer at the typical corner and print the held outputs (about 2 minutes):

    make func

Draw the core and run the tests and the sign-off of every configuration, as CI does (Python with numpy and
pytest, see requirements.txt; 55 minutes and 279 CPU-minutes on 6 cores in the last timed run, on a host that
ran the same decks about 1.7 times slower than the run before it; design notes, CI time with the phase margin
at the range ends):

    make test

`make func CORNER=ss_3v0_m40` and `make sim BENCH=noise CORNER=ff_3v6_85` run one bench at another corner,
`make layout` draws the blocks and the core into `build/layout`, `make crossings` runs the skim source and
bias at the crossings of the specification's ranges, `make flow` takes the sequencer through the OpenROAD flow,
`make model-records CORNER=tt_3v3_27` runs the model's linearity sweep and range-ratio map, `make settling
CORNER=tt_3v3_27` runs eight zero lines of the store's settling (bench/records.toml, outside CI), `make kick`
reads the store's step at each auto-zero edge, `make playback` writes the sequencer playback again after a
change to the RTL's timing, and `make plots` remakes the datasheet's plots.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the drawn core fbi_core, and the top level fbi_column |
| layout/ | one Magic script per drawn block (OTA, switches, capacitor bank, bias, level shifter), one for the core, and the resistor marker script |
| bench/ | ngspice decks of the column (bench/rig holds their common set-up, the sequencer and its playback), block decks in bench/block, post-processing in bench/post, the start-up bench's script, and records.toml for runs outside CI |
| rtl/, tb/ | the sequencer, its Icarus benches and the trace that the playback is written from |
| model/ | the real-number model of the column, its parameter fit from block decks, and its benches |
| flow/ | the sequencer's OpenROAD flow configuration and the script that runs and times it |
| budget/ | the readout noise budget |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | Python tests, their cases and the planted faults |
| doc/ | datasheet, design notes, the design review table, and in doc/attempts the records of attempts on rows out of reach |
| tools/ | the script that runs a deck outside signoff, the playback writer, and the results table |

The references are cited by title: D. Würfel, D. Weiler, B. J. Hosticka, H. Vogt, "Noise of short-time
integrators for readout of uncooled infrared bolometer arrays", Advances in Radio Science 8, 2010; and
M. Denoual et al., "Noise Study of a Heat Balanced Sigma-Delta Bolometer", ICNF 2013.
