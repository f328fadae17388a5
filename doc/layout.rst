Layout
======

Switch bank
-----------

``layout/draw.py`` draws swbank with the kit's PCells from SG13_dev, and ``make layout`` writes ``build/layout/swbank.gds``.
The cell is 92.6 um wide and 69.3 um tall.

.. image:: swbank.png
   :width: 600

Each LO phase has its own column, and the columns for lo0 to lo3 run from left to right.
The pattern is mirrored about the middle of the cell, so lo0 and lo3 are the outer columns and lo1 and lo2 the inner ones.
Each of the I and Q channels then has one outer and one inner path, so any residual difference between outer and inner paths is the same for I as for Q.
Rm, the rf tie and Rn sit between the inner columns, with Rm and Rn as mirror images.

A column holds the three switches of its phase, one above another on one vertical phase line: the C1 switch at the bottom, then the C2 switch and the mixer switch.
The C1 row is at the level where Rm and Rn start (rf), and the C2 and mixer rows are at the level where they end.
Rm's top end climbs to the z bus and Rn's drops to the y bus, over the same length.
The shared nets rf, y and z are Metal3 buses that run across all four columns over the switches' Metal2 source bands.
Each switch's other terminal has a Metal3 pad over its drain band, where the port is labelled.

The phase lines are 6 um of TopMetal2 from the bottom edge to the top switch, about 0.17 ohm each at 14.5 mohm per square.
Every switch has its fingers contacted at both ends on a poly bar under a Metal1 strap, which matches the kit model's ngcon = 2.
A via stack from each strap rises to the phase line.
With the kit LEF's via values (20 ohm for each of Via1 to Via4, 4 ohm for TopVia1 and 2.2 ohm for TopVia2), the two stacks of one switch come to about 2 ohm in parallel, so even the longest path from the edge to a gate stays far below a 30 ohm driver.
The extraction is capacitance only and shows none of this resistance, so it is kept small by construction.

A ptap strip runs beside every column, and a Metal1 rail under the array joins them as vss.
The whole cell sits in the substrate, so vss is the only ground.

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - lo0, lo1, lo2, lo3
     - TopMetal2
     - bottom end of each phase line, on the edge that faces clkgen
   * - rf
     - Metal3
     - left end of the C1 row's bus
   * - c1_0 to c1_3, c2_0 to c2_3
     - Metal3
     - drain pad of each C1 and C2 switch
   * - vgi_p, vgq_p, vgi_n, vgq_n
     - Metal3
     - drain pad of the mixer switch of lo0, lo1, lo2 and lo3
   * - vcm
     - Metal2
     - top end of the rf tie
   * - vss
     - Metal1
     - left end of the substrate rail

Sign-off of the cell alone
--------------------------

``signoff/swbank.toml`` signs off swbank alone at tt, slow and fast on its extracted netlist.
Its bench ``benches/swbank_ron.sp`` holds every terminal at vcm = 0.23 VDD, drives the gates of one phase to VDD with the others at 0, and takes the DC resistance from rf to each terminal of that phase from a 10 mV step on rf.
The path resistance must stay within 40 to 55 ohm, because Rm + Ron is planned near 50 ohm for the input match and the gain.
The Rm path and the Rn path must agree within 1% over five mismatch samples at each corner, because the notch subtraction needs equal branches.

``signoff run signoff/swbank.toml`` passes: no DRC violation in the kit's KLayout deck, and LVS matches 15 devices and 19 ports.
The bench gives these figures on the extracted netlist (nominal runs, the match over five seeds at each corner).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - path through Rm or Rn and its switch
     - 45.1 ohm
     - 46.9 ohm
     - 44.5 ohm
   * - mixer or C2 switch alone (from v(z) and v(y))
     - 9.3 ohm
     - 14.6 ohm
     - 7.9 ohm
   * - C1 switch
     - 6.2 ohm
     - 9.8 ohm
     - 5.3 ohm
   * - Rm path less Rn path, five seeds
     - -0.20 to +0.38%
     - -0.47 to +0.54%
     - -0.14 to +0.33%

Rm alone is the path less the mixer switch, 35.8 ohm at tt, and the kit's rsil formula gives 35.9 ohm for w = 10 um and l = 50 um with its two heads.

The extraction (``signoff extract signoff/swbank.toml swbank``, capacitance only) adds this wiring capacitance, summed over every neighbour of each net.

.. list-table::
   :header-rows: 1

   * - net
     - total
     - main parts
   * - rf
     - 121 fF
     - 22 fF to each c1 node, 4.6 fF to each phase line, 11 fF to vss
   * - z
     - 86 fF
     - 15 fF to each virtual ground, 3.2 fF to each phase line, 12 fF to vss
   * - y
     - 86 fF
     - 15 fF to each c2 node, 3.2 fF to each phase line, 10 fF to vss
   * - lo0, lo1, lo2, lo3
     - 49.8 fF each
     - 28 fF to vss, the rest to the nets that its switches touch

The 22 and 15 fF between the two terminals of a switch come from its interleaved Metal1 strips and the Metal2 and Metal3 bands over them.
The four phase lines agree within 0.2 fF.
Magic also reports about 49 fF from each rsil body to vss on a floating net of its own.
The kit's rsil model already carries that body capacitance at its two ends, so nothing is lost when signoff ties the floating net off.

Switch bank in the receiver
---------------------------

``signoff/quirnel.toml`` gives swbank its layout, so the receiver benches simulate its extracted netlist.
The estimated wire loads on z and y were taken out of ``circuits/swbank.sp``, because the drawing now carries them.
The other wire loads in ``circuits/quirnel_rx.sp`` stay, because each is a line between blocks that is not drawn yet: rf from the pad, the C1, C2 and virtual-ground lines to capbank and the bbamps, and the outputs.

The rx_gain bench was run once at each corner on each netlist (``signoff sim signoff/quirnel.toml rx_gain --corner C``, with and without ``--schematic``, clkgen on its schematic in both).
The schematic runs are without the old z and y estimates.

.. list-table::
   :header-rows: 1

   * - corner
     - gain, extracted
     - gain, schematic
     - rejection, extracted
     - rejection, schematic
     - power, extracted
     - power, schematic
   * - tt
     - 16.26 dB
     - 16.39 dB
     - 23.24 dB
     - 23.43 dB
     - 13.44 mW
     - 13.12 mW
   * - slow
     - 11.48 dB
     - 11.56 dB
     - 27.29 dB
     - 27.41 dB
     - 8.78 mW
     - 8.48 mW
   * - fast
     - 17.22 dB
     - 17.29 dB
     - 21.11 dB
     - 21.20 dB
     - 19.93 mW
     - 19.62 mW

The drawing costs 0.07 to 0.13 dB of gain and 0.1 to 0.2 dB of rejection, and the I-to-Q phase stays within 0.3 degree of 90.
Before the z and y estimates were taken out, the schematic gave 16.41 dB and 23.39 dB at tt.
All of the added power is on vddlo.
Of the 0.32 mW at tt, 0.26 mW is the 50 fF of wiring on each phase line inside swbank, charged once per LO cycle.
The blocker bench with swbank extracted gives a desense of 0.41 dB at slow and 0.03 dB at fast (``signoff sim signoff/quirnel.toml blocker``).
At slow the blocker reaches rf with 0.10 V peak, and with its products at 4 fLO less and plus the blocker (0.043 and 0.038 V) and the LO ripple, rf swings from 0.02 to 0.50 V.

A whole-receiver transient takes about twice as long with swbank extracted (15 to 25 minutes of one core here, against about 10), because Magic gives every finger its own device.
The blocker deck runs two transients and took 42 minutes at fast, so the receiver benches carry time-outs of 60 minutes or more in ``signoff/quirnel.toml``.

Clock generator
---------------

``layout/draw.py`` draws clkgen as a cell of its own, and ``make layout`` writes ``build/layout/clkgen.gds``.
The cell is 91.5 um wide and 161 um tall (14,769 um2).
Its top edge abuts the bottom edge of swbank on the same centre line, so each phase line runs straight on into its column.

.. image:: clkgen.png
   :width: 600

Floorplan
~~~~~~~~~

- Each phase has one slice under its swbank column, at the same 16 um pitch (x = -37.77, -21.77, +21.77 and +37.77 um). From the bottom up a slice holds the early trim line, the late trim line with its four gap units, the logic row (turn inverter, NAND3, the first driver and the turn inverter's twin on the late output) and the driver row with the last two stages at the top edge.
- The slices are one cell, and the right two are its mirror image, as in swbank. Each of the I and Q pairs then has one outer and one inner slice.
- The clock input (termination, 0.6 pF tap, feedback resistors, first stages and cross-coupled chains), the master and slave latches and the four output buffers sit one above another between the inner slices.
- i, q, ib and qb run on Metal4 under the whole width, each between two vss shields, with en below them. Every slice input taps its bus on a Metal3 riser that runs down to the lowest bus, so each bus carries the same wire whichever slice taps it.
- The trim pins leave on Metal3 at the bottom edge.
- In every slice the signals that pass the two trim lines run on Metal3 tracks along the side away from the cell's centre line, so the banks beside them carry no passing wire.

The input buffer, the latches and the output buffers are each drawn by a function of their own (``draw_input``, ``draw_latch`` and ``draw_buffers``), and ``draw_divider`` places the two latches and wires them to each other and to the buffers.
A resize in the schematic is redrawn as it stands, because every width and length is read from ``circuits/clkgen.sp``.

Trim banks
~~~~~~~~~~

Each trim line has its drive, receive and sharpening inverters in one row at the bottom, and its bank above them as one column of cells, with r1 and r2 to its right.
From the bottom up the column holds the four gap units (late line only), four cells of bit 3, two of bit 2, one of bit 1 and bit 0.

- A cell is two units at 1.85 um pitch on a Metal5 bottom plate of its own (4.2 by 2.35 um, 0.6 um past the units for MIM.c), with a switch of two 0.5 um fingers under the plate's left margin. Its drain rises through one via stack straight into the plate.
- Bit 0 is half a cell: one unit and one finger on a plate of the same size.
- The cells of one bit join on Metal4, from the top margin of the plate below to the drain stack above. Merged, the four switches of bit 3 are the schematic's eight fingers.
- Neighbouring plates are 2.3 um apart, with a 0.3 um Metal5 vss shield midway. Under each shield a Metal1 bar with a ptap carries vss to the left strap and takes the sources of the switch above it.
- The four trims, en and both 50% inputs pass on Metal3 tracks at 0.6 um pitch, 1 um or more from the plates, and a Metal2 jumper takes each trim to its gates. No other Metal3 or Metal4 runs under a plate.
- The early output crosses under the late line and climbs it on Metal5, over the track that the early input leaves free. It carries 15.7 fF of wiring, against 12.7 fF on the late output, and 30.7 fF when it climbed on Metal3 beside en and the vss strap.
- r1 sits low beside the bank, and the driver reaches it on Metal4 over the pair row, so the driver node passes no plate. r2 returns to the receiver on Metal2 over the pair row.
- The TopMetal1 sheet over the column is the trim node.

Every unit of bits 1 to 3 thus sees the same plate, switch and shields, so the bits weigh 2, 4 and 8 times a cell's unit with their wiring.
The eight lines are two cells, early and late, which differ only in the gap block and in the tracks that end on them.

The extraction (``signoff extract signoff/clkgen.toml clkgen``) gives each bottom plate the capacitance below, for lo0.
The other phases agree within 0.01 fF.
The wiring is all but the part to the trim node, which lies in parallel with the units.

.. list-table::
   :header-rows: 1

   * - plate
     - units
     - total, early and late line
     - to the trim node
     - wiring, early and late line
     - wiring a unit
   * - bit 0
     - 1
     - 1.58, 1.40 fF
     - 0.45 fF
     - 1.14, 0.96 fF
     - 0.96 to 1.14 fF
   * - bit 1
     - 2
     - 1.61, 1.58 fF
     - 0.40 fF
     - 1.22, 1.18 fF
     - 0.59 to 0.61 fF
   * - bit 2
     - 4
     - 3.46, 3.40 fF
     - 0.82 fF
     - 2.64, 2.59 fF
     - 0.65 to 0.66 fF
   * - bit 3
     - 8
     - 7.17, 7.08 fF
     - 1.64, 1.67 fF
     - 5.53, 5.41 fF
     - 0.68 to 0.69 fF
   * - gap units
     - 4
     - 2.27 fF
     - 0.61 fF
     - 1.66 fF
     - 0.42 fF

Of each plate's wiring, 60 to 83% goes to vss (shields, substrate and switch sources) and the rest almost all to the DC trim lines (0.36 fF at most, bit 3 to trim3 through its own gate jumpers).
Magic reports no capacitance between the plates of different bits and none above 0.05 fF to the driver node.
The largest coupling to a switching net is 0.28 fF, from the early line's bit-0 plate to the early output, whose Metal5 crossing runs just above that plate. The late line's plates see 0.12 fF at most from the early output's Metal5 climb.
Bit 0 carries more wiring than a unit of a cell, because its plate has a cell's edge for one unit, but it also carries 0.25 fF more to the trim node, and the two nearly cancel in its weight.

A first redraw had one plate for each bit (bit 3 as 2 by 4 units on one plate) and bit 0 on a plate of one unit.
Its wiring came to 0.30 fF a unit on bit 3 but 0.42 on bit 2, 0.61 on bit 1 and 0.75 on bit 0, and the lone finger of bit 0 has twice the drain diffusion a unit of the others has.
The unit weights then rose from bit 0 to bit 3 by 11%, so the step into code 8 was 1.5 times the others: 2.13 to 3.43 ps at tt, 2.84 to 4.48 ps at slow and 1.69 to 2.76 ps at fast (clkgen bench, ``signoff sim``), which missed clk_step_max at slow and clk_step_min at fast.
Equal cells cost wiring on bits 2 and 3 and 22 um of slice height, and they hold the steps.

Phase lines and supplies
~~~~~~~~~~~~~~~~~~~~~~~~

The extraction is capacitance only, so the resistance of every fast path is kept small by construction.
The last driver of each phase sits at the top edge, and its drains rise through one via stack to the 6 um TopMetal2 line, which runs on through swbank to the mixer switch.
Its rails reach the Metal4 rails along the top edge through via arrays, vdd straight up and vss along its rail to Metal5 and up both sides of the phase line stack.
The top rails are doubled on Metal5, and vss and vddlo are labelled at both ends.
The level above must feed both ends, so that the two outer slices (lo0 and lo3) see the same rail.

The figures below use the kit LEF's cut values (20 ohm for each of Via1 to Via4, 4 ohm for TopVia1 and 2.2 ohm for TopVia2) and 14.5 mohm per square on TopMetal2.

.. list-table::
   :header-rows: 1

   * - path
     - cuts
     - resistance
   * - last driver's drains to the phase line
     - 64 on each of Via2 to Via4, 36 TopVia1, 9 TopVia2
     - 1.3 ohm
   * - phase line in clkgen, stack to the edge
     - TopMetal2, 6 um wide
     - under 0.03 ohm
   * - phase line in swbank, edge to the mixer switch
     - TopMetal2, 6 um wide
     - 0.17 ohm
   * - driver row vdd to the vddlo rail
     - 56 on each of Via1 to Via3
     - 1.1 ohm
   * - driver row vss to the vss rail
     - 54 on each of Via1 to Via4, 66 Via4 to the rail
     - 1.8 ohm
   * - termination head to clk2x and to the tap, each side
     - 36 on Via1 and Via2, 28 on Via1 to Via4, 6 TopVia1
     - 4.7 ohm, in series with 50 ohm

Against a last driver near 30 ohm the driver paths cost nothing that the rows can see, and each side of the termination comes to about 55 ohm.
The first drawing had single cuts at these places, and one TopVia1 and one TopVia2 in the stack.
On the schematic with its values added (50 ohm in the driver row's vdd, 53 ohm in its vss and 7.9 ohm in the stack) the clkgen_width bench at slow gives a phase duty of 19.7 to 21.4% against 22.2 to 23.3% without them, a conduction width of 13.6 to 15.3% against 19.7 to 20.8%, and phases that reach only 86% of the rail.
With the drawn values (1.1, 1.8 and 1.3 ohm) the conduction width at slow is 19.65 to 20.74%.

The other rows tie to 0.4 um Metal3 straps at the slice edges and at x = -13.3 and +13.3 um with two cuts each.
These carry the trim lines, the logic row, the latches and the output buffers, whose currents are a few mA at most.
At 0.103 ohm per square the strap to the lowest row is about 40 ohm, and the four output buffers share about 26 ohm of centre strap, so a redraw of the divider should widen its straps.

Matching
~~~~~~~~

The extraction (``signoff run signoff/clkgen.toml``, capacitance only) gives 1,818 fF of wiring.
The nets that set the phase widths agree as below, each the total over every neighbour.

.. list-table::
   :header-rows: 1

   * - nets
     - total
   * - lo0, lo1, lo2, lo3
     - 35.57, 35.60, 35.60, 35.57 fF
   * - i, q, ib, qb (buses)
     - 69.77, 69.90, 69.67, 69.64 fF
   * - late trim nodes of lo0 to lo3
     - 12.59, 12.61, 12.61, 12.59 fF
   * - early trim nodes of lo0 to lo3
     - 9.88, 9.89, 9.89, 9.88 fF
   * - master q and qb, slave q and qb
     - 43.80, 44.27, 44.65, 43.19 fF
   * - ck, ckb
     - 41.63, 42.40 fF

The mirror makes the outer slices equal and the inner slices equal, and the buses agree within 0.3 fF.
The latch nodes differ by up to 1.5 fF, although each latch's pair sums to 88 fF, so the master and the slave load the divider alike.
A redraw of the divider should bring the four nodes closer.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - lo0, lo1, lo2, lo3
     - TopMetal2
     - top end of each phase line, on the edge that abuts swbank
   * - clk2x_p, clk2x_n
     - Metal3
     - top edge, above the termination
   * - vss, vddlo
     - Metal4
     - both ends of the rails along the top edge
   * - en
     - Metal4
     - left end of its bus
   * - trim0 to trim15
     - Metal3
     - bottom edge, four under each slice, trim0 to trim3 under lo0

Sign-off of the cell alone
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/clkgen.toml`` signs off clkgen alone at tt, slow and fast on its extracted netlist.
Its bench ``benches/clkgen_width.sp`` drives clk2x at 2 GHz through 50 ohm and 1 nF, sets mid code, loads each phase with the three switches of a swbank column and 60 fF of line, and records the phases for ``quirnel/width.py``.
The row phase_duty holds each phase's high time at VDD/2 within 22 to 25% of the LO period.

``signoff run signoff/clkgen.toml`` passes: no DRC violation in the kit's KLayout deck, and LVS matches 401 devices and 25 ports.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - phase duty at VDD/2, four phases
     - 23.48 to 24.38%
     - 22.92 to 24.73%
     - 23.37 to 24.37%
   * - width above vcm + Vt, four phases
     - 22.89 to 23.79%
     - 20.33 to 22.13%
     - 23.65 to 24.64%
   * - smallest gap
     - 9.5 ps
     - 11.0 ps
     - 10.6 ps

Clock generator in the receiver
-------------------------------

``signoff/quirnel.toml`` gives clkgen its layout, so the receiver benches simulate the extracted clkgen beside the extracted swbank.
The estimated wire loads inside ``circuits/clkgen.sp`` and the phase-line loads XClo0 to XClo3 in ``circuits/quirnel_rx.sp`` went out, because the two drawings now carry them.
The MIM units went from 1.14 to 1.15 um, because the kit's MIM.f rule asks for 1.3 um2 at least.

The clkgen bench was run once at tt on three netlists (``signoff sim signoff/quirnel.toml clkgen --corner tt -j 1``): the extracted clkgen, the schematic with the former wire estimates and 1.14 um units, and the present schematic (``--schematic``), which has neither.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - schematic with estimates
     - schematic without
   * - phase duty, mid code
     - 23.47 to 24.44%
     - 23.40 to 24.26%
     - 23.35 to 24.20%
   * - smallest gap, mid code
     - 9.85 ps
     - 11.81 ps
     - 12.38 ps
   * - trim step, smallest and largest
     - -0.91 and 4.82 ps
     - 2.32 and 2.84 ps
     - 2.37 and 2.89 ps
   * - I-pair less Q-pair width at 49.5, 50 and 50.5% clk2x duty
     - -1.60, +0.59 and +2.77 ps
     - -2.75, -0.38 and +1.99 ps
     - -2.76, -0.38 and +1.99 ps
   * - gap at the worst permitted pair (n_max = 2)
     - 0.54 ps
     - 1.53 ps
     - 1.90 ps
   * - vddlo power at fLO 0.9 GHz
     - 11.15 mW
     - 10.47 mW
     - 10.34 mW
   * - devices in the netlist
     - 721
     - 401
     - 401
   * - wall time of the bench, one core
     - 17.9 minutes
     - 5.7 minutes
     - 6.1 minutes

The extracted netlist holds 298 nmos, 238 pmos, 165 MIM units and 20 rppd, because Magic gives every finger a device of its own, and 1,722 wiring capacitors.
The duty, the gap and the I-pair less Q-pair width move by about 1 ps, and the power by 0.7 mW.

The trim steps do not hold on the extracted netlist, so clk_step_min and clk_step_max fail at tt.
Every phase moves alike, and the bits weigh 4.16, 8.97, 13.29 and 20.57 ps (lo0, against 2.37, 4.99, 10.11 and 20.37 ps on the schematic), so the step falls by 0.91 ps from code 7 to 8 and by 0.70 ps from 11 to 12.
The extraction shows 1.5 to 2.5 fF between the Metal5 bottom plates of neighbouring bits, which lie 0.25 um apart, and 1.1 fF from the bit-2 plate to the driver node of the line.
A bit that is off leaves its plate floating, so these couplings make each bit's off-state capacitance depend on its neighbours and add a path from the driver to the node.
Each plate also carries 4.4 (bit 0) to 9.6 fF (bit 3) of wiring in all, against 2.1 fF a unit, which the schematic's off-state estimate of a fifth of a unit leaves out.

To separate the two, every coupling capacitor of a plate was moved to vss in a copy of the extracted netlist, and codes 0, 1, 7 and 8 were run again at tt (plain ngspice on the run folder of the bench).
The steps then rise monotonically but are small and far from binary: 0.95 ps for bit 0, 9.2 ps at code 7 and 14.5 ps at code 8.
The couplings make the steps non-monotonic, and the wiring to ground shrinks them.
The bank was then redrawn as the section on the trim banks above describes, with each switch under its own plate, a vss shield between plates and no switching wire under them.
On that drawing, with the fingers merged (``signoff sim signoff/quirnel.toml clkgen --corner tt``, 2026-12-23, 6.0 minutes of one core), the clkgen bench gives at tt:

- phase duty 23.33 to 24.24% at mid code, and the smallest gap 11.02 ps;
- trim steps of 2.14 to 2.45 ps (mean 2.27 ps), neighbouring steps within 9.2%;
- width at codes 0 and 15 less the width at mid code, -1.33 and +1.65 ps, and every pulse at 102.1% of its rail;
- edge weights 0.739 to 0.743, against 0.8;
- n_max = 2, with a gap of 1.77 ps at that pair and -2.72 ps at a difference of 3;
- I-pair less Q-pair width -2.73, -0.32 and +2.09 ps at 49.5, 50 and 50.5% clk2x duty;
- divider start within 0.84 LO cycles;
- vddlo power 10.29 mW at fLO 0.9 GHz.

Every clock row is then met at tt.
The extracted netlist holds 362 nmos, 238 pmos, 165 MIM units, 20 rppd and 1,791 wiring capacitors, and 126 nmos and 90 pmos once merged.

At fast the same drawing met every clock row too, but its smallest step was 1.72 ps against the 1.7 ps row, and the mean step was 1.80 ps at fast and 2.99 ps at slow, 31% under and 15% over the plan's 2.6 ps.
A switched-off unit sits in series with its plate's wiring to vss, which raises its off-state capacitance, so the extracted step is about 10% below the schematic's (2.27 against 2.51 ps mean at tt).
r1 went from 1.0 to 1.09 kohm (3.75 to 4.1 um) to centre the step again, and the clkgen bench on the extracted cell gave (``signoff sim signoff/quirnel.toml clkgen``, one corner a run):

.. list-table::
   :header-rows: 1

   * - figure
     - slow, 1.0 kohm
     - slow, 1.09 kohm
     - fast, 1.0 kohm
     - fast, 1.09 kohm
   * - step min / mean / max
     - 2.77 / 2.99 / 3.34 ps
     - 2.88 / 3.17 / 3.52 ps
     - 1.72 / 1.80 / 1.95 ps
     - 1.82 / 1.92 / 2.05 ps
   * - neighbouring steps differ by
     - 13.2%
     - 12.3%
     - 8.7%
     - 7.2%
   * - phase duty min / max
     - 22.96 / 24.42%
     - 22.68 / 24.18%
     - 23.27 / 24.28%
     - 23.09 / 24.11%
   * - smallest gap
     - 12.1 ps
     - 14.6 ps
     - 11.6 ps
     - 13.4 ps
   * - width at codes 0 and 15 less mid code
     - -1.58 / +2.62 ps
     - -2.20 / +3.49 ps
     - -0.93 / +1.06 ps
     - -1.13 / +1.20 ps
   * - n_max / gap at n_max
     - 1 / 6.06 ps
     - 2 / 1.83 ps
     - 3 / 0.70 ps
     - 3 / 1.79 ps
   * - weakest edge weight
     - 0.37
     - 0.37
     - 0.89
     - 0.88
   * - vddlo power at fLO 0.9 GHz
     - 7.99 mW
     - 7.98 mW
     - 13.49 mW
     - 13.49 mW

The larger r1 slows the trim node, so the width moves more over the codes at slow, because the late line's gap units (eleven at the time) make its node slower than the early one's.
The early output then moved onto Metal5, the late output got a twin of the turn inverter, and the gap units went from eleven to four, because the early output's wiring had closed the gap at ss with bcs passives.
The design notes (clock gap on the extracted clock generator) give the clock rows at every corner on that drawing.
The receiver figures on that drawing come from the CI run that the README names.

