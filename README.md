# Quirnel

Quirnel is a trimmed 4-path mixer-first I/Q receiver front end for the sub-GHz radio of a wireless microcontroller.
It covers an LO of 0.4 to 1.0 GHz from a differential clock at twice the LO, and it is built in IHP SG13G2 with sg13_lv MOS, rsil, rppd and cap_cmim for a 1.08 to 1.32 V supply and -40 to 85 C.
The antenna drives the switch network directly.
A switched C1 bank makes a bandpass at the antenna node, and a series resistor into a switched C2 bank forms a notch path whose current is subtracted at the virtual ground of the baseband amplifier, so the receiver filters to second order ahead of any active stage.
A 4-bit delay trim on each LO phase sets the I/Q phase in production, for an image rejection of 35 dB after trim.

```
 rf ──┬── 20k rppd ── vcm
 50R  ├───────────────── C1 bank (4 x C1, lo0..lo3) ── vss
      ├── Rm ── z ──┬─ lo0 ─ vgi_p ┐
      │             ├─ lo2 ─ vgi_n ┴─ bbamp I ─ bbi_p/n       Rf||Cf around each bbamp
      │             ├─ lo1 ─ vgq_p ┐                          Cvg on each virtual ground
      │             └─ lo3 ─ vgq_n ┴─ bbamp Q ─ bbq_p/n
      └── Rn ── y ──┬─ lo0 ─ C2_0 ─ vgi_n   (opposite input: the notch current subtracts)
                    ├─ lo2 ─ C2_2 ─ vgi_p
                    ├─ lo1 ─ C2_1 ─ vgq_n
                    └─ lo3 ─ C2_3 ─ vgq_p
 clk2x_p/n ─ clkgen (buffer, divide-by-2, AND, 4-bit trim, drivers) ─ lo0..lo3
 bias (constant-gm reference, start-up, enable, vcm, start-up clamp) ─ both bbamps
```

## Ports

| port | direction | function |
|---|---|---|
| rf | in | single-ended RF input from a 50 ohm source, DC blocked off chip (the benches use 1 nF) |
| clk2x_p, clk2x_n | in | differential clock at 2 fLO (0.8 to 2.0 GHz), AC coupled, duty 49.5 to 50.5% at the differential crossing |
| trim[15:0] | in | delay code of phase k on trim[4k+3:4k], mid code 8 |
| en | in | high enables the bias and the clock buffer |
| bbi_p, bbi_n, bbq_p, bbq_n | out | differential I and Q baseband at the common mode vcm = 0.23 VDD; each output drives at most 2 pF to ground, each pair at least 20 kohm across |
| vdda, vddlo, vss | supply | analog supply, clock supply (both at VDD), ground |

The outputs sit at vcm, about 0.28 V at 1.2 V, and the next stage must accept that common mode.

## Results

The figures below are at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
The receiver benches simulate swbank extracted from its drawing (capacitance only) and every other block on its schematic with estimated wire loads.
The clock rows come from the clkgen bench on the schematic, the margins and start-up from the schematics with swbank extracted.
The real-number model does not exist yet.
Each row names its run in the last column, and rows that are not met stand in `signoff/pending` with their reasons.

| row | limit | tt | slow | fast | run | state |
|---|---|---|---|---|---|---|
| conversion gain at fLO+10 MHz | 12 dB min | 16.26 dB | 12.57 dB | 17.44 dB | rx_gain, `signoff sim` | met |
| gain at +10 MHz less gain at +80 MHz | 15 dB min | 23.28 dB | 26.75 dB | 20.78 dB | rx_gain, `signoff sim` | met |
| power at fLO 0.9 GHz | 18 mW max (tt) | 16.8 mW | 11.4 mW | 24.5 mW | rx_gain, `signoff sim` | met at tt |
| blocker desense, -5 dBm at +80 MHz | 1 dB max (slow, fast) | | 0.25 dB | -0.003 dB | blocker, CI | met with swbank extracted and clkgen on its schematic; not rerun since clkgen was drawn |
| image rejection, untrimmed, three seeds | printed | 27.2 to 33.4 dB | 20.7 to 31.0 dB | 30.8 to 36.3 dB | irr, CI | stretch row, printed; I/Q gain errors of up to 1.34 dB from the clock generator's width mismatch (pending, iq_balance) |
| image rejection after trim | 35 dB min | | | | irr | pending: no model or trim procedure yet |
| shortest phase duty, fLO 1.0 GHz | 22% min | 23.40% | 22.24% | 23.62% | clkgen, `signoff sim` | met |
| longest phase duty | 25% max | 24.26% | 23.34% | 24.59% | clkgen, `signoff sim` | met |
| non-overlap gap, mid code | 0 ps min | 11.8 ps | 21.9 ps | 9.0 ps | clkgen, `signoff sim` | met |
| smallest trim step | 1.7 ps min | 2.32 ps | 3.08 ps | 1.83 ps | clkgen, `signoff sim` | met |
| largest trim step | 4 ps max | 2.84 ps | 3.78 ps | 2.26 ps | clkgen, `signoff sim` | met |
| divider start, own row | 4 LO cycles max | 0.80 | 2.31 | 0.59 | clkgen, `signoff sim` | met |
| gap at the worst permitted code pair, own row | 0 ps min | 1.53 ps | 1.17 ps | 0.89 ps | clkgen, `signoff sim` | met |
| differential loop phase margin | 55 deg min | 74.3 deg | 67.9 deg | 73.7 deg | ota_loop, `signoff sim` | met |
| common-mode loop phase margin | 55 deg min | 77.0 deg | 78.4 deg | 70.1 deg | ota_loop, `signoff sim` | met |
| bias start-up | 10 us max | 0.975 us | 0.979 us | 0.969 us | startup, `signoff sim` | met |
| bbamp start-up, outputs within 10 mV of vcm | 10 us max | 2.84 us | 4.11 us | 2.68 us | startup, `signoff sim` | met |
| lowest vcm under the start-up clamps, own row | 95% min | 97.0% | 96.0% | 97.3% | startup, `signoff sim` | met |
| noise figure, frozen-phase estimate | 8 dB (stretch) | 35.5 dB | 36.5 dB | 34.8 dB | noise, CI | stretch row, printed; reads high, see the design notes |
| model against transistors, 0.5 and 0.9 GHz | 1 dB max | | | | model | pending: no model yet |

The drawn switch bank passes its own sign-off (`signoff run signoff/swbank.toml`: DRC, LVS, and a path through Rm or Rn and its switch of 45.1, 47.0 and 44.5 ohm at tt, slow and fast, with Rm and Rn paths within 0.54% of each other over five mismatch seeds).
Each margin is the worst of both amplifiers, all four held phases, and no load against the full baseband load.
At tt the I-to-Q phase is +89.8 degrees, so Q leads I for a tone above fLO as the phase order intends, and the power splits into 6.0 mW from vdda and 10.8 mW from vddlo.
The 75 ns and 100 ns windows of rx_gain agree within 0.05 dB and 0.08 degrees at every corner.

`make duty` (irr at mid code, tt, schematic, two mismatch seeds, with the first-cut bbamp and clock generator) recorded an untrimmed image rejection of 33.9 and 32.8 dB at 49.5% clk2x duty, 43.9 and 57.6 dB at 50.5%, against 39.0 and 38.3 dB at 50% from the irr bench in the same state.
It has not been run again on the present design.
The design notes give the details, the crossings and the open design faults.

### Cost

One whole-receiver transient (rx_gain, 200 ns at a 1.8 GHz clock) takes 15 to 25 minutes of one core with swbank extracted, about twice the schematic's 4.6 minutes, because Magic gives every finger of a switch its own device.
The whole CI run (`.ci/run` on a clean clone with an empty HOME, 2026-12-23) took 68.5 minutes on this machine's 8 cores, of which the receiver configuration's spec check took 65 minutes, against the 30 minutes that we aim at.
Most of it goes to the 16 receiver transients (rx_gain 3, irr 9, blocker 2 decks of two), which now run on the extracted swbank.
On a machine with 2 cores the same run would pass the 120-minute limit, so fewer devices in the extracted netlist or fewer receiver transients are needed before the model and the trimmed irr add theirs.
The same CI run reproduced every rx_gain, clkgen, ota_loop and startup figure in the table above to the printed digits.

## Use

The receiver at the typical corner (rx_gain bench, one whole-receiver transient):

    make typical

The tests, which CI runs through `.ci/run`:

    make test

`make test` runs the unit tests of the measurement code, prints the open items of `signoff/pending`, draws the layout, runs `signoff run signoff/swbank.toml` and `signoff run signoff/clkgen.toml` (DRC, LVS and each drawn block's own row) and then `signoff run signoff/quirnel.toml` over every bench at the tt, slow and fast corners.

The receiver's image rejection at the two ends of the clk2x duty range, at tt on two mismatch seeds, is a record outside CI:

    make duty

The drawn core (swbank and clkgen) is written to `build/layout/` by a klayout.db script, and `make picture` redraws its picture in `doc/`:

    make layout

Each block's shortest bench (clkgen, ota_loop, startup) at the corner crossings that CI does not run (ss at 85 C, ff at -40 C, ff at 1.08 V and 85 C, and each process with the opposite passives) is a record outside CI:

    make crossings

rx_gain has run at the crossings too, and the design notes give every figure there with its command.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, KLayout, Python 3 with numpy, pytest and the klayout module, and the sign-off command `signoff`.
Sign-off judges every figure against the specification's locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which is the state of this release.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the top level `quirnel_rx.sp` |
| benches | ngspice testbenches, one a figure group |
| quirnel | Python measurement code that turns bench records into figures |
| signoff | sign-off configuration, the locked limits and the pending list |
| layout | klayout.db drawing of the core and the script that draws its picture |
| tests | unit tests of the measurement code, and the planted faults in `tests/faults` |
| doc | design review, design notes and the layout note |
