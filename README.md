# Quirnel

Quirnel is a trimmed 4-path mixer-first I/Q receiver front end for the sub-GHz radio of a wireless microcontroller.
It covers an LO of 0.4 to 1.0 GHz from a differential clock at twice the LO, and it is built in IHP SG13G2 with sg13_lv MOS, rsil, rppd and cap_cmim for a 1.08 to 1.32 V supply and -40 to 85 C.
The antenna drives the switch network directly.
A switched C1 bank makes a bandpass at the antenna node, and a series resistor into a switched C2 bank forms a notch path whose current is subtracted at the virtual ground of the baseband amplifier, so the receiver filters to second order ahead of any active stage.
A 4-bit delay trim on each LO phase sets the I/Q phase in production, and a 4-bit gain trim in the Q amplifier's feedback sets the I/Q amplitude, for an image rejection of 35 dB after trim, except at the top of the LO range at slow on one of three mismatch samples (datasheet, open items).

## Ports

The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives the block diagram, the ports of the core and of rxctl, the operating conditions and the output common mode of 0.27 to 0.32 V that the next stage must accept.

## Results

The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives every figure at the tt, slow and fast corners, marked as extracted, schematic, model or logic figures with the run that made each one, the main curves, the trim procedure's use, the output common mode, the input match and every open item with its reason.
Its figures come from one whole CI run (`.ci/run` on a clean clone with an empty HOME, commit 6c0eeda, 2026-12-23) unless it names another run.
In that run the receiver configuration, swbank and clkgen each end SIGNOFF PASS, with all 34 rows of the receiver configuration met and all four planted faults caught.

After the production trim at 0.9 GHz the image rejection is 40.60 to 49.79 dB over the nine mismatch samples of the three corners in that run, against 26.11 to 48.51 dB at mid codes (39.67 dB or more with the present measurement, which the datasheet gives with its run), and the conversion gain at fLO+10 MHz is 14.13 dB or more.
The model reads within 0.57 dB of the transistors at 0.5 and 0.9 GHz at every corner.
The design notes give the details, the crossings and the open design faults, and the layout note gives the drawn cells.

### Cost

Most of the time goes to 31 whole-receiver transients: rx_gain 3, blocker 4 (two decks of two), the model bench 6 (rx_gain's deck at 0.5 and 0.9 GHz at each corner, since signoff shares no record between benches) and irr 18 (the mid-code and chosen-code transients of nine samples).
The CI run at commit 6c0eeda took 79 minutes on that day's machine, with gear integration.
On the machine of 2026-12-25, with its slower cores, a gear transient took about 25 minutes while eight ran at once, and two CI runs at commits 47f2dd6 and ea905e9 had not ended after 83 and 51 minutes, well short of the end, so they were stopped.
The receiver configuration now integrates with trap, which takes 27% fewer time points than gear on rx_gain at tt and lands nearer the converged answer (design notes, integration method of the receiver runs).
In the CI run at commit a182ea8 a trap transient took 19 to 26 minutes with eleven to thirteen processes on the 8 cores.
That run (`.ci/run` on a clean clone with an empty HOME, 8 jobs, 09:39 to 11:47 on 2026-12-25, with other simulations of ours sharing the machine for part of it) spent 120 minutes on the receiver configuration's spec check and 6 on its planted faults; every row was met but the flow's, whose make had inherited the outer make's jobserver and stopped, which flow/run.sh now prevents.
The last irr sample (fast seed 3) started 66 minutes into the spec check, which the 11 jobs and the shared block decks of the present head address; no whole run of that head has been made.
Each irr sample runs its mid-code transient beside the block decks and the clkgen pairs that the trim search needs (about 6 minutes), so a sample is two transients long, and since those decks hold no mismatch the samples of a corner share one run of them.
`make test` runs the receiver configuration with 11 jobs on the 8 cores (SIGNOFF_JOBS), so that the irr samples, which come late in the rows' order, start before the first runs end.
The trim search inside each irr deck took 19 to 49 s of wall time in the trap runs at slow and fast (`search_s`), and preparing the model from the sample's LO nodes 1.5 to 3.2 s (`model_setup_s`).
One model evaluation of 200 ns takes about 0.6 s of one core in a batch of ten.

## Use

The receiver at the typical corner (rx_gain bench, one whole-receiver transient):

    make typical

The tests, which CI runs through `.ci/run`:

    make test

`make test` prints the open items of `signoff/pending` and then runs the unit tests of the measurement code beside the sign-off runs: it draws the layout, runs `signoff run signoff/swbank.toml` and `signoff run signoff/clkgen.toml` (DRC, LVS and each drawn block's own row) and then `signoff run signoff/quirnel.toml` over every bench at the tt, slow and fast corners.

The receiver's image rejection before and after trim at the two ends of the clk2x duty range, at tt on two mismatch seeds, is a record outside CI (DUTY_JOBS sets the cores, 4 by default):

    make duty

The trimmed rejection at the edges of the four LO bands, each at the codes of the band on either side, from fLO 0.4 to 1.0 GHz, and at fLO 0.4 GHz at the 0.9 GHz band's codes, at slow on three mismatch seeds, is a record outside CI (one job a bench and seed, BANDS_JOBS sets the cores, 8 by default):

    make bands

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
`SIGNOFF OPEN` means that every failing item is on the pending list. In the CI run named above every configuration ends SIGNOFF PASS, and `signoff/pending` holds only the project's own open items.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the top level `quirnel_rx.sp` |
| benches | ngspice testbenches, one a figure group |
| quirnel | Python measurement code that turns bench records into figures, the model's runner and bench, and the production trim procedure `quirnel/trim.py` |
| model | the real-number SystemVerilog model of the receiver and its batch testbench |
| rtl | the control logic rxctl |
| flow | the OpenROAD flow script and constraints for rxctl |
| signoff | sign-off configuration, the locked limits and the pending list |
| layout | klayout.db drawing of the core and the script that draws its picture |
| tests | unit tests of the measurement code, and the planted faults in `tests/faults` |
| doc | datasheet with its curves and the script that draws them, design review, design notes and the layout note |
