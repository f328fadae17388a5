Design notes
============

We keep here each design failure met on the way, with its cause and fix, and the exploratory runs that set a size.

Kernel with ideal clocks and amplifier
--------------------------------------

Before the clock generator and the amplifiers existed, the switch and capacitor banks were run alone at tt, 0.9 GHz, with ideal 25% clocks (20 ps edges) and an ideal differential amplifier (gain 1000) around Rf = 900 ohm.
This run (schematic, tt, plain ngspice on 2026-12-22, circuits as of the first commit) is an exploration outside the benches and is not part of CI.
Gains are against the tone's component of the rf pin voltage.

.. list-table::
   :header-rows: 1

   * - Cf
     - gain at fLO+10 MHz
     - gain at fLO+80 MHz
     - rejection
     - I-to-Q phase
   * - 4 pF
     - 18.4 dB
     - 1.2 dB
     - 17.2 dB
     - +89.9 deg
   * - 6 pF
     - 18.2 dB
     - -1.6 dB
     - 19.8 dB
     - +89.9 deg

The gain agrees with 0.45 Rf / (Rm + Ron), and the phase confirms that Q leads I for a tone above fLO with our phase order.
The 80 MHz rejection against the pin voltage is short of the 23 dB target with Cf = 4 pF, so a larger Cf or C2 is needed once the real amplifier's roll-off is known.

Amplifier latched high with the clamps released
-----------------------------------------------

With a stand-in bias whose ready signal is low from the operating point, the operating point of the whole receiver put both virtual grounds and all outputs near vdda (1.19 V).
This is the second stable state of the plan's review: the PMOS input pair is off and Rf holds the inputs high.
The fix in the design is the start-up clamp released only after the bias is ready, so the receiver benches must start from a state reached through the clamps (a transient start or an operating point with the clamps on), never from a free operating point.
The same run showed all four LO phases high at DC with the clock held, so the benches must also place the divider in a defined state before the transient.

Receiver benches start in the working state
-------------------------------------------

The receiver benches hold the divider latches in one state and the virtual grounds and outputs at vcm (0.23 VDD) with ``.ic`` lines in ``benches/harness.sp``.
ngspice keeps those nodes during the operating point and lets go at t = 0, so the transient starts with the bias ready, the clamps released and both bbamps in their working state.
With the divider held, the I-to-Q phase came out at +89.96 degrees in rx_gain at tt, so the held state gives the intended phase order.
The startup bench is what shows that a real start from the supply ramp reaches this state.

The noise bench has no transient, so it uses ``.nodeset`` on the same nodes instead.
Without it the operating point landed in the latched state (outputs at 1.2 V) and the estimate read 43 dB.
The bench now writes the largest distance of an amplifier node from vcm, and ``quirnel/noise.py`` refuses a figure when it exceeds 0.1 V.

Settling before the rx_gain window
----------------------------------

One rx_gain transient at tt was run to 300 ns instead of 200 ns (plain ngspice on the deck that ``signoff sim`` wrote, schematic, no mismatch, with the first-cut bbamp and Cf = 4 pF), and the tones were measured in 100 ns windows starting at 50, 100, 150 and 200 ns.

.. list-table::
   :header-rows: 1

   * - window start
     - gain I, Q
     - rejection at 80 MHz I, Q
     - I-to-Q phase
     - image rejection
   * - 50 ns
     - 16.34, 15.31 dB
     - 23.57, 25.71 dB
     - 87.17 deg
     -
   * - 100 ns
     - 16.29, 16.32 dB
     - 25.13, 25.28 dB
     - 89.96 deg
     - 54.9 dB
   * - 200 ns
     - 16.30, 16.30 dB
     - 25.17, 25.20 dB
     - 89.98 deg
     - 68.7 dB

The Q channel is still moving at 50 ns, and from 100 ns on the gains agree within 0.03 dB, so the 100 ns settling of the benches is kept.
The residual transient limits a measured image rejection to about 55 dB, well above the 35 and 40 dB rows.
This transient took 7.4 minutes of one core, against 4.4 minutes for the 200 ns rx_gain run.

Frozen-phase noise estimate reads high
--------------------------------------

With lo0 held on, the whole rf current enters one virtual ground.
Half of it is common mode, and a fully differential amplifier with resistive feedback shows Rf/2 (450 ohm) to a common-mode current, because the common-mode feedback holds the outputs and not the inputs.
The frozen conversion gain to the differential output is therefore only about 2 dB at 1 to 10 MHz, against 16.3 dB when switching, where the baseband currents of paths 0 and 2 are opposite and carry no common mode.
The bbamp and Rf noise are then referred to the input through far too little gain, and the estimate at tt was 31.2 dB with the first-cut bbamp (30.3 dB frozen, noise bench, schematic) and is 35.5 dB with the present one (CI's signoff run).
The row is a stretch row, so the figure is printed and gates nothing.
A frozen state that keeps the common mode of the switching circuit would need two paths on at once, which shorts the I pair through z, so we have not found a better single-phase estimate.

Clock bench DC blocks and the clk2x duty
----------------------------------------

The clkgen bench first fed clk2x through 10 pF blocks, whose 1 ns time constant kept the duty at the pins and every phase width moving through the whole 6 ns record.
Its I-pair less Q-pair width read -6.1, -2.3, -0.8 and -0.3 ps in successive periods, and a source set to 51% gave about 50.85% at the pins (clkgen bench at tt, schematic, ``signoff sim``).
The bench now uses 1 nF blocks as in the application, and a zero-mean source that crosses zero at exactly the set duty, so the record is flat from its second period.
The measurement also prints the duty that it finds at the pins for each run.
The receiver harness keeps 10 pF blocks, because its 100 ns of settling is a hundred of their time constants.

At tt the clkgen bench (schematic, ``signoff sim``, mid code, fLO 1.0 GHz) gives an I-pair less Q-pair width of -0.31 ps at 50% duty, -3.51 ps at 49.5% and +2.90 ps at 50.5%, so 6.4 ps per 1% of duty.

``make duty`` records the receiver's image rejection at mid code at both ends of the port's duty range (irr deck, tt, schematic, mismatch seeds 1 and 2, run with the first-cut bbamp and Cf = 4 pF).

.. list-table::
   :header-rows: 1

   * - clk2x duty
     - seed 1
     - seed 2
     - Q less I gain, seeds 1 and 2
   * - 49.5%
     - 33.9 dB
     - 32.8 dB
     - +0.28, +0.37 dB
   * - 50% (irr bench)
     - 39.0 dB
     - 38.3 dB
     - +0.13, +0.21 dB
   * - 50.5%
     - 43.9 dB
     - 57.6 dB
     - -0.05, +0.02 dB

The Q less I gain moves about 0.16 dB for each 0.5% of duty, and at 50% both seeds already show Q about 0.15 dB above I.
No phase trim reaches that amplitude error, and 0.2 dB alone limits the rejection to about 39 dB, so the 40 dB stretch row depends on it.
The source of the offset at 50% (clkgen's own I/Q width difference, its loading by the switches, or the mixer paths) has not been found yet.

Amplifier second state and the latch breaker
--------------------------------------------

The start-up clamps keep each bbamp out of its second stable state during a normal start, but the state itself remained, and the loop-gain bench found it from an operating point with the real vcm.
With the inputs near vdda the PMOS pair is off, no current reaches d1, the output stage pulls the outputs high and Rf holds the inputs there.
We added a pair of PMOS devices (XMx, 20u/0.3u a side) on the tail with their gates on vcm.
When the inputs rise above vcm they take the tail current into d1, the output stage pulls down, and the loop returns to its working state.
At 10 um a side the second state survived at slow, 15 um removed it, and 20 um is used.
In normal operation they carry about 8% of the tail and add their drain noise to d1.
Started from the latched state, Newton's method now reaches the working point at tt, slow and fast (ota_loop decks, schematic).

Output common mode off vcm
--------------------------

The first cut's outputs settled 13 to 14 mV below vcm at tt and 31 mV off at fast (startup bench, schematic, ``signoff sim`` at each corner).
The fixed first-stage load XM3f mirrors from XMf, whose drain sat at a different voltage from the tail, so its share of the tail current moved over the corners and the common-mode loop had to absorb the difference.
XMq now puts XMf's drain at the tail voltage, and XM2 has the length and current density of XM3f, so d1 sits at the voltage of bfix.
The outputs now end 3.5 to 4.3 mV from vcm at tt and slow (startup bench, schematic), inside the 10 mV band of the start-up row, which the measurement takes about vcm itself.

Loop margins
------------

The amplifier drives Rf (0.9 kohm) with Cf (6 pF) into Cvg, and the output pole with 2 pF of load is close to the crossing.
A Miller zero of Rz = 1.6 kohm and Cc = 0.87 pF near 120 MHz takes back that phase, and 0.3 pF across each common-mode sense resistor cancels the pole of the sense node.
The worst differential state is the amplifier that does not see the kernel, with the full load, and the full load costs about 6 degrees against no load.

.. list-table::
   :header-rows: 1

   * - corner
     - pm_deg
     - cm_pm_deg
     - unity-gain frequency
     - DC loop gain
   * - tt
     - 70.4
     - 70.7
     - 99.9 MHz
     - 44.5 dB
   * - slow
     - 64.2
     - 72.7
     - 70.1 MHz
     - 45.7 dB
   * - fast
     - 70.5
     - 64.7
     - 131.6 MHz
     - 43.1 dB

These come from the ota_loop bench (schematic, ``signoff sim`` at each corner, worst of both amplifiers, four phases and both loads).
The gain-bandwidth of the open amplifier is about 500 MHz at tt (370 MHz at slow, 630 MHz at fast), short of the 600 MHz target, from |A| f at 30 MHz in an open-loop deck outside the benches.
Raising it costs common-mode margin.
The amplifier's power follows the bias current, which the constant-gm reference sets to 29, 50 and 77 uA at slow, tt and fast, so it draws 1.5, 3.0 and 5.1 mW.

Divider stuck in a common-mode state at slow
--------------------------------------------

In the first whole CI run every receiver bench at slow gave no LO at all: the outputs were flat, and irr read 1.7 dB on the one sample that finished.
Two faults met there.

The operating point failed at slow (gmin and source stepping), because the C1 and C2 nodes of the phases that are off float at DC and the switches' leakage at -40 C no longer defines them.
ngspice fell back to a transient operating point, which failed outright in most runs.
The receiver harness now starts those nodes at vcm by ``.ic``, and the noise, startup and ota_loop benches tie them to vcm through 1 Gohm.
With that, the operating point converges directly at slow.

The divider then still stopped after two LO cycles.
The harness's clock source started at one rail, so for the first nanoseconds the DC blocks skewed the clock and ck and ckb were high together.
Both latches were transparent at once, and the ring settled with m_q and m_qb both near vddlo and s_q and s_qb both near ground.
That common-mode state is stable at slow (ss, 1.08 V, -40 C, 1.8 GHz clock), because the clocked keepers are too weak to split the pair within a half period, while ck and ckb kept toggling.
The harness now uses the clkgen bench's zero-mean source, which starts on a rising zero crossing, so the latches start from a clean differential state.
The lock-up itself is a fault of the divider that a real start (en rising with the clock running, or a clock that starts with an offset) could meet.
It stays on the pending list until the divider has a keeper that always acts, or another way out of the common-mode state, and a bench that starts it from that state.

With both fixes, rx_gain at slow (schematic, ``signoff sim``) gives 11.7 dB of gain, 27.4 dB of rejection at 80 MHz and an I-to-Q phase of +90.2 degrees, against 16.4 dB, 23.3 dB and +90.0 degrees at tt.
The gain misses the 12 dB row at slow.
The clkgen bench gives 19.9% pulses at slow instead of 23 to 24%, which alone costs about 1.6 dB (sin(0.2 pi) against sin(0.25 pi)), and the switches have their least overdrive there.
The row stays on the pending list until the clock generator is reworked for the corners.

The startup bench then stopped at tt with 'timestep too small' on the first inverter of the bias's ready delay (xbias.s1), whose long-channel input rises slowly, at 2.7 us of the ramp case.
A maximum step of 20 ns in place of 50 ns lets it through at tt, slow and fast, and the figures at tt moved by under 0.01 us.

Untrimmed image rejection over the corners
------------------------------------------

The irr bench at mid code on three mismatch seeds (signoff run, schematic) gives 36.0 to 39.9 dB at tt and 35.6 to 39.6 dB at fast, but 19.8 to 28.3 dB at slow.
At slow one seed shows an I/Q gain error of 1.8 dB and another a phase error of 7.2 degrees.
The gain error is out of reach of the phase trim, so the trimmed row at slow depends on the clock generator's rework for the corners, where the pulses are near 20% wide.

vcm during start-up
-------------------

In the startup bench's ramp case (tt, schematic, CI's signoff run) vcm reaches only 0.07 V at the end of the 1 us ramp and 0.13 V at 2 us, and jumps to 0.26 V when the clamps let go at 2.5 us.
While rdyb is high, the clamps tie the virtual grounds to vcm, and with lo0 held on the path runs on through the mixer switch and Rm to rf, so vcm must charge the 1 nF off-chip DC block.
Through the divider's 2.5 kohm that takes about 2.5 us.
The rf tie then finishes the charge through 20 kohm, and the outputs settle within 10 mV of vcm at 4.3 us, inside the 10 us row.
The divider is therefore not stiff against the clamps, as the plan asks, and the item stays on the pending list.
A clamp that opens the mixer path, or a stiffer vcm during start-up, would remove it.
