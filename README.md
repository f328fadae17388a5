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

RESULTS

## Use

The receiver at the typical corner (rx_gain bench, one whole-receiver transient):

    make typical

The tests, which CI runs through `.ci/run`:

    make test

`make test` runs the unit tests of the measurement code, prints the open items of `signoff/pending`, and runs `signoff run signoff/quirnel.toml` over every bench at the tt, slow and fast corners.

The receiver's image rejection at the two ends of the clk2x duty range, at tt on two mismatch seeds, is a record outside CI:

    make duty

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command `signoff`.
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
| tests | unit tests of the measurement code |
| doc | design review and design notes |
