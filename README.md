# Quirnel

Quirnel is a trimmed 4-path mixer-first I/Q receiver front end for the sub-GHz radio of a wireless microcontroller.
It covers an LO of 0.4 to 1.0 GHz from a differential clock at twice the LO, and it is built in IHP SG13G2 with sg13_lv MOS, rsil, rppd and cap_cmim for a 1.08 to 1.32 V supply and -40 to 85 C.
The antenna drives the switch network directly.
A switched C1 bank makes a bandpass at the antenna node, and a series resistor into a switched C2 bank forms a notch path whose current is subtracted at the virtual ground of the baseband amplifier, so the receiver filters to second order ahead of any active stage.
A 4-bit delay trim on each LO phase sets the I/Q phase in production, and a 4-bit gain trim in the Q amplifier's feedback sets the I/Q amplitude, for an image rejection of 35 dB after trim.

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
 trim[19:16] ─ gain trim in bbamp Q's feedback (bbamp I has the same network at mid code)
 bias (constant-gm reference, start-up, enable, vcm, start-up clamp) ─ both bbamps
```

## Ports

| port | direction | function |
|---|---|---|
| rf | in | single-ended RF input from a 50 ohm source, DC blocked off chip (the benches use 1 nF) |
| clk2x_p, clk2x_n | in | differential clock at 2 fLO (0.8 to 2.0 GHz), AC coupled, duty 49.5 to 50.5% at the differential crossing |
| trim[19:0] | in | delay code of phase k (0 to 3) on trim[4k+3:4k] and I/Q gain code of the Q amplifier on trim[19:16], mid code 8 on each field, CMOS levels |
| en | in | high enables the bias and the clock buffer |
| bbi_p, bbi_n, bbq_p, bbq_n | out | differential I and Q baseband at the common mode vcm = 0.23 VDD; each output drives at most 2 pF to ground, each pair at least 20 kohm across |
| vdda, vddlo, vss | supply | analog supply, clock supply (both at VDD), ground |

The outputs sit at vcm, about 0.28 V at 1.2 V, and the next stage must accept that common mode.

## Results

The figures below are at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
The receiver benches simulate clkgen and swbank extracted from their drawings (capacitance only, with each device's fingers merged back into one) and capbank, bbamp and bias on their schematics.
Every figure in the table comes from one whole CI run (`.ci/run` on a clean clone with an empty HOME, commit 1555027, 2026-12-23).
The receiver benches run at mid code on every trim field.
The real-number model and its bench are newer than that run, and their figures below come from `signoff sim` runs.
Rows that are not met stand in `signoff/pending` with their reasons.

| row | limit | tt | slow | fast | bench | state |
|---|---|---|---|---|---|---|
| conversion gain at fLO+10 MHz | 12 dB min | 16.80 dB | 14.13 dB | 17.74 dB | rx_gain | met |
| gain at +10 MHz less gain at +80 MHz | 15 dB min | 23.39 dB | 26.24 dB | 21.04 dB | rx_gain | met |
| power at fLO 0.9 GHz | 18 mW max (tt) | 15.53 mW | 10.44 mW | 22.86 mW | rx_gain | met at tt |
| blocker desense, -5 dBm at +80 MHz, extracted core | 1 dB max (slow, fast) | | 0.159 dB | 0.004 dB | blocker | met |
| image rejection, untrimmed, three seeds | printed | 30.4 to 48.5 dB | 26.1 to 36.2 dB | 32.4 to 42.6 dB | irr | stretch row, printed |
| image rejection after trim | 35 dB min | | | | irr | pending: no model or phase trim procedure yet |
| shortest phase duty, fLO 1.0 GHz | 22% min | 23.59% | 23.02% | 23.67% | clkgen | met |
| longest phase duty | 25% max | 24.49% | 24.33% | 24.69% | clkgen | met |
| non-overlap gap, mid code | 0 ps min | 8.53 ps | 11.93 ps | 7.61 ps | clkgen | met |
| smallest trim step | 1.7 ps min | 2.31 ps | 2.96 ps | 1.87 ps | clkgen | met |
| largest trim step | 4 ps max | 2.70 ps | 3.66 ps | 2.13 ps | clkgen | met |
| divider start, own row | 4 LO cycles max | 0.83 | 2.39 | 0.60 | clkgen | met |
| gap at the worst permitted code pair (n_max = 3 at every corner), own row | 0 ps min | 1.06 ps | 2.25 ps | 1.63 ps | clkgen | met |
| differential loop phase margin, gain codes 0, 8 and 15 | 55 deg min | 71.7 deg | 66.2 deg | 70.7 deg | ota_loop | met |
| common-mode loop phase margin, gain codes 0, 8 and 15 | 55 deg min | 75.8 deg | 76.8 deg | 69.8 deg | ota_loop | met |
| bias start-up | 10 us max | 0.975 us | 0.979 us | 0.969 us | startup | met |
| bbamp start-up, outputs within 10 mV of vcm | 10 us max | 2.84 us | 4.11 us | 2.68 us | startup | met |
| lowest vcm under the start-up clamps, own row | 95% min | 97.0% | 96.0% | 97.2% | startup | met |
| smallest gain trim step, own row | 0.10 dB min | 0.144 dB | 0.149 dB | 0.142 dB | bbamp_gain | met |
| largest gain trim step, own row | 0.20 dB max | 0.191 dB | 0.194 dB | 0.190 dB | bbamp_gain | met |
| gain at code 0 less mid code, own row | -1.2 dB max | -1.253 dB | -1.283 dB | -1.245 dB | bbamp_gain | met |
| gain at code 15 less mid code, own row | +1.1 dB min | +1.256 dB | +1.286 dB | +1.247 dB | bbamp_gain | met |
| gain trim span (code 15 less code 0), own row | 2.006 to 3.010 dB | 2.508 dB | 2.568 dB | 2.492 dB | bbamp_gain | met |
| noise figure, frozen-phase estimate | 8 dB (stretch) | 35.4 dB | 36.4 dB | 34.7 dB | noise | stretch row, printed; reads high, see the design notes |
| model against transistors, 0.5 and 0.9 GHz | 1 dB max | | | | model | not in a CI run yet, see below |

The irr bench prints, for each seed, the rejection with the Q to I gain ratio and the I-to-Q phase beside it:

| seed | tt | slow | fast |
|---|---|---|---|
| 1 | 48.5 dB, +0.05 dB, 89.73 deg | 32.9 dB, -0.22 dB, 87.85 deg | 42.6 dB, +0.13 dB, 90.21 deg |
| 2 | 30.4 dB, -0.46 dB, 88.40 deg | 26.1 dB, -0.79 dB, 87.68 deg | 32.4 dB, -0.36 dB, 88.62 deg |
| 3 | 39.6 dB, -0.00 dB, 88.80 deg | 36.2 dB, -0.01 dB, 88.22 deg | 41.8 dB, -0.03 dB, 89.10 deg |

Every ratio lies within the gain trim's -1.2 to +1.1 dB.
`make gaintrim` (commit 7070e0d, the same netlist and seeds as irr at tt and slow) set the gain code from each sample's ratio and bbamp_gain's table and left at most 0.071 dB of ratio on every sample, so the trimmed rejection rests on the phase trim (design notes, gain trim on the receiver).
The gain trim steps are 0.06 to 0.09 degrees of I/Q phase each, 0.9 to 1.4 degrees over the whole range.

Both drawn cells pass their own sign-off in the same CI run.
swbank (`signoff run signoff/swbank.toml`) passes DRC, LVS, its path row through Rm or Rn and its switch (44.5 to 46.9 ohm over the corners) and its planted layout fault.
clkgen (`signoff run signoff/clkgen.toml`) passes DRC, LVS and its phase_duty row (widest phase 24.7%).
Each margin is the worst of both amplifiers, all four held phases, no load against the full baseband load, and Q gain codes 0, 8 and 15, and code 0 is the worst.
At tt the I-to-Q phase is +89.97 degrees, so Q leads I for a tone above fLO as the phase order intends, and the power splits into 6.05 mW from vdda and 9.48 mW from vddlo.
The 75 ns and 100 ns windows of rx_gain agree within 0.04 dB and 0.13 degrees at every corner.
On the extracted clkgen the width at codes 0 and 15 stays within 0.98 ps of the width at mid code, and the weakest LO edge weight is 0.74, 0.37 and 0.88 at tt, slow and fast (pending, clock_edge_timing).

`make duty` (irr at mid code, tt, schematic, two mismatch seeds, with the first-cut bbamp and clock generator) recorded an untrimmed image rejection of 33.9 and 32.8 dB at 49.5% clk2x duty, 43.9 and 57.6 dB at 50.5%, against 39.0 and 38.3 dB at 50% from the irr bench in the same state.
It has not been run again on the present design.
The real-number model (`model/quirnel_rx.sv`) takes its parameters from five block decks at the corner, and the model bench compares it with rx_gain's deck at 0.5 and 0.9 GHz.
It reads 0.381 and 0.112 dB from the transistors at tt (bench model, `signoff sim`, commit ec01bf4); at slow the same decks run one by one on signoff's slow netlists gave 0.01 and 0.30 dB, and fast has not been run at that commit.
signoff gives each bench its own folder, so the model bench runs its own receiver transients at both frequencies, 0.9 GHz included, rather than taking rx_gain's record.

The design notes give the details, the crossings and the open design faults, and the layout note gives the drawn cells.

### Cost

The whole CI run named above took 42 minutes on this machine's 8 cores, of which the receiver configuration's spec check took 39 minutes.
For its first 25 minutes three other whole-receiver transients shared the machine with it, so eleven simulations ran on eight cores.
One whole-receiver transient (rx_gain at tt, 200 ns at a 1.8 GHz clock, extracted core with merged fingers) took 19 minutes of wall time there and an irr sample at tt 16 minutes, against 8.6 and 8.3 minutes of one core in the previous whole run (commit 7e132c6, 25.7 minutes, seven other runs on the machine).
Most of the time goes to the 16 receiver transients (rx_gain 3, irr 9, blocker 2 decks of two).
ota_loop at three gain codes took 45 s at tt in one `signoff sim` run (commit 4b404d8), against 7.8 s at one code.
On a machine with 2 cores the same work would take about four times as long, so the model and the trimmed irr must share the existing decks.
The model bench adds two receiver transients at each corner, six in all, and took 9.7 minutes at tt in one `signoff sim` run (commit ec01bf4), of which the block decks took 70 s.
One model evaluation of 200 ns takes about 0.6 s of one core in a batch of ten.

## Use

The receiver at the typical corner (rx_gain bench, one whole-receiver transient):

    make typical

The tests, which CI runs through `.ci/run`:

    make test

`make test` runs the unit tests of the measurement code, prints the open items of `signoff/pending`, draws the layout, runs `signoff run signoff/swbank.toml` and `signoff run signoff/clkgen.toml` (DRC, LVS and each drawn block's own row) and then `signoff run signoff/quirnel.toml` over every bench at the tt, slow and fast corners.

The receiver's image rejection before and after trim at the two ends of the clk2x duty range, at tt on two mismatch seeds, is a record outside CI (DUTY_JOBS sets the cores, 4 by default):

    make duty

The production trim of one part from tester records (the datasheet gives its use):

    python3 -m quirnel.trim tester PART_FOLDER --gain-table bbamp_gain.csv --n-max 3

The datasheet's curves, from the records of the last `signoff run signoff/quirnel.toml` in `build/signoff/quirnel`:

    make plots

The drawn core (swbank and clkgen) is written to `build/layout/` by a klayout.db script, and `make picture` redraws its picture in `doc/`:

    make layout

Each block's shortest bench (clkgen, ota_loop, bbamp_gain, startup) at the corner crossings that CI does not run (ss at 85 C, ff at -40 C, ff at 1.08 V and 85 C, and each process with the opposite passives) is a record outside CI, and so is rx_gain at the same crossings:

    make crossings
    make crossings_rx

The gain trim on the receiver, at tt and slow on irr's three mismatch seeds, is a record outside CI.
Each deck runs irr at mid code, sets the gain code from that sample's I/Q amplitude ratio and bbamp_gain's table, and runs the transient again in the same sample:

    make gaintrim

The design notes give every figure of these records with its command.

The model bench alone, and the model's block characterisation alone:

    signoff sim signoff/quirnel.toml model --corner tt
    signoff sim signoff/quirnel.toml model_blocks --corner tt

`quirnel.model.Runner` compiles the model once in a folder and evaluates a batch of trim code sets in one vvp call, each a 200 ns transient with a tone at fLO+10 MHz.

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
