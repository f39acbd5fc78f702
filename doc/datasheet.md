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
| VDDL | supply | | 1.08 to 1.32 V logic supply of the level shifters' input side |
| VDD | supply | | 3.0 to 3.6 V analog supply |
| VSS | ground | | |

## Sequencer fbi_seq

| Port | Direction | Description |
|---|---|---|
| clk_i | input | line clock, 4 MHz |
| rst_ni | input | asynchronous reset, active low; the reset state is auto-zero |
| range_i | input | range of the next line, latched during auto-zero |
| cref_o, az_o, rst_o, sel_o, trk_o, rng_o | output | switch controls, each from a flip-flop |
| valid_o | output | high while OUT_H holds a sample |
| sync_o | output | high for the first cycle of reset |

| Phase | Cycles | Closed or selected | SEL |
|---|---|---|---|
| Idle, track open | 1 | none | 1 |
| Idle, stop | 1 | none (the row driver ends its pulse mid-cycle) | 0 |
| Auto-zero | 16 (64 on the first line) | CREF, AZN cascodes; RNG moves in its second cycle | 0 |
| Gap | 1 | OUT cascodes | 0 |
| Reset | 8 | RST, TRK (the row driver starts its pulse) | 1 |
| Integrate | 128 | TRK | 1 |

A line takes 155 cycles (38.75 us). TRK falls alone, and SEL follows one cycle later, so no current imbalance
can race the hold. The row driver's bolometer pulse must start during reset and end during the idle cycle in
which SEL falls.

## System requirements

- The row driver biases the bolometer at VREF - 1.0 V, so VREF's spread and noise cancel across the bolometer.
- IREF must sink 30 uA at the pin's own level, which is 0.87 V at tt and as low as 0.31 V at ss_3v0_m40
  (`func.iref_v`). The sink's own noise reaches COL at a ninth of its power through the 3:1 mirror, so it
  must stay under 0.3 pA/rtHz (white, up to 20 kHz). At that density the readout noise rises from 493 to
  503 uV at tt and from 637 to 647 uV at ff; at 0.6 pA/rtHz it would read 531 and 674 uV (noise bench with a
  noisy sink, schematic, recorded in the design notes).
- ISK_DUMP must be held at VREF, so the skim source sees the same voltage in and out of integration.
- The first line after reset can read up to 8 mV off (ss, -40 C) and should be discarded; the lines after it
  are in steady state.

## Characteristics

Figures from `signoff run signoff/fbi_column.toml` at tt_3v3_27, ss_3v0_m40 and ff_3v6_85 (mismatch: 20
samples at tt), with every block as transistors and the sequencer acting in the run. The drawn core (OTA,
switches, capacitor bank and their wiring) is simulated from its extracted netlist, and the other blocks
from their schematics. Noise is an estimate from .noise of the frozen phases. The block figures name their
decks.

| Parameter | Condition | ss | tt | ff | Limit | Unit |
|---|---|---|---|---|---|---|
| Transfer error, held output against I_net t_pix / C_int | func lines, worst | 3.42 | 4.00 | 3.78 | 5 (tt), 10 | % |
| Gain | 4 pF | 6.96 | 7.68 | 8.55 | reported | mV/nA |
| Gain | 12 pF | 2.34 | 2.58 | 2.87 | reported | mV/nA |
| INL of 1.5 V full scale | 4 pF / 12 pF | 0.005 / 0.018 | 0.006 / 0.017 | 0.010 / 0.012 | 0.2 | % |
| Range gain ratio | 20 samples at tt; nominal at ss and ff | 3.002 | 2.975 to 2.979 | 2.978 | 2.97 to 3.03 | |
| Output offset, mean +- 3 sigma | zero net current, no trim | | -2.19 to 2.33 | | +-10 | mV |
| Readout noise, bolometer excluded (estimate) | 4 pF | 375 | 490 | 633 | 650 (520 stretch at tt) | uV rms |
| Held output shift under supply ripple | 50 mV peak, 1 and 1.0156 MHz | 1.41 | 1.02 | 1.15 | 2 | mV |
| Supply current, skimming included | VDD, mean over a line | 71.2 | 84.9 | 100.8 | 90 (tt) | uA |
| Phase margin, integrating | 2 pF line, worse range | 64.9 | 63.8 | 61.1 | 60 | deg |
| Gain margin, integrating | worse range | 10.7 | 11.1 | 11.4 | 10 (own check) | dB |
| Phase margin, auto-zero loop | | 85.4 | 84.4 | 85.0 | 60 | deg |
| Bias and VREF start-up | supply ramps of 10 us and 1 ms | 16.7 | 11.5 | 7.6 | 20 | us |
| Reset plus auto-zero time | | 6.24 | 6.24 | 6.24 | 2 (stretch) | us |
| IREF pin level, lowest over a run | func | 0.312 | 0.870 | 1.427 | 0.3 (own check) | V |
| COL impedance while integrating | 4 pF / 12 pF, 10 kHz | 3040 / 3046 | 2741 / 2754 | 2481 / 2482 | 2500 (own check) | ohm |
| OTA g_m | `bench/block/ota_gm.sp`, extracted | 467.5 | 375.5 | 317.6 | 300 (own check) | uS |
| Nulling ratio N | noise bench, 5 uA bias, extracted | 263 | 202 | 163 | | |
| VREF | `bench/block/bias_dc.sp` | 1.179 | 1.203 | 1.220 | 1.20 +- 0.04 | V |

The readout noise terms, in uV rms at ss, tt and ff: skim source 324, 418 and 529; core (OTA and switches)
148, 184 and 218; auto-zero store 79, 142 and 233; bias 58, 66 and 100; hold 61, 75 and 89; reset 27, 32 and
37.

The range ratio has 0.005 to spare at tt, and func_typ 1 % of its 5 %: the 0.4 pF that the OTA now carries
on OUT for its phase margin on the extracted core costs about 0.2 % of both.

![Transfer curve at tt](plots/transfer_tt.png)

![Readout noise terms at the three corners](plots/noise_terms.png)

## Drawn core

The OTA, the switches and the capacitor bank are drawn in Magic from the kit's device generators (layout/), and
fbi_core places them side by side and joins COL, OUT, CB, VREF and the supplies with straight metal. Every column
bench simulates the core from its extracted netlist (capacitance only). The OTA's OUT and AZN reach the core's
edge as OTA_OUT and OTA_AZN beside the bank's OUT and AZN, and fbi_column joins each pair, so that the stability
bench can break both loops on the extracted core.

| Cell | Size (um) | Area (um2) | Own row (extracted, worst corner) | DRC, LVS |
|---|---|---|---|---|
| fbi_ota | 260 x 120 | 31,200 | g_m 317.6 uS at ff (at least 300) | clean, match |
| fbi_switches | 19.0 x 20.6 | 391 | 2.65 fC on COL at ff (at most 4) | clean, match |
| fbi_capbank | 118.3 x 482.8 | 57,116 | (C_A + C_B) / C_A 3.0023 at ff (2.985 to 3.015) | clean, match |
| fbi_core | 425.6 x 499.5 | 212,448 | capacitive range ratio 2.9999 (2.985 to 3.015) | clean, match |

Figures from `signoff run signoff/CELL.toml` for each cell. The core carries 11.0 fF of wiring from COL to OUT and
2.3 fF from COL to CB outside C_A. Its outline is mostly empty above the OTA, because C_az (48 units of 1 pF)
stands in a 4 x 12 array on top of the C_A and C_B array; folding C_az over the OTA would about halve the core's
area.

![The drawn core: OTA (lower left), switches, capacitor bank with C_az above it](plots/core_layout.png)

