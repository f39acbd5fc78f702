# fagbolo-integrator column readout: datasheet

## Function

Each column converts the current of a pulsed bolometer, less a skimming current, into a held voltage:

V(OUT_H, hold) - V(OUT_H, before RST opens) = (I_bolo - I_skim) t_pix / C_int

with t_pix = 32 us set by the sequencer and C_int = 4 pF (RANGE low) or 12 pF (RANGE high). The output rises
when the bolometer current exceeds the skim current. Full scale is 1.5 V, centred on VREF, for net currents of
-I_FS/2 to +I_FS/2, where I_FS = 1.5 V C_int / t_pix is 187.5 nA at 4 pF and 562.5 nA at 12 pF at nominal MIM.

## Pins of fbi_column

| Pin | Direction | Domain | Description |
|---|---|---|---|
| COL | inout | analog | column line, the integrator's virtual ground at VREF |
| OUT_H | output | analog | held output, for a load of about 1 pF |
| VREF | output | analog | 1.20 V reference; the row driver must bias the bolometer at VREF - 1.0 V |
| IREF | input | analog | 30 uA reference current, sunk by the bench or chip bias |
| ISK_DUMP | inout | analog | skim current outside integration; hold it at VREF |
| CREF, AZ, RST, SEL, TRK, RNG | input | 1.2 V logic | switch controls from fbi_seq |
| FILT | input | 1.2 V logic | bias filter in when high (from fbi_seq); low shorts the follower's gate filter during start-up |
| BGOOD | output | 1.2 V logic | bias-good, to fbi_seq; high once VDD is above about 2.8 V and the bias has settled |
| VDDL | supply | | 1.08 to 1.32 V logic supply of the level shifters' input side |
| VDD | supply | | 3.0 to 3.6 V analog supply |
| VSS | ground | | |

## Sequencer fbi_seq

| Port | Direction | Description |
|---|---|---|
| clk_i | input | line clock, 4 MHz |
| rst_ni | input | asynchronous reset, active low; the reset state is auto-zero |
| range_i | input | range of the next line, latched during auto-zero |
| bgood_i | input | bias-good from the column, asynchronous, synchronised by two flip-flops |
| cref_o, az_o, rst_o, sel_o, trk_o, rng_o | output | switch controls, each from a flip-flop |
| valid_o | output | high while OUT_H holds a sample in steady state |
| sync_o | output | high for the first cycle of reset |
| filt_o | output | bias filter in, 256 cycles into the first auto-zero after bias-good |

| Phase | Cycles | Closed or selected | SEL |
|---|---|---|---|
| Idle, track open | 1 | none | 1 |
| Idle, stop | 1 | none (the row driver ends its pulse mid-cycle) | 0 |
| Auto-zero | 136 (1024 on the first line after a reset) | CREF, AZN cascodes; RNG moves in its second cycle | 0 |
| Gap | 1 | OUT cascodes | 0 |
| Reset | 8 | RST, TRK (the row driver starts its pulse) | 1 |
| Integrate | 128 | TRK | 1 |

A line takes 275 cycles (68.75 us), so a 480-row frame fits in 30 Hz. TRK falls alone, and SEL follows one cycle later, so no current imbalance
can race the hold. The row driver's bolometer pulse must start during reset and end during the idle cycle in
which SEL falls. VALID rises with SEL falling, one cycle after the hold, when the held value has settled, and
falls when RST closes. A line at a glance (not to scale):

```
phase     idle  stop  auto-zero           gap  reset     integrate                     idle  stop
CREF, AZ  ____________/===================\________________________________________________________
RST       _____________________________________/=========\_________________________________________
TRK       _____________________________________/=======================================\___________
SEL       ======\______________________________/=============================================\_____
RNG       _____________X___________________________________________________________________________
VALID     ______/==============================\_____________________________________________/=====
bolometer _________________________________________/===========================================\___
```

RNG moves only at the X, on the edge after CREF closes, to the range that range_i asked for.

The auto-zero window is long because the store's time constant is 20 to 30 us: in 34 us the store keeps only
about 0.3 of its error, so any line's zero reading is within 0.03 mV of the next one's by the third line after
a start (`make settling`, tt, extracted core). After rst_ni is released, or after a reset in the middle of a
line, the first auto-zero lasts 1024 cycles (256 us), about ten time constants, counted from bias-good (see
Power-up). The first line after it still reads apart at -40 C (2.1 mV at ss from a 10 us ramp), and over 20
mismatch samples at ss it read up to 44 mV off, so VALID stays low over the first line after a reset and first
rises on the second.

## Power-up

VDD and VDDL may come up in any order, and rst_ni may be released at any time. The bias block starts by
itself, and its bias-good (BGOOD) holds the sequencer in its first auto-zero until the analog side has
settled. FILT keeps the follower's gate filter bypassed until the bias has been good for 64 us, so VREF comes
up with the bias core and not with the filter's 100 us.

| Step | Event | From the start of a 10 us ramp (ss / tt / ff) |
|---|---|---|
| 1 | VDD rises; the bias starts; BGOOD, FILT and VALID low | 0 |
| 2 | VDD passes about 2.8 V (2.70 to 2.83 V); the supply sense reads high | during the ramp |
| 3 | BGOOD rises, with VREF and the OTA bias within 0.1 % of their final values | 366 / 260 / 195 us |
| 4 | fbi_seq sees BGOOD two cycles later and counts its first auto-zero | 367 / 261 / 196 us |
| 5 | FILT rises after 256 cycles; the filter is in | 431 / 325 / 260 us |
| 6 | the first auto-zero ends after 1024 cycles; the first line runs unmarked | 623 / 517 / 452 us |
| 7 | VALID rises on the second line's hold | 726 / 620 / 555 us |

On a 1 ms ramp BGOOD rises after the ramp has ended at ss and tt (1325 and 1111 us), and at 947 us at ff, with
VDD at 3.41 V and the OTA bias 0.45 % below its final value. BGOOD falls when VDD drops below 2.54 to 2.69 V,
and the sequencer then drops VALID and FILT, closes the running line and starts over from its first
auto-zero. Steps 3 and 7 and the 1 ms ramp are from the start-up bench in the `.ci/run` named below
(extracted bias), steps 4 to 6 follow from step 3 by the sequencer's counts, and the thresholds of step 2 and
the fall are from `bench/block/bias_sense.sp` (schematic, `python3 tools/run_deck.py
bench/block/bias_sense.sp CORNER`).

## System requirements

- The row driver biases the bolometer at VREF - 1.0 V, so VREF's spread and noise cancel across the bolometer.
- IREF must sink 30 uA at the pin's own level: about 0.38 V at ss_3v0_m40, 0.93 V at tt and 1.48 V at ff
  (`func.iref_v`). The pin follows VDD, so under 50 mV of supply ripple the sink must keep 30 uA down to
  0.33, 0.88 and 1.44 V (`ripple.iref_v`). The ripple figures hold with a stiff 30 uA reference (the
  testbench's is an ideal source with 100 MOhm across it). The sink's mean current must not change with the
  pin's ripple: each nA of it reaches COL as a third of a nA through the 3:1 mirror and moves the held output
  by about a third of the gain (2.3 mV at 4 pF at ss, against the 2 mV limit), at every ripple phase alike,
  so the ripple bench's phase pairs do not show it. A plain NMOS mirror as the sink, whose current falls as
  the pin dips, fails the ripple row at ss_3v0_m40. A sink with the pin's voltage across it has at least
  sqrt(4kT I / V) of white current noise (1.01, 0.73 and 0.63 pA/rtHz), and a ninth of its power reaches COL
  through the 3:1 mirror. With a sink at that floor the readout noise estimate is in the characteristics below
  (noise with the sink); each pA/rtHz at IREF adds about 370 uV rms in quadrature at ff. A quieter sink needs
  more voltage across it.
- ISK_DUMP must be held at VREF, so the skim source sees the same voltage in and out of integration.
- Samples that VALID does not mark (the first line after a reset) must be discarded.

## Characteristics

Figures from `signoff run signoff/fbi_column.toml` as `.ci/run` called it on a clean clone of commit 27bb8b0,
at tt_3v3_27, ss_3v0_m40 and ff_3v6_85, mismatch as 20 samples at tt. The Netlist column says what was
simulated: "column" is the whole column with every block as transistors, the drawn core (OTA, switches,
capacitor bank and their wiring), the bias block and the level shifters from their extracted netlists, and the
skim source and sample-and-hold from their schematics; "block" is a block deck on the extracted cell; "model" is
the real-number model. The sequencer's RTL acts in the func and startup runs, and the other column runs play
its output edges back. Noise is an estimate from .noise of the frozen phases.

| Parameter | Condition | ss | tt | ff | Limit | Unit | Bench, netlist |
|---|---|---|---|---|---|---|---|
| Transfer error, held output against I_net t_pix / C_int | worst line | 3.14 | 2.94 | 2.74 | 5 (tt), 10 | % | func, column |
| Gain | 4 pF | 7.04 | 7.76 | 8.64 | reported | mV/nA | inl, column |
| Gain | 12 pF | 2.35 | 2.59 | 2.88 | reported | mV/nA | inl, column |
| INL of 1.5 V full scale | 4 pF / 12 pF | 0.005 / 0.019 | 0.007 / 0.016 | 0.010 / 0.011 | 0.2 | % | inl, column |
| Range gain ratio | 20 samples at tt; nominal at ss and ff | 2.997 | 2.997 to 3.000 | 3.000 | 2.97 to 3.03 | | ratio, column |
| Output offset in steady state, mean -+ 3 sigma | zero net current, no trim | | -2.75 to 2.56 | | +-10 (+-6 own check) | mV | offset, column |
| Third zero line against the steady state of its run | nominal sample, from the operating point | 0.009 | 0.017 | -0.0005 | 0.1 (own check) | mV | offset, column |
| Readout noise, bolometer excluded (estimate) | 4 pF, ideal reference | 390 | 501 | 629 | 650 (520 stretch at tt) | uV rms | noise, column |
| Readout noise with a reference sink at its floor (estimate) | 4 pF, sink sqrt(4kT I / V) at the IREF pin | 493 | 556 | 671 | 650 (own check, unmet at ff) | uV rms | noise, column |
| Held output shift under supply ripple | 50 mV peak, 1 and 1.0156 MHz, phase pairs, ideal 30 uA IREF | 0.66 | 0.82 | 1.05 | 2 | mV | ripple, column |
| Supply current, skimming included | VDD, mean over a line | 72.1 | 85.9 | 102.0 | 90 (tt) | uA | func, column |
| Phase margin, integrating | 2 pF line, worse range | 70.0 | 68.8 | 66.4 | 60 | deg | pm, column |
| Phase margin, integrating, at the range ends | -40 and 85 C, 3.0 and 3.6 V, each corner's devices, worst | 68.8 | 66.2 | 63.2 | 60 | deg | pm, column |
| Gain margin, integrating | worse range | 11.5 | 11.9 | 12.4 | 10 (own check) | dB | pm, column |
| Phase margin, auto-zero loop | | 96.9 | 96.4 | 95.7 | 60 | deg | pm, column |
| Phase margin, reset | worse range | 66.6 | 65.2 | 62.6 | 45 (own check) | deg | pm, column |
| Bias and VREF start-up | supply ramps of 10 us and 1 ms | 15.3 | 10.2 | 6.1 | 20 | us | startup, column |
| First line marked valid, against steady state | 10 us supply ramp, zero current | -0.13 | -0.09 | -0.04 | 1 (own check) | mV | startup, column |
| Supply ramp to the first valid line | | 725.6 | 619.9 | 555.1 | reported | us | startup, column |
| Supply ramp to bias-good | 10 us ramp | 366.1 | 260.3 | 195.5 | reported | us | startup, block |
| VREF against its final value at bias-good | worse of the 10 us and 1 ms ramps | 0.00005 | 0.0001 | 0.31 | 1 (own check) | % | startup, block |
| OTA bias against its final value at bias-good | worse of the 10 us and 1 ms ramps | 0.09 | 0.07 | 0.45 | 1 (own check) | % | startup, block |
| Reset plus auto-zero time | | 36.24 | 36.24 | 36.24 | 2 (stretch, missed) | us | func, column |
| IREF pin level, lowest over a run | no ripple / 50 mV of supply ripple | 0.377 / 0.333 | 0.929 / 0.885 | 1.482 / 1.438 | 0.3 (own check) | V | func / ripple, column |
| COL impedance while integrating | 4 pF / 12 pF, 10 kHz | 3111 / 3109 | 2795 / 2802 | 2524 / 2519 | 2500 (own check, out of reach) | ohm | noise, column |
| Model against transistors, held output | five currents across both ranges, worst | 0.048 | 0.059 | 0.075 | 2 | % of 1.5 V | model, model and column |
| Model range ratio | parameters from block decks | 2.998 | 2.999 | 3.000 | 2.97 to 3.03 (own check) | | model_range, model |
| OTA g_m in the column | integrating, OUT at VREF | 335 | 373 | 416 | | uS | model (its model_core deck), block |
| Nulling ratio N | OTA copies on copies of the bias block | 206 | 210 | 214 | | | noise, column |
| VREF | | 1.179 | 1.203 | 1.220 | 1.16 to 1.24 (own check) | V | bias_dc in signoff/fbi_bias.toml, block |
| Level shifter delay, slowest edge | OUT falling | 1.85 | 1.52 | 1.33 | 10 (own check) | ns | lvl_delay in signoff/fbi_lvlshift.toml, block |

The reset plus auto-zero time misses its stretch aim by design: the auto-zero window is 34 us so that the
store settles within the line.

The COL impedance rows are the project's own and out of reach: the OTA's g_m in the column is 340 to 418 uS,
where about 560 uS would be needed, and doc/attempts holds the three attempts that show it within the supply
and phase margin rows. Its gain error is inside the transfer rows.

The readout noise terms, in uV rms at ss, tt and ff: skim source 327, 423 and 535; core (OTA and switches)
160, 198 and 234; auto-zero store 111, 149 and 192; bias 51, 60 and 93; hold 61, 75 and 89; reset 27, 32 and
37; a reference sink at its floor 301, 241 and 233. The bias term at ss fell from 347 uV once the gate filter's
bypass was driven off by FILT (design notes, Bias-good and the filter release).

The offset's 20 samples are new dies: the OTA's mirror-side cascode XN5 is one device where it was four, which
shifts the mismatch draws of every device after it. XN5 itself moves the offset little (its width from 10 to
7 um moved the nominal offset at tt by 0.07 mV).

The phase margin at the range ends is the lowest of four runs at each corner, at -40 and 85 C and at 3.0 and
3.6 V with that corner's devices and the logic supply of the corner. With fast devices it is lowest cold and
at 3.6 V (63.2 degrees), and it falls by about 0.8 degrees with OUT held 0.75 V below VREF there (the pm deck
with a DC source in series with its DC inductor, design notes, Stability with fast devices when cold).

The range ratio sits within 0.002 of 3.000 at every corner and over the samples, because C_A's units are
1.2 % smaller than C_B's, which makes up for the 4 pF range's larger loss to the finite loop gain.

![Transfer curve at tt](plots/transfer_tt.png)

![INL in both ranges at the three corners](plots/inl.png)

![Readout noise terms at the three corners](plots/noise_terms.png)

![Loop gain in the column at tt](plots/loop_gain_tt.png)

## Real-number model

model/fbi_column_model.sv is a SystemVerilog model with real values that follows RST, SEL, TRK and RNG from the
sequencer, so a testbench sees the transistors' timing. At each hold it gives

V_held = A_sh (Q / C_int) / (1 + 1/L + t_pix / (2 R_bolo C_int A0)) + V_os, with L = g_m R_bolo C_int / (C_int + C_L),

where Q is the net charge integrated from RST falling to TRK falling, C_int is C_A or C_A + C_B, and A0 is
the harmonic mean of the OTA's DC gain from VREF to the level that the line reaches. The model bench takes its
parameters at each corner from block decks of the extracted core, the sample-and-hold and the skim source
(`python3 model/bench.py model` under signoff), runs the transistor column over five net currents across both
ranges, runs the model over the currents that the transistor lines received, and prints the largest difference.

Parameters and agreement from the model bench of the same run (block decks on the extracted cells):

| Parameter | ss | tt | ff | Unit | Deck |
|---|---|---|---|---|---|
| g_m | 335.1 | 372.6 | 415.8 | uS | model_core |
| A0 at OUT - VREF = -0.75, 0, +0.75 V | 45,800 / 39,700 / 19,300 | 40,500 / 34,900 / 14,300 | 37,800 / 32,100 / 7,500 | | model_core |
| C_A, C_B | 4.361, 8.823 | 3.968, 8.029 | 3.575, 7.233 | pF | model_core |
| C_L (4 pF range) | 1.775 | 1.636 | 1.498 | pF | model_core |
| A_sh | 0.9998 | 1.0001 | 1.0003 | | model_sh |
| V_os | -0.24 | -0.35 | -0.53 | mV | model_sh |
| I_skim | 10.000 | 10.000 | 10.000 | uA | skim_dc |
| err_pct_fs | 0.048 | 0.059 | 0.075 | % of 1.5 V | limit 2 |

The column's own offset after auto-zero is not in the model, so zero lines differ by it.

![Model against the transistors](plots/model_agreement.png)

Records on the model (`make model-records CORNER=...`, outside CI): over 41 currents a range the model's INL
is at most 0.021 % (ff, 4 pF), and its gain error 3.8 to 4.3 % at 4 pF and 3.1 to 3.5 % at 12 pF over the
corners. The range ratio stays inside 2.97 to 3.03 for C_L up to about 1.8 pF at the column's g_m and fails
for C_L of 2.5 pF and more; the map is in the design notes (Records on the model).

## Drawn core

The OTA, the switches and the capacitor bank are drawn in Magic from the kit's device generators (layout/), and
fbi_core places them side by side and joins COL, OUT, CB, AZN, VREF and the supplies with straight metal. Every
column bench simulates the core from its extracted netlist (capacitance only). The OTA's OUT and AZN reach the
bank through a drawn rsil of about 11 ohm each (RBOUT, RBAZN), the break points that the stability bench opens
by driving its injection source across them. The bias block and the level shifter are drawn too, each by its
own script and signed off on its own.

| Cell | Size (um) | Area (um2) | Own row (extracted, worst corner) | DRC, LVS |
|---|---|---|---|---|
| fbi_ota | 260 x 120 | 31,200 | g_m 312.5 uS at ff (at least 300) | clean, match |
| fbi_switches | 19.0 x 20.6 | 391 | 2.65 fC on COL at ff (at most 4) | clean, match |
| fbi_capbank | 118.3 x 482.8 | 57,116 | (C_A + C_B) / C_A 3.0257 at ff (3.008 to 3.038) | clean, match |
| fbi_core | 425.6 x 499.5 | 212,448 | capacitive range ratio 3.0232 (3.008 to 3.038) | clean, match |
| fbi_bias | 285.1 x 272.1 | 77,642 | VREF 1.1791 V at ss (1.16 to 1.24) | clean, match |
| fbi_lvlshift | 46.5 x 16.4 | 760 | slowest edge 1.85 ns at ss (at most 10) | clean, match |

Figures from `signoff run signoff/CELL.toml` for each cell. The core carries 11.0 fF of wiring from COL to OUT,
0.2 fF to the OTA side of the OUT break and 2.3 fF from COL to CB outside C_A. Its outline is mostly empty above the OTA, because C_az (48 units of 1 pF)
stands in a 4 x 12 array on top of the C_A and C_B array; folding C_az over the OTA would about halve the core's
area.

![The drawn core: OTA (lower left), switches, capacitor bank with C_az above it](plots/core_layout.png)

![The drawn bias block: MIM rows on top, PMOS row with the bias-good logic at its right end, NMOS row, resistor field with the supply divider and XMDN at the right](plots/bias_layout.png)

## Sequencer layout

fbi_seq goes through the kit's stock OpenROAD flow (`bash flow/run.sh`, ORFS platform ihp-sg13g2, 4 MHz,
CORNERS = slow fast) on a 100.8 um square die. Each slack is timed on the routed design with one corner's
Liberty loaded and 5 % early and late derates.

| Figure | Value | Limit |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst slack, slow corner (1.08 V, 125 C) | 0.314 ns | at least 0 |
| Worst slack, fast corner (1.32 V, -40 C) | 0.101 ns | at least 0 |
| Die | 100.8 x 100.8 um | |

The fast corner's worst path is a hold check on an output, whose budget in the SDC starts at the clock's mean
arrival; the flow placed three hold buffers for it.

![The routed sequencer](plots/sequencer_routed.png)

