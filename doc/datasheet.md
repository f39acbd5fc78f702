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

Schematic figures, every block as transistors with the sequencer acting, from `signoff run
signoff/fbi_column.toml` at tt_3v3_27, ss_3v0_m40 and ff_3v6_85 (mismatch: 20 samples at tt). Noise is an
estimate from .noise of the frozen phases. The block figures (g_m, N) come from the block decks named.

| Parameter | Condition | ss | tt | ff | Limit | Unit |
|---|---|---|---|---|---|---|
| Transfer error, held output against I_net t_pix / C_int | func lines, worst | 3.07 | 3.31 | 3.08 | 5 (tt), 10 | % |
| Gain | 4 pF | 7.00 | 7.72 | 8.60 | reported | mV/nA |
| Gain | 12 pF | 2.35 | 2.59 | 2.88 | reported | mV/nA |
| INL of 1.5 V full scale | 4 pF / 12 pF | 0.005 / 0.024 | 0.005 / 0.019 | 0.011 / 0.012 | 0.2 | % |
| Range gain ratio | 20 samples | | 2.982 to 2.984 | | 2.97 to 3.03 | |
| Output offset, mean +- 3 sigma | zero net current, no trim | | -2.21 to 2.61 | | +-10 | mV |
| Readout noise, bolometer excluded (estimate) | 4 pF | 384 | 510 | 673 | 650 (520 stretch at tt) | uV rms |
| Held output shift under supply ripple | 50 mV peak, 1 and 1.0156 MHz | 1.02 | 1.14 | 1.31 | 2 | mV |
| Supply current, skimming included | VDD, mean over a line | | 84.96 | | 90 | uA |
| Phase margin, integrating | 2 pF line, worse range | 61.6 | 63.1 | 62.7 | 60 | deg |
| Phase margin, auto-zero loop | | 90.0 | 90.0 | 90.0 | 60 | deg |
| Bias and VREF start-up | supply ramps of 10 us and 1 ms | 16.7 | 11.5 | 7.6 | 20 | us |
| Reset plus auto-zero time | | 6.24 | 6.24 | 6.24 | 2 (stretch) | us |
| COL impedance while integrating | 4 pF / 12 pF, 10 kHz | 3648 / 3118 | 3304 / 2821 | 2982 / 2542 | 2500 (own check) | ohm |
| OTA g_m | `bench/block/ota_dc.sp` | 465 | 374 | 317 | | uS |
| Nulling ratio N | noise bench | 295 | 178 | 113 | | |
| VREF | `bench/block/bias_dc.sp` | 1.179 | 1.203 | 1.220 | 1.20 +- 0.04 | V |

![Transfer curve at tt](plots/transfer_tt.png)

![Readout noise terms at the three corners](plots/noise_terms.png)
