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
The blocker deck runs two transients and took 42 minutes at fast, so rx_gain, irr and blocker now have 60 minutes each in ``signoff/quirnel.toml``.

Clock generator
---------------

``layout/draw.py`` draws clkgen as a cell of its own, and ``make layout`` writes ``build/layout/clkgen.gds``.
The cell is 91.5 um wide and 133 um tall (12,175 um2).
Its top edge abuts the bottom edge of swbank on the same centre line, so each phase line runs straight on into its column.

.. image:: clkgen.png
   :width: 600

Floorplan
~~~~~~~~~

- Each phase has one slice under its swbank column, at the same 16 um pitch (x = -37.77, -21.77, +21.77 and +37.77 um). From the bottom up a slice holds the early trim line, the late trim line with its eleven gap units, the logic row (turn inverter, NAND3 and the first driver) and the driver row with the last two stages at the top edge.
- The slices are one cell, and the right two are its mirror image, as in swbank. Each of the I and Q pairs then has one outer and one inner slice.
- The clock input (termination, 0.6 pF tap, feedback resistors, first stages and cross-coupled chains), the master and slave latches and the four output buffers sit one above another between the inner slices.
- i, q, ib and qb run on Metal4 under the whole width, each between two vss shields, with en below them. Every slice input taps its bus on a Metal3 riser that runs down to the lowest bus, so each bus carries the same wire whichever slice taps it.
- The trim pins leave on Metal3 at the bottom edge.

The input buffer, the latches and the output buffers are each drawn by a function of their own (``draw_input``, ``draw_latch`` and ``draw_buffers``), and ``draw_divider`` places the two latches and wires them to each other and to the buffers.
A resize in the schematic is redrawn as it stands, because every width and length is read from ``circuits/clkgen.sp``.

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
At 0.103 ohm per square the strap to the lowest row is about 28 ohm, and the four output buffers share about 26 ohm of centre strap, so a redraw of the divider should widen its straps.

Matching
~~~~~~~~

The extraction (``signoff run signoff/clkgen.toml``, capacitance only) gives 1,478 fF of wiring.
The nets that set the phase widths agree as below, each the total over every neighbour.

.. list-table::
   :header-rows: 1

   * - nets
     - total
   * - lo0, lo1, lo2, lo3
     - 35.57, 35.60, 35.60, 35.57 fF
   * - i, q, ib, qb (buses)
     - 59.93, 60.05, 59.98, 59.88 fF
   * - late trim nodes of lo0 to lo3
     - 9.70, 9.72, 9.72, 9.70 fF
   * - early trim nodes of lo0 to lo3
     - 7.02, 7.05, 7.05, 7.02 fF
   * - master q and qb, slave q and qb
     - 43.69, 44.28, 44.67, 43.21 fF
   * - ck, ckb
     - 41.69, 42.44 fF

The mirror makes the outer slices equal and the inner slices equal, and the buses agree within 0.2 fF.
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
     - 23.47 to 24.44%
     - 22.69 to 24.20%
     - 23.63 to 24.66%
   * - width above vcm + Vt, four phases
     - 22.88 to 23.85%
     - 20.10 to 21.66%
     - 23.90 to 24.94%
   * - smallest gap
     - 9.8 ps
     - 14.5 ps
     - 8.2 ps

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
The bank must be redrawn with short plate connections (each switch under its own units, with no Metal5 past another bit's plate and no switching wire beside it), and then checked on the extracted clkgen at every corner.

