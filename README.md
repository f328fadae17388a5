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

The figures below come from one `signoff run` of CI on a clean clone (2026-12-22), on the schematics with estimated wire loads, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
No block is drawn yet, so no figure comes from an extracted layout, and the real-number model does not exist yet.
Rows that are not met stand in `signoff/pending` with their reasons.

| row | limit | tt | slow | fast | bench | state |
|---|---|---|---|---|---|---|
| conversion gain at fLO+10 MHz | 12 dB min | 16.4 dB | 11.7 dB | 17.3 dB | rx_gain | missed at slow, pending |
| gain at +10 MHz less gain at +80 MHz | 15 dB min | 23.4 dB | 27.4 dB | 21.2 dB | rx_gain | met |
| power at fLO 0.9 GHz | 18 mW max (tt) | 13.1 mW | 8.5 mW | 19.6 mW | rx_gain | met at tt |
| blocker desense, -5 dBm at +80 MHz | 1 dB max (slow, fast) | | 0.29 dB | 0.03 dB | blocker | met on the schematic; the extracted core is pending |
| image rejection, untrimmed, three seeds | printed | 36.0 to 39.9 dB | 19.8 to 28.3 dB | 35.6 to 39.6 dB | irr | stretch row, printed |
| image rejection after trim | 35 dB min | | | | irr | pending: no model or trim procedure yet |
| shortest phase duty, fLO 1.0 GHz | 22% min | 23.8% | 19.9% | 23.1% | clkgen | missed at slow, pending |
| longest phase duty | 25% max | 23.8% | 20.0% | 23.1% | clkgen | met |
| non-overlap gap, mid code | 0 ps min | 11.9 ps | 49.9 ps | 19.1 ps | clkgen | met |
| smallest trim step | 1.7 ps min | 2.31 ps | 1.90 ps | 1.63 ps | clkgen | missed at fast, pending |
| largest trim step | 4 ps max | 2.85 ps | 3.84 ps | 1.99 ps | clkgen | met |
| differential loop phase margin | 55 deg min | 70.4 deg | 64.2 deg | 70.5 deg | ota_loop | met |
| common-mode loop phase margin | 55 deg min | 70.7 deg | 72.7 deg | 64.7 deg | ota_loop | met |
| bias start-up | 10 us max | 0.97 us | 0.98 us | 0.97 us | startup | met |
| bbamp start-up, outputs within 10 mV of vcm | 10 us max | 4.27 us | 5.54 us | 3.56 us | startup | met |
| noise figure, frozen-phase estimate | 8 dB (stretch) | 35.5 dB | 36.5 dB | 34.8 dB | noise | stretch row, printed; reads high, see the design notes |
| model against transistors, 0.5 and 0.9 GHz | 1 dB max | | | | model | pending: no model yet |

Each margin is the worst of both amplifiers, all four held phases, and no load against the full baseband load.
At tt the I-to-Q phase is +89.9 degrees, so Q leads I for a tone above fLO as the phase order intends, and the power splits into 6.0 mW from vdda and 7.1 mW from vddlo.
The clkgen bench also records the I-pair less Q-pair pulse width at mid code: -0.31 ps at 50% clk2x duty, -3.51 ps at 49.5% and +2.90 ps at 50.5% at tt.

`make duty` (irr at mid code, tt, schematic, two mismatch seeds, with the first-cut bbamp) recorded an untrimmed image rejection of 33.9 and 32.8 dB at 49.5% clk2x duty, 43.9 and 57.6 dB at 50.5%, against 39.0 and 38.3 dB at 50% from the irr bench in the same state.
The design notes give the details.

### Cost

One whole-receiver transient (rx_gain, 200 ns at a 1.8 GHz clock) takes 4.6 minutes of one core at tt and 5.0 minutes at slow (`signoff sim`, schematic).
The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 14.3 minutes on this machine's 8 cores, of which `signoff run` took 14.0.
Most of the time goes to the 15 receiver transients (rx_gain 3, irr 9, blocker 2 with two transients each).
A run of 300 ns showed that the tones settle within 0.03 dB by 100 ns, so the benches keep 100 ns of settling ahead of the 100 ns window.

## Use

The receiver at the typical corner (rx_gain bench, one whole-receiver transient):

    make typical

The tests, which CI runs through `.ci/run`:

    make test

`make test` runs the unit tests of the measurement code, prints the open items of `signoff/pending`, draws the layout, runs `signoff run signoff/swbank.toml` (DRC, LVS and the drawn switch bank's own row) and then `signoff run signoff/quirnel.toml` over every bench at the tt, slow and fast corners.

The receiver's image rejection at the two ends of the clk2x duty range, at tt on two mismatch seeds, is a record outside CI:

    make duty

The drawn core (swbank so far) is written to `build/layout/` by a klayout.db script, and `make picture` redraws its picture in `doc/`:

    make layout

Each block's shortest bench (clkgen, ota_loop, startup) at the corner crossings that CI does not run (ss at 85 C, ff at -40 C, ff at 1.08 V and 85 C, and each process with the opposite passives) is a record outside CI:

    make crossings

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
