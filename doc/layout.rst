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
The wire loads in ``circuits/quirnel_rx.sp`` stay, because each is a line between blocks that is not drawn yet: the phase lines from clkgen, rf from the pad, the C1, C2 and virtual-ground lines to capbank and the bbamps, and the outputs.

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

Placing clkgen
--------------

clkgen is not drawn yet.
We propose to draw it as a function of its own in ``layout/draw.py``, as its own cell and GDS, with its top edge on the bottom edge of swbank and the same centre line.

- Its outputs lo0 to lo3 are TopMetal2 pins 6 um wide at x = -37.77, -21.77, +21.77 and +37.77 um in swbank's frame, so each phase line runs on straight into its column with no jog.
- Each phase has one slice directly under its column, holding the trim delays on its AND inputs, the AND and the tapered driver, with the last stage at the top edge. The slices are identical, and the right half is mirrored as in swbank.
- The last stage drives the phase line through a via stack at the slice centre, so the line from the driver to the farthest gate (the mixer switch) is about 70 um of TopMetal2 and two via stacks, a few ohm against a last driver near 30 ohm.
- The input buffer and the divider sit in the middle, under Rm, the tie and Rn, where 43.5 um lie between the inner columns. The four 50% outputs reach the slices through a mirrored tree that branches midway between the two columns of each half, so every slice sees the same wire and every divider output drives the same load.
- vddlo and vss run as rails along the shared edge, and vss joins swbank's substrate rail, because both cells tie the same substrate.

Once clkgen is drawn, the estimated phase-line loads in ``circuits/quirnel_rx.sp`` (XClo0 to XClo3) go, because both ends of each line are then in the drawing.
The free space in each column between the C1 and C2 rows (about 14 by 33 um under each phase line) could hold the last driver itself and halve the line again.
That puts clkgen devices inside the outline of swbank, which the separate sign-off of the two cells does not allow, so we keep it in reserve.
