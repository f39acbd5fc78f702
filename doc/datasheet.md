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
- IREF must sink 30 uA at the pin's own level, which is 0.7 V at tt and as low as 0.14 V at ss_3v0_m40.
- ISK_DUMP must be held at VREF, so the skim source sees the same voltage in and out of integration.
- The first line after reset can read up to 8 mV off (ss, -40 C) and should be discarded; the lines after it
  are in steady state.

## Characteristics

CHARACTERISTICS_TABLE
