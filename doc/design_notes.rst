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

The first breaker was a pair of PMOS devices on the tail with their gates on vcm (XMx, 20u/0.3u a side), which took the tail current into d1 once the inputs rose above vcm.
At 10 um a side the state survived at slow, and 20 um removed it at tt, slow and fast, but not at 1.08 V and 85 C (see the corner crossings below).
In normal operation those devices carried about 8% of the tail.

The breaker now senses the state in the common-mode error amplifier and acts on the outputs.
In the second state the outputs sit far above vcm, so XMea is off and bcm carries no current.
XMdd, a quarter of XM7a, can sink about three times the current of XMdu (4.7 uA at tt) while XM7a carries its working share, so trip stays within 45 mV of ground in normal operation and XMx leak at most 31 nA.
Once the current in XM7a falls below about a third of that share, XMdu pulls trip up and XMx (12u/0.13u a side) pull the outputs down until the error amplifier conducts again.
XMdu is mirrored from ib, so the ratio holds over the corners.
XMx take nothing from the tail, and rdyb holds trip low during power-down and start-up, when the clamps set the outputs.

Each ota_loop deck was also run in plain ngspice with every virtual ground and output held at vdda less 10 mV by ``.ic`` through the operating point and let go at t = 0 (both amplifiers, phases 0 and 1, no load and full load, 3 us, commit cd91c6c).
Every amplifier leaves the state at every corner and crossing.
The amplifier on the held kernel phase must also discharge the 1 nF rf block through Rf, so its virtual ground falls slowest, and the table gives it.
At ss_hot the breaker holds its outputs between 0.42 and 0.53 V until about 0.6 us, while the inputs on the rf block still starve the pair, and then lets go.

.. list-table::
   :header-rows: 1

   * - corner
     - virtual ground at 0.3 us
     - virtual ground at 3 us
     - vcm at 3 us
   * - tt
     - 0.577 V
     - 0.287 V
     - 0.277 V
   * - slow
     - 0.439 V
     - 0.257 V
     - 0.249 V
   * - fast
     - 0.701 V
     - 0.317 V
     - 0.306 V
   * - ss_hot
     - 0.532 V
     - 0.275 V
     - 0.250 V
   * - ff_cold
     - 0.581 V
     - 0.310 V
     - 0.306 V
   * - ff_low_hot
     - 0.577 V
     - 0.263 V
     - 0.250 V
   * - ss_bcs
     - 0.420 V
     - 0.254 V
     - 0.248 V
   * - ff_wcs
     - 0.738 V
     - 0.330 V
     - 0.308 V

With the tail breaker (commit 6b919ce) the same deck stays at 1.048 V with vcm at 0.295 V at ss_hot.
Three mismatch seeds at ss_hot and at ff_low_hot leave the state in the same way, with the virtual grounds within 50 mV of vcm after 3 us.
At the working point trip sits at 23 to 53 mV over 40 mismatch draws (five seeds of eight amplifiers) at each of ff_cold, fast, ff_wcs and ss_bcs, so XMx stay off.
From nodesets at vdda less 10 mV, the operating point reaches the working point at every corner and crossing, at tt and ss_bcs only through ngspice's transient fallback after gmin and source stepping fail.
The tail breaker stays in the second state from the same nodesets at ss_hot.

The startup bench gives these figures with the new breaker (``signoff sim``, commit cd91c6c), against 2.21 to 4.10 us and 95.9 to 97.8% with the tail breaker.

.. list-table::
   :header-rows: 1

   * - corner
     - bias start-up
     - bbamp start-up
     - lowest vcm under the clamps
   * - tt
     - 0.975 us
     - 2.84 us
     - 97.0%
   * - slow
     - 0.979 us
     - 4.11 us
     - 96.0%
   * - fast
     - 0.969 us
     - 2.68 us
     - 97.3%
   * - ss_hot
     - 0.977 us
     - 3.93 us
     - 95.9%
   * - ff_cold
     - 0.972 us
     - 2.21 us
     - 97.2%
   * - ff_low_hot
     - 0.973 us
     - 2.91 us
     - 97.0%
   * - ss_bcs
     - 0.981 us
     - 2.88 us
     - 96.5%
   * - ff_wcs
     - 0.968 us
     - 2.76 us
     - 97.7%

These attempts failed on the way:

- An NMOS with its gate on cms and its source on vcm, driving PMOS devices from vdda into d1, removed the state at ss_hot and ff_low_hot, but at ss_bcs the amplifier on the kernel stayed at 0.69 V for the whole 3 us, because at -40 C the sense device needs more than the 0.41 V between cms and vcm there.
- With the breaker armed while en is low, it pulled the outputs, the virtual grounds and the rf block to ground before en rose, so vcm had to charge the rf block from zero under the clamps. The lowest vcm fell to 94.55% at slow, 94.63% at ss_hot and 94.64% at ff_wcs (startup bench, enable edge). rdyb now holds trip low.
- A fixed pull-up (0.15u/2.5u with its gate on ground) gave 1.2 to 4.2 uA over the corners, so the trip point moved with them. With XMdd at an eighth of XM7a, trip sat at 54 to 146 mV over 16 mismatch draws at ff_cold. With a quarter, the amplifier on the kernel at ss_hot stayed at about 0.56 V for 1.5 us before it let go.

Output common mode off vcm
--------------------------

The first cut's outputs settled 13 to 14 mV below vcm at tt and 31 mV off at fast (startup bench, schematic, ``signoff sim`` at each corner).
The fixed first-stage load XM3f mirrors from XMf, whose drain sat at a different voltage from the tail, so its share of the tail current moved over the corners and the common-mode loop had to absorb the difference.
XMq now puts XMf's drain at the tail voltage, and XM2 has the length and current density of XM3f, so d1 sits at the voltage of bfix.
The outputs now end 3.5 to 4.3 mV from vcm at tt and slow (startup bench, schematic), inside the 10 mV band of the start-up row, which the measurement takes about vcm itself.

Loop margins
------------

The amplifier drives Rf (0.9 kohm) with Cf (6 pF) into Cvg, and the output pole with 2 pF of load is close to the crossing.
A Miller zero of Rz = 1.6 kohm and Cc = 1.02 pF near 100 MHz takes back that phase, and 0.3 pF across each common-mode sense resistor cancels the pole of the sense node.
The worst differential state is the amplifier that does not see the kernel, mostly with the full load, which costs up to 8 degrees against no load.

.. list-table::
   :header-rows: 1

   * - corner
     - pm_deg
     - cm_pm_deg
     - unity-gain frequency
     - DC loop gain
   * - tt
     - 74.3
     - 77.0
     - 101.2 MHz
     - 45.1 dB
   * - slow
     - 67.9
     - 78.4
     - 68.9 MHz
     - 46.2 dB
   * - fast
     - 73.7
     - 70.1
     - 136.3 MHz
     - 43.7 dB
   * - ss_hot
     - 78.9
     - 82.0
     - 76.0 MHz
     - 42.8 dB
   * - ff_cold
     - 67.2
     - 71.2
     - 130.9 MHz
     - 47.0 dB
   * - ff_low_hot
     - 73.8
     - 74.2
     - 108.4 MHz
     - 41.7 dB
   * - ss_bcs
     - 58.6
     - 69.6
     - 89.4 MHz
     - 45.9 dB
   * - ff_wcs
     - 77.4
     - 67.0
     - 121.8 MHz
     - 44.2 dB

These come from the ota_loop bench (schematic, ``signoff sim`` at each corner, ``benches/crossings.toml`` for the crossings, commit cd91c6c), worst of both amplifiers, four phases and both loads.
The gain margins from the same records are 20.5 dB or more in the differential loop and 10.1 dB or more in the common-mode loop (ff_wcs, 10.2 dB before the rework), and the outputs settle within 5.8 mV of vcm at every corner.
The gain-bandwidth of the open amplifier was about 500 MHz at tt (370 MHz at slow, 630 MHz at fast) with Cc = 0.87 pF, short of the 600 MHz target, from ``|A| f`` at 30 MHz in an open-loop deck outside the benches, and it has not been measured again.
Since then the pair's transconductance has risen from 5.25 to 5.54 mS at tt, because the tail breaker no longer takes its share, and Cc has grown by 17%, so we expect about 10% less.
The amplifier's power follows the bias current, which the constant-gm reference sets to 29, 50 and 77 uA at slow, tt and fast, so it draws 1.5, 3.0 and 5.1 mW.

Margins with the new breaker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the tail breaker removed and nothing else changed, the differential margin at ss_bcs was 55.6 degrees (ota_loop, ``signoff sim``).
That crossing is the worst, because rsil's bcs corner shortens Rz while ss leaves the second stage slow.
A longer Rz raises that margin, but the common-mode loop shares Rz and Cc, crosses at 130 to 180 MHz at ff_wcs and loses margin there.
A narrower error pair (XMea and XMeb) brings the common-mode crossing down and gives the room for a longer Rz, but the common-mode loop then keeps less gain (3.3 dB less at low frequency with 16 um), and the noise bench's figure at tt rises as the pair narrows.
Its largest contributions come from XMf, XM7f and XMt, which act on both sides alike, so we read the rise as common-mode noise that reaches the differential output through the kernel's one-sided load in the frozen phase.
A larger Cc lowers both crossings and keeps the pair at 40 um, and 1.02 pF with Rz = 230 um is used.

.. list-table::
   :header-rows: 1

   * - Rz length
     - Cc
     - error pair
     - pm_deg at ss_bcs / cm_pm_deg at ff_wcs
     - lowest pm_deg / cm_pm_deg over the eight corners
     - noise bench nf_db at tt
   * - 230 um
     - 0.87 pF
     - 40 um
     - 55.6 / 64.8
     - 55.6 / 63.7
     - not run
   * - 270 um
     - 0.87 pF
     - 40 um
     - 58.0 / 53.3
     - 58.0 / 53.3
     - not run
   * - 290 um
     - 0.87 pF
     - 40 um
     - 59.1 / 48.2
     - not run
     - 35.48 dB
   * - 310 um
     - 0.87 pF
     - 40 um
     - 60.1 / 44.4
     - 60.1 / 44.4
     - not run
   * - 290 um
     - 0.87 pF
     - 16 um
     - 59.1 / 73.0
     - 59.1 / 73.0
     - 37.95 dB
   * - 310 um
     - 0.87 pF
     - 16 um
     - 60.1 / 67.3
     - 60.1 / 67.3
     - not run
   * - 350 um
     - 0.87 pF
     - 16 um
     - 61.8 / 57.8
     - 60.4 / 57.8
     - not run
   * - 270 um
     - 0.94 pF
     - 28 um
     - 59.7 / 62.5
     - 59.7 / 62.5
     - 36.38 dB
   * - 230 um
     - 0.94 pF
     - 40 um
     - 57.1 / 65.8
     - 57.1 / 65.8
     - not run
   * - 250 um
     - 0.94 pF
     - 40 um
     - 58.5 / 59.0
     - 58.5 / 59.0
     - 35.47 dB
   * - 240 um
     - 0.98 pF
     - 40 um
     - 58.6 / 62.8
     - 58.6 / 62.8
     - not run
   * - 230 um
     - 1.02 pF
     - 40 um
     - 58.6 / 67.0
     - 58.6 / 67.0
     - 35.46 dB
   * - 230 um
     - 1.10 pF
     - 40 um
     - 60.0 / 67.8
     - 60.0 / 67.8
     - not run

Every row is an ota_loop run (``signoff sim``) with the breaker on the outputs, at the eight corners except the 290 um row with the 40 um pair (ss_bcs, ff_wcs and fast only), and some with earlier sizings of the breaker, which move cm_pm_deg by under 0.4 degrees because the breaker is off.
Each noise figure is the noise bench at tt (``signoff sim``), where the tail breaker gave 35.50 dB.
The 290 um row with the 16 um pair was committed first (commit 58ad820), with the best margins, 5% more pair transconductance than before and the noise figure 2.5 dB higher.
The 1.02 pF row keeps the noise figure and the common-mode gain at the cost of some bandwidth, so it replaced it.

rx_gain at slow (``signoff sim``, clkgen and swbank extracted) gives 14.03 dB of gain, 26.23 dB of rejection at 80 MHz and 3.068 mW from vdda at commit cd91c6c, against 13.99 dB, 25.80 dB and 3.064 mW at commit 6b919ce with the tail breaker.
With the 16 um pair and Rz = 290 um (commit 58ad820) it gave 14.00 dB, 25.52 dB and 3.066 mW.
The planted fault ``tests/faults/bbamp_short_zero_resistor.patch`` shortens Rz from 230 to 23 um as before, and ota_pm still fails with it at tt, slow and fast (50.7, 46.2 and 52.4 degrees, ``signoff sim`` on a patched copy of commit cd91c6c).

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
The reworked divider leaves that state by itself (see the clock generator for the corners below), and the clkgen bench now starts it from there.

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
The divider was therefore not stiff against the clamps, as the plan asks.

The clamps now draw from their own level, vclamp, a divider of a tenth of vcm's impedance in the bias block.
A NAND of en and rdyb switches it on from en until ready, so it costs 0.9 mA at tt only during start-up, and it opens after rdyb falls, so the clamps never see it move.
The input clamps are 8 um wide to charge the rf block through the held mixer path.
vcm now stays at 96 to 97% of its final value or better while the clamps act, and the bbamp start-up at tt fell from 4.3 to 2.5 us (startup bench, schematic, ``signoff sim`` at each corner).

.. list-table::
   :header-rows: 1

   * - corner
     - vcm_min_pct
     - vcm_max_pct
     - bbamp_us
     - bias_us
   * - tt
     - 96.98
     - 99.92
     - 2.53
     - 0.975
   * - slow
     - 95.96
     - 100.0
     - 4.10
     - 0.979
   * - fast
     - 97.30
     - 99.41
     - 2.59
     - 0.970

The rows vcm_under_clamps_min (95% at least) and vcm_under_clamps_max (105% at most) in ``signoff/quirnel.toml`` keep it.
At slow the margin to 95% is about one point.
The remaining sag comes from rf lagging behind vcm through the 20 kohm tie.

Clock generator for the corners
-------------------------------

The first cut's trim node sat after the AND and saw a 25% pulse, which it could not follow at slow, so the code narrowed the pulse instead of delaying it.
The trim now sits on the AND's 50% inputs.
Each phase has a delay line on each of its two inputs, and both lines carry the phase's code.
A line is a strong inverter (12u/24u) into about 1 kohm of rppd, a binary bank of minimum MIM units (1, 2, 4 and 8 units of about 2.1 fF, each bit switched on its ground side), then a second rppd section of 7.8 kohm into a small receiver and a sharpening inverter.
The trim node swings from 0.007 to 1.093 V at code 15 at slow, with a 219 ps rise, well inside the 500 ps before the next edge.

We met these failures on the way (clkgen bench, schematic, ``signoff sim`` and plain ngspice on its decks):

- With one RC section between the driver and the receiver, the step was 2.7 ps at tt but 1.5 times that at slow.
  The node's own crossing moved by the passive amount, but the receiver switched only when the node had swung to 0.26 VDD falling and 0.71 VDD rising, and that lag follows the node's slope and the MOS corner.
  The second RC section sets the slope that the receiver sees, so the bank only shifts the edge, and the step ratio against tt fell to 1.34 at slow and 0.79 at fast.
- With the rise and the fall of a pulse taken from opposite edges on the two lines, the receiver's threshold set the width, which moved with code and corner.
  The late input's line is now fed from the complement of its signal, so both LO edges come from a rising edge on identical lines, and the width moves 0.1 to 2.0 ps from mid code to codes 0 and 15.
- The one inversion that this needs first sat on the late side, where its PMOS-driven edge slows at ss and -40 C, and the gap was 11 ps at tt against 31 to 42 ps at slow.
  It now sits on the early side, and 11 fixed units on the late line with an 8u NAND pull-up set the gap: 11.8, 21.9 and 9.0 ps at tt, slow and fast.
  A gap capacitor on the second section was tried and dropped, because it made the slow widths move 10 ps over the codes.
- With 2u keepers the master could not regenerate within a half period at ss and -40 C, so the divider stayed in its common-mode state for about 3.5 ns from an .ic start.
  4u keepers and a breaker stack on each latch (an NMOS stack that pulls q low when q and qb are both high, a PMOS stack that pulls qb high when both are low) leave the state within 1.7 LO cycles at slow.
  The breaker delays one direction of each latch transition, which costs an 8 to 11 ps width difference between lo1 and lo3, while the I-pair less Q-pair width at 50% clk2x duty stays under 0.8 ps.
- With the line drivers hung on the latch outputs the slow pulses were about 20 ps short (21.5%).
  Two-stage output buffers and 6u data devices brought slow to 22.2 to 23.3%.

The clock rows and the project's rows at the CI corners (clkgen bench, schematic, ``signoff sim`` at each corner):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - duty min / max
     - 23.40 / 24.26%
     - 22.24 / 23.34%
     - 23.62 / 24.59%
   * - gap at mid code / code 0 / code 15
     - 11.8 / 11.8 / 10.9 ps
     - 21.9 / 20.8 / 21.1 ps
     - 9.0 / 9.0 / 8.4 ps
   * - step min / mean / max
     - 2.32 / 2.51 / 2.84 ps
     - 3.08 / 3.35 / 3.78 ps
     - 1.83 / 1.98 / 2.26 ps
   * - neighbouring steps differ by
     - 18.7%
     - 17.8%
     - 20.0%
   * - n_max / gap at n_max
     - 2 / 1.53 ps
     - 3 (largest run) / 1.17 ps
     - 2 / 0.89 ps
   * - start from the common-mode state or en, LO cycles
     - 0.80
     - 2.31
     - 0.59
   * - weakest edge weight
     - 0.73
     - 0.18
     - 0.87
   * - conduction level / duty above it
     - 0.675 V / 22.8 to 23.7%
     - 0.743 V / 19.8 to 20.9%
     - 0.612 V / 23.9 to 24.9%
   * - clk_power_mw at fLO 0.9 GHz
     - 10.47
     - 8.04
     - 13.89

The conduction level is a replica sg13_lv NMOS (10u/0.13u, diode-connected at 100 nA per square) with its source at 0.23 VDD.
At slow it reads 0.743 V, below the 0.88 V that the plan estimates, so the conduction duty printed there may read high.

On the schematic of that time several budget targets were still missed. The pending list carries those that the extracted cell still misses, with its figures:

- The edges do not follow their own clk2x crossings at slow (weights down to 0.18).
  Each ck edge depends on the crossing before it, from the self-biased first stage onward, and the cross-coupled second stage adds to it.
  A first stage three times larger and a second stage twice as large improved the first stage at slow but left ck near 2.4 / 2.6 ps of shift against the ideal 0 / 5 ps, so it was not adopted.
  The causes and a rework that was not taken are described under edge timing against the clk2x crossings below.
- clkgen draws 10.5 mW at tt against the 9 mW budget.
- Neighbouring steps differ by 18 to 21% against 5%, with the steps into odd codes about 10% smaller.
  We suspect the shared multi-finger bit switches, whose drain area per unit differs from bit 0's single finger, and one switch a unit is the next trial.
- The step spreads by +34% at slow and -22% at ff and -40 C against the 25% target, and the width moves up to 2.0 ps at ss and 85 C against 1 ps.

Edge timing against the clk2x crossings
---------------------------------------

The clkgen bench's 49.5 and 50.5% runs move only the falling clk2x crossing, by 5.00 ps.
We reran those two runs with every node of the input buffer and the divider saved (plain ngspice on the deck that ``signoff sim`` wrote for the clkgen bench at slow) and took, for each edge, its shift between the runs over the crossing's shift.
An edge timed by the rising crossing should read 0 and one timed by the falling crossing 1.
Both latches' outputs are timed by one crossing each (the master's by the rising one, the slave's by the falling one).

At the pins the crossings are clean, because every level from 0.35 to 0.70 V crosses 0.00 ps later on the rising edge and 5.00 ps later on the falling edge.
The first stage already mixes them, and the stages behind it widen the error:

.. list-table::
   :header-rows: 1

   * - node
     - ideal
     - landed, schematic
     - landed, extracted
     - reworked, extracted
   * - fp fall / rise
     - 0 / 1
     - 0.39 / 0.64
     - 0.39 / 0.66
     - 0.09 / 0.93
   * - gp rise / fall
     - 0 / 1
     - 0.82 / 0.23
     - 0.80 / 0.26
     - 0.13 / 0.88
   * - ck rise / fall
     - 0 / 1
     - 0.86 / 0.14
     - 0.83 / 0.16
     - 0.13 / 0.87
   * - m_q rise / fall
     - 0 / 0
     - 0.86 / 0.80
     - 0.79 / 0.59
     - 0.19 / 0.50
   * - s_q rise / fall
     - 1 / 1
     - 0.14 / 0.21
     - 0.22 / 0.39
     - 0.80 / 0.55
   * - i rise / fall
     - 0 / 0
     - 1.01 / 0.77
     - 1.23 / 0.60
     - -0.46 / 0.50
   * - q rise / fall
     - 1 / 1
     - 0.00 / 0.24
     - -0.21 / 0.36
     - 1.44 / 0.57

The extracted columns are plain ngspice on the same deck with the merged extraction of each version in place of the schematic.

Input buffer
~~~~~~~~~~~~

The DC blocks hold each pin's mean at the first stage's self-bias, so the zero-mean source with 1% more duty sits lower.
The high level of clk2x_p fell from 0.853 to 0.845 V and its low level from 0.230 to 0.223 V, with clk2x_n mirrored.
At ss, -40 C and 1.08 V the 3u/6u first stage reached fp's mid-point 63 ps after the crossing, most of it after its input had reached the flat level, and there its drive follows that level because the overdrive is small.
Its NMOS-driven fall came 1.9 ps later and its PMOS-driven rise 1.8 ps earlier at 50.5%.
clk2x_n's stage does the same with the opposite devices, so both chains carry the same error and the cross-coupling cannot remove it.
The second and third stages then turn the different edge shapes into more of the same error.

These checks located it (plain ngspice at slow):

- One first stage with its load behind the source, the blocks and the termination gives the same 0.39 / 0.65, also with 0.1 ps steps and reltol 1e-6, so the time step plays no part.
- The whole clkgen deck with the feedback resistors removed and the tap held at 0.537 V gives 0.39 / 0.65 again, so the bias loop does not move within the record.
- The whole clkgen deck without the four cross-coupled inverters gives 0.82 / 0.15 on ck.
- The input buffer alone (described below) with the source swing doubled gives 0.08 / 0.92 on fp, and with a 12u/24u first stage 0.05 / 0.95 on ck.
  This swing tests the cause only, and the bench keeps its own.
- Source edges of 20 and 60 ps in place of 37.5 ps leave fp's fall at 0.40 and 0.38.

A rework with first stages of 24u/48u in four fingers, a 2u/4u second stage and a 12u/24u third stage lets fp and fn switch while clk2x is still on its edge.
The sizes came from the input buffer alone (both chains, their cross-coupling and an inverter of 20u/40u on each of ck and ckb for the latches' clock gates, plain ngspice, edge on ck, smaller of 1 less the rise's shift and the fall's shift):

.. list-table::
   :header-rows: 1

   * - first / second / third stage
     - slow
     - tt
     - fast
   * - 3u/6u, 4u/8u, 10u/20u (landed)
     - 0.133
     - 0.735
     - 0.878
   * - 12u/24u, 4u/8u, 10u/20u
     - 0.73
     -
     -
   * - 24u/48u, 4u/8u, 10u/20u
     - 0.80
     -
     -
   * - 48u/96u, 4u/8u, 10u/20u
     - 0.82
     -
     -
   * - 12u/24u, 8u/16u, 10u/20u
     - 0.62
     -
     -
   * - 24u/48u, 2u/4u, 10u/20u
     - 0.90
     - 0.96
     - 0.98
   * - 24u/48u, 2u/4u, 12u/24u
     - 0.965
     - 0.965
     - 0.973

A first stage beyond 24u/48u loads itself and gains little, and a heavier second stage slows fp again.
A 16u/32u third stage behind the 2u/4u second one overshoots (ck's rise moves -0.40 of the shift and its fall 1.39), because the slow gp node then carries part of the previous period into the next edge, which is an error of the opposite sign.
The four inverters that cross-couple gp with gn and ck with ckb changed nothing measurable here and stay.

Divider at slow
~~~~~~~~~~~~~~~

With that input buffer, ck follows its own crossings on the extracted cell at slow (0.13 / 0.87), but the latches and the output buffers add an error that the landed cell's buffer had partly cancelled.
At slow a latch output still creeps towards its rail when the other latch opens.
On the extracted cell s_q crosses mid-supply 108 ps before the master opens and stands at 0.872 V (49.5%) and 0.861 V (50.5%) when ck crosses mid-supply, so the master's data NMOS starts with a gate level that depends on when the slave switched.
The output buffers behind the latches add about as much again, and the extracted wiring makes both worse than on the schematic.

We tried these on the divider (the same extracted deck at slow, the weakest of the eight LO edge weights):

.. list-table::
   :header-rows: 1

   * - divider behind the reworked input buffer
     - weakest LO edge
     - result
   * - landed cell, for comparison
     - 0.37
     -
   * - landed divider
     - 0.34
     - taken
   * - data tristates 8u/16u in place of 6u/12u
     - 0.45
     - rejected, the start from mid-supply took 4.40 LO cycles at slow (clkgen bench, ``signoff sim``) against the 4 cycle row
   * - data tristates 10u/20u
     - LO edges move -1.1 to 2.1 of the shift
     - rejected, the divider loses its timing
   * - data tristates 8u/24u
     - no figure
     - rejected, lo2 shows only 2 pulses after settling
   * - data tristates 8u/16u and keepers 3u/6u
     - 0.53
     - not taken, its start was not run, and weaker keepers slow the regeneration that the 8u/16u data tristates already delayed past the start row
   * - data tristates 8u/16u and output buffer first stages 1u/2u
     - 0.39
     - rejected, phase_duty 25.87% at slow in clkgen's own row (``signoff run signoff/clkgen.toml``)
   * - data tristates 8u/16u and output buffer first stages 3u/6u
     - 0.40
     - rejected

On the schematic the same data tristates and 1u/2u output buffer stages gave 0.82 at slow, and clock devices of 6u/12u beside 8u/16u data devices gave 0.82 against 0.85 with equal ones, so the schematic alone would have hidden the extracted divider.

The reworked clock generator, with the phase slices of the time (eleven gap units, r1 at 1.0 kohm), gave these figures on the extracted cell (clkgen bench, ``signoff sim signoff/quirnel.toml clkgen --corner CORNER``) and, in the last column, on the schematic (the same with ``--schematic``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - slow, schematic
   * - duty min / max
     - 23.40 / 24.23%
     - 22.99 / 24.51%
     - 23.19 / 24.27%
     - 22.15 / 23.24%
   * - gap at mid code
     - 10.1 ps
     - 9.5 ps
     - 12.2 ps
     - 22.6 ps
   * - step min / max
     - 2.12 / 2.45 ps
     - 2.75 / 3.32 ps
     - 1.71 / 1.94 ps
     - 3.12 / 3.82 ps
   * - n_max / gap at n_max
     - 2 / 0.92 ps
     - 1 / 3.48 ps
     - 3 / 1.32 ps
     - 3 / 1.57 ps
   * - start, LO cycles
     - 0.84
     - 2.39
     - 0.60
     - 2.35
   * - weakest edge weight
     - 0.937
     - 0.337
     - 0.968
     - 0.773
   * - I-pair less Q-pair width at 49.5 / 50 / 50.5% duty
     - -4.56 / -0.15 / +4.26 ps
     - +2.18 / +1.53 / +0.87 ps
     - -4.86 / -0.15 / +4.58 ps
     - -3.52 / -0.32 / +2.89 ps
   * - clk_power_mw at fLO 0.9 GHz
     - 10.61
     - 8.22
     - 14.55
     - 8.16

The cell before the rework gave weights of 0.74 at tt and 0.37 at slow extracted and 0.14 at slow on the schematic, and 10.29 mW at tt, so the rework costs 0.32 mW at tt and meets the weight at tt and fast.
Every clock row is met at the three corners.
The fast step of 1.71 ps has only 0.01 ps of margin, and the landed cell's fast step on the extracted cell was not run for comparison.

With the edges on their own crossings the I-pair less Q-pair width at tt moves 8.8 ps for 1% of clk2x duty, against 4.8 ps before and the ideal 10 ps.
The duty records of ``make duty`` were made with the earlier buffer and no longer hold.

clkgen's own row (``signoff run signoff/clkgen.toml``, clkgen_width bench) passes, but its widest phase at slow is lo3 at 24.997% against the 25% limit and 24.54% on the landed cell, because the smallest gap in that bench fell from 13.4 to 10.1 ps.
We did not find why the gap shrank.
A 10u/20u third stage gave 25.02% there and failed, so it was not taken.

At the crossings (``signoff sim benches/crossings.toml clkgen --corner CORNER``, extracted cell) the reworked cell gives these figures, with the landed cell beside it where it was run the same way:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ss_hot, landed
     - ss_bcs
     - ss_bcs, landed
     - ff_cold
     - ff_low_hot
     - ff_wcs
   * - duty min / max
     - 23.42 / 25.17%
     - 23.15 / 24.87%
     - 24.20 / 25.48%
     - 23.96 / 25.23%
     - 23.13 / 23.93%
     - 23.65 / 24.68%
     - 22.24 / 23.35%
   * - gap at mid code
     - 4.3 ps
     - 9.0 ps
     - -1.3 ps
     - 2.9 ps
     - 14.2 ps
     - 6.7 ps
     - 21.6 ps
   * - step min / max
     - 2.62 / 3.14 ps
     - 2.76 / 3.32 ps
     - 2.09 / 2.35 ps
     - 2.23 / 2.50 ps
     - 1.71 / 1.92 ps
     - 1.82 / 2.06 ps
     - 2.35 / 2.77 ps
   * - start, LO cycles
     - 2.66
     - 3.20
     - 2.34
     - 2.38
     - 0.59
     - 0.80
     - 0.65
   * - weakest edge weight
     - 0.447
     - 0.492
     - 0.435
     - 0.258
     - 0.975
     - 0.946
     - 0.961

The rework costs about 4.5 ps of gap at both ss crossings.
At ss_hot the widest phase then reaches 25.17% against the 25% row, and at ss_bcs the phases overlap by 1.3 ps, where the landed cell already missed the duty row but kept 2.9 ps of gap.
Every clock row holds at ff_cold, ff_low_hot and ff_wcs, but the smallest step at ff_cold is 1.705 ps against 1.7 ps.
The taller input row moves the latches and buffers 9 um down, so we also ran a version that keeps the landed row height (12u/24u first stages in four fingers, the landed third stage and the row started 0.5 um further left to clear the tap's via stack), which gave 0.25 at slow on the extracted deck and, at ss_bcs, a gap of 0.48 ps and 25.57% (the same crossing command).
The gap therefore shrinks with the buffer's timing, not with the layout's shift, and we have not found how the phase stage takes it up.

The same input buffer on the present phase slices (four gap units, twin turn inverter, r1 at 1.09 kohm) keeps every clock row at the ss crossings, with a gap of 5.22 ps at ss_bcs and 7.79 ps at ss_hot against 6.88 and 9.53 ps without it, and edge weights of 0.44 and 0.47 (``signoff sim benches/crossings.toml clkgen --corner ss_bcs,ss_hot``, extracted).
We also ran six mismatch samples at tt of both versions (``signoff sim signoff/quirnel.toml clkgen --corner tt --samples 6``, extracted, fixed seeds, which are not paired between the two netlists):

.. list-table::
   :header-rows: 1

   * - figure over six samples
     - present input buffer
     - reworked input buffer
   * - I-pair less Q-pair width at 50% duty, rms
     - 7.8 ps
     - 6.7 ps
   * - I-pair less Q-pair width, extremes
     - -7.08 and +12.09 ps
     - -5.35 and +13.87 ps
   * - smallest gap at mid code
     - 2.66 ps
     - -0.66 ps
   * - weakest edge weight
     - 0.736 to 0.753
     - 0.938 to 0.941

The larger first stages do not bring the width spread down by more than six samples can resolve, although the input buffer carried most of it, because the remaining spread comes from the latches and buffers behind ck.
The rework was therefore not taken: it costs 0.32 mW and 1.7 ps of gap at the ss crossings, leaves the slow corner's weight where it was, and gains no I/Q balance that these runs show.

Mismatch also takes up to 5.9 ps of the 8.53 ps gap at mid code at tt on the present cell (2.66 ps on the worst of the six samples), so the trim search's n_max, which the bench measures without mismatch, needs that margin subtracted.

Clock inputs drifting through the receiver window
--------------------------------------------------

The clk2x inputs self-bias through 20 kohm behind the harness's 10 pF blocks.
From the operating point they climbed to their running level with a time constant near 100 ns, and at slow the LO pulses narrowed from 258 to 240 ps across the transient (rx_gain at slow, plain ngspice with the LO nodes saved, first-cut clock generator).
The 100 to 200 ns window therefore read the slow gain 0.56 dB high, 11.67 against 11.11 dB.
The harness now starts both inputs at 0.516 vddlo, where they run, and the pulses are steady from 20 ns at tt and slow.

Tone fit with offset and drift
------------------------------

``quirnel.spectrum.fit_tones`` fits the tones, an offset and a linear slope by weighted least squares on the simulator's own time points, together with the window's other lines (multiples of 10 MHz, 16 above DC and 16 on each side of every tone), so a blocker or a harmonic cannot leak into the drift terms.
A decaying exponential is added only when its time constant, searched from 10 to 400 ns, lands inside that range and it removes at least half of what the straight line leaves.
A free exponential chased the LO ripple, and the fitted I/Q phase jumped by about 1 degree between window starts at fast.
rx_gain, irr and blocker use the fit, and rx_gain also prints its gain and I-to-Q phase for a window starting at 75 ns beside the 100 ns one.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - I-to-Q phase
     - gain, 100 less 75 ns window
     - phase, 100 less 75 ns window
   * - tt
     - 16.41 dB
     - 90.02 deg
     - +0.014 dB
     - +0.022 deg
   * - slow
     - 11.11 dB
     - 90.29 deg
     - -0.018 dB
     - +0.75 deg
   * - fast
     - 17.30 dB
     - 90.19 deg
     - -0.009 dB
     - +0.034 deg

These runs (rx_gain, schematic, ``signoff sim`` at slow and fast, plain ngspice at tt) used the first-cut clock generator with the clock inputs started at their running level.
At slow the phase still settles after the tones start, with a time constant of about 23 ns (88.0, 89.55 and 90.29 degrees for windows from 50, 75 and 100 ns), so the windows disagree by 0.75 degrees against the 0.5 degree aim.
With the reworked clock generator and swbank extracted, the same comparison gives 0.08, 0.08 and 0.04 degrees and 0.005, 0.044 and 0.009 dB at tt, slow and fast (rx_gain, ``signoff sim`` at each corner), inside the 0.2 dB and 0.5 degree aim.
The gain at slow is then 12.57 dB, against 16.26 dB at tt and 17.44 dB at fast, and the receiver draws 16.8 mW at tt (10.8 mW of it from vddlo).
The amplifier's loop gain at 10 MHz is 14.3 to 14.8 dB at -111 degrees at slow (ota_loop records), so the closed loop adds about 0.5 dB there and costs no gain.

Drawn switch bank
-----------------

The first LVS of swbank failed because the schematic still held the estimated wire loads of z and y, which are ideal capacitors that cannot be drawn.
They went out of the schematic, since the extraction now carries those loads.
Contacting the fingers at both ends brought the C2 switch's top via stack 1.04 um from the mixer switch's bottom one (TopVia2 needs 1.06 um), so the row pitch went from 10 to 11 um, and a TopMetal1 bridge closes the 0.14 um notch that this left between the two stacks.
Magic extracts every finger as a device of its own (224 against 12), so a whole-receiver transient on the extracted swbank took about twice as long as on the schematic, and the receiver benches carry time-outs of 60 minutes or more.
The blocker deck at fast took 42 minutes of one core in that state.

Extracted netlists for simulation
---------------------------------

Magic writes every finger of a drawn device as a device of its own with one finger.
The kit models a multi-finger device as one instance with ng fingers, which is how the schematics pass it.
``make extracted`` therefore merges the fingers that share gate, bulk, length and channel nets back into one device, sums their widths and junction areas and perimeters, and keeps Magic's capacitances as they are (``layout/merge.py``).
The receiver configuration simulates that netlist, so a mismatch sample draws once per device, as on the schematic.

On rx_gain at tt (swbank drawn, clkgen on its schematic, the design as landed before this change, one thread with seven other runs on the machine) the two forms compare as follows.
The merged row is plain ngspice on one ``signoff sim`` run folder whose swbank netlist was merged.
The finger-by-finger row is an earlier ``signoff sim`` of the same bench and design under a similar load, with the power from the whole CI run that the README's results name.

.. list-table::
   :header-rows: 1

   * - swbank netlist
     - wall time
     - gain
     - rejection at 80 MHz
     - power
   * - finger by finger, as Magic writes it
     - 22.3 min
     - 16.26 dB
     - 23.28 dB
     - 16.8 mW
   * - fingers merged
     - 7.1 min
     - 16.47 dB
     - 23.23 dB
     - 16.0 mW

The wiring is the same, so the difference is in the model.
The clkgen deck alone with its switch-gate load written as 56 one-finger devices instead of three multi-finger ones draws 12.50 mW against 11.62 mW and gives lo0 a 10 to 90% rise of 61.6 ps against 53.6 ps (tt, mid code, plain ngspice).
The kit's finger-by-finger form thus carries about 15% more gate capacitance, which slows the LO edges and costs 0.2 dB of gain.
We keep the merged form because it is the kit's own model of a drawn multi-finger device, and because three times the cost would not fit the receiver benches into CI.

Mismatch at tt
--------------

The irr bench at tt on the three seeds, before the clock generator's rework (schematic, ``signoff sim``), gives I/Q gain ratios of +0.11, +0.21 and -0.18 dB and I-to-Q phases of 91.4, 90.3 and 91.4 degrees, with the one-cycle DFT.
Refitted with offset and drift from the same records, the ratios are +0.11, +0.22 and -0.18 dB, so drift does not explain them.
Without mismatch, rx_gain at tt gives Q 0.016 dB above I.
The +0.15 dB of Q over I that the first-cut duty record showed on both seeds is therefore not a systematic offset of the present design, and the spread of about 0.2 dB either way is mismatch.
The split by block follows in the next section.

Pulse widths over mismatch in the reworked clock generator
----------------------------------------------------------

With the reworked clock generator, CI's irr (``signoff run`` on a clean clone, swbank extracted) reads I/Q gain ratios of +0.41, +0.34 and -0.61 dB at tt and +1.16, +0.48 and -1.34 dB at slow on the three seeds, and an untrimmed rejection of 27.2 to 33.4 dB at tt and 20.7 to 31.0 dB at slow, worse than the first cut's 36 to 40 dB at tt.
The clkgen deck of the same run, rerun alone in plain ngspice with the kit's mismatch libraries at mid code (tt, seeds 1, 2 and 3, one 6 ns transient each), gives these widths at fLO 1.0 GHz.

.. list-table::
   :header-rows: 1

   * - seed
     - lo0, lo1, lo2, lo3
     - I-pair less Q-pair width
     - Q less I path gain, from sin(pi width / T)
   * - 1
     - 232.9, 240.5, 232.7, 246.0 ps
     - -10.4 ps
     - +0.31 dB
   * - 2
     - 234.7, 243.2, 235.4, 247.2 ps
     - -10.2 ps
     - +0.30 dB
   * - 3
     - 246.1, 226.0, 244.9, 242.2 ps
     - +11.4 ps
     - -0.33 dB

Without mismatch the split is -0.38 ps.
Each pulse's width is now the difference of two independent delay lines (its late and its early input), so the mismatch of their small rppd sections, 2 fF MIM units and receiving inverters moves each width by several ps, where the first cut took both edges of a pulse from one node.
That is an amplitude error that no delay trim reaches, and it is twice the 0.15 dB budget.
The fix must keep the trim on the 50% inputs while the lines of a pair match far better, for example with larger units and resistors in the lines and the width-setting gap from one shared source; this stood on the pending list as iq_balance until the gain trim in the Q amplifier took the amplitude error over (see the gain trim below).

Split of the I/Q error by block
-------------------------------

We split the error by switching the kit's mismatch off device by device (``mm_ok = 0``) in plain ngspice, on decks that ``signoff sim`` wrote at tt with the schematic clkgen and the extracted swbank.
The kit skips the random draw of a device whose mismatch is off, so every split run is a sample of its own and not a part of the all-on sample of the same seed.
We therefore compare spreads over seeds, not seed by seed.

With mismatch on every block except clkgen, the irr transient reads an I/Q gain ratio of 0.029 and 0.032 dB, an I-to-Q phase of 89.88 and 90.05 degrees and an untrimmed rejection of 54.1 and 54.5 dB on seeds 1 and 2.
The clock generator thus carries nearly the whole I/Q error, which is 0.6 dB at tt in CI.

Inside clkgen we ran the clkgen deck alone (tt, mid code, one 6 ns transient, fLO 1.0 GHz) with mismatch on one group of devices at a time, on seeds 1 to 6.
The table gives the spread of the I-pair less Q-pair width, as the clkgen bench defines it (mean of lo0 and lo2 less mean of lo1 and lo3, 2 d for a shift d of the I edges against the Q edges).

.. list-table::
   :header-rows: 1

   * - mismatch on
     - I-pair less Q-pair width, rms over the seeds
   * - every device
     - 9.1 ps (seeds 1 to 6: -10.4, -10.2, +11.4, -6.1, -11.7, +1.6 ps; nominal -0.39 ps)
   * - input buffer (self-biased first stages and cross-coupled chains)
     - 7.8 ps
   * - divider output buffers
     - 3.0 ps
   * - the lines' receiving inverters on the slope node
     - 2.4 ps
   * - latches
     - 2.1 ps
   * - phase drivers
     - 1.8 ps
   * - line drivers, NAND, each rppd
     - 0.9 to 1.1 ps each
   * - MIM units, bank switches, turn inverters
     - under 0.3 ps each
   * - every device, with the kit's dl and dw draws set to zero
     - 3.6 ps
   * - every device, with the threshold and mobility draws set to zero
     - 6.5 ps

The kit draws dl = 2 nm and dw = 4 nm per device whatever its size, so at L = 0.13 um every device's current moves by about 1.5% whatever its width, and each stage's delay moves by as much.
The stages between the clk2x crossing and the divider's outputs are slow (40 to 80 ps each at tt, and the first divider buffer near 80 ps on the latch node), and the I edges pass through other devices than the Q edges, so these delay errors add up to d.
The delay lines count once per pulse edge, while a shift of d moves all four widths, so the divider region dominates.

Matching attempts on the clock generator
----------------------------------------

Three attempts widened the timing-critical devices of the input buffer, the latches, the divider buffers and the lines' receivers, with shorter stages and their fingers as separate instances (clkgen deck at tt, mid code, seeds 1 to 6, plain ngspice; seeds are not paired between netlists, so a six-seed rms is good to about 30%).
The figures are the I-pair less Q-pair width as above.

.. list-table::
   :header-rows: 1

   * - netlist
     - rms at tt, fingers as separate instances
     - note
   * - the present clkgen
     - 6.8 ps
     - 9.1 ps with one draw a device
   * - attempt 1, input buffer twice as wide, faster divider buffers
     - 3.3 ps
     -
   * - attempt 2, and a larger line receiver, a faster first phase driver
     - 4.9 ps
     - every clock row met at tt, 12.1 mW
   * - attempt 3, more fingers and area on every timing stage
     - 2.6 ps as finished (4.5 ps on its first netlist)
     - 4.1 ps with one draw a device; seeds 1 to 3 read 3.7, 5.8 and -12.8 ps at slow and 2.0, 2.6 and -2.0 ps at fast

Attempt 3 halves the spread at tt, but clkgen then draws 13.1 mW at tt against 10.5 mW (which would bring the receiver to about 18 mW, its limit), the smallest trim step at fast falls to 1.58 ps against the 1.7 ps limit, and slow still reaches 12.8 ps on one seed against the 2 ps that d under 1 ps allows.
We did not take it into the design.
Matching alone would need several times the area again at slow, so the next step is a loop that measures the averaged I-pair and Q-pair widths and trims d, the duty-correcting mode that the architecture leaves for later.

Corner crossings
----------------

Each block's shortest bench ran once at the crossings that CI does not run, at commit 2433bd0, with swbank drawn and extracted and every other block on its schematic.
The receiver's rx_gain ran there at the same commit, and again on the design with the gain trim (commit 6c78175, 2026-12-23), with clkgen and swbank extracted, capbank, bbamp and bias on their schematics, and the Q amplifier at mid gain code 8.
The crossings are ss at 1.08 V and 85 C with wcs passives (ss_hot), ff at 1.32 V and -40 C with bcs (ff_cold), ff at 1.08 V and 85 C with bcs (ff_low_hot), ss at 1.08 V and -40 C with bcs (ss_bcs) and ff at 1.32 V and 85 C with wcs (ff_wcs).
The runs were made with these commands, from the project's root:

- blocks: ``signoff sim benches/crossings.toml clkgen ota_loop startup swbank_ron --corner ss_hot,ff_cold,ff_low_hot -j 1`` and the same with ``--corner ss_bcs,ff_wcs``
- receiver: ``signoff sim benches/crossings.toml rx_gain --corner ss_hot,ff_cold,ff_low_hot,ss_bcs,ff_wcs -j 3``

``make crossings`` repeats the block runs and ``make crossings_rx`` the receiver run.
The receiver rows of the table are from the run at commit 6c78175.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ff_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - run
   * - clkgen duty min / max
     - 22.40 / 23.77%
     - 23.65 / 24.32%
     - 23.67 / 24.76%
     - 23.54 / 24.56%
     - 22.66 / 23.66%
     - blocks, 2433bd0
   * - clkgen gap at mid code
     - 18.6 ps
     - 10.3 ps
     - 8.0 ps
     - 9.5 ps
     - 18.4 ps
     - blocks, 2433bd0
   * - clkgen step min / max
     - 2.98 / 3.67 ps
     - 1.80 / 2.23 ps
     - 1.93 / 2.38 ps
     - 2.17 / 2.74 ps
     - 2.56 / 3.16 ps
     - blocks, 2433bd0
   * - clkgen width change at codes 0 / 15
     - -0.83 / 1.99 ps
     - 0.39 / 0.53 ps
     - -0.19 / 0.71 ps
     - 1.06 / -0.25 ps
     - -0.61 / 1.74 ps
     - blocks, 2433bd0
   * - clkgen n_max / gap there
     - 2 / 5.23 ps
     - 2 / 2.27 ps
     - 1 / 3.58 ps
     - 1 / 4.47 ps
     - 3 / 1.31 ps
     - blocks, 2433bd0
   * - clkgen gap at a code difference of 2
     - 5.23 ps
     - 2.27 ps
     - -0.62 ps
     - -0.40 ps
     - 6.96 ps
     - blocks, 2433bd0
   * - clkgen start, LO cycles
     - 1.64
     - 0.57
     - 0.78
     - 2.05
     - 0.63
     - blocks, 2433bd0
   * - clkgen weakest edge weight
     - 0.46
     - 0.86
     - 0.79
     - 0.01
     - 0.89
     - blocks, 2433bd0
   * - clkgen conduction level / duty above it
     - 0.660 V / 20.9 to 22.2%
     - 0.699 V / 23.5 to 24.1%
     - 0.552 V / 23.6 to 24.7%
     - 0.743 V / 21.1 to 22.1%
     - 0.612 V / 22.9 to 23.9%
     - blocks, 2433bd0
   * - ota_loop pm / cm_pm
     - no figure (second state)
     - 63.1 / 65.2 deg
     - 70.2 / 68.1 deg
     - 55.4 / 64.2 deg
     - 75.7 / 65.9 deg
     - blocks, 2433bd0
   * - startup bias / bbamp
     - 0.977 / 3.69 us
     - 0.972 / 2.21 us
     - 0.973 / 2.77 us
     - 0.981 / 2.88 us
     - 0.968 / 2.37 us
     - blocks, 2433bd0
   * - startup vcm_min_pct
     - 95.9
     - 97.3
     - 97.1
     - 96.5
     - 97.8
     - blocks, 2433bd0
   * - swbank path through Rm or Rn / mixer switch alone
     - 62.7 / 14.6 ohm
     - 31.3 / 6.7 ohm
     - 47.5 / 11.0 ohm
     - 39.2 / 14.6 ohm
     - 56.0 / 7.9 ohm
     - blocks, 2433bd0
   * - rx_gain gain I / Q
     - 14.21 / 14.14 dB
     - 17.67 / 17.68 dB
     - 16.54 / 16.52 dB
     - 14.16 / 14.12 dB
     - 16.82 / 16.84 dB
     - receiver, 6c78175
   * - rx_gain rejection at 80 MHz
     - 29.13 dB
     - 16.54 dB
     - 22.02 dB
     - 19.49 dB
     - 26.96 dB
     - receiver, 6c78175
   * - rx_gain I-to-Q phase
     - 89.64 deg
     - 89.75 deg
     - 89.88 deg
     - 89.80 deg
     - 89.70 deg
     - receiver, 6c78175
   * - rx_gain power (vddlo part)
     - 12.1 (7.4) mW
     - 19.4 (12.0) mW
     - 15.0 (7.9) mW
     - 11.1 (7.4) mW
     - 21.1 (12.5) mW
     - receiver, 6c78175
   * - rx_gain gain and phase, 100 less 75 ns window
     - -0.071 dB, -0.06 deg
     - +0.033 dB, +0.12 deg
     - -0.004 dB, -0.08 deg
     - -0.005 dB, -0.01 deg
     - -0.009 dB, -0.09 deg
     - receiver, 6c78175

Every locked clock row, the start and worst-pair rows, the start-up and vcm rows and the receiver's gain and 80 MHz rejection rows hold at every crossing.
The lowest gain is 14.12 dB at ss_bcs and the lowest rejection 16.54 dB at ff_cold.
Against the budgets of the architecture (Budgets), the gain meets its 14 dB target at every crossing, with 0.12 dB to spare at ss_bcs and 0.14 dB at ss_hot, and the rejection misses its 17 dB target at ff_cold.
Both stay well inside the specification's 12 dB and 15 dB rows.
The power row applies at tt alone, and the ff crossings at 1.32 V draw 19.4 and 21.1 mW.
The differential margin at ss with bcs passives is 55.4 degrees, within half a degree of its row (58.6 degrees since the rework of the breaker and Cc).

These rows and targets are not met at the crossings, and each stands on the pending list:

- the ota_loop margins at ss_hot, which are not measured, because the bench's operating point lands every bbamp in its second state (see below, since met)
- swbank's own path_resistance row (40 to 55 ohm) at four crossings
- the 17 dB rejection target at ff_cold (16.54 dB)
- a positive gap at a neighbouring code difference of 2 at ff_low_hot and ss_bcs (on the extracted clock generator n_max is 1 at slow and fast, so the search no longer uses 2)

At commit 2433bd0, before clkgen was drawn and reworked and before the bbamp's breaker and compensation changed, the same run gave 12.85 and 13.14 dB of gain at ss_hot and ss_bcs, under the 14 dB target, and 16.26 dB of rejection at ff_cold.
The gain at the CI corners rose with the same changes, from 16.26 to 16.80 dB at tt and from 12.57 to 14.12 dB at slow (rx_gain at commit 2433bd0, and in the CI run at commit 7e132c6), so the 1.0 to 1.3 dB that the ss crossings gained comes from that work and not from the gain trim, whose network at mid code is sized to keep the former Rf and Cf within 1%.

The baseband records of the run at commit 6c78175 were read at every crossing before the figures were used, and plotted at ff_cold, ss_bcs and ss_hot.
Since the tones and the LO all repeat in 100 ns, the difference between each record and itself 100 ns later shows what has not settled.
Averaged over one LO period, it is under 0.15 mV at 90 ns at every crossing against tones of 10 to 13 mV, and largest on the Q channel (0.14 mV at ff_wcs, 0.12 mV at ss_hot).
At ss_hot the Q channel is still settling at 75 ns (1.5 mV at 50 ns), so its gain reads 0.07 dB lower in the 100 ns window than in the 75 ns one, which changes no verdict.
At ff_cold the 80 MHz tone rides visibly on the 10 MHz one (0.93 mV against 12.5 mV on each channel), as its 16.54 dB rejection says.
The outputs stay within 0.243 to 0.264 V at 1.08 V and 0.298 to 0.320 V at 1.32 V, about their common mode and far from either rail.
The I channel carries a steady differential offset of 0.6 to 2.8 mV (2.8 mV at ss_hot) against 0.5 mV or less on Q, from a fit of both tones with an offset and a slope over the window.
It is constant across the window, so the tone fit removes it, and we did not trace its cause.
At commit 2433bd0 the LO pulses at ss_hot (the same deck run to 40 ns with the phases saved, plain ngspice) were 252 to 264 ps wide at VDD/2 at 0.9 GHz, steady within 0.4 ps from 20 ns on, reached both rails, and two neighbours crossed below 0.40 V, under the switches' conduction level.

Gain over the crossings
~~~~~~~~~~~~~~~~~~~~~~~

This analysis was made on the receiver run at commit 2433bd0, whose gains it quotes.
The rsil values are from an operating point of each resistor alone at the corner's resistor library and temperature.
Rm + Ron is swbank's path figure, at the CI corners from the swbank sign-off.

.. list-table::
   :header-rows: 1

   * - corner
     - Rf
     - Rm + Ron
     - 20 log Rf / (Rm + Ron)
     - gain
     - gain less the ratio
   * - tt
     - 892 ohm
     - 45.1 ohm
     - 25.9 dB
     - 16.26 dB
     - -9.7 dB
   * - slow
     - 806 ohm
     - 47.0 ohm
     - 24.7 dB
     - 12.57 dB
     - -12.1 dB
   * - fast
     - 906 ohm
     - 44.5 ohm
     - 26.2 dB
     - 17.44 dB
     - -8.7 dB
   * - ss_hot
     - 1200 ohm
     - 62.7 ohm
     - 25.6 dB
     - 12.85 dB
     - -12.8 dB
   * - ff_cold
     - 609 ohm
     - 31.3 ohm
     - 25.8 dB
     - 17.34 dB
     - -8.4 dB
   * - ff_low_hot
     - 906 ohm
     - 47.5 ohm
     - 25.6 dB
     - 16.14 dB
     - -9.5 dB
   * - ss_bcs
     - 609 ohm
     - 39.2 ohm
     - 23.8 dB
     - 13.14 dB
     - -10.7 dB
   * - ff_wcs
     - 1200 ohm
     - 56.0 ohm
     - 26.6 dB
     - 16.33 dB
     - -10.3 dB

rsil moves Rf by a factor of two across the crossings, but the ratio of like resistors stays within 0.7 dB of tt everywhere except ss_bcs, where Rm is lowest and the switch slowest.
The remainder sorts by the passive time constants and by the MOS corner.
With wcs passives at 85 C the Rf Cf corner falls from 29.8 MHz at tt to 20.1 MHz, with bcs at -40 C it rises to 48.4 MHz, and the notch path's Rn C2 moves with it.
ss_hot and ss_bcs have the same switch resistance (14.6 ohm) and the same conduction duty, yet ss_hot's remainder is 2.1 dB lower, so most of that comes from the passives at 10 MHz (the Rf Cf pole alone accounts for 0.8 dB of it).
At equal passives the ss crossings sit 2.2 to 2.5 dB below the ff ones, from the lower supply, the narrower conduction duty (about 21.5% against 23.4% at 1.0 GHz) and the slower switch edges.
At ss_hot both effects add up, and the gain is 3.4 dB below tt.

The 80 MHz rejection follows the same time constants: 29.6 and 26.9 dB with wcs at 85 C, 19.7 and 16.3 dB with bcs at -40 C, and ff about 3 dB below ss at equal passives, because its lower switch resistance widens the kernel's bandwidth.
The CI corners pair wcs with -40 C and bcs with 85 C and keep Rf Cf within 9% of tt, so they hide both effects.

A longer Rf raises the gain everywhere and lowers the Rf Cf corner, which helps both targets at once.
With Rf at 320 um in place of 256 um (25% more) and nothing else changed, rx_gain gives a gain of 14.18 dB and a rejection of 30.86 dB at ss_hot (12.85 and 29.57 dB now) and 19.15 dB and 17.92 dB at ff_cold (17.34 and 16.26 dB now), plain ngspice on the crossing decks above, so both targets are met there.
This was not adopted, because it moves every receiver figure at the CI corners and the loop margins, which have not been rerun with it.

Amplifier second state at 1.08 V and 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot the ota_loop operating point put the inputs and outputs of all eight bbamps near vdda (1.05 to 1.07 V).
The bbamp with its bias and kernel, started from that state (inputs and outputs at vdda less 10 mV, phase 0 held, plain ngspice), stays there at ss_hot and at ff_low_hot. At tt, slow, fast and the other three crossings it leaves, and the inputs fall from 1.07 V to 0.43 to 0.72 V within 300 ns and are still falling.
A single copy of the same circuit reaches the working point from the bench's nodesets at ss_hot, and rx_gain and the startup bench start in the working state there, so the receiver figures at ss_hot are valid.
In the second state the latched virtual ground pulls vcm up from 0.248 to 0.295 V through the held mixer switch, Rm and the 20 kohm rf tie.
The breaker then needs its source, the tail, at 1.01 V to carry XM3f's current, which leaves the tail source 70 mV and starves it, so d1 stays at 0.26 V and the output stage never pulls down.
The state survives only at 85 C and 1.08 V, where the breaker needs the most gate drive for its current and the supply leaves the least room.
A breaker twice as wide (XMx 40u/0.3u a side, plain ngspice on the same decks) leaves the state at both crossings, with the inputs at 0.30 V after 2 us at ss_hot, and the ota_loop deck of ss_hot then gives margins of 75.4 and 75.7 degrees, but it takes more of the tail in normal operation and the differential margin at ss_bcs falls from 55.37 to 55.12 degrees (ota_loop deck of that crossing).
That leaves almost nothing against the 55 degree row, so the breaker was not changed, and the fix needs the breaker and the margin reworked together.

The tail breaker has since been replaced by one on the outputs, and the state is gone at both crossings (see "Amplifier second state and the latch breaker").
The ota_loop bench at ss_hot now gives 78.9 and 82.0 degrees (``signoff sim``, commit cd91c6c).
At commit 6b919ce, with the tail breaker still in place, the same bench had already reached the working point at ss_hot (75.2 and 75.7 degrees), but the started state still stayed at vdda there, so the bench's operating point alone did not show the fault.

Clock gap at the trim's code difference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the clock generator of commit 2433bd0 (schematic) n_max was 3 at slow and 2 at fast, while a difference of 2 gave -0.62 and -0.40 ps at ff_low_hot and ss_bcs.
On the extracted clock generator with four gap units n_max is 1 at tt, slow, fast and at every crossing but ff_cold and ff_wcs (where it is 2), so the n_max of slow and fast already keeps the trim search at a difference of 1, which holds everywhere (2.23 ps at ss_bcs at least).
The section on the clock gap on the extracted clock generator below gives the figures.

The clkgen bench's pair runs set neighbouring phases to 8 + n and 8 - n, so its n was half the code difference that n_max is meant to count.
Every n_max, gap at n_max and "code difference" figure in these notes that was measured before the bench was corrected therefore counts half the real difference: a difference of 1 there is code 9 against code 7.
The bench now sets neighbours to 8 and 8 + n, in both orders over its two runs, and the known-answer tests of the clock measurement build their records the same way.
The README's results give n_max from the corrected bench.

Switch bank path at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

swbank's own path_resistance row (40 to 55 ohm) misses at four crossings (62.7 ohm at ss_hot, 56.0 at ff_wcs, 39.2 at ss_bcs and 31.3 at ff_cold), because the CI corners' pairing of wcs with -40 C and bcs with 85 C no longer cancels rsil's 3100 ppm/K there.
The receiver's gain rows hold at all four, so the miss does not reach the receiver's rows, and it stays on the pending list.

Clock gap on the extracted clock generator
------------------------------------------

On the extracted clkgen with the fingers merged and r1 at 1.09 kohm, the gap between neighbouring phases at ss with bcs passives fell to 2.89 ps at mid code.
The duty reached 25.23% there and n_max was 0 (-1.77 ps at a code difference of 1), while the schematic of the same design gave 12.48 ps, 24.27% and n_max 2 (clkgen bench, ``signoff sim benches/crossings.toml clkgen --corner ss_bcs``, extracted and ``--schematic``, commit dc24346).

Both paths that meet at one gap start from the same falling edge of qb: the early line of lo0 sets the fall of lo0, and the late line of lo1 sets the rise of lo1.
We timed every stage of the two paths at VDD/2 on the code 8 record (plain ngspice on the decks of those two runs, times in ps).

.. list-table::
   :header-rows: 1

   * - stage
     - early, schematic
     - early, extracted
     - late, schematic
     - late, extracted
   * - qb to the trim node
     - 59.0
     - 69.0
     - 77.2
     - 87.7
   * - trim node to the slope node
     - 55.9
     - 68.3
     - 60.7
     - 79.9
   * - receiving inverter
     - 118.3
     - 136.8
     - 127.7
     - 152.0
   * - sharpening inverter
     - 66.1
     - 84.0
     - 64.1
     - 71.5
   * - turn inverter
     - 43.2
     - 48.5
     - none
     - none
   * - NAND3
     - 44.3
     - 40.4
     - 51.9
     - 51.0
   * - three drivers
     - 201.0
     - 169.3
     - 219.2
     - 177.1
   * - lo edge after qb
     - 587.8
     - 616.3
     - 600.9
     - 619.2

The extraction slows both lines by 50 to 60 ps up to their outputs and speeds up the drivers by 30 to 40 ps, and most of that cancels between the two paths.
What does not cancel is the early sharpening inverter, 18 ps slower against 7 ps on the late one, together with the slower input edge of the turn inverter behind it.
The early output carried 30.7 fF of wiring against 11.5 fF on the late output (12.8 fF to vss, 10.2 fF to en and 4.1 fF to vddlo), because it crossed under the late line on Metal4 and climbed the whole late line on Metal3 between en and the vss strap.

Copies of the extracted ss_bcs deck with the wiring changed confirm it (plain ngspice, code 8):

- with the early output's wiring removed, the gap is 51.2 ps;
- with the wiring of the early and late outputs exchanged, as if the late line lay below, it is 56.1 ps;
- with the early output's wiring scaled down to the late output's 11.5 fF, it is 31.6 ps (45.4 ps at slow and 27.2 ps at fast on the same netlist with the corner's models), and 13.4, 21.0 and 12.9 ps with the gap units cut from eleven to five.

The excess wiring thus cost about 29 ps of gap at ss_bcs, 31 ps at slow and 14 ps at fast.
It is a MOS delay, so it grows where the MOS is slow, while the gap units give an RC delay that bcs passives shorten, and ss with bcs passives is where the two meet worst.

We tried these fixes, each drawn and through LVS unless it says otherwise:

- The early output climbs the late line on Metal5 over its old track and crosses under the line on Metal5 too, which leaves it 16.2 fF against 11.5 fF. With the eleven units the gap became 31.2, 18.9 and 21.1 ps at slow, ss_bcs and fast (plain ngspice on the ss_bcs deck with each corner's models and temperature, code 8), too wide at slow (duty down to 21.0%).
- The same with seven units gave 10.34 ps at slow and 2.26 ps at ss_bcs (clkgen bench, ``signoff sim``, one corner a run), with duty 24.04 to 25.25% and n_max 0 at ss_bcs. The 4.7 fF that the early output still carries above the late one cost about 13 ps at ss_bcs, so one fF there is worth about 2.7 ps at ss and -40 C. Units cut from the eleven-unit netlist had predicted 15.4 and 6.9 ps, because the drawn line also loses the units' plate wiring and some wire on its slope node.
- Not drawn: 4.7 fF to vss on every late output with six units gave 9.6 ps at ss_bcs and 17.5 ps at slow, and sharpening inverters 1.5 times wider in both lines with seven units 10.2 and 18.1 ps (plain ngspice on the eleven-unit extraction). Neither balances the corners better than a unit more on the Metal5 drawing.
- A twin of the turn inverter (4u/8u, output open) on every late output, so each sharpening inverter drives one inverter of that size besides its NAND input or its wiring. Its delay then follows the early one's, and the gap units set the gap. With two units the clkgen_width row read 25.42% at slow (``signoff run signoff/clkgen.toml``) and the gap there was 1.6 ps (plain ngspice), with five units the row read 21.94% at slow, and with four units it reads 22.72 to 24.70%.

The design keeps the Metal5 climb, the twin and four gap units.

On that drawing the clkgen bench gives, at mid code and fLO 1.0 GHz:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - ss_hot
     - ff_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
   * - duty min / max
     - 23.59 / 24.49%
     - 23.02 / 24.33%
     - 23.67 / 24.69%
     - 23.16 / 24.72%
     - 23.69 / 24.43%
     - 23.59 / 24.70%
     - 23.61 / 24.79%
     - 23.22 / 24.29%
   * - gap at mid code
     - 8.53 ps
     - 11.93 ps
     - 7.61 ps
     - 9.53 ps
     - 8.84 ps
     - 7.45 ps
     - 6.88 ps
     - 11.86 ps
   * - gap at code 0 / 15
     - 9.07 / 7.90 ps
     - 12.50 / 11.12 ps
     - 7.94 / 7.19 ps
     - 10.23 / 8.52 ps
     - 9.04 / 8.48 ps
     - 7.85 / 6.96 ps
     - 6.89 / 6.67 ps
     - 12.63 / 10.90 ps
   * - step min / mean / max
     - 2.31 / 2.49 / 2.70 ps
     - 2.96 / 3.26 / 3.66 ps
     - 1.87 / 1.98 / 2.13 ps
     - 2.83 / 3.16 / 3.47 ps
     - 1.86 / 1.97 / 2.12 ps
     - 1.97 / 2.08 / 2.24 ps
     - 2.23 / 2.33 / 2.54 ps
     - 2.55 / 2.81 / 3.04 ps
   * - neighbouring steps differ by
     - 10.8%
     - 16.3%
     - 9.3%
     - 13.6%
     - 8.7%
     - 9.5%
     - 11.5%
     - 11.0%
   * - width at codes 0 / 15 less mid code
     - -0.68 / +0.71 ps
     - -0.53 / +0.98 ps
     - -0.37 / +0.48 ps
     - -0.97 / +1.09 ps
     - -0.22 / +0.37 ps
     - -0.50 / +0.57 ps
     - -0.23 / +0.33 ps
     - -1.00 / +1.09 ps
   * - n_max / gap there
     - 1 / 3.49 ps
     - 1 / 5.53 ps
     - 1 / 3.57 ps
     - 1 / 3.25 ps
     - 2 / 0.79 ps
     - 1 / 3.22 ps
     - 1 / 2.23 ps
     - 2 / 0.49 ps
   * - gap at a code difference of 2
     - -1.60 ps
     - -1.31 ps
     - -0.48 ps
     - -3.35 ps
     - 0.79 ps
     - -1.02 ps
     - -2.59 ps
     - 0.49 ps
   * - start, LO cycles
     - 0.83
     - 2.39
     - 0.60
     - 2.84
     - 0.58
     - 0.80
     - 2.36
     - 0.64
   * - vddlo power at fLO 0.9 GHz
     - 10.27 mW
     - 7.96 mW
     - 13.48 mW
     - 7.97 mW
     - 13.06 mW
     - 8.54 mW
     - 7.90 mW
     - 13.64 mW

The figures above come from the clkgen bench on the extracted cell, one ``signoff sim`` run a corner (``signoff sim signoff/quirnel.toml clkgen --corner C`` for tt, slow and fast, ``signoff sim benches/crossings.toml clkgen --corner C`` for the crossings, on the design of commit 793bcbd).
Every clock row and both of the project's clock rows are met at all eight corners, and ``signoff run signoff/clkgen.toml`` passes DRC, LVS and its phase_duty row (22.72 to 24.70% over tt, slow and fast).

The smallest gap at mid code is now 6.88 ps at ss_bcs, and over the corners it spans 6.9 to 11.9 ps, against 2.9 to 14.6 ps before.
Slow MOS with fast passives no longer stands out, because the twin makes the MOS share of the gap follow the same corners on both sides.
In the code 8 records two neighbouring phases cross at 0.43 to 0.58 V, below the conduction level at tt, slow, fast and ss_bcs (0.61 to 0.74 V), and every pulse reaches 101.5% of its rail or more.
The width at codes 0 and 15 now moves by 1.09 ps at most, against 3.49 ps at slow before, because with four units the late line's node is only a little slower than the early one's.
The steps rose by 3 to 8% and stay inside 1.7 to 4 ps everywhere.

Fewer units cost n_max, which is 1 at every corner but ff_cold and ff_wcs (2 at tt and slow and 3 at fast before), and a code difference of 2 overlaps neighbouring phases by up to 3.35 ps.
One more unit adds roughly what a difference of 2 lacks at tt, slow and fast, but five units took clkgen_width's duty to 21.94% at slow, under its 22% row, so the trim search must keep neighbouring phases within one code.

Simulator tolerance of the receiver transient
---------------------------------------------

rx_gain at tt was run with reltol 3e-4 (gear) from a copy of ``signoff/quirnel.toml`` that differs only in that option, and with the configuration itself (reltol 1e-4), each with ``signoff sim CONFIG rx_gain --corner tt -j 1`` at commit 2433bd0.

.. list-table::
   :header-rows: 1

   * - reltol
     - wall time
     - CPU time
     - gain
     - rejection
     - I-to-Q phase
   * - 1e-4
     - 13 min 1 s
     - 719 s
     - 16.2621 dB
     - 23.2819 dB
     - 89.836 deg
   * - 3e-4
     - 12 min 36 s
     - 587 s
     - 16.2014 dB
     - 23.3028 dB
     - 90.624 deg

At 3e-4 the gain moves by 0.061 dB, the rejection by 0.021 dB and the phase by 0.79 degrees, against 0.02 dB and 0.05 degrees, and Q reads 0.11 dB above I where 1e-4 gives 0.01 dB.
Both ran while other simulations shared the machine (the 3e-4 run got 77% of a core, the 1e-4 run 92%), so the CPU time is the fair measure of cost.
The saving is 18% of it, so the receiver benches keep 1e-4.
An earlier run at 1e-3 moved the gain by only 0.003 dB, so the error does not shrink steadily with reltol, and one setting that happens to agree proves little.

Integration method of the receiver runs
---------------------------------------

The receiver configuration runs every deck with trapezoidal integration at reltol 1e-4.
Until commit f24d622 it used gear, and on the machine of 2026-12-25 a whole-receiver transient then took about 25 minutes while eight ran at once, so the CI run did not end within its two hours.
Gear's error constant is larger, so at the same reltol it takes smaller steps than trap, and on these switching waveforms it also lands further from the converged answer.

The same tt seed 2 mid-code transient of the irr deck, run at both methods and two tolerances (plain ngspice on the deck and netlists of a ``signoff sim`` run folder, one thread each, beside other runs):

.. list-table::
   :header-rows: 1

   * - method, reltol
     - I/Q ratio
     - I-to-Q phase
     - rejection
     - smallest gap
     - CPU time
   * - gear, 1e-4 (CI run at commit ea905e9)
     - -0.451 dB
     - 88.512 deg
     - 30.75 dB
     - 6.83 ps
     - not timed alone
   * - trap, 1e-4
     - -0.482 dB
     - 88.298 deg
     - 30.05 dB
     - 6.93 ps
     - not timed alone
   * - gear, 1e-5
     - -0.497 dB
     - 88.290 deg
     - 29.83 dB
     - 7.00 ps
     - 2786 s
   * - trap, 1e-5
     - -0.498 dB
     - 88.289 deg
     - 29.81 dB
     - 7.01 ps
     - 2279 s

Both methods meet at 1e-5, and trap at 1e-4 lies 0.01 degrees and 0.016 dB from that answer where gear at 1e-4 lies 0.22 degrees and 0.046 dB from it.
Trap at reltol 3e-4 reads 88.561 degrees and -0.452 dB on the same transient, 0.27 degrees from that answer, with 29,536 time points against 41,042 at 1e-4, so the tolerance stays at 1e-4.

On rx_gain at tt (plain ngspice on a copy of the CI run folder at commit ea905e9, four runs sharing the machine) trap takes 40,434 time points against gear's 55,774, with 16.803 against 16.800 dB of gain, 23.403 against 23.390 dB of rejection at 80 MHz, 89.90 against 89.96 degrees and 15.54 against 15.53 mW.
Under load the trap transient took about 13 minutes with eight runs on the machine, against about 25 minutes for gear in the CI runs of the same day.
In the CI run at commit a182ea8, where eleven to thirteen processes shared the eight cores, a trap transient took 19 to 26 minutes.

The other benches at slow agree as closely (``signoff sim`` with trap at commit f24d622, against gear's records).

- irr, three seeds: mid-code ratios within 0.02 dB and phases within 0.035 degrees of gear's (``make bands`` at commit 827d4ca), the same codes on every seed, and 41.64, 40.90 and 43.40 dB after trim against gear's 40.52, 39.67 and 42.97 dB.
- blocker: 0.171 dB of desense against 0.169 dB, and 14.11 dB of quiet gain against 14.13 dB.
- clkgen: high times 23.01 to 24.33% against 23.02 to 24.33%, a gap of 11.95 ps against 11.93 ps, steps of 2.966 to 3.663 ps against 2.958 to 3.663 ps and 2.256 ps at the worst pair against 2.254 ps.

At tt, seed 1 reads 50.49 dB at mid code against gear's 46.80 dB, and both methods keep the mid codes after trim.
Seed 2 takes gain code 10 where gear took 9 (mid-code ratio -0.482 against -0.451 dB), for 50.59 dB after trim against 43.52 dB.

KLU in place of the sparse solver saved a further 15% of the rx_gain transient's CPU time, with figures within 0.02 degrees and 0.005 dB.
It was left out, since it reports singular matrices while it solves the operating points of the block decks (bbamp_gain's bias nodes), which the model bench and irr treat as a failed run.
swbank's and clkgen's own configurations keep gear, because their runs are short.

Flow under an outer make
------------------------

With ``make test`` starting the sign-off runs under ``make -j 2``, the rxctl_flow bench's OpenROAD flow inherited the outer make's jobserver through MAKEFLAGS and stopped at once on a missing ``2_1_floorplan.sdc`` (CI run at commit a182ea8).
``flow/run.sh`` now clears MAKEFLAGS, MFLAGS and MAKELEVEL for the flow's make, which then ends with 0 violations and 0.281 and 0.095 ns of slack at slow and fast under an outer ``make -j 2``.

Gain trim in the Q amplifier
----------------------------

The I/Q amplitude error comes from the LO pulse widths under the kit's absolute dl and dw draws, which no matching of the clock generator reaches, so it is trimmed in production through the feedback of the Q amplifier.
The I amplifier is the same cell with its code tied to 8, so both amplifiers load the kernel alike.

Each side of the feedback network is Rf and Cf in parallel with four switched branches.
A branch is rsil in parallel with a cap_cmim at the time constant of Rf Cf (5.32 ns), and it sits between the fb pin and the virtual ground like Rf, with its switch at the virtual-ground end.
A set bit opens the switch, so the feedback conductance falls and the gain rises with the code.
The gate of each switch comes from a static inverter on vdda, which draws no current.

With the conductance of Rf called G0 and that of the g0 branch x G0, the gain against mid code is 20 log((1 + 7x) / (1 + (15 - code) x)).
The rows set a narrow window for x.
The code 0 end reaches -1.2 dB at x = 0.0213 and the largest step (14 to 15) reaches 0.20 dB at x = 0.0233, so x must sit within about 4.5% of 0.0223 once the amplifier's own effect is counted.
The amplifier compresses the range by about 2% at 10 MHz, because its loop gain there is finite and falls as the code raises Zf.
We size the network for x = 0.0229, which the bench reads back as an effective 0.0223 or so.

Note that x is taken against Rf alone, not against the 891.6 ohm of the mid-code network.
The g0 branch is therefore R0 / x = 45.2 kohm, not 896 ohm / x = 40 kohm, and its capacitor is 119 fF before the correction below.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - devices
     - size
     - value at tt
     - reason
   * - XRfp, XRfn
     - rsil 2 x 297.25 um
     - 1035 ohm
     - 1.160 times the mid-code network, so the network at code 8 is 891.6 ohm as before
   * - XCfp, XCfn
     - cap_cmim 58.48 um square
     - 5.14 pF
     - Rf Cf at 5.32 ns, so the network at code 8 is 5.96 pF as before
   * - bars of the branches
     - rsil 0.5 x 415.83 um
     - 5616 ohm, 40 fF to the substrate
     - 8, 4, 2 and 1 bars in series for g0 to g3, so the head resistance scales with the bit too
   * - XCt0
     - cap_cmim 10.62 um square
     - 171 fF
     - 119 fF for the time constant and 52 fF for the bars
   * - XCt1
     - cap_cmim 13.18 um square
     - 263 fF
     - 238 fF and 25 fF
   * - XCt2
     - cap_cmim 17.95 um square
     - 486 fF
     - 476 fF and 10 fF
   * - XCt3
     - cap_cmim 25.14 um square
     - 952 fF
     - the time constant alone
   * - XMt0 to XMt3
     - sg13_lv_nmos 4, 8, 16 and 32 um, L 0.13 um
     - Ron 291, 146 and 73 ohm (XMt3 off at mid code)
     - 0.65% of each branch at tt and 1.25% at slow, equal in every branch
   * - XMg0 to XMg3
     - inverters 1 um / 0.5 um, L 0.13 um
     - static
     - drive the switch gates only

Each bar is modelled with its substrate capacitance lumped at its two ends.
A chain of N bars then passes current as if (N^2 - 1) / 6N^2 of its total capacitance were a negative capacitance across it (1/6 for a continuous line), and the branch capacitor carries that amount on top.
The series switch resistance lowers the branch's time constant by Ron / R, which the capacitors also carry.

We compared the binary bars with unit cells, where every branch is made of parallel 45.2 kohm units (8 bars each).
Unit cells need 120 bars a side against 15, 4.7 pF of substrate capacitance against 0.59 pF, and eight times the rsil area.
On ota_loop at tt (schematic, a unit-cell copy of commit 4b404d8) they cost 1.0 degree of differential margin and 1.6 degrees of common-mode margin at mid code, the worst state moves to code 15 (71.0 degrees), and the bench took 6 min 31 s against 45 s.
bbamp_gain at tt on the same copy read -1.225 and +1.231 dB at the ends against -1.249 and +1.254 dB for the bars, with the bench's first equivalent source (see below).
The binary bars are kept.

Network alone
~~~~~~~~~~~~~

The feedback network alone (one side, fb driven at 10 MHz, virtual ground held at vcm, plain ngspice on the network of commit 70427e1, outside the benches) shows what the amplifier adds.
Over the 16 codes its phase stays within 0.013, 0.042 and 0.023 degrees at tt, slow and fast, so the branches hold the time constant of Rf Cf.
At mid code its impedance is within 0.04%, 0.11% and 0.02% of the former Rf Cf.
Alone it gives steps of 0.147 to 0.195 dB and ends of -1.273 and +1.288 dB at tt.
The g0 branch reads 1.3% lighter than half of the g1 branch at tt (0.7% at slow, 1.8% at fast), a second-order effect of its eight-bar chain at 10 MHz, which alternates the steps by about 0.004 dB.

Kernel equivalent in bbamp_gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bbamp_gain drives one bbamp, with the real bias and the capbank's Cvg on its virtual grounds, through the kernel's baseband equivalent.
Each virtual ground joins rf through Rm and its mixer switch for a quarter of the LO cycle, so on average it sees four times that resistance.
The bench builds it from rsil four times as long as Rm and a held switch a quarter of the mixer switch's width, so the source follows the corners as the kernel's does.
The source sets the loop's noise gain, so it moves the absolute gain and the phase that the code moves, but hardly the steps.

A first version used an ideal 200 ohm resistor.
It met the rows at tt, slow and fast, but at the ss_hot crossing, where rsil is high and the ideal source is not, the code 0 end came to -1.2008 dB (bbamp_gain, schematic, commit 2a9fa3e with ``benches/crossings.toml``).
With the corner-following source the same crossing reads -1.2406 dB.

Figures over the corners
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - smallest step
     - largest step
     - code 0
     - code 15
     - span
     - phase over the range
     - gain at code 8
   * - tt
     - 0.1441 dB
     - 0.1906 dB
     - -1.2525 dB
     - +1.2555 dB
     - 2.5080 dB
     - -1.13 deg
     - 12.74 dB
   * - slow
     - 0.1490 dB
     - 0.1937 dB
     - -1.2827 dB
     - +1.2855 dB
     - 2.5682 dB
     - -1.37 deg
     - 11.35 dB
   * - fast
     - 0.1424 dB
     - 0.1902 dB
     - -1.2448 dB
     - +1.2470 dB
     - 2.4918 dB
     - -0.92 deg
     - 13.13 dB

These come from bbamp_gain (schematic, ``signoff sim`` at each corner, commit 70427e1), and every step is positive at every corner.
The span at slow and fast is 1.024 and 0.994 times its tt figure, well inside the 0.8 to 1.2 of the span row, because the branches and Rf are the same rsil.
The phase over the range is code 15 less code 0, about 0.06 to 0.09 degree a step, which the phase trim covers and the receiver model takes from the bench's table (``bbamp_gain.csv`` in the run folder, complex gain per code).
At mid code the gain is 0.007, 0.015 and 0.004 dB above the former amplifier's in the same bench, and 0.05 to 0.08 degree later.

At the crossings (``signoff sim benches/crossings.toml bbamp_gain``, same commit) every row holds.
The tightest are the largest step at ss_bcs (0.1967 dB) and the code 0 end at ss_hot (-1.2406 dB), and the span stays within 0.98 to 1.04 times its tt figure.

The AC curves of bbamp_gain from 100 kHz to 1 GHz at codes 0, 8 and 15 fall as one pole with no peaking at tt, slow and fast.
Their -3 dB corner is 28.2, 27.6 and 26.9 MHz at tt, against 29.9 MHz for Rf Cf alone.
The network's own pole does not move with the code (its phase above), so the 2.5% that the corner moves either way comes from the loop, whose bandwidth falls as the code raises Zf.
The same effect makes the Q channel's gain fall from 10 to 100 MHz by 11.9, 12.4 and 12.9 dB at codes 0, 8 and 15 at tt, so its 80 MHz rejection moves by about 0.5 dB either way with the code.

Switch operating point
~~~~~~~~~~~~~~~~~~~~~~

The operating point of the bbamp_gain deck at mid code (plain ngspice on the deck that ``signoff sim`` wrote, commit 2a9fa3e) gives the switches of g0 to g2 on and that of g3 off.

.. list-table::
   :header-rows: 1

   * - corner
     - virtual ground
     - Vgs on
     - Vth
     - Ron of XMt0
     - Ron / R
     - off switch
   * - tt
     - 0.293 V
     - 0.907 V
     - 0.470 V
     - 291 ohm
     - 0.65%
     - 4.5 pS, Vgs -0.29 V
   * - slow
     - 0.270 V
     - 0.810 V
     - 0.535 V
     - 507 ohm
     - 1.25%
     - 0.3 pS
   * - fast
     - 0.318 V
     - 1.002 V
     - 0.395 V
     - 236 ohm
     - 0.52%
     - 145 pS

The overdrive at slow is 0.27 V.
Ron at slow is 31% above the estimate from a 10 um device with its source at 0.25 V (1.55 kohm um), which set the first widths, and Ron / R stays small enough that the span at slow is within 2.4% of tt's.

Supply current
~~~~~~~~~~~~~~

One bbamp at mid code draws 2.4645, 1.3733 and 3.8727 mA from vdda at tt, slow and fast in bbamp_gain, and the former amplifier in the same deck 2.4645, 1.3733 and 3.8727 mA.
The trim adds no static current.

Loop margins at the gain codes
------------------------------

ota_loop now runs each held state with the Q amplifier at codes 0, 8 and 15 and the I amplifier at 8.
The code sources are changed inside the control section, with one operating point and the eight injections a code.
pm_deg and cm_pm_deg are the worst over the codes, both amplifiers, the four held phases and both loads, and the post also prints the worst at each code.

.. list-table::
   :header-rows: 1

   * - corner
     - pm_deg at codes 0 / 8 / 15
     - of the Q amplifier alone
     - cm_pm_deg at codes 0 / 8 / 15
     - of the Q amplifier alone
     - pm_deg / cm_pm_deg before the trim
   * - tt
     - 71.7 / 73.9 / 73.9
     - 71.7 / 73.9 / 75.0
     - 75.8 / 76.5 / 76.5
     - 75.8 / 76.5 / 76.9
     - 74.3 / 77.0
   * - slow
     - 66.2 / 67.1 / 67.1
     - 66.2 / 67.1 / 67.1
     - 76.8 / 77.5 / 77.5
     - 76.8 / 77.5 / 78.1
     - 67.9 / 78.4
   * - fast
     - 70.7 / 73.8 / 73.8
     - 70.7 / 73.8 / 76.0
     - 69.8 / 70.2 / 70.2
     - 69.8 / 70.2 / 70.6
     - 73.7 / 70.1

These come from ota_loop (schematic, ``signoff sim`` at each corner, commit 4b404d8), and the last column from the landed design (commit e36346a).
Code 0 is the worst, because the most feedback gives the highest crossing, and at mid code the branches' substrate capacitance costs up to 0.9 degree against the landed design.
At the crossings (``signoff sim benches/crossings.toml ota_loop``, commit 70427e1) both margins hold at every code.
The lowest is pm_deg at ss_bcs, 57.1 degrees at code 0 and 57.8 at mid code (58.6 before), and the lowest cm_pm_deg is 68.2 degrees there (67.0 at ff_wcs before, 69.5 now).
ss_hot, ff_cold, ff_low_hot and ff_wcs read 76.1, 65.1, 71.4 and 73.2 degrees of differential margin at code 0.

The bench took 45 s at tt against 7.8 s before (``signoff sim`` wall time, one process, on a machine shared with other simulations), 63 s at slow and 59 s at fast.
Three codes account for a factor of three, and the larger amplifier for the rest.

The planted fault ``tests/faults/bbamp_short_zero_resistor.patch`` still applies to the new netlist without change, and ota_pm fails with it at 48.8, 44.4 and 50.5 degrees at tt, slow and fast (``signoff sim`` on a patched copy of commit 4b404d8).

Start-up and noise with the trim
--------------------------------

startup and noise place both amplifiers at mid code, and the enable-edge case of startup holds the branch nodes at vdda with the other amplifier nodes.

.. list-table::
   :header-rows: 1

   * - corner
     - bias_us
     - bbamp_us
     - vcm_min_pct
     - vcm_max_pct
   * - tt
     - 0.975
     - 2.84
     - 96.93
     - 99.84
   * - slow
     - 0.979
     - 4.11
     - 95.98
     - 99.91
   * - fast
     - 0.970
     - 2.68
     - 97.23
     - 99.33

These come from startup (schematic, ``signoff sim`` at each corner, commit 4b404d8) and differ from the landed design's (commit e36346a) by 0.07 points of vcm at most.
The noise bench at tt reads 35.36 dB against 35.46 dB before (schematic, same commit), and that row stays open for its own reasons.

Gain code at the top level
--------------------------

The Q amplifier's gain code enters on trim16 to trim19 (g0 on trim16), and the I amplifier is the same cell with g3 at vdda and g0 to g2 at vss, so both sit at mid code 8 and load the kernel alike.
The receiver harness drives trim16 to trim19 at vdda levels from the parameter ``gaincode``, 8 unless a deck sets it, beside the phase codes ``code0`` to ``code3``.
rx_gain, blocker and irr run at mid code, with no transient added.

We ran rx_gain at tt on the top level with the gain-trim bbamp (``signoff sim signoff/quirnel.toml rx_gain --corner tt``, clkgen and swbank extracted, commit 6c78175) and compare it with the whole CI run at commit e36346a.

.. list-table::
   :header-rows: 1

   * - rx_gain at tt
     - commit e36346a
     - commit 6c78175
   * - gain at fLO+10 MHz (I / Q)
     - 16.80 dB
     - 16.80 dB (16.80 / 16.80)
   * - 80 MHz rejection
     - 23.32 dB
     - 23.39 dB
   * - power
     - 15.53 mW
     - 15.53 mW
   * - I-to-Q phase
     - +89.96 deg
     - +89.97 deg

Both channels carry the 10 MHz tone at 14 mV peak with the 80 MHz tone on top, the output common mode sits at 280 mV, and Q leads I by a quarter period.
From 60 ns on, each output repeats itself 100 ns later within 0.3 mV, so the 100 ns window has settled.
The same deck on the old bbamp with the four new pins left open gave 16.80 dB, 23.32 dB, 15.53 mW and +89.95 deg, so the wiring alone moves nothing.

I/Q gain trim on the receiver
-----------------------------

``make gaintrim`` records the gain trim on the transistors at tt and slow, outside CI.
It first runs bbamp_gain at both corners into ``build/gaintrim``, then one irr_gaintrim deck a mismatch sample (seeds 1 to 3, three decks at a time).
irr_gaintrim includes irr's deck unchanged, so its netlist and seeds are CI's irr and its mid-code transient is irr's.
After that transient ``quirnel.gaincode`` reads the I/Q amplitude ratio and that corner's bbamp_gain table and takes the code whose change best cancels the ratio.
The deck sets the code with alterparam and runs the transient again in the same sample.
It then checks one code either way by measurement, as the trim procedure will: ``quirnel.gaincode --check`` scales the table by the change that the receiver really made, and the deck runs the neighbouring code only where that code should leave less ratio.
The record keeps the smaller of the measured ratios.

.. list-table:: ``make gaintrim``, commit 7070e0d, 2026-12-23, clkgen and swbank extracted
   :header-rows: 1

   * - corner
     - seed
     - ratio before
     - phase before
     - rejection before
     - code
     - ratio after
     - phase after
     - rejection after
   * - tt
     - 1
     - +0.051 dB
     - 89.73 deg
     - 48.5 dB
     - 8
     - +0.051 dB
     - 89.73 deg
     - 48.5 dB
   * - tt
     - 2
     - -0.465 dB
     - 88.40 deg
     - 30.4 dB
     - 11
     - +0.071 dB
     - 88.09 deg
     - 35.3 dB
   * - tt
     - 3
     - -0.002 dB
     - 88.80 deg
     - 39.6 dB
     - 8
     - -0.002 dB
     - 88.80 deg
     - 39.6 dB
   * - slow
     - 1
     - -0.218 dB
     - 87.85 deg
     - 32.9 dB
     - 9
     - -0.041 dB
     - 87.74 deg
     - 34.0 dB
   * - slow
     - 2
     - -0.788 dB
     - 87.68 deg
     - 26.1 dB
     - 12
     - -0.063 dB
     - 87.16 deg
     - 32.0 dB
   * - slow
     - 3
     - -0.013 dB
     - 88.22 deg
     - 36.2 dB
     - 8
     - -0.013 dB
     - 88.22 deg
     - 36.2 dB

The ratio after trim is within 0.1 dB on every sample (0.071 dB at most), and the deck's own row gain_trim_residual in ``benches/gaintrim.toml`` is met at both corners.
The table's code was kept everywhere, and no neighbour was run.
The rejection now rests on the phase, which is 0.3 to 2.8 degrees from quadrature after the gain trim, and the phase trim is not applied here.
Where the table gave code 8, the second transient repeats the first, and it reproduced every figure exactly.
On seed 2 the mid-code ratios are close to the CI run's at commit e36346a (-0.46 and -0.72 dB at tt and slow), although the added devices change the draws, because most of the error comes from clkgen.
Each transient took 10 to 11 minutes with three decks and a CI run sharing the machine, and the whole target 43 minutes.

The receiver moves by more than the table at every sample that changed code, in gain and more so in phase.

.. list-table:: change from mid code, receiver against bbamp_gain (commit 7070e0d)
   :header-rows: 1

   * - corner, seed, code
     - gain, receiver / table
     - I/Q phase, receiver / table
   * - tt, 2, 11
     - +0.536 / +0.514 dB
     - -0.31 / -0.25 deg
   * - slow, 1, 9
     - +0.177 / +0.171 dB
     - -0.11 / -0.09 deg
   * - slow, 2, 12
     - +0.725 / +0.714 dB
     - -0.52 / -0.40 deg

Windows starting at 75 ns and at 100 ns give the same change within 0.006 dB, so settling does not cause it, although the ratio itself moves by up to 0.03 dB between the two windows at slow.
bbamp_gain leaves out the C2 notch path and drives the amplifier from a resistive source, and the kernel most likely loads the virtual ground more lightly, so the loop gain at 10 MHz is higher in the receiver and the code moves the gain closer to the feedback ratio.
The model's complex gain per code from bbamp_gain carries the same offsets, up to 4% in gain and 30% in phase.

Gain trim miss at slow with the 200 ohm table
---------------------------------------------

The first run of the target (commit 9585d24) set the code from the table and stopped there, with bbamp_gain driving the amplifier through a fixed 200 ohm.
Slow seed 2, at -0.788 dB, took code 13, whose table change of +0.877 dB should have left +0.089 dB, but the receiver moved by +0.911 dB and was left at +0.124 dB, over the 0.1 dB target.
The other five samples met it with the same figures as in the table above.
Copies of that bench with the resistor at 300, 400 and 600 ohm read 0.895, 0.904 and 0.913 dB at code 13 at slow, but their phase per code falls while the receiver's is larger, so no plain resistor reproduces the kernel.
Two changes closed the miss, and both are in the recorded run:

- The deck checks the neighbouring code by measurement (commit 2919cdc). At that commit, slow seed 2 ran code 12, predicted at -0.064 dB from the receiver's own change, and measured -0.063 dB.
- bbamp_gain's source now follows the corners (rsil four times Rm and a held switch, commit 70427e1), and its table change at code 13 at slow rose to 0.899 dB. The table alone now picks code 12 on that sample, the same transient as the neighbour before, with the same figures.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise figure is an estimate from two ``.noise`` runs in the noise bench, and says so.
The frozen-phase figure (lo0 held on) is still printed as ``nf_frozen_db``, but it reads about 35 dB because half of the rf current is common mode at the frozen amplifier, and every source is referred through that loss.
The corrected figure ``nf_db`` is the sum of two parts, both double-sideband for one channel:

- The floor of the source and the path resistance, (pi^2/8)(1 + (Rm + Ron)/Rs), because both fold alike from every odd harmonic of fLO. Rm + Ron comes from the bench at its corner, as a quarter of the resistance of the kernel's baseband equivalent source.
- The baseband's share. A second I amplifier with its own bias is closed around its feedback from the kernel's baseband equivalent source (rsil four times Rm and a held switch of a quarter width, with the capbank's Cvg, as in bbamp_gain). The output noise of its devices, its Rf and its bias at 10 MHz is divided by the source's noise at the output, which reaches it in both sidebands through the gain from the source's open-circuit voltage.

The assumptions are these:

- Each side of the equivalent source is sinc(1/4) = 0.900 of the rf pin voltage, with opposite signs, so the gain against the pin is 1.8 times the equivalent's differential gain.
- The pin is matched, so it carries half of the source's open-circuit voltage. rx_gain prints the input match at the pin.
- The C1 and C2 switches and Rn are left out. The equivalent leaves out the C2 notch path, so its gain against the pin reads above the receiver's. At tt it is 17.85 dB against 16.80 dB from rx_gain, which makes the baseband share up to 2 dB low.

At tt (noise bench, schematic, ``signoff sim`` at commit 3b03d17) the floor is 3.70 dB with Rm + Ron = 44.9 ohm, the baseband share alone is 12.81 dB and the estimate is 13.31 dB, against the frozen figure of 35.36 dB.
The first-order floor of the design review, about 6.7 dB with Rf's share, leaves out the amplifier's own noise.
Here the bbamp's input pair gives the largest share (12.3 nV/rtHz of the 22 nV/rtHz at the differential output, each device), then the first-stage loads, the equivalent source's resistors and Rf.
The kernel drives each virtual ground from about 4(Rm + Ron), near 180 ohm, so the amplifier's input noise reaches the output with a noise gain of about 1 + Rf/180 ohm, near 7.
The stretch row of 8 dB therefore stands unmet, and a quieter input pair would cost bbamp current that the power row has little room for.

Control logic rxctl
-------------------

rxctl (``rtl/rxctl.sv``) holds the production trim code and the receiver's enable.
A reset puts mid code 8 on all five fields (``20'h88888``) and clears en and loaded, asynchronously.
A clock edge with load high copies all 20 bits of trim_in and sets loaded, and en is the registered AND of en_req and loaded.
en therefore rises one edge after the load at the earliest, and after a reset the receiver stays off until the code has been loaded again.

.. list-table:: rxctl ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - register clock, 50 MHz at most
   * - rst_n
     - in
     - asynchronous reset, active low
   * - trim_in[19:0]
     - in
     - production trim code, the same field order as trim
   * - load
     - in
     - copies trim_in into trim at the next rising edge
   * - en_req
     - in
     - request to receive
   * - trim[19:0]
     - out
     - to the core, delay code of phase k on [4k+3:4k] and gain code on [19:16]
   * - en
     - out
     - to the core, en_req and loaded, registered
   * - loaded
     - out
     - a load has happened since the last reset

Logic bench
~~~~~~~~~~~

``benches/rxctl_tb.sv`` connects rxctl's trim and en to the receiver model ``quirnel_rx`` in Icarus, and ``benches/rxctl_bench.sh`` compiles and runs it as the command bench rxctl_bench.
The model reads the ideal parameter set of its own tests (``tests/cases/model_ideal_900.params``), because the bench judges the logic and needs only a model that runs.
Every check compares the trim and en at the model's ports and counts a failure, and the bench prints failures and reset_unknown only after its last step.
A compile error, a missing file or a parameter file the model refuses ends the script with a non-zero exit and no figures.

The sequence covers:

- power-up, where the registers must read unknown before the first reset, or the reset test would see nothing
- reset before any clock edge, with the reset values and no unknown bit on trim, en or loaded
- load and en_req held high during reset for three edges, which must leave mid code and en low, also after the release
- reset, load, enable in that order, with the codes ``20'h3C5A7`` and its complement so that every bit is loaded both ways, trim_in changed with load low, and en_req dropped and raised again
- a reset halfway between edges after a load with the receiver running, where trim, en and the outputs must return before the next edge
- enable before load, with en_req high through the reset and four more edges, then a load that raises en one edge later

With en high the bench drives a 10 mV tone at fLO + 10 MHz and checks that both outputs peak above 5 mV from 100 to 200 ns after en rises, and with en low that both stay at exactly zero.
On the ideal parameter set they peak at 27.8 and 25.5 mV.

``signoff sim signoff/quirnel.toml rxctl_bench`` at commit e323d6b gives failures = 0 and reset_unknown = 0 in 1.5 s.
Six slips tried on copies of ``rtl/rxctl.sv`` (not committed) were each caught at the same commit:

.. list-table:: slips in copies of rxctl
   :header-rows: 1

   * - slip
     - failures
     - reset_unknown
   * - load copies trim_in[15:0] only
     - 8
     - 0
   * - en registered from en_req alone
     - 3
     - 0
   * - en register without reset
     - 3
     - 1
   * - reset to code 0
     - 6
     - 0
   * - en from load or loaded, one edge early
     - 1
     - 0
   * - load taken on every edge until the first load
     - 7
     - 0

The first slip is the planted fault rxctl_load_ignores_gain (``tests/faults/rxctl_load_ignores_gain.patch``, row logic_bench).
On a patched clone at commit e323d6b, ``signoff sim`` gives failures = 8 and misses the row.

OpenROAD flow
~~~~~~~~~~~~~

``flow/run.sh`` runs the kit's stock flow (ORFS, platform ihp-sg13g2, sg13g2_stdcell) to the routed design in ``$SIGNOFF_DIR`` or ``build/flow``, and ``make flow`` runs it alone.
Our own files are the flow configuration ``flow/config.mk``, the SDC and the tool settings beside it.
The flow repairs at the slow and fast corners in one session (CORNERS, the platform's SLOW_LIB_FILES and FAST_LIB_FILES) with a hold margin of 0.1 ns.
The clock tree is built with clusters of 8 sinks for the Liberty fanout limit, and timing is repaired after the tree with the SDC read again (``flow/post_cts.tcl``), so the port delays count from the built tree's mean arrival.
Tracks follow the cells' 0.48 um and 0.42 um pitches on Metal1 to Metal5, the global router's layer adjustment is 0.3, and the fillers carry no decap cells.

The SDC sets:

- a 20 ns clock (50 MHz) with 0.1 ns uncertainty
- 5% derates, early and late, on cell and net delays
- input delays of 4.0 ns (max) and 0.2 ns (min), output delays of 4.0 and 0.0 ns, from the mean clock arrival
- a sg13g2_buf_4 driving every input and 20 fF on every output

OpenSTA then reads the routed netlist and the flow's SPEF once for each corner's Liberty, with the same SDC and recovery and removal checks on (``flow/slack.tcl``), and ``quirnel/flow.py`` turns the reports into the figures.
violations adds the detailed router's final DRC markers, the nets of the last antenna check and the slew, capacitance and fanout violations at both corners.
A missing report or an unread line stops the bench, and so does a check_setup that finds an unconstrained endpoint.

.. list-table:: rxctl_flow, signoff sim at commit e323d6b
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
     - figure
   * - slow (1.08 V, 125 C)
     - 14.719 ns
     - 0.281 ns
     - slack_slow_ns = 0.2812
   * - fast (1.32 V, -40 C)
     - 15.406 ns
     - 0.095 ns
     - slack_fast_ns = 0.0946

The same run gives violations = 0 (no router marker, no antenna net, no slew, capacitance or fanout violation).
The worst hold path at fast is a trim register's own feedback through the load multiplexer, and the clock uncertainty takes 0.1 ns of it.
The routed block has 22 registers among 138 cells (2375 um², 44% of the core) without the fillers.
The flow took 69 s of wall time for both corners in that run, and 65 and 68 s in two earlier runs of the same files, on 2 cores while other simulations shared the machine.
OpenSTA and the figures add about a second.

The first run put the core at 55 um square, and the stock power grid stopped with PDN-0185, because its TopMetal straps need more core width than that (13.6 um offset and 40 um of straps).
The core is now 75 um square in a 110 um die.

KLayout's minimal deck from the flow (``make drc`` of ORFS, run by hand on the same flow files) is not part of violations.
It reports 15 markers on the routed block, one for each density rule (M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, AFil.g/g1, AFil.g2/g3, GFil.g, TM1.c/d and TM2.c/d), and 13 with the flow's metal fill, which clears the two TopMetal rules.
These rules judge metal, active and poly density over the whole layout, which the chip's own fill sets, and the block alone does not meet them even with the flow's fill.
Real-number model of the receiver
---------------------------------

The model (``model/quirnel_rx.sv``) integrates the kernel's state equations on a fixed step with the values that the block decks measure at the corner, and it takes nothing from the schematics directly.
Its input is the open-circuit source voltage behind 50 ohm and the 1 nF block, so it makes its own rf pin voltage, and the gain is taken against that pin as rx_gain takes it.
All voltages are small signals about vcm.

The equations, with path k's mixer switch on virtual ground m(k) and its C2 on the opposite input o(k):

- port: Cb dvb/dt = (vs - vb - vrf) / Rs
- rf, z and y: Kirchhoff's current law with Rtie, Rm, Rn, every switch conductance and Crf, Cz and Cy, solved at each step, the three capacitances by backward Euler
- C1 bank: C1 dv1k/dt = g1k(t) (vrf - v1k)
- C2 bank: C2 duk/dt = g2k(t) (vy - uk - v(o(k)))
- each channel, differential and common mode: (Ccm + 2 Cd + Cf) dvd/dt = ip - in - Gf (vod + vd) - Cf dvod/dt, and (Ccm + Cf) dvc/dt = (ip + in)/2 - Gf vc
- amplifier: vod = A0 vd / ((1 + s/w1)(1 + s/w2)), with the output common mode held at vcm
- switches: gxk(t) = gx(vlo,k(t - (code_k - 8) tau_k)), from swbank's conductance against gate voltage and the phase's gate waveform, averaged over each step
- Q feedback at gain code c: Yf(c) = Yf(8) G(8) / G(c), with G bbamp_gain's complex gain per code at 10 MHz

The bank and amplifier states use forward Euler with a step near 10 ps (111 steps a period at 0.9 GHz, 200 at 0.5 GHz).
Each phase enters by its conductance waveform, so the model sees the conduction width and not the width at VDD/2 (review case 23).
A trim code shifts the whole conductance waveform of its phase, and the average over each step keeps a shift of a fraction of a step.

The model bench (``quirnel/model_bench.py``, bench ``model``) runs five decks one after another through signoff's header and netlist, and rx_gain's own deck at 0.5 and 0.9 GHz in two more processes beside them.
signoff gives every bench its own folder, so the model bench runs its own 0.9 GHz transient rather than taking rx_gain's record.

.. list-table:: model parameters at tt (bench ``model``, signoff sim, commit ec01bf4)
   :header-rows: 1

   * - parameter
     - deck
     - value at tt
   * - switch conductance against gate voltage, source at vcm (0.292 V from the bias block)
     - ``benches/model/switch.sp``, DC sweep of each gate
     - Ron 6.56 ohm (C1), 9.78 ohm (mixer and C2) at 1.2 V
   * - Rm, Rn, Rtie
     - same
     - 35.83, 35.83 ohm, 19.44 kohm
   * - Crf, Cz, Cy, every switch off, gates held
     - same, AC at 10 and 900 MHz
     - 0.58, 0.33, 0.33 pF
   * - C1, C2, Ccm (with the amplifier's input), Cd
     - ``benches/model/banks.sp``, AC at 10 MHz
     - 36.81, 36.81, 7.65, 11.93 pF
   * - A0, f1, f2
     - ``benches/model/amp.sp``, vod/vd inside bbamp_gain's loop, fitted where the gain exceeds 3
     - 73.9, 7.40 MHz, 421 MHz
   * - Gf, Cf at mid code
     - same, a second amplifier with its pins on sources
     - 1/891.9 ohm, 5.96 pF
   * - complex gain per code
     - ``benches/bbamp_gain.sp``
     - feedback ratio 0.863 at code 0, 1.160 at code 15
   * - gate waveforms, trim step
     - ``benches/model/clock.sp``, clkgen driving swbank, codes 0, 8 and 15 at 0.9 GHz and 8 at 0.5 GHz
     - conduction 22.4 to 22.9% at 0.5 GHz, 20.4 to 21.2% at 0.9 GHz, step 2.52 to 2.53 ps

The open loop is read as the amplifier's output over its input inside the closed loop, so the feedback network and the next-stage load are in it.
Above about 300 MHz the measured ratio levels out near -0.7, the feedthrough of Cf into the loaded output, which no two-pole amplifier has, so the fit stops where the gain falls to 3.
The fit is 10% high at 10 MHz and 26% low at 194 MHz.
The trim step is measured at 0.9 GHz and used at both frequencies.

.. list-table:: model against the transistors (bench ``model``, signoff sim, commit ec01bf4, extracted clkgen and swbank)
   :header-rows: 1

   * - corner, fLO
     - model
     - transistors (rx_gain's deck)
     - error
     - I-to-Q phase, model / transistors
   * - tt, 0.5 GHz
     - 17.248 dB
     - 16.867 dB
     - 0.381 dB
     - 90.03 / 90.48 deg
   * - tt, 0.9 GHz
     - 16.911 dB
     - 16.799 dB
     - 0.112 dB
     - 89.98 / 89.97 deg
   * - slow, 0.5 GHz (decks run one by one on signoff's slow header and netlist, not the bench)
     - 14.78 dB
     - 14.79 dB
     - -0.01 dB
     - not recorded
   * - slow, 0.9 GHz (same)
     - 13.83 dB
     - 14.13 dB
     - -0.30 dB
     - not recorded

We compared the waveforms before taking the figure (the first model with the node capacitance, at tt, below).
Against the source, the fitted I amplitude was 13.55 mV in the model and 13.34 mV on the transistors at 0.5 GHz, and 12.71 and 12.78 mV at 0.9 GHz, and the two records overlay from about 50 ns on.
The transistor outputs carry an offset of about 1.5 mV, clock ripple and a drift of up to 0.35 mV across the window, which the fit removes, and the model has none of them.

One evaluation of 200 ns takes about 0.6 s of one core at 0.9 GHz when ten code sets run in one vvp call, and each call adds about 0.15 s to compile and read the parameters.
The bench took 9.7 minutes at tt (signoff sim, commit ec01bf4): 70 s for the five block decks and the model, then the two receiver transients, 8.0 minutes at 0.5 GHz and 9.7 minutes at 0.9 GHz.

First model without the node capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model solved rf, z and y with no capacitance.
Run by hand on signoff's tt header and netlist (the block decks and rx_gain's deck as the bench runs them, before commit 9a79f6b), it read 16.81 and 16.02 dB against 16.87 and 16.80 dB, 0.06 dB low at 0.5 GHz and 0.78 dB low at 0.9 GHz.
Two things showed that the row was passed by luck.
The figure moved with the step, 17.15, 16.21, 16.09 and 16.02 dB at 20, 10, 5 and 2.5 ps at 0.9 GHz, and the model's pin voltage was 2.07 mV against 1.85 mV on the transistors while the baseband amplitudes agreed within 0.25 dB.
The input admittance at fLO+10 MHz, from the pin voltage and the source, lacked 0.0094 S of susceptance at 0.9 GHz and 0.0054 S at 0.5 GHz, about 1.65 pF at both, so the receiver's own pin capacitance was missing.

swbank extracted, with every switch off and the gates held, shows 1.25 pF at rf with the 80 fF pad line, of which 0.33 pF each sits on z and y behind Rm and Rn, and the gate overlaps of the switch that is on add to it.
The switch deck now measures these, and the model solves the three nodes by backward Euler, each capacitance a conductance C/dt to its last voltage, because their time constants are a few ps.
Halving the step to 5 ps then moves the figure by 0.05 dB.

Gate waveforms from a stand-in load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 9a79f6b the clock deck loaded each phase with the clkgen bench's stand-in, the three switches with their terminals tied and 60 fF of line.
The bench gave 0.280 and 0.077 dB at tt but 0.288 and 0.855 dB at slow, where the model read 14.50 and 13.27 dB against 14.79 and 14.13 dB (signoff sim, commit 9a79f6b).
The conduction at slow and 0.9 GHz was 17.1 to 18.1% of the period from the deck against 18.2 to 19.2% from the receiver's own saved LO nodes, and with the receiver's nodes in place (``receiver_timing``) the model read 14.81 and 13.83 dB.
The stand-in's lo0 rose more slowly over its top and peaked at 1.113 V against 1.121 V in the receiver.
Starting the clock inputs at their running level, as the receiver harness does, changed nothing.
With swbank itself on the phase lines (commit ec01bf4) the deck's conduction comes within 0.1% of the receiver's, and the model read 14.78 and 13.83 dB at slow and 17.25 and 16.91 dB at tt by hand on the same netlists, which the bench runs above repeat.

What is left is a model about 0.4 dB high at 0.5 GHz and 0.1 dB high at 0.9 GHz at tt, and at slow about 0.0 dB at 0.5 GHz and 0.3 dB low at 0.9 GHz.
The trend with frequency is the same at both corners, and we have not traced it; candidates are the gate-to-channel capacitance of the switch that is on, which the node capacitances leave out, and the amplifier's feedthrough above its crossing.

Parameter rows and the planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``model_blocks`` runs the five block decks alone and prints the parameters, and two rows of the project's own configuration hold the amplifier where the model's gain depends on it.

.. list-table:: open-loop gain of the bbamp with its real load, mid code (model_blocks, signoff sim, commit 9a79f6b)
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - with the planted fault (tt, slow, fast)
   * - model_amp_gain
     - 60 min
     - 73.9
     - 68.2
     - 72.1
     - 73.9, 68.2, 72.1
   * - model_amp_gain_10mhz
     - 25 min
     - 40.0
     - 30.7
     - 46.7
     - 26.6, 19.4, 33.1

The limits leave 12% and 19% below the lowest corner.
The planted fault (``tests/faults/bbamp_miller_oversized.patch``) draws both Miller capacitors at 36 um a side instead of 26 um, as a designer buying phase margin might.
ota_loop's margins only grow with it, but the gain-bandwidth falls by a third and the receiver's loop gain at the wanted tone with it, and model_amp_gain_10mhz misses at slow.
The faulted figures come from ``signoff sim`` on a copy of the project with the patch applied; the clock deck has changed since, and these rows do not use it.

Image rejection after trim
--------------------------

The irr bench (``quirnel/irr.py``) runs, for each mismatch sample, the model's five block decks on the corner's header without mismatch, a clkgen deck at neighbouring code differences of 1 to 3 for n_max, and then one receiver deck.
That deck runs the mid-code transient with the LO nodes saved, calls the trim search through ngspice's shell, sources the alterparam lines that the search writes, and runs the transient again, so both transients share one draw.
The search runs on the model with this sample's own LO waveforms and anchored to this sample's mid-code I/Q ratio and phase, and it limits each neighbouring pair to floor((gap - 1 ps) / step) codes from the sample's own mid-code gaps, never above n_max.

.. list-table:: irr with the trim (``signoff sim signoff/quirnel.toml irr --corner C -j 3``, commit 1fad9e5 with the working tree's pending list, extracted clkgen and swbank)
   :header-rows: 1

   * - corner, seed
     - mid code
     - chosen codes (phase 0 to 3, gain)
     - model's prediction
     - transistors at the chosen codes
     - Q/I ratio and I-to-Q phase after trim
     - smallest gap at the chosen codes
   * - tt, 1
     - 48.51 dB
     - 8 8 8 8, 8
     - 48.51 dB
     - 48.51 dB
     - +0.051 dB, 89.73 deg
     - 7.77 ps
   * - tt, 2
     - 30.45 dB
     - 8 11 8 10, 9
     - 45.13 dB
     - 42.67 dB
     - -0.121 dB, 89.73 deg
     - 1.70 ps
   * - tt, 3
     - 39.50 dB
     - 8 10 8 10, 7
     - 58.08 dB
     - 47.01 dB
     - -0.036 dB, 90.45 deg
     - 9.93 ps
   * - slow, 1
     - 32.99 dB
     - 8 11 8 10, 8
     - 55.30 dB
     - 42.31 dB
     - -0.133 dB, 90.05 deg
     - 1.84 ps
   * - slow, 2
     - 26.11 dB
     - 8 11 8 10, 11
     - 39.51 dB
     - 40.60 dB
     - -0.140 dB, 89.46 deg
     - 2.47 ps
   * - slow, 3
     - 36.18 dB
     - 8 10 8 9, 7
     - 49.06 dB
     - 43.17 dB
     - -0.114 dB, 89.75 deg
     - 9.03 ps
   * - fast, 1
     - 42.60 dB
     - 8 8 8 8, 7
     - 48.72 dB
     - 49.79 dB
     - -0.045 dB, 90.23 deg
     - 6.48 ps
   * - fast, 2
     - 32.36 dB
     - 8 11 8 10, 9
     - 45.96 dB
     - 49.49 dB
     - -0.028 dB, 89.66 deg
     - 1.30 ps
   * - fast, 3
     - 41.83 dB
     - 8 9 8 9, 8
     - 45.31 dB
     - 49.79 dB
     - +0.036 dB, 89.72 deg
     - 9.94 ps

Every seed meets the 35 dB row at every corner, and the 40 dB stretch row too.
The model's prediction is not the figure, and it errs both ways by up to 11 dB, because above 45 dB a residual of 0.1 dB or 0.5 degree decides the rejection.
Two errors of the model show in the trimmed records.
At slow the transistors end 0.11 to 0.14 dB below the model's ratio on every seed, and at tt 0.04 to 0.12 dB, so the model's change of ratio per phase code and per gain code is too small.
The transistors' I-to-Q phase also moves further per phase code than the model's, 1.67 degrees against about 1.2 for two codes on each of phases 1 and 3 at tt seed 3, which overshoots quadrature.
The anchor removes the model's own mid-code error, which reaches 0.69 degrees in phase and 0.11 dB in ratio at tt and 1.72 degrees at slow seed 1, and the search still lands within 0.55 degrees and 0.14 dB of the target on the transistors.

At slow seed 2 the pair limits hold the search, the gaps of lo2 to lo3 and lo3 to lo0 at mid code being 10.43 and 9.48 ps with a step of 3.35 ps, so each of those pairs may differ by two codes.
The model predicted 39.5 dB there and the transistors gave 40.6 dB.

In these runs the search took 7.4 to 24 s of wall time for 6 to 16 model evaluations, and preparing the model from the sample's LO nodes 1.1 to 1.6 s; in the CI run at commit 6c0eeda the search took 5.7 to 17.0 s.
The bench took 39 minutes at tt, 37 minutes at slow and 39 minutes at fast, with three samples on three cores, of which about 4 minutes went to the block decks and the clkgen pairs, and the rest to the two receiver transients.

The I channel in these records carries a DC offset of about -6 to -11 mV that settles over the whole 200 ns, while Q stays near zero (tt seed 2).
The tone fit takes a constant and a linear drift, and we have neither traced the settling nor measured what its curvature leaves in the fitted tone.
The untrimmed figures agree with the CI run at commit 1555027 within 0.1 dB.

Trimmed rejection at the ends of the clk2x duty range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make duty DUTY_JOBS=2`` (commit 1fad9e5 with the working tree of commit 69b7fad, tt, seeds 1 and 2, extracted clkgen and swbank, 75 minutes on two cores beside other runs) runs the irr command with the trim at 49.5 and 50.5% clk2x duty.

.. list-table:: irr with the trim at the ends of the duty range, tt
   :header-rows: 1

   * - duty, seed
     - mid code
     - Q/I ratio and I-to-Q phase at mid code
     - chosen codes (phase 0 to 3, gain)
     - after trim
     - smallest gap at the chosen codes
   * - 49.5%, 1
     - 38.56 dB
     - +0.200 dB, 90.29 deg
     - 8 7 8 8, 7
     - 58.66 dB
     - 7.31 ps
   * - 49.5%, 2
     - 33.66 dB
     - -0.317 dB, 88.87 deg
     - 8 11 8 9, 9
     - 55.32 dB
     - 4.29 ps
   * - 50%, 1 (irr bench, above)
     - 48.51 dB
     - +0.051 dB, 89.73 deg
     - 8 8 8 8, 8
     - 48.51 dB
     - 7.77 ps
   * - 50%, 2 (irr bench, above)
     - 30.45 dB
     - -0.461 dB, 88.39 deg
     - 8 11 8 10, 9
     - 42.67 dB
     - 1.70 ps
   * - 50.5%, 1
     - 39.94 dB
     - -0.118 dB, 89.15 deg
     - 8 10 8 9, 8
     - 56.19 dB
     - 2.52 ps
   * - 50.5%, 2
     - 27.83 dB
     - -0.623 dB, 87.82 deg
     - 8 11 8 10, 10
     - 39.48 dB
     - 1.70 ps

The trimmed rejection stays above 35 dB at both ends, and its lowest figure, 39.48 dB on seed 2 at 50.5%, is where the pair limit of lo3 to lo0 holds the search at codes 8 11 8 10 with 1.3 degrees of phase left before trim reaches it.
The duty moves the I/Q ratio by 0.31 to 0.32 dB and the phase by 1.05 to 1.14 degrees from end to end on each seed. Worked out from those changes alone, a part trimmed at one end of the range and run at the other would read about 33.5 dB, so the tester's clk2x duty must match the application's.
The trimmed figure is not monotonic in the duty, since the chosen codes differ at each point and the residual after the search decides the figure above 45 dB.

Repeated time stamps in rx_gain's record
----------------------------------------

In the whole CI run at commit 69b7fad the model bench failed at tt, because its copy of rx_gain's deck at 0.9 GHz wrote a record whose time did not increase.
Near 173.31 ns ngspice cut the step below 1 fs, and wrdata's default of 9 significant digits printed five rows at 1.73314583e-07 and 1.73314584e-07, which the record reader refuses.
rx_gain's deck now sets numdgt to 12, which prints 13 digits and resolves steps down to about 1e-20 s at 200 ns.
The other corners and the rx_gain bench itself were not hit in that run. The irr and blocker decks also print at 9 digits, passed in the same run, and are left as they are.

LO feedthrough in the tone fit
------------------------------

The first irr run with a transient at fLO 0.4 GHz (commit 353c101, ``signoff sim signoff/quirnel.toml irr --corner tt -j 3``, three seeds, extracted clkgen and swbank) held each sample at the codes that the trim search chose at 0.9 GHz and read 32.57, 40.03 and 35.61 dB at 0.4 GHz.
Seed 1 runs at mid codes at both frequencies, and its I/Q ratio read +0.05 dB at 0.9 GHz and -0.39 dB at 0.4 GHz, while its LO pulses differ between the I and Q pairs by 2.0 ps at 0.9 GHz and 1.7 ps at 0.4 GHz, far too little for 0.4 dB.
The ratio also moved with the window: +0.36, -0.01 and -0.39 dB for windows starting at 60, 80 and 100 ns.

The Q record of that sample carries a line of 1.84 mV at exactly fLO (0.40 mV at 0.9 GHz), and seed 2 carries 1.03 mV on I.
It is the LO's own feedthrough to one baseband pair, which mismatch between the two opposite phases of a channel leaves, and it lies far outside the baseband.
The fit models an offset, a drift and the window's lines up to 160 MHz beside the tone, and the drift column is nearly a sum of those lines, so the fit's tone picks up part of any strong line above them.
Without the neighbouring lines the same record reads 13.34 mV on Q, with them 12.76 mV.

The measurement in ``quirnel/trim.py`` now takes each channel's mean over the LO period that ends at every point before the fit, which removes fLO and all of its harmonics exactly, and divides the tone by the mean's sinc(f / fLO) and half-period delay.
Every device of the procedure states the fLO of its records for this.
On the same records the 0.4 GHz figures become 50.16, 51.34 and 41.88 dB, with ratios of +0.039, +0.047 and -0.139 dB, and the 0.9 GHz figures at the chosen codes move from 48.51, 42.67 and 47.01 dB to 46.80, 43.52 and 46.56 dB.
A unit test feeds a tone with 2 mV at fLO on Q through irr's record reader at 0.4 and 0.9 GHz.
The measurements of rx_gain and the model bench (``quirnel/tones.py``, ``quirnel/model.py``) still fit without this mean.
rx_gain's record has no mismatch, and at tt it carries 0.05 mV at fLO on each channel (CI run at commit 827d4ca); the other corners and the model's records were not read for this.

Rejection at the low end of the LO range
----------------------------------------

The trim procedure first trimmed each part once, at fLO 0.9 GHz, and rxctl held that code over the whole LO range.
A width difference between the I and Q pulses is a time, so the I/Q amplitude ratio that it leaves is a fraction of the LO period and grows with fLO, while the gain code's correction in the Q amplifier's feedback is the same at every fLO.
A code that cancels the ratio at 0.9 GHz therefore leaves part of it, with the opposite sign, at 0.4 GHz.
On irr's seed 2 at slow the mid-code ratio is -0.790 dB at 0.9 GHz, -0.429 dB at 0.7 GHz and -0.272 dB at 0.5 GHz (mid-code transients of ``make bands`` at commit 827d4ca and of irr_low_band at slow at commit bad9686).

Runs that show it, each at the codes that the trim search chose at 0.9 GHz:

- irr with a transient at 0.4 GHz, tt, three seeds (commit 353c101, ``signoff sim signoff/quirnel.toml irr --corner tt -j 3``): 32.57, 40.03 and 35.61 dB as first read, and 50.16, 51.34 and 41.88 dB with the tone fit of the section on LO feedthrough, which that run's first reading lacked.
- The band-edge bench at slow (commit 827d4ca, ``make bands``, stopped before its end, figures read from its complete records): 51.76, 33.51 and 42.84 dB at 0.4 GHz. Seed 2's I/Q ratio is +0.367 dB there against -0.161 dB at 0.9 GHz.

The fix splits the LO range into three bands, 0.4 to 0.6, 0.6 to 0.8 and 0.8 to 1.0 GHz, and the procedure trims each at its middle, 0.5, 0.7 and 0.9 GHz, from its own records (``quirnel/trim.py``, the datasheet's trim procedure).
The application loads the band's word through rxctl's trim_in and load when the LO moves to another band.
The 0.9 GHz band is trimmed as before, at the binding rows' fLO.
The search runs the model at the band's own fLO: the model's parameters come from block decks at 0.9 GHz and are retimed to the band's LO period, and the anchor is the band's own mid-code transient.

The datasheet's trim procedure gives the rejection at every band's edges at slow after this fix, with the runs: 42.21 dB or more from 0.4 to 0.9 GHz, where the 0.9 GHz codes had read 33.51 dB at 0.4 GHz on seed 2, and a miss at 1.0 GHz that the next section traces.

The first CI run with these checks (commit 827d4ca) ran the low band's transients and the checks at 0.4 and 1.0 GHz inside each irr sample, five whole-receiver transients in series a sample and 45 in all, and did not end within CI's two hours.
irr now trims the 0.9 GHz band alone, as before. A bench of its own for the low band at tt (irr_low_band) added six transients and three block characterisations to CI, and on this machine the whole CI run had not reached the model bench after 83 minutes (commit 47f2dd6, stopped there), where the bench set without it had ended in 79 minutes at commit 6c0eeda, so irr_low_band and every other band's check run in ``make bands`` (benches/bands.toml), outside CI.


Rejection at the high end of the LO range at slow
-------------------------------------------------

At fLO 1.0 GHz, at the codes of the 0.8 to 1.0 GHz band trimmed at 0.9 GHz, irr's seed 2 at slow reads 26.36 dB (irr records of the CI run at commit 827d4ca, stopped before its end; seeds 1 and 3 read 40.13 and 38.82 dB, and tt 50.62, 41.89 and 47.24 dB).
Its pulse widths at VDD/2 are 277.6, 249.9, 265.1 and 260.2 ps at 0.9 GHz and 255.3, 216.0, 240.8 and 230.3 ps at 1.0 GHz, so the I-pair less Q-pair width grows from 16.2 to 24.8 ps, and the I/Q ratio at the chosen codes from -0.161 to -0.788 dB.
The mid-code ratio at 1.0 GHz comes to about -1.4 dB with the chosen codes' correction of +0.63 dB at 0.9 GHz, beyond the gain trim's +1.29 dB at slow, so a band trimmed at 1.0 GHz would not reach 35 dB on this sample either.

clkgen alone shows the same (plain ngspice on the extracted clkgen with the clkgen bench's source and gate load, mid code, eight LO periods, widths from the last two, 2026-12-25, decks outside the project).
Over six seeds at slow the I-pair less Q-pair width at 0.9 and 1.0 GHz is 1.4 and -0.2, 16.2 and 25.6, -2.0 and -4.8, 14.3 and 12.3, -19.0 and -26.3, and 2.5 and 2.0 ps, so it grows on seeds 2 and 5 and a little on seed 3, and its spread rises from 12.7 to 17.4 ps.
At tt, seeds 1 and 2 move by 0.2 and 0.4 ps.
clkgen alone on seed 2 gives the receiver's widths within 1.7 ps.
On the schematic clkgen the same seeds at slow move by 0.4 to 0.7 ps, so the growth comes with the extracted wiring.

Cause, on seed 2 at slow: of the 9.4 ps of growth, the divider latches make 3.4 ps, their output buffers 2.4 ps and the RC lines and gates 3.6 ps.
Each latch node carries about 44 fF of extracted wiring, and its rising output reaches 90% of VDD 335 ps after the clock edge at 0.9 GHz and 365 ps at 1.0 GHz, against clk2x half periods of 278 and 250 ps, so it never settles (214 ps on the schematic).
Its falling delays then depend on the last level reached, and grow by 6.7 to 9.4 ps per node from 0.9 to 1.0 GHz, by a different amount on each node under mismatch.
The lines' slope nodes start each rise at 0.12 to 0.17 V at 1.0 GHz against 0.08 to 0.12 V at 0.9 GHz, from the unequal high times (424 to 449 ps of a 500 ps half period) that the slow latches leave.

Attempt 1, on copies of the extracted netlist with edited sizes (no new layout), seeds 2 and 5 at slow, I-pair less Q-pair width at 0.9 then 1.0 GHz:

.. list-table::
   :header-rows: 1

   * - change
     - seed 2
     - seed 5
   * - none
     - 16.2, 25.6 ps
     - -19.0, -26.3 ps
   * - A: the lines' xr2 at half its length (l 15 to 7.5 um)
     - 13.9, 21.1 ps
     - -16.0, -22.1 ps
   * - B: latch xd and xdb at 9u/18u from 6u/12u
     - 12.2, 15.5 ps
     - -18.1, -21.5 ps
   * - A and B
     - 10.3, 12.3 ps
     - -15.0, -17.7 ps

A and B together cut the growth to 2 to 3 ps, but without mismatch they take the smallest gap at mid code at fast from 7.6 to 6.0 ps on the extracted netlist, which worsens the listed gap_target miss by more than a tenth, so the change is left out.
A alone leaves most of the growth.
Not run with A and B: the trim steps and range, the divider start, clkgen's power, the swbank load and the receiver.
Attempt 2 took the latch nodes' wiring down in the layout with no size changed.
Each latch node ran on a single Metal5 line straight down over both latches onto its buffer's input, tapping its two latch tracks on the way, in place of nine Metal3 lines at 0.6 um pitch (four signals between five vss shields) and the 22 um buffer input tracks, with the four drops 4.75 um apart and of equal length.
The drawing passed DRC and LVS (``signoff run signoff/clkgen.toml``, SIGNOFF PASS), and the latch nodes came down from 43.2 to 44.7 fF to 26.7 to 27.5 fF.
The latch nodes at slow then reach 90% of VDD 224 to 227 ps after the clock edge against 350 to 355 ps before, inside the 250 ps half period at 1.0 GHz.
On clkgen alone at slow, with the new netlist put back into the old device order so that each seed draws the same die, the I-pair less Q-pair width grows from 0.9 to 1.0 GHz by 2.4 ps on seed 2 (10.9 to 13.3 ps) against 9.4 ps, and by -1.1 ps on seed 5 against -7.3 ps.
The clock rows held at slow and fast, and the smallest gap at mid code without mismatch moved from 8.53 to 8.72 ps at tt, from 7.60 to 7.69 ps at fast and from 11.94 to 11.85 ps at slow.
The clkgen bench at slow, however, gave a weight of 0.268 against 0.372 (both with gear, commit f24d622), so the LO edges follow their clk2x crossings less, and the I-pair less Q-pair width moves by -3.10 ps at 50.5% clk2x duty against +0.13 ps before.
That worsens the listed clock_edge_timing miss by more than a tenth of its shortfall, so attempt 2 is left out as well.
Not run with it: the receiver, the tt clkgen bench and seeds other than 2 and 5.

Attempt 3 changed the trim procedure's bands in place of the circuit (first at commit 066dab2 with the edge at 0.95 GHz).
clkgen alone at slow (the decks of the figures above, mid code) widens seed 2's I-pair less Q-pair width from 16.2 ps at 0.9 GHz to 17.4, 19.0, 21.5 and 25.6 ps at 0.925, 0.95, 0.975 and 1.0 GHz, and seed 5's from -19.0 to -19.9, -21.3, -23.3 and -26.3 ps, so most of the growth lies above 0.95 GHz.
The 0.8 to 1.0 GHz band became 0.8 to 0.95 GHz, still trimmed at 0.9 GHz, and a fourth band from 0.95 to 1.0 GHz is trimmed at 0.975 GHz.
irr_high_band and irr_top_band of ``make bands`` at slow (``signoff sim benches/bands.toml irr_top_band irr_high_band --corner slow -j 6``, commit 066dab2, extracted clkgen and swbank) read:

.. list-table::
   :header-rows: 1

   * - fLO, codes of the band trimmed at
     - seed 1
     - seed 2
     - seed 3
   * - 0.8 GHz, 0.9 GHz
     - 42.83 dB
     - 52.45 dB
     - 52.68 dB
   * - 0.9 GHz, 0.9 GHz
     - 41.64 dB
     - 40.90 dB
     - 43.40 dB
   * - 0.95 GHz, 0.9 GHz
     - 40.76 dB
     - 33.03 dB
     - 45.80 dB
   * - 0.95 GHz, 0.975 GHz
     - 41.82 dB
     - 41.94 dB
     - 42.65 dB
   * - 1.0 GHz, 0.975 GHz
     - 46.17 dB
     - 30.79 dB
     - 41.47 dB

At 0.975 GHz seed 2's mid-code ratio and phase are -1.159 dB and 86.96 deg; on the model the gain code brings the ratio to -0.064 dB, but the phase codes stop at the pair limits that the mid-code gaps set (3, 3, 2 and 2 codes), and the search predicts 33.86 dB there.
At 1.0 GHz the transistors read a ratio of -0.417 dB and a phase of 88.16 deg on that seed, so both the width-made ratio and the phase error outgrow what one code holds over the band.
Seed 2 gains 4.4 dB at 1.0 GHz (26.36 to 30.79 dB) and still misses 35 dB.
At 0.95 GHz, the new edge, the 0.9 GHz codes read 33.03 dB on seed 2, a miss that the old band held on the same codes and no run had shown.

The edge then moved to 0.925 GHz.
Two benches outside the project ran the same two trims at slow with a transient at 0.925 GHz on either band's codes (``python3 -m quirnel.irr --checks 925@900`` and ``--bands 975 --checks 925@975``, ``signoff sim --corner slow --samples 3``, commit 066dab2), and chose the same codes as the run above on every seed.
At 0.925 GHz the 0.9 GHz codes read 41.13, 37.37 and 42.13 dB and the 0.975 GHz codes 41.08, 37.71 and 40.26 dB on seeds 1, 2 and 3.
The bands are now 0.8 to 0.925 GHz, trimmed at 0.9 GHz, and 0.925 to 1.0 GHz, trimmed at 0.975 GHz, whose codes read 37.71 dB or more at 0.925 and 0.95 GHz on these seeds and miss at 1.0 GHz on seed 2 alone.
The fourth band is kept, since it raises every seed at 0.95 and 1.0 GHz and leaves the codes below 0.925 GHz as they were.
After three attempts the row stays open with its best figure, 30.79 dB at 1.0 GHz (pending, irr_high_end).
