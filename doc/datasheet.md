# Quirnel datasheet

Quirnel is a 4-path mixer-first I/Q receiver front end for the sub-GHz radio of a wireless microcontroller, built in IHP SG13G2 (sg13_lv MOS, rsil, rppd and cap_cmim).
The LO runs from 0.4 to 1.0 GHz and is made on chip from a differential clock at twice the LO.
The antenna drives the switch network directly, and a second-order switch-RC kernel filters ahead of any active stage: a switched C1 bank forms a bandpass at the antenna node, and a series resistor into a switched C2 bank forms a notch path whose current is subtracted at the virtual ground of the baseband amplifier.
Each LO phase has a 4-bit delay trim and the Q amplifier a 4-bit gain trim, and a production test sets both for an image rejection of 35 dB or more, except at the top of the LO range at slow, which misses it on one of three mismatch samples (open items, irr_high_end).

## Block diagram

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
 rxctl (clk, rst_n, trim_in, load, en_req) ─ trim[19:0], en
```

## Ports

| port | direction | function |
|---|---|---|
| rf | in | single-ended RF input from a 50 ohm source, DC blocked off chip (1 nF in every bench) |
| clk2x_p, clk2x_n | in | differential clock at twice the LO, AC coupled |
| bbi_p, bbi_n, bbq_p, bbq_n | out | differential I and Q baseband at the common mode vcm |
| trim[19:0] | in (core) | delay code of phase k on trim[4k+3:4k] and the Q amplifier's gain code on trim[19:16], mid code 8 on each field, CMOS levels, from rxctl |
| en | in (core) | high enables the bias and the LO drivers, from rxctl; clkgen's input buffer and divider run whenever clk2x runs, so clk2x must be stopped to save their power |
| vdda, vddlo, vss | supply | analog supply, clock supply (both at VDD), ground |
| clk | in | register clock of rxctl, up to 50 MHz |
| rst_n | in | asynchronous reset of rxctl, active low |
| trim_in[19:0] | in | production trim code: delay code of phase k (0 to 3) on bits 4k+3 to 4k, gain code of the Q amplifier on bits 19 to 16 |
| load | in | copies trim_in into the trim register on a clock edge |
| en_req | in | request to receive |
| loaded | out | high once a code has been loaded since reset |

rxctl drives the core's trim[19:0] and en.
Reset sets every trim field to mid code 8 and en low, and en follows en_req only once a code has been loaded since reset, so the receiver never runs untrimmed after a reset.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdda, vddlo (equal) | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| LO frequency fLO | 0.4 | | 1.0 | GHz |
| clk2x frequency | 0.8 | | 2.0 | GHz |
| clk2x duty at the differential crossing | 49.5 | 50 | 50.5 | % |
| clk2x level, each side, open circuit behind 50 ohm | 1.2 | | | V peak to peak |
| source resistance at rf | | 50 | | ohm |
| load on each baseband output to ground | | | 2 | pF |
| load across each baseband pair | 20 | | | kohm |
| rxctl clock | | | 50 | MHz |

A weaker clk2x fails the clock rows at the slow corner, where the divider can stop with one LO phase held high.

The baseband outputs sit at the common mode vcm, which the bias block sets near 0.23 VDD.
It measures 0.292, 0.269 and 0.318 V at tt, slow and fast (model_blocks, CI run named under Results), so the next stage must accept 0.27 to 0.32 V.
A 20 kohm rppd tie holds rf at vcm while en is low, so rf needs a DC block.

## Trim procedure

Every part is trimmed in production by `quirnel/trim.py`, which runs on the tester and talks to the part through records of its baseband outputs.
A width difference between the I and Q pulses is a fixed time, so the I/Q amplitude ratio that it makes grows with fLO, while the gain code's correction does not.
The LO range is therefore split into four bands, each trimmed at its own fLO: the two lower bands at their middles, and the 0.8 to 0.925 GHz band at 0.9 GHz.
Near 1 GHz the width difference itself grows with fLO at slow, where clkgen's divider latches do not settle within a clk2x half period, so the top band is trimmed at 0.975 GHz, above its middle.

| band | trimmed at fLO | records in |
|---|---|---|
| 0.4 to 0.6 GHz | 0.5 GHz | PART_FOLDER/flo-500 |
| 0.6 to 0.8 GHz | 0.7 GHz | PART_FOLDER/flo-700 |
| 0.8 to 0.925 GHz | 0.9 GHz | PART_FOLDER/flo-900 |
| 0.925 to 1.0 GHz | 0.975 GHz | PART_FOLDER/flo-975 |

An fLO on the edge between two bands belongs to the upper band.
The application stores the four trim words and loads the word of the band that holds its LO through rxctl's trim_in and load each time the LO moves to another band.
A load while en is high takes effect at the next clock edge, and en stays high.

At slow, where the I/Q ratios are largest, each band's trim gives these rejections at its edges on irr's three mismatch seeds (extracted core):

| fLO | codes of the band trimmed at | seed 1 | seed 2 | seed 3 | run |
|---|---|---|---|---|---|
| 0.4 GHz | 0.5 GHz | 51.76 dB | 52.21 dB | 43.08 dB | A |
| 0.6 GHz | 0.5 GHz | 52.14 dB | 44.13 dB | 51.92 dB | B |
| 0.6 GHz | 0.7 GHz | 65.41 dB | 44.84 dB | 51.51 dB | B |
| 0.8 GHz | 0.7 GHz | 45.01 dB | 42.21 dB | 56.82 dB | B |
| 0.8 GHz | 0.9 GHz | 42.83 dB | 52.45 dB | 52.68 dB | E |
| 0.925 GHz | 0.9 GHz | 41.13 dB | 37.37 dB | 42.13 dB | F |
| 0.925 GHz | 0.975 GHz | 41.08 dB | 37.71 dB | 40.26 dB | F |
| 1.0 GHz | 0.975 GHz | 46.17 dB | 30.79 dB | 41.47 dB | E |

A is the irr_low_band bench, now in `make bands`, run as `signoff sim signoff/quirnel.toml irr_low_band --corner slow`, and B `signoff sim benches/bands.toml irr_mid_band irr_low_band_top --corner slow`, both at commit bad9686 (the low band's two benches are one since, irr_low_band, which trims the band once for both of its edges); C is `make bands` and D the irr bench of the CI run, both at commit 827d4ca and stopped before their end, with the figures read from their complete records; E is the irr_top_band and irr_high_band benches of `make bands`, run as `signoff sim benches/bands.toml irr_top_band irr_high_band --corner slow -j 6` at commit 066dab2, when the two upper bands met at 0.95 GHz, with their transients at 0.8, 0.95 and 1.0 GHz; F is the same two trims with a transient at 0.925 GHz on either band's codes (`signoff sim --corner slow --samples 3` of two benches outside the project, `python3 -m quirnel.irr --checks 925@900` and `python3 -m quirnel.irr --bands 975 --checks 925@975`, at commit 066dab2).
Each band is trimmed at the same fLO as in those runs, and E and F chose the same codes on every seed.
Inside the top band, at 0.95 GHz, its codes read 41.82, 41.94 and 42.65 dB, where the 0.9 GHz band's codes read 40.76, 33.03 and 45.80 dB (E).
Seed 2 misses 35 dB at 1.0 GHz, because clkgen's pulse widths drift at slow near 1 GHz (open items, irr_high_end); held at the 0.9 GHz band's codes, it read 26.36 dB there (D).
The top band was run at slow alone.
Held at the codes that the 0.9 GHz band's trim chose, the same seeds read 51.76, 33.51 and 42.84 dB at 0.4 GHz (C); seed 1's search chose the same codes at 0.5 and 0.9 GHz, and seed 3's at 0.7 and 0.9 GHz.

In each band the tester injects a tone at fLO + 10 MHz at the band's trim frequency, and for each code that the procedure asks for it writes the differential I and Q outputs to `codes-P0-P1-P2-P3-G.txt` in the band's folder, with the columns time, i and q, covering at least 100 ns of settling and a 100 ns window.
The procedure takes each channel's mean over one LO period, which removes the LO's own feedthrough, fits the 10 MHz tone in the window with the offset and drift of each channel, and computes the image rejection from the I and Q amplitudes and phases.

    python3 -m quirnel.trim tester PART_FOLDER --gain-table bbamp_gain.csv --n-max 3 --gaps 8.5,8.5,8.5,8.5 --step 2.5

- Exit status 3 means that a record is missing, and the message names the file to measure and its fLO. The tester measures it and runs the command again, until the status is 0 (trimmed) or 1 (refused, with the reason and the band).
- The tester's own channel mismatch must be measured first in each band's folder, either as `exchanged.txt` (mid codes with the tester's I and Q inputs exchanged) or as `reference.txt` (one common reference on both inputs). Without either, the procedure refuses to trim.
- The gain code is set first, from the mid-code I/Q amplitude ratio and the corner's bbamp_gain table, and checked one code either way. Phase 0 stays at mid code, and phases 1 and 3 take turns, with phase 2 moving the other way once both are held. A delay code moves the I/Q ratio a little too, so the gain code is checked again at the phase codes found, and the phases are searched again after any change.
- No neighbouring pair of phases may differ by more than n_max codes, nor by more than floor((gap - 1 ps) / step) where the part's mid-code gaps are known (`--gaps`, `--step`). The gaps at 0.9 GHz serve every band. A gap at mid code is as wide or wider at a lower fLO: 0.5 to 1.3 ps wider at 0.5 GHz than at 0.9 GHz on irr's three seeds at tt and slow (irr records of the CI run at commit 827d4ca). At 0.975 GHz the smallest gap at mid code is 0.10 to 0.30 ps narrower than at 0.9 GHz on irr's three seeds at slow, inside the limit's 1 ps margin (run E above).
- A rejection below 0 dB at mid codes means that I and Q are swapped, and the part is refused.

The procedure prints the rejection before and after trim and the chosen codes of each band, and then the trim_in word of each band.
The clk2x duty moves the I/Q ratio by about 0.3 dB and the phase by about 1 degree over its 49.5 to 50.5% range (`make duty`, design notes), so the tester's clock must have the application's duty.

## Results

Every figure below comes from one whole CI run (`.ci/run` on a clean clone with an empty HOME, commit 6c0eeda, 2026-12-23 to 2026-12-24) unless the row names another run.
The kind column says what was simulated.
"Extracted" means the receiver with clkgen and swbank extracted from their drawings (capacitance only, each device's fingers merged back into one) and capbank, bbamp and bias on their schematics (for clkgen's rows, the extracted clkgen in its own bench), "schematic" a block bench on the schematic, "model" the real-number model with parameters from block decks at the same corner, and "logic" Icarus or the OpenROAD flow.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
Limits marked "own" are the project's own rows beside the specification's.

| row | limit | tt | slow | fast | kind | bench |
|---|---|---|---|---|---|---|
| conversion gain at fLO+10 MHz | 12 dB min | 16.80 dB | 14.13 dB | 17.74 dB | extracted | rx_gain |
| gain at +10 MHz less gain at +80 MHz | 15 dB min | 23.39 dB | 26.25 dB | 21.04 dB | extracted | rx_gain |
| power at fLO 0.9 GHz | 18 mW max at tt | 15.53 mW | 10.44 mW | 22.86 mW | extracted | rx_gain |
| I-to-Q phase at mid codes, no mismatch | | 89.96 deg | 89.80 deg | 89.82 deg | extracted | rx_gain |
| blocker desense, -5 dBm at +80 MHz | 1 dB max at slow and fast | | 0.169 dB | 0.004 dB | extracted | blocker |
| image rejection at mid codes, three seeds | printed | 30.45 to 48.51 dB | 26.11 to 36.18 dB | 32.36 to 42.60 dB | extracted | irr |
| image rejection after trim, three seeds | 35 dB min, 40 dB stretch | 42.67 to 48.51 dB | 40.60 to 43.17 dB | 49.49 to 49.79 dB | extracted | irr |
| smallest gap at the chosen codes, three seeds | 0 ps min (own) | 1.70 ps | 1.84 ps | 1.30 ps | extracted | irr |
| shortest phase duty at fLO 1.0 GHz | 22% min | 23.59% | 23.02% | 23.67% | extracted | clkgen |
| longest phase duty at fLO 1.0 GHz | 25% max | 24.49% | 24.33% | 24.69% | extracted | clkgen |
| non-overlap gap at mid code | 0 ps min | 8.53 ps | 11.93 ps | 7.61 ps | extracted | clkgen |
| smallest trim step | 1.7 ps min | 2.31 ps | 2.96 ps | 1.87 ps | extracted | clkgen |
| largest trim step | 4 ps max | 2.70 ps | 3.66 ps | 2.13 ps | extracted | clkgen |
| divider start | 4 LO cycles max (own) | 0.83 | 2.39 | 0.60 | extracted | clkgen |
| gap at the worst permitted code pair, n_max 3 | 0 ps min (own) | 1.06 ps | 2.25 ps | 1.63 ps | extracted | clkgen |
| clkgen power at fLO 0.9 GHz | | 10.27 mW | 7.97 mW | 13.48 mW | extracted | clkgen |
| differential loop phase margin, gain codes 0, 8, 15 | 55 deg min | 71.7 deg | 66.2 deg | 70.7 deg | schematic | ota_loop |
| common-mode loop phase margin, gain codes 0, 8, 15 | 55 deg min | 75.8 deg | 76.8 deg | 69.8 deg | schematic | ota_loop |
| bias start-up | 10 us max | 0.975 us | 0.979 us | 0.969 us | schematic | startup |
| bbamp start-up, outputs within 10 mV of vcm | 10 us max | 2.84 us | 4.11 us | 2.68 us | schematic | startup |
| lowest vcm under the start-up clamps | 95% min (own) | 97.0% | 96.0% | 97.2% | schematic | startup |
| smallest gain trim step | 0.10 dB min (own) | 0.144 dB | 0.149 dB | 0.142 dB | schematic | bbamp_gain |
| largest gain trim step | 0.20 dB max (own) | 0.191 dB | 0.194 dB | 0.190 dB | schematic | bbamp_gain |
| gain at code 0 less mid code | -1.2 dB max (own) | -1.252 dB | -1.283 dB | -1.245 dB | schematic | bbamp_gain |
| gain at code 15 less mid code | +1.1 dB min (own) | +1.256 dB | +1.286 dB | +1.247 dB | schematic | bbamp_gain |
| gain trim span | 2.006 to 3.010 dB (own) | 2.508 dB | 2.568 dB | 2.492 dB | schematic | bbamp_gain |
| noise figure, frozen phase | printed | 35.36 dB | 36.41 dB | 34.66 dB | schematic | noise |
| noise figure, corrected estimate | 8 dB max, stretch | 13.31 dB | 14.45 dB | 12.55 dB | schematic | noise |
| first-order floor of the source and path resistance | printed | 3.70 dB | 3.84 dB | 3.65 dB | schematic | noise |
| model gain less transistors', 0.5 GHz | 1 dB max | 0.381 dB | 0.006 dB | 0.569 dB | model and extracted | model |
| model gain less transistors', 0.9 GHz | 1 dB max | 0.111 dB | 0.301 dB | 0.217 dB | model and extracted | model |
| bbamp open-loop gain with its real load | 60 min (own) | 73.9 | 68.2 | 72.1 | schematic | model_blocks |
| bbamp open-loop gain at 10 MHz | 25 min (own) | 40.0 | 30.7 | 46.7 | schematic | model_blocks |
| output common mode vcm | | 0.292 V | 0.269 V | 0.318 V | schematic | model_blocks |
| logic bench failures | 0 max | 0 | | | logic | rxctl_bench |
| outputs unknown after reset | 0 max | 0 | | | logic | rxctl_bench |
| routing and design-rule violations | 0 max | 0 | | | logic | rxctl_flow |
| worst slack with a 5% derate | 0 ns min | | 0.281 ns | 0.095 ns | logic | rxctl_flow |

The flow times its own slow and fast corners in one run, and the logic benches have no corner.
The irr rows above come from the tone fit of that run. The trim procedure's measurement now takes each channel's mean over one LO period first, and irr's records of the CI run at commit 827d4ca (stopped before its end), read with it, give 47.11 to 48.50 dB after trim at tt, 39.67 to 42.97 dB at slow and 45.78 and 47.19 dB on fast seeds 1 and 2 (seed 3 not run), and 30.75 to 46.80, 26.14 to 36.64, and 31.96 and 42.48 dB at mid codes.
The model rows at 0.5 GHz compare the model with rx_gain's deck run at fLO 0.5 GHz inside the model bench.
At 0.9 GHz the model reads 16.91, 13.83 and 17.96 dB at tt, slow and fast against the transistors' 16.80, 14.13 and 17.74 dB, and its I-to-Q phase is within 0.5 degrees of theirs at both frequencies and every corner.

Both drawn cells pass their own sign-off in the same run (SIGNOFF PASS).
swbank passes DRC, LVS, its path resistance through Rm or Rn and its switch (44.45 to 46.95 ohm over the corners, 40 to 55 ohm) and its path match over mismatch (-0.47 to +0.54%, 1% max), and clkgen passes DRC, LVS and its widest phase (24.7%).

All four planted faults are caught in that run.

| fault | slip | caught by |
|---|---|---|
| short_zero_resistor | bbamp's Miller zero resistors drawn at a tenth of their length | ota_pm, 44.4 deg at slow |
| miller_oversized | both Miller capacitors drawn at 36 um a side instead of 26 um | model_amp_gain_10mhz, 19.4 at slow |
| rn_on_z | swbank's Rn drawn to the z bus instead of the y bus | swbank's LVS |
| rxctl_load_ignores_gain | rxctl's load copies only trim_in[15:0], so the gain code stays at mid code | logic_bench, 8 failures |

After trim, on the same samples at tt, `make duty` (commit 69b7fad, outside CI) gives 55.32 and 58.66 dB at 49.5% clk2x duty and 39.48 and 56.19 dB at 50.5%, against 42.67 and 48.51 dB at 50% in the CI run.

## Curves

The curves are drawn by `doc/plots.py` (`make plots`) from the records of the CI run named above, and the drawn core's pictures by `make picture` from the layout script's output.

![Conversion gain against offset frequency](gain_offset.png)

Conversion gain against the offset of the tone from fLO at fLO 0.9 GHz and mid codes.
The lines are the model at each corner's parameters from the model bench, and the circles are rx_gain's own record at +10 and +80 MHz on the transistors.
At +80 MHz the model reads -6.23, -12.84 and -2.49 dB at tt, slow and fast against the transistors' -6.66, -12.14 and -3.33 dB, within 0.84 dB, though no row holds the model there.

![Image rejection before and after trim](image_rejection.png)

Image rejection at mid codes and at the codes that the trim search chose, for every mismatch seed at every corner (irr bench, transistors with the extracted core).

![LO pulses at slow and fast](lo_pulses.png)

The four LO phases at fLO 1.0 GHz and mid code over the last 2 ns of the clkgen bench's record, at slow and fast (extracted clkgen).

![Loop gain of the bbamp](loop_gain.png)

Loop gain of the Q amplifier's differential loop at gain code 0, the worst code for margin, with each of the four phases held (ota_loop bench, schematic).

![swbank](swbank.png) ![clkgen](clkgen.png)

The drawn core, swbank and clkgen, as the layout script draws them.

## Input match

S11 at the rf pin is computed from rx_gain's own record of v(rf) against the known 50 ohm source behind the 1 nF block, at each of its two tones.

| corner | S11 at fLO+10 MHz | S11 at fLO+80 MHz |
|---|---|---|
| tt | -6.32 dB | -2.85 dB |
| slow | -6.29 dB | -4.22 dB |
| fast | -6.67 dB | -2.53 dB |

These come from rx_gain at fLO 0.9 GHz on the extracted core in the CI run named above.

The receiver presents a poor match at +80 MHz, as a mixer-first input with the C1 bandpass does away from the LO, and close to -6 dB at +10 MHz.

## Open items

Every row of the specification is met in the CI run named above except the stretch noise row.
Outside CI, the rejection after trim misses 35 dB at fLO 1.0 GHz at slow on one of three mismatch seeds (irr_high_end below).
`signoff/pending` keeps these open items, each with its reason and figures:

- model_rx_record (tool). signoff gives every bench its own folder, so the model bench cannot take the rx_gain bench's record and runs rx_gain's own deck again at 0.5 and 0.9 GHz, one whole-receiver transient a corner more than a shared record would cost.
- crossings. At the corner crossings outside CI, swbank's own path resistance row misses at ss with 85 C (62.7 ohm), ff with wcs passives (56.0 ohm), ss with bcs passives (39.2 ohm) and ff at -40 C (31.3 ohm), and the 80 MHz rejection misses the plan's 17 dB target at ff and -40 C (16.54 dB). The specification's rows hold at every crossing.
- model_gain_code. The model's change per gain code is 1.4 to 4.1% below the receiver's, and the receiver's I/Q phase change per code is 22 to 30% larger. On the transistors the trimmed ratio lands 0.11 to 0.14 dB from the model's at slow.
- noise_estimate. The corrected noise figure estimate is 13.3 dB at tt against the 8 dB stretch row, mostly from the bbamp input pair through a noise gain near 7.
- irr_high_end. At slow, on one of irr's three mismatch seeds, the rejection after trim reads 30.79 dB at fLO 1.0 GHz on the top band's codes against 35 dB, from clkgen's divider latches, which do not settle within a clk2x half period at slow near 1 GHz. The other two seeds read 41.47 dB or more there. The top band was not run at tt and fast.
- clock_edge_timing. The LO edges follow their own clk2x crossings with a weight of 0.74, 0.37 and 0.88 at tt, slow and fast against the plan's 0.8.
- clkgen_power. clkgen takes 10.27 mW at tt against the plan's 9 mW budget, and the receiver still meets its 18 mW row.
- phase_duty_target. The longest phase reads 24.3 to 24.7% against the plan's 23 to 24%, while the specification's 22 to 25% rows are met.
- gap_target. The gap at mid code is 8.53 and 7.61 ps at tt and fast against the plan's 10 ps, while the specification's 0 ps row is met.
- trim_step_linearity. Neighbouring trim steps differ by 10.8, 16.3 and 9.3% at tt, slow and fast against the plan's 5%.

The stretch rows are printed and gate nothing.
At fLO 0.9 GHz the image rejection after trim meets the 40 dB stretch row on every seed, and the noise estimate misses its 8 dB.
